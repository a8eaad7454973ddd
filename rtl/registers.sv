`timescale 1ns / 10ps

module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  output logic        enable,
  output logic        standby,
  output logic        spread,
  output logic        calibrate,
  output logic        manual_band,
  output logic        manual_code,
  output logic [29:0] ratio_cross,
  output logic [14:0] step_cross,
  output logic        load,
  input  logic        loaded,
  output logic [3:0]  band,
  output logic [3:0]  code,
  output logic [9:0]  target,

  input  logic        band_load,
  input  logic [3:0]  band_found,
  input  logic        code_load,
  input  logic [3:0]  code_found,
  input  logic        locked,
  input  logic        lost,
  input  logic        calibration_done,
  input  logic        calibration_failed,
  input  logic        search_failed,
  input  logic [3:0]  state,
  input  logic [15:0] count
);

  localparam logic [3:0] Ctrl       = 4'd0;
  localparam logic [3:0] Nint       = 4'd1;
  localparam logic [3:0] FracHigh   = 4'd2;
  localparam logic [3:0] FracLow    = 4'd3;
  localparam logic [3:0] SpreadStep = 4'd4;
  localparam logic [3:0] Band       = 4'd5;
  localparam logic [3:0] Icp        = 4'd6;
  localparam logic [3:0] GainTarget = 4'd7;
  localparam logic [3:0] Status     = 4'd8;
  localparam logic [3:0] Count      = 4'd9;

  // reset setting: 29.6, 0.5% down-spread, G0 of the calibration rule at 29.6
  localparam logic [29:0] RatioReset  = 30'd496605594;
  localparam logic [14:0] StepReset   = 15'd1212;
  localparam logic [9:0]  TargetReset = 10'd277;
  localparam logic [3:0]  BandReset   = 4'd8;
  localparam logic [3:0]  CodeReset   = 4'd8;

  logic [29:0] ratio;
  logic [14:0] step;
  logic        dirty;
  logic        loaded_sync;
  logic [5:0]  nint_staged;
  logic [7:0]  frac_high_staged;
  logic        lost_sticky, refused_sticky;
  logic [29:0] check_ratio;
  logic [14:0] check_step;
  logic        in_range;
  logic        ratio_write, step_write;

  // the divider side takes the crossing registers on each toggle of load, and its clock stops while the
  // divider is in reset, so two toggles in that time would cancel. a new setting therefore waits until
  // the last toggle is acknowledged, and the crossing registers hold still while one is in flight

  // a new ratio goes in whole on the write of FRAC_LO, and only if its lowest and highest words keep
  // the modulator's moduli (integer part -1 to +2) within 27 to 32
  synchroniser acknowledge (.clk, .rst_n, .d(loaded), .q(loaded_sync));

  assign ratio_write = write && address == FracLow;
  assign step_write  = write && address == SpreadStep;
  assign check_ratio = ratio_write ? {nint_staged, frac_high_staged, write_data} : ratio;
  assign check_step  = step_write ? write_data[14:0] : step;
  assign in_range    = check_ratio[29:24] <= 6'd30
                       && check_ratio[29:11] >= {4'b0, check_step} + {6'd28, 13'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b0;
      standby          <= 1'b0;
      spread           <= 1'b0;
      calibrate        <= 1'b0;
      manual_band      <= 1'b0;
      manual_code      <= 1'b0;
      nint_staged      <= RatioReset[29:24];
      frac_high_staged <= RatioReset[23:16];
      ratio            <= RatioReset;
      step             <= StepReset;
      ratio_cross      <= RatioReset;
      step_cross       <= StepReset;
      dirty            <= 1'b0;
      load             <= 1'b0;
      band             <= BandReset;
      code             <= CodeReset;
      target           <= TargetReset;
      lost_sticky      <= 1'b0;
      refused_sticky   <= 1'b0;
    end else begin
      calibrate <= 1'b0;

      if (write) begin
        case (address)
          Ctrl: begin
            enable      <= write_data[0];
            standby     <= write_data[1];
            spread      <= write_data[2];
            calibrate   <= write_data[3];
            manual_band <= write_data[4];
            manual_code <= write_data[5];
          end
          Nint:       nint_staged <= write_data[5:0];
          FracHigh:   frac_high_staged <= write_data[7:0];
          Band:       band <= write_data[3:0];
          Icp:        code <= write_data[3:0];
          GainTarget: target <= write_data[9:0];
          default: ;
        endcase
      end

      if ((ratio_write || step_write) && in_range) begin
        ratio <= check_ratio;
        step  <= check_step;
        dirty <= 1'b1;
      end else if (dirty && load == loaded_sync) begin
        ratio_cross <= ratio;
        step_cross  <= step;
        load        <= ~load;
        dirty       <= 1'b0;
      end

      if (band_load) band <= band_found;
      if (code_load) code <= code_found;

      // sticky flags, cleared by writing a one
      if (lost) lost_sticky <= 1'b1;
      else if (write && address == Status && write_data[1]) lost_sticky <= 1'b0;

      if ((ratio_write || step_write) && !in_range) refused_sticky <= 1'b1;
      else if (write && address == Status && write_data[5]) refused_sticky <= 1'b0;
    end
  end

  always_comb begin
    case (address)
      Ctrl:       read_data = {10'b0, manual_code, manual_band, 1'b0, spread, standby, enable};
      Nint:       read_data = {10'b0, ratio[29:24]};
      FracHigh:   read_data = {8'b0, ratio[23:16]};
      FracLow:    read_data = ratio[15:0];
      SpreadStep: read_data = {1'b0, step};
      Band:       read_data = {12'b0, band};
      Icp:        read_data = {12'b0, code};
      GainTarget: read_data = {6'b0, target};
      Status:     read_data = {4'b0, state, 2'b0, refused_sticky, search_failed, calibration_failed,
                               calibration_done, lost_sticky, locked};
      Count:      read_data = count;
      default:    read_data = '0;
    endcase
  end

endmodule
