// Wrapper that packs the dither LFSR's ports into the one input and one output vector of d_cosim.
`timescale 1ns / 1ps
module dither_cosim (
  input  logic [1:0] control,   // {clk, rst_n}
  output logic [3:0] bits       // {p1, p2, p3, s}
);

  dither_lfsr lfsr (
    .clk  (control[1]),
    .rst_n(control[0]),
    .p1   (bits[3]),
    .p2   (bits[2]),
    .p3   (bits[1]),
    .s    (bits[0])
  );

endmodule
