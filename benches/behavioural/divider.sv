`timescale 1ns / 1ps

module divider #(
  parameter logic [29:0] WORD = 30'd497444454
) (
  input  logic vco,
  input  logic rst_n,
  output logic div
);

  logic [5:0] n;
  logic [5:0] count;

  mash modulator (.clk(div), .rst_n(rst_n), .word(WORD), .n(n));

  // output high for the first half of each division cycle
  always_ff @(posedge vco or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      div   <= 1'b0;
    end else if (count == n - 6'd1) begin
      count <= '0;
      div   <= 1'b1;
    end else begin
      count <= count + 6'd1;
      if (count == n >> 1) div <= 1'b0;
    end
  end

endmodule
