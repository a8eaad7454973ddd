`timescale 1ns / 10ps

module registers_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        write = 1'b0;
  logic [3:0]  address = '0;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;
  logic [29:0] ratio_cross;
  logic [14:0] step_cross;
  logic        load;
  int          nint, frac, step;
  logic [15:0] flags;

  registers dut (
    .clk, .rst_n, .write, .address, .write_data, .read_data,
    .enable(), .standby(), .spread(), .calibrate(), .manual_band(), .manual_code(),
    .ratio_cross, .step_cross, .load, .loaded(load), .band(), .code(), .target(),
    .band_load(1'b0), .band_found(4'd0), .code_load(1'b0), .code_found(4'd0),
    .locked(1'b0), .lost(1'b0), .calibration_done(1'b0), .calibration_failed(1'b0), .search_failed(1'b0),
    .state(4'd0), .count(16'd0)
  );

  always #4 clk = ~clk;

  task automatic put(input logic [3:0] where, input logic [15:0] value);
    @(negedge clk);
    write = 1'b1;
    address = where;
    write_data = value;
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic get(input logic [3:0] where, output logic [15:0] value);
    @(negedge clk);
    address = where;
    #1 value = read_data;
  endtask

  task automatic report(input string what);
    logic [15:0] high, low, nint_read, step_read;
    get(4'd8, flags);
    get(4'd1, nint_read);
    get(4'd2, high);
    get(4'd3, low);
    get(4'd4, step_read);
    $display("%s refused %0d ratio %0d step %0d", what, flags[5], {nint_read[5:0], high[7:0], low},
             step_read);
    put(4'd8, 16'h0020);
  endtask

  initial begin
    if (!$value$plusargs("nint=%d", nint) || !$value$plusargs("frac=%d", frac)
        || !$value$plusargs("step=%d", step))
      $fatal(1, "give +nint, +frac and +step");

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    put(4'd4, 16'(step));
    report("step");
    put(4'd1, 16'(nint));
    put(4'd2, 16'(frac >> 16));
    put(4'd3, 16'(frac));
    report("ratio");
    repeat (8) @(negedge clk);
    $display("crossing ratio %0d step %0d", ratio_cross, step_cross);
    $finish;
  end

endmodule
