// Prints the calibration wrapper's output vector for 300 cycles after a synchronous reset.
`timescale 1ns / 1ps
module cosim_bench;
  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [3:0]  bits;

  calibration_cosim #(.CYCLES_LOG2(12)) dut (.inputs({clk, rst_n, 2'b10, 13'sd100}), .bits(bits));

  always #25 clk = ~clk;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    repeat (300) begin
      $display("%b", bits);
      @(posedge clk);
    end
    $finish;
  end
endmodule
