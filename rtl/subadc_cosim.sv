// Wrapper that gives the threshold search of the subadc bench the one input and one output vector of d_cosim.
`timescale 1ns / 1ps
module subadc_cosim (
  input  logic [3:0]  control,   // {clk, rst_n, dp, dm}
  output logic [13:0] code
);

  // 150 +- 128 mV in ten steps a threshold leaves a bracket of 4 codes (0.25 mV)
  threshold_search #(
    .WARMUP(2),
    .STEPS (10),
    .CENTRE(2400),
    .SPAN  (2048)
  ) search (
    .clk  (control[3]),
    .rst_n(control[2]),
    .dp   (control[1]),
    .dm   (control[0]),
    .code (code)
  );

endmodule
