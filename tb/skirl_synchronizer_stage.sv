// Synchroniser first stage, bench model
`timescale 1ps/1fs

// The runner compiles this in place of rtl/skirl_synchronizer_stage.sv. A bit that changes within
// APERTURE of the sampling edge, on either side, is taken at its old or its new value, and a
// reset released within that time either lets the flop take its input or keeps it in reset. Each
// choice is drawn from the run's seed (plusarg synchronizer_seed) and the instance's name.
module skirl_synchronizer_stage #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data_in,
  output logic [WIDTH-1:0] data_out
);

  localparam realtime APERTURE = 50.0;  // ps

  integer           seed;
  real              changed_at [0:WIDTH-1];
  logic [WIDTH-1:0] old_value;
  logic [WIDTH-1:0] new_value;
  realtime          released_at;
  realtime          edge_at;
  logic [WIDTH-1:0] taken;
  logic             near;

  // Tallies that the bench reads
  integer near_samples = 0;
  integer old_taken = 0;
  integer new_taken = 0;
  integer reset_kept = 0;

  // Seed from the run and the instance
  initial begin
    string  name;
    integer base;
    if (!$value$plusargs("synchronizer_seed=%d", base)) begin
      base = 1;
    end
    name = $sformatf("%m");
    seed = base;
    for (int i = 0; i < name.len(); i++) begin
      seed = seed * 31 + name[i];
    end
    for (int i = 0; i < WIDTH; i++) begin
      changed_at[i] = -1.0e9;
    end
    released_at = -1.0e9;
    new_value   = data_in;
    old_value   = data_in;
  end

  // Record each bit's last change
  always @(data_in) begin
    for (int i = 0; i < WIDTH; i++) begin
      if (data_in[i] !== new_value[i]) begin
        old_value[i]  = new_value[i];
        changed_at[i] = $realtime;
      end
    end
    new_value = data_in;
  end

  always @(posedge reset_n) begin
    released_at = $realtime;
  end

  // Assert the reset at once
  always @(negedge reset_n) begin
    if (!reset_n) begin
      data_out <= '0;
    end
  end

  // Sample, deciding once the aperture after the edge has passed. The output therefore moves
  // APERTURE after the edge, well inside the shortest clock period of the logic.
  always @(posedge clock) begin
    edge_at = $realtime;
    #(APERTURE);
    if (!reset_n) begin
      data_out <= '0;
    end else if (released_at >= edge_at - APERTURE && ($random(seed) & 1)) begin
      reset_kept = reset_kept + 1;
    end else begin
      near = 1'b0;
      for (int i = 0; i < WIDTH; i++) begin
        taken[i] = new_value[i];
        if (changed_at[i] >= edge_at - APERTURE) begin
          near = 1'b1;
          if ($random(seed) & 1) begin
            taken[i]  = old_value[i];
            old_taken = old_taken + 1;
          end else begin
            new_taken = new_taken + 1;
          end
        end
      end
      near_samples = near_samples + near;
      data_out <= taken;
    end
  end

endmodule
