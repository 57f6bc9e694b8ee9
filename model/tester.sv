// The channel's real-number model with the trim controller, driven frame by frame from
// standard input as a tester drives the chip (alcitrim/model_tester.py)
`timescale 1ns / 1ps

module tester;

  // frame from one STROBE fall to the next (architecture, section 2)
  localparam real RST_RISE = 11.0e3, RESET_SAMPLE = 60.5e3, RST_FALL = 61.0e3;
  localparam real START_AT = 9.0e3, INT_SAMPLE = 10.5e3, STROBE_RISE = 99.0e3;
  localparam real FRAME = 100.0e3;

  logic       rst = 1'b0, strobe = 1'b0, rst_n = 1'b1;
  logic       start = 1'b0, sel = 1'b0, search_pin = 1'b0;
  logic [5:0] trim_pin = 6'd0;
  real        vrefc = 1.65, i_in = 0.0;
  wire  [5:0] code, ladder;
  wire        done, search;
  real        out;
  logic       comp;

  alcitrim_model channel (
      .rst(rst), .strobe(strobe), .trim(ladder), .search(search), .i_in(i_in),
      .vrefc(vrefc), .out(out), .comp(comp)
  );

  trim_sar controller (
      .strobe(strobe), .rst_n(rst_n), .start(start), .comp(comp), .sel(sel),
      .trim_pin(trim_pin), .search_pin(search_pin), .code(code), .done(done),
      .trim(ladder), .search(search)
  );

  // pins as the tester set them, applied at the next fall
  logic       next_start = 1'b0, next_sel = 1'b0, next_search = 1'b0, next_reset = 1'b0;
  logic [5:0] next_code = 6'd0;
  real        next_vrefc = 1.65, next_i = 0.0;
  real        reset_sample = 0.0, reading = 0.0;

  string      line, command, params;
  real        value, value2;
  integer     fields, frames = 0;

  task automatic reply_ok();
    $display("ok");
    $fflush();
  endtask

  task automatic run_frame();
    // just after a fall: pins change, START a little later
    vrefc = next_vrefc;
    i_in = next_i;
    sel = next_sel;
    trim_pin = next_code;
    search_pin = next_search;
    // RESET_N pulsed for 1 us just after the fall, when the tester asks for it
    if (next_reset) begin
      rst_n = 1'b0;
      #1000 rst_n = 1'b1;
      next_reset = 1'b0;
      #(START_AT - 1000) start = next_start;
    end else #(START_AT) start = next_start;
    #(INT_SAMPLE - START_AT) reading = out - reset_sample;
    #(RST_RISE - INT_SAMPLE) rst = 1'b1;
    #(RESET_SAMPLE - RST_RISE) reset_sample = out;
    #(RST_FALL - RESET_SAMPLE) rst = 1'b0;
    #(STROBE_RISE - RST_FALL) strobe = 1'b1;
    #(FRAME - STROBE_RISE) strobe = 1'b0;
    // the controller has taken this frame's decision at the fall
    #1;
    frames++;
    $display("frame %0d comp %0d done %0d code %0d reading %.9e", frames, comp, done, code,
             reading);
    $fflush();
  endtask

  initial begin
    if ($value$plusargs("params=%s", params)) channel.load(params);
    if ($value$plusargs("vcm=%f", value)) channel.vcm = value;
    // the controller is not reset here: the procedure pulses RESET_N before a search
    $display("ready");
    $fflush();
    while ($fgets(line, 32'h8000_0000)) begin
      command = "";
      fields = $sscanf(line, "%s %f %f", command, value, value2);
      if (command == "vrefc" && fields == 2) begin
        next_vrefc = value;
        reply_ok();
      end else if (command == "code" && fields == 3) begin
        next_code = $rtoi(value);
        next_search = value2 != 0.0;
        reply_ok();
      end else if (command == "reference" && fields == 2) begin
        next_i = value * 1.0e-9;
        reply_ok();
      end else if (command == "select" && fields == 2) begin
        next_sel = value != 0.0;
        reply_ok();
      end else if (command == "start" && fields == 2) begin
        next_start = value != 0.0;
        reply_ok();
      end else if (command == "resetn" && fields == 1) begin
        next_reset = 1'b1;
        reply_ok();
      end else if (command == "frame" && fields == 1) run_frame();
      else if (command == "quit") $finish;
      else begin
        $display("error unknown command: %s", line);
        $fflush();
      end
    end
    $finish;
  end

endmodule
