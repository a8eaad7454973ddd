// a tick of 10 ps lets d_cosim's shim accept ngspice stepping back a few ps after a rejected step,
// which it reports as an error at a 1 ps tick
`timescale 1ns / 10ps

// the co-simulation benches compile this file alone and d_cosim counts the top module's ports, so mash keeps
// its four and the residue leaves through mash_core
module mash (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [29:0] word,
  output logic [5:0]  n
);

  mash_core core (.clk, .rst_n, .word, .n, .residue());

endmodule

module mash_core (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [29:0] word,
  output logic [5:0]  n,
  output logic [23:0] residue
);

  localparam int FracBits = 24;
  localparam int LfsrBits = 23;
  localparam logic [LfsrBits-1:0] LfsrSeed = '1;

  logic [5:0]          nint;
  logic [FracBits-1:0] frac;
  logic [FracBits-1:0] accumulator1, accumulator2;
  logic [FracBits:0]   sum1, sum2;
  logic                carry1, carry2, carry2_last;
  logic [5:0]          nint_last;
  logic                started;
  logic [LfsrBits-1:0] lfsr;
  logic                dither;

  assign nint   = word[29:24];
  assign frac   = word[23:0];
  assign dither = lfsr[LfsrBits-1];

  // second accumulator's residue, a fraction of an oscillator period
  assign residue = accumulator2;

  // two cascaded accumulators
  assign sum1 = {1'b0, accumulator1} + {1'b0, frac} + {{FracBits{1'b0}}, dither};
  assign sum2 = {1'b0, accumulator2} + {1'b0, sum1[FracBits-1:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator1 <= '0;
      accumulator2 <= '0;
      carry1       <= 1'b0;
      carry2       <= 1'b0;
      carry2_last  <= 1'b0;
      nint_last    <= '0;
      started      <= 1'b0;
    end else begin
      accumulator1 <= sum1[FracBits-1:0];
      accumulator2 <= sum2[FracBits-1:0];
      carry1       <= sum1[FracBits];
      carry2       <= sum2[FracBits];
      carry2_last  <= carry2;
      nint_last    <= nint;
      started      <= 1'b1;
    end
  end

  // dither, x^23 + x^18 + 1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lfsr <= LfsrSeed;
    else        lfsr <= {lfsr[LfsrBits-2:0], lfsr[LfsrBits-1] ^ lfsr[17]};
  end

  // the modulus is built from registers only, so it settles one adder delay after the edge and reads NINT in reset.
  // the integer part is taken with the carries of its own fraction, since a word that crosses a whole number
  // (29.000 to 28.999) would otherwise give one modulus one short
  assign n = (started ? nint_last : nint) + {5'b0, carry1} + {5'b0, carry2} - {5'b0, carry2_last};

endmodule
