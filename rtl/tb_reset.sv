// Reset test of the trim controller: no output bit may be x or z after reset.
`timescale 1ns / 1ps

module tb_reset;

  // every combination of SEL, START, COMP, STROBE's level, SEARCH's pin and two TRIM patterns
  localparam int CASES = 64;

  logic rst_n = 1'b1;
  logic toggle = 1'b0;
  int   unknown = 0, unknown_unreset = 0;

  logic [13:0] outputs [CASES];
  logic [13:0] unreset;

  function automatic int count_unknown(input logic [13:0] bits);
    count_unknown = 0;
    foreach (bits[k]) if (bits[k] !== 1'b0 && bits[k] !== 1'b1) count_unknown++;
  endfunction

  for (genvar i = 0; i < CASES; i++) begin : cases
    localparam logic [5:0] CASE = i;
    logic [5:0] code, trim;
    logic       done, search;
    trim_sar dut (.strobe(CASE[3] ^ toggle), .rst_n, .start(CASE[1]), .comp(CASE[2]),
                  .sel(CASE[0]), .trim_pin(CASE[5] ? 6'b101010 : 6'b010101),
                  .search_pin(CASE[4]), .code, .done, .trim, .search);
    assign outputs[i] = {code, done, trim, search};
  end

  // a controller that never sees reset: shows that the count sees an unknown
  logic [5:0] unreset_code, unreset_trim;
  logic       unreset_done, unreset_search;
  trim_sar never_reset (.strobe(toggle), .rst_n(1'b1), .start(1'b1), .comp(1'b0), .sel(1'b1),
                        .trim_pin(6'd0), .search_pin(1'b0), .code(unreset_code),
                        .done(unreset_done), .trim(unreset_trim), .search(unreset_search));
  assign unreset = {unreset_code, unreset_done, unreset_trim, unreset_search};

  task automatic count(input string when);
    int n = 0;
    for (int i = 0; i < CASES; i++) begin
      if (count_unknown(outputs[i]) > 0)
        $display("unknown after %s, case %0d: CODE %b DONE %b TRIM %b SEARCH %b", when, i,
                 outputs[i][13:8], outputs[i][7], outputs[i][6:1], outputs[i][0]);
      n += count_unknown(outputs[i]);
    end
    unknown += n;
  endtask

  initial begin
    // Icarus misses an asynchronous reset that is low at time 0
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #100 count("reset");
    unknown_unreset = count_unknown(unreset);
    // three STROBE pulses with the inputs held
    repeat (6) #500 toggle = ~toggle;
    #100 count("three STROBE pulses");
    $display("unknown_outputs_unreset = %0d", unknown_unreset);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
