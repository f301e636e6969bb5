// Synchroniser first stage
`timescale 1ps/1fs

// The logic bench compiles its own model of this flop in place of this file, so keep every
// asynchronous sampling flop an instance of it.
module skirl_synchronizer_stage #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data_in,
  output logic [WIDTH-1:0] data_out
);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      data_out <= '0;
    end else begin
      data_out <= data_in;
    end
  end

endmodule
