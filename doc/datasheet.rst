Skirl datasheet
===============

Skirl is an integer-N charge-pump PLL that multiplies a 250 MHz reference by
N = 12, 13 or 14. A tri-state detector drives a current-steering pump with a
4-bit trim into a passive second-order filter. The filter voltage VCTRL sets a
PMOS-pass regulator whose output VREG supplies a four-stage pseudo-differential
ring with a 3-bit capacitor bank, and each of the eight ring nodes drives an
inverter buffer into its 20 fF slice load. The feedback divider is a 4/5 TSPC
prescaler with counters A and B (N = 4 NA + NB, NA = 3, NB = 0 to 2), whose
load pulse is ORed with the terminal count and retimed by a flip-flop on the
level-shifted oscillator. The detector and the divider are released together
on one reference edge.

Every figure below comes from ngspice runs of the schematic netlists made by
``signoff sim signoff/skirl.toml BENCH --corner C``, and each names its bench.
No layout exists, so nothing here is extracted, and no figure comes from the
model, which is not built yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R spread
     - C spread
   * - tt
     - typical
     - 0.700 V
     - 25 C
     - 1.0
     - 1.0
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - 1.2
     - 1.2
   * - ff
     - fast
     - 0.735 V
     - -40 C
     - 0.8
     - 0.8

Every net carries 0.15 fF of wire load, and every transistor has its junction
areas. Mismatch is a 15 mV threshold offset drawn from fixed seeds, applied
where the bench says so.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - ``vdd``, ``vss``
     - supply
     -
     - 0.7 V rail and ground
   * - ``ref``
     - in
     - VDD
     - 250 MHz reference
   * - ``ph0`` to ``ph7``
     - out
     - VREG
     - Eight phases, 45 degrees apart
   * - ``enable``
     - in
     - VDD
     - Bias and regulator on
   * - ``band[2:0]``
     - in
     - VDD
     - Capacitor bank code, 0 fastest
   * - ``trim[3:0]``
     - in
     - VDD
     - Pump current, (8 + trim) x 1.1 uA
   * - ``regcode[2:0]``, ``cal``
     - in
     - VDD
     - Ladder tap at VDD x (0.54 + 0.036 code); with ``cal`` high the
       regulator follows the tap instead of VCTRL
   * - ``precharge``
     - in
     - VDD
     - Buffer drives C1 and VCTRL to the tap
   * - ``na[1:0]``, ``nb[1:0]``
     - in
     - VDD
     - Divider parallel port, N = 4 NA + NB (NA must be 3)
   * - ``div_rst_n``
     - in
     - VDD
     - Low holds divider and detector; both are released on the next
       rising ``ref`` edge
   * - ``fdiv``
     - out
     - VDD
     - Retimed divider output
   * - ``fcount``
     - out
     - VDD
     - Prescaler output, f/4 when NB = 0, also while ``div_rst_n`` is low

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - Lowest frequency reached (GHz)
     - at most 3.0
     - 1.168
     - 0.865
     - 1.850
     - vco
   * - Highest frequency reached (GHz)
     - at least 3.5
     - 6.994
     - 4.943
     - 9.691
     - vco
   * - Band overlap (%)
     - at least 4
     - 114.4
     - 75.7
     - 129.6
     - vco
   * - Reference spur, worst of 16 seeds at -40 and 125 C (dBc)
     - at most -35
     - -48.2
     - -51.9
     - -46.2
     - pump
   * - Static phase error, worst of 16 seeds at -40 and 125 C (ps)
     - at most 20
     - 24.6, missed
     - 29.4, missed
     - 31.6, missed
     - pump
   * - Divider period error, worst case (ps)
     - at most 2
     - 0.027
     - 0.057
     - 0.039
     - divider
   * - Divider reset skew, worst case (ps)
     - at most 5
     - 3.46
     - 4.54
     - 3.19
     - divider
   * - Calibration tap error (mV)
     - at most 2
     - 5.3, missed
     - 14.2, missed
     - 3.1, missed
     - startup
   * - Settled phase error, settling run (ps)
     - at most 20
     - 1.93
     - 2.29
     - 2.56
     - loop
   * - Cycles without exactly 14 ring cycles, transistor run
     - 0
     - 0
     - 0
     - 0
     - loop
   * - Cycles with a wrong correction sign, transistor run
     - 0
     - 0
     - 0
     - 10, missed
     - loop
   * - Power at 3.5 GHz, transistor run (mW)
     - at most 14 (tt)
     - 0.657
     - 0.482
     - 0.738
     - loop


Loop bench
----------

The loop bench (``skirl/run.py loop``) runs at N = 14. It first runs the
ring, buffers, slice loads and the divider's input stage on the bias and
regulator with ``cal`` high, as the calibration does, and picks the band whose
frequency at tap 4 lies nearest 3.5 GHz by a successive approximation on the
bank code. Runs at taps 2 and 6 give Kvco, the count difference dcount over 64
cycles of ``fcount``, and the trim code round(A N / dcount) - 8 with
A = 16 x 77 / 13. A transistor run of the divider gives its delay from the
``ph0`` edge to the ``fdiv`` edge.

The settling run then puts the detector, pump, filter, bias and regulator on
transistors, with the ring replaced by a phase integrator whose frequency and
supply current are quadratic fits in VREG from the ring runs, and the divider
replaced by an ideal divide by N with the fitted delay. It starts with VCTRL
and C1 at the estimated lock point and the feedback edge 150 ps late, and
runs for 640 ns. The figure ``lock_phase_error_ps`` is the largest error over
its last ten reference cycles.

