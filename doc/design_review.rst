Design review
=============

The plan was reviewed before design work began, by reading and arithmetic
only. Each finding below comes with a failing case worked through the plan's
own numbers, and the plan carries every fix. The last two columns name the
run that shows the fix and what that run gives now. A row whose run is not
built yet stays open and names the part that will close it. Rows 14 to 18
come from a second review after the first loop was measured, and rows 19 to
24 from a third review of the divider and the start-up logic as built, in
which every failing case was shown by a run (the divider bench with the wire
load doubled, and the logic bench with probe cases and mutants on a copy).
Rows 25, 26, 32 and 33 come from a review of the landed design, which read every circuit, the settling waveforms and the long transistor run and ran the bias and regulator under the benches' own draws. Rows 34, 35, 37, 38 and 41 come from a later review that ran the blocks under the benches' draws and read the plan's repairs. Rows 42 to 52 come from a review of the landed design's CI time, of the plan's CPU budget and of the documents. Rows A to E come from a later review of the plan and of the first loop, each
worked through by reading and arithmetic before it was run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 12

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The second-order bandwidth formula ignores C2 and the regulator pole.
       The first filter (2.8 kOhm, 45 pF, 1.5 pF, 20 uA) then gives 11.2 to
       12.3 MHz with a 100 MHz regulator, and the error stack reaches
       15.7 MHz at ss. Zeta scales with sqrt(R C1), which the bias does not
       cancel, so peaking grows at ff.
     - serious
     - Filter 2.8 kOhm, 70 pF, 1.0 pF with Icp 17.6 uA. A third-order model
       carries the regulator's measured response and sets the trim constant.
       The regulator bandwidth is held to 150 to 300 MHz.
     - ``model`` bench rows ``bandwidth`` and ``peaking``
     - The ``model`` bench carries C2, the regulator's measured pole pair and the divider delay, and A = 98.25 is fixed from it. With the pump of matched units and the present ring the bandwidth lies within 9.08 to 11.05 MHz at every corner and N, for the nominal current and the lowest and highest seed, and peaking is 0.97 dB at worst (CI run of commit 09db0e6, model). ``bandwidth`` and ``peaking`` are met.
   * - 2
     - The Kvco count at tap 6 drives the ring to 4.1 to 4.9 GHz at N = 14,
       above the divider's rating, so a dropped pulse shrinks the count and
       the trim clamps. An overshoot past the divider's limit in closed loop
       rails VCTRL.
     - serious
     - VREG is clamped at tap 7 plus 20 mV. The divider works at 1.1 times
       the ring's highest frequency at the same corner. Loss of lock restarts
       calibration.
     - ``divider`` bench at 1.1 times the ring's measured maximum; logic
       bench case of loss of lock
     - Clamp built. On the clamp VREG stays 17.2 mV (tt), 36.6 mV (ss) and 7.3 mV (ff) above tap 7 (``vco`` bench, CI run of commit 09db0e6, schematic). In the same run the ``divider`` bench counts N = 12, 13 and 14 at 1.1 times the present ring's maximum (7.88, 5.78 and 11.00 GHz) with 0.042 ps of period error at worst over its runs, and the common release within 1.283 ps, met at every corner. Logic bench case ``frequency_jump`` shows the restart on loss of lock: sticky loss of lock, recalibration and relock with the new band and trim.
   * - 3
     - With -35 dB of PSR the supply TIE is 6.5 to 7.9 ps at tt and ss
       before the divider's own delay modulation, which leaves no margin.
     - serious
     - PSR at 20 MHz of -41 dB or better, the budget taken on the worst
       Kvco/f0, and the delay modulation of the VDD-domain divider and PFD
       measured and added.
     - ``noise`` bench row ``supply_jitter``
     - Met. The ``noise`` bench closes the model around the measured ripple gain of the ring and the delay modulation of divider and detector, and ``supply_jitter`` is met at every corner at N = 14 (Results table of the datasheet). The bench runs at N = 14 alone, so the worst Kvco/f0 that the fix names was not sought at N = 12 or 13.
   * - 4
     - With 5 mA of load and 100 pF of decoupling a Miller-compensated
       regulator has about 30 degrees of margin. Decoupling small enough for
       60 degrees leaves a loop gain of about 5 at 20 MHz, and the PSR falls
       to -27 to -34 dB.
     - serious
     - Pass device at three times the minimum length or more, gate driver
       referred to vdd, unity-gain frequency of 200 MHz or more with 60
       degrees in every band, decoupling sized for the margin.
     - ``vco`` bench regulator step and PSR runs
     - Built. The regulator cancels the Miller capacitor's rail current at the pass gate with a feed-forward capacitor, which is what limited its PSR (the pass device's output resistance and the decoupling did not move it). On the present ring's load the ``vco`` bench measures at least 67.2 degrees of margin in every band, a unity-gain frequency of 215 MHz at ss and a PSR at 20 MHz of -44.1 dB at ss in the ripple run and better elsewhere (CI run of commit 09db0e6, schematic). Dropout at 5 mA with VCTRL at vdd is 100 mV at ss, from runs of the regulator alone by hand, above the 80 mV planned.
   * - 5
     - Bank switches driven at VDD level move their on-resistance by 2.2 %
       for 10 mV of ripple, a path around the regulator worth 1.8 times the
       budgeted one.
     - serious
     - The bank switch gates are driven by VREG-supplied inverters inside
       ``ring.sp``. The ripple run feeds every code input from the rippled
       rail.
     - ``ring.sp`` as built; ``noise`` bench ripple run
     - Built. The bank switch gates are driven by VREG-supplied inverters in ``ring.sp``. The ripple run waits for the noise bench.
   * - 6
     - The precharge and the latched UP current of the PFD load the ladder,
       so tap 4 reads 23 to 108 mV low during the counts. At ss the search
       then picks a band 28 % fast and the bandwidth after trim falls to
       about 5.9 MHz.
     - serious
     - Taps loaded by gates only, a unity-gain precharge buffer on the C1
       plate and VCTRL, and the PFD held in reset with the divider.
     - ``startup`` bench row ``calibration_taps``
     - Met. The taps are loaded by gates only, the precharge buffer sits in ``bias.sp`` and follows a level block with a ladder of its own, and the detector is held in reset with the divider. With the logic's settle times (200 ns after the four-tap step) and the buffer resized, the ``startup`` bench gives 0.461, 0.964 and 0.567 mV at tt, ss and ff against 2 mV with the 20 nm buffer (CI run of commit bebe725, ``doc/failures.rst`` records the attempts). The bench draws no mismatch, so the buffer's random offset is not judged, and on scratch decks it reaches about 43 mV over seeds 1 to 16 (``signoff/pending``).
   * - 7
     - A three-step binary search never counts the band it ends on at the
       edge of the bank, and a target beyond band 0 closes the loop with
       cal_fail clear.
     - serious
     - The end band is counted when the search ends at band 0 or 7, and
       cal_fail is set unless 16 N lies between the tap 2 and tap 6 counts.
     - logic bench cases just inside and outside bands 0 and 7
     - Built. The logic counts the end band when the search ends at band 0 and sets cal_fail unless 16 N lies between the Kvco counts. Logic bench cases ``band0_inside``, ``band0_outside``, ``band7_inside``, ``band7_outside`` and ``outside_every_band`` (cal_fail, loop left open) and the cold starts at N = 12, 13 and 14 (band and trim of the rule) pass (``logic`` bench, RTL).
   * - 8
     - A counter clocked by a stopped ``fdiv`` or ``fcount`` never closes its
       window, and in lock a synchroniser on ``fdiv`` gives 31 or 33 counts.
     - serious
     - ``fdiv`` toggles a flip-flop sampled on the falling reference edge
       through two flip-flops, and ``fcount`` drives a free-running Gray
       counter sampled at the window boundaries.
     - logic bench cases with stopped clocks and ``fdiv`` 0 to 50 ps from
       ``ref``
     - Built. ``fcount`` drives a free-running Gray-code counter sampled through two flip-flops, and ``fdiv`` toggles a flip-flop sampled on the falling reference edge. Logic bench cases ``fcount_stopped_in_search`` (cal_fail, no hang), ``fdiv_stopped_in_lock`` (loss of lock within one window), ``fdiv_near_reference`` (32 edges a window at -50 to +50 ps) and ``fdiv_one_edge_short`` and ``fdiv_one_edge_over`` (loss of lock) pass. The planted fault ``lock_window_31_edges`` fails ``logic_bench``.
   * - 9
     - The closed loop on transistors from a 150 ps step has not settled
       after 150 ns, and settling needs 240 to 480 ns, or 40 to 80 minutes a
       corner.
     - serious
     - In CI the two-run form stands at every corner. The whole transistor
       acquisition is the recorded target ``make lock-long``.
     - ``loop`` bench rows ``lock``, ``lock_count``, ``lock_sign`` and
       ``model_agreement``
     - The ``loop`` bench runs the two-run form at every corner, and its transistor run now starts from every node of the settling run's transistor blocks, so it needs no preset start at ff. ``lock_corners``, ``lock_count_corners``, ``lock_sign_corners`` and ``model_agreement`` are judged at every corner (Results table). ``make lock-long`` ran at tt on commit 41af633, on the 20 nm blocks with the repaired steering pair and divider units: the whole PLL on transistors settled from 150 ps to 2.443 ps, counted exactly 14 ring cycles in each of 150 reference cycles and lay within 2.90 % of the step from the model, which lies within 2.75 % of its settling run (``doc/lock_long.txt``, schematic). On commit 07e11fc, before the 20 nm conversion, it settled to 3.89 ps with the model within 3.8 %.
   * - 10
     - With 15 mV per instance a pump of single devices has about 38 % sigma
       in its UP/DN ratio, 11 to 22 ps of static phase error at ss and
       125 C.
     - serious
     - Pump of 1.1 uA unit cells with the diodes split the same way, sigma
       15 mV / sqrt(m) for an instance with multiplier m, the least PFD reset
       on-time.
     - ``pump`` bench row ``static_phase_error`` at -40 and 125 C
     - Built, row met. The ``pump`` bench draws every transistor's offset from seeds 1 to 16. The replica buffer's offset and the NMOS steering pair's threshold difference set most of the error, so the buffer's pair grew to 512 fingers with a 128-finger load at l = 300n and the steering pair to 8 fingers. The worst seed then gave 13.92 ps at tt, 18.84 ps at ss and 11.59 ps at ff on commit 5ff8df9 (schematic, both temperatures), against 30.7, 38.2 and 24.8 ps before. With the wire load doubled that design gave 21.83 ps at ss and -40 C, mostly from the detector's flip-flop clear, so the detector now clears its flip-flops at once through larger devices, sets the pulse length in a clear buffer that both share, and writes its edge-timing devices as parallel devices. In the CI run of commit 09db0e6 the worst seed gives 12.45, 13.51 and 11.37 ps at tt, ss and ff, and with 0.30 fF the present detector on the earlier ring gives 13.36, 15.02 and 12.13 ps (``pump`` bench, commit 3949278, schematic). The attempts are in ``doc/failures.rst``.
   * - 11
     - The jitter budget left out the filter resistor's 4kTR noise and the
       error amplifier.
     - minor
     - Both are in the budget and must be in the noise model.
     - ``noise`` bench row ``jitter``
     - Met. The ``noise`` bench carries the filter resistor and the error amplifier with their own transfer functions. After the ring was widened and the error amplifier redesigned for noise (row 15), ``jitter`` at N = 14 is 2.94 ps at tt, 3.23 ps at ss and 2.46 ps at ff with the present ring, with the filter resistor the largest share (1.95 to 2.41 ps), all model estimates from simulated sensitivities and device noise (CI run of commit 09db0e6).
   * - 12
     - A pump window fixed in volts leaves only 105 mV for the UP source at
       ss, because the taps scale with VDD.
     - minor
     - The window is the ladder's span, 0.54 to 0.79 of VDD.
     - ``vco`` and ``pump`` benches over that window
     - Built. The ``vco`` bench sweeps VCTRL over 0.54 to 0.79 of VDD at every corner and meets ``range_low``, ``range_high`` and ``band_overlap`` there. DC runs made while designing the pump keep its current within 1.5 % over that window at tt, ss and ff.
   * - 13
     - A new N while running keeps the trim of the old N, which lowers the
       loop gain by about 21 %.
     - minor
     - A write to NSEL while running restarts calibration.
     - logic bench case
     - Built. A write of a new N to NSEL while calibrating or locked restarts calibration. Logic bench case ``nsel_while_running`` relocks with the trim of the new N.
   * - 14
     - A precharge to the nearest tap leaves VCTRL up to half a tap from the
       lock point. The slow closed-loop pole near 1 / (R C1) is fully excited
       by that C1 offset, and the error stays above 20 ps until 1.09 us
       after release at ss.
     - serious
     - The precharge lands within 3 mV of the lock point estimated from the
       counts, and lock is judged within 20 ps of the settled error.
     - ``model`` bench row ``cold_start_lock``; logic bench case of a
       half-tap precharge error
     - Built. The logic precharges to the lock point in eighths of a tap, through a level block of its own, and opens the lock windows only after a fixed acquisition wait. Logic bench cases ``precharge_half_tap`` and ``precharge_3mv`` lock with the flag never early, and the ``model`` bench's cold starts give ``cold_start_lock`` at every corner (datasheet).
   * - 15
     - The ring and buffers draw about 0.4 mW of the 3.5 mW budgeted, so the
       ring's jitter share is well over its 1.5 ps, and a regulator
       redesigned before the ring is widened is designed at the wrong load.
     - serious
     - Measure the ring's phase noise first, size the ring from it, and
       design the regulator at the final load.
     - ``noise`` bench row ``jitter`` with its shares
     - Confirmed and repaired. The ``noise`` bench put the first ring at 2.5 ps at tt and 3.4 ps at ss, mostly white noise of the main inverters, and the error amplifier at 4.7 and 5.1 ps, mostly its mirror and boost sinks. The ring was made four times wider, and the amplifier was redesigned with larger pairs and a smaller boost and then run on the wider ring's load. The ring's main inverters were later doubled again for the duty cycle, to eight times the first cut, and the regulator was not redesigned for that load. In the CI run of commit 09db0e6 the ring gives 0.92, 1.25 and 0.67 ps at tt, ss and ff and the amplifier 1.53, 1.70 and 1.24 ps, which meets ``jitter`` at every corner (``noise`` bench, model estimates), and the ``vco`` bench keeps at least 67.2 degrees of regulator margin in every band. Each attempt is in ``doc/failures.rst``.
   * - 16
     - The trim corrects Kvco and N only, so each seed's pump-current error
       goes straight into the loop gain. A 10 % spread takes the bandwidth
       to 6.5 to 13.4 MHz.
     - serious
     - The pump current stays within 5 % of its mean over the seeds, and
       the model carries the lowest and highest seed.
     - ``model`` bench bandwidth at the lowest and highest seed; ``pump``
       bench current per seed
     - Confirmed and repaired. The ``pump`` bench prints every seed's UP and DN current and the ``model`` bench the bandwidth at the extreme seeds. The first pump's seeds spread from about 6 to 37 uA. The pump of long matched units, with its gate-line loop now compensated to 69 degrees or more, holds every seed within 4.35 % of the mean at trim 8 (4.76 % at trim 0), and ``bandwidth`` is met at every corner (CI run of commit 09db0e6, schematic and model, ``doc/failures.rst``).
   * - 17
     - At 60 degrees of margin the VCTRL to VREG bandwidth is about 1.4
       times the unity-gain frequency, and the spread moves that frequency
       2.25 times from ss to ff, so a floor of 200 MHz and a ceiling of
       300 MHz cannot both hold.
     - minor
     - Unity-gain frequency of 200 MHz or more at ss, and the top set by
       the loop rows with the regulator's measured response in the model.
     - ``vco`` bench regulator runs; ``model`` bench rows at ff
     - Met. The unity-gain frequency is 215 MHz at ss and 586 MHz at ff (``vco`` bench, CI run of commit 09db0e6, schematic). The ``model`` bench carries the measured pole pair, which lies near 650 MHz at tt, 410 MHz at ss and 1070 MHz at ff in that run, and meets ``peaking`` at ff.
   * - 18
     - With ``sync_in`` the AND of every ``ready``, an instance that fails
       never raises ``ready`` and the others wait for ever. If ``ref`` stops
       in lock, the logic freezes with lock high while the ring falls.
     - serious
     - ``ready`` means calibration has ended, passed or failed. A release
       that does not come in a set time sets its own status bit. A
       reference watchdog in the ``fcount`` domain clears lock and holds the
       detector in reset.
     - logic bench cases of a failed partner and of a stopped ``ref``
     - Built. ``ready`` means that calibration has ended, passed or failed, a release time-out sets STATUS.release_timeout, and a reference watchdog in the ``fcount`` domain holds the detector in reset. Logic bench cases ``two_instances_failed_partner`` (the good instance is released) and ``reference_stopped`` (lock cleared, loss of lock and ref_lost set, VCTRL holds once the detector is held) pass.
   * - 19
     - Counter B bit 1 (counter A bit 1 alike) has the load-gated NMOS of
       its first TSPC stage at the storage node and the static port-bit
       NMOS below it. With NB = 2 the mid node floats high and shares its
       charge onto the low storage node when load rises (0.21 V at ss with
       0.30 fF). While the counter clock stays high for two oscillator
       cycles at 125 C the stored-high node leaks through the half-on
       evaluate device, b1 creeps up, MC reads 1 and the prescaler divides
       by 5 once more. At ss with 0.30 fF the counts read 14 15 15 15 at
       3.5 GHz and 14 15 14 14 at 3.0 GHz, and the bench never runs
       3.0 GHz at ss.
     - serious
     - Static device at the storage node and load-gated device at the
       rail in every input stack, keepers or static stages for every node
       held longer than one oscillator cycle.
     - ``divider`` bench at 3.0 and 3.5 GHz at ss and 125 C, figure
       ``low_rise`` for the worst rise of a held-low counter output;
       ``make wires`` with the divider rows at 0.30 fF
     - Repaired. Every load-multiplexed stack has the port bit or count
       input at the storage node and an 80 nm load gate at the rail, the
       reset stacks of counter B have the reset gate at the output, and
       every counter flip-flop has keepers on its precharged node and its
       output. A keeper on the first stage's storage node raced the
       evaluate stage at ff and was left out (``doc/failures.rst``). The
       ``divider`` bench now also runs 3.0 GHz with N stepped 12 to 14. At
       ss and 125 C with 0.30 fF it counts exactly at 3.0 and 3.5 GHz, with
       0.040 ps of period error at worst and a held-low rise of 8.4 mV at
       worst over its runs, where the same bench on commit 6bb46f2 stopped
       with an output edge missing (``make wires``, commit 3ad329b, whose
       0.30 fF runs carried uncommitted edits to the documents only,
       schematic). With 0.30 fF the bench also holds
       both divider rows at -40 C at tt and ss and at 125 C at tt and ff,
       with a held-low rise of 11.0 mV at worst (ff, 125 C). These 0.30 fF
       runs had the earlier ring, and the present ring has not been run
       with the divider at 0.30 fF. At 0.15 fF the CI run of commit
       09db0e6 gives a held-low rise of 10.21 mV at worst (ff, the
       1.1-times run, schematic).
   * - 20
     - The retimer's input is NAND(tcb, loadb), and terminal count ends 14
       to 20 ps before load starts, so the input dips at every hand-off. At
       7 to 10 GHz a clock edge falls in the gap and fdiv gains an edge.
       The terminal-count path reaches the retimer only 3 to 5 ps before
       its capturing edge in the 1.1-times run at tt with 0.30 fF, which is
       the tt and ff miss of the wire-load study. The counter clock driver
       is sized for seven clock inputs and drives 24.
     - serious
     - The retimer takes one registered signal that is high in exactly
       the terminal-count and load states, and the counter clock driver is
       sized for its fan-out.
     - ``divider`` bench's 1.1-times run at 0.30 fF, figure
       ``retimer_setup_fast_ps``; ``exact_count_max_ghz`` from ``make
       divider-margin``
     - Repaired. A fourth flip-flop in counter A registers bit 1, and the
       retimer takes its output ``handb`` alone. The counter clock driver
       is 6 fins (12 and 12 in the pull-up stack) for 40 fins of clock
       inputs. At 0.30 fF the 1.1-times run gives 0.052 ps of period error
       and 0.72 ps of reset skew at tt (11.24 and 13.72 ps on commit
       6bb46f2), with hand-off margins of 18.6, 45.1 and 12.7 ps at tt, ss
       and ff. Both instances count exactly up to 12.8, 8.8 and 16.0 GHz at
       tt, ss and ff with 0.30 fF and 14.3, 9.9 and 19.5 GHz with 0.15 fF,
       and ``doc/wire_loads.rst`` shows both divider rows met at every
       corner at both loads (``make wires``, commit 3ad329b, whose 0.30 fF runs
       carried uncommitted edits to the documents only, schematic). All of
       these had the earlier ring. The search for exact counts now runs only
       under ``make divider-margin``, whose last run, at tt on commit
       da5a9f6 with the earlier ring, gave 14.29 GHz again, and the present
       ring has had no search. In the CI run of commit 09db0e6 the
       1.1-times run (7.88, 5.78 and 11.00 GHz) gives hand-off margins of
       54.1, 73.5 and 35.7 ps at tt, ss and ff at 0.15 fF (schematic).
   * - 21
     - With ``ref`` stopped the detector holds DN on at the full pump
       current, and the watchdog needed 64 ``fcount`` cycles (116 ns in the
       logic bench), so VCTRL fell 23 mV, about one tap and 11 % in
       frequency, before the hold. A watchdog of 256 cycles still passed the
       bench, whose drift check began 60 ns after the hold and whose latency
       limit was read from ``skirl_pkg``.
     - serious
     - Trip within about 20 ns at the slowest ``fcount`` of lock (0.75 GHz)
       and never at the fastest ``fcount`` of the counts (2.5 GHz).
     - logic bench cases ``reference_stopped``, ``reference_stopped_ss``,
       ``reference_stopped_ff`` (movement from the last ``ref`` edge to the
       hold at most 5 mV) and ``fcount_fast``
     - Repaired. The watchdog holds the detector after 10 ``fcount`` cycles without a ``ref`` edge, on the 13th ``fcount`` edge (17.3 ns at 0.75 GHz). Logic bench run of commit 585ddcd at N = 14, each with the trim of its lock: the hold comes after 19.7 ns with VCTRL 3.60 mV lower on the tt plant (trim 5), after 19.3 ns and 3.03 mV on the ss plant (trim 9) and after 20.1 ns and 4.63 mV on the ff plant (trim 2), all within 5 mV, and ``fcount_fast`` runs ``fcount`` at 2.60 GHz with no trip. The mutant of 256 cycles fails.
   * - 22
     - The watchdog's report was a level cleared only in the ``fcount``
       domain, and the sequencer started a calibration on that level. If
       ``ref`` stopped, then ``fcount`` stopped, then ``ref`` returned, the
       sequencer re-entered WAKE for ever, busy high, ``ready`` never rising
       and cal_fail never set.
     - serious
     - The report crosses as a toggle, acted on once.
     - logic bench case ``reference_and_fcount_stopped``
     - Repaired. The trip toggles a flip-flop whose synchronised change the sequencer takes once, and the hold of the detector stays until the trip is seen to end. Logic bench case ``reference_and_fcount_stopped`` (run of commit 585ddcd) ends in ``ready`` with cal_fail 1.900 us after ``ref`` returns, within its bound of 1.98 us, after one calibration and with the loop open.
   * - 23
     - A loop that never locks (``fdiv`` dead) recalibrated for ever, with
       ``ready`` rising every 3.6 us and cal_fail never set, and every
       partner's ``sync_in`` followed it. The release time-out was never
       exercised, because the failed partner raises ``ready``, so a time-out
       of 4000 cycles passed.
     - serious
     - A retry limit, then a terminal failure status with ``ready`` held
       high; a case with a partner that never raises ``ready``.
     - logic bench cases ``fdiv_dead_from_start`` and
       ``two_instances_partner_never_ready``
     - Repaired. Three calibrations in a row without lock end in STATUS.lock_fail with the loop open and ``ready`` held high. In the run of commit 585ddcd ``fdiv_dead_from_start`` raises ``ready`` three times and sets lock_fail 10.77 us after ``enable``, and ``two_instances_partner_never_ready`` releases the good instance 256 cycles after its ``ready`` with release_timeout set. The mutant of 4000 cycles fails the second case.
   * - 24
     - The logic bench passed with the Gray coding removed, with every
       synchroniser cut to one flip-flop and with the watchdog's sampler one
       flip-flop shorter, because a zero-delay simulation never catches a
       bit between its old and new value. Its expected timings were read
       from the RTL's own constants, and ``fdiv_one_edge_over`` placed its
       extra edge on the sampling edge and read 31, never 33.
     - serious
     - A bench-only model of each synchroniser's first stage that takes the
       old or the new value of a bit that changed near the edge (fixed
       seed), expected numbers written in the bench from the datasheet, and
       the flow constrains the Gray bits' skew.
     - logic bench with the review's mutants (``make mutants``), each
       recorded as caught or missed
     - Built. The flow's constraints (``flow/constraint.sdc``) bound every Gray bit from its register to its first synchroniser stage to one period of the launching clock, with the hold check cut, and the ``flow`` bench times them at the slow and fast corners. Every crossing samples through one first-stage module that the bench replaces with its model (50 ps either side, seed 1), the bench writes the datasheet's timing as its own, checks every sampled ``fcount`` count against the plant's, and ``fdiv`` drives a 3-bit Gray counter, so ``fdiv_one_edge_over`` reads 33. ``make mutants`` on commit 585ddcd caught all six of the review's mutants (datasheet, logic bench). The shortened watchdog sampler and the one-flip-flop synchronisers are caught by their latency, because the model does not hold a flop metastable.
   * - 25
     - 145 device lines had gate lengths of 40 nm to 12 um (pump 26, bias
       25, counters 48, regulator 22, detector 12, ring stage 8, retimer
       4). ASAP7 draws every gate 20 nm long and its model cards are fitted
       at 21 nm, so those margins stood on devices that cannot be drawn.
     - serious
     - Every device ``l=20n``, a longer channel as a series stack of at
       most eight 20 nm gates, one line a gate, only where length buys
       matching, gain, output resistance or weakness.
     - ``tests/test_gates.py`` (``skirl/gates.py``) on every netlist under
       ``circuits/`` and every bench deck; every bench at every corner
     - Built. ``python3 skirl/gates.py`` counts no device line at another
       length and no stack over eight gates, against 145 lines before. The
       charge pump's units are stacks of four (NMOS) and three (PMOS) gates
       with a one-gate cascode on every sink, and the precharge buffer lost
       its servo to a wider output source. The first versions of both (a pump
       of eight-gate stacks, a buffer with a stacked servo) stalled the noise
       bench or found no operating point at -40 C (``doc/failures.rst``). The
       regulator's pass device is a stack of three, the ring's main inverters
       stacks of two, the divider's keepers stacks of three or four SRAM
       gates, the detector's keepers stacks of two. The test fails on a copy
       of the ring stage with one 40 nm device. The top has 845 device lines
       against 717 (Gate lengths in the datasheet), and every bench ran at
       every corner on these netlists in the CI run named in the datasheet's
       Results.
   * - 26
     - The settling run, which judges lock and the model's agreement at every
       corner, was flat from about -4 to +3.5 ps at tt (a fitted slope of
       -3 uA against 14.4 uA outside the loop) and settled at the band's
       edge, because its 10 ps maximum step lost the detector's response
       near lock. The model had no offset.
     - serious
     - Breakpoints around every reference edge in the settling run, its
       slope near lock printed at every corner, the detector and pump's
       transfer outside the loop in the pump bench, and the model carrying
       the measured offset.
     - ``loop`` bench ``lock_charge_slope`` (project row, 0.8 to 1.2 of
       Icp), ``lock_settled_error_ps``; ``pump`` bench ``transfer_*``;
       ``model_error_pct``
     - Built. The settling run has a breakpoint every 2 ps from 30 ps before
       to 200 ps after each of its first 20 reference edges, and a step guide
       holds the step near 0.6 ps over the same window of every later edge,
       which covers the detector's reset. In the CI run of commit eba4099
       the slope near lock is 0.989, 1.011 and 0.955 of Icp at tt, ss and
       ff. On the loop branch (commit 5187ef3, tt) the slope near lock is
       0.9997 of Icp and the run settles at +1.88 ps, against 4.97 ps on the
       10 ps step; at ff 1.0069 and +0.79 ps. The model settles at the
       settling run's own zero-charge point. The pump bench's transfer
       (nominal netlist, trim 8) has its zero at +0.90 and -2.69 ps at tt
       and -40 and 125 C, a slope of 1.015 to 1.026 of Icp near it. Its
       offset follows the replica buffer's offset, about 1.6 ps a mV
       (``doc/failures.rst``). The figures of the design at every corner are in the datasheet (Results, Loop bench, Pump).
   * - 32
     - With the pump bench's mismatch draws on the bias and regulator alone,
       seed 2 did not start (VREG at 0 V after 600 ns at tt and -40 C) and
       seed 5 had no operating point with VREG above 0 V at -40 C.
     - serious
     - Regulator bias devices as parallel units and two-gate stacks, a
       start-up resistor that keeps the bias core off its zero state, a
       kick of the pass gate while VREG is low, and the amplifier's input,
       mirror and current-source devices as units.
     - ``startup_seeds`` bench, seeds 1 to 16 from rest at every corner and both
       temperature ends, project row ``startup_seeds`` (0)
     - Built. Every seed starts at every corner and both temperature ends
       (biasreg branch, commit 9ed75f2, schematic, worst VREG error 8.5 mV
       from its input). The figures of the design at every corner are in the datasheet (Results, Startup).
   * - 33
     - Over the other seeds VREG lay -43 to +118 mV from its input, and the
       tap pair of calibration and the VCTRL pair of the closed loop
       differed by up to 23 mV, so the precharge landed up to 23 mV from the
       lock point.
     - serious
     - One input pair behind a pass-gate mux under ``cal``, so calibration
       and lock share every offset of the amplifier; the model bench's cold
       start takes the worst seed's path difference and pump current.
     - ``startup_seeds`` bench ``path_difference_mv`` (project row, 3 mV) and
       ``vreg_error_mv``; ``model`` bench ``path_shift_mv`` and cold start
     - Built. The path difference is at most 0.016 mV over the seeds at
       every corner (commit 9ed75f2), against 23 mV before. Figures of the
       design at every corner are in the datasheet (Results, Startup, Model bench).
   * - 34
     - The precharge buffer's input pair was one device line a side, so C1
       landed with a sigma of 21.8 mV from its level (seed 12 at +43 mV) at
       every corner, against the 3 mV that the cold start needs, and no bench
       drew it. At ss the cold start crosses 3 us from about 8 mV of total
       error, so about nine parts in ten miss it.
     - serious
     - An input pair of eight-gate stacks of 560 units on resistor loads,
       ahead of a replica stage of units whose offset it divides by about 6;
       the ``startup_seeds`` bench runs the buffer with precharge high over
       seeds 1 to 32.
     - ``startup_seeds`` project rows ``precharge_error`` and
       ``precharge_error_3sigma`` (3 mV, both temperature ends)
     - Built. The worst design seed is 1.146 mV and the judging seeds' abs(mean)
       + 3 sigma at most 1.895 mV, at ss and 125 C on tap 6
       (``signoff sim signoff/skirl.toml startup_seeds --corner C`` on
       commit 01858a2, schematic), against 21.8 mV of sigma before.
   * - 35
     - The static phase error was met on the worst of sixteen seeds (15.87 ps
       at ss and -40 C), but over the same seeds its mean was +4.6 ps and its
       sigma 7.3 ps there (tt and -40 C: +4.5 and 5.6 ps), so abs(mean) + 3
       sigma reached 26.5 ps (21.4 ps at tt) and about 1.8 % of parts lie
       beyond 20 ps at ss and -40 C. The nominal offset also swings from
       about +3 to +5 ps at -40 C to about -2 ps at 125 C.
     - serious
     - The pump bench prints the judging seeds' mean, sigma and abs(mean) + 3
       sigma at every point, held at 20 ps. Each block's share is found by
       drawing one block at a time, and the largest is repaired first.
     - ``pump`` bench project row ``static_phase_error_3sigma``
       (``static_phase_error_3sigma_ps``, 20 ps, every corner and both
       temperature ends)
     - Built. Drawn alone at ss and -40 C, the pump's NMOS steering pair
       gave 6.31 ps of the 7.29 ps sigma, the detector 1.82 ps and the bias
       none (scratch, schematic). The pair is now 128 one-fin lines a side,
       and the judging seeds' abs(mean) + 3 sigma is 17.77, 18.17 and
       18.15 ps at tt, ss and ff and -40 C and 15.93, 18.55 and 12.70 ps at
       125 C (``signoff sim signoff/skirl.toml pump --corner C --at temp=T``
       on commit d5dba6c, schematic). The nominal offset's swing with
       temperature (+1.85 to +5.84 ps at -40 C, -1.04 to -1.72 ps at 125 C) is
       not repaired. With the wire load doubled the figure was 21.26 ps at
       ss and -40 C, over the limit. Drawn alone there, the pump's replica
       buffer gave 4.12 ps of the 5.72 ps sigma and the steering pair
       3.62 ps (scratch, schematic), and the buffer's pair and mirror loads
       are now eight-gate stacks at twice the fins, which takes its offset
       from 0.93 to 0.42 mV (sigma). With 0.30 fF the figure is then 15.42,
       14.89 and 13.95 ps at tt, ss and ff and -40 C and 10.39, 12.62 and
       9.01 ps at 125 C (``signoff sim signoff/skirl.toml pump --corner C
       --at temp=-40,125 --at cwire=3e-16`` on commit 801d995, schematic).
       The figures at 0.15 fF are those of the CI run of commit d9061e7
       (Results table).
   * - 36
     - The divider rows draw one pair of instances (seeds 1 and 2). The
       release run over the pairs 1 and 2 to 15 and 16 at ss gives 3.07, 0.49,
       1.53, 2.59, 0.47, 0.98, 5.42 and 1.06 ps, the same at every release of
       a pair, so the pair 13 and 14 is over 5 ps (4.38 ps at tt, 3.89 ps at
       ff). It is a static delay difference between the two output paths,
       which in a PHY is a phase skew between instances.
     - serious
     - The output path's delay-setting devices as units, and the release run
       over all eight pairs with the row on the worst.
     - ``divider_instances`` bench over the eight design pairs, row
       ``design_pair_skew`` (up to commit 32ad312 the ``divider_release``
       bench, row ``divider_release_skew``)
     - Built, and met on the design pairs. The draws of one block at a time
       on the pair 13 and 14 at ss put 5.80 ps in the level shifter (4.38 ps
       in its input inverters) and 0.42 ps in the retimer, and over the
       design seeds the retimer carries 1.22 ps of the 1.81 ps delay sigma
       (scratch release and instance runs, commit 89b00f9, schematic). Those
       devices are now one-fin units, the input inverters at twice their gate
       area. The instance run times the eight design pairs, worst 1.711,
       2.418 and 2.121 ps at tt, ss and ff, and the two-instance release of
       seeds 1 and 2 gives 1.403, 1.494 and 1.838 ps (``signoff sim
       signoff/skirl.toml divider_release`` on commit 4309b23, which then
       made both runs, schematic). A patched copy with the prescaler's phase
       set tied fails ``divider_release_skew`` at 569.87 ps at ss.
   * - 37
     - Scaling the one-fin-line pair up on the same tail raises its common
       node by about 0.16 V at 125 C, so the output source loses its gate
       drive at tap 6 and C1 lands low there, where the locked
       ``calibration_taps`` row would fail, while a check at tap 4 passes.
     - serious
     - Keep each stage at its own current density: the input pair drives
       resistor loads, and the replica stage sees a fixed common mode from
       them, so its common node no longer follows the tap. Judge the buffer
       at taps 2, 4 and 6 and a level between taps, at both temperature ends.
     - ``startup_seeds`` precharge figures at the four levels; ``startup``
       bench windows
     - Built. The nominal error is +0.30 to -0.32 mV over the levels at ss
       and 125 C, and ``calibration_taps`` is 0.342, 0.710 and 0.316 mV at
       tt, ss and ff (``startup`` bench on commit 01858a2 with the sequence
       before its cuts, schematic).
   * - 38
     - The precharge error was budgeted twice, 3 mV for the whole error at
       release and 3 mV for the buffer alone. The logic's level error and the
       path shift already take about 5.4 mV at ss, so a buffer at its limit
       leaves the cold start at about 2.99 us there, and the 4 GHz mode has no
       room for its extra count.
     - serious
     - One budget at release (the logic's rounding, the worst path shift and
       the buffer at three sigma of its judging seeds), which the model
       bench's cold start takes at the lowest and highest pump current for
       N = 12 to 14, with the buffer's measured time constant; the waits cut
       to twice their measured need, and the acquisition wait set to cover
       the slowest settling from that budget.
     - ``model`` bench row ``cold_start_lock`` with ``precharge_budget_mv``;
       logic bench timings from the datasheet; ``make mutants``
     - Built. At ss the budget is 3.01 to 3.21 mV, the error at release -4.56
       to -5.42 mV, the slowest settling 0.936 us after release and the lock
       time 2.572 us for every N (``signoff sim signoff/skirl.toml model
       --corner ss`` on commit 8f092ea, model on schematic block runs),
       against 2.94 us before. The waits took 0.40 us off the sequence, the
       acquisition wait 184 cycles gave 0.10 us back, and all six mutants are
       caught (``make mutants`` on commits 15aeefb and 7f02ce6).
   * - 39
     - Holding the worst of eight pairs at 5 ps does not give three sigma.
       The eight skews at ss have an RMS of 2.5 ps (7.5 ps at three sigma),
       and the worst of eight sits near 1.7 sigma, so a sigma of 2.9 ps
       passes half the time. Eight unsigned skews are also the wrong sample
       for a sigma.
     - serious
     - One instance a seed timed against a common reference in one short
       release. The pair's sigma is sqrt(2) times the instances', held at
       5 ps at three sigma at every corner. One two-instance release is kept
       for the prescaler fault.
     - ``divider_instances`` bench instance delays, seeds 1 to 32, project
       row ``reset_skew_3sigma``
     - Built, and missed at ss and ff. The instance run gives 3 sqrt(2) sigma of
       the judging seeds of 4.611, 6.332 and 5.006 ps at tt, ss and ff
       (sigma 1.087, 1.492 and 1.180 ps, each known to about 18 %),
       against 0.644, 0.817 and 0.858 ps of design-seed sigma in the same
       runs (``signoff sim signoff/skirl.toml divider_release`` on commit
       4309b23, schematic). At the temperature ends it gives 3.893 and
       4.536 ps at tt, 5.839 ps at ss and -40 C and 4.451 ps at ff and
       125 C, and with 0.30 fF 5.131, 6.891 and 2.382 ps at tt, ss and ff
       (``signoff sim signoff/skirl.toml divider_instances`` on commit
       dca3eef, schematic). The row stands on ``signoff/pending``, and the
       attempts are in ``doc/failures.rst``.
   * - 40
     - The duty corrector's fixed divider-tap buffers were planned in the top
       netlist, where the divider benches drive both instances from one
       source and draw the tap buffers once. Buffers of four units moved the
       duty by 1.7 % at worst, about 1.2 ps of edge sigma each, which no
       release run would see, against about 1.2 ps allowed for the whole
       path.
     - serious
     - The tap buffers belong to the divider's block, with a ``vreg`` port,
       written as units, so that each instance draws its own.
     - ``divider_release`` and ``divider_instances`` benches with the tap
       buffers in place
     - Open, because the duty-cycle corrector is not built. The two tap
       buffers will be placed in the divider's own block (``divider.sp``),
       which gains a ``vreg`` port for them, and every device in them will
       be written as one-fin units. Each instance then draws its own
       buffers. The ``divider_instances`` and ``divider_release`` benches
       take the divider block whole for every instance they place, so
       the buffers will be in those runs and in ``reset_skew_3sigma``
       without a change to the bench.
   * - 41
     - A three-sigma figure on the same sixteen seeds that the repairs are
       tuned on is biased low, and from sixteen draws its standard error is
       about 0.6 sigma (4.4 ps at ss and -40 C). At ss and -40 C every seed
       also ran with 1 GOhm node shunts, which move a seed's offset by about
       2 ps.
     - serious
     - Seeds 1 to 16 for design and seeds 17 to 32 for judging, never used
       while designing, with the sigma's 18 % uncertainty stated beside each
       figure. The ss and -40 C lock runs start at the default solver, as the
       bench's own note asks.
     - Every three-sigma row on seeds 17 to 32
     - Built. The pump bench runs seeds 17 to 32 for their offsets alone,
       and the datasheet states the sigma's 18 % beside each figure. At ss
       and -40 C the default solver, now tried first, served none of seeds
       1 to 32 on commit d5dba6c, so they still run with node shunts, which add
       about 2 ps to a seed's offset (+2.3 ps on the nominal netlist at ss,
       -40 C and 0.30 fF, from runs with 1 and 10 GOhm shunts, scratch). With
       0.30 fF on commit 801d995 the default solver served no seed at ss and
       -40 C, 5 of 32 at tt and 16 of 32 at ff. The current runs
       take the lock runs' solver order, and a seed that no solver serves
       fails the bench.
   * - 42
     - The datasheet's block sections described older netlists: its model,
       noise, regulator and divider tables came from the CI run of 09db0e6,
       before the 20 nm conversion, its loop and pump tables from that of
       bebe725, and its start-up guide gave a lock time of 2.69 to 2.92 us
       where the CI run then gave 2.43 to 2.57 us. ``doc/wire_loads.rst``
       predated the conversion, the datasheet ran to 3,836 lines citing about
       50 commits, and the failure notes to 6,866 lines.
     - serious
     - The datasheet is the guide to the present design, every table from
       runs of the commit it describes; figure histories go to ``git log``
       and short failure notes; ``make wires`` rerun on the present design.
     - The datasheet's generated tables naming the landing commit's runs;
       ``make wires`` record of the present commit
     - Met. The datasheet is a user guide of about 1,000 lines. Each of its
       24 tables is generated by ``doc/results.py`` and names its run in its
       caption: the CI run of commit 054f280, or ``make wires`` (commits
       591ee96 and 28516e9), ``make lock-long`` (591ee96), ``make mutants``
       and ``make divider-margin`` (25ba785), all with the present netlists.
       The failure notes are one note a failure in about 1,900 lines. With
       the wire load doubled, ``reset_skew_3sigma`` misses at tt and ss, and
       no other row misses.
   * - 43
     - The whole CI took 72 to 90 minutes on 8 cores (the project's own runs
       of d9061e7, c436446 and 9b096f9) against the 45 allowed and the 30
       aimed at. The same CPU takes about three hours on a 2-core machine,
       past CI's limit of 120 minutes, and the duty corrector and the 4 GHz
       mode add runs at every corner.
     - serious
     - The present benches at about two thirds of their CPU, every bench
       printing its own, each deck's step or length set by a convergence
       study of the deck itself, the modes budgeted line by line before they
       are built.
     - Each bench's ``cpu_total_s``; the datasheet's bench CPU table from the
       CI run; the ``.ci/run`` time
     - Met for the time and the total CPU. The CI run of commit d33f94c on a
       clean clone with an empty HOME took 29 minutes on 8 cores and 11,565 s
       of CPU for the whole ``.ci/run``, against 35 minutes and 12,700 s
       (Bench CPU), and the runs of 3ab2c28, a7cfbdd and fc7f2aa took
       12,416, 12,678 and 12,238 s and 31, 32 and 33 minutes. The cut is not a third on every bench. Side by side on this machine, against
       commit 172498f, the loop bench's settling run takes 19 % fewer time
       points, and the pump, divider, model, noise, start-up and phase benches
       take 25, 34, 37, 20, 49 and 40 % less CPU, and the model response
       bench 64 % (``doc/failures.rst``, Bench CPU against the CPU budget). The ``vco`` bench and the flow
       are unchanged, and the lines of ``pump``, of ``phases``, ``logic`` and
       ``flow`` and of the faults stay near or over their budgets, because the
       flow and its fault take about 1,700 s between them.
   * - 44
     - At -40 C nearly every lock run of the pump bench failed on the default
       solver and reran on KLU with 1 GOhm node shunts (29, 33 and 18 of 33
       netlists at tt, ss and ff in the CI run of d800c86). The failed
       attempts took about 400 s a point, and the shunts added about 2 ps to
       each offset.
     - minor
     - One operating point of the nominal netlist, solved once a point, as
       every seed's starting guess, so that the lock runs start on the
       default solver without shunts; the offsets with and without shunts
       compared on two seeds.
     - ``pump`` bench's line of the runs that each solver served, at every
       point
     - Met. In the CI run of commit d33f94c every lock, transfer and current run
       at -40 C ran on the default solver without shunts, and every one at
       125 C on KLU, as the line of each point shows. Only the nominal start
       run at tt and ss and -40 C needs the shunts, and its unshunted rerun
       from that solution serves every seed. At tt and -40 C, seeds 1 and 2
       give +3.29 and +1.35 ps with the shunts and +1.47 and -0.58 ps without
       them (Pump).
   * - 45
     - The noise bench's comment gave its kicks as about 1 % of the node's
       swing charge, where 0.05 fC is about 0.2 % of the widened ring's.
     - minor
     - The comment states the kick's share as it is.
     - Reading ``skirl/noisebench.py``
     - Mended. The comment gives 0.05 fC against about 24 fC, 45 to 56 fF
       over the bench's own 501 mV swing at tt (AC runs of the bench's first
       frozen point, scratch, schematic), about 0.2 %. The kick was not
       resized.
   * - 46
     - The first budget counted wall time as CPU, where the flow runs four
       threads, the phase bench two simulator processes, and the faults
       rerun whole benches.
     - serious
     - Each bench prints its CPU with its children's, and each fault counts
       as a rerun of its bench.
     - Each bench's ``cpu_total_s``
     - Met. Every bench prints ``cpu_total_s`` from ``skirl.spice.cpu_total``
       (this process and its children), and ``doc/results.py`` sums them over
       corners, temperatures and the fault runs into the bench CPU table.
       ``.ci/run`` prints the CPU of the whole run at its end.
   * - 47
     - The loop line of 800 s a corner lay below the bench's own floor.
     - serious
     - The loop line set near the floor, 1,100 s a corner on the machine of
       the d800c86 run.
     - ``loop`` bench CPU
     - Met. The loop bench took 911, 927 and 945 s at tt, ss and ff in the CI run of
       commit d33f94c. Its settling run's guide holds 1.2 ps in place of 0.6 ps,
       100,930 points in place of 124,450. A 40 ps step between the edges
       (62,035 points) moved the first cycles at ff by 2.1 ps and was not
       kept.
   * - 48
     - Splitting the loop bench would change its rows, because the transistor
       run starts from the settling run's state.
     - serious
     - The two runs stay in one bench.
     - ``loop`` bench
     - Met. The two runs are one bench.
   * - 49
     - The room left for the modes was smaller than the 4 GHz mode alone.
     - serious
     - The modes budgeted line by line before they are built, the CI time
       on ``signoff/pending`` until the total holds.
     - The 4 GHz mode's bench times
     - Open until the 4 GHz mode is built. The present total leaves about
       1,180 s of CPU under 12,700 s, so the mode's second settling and
       transistor run at every corner (about 2,800 s) does not fit without
       further cuts.
   * - 50
     - The corrected duty cycle judged from one transient a code would take
       about 9,000 s.
     - serious
     - The corrector steps its codes within one transient a seed, checked
       against separate runs on a few design seeds.
     - The duty benches' CPU
     - Open until the duty-cycle corrector is built.
   * - 51
     - The pending row for the CI time cleared at 45 minutes on 8 cores,
       which still allows about 21,600 s of CPU.
     - minor
     - The row holds while the summed CPU exceeds its budget or the run
       exceeds 45 minutes.
     - ``signoff/pending``
     - Met. ``ci_run_time`` left ``signoff/pending`` after the CI run of
       commit d33f94c, which took 29 minutes and 11,565 s of CPU.
   * - 52
     - A datasheet of one CI run alone would shut out the doubled wire
       loads, the long transistor run and the other records that no CI run
       makes.
     - minor
     - Recorded make targets of the same commit count, each named at its
       table's head.
     - The heads of the datasheet's tables
     - Met. The tables of ``make wires``, ``make lock-long``, ``make
       mutants`` and ``make divider-margin`` name their commits at their
       heads, and the README lists the four records.
   * - A
     - A divider reset that also stops the prescaler leaves ``fcount`` static
       during the counts, and one that leaves it running releases instances
       in random prescaler states, up to three cycles apart.
     - serious
     - The prescaler runs as a divide by 4 while ``div_rst_n`` is low and is
       set to one phase in the two cycles after release. Detector and pump
       are idle while ``div_rst_n`` is low.
     - ``divider`` bench, ``fcount`` in reset and the release from differing
       states
     - Already handled by the plan, now shown. The ``divider`` bench holds ``fcount`` at f/4 within 0.51 ps while ``div_rst_n`` is low (CI run of commit 09db0e6, schematic), and every instance leaves reset with counter B loaded and MC low.
   * - B
     - With a precharge half a tap off, both lock windows count 32 edges
       while the phase error is still about 310 ps, so lock is asserted on a
       false flag.
     - serious
     - The lock windows open only after a fixed acquisition wait, and the
       logic bench fails if the phase error exceeds 20 ps of its settled
       value at or after the lock flag.
     - logic bench cold-start and precharge cases
     - Built. Lock windows open after the acquisition wait, and the logic bench fails a cold start or precharge case whose phase error departs by more than 20 ps from its settled value at or after the lock flag. The cases pass.
   * - C
     - Instances whose searches end after different numbers of counts
       release their dividers up to 42 reference cycles apart.
     - serious
     - A ``ready`` output, and ``div_rst_n`` held low until ``sync_in`` is
       sampled high.
     - logic bench case of two instances with unequal searches
     - Built. ``div_rst_n`` stays low until ``sync_in`` is sampled high. Logic bench case ``two_instances_unequal_search`` releases both instances on one reference edge.
   * - D
     - The reset skew bench started both instances from one operating
       point, so it read near zero even with a reset that missed a
       flip-flop.
     - serious
     - Start the instances in different states, show that they differ, and
       sweep the release over one oscillator period in eight steps.
     - ``divider`` row ``divider_reset``; fault ``prescaler_phase_tied``
     - Fixed. The instances are at least one cycle apart before every release, the eight releases are judged, and the fault with the prescaler's phase set tied off gives skews of 280 to 580 ps and fails ``divider_reset``. In the CI run of commit 09db0e6 the fault gave skews of 287 to 573 ps at every corner, but at tt its 1.1-times run also miscounted and the bench stopped with an error, so signoff reported the fault as not caught. The bench now stops on that miscount only in its margin mode, and in the CI run of commit 5751097 the fault failed ``divider_reset`` (572.7 ps at ss) and was caught.
   * - E
     - A pump of single reference devices in weak inversion spreads its
       current from 8 to 35 uA over the seeds.
     - serious
     - Split every mirror from the bias reference to the unit cells into
       units at a low gm/Id.
     - ``pump`` bench current per seed; ``model`` bench extreme seeds
     - Attempted, not in place. See row 16.
