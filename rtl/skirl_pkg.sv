// Start-up logic constants
`timescale 1ps/1fs

package skirl_pkg;

  localparam int WAKE_CYCLES = 50;              // bias and precharge wake
  localparam int BAND_SETTLE_CYCLES = 10;       // band step settle
  localparam int BAND_WINDOW_CYCLES = 32;       // band count window
  localparam int KVCO_SETTLE_CYCLES = 10;       // tap 2 settle
  localparam int KVCO_STEP_SETTLE_CYCLES = 50;  // tap 6 settle
  localparam int KVCO_WINDOW_CYCLES = 64;       // Kvco count window
  localparam int PRECHARGE_CYCLES = 50;         // lock level precharge
  localparam int RELEASE_TIMEOUT_CYCLES = 256;  // common release limit
  localparam int ACQUIRE_CYCLES = 188;          // acquisition wait
  localparam int LOCK_WINDOW_CYCLES = 32;       // lock window
  localparam int LOCK_WINDOWS = 2;              // good windows to lock
  localparam int LOCK_ATTEMPTS = 8;             // windows before loss of lock
  localparam int WATCHDOG_COUNTS = 64;          // reference watchdog limit
  localparam int TRIM_NUMERATOR = 393;   // TRIM_CONSTANT 98.25 = 393 / 4
  localparam int TRIM_DENOMINATOR = 4;          // trim constant denominator

endpackage
