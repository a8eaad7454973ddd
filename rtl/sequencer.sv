`timescale 1ns / 10ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       standby,
  input  logic       calibrate,
  input  logic       manual_band,
  input  logic       manual_code,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       gain_done,
  input  logic       gain_failed,
  input  logic       idle,
  input  logic       locked,
  input  logic [1:0] tap,
  output logic [3:0] state,
  output logic       search_start,
  output logic       gain_start,
  output logic       searching,
  output logic       calibrating,
  output logic       centre,
  output logic       detect,
  output logic       calibration_done,
  output logic       calibration_failed,
  output logic       en,
  output logic       rst,
  output logic [1:0] pre
);

  localparam logic [3:0] Off     = 4'd0;
  localparam logic [3:0] Start   = 4'd1;
  localparam logic [3:0] Search  = 4'd2;
  localparam logic [3:0] Gain    = 4'd3;
  localparam logic [3:0] Hold    = 4'd4;
  localparam logic [3:0] Acquire = 4'd5;
  localparam logic [3:0] Locked  = 4'd6;
  localparam logic [3:0] Standby = 4'd7;
  localparam logic [3:0] Wake    = 4'd8;
  localparam logic [3:0] Failed  = 4'd9;

  // phase lengths, in reference cycles less one. release comes 60 ns after en, once the oscillator runs
  localparam logic [10:0] StartCycles   = 11'd1023;
  localparam logic [10:0] HoldCycles    = 11'd639;
  localparam logic [10:0] WakeCycles    = 11'd639;
  localparam logic [10:0] ReleaseCycles = 11'd7;

  localparam logic [1:0] TapMid = 2'd2;

  logic [10:0] timer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= Off;
      timer              <= '0;
      search_start       <= 1'b0;
      gain_start         <= 1'b0;
      calibration_done   <= 1'b0;
      calibration_failed <= 1'b0;
    end else begin
      search_start <= 1'b0;
      gain_start   <= 1'b0;
      if (timer != '0) timer <= timer - 11'd1;

      if (!enable) begin
        state <= Off;
      end else if (calibrate || state == Off) begin
        state              <= Start;
        timer              <= StartCycles;
        calibration_done   <= 1'b0;
        calibration_failed <= 1'b0;
      end else begin
        case (state)
          // a search or calibration starts only once the search, the calibration and the count window are idle
          Start: if (timer == '0 && idle) begin
            if (!manual_band) begin
              state        <= Search;
              search_start <= 1'b1;
            end else if (!manual_code) begin
              state      <= Gain;
              gain_start <= 1'b1;
            end else begin
              state            <= Hold;
              timer            <= HoldCycles;
              calibration_done <= 1'b1;
            end
          end

          Search: if (search_done) begin
            if (search_failed) begin
              state              <= Failed;
              calibration_failed <= 1'b1;
            end else if (!manual_code) begin
              state      <= Gain;
              gain_start <= 1'b1;
            end else begin
              state            <= Hold;
              timer            <= HoldCycles;
              calibration_done <= 1'b1;
            end
          end

          Gain: if (gain_done) begin
            if (gain_failed) begin
              state              <= Failed;
              calibration_failed <= 1'b1;
            end else begin
              state            <= Hold;
              timer            <= HoldCycles;
              calibration_done <= 1'b1;
            end
          end

          // divider and detector leave reset together with the pump, on one reference edge
          Hold: if (timer == '0) state <= standby ? Standby : Acquire;

          Acquire: begin
            if (standby)     state <= Standby;
            else if (locked) state <= Locked;
          end

          Locked: begin
            if (standby)      state <= Standby;
            else if (!locked) state <= Acquire;
          end

          Standby: if (!standby) begin
            state <= Wake;
            timer <= WakeCycles;
          end

          Wake: begin
            if (standby) begin
              state <= Standby;
            end else if (timer == '0) begin
              state <= Hold;
              timer <= ReleaseCycles;
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign searching   = state == Search;
  assign calibrating = state == Gain;
  assign centre      = state == Start || state == Search || state == Gain;
  assign detect      = state == Acquire || state == Locked;

  always_comb begin
    en  = 1'b0;
    rst = 1'b1;
    pre = 2'd0;
    case (state)
      Start, Hold:     begin en = 1'b1; pre = TapMid; end
      Search:          begin en = 1'b1; rst = 1'b0; pre = TapMid; end
      Gain:            begin en = 1'b1; rst = 1'b0; pre = (tap == 2'd0) ? TapMid : tap; end
      Acquire, Locked: begin en = 1'b1; rst = 1'b0; end
      Wake:            pre = TapMid;
      default: ;
    endcase
  end

endmodule
