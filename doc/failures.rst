Design failures
===============

Each failure met while building Skirl is kept here with its cause and its
fix, and each attempt at a limit that is still missed is recorded with its
figure and the run that gave it.

Detector released before the divider
------------------------------------

The divider takes ``div_rst_n`` on a rising reference edge, so it starts
counting one reference edge after the net rises. The first detector held its
flip-flops in reset on the raw ``div_rst_n`` and so was already free on that
edge. It would latch UP on the release edge and hold it until the first
feedback edge, 1.6 to 2.3 ns later. At 13 uA that is a 36 mV step on VCTRL through
the filter resistor at every release (worked out from the divider's measured
release delay, not simulated). The detector now takes ``rst_n`` through a flip-flop clocked by ``ref`` and
is released on the same reference edge as the divider. A falling ``rst_n``
still resets it at once.

Kit flip-flops in the detector
------------------------------

The first detector was built of kit flip-flops (DFFASRHQNx1 with the kit's
parasitic networks). In the loop bench's settling run they cost 2.7 s of CPU
for each nanosecond at a 5 ps step, which put the 640 ns run near 30 minutes
a corner, and the whole deck stalled Newton at 8 ps and 10 ps maximum steps.
The detector now uses static master-slave flip-flops of its own (the same
structure as the divider's reference synchroniser) and its own inverters, so
it carries no kit cell. The deck still stalls at a few time points with
maximum steps of 10 ps or more, so the bench repeats a stalled run with a
smaller step.

Ring start in the loop bench
----------------------------

The loop bench starts the ring from an operating point with two ring nodes
forced apart. ngspice prints a singular-matrix warning during the dynamic
gmin steps of that operating point and then completes it. The deck runner
first took the warning for a failed run. It now judges a run by its errors
and by the data reaching the stop time.

Phase buffers too weak
----------------------

The first phase buffers (6 and 4 fins) swung only 0.14 to 0.40 V into their
20 fF loads at 4.9 GHz at ss. They are now 12 and 8 fins.

Bank too large
--------------

A 1.5 fF bank unit gave band 7 only 0.7 GHz at the bottom of the window at
ss, a 3.3 to 1 spread over the bank. The unit is now 1 fF, with two switch
fins for each femtofarad, so the switch still conducts at the lowest VREG.

Regulator mirror and clamp
--------------------------

The error amplifier's PMOS mirror at l = 60 nm needed 0.47 V of gate drive,
which left the input tail and the clamp reference device in triode. The loop
gain was 29 dB and the clamp acted 30 to 50 mV below tap 7. The main mirror is
now 16 fins at l = 40 nm and the clamp mirror 8 fins. With a 16-fin clamp
pull-up VREG still reached tap 7 plus 31 mV at VCTRL = VDD, so the pull-up is
now 48 fins. At ss and 125 C the 1400-fin pass device leaked more than the
ring drew at the bottom of the window and held VREG 22 mV above VCTRL, so a
16-fin bleeder now loads VREG. A gate driver with a diode referred to vdd
(a 1 to 20 mirror) peaked by 13 to 25 dB and was dropped.

Regulator too slow at ss
------------------------

The regulator did not settle within a 3 ns hold at ss. The input pairs went
from 16 to 32 fins, the bias resistor from 10 kOhm to 7 kOhm and the
decoupling from 5 pF to 2 pF.

Divider: kit flip-flops and level shifter
-----------------------------------------

A divider with kit DFFASRHQNx1 flip-flops and their parasitic networks ran at
40 s of CPU for each nanosecond of one instance. The reference synchroniser
is now a static flip-flop of the divider's own, and no flip-flop stands before
the retimer. The first level shifter (NMOS-strong inverters) gave 3.9 ps of
reset skew at tt with a 0.378 V swing under mismatch. AC-coupled,
self-biased inverters brought that to about 1.2 ps.

Divider reset and prescaler
---------------------------

A prescaler stopped in reset also stopped ``fcount``, which the band search
counts while ``div_rst_n`` is low. The prescaler now runs as a divide by 4 in
reset and is re-phased for two cycles after release. With a short reset a
stale retimer state could pulse ``fdiv`` just after release, so ``fdiv`` is
now a NOR with the reset. Keepers on the counters' first TSPC stage caused a
hold race that stopped the counters, so they were removed and the borrow
NANDs lengthened to l = 40 nm. At 10 GHz at tt the second version clocked
``fdiv`` twice, because the terminal-count path was too slow for one clock.
A 6-fin counter-clock NOR and 2-fin counter bits on that path fixed it.

Pump current at the top of the ss window
----------------------------------------

The UP current was 8 to 13 % low at the top of the window at ss, because the
PMOS source ran in triode. The steering switches are now 16 fins, and the
PMOS gate line is servoed by an amplifier that holds a 16-unit replica pair
at VCTRL. The error is now -1.3 %.

Pump probe current
------------------

Net charge read from 0 V probes in series with C1 was wrong, because the
probe current rings at breakpoints under trapezoidal integration. Every bench
now reads the filter charge from the plate voltages (C1 vc1 + C2 vctrl).

Operating point at -40 C
------------------------

The pump and bias decks found no operating point at -40 C, because nodes of
the idle precharge buffer were held only by diodes at zero current and the
replica nodes have high gain. Those nodes now have explicit pulls, one unit
of the pump source is always on, and the pump bench sets two replica nodes
with ``.nodeset``.

Leakage onto C1 at 125 C
------------------------

The precharge output stage leaked 136 nA onto C1 at 125 C, worth 23 ps of
static phase error. While precharge is low the inner ends of both output
switches are now pulled to the far rail, so the switches are reverse-biased,
and the leakage is about 1 nA.

Static phase error under mismatch
---------------------------------

The specification allows 20 ps. The remaining cause is the spread of the
absolute pump current over the seeds (8 to 35 uA), which comes from the
4-finger bias mirror and the single reference diode. Attempts, each with the
pump bench at tt over seeds 1 to 16:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst figure
   * - Replica buffer with 4-finger inputs and a 16-unit tail
     - 37.6 ps
   * - Replica buffer with 16-finger inputs
     - 30.8 ps
   * - Replica buffer with 32-finger inputs and a 32-unit tail, kit
       flip-flop detector
     - 31 to 38 ps on one seed before the replica fix, 22 ps after, at 125 C
   * - The same pump with the detector of its own flip-flops
     - 24.6 ps at -40 C, 22.1 ps at 125 C

The row stays pending. The next step is a larger bias mirror at a lower
gm/Id, so that the unit current spreads less.

Tap error during calibration
----------------------------

The specification allows 2 mV on the regulator reference and on C1 in every
count window. The reference (vtap) stays within 0.35 mV, and the error is on
C1, which the precharge buffer does not settle after the step from tap 2 to
tap 6. Attempts, each with the startup bench at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
   * - Buffer first stage with a 50 kOhm resistive load
     - 16 mV static error
   * - First stage at 100 kOhm with a slow servo on the static error
     - about 5 mV
   * - Servo bounded against wind-up, output stage at 96 and 144 fins
     - 5.3 mV
   * - Amplifier bias resistor at 150 kOhm
     - reverted, no gain

At ss the buffer is still 24 mV away after 40 ns for the same step, because
its PMOS output runs in triode at tap 6. The row stays pending.

Regulator PSR at 20 MHz
-----------------------

The plan budgets -41 dB of PSR at 20 MHz for the supply-induced jitter. The
pass gate tracks vdd only 0.85 to 0.95 at 20 MHz while the loop gain there is
about 10. Attempts, in AC decks with a resistive load until the last:

.. list-table::
   :header-rows: 1

   * - Attempt
     - PSR at 20 MHz
   * - Five-transistor amplifier, 4 fins at l = 40 nm, 0.4 pF Miller capacitor
     - -10 dB
   * - 0.2 pF, 8-fin inputs
     - -22.5 dB
   * - Inputs 16 fins at l = 60 nm
     - -24 dB
   * - Gate driver with a diode referred to vdd
     - -25 dB, unstable
   * - Final design, vco bench
     - -23.7 dB at tt, -23.6 dB at ss, -29.6 dB at ff

This is a target of the plan, not a row. The row it feeds (supply-induced
jitter) waits for the noise bench.

Regulator bandwidth
-------------------

The plan holds the VCTRL to VREG bandwidth to 150 to 300 MHz. The vco bench
reads 308 MHz at tt and 659 MHz at ff from control tones, because the
amplifier is biased by a resistor and its gm moves about four times over the
corners. The ss reading (254 MHz) is not monotonic in frequency and is not
trusted. This feeds the model's bandwidth row, which waits for the model.

Regulator offset between its inputs
-----------------------------------

The loop bench first preset VCTRL to the tap voltage that gave the target
frequency with ``cal`` high. With ``cal`` low the regulator puts VREG 2 mV
(tt) to 4 mV (ss) higher, because the VCTRL and tap input pairs see different
tail switches. The settling run then started several percent fast and swung
to -300 ps at tt and -1.5 ns at ss, and ss had not settled after 600 ns. The
bench now presets VCTRL from a DC sweep of the regulator on the fitted ring
load.

Settling run start
------------------

With ``div_rst_n`` high from the start, the detector's flip-flops came out of
the operating point in whatever state it gave them. The settling run now holds
the detector in reset and releases it on the first reference edge, and the
behavioural divider gives no edge until after that release, so the loop
starts from the detector's reset state with the preset phase error.

Cycle count beside a reference edge
-----------------------------------

The first count of ring cycles in a reference cycle counted the ``ph0`` edges
between two reference edges. With the reference 30 ps early the ``ph0``
edges sit only about 20 ps before the reference edges, so a few picoseconds
of drift moved one edge across and gave 13 and 15 in the tt and ss transistor
runs while the ring ran at 13.96 to 14.01 cycles a reference period. The count
is now the ring's phase advance over the reference cycle, interpolated between
edges, and a cycle is wrong when that differs from N by half a cycle or more.

Operating point of the whole PLL at ff
--------------------------------------

At ff ngspice found no operating point for the whole PLL, with singular
matrices on the divider's dynamic TSPC nodes, even with gmin and source
stepping and with every node shunted. The transistor run now falls back to
starting from the preset VCTRL, C1 and VREG without an operating point, and
gives bias, regulator and pump 10 ns to come up before the release. That is
not enough: in the ff run the filter loses about 6 fC in every cycle whatever
the phase error, the phase error grows from 30 ps to 700 ps over the ten
cycles, and all ten cycles have the wrong correction sign. The ff sign row
stands pending. Starting the transistor run from every node voltage
of the settling run's transistor blocks, in place of the three preset
voltages, is the next step.

Run end check
-------------

A divider run at ss was reported short of its stop time because the deck
printed the stop time to six digits and the check allowed one part in a
million. The check now allows one part in 100000.

Pump current spread under mismatch
----------------------------------

The plan holds every seed's UP and DN current within 5 % of its mean over
seeds 1 to 16. The first pump spread from 8 to 35 uA. Its spread was budgeted
by giving one device group its seed's threshold draws at a time, with every
other device left without mismatch, in DC runs of the bias generator and the
pump (``benches/pump_currents.sp``, schematic, at trim 8 and mid-window, tt
at 25 C, run outside signoff on the pump bench's netlist). The sigma over the
16 seeds was:

.. list-table::
   :header-rows: 1

   * - Devices given mismatch
     - UP sigma
     - DN sigma
   * - All
     - 32 %
     - 29 %
   * - Bias mirror from the reference source to the pump (4 fingers each)
     - 23.6 %
     - 23.7 %
   * - Pump reference diode (one instance)
     - 13.0 %
     - 13.1 %
   * - UP replica pair
     - 5.9 %
     - 0
   * - UP sources
     - 4.8 %
     - 0
   * - Bias reference amplifier
     - 3.5 %
     - 3.5 %
   * - DN sinks
     - 0
     - 3.0 %
   * - Gate-line amplifier
     - 0.5 %
     - 0

Every other group moved the currents by less than 0.1 %. The two largest
terms are mirrors in moderate to weak inversion with one to four instances.

The bias now drives the voltage between VDD and tap 7 (0.208 VDD) across Rb
and passes the current of Rb into the pump through a PMOS inside the
amplifier's loop, so the bias mirror is gone and only the amplifier offset
reaches IREF. IREF is 17.6 uA at tt, into a pump diode of 16 units. The
amplifier is a symmetrical OTA with 1024-finger devices, its dominant pole on
the pass gate. Every NMOS copy in the pump is made of units of 16 fingers at
l = 12u, every PMOS copy of units of 32 fingers at l = 5u, and the replica
pair has 32 units. The same DC runs of the final design at ff and -40 C, the
worst temperature, give:

.. list-table::
   :header-rows: 1

   * - Devices given mismatch
     - UP sigma
     - DN sigma
   * - All
     - 2.0 %
     - 1.3 %
   * - Pump reference diode
     - 1.0 %
     - 1.0 %
   * - UP sources
     - 1.1 %
     - 0
   * - UP replica pair
     - 1.0 %
     - 0
   * - DN sinks
     - 0
     - 0.9 %
   * - Bias amplifier input pair and loads
     - 0.4 %
     - 0.4 %
   * - Bias amplifier output mirrors and tail
     - 0.4 %
     - 0.4 %
   * - Rest of the bias, including the bias diode
     - 0.5 %
     - 0.5 %
   * - Gate-line amplifier
     - 0.3 %
     - 0

The worst seed in those runs lies 2.5 to 3.8 % from the mean at trim 8 over
tt, ss and ff at -40 and 125 C. The pump bench prints the same figure as
``current_spread_pct``, with every seed's currents.

The static phase error did not follow the currents down. In the pump bench
(schematic) its worst seed went from 24.6 to 30.5 ps at tt (-40 C, before the
reference divider was added), from 29.4 to 37.9 ps at ss and from 31.6 to
24.3 ps at ff, while the UP to DN ratio now spreads by 1.6 % sigma against
7 % before, which is worth well under a picosecond. The likely cause, not yet
checked by a run, is the larger capacitance of the source and sink drains,
which shares charge with the replica node at each switching through the
replica buffer's offset.

Three failures were met on the way. A two-stage Miller amplifier for the new
reference oscillated at ff and -40 C, its reference node swinging from 0.49 to 0.67 V
near 1.7 MHz, so it was replaced by the symmetrical OTA. At 125 C the
amplifier's fingers ran at about 2 nA, close to their own leakage, and the
reference sat 5.5 mV off at ss, so the tail went from two to sixteen bias
units. At the top of the window at ff and 125 C the gate-line amplifier's
input pair left saturation and held the replica node 49 mV above VCTRL,
which put the UP current 32 % high; the input pair is now l = 3u, so that its
tail sits lower, and the source diode transconductor is six fingers at
l = 500n. The 1024-finger input pair first sat on tap 7 of the ladder, which
then settled so slowly after a start without an operating point that the
regulator clamp held VREG low in the pump bench's ring run at ss and -40 C,
and the ring did not start. The reference now has a divider of its own at
the same ratio.

The UP gate line does not settle in a transient where VCTRL is held and the
UP current is steered into it from the enable edge. It swings by about 25 %
either way with a period of 0.5 to 1 us, with the earlier pump as with this one
(transient runs of the same deck outside signoff, schematic, tt at 25 C and
ff at -40 C). The DC figures come from the operating point and are not
affected, and the lock runs of the pump bench start from the operating
point and last 17 ns. The cause is not found yet. The replica node, held
between two high-impedance sources, integrates the UP and DN difference, so
the gate-line loop holds two slow poles.
