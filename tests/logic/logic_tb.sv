`timescale 1ns / 10ps

module logic_tb (
  output logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_request,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  output logic        div_clk,
  output logic        en,
  output logic        rst,
  output logic [3:0]  b,
  output logic [3:0]  icp,
  output logic [1:0]  pre,
  output logic [5:0]  n
);

  medra_logic medra (.*);

  // 125 MHz reference, kept here because a clock driven from the bench costs it a wake-up each edge
  initial ref_clk = 1'b0;
  always #4 ref_clk = ~ref_clk;

  // the plant toggles div_request once a divider output edge; the pulse is made here to save the
  // bench a second wake-up each cycle
  initial div_clk = 1'b0;

  always @(div_request) begin
    div_clk = 1'b1;
    #2 div_clk = 1'b0;
  end

endmodule
