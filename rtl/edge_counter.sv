`timescale 1ns / 10ps

module edge_counter (
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        window,
  output logic        busy,
  output logic [15:0] count,
  output logic [3:0]  gray
);

  logic       window_last;
  logic [3:0] binary;
  logic [3:0] binary_next;

  // counting window, opened and closed through the same synchroniser
  synchroniser open (.clk(div_clk), .rst_n, .d(window), .q(busy));

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_last <= 1'b0;
      count       <= '0;
    end else begin
      window_last <= busy;
      if (busy && !window_last) count <= 16'd1;
      else if (busy && count != '1) count <= count + 16'd1;
    end
  end

  // free-running edge count for lock detection, gray coded so that a sample is at most one edge off
  assign binary_next = binary + 4'd1;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
