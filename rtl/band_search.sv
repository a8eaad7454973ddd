`timescale 1ns / 10ps

module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        start,
  input  logic        count_done,
  input  logic [15:0] count,
  output logic        count_start,
  output logic        idle,
  output logic [3:0]  trial,
  output logic        done,
  output logic        failed,
  output logic [3:0]  band
);

  localparam logic [15:0] Target = 16'd1024;
  localparam logic [5:0]  SettleCycles = 6'd31;

  typedef enum logic [1:0] {Idle, Settle, Count, Judge} state_t;

  state_t      state;
  logic [3:0]  code;
  logic [3:0]  mask;
  logic [5:0]  timer;
  logic        final_pair;
  logic [15:0] count_code;
  logic [3:0]  neighbour;
  logic [16:0] distance_code, distance_neighbour, band_step;
  logic        neighbour_nearer;

  assign idle      = state == Idle;
  assign neighbour = (code == 4'd15) ? 4'd14 : code + 4'd1;

  function automatic logic [16:0] distance(input logic [15:0] first, input logic [15:0] second);
    return (first >= second) ? {1'b0, first - second} : {1'b0, second - first};
  endfunction

  assign distance_code      = distance(count_code, Target);
  assign distance_neighbour = distance(count, Target);
  assign band_step          = distance(count_code, count);
  assign neighbour_nearer   = distance_neighbour < distance_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= Idle;
      code            <= '0;
      mask            <= '0;
      trial           <= '0;
      timer           <= '0;
      final_pair      <= 1'b0;
      count_code      <= '0;
      count_start     <= 1'b0;
      done            <= 1'b0;
      failed          <= 1'b0;
      band            <= '0;
    end else if (!active) begin
      state       <= Idle;
      count_start <= 1'b0;
      done        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      case (state)
        Idle: if (start) begin
          state      <= Settle;
          code       <= '0;
          mask       <= 4'b1000;
          trial      <= 4'b1000;
          final_pair <= 1'b0;
          timer      <= SettleCycles;
          failed     <= 1'b0;
        end

        // let the oscillator settle on the new band
        Settle: begin
          if (timer == '0) begin
            state       <= Count;
            count_start <= 1'b1;
          end else begin
            timer <= timer - 6'd1;
          end
        end

        // binary search from the msb: a set bit lowers the frequency, so it stays set while the count
        // is still at or above the target
        Count: if (count_done) begin
          timer <= SettleCycles;
          state <= Settle;
          if (!final_pair) begin
            if (count >= Target) code <= trial;
            if (mask == 4'b0001) begin
              final_pair <= 1'b1;
              trial      <= (count >= Target) ? trial : code;
            end else begin
              trial <= ((count >= Target) ? trial : code) | (mask >> 1);
            end
            mask <= mask >> 1;
          end else if (trial == code) begin
            count_code <= count;
            trial      <= neighbour;
          end else begin
            state <= Judge;
          end
        end

        // nearer of the final pair, failed if more than one band step away. the neighbour's count is
        // read from the counter, which holds it until the next window opens
        default: begin
          state  <= Idle;
          done   <= 1'b1;
          band   <= neighbour_nearer ? neighbour : code;
          failed <= (neighbour_nearer ? distance_neighbour : distance_code) > band_step;
        end
      endcase
    end
  end

endmodule
