`timescale 1ns / 10ps

module profile_mash_tb;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        mash_rst_n = 1'b0;
  logic [29:0] ratio;
  logic [14:0] step;
  logic        load = 1'b0;
  logic        loaded;
  logic        spread = 1'b0;
  logic        centre = 1'b0;
  logic [29:0] word;
  logic [5:0]  n;
  int          cycles, start;

  profile triangle (.div_clk, .rst_n, .ratio, .step, .load, .loaded, .spread, .centre, .word);
  mash modulator (.clk(div_clk), .rst_n(mash_rst_n), .word, .n);

  always #4 div_clk = ~div_clk;

  // the modulator leaves reset once the profile has reached phase `start`, so both sides start
  // from a known phase and a fresh modulator
  initial begin
    if (!$value$plusargs("ratio=%d", ratio) || !$value$plusargs("step=%d", step)
        || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("start=%d", start))
      $fatal(1, "give +ratio, +step, +cycles and +start");

    #10 rst_n = 1'b1;
    @(negedge div_clk) load = 1'b1;
    wait (loaded);
    repeat (2) @(negedge div_clk);
    spread = 1'b1;
    wait (triangle.phase == start[11:0]);
    @(negedge div_clk);
    if (triangle.phase != start[11:0])
      $fatal(1, "phase %0d at release, expected %0d", triangle.phase, start);
    mash_rst_n = 1'b1;
    $display("modulus %0d %0d", word, n);
    repeat (cycles) begin
      @(negedge div_clk);
      $display("modulus %0d %0d", word, n);
    end
    $finish;
  end

endmodule
