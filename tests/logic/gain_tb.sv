`timescale 1ns / 10ps

module gain_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        active = 1'b1;
  logic        start = 1'b0;
  logic        count_done = 1'b0;
  logic [15:0] count = '0;
  logic [9:0]  target;
  logic        count_start;
  logic        idle;
  logic [1:0]  tap;
  logic        done, failed;
  logic [3:0]  code;
  int          low, mid, high;

  gain_calibration dut (.*);

  always #4 clk = ~clk;

  // answers each count request with the count given for the tap that is on
  always @(posedge clk) begin
    count_done <= 1'b0;
    if (count_start) begin
      repeat (3) @(posedge clk);
      count      <= 16'(tap == 2'd1 ? low : tap == 2'd2 ? mid : high);
      count_done <= 1'b1;
    end
  end

  initial begin
    if (!$value$plusargs("low=%d", low) || !$value$plusargs("mid=%d", mid)
        || !$value$plusargs("high=%d", high) || !$value$plusargs("target=%d", target))
      $fatal(1, "give +low, +mid, +high and +target");

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      begin
        @(posedge done);
        @(negedge clk);
        if (failed) $display("failed");
        else        $display("code %0d", code);
      end
      begin
        repeat (20000) @(posedge clk);
        $fatal(1, "no answer");
      end
    join_any
    $finish;
  end

endmodule
