// Wrapper that packs the calibration logic's ports into the one input and one output vector of d_cosim.
`timescale 1ns / 1ps
module calibration_cosim #(
  parameter int CYCLES_LOG2 = 26,
  parameter int REPORT      = 0      // cycles between printed partial sums; 0 prints none
) (
  input  logic [16:0] inputs,        // {clk, rst_n, dp, dm, code[12:0]}
  output logic [3:0]  bits           // {p1, p2, p3, s}
);

  logic signed [23:0] gain, delta, tap1, tap2, tap3, corrected;
  logic [2:0]         tap_applied;
  logic               gain_valid, delta_valid, done;

  calibration #(.CYCLES_LOG2(CYCLES_LOG2)) logic_core (
    .clk(inputs[16]), .rst_n(inputs[15]), .dp(inputs[14]), .dm(inputs[13]), .code(inputs[12:0]),
    .p1(bits[3]), .p2(bits[2]), .p3(bits[1]), .s(bits[0]),
    .gain(gain), .delta(delta), .tap1(tap1), .tap2(tap2), .tap3(tap3), .tap_applied(tap_applied),
    .gain_valid(gain_valid), .delta_valid(delta_valid), .done(done), .corrected(corrected)
  );

  // PARTIAL SUMS
  // Simulation only; the flow reads calibration.sv alone.
  int unsigned cycle = 0;

  // The accumulators hold 4096 over the signed sum for every term taken so far.
  function automatic longint unbiased(input longint accumulated);
    return accumulated - (longint'(logic_core.cycles) << 12);
  endfunction

  always @(posedge inputs[16]) begin
    cycle <= cycle + 1;
    if (REPORT > 0 && cycle > 0 && cycle % REPORT == 0)
      $display("calibration: cycle %0d weights %0d %0d %0d dac %0d q_cycles %0d taps %0d %0d %0d", cycle,
               unbiased(logic_core.weight_acc[0]), unbiased(logic_core.weight_acc[1]),
               unbiased(logic_core.weight_acc[2]), unbiased(logic_core.dac_acc), logic_core.q_cycles,
               unbiased(logic_core.tap_acc[0]), unbiased(logic_core.tap_acc[1]), unbiased(logic_core.tap_acc[2]));
  end

endmodule
