// Prints the dither LFSR's outputs for 300 cycles after a synchronous reset.
`timescale 1ns / 1ps
module lfsr_bench;
  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic p1, p2, p3, s;

  dither_lfsr dut (.clk(clk), .rst_n(rst_n), .p1(p1), .p2(p2), .p3(p3), .s(s));

  always #25 clk = ~clk;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    repeat (300) begin
      $display("%b%b%b%b", p1, p2, p3, s);
      @(posedge clk);
    end
    $finish;
  end
endmodule
