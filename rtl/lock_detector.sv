`timescale 1ns / 10ps

module lock_detector (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] gray,
  output logic       locked,
  output logic       lost
);

  localparam logic [9:0] LockCycles = 10'd1023;

  logic [3:0] sample, sample_sync;
  logic [3:0] divider_count;
  logic [3:0] reference_count;
  logic [3:0] difference;
  logic [3:0] difference_at_lock;
  logic [9:0] timer;
  logic       close;
  logic       restart;

  // the divider's count is taken on the falling edge, half a period away from the aligned rising edges.
  // this flop and the next form the synchroniser, so the path into this one is a false path
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample <= '0;
    else        sample <= gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sample_sync <= '0;
    else        sample_sync <= sample;
  end

  assign divider_count = sample_sync ^ (sample_sync >> 1) ^ (sample_sync >> 2) ^ (sample_sync >> 3);

  // running difference of divider and reference edges, modulo 16
  assign difference = divider_count - reference_count;
  assign close     = difference == 4'd0 || difference == 4'd1 || difference == 4'hf;
  assign restart    = !enable || (locked ? difference != difference_at_lock : !close);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference_count    <= '0;
      difference_at_lock <= '0;
      timer              <= '0;
      locked             <= 1'b0;
      lost               <= 1'b0;
    end else begin
      lost <= enable && locked && restart;

      // a restart makes the next difference zero if one edge of each arrives
      if (restart) begin
        reference_count <= divider_count + 4'd1;
        timer           <= '0;
        locked          <= 1'b0;
      end else begin
        reference_count <= reference_count + 4'd1;
        if (!locked) begin
          timer <= timer + 10'd1;
          if (timer == LockCycles) begin
            locked             <= 1'b1;
            difference_at_lock <= difference;
          end
        end
      end
    end
  end

endmodule
