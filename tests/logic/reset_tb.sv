`timescale 1ns / 10ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        write = 1'b0;
  logic [3:0]  address = '0;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;
  logic        en, rst;
  logic [3:0]  b, icp;
  logic [1:0]  pre;
  logic [5:0]  n;
  logic [6:0]  unknown;

  medra_logic dut (.*);

  always #4 ref_clk = ~ref_clk;

  task automatic check(input string moment);
    if ($isunknown(en))  unknown[0] = 1'b1;
    if ($isunknown(rst)) unknown[1] = 1'b1;
    if ($isunknown(b))   unknown[2] = 1'b1;
    if ($isunknown(icp)) unknown[3] = 1'b1;
    if ($isunknown(pre)) unknown[4] = 1'b1;
    if ($isunknown(n))   unknown[5] = 1'b1;
    for (int register = 0; register < 16; register++) begin
      address = 4'(register);
      #0.1;
      if ($isunknown(read_data)) unknown[6] = 1'b1;
    end
    address = '0;
    $display("%s: en %b rst %b b %b icp %b pre %b n %b", moment, en, rst, b, icp, pre, n);
  endtask

  initial begin
    unknown = '0;

    // power-up: reset goes from unknown to asserted, with the divider stopped
    #1 rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    check("in reset");

    rst_n = 1'b1;
    repeat (8) @(negedge ref_clk);
    check("after reset");

    foreach (unknown[index]) if (unknown[index]) $display("unknown output %s",
      index == 0 ? "en" : index == 1 ? "rst" : index == 2 ? "b" : index == 3 ? "icp" :
      index == 4 ? "pre" : index == 5 ? "n" : "read_data");
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
