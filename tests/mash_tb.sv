`timescale 1ns / 1ps

module mash_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [29:0] word;
  logic [5:0]  n;
  int          cycles;

  mash dut (.clk(clk), .rst_n(rst_n), .word(word), .n(n));

  always #4 clk = ~clk;

  initial begin
    if (!$value$plusargs("word=%d", word) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "give +word=WORD and +cycles=CYCLES");

    // reset held across two clock edges
    @(negedge clk);
    @(negedge clk);
    if ($isunknown(n) || n !== word[29:24])
      $fatal(1, "modulus %b in reset, expected %0d", n, word[29:24]);
    #2 rst_n = 1'b1;

    repeat (cycles) begin
      @(negedge clk);
      $display("modulus %0d", n);
    end
    $finish;
  end
endmodule
