// Prints the threshold search's input code for 22 conversions, with comparators at +161.3 and -138.8 mV.
`timescale 1ns / 1ps
module search_bench;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dp = 1'b0, dm = 1'b0;
  logic [13:0] code;

  threshold_search dut (.clk(clk), .rst_n(rst_n), .dp(dp), .dm(dm), .code(code));

  // CLK rises at 25 ns and every 50 ns; the decisions hold from 1 ns after the rise to 2 ns after the fall
  always #25 clk = ~clk;

  initial begin
    #60 rst_n = 1'b1;
  end

  initial begin
    #24;
    repeat (22) begin
      $display("%0d", $signed(code));
      #2 dp = $signed(code) > 2580;       // 161.25 mV is 2580 codes
      dm = $signed(code) < -2220;         // -138.75 mV
      #25 dp = 1'b0;
      dm = 1'b0;
      #23;
    end
    $finish;
  end
endmodule
