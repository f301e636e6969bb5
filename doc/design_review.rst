Design review
=============

The plan was reviewed before design work began, by reading and arithmetic
only. Each finding below comes with a failing case worked through the plan's
own numbers, and the plan carries every fix. The last two columns name the
run that shows the fix and what that run gives now. A row whose run is not
built yet stays open and names the part that will close it.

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
     - Open. The model bench is not built yet, so ``bandwidth`` and ``peaking`` stand pending. The filter in ``loop_filter.sp`` has the fixed values.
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
     - Clamp built. VREG stays 11.5 mV (tt), 13.6 mV (ss) and 9.1 mV (ff) above tap 7 at VCTRL = 0.9 VDD (``vco`` bench). The ``divider`` bench counts N = 12, 13 and 14 at 1.1 times the ring's maximum (7.77, 5.64 and 10.90 GHz) with 0.057 ps of period error at worst, and the common release within 4.54 ps, met at every corner. The restart on loss of lock waits for the logic.
   * - 3
     - With -35 dB of PSR the supply TIE is 6.5 to 7.9 ps at tt and ss
       before the divider's own delay modulation, which leaves no margin.
     - serious
     - PSR at 20 MHz of -41 dB or better, the budget taken on the worst
       Kvco/f0, and the delay modulation of the VDD-domain divider and PFD
       measured and added.
     - ``noise`` bench row ``supply_jitter``
     - Open. The noise bench is not built yet. The PSR at 20 MHz is -23.7 dB at tt (``vco`` bench), short of the -41 dB that the budget assumes, and is recorded in ``doc/failures.rst``.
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
     - Partly shown. The pass device is at l = 60 nm with its gate driver referred to vdd. The ``vco`` bench's steps overshoot by 2.4 % at worst and settle within 3.3 ns in every band at every corner. The PSR at 20 MHz (-23.6 to -29.6 dB) misses -41 dB, and no bench measures the unity-gain frequency and phase margin yet.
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
     - Built, row missed. The taps are loaded by gates only, the precharge buffer sits in ``bias.sp``, and the detector is held in reset with the divider. The ``startup`` bench gives 5.3 mV at tt, on C1 after the step from tap 2 to tap 6 (vtap stays within 0.35 mV), so ``calibration_taps`` stands pending.
   * - 7
     - A three-step binary search never counts the band it ends on at the
       edge of the bank, and a target beyond band 0 closes the loop with
       cal_fail clear.
     - serious
     - The end band is counted when the search ends at band 0 or 7, and
       cal_fail is set unless 16 N lies between the tap 2 and tap 6 counts.
     - logic bench cases just inside and outside bands 0 and 7
     - Open. The logic is not built yet.
   * - 8
     - A counter clocked by a stopped ``fdiv`` or ``fcount`` never closes its
       window, and in lock a synchroniser on ``fdiv`` gives 31 or 33 counts.
     - serious
     - ``fdiv`` toggles a flip-flop sampled on the falling reference edge
       through two flip-flops, and ``fcount`` drives a free-running Gray
       counter sampled at the window boundaries.
     - logic bench cases with stopped clocks and ``fdiv`` 0 to 50 ps from
       ``ref``
     - Open. The logic is not built yet.
   * - 9
     - The closed loop on transistors from a 150 ps step has not settled
       after 150 ns, and settling needs 240 to 480 ns, or 40 to 80 minutes a
       corner.
     - serious
     - In CI the two-run form stands at every corner. The whole transistor
       acquisition is the recorded target ``make lock-long``.
     - ``loop`` bench rows ``lock``, ``lock_count``, ``lock_sign`` and
       ``model_agreement``
     - The ``loop`` bench runs the two-run form at every corner. The settling run settles to 1.9 ps at tt and 2.3 ps at ss (2.6 ps at ff) within 640 ns from a 150 ps step, and the ten transistor cycles give no count or sign error at tt and ss. At ff the transistor run has no operating point and starts from preset voltages, and its sign row stands pending. ``model_agreement`` waits for the model, and ``make lock-long`` was not run.
   * - 10
     - With 15 mV per instance a pump of single devices has about 38 % sigma
       in its UP/DN ratio, 11 to 22 ps of static phase error at ss and
       125 C.
     - serious
     - Pump of 1.1 uA unit cells with the diodes split the same way, sigma
       15 mV / sqrt(m) for an instance with multiplier m, the least PFD reset
       on-time.
     - ``pump`` bench row ``static_phase_error`` at -40 and 125 C
     - Built, row missed. The pump is made of 1.1 uA unit cells, and the ``pump`` bench draws every transistor's offset from seeds 1 to 16. It gives 24.6 ps at tt, 29.4 ps at ss and 31.6 ps at ff on the worst seed, so ``static_phase_error`` stands pending with its attempts in ``doc/failures.rst``.
   * - 11
     - The jitter budget left out the filter resistor's 4kTR noise and the
       error amplifier.
     - minor
     - Both are in the budget and must be in the noise model.
     - ``noise`` bench row ``jitter``
     - Open. The noise bench is not built yet.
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
     - Open. The logic is not built yet.
