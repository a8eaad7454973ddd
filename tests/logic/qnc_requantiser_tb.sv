`timescale 1ns / 10ps

module qnc_requantiser_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        rst;
  logic [29:0] word;
  logic [5:0]  n;
  logic [23:0] residue;
  logic [5:0]  q;
  int          cycles;
  int          hold = -1;

  mash_core modulator (.clk, .rst_n, .word, .n, .residue);
  qnc_requantiser requantiser (.clk, .rst_n, .rst, .residue, .q);

  // the divider's clock runs only while the loop is released, and its first edge comes 4.6 ns after release
  task automatic release_loop();
    #10 rst = 1'b0;
    #4.6;
  endtask

  task automatic edge_out();
    clk = 1'b1;
    #4 clk = 1'b0;
    #4;
    if ($isunknown(n) || $isunknown(residue) || $isunknown(q))
      $fatal(1, "unknown output n %b residue %h q %b", n, residue, q);
    $display("edge %0d %0d %0d", n, residue, $signed(q));
  endtask

  initial begin
    if (!$value$plusargs("word=%d", word) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "give +word=WORD and +cycles=CYCLES, and +hold=EDGE to hold the loop after that edge");
    void'($value$plusargs("hold=%d", hold));

    // reset is driven from the first step, since an initial value gives the flops no edge
    rst_n = 1'b0;
    rst   = 1'b1;
    #10 rst_n = 1'b1;
    if ($isunknown(q) || q !== '0)
      $fatal(1, "q %b in reset", q);
    release_loop();

    for (int cycle = 1; cycle <= cycles; cycle++) begin
      edge_out();
      if (cycle == hold) begin
        rst = 1'b1;
        #1;
        if (q !== '0)
          $fatal(1, "q %b while the loop is held", q);
        #40;
        release_loop();
      end
    end
    $finish;
  end

endmodule
