// Reset synchroniser
`timescale 1ps/1fs

module skirl_reset_synchronizer (
  input  logic clock,
  input  logic rst_n,
  output logic reset_n
);

  logic stage;

  // Assert at once, release on the second clock edge
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      stage   <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage   <= 1'b1;
      reset_n <= stage;
    end
  end

endmodule
