`timescale 1ns / 10ps

module gain_calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        start,
  input  logic        count_done,
  input  logic [15:0] count,
  input  logic [9:0]  target,
  output logic        count_start,
  output logic        idle,
  output logic [1:0]  tap,
  output logic        done,
  output logic        failed,
  output logic [3:0]  code
);

  localparam logic [9:0] SettleCycles = 10'd1023;

  typedef enum logic [2:0] {Idle, Settle, Count, Check, Round} state_t;

  state_t      state;
  logic [9:0]  timer;
  logic [15:0] lower;
  logic        chord_known;
  logic [16:0] gain;
  logic [18:0] product;
  logic [15:0] limit;
  logic [5:0]  half;
  logic        above;

  assign idle = state == Idle;

  // 48 G0 against (2k + 1) G decides whether 24 G0 / G lies above k + 1/2
  assign limit = {target, 5'b0} + {1'b0, target, 4'b0};
  assign above = (product < {3'b0, limit}) || (product == {3'b0, limit} && half[0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= Idle;
      timer       <= '0;
      tap         <= 2'd0;
      lower       <= '0;
      chord_known <= 1'b0;
      gain        <= '0;
      product     <= '0;
      half        <= '0;
      count_start <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
      code        <= '0;
    end else if (!active) begin
      state       <= Idle;
      tap         <= 2'd0;
      count_start <= 1'b0;
      done        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      case (state)
        Idle: if (start) begin
          state       <= Settle;
          tap         <= 2'd1;
          timer       <= SettleCycles;
          chord_known <= 1'b0;
          failed      <= 1'b0;
        end

        Settle: begin
          if (timer == '0) begin
            state       <= Count;
            count_start <= 1'b1;
          end else begin
            timer <= timer - 10'd1;
          end
        end

        // low, mid and high taps in turn; the gain is read on the chord that holds the lock count
        Count: if (count_done) begin
          if (tap == 2'd1) begin
            lower <= count;
          end else if (!chord_known) begin
            if (tap == 2'd2 && count[15]) chord_known <= 1'b1;
            if (tap == 2'd3 || count[15]) gain <= {1'b0, count} - {1'b0, lower};
            else lower <= count;
          end
          if (tap == 2'd3) begin
            state <= Check;
            tap   <= 2'd0;
          end else begin
            state <= Settle;
            tap   <= tap + 2'd1;
            timer <= SettleCycles;
          end
        end

        Check: begin
          if (gain[16] || gain == '0 || gain[15:13] != '0) begin
            state  <= Idle;
            done   <= 1'b1;
            failed <= 1'b1;
          end else begin
            state   <= Round;
            product <= {gain[13:0], 5'b0} - {2'b0, gain};
            half    <= 6'd15;
          end
        end

        // count the half-integers below 24 G0 / G, ties to even as in the model's rounding
        default: begin
          if (above && half != 6'd32) begin
            half    <= half + 6'd1;
            product <= product + {1'b0, gain[16:0], 1'b0};
          end else begin
            state  <= Idle;
            done   <= 1'b1;
            code   <= half[3:0];
            failed <= half == 6'd15 || half == 6'd32;
          end
        end
      endcase
    end
  end

endmodule
