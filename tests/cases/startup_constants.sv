// Start-up constants for the sequence tests
`timescale 1ps/1fs

package skirl_pkg;

  localparam int WAKE_CYCLES = 25;              // wake
  localparam int BAND_SETTLE_CYCLES = 5;        // band settle
  localparam int BAND_WINDOW_CYCLES = 16;       // band window
  localparam int KVCO_SETTLE_CYCLES = 7;        // tap 2 settle
  localparam int KVCO_STEP_SETTLE_CYCLES = 30;  // tap 6 settle
  localparam int KVCO_WINDOW_CYCLES = 40;       // Kvco window
  localparam int PRECHARGE_CYCLES = 20;         // lock level
  localparam int LOCK_WINDOWS = 2;              // not used by the sequence

endpackage
