// Every state of the controller's flops, START high: IDLE or FINISHED within seven falls,
// DONE within fourteen (design review DR35).
`timescale 1ns / 1ps

module tb_states;

  logic       strobe = 1'b0, rst_n = 1'b1, start = 1'b1, comp = 1'b0, sel = 1'b1;
  logic [5:0] code, trim;
  logic       done, search;
  int         states = 0, stuck = 0, slow = 0, falls;

  trim_sar dut (.strobe, .rst_n, .start, .comp, .sel, .trim_pin(6'd0), .search_pin(1'b0),
                .code, .done, .trim, .search);

  task automatic fall();
    #500 strobe = 1'b1;
    #500 strobe = 1'b0;
    #1;
  endtask

  initial begin
    for (int s = 0; s < 4; s++)
      for (int r = 0; r < 64; r++)
        for (int t = 0; t < 64; t++)
          for (int c = 0; c < 2; c++) begin
            // the state as flops might power up, then released to the logic
            dut.state = s[1:0];
            dut.result = r[5:0];
            dut.test_bit = t[5:0];
            #1;
            comp = c[0];
            states++;
            falls = 0;
            while (falls < 7 && dut.state != dut.IDLE && dut.state != dut.FINISHED) begin
              fall();
              falls++;
            end
            if (dut.state != dut.IDLE && dut.state != dut.FINISHED) begin
              slow++;
              if (slow <= 10)
                $display("state %0d result %b test_bit %b: not in IDLE or FINISHED after 7 falls",
                         s, r[5:0], t[5:0]);
            end
            while (falls < 14 && done !== 1'b1) begin
              fall();
              falls++;
            end
            if (done !== 1'b1) begin
              stuck++;
              if (stuck <= 10)
                $display("state %0d result %b test_bit %b: no DONE in 14 falls", s, r[5:0],
                         t[5:0]);
            end
          end
    $display("flop_states = %0d", states);
    $display("states_slow = %0d", slow);
    $display("states_stuck = %0d", stuck);
    $finish;
  end

endmodule
