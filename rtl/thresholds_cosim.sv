// Wrapper that packs the dither LFSR and the threshold search into the one input and one output vector of d_cosim.
`timescale 1ns / 1ps
module thresholds_cosim (
  input  logic [3:0]  control,   // {clk, rst_n, dp, dm}
  output logic [17:0] bits       // {p1, p2, p3, s, code}
);

  dither_lfsr lfsr (
    .clk  (control[3]),
    .rst_n(control[2]),
    .p1   (bits[17]),
    .p2   (bits[16]),
    .p3   (bits[15]),
    .s    (bits[14])
  );

  threshold_search search (
    .clk  (control[3]),
    .rst_n(control[2]),
    .dp   (control[1]),
    .dm   (control[0]),
    .code (bits[13:0])
  );

endmodule
