// Skirl start-up logic
`timescale 1ps/1fs

// No constants of skirl_pkg are used here: Icarus reads rtl/*.sv in name order, and this file comes
// before skirl_pkg.sv.
module skirl_logic (
  input  logic        ref_clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Clocks from the loop
  input  logic        fcount,
  input  logic        fdiv,

  // Common release
  input  logic        sync_in,
  output logic        ready,

  // Analog controls
  output logic        enable,
  output logic        cal,
  output logic        precharge,
  output logic [2:0]  regcode,
  output logic [2:0]  fine,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic [1:0]  na,
  output logic [1:0]  nb,
  output logic        div_rst_n
);

  localparam int         COUNT_WIDTH = 12;
  localparam int         LEVEL_WIDTH = 6;
  localparam logic [2:0] BAND_RESET = 3'd3;
  localparam logic [3:0] TRIM_RESET = 4'd8;

  /* verilator lint_off SYNCASYNCNET */  // The watchdog's hold flop takes reset_n as a synchronous clear.
  logic                   reset_n;
  /* verilator lint_on SYNCASYNCNET */
  logic                   sync_seen;
  logic                   enabled;
  logic                   start;
  logic                   restart;
  logic                   manual;
  logic [3:0]             divide_ratio;
  logic [2:0]             manual_band;
  logic [3:0]             manual_trim;
  logic                   window_start;
  logic [COUNT_WIDTH-1:0] window_count;
  logic [2:0]             fdiv_edge;
  logic                   div_release;
  logic                   busy;
  logic                   lock_held;
  logic                   lock;
  logic                   cal_fail;
  logic                   lock_fail;
  logic [COUNT_WIDTH-1:0] dcount;
  logic [LEVEL_WIDTH-1:0] level;
  logic                   low_pair;
  logic [COUNT_WIDTH-1:0] last_count;
  logic                   lock_lost;
  logic                   release_timeout;
  logic                   ref_lost;
  logic                   ref_lost_hold;

  assign pready = 1'b1;

  // Gate the loop with the reference watchdog. Each output is an AND of two flop outputs, and the
  // hold flop is set asynchronously, so the detector is held in reset while ref_clk is stopped.
  assign div_rst_n = div_release && !ref_lost_hold;
  assign lock      = lock_held && !ref_lost_hold;

  // Assert the reset at once and release it on the second ref_clk edge
  skirl_synchronizer reset_synchronizer (
    .clock   (ref_clk),
    .reset_n (rst_n),
    .data_in (1'b1),
    .data_out(reset_n)
  );

  skirl_synchronizer sync_synchronizer (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .data_in (sync_in),
    .data_out(sync_seen)
  );

  skirl_registers #(
    .COUNT_WIDTH(COUNT_WIDTH),
    .LEVEL_WIDTH(LEVEL_WIDTH),
    .BAND_RESET (BAND_RESET),
    .TRIM_RESET (TRIM_RESET)
  ) registers (
    .clock          (ref_clk),
    .reset_n        (reset_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pslverr        (pslverr),
    .enabled        (enabled),
    .start          (start),
    .restart        (restart),
    .manual         (manual),
    .divide_ratio   (divide_ratio),
    .manual_band    (manual_band),
    .manual_trim    (manual_trim),
    .lock           (lock),
    .busy           (busy),
    .cal_fail       (cal_fail),
    .lock_fail      (lock_fail),
    .ready          (ready),
    .band           (band),
    .trim           (trim),
    .dcount         (dcount),
    .level          (level),
    .low_pair       (low_pair),
    .last_count     (last_count),
    .lock_lost      (lock_lost),
    .release_timeout(release_timeout),
    .ref_lost       (ref_lost)
  );

  skirl_sequencer #(
    .COUNT_WIDTH(COUNT_WIDTH),
    .LEVEL_WIDTH(LEVEL_WIDTH),
    .BAND_RESET (BAND_RESET),
    .TRIM_RESET (TRIM_RESET)
  ) sequencer (
    .clock               (ref_clk),
    .reset_n             (reset_n),
    .enabled             (enabled),
    .start               (start),
    .restart             (restart),
    .manual              (manual),
    .divide_ratio        (divide_ratio),
    .manual_band         (manual_band),
    .manual_trim         (manual_trim),
    .sync_seen           (sync_seen),
    .ref_lost            (ref_lost),
    .window_count        (window_count),
    .fdiv_edge           (fdiv_edge),
    .window_start        (window_start),
    .enable              (enable),
    .cal                 (cal),
    .precharge           (precharge),
    .regcode             (regcode),
    .fine                (fine),
    .band                (band),
    .trim                (trim),
    .na                  (na),
    .nb                  (nb),
    .div_release         (div_release),
    .ready               (ready),
    .busy                (busy),
    .lock                (lock_held),
    .cal_fail            (cal_fail),
    .lock_fail           (lock_fail),
    .dcount              (dcount),
    .level               (level),
    .low_pair            (low_pair),
    .last_count          (last_count),
    .lock_lost           (lock_lost),
    .release_timeout     (release_timeout)
  );

  skirl_frequency_counter #(
    .WIDTH(COUNT_WIDTH)
  ) frequency_counter (
    .fcount      (fcount),
    .rst_n       (rst_n),
    .ref_clk     (ref_clk),
    .reset_n     (reset_n),
    .window_start(window_start),
    .window_count(window_count)
  );

  skirl_edge_synchronizer edge_synchronizer (
    .fdiv     (fdiv),
    .rst_n    (rst_n),
    .ref_clk  (ref_clk),
    .reset_n  (reset_n),
    .fdiv_edge(fdiv_edge)
  );

  skirl_reference_watchdog reference_watchdog (
    .fcount     (fcount),
    .rst_n      (rst_n),
    .ref_clk    (ref_clk),
    .reset_n    (reset_n),
    .loop_closed(div_release),
    .hold       (ref_lost_hold),
    .ref_lost   (ref_lost)
  );

endmodule
