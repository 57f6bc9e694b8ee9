// trim_sar inside ngspice's d_cosim: one input vector and one output vector, MSB first
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [11:0] din,
    output logic [13:0] dout
);

  trim_sar controller (
      .strobe    (din[11]),
      .rst_n     (din[10]),
      .start     (din[9]),
      .comp      (din[8]),
      .sel       (din[7]),
      .trim_pin  (din[6:1]),
      .search_pin(din[0]),
      .code      (dout[13:8]),
      .done      (dout[7]),
      .trim      (dout[6:1]),
      .search    (dout[0])
  );

endmodule
