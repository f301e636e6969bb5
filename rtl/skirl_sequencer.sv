// Calibration sequencer
`timescale 1ps/1fs

module skirl_sequencer
  import skirl_pkg::*;
#(
  parameter int         COUNT_WIDTH = 12,
  parameter int         LEVEL_WIDTH = 6,
  parameter logic [2:0] BAND_RESET = 3'd3,
  parameter logic [3:0] TRIM_RESET = 4'd8
) (
  input  logic                   clock,
  input  logic                   reset_n,

  // Control
  input  logic                   enabled,
  input  logic                   start,
  input  logic                   restart,
  input  logic                   manual,
  input  logic [3:0]             divide_ratio,
  input  logic [2:0]             manual_band,
  input  logic [3:0]             manual_trim,

  // Measurements
  input  logic                   sync_seen,
  input  logic                   ref_lost,
  input  logic [COUNT_WIDTH-1:0] window_count,
  input  logic [2:0]             fdiv_edge,
  output logic                   window_start,

  // Analog controls
  output logic                   enable,
  output logic                   cal,
  output logic                   precharge,
  output logic [2:0]             regcode,
  output logic [2:0]             fine,
  output logic [2:0]             band,
  output logic [3:0]             trim,
  output logic [1:0]             na,
  output logic [1:0]             nb,
  output logic                   div_release,
  output logic                   ready,

  // Status
  output logic                   busy,
  output logic                   lock,
  output logic                   cal_fail,
  output logic                   lock_fail,
  output logic [COUNT_WIDTH-1:0] dcount,
  output logic [LEVEL_WIDTH-1:0] level,
  output logic                   low_pair,
  output logic [COUNT_WIDTH-1:0] last_count,
  output logic                   lock_lost,
  output logic                   release_timeout
);

  function automatic int maximum(input int a, input int b);
    return a > b ? a : b;
  endfunction

  // Taps and levels
  localparam int TAP_BOTTOM = 0;
  localparam int TAP_LOW = 2;
  localparam int TAP_CENTRE = 4;
  localparam int TAP_HIGH = 6;
  localparam int FINE_STEPS = 8;
  localparam int LEVEL_BOTTOM = TAP_BOTTOM * FINE_STEPS;
  localparam int LEVEL_LOW = TAP_LOW * FINE_STEPS;
  localparam int LEVEL_CENTRE = TAP_CENTRE * FINE_STEPS;
  localparam int LEVEL_HIGH = TAP_HIGH * FINE_STEPS;
  localparam int BOTTOM_SPAN = LEVEL_LOW - LEVEL_BOTTOM;
  localparam int LOWER_SPAN = LEVEL_CENTRE - LEVEL_LOW;
  localparam int UPPER_SPAN = LEVEL_HIGH - LEVEL_CENTRE;
  localparam int CHORD_SPAN = LEVEL_HIGH - LEVEL_LOW;

  // Counts and trim
  localparam int PRESCALE = 4;
  localparam int WINDOW_RATIO = KVCO_WINDOW_CYCLES / BAND_WINDOW_CYCLES;
  localparam int TRIM_OFFSET = 8;
  localparam int TRIM_MAXIMUM = 15;
  localparam int RATIO_MAXIMUM = 15;
  localparam logic [1:0] NA_IDLE = 2'd3;
  // Run the settle timers two cycles longer to cover the Gray synchroniser, so each counted interval
  // begins exactly the settle time after the change
  localparam int SAMPLE_LATENCY = 2;

  // Widths
  localparam int COUNT_MAXIMUM = (1 << COUNT_WIDTH) - 1;
  localparam int TARGET_MAXIMUM = RATIO_MAXIMUM * KVCO_WINDOW_CYCLES / PRESCALE;
  localparam int WIDE_WIDTH = $clog2(maximum(WINDOW_RATIO * COUNT_MAXIMUM, TARGET_MAXIMUM) + 1);
  localparam int TRIM_DIVIDEND_MAXIMUM = 2 * TRIM_NUMERATOR * RATIO_MAXIMUM
                                      + TRIM_DENOMINATOR * COUNT_MAXIMUM;
  localparam int TRIM_DIVISOR_MAXIMUM = 2 * TRIM_DENOMINATOR * COUNT_MAXIMUM;
  localparam int LEVEL_DIVIDEND_MAXIMUM = 2 * CHORD_SPAN * TARGET_MAXIMUM + WINDOW_RATIO * COUNT_MAXIMUM;
  localparam int LEVEL_DIVISOR_MAXIMUM = 2 * WINDOW_RATIO * COUNT_MAXIMUM;
  localparam int DIVIDER_WIDTH = $clog2(maximum(maximum(TRIM_DIVIDEND_MAXIMUM, TRIM_DIVISOR_MAXIMUM),
                                                maximum(LEVEL_DIVIDEND_MAXIMUM, LEVEL_DIVISOR_MAXIMUM)) + 1);
  localparam int SETTLE_LONGEST = maximum(maximum(BAND_SETTLE_CYCLES, KVCO_SETTLE_CYCLES), KVCO_STEP_SETTLE_CYCLES)
                                + SAMPLE_LATENCY;
  localparam int WINDOW_LONGEST = maximum(BAND_WINDOW_CYCLES, KVCO_WINDOW_CYCLES);
  localparam int WAIT_LONGEST = maximum(maximum(WAKE_CYCLES, PRECHARGE_CYCLES),
                                        maximum(ACQUIRE_CYCLES, RELEASE_TIMEOUT_CYCLES));
  // The trim division must end within the precharge
  if (PRECHARGE_CYCLES <= DIVIDER_WIDTH + 2) begin : precharge_too_short
    $error("PRECHARGE_CYCLES must exceed the divider's %0d cycles", DIVIDER_WIDTH + 1);
  end

  localparam int TIMER_WIDTH = $clog2(maximum(maximum(SETTLE_LONGEST, WINDOW_LONGEST), WAIT_LONGEST) + 1);
  localparam int RETRY_WIDTH = $clog2(LOCK_RETRIES + 1);

  typedef enum logic [4:0] {
    IDLE,
    WAKE,
    BAND_SETTLE,
    BAND_COUNT,
    BAND_CHOOSE,
    KVCO_LOW_SETTLE,
    KVCO_LOW_COUNT,
    KVCO_STEP_SETTLE,
    KVCO_STEP_COUNT,
    TRIM_CHECK,
    LEVEL_SETUP,
    LEVEL_DIVIDE,
    LEVEL_APPLY,
    PRECHARGE,
    FAILED,
    RELEASE_WAIT,
    ACQUIRE,
    LOCK_DETECT
  } state_type;

  typedef enum logic [1:0] {
    BOTTOM_SEGMENT,
    LOWER_SEGMENT,
    UPPER_SEGMENT,
    CHORD
  } segment_type;

  state_type              state;
  logic                   trim_pending;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   timer_done;
  logic                   manual_run;
  logic [2:0]             code;
  logic [2:0]             search_bit;
  logic [COUNT_WIDTH-1:0] band_counts [8];
  logic [COUNT_WIDTH-1:0] count_low;
  logic [COUNT_WIDTH-1:0] count_centre;
  logic [COUNT_WIDTH-1:0] count_step;
  logic [LEVEL_WIDTH-1:0] level_base;
  logic                   lock_reached;
  logic [RETRY_WIDTH-1:0] retries;
  logic                   give_up;
  logic                   begin_calibration;

  // Scale the targets, fcount being the ring over four at nb = 0
  logic [WIDE_WIDTH-1:0] band_target;
  logic [WIDE_WIDTH-1:0] kvco_target;

  assign band_target = WIDE_WIDTH'(divide_ratio * BAND_WINDOW_CYCLES / PRESCALE);
  assign kvco_target = WIDE_WIDTH'(divide_ratio * KVCO_WINDOW_CYCLES / PRESCALE);
  assign timer_done  = timer == '0;

  // Step the band search
  logic [WIDE_WIDTH-1:0] window_wide;
  logic [2:0]            code_next;
  logic [2:0]            search_bit_next;

  assign window_wide     = WIDE_WIDTH'(window_count);
  assign code_next       = window_wide > band_target ? code | search_bit : code;
  assign search_bit_next = search_bit >> 1;

  // Choose the nearer of code and code + 1, ties to the lower code
  logic [2:0]            code_above;
  logic [WIDE_WIDTH-1:0] count_at_code;
  logic [WIDE_WIDTH-1:0] count_above;
  logic [WIDE_WIDTH-1:0] distance_at_code;
  logic [WIDE_WIDTH-1:0] distance_above;
  logic [2:0]            chosen_band;

  assign code_above       = code + 3'd1;
  assign count_at_code    = WIDE_WIDTH'(band_counts[code]);
  assign count_above      = WIDE_WIDTH'(band_counts[code_above]);
  assign distance_at_code = count_at_code > band_target ? count_at_code - band_target
                                                       : band_target - count_at_code;
  assign distance_above   = count_above > band_target ? count_above - band_target
                                                     : band_target - count_above;
  assign chosen_band      = !manual_run && code != 3'd7 && distance_above < distance_at_code ? code_above
                                                                                           : code;

  // Check the Kvco chord. It runs from tap 2 to tap 6, or from tap 0 to tap 4 (the low pair) when
  // the tap-2 count already exceeds the target, so that a lock point below tap 2 is still reached.
  logic [WIDE_WIDTH-1:0] low_wide;
  logic [WIDE_WIDTH-1:0] centre_wide;
  logic [WIDE_WIDTH-1:0] step_wide;
  logic [WIDE_WIDTH-1:0] chord_start;
  logic [WIDE_WIDTH-1:0] chord_end;
  logic                  low_pair_next;
  logic                  target_inside;
  logic                  counts_rising;

  assign low_wide      = WIDE_WIDTH'(count_low);
  assign centre_wide   = WIDE_WIDTH'(count_centre) * WIDE_WIDTH'(WINDOW_RATIO);
  assign step_wide     = WIDE_WIDTH'(count_step);
  assign chord_start   = low_pair ? step_wide : low_wide;
  assign chord_end     = low_pair ? centre_wide : step_wide;
  assign low_pair_next = kvco_target <= window_wide;
  assign target_inside = chord_start < kvco_target && (low_pair || kvco_target < chord_end);
  assign counts_rising = chord_end > chord_start;

  // Form the trim operands, round(TRIM_NUMERATOR N / (TRIM_DENOMINATOR dcount)) half up
  logic [DIVIDER_WIDTH-1:0] trim_dividend;
  logic [DIVIDER_WIDTH-1:0] trim_divisor;

  assign trim_dividend = DIVIDER_WIDTH'(2 * TRIM_NUMERATOR) * DIVIDER_WIDTH'(divide_ratio)
                       + DIVIDER_WIDTH'(TRIM_DENOMINATOR) * DIVIDER_WIDTH'(dcount);
  assign trim_divisor  = DIVIDER_WIDTH'(2 * TRIM_DENOMINATOR) * DIVIDER_WIDTH'(dcount);

  // Pick the level segment and form round(span (target - low) / (high - low)) half up
  segment_type              segment;
  logic [WIDE_WIDTH-1:0]    segment_low;
  logic [WIDE_WIDTH-1:0]    segment_high;
  logic [LEVEL_WIDTH-1:0]   segment_base;
  logic                     segment_valid;
  logic [DIVIDER_WIDTH-1:0] level_numerator;
  logic [DIVIDER_WIDTH-1:0] level_denominator;
  logic [DIVIDER_WIDTH-1:0] level_dividend;
  logic [DIVIDER_WIDTH-1:0] level_divisor;

  always_comb begin
    if (low_pair) begin
      segment = BOTTOM_SEGMENT;
    end else if (low_wide < centre_wide && centre_wide < step_wide && kvco_target <= centre_wide) begin
      segment = LOWER_SEGMENT;
    end else if (low_wide < centre_wide && centre_wide < step_wide) begin
      segment = UPPER_SEGMENT;
    end else begin
      segment = CHORD;
    end

    case (segment)
      BOTTOM_SEGMENT: begin
        segment_low  = step_wide;
        segment_high = low_wide;
        segment_base = LEVEL_WIDTH'(LEVEL_BOTTOM);
      end
      LOWER_SEGMENT: begin
        segment_low  = low_wide;
        segment_high = centre_wide;
        segment_base = LEVEL_WIDTH'(LEVEL_LOW);
      end
      UPPER_SEGMENT: begin
        segment_low  = centre_wide;
        segment_high = step_wide;
        segment_base = LEVEL_WIDTH'(LEVEL_CENTRE);
      end
      default: begin
        segment_low  = low_wide;
        segment_high = step_wide;
        segment_base = LEVEL_WIDTH'(LEVEL_LOW);
      end
    endcase

    segment_valid     = kvco_target > segment_low && segment_high > segment_low;
    level_numerator   = DIVIDER_WIDTH'(kvco_target - segment_low);
    level_denominator = DIVIDER_WIDTH'(segment_high - segment_low);

    case (segment)
      BOTTOM_SEGMENT: level_dividend = DIVIDER_WIDTH'(2 * BOTTOM_SPAN) * level_numerator + level_denominator;
      LOWER_SEGMENT: level_dividend = DIVIDER_WIDTH'(2 * LOWER_SPAN) * level_numerator + level_denominator;
      UPPER_SEGMENT: level_dividend = DIVIDER_WIDTH'(2 * UPPER_SPAN) * level_numerator + level_denominator;
      default:       level_dividend = DIVIDER_WIDTH'(2 * CHORD_SPAN) * level_numerator + level_denominator;
    endcase
    level_divisor = level_denominator << 1;
  end

  // Share one divider
  logic                     divider_start;
  logic [DIVIDER_WIDTH-1:0] divider_dividend;
  logic [DIVIDER_WIDTH-1:0] divider_divisor;
  logic                     divider_done;
  logic [DIVIDER_WIDTH-1:0] quotient;

  // The level is divided first, because the precharge needs it; the trim is
  // divided while the precharge runs, since the pump stays idle until release.
  assign divider_start    = (state == LEVEL_SETUP && segment_valid) || (state == LEVEL_APPLY && trim_pending);
  assign divider_dividend = state == LEVEL_APPLY ? trim_dividend : level_dividend;
  assign divider_divisor  = state == LEVEL_APPLY ? trim_divisor : level_divisor;

  skirl_divider #(
    .WIDTH(DIVIDER_WIDTH)
  ) divider (
    .clock   (clock),
    .reset_n (reset_n),
    .start   (divider_start),
    .dividend(divider_dividend),
    .divisor (divider_divisor),
    .done    (divider_done),
    .quotient(quotient)
  );

  // Limit the trim and the level
  logic [3:0]               trim_limited;
  logic [DIVIDER_WIDTH:0]   level_sum;
  logic [LEVEL_WIDTH-1:0]   level_ceiling;
  logic [LEVEL_WIDTH-1:0]   level_limited;

  assign trim_limited  = quotient <= DIVIDER_WIDTH'(TRIM_OFFSET) ? 4'd0
                       : quotient >= DIVIDER_WIDTH'(TRIM_OFFSET + TRIM_MAXIMUM) ? 4'(TRIM_MAXIMUM)
                       : 4'(quotient - DIVIDER_WIDTH'(TRIM_OFFSET));
  assign level_sum     = (DIVIDER_WIDTH + 1)'(level_base) + (DIVIDER_WIDTH + 1)'(quotient);
  assign level_ceiling = low_pair ? LEVEL_WIDTH'(LEVEL_LOW) : LEVEL_WIDTH'(LEVEL_HIGH);
  assign level_limited = level_sum > (DIVIDER_WIDTH + 1)'(level_ceiling) ? level_ceiling
                       : LEVEL_WIDTH'(level_sum);

  // Detect lock, stopping on the same edge as the sequence
  logic window_lost;
  logic detector_run;

  assign detector_run = state == LOCK_DETECT && enabled && !begin_calibration;

  skirl_lock_detector #(
    .WINDOW_CYCLES(LOCK_WINDOW_CYCLES),
    .WINDOWS      (LOCK_WINDOWS),
    .ATTEMPTS     (LOCK_ATTEMPTS)
  ) lock_detector (
    .clock    (clock),
    .reset_n  (reset_n),
    .run      (detector_run),
    .fdiv_edge(fdiv_edge),
    .lock     (lock),
    .lock_lost(window_lost)
  );

  // Derive events and status. A loop that loses the windows before lock in LOCK_RETRIES + 1
  // calibrations in a row gives up, so that ready stays high for the partners.
  assign lock_lost         = state == LOCK_DETECT && window_lost;
  assign give_up           = lock_lost && !lock_reached && retries == RETRY_WIDTH'(LOCK_RETRIES);
  assign begin_calibration = start || restart || (lock_lost && !give_up) || (ref_lost && state != IDLE);
  assign release_timeout   = state == RELEASE_WAIT && !sync_seen && timer_done && enabled && !begin_calibration;
  assign window_start      = timer_done && (state == BAND_SETTLE || state == KVCO_LOW_SETTLE
                                            || state == KVCO_STEP_SETTLE);
  assign busy              = state != IDLE && state != FAILED && !lock;

  // Step the sequence
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      timer        <= '0;
      trim_pending <= 1'b0;
      manual_run   <= 1'b0;
      code         <= '0;
      search_bit   <= '0;
      count_low    <= '0;
      count_centre <= '0;
      count_step   <= '0;
      low_pair     <= 1'b0;
      level_base   <= '0;
      dcount       <= '0;
      level        <= '0;
      last_count   <= '0;
      cal_fail     <= 1'b0;
      lock_fail    <= 1'b0;
      lock_reached <= 1'b0;
      retries      <= '0;
      enable       <= 1'b0;
      cal          <= 1'b1;
      precharge    <= 1'b0;
      regcode      <= 3'(TAP_CENTRE);
      fine         <= '0;
      band         <= BAND_RESET;
      trim         <= TRIM_RESET;
      na           <= NA_IDLE;
      nb           <= '0;
      div_release  <= 1'b0;
      ready        <= 1'b0;
      for (int i = 0; i < 8; i++) begin
        band_counts[i] <= '0;
      end
    end else if (!enabled) begin
      // Return to idle at once
      state       <= IDLE;
      enable      <= 1'b0;
      cal         <= 1'b1;
      precharge   <= 1'b0;
      regcode     <= 3'(TAP_CENTRE);
      fine        <= '0;
      na          <= NA_IDLE;
      nb          <= '0;
      div_release <= 1'b0;
      ready       <= 1'b0;
    end else if (begin_calibration) begin
      // Wake with the loop held open
      state       <= WAKE;
      timer       <= TIMER_WIDTH'(WAKE_CYCLES - 1);
      enable      <= 1'b1;
      cal         <= 1'b1;
      precharge   <= 1'b1;
      regcode     <= 3'(TAP_CENTRE);
      fine        <= '0;
      na          <= NA_IDLE;
      nb          <= '0;
      div_release <= 1'b0;
      ready       <= 1'b0;
      cal_fail    <= 1'b0;
      lock_fail   <= 1'b0;
      trim_pending <= 1'b0;
      lock_reached <= 1'b0;
      if (start || restart) begin
        retries <= '0;
      end else if (lock_lost && !lock_reached) begin
        retries <= retries + 1'b1;
      end
    end else begin
      case (state)
        IDLE, FAILED: ;

        WAKE: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            manual_run <= manual;
            state      <= BAND_SETTLE;
            timer      <= TIMER_WIDTH'(BAND_SETTLE_CYCLES + SAMPLE_LATENCY - 1);
            if (manual) begin
              code       <= manual_band;
              search_bit <= '0;
              band       <= manual_band;
              trim       <= manual_trim;
            end else begin
              code       <= '0;
              search_bit <= 3'b100;
              band       <= 3'b100;
            end
          end
        end

        BAND_SETTLE: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            state <= BAND_COUNT;
            timer <= TIMER_WIDTH'(BAND_WINDOW_CYCLES - 1);
          end
        end

        BAND_COUNT: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            band_counts[band] <= window_count;
            last_count        <= window_count;
            if (search_bit == '0) begin
              state <= BAND_CHOOSE;
            end else begin
              code <= code_next;
              if (search_bit_next != '0) begin
                band       <= code_next | search_bit_next;
                search_bit <= search_bit_next;
                state      <= BAND_SETTLE;
                timer      <= TIMER_WIDTH'(BAND_SETTLE_CYCLES + SAMPLE_LATENCY - 1);
              end else if (code_next == '0) begin
                // Count band 0 as a fourth step, since the search never visits it
                band       <= '0;
                search_bit <= '0;
                state      <= BAND_SETTLE;
                timer      <= TIMER_WIDTH'(BAND_SETTLE_CYCLES + SAMPLE_LATENCY - 1);
              end else begin
                search_bit <= '0;
                state      <= BAND_CHOOSE;
              end
            end
          end
        end

        BAND_CHOOSE: begin
          band         <= chosen_band;
          count_centre <= band_counts[chosen_band];
          regcode      <= 3'(TAP_LOW);
          state        <= KVCO_LOW_SETTLE;
          timer        <= TIMER_WIDTH'(KVCO_SETTLE_CYCLES + SAMPLE_LATENCY - 1);
        end

        KVCO_LOW_SETTLE: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            state <= KVCO_LOW_COUNT;
            timer <= TIMER_WIDTH'(KVCO_WINDOW_CYCLES - 1);
          end
        end

        KVCO_LOW_COUNT: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            count_low  <= window_count;
            last_count <= window_count;
            low_pair   <= low_pair_next;
            regcode    <= low_pair_next ? 3'(TAP_BOTTOM) : 3'(TAP_HIGH);
            state      <= KVCO_STEP_SETTLE;
            timer      <= TIMER_WIDTH'(KVCO_STEP_SETTLE_CYCLES + SAMPLE_LATENCY - 1);
          end
        end

        KVCO_STEP_SETTLE: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            state <= KVCO_STEP_COUNT;
            timer <= TIMER_WIDTH'(KVCO_WINDOW_CYCLES - 1);
          end
        end

        KVCO_STEP_COUNT: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            count_step <= window_count;
            last_count <= window_count;
            dcount     <= low_pair ? COUNT_WIDTH'(centre_wide - window_wide) : window_count - count_low;
            state      <= TRIM_CHECK;
          end
        end

        TRIM_CHECK: begin
          cal_fail     <= !target_inside || !counts_rising;
          trim_pending <= !manual_run && counts_rising;
          if (!manual_run && !counts_rising) begin
            // A zero or negative dcount takes the largest trim
            trim <= 4'(TRIM_MAXIMUM);
          end
          state <= LEVEL_SETUP;
        end

        LEVEL_SETUP: begin
          level_base <= segment_base;
          if (segment_valid) begin
            state <= LEVEL_DIVIDE;
          end else begin
            // A target at or below the segment floor takes the floor
            level <= segment_base;
            state <= LEVEL_APPLY;
          end
        end

        LEVEL_DIVIDE: begin
          if (divider_done) begin
            level <= level_limited;
            state <= LEVEL_APPLY;
          end
        end

        LEVEL_APPLY: begin
          regcode <= level[LEVEL_WIDTH-1:3];
          fine    <= level[2:0];
          state   <= PRECHARGE;
          timer   <= TIMER_WIDTH'(PRECHARGE_CYCLES - 1);
        end

        PRECHARGE: begin
          if (divider_done && trim_pending) begin
            trim         <= trim_limited;
            trim_pending <= 1'b0;
          end
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            ready <= 1'b1;
            if (cal_fail) begin
              precharge <= 1'b0;
              regcode   <= 3'(TAP_CENTRE);
              fine      <= '0;
              state     <= FAILED;
            end else begin
              na    <= divide_ratio[3:2];
              nb    <= divide_ratio[1:0];
              state <= RELEASE_WAIT;
              timer <= TIMER_WIDTH'(RELEASE_TIMEOUT_CYCLES - 1);
            end
          end
        end

        RELEASE_WAIT: begin
          // Hold the precharge level until release, then close the loop on one ref_clk edge
          if (sync_seen || timer_done) begin
            cal         <= 1'b0;
            precharge   <= 1'b0;
            div_release <= 1'b1;
            regcode     <= 3'(TAP_CENTRE);
            fine        <= '0;
            state       <= ACQUIRE;
            timer       <= TIMER_WIDTH'(ACQUIRE_CYCLES - 1);
          end else begin
            timer <= timer - 1'b1;
          end
        end

        ACQUIRE: begin
          if (!timer_done) begin
            timer <= timer - 1'b1;
          end else begin
            state <= LOCK_DETECT;
          end
        end

        LOCK_DETECT: begin
          if (lock) begin
            lock_reached <= 1'b1;
            retries      <= '0;
          end
          if (give_up) begin
            // Open the loop for good on the tap, as after cal_fail
            cal         <= 1'b1;
            div_release <= 1'b0;
            regcode     <= 3'(TAP_CENTRE);
            fine        <= '0;
            lock_fail   <= 1'b1;
            state       <= FAILED;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
