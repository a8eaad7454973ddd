`timescale 1ns / 10ps

module divider #(
  parameter logic [29:0] WORD = 30'd497444454,
  parameter int FIRST = 29
) (
  input  logic vco,
  input  logic rst_n,
  output logic div
);

  logic [5:0] n;
  logic [5:0] applied;
  logic [5:0] count;

  mash modulator (.clk(div), .rst_n(rst_n), .word(WORD), .n(n));

  // a modulus set after output edge k counts the period from edge k + 1, as the transistor divider does;
  // the first edge after reset comes on the FIRST-th oscillator edge, as the transistor divider's does
  always_ff @(posedge vco or negedge rst_n) begin
    if (!rst_n) begin
      count   <= WORD[29:24] - 6'(FIRST);
      applied <= WORD[29:24];
      div     <= 1'b0;
    end else if (count == applied - 6'd1) begin
      count   <= '0;
      applied <= n;
      div     <= 1'b1;
    end else begin
      count <= count + 6'd1;
      if (count == applied >> 1) div <= 1'b0;
    end
  end

endmodule
