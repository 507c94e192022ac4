`timescale 1ns / 1ps

module sith_trim_cosim (
  input  logic [4:0] din,
  output logic [9:0] dout
);

  sith_trim core (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .cmp       (din[2]),
    .ph        (din[3]),
    .bias_ready(din[4]),
    .code      (dout[5:0]),
    .trim      (dout[6]),
    .crst      (dout[7]),
    .done      (dout[8]),
    .rail      (dout[9])
  );

endmodule
