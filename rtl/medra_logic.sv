`timescale 1ns / 10ps

module medra_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,

  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  output logic        en,
  output logic        rst,
  output logic [3:0]  b,
  output logic [3:0]  icp,
  output logic [1:0]  pre,
  output logic [5:0]  n
);

  logic        ref_rst_n;
  logic        enable, standby, spread, calibrate, manual_band, manual_code;
  logic [29:0] ratio, word;
  logic [14:0] step;
  logic        load, loaded;
  logic [3:0]  band, code;
  logic [9:0]  target;
  logic [3:0]  state;
  logic        search_start, gain_start, searching, calibrating, centre, detect;
  logic        profile_spread, profile_centre;
  logic        calibration_done, calibration_failed;
  logic        search_done, search_failed, gain_done, gain_failed;
  logic [3:0]  trial, band_found, code_found;
  logic [1:0]  tap;
  logic        search_count, gain_count;
  logic        search_idle, gain_idle, window_idle;
  logic        window, busy, count_done, long_count;
  logic [15:0] edges, count;
  logic [3:0]  gray;
  logic        locked, lost;
  logic        en_next, rst_next;
  logic [1:0]  pre_next;

  // reset leaves the reference domain on a clock edge. the divider domain needs no such release,
  // because its clock is stopped whenever the reset is released (the divider is held in reset)
  synchroniser reset_release (.clk(ref_clk), .rst_n, .d(1'b1), .q(ref_rst_n));

  // reference domain
  registers control (
    .clk(ref_clk), .rst_n(ref_rst_n), .write, .address, .write_data, .read_data,
    .enable, .standby, .spread, .calibrate, .manual_band, .manual_code,
    .ratio_cross(ratio), .step_cross(step), .load, .loaded, .band, .code, .target,
    .band_load(searching && search_done && !search_failed && !manual_band), .band_found,
    .code_load(calibrating && gain_done && !gain_failed && !manual_code), .code_found,
    .locked, .lost, .calibration_done, .calibration_failed, .search_failed, .state, .count
  );

  sequencer sequencing (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable, .standby, .calibrate, .manual_band, .manual_code,
    .search_done, .search_failed, .gain_done, .gain_failed,
    .idle(search_idle && gain_idle && window_idle), .locked, .tap,
    .state, .search_start, .gain_start, .searching, .calibrating, .centre, .detect,
    .calibration_done, .calibration_failed, .en(en_next), .rst(rst_next), .pre(pre_next)
  );

  // search, calibration and count window are cleared whenever the sequencer leaves their states,
  // and a finished count goes only to the block that opened the window
  band_search search (
    .clk(ref_clk), .rst_n(ref_rst_n), .active(searching), .start(search_start),
    .count_done(count_done && !long_count), .count, .count_start(search_count), .idle(search_idle),
    .trial, .done(search_done), .failed(search_failed), .band(band_found)
  );

  gain_calibration calibration (
    .clk(ref_clk), .rst_n(ref_rst_n), .active(calibrating), .start(gain_start),
    .count_done(count_done && long_count), .count, .target, .count_start(gain_count), .idle(gain_idle),
    .tap, .done(gain_done), .failed(gain_failed), .code(code_found)
  );

  count_window counting (
    .clk(ref_clk), .rst_n(ref_rst_n), .active(searching || calibrating), .start(search_count || gain_count),
    .long_window(gain_count), .busy, .edges, .window, .idle(window_idle), .done(count_done), .long_count, .count
  );

  lock_detector detector (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable(detect), .gray, .locked, .lost
  );

  // analog controls, and the profile's controls before they cross, leave from flops
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      en             <= 1'b0;
      b              <= '0;
      icp            <= '0;
      profile_spread <= 1'b0;
      profile_centre <= 1'b0;
    end else begin
      en             <= en_next;
      b              <= searching ? trial : band;
      icp            <= code;
      profile_spread <= spread && !centre;
      profile_centre <= centre;
    end
  end

  // the divider and detector are released on the falling edge, because the divider's first output
  // comes about 4.6 ns after its release and would otherwise reach the detector 3.4 ns before the
  // next reference edge, and the pump starts with them
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      rst <= 1'b1;
      pre <= 2'd0;
    end else begin
      rst <= rst_next;
      pre <= pre_next;
    end
  end

  // divider domain
  edge_counter counter (
    .div_clk, .rst_n, .window, .busy, .count(edges), .gray
  );

  profile triangle (
    .div_clk, .rst_n, .ratio, .step, .load, .loaded, .spread(profile_spread), .centre(profile_centre), .word
  );

  mash modulator (.clk(div_clk), .rst_n, .word, .n);

endmodule
