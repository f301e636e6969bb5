// fdiv edge synchroniser
`timescale 1ps/1fs

module skirl_edge_synchronizer (
  input  logic fdiv,
  input  logic rst_n,
  input  logic ref_clk,
  input  logic reset_n,
  output logic fdiv_edge
);

  logic toggle;
  logic stage;
  logic sampled;
  logic previous;

  // Toggle on every fdiv edge
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      toggle <= 1'b0;
    end else begin
      toggle <= ~toggle;
    end
  end

  // Sample on the falling edge of ref_clk. In lock the fdiv edges sit near the rising edges, half a
  // cycle away, so every edge is counted exactly once.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      stage   <= 1'b0;
      sampled <= 1'b0;
    end else begin
      stage   <= toggle;
      sampled <= stage;
    end
  end

  // Mark each change of the sampled toggle
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      previous <= 1'b0;
    end else begin
      previous <= sampled;
    end
  end

  assign fdiv_edge = sampled ^ previous;

endmodule
