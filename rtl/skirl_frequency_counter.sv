// fcount window counter
`timescale 1ps/1fs

module skirl_frequency_counter #(
  parameter int WIDTH = 12
) (
  input  logic             fcount,
  input  logic             rst_n,
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic             window_start,
  output logic [WIDTH-1:0] window_count
);

  localparam int              GROUP     = 3;
  localparam int              GROUPS    = WIDTH / GROUP;
  localparam logic [GROUP-1:0] BELOW_TOP = GROUP'((1 << GROUP) - 2);

  logic [WIDTH-1:0]  binary;
  logic [GROUPS-1:1] full;
  logic [GROUPS-1:1] carry_next;
  logic [GROUPS-1:1] carry;
  logic [WIDTH-1:0]  gray;
  logic [WIDTH-1:0]  gray_sampled;
  logic [WIDTH-1:0]  value;
  logic [WIDTH-1:0]  start_value;

  // Reject a width that the groups do not divide
  if (WIDTH % GROUP != 0) begin : width_check
    $error("skirl_frequency_counter: WIDTH must be a multiple of three");
  end

  // Decode each group's carry a cycle ahead
  // A 12-bit increment does not settle in one fcount period at the slow corner, so the count steps
  // in groups of three bits, and a group steps on a carry registered while the lowest group stood
  // one below its top. full[g] registers that groups 1 to g are at their top, one group a cycle,
  // which it has the lowest group's eight cycles to do.
  assign carry_next[1] = binary[GROUP-1:0] == BELOW_TOP;
  for (genvar g = 2; g < GROUPS; g++) begin : carries
    assign carry_next[g] = carry_next[1] && full[g-1];
  end

  // Count in the fcount domain
  always_ff @(posedge fcount or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      full   <= '0;
      carry  <= '0;
      gray   <= '0;
    end else begin
      binary[GROUP-1:0] <= binary[GROUP-1:0] + 1'b1;
      for (int g = 1; g < GROUPS; g++) begin
        if (carry[g]) begin
          binary[g*GROUP +: GROUP] <= binary[g*GROUP +: GROUP] + 1'b1;
        end
      end
      full[1] <= &binary[GROUP +: GROUP];
      for (int g = 2; g < GROUPS; g++) begin
        full[g] <= full[g-1] && &binary[g*GROUP +: GROUP];
      end
      carry <= carry_next;
      gray  <= binary ^ (binary >> 1);
    end
  end

  // Carry the Gray code to ref_clk
  skirl_synchronizer #(
    .WIDTH(WIDTH)
  ) gray_synchronizer (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .data_in (gray),
    .data_out(gray_sampled)
  );

  // Convert back to binary
  always_comb begin
    for (int i = 0; i < WIDTH; i++) begin
      value[i] = ^(gray_sampled >> i);
    end
  end

  // Subtract the count at the window start
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      start_value <= '0;
    end else if (window_start) begin
      start_value <= value;
    end
  end

  assign window_count = value - start_value;

endmodule
