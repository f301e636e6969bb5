// Two-flop synchroniser
`timescale 1ps/1fs

module skirl_synchronizer #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data_in,
  output logic [WIDTH-1:0] data_out
);

  logic [WIDTH-1:0] stage;

  skirl_synchronizer_stage #(
    .WIDTH(WIDTH)
  ) first (
    .clock   (clock),
    .reset_n (reset_n),
    .data_in (data_in),
    .data_out(stage)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      data_out <= '0;
    end else begin
      data_out <= stage;
    end
  end

endmodule
