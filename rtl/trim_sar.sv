// Trim controller: a six-step successive approximation of the ladder code, from the MSB.
// It runs on STROBE's falling edge, after the comparator has decided on the rising edge, so
// it reads each decision and changes the code only there. START seen at a falling edge begins
// a search with SEARCH = 1; each later falling edge reads COMP for the bit under test (COMP = 1,
// gain too high, clears it) and sets the next bit. After the sixth decision DONE = 1, SEARCH = 0
// and CODE holds the result until START is seen low. SEL = 1 puts the controller's code on
// the ladder, SEL = 0 the TRIM and SEARCH pins; SEL low also clears the controller as
// RESET_N does, so a search whose ladder went to the pins ends with DONE low. A state that no
// search passes through (powered up without RESET_N) returns to IDLE at the next fall.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       strobe,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    input  logic       sel,
    input  logic [5:0] trim_pin,
    input  logic       search_pin,
    output logic [5:0] code,
    output logic       done,
    output logic [5:0] trim,
    output logic       search
);

  localparam logic [1:0] IDLE = 2'd0, SEARCHING = 2'd1, FINISHED = 2'd2;

  logic [1:0] state;
  logic [5:0] result;
  logic [5:0] test_bit;

  logic clear_n;
  logic bit_valid;

  assign clear_n = rst_n & sel;
  // a search's own state: one bit under test, set in the result, nothing decided below it
  assign bit_valid = (test_bit != 6'd0) && ((test_bit & (test_bit - 6'd1)) == 6'd0) &&
                     ((result & test_bit) != 6'd0) && ((result & (test_bit - 6'd1)) == 6'd0);

  always_ff @(negedge strobe or negedge clear_n) begin
    if (!clear_n) begin
      state    <= IDLE;
      result   <= 6'd0;
      test_bit <= 6'd0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state    <= SEARCHING;
            result   <= 6'b100000;
            test_bit <= 6'b100000;
          end
        end

        SEARCHING: begin
          if (!bit_valid) begin
            state <= IDLE;
          end else begin
            // keep the bit under test unless the gain came out too high, then try the next one
            if (comp) result <= (result & ~test_bit) | (test_bit >> 1);
            else result <= result | (test_bit >> 1);
            test_bit <= test_bit >> 1;
            if (test_bit[0]) state <= FINISHED;
          end
        end

        FINISHED: begin
          if (!start) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign done   = (state == FINISHED);
  assign code   = done ? result : 6'd0;
  assign trim   = sel ? result : trim_pin;
  assign search = sel ? (state == SEARCHING) : search_pin;

endmodule
