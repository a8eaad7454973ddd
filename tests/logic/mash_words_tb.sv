`timescale 1ns / 1ps

module mash_words_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [29:0] word;
  logic [5:0]  n;
  logic [29:0] words [0:16383];
  string       path;
  int          cycles;

  mash dut (.clk, .rst_n, .word, .n);

  always #4 clk = ~clk;

  // each word is held for one clock edge and replaced just after it, as the profile's register does
  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "give +words=FILE and +cycles=N");
    $readmemh(path, words);
    word = words[0];
    @(negedge clk);
    #2 rst_n = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #1 word = words[cycle + 1];
      @(negedge clk);
      $display("modulus %0d", n);
    end
    $finish;
  end

endmodule
