// Sequential divider
`timescale 1ps/1fs

module skirl_divider #(
  parameter int WIDTH = 16
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  localparam int STEP_WIDTH = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]      remainder;
  logic [WIDTH-1:0]      divisor_held;
  logic [STEP_WIDTH-1:0] steps_left;
  logic [WIDTH:0]        shifted;
  logic                  fits;

  assign shifted = {remainder, quotient[WIDTH-1]};
  assign fits    = shifted >= {1'b0, divisor_held};

  // Restoring division, one quotient bit a cycle
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      remainder    <= '0;
      divisor_held <= '0;
      steps_left   <= '0;
      quotient     <= '0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder    <= '0;
        divisor_held <= divisor;
        quotient     <= dividend;
        steps_left   <= STEP_WIDTH'(WIDTH);
      end else if (steps_left != '0) begin
        remainder  <= fits ? WIDTH'(shifted - {1'b0, divisor_held}) : shifted[WIDTH-1:0];
        quotient   <= {quotient[WIDTH-2:0], fits};
        steps_left <= steps_left - 1'b1;
        done       <= steps_left == STEP_WIDTH'(1);
      end
    end
  end

endmodule
