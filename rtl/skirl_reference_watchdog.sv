// Reference watchdog
`timescale 1ps/1fs

module skirl_reference_watchdog
  import skirl_pkg::*;
(
  input  logic fcount,
  input  logic rst_n,
  input  logic ref_clk,
  input  logic reset_n,
  input  logic acknowledge,
  output logic ref_lost,
  output logic ref_lost_hold,
  output logic ref_lost_seen
);

  localparam int QUIET_WIDTH = $clog2(WATCHDOG_COUNTS + 1);

  logic [2:0]             ref_sampled;
  logic [QUIET_WIDTH-1:0] quiet_count;
  logic                   ref_changed;

  assign ref_changed = ref_sampled[2] ^ ref_sampled[1];

  // Count fcount cycles since the last change of ref_clk
  always_ff @(posedge fcount or negedge rst_n) begin
    if (!rst_n) begin
      ref_sampled <= '0;
      quiet_count <= '0;
      ref_lost    <= 1'b0;
    end else begin
      ref_sampled <= {ref_sampled[1:0], ref_clk};
      if (ref_changed) begin
        quiet_count <= '0;
        ref_lost    <= 1'b0;
      end else if (quiet_count != QUIET_WIDTH'(WATCHDOG_COUNTS)) begin
        quiet_count <= quiet_count + 1'b1;
        ref_lost    <= quiet_count == QUIET_WIDTH'(WATCHDOG_COUNTS - 1);
      end
    end
  end

  // Hold the loss until the sequencer has restarted. The set is asynchronous because ref_clk has
  // stopped, and the flop holds 1 while the set is released, so the release cannot go metastable.
  // The reset is synchronous because read_slang takes one asynchronous control a flop, and
  // ref_lost is itself reset by rst_n.
  always_ff @(posedge ref_clk or posedge ref_lost) begin
    if (ref_lost) begin
      ref_lost_hold <= 1'b1;
    end else if (!reset_n || acknowledge) begin
      ref_lost_hold <= 1'b0;
    end
  end

  skirl_synchronizer hold_synchronizer (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .data_in (ref_lost_hold),
    .data_out(ref_lost_seen)
  );

endmodule
