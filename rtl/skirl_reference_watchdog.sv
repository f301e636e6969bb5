// Reference watchdog
`timescale 1ps/1fs

module skirl_reference_watchdog
  import skirl_pkg::*;
(
  input  logic fcount,
  input  logic rst_n,
  input  logic ref_clk,
  input  logic reset_n,
  input  logic loop_closed,
  output logic hold,
  output logic ref_lost
);

  logic                   ref_sampled;
  logic                   ref_previous;
  logic                   ref_changed;
  logic [WATCHDOG_COUNTS-1:0] quiet;
  /* verilator lint_off SYNCASYNCNET */  // The trip sets the hold at once and also crosses to ref_clk.
  logic                   tripped;
  /* verilator lint_on SYNCASYNCNET */
  logic                   trip_toggle;
  logic                   tripped_seen;
  logic                   toggle_seen;
  logic                   toggle_previous;
  logic                   trip_noticed;

  // Sample ref_clk in the fcount domain
  skirl_synchronizer ref_synchronizer (
    .clock   (fcount),
    .reset_n (rst_n),
    .data_in (ref_clk),
    .data_out(ref_sampled)
  );

  assign ref_changed = ref_sampled ^ ref_previous;

  // Count fcount cycles since the last change of ref_clk, so both edges of ref_clk restart the count
  // The count is a thermometer code, one flop a cycle, because a binary count with its compare
  // missed the fcount period at the slow corner by 45 ps.
  always_ff @(posedge fcount or negedge rst_n) begin
    if (!rst_n) begin
      ref_previous <= 1'b0;
      quiet        <= '0;
      tripped      <= 1'b0;
      trip_toggle  <= 1'b0;
    end else begin
      ref_previous <= ref_sampled;
      if (ref_changed) begin
        quiet   <= '0;
        tripped <= 1'b0;
      end else begin
        quiet <= {quiet[WATCHDOG_COUNTS-2:0], 1'b1};
        if (quiet[WATCHDOG_COUNTS-2] && !quiet[WATCHDOG_COUNTS-1]) begin
          tripped     <= 1'b1;
          trip_toggle <= ~trip_toggle;
        end
      end
    end
  end

  // Report each trip to ref_clk once, as a change of the toggle. The trip level crosses too, for
  // the release of the hold.
  skirl_synchronizer toggle_synchronizer (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .data_in (trip_toggle),
    .data_out(toggle_seen)
  );

  skirl_synchronizer level_synchronizer (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .data_in (tripped),
    .data_out(tripped_seen)
  );

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_previous <= 1'b0;
      trip_noticed    <= 1'b0;
    end else begin
      toggle_previous <= toggle_seen;
      if (tripped_seen) begin
        trip_noticed <= 1'b1;
      end else if (!hold) begin
        trip_noticed <= 1'b0;
      end
    end
  end

  assign ref_lost = toggle_seen ^ toggle_previous;

  // Hold the detector in reset from the trip until the loop is open and the trip is seen to have
  // ended. The set is asynchronous because ref_clk has stopped. The flop's input stays high until
  // the synchronised trip level has fallen, so the set is never released against a low input. A
  // trip that never ends (fcount stopped as well) holds the detector for good. The reset is
  // synchronous because read_slang takes one asynchronous control a flop, and tripped is itself
  // reset by rst_n.
  always_ff @(posedge ref_clk or posedge tripped) begin
    if (tripped) begin
      hold <= 1'b1;
    end else if (!reset_n || (trip_noticed && !tripped_seen && !loop_closed)) begin
      hold <= 1'b0;
    end
  end

endmodule
