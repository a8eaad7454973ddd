`timescale 1ns / 10ps

module profile (
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [29:0] ratio,
  input  logic [14:0] step,
  input  logic        load,
  output logic        loaded,
  input  logic        spread,
  input  logic        centre,
  output logic [29:0] word
);

  localparam logic [29:0] RatioReset = 30'd496605594;
  localparam logic [14:0] StepReset  = 15'd1212;

  logic        load_sync;
  logic        spread_sync, centre_sync;
  logic [29:0] ratio_held, ratio_active;
  logic [14:0] step_held, step_active, step_next;
  logic        pending, take;
  logic [11:0] phase;
  logic [25:0] offset;
  logic [25:0] offset_next;
  logic [25:0] subtrahend;

  // ratio and step are held steady on the reference side while the load toggle crosses
  synchroniser load_crossing (.clk(div_clk), .rst_n, .d(load), .q(load_sync));
  synchroniser spread_crossing (.clk(div_clk), .rst_n, .d(spread), .q(spread_sync));
  synchroniser centre_crossing (.clk(div_clk), .rst_n, .d(centre), .q(centre_sync));

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      loaded  <= 1'b0;
      ratio_held <= RatioReset;
      step_held  <= StepReset;
    end else begin
      loaded <= load_sync;
      if (load_sync != loaded) begin
        ratio_held <= ratio;
        step_held  <= step;
      end
    end
  end

  // triangle, 2048 cycles down and 2048 up. ratio and step are taken together where the offset is zero,
  // so every period returns exactly to its ratio and no word pairs a ratio with a step that the reference
  // side did not check it against. with spread off a new setting is taken at once and the triangle
  // restarts from phase 0, because the held offset belongs to the old step
  assign take        = pending && (phase == '0 || !spread_sync);
  assign step_next   = take ? step_held : step_active;
  assign offset_next = phase[11] ? offset - {11'b0, step_next} : offset + {11'b0, step_next};

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      pending      <= 1'b0;
      ratio_active <= RatioReset;
      step_active  <= StepReset;
      phase        <= '0;
      offset       <= '0;
    end else begin
      if (load_sync != loaded) pending <= 1'b1;
      else if (take)           pending <= 1'b0;

      if (take) begin
        ratio_active <= ratio_held;
        step_active  <= step_held;
      end

      if (spread_sync) begin
        phase  <= phase + 12'd1;
        offset <= offset_next;
      end else if (take) begin
        phase  <= '0;
        offset <= '0;
      end
    end
  end

  // search and calibration aim at the centre of the profile whether or not spread is on. the amount
  // taken off is registered, so that the subtraction starts from flops and has the cycle to itself
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      subtrahend <= '0;
      word       <= RatioReset;
    end else begin
      if (centre_sync)      subtrahend <= {1'b0, step_active, 10'b0};
      else if (spread_sync) subtrahend <= offset_next;
      else                  subtrahend <= '0;
      word <= ratio_active - {4'b0, subtrahend};
    end
  end

endmodule
