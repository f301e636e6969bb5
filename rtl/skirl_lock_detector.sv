// Lock detector
`timescale 1ps/1fs

// Icarus reads rtl/*.sv in name order and this file comes before skirl_pkg.sv, so the constants
// arrive as parameters from the sequencer.
module skirl_lock_detector #(
  parameter int WINDOW_CYCLES,
  parameter int WINDOWS,
  parameter int ATTEMPTS
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       run,
  input  logic [2:0] fdiv_edge,
  output logic       lock,
  output logic       lock_lost
);

  localparam int CYCLE_WIDTH = $clog2(WINDOW_CYCLES);
  localparam int EDGE_WIDTH = $clog2(7 * WINDOW_CYCLES + 1);
  localparam int GOOD_WIDTH = $clog2(WINDOWS + 1);
  localparam int ATTEMPT_WIDTH = $clog2(ATTEMPTS + 2);

  logic [CYCLE_WIDTH-1:0]   cycle;
  logic [EDGE_WIDTH-1:0]    edges;
  logic [EDGE_WIDTH-1:0]    window_edges;
  logic [GOOD_WIDTH-1:0]    good_windows;
  logic [ATTEMPT_WIDTH-1:0] windows_judged;
  logic                     window_end;
  logic                     window_good;
  logic                     locking;

  assign window_end   = cycle == CYCLE_WIDTH'(WINDOW_CYCLES - 1);
  assign window_edges = edges + EDGE_WIDTH'(fdiv_edge);
  assign window_good  = window_edges == EDGE_WIDTH'(WINDOW_CYCLES);
  assign locking      = window_good && good_windows == GOOD_WIDTH'(WINDOWS - 1);

  // Judge back-to-back windows
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      cycle          <= '0;
      edges          <= '0;
      good_windows   <= '0;
      windows_judged <= '0;
      lock           <= 1'b0;
      lock_lost      <= 1'b0;
    end else if (!run) begin
      cycle          <= '0;
      edges          <= '0;
      good_windows   <= '0;
      windows_judged <= '0;
      lock           <= 1'b0;
      lock_lost      <= 1'b0;
    end else begin
      lock_lost <= 1'b0;
      if (!window_end) begin
        cycle <= cycle + 1'b1;
        edges <= window_edges;
      end else begin
        cycle <= '0;
        edges <= '0;
        if (lock) begin
          if (!window_good) begin
            lock      <= 1'b0;
            lock_lost <= 1'b1;
          end
        end else if (locking) begin
          lock <= 1'b1;
        end else begin
          good_windows <= window_good ? good_windows + 1'b1 : '0;
          if (windows_judged == ATTEMPT_WIDTH'(ATTEMPTS)) begin
            lock_lost <= 1'b1;
          end else begin
            windows_judged <= windows_judged + 1'b1;
          end
        end
      end
    end
  end

endmodule
