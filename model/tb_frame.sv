// One frame of the model at a given current and code, and two decisions.
`timescale 1ns / 1ps

module tb_frame;
  logic       rst = 1'b1, strobe = 1'b0, search = 1'b0;
  logic [5:0] trim = 6'd31;
  real        i_in = 100.0e-9, vrefc = 1.65;
  real        out, out_reset, reading;
  logic       comp;
  string      params;
  integer     code, search_pin;

  alcitrim_model dut (.*);

  initial begin
    if ($value$plusargs("params=%s", params)) dut.load(params);
    if ($value$plusargs("code=%d", code)) trim = 6'(code);
    if ($value$plusargs("search=%d", search_pin)) search = search_pin[0];
    void'($value$plusargs("current=%f", i_in));

    // reset phase
    #49500 out_reset = out;
    #500 rst = 1'b0;

    // decisions 1 mV under and over OUT, one a frame's strobe
    #38000 vrefc = out - 1.0e-3;
    strobe = 1'b1;
    #1 if (comp !== 1'b0) $fatal(1, "COMP changed before t_decide_ns");
    #(dut.t_decide_ns) if (comp !== 1'b1) $fatal(1, "COMP = %b with OUT 1 mV over VREFC", comp);
    #(500 - dut.t_decide_ns - 1) strobe = 1'b0;
    vrefc = out + 1.0e-3;
    #10 strobe = 1'b1;
    #(dut.t_decide_ns + 1) if (comp !== 1'b0) $fatal(1, "COMP = %b with OUT 1 mV under VREFC",
                                                    comp);
    strobe = 1'b0;

    // integrate sample at 99.5 us
    #(99500 - $realtime) reading = out - out_reset;
    $display("reading_v = %.12e", reading);
    $display("gain_ohm = %.12e", dut.gain_ohm(trim, search));
    $display("r_ohm = %.12e", dut.r_ohm(trim, search));
    $display("trip_v = %.12e", dut.trip_v());
    $display("reading_noise_a = %.12e", dut.reading_noise_a(trim, search));
    $finish;
  end
endmodule
