`timescale 1ns / 10ps

module qnc_requantiser (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        rst,
  input  logic [23:0] residue,
  output logic [5:0]  q
);

  localparam int FracBits      = 24;
  localparam int StepBits      = 4;
  localparam int RemainderBits = FracBits - StepBits;
  localparam int ValueBits     = FracBits + 2;

  logic [FracBits-1:0]              residue_last;
  logic signed [RemainderBits-1:0]  remainder;
  logic signed [ValueBits-1:0]      error, value, rounded;
  logic [5:0]                       requantised;
  logic [1:0]                       settled;
  logic                             release_n;

  // edge error, -(E2 - E2 delayed by one), in units of 2^-24 period
  assign error = $signed({2'b0, residue_last}) - $signed({2'b0, residue});

  // requantised to 1/16 period, rounding half up, with the remainder fed into the next sample
  assign value   = error + ValueBits'(remainder);
  assign rounded = value + ValueBits'(1 << (RemainderBits - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue_last <= '0;
      remainder    <= '0;
      requantised  <= '0;
    end else begin
      residue_last <= residue;
      remainder    <= value[RemainderBits-1:0];
      requantised  <= rounded[ValueBits-1:RemainderBits];
    end
  end

  // the divider's clock is stopped while rst holds the loop, so rst clears the blanking asynchronously.
  // its release on the reference's falling edge comes about 4.6 ns before the divider's first edge, well past recovery
  assign release_n = rst_n && !rst;

  // registered once more for the divider's one-cycle delay, and blanked for two cycles after release
  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      settled <= '0;
      q       <= '0;
    end else begin
      if (settled != 2'd2) settled <= settled + 2'd1;
      q <= (settled == 2'd2) ? requantised : '0;
    end
  end

endmodule
