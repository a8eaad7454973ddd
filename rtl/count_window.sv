`timescale 1ns / 10ps

module count_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        start,
  input  logic        long_window,
  input  logic        busy,
  input  logic [15:0] edges,
  output logic        window,
  output logic        idle,
  output logic        done,
  output logic        long_count,
  output logic [15:0] count
);

  localparam logic [14:0] ShortCycles = 15'd1023;
  localparam logic [14:0] LongCycles  = 15'd32767;
  localparam logic [4:0]  CloseLimit  = 5'd31;

  typedef enum logic [1:0] {Idle, Open, Close} state_t;

  state_t      state;
  logic [14:0] timer;
  logic [4:0]  wait_cycles;
  logic        busy_sync;
  logic        seen;
  logic        valid;

  synchroniser returned (.clk, .rst_n, .d(busy), .q(busy_sync));

  assign idle = state == Idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= Idle;
      timer       <= '0;
      wait_cycles <= '0;
      seen        <= 1'b0;
      window      <= 1'b0;
      done        <= 1'b0;
      long_count  <= 1'b0;
      valid       <= 1'b0;
    end else if (!active) begin
      state  <= Idle;
      window <= 1'b0;
      done   <= 1'b0;
      valid  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        Idle: if (start) begin
          state      <= Open;
          timer      <= long_window ? LongCycles : ShortCycles;
          long_count <= long_window;
          seen       <= 1'b0;
          window     <= 1'b1;
        end

        Open: begin
          if (busy_sync) seen <= 1'b1;
          if (timer == '0) begin
            state       <= Close;
            window      <= 1'b0;
            wait_cycles <= '0;
          end else begin
            timer <= timer - 15'd1;
          end
        end

        // done is given once the divider side has let go of the window; a divider that never answered,
        // or never let go, reads as no edges
        default: begin
          wait_cycles <= wait_cycles + 5'd1;
          if (!busy_sync || wait_cycles == CloseLimit) begin
            state <= Idle;
            done  <= 1'b1;
            valid <= seen && !busy_sync;
          end
        end
      endcase
      if (start) valid <= 1'b0;
    end
  end

  // the divider's count crosses as a quasi-static word: it holds from done until the next window opens
  assign count = valid ? edges : '0;

endmodule
