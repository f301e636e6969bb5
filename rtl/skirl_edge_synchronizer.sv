// fdiv edge counter
`timescale 1ps/1fs

module skirl_edge_synchronizer (
  input  logic       fdiv,
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       reset_n,
  output logic [2:0] fdiv_edge
);

  logic [2:0] binary;
  logic [2:0] gray;
  logic       ref_clk_n;
  logic [2:0] gray_sampled;
  logic [2:0] value;
  logic [2:0] previous;

  // Count fdiv edges in Gray code, so that a count of up to seven edges a reference cycle is exact
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= binary ^ (binary >> 1);
    end
  end

  // Sample on the falling edge of ref_clk. In lock the fdiv edges sit near the rising edges, half a
  // cycle away, so every edge is counted in the cycle in which it comes.
  assign ref_clk_n = ~ref_clk;

  skirl_synchronizer #(
    .WIDTH(3)
  ) gray_synchronizer (
    .clock   (ref_clk_n),
    .reset_n (reset_n),
    .data_in (gray),
    .data_out(gray_sampled)
  );

  // Convert back to binary
  always_comb begin
    for (int i = 0; i < 3; i++) begin
      value[i] = ^(gray_sampled >> i);
    end
  end

  // Give the edges of the last cycle
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      previous <= '0;
    end else begin
      previous <= value;
    end
  end

  assign fdiv_edge = value - previous;

endmodule
