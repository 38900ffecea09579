// Reset test of the calibration logic: unknown inputs before reset, then every output checked for x and z.
`timescale 1ns / 1ps
module reset_bench;

  localparam int CHECKED = 5000;   // cycles after reset, past the end of the first window

  logic               clk = 1'b0;
  logic               rst_n;
  logic signed [12:0] code;
  logic               dp, dm;

  logic               p1, p2, p3, s, gain_valid, delta_valid, done;
  logic signed [23:0] gain, delta, tap1, tap2, tap3, corrected;
  logic [2:0]         tap_applied;

  calibration #(.CYCLES_LOG2(12)) dut (
    .clk(clk), .rst_n(rst_n), .code(code), .dp(dp), .dm(dm),
    .p1(p1), .p2(p2), .p3(p3), .s(s),
    .gain(gain), .delta(delta), .tap1(tap1), .tap2(tap2), .tap3(tap3), .tap_applied(tap_applied),
    .gain_valid(gain_valid), .delta_valid(delta_valid), .done(done), .corrected(corrected)
  );

  always #25 clk = ~clk;

  // OUTPUT CHECK
  // One flag for each output port that was ever unknown after reset.
  localparam int PORTS = 14;
  bit    unknown [PORTS];
  string names [PORTS] = '{"p1", "p2", "p3", "s", "gain", "delta", "tap1", "tap2", "tap3",
                          "tap_applied", "gain_valid", "delta_valid", "done", "corrected"};
  bit    checking = 0;

  task automatic look();
    logic [127:0] values [PORTS];
    values = '{p1, p2, p3, s, gain, delta, tap1, tap2, tap3, tap_applied, gain_valid, delta_valid, done, corrected};
    for (int k = 0; k < PORTS; k++)
      if ($isunknown(values[k])) unknown[k] = 1;
  endtask

  always @(posedge clk) if (checking) #1 look();
  always @(negedge clk) if (checking) #1 look();

  // STIMULUS
  int seed = 7;
  int count;

  initial begin
    rst_n = 1'bx;
    code  = 'x;
    dp    = 1'bx;
    dm    = 1'bx;
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    code  = '0;
    dp    = 1'b0;
    dm    = 1'b0;
    checking = 1;
    for (int cycle = 0; cycle < CHECKED; cycle++) begin
      @(negedge clk);
      code = 13'($random(seed));
      dp   = $random(seed);
      dm   = !dp && $random(seed);
    end
    checking = 0;
    count = 0;
    for (int k = 0; k < PORTS; k++)
      if (unknown[k]) begin
        count++;
        $display("reset: %s unknown after reset", names[k]);
      end
    if (!done) begin
      count++;
      $display("reset: no window finished in %0d cycles", CHECKED);
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