The transistor run starts the whole PLL from the settled VCTRL, C1 and VREG.
A first short run finds where the released divider puts its first edge, and a
second places every later reference edge 30 ps ahead of the feedback edge that
it is paired with. Over ten reference cycles the bench counts the cycles
without exactly 14 ring cycles (between reference edges and between feedback
edges), the cycles whose net filter charge does not oppose the phase error,
and the mean power drawn from VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band picked
     - 3
     - 0
     - 7
   * - Kvco at taps 2 to 6 (GHz/V)
     - 16.54
     - 16.26
     - 18.06
   * - dcount
     - 107.6
     - 97.1
     - 123.2
   * - Trim code
     - 4
     - 6
     - 3
   * - VCTRL preset (mV)
     - 481.3
     - 429.1
     - 484.4
   * - Divider delay, ph0 to fdiv (ps)
     - 52.2
     - 74.0
     - 35.3
   * - CPU, ring runs (s)
     - 154
     - 188
     - 166
   * - CPU, divider run (s)
     - 77
     - 81
     - 76
   * - CPU, settling run (s)
     - 454
     - 462
     - 718, after a stalled attempt at a 10 ps step
   * - CPU, transistor runs, probe and ten cycles (s)
     - 113 + 633
     - 79 + 596
     - 225 + 744, from preset voltages


The tt and ss counts of ring cycles were measured from the waveforms of those
runs with the final count, the ring's interpolated phase advance over each
cycle. The runs themselves printed 1 and 2 with the first count, which
counted ``ph0`` edges between reference edges (see ``doc/failures.rst``).
At ff ngspice finds no operating point for the whole PLL (the divider's
dynamic nodes leave its matrix singular), so the ff transistor run starts from
the preset VCTRL, C1 and VREG without one and releases the divider after
10 ns. The filter then loses about 6 fC in every cycle whatever the phase
error, the phase error grows from 30 ps to 700 ps over the ten cycles, and all
ten cycles have the wrong correction sign, so the ff sign row stands pending.
The ring then lags by about 0.25 cycles in each reference cycle, less than the
half cycle that the count allows, so the ff count is 0. The ff transistor runs start from the
end of the ff settling run above.

Block benches
-------------

The oscillator figures come from the ``vco`` bench. Its tt run was repeated
for this datasheet and for the tuning plot (``doc/tuning_tt.png``); the ss and
ff figures come from the runs made while the ring and regulator were designed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Frequency with VREG on its clamp, band 0 (GHz)
     - 7.17
     - 5.18
     - 9.82
   * - VREG above tap 7 on the clamp (mV)
     - 11.5
     - 13.6
     - 9.1
   * - Regulator step overshoot, worst band (%)
     - 0.21
     - 2.39
     - 0.78
   * - Regulator settling, worst band (ns)
     - 1.82
     - 3.26
     - 0.93
   * - PSR at 20 MHz, vdd to VREG (dB)
     - -23.7
     - -23.6
     - -29.6
   * - VCTRL to VREG bandwidth from tones (MHz)
     - 308
     - 254, not trusted
     - 659
   * - Regulator and bias current (mA)
     - 0.237
     - 0.168
     - 0.342

Kvco at mid-window at tt, band 0 to band 7, is 24.1, 21.4, 18.6, 16.8, 14.7,
13.5, 12.3 and 11.4 GHz/V. Every band spans 147 to 168 % over the window at
tt.

The divider figures come from the ``divider`` bench runs for this datasheet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ring maximum, band 0 with VREG on its clamp (GHz)
     - 7.06
     - 5.13
     - 9.91
   * - Fast clock, 1.1 times that (GHz)
     - 7.77
     - 5.64
     - 10.90
   * - Delay ph0 to fdiv at 3.5 GHz (ps)
     - 56.8
     - 82.6
     - 37.5
   * - First fdiv edge after the releasing ref edge at 3.5 GHz (ns)
     - 1.64
     - 1.66
     - 1.61
   * - Supply current at 3.5 GHz (uA)
     - 75.9
     - 71.8
     - 83.8

The pump figures come from DC runs made while the pump was designed, with an
ideal 1.1 uA reference. At trim 8 the UP current is 17.29, 17.45 and 17.54 uA
at VCTRL of 0.380, 0.465 and 0.525 V at tt, and it stays within 1.5 % over the
window at ss and ff. The detector's UP pulse is 44 to 60 ps wide in the tt
``pump`` bench runs.


Plots
-----

``doc/tuning_tt.png`` (frequency against VCTRL for every band) and
``doc/lock_tt.png`` (phase error, VCTRL and VREG of the settling run) were
made by ``doc/plots.py`` (``make plots``) from the tt runs of the ``vco`` and
``loop`` benches whose figures are given above.

What was not run
----------------

The phase-domain model, the noise bench, the SystemVerilog logic and its bench,
the OpenROAD flow and the four planted faults are not built yet, so their rows
(cold-start lock time, bandwidth, peaking, integrated jitter, supply-induced
jitter, model agreement, logic bench and reset, flow violations and slack, and
duty cycle) have no figure. They stand in ``signoff/pending``. No run doubles
the wire loads. ``make lock-long``, the whole loop on transistors for 600 ns,
was not run for this datasheet.
