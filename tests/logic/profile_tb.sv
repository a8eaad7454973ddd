`timescale 1ns / 10ps

module profile_tb;

  logic        div_clk = 1'b0;
  logic        rst_n;
  logic [29:0] ratio;
  logic [14:0] step;
  logic        load = 1'b0;
  logic        loaded;
  logic        spread = 1'b0;
  logic        centre = 1'b0;
  logic [29:0] word;
  logic [29:0] ratio_new;
  logic [14:0] step_new;
  int          cycles, pause, resume, change;

  profile dut (.*);

  always #4 div_clk = ~div_clk;

  initial begin
    if (!$value$plusargs("ratio=%d", ratio) || !$value$plusargs("step=%d", step)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "give +ratio, +step and +cycles");
    if (!$value$plusargs("pause=%d", pause)) pause = -1;
    if (!$value$plusargs("resume=%d", resume)) resume = -1;
    if (!$value$plusargs("change=%d", change)) change = -1;
    if (change >= 0 && (!$value$plusargs("ratio_new=%d", ratio_new) || !$value$plusargs("step_new=%d", step_new)))
      $fatal(1, "give +ratio_new and +step_new with +change");

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    @(negedge div_clk) load = 1'b1;
    repeat (4) @(negedge div_clk);

    // search word at the centre of the profile
    centre = 1'b1;
    repeat (4) @(negedge div_clk);
    $display("centre %0d", word);
    centre = 1'b0;
    repeat (4) @(negedge div_clk);

    spread = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (cycle == pause) spread = 1'b0;
      if (cycle == resume) spread = 1'b1;
      if (cycle == change) begin
        ratio = ratio_new;
        step  = step_new;
        load  = ~load;
      end
      @(negedge div_clk);
      $display("word %0d %0d", word, dut.phase);
    end
    $finish;
  end

endmodule
