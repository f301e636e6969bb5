// Skirl start-up constants
`timescale 1ps/1fs

/* verilator lint_off MODDUP */  // The lint command lists this file twice, so the second read is a duplicate.
package skirl_pkg;

  // The waits are about twice the settling at ss in the startup bench's schematic runs (C1 within 2 mV
  // of its tap, or 0.1 mV of the precharge level). The sequencer adds two cycles to every settle timer.
  localparam int WAKE_CYCLES = 32;   // C1 to tap 4 in 63 ns
  localparam int BAND_SETTLE_CYCLES = 2;   // VREG after a band's load step in 2.2 ns
  localparam int BAND_WINDOW_CYCLES = 32;   // band count window
  localparam int KVCO_SETTLE_CYCLES = 10;   // C1 tap 4 to tap 2 in 28 ns
  localparam int KVCO_STEP_SETTLE_CYCLES = 10;   // C1 tap 2 to tap 6 in 24 ns
  localparam int KVCO_WINDOW_CYCLES = 64;   // Kvco count window
  localparam int PRECHARGE_CYCLES = 40;   // C1 tap 6 to tap 2 in 77 ns
  localparam int RELEASE_TIMEOUT_CYCLES = 256;   // longest wait for sync_in
  // The slowest settling after release in the model bench runs at tt, ss and ff was 0.932 us (ss, with
  // the whole precharge budget), and the lock flag comes 2 windows after the wait, about 1.00 us after release.
  localparam int ACQUIRE_CYCLES = 184;   // closed-loop acquisition wait
  localparam int LOCK_WINDOW_CYCLES = 32;   // lock window length
  localparam int LOCK_WINDOWS = 2;   // good windows for lock
  localparam int LOCK_ATTEMPTS = 8;   // windows allowed before lock
  localparam int LOCK_RETRIES = 2;   // calibrations again before lock_fail
  // The hold comes on the 13th fcount edge after the last ref_clk edge (the count, the sampler and
  // the trip flop), 17.3 ns at 0.75 GHz, the fcount of lock. Both ref_clk edges restart the count.
  // At 2.5 GHz a ref_clk phase is 5 cycles, and the first change after fcount starts is seen within
  // 8, which leaves 2 to spare.
  localparam int WATCHDOG_COUNTS = 10;   // fcount cycles without ref
  localparam int TRIM_NUMERATOR = 393;   // TRIM_CONSTANT 98.25 = 393 / 4
  localparam int TRIM_DENOMINATOR = 4;   // trim constant denominator

endpackage
/* verilator lint_on MODDUP */
