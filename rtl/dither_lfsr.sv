// Maximal-length LFSR that draws the dither bits p1, p2, p3 and the DAC choice s.
module dither_lfsr #(
  parameter logic [30:0] SEED = 31'h5A5A_1234
) (
  input  logic clk,
  input  logic rst_n,   // synchronous, active low
  output logic p1,
  output logic p2,
  output logic p3,
  output logic s
);

  // x^31 + x^28 + 1, Fibonacci form, shifting towards bit 30
  logic [30:0] state;

  // Steps on the falling edge of CLK, the start of phi1, so the new bits settle long before
  // the decoder latches them at the end of phi1.
  always_ff @(negedge clk) begin
    if (!rst_n)
      state <= SEED;
    else
      state <= {state[29:0], state[30] ^ state[27]};
  end

  // Taps 7 bits apart, so the four bits and their one-cycle delays are eight distinct shifts
  assign p1 = state[0];
  assign p2 = state[7];
  assign p3 = state[14];
  assign s  = state[21];

endmodule
