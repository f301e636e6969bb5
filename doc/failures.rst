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

Counter nodes held through a long clock phase
---------------------------------------------

The counters run at a quarter of the oscillator rate, so each phase of their
clock lasts two or three oscillator cycles, about 1 ns at 3.0 GHz. In the
first stage of counter B bit 1 (and of the other load-multiplexed bits of
both counters) the load-gated NMOS sat at the storage node and the port-bit
NMOS below it. With the port bit low the mid node floated high and shared
its charge onto the low storage node when load rose, the evaluate device
went half on, and at 125 C the stored-high node leaked down until b1 crept
up, MC read 1 and the prescaler swallowed one cycle too many. The ``divider``
bench at ss with 0.30 fF (``--at cwire=3e-16``, commit 6bb46f2) stopped at
its 3.5 GHz run with one output edge missing on the second instance, whose
b1 had risen to 0.46 V in a load cycle and whose b0 to 0.20 V in another.

Every load-multiplexed input stack now has the port bit or count input at
the storage node and the load gate at the rail. The precharged node of every
counter flip-flop has a PMOS and an NMOS keeper gated by the output, the NMOS
one returned through the evaluate foot so that it acts only with the clock
high, and every counter output has a keeper inverter from its complement.
Each keeper is a minimum device in series with a 300 nm SRAM-flavour device
whose gate is tied on, which limits it to 2 to 8 uA over the corners against
a leakage of about 10 nA. Counter B's reset stacks, which force b0 and b1 to
NB while reset is held, had the same fault the other way round: the
new ``low_rise`` figure read 74 to 83 mV at tt, ss and ff with 0.30 fF
(commit fd271f1), on b0 and b1 where it was looked up (ss), at the times
when the bench rewrote NB while counting and the port-gated device shared
the reset stack's mid node onto the output. The reset gate is
now at the output and the port bit at the rail, and the figure is at most
9.6 mV at every corner at 0.15 and 0.30 fF (``make wires``, commit 3ad329b).

These attempts failed, each in a deck of one instance at ff, -40 C and
0.30 fF with NB held (schematic, scratch decks outside signoff):

- A keeper on the first stage's storage node (NMOS gated by the precharged
  node, to the evaluate foot) drained the node before the evaluate stage had
  fallen. At 13.8 GHz with NB = 1 the counts read 13 12 12 12. Without that
  keeper alone they read 13 13 13 13, and with only the counter clock driver
  put back to its first size they stayed 13 12 12 12. The first stage's low
  level is therefore held by the stack order and by the precharged node's
  keeper, which holds against a half-on evaluate device, as it was when
  keepers there first stopped the counters (above).
- Counter A's bits 0 and 1 at one fin, once they had left the one-clock
  path, lost the load of bit 1 at 13.8 GHz (no count after the first load).
  They stay at two fins.
- Counter B's bits at two fins gave 13 13 13 at 13.28 GHz with NB = 2, and
  13 14 14 with the reset stacks of the old order, against 14 14 14 at one
  fin. They stay at one fin.
- With one fin, at 13.28 GHz the load edge left b1 at 0.36 V 80 ps after the
  counter clock edge, because m1 fell 25 to 40 ps after that edge when loadb
  rose, before the precharged node had fallen, and the keepers then held the
  half-evaluated state. Load gates at the rail 40 nm long gave 0.67 V at
  80 ps, and 80 nm long 0.70 V, with b1 through VDD / 2 at 51 ps. They are
  now 80 nm long in both counters.

Retimer hand-off
----------------

The retimer took NAND(tcb, loadb), and the terminal count ended 14 to 20 ps
before load began, so its input dipped at every hand-off. The terminal-count
path also reached the retimer only 3 to 5 ps before its capturing edge in
the 1.1-times run at tt with 0.30 fF, which gave that run's 11.24 ps of
period error and 13.72 ps of reset skew (commit 6bb46f2). A fourth flip-flop
in counter A, clocked by the counter clock, now registers a1, so its output
handb is low in exactly the terminal-count and load states and the retimer
takes that one signal. The counter clock driver, sized for seven clock
inputs, now drives 40 fins of them with 6 fins (12 and 12 in the pull-up
stack). The 1.1-times run at tt with 0.30 fF now gives 0.052 ps and 0.72 ps,
with 18.6 ps from the last ``handb`` transition to its capturing edge
(``make wires``, commit 3ad329b).

Divider bench stopped by its own search in the fault run
--------------------------------------------------------

The CI run of commit 4163f31 failed its ``prescaler_phase_tied`` fault. With
the phase-set input of the prescaler tied, the divider bench at ss printed
reset skews of up to 572.7 ps, then stopped with an error, because its search
for the highest frequency with exact counts found exact counts at the top of
its range (12.83 GHz). The tied input takes a device out of the prescaler's
4/5 loop, so the faulty divider is faster. The bench's exit status then
discarded every figure of that corner, and signoff reported the fault as not
caught. A search whose top still counts exactly now says so and prints no
figure for it, and the judged rows stand. The search itself still fails on
an empty range. In ``signoff run signoff/skirl.toml --only faults`` on a
clean clone of commit 2a4198a the patched divider bench then ran to its end
at tt, ss and ff with reset skews of 572.5, 572.7 and 572.4 ps. That run's
verdict was not read, because its clean baseline of the whole specification
had not finished.

Divider bench stopped by the 1.1-times run in the fault run
-----------------------------------------------------------

The CI run of commit 09db0e6 failed its ``prescaler_phase_tied`` fault again,
for a neighbouring reason. After the ring stages were doubled, the ring's
highest frequency at tt fell from 9.42 to 7.16 GHz, and the patched divider
miscounted in the run at 1.1 times that frequency (7.88 GHz). The bench
printed reset skews of 572.5 ps and then stopped, because a miscount in that
run left the search without a passing lower end, although the default run
no longer searches. The bench's exit status discarded the corner's figures,
so signoff saw no value at tt and did not count the fault as caught. The
bench now stops on that miscount only in its margin mode, where the search
runs. In the default run the miscounted period stands in the period error,
which the ``divider_period`` row judges, and every other figure is printed.
On a patched copy of commit 07e11fc, ``signoff sim signoff/skirl.toml
divider --corner tt -j 1`` ran to its end and missed both rows there, with
reset skews of up to 572.53 ps and a period error of 126.75 ps, the
miscounted period (schematic).

Calibration rule of the logic bench and the present ring's plant
----------------------------------------------------------------

The logic bench judges each cold start against the calibration rule of
``tb/driver.py``, which takes every window count rounded down, and then every
count rounded up, and accepts the outcomes of those two roundings. A plant
table made from the vco and model runs of the CI run of commit 09db0e6 (the
present ring, ``skirl/planttable.py``) made ``cold_start_n13`` fail: the
logic chose band 3 and trim 5, and the rule allowed band 3 with trim 4 or
band 4 with trim 6. Each window's count rounds on its own, so a tap-6 count
rounded up with a tap-2 count rounded down gives a chord one count longer
than either rounding, and the trim of 5 is such an outcome. A rule that
branches on every count it reads, rounded each way, accepts band 3 with trim
4 or 5 and band 4 with trim 6 there. It was not taken in, because two unit
tests in ``tests/test_plant.py`` hold the two-rounding outcome sets and the
table fixtures, and the mutants would have to be run again. The committed
plant tables therefore still come from the earlier ring, and the rule is
open.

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

The specification allows 20 ps. The first pump took its current through a
4-finger bias mirror and a single reference diode, and the first attempts were
made on its replica buffer, each with the pump bench at tt over seeds 1 to 16:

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

The pump of matched units that followed (see the current spread below) still
gave a worst seed of 30.7 ps at tt, 38.2 ps at ss and 24.8 ps at ff.

The cause is the charge held on the switched nodes ``ns`` and ``ps``. While
the pump idles, its currents flow through Nstdr and Nstur into ``rep``, so
each node sits at a level set by ``rep`` and by its idle switch. During a
detector pulse the node is handed to VCTRL through Nstdn or Nstup and moves
towards a level set by VCTRL and by that switch. The charge it gives up
enters the filter, and ``rep`` restores it after the pulse. AC runs with
every steering switch off give 200 fF at ``ps``, which carries the drains of
the 736 PMOS source fingers through the trim switches, and 34 fF at ``ns``
(tt, 125 C). In idle, ``ps`` follows
``rep`` with a gain of 0.96, since the PMOS switch is in triode, and ``ns``
with a gain of 0.63. Within a 55 ps pulse ``ps`` covers only about a quarter of
its step, so the error is about a fifth of the 13 ps per millivolt that full
charge sharing (C dV / Icp) would give. Threshold shifts of -5, +5 and +10 mV
on Nba alone moved ``rep`` by -4.6, +4.6 and +9.2 mV and the offset by +13.8,
-12.1 and -22.7 ps (tt, 125 C), and the buffer's own draws give about 2.7 ps
per millivolt at ss and -40 C.

Two offsets set the levels apart. The replica buffer's offset had a sigma of
about 5.3 mV with 32 fingers in its pair and in its load, and the two halves
count alike, because both run in weak inversion. The NMOS steering devices
had two fingers each, so their threshold difference had a sigma of 15 mV,
and the NMOS switch sets ``ns`` as a cascode. The lock deck was run with the
draws of one device group at a time (scratch runs on the bench's netlists,
schematic), at ss and -40 C:

.. list-table::
   :header-rows: 1

   * - Devices given mismatch
     - Seed 8 (ps)
     - Seed 13 (ps)
     - Seed 16 (ps)
   * - None, first buffer
     - 6.24
     - 6.24
     - 6.24
   * - Replica buffer, first sizes
     - 20.76
     - -15.31
     - 27.72
   * - All, first buffer
     - 1.50
     - 4.64
     - 38.24
   * - None, 512-finger buffer pair and load
     - 2.74
     - 2.74
     - 2.74
   * - NMOS steering devices
     - -9.73
     - 23.43
     - 6.72
   * - Detector
     - -6.82
     - 5.38
     - 9.13
   * - Sources, sinks, trim switches and replica pair
     - 4.46
     - 0.90
     - 1.83
   * - PMOS steering devices
     - 3.63
     - 1.89
     - 2.84
   * - Gate-line amplifier
     - 2.35
     - 2.46
     - 2.83
   * - Bias
     - 2.71
     - 2.78
     - 2.75

The buffer's systematic offset counts as well. At mid-window it was -1.5 mV
at ss and -40 C and +0.4 mV at ss and 125 C. It follows the load's current
density, because the mirror node ``vba`` sits at the output voltage at one
density only, and that density moves with temperature. With 512 load fingers
at l = 150n it is -0.1 mV at -40 C but +4.7 mV at 125 C (DC runs, schematic).

Attempts on the pump, with the worst seed's figure in ps. The first four were
screened with the lock deck as above, on the seeds given; the last was run
in the pump bench (``signoff sim signoff/skirl.toml pump --corner C -j 1``,
schematic, commit 5ff8df9):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, -40 C
     - tt, 125 C
     - ss, -40 C
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
   * - Buffer pair and load of 512 fingers, load at l = 150n (16 seeds)
     - 12.7
     - 19.6
     - 17.9
     - not run
     - 9.2
     - not run
   * - Buffer pair of 512 fingers, load of 128 at l = 600n (seeds 1, 10,
       13, 16)
     - not run
     - not run
     - 22.1
     - not run
     - not run
     - not run
   * - The same with NMOS steering devices of 8 fingers and a 16-finger
       replica copy (16 seeds)
     - 14.1
     - 11.8
     - 19.1
     - 17.3
     - 10.6
     - 8.2
   * - The same with PMOS steering devices of 8 fingers too (seeds 1, 10,
       14, 16)
     - not run
     - not run
     - 22.0
     - not run
     - not run
     - not run
   * - Buffer pair of 512 fingers, load of 128 at l = 300n, NMOS steering
       devices of 8 fingers (pump bench)
     - 13.92
     - 13.02
     - 18.84
     - 14.73
     - 10.50
     - 11.59

The first attempt was dropped for its offset at 125 C, which put every seed
at tt and 125 C between -19.6 and -0.5 ps. The second missed at seed 16, and
seed 13 rose to 18.6 ps once its buffer draw no longer cancelled its steering
devices' draw. The fourth raised the offset without mismatch from 5.8 to
8.2 ps at ss and -40 C. The last is in place. Its systematic buffer offset at
mid-window is -0.5 to -0.8 mV at -40 C and +1.3 to +1.9 mV at 125 C, and its
random offset has a sigma of about 1.7 mV by estimate. The
worst seed, seed 16 at ss and -40 C, holds 4.8 ps of offset without mismatch
and about 6 ps from the detector's draws. Seed 16 at ss and 125 C moved by
0.05 ps when rerun at reltol = 1e-5, and at -40 C that deck finds no
operating point at that tolerance.

The other figures of the pump bench moved little from those of the matched
pump under the current spread. The worst spread at trim 8, 0 and 15 is 4.68,
6.59 and 4.84 % (ff, -40 C), the window error over the trims rose by at most
0.22 % to 7.01 % (ff, 125 C), and the reference spur is at most -47.5 dBc
(ff, -40 C, against -49.5 dBc before). The tail of the replica buffer
is unchanged, so the pump draws no more current. The gate-line loop keeps its
margin and crossover within one point of a 40-point-per-decade AC sweep at
tt at -40 and 125 C, ss at 125 C and ff at -40 C, at 0.54, 0.665 and 0.79 of
VDD, and the replica buffer's closed-loop
bandwidth went from 93 to 169 MHz at tt and -40 C and from 34 to 58 MHz at ss
and 125 C (scratch AC runs, schematic). The start-up bench at tt gives the
same 1.114 mV of tap error as before. At doubled wire load (``--at
cwire=3e-16``, tt) the pump bench gives 16.09 ps at -40 C and 13.74 ps at
125 C, and a reference spur of at most -49.95 dBc.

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

Regulator PSR at 20 MHz: cause
------------------------------

The first cut gave -23.7 dB at tt in the vco bench. Its cause was found in
small-signal runs of the regulator alone (schematic, tt, VCTRL at 0.665 VDD,
the ring stood in for by 330 Ohm to a source that sets 0.5 mA), moving one
suspect at a time. These decks were run by hand outside signoff and are not
kept.

.. list-table::
   :header-rows: 1

   * - Suspect moved
     - Loop gain at 20 MHz
     - PSR at 20 MHz
   * - None (first cut)
     - 21.1 dB
     - -23.6 dB
   * - Pass device output resistance, l = 100 nm at the same W/L
     - 20.4 dB
     - -23.3 dB
   * - Decoupling, 2 pF to 20 pF
     - 20.6 dB
     - -23.5 dB (margin 40 degrees)
   * - Loop gain, Ccomp 0.3 pF to 0.15 pF
     - 26.2 dB
     - -29.1 dB
   * - Bias current doubled
     - 22.6 dB
     - -25.1 dB
   * - Bias resistor fed from a clean supply
     - 21.1 dB
     - -23.3 dB
   * - Gate reference, Ccomp moved to the source of a cascode
     - 26.2 dB
     - -31.7 dB

Only the loop gain moved the PSR, and it moved it decibel for decibel. The
pass device's output resistance and the decoupling did not, so the first
cut's explanation (the rail reaching the ring through the output resistance)
was wrong. The Miller capacitor ties the pass gate to VREG, so at 20 MHz it
draws a current of 2 pi f Ccomp times the ripple out of a gate that should
follow vdd. The amplifier corrects that only by its own gain, which leaves
Vsg of the pass device carrying about 2 pi f Ccomp / gm of the ripple, the
inverse of the loop gain at 20 MHz. Moving the capacitor to a cascode
source removed that term but exposed a second one: the two input drains no
longer moved together with vdd, and their drain modulation put 1 to 3 % of
the ripple at the amplifier input.

Regulator PSR at 20 MHz: attempts
---------------------------------

The plan asks for -41 dB at tt, ss and ff with 60 degrees of margin in every
band, a unity-gain frequency of 200 MHz or more and a VCTRL to VREG bandwidth
of 150 MHz or more at ss. The first four attempts were small-signal runs of
the regulator alone as above, at mid-window (0.5 mA), at the bottom of the
window with the lightest band (0.13 mA), at the top (0.73 mA) and at three
times the load.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Miller current through a separate common-gate buffer into the gate,
       the buffer's current returned by a ratioed mirror
     - -45 to -70 dB at tt, but the local loop around the pass device
       peaks 7 to 10 dB near 1 GHz (margin 25 to 57 degrees), because the
       pass stage has a gain of only about 4 into the ring load
   * - Direct Miller capacitor kept, and a capacitor of 1.3 Ccomp from the
       mirror node to ground, which the mirror turns into an equal and
       opposite current at the gate
     - -40.3 dB at tt, -28.3 dB at ss (unity gain at 79 MHz at ss, because
       the resistor bias gives the input pair 4.8 times more gm at ff than
       at ss)
   * - Beta-multiplier bias, mirror current raised by two bias units into
       both mirror nodes, mirror widened to 128 fins at l = 60 nm
     - -44 to -46 dB at every corner at mid-window, but only -21 to -28 dB
       at ss at three times the load and at the top of the window, where the
       gate sits 50 mV below the mirror node and the input drains no longer
       match
   * - Pass device widened from 1400 to 4200 fins at l = 60 nm, mirror at
       192 fins, Ccomp 0.15 pF, feed-forward capacitor 0.23 pF, decoupling
       0.7 pF, 64-fin bleeder
     - -46 to -64 dB at mid-window, -40.2 dB at ss at three times the load,
       margin 62 degrees or more, unity gain at 202 MHz or more at ss
   * - The same in the vco bench
     - -43.0 dB at ss in the ripple run against -52.9 dB in the small-signal
       run, which had clean taps. At 125 C the idle clamp output sat 33 mV
       below vdd and followed vtap7, so the clamp pull-up leaked rail ripple
       into the gate
   * - Clamp mirror widened from 8 to 32 fins, clamp feedback input from 6 to
       7 fins; the small-signal run now feeds its closed copies from a bias
       block on the rippled rail
     - -50.8 dB at tt and -46.8 dB at ss in the ripple run (vco bench,
       build/sim-regulator-vco-tt and -ss of that version)
   * - Start resistor from 1 MOhm to 150 kOhm, 10 pF on the bias node,
       0.15 pF from the clamp output to vdd, feed-forward capacitor 0.21 pF
     - -46.4 dB at ss at mid-window (regulator alone), but the bias then
       started so slowly that the vco bench found no ring cycle in its
       first hold at tt and in its second at ss
   * - The same without the bias node filter, feed-forward capacitor
       0.23 pF
     - see below

The last two changes were forced by other failures, each described below:
the loop bench's DC sweep of the regulator found no operating point, and the
clamp loop rang. The last design, from ``signoff sim signoff/skirl.toml vco
--corner C --out build/sim-regulator-vco-C`` (schematic), gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PSR at 20 MHz, ripple run, band 0 (dB)
     - -53.1
     - -44.4
     - -70.4
   * - PSR at 20 MHz, worst band, small-signal run (dB)
     - -51.3
     - -43.5
     - -64.2
   * - Phase margin, worst band (degrees)
     - 66.3
     - 69.0
     - 66.8
   * - Unity-gain frequency, lowest band (MHz)
     - 361.1
     - 228.7
     - 566.6
   * - VCTRL to VREG bandwidth, lowest and highest band (MHz)
     - 557 to 611
     - 363 to 387
     - 867 to 944
   * - Three times the band 0 load: margin (degrees), unity gain (MHz), PSR (dB)
     - 76.7, 310.0, -50.4
     - 78.2, 200.4, -40.4
     - 76.5, 481.2, -53.4

The ripple run is band 0 at 0.665 VDD with the ring and buffers; the
small-signal run loads the regulator with each band's measured incremental
resistance and switched capacitance at the same level. At three times the
band 0 load the unity-gain frequency at ss stays at 200.4 MHz, but the PSR
at ss is -40.4 dB, 0.6 dB short of -41 dB, because the heavier load lowers
the pass device's output resistance. The design is kept at the present
load. The clamp reads 7.6 mV (tt), 40.7 mV (ss) and 14.5 mV (ff) above
tap 7 at the end of the bench's 4 ns hold; at ss that is still settling,
and the same band 0 deck run by hand with the hold extended to 20 ns
settles at 14.1 mV after 8 ns.

Across the window the PSR at ss falls as VCTRL nears tap 7 (runs of the
regulator alone with taps that follow vdd, 330 Ohm load, last design). It is
-42.7 dB at tap 2, -42.5 dB at mid-window, -38.7 dB at 0.72 VDD and
-29.7 dB at tap 6; at tt it stays between -51.1 and -53.5 dB and at ff
between -54.2 and -71.0 dB. With clean taps the ss figure at tap 6 is
-46.8 dB. The clamp's input pair works in weak inversion, so at tap 6 it is
only about 35 mV from its trip point and well inside its linear range, and
its output carries the difference between vtap7, which follows vdd, and
VREG, which does not. A 2 pF capacitor from the clamp output to vdd brought
tap 6 to -41.7 dB but let VREG overshoot tap 7 by 69 mV for over 10 ns after
a step of VCTRL to 0.9 VDD, so it was not kept. A clamp that idles fully
off, for example with a second gain stage, is the next step.

The dropout with VCTRL at vdd and 5 mA is 100 mV at ss, 80.1 mV at tt and
68 mV at ff (runs of the regulator alone), against the plan's 80 mV, because
the amplifier cannot pull the gate below its tail node; the first cut gave
226, 160 and 119 mV.

Regulator operating point with the bias block
---------------------------------------------

With a 1 MOhm start resistor in the beta multiplier, ngspice found no
operating point for the bias block and the regulator together, although it
found one for each alone. The loop bench's DC sweep of the regulator then
failed (build/sim-regulator-loop-tt of that version), and the vco bench's
small-signal run fell back to a transient operating point. With 150 kOhm
the operating point converges directly in both. The larger start current
brings rail ripple onto the bias node, which costs about 3 dB of PSR at ss.
A 10 pF filter on the bias node won that back but slowed the bias start-up
past the vco bench's first holds, so it was dropped. The small-signal deck
also sets ``itl1=1000`` and ``vntol=1e-5``, and the bench checks that every
copy sits within 20 mV of the VREG that its band ran at.

Clamp loop ringing
------------------

After VCTRL steps from 0.792 to 0.9 VDD, the clamp loop of the regulator
with the 4200-fin pass device rang by 35 to 65 mV peak around its level at
tt and ff and had not settled after 80 ns (transient of the regulator alone
into 750 Ohm). The first cut rang too, by 20 to 36 mV. A 0.15 pF capacitor
from the clamp output to vdd makes that node the clamp loop's dominant pole.
VREG now peaks 61 to 80 mV above tap 7 for a few nanoseconds after the step
and settles within 10 ns to 13.8 mV (ss), 10.4 mV (tt) and 8.4 mV (ff) above
tap 7.

Divider reset skew from alike instances
---------------------------------------

The first divider bench released two instances that came out of power-up in
the same state, on one clock and one reset, so its reset skew would have read
a few picoseconds even with a prescaler or counter flip-flop left out of the
reset. The bench now parts the instances before every release it judges. They
run different ratio sequences after the first release (12, 13, 14, 12 and 14,
12, 13, 14) and then hold NB = 0 and 2 in turn, so when reset is asserted
their prescalers stand one or two oscillator cycles apart and counter B and
MC differ. Eight releases follow, each a further eighth of a 3.5 GHz cycle
from the clock. At each release the bench checks that the two fcount outputs
stood at least half a cycle apart at some time since the previous release,
that counter A holds 3, counter B holds NB and load and MC are low, and then
measures the skew of the first output edges. It also checks that fcount is
exactly a quarter of the clock while reset is held with NB = 0 and with
NB = 2. The divider met all of this without a change to its circuits. In the
schematic runs of the divider bench at tt, ss and ff (``signoff sim
signoff/skirl.toml divider --corner C``), the worst skew over the eight
releases is 3.455, 4.549 and 3.186 ps against the specification's 5 ps, the
instances were at least 0.99 cycles apart in reset before every release, and
the skew does not move with the release phase. It changes by about 0.01 ps
with the NB that each instance held, so it is set by the threshold draws of
the two clock paths and not by the reset.

Initial conditions on the second instance's prescaler nodes did not part the
instances. In the first 0.2 ns of a run the phase-set path and the level
shifter, coming up from 0 V, put both prescalers into the same state, so the
bench parts them with NB and the ratio sequences instead.

The bench first judged the parting on the fcount outputs in reset alone. With
the prescaler's phase set tied off (the planted fault), the prescalers carry
their phase through each release, so their offset walks from release to
release and reached zero before release 5 at ss. The bench then stopped
without printing the skews that show the fault. Between two releases the
instance with NB = 2 runs one more divide-by-5 cycle than the other, so the
two fcount outputs always stand a cycle apart at some time in that span, and
the bench now judges the parting there.

At ff the same fault also gave the fast run (10.9 GHz) a first period of 11
cycles where 12 were planned. The bench stopped on any period of the wrong
count, so that run printed no figure. Such a period is now reported and
carried in ``period_error_ps``, whose row it fails, and the run goes on to
print every skew.

Regulator operating point on the fitted ring load
-------------------------------------------------

The model bench runs the regulator on the ring's fitted load, the load form of
the loop bench (the ring current as VREG times a conductance quadratic in
VREG, fitted at taps 2, 4 and 6). In the first tt model bench run ngspice
found no operating point for the DC sweep at N = 12 (band 4), nor at N = 14
(band 3) with the sweep starting at 0.445 V, with singular matrices on the
bias block's kit inverters and then "timestep too small". The fitted
conductance turns negative below about 0.3 V, where Newton wanders during the
operating point search. The model bench's own regulator decks floor the
conductance at 0.1 mS, which only acts far below the window, and both sweeps
then converge. At ff the AC deck at N = 12 still found no operating point
with KLU, but did with VREG seeded or without KLU, so each model bench deck
whose operating point fails is repeated with VREG seeded at the lock point
and then with the default solver. With C1 entered a decade low (the planted
filter fault) the ff sweep at N = 12 failed all three, although its fitted
load differed from the clean run's in the fourth digit only. It converged
with 1 GOhm from every node to ground (``rshunt``), which is now the last
attempt. The shunts are not the first choice, because they move the nominal
pump current by 1.1 % at tt. The loop bench's own regulator sweep had the
unfloored load and no repeat, and it failed in the same way at ff once the
new regulator was in (loop and noise benches, schematic). The loop and noise
benches now take their VCTRL preset from the model bench's sweep, with its
floor and repeats.

Bandwidth under pump mismatch
-----------------------------

The specification allows 7 to 13 MHz after trim, and the model bench judges
the nominal pump current and the lowest and highest current over seeds 1 to
16. The trim corrects Kvco and N only, so each seed's pump current error goes
straight into the loop gain. In the first model bench runs, with the pump and
bias reference of the first loop, the UP and DN currents spread over about
four to one across the seeds (at tt and trim 5, 6.9 uA for seed 8 against
26.9 uA for seed 15, with 14.2 uA nominal), and the bandwidth followed
(4.7 to 20.9 MHz at tt, 5.6 to 18.9 MHz at ss, 4.4 to 27.0 MHz at ff), while
the nominal current stayed within the window at every corner and N. No trim
constant can hold a four to one spread in a window of less than two to one.
The cause was the unit current through the bias mirror and the single
reference diode, the same one that sets the static phase error. With the
bias passing the current of Rb straight into the pump and the pump built of
matched 1.1 uA units, the currents stay within 4 % of nominal over the seeds,
and the model bench gives 9.5 to 10.3 MHz at tt, 10.0 to 11.2 MHz at ss and
9.2 to 10.9 MHz at ff, with at most 1.02 dB of peaking.

Transistor run start at ff
--------------------------

The ff transistor run lost about 6 fC from the filter in every cycle because
the bias and the pump had not come up when the divider was released. The
start without an operating point (``uic``) set only VCTRL, C1, VREG and two
ring nodes. ngspice then starts every other node at 0 V, the rail ``vdd``
included, although its source holds VDD from the first time point. Every
capacitance to the rail therefore started uncharged and kicked its far node
by VDD on the first step, and 10 ns was not enough for the bias and the pump
to recover. To find the block, the transistor run reads every node of the
detector, pump, filter, bias and regulator 20 ps before the release and
compares it with the end of the settling run. The detector's own flip-flops
are held in reset until the release, so only its outputs are compared. Each
row below is one ff run of the loop bench with the same band (7), trim (3)
and settling run, which gives ``lock_phase_error_ps`` = 2.562 in every run
(schematic).

.. list-table::
   :header-rows: 1

   * - Start of the transistor run
     - Worst departure at release
     - Filter charge a cycle
     - Sign errors
     - Run (``--out``)
   * - ``uic``, VCTRL, C1 and VREG preset, rail at 0 V, released after 10 ns (the earlier start)
     - bias 476 mV (``vrb``), pump 436 mV (``rep``), regulator 10.8 mV
     - -6.4 to -5.6 fC, phase error 29 to 699 ps
     - 10
     - ``build/sim-lock-loop-ff-preset``
   * - As above, rail, reference and codes at their source values
     - bias 257 mV (``iref``), pump 273 mV (``match``), regulator 9.4 mV
     - -0.5 to 1.5 fC, phase error 32 to -10 ps
     - 3
     - ``build/sim-lock-loop-ff-preset-rail``
   * - ``uic``, every node of the five blocks from the settling run, ring at rest, released after 2 ns
     - bias 59 mV, pump 273 mV (``match``), regulator 31 mV, VCTRL 8.2 mV
     - -0.7 to 1.3 fC, phase error 29 to -24 ps
     - 2
     - ``build/sim-lock-loop-ff-ringrest``
   * - Every node held for the operating point, as described below, released after 1 ns
     - pump 94 mV (``match``), bias 0.31 mV, regulator 0.16 mV, VCTRL 0.17 mV
     - 0.004 to 0.79 fC, phase error 29 to 22 ps
     - 0
     - ``build/sim-lock-loop-ff``

The rail at 0 V is the cause of the lost charge, because the charge follows the
phase error once the rail starts at its value. Two more faults of the start
showed in these runs. A ring at rest draws its node charge from VREG in the
first 100 ps (VREG fell 30 mV), and the regulator couples that into VCTRL,
which rose 19 mV. A first run that carried the settled state with the rail
still at 0 V put the pump's ``pbias`` at 1.00 V at release, above the 0.735 V
rail (stopped after its first run, not kept). Under ``uic`` the inner drain
and source nodes of the BSIM-CMG devices also start at 0 V, and ngspice's
``wrnodev`` does not list them, so even a fully carried start jumped VCTRL by
6.5 mV on the first step in a short run of the same deck.

The transistor run now holds every node for the operating point, so that the
operating point only solves the devices' inner nodes. The five blocks come
from the end of the settling run, the ring, phases and shifters from the ring
run of the chosen band at tap 4 (scaled to the settled VREG), the divider from
a 2 ns run of its own with the reset held and no reference edge, and the rail,
reference and codes from their sources. The divider's dynamic nodes are then
defined, which the free operating point lacked. The divider and detector are
released 1 ns after the start.

The pump's replica node (``match``) does not hold at VCTRL while the detector
is held in reset. In the ff settling run it ended 79 mV below VCTRL, and from
that state it rose at about 75 mV/ns during the hold (a short run of the same
deck), while ``pbias`` moved 6 mV. It stays the largest departure at release.

With that start the tt and ss runs hold every block within 0.1 mV of its
settled state at release, and the filter charge a cycle follows the phase
error smoothly (0.35 to 0.92 fC at tt, 0.37 to 0.76 fC at ss). At ff the
charge swings between 0.004 and 0.79 fC with a period of about four reference
cycles while the phase error stays between 22 and 31 ps, so the last of the
ten cycles has the right sign by only 0.004 fC. The ff sign row is met with
no margin.

The swing comes from the pump's gate-line loop, which oscillates at ff. The
ff ten-cycle deck was repeated with the pump's inner nodes written out
(``build/diag-lock-ff``, the same deck as ``build/sim-lock-loop-ff``). Its
replica node ``match`` swings between 0.34 and 0.59 V about a VCTRL of
0.484 V, and the source diode ``pbias`` between 0.337 and 0.350 V, with a
period of four reference cycles and no decay over the ten cycles. The cycles
with the least charge are those in which ``pbias`` is highest. The UP and DN
pulses stay at 29 to 34 ps and 19 to 20 ps, so the detector is not the cause.
The 79 mV by which ``match`` ended below VCTRL in the ff settling run is a
sample of the same oscillation. The fix belongs to the pump (the gate-line
loop's compensation at ff) and is not made here.

Noise bench edge fits
---------------------

The first fits of the kick and ripple runs took each edge's cycle number
from its own time, so the period term followed the edges and absorbed the
shifts that were being measured (the unit test with a known 1.5 ps
modulation read 1e-21 s). Every edge now counts exactly one cycle from the
edge before it in its set.

The first kick runs fitted the kicked edges alone, with an offset, a period
and a curvature, and started kicking at 1.5 ns and then 3 ns. VREG settles
from its operating point for about 2.5 ns at tt and 4 ns at ss, and VCTRL
drifts on C1 at 125 C, and a step of one sign every two cycles cannot be
told from a change of period. The ISF then had a mean of 0.055 to
0.068 rad/fC at tt and 0.18 rad/fC at ss, against -0.003 rad/fC in a
diagnostic deck with VREG from a fixed source, and the ring's share read
4.4 ps at tt and 6.5 ps at ss. The bench now makes a second run without kicks
from the same start and compares every kicked edge with its twin. The mean
is then -0.004 to -0.010 rad/fC at tt and -0.001 to -0.007 rad/fC at ss,
and the ring's share is 2.6 ps at tt and 4.1 ps at ss.

A kick from ground into n0 that landed on a fast edge once stopped a 1 ps
run with a time step too small. The kicks are now 6 ps wide, and a stalled
run is repeated at a 0.7 ps maximum step.

Noise bench operating points
----------------------------

With trim 5 at tt, the pump deck found no operating point with one pump
source steered to VCTRL. The pump current now comes from the model bench's
own DC run, and every noise deck repeats a failed operating point with node
seeds and then with ``rshunt``, because KLU breaks ``.noise``.

Integrated jitter
-----------------

The specification allows 5 ps rms from 10 kHz to 100 MHz at the worst
corner, and 3.5 ps at typical as a stretch row. The noise bench estimates it
from simulated sensitivities and device noise through the model. The run of
each corner (``signoff sim signoff/skirl.toml noise --corner C --out
build/sim-noise-noise-C``) gives these shares (ps rms).

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - Ring
     - 2.60
     - 4.08
     - 1.87
   * - Regulator and error amplifier
     - 2.69
     - 4.07
     - 2.06
   * - Filter resistor
     - 2.38
     - 3.04
     - 2.08
   * - Pump
     - 0.40
     - 0.64
     - 0.24
   * - Bias and reference current
     - 0.27
     - 0.61
     - 0.06
   * - Divider and detector delay
     - 0.04
     - 0.12
     - 0.02
   * - Total
     - 4.46
     - 6.58
     - 3.48

The row is missed at ss, and the stretch row is missed at tt. The plan
budgets 1.5 ps for the ring, 0.8 ps for the regulator and 2.0 ps for the
resistor. The ring and its buffers draw about 0.4 mW against 3.5 mW
budgeted, and the ring's share is 1.7 times its budget at tt and 2.7 times
at ss. The regulator's share comes from its error amplifier, whose input
pairs and PMOS mirror, in about equal parts, give 7.6 nV/rtHz at 1 MHz at
VREG at tt (11 nV/rtHz at ss) with VCTRL held, and that reaches the ring
through Kvco. No circuit was changed for this row,
so no attempt is recorded; it stays pending until the ring is widened and
the regulator is redesigned at the final ring load.

The regulator that met the supply row raised its own share. With it in place
the noise bench gives 5.83 ps at tt, 6.69 ps at ss and 4.85 ps at ff, of
which the regulator and error amplifier give 4.67, 5.14 and 3.94 ps, the
ring 2.54, 3.40 and 1.91 ps and the filter resistor 2.35, 2.42 and 2.07 ps
(model estimates from simulated sensitivities and device noise, first pump in
place). The error amplifier's noise reaches VREG across the regulator's whole
bandwidth and the ring integrates it outside the loop bandwidth, so the next
attempt is an amplifier with more gm in its input pair and larger mirror
devices for flicker, checked against the supply row, together with a wider
ring. No attempt at the jitter row itself has been made yet.

The model was also run with filters scaled for the same bandwidth and
damping (R divided by a, C1, C2 and Icp multiplied by a, pump noise scaled
with its current). Even a = 4 (0.7 kOhm, 280 pF at tt) leaves the worst
corner at 6.00 ps, because the ring and the regulator stay.

The ring's share was traced to its devices before the ring was changed. The
bench sums the ring's device noise by role (one device of a stage, the same
on every stage and side). That sum was repeated one role at a time, with the
white and flicker parts apart, on the files of the noise bench runs at tt and
ss before the change (``build/sim-ring-noise-tt-base`` and
``build/sim-ring-noise-ss-base``, schematic, which reproduce the shares
above). The script was run by hand outside signoff and is not kept. The
ring's flicker corner is 112 kHz at tt and 89 kHz at ss, far below the loop
bandwidth, under which the loop removes the ring's noise, so white noise sets
the share.

.. list-table::
   :header-rows: 1

   * - Ring devices, first ring (ps rms)
     - tt
     - ss
   * - Main inverters, NMOS, white
     - 1.64
     - 2.15
   * - Main inverters, PMOS, white
     - 1.47
     - 2.01
   * - Latch, NMOS, white
     - 0.85
     - 1.12
   * - Latch, PMOS, white
     - 0.80
     - 1.13
   * - Bank switches, white
     - 0.25
     - 0.35
   * - Phase buffers and band decode, white
     - 0.06
     - 0.07
   * - Every ring device, flicker
     - 0.40
     - 0.49
   * - Ring share
     - 2.54
     - 3.40

The main inverters give three quarters of the ring's noise power, the latch
a fifth and flicker under 3 %, so a longer channel would gain little. The
ring was widened instead, with the main inverters, latch, bank and switches
scaled together. By the 1/power rule the budget of 1.7 ps at ss and 1.3 ps
at tt asks for about four times the ring.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ring share, tt / ss / ff (ps)
     - Jitter, tt / ss / ff (ps)
     - Kvco at the lock point, tt / ss / ff (GHz/V)
     - Runs
   * - First ring: main inverters 12 and 6 fins, latch 3 and 2 fins, bank
       unit 1 fF
     - 2.54 / 3.40 / 1.91
     - 5.83 / 6.69 / 4.85
     - 16.44 / 13.52 / 18.48
     - ``build/sim-ring-noise-tt-base`` and ``-ss-base``, ff from the run
       above
   * - Every ring device four times, bank unit 4 fF, band decode drivers
       four times
     - 1.19 / 1.62 / 0.98
     - 5.33 / 5.78 / 5.04
     - 16.78 / 13.83 / 21.11
     - ``build/sim-ring-noise-C-x4``
   * - The same with a bank unit of 5 fF and switches of 10, 20 and 40
       fins
     - not run / 1.90 / 0.84
     - not run / 6.64 / 4.21
     - not run / 15.76 / 17.82
     - ``build/sim-ring-noise-ff-bank5``, ``build/sim-ring-noise-ss-bank5``

The share fell by 2.1 times at tt and ss, a little more than the 1/power rule
gives, because the phase buffers, which stay, are a smaller part of every
node's load. For the same reason the four-times ring runs faster in every
band, and at ff it locked at 468 mV in band 7, the slowest band, where the
tuning curve is steep. Kvco at the lock point rose by 14 %, and with it the
regulator's share at ff (3.94 to 4.36 ps) and the resistor's (2.07 to
2.31 ps), so ff went over 5 ps although its ring share halved.

A bank unit of 5 fF (second attempt) moved the ff lock point to 495 mV in
band 7, and the noise bench gave 4.21 ps at ff with 0.84 ps from the ring and
3.64 ps from the regulator. It was not kept. At ss the slowest band ran so
slowly at the bottom of the window that the vco bench's 1.2 ns measuring
window held less than one cycle, and that bench failed
(``build/sim-ring-vco-ss-bank5``). The noise bench at ss then locked low in
band 1 (447 mV, Kvco 15.76 GHz/V against 13.83), which raised the regulator's
share to 5.66 ps and the total to 6.64 ps. The four-times ring with the
4 fF unit is in place. A bank that sits the ff lock point higher without
slowing band 7 at ss, for example a smaller step for the top bit only, is the
next step.

The other figures of the four-times ring (schematic, ``signoff sim
signoff/skirl.toml BENCH --corner C --out build/sim-ring-BENCH-C-x4``) are
below, beside those of the first ring from the runs of the last regulator
design and the noise bench figures given above.

.. list-table::
   :header-rows: 1

   * - Figure
     - First ring, tt / ss / ff
     - Four-times ring, tt / ss / ff
   * - Lowest frequency reached (GHz)
     - 1.190 / 0.933 / 1.870
     - 1.284 / 0.978 / 2.056
   * - Highest frequency reached (GHz)
     - 6.994 / 5.092 / 9.663
     - 9.177 / 6.685 / 12.594
   * - Band overlap (%)
     - 109.7 / 67.8 / 126.8
     - 95.1 / 56.3 / 112.8
   * - Regulator phase margin, worst band (degrees)
     - 66.3 / 69.0 / 66.8
     - 71.1 / 72.6 / 72.0
   * - Regulator unity-gain frequency, lowest band (MHz)
     - 361 / 229 / 567
     - 335 / 216 / 516
   * - PSR at 20 MHz, ripple run, band 0 (dB)
     - -53.1 / -44.4 / -70.4
     - -56.2 / -42.7 / -52.2
   * - PSR at the lock point, noise bench (dB)
     - -52.0 / -41.2 / -66.5
     - -55.3 / -39.2 / -65.9
   * - Supply-induced TIE, noise bench (ps pk-pk)
     - 1.51 / 2.67 / 0.72
     - 0.87 / 3.46 / 0.35
   * - Ring and buffer current, band 0 at 0.635 VDD (mA)
     - not recorded
     - 0.317 and 0.328 / 0.235 and 0.241 / 0.497 and 0.460

At three times the new band 0 load the regulator keeps 80.1, 81.3 and
80.1 degrees at tt, ss and ff. The spans of the bands at ss are 99.8 to
114.7 %, and Kvco in band 0 at ss is 20.3 GHz/V. The duty of the eight
phases at the lock point, read from the noise bench's run without kicks
(nominal devices, no mismatch), is 50.15 % at tt and 50.89 % at ss against
50.17 and 50.95 % before, and every phase lies within 0.03 degrees of its
45-degree step (0.04 degrees before). The ring runs up to 12.93 GHz in band
0 on the clamp at ff (9.94 GHz before), and the divider bench at ff, whose
fast run is then at 14.23 GHz, gives a period error of 0.115 ps and a reset
skew of 1.973 ps (``build/sim-ring-divider-ff-x4``). The loop bench at tt
(``build/sim-ring-loop-tt-x4``) gives 1.915 ps of settled phase error, 7.32 %
model error, no count or sign error, and 1.069 mW of power at 3.5 GHz against
0.845 mW before. The phase bench does not exist, so duty and phase spacing
under mismatch were not checked. The divider bench at tt and ss, the loop
bench at ss and ff, and the pump, startup and model benches were not run for
this change.

The regulator's share was traced in ``.noise`` runs of the regulator and its
bias alone, with VCTRL held at 0.665 VDD by a source and the ring stood in for
by 330 Ohm to a source that sets 0.5 mA (schematic, decks run by hand outside
signoff and not kept). Each device group's VREG noise was carried through the
model loop with the noise bench's pump current and Kvco. The totals agree with
the noise bench within 2 % (4.68 ps at tt against 4.67 ps, 5.21 ps at ss
against 5.14 ps).

.. list-table::
   :header-rows: 1

   * - Device group, first regulator (tt)
     - Share (ps rms)
     - Of which flicker (ps rms)
     - VREG noise at 1 MHz and 100 MHz (nV/rtHz)
   * - PMOS mirror load
     - 3.51
     - 0.26
     - 9.8, 9.7
   * - Boost sinks
     - 2.38
     - 0.61
     - 7.3, 6.3
   * - Input pair
     - 1.94
     - 0.20
     - 5.5, 5.3
   * - Beta-multiplier bias
     - 0.38
     - 0.05
     - 1.0, 2.2
   * - Tails, clamp, bleeder, select switches, pass device
     - 0.04 or less each
     -
     -

The noise is white and flat from 1 MHz to beyond 100 MHz, so it is weighted
most from the loop bandwidth up to 100 MHz, where the ring integrates it as
Kvco/s. Flicker gives under 0.7 ps. The mirror dominates. Each group's share
follows its gm against the input pair's: the boost sinks add two bias units
to each mirror device, which puts three times the pair current through the
mirror, gives it three times the pair's gm, and adds the sinks' own noise.
That explains the rise from 2.69 to 4.67 ps. The sinks are there because the
feed-forward capacitor loads the mirror node, and the mirror pole sits at
about gm(mirror) / gm(pair) times the unity-gain frequency. Every design that
keeps the feed-forward capacitor trades the mirror's noise against that pole.

Attempts, each against the budget of about 1.5 ps at tt and ss:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Boost sinks removed, tails at ten bias units, inputs 160 fins, mirror
       320 fins, Ccomp 0.8 pF in series with 250 Ohm, Cff 1.0 pF, clamp
       pull-up 192 fins
     - 1.27 ps at tt and 1.44 ps at ss (small-signal runs as above), margin
       74.6 degrees and unity gain at 249 MHz at ss (vco bench,
       build/sim-regnoise-vco-ss-v1). The ripple run read -37.1 dB, because
       the node between Ccomp and the resistor starts at 0 V when the bench
       starts from its partial initial state, and the regulator was still
       recovering in the ripple window; with that node set to VREG the same
       deck gave -48.2 dB. The noise bench stopped because the regulator's
       response then differs from a pole pair by 5.9 % (build/sim-regnoise-noise-ss-v1).
       Not kept
   * - The same without the series resistor, bleeder at 64 to 192 fins
     - Margin 50 to 58 degrees in the lightest band at tt and ss
       (small-signal runs), because the mirror pole falls to about the
       unity-gain frequency
   * - Boost sinks of one input's current (mirror pole at about twice the
       unity-gain frequency), Ccomp 1.0 pF, bleeder 128 or 256 fins
     - 1.74 ps at tt and 1.95 ps at ss, margin 60.2 to 65.2 degrees
       (small-signal runs). The bleeder raises the pass device's gm in the
       lightest band and with it the margin
   * - The same scaled to twelve tail units, inputs 192 fins, mirror 768
       fins, boost sinks 48 fins, Ccomp 1.2 pF, Cff 1.5 pF, bleeder 256
       fins, clamp pull-up 224 fins (kept)
     - see below
   * - Clamp tail, clamp pair and clamp capacitor doubled (kept)
     - The wider pull-up slowed the clamp. VREG settles 4 ns after a VCTRL
       step to 0.9 VDD at 11.8 mV above tap 7 at ss against 29.4 mV before
       (transient of the regulator alone into 476 Ohm), and the clamp loop
       does not ring at ff

The kept design, from ``signoff sim signoff/skirl.toml noise --corner C --out
build/sim-regnoise-noise-C`` (model estimates from simulated sensitivities and
device noise, schematic ripple runs), gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Regulator and error amplifier share (ps rms)
     - 1.59
     - 1.80
   * - Ring share (ps rms)
     - 2.56
     - 3.38
   * - Filter resistor share (ps rms)
     - 2.35
     - 2.45
   * - Integrated jitter (ps rms)
     - 3.85
     - 4.65
   * - Supply TIE in closed loop (ps pk-pk)
     - 1.97
     - 0.94
   * - PSR at the lock point, ripple run (dB)
     - -47.1
     - -46.9

The jitter row is now met at tt and ss, and the stretch row (3.5 ps at tt)
is still missed, mostly through the ring and the filter resistor. At ss the
regulator's share splits into the mirror (1.27 ps), the input pair (0.89 ps)
and the boost sinks (0.78 ps), taken from the same run's VREG noise through
the model loop. The tt and ss noise runs were made before the clamp change in
the last row above, which leaves the amplifier as it was, and the ff noise
bench was not run on this design.

The regulator and its bias now draw 1.78 mA at ss against 0.52 mA before,
about 0.9 mW more. Because the larger pair has far more gm than the drain
mismatch of its inputs, VREG now follows VCTRL within 3 mV at the bottom of
the window at ss, where the first regulator sat 10 to 15 mV high. The ring
then runs at 0.85 GHz in band 7 at 0.54 VDD at ss, and the vco bench stops
there (build/sim-regnoise-vco-ss), because its 1.2 ns measure window needs
nine rising edges of the eight phases, about 0.94 GHz or more. The first
regulator passed at 0.93 GHz with one edge to spare. The ss figures below come
from a copy of the vco bench with a 1.6 ns window, run outside signoff on the
same netlist (build/scratch/vco-ss-m16-v2d, schematic), so the bench's window
must be widened before the vco bench can pass at ss.

.. list-table::
   :header-rows: 1

   * - Figure, ss
     - First regulator (build/sim-regnoise-vco-ss-base)
     - Kept design (build/scratch/vco-ss-m16-v2d)
   * - PSR at 20 MHz, ripple run, band 0 (dB)
     - -44.4
     - -44.3
   * - Phase margin, worst band (degrees)
     - 69.0
     - 64.0
   * - Unity-gain frequency, lowest band (MHz)
     - 228.7
     - 238.9
   * - VCTRL to VREG bandwidth, lowest band (MHz)
     - 363
     - 395
   * - Three times the band 0 load: margin (degrees), unity gain (MHz), PSR (dB)
     - 78.2, 200.4, -40.4
     - 70.1, 217.5, -43.2
   * - VREG above tap 7 on the clamp, end of the 4 ns hold (mV)
     - 40.7
     - 34.5
   * - Step overshoot, worst band (%)
     - 1.50
     - 3.62
   * - Step settling, worst band (ns)
     - 1.75
     - 1.70
   * - Regulator and bias current (mA)
     - 0.52
     - 1.81

The tt run of the vco bench itself (``signoff sim signoff/skirl.toml vco
--corner tt --out build/sim-regnoise-vco-tt``, schematic) gives -46.5 dB of
PSR in the ripple run (-53.1 dB before), 63.0 degrees of margin at worst,
unity gain at 388 MHz, 627 MHz of VCTRL to VREG bandwidth, 69.6 degrees,
354 MHz and -46.3 dB at three times the band 0 load, 3.2 mV on the clamp,
3.87 % overshoot, 1.12 ns settling and 1.76 mA. Every figure holds except the
step overshoot, which rose from about 1.5 % to 3.6 to 3.9 % with the lower
margin, and whose cause was not traced further.

Supply-induced jitter
---------------------

The specification allows 8 ps pk-pk of TIE in closed loop for 10 mV pk-pk
at 20 MHz on the rail. The noise bench reads 27.7 ps at tt, 60.1 ps at ss
and 14.7 ps at ff. Nearly all of it comes through the regulator into the
ring (27.3 ps at tt, 59.5 ps at ss), where the PSR at the lock point is
-23.7 dB at tt and -17.5 dB at ss; the divider and detector delay adds 0.7
and 1.0 ps. With the regulator that cancels the Miller capacitor's rail
current the same bench gives 1.51 ps at tt, 2.67 ps at ss and 0.72 ps at ff,
with a PSR at the lock point of -52 dB at tt and -41 dB at ss, and the row is
met.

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

Matched pump in the closed loop
-------------------------------

The matched pump and bias (the pump of 1.1 uA units of long devices, fed by
the 17.6 uA reference with its own divider) kept every seed's current within
4.7 % of the mean in the pump bench, but in the loop bench's settling run the
phase error did not settle. At tt it swung 18, -39, 60, -77 and 47 ps at 245,
325, 405, 485 and 565 ns, and at ff -76, 66, -122, 65 and -191 ps, while ss
settled to 1.6 ps (loop bench runs on the merged tree with the new
regulator, schematic). The pump bench had already shown the cause: the UP
gate-line loop does not settle in a transient, because the replica node sits
between two high-impedance sources and integrates the UP and DN difference,
and the loop's amplifier output and the large gate line of the long PMOS
sources add two more slow poles. The lock rows were met with the first pump,
so the first pump and bias are back in place, and the matched pump stays a
recorded attempt at the current spread. The gate-line loop must be
compensated before the matched pump can return.

The same merged runs showed a second fault of the matched bias. The block
benches without a pump loaded ``iref`` with 100 kOhm, which suits the first
pump's reference, but with 17.6 uA that resistor asks for 1.76 V, so the bias
output device went into triode (``iref`` at 0.68 V at ff) and the ring run of
band 7 at tap 6 at ff found no operating point. The same deck converged with
the pump's reference diode as the load, run by hand. With the matched bias
those benches must load ``iref`` with that diode.

Transistor run sign at ff with the new regulator
-------------------------------------------------

With the first pump and the regulator that cancels the Miller capacitor's
rail current, the ff transistor run (loop bench, schematic) starts from the
settled state of every block and gives no count error, but two of its ten
cycles deliver -0.08 and -0.12 fC while the feedback edge is 13 to 29 ps
late. The charge a cycle again swings with a period of about four reference
cycles, the signature of the pump's gate-line loop found in the earlier ff
runs, and the settling run at ff settles to 2.7 ps. The cause lies in the
pump's gate-line compensation, the same loop that kept the matched pump from
settling, so the sign row at ff stays pending until that loop is
compensated.

Gate-line loop stability
------------------------

The UP gate line ``pbias`` is set by a loop of its own. The amplifier Nla to
Nld compares the replica node ``match`` with VCTRL and drives the source diode
Nlp through Nlg, and the replica sources then move ``match``. Its loop gain
was measured in AC runs of the bias and pump with the loop broken at the gate
of Nlg (1 GH in series from ``vlo``, the test signal through 10 F), both
outputs idle, trim 8 and VCTRL held at 0.54, 0.665 and 0.79 of VDD. The runs
used scratch decks outside signoff on the cell netlists of the bench
(schematic). The worst margin over the three VCTRL levels, with its crossover,
was:

.. list-table::
   :header-rows: 1

   * - Corner
     - First pump
     - Matched pump, before compensation
     - Matched pump, compensated
   * - tt, -40 C
     - -21 deg at 57 MHz
     - -76 deg at 13.5 MHz
     - 80 deg at 5.0 MHz
   * - tt, 25 C
     - -13 deg at 45 MHz
     - -68 deg at 11.1 MHz
     - 87 deg at 2.5 MHz
   * - tt, 125 C
     - 3 deg at 31 MHz
     - -47 deg at 7.7 MHz
     - 85 deg at 1.2 MHz
   * - ss, -40 C
     - -16 deg at 38 MHz
     - -67 deg at 10.4 MHz
     - 89 deg at 3.7 MHz
   * - ss, 25 C
     - -8 deg at 30 MHz
     - -56 deg at 8.4 MHz
     - 99 deg at 1.6 MHz
   * - ss, 125 C
     - 9 deg at 20 MHz
     - -31 deg at 5.4 MHz
     - 95 deg at 0.71 MHz
   * - ff, -40 C
     - -27 deg at 88 MHz
     - -86 deg at 17.8 MHz
     - 70 deg at 6.2 MHz
   * - ff, 25 C
     - -19 deg at 71 MHz
     - -80 deg at 14.8 MHz
     - 74 deg at 3.4 MHz
   * - ff, 125 C
     - -4 deg at 50 MHz
     - -62 deg at 10.7 MHz
     - 70 deg at 1.8 MHz

The margin is best at the top of the window, where the sources approach triode
and the DC loop gain is lowest. In the first pump the amplifier output (1 pF
on ``vlo``) is the dominant pole near 250 kHz, and the gate line adds a pole
near 20 MHz at tt, so over the lower two thirds of the window the crossover
lies at 14 to 97 MHz, past the gate-line pole. A loop that rings at tens of
MHz is consistent with the swing of the charge a cycle over about four
reference cycles in the ff transistor run. In the matched pump the 2016 source
fingers at l = 5u load the gate line heavily, and its pole falls near 1 MHz,
and the replica node between its two long sources adds a pole of its own at a
few MHz, lowest at the bottom of the window. With three poles at or below a
few MHz, a larger capacitor on ``vlo`` alone lowers the crossover only as its
square root.

Attempts on the matched pump, with the worst margin over tt, ss and ff at -40
and 125 C, tt at 25 C, and the three VCTRL levels (same AC runs):

.. list-table::
   :header-rows: 1

   * - Compensation
     - Worst margin
   * - 10 pF on ``vlo``
     - -36 deg
   * - 30 pF on ``vlo``
     - -11 deg
   * - 10 pF on ``vlo`` in series with 20 kOhm (a zero at 0.8 MHz)
     - -15 deg
   * - The same, and 10 kOhm from ``match`` to ``rep``
     - 72 deg
   * - The same, and 30 kOhm from ``match`` to ``rep``
     - 36 deg
   * - 20 pF with 10 kOhm, and 30 kOhm in series with 10 pF from ``match`` to
       ground
     - 63 deg
   * - 30 pF with 8 kOhm, and 30 kOhm in series with 10 pF from ``match`` to
       ground
     - 70 deg

A resistor from ``match`` to ``rep`` passes the replica buffer's offset into
the replica balance (about 1 % of UP current sigma at 10 kOhm, by estimate),
so it was dropped for a resistor in series with a capacitor, which makes the
replica node resistive above about 0.5 MHz and leaves its DC balance alone.
The last row is in place. Over every corner at -40, 25 and 125 C its crossover
lies at 0.13 to 6.2 MHz and its DC gain at 20 to 60 dB. Trim 0 and 15 at
mid-window (tt at -40 and 25 C, ff at -40 and 125 C, and ss at 125 C at 0.54
of VDD) give 69 degrees or more, the least at ff, -40 C and trim 15.

The same loop was run in transient with VCTRL held, stepped by 20 mV at 0.2 us
and back at 2 us, at tt (25 C), ss (125 C) and ff (-40 C) at 0.54 and 0.79 of
VDD (scratch decks, schematic). Before the change the matched pump's UP
current swung by 18 to 120 % pk-pk at the end of each hold at every corner but
ss at the top of the window, and the first pump by 13 % at tt and 25 % at ff
at the bottom of the window. With the compensation in place the matched pump's
UP current is within 1 % of its final value 23 ns to 1.16 us after each step,
and moves by less than 0.8 % pk-pk in the last 0.5 us of each hold. The
slowest case is ss at 125 C at the top of the window, where the crossover is
lowest.

The first pump was compensated the same way in scratch decks only (3 kOhm in
series with 10 pF on ``vlo``, 30 kOhm in series with 3 pF from ``match``),
with 74 degrees or more over the same cases and a transient that settles
within 1 % in 19 to 712 ns. It is not in place, since the matched pump settles
in the loop.

With the compensated gate line in place, the matched pump and bias are back
(the pump of 1.1 uA units of long devices and the 17.6 uA reference with its
own divider), and the block benches load ``iref`` with the pump's reference
diode again. The pump bench (schematic, at tt, ss and ff) prints every seed's
UP and DN current and gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread at trim 8, 0, 15 (%)
     - Window error over trims (%)
     - Static phase error (ps)
     - Reference spur (dBc)
   * - tt, -40 C
     - 4.61, 6.45, 4.79
     - 0.76
     - 30.7
     - -48.6
   * - tt, 125 C
     - 3.28, 3.84, 3.12
     - 5.85
     - 27.6
     - -54.3
   * - ss, -40 C
     - 4.59, 6.30, 4.76
     - 1.94
     - 38.2
     - -46.7
   * - ss, 125 C
     - 3.20, 3.70, 3.05
     - 3.69
     - 33.9
     - -55.0
   * - ff, -40 C
     - 4.68, 6.59, 4.79
     - 1.30
     - 24.8
     - -49.5
   * - ff, 125 C
     - 3.26, 3.96, 3.22
     - 6.79
     - 22.5
     - -52.7

Every seed lies within 5 % of the mean at trim 8 and 15, but at trim 0, where
only the eight always-on units carry the current, the worst seed reaches 6.6 %
at -40 C. The static phase error is worse than with the first pump at tt (30.7
against 24.6 ps) and ss (38.2 against 29.4 ps) and better at ff (24.8 against
31.6 ps), about as the matched pump gave before the compensation, so the gate
line does not set it. Its cause was found by giving one device group its
seed's threshold draws at a time in the pump bench's lock deck (scratch runs
on the bench's own netlists, schematic). For seed 16 at tt and -40 C the
offset is 4.5 ps without mismatch, 24.0 ps with the replica buffer (Nba to
Nbt) alone, 6.5 ps with the rest of the pump alone, 9.0 ps with the detector
alone and 30.7 ps with all. Seed 10 gives 23.4 ps with the replica buffer
alone against 28.0 ps with all, and seed 16 at ss and -40 C 27.7 ps against
6.2 ps without mismatch and 38.2 ps with all. The replica buffer's offset sets
most of the static phase error, through the charge that the long source and
sink drains share at each switching, so the next attempt at that row is a
buffer with less offset. At 125 C every nominal current lies 2 to 7 % above (8
+ trim) x 1.1 uA at all three control levels, most at trim 0 (UP 5.8 % high at
tt and 6.8 % at ff), so the window error there comes from the reference at 125
C, not from the window.

The loop bench now settles and meets every lock row at every corner (loop
bench at tt, ss and ff, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled phase error, settling run (ps)
     - Model against settling run (%)
     - Count errors, transistor run
     - Sign errors, transistor run
     - Power (mW)
   * - tt
     - 0.75
     - 5.0
     - 0
     - 0
     - 0.925
   * - ss
     - 1.53
     - 3.9
     - 0
     - 0
     - 0.829
   * - ff
     - 1.00
     - 4.4
     - 0
     - 0
     - 1.073

The settling run's phase error falls from 140 ps to within 11 ps by 85 ns and
to 0.75 to 1.53 ps over its last ten cycles, where the matched pump without
compensation swung by 40 to 190 ps. In the ff transistor run the charge a
cycle now falls steadily from 0.36 to 0.20 fC over the ten cycles as the phase
error falls from 28.6 to 17.6 ps, so the swing with a period of four reference
cycles is gone and the sign row is met at ff. The start-up bench at tt
(schematic) gives 5.3 mV of tap error, as before.

The model bench, with the nominal pump current and the lowest and highest seed
at N = 12 to 14, gives 9.14 to 10.26 MHz at tt, 9.61 to 10.74 MHz at ss and
9.03 to 11.12 MHz at ff, with at most 0.72, 0.54 and 1.03 dB of peaking
(model, from each run's own block simulations), so the bandwidth row is met at
every corner. With the reference diode as the bias load again, the oscillator
bench (schematic) gives the same range and overlap as before at tt, ss and ff
(1.190 to 6.994 GHz with 109.7 %, 0.933 to 5.092 GHz with 67.8 % and 1.870 to
9.663 GHz with 126.8 %), and the divider bench (schematic) gives at most
0.074, 0.088 and 0.039 ps of period error and 0.174, 0.118 and 0.144 ps of
reset skew. Not run with this pump: the noise bench and ``make lock-long``.
The replica buffer's own loop and the bias reference amplifier were not given
AC runs of their own.

Operating points after the merge of the pump, ring and regulator
----------------------------------------------------------------

The first runs of every bench on the tree with the matched pump, the
four-times ring and the larger error amplifier (``signoff sim
signoff/skirl.toml BENCH --corner C --out build/sim-int-BENCH-C``,
schematic) stopped in three places, although each change had passed its own
benches alone.

- The loop and noise benches at ff stopped in the ring run of band 7 at
  tap 6, whose operating point failed under KLU (singular matrix at the
  bias block's ladder and at the pass device). The same deck converged with
  VREG seeded at its tap, with the default solver, and with 1 GOhm node
  shunts, each run by hand. The ring runs now repeat in that order when the
  operating point fails, as the model bench's regulator runs already did.
- The pump bench at ss and -40 C stopped in the lock run of seed 9, where
  gmin and source stepping both failed. Seeding VREG at the filter voltage,
  which it follows in that deck, found the operating point, so the lock
  runs now seed it with the replica and matching nodes.
- With the larger pairs VREG follows VCTRL within 3 mV at the bottom of the
  window, and band 7 at ss runs near 0.85 GHz there. The vco bench's 1.2 ns
  measuring window then held fewer than the nine phase edges that the
  frequency fit needs. The window is now 1.6 ns of the 4 ns hold.

Transient run twice in batch mode
---------------------------------

The transistor-run deck of the loop bench carries ``.meas`` lines that read
the block nodes just before the release. In batch mode ngspice ran the
whole transient a second time after the control block had run it and
written its data, so every transistor run cost twice its CPU, and ``make
lock-long`` (600 ns) was still in its second pass an hour after its data was
complete. A three-line deck run by hand showed the same: with a ``.meas``
line the transient ran twice, and with ``quit`` at the end of the control
block once. The deck now quits after writing its data.

Settling run without an operating point at doubled wire load
------------------------------------------------------------

With 0.30 fF on every net the loop bench's settling run at tt found no
operating point ("trouble with node ref" at the initial time point), and the
bench stopped, because only the ring runs repeated a failed operating point
with another solver. The settling run now goes through the same repeats (VREG
seeded, then the default solver, then node shunts), and the ring runs, the
regulator runs and the settling run share one helper for them.

First divider edge from an unsettled reset
------------------------------------------

The model bench's divider run released the reset on the first reference edge
at 0.8 ns, after 2.5 clock cycles in reset, and gave its first ``fdiv`` edge
0.23 ns after that edge, where the ``divider`` bench gives 1.64 ns. The
divider had not reached its reset state, so the run's first edge did not
describe a release. The run now clocks the divider in reset for 2 ns before
the releasing edge, and gives 1.61 ns (ss) and 1.57 ns (ff). A run of the
same deck at N = 12 counted 13 clock cycles between its first two edges,
so the first edge is taken from the N = 14 run for every N.

No lock at 3.0 GHz at ff
------------------------

At ff the ring's slowest band runs at 3.11 GHz at tap 2, so at N = 12 the
target 16 N lay below the tap-2 count, the logic set cal_fail, and the PLL
never locked at 3.0 GHz at ff, although the ring reaches 3.0 GHz about 5 mV
below tap 2 (``model`` bench at ff, the logic with its plant). The logic now
makes its second Kvco count at tap 0 when the tap-2 count reaches 16 N, takes
the chord from tap 0 to tap 4 (twice the search's tap-4 count less the tap-0
count) and places the precharge between taps 0 and 2. The model bench takes
the same chord for its own trim, and runs the ring at tap 0 for it.

Logic that two of the tools would not take
------------------------------------------

Yosys's ``read_slang`` rejects a flip-flop with both an asynchronous reset
and an asynchronous set. The three flip-flops that the reference watchdog sets
at once (the sticky loss-of-lock and ref-lost bits and the detector hold) are
therefore cleared synchronously by the internal reset, and the outputs stay
defined after reset because they are gated by flip-flops that reset
asynchronously. Icarus reads ``rtl/*.sv`` in name order and failed on an
``import skirl_pkg`` in files that sort before the package, so those modules
take the constants as parameters from the sequencer.

Plant bugs found by its own tests
---------------------------------

The plant's regulator state ran unscaled, so the exponential between events
lost precision and VCTRL crept by 0.4 mV/us with the pump idle. Scaling the
state by the regulator's natural frequency fixed it. A forced ``fdiv`` stream
lost an edge when it began while the divider's own pulse was still high; the
pulse is now ended at the switch.

Reference watchdog too slow for VCTRL
-------------------------------------

With ``ref`` stopped in lock, the detector holds DN on at the full pump
current, which drops VCTRL by its I R at once and then moves C1 by about
0.2 mV a ns. The first watchdog waited 64 ``fcount`` cycles, and the hold came
116 ns after the last ``ref`` edge with VCTRL 23 mV lower (logic bench at tt).
The bench did not fail, because its drift check began 60 ns after the hold
and its latency limit came from ``skirl_pkg``. The IR drop also slows the
ring, so ``fcount`` falls from 0.75 GHz to about 0.65 GHz before the hold.

A count of 8 held after 16.1 ns with VCTRL 2.87 mV lower (tt), but it tripped
in three cases whose plant is scaled to 2.3 to 2.7 GHz of ``fcount`` in
WAKE. The count runs from the first ``fcount`` edge after the ring starts,
and when the sampler's stale value equals ``ref``, the first change is seen
only after up to half a ``ref`` period and the synchroniser's cycles, 8.4
cycles at 2.7 GHz. A count of 10 holds on the 13th ``fcount`` edge at
N = 14, after 19.7 ns and 3.60 mV on the tt plant (trim 5), 19.3 ns and
3.03 mV on the ss plant (trim 9) and 20.1 ns and 4.63 mV on the ff plant
(trim 2), and no case trips while ``ref`` runs (``fcount_fast`` reaches
2.6 GHz). The case now judges the movement from the last ``ref`` edge to the
hold, from the charge on C1 and C2.

Stale watchdog report
---------------------

The watchdog's report was a level in the ``fcount`` domain, cleared only when
the ``fcount`` domain saw ``ref`` again, and the sequencer began a
calibration whenever it saw the level outside IDLE. If ``fcount`` stopped while
``ref`` was away, the level never cleared and the sequencer re-entered WAKE
on every edge once ``ref`` returned. The trip now toggles a flip-flop, the
``ref`` domain acts on each change of the synchronised toggle once, and the
sticky bits are set from that event. The hold of the detector is released
only once the synchronised trip level has been seen high and then low with
the loop open, so its asynchronous set is never released against a low
input, and a trip that never ends keeps the detector held while the one
calibration ends in cal_fail.

Recalibration for ever
----------------------

A loop that never locked (``fdiv`` dead) lost its ninth window, calibrated
again and raised ``ready`` every 3.6 us, and every partner's ``sync_in``
followed it. The sequencer now counts the calibrations that end without lock
and gives up after the third, with STATUS.lock_fail, the loop open and
``ready`` held high. In the bench the two instances' case with a failed
partner never reached the release time-out, because a partner with cal_fail
raises ``ready``, so a case with a partner that is never enabled was added.

A logic bench that could not fail
---------------------------------

The bench passed with the Gray coding removed, with every synchroniser cut
to one flip-flop and with the watchdog's sampler one flip-flop shorter,
because in a zero-delay simulation no flop ever samples a bit while it
changes. Its expected timings were read from ``skirl_pkg``, so a wrong
constant moved the check with it. The bench now models every synchroniser's
first stage as taking the old or the new value near the edge, writes the
datasheet's numbers as its own, checks the release and the watchdog's hold
to the edge, and checks every sampled ``fcount`` count against the plant's
own count of edges about the sampling edge.

``fdiv_one_edge_over`` added its second edge half a period after the first,
on the falling edge where the toggle is sampled, and the detector read 31.
Placed anywhere else it reads 31 as well, because the toggle counts at most
one edge a reference cycle and two edges in one cycle cancel. A toggle would
also read 32 for an ``fdiv`` of three edges a cycle. ``fdiv`` now drives a 3-bit
Gray-code counter, whose sampled difference counts up to seven edges a cycle,
and the added edge comes 1.2 ns after the regular one, where the detector
reads 33.

Tap error with the logic's settle times
---------------------------------------

The startup bench takes its sequence from the logic's constants in
``rtl/skirl_pkg.sv``, so C1 has 200 ns to settle after the step from tap 2
to tap 6 and 40 ns after the step from tap 4 to tap 2. With the buffer as it
stood the row was still missed, at 3.66 mV at tt, 8.21 mV at ss and 2.99 mV
at ff (``build/startup-timing-C``, schematic). Most of that error was static:
C1 sat 2.4 to 3.7 mV above its tap at tt in every window, long after the
step. Only the tap 2 window at ss opened while C1 was still settling.

Each suspect was then moved alone, in runs of the bench's own deck with one
change to the bias block (worst window error in mV):

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
   * - Count windows opened 100 ns later, read from the same runs
     - 3.66
     - 5.17
   * - Amplifier bias resistor 100 kOhm in place of 200 kOhm
     - 1.57
     - 6.28, C1 6.2 mV low at tap 6
   * - Servo output held off
     - 1.97
     - 7.04
   * - C1 halved
     - not run
     - 5.17
   * - Output source 48 fins in place of 96
     - 16.6, C1 low
     - 38.2, C1 low

The settle time and the load move only the tap 2 window at ss. The static
error moves with the bias, the servo and the size of the output source. The
servo can only sink current from the output source's gate, so it can only
raise C1. Because the fast path alone already put C1 above its tap, the
servo worked at the bottom of its range and added about 1.7 mV at tt. At tap
6 at ss only about 0.15 V is left across the output source, so it runs near
triode, and the first stage's input pair, whose source sits at the input
level less its gate voltage, cannot pull the gate any lower. A larger sink
current then leaves C1 low there.

Attempts, each at every corner with the precharge level block in place
(worst window error in mV, schematic). The first two were runs of the
bench's deck with the change, and the third is the design, run with
``signoff sim signoff/skirl.toml startup --corner C -j 1 --out
build/startup-C``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ff
   * - Output source of 80 fins in place of 96, so that the fast path alone
       sits closer to its tap
     - 0.99
     - 4.71, C1 still settling at tap 2 and 3.4 mV low at tap 6
     - 1.05
   * - As above, with the first stage's load at 200 kOhm in place of 100 kOhm
       for twice the gain
     - 1.09
     - 2.23, C1 2.2 mV low at tap 6
     - 1.13
   * - As above, with an input pair of 4 fins in place of 8, whose source
       then sits about 34 mV lower, so the first stage can give the output
       source more drive at tap 6
     - 1.11
     - 1.80, C1 1.8 mV low at tap 6
     - 1.36

The row is met at every corner with the third attempt. What is left is a
static error of +0.5 to +1.4 mV at tt and ff, and from +1.0 mV at tap 4 to
-1.8 mV at tap 6 at ss, where the margin is 0.2 mV. An output switch of 256
fins in place of 128 on top of the third attempt gave 1.20, 1.73 and
1.46 mV, but it was not kept, because while precharge is low it adds about
15 nA of leakage onto C1 at 125 C (DC runs of the pump bench's current deck
at tt, VCTRL 553 mV). The bench draws no mismatch, so the buffer's random
offset is not part of this figure.

Operating points at ff after the precharge buffer resize
--------------------------------------------------------

After the precharge buffer was resized and took its input from the level
port, two decks found no operating point at ff with their own repeats: the
``vco`` bench's small-signal deck (many copies of bias and regulator) and the
``noise`` bench's pump deck, both with "trouble with node enable". The buffer
is off in both decks, so the change moved only Newton's path. Run by hand,
the pump deck converged with 1 GOhm on every node at both wire loads, while
a node seed on ``enable`` helped at one load only, and the small-signal deck
converged with 1 GOhm on every node. Both now repeat with those shunts as
their last resort. The shunts' current noise, 4 fA/rtHz, is far below that of
the devices they shunt in the pump's ``.noise`` run.

Small-signal operating point at ff
----------------------------------

On a machine shared with other simulations, the ``vco`` bench at ff ran into
its 30-minute time-out. Its band and ripple runs had taken 20 minutes, and in
the small-signal deck dynamic gmin, true gmin and source stepping all failed,
after which ngspice fell back to a transient operating point that was still
running at the time-out. Run alone, the bench took 21 minutes, about 13 of
them in that operating point. A run at ff of commit 6bb46f2, with only the
band runs' node-state writes added, showed the same fallback.

The cause is C1's node (``vc1``) in the deck's two bias copies. In the loop
the filter resistor ties C1 to VCTRL, but the deck carries C1 alone, so at DC
the node hangs on the bias block's off precharge switches and only their
leakage holds it. The ff corner runs at -40 C, where that leakage is least.
The ff deck was run by hand to its operating point with one change at a time:

.. list-table::
   :header-rows: 1

   * - Change to the ff deck
     - Operating point
   * - None
     - Gmin and source stepping fail, transient fallback
   * - 1 GOhm from ``vc1`` to ground
     - Dynamic gmin stepping, 20 s
   * - 27 C in place of -40 C
     - Dynamic gmin stepping, 34 s
   * - Node seeds from the band runs
     - Dynamic gmin stepping, 39 s, but transient fallback at 0.30 fF (bench run of commit 8391620)
   * - Node seeds from the ripple run
     - Transient fallback
   * - Node seeds from the deck's own solved operating point
     - Transient fallback

The node seeds are ``.nodeset`` lines from the node voltages that a ring run
writes at its last time point (``wrnodev``). The band-run seeds give both
bias copies the nodes of band 0, every regulator copy those of its own band
and every VREG its load's mean VREG. Note that the kit's transistor model
has internal nodes that ``wrnodev`` does not write, so a seed never sets
every node, and even the exact solution as a seed did not converge.

The small-signal deck now ties each bias copy's C1 to its VCTRL input
through 1 GOhm, which holds it near VCTRL (0.439 V against 0.489 V at ff) as
the loop does, and leaves C1 as its AC path to ground. The band-run seeds
stay and node shunts remain the last repeat. The bench prints how ngspice
found each of the deck's three operating points (the ``op`` and the two
``ac`` sweeps).

With the change, each of the three operating points converged by dynamic
gmin stepping in the bench runs of commit 086f9ca (``signoff sim
signoff/skirl.toml vco --corner C``, schematic) at tt, ss and ff and at ff
with 0.30 fF, and the small-signal deck took 42 to 101 s with the machine
full. Every figure that the bench prints at tt, ss and ff equals that of the
same bench on commit 8391620, which had the seeds but not the 1 GOhm, so
the resistor moves none of them. By hand at ff, the deck with the 1 GOhm
converged the same way without the seeds, in 22 s at either wire load.

Divider and pump bench at doubled wire load
-------------------------------------------

The ``make wires`` run with 0.30 fF on every net (``doc/wire_loads.rst``)
found two failures. The divider bench of commit b0b2db1 missed both its
rows, with 11.2 ps of period error and 13.7 ps of reset skew at tt and 5.9
and 8.1 ps at ff, and at ss its 3.5 GHz run with the phases at 0.54 VDD gave
four output edges after the first release where five were planned. The run
folders were not kept, so the cause was not found from that run. Later runs
found it in the counters' held nodes and the retimer's hand-off, both now
mended (the notes "Counter nodes held through a long clock phase" and
"Retimer hand-off"). The pump bench at ss and -40 C found no operating point
for seed 9's lock run, the seed that needed VREG seeded at 0.15 fF. That is
not mended, and because no row judges the doubled load it stands as a
recorded margin, not as a row missed.

Logic flow
----------

The first run of the stock OpenROAD flow on ``skirl_logic`` missed setup at
the slow corner by 155.8 ps (``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk`` in build/flow-try, timed with
``flow/sta.tcl``, on the working copy before commit 23f199f, which had
regular cells only, PLACE_DENSITY 0.60 and no input delay on ``rst_n``). Every miss was in the ``fcount`` domain, and the worst path ran from
``frequency_counter.binary[1]`` to ``binary[11]``, 415 ps from clock to D
against the period of 288 ps. The cause is the structure of the 12-bit
increment, not the placement. These attempts were made, one change at a
time, on the flow's synthesised netlist of the whole block or on Yosys
runs by hand of ``skirl_frequency_counter`` alone, timed at the slow corner
with ideal clocks:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Clock to ``binary[11]`` D (ps)
   * - Platform adder map (ripple of HAxp5 half adders)
     - 528
   * - ADDER_MAP_FILE cleared (a chain of seven gates from ABC)
     - 479
   * - ABC_CLOCK_PERIOD_IN_PS = 288
     - 479, the netlist unchanged bit for bit
   * - Yosys's own ABC script with ``-D 150``, counter alone
     - 452
   * - ABC scripts with ``balance`` and ``&b``, counter alone
     - 432 and 472
   * - Counter alone with every cell moved to LVT
     - 335
   * - Counter alone with every cell moved to SLVT
     - 271

The platform's ABC script takes no delay target, so the clock period has no
effect, and no script tried broke the chain. OpenROAD's ``restructure
-target timing`` stopped with signal 11 in ABC's buffering ("Cannot find
buffer in the current library"). With ASAP7_USE_VT = RVT SLVT the flow's
timing repair swaps the chain's cells, and the run of ``signoff sim
signoff/skirl.toml flow -j 1 --out build/flow-sim`` on commit c391b84 met
setup with 10.9 ps at the slow corner. Synthesis then maps 1143 of the 4505
cells to SLVT, and the slow corner's leakage rises from 6.5 to 87.5 uW.

The RTL was then changed so that the block closes on regular cells. Each
step was a run of ``signoff sim signoff/skirl.toml flow -j 1`` with regular
cells only (slow-corner setup slack, 5 % derate, routed parasitics):

.. list-table::
   :header-rows: 1

   * - Change
     - Worst setup slack at the slow corner
   * - The ``fcount`` count in three-bit groups, each stepping on a carry
       decoded a cycle ahead
     - -44.7 ps, now on the watchdog's 4-bit count and its compare
   * - The watchdog's count as a thermometer code of ten flip-flops
     - -30.1 ps, on the carry of the top group, which ANDed the lowest
       group's decode with the two middle groups' top flags
   * - The groups' top flags registered one group a cycle (commit 3c6197b)
     - -2.3 ps, on the three-bit increments built of HAxp5 half adders by
       the platform's adder map
   * - ADDER_MAP_FILE cleared again
     - +8.1 ps, and +23.7 ps of hold at the fast corner

The logic bench passed after each RTL change (0 failures, 0 unknown
outputs), and ``make mutants`` on commit 3c6197b still caught all six
mutants. The block then has 4442 cells and no SLVT cell.

Detailed routing takes most of a run, 481 s of 721 s in the first run and
399 s of 876 s in the ``signoff sim`` run, on two cores with the machine
shared. Lowering PLACE_DENSITY from 0.60 to 0.45, in the same run as the
change of cells, cut the markers after the router's first pass from 1068
to 884 and left that pass's time near 2.3 minutes, so the bench takes
about 15 minutes rather than the planned 6.

Phase bench
-----------

The phase bench's first runs gave spacing errors near 6.5 degrees. The
mismatch draw gives one shift to each device line of the netlist, and a
subcircuit is written once however often it is placed, so all four ring
stages, all eight buffers and all four shifters shared one draw, which acts
as a process skew rather than mismatch. Each stage, buffer and shifter is
now placed as a renamed copy of its cell, and the worst spacing error rose
to about 22 degrees at tt (``signoff sim signoff/skirl.toml phases --corner
tt -j 1`` on commit e17540e, schematic). In the other benches that draw
mismatch (pump, model and divider) every cell of the project's own is
placed once, and only the kit logic cells of the pump and bias (the trim
and code inverters) share draws.

The bench met these faults on the way, each in a run of its own:

- One VCTRL for every seed put the seeds between 1.4 and 4.7 GHz, because
  the regulator's and bias's offsets moved VREG by up to 114 mV at the same
  VCTRL. Every seed is now searched to the frequency.
- Runs started with forced initial voltages (``uic``) left the tap ladder
  charging for nanoseconds. Runs from rest now start from their operating
  point, and seeds from the nominal run's state.
- Seeds on the real regulator drifted by up to 0.14 % in duty cycle over
  the window and took about 10 minutes for one lock point on two cores.
  Seeds run on an ideal VREG at their own searched level. Seed 1 gave
  3.365 % there against 3.285 % on the regulator.
- With the wire load doubled, seed 11's search read a lower frequency at
  489.1 mV than at 487.1 mV and stopped as if the ring fell with its supply.
  At ss seed 15's search then jumped to 379 mV. The frequency of an
  eight-period window moves by up to about 1 % between runs from nearby
  states, so the search now takes the secant gain only within a factor of
  three of the nominal one, stops within 1 % of the target, and stops a ring
  only when a step of 5 mV or more gives a falling frequency.
- At ss the nominal run on the regulator differed by 0.37 % in duty cycle
  between the start and the end of its window after 1 ns, and repeats from
  its own state restarted the same regulator transient. A repeat now
  settles for 4 ns.

Duty cycle under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row ``duty_cycle`` allows 2 % from 50 %. The CI run of commit
7f5485f gave 6.862 % at tt (worst of seeds 1 to 16 and the eight phases,
schematic), and the 128 duty cycles of each lock point scattered with a
sigma of 2.50 %, while the nominal netlist's worst phase lies 0.09 % off. The bench was run
with the draws kept in one device group at a time (``phases.py --groups``
under ``signoff sim`` with a scratch configuration, tt, commit 64ad4e5,
which holds the circuits of 7f5485f):

.. list-table::
   :header-rows: 1

   * - Devices given mismatch
     - Worst, N = 14 (%)
     - Worst, N = 12 (%)
     - Sigma, N = 14 (%)
   * - Every group (CI run)
     - 6.862
     - 6.859
     - 2.50
   * - Ring stages
     - 5.274
     - 5.383
     - 2.02
   * - Phase buffers
     - 4.917
     - 4.715
     - 1.68
   * - Level shifters
     - 0.097
     - 0.236
     - 0.01

The ring and the buffers share the figure, the ring a little ahead, and the
shifters do not move it. A shift of 15 mV on one device at a time, on an
ideal VREG of 484 mV in band 4 (scratch decks built from the bench's ideal
run), moved the duty cycle of ``ph0`` by 1.12 % for the buffer's PMOS and
1.09 % for its NMOS, and each main inverter device of a stage moved the
eight phases by up to 0.8 % (1.2 to 1.3 % in quadrature over the eight).
The latch devices gave a seventh of that and the shifter devices under
0.01 %. Summed in quadrature these give sigmas of 1.56 % for the buffers
and 1.84 % for the ring, close to the group runs. By hand, the buffer's
share splits as follows. One device's shift gives 3.2 ps of high time. The ring node
slews at 12.9 V/ns rising and 11.1 V/ns falling at mid-swing, and a 15 mV
shift moves the buffer's switching point by about half as much, which moves
its two edges by 1.25 ps together (0.44 % of the 286 ps period). The other
1.95 ps is 4 % of the 44 ps that the buffer takes from the ring node to its
own mid-swing, so it comes from the drive into the 20 fF load. In the ring
each stage's rise and fall mismatch passes around the loop to every node.

The mismatch draw counts devices only by ``m``, one shift of sigma
15 mV / sqrt(m) for each transistor line whatever its fin count or length,
so each attempt grew the area by adding devices of the same size with
``m``, and the draw then matches the larger area. Each attempt was run
with the full bench at tt (schematic):

.. list-table::
   :header-rows: 1

   * - Attempt (commit)
     - Band, VREG at N = 14
     - Worst, N = 14 / N = 12 (%)
     - Worst spacing (degrees)
     - VREG current at 3.5 GHz (uA)
   * - Present circuits (7f5485f, CI)
     - 4, 484 mV
     - 6.862 / 6.859
     - 22.89
     - 717
   * - Buffers of four devices, latches of two (7f03285)
     - 2, 468 mV
     - 4.459 / 4.145
     - 12.97
     - 776
   * - Every stage device and bank capacitor doubled, latches of four,
       buffers of four (f0ac249)
     - 3, 481 mV
     - 3.195 / 3.295
     - 8.60
     - 1275
   * - Latches of three on the first main inverters, buffers of four
       (24c248b)
     - 2, 493 mV
     - 4.174 / 4.347
     - 13.10
     - 910

The VREG current is that of the ring, buffers and shifter inputs on the
ideal supply at the nominal lock point of N = 14, from the same scratch
decks. The calibration picks the band whose tap-4 frequency is nearest the
target, so every design locks between 0.47 and 0.49 V, and the ring's current grows
with its device count as its mismatch falls with the square root. A latch
of half the main inverter cut the ring's share for little current, and a
stronger one gave little more.

The second attempt is kept (commit 5461937, whose circuits commit 3e6fdec
only gives new device comments). It costs about 0.39 mW more at VDD at tt,
from 558 uA more through the regulator in those decks. The oscillator bench
holds every row (``signoff sim signoff/skirl.toml vco --corner C -j 1``,
commit 5461937, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - range_low (GHz, at most 3.0)
     - range_high (GHz, at least 3.5)
     - band_overlap (%, at least 4)
   * - tt
     - 1.153 (1.246 in CI on 7f5485f)
     - 7.267 (9.137)
     - 99.69 (98.82)
   * - ss
     - 0.849 (0.914)
     - 5.228 (6.587)
     - 63.99 (61.73)
   * - ff
     - 1.846 (2.026)
     - 9.953 (12.576)
     - 114.45 (114.89)

The top of the range falls by about a fifth because the ring runs slower on
the regulator's clamp, where VREG sits on tap 7 as before (7.64 GHz against
9.42 GHz at tt). The regulator's phase margin is 67.2 to 67.6 degrees at
the three corners (65.1 to 65.9 before). Kvco falls by 11 to 22 % in every
band, but the 3.5 GHz point moves from band 4 to band 3, where Kvco at tt is
16.31 GHz/V against 16.86 GHz/V in band 4 before. The divider bench at tt
(commit 5461937) holds its rows with 0.035 ps of period error and 1.11 ps
of reset skew, and its fastest ring falls from 9.22 to 7.16 GHz. With the
wire load doubled to 0.30 fF the phase bench gives 3.274 % and 8.57 degrees
(``--at cwire=3e-16``, commit 3e6fdec, schematic), and the bench at 0.15 fF
on the same commit repeats 3.295 % and 8.60 degrees.

The noise and loop benches were not run on the kept design while it was
built. The CI runs of commits 09db0e6 and 5751097 then ran them: the jitter
is 2.94, 3.23 and 2.46 ps at tt, ss and ff (model estimate, against 3.11,
3.43 and 2.99 ps before), and the power at tt is 2.434 mW (schematic,
against 2.041 mW). The cold-start lock at ss rises to 2.924 us against its
3 us limit (2.692 us before). At divide by 14 the precharge starts about a
millivolt farther from the lock point (the offset that the model bench adds
grew from 4.81 to 5.77 mV), the settling within 20 ps takes 0.956 us
against 0.652 us, and it then outlasts the acquisition wait. Which part of
the ring change moved that offset was not measured. With the wire load doubled it is 2.872 us (``signoff sim
signoff/skirl.toml model --corner ss --at cwire=3e-16 -j 1`` on commit
f26d845, which has the present ring and the earlier detector, model with the
logic's RTL). The figure still misses 2 %, and the
row stays on the pending list.

Pump lock run without an operating point
----------------------------------------

With the wire load doubled, the pump bench at ss and -40 C stopped on seed
9: its lock run found no transient operating point ("timestep too small",
every node NaN, trouble at node ``enable``), so the bench gave no figure
there (``make wires`` on commit b0b2db1, and ``signoff sim
signoff/skirl.toml pump --corner ss --at cwire=3e-16 -j 1`` on commit
bde677d). The same deck found its point
with KLU and node shunts of 1 GOhm, and with gmin at 1e-10, in runs by hand.
The bench now repeats a lock run whose operating point fails with KLU and
node shunts, as the model bench does for its own decks, and the run on
commit 103c566 gave every seed's figure at both temperatures.

Static phase error with the wire load doubled
---------------------------------------------

With the wire load on every net doubled to 0.30 fF, the pump bench at ss
and -40 C gives 21.83 ps on seed 16, against 18.84 ps at 0.15 fF, so the
margin vanishes there (``signoff sim signoff/skirl.toml pump --corner ss
--at cwire=3e-16 -j 1`` on commit 7f5485f, schematic). The same seed is the
worst at every corner: 16.09 ps at tt and -40 C at 0.30 fF (13.92 ps at
0.15 fF), and ff keeps its margin (12.22 ps at 0.30 fF). The spur row holds
at 0.30 fF (-51.0 dBc at ss, -47.4 dBc at ff).

The extra 0.15 fF is small beside the 34 fF and 200 fF of the switched sink
and source nodes, so the charge they share hardly moves. Seed 16 at ss and
-40 C was run again with mismatch on one device group at a time, at both
loads, in scratch copies of the bench's lock run (schematic, the netlists
of the two runs above):

.. list-table::
   :header-rows: 1

   * - Mismatch drawn on
     - 0.15 fF (ps)
     - 0.30 fF (ps)
   * - No device
     - 4.81
     - 5.37
   * - Detector only
     - 10.66
     - 12.90
   * - Replica buffer only
     - 11.72
     - 12.94
   * - NMOS steering pair only
     - 6.30
     - 7.02
   * - Every device
     - 18.84
     - 21.82

The detector's share moves most, by 1.7 ps beyond the no-mismatch shift of
0.6 ps, and the UP pulse grows from 59.5 to 68.8 ps with the load. The same
lock runs were then repeated with the draws of one detector group only, and
with the wire load doubled on one group of nets only (every device drawn):

.. list-table::
   :header-rows: 1

   * - Mismatch drawn on
     - 0.15 fF (ps)
     - 0.30 fF (ps)
   * - Up flip-flop
     - 7.58
     - 8.72
   * - Down flip-flop
     - 8.85
     - 9.99
   * - Up output inverters
     - 2.84
     - 3.41
   * - Down output inverters
     - 6.00
     - 6.70
   * - Reset gate, or the hold flip-flop
     - 4.79 to 4.81
     - 5.36 to 5.37

.. list-table::
   :header-rows: 1

   * - Nets at 0.30 fF, the rest at 0.15 fF
     - Seed 16 (ps)
   * - None
     - 18.84
   * - Charge pump
     - 18.89
   * - Detector output chains
     - 19.23
   * - Reset gate
     - 19.69
   * - Flip-flop nets, with ``qnu``, ``qnd`` and ``hold``
     - 20.74
   * - Every detector net
     - 21.78

The flip-flops carry the growth, in their clear. When ``clear`` falls, the
reference or feedback input is still high, so the slave's set stack keeps
``qnu`` (``qnd``) low until the master has been cleared. The output rises only
after a 2-fin PMOS has lifted the master against its keeper, a 1-fin
inverter has dropped ``um`` (``dm``), and then the slave's own 2-fin clear
PMOS has won. That chain took 34.1 ps without mismatch and 39.8 ps at
0.30 fF. Each of its devices carries a full 15 mV draw, and each draw moves
the end of a pulse by a share of the whole chain's delay. With the detector's
draws only, ``qnd`` rose 4.8 ps after ``qnu`` at 0.15 fF and 5.8 ps after it
at 0.30 fF, and the DN switch turned off 6.4 and 7.7 ps later than the UP
switch, beyond the difference without mismatch. The turn-on edges moved by
only 1.8 and 2.0 ps. One device at a time at 0.30 fF, the four clear PMOS moved the
figure most (Nump +2.1, Ndmp +2.0, Nusp -1.6 and Ndsp +2.4 ps from 5.37 ps),
then Nusa (+1.3 ps) and Ndskp (-1.1 ps).

The mismatch model gives each transistor line one draw of sigma 15 mV, or
sigma/sqrt(m) for a line with m parallel devices, whatever its fins. A 2-fin
device therefore draws 15 mV, and four parallel 1-fin devices 7.5 mV. The
attempts, each screened with the lock run at ss and -40 C, were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - 0.15 fF (ps)
     - 0.30 fF (ps)
   * - 1. Clear PMOS as four 2-fin devices, master output NMOS as two,
       reset gate pull-down as three and pull-up as two, first output
       inverters as two (seeds 10, 14, 16)
     - 8.28
     - 8.24
   * - 2. Clear PMOS as four 1-fin devices, master output NMOS as two, and a
       four-inverter clear buffer after the reset gate (16 seeds)
     - 15.98
     - 17.60
   * - 3. Attempt 2 with the slave set stacks and the first inverters of
       both output paths as four 1-fin devices (16 seeds)
     - 15.00
     - 15.02

Attempt 1 cleared each flip-flop in 9 ps, and the pulse that opens the UP
switch fell to 17 to 25 ps. The switches then no longer opened fully, and
the charge slope rose to between 15.5 and 21.8 uA against 13 uA, so that
attempt was dropped. Attempt 2 kept the fast clear but set the pulse length
in a buffer that both flip-flops share, so its delay and its draws move UP
and DN alike. Its 8 added transistor lines change the draws of every block
placed after the detector in the netlist, so its seeds are new samples and
can only be compared as a whole. On its seed 16 the detector's share was
5.0 ps at 0.15 fF and 5.4 ps at 0.30 fF, mostly from Nusa (+2.7 ps) and from
the first down inverter (+2.4 ps). Attempt 3 keeps those lines and so the
draws of attempt 2, scaled by the new m. In attempts 2 and 3 the clear PMOS
and the slave set stacks went from 2 to 4 fins and the first inverters from 3
to 4 fins. The model's draw on each fell by 2, where their area alone would
give 1.4 and 1.15, so part of the gain is in how the draw is counted. On its seed 16 the detector's share is 2.3 ps
at 0.15 fF and 2.4 ps at 0.30 fF, and the pump's share is 6.1 and 6.8 ps.

Attempt 3 is in place (commit 3949278). The pump bench gives, as the worst
of seeds 1 to 16 (``signoff sim signoff/skirl.toml pump --corner C -j 2``,
with and without ``--at cwire=3e-16``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Static phase error, 0.15 fF (ps)
     - Static phase error, 0.30 fF (ps)
     - Reference spur, worst of both loads (dBc)
   * - tt, -40 C
     - 10.37
     - 11.37
     - -47.93
   * - tt, 125 C
     - 12.45
     - 13.36
     - -56.64
   * - ss, -40 C
     - 15.00
     - 15.02
     - -52.16
   * - ss, 125 C
     - 13.20
     - 14.23
     - -56.95
   * - ff, -40 C
     - 8.38
     - 9.11
     - -48.32
   * - ff, 125 C
     - 11.37
     - 12.13
     - -54.44

The UP pulse is longer than before, 71 to 78 ps over the seeds at ss and
-40 C against 55 to 70 ps, and 84 to 92 ps at 0.30 fF against 63 to 81 ps.
The detector draws 4.29 uW against 3.54 uW before (lock run at ss and
-40 C without mismatch, scratch, schematic). The start-up bench at tt gives
the same 1.114 mV of tap error. The loop bench at tt (``signoff sim
signoff/skirl.toml loop --corner tt -j 1``, commit 3949278, schematic) gives
no count or sign errors, 4.24 % of model error and 2.041 mW, but its
settling run now settles at +5.02 ps, against a lock phase error of 0.25 ps
with the detector of commit 64ad4e5 in the same bench (829 s, run from a
copy of the tree). Without mismatch the pump bench's lock
run moves by only 0.9 ps at tt and -40 C and 1.1 ps at tt and 125 C, and a
feedback edge of 50 ps in place of 25 ps set the two detectors 1.1 ps
apart, so the cause of the rest is not found yet.

Pump current runs with stacked mirrors
--------------------------------------

With every pump mirror written as stacks of 20 nm gates (commit a2dd23d),
each DC run of the pump current deck fell into gmin stepping and took 6 to
7 s in place of about 1 s, so the 57 runs of one bench temperature took
about 6 minutes. At tt and -40 C seed 6 found no operating point at all
("Transient op failed, timestep too small"), in a run of the bench's own
current deck over seeds 1 to 16 on that netlist (schematic). The bench now
runs the nominal netlist first at each trim and passes its node voltages
to every seed's run at that trim as ``.nodeset`` values. The same 16 seeds
then took 5.5 s in all, and seed 6 found its point.

Pump mirror density at 20 nm
----------------------------

An eight-gate stack of one fin carries about 0.3 uA at 0.3 V on the gate
(tt, 25 C), so a 1.1 uA unit cannot reach the low gm/Id of the former
12 um devices. Three unit sizes were run through the bench's current deck
at tt and -40 C over seeds 1 to 16 (trim 8, schematic, trial netlists on
commit cc9b02c with the tails of the first trial). The worst distance of
any seed's UP or DN current from its mean was:

.. list-table::
   :header-rows: 1

   * - Fins a unit (eight-gate stacks)
     - Current spread (%)
   * - 4
     - 6.94
   * - 8
     - 5.70
   * - 16
     - 4.41

Every gate line draws its threshold with sigma 15 mV / sqrt(m), and near
weak inversion gm/Id stops rising, so more fins at a lower current density
match better although gm/Id is higher. The pump uses 16 fins a unit. Note
that the line order of the netlist sets which draw each device gets, so
each trial drew the bias block's devices afresh as well.

Pump current over the window at 125 C
-------------------------------------

At tt and 125 C the nominal pump current lies 5.0 to 8.5 % above
(8 + trim) x 1.1 uA over the control window (``window_error_trims_pct``
8.46 on commit e211ca3, against 6.05 before the conversion on commit
cc9b02c, pump bench at tt, schematic). The current changes by at most 2 %
over the window, so the error is mostly a fixed ratio. About 2.5 % comes from the bias block, as before.
The rest is the pump's own mirror ratio: the reference diode's stack sits
at 0.20 V on its drain while each sink's stack sits near VCTRL (0.41 V at
the lock point), and in weak inversion at 125 C eight gates do not hold the
current flat against that difference. A cascode on the sinks and the diode,
so that every stack sees the same drain voltage, is the fix. It is not
built yet, and this figure is not a row of the specification.

Zero-charge offset of the detector and pump
-------------------------------------------

The pump bench's transfer run (nominal netlist, trim 8, VCTRL at mid-window)
puts the zero-charge offset at +0.90 ps at tt and -40 C and at -2.69 ps at
tt and 125 C (``signoff sim signoff/skirl.toml pump --corner tt -j 2`` on
commit e211ca3, schematic). To find what sets it, the same deck was run
with the feedback offset stepped from -8 to +8 ps at tt and -40 C, with
one suspect moved at a time in a scratch copy of that run's netlist
(schematic):

.. list-table::
   :header-rows: 1

   * - Change
     - Zero charge (ps)
     - UP switch drive low (ps after ``ref``)
     - DN switch drive high (ps after ``ref``)
   * - none
     - +0.93
     - 46.3 to 103.8
     - 47.7 to 105.0
   * - replica buffer input gates (``Nba``) 5 mV higher in threshold
     - -7.31
     - 46.3 to 103.8
     - 47.7 to 105.0
   * - DN driver (``Ninv_dcp``, ``Ninv_dcn``) 30 mV higher in threshold
     - +0.76
     - 46.3 to 103.8
     - 47.3 to 104.6
   * - steering switches (``Nstdn``, ``Nstdr``, ``Nstup``, ``Nstur``) at half their fins
     - +2.89
     - 45.8 to 103.1
     - 46.4 to 103.8
   * - 0.5 fF more on the ``fdiv`` input (5.5 fF behind 500 Ohm)
     - +0.67
     - 46.3 to 104.0
     - 47.9 to 105.2
   * - replica buffer pair and loads at four times their fins
     - +0.19
     - 46.3 to 103.8
     - 47.7 to 105.0

The UP and DN switches are driven within 1.4 ps of each other and for the
same 57.5 ps, so the detector's two paths move the offset by a few tenths
of a ps at most. The replica buffer's offset moves it by 1.6 ps per mV,
because every switching connects the source and sink nodes, held at the
replica voltage while idle, to VCTRL and shares the difference onto the
filter. The switches' own charge moves it by about 2 ps when their fins
are halved. A heavier feedback input only delays that edge, by about
0.5 ps a fF. The offset of the replica buffer is therefore the cause. By
estimate its random part is also the largest share of the static phase
error under mismatch, because the pair and loads of four-gate stacks draw
about 1.9 mV of sigma, which is about 3 ps. Four times the fins in the pair
and loads cost no device line, move the nominal offset to +0.19 ps and
should halve that share. That change has not been run under mismatch or at
the other corners, so the design keeps the buffer as it was verified.

The transfer's local slope departs from its mean by 12.8 % at tt and
-40 C and 8.5 % at tt and 125 C, and at -40 C it ripples with a period of
4 ps. That is the breakpoint train, which is laid every 4 ps from the
reference edge, so the feedback edge meets it at a phase that repeats every
4 offsets. The lock runs' offsets of 0 and 20 ps fall on the same phase of
the train. A train laid from each of the two edges would remove the ripple,
at about 1.6 times the transfer run's time.

Pump lock runs repeated at -40 C
--------------------------------

With the stacked pump, fifteen of the sixteen lock runs at tt and -40 C
found no operating point with the default solver and were run again with
KLU and node shunts (pump bench at tt on commit e211ca3, schematic), so
most lock decks at -40 C run twice. Seeding the bias and pump nodes of the
lock deck from the nominal current run at the lock trim (commit 5cdba42)
did not cure it: at ss and -40 C seeds 1 and 2 still needed the repeat
(pump bench at ss on commit 4c377d7, schematic), so that change is
reverted. In the same run, and again without the seeding (commit a2118b1),
seed 3 found no point with either solver, so the bench gave no figure for
seeds 3 to 16 there. That deck converges with a gmin of 1e-10 and node
shunts of 1 GOhm (scratch run of the bench's deck, schematic), which the
bench now tries third. The repeats stay until the lock deck gets a
starting point that holds at every corner, for example one taken from a
nominal lock run of its own.

Pump transfer run at ss and -40 C
---------------------------------

At ss and -40 C the transfer run stopped on a time step too small at
29.7 ns, after every seed's figure had been printed, so the bench exited
with an error (``signoff sim signoff/skirl.toml pump --corner ss --at
temp=-40 -j 1`` on commit 15efb3c, schematic). The bench now moves the
transfer run on to its next solver on that failure too. That has not been
rerun yet.

Precharge buffer at 20 nm gates
-------------------------------

The bias block's pump reference amplifier now has 20 nm gates, but its
precharge buffer and the bias diode and tails that feed it (``Nbdio``,
``Nrt`` and 14 devices of the buffer) still have their 40 to 400 nm
lengths, because no 20 nm version found so far holds the calibration tap
error. Every figure below is the error of ``vc1`` against its tap from an
operating point of the bias block alone with ``precharge`` high and ``vc1``
unloaded (scratch decks on the netlist of the tree, schematic), at taps 2, 4
and 6, in mV. The present buffer gives 0.75, 1.11 and 0.55 at tt, 0.44,
0.70 and -2.00 at ss and 0.91, 1.22 and 1.38 at ff, against the
specification's 2 mV. The same decks reproduce the startup bench: attempt 1
gives -9.48 mV at tap 6 there and 9.667 mV in the bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ff
   * - 1: every buffer device one 20 nm gate, the bias diode two gates of four
       units on 50 kOhm (``signoff sim signoff/skirl.toml startup --corner tt
       -j 1`` gives ``tap_error_mv`` 9.667 on that tree)
     - 4.21, 3.02, -9.48
     - not run
     - not run
   * - 2: output source (72 fins) and sink as two-gate stacks, servo pair,
       loads and output gate as three-gate stacks, a 24-fin servo bound, the
       first pair and the servo tail as two-gate stacks
     - 0.72, 1.12, 0.39
     - 0.34, 0.32, -3.32
     - 0.91, 1.24, 1.48
   * - 3: as 2 with an 80-fin source and a four-gate servo output device
     - 0.80, 1.46, 1.27
     - 0.46, 0.92, -2.17
     - 0.98, 1.46, 2.13
   * - 4: as 2 with a 76-fin source
     - 0.94, 1.58, 1.37
     - 0.74, 1.16, -2.05
     - 1.08, 1.56, 2.31
   * - 5: as 4 with the first-stage loads as two-gate stacks, to match the
       source
     - 18.91, 36.54, 52.28
     - 26.66, 44.46, 31.10
     - 15.65, 26.35, 61.85

The cause was traced by moving one group at a time. With single gates the
servo's output moves only 60 mV for 9 mV of error at tt (a gain of about 7),
and its one-fin bound limits the current it can add at tap 6. Three-gate
servo loads and pair raise that gain to about 20, which still leaves 2 to
3.4 mV at ss and 125 C on tap 6, where the source runs in triode with about
0.14 V across it. The servo can only add source current, so a source wide
enough for tap 6 at ss leaves the fast path high at taps 2 and 4 at ff, and
the width trades one against the other (attempts 2 to 4). Servo loads of
six or eight gates starve the servo pair of headroom and leave up to 24 and
39 mV at ss on tap 6. Every version with stacks in the servo loads, its output device or its
bound also has no operating point at 25 C or -40 C with ``precharge`` low
(gmin and source stepping fail), so the vco and pump benches, which start
from an operating point, could not run it. The buffer stays pending until it
gets a servo that can remove as well as add current, or more gain than a
stack of eight gates gives.

Regulator at 20 nm gates under mismatch
---------------------------------------

The regulator now has one input pair whose reference gate is fed from
``vctrl`` or ``vtap`` through a pass-gate mux under ``cal``, so calibration
and lock share every offset of the amplifier. Each input, mirror and sink is
a two-gate stack of 48 to 256 units, the bias core a two-gate stack of 16 to
64 units, and the pass device three gates of 4200 fins. An inverter on VREG
pulls the pass gate down while VREG is below 0.24 to 0.29 V. The startup
bench runs seeds 1 to 16 from rest (``signoff sim signoff/skirl.toml startup
--corner C -j 1``, schematic). On commit a89dbc3 no seed failed to start at
tt, ff and ss at 125 C. The worst VREG error against its input was 11.4 to
13.6 mV and the two paths differed by at most 0.014 mV. The same design with
the old two-pair input stage left seed 1 at -48 mV and seed 2 without an
operating point at tt and -40 C (scratch run, schematic).

At ss and -40 C seed 12 stopped 5 ns after ``enable`` with a time step too
small. Removing either start-up circuit (the inverter on ``vbn`` that pulled
``vbp`` down, or the one on VREG) let it run, so the bias kick was replaced
by ``Rstart`` as in the earlier regulator (commit 9ed75f2). On that commit
every seed starts at every corner and at both temperature ends.

.. list-table::
   :header-rows: 1

   * - Run on commit 9ed75f2
     - Seeds not started
     - Worst VREG error (mV)
     - Worst path difference (mV)
   * - tt, 25 C
     - 0
     - 7.00
     - 0.006
   * - tt, -40 C
     - 0
     - 6.91
     - 0.005
   * - tt, 125 C
     - 0
     - 8.03
     - 0.016
   * - ss, -40 C
     - 0
     - 6.99
     - 0.006
   * - ss, 125 C
     - 0
     - 8.52
     - 0.016
   * - ff, -40 C
     - 0
     - 6.81
     - 0.011
   * - ff, 125 C
     - 0
     - 7.53
     - 0.006

``tap_error_mv`` stays 1.114, 1.803 and 1.364 mV at tt, ss and ff. The runs
at the other temperature end print 2.499 mV (tt, 125 C) and 3.812 mV (ff,
125 C), which the calibration row does not judge. With the wire load doubled
only the seed runs were repeated, at ss and -40 C and at ff and 125 C (scratch
runs of the bench's seed function, netlist of bias and regulator alone): no
seed failed, with 8.6 and 7.4 mV of worst error.

The vco bench's small-signal deck, which holds 18 copies of the regulator,
finds no operating point at tt, ss or ff on commit 9ed75f2 (gmin and source
stepping fail and ngspice falls back to a transient operating point). At tt
it converged on the regulator of commit 890c88a with Ccomp at 1.2 pF and Cff
at 1.5 pF. The following copies of the ss deck of that run were tried, one
change each: both start-up circuits removed, the VREG kick removed, the mux
removed, the bias core as single gates, every amplifier stack as single
gates, and the earlier clamp devices. None converged. With the earlier
regulator and the new bias block the same deck converges, and the present
regulator converged once on the node sets of an earlier run. The cause is not
found, so the regulator rows of the vco bench at ss and ff are not confirmed.

Dropout was read from operating points of the regulator alone with 5 mA of
load and its input 80 mV below VDD (scratch decks, schematic). VREG sits 124,
148 and 111 mV below VDD at tt, ss and ff, against 105, 124 and 95 mV for the
regulator of commit cc9b02c. Neither holds 80 mV, because the amplifier takes
the pass gate only down to 0.27 to 0.37 V. A pass device of 5600 fins a gate
gives 93 mV at tt and 113 mV at ss.

Divider keepers at 20 nm
------------------------

The counters' keepers were limited by a 300 nm SRAM-flavour device, 4.1 uA
at tt and 0.35 V on the drain, and the load gates (80 nm), borrow and
decrement gates (40 nm) and retimer keepers (40 nm) were long as well. In
the first conversion every one of them became a single 20 nm gate, with the
SRAM threshold in place of the length and each keeper a pair of SRAM gates
(13.3 uA for the NMOS pair, 11 uA for the PMOS pair at tt). The ``divider``
bench at tt (``signoff sim signoff/skirl.toml divider --corner tt -j 1``,
commit 9e7d37d, schematic) then miscounted in its 3.5 GHz run. The first
instance gave 12 12 12 12 for N = 12 13 14 12, and the second 14 12 12 14
for 14 12 13 14. Read from that run, b0 and b1 of counter B never left 0
on a load, so the keepers held the old state against the one-fin stages
of counter B (about 22 uA of evaluate or output stack).

The keeper limits were then moved alone, in copies of that run's 3.5 GHz
deck cut to 20 ns with the same draws (scratch, schematic). Three SRAM gates
in each keeper of counter B gave 12 13 12 12 and 14 12 13 14, and four gave
12 13 14 12 and 14 12 13 14. The load, borrow and decrement gates were not
changed back, and the counts follow the keepers alone. Every keeper that
fights a stage (the PMOS keeper of the precharged node and both output
keepers) is now a stack of four SRAM gates in counter B and three in
counter A, whose stages have two fins. The NMOS keeper of the precharged
node acts only through the clocked evaluate foot, so it never fights the
precharge and stays a pair. This adds 12 device lines to counter A and 18
to counter B.

Divider reset skew over more seeds
----------------------------------

The ``divider`` and ``divider_release`` benches draw seeds 1 and 2 for their
two instances. The release run was also made with the seed pairs 3 and 4 up
to 11 and 12 at ss with 0.30 fF (scratch configurations that run
``python3 benches/divider.py --release --seeds K K+1``, commit 8a93089,
schematic). It gave a worst reset skew of 0.285, 0.435, 3.23, 8.87 and
3.51 ps for the pairs from 3 and 4 to 11 and 12, so the pair 9 and 10 is
over the 5 ps limit. The pairs 13 to 16 were not run.

The skew of that pair is the same at every release (8.83 to 8.87 ps), so it
is a delay difference between the two output paths and not a count. With
the retimer of commit cc9b02c (40 nm keepers) in place of the present one
and the same draws, it gives 8.83 to 8.86 ps, so the retimer's SRAM keepers
are not its cause. The circuits of cc9b02c as a whole give 2.60 ps for the
same seeds, but their retimer lines draw other values, because the draw
follows the netlist order and the counters before it have fewer lines. The
device group whose draw sets the skew has not been found yet, and the
judged rows, on seeds 1 and 2, do not see it.

Duty cycle on the 20 nm ring stage
----------------------------------

With every gate of the ring stage at 20 nm (commit 73efb16), each main
inverter device is a stack of two gates of ``m=2`` and each latch device one
gate of ``m=4``. A stack draws a shift for each of its gates, so a main
inverter device now averages two draws of 10.6 mV sigma, against one draw
before. The duty-cycle stretch row is still missed, by about as much as
before (``signoff sim signoff/skirl.toml phases --corner tt -j 1``,
schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - Duty-cycle error, N = 14 / N = 12 (%)
     - Spacing error, N = 14 / N = 12 (degrees)
   * - 40 nm ring, CI run of commit 09db0e6
     - 3.195 / 3.295
     - 8.603 / 8.581
   * - 20 nm ring, commit 152081e, 0.15 fF
     - 3.085 / 3.145
     - 8.853 / 9.080
   * - 20 nm ring, commit 152081e, 0.30 fF
     - 3.063 / 3.132
     - 8.764 / 9.048

The bench was then run at N = 14 with the draws kept in one device group
(``python3 benches/phases.py --ratios 14 --groups G`` in the corner
environment that signoff set for the phase bench at tt, commit e2bb759):

.. list-table::
   :header-rows: 1

   * - Devices given mismatch
     - Worst duty-cycle error (%)
     - Sigma of the 128 duty cycles (%)
     - Worst spacing error (degrees)
   * - Every group (the 0.15 fF run above)
     - 3.085
     - 1.03
     - 8.853
   * - Ring stages
     - 2.765
     - 0.89
     - 8.589
   * - Phase buffers
     - 1.710
     - 0.43
     - 3.743

The ring stages now carry most of the figure, and the nominal netlist adds
0.65 % at ``ph7`` before any draw. Splitting the same fins into more
parallel devices would lower the drawn sigma without adding area, because
the draw counts only ``m``, so that was not done. The row gates nothing, and
the duty-cycle corrector planned for each channel is what will meet it.

Settling run flat near lock
---------------------------

In the design review's row 26 the loop bench's settling run gave the same
charge per reference cycle (about -0.05 fC) for every phase error between
about -4 and +3.5 ps at tt, so it settled at the edge of that band
(4.97 ps) rather than at the detector and pump's zero-charge point. The run had a 10 ps maximum step and no
breakpoint on the behavioural divider's edges, so the detector's response
to a feedback edge a few ps from the reference fell inside one step.

A train of breakpoints 2 ps apart is now placed around every reference
edge. The window must also hold the detector's reset, which ends the UP and
DN pulses about 97 ps after the reference crossing at tt. The slope below
is the fitted charge per cycle against phase error within 5 ps of the
settled error, over the nominal pump current (14.44 uA at trim 5). All runs
are schematic, at tt, with the settling run's own ring and divider fits.

.. list-table::
   :header-rows: 1

   * - Breakpoint window around the reference source edge
     - Slope over Icp
     - Zero charge (ps)
     - Settled error (ps)
     - Settling run CPU (s)
     - Run
   * - -25 to +45 ps
     - 1.53
     - +1.77
     - +1.12
     - 711
     - ``signoff sim signoff/skirl.toml loop --corner tt -j 1``, commit 833e101
   * - -30 to +160 ps
     - 0.99
     - +2.51
     - +1.86
     - 900
     - the settling deck of that run alone, with the wider train
   * - -30 to +200 ps
     - 1.00
     - +2.49
     - +1.88
     - 902
     - ``signoff sim signoff/skirl.toml loop --corner tt -j 1``, commit 5187ef3

With the first window the reset fell among long steps, and the charge per
cycle curved with the error instead of following a line. The kept window
ends 200 ps after the edge to leave room for the slower reset at ss. The
model now takes the zero-charge point of the settling run as its offset, and
its error against that run is 4.76 % of the step at tt in the last run
above. At ff (the same command at ff, commit 8d87dff) the kept window gives
1.01 of Icp (17.60 uA against 17.48 uA), no charge at +0.92 ps, a settled
error of +0.79 ps and 4.62 % of model error. That run stalled at 15 ns with
the 10 ps maximum step and was repeated at 6 ps (947 s of CPU).

Cold start under mismatch at ss
-------------------------------

The model bench now starts the loop cold at the lowest and the highest
pump current of seeds 1 to 16, with the worst seed's path shift added to
the precharge error. The path shift is the VCTRL that the lock path (cal
low, VCTRL input) needs above the calibration tap (cal high, tap input) for
the same VREG, from a DC sweep of bias and regulator with each seed's
draw. A seed whose regulator does not follow its input at the lock points
is counted and left out, because it has no lock point to precharge to.

At ss the worst seed (seed 7) needs 26.1 mV more than the nominal netlist
at N = 14, so the precharge lands 28.1 mV from the lock point, and the
cold-start row is missed at every N (``signoff sim signoff/skirl.toml model
--corner ss -j 1``, commit 5187ef3, model with schematic block runs):

.. list-table::
   :header-rows: 1

   * - N
     - Lock time, lowest current (us)
     - Lock time, highest current (us)
   * - 12
     - 3.076
     - 3.064
   * - 13
     - 3.228
     - 3.216
   * - 14
     - 3.252
     - 3.240

To find the cause, the plant of N = 14 at the lowest current was started
again from that run with only the precharge error changed (RTL in Icarus,
scratch). The pump current moves the lock time by 0.012 us, and the
precharge error moves it by 0.32 us:

.. list-table::
   :header-rows: 1

   * - Precharge error (mV)
     - Lock time (us)
     - Settling after release (us)
   * - 5.77 (nominal offset and allowance)
     - 2.932
     - 0.964
   * - 15.0
     - 3.116
     - 1.148
   * - 28.1 (worst seed)
     - 3.252
     - 1.284

The row needs the precharge within about 9 mV of the lock point at every
seed, the 2 mV allowance included, or one path for calibration and lock, which is the bias and regulator change of the
design review's row 33. Six seeds at ss (2, 6, 8, 10, 12 and 14) and six
at tt (2, 5, 6, 8, 10 and 12) do not regulate on at least one path, with
VREG held near 0 V or pinned between 490 and 590 mV whatever the input. These are the
faults of the review's rows 32 and 33, and they are printed by the model
bench as ``path_unregulated_seeds``.

Regulator mux and the model's pole pair
---------------------------------------

The model bench fits the regulator's response from VCTRL to VREG with a
pole pair up to 500 MHz and stops when the fit departs by more than 3 % of
the gain. With the reference mux of the 20 nm regulator at 2 fins a side,
the model bench at ss stopped there (3.7 %, ``signoff sim signoff/skirl.toml
model --corner ss`` on the merged tree at commit 4953872, schematic).
The mux's on resistance, about 7 kOhm at ss and 125 C, and the input pair's
gate form a pole that the pair does not carry. The same AC deck with the mux
at 8 fins a side, and nothing else changed, fits within 1.2 %, with the
pole pair at 428 MHz against 394 MHz. The mux is now 8 fins a side. At 2
fins the off switch leaked 42 pA for one tap of difference at ss and 125 C
(scratch run), and four times that through the on switch moves the pair's
gate by well under a microvolt.

Precharge buffer with a steering servo
--------------------------------------

The bias diode, the reference amplifier tail and the precharge buffer are now
20 nm gates (commit cbfc70c). Every mirror off ``nbias`` is a stack of four
one-fin gates like the diode. The servo no longer sinks current from ``pg``
alone. Its output pair steers one bias unit between ``pg`` and ``pd1``, and the
load mirror turns current taken from ``pd1`` into current into ``pg``, so the
servo can lower the source current as well as raise it. The output source is
one gate of 80 fins. The figures below are from scratch decks on the netlist
of commit 7b4e6ab with each change (schematic).

The static error of ``vc1`` against its tap comes from operating points of the
bias block alone with ``precharge`` high and ``vc1`` unloaded, in mV at taps 2,
4 and 6. On the same decks the tree before the conversion gives 0.75, 1.11 and
0.55 at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
     - ff
   * - 1: steering tail of eight one-fin gates, source of 56 fins
     - -0.56, -0.74, -1.88
     - -1.89, -2.46, -5.77
     - -0.33, -0.42, -0.93
   * - 2: as 1 with a steering tail of four one-fin gates
     - -0.30, -0.42, -1.24
     - -1.20, -1.61, -3.96
     - -0.18, -0.24, -0.58
   * - 3: as 2 with the servo into ``pg`` alone, as before
     - 2.15, 3.30, 3.69
     - 3.32, 4.24, 1.32
     - 1.73, 2.61, 3.93
   * - 4: as 2 with two-fin tail gates
     - -0.16, -0.23, -0.79
     - -0.85, -1.10, -2.80
     - -0.09, -0.12, -0.35
   * - 5: as 4 with a source of 80 fins
     - 0.07, 0.13, 0.26
     - -0.30, -0.07, 0.08
     - 0.07, 0.08, 0.13
   * - 6: as 4 with a source of 112 fins
     - 0.28, 0.48, 1.29
     - 0.21, 1.03, 2.96
     - 0.20, 0.26, 0.59

The servo current and the source width each move the figure. Without
steering the fast path leaves ``vc1`` high at every tap, and the servo cannot
pull it down (change 3). With steering, a larger servo current and a source
wide enough to keep ``pg`` in range at tap 6 bring every tap within 0.3 mV.

Change 5, with the idle pull-up of ``sout`` described below, on the bench
(``signoff sim signoff/skirl.toml startup --corner tt -j 1``, commit bc87164,
schematic) gave ``tap_error_mv`` 4.255, all of it in
the tap 2 window. On the step from tap 4 down to tap 2 the servo swings
``sout`` from 0.36 V to 0.22 V while C1 slews, and it holds ``pg`` high for
about 35 ns after ``vc1`` reaches its tap, so ``vc1`` undershoots. That was
traced in a transient deck of the bias block and the loop filter, stepped
from tap 4 to tap 2 and on to tap 6 (scratch, schematic). Its worst error in
the window 40 ns after the tap 2 step, in mV:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
     - ff
   * - 5 with ``Cs`` at 50 fF
     - -4.27
     - not run
     - not run
   * - ``Cs`` at 200 fF
     - -5.32
     - not run
     - not run
   * - ``Cs`` at 20 fF
     - 0.46
     - -9.87
     - 0.07
   * - ``Cs`` at 10 fF
     - 0.21
     - -2.87
     - not run
   * - ``Cs`` at 3 fF
     - not run
     - 1.82
     - not run
   * - ``Cs`` at 3 fF and a one-fin steering tail
     - 0.10
     - 1.19
     - 0.05

The last row is the design. At 3 fF the servo rings once after the step and
has settled when the window opens. Two further copies at ss (``Cs`` at 5 fF,
and 10 fF with the one-fin tail) did not finish in that deck and were not
pursued.

With ``precharge`` low the operating point of change 5 was not found at ff
and -40 C, even with KLU and node shunts, while the tree before converges
there with them. The default solver fails at -40 C on both. Single-gate
servo loads or a single-gate servo pair cured it. The stacked servo is kept,
and ``sout`` is now pulled to vdd while idle (``Nsoff``), so that no servo
stack holds the whole supply. With that, the operating point with
``precharge`` low converges at tt, ss and ff at -40, 25 and 125 C with KLU and
node shunts (scratch decks, schematic).

The design of commit cbfc70c on the bench (``signoff sim
signoff/skirl.toml startup --corner C -j 1``, schematic) gives the figures
below. The tree before the conversion (commit 7b4e6ab) gave 1.117, 0.658 and
2.499 mV at tt and 25, -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Run
     - ``tap_error_mv``
     - Seeds not started
     - Path difference (mV)
   * - tt, 25 C
     - 0.340
     - 0
     - 0.006
   * - tt, -40 C
     - 0.299
     - 0
     - 0.005
   * - tt, 125 C
     - 0.619
     - 0
     - 0.013
   * - ss, 125 C
     - 1.596
     - 0
     - 0.013
   * - ss, -40 C
     - 0.808
     - 0
     - 0.006
   * - ss, -40 C, ``--at cwire=3e-16``
     - 0.897
     - 0
     - 0.005
   * - ff at -40 and 125 C, and ss at 125 C with ``--at cwire=3e-16``
     - no value
     - no value
     - no value

In the runs without a value the calibration sequence stops on a time step
too small about 70 to 110 ps after enable rises at 20 ns (trouble with node
``enable``), so the calibration row is not met at ff. The first 40 ns of that
run's ff deck were rerun with one change each (scratch, schematic). The bias
block of commit 7b4e6ab passes. Still failing were ``Cs`` at 50 fF,
``Nsoff`` back to an NMOS to vss, every mirror off ``nbias`` as one gate, the
servo into ``pg`` alone, a one-gate first pair, and KLU or node shunts on
their own. One-gate servo pairs and loads pass, and so do output sources of
56 and 64 fins. With 64 fins the ss deck at doubled wire load passes too, but
the static error at ss on tap 6 is -2.28 mV, and 72 fins fails again. A
one-gate servo pair with the stacked loads passes at ff but fails the ss
deck at doubled wire load. The cause of the stop is not found, so the
buffer stays pending at ff.

This buffer (commit cbfc70c) is not taken into the design, because it has no
figure at ff. The bias block keeps its earlier buffer, whose 16 devices stay
at 40 to 400 nm and on the pending list (``bias_gate_lengths``).

Stacked pump in the noise bench's divider ripple run
----------------------------------------------------

With the pump of eight-gate stacks (branch commit ea53e91) in the merged
tree, the noise bench at tt spent over 26 minutes in its divider ripple run
without finishing (``signoff sim signoff/skirl.toml noise --corner tt -j 1``
on commit 4953872, stopped by hand), against a bench time-out of 22 minutes.
That run holds the divider, the detector and the pump as the detector's load
from a ``uic`` start, with a 1 ps maximum step over 17.4 ns. The same deck
with the earlier pump, and nothing else changed, ran in 255 s (scratch,
schematic). Its first 2 ns took 43 s with the stacked pump, so the run slows
later, after the detector starts to switch the stacked sources. The stacked
pump also doubled the pump bench (Pump, 22 minutes at tt against 10) and
raised the model bench's seed runs, and with both the whole CI would have
come near its two-hour limit. The design therefore keeps the earlier pump
for now, with its 26 devices of 300 nm to 12 um on the pending list
(``charge_pump_gate_lengths``), and the stacked pump stays on its branch
until the ripple run is made to start from an operating point.


Time-outs and a stalled seed in the CI run of af114c9
-----------------------------------------------------

In the CI run of commit af114c9 on a clean clone the noise bench ran past
its 22-minute time-out at every corner, because under the load of the whole
run its ripple and divider runs took longer than the 10 minutes a corner of
the earlier CI runs, so the jitter rows had no figure. Every bench's
time-out was raised for a full machine (commit e6bd76e), from the wall times
of that run. In the same run the startup bench at tt and -40 C stopped when
the run of seed 3 stalled on its time step ("trouble with node enable", at
16 ns). That seed's deck from the run, alone, stalls with the default
tolerances and runs through with ``reltol=1e-4 abstol=1e-13``, with KLU and
node shunts as well, and with gear integration (scratch, schematic), so the
bench now repeats a stalled seed run at the tighter tolerances (commit
34bacaf). Seeds 4 to 16 at tt and -40 C did not run there, and no whole run
has been made since.


A longer step in the loop bench's settling run
----------------------------------------------

The settling run takes about 27 minutes of the loop bench's 48 at each
corner in a full CI run, so a longer step away from the reference edges was
tried on its tt deck from the CI run of commit af114c9 (scratch runs of that
deck alone, schematic). With a maximum step of 20, 30 or 40 ps outside the
2 ps breakpoints the run stalls on its time step at the first falling edge
of the behavioural divider ("trouble with node ref", 3.04 or 7.14 ns). With
breakpoints every 4 ps around every falling reference edge as well it stalls
40 ps past the end of the rising window at 5.24 ns, where the detector
resets after the first feedback edge of the 150 ps step, and with the first
twenty rising windows stretched to 400 ps it stalls at the divider's falling
edge at 7.15 ns. Gear integration at 40 ps stalls at 3.04 ns as well. The
breakpoints at a 4 ps pitch instead of 2 ps, with the 10 ps step, take 26 %
fewer points but move the charge slope near lock from 16.5 to 15.5 uA and
the settled error from 2.13 to 2.28 ps, so the detector's response near lock
is again partly lost in the step. The settling run keeps its 2 ps
breakpoints and its 10 ps step.


The model bench's regulator sweep at ff on another machine
----------------------------------------------------------

The landing CI run of commit 9af7db9 failed its C1 fault, because the model
bench at ff (-40 C) found no operating point for the regulator sweep at
divide by 13 ("Transient op failed, timestep too small", singular matrix at
a bias inverter's gate), so the peaking row gave no figure. The same sweep
failed here on the patched copy (``signoff sim ... model --corner ff``,
commit 9af7db9 with the fault's patch, schematic), where C1 at 7 pF moves the
ring runs' frequencies in the fourth digit and the sweep's start by 21 uV.
In that deck the C1 plate was held by a capacitor alone, with the precharge
switches off, so in DC it hung on the leakage of off devices, and below 0 C
the bench swept with 1 GOhm node shunts for that reason. Run by hand, the
failing deck converged with the filter's resistor from the plate to VCTRL
and no shunts (KLU or the default solver, within 10 nV of each other), and
failed again when the shunts were added back. The regulator's DC and AC
decks now hold the loop filter, as the loop does, and the sweep takes the
solvers in their normal order at every temperature. On commit 2ec620a the
model bench at ff needed no repeated solver at all (it had needed four for
the AC run at divide by 14), and the patched copy's peaking row gave
6.24 dB at ff, a catch.


A coarser step in the divider runs
----------------------------------

The divider bench spends most of its time in its three divider runs, whose
maximum step is a fiftieth of the clock period. Two coarser steps were tried
at tt (divider bench of commit 9af7db9 with only the step changed, scratch
runs, schematic), and neither is kept.

With 25 steps a cycle (11.4 ps at 3.5 GHz) the 3.5 GHz run stopped at
16.0 ns with "Timestep too small", trouble with node ``ph0``. That node is
driven through 500 Ohm into 20 fF, a time constant of 10 ps, which the step
then exceeds.

With 35 steps a cycle (8.2 ps at 3.5 GHz) every run went through, but the
figures moved far beyond their noise. The reset skew at 3.5 GHz went from
2.176 to 3.315 ps against its limit of 5 ps, the delay from 59.03 to
61.41 ps and the counter low rise from 8.48 to 5.96 mV. The release run at
100 steps a cycle (divider_release bench, tt, the same scratch setup) gives
a skew of 2.206 and 2.192 ps against 2.176 and 2.161 ps at 50 steps, so
50 steps a cycle hold the skew within 0.03 ps and 35 steps do not. The
divider runs keep 50 steps a cycle.

The ring run was tried on a 2 ps step instead of 1 ps (divider bench of
commit 057a126, tt, ss and ff, schematic). It saved about 35 s of CPU a
corner, but the ring maximum fell by 0.056 % at tt and 0.165 % at ff, and
with it the clock of the 1.1-times run, whose counter low rise then moved
from 10.17 to 10.47 mV at ff. The ring run keeps its 1 ps step, so the
divider and divider_release benches run the same decks as before and stay
near their former CPU.


Shorter holds in the oscillator runs
------------------------------------

The band runs of the vco bench hold each control level for 4.0 ns (4.4 ns
for the first) and measure the ring over the last 1.6 ns (2.0 ns). A shorter
hold was judged without new runs, from the band waveforms of the CI run of
commit af114c9 (schematic): up to the end of a shortened hold the waveform is
the same, so the window can be moved earlier in the stored run.

Moving the window 0.4 ns earlier changes the frequency of some band and level
by up to 0.28 % at tt and 1.6 % at ss against the present window, and at the
first level the frequency is still moving at the end of the hold. In band 3
at tt it changes by 0.42 % between windows ending 0.4 ns apart at the first
level and by at most 0.013 % at the later levels. In band 5 at ss it changes
by 0.79 % at the first level and by 0.09 to 0.2 % at the later ones. The
holds therefore stay as they are, and the bands keep most of the bench's CPU.
Note that the first level, which gives ``f_low_ghz`` and the band spans, is
read while the bias and regulator are still settling from the ``uic``
start.


Pump bench run time
-------------------

The pump bench's lock and transfer runs were made cheaper by a falling-edge
tick window of -20 to +60 ps in place of -40 to +150 ps, by a 100 ps maximum
step outside the windows, and by ending the default solver's operating point
search after gmin stepping (commit da5e2b6). A lock deck then takes 4552
transient iterations and 1751 time points in place of 5777 and 2378 (seed 1,
tt, 125 C). The attempts below were not taken. Each was a scratch run of the
bench's own lock deck (schematic, tt unless named, seed 1, the CI run of
af114c9 as the reference), with one setting changed, and each figure is set
against the same deck with a 1 ps tick train, four times finer.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Zero-charge offset (ps)
     - Spur (dBc)
     - Outcome
   * - 1 ps ticks, -40 C and 125 C
     - 6.669 and 2.111
     - -54.61 and -61.19
     - reference
   * - 4 ps ticks as before, -40 C and 125 C
     - 6.413 and 2.140
     - -54.58 and -61.12
     - the bench's own error
   * - 8 ps ticks, -40 C and 125 C
     - 6.443 and 2.384
     - -55.18 and -60.92
     - spur 0.6 dB from the reference at -40 C and offset 0.27 ps at 125 C
   * - 16 ps ticks, -40 C and 125 C
     - 6.446 and 1.908
     - -54.67 and -62.20
     - offset 0.2 ps and spur 1 dB from the reference at 125 C
   * - falling-edge window -10 to +30 ps, -40 C
     - none
     - none
     - stalled on its time step at 11.55 ns, 55 ps after a falling edge
   * - rising-edge window from -10 ps, -40 C
     - 6.784
     - -54.67
     - offset moved 0.35 ps from the bench's own
   * - rising-edge window to +110 ps, 125 C
     - 2.088
     - -61.05
     - UP pulse moved from 65.5 to 65.9 ps

The breakpoint train was also replaced by a 100 GHz sine of 0.1 V on an
isolated 1 pF capacitor, switched on over the same windows by a B-source
envelope, so that the charge error control holds the step near 1 ps without
breakpoints. Seed 1 needed 1070 time points instead of 1751 and came within
0.10 ps of the reference at -40 C (6.571 ps) and 0.01 ps at 125 C (2.101 ps),
and seed 16 at ss and -40 C within 0.08 ps (18.497 against 18.581 ps). It
saved no CPU, because about a fifth of its time points were rejected and each
took more Newton iterations (4067 transient iterations against 4552 for seed
1 at 125 C, 17.3 s against 21.4 s of CPU). The whole bench at tt took 633
and 612 s of simulation CPU at -40 and 125 C against 521 and 516 s for commit
a3afb69, but the shared machine's load alone moves that figure by half (the
same decks at tt and 125 C took 516 s and 764 s at different times). The
transfer run's slope departure at -40 C rose from 35.25 to 44.57 %. It was
not taken.

The oscillator gain run was tried with holds of 3 ns in place of 4 ns. The
first control level had not settled by its measurement window (4.159 GHz at
446.1 mV against 4.075 GHz at 443.4 mV), and Kvco fell from 24.05 to
23.59 GHz/V (scratch run at tt and -40 C), so the holds stay at 4 ns. The same
run with the filter resistor between VCTRL and the C1 plate (``Rfilter``,
with the plate started at VCTRL) loads the 1 kOhm control source with C1, so
the second control level sat 11 mV low through its whole hold (VREG 474.1
against 484.9 mV), the ring load rose from 407 to 421 Ohm and Kvco from 24.05
to 24.27 GHz/V. That deck starts from ``uic`` and solves no operating point,
so the floating plate holds no convergence hazard there, and it keeps its
plate capacitor alone.

Each lock and transfer run was also started at the solver that had served the
run before it (commit a3afb69), which saves the failed default search of most
seeds at -40 C. It moved figures, because the seeds that the default solver
serves were then run with node shunts. At ff and -40 C seeds 4, 8 to 11 and 13
to 16 moved by +1.46 to +1.60 ps (seed 8 from 8.61 to 10.16 ps) and the
transfer's zero-charge offset from 2.225 to 3.605 ps, and at tt and -40 C
seeds 9 and 10 moved by +1.8 and +2.0 ps (signoff sim at ff and tt, commit
a3afb69). Every run starts at the default solver again (commit da5e2b6).

Node shunts at -40 C
--------------------

At -40 C the default solver finds no operating point for most seeds, and the
lock runs move on to KLU with 1 GOhm node shunts (``rshunt=1e9``). Those shunts
move the figures. Seed 1 at tt and -40 C gives a zero-charge offset of 6.43 ps
and a spur of -54.6 dBc with them, and 4.47 ps and -56.8 dBc with
``rshunt=1e12``. Seeds 9 and 10, whose operating points the default solver
finds by dynamic gmin stepping, give -0.36 and -0.05 ps that way (CI run of
af114c9) and +1.41 and +1.98 ps with the shunts (signoff sim at tt, commit
a3afb69). The default solver's operating point of seed 9 is not robust
either, because it fails when the ring load of the deck moves from 406.502 to
407 Ohm. KLU without shunts and KLU with ``rshunt=1e12`` found no operating
point for seed 9 (scratch runs), so the bench keeps its solvers, and the
seeds that the default solver cannot serve at -40 C are judged with the
shunts. A solver that converges at -40 C without shunts would move most -40 C
static phase errors by about -2 ps and remains to be found.


Noise bench run time
--------------------

The noise bench took 874 s of CPU at tt on 9af7db9 (signoff sim, one run on
a shared machine, schematic), of which the kick run and its reference took
321 s, the frozen-point noise deck 71 s, the ring ripple run 119 s and the
divider ripple run and its probe 256 s. The aim was 40 % of that at every
corner. Its cheaper form (commits 209cf95 to bdda8b3) solves the frozen
points from one operating point, spaces the kicks a cycle apart and runs the
settling lead once. The attempts below were tried at tt on the bench's own
decks (scratch, schematic) and left out, because they moved a printed figure
by more than its numerical error or saved no CPU. Where a figure's error is
given, it is taken against a run of the same deck at a 0.5 ps maximum step.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
     - Reference
     - Kept
   * - Kick run and reference at a 2 ps maximum step instead of 1 ps
     - sensitivities 1.90 rad/pC rms from the 0.5 ps run (ground), 2.49 rad/pC
       (VREG), against 0.59 and 0.43 at 1 ps, ISF mean from ground 0.77
       mrad/fC, against 1.01 at 1 ps and 0.79 at 0.5 ps
     - 0.5 ps kick runs
     - 1 ps
   * - The same with the kick breakpoints at zero current in the reference, so
       that both runs take the same steps
     - 1.85 and 2.40 rad/pC
     - 0.5 ps kick runs
     - 1 ps, no dummy kicks
   * - Ring ripple run at a 5 ps maximum step instead of 3 ps
     - 132 s of CPU against 119 s (11,211 steps against 18,677, more Newton
       iterations a step), ring gain 3.907 against 3.882 rad/V, PSR -46.46
       against -46.30 dB
     - 3 ps run of 9af7db9
     - 3 ps
   * - Ring ripple run at 4 ps
     - ring gain 3.914 rad/V, PSR -46.31 dB, about 15 % less CPU on a loaded
       machine
     - 3 ps run of 9af7db9
     - 3 ps
   * - Ring ripple run from the settled lead state with 2 ns of settling
       instead of 6 ns from the operating point
     - ring gain 4.162 rad/V against 3.882 rad/V, PSR -46.37 dB
     - 3 ps run of 9af7db9
     - 6 ns from the operating point
   * - Divider ripple run at a 2 ps maximum step instead of 1 ps
     - 158 s against 235 s of CPU, delay 48.16 ps against 47.95 ps (0.5 ps run
       47.92 ps), delay gain 207.6 against 212.7 ps/V (211.0 ps/V), input
       slopes 1 to 4 % low
     - 0.5 ps divider run
     - 1 ps
   * - The same with ``trtol=1``
     - the same figures and steps, since the maximum step alone sets the step
       there
     - 0.5 ps divider run
     - 1 ps
   * - All four frozen points in one deck seeded from the first point's state
     - the point where the buffer outputs of ph0 and ph4 flip still took about
       a thousand gmin iterations for each analysis, 30 s against 68 s
     - noise by device of 9af7db9
     - a deck for each point, its buffer outputs seeded

The ring ripple run with the shorter settling is the one case in which the
figure moved by several percent. It was not run long enough to say which of
the two settlings is nearer the ripple's steady state, so the bench keeps the
settling it had. The ring ripple and divider ripple runs now make up most of
the bench's CPU, and neither has a shorter form that keeps its figures, so
the 40 % aim is not met.

The CI run of af114c9 gives the only other runs at a comparable load, where
its ring runs took about as long as they do now. Against it the kick runs
take 60 % of their CPU at every corner (368 s against 619 s at ff, signoff
sim on bdda8b3 and 9ffa62d, schematic) and the frozen-point decks 12 to 25 %
(20 s against 167 s at ff). The ripple runs did not finish in that CI run.

At ss the new kick spacing moved the 40 sensitivities by 1.3 rad/pC rms from
those of the two-cycle spacing in that CI run, against 0.2 to 0.3 rad/pC at
tt. A 0.5 ps run of the new spacing at ss is within 0.5 rad/pC of the 1 ps
run, so the move is not step noise. It may be a recovery from each kick that
is slower at 125 C than at 25 C. It moves ``noise.jitter_rms_ps`` at ss by
0.002 ps (3.7375 ps with the sensitivities of the CI run, 3.7392 ps with
the new ones, every other input the same). No 0.5 ps run of the two-cycle
spacing at ss was made, so it is not known which spacing is nearer the
sensitivity of a single kick.

At ff the bench now gets past the kick, frozen-point, pump and ripple runs,
which the CI run of af114c9 never reached there, and then fails in its
divider ripple run (signoff sim on 9ffa62d, schematic). The probe's first
``fdiv`` edge comes at 1.008 ns, but the next one follows it by 15 oscillator
cycles (4.286 ns) instead of 14, and only the later ones come every 4 ns. The
reference edges, placed a reference period apart from the first edge, are
then 286 ps early for DN, and the bench stops with "no edge within 150 ps
after 5.008 ns". The divider deck and the code that builds it are those of
9af7db9, so that commit fails there in the same way. The probe deck run on
to 5.6 ns (scratch, schematic, ff) gives the same two edges, so the longer
first cycle comes from the divider after its release at ff and not from the
short first reference pulse of the ripple deck. The jitter and supply rows
have no figure at ff until the bench places its reference edges from a
later ``fdiv`` edge or the divider's first cycle is mended.


The noise bench's divider released from a uic start
---------------------------------------------------

At ff the noise bench stopped in its divider ripple run ("no edge within
150 ps after 5.008 ns"), because the divider's first period after release
was 15 oscillator cycles instead of 14. That deck starts from ``uic`` and
released the divider 0.2 ns after the clock started, so its counters left
reset from no settled state. The same deck at ff with the divider clocked
for 2 ns in reset and the releasing reference edge at 2.3 ns, as in the loop
bench's divider run, gives its first ``fdiv`` edge 1.65 ns after that edge
(scratch run, schematic), against 1.585 ns in the loop bench at tt. The
noise bench now releases the divider that way. At tt (``signoff sim ...
noise --corner tt``, commit a8108fb, schematic) the divider delay stays at
47.9 ps, and the delay's gain on the ripple moves from 212.7 to 134.7 ps/V,
so ``supply_tie_pp_ps`` moves from 1.143 to 1.413 ps (at most 8 ps). That
gain is fitted to five edges over a third of the ripple's period, which the
later release moves along the ripple, so its change is partly the fit's own.


The transistor run's last cycle at ff on a 2 ps ring fit
--------------------------------------------------------

With the ring and divider runs of the loop bench on a 2 ps step (commit
2ec620a), the CI run of commit 41b4170 on a clean clone missed
``lock_sign_corners`` at ff with one sign error. Its ten transistor cycles
at ff fall from 28.6 to 4.6 ps of phase error, with 0.448, 0.388, 0.315,
0.249, 0.188, 0.140, 0.095, 0.057, 0.024 and -0.004 fC into the filter. A
line through those charges crosses zero at about +4.8 ps, so the whole PLL
on transistors balances its pump there, and the tenth cycle lands on that
point, where the charge has no sign to judge. The settling run, whose ring
and divider are behavioural, puts the same point at +2.22 ps. The rule
counts a cycle whose charge does not oppose the error from zero, so any
cycle between zero and +4.8 ps can read as wrong. On the 1 ps step of the
CI run of commit af114c9 the same run gave no sign error at ff, and the
2 ps fit moved the ring's frequencies by 0.03 % and the divider delay by
0.2 ps, enough to move the tenth cycle across that point. The ring and
divider runs are back on their 1 ps step (commit f7aeecb), and the loop
bench at ff on that tree (``signoff sim ... loop --corner ff``, schematic)
gives no sign error again, its ten cycles falling from 28.6 to 9.2 ps with
0.45 to 0.09 fC. That margin is not the loop's own. The transistor run
steps at 2 ps, so its ring runs 0.03 % below the 1 ps fit from which the
settled VCTRL comes, about 1.1 ps of phase a reference cycle, and that drift
holds the error above the balance point for the ten cycles. On the 2 ps
fit, which matches the transistor run, the loop reaches its balance point in
the tenth cycle. A sign rule that judges each cycle against the loop's own
balance point, or a run whose cycles stay clear of it, is still to be made.


The model bench's seed pump currents at ff
------------------------------------------

With the ring and divider runs back on their 1 ps step, the model bench at
ff found no operating point for the pump current run of seed 8 at trim 6
and 511 mV ("Timestep too small", trouble with node trim3; ``signoff sim
... model --corner ff`` on commit adcbf8e, schematic). Its deck from that
run converged when seeded with the nominal run's node voltages, to 20.07 uA
up and 20.51 uA down, as the pump bench seeds its own seed runs. The model
bench now starts every seed's pump current run from the nominal run's
operating point at the same trim and VCTRL (commit ce9b590).


The pump bench at ss and -40 C with the wire load doubled
---------------------------------------------------------

With the wire load doubled (``signoff sim signoff/skirl.toml pump --corner
ss --at temp=-40 --at cwire=3e-16``, commit f743c0c, schematic) the worst
seed's static phase error is 20.02 ps (seed 16, then seed 8 at 19.19 ps),
over the 20 ps limit, against 18.41 ps at 0.15 fF in the CI run of commit
41b4170 and 15.02 ps at 0.30 fF on commit 58f159f, before the 20 nm
conversion of the detector, regulator and bias amplifier. Every seed of
that run found no operating point with the default solver and ran with
1 GOhm node shunts, which move a seed's zero-charge offset by about +2 ps
(Node shunts at -40 C), so part of the figure is the solver's own. The
bench then stopped in its transfer run, which stalled on its time step at
25.7 ns ("trouble with node enable") with every solver, so the run gave no
row figure. Neither cause was separated in this run, and the row at 0.30 fF
stays open on the pending list.


Precharge buffer at 20 nm gates, servo removed
-----------------------------------------------

The precharge buffer, the bias diode ``Nbdio`` and the reference tail
``Nrt`` now have 20 nm gates. The buffer is its fast path alone, with no
servo: the input pair and loads are single gates, the tail, the sink and
the bias diode are two-gate stacks of one-fin units, and the output source
is a two-gate stack of 168 fins a gate. ``Rbias`` is 240 kOhm, so the
two-gate diode keeps the unit current of the 200 nm diode (1.59 uA at tt
against 1.57 uA, 1.27 against 1.19 uA at ss, 2.12 against 2.16 uA at ff).
The block has 80 device lines, against 86 before. The attempts that led
there are below. Unless a run is named, each figure is the error of
``vc1`` against ``vlevel`` in mV from an operating point of the bias block
alone with ``precharge`` high, ``vlevel`` held at the ideal tap through
1 kOhm and ``vc1`` unloaded (scratch decks on the circuits of commit
cf7da1a with the buffer changed, schematic), at taps 2, 4 and 6.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ff
   * - 1: fast path at 20 nm gates as above, the servo's output device
       removed, source 72 fins a gate, bias diode on 200 kOhm
     - -10.0, -12.9, -25.5
     - -17.0, -24.8, -46.7
     - -7.5, -8.9, -16.4
   * - 2: as 1 with a 96-fin source
     - -6.0, -7.1, -12.5
     - -9.7, -12.8, -24.5
     - -4.7, -5.3, -8.2
   * - 3: as 1 with a 128-fin source
     - -2.8, -3.2, -5.2
     - -4.3, -5.3, -10.4
     - -2.3, -2.5, -3.6
   * - 4: as 3 with a servo that can add and remove source current, its
       output and mirror node driving a trim pair that steers a four-unit
       tail between ``pd1`` and ``pg``, servo pair and loads three-gate
       stacks
     - 0.02, 0.03, 0.04
     - -0.33, -0.28, -0.53
     - 0.02, 0.02, 0.01
   * - 5: as 4 with single-gate servo pair and loads
     - 0.09, 0.10, 0.08
     - -0.01, 0.01, -0.36
     - 0.05, 0.05, 0.04
   * - 6: as 1 with a 160-fin source
     - -0.66, -0.72, -1.38
     - -0.70, -0.94, -3.13
     - -0.68, -0.75, -1.12
   * - 7: as 1 with a 176-fin source (commit 0141a75)
     - 0.18, 0.23, -0.06
     - 0.70, 0.70, -0.61
     - -0.06, -0.07, -0.23
   * - 8: as 1 with a 192-fin source
     - 0.92, 1.04, 1.04
     - 1.92, 2.10, 1.47
     - 0.49, 0.53, 0.52
   * - 9: as 1 with a 168-fin source and the bias diode on 240 kOhm
       (commit 3c4732e)
     - -0.13, -0.14, -0.46
     - 0.27, 0.18, -0.98
     - -0.31, -0.35, -0.55

Attempt 4 holds 0.53 mV at every corner and at both temperature ends (its
trim tail at two units leaves -1.72 mV and at eight units 1.29 mV), but it
has no operating point at -40 C with ``precharge`` low at tt, ss or ff
(gmin and source stepping fail). Three-gate stacks in the servo pair alone
or in its loads alone are enough to lose it at ss and ff. Attempt 5 finds
every operating point with ``precharge`` low at -40, 25 and 125 C, but the
startup bench on that tree (``signoff sim signoff/skirl.toml startup
--corner C -j 1``, not committed, schematic) gives ``tap_error_mv`` 0.342
at tt and 14.406 at ss, in the tap 2 window. There ``vc1`` undershoots the
tap by 19 mV 30 ns after the step from tap 4, and at tt it overshoots tap 6
by 23 mV. On a scratch transient of the block with the loop filter (tap 4
to tap 2 to tap 6, schematic) the ringing follows the servo's output
capacitor, which was the one part moved: 100, 200 and 500 fF in place of
50 fF leave 13.5, 9.7 and 5.0 mV in the windows at ss. A small capacitor
puts the servo's gain inside the fast path's crossover, and a large one
lets the servo wind up during the slew and recover inside the window. With
the trim pair removed the same deck settles to the fast path's own error
within 60 ns.

So the servo was dropped and the source was widened. The error of the fast
path follows the ratio of source width to sink current, and a wider source
needs less gate drive. At ss the 72-fin source runs at 0.396 V of gate
drive at tap 2 and 0.413 V at tap 6, while the 168-fin source runs at
0.287 and 0.297 V, so the first stage has less to move from tap to tap.
Attempt 7 gives ``tap_error_mv`` 0.342 at tt and 1.102 at ss in the startup
bench (commit 0141a75, schematic). Its two-gate diode on 200 kOhm carries
1.86 uA at tt, so ``Rbias`` was raised to keep the unit current, and the
source was narrowed to 168 fins to center the error again (attempt 9).

For attempt 9 over the temperature range, in mV at taps 2, 4 and 6 on the
same decks:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 25 C
     - 125 C
   * - tt
     - -0.29, -0.28, -0.43
     - -0.13, -0.14, -0.46
     - 0.41, 0.25, -0.83
   * - ss
     - -0.32, -0.23, -0.34
     - not run
     - 0.27, 0.18, -0.98
   * - ff
     - -0.31, -0.35, -0.55
     - not run
     - 0.46, 0.26, -0.79

The buffer of main gives 2.21 mV at tt and 3.51 mV at ff at 125 C on the
same decks. Every operating point of attempt 9 with ``precharge`` low at
-40, 25 and 125 C is found by the default solver at tt, ss and ff.

On commit 3c4732e (``signoff sim signoff/skirl.toml BENCH --corner C -j 1``,
schematic) the startup bench gives ``tap_error_mv`` 0.461, 0.968 and 0.567
at tt, ss and ff, against 1.114, 1.803 and 1.364 in the CI run of commit
41b4170, and ``lock_level_error_mv`` 0.131, 0.184 and 0.286. With
``--at cwire=3e-16`` it gives 0.461, 0.960 and 0.567. At the other
temperature end (``--at temp=-40`` or ``--at temp=125``) it gives 0.458 at
tt and -40 C, 0.696 at tt and 125 C, 0.363 at ss and -40 C and 0.765 at ff
and 125 C, where main printed 2.499 (tt, 125 C) and 3.812 mV (ff, 125 C).
The startup seed
bench starts every seed at every corner and at both temperature ends, at
0.15 and 0.30 fF, with path differences of 0.027 mV at most. At tt the vco
bench gives the figures of main (1.0601 and 6.055 GHz, 92.52 % of overlap).

The pump bench at tt gives the same figures as main for 14 of the 16 seeds
at -40 C, within 0.01 ps, and a worst static phase error of 13.573 ps.
Seeds 9 and 10 lose the default solver's operating point at -40 C, and
their runs with 1 GOhm node shunts give 1.412 and 1.982 ps against 0.397
and 0.044 ps on main (Node shunts at -40 C). The cause was looked for on
operating points of that bench's seed 9 deck at tt and -40 C, with groups
of the new bias block put into the bias block of main one at a time (scratch
decks, schematic). The reference tail alone keeps the operating point, but
the bias diode and ``Rbias`` alone lose it, and so does the new buffer
alone. Putting back any one of the old source, sink, tail, input stage or
servo into the new buffer does not restore it, nor does 200 kOhm on
``Rbias``. ngspice reports a singular matrix at the internal nodes of the
filter switches ``Nvcn`` and ``Nvcp``, which did not change. No single part
of the block was found to cause it, which fits the fragile operating point
of seed 9 noted under Node shunts at -40 C. The same bench's transfer run at
-40 C goes the other way: main needs the node shunts there and gives a
zero-charge offset of 5.074 ps, while the new block is served by the
default solver and gives 3.163 ps. At 125 C the phase and spur figures of
the pump bench are within 0.01 ps and 0.05 dB of main (worst static phase
error 12.558 ps against 12.552 ps, worst spur -60.72 against -60.75 dBc).


The charge pump on 20 nm gates
------------------------------

The pump of commit 7ce21f0 has every device at ``l=20n`` and no stack over
four gates, in 89 device lines against 44 before (``python3 skirl/gates.py``).
Its mirrors run in weak inversion, where gm/Id stays near its limit at any
density, so a gate line's current error is gm/Id times its draw of
15 mV / sqrt(m), and a stack of k gates averages k draws. Matching therefore
comes from m and from the gate count, and the gate count is set by the
lowest gate voltage that each mirror can stand at ff and 125 C. A 1.1 uA unit
is 64 fins of a four-gate NMOS stack or of a three-gate PMOS stack. Each sink
has a one-gate cascode at the density of the diode's own cascode, so every
sink drain sits at the diode voltage at every trim and over the window. The
sources have no cascode, because the gate-line amplifier holds the replica at
VCTRL, and the amplifier now drives the source gate line itself, with its
dominant pole there. Broken at the gate of ``Nla`` (AC, scratch, schematic),
the gate-line loop crosses over at 3.4 to 9.2 MHz with 69 to 83 degrees of
margin at tt, ss and ff, both temperature ends and both ends of the window.

Two attempts were changed before the bench runs. Each figure comes from the
bench's own current deck or an idle transient of the pump with its bias
(scratch, schematic, nominal netlist unless seeds are named):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
     - Cause and change
   * - One cascode shared by the sinks, above the trim switches
     - at ff and 125 C the DN current at trim 0 lay 3.3 % further above
       nominal than at trim 8 (8.53 % against 5.22 %)
     - the shared cascode's gate voltage falls with the trim current, which
       raises the sink drains, and at 0.11 V these sit where a weak-inversion
       device is not yet saturated. One cascode a sink left 1.45 %, which is
       the off trim switches' leakage, as before the conversion (1.35 %).
   * - Replica buffer pair of one gate and 2048 fins, loads of two gates and
       2048 fins
     - ``rep`` 3.4 mV above VCTRL at tt and 25 C and 19.8 mV at ff and 125 C
     - a sweep of one stack at ff and 125 C puts the load diode near 45 mV
       at 11 nA a fin, below the four thermal voltages that a device in weak
       inversion needs to saturate, so the diode and its copy carry different
       currents. Pair and loads of four gates at 92 and 122 nA a fin give
       +1.56, -0.10 and -0.53 mV at ff and 125 C, tt and 25 C, and ss and
       -40 C.

In the pump bench's current runs at tt and -40 C the spread over seeds 1 to
16 at trim 8 is 3.71 % against 4.12 % for commit cf7da1a, and the window
error at trim 8 is 0.79 % against 0.37 % (commits 8e3a9be and cf7da1a,
schematic).

At -40 C most lock runs still find no operating point with the default
solver and run with node shunts, as before. The pump is not the cause. The
lock deck of seed 1 at tt and -40 C, with the draws of the pump alone,
converges by dynamic gmin stepping, and with the draws of every block but
the pump it fails as the full draw does (scratch runs of the bench's deck,
commit 7ce21f0, schematic).

With the wire load doubled at ss and -40 C, the lock run of seed 7 stalled
on its time step with every solver (11.58 ns with the last, 5.68 ns with
KLU and node shunts, "trouble with node enable"), each time 16 to 40 ps
after a breakpoint window had closed. The UP pulse lasts 85 to 88 ps there,
so the detector's reset still settled when the rising-edge window ended at
140 ps. With the window held to 200 ps the same deck ran (KLU and node
shunts, scratch), so the bench now holds it there (commit 8e3a9be).

The pump bench then gives, as the worst of seeds 1 to 16 (``signoff sim
signoff/skirl.toml pump --corner C --at temp=T -j 1``, with and without
``--at cwire=3e-16``, commit 8e3a9be, schematic). The transfer offset is the
nominal netlist's zero-charge offset at 0.15 fF:

.. list-table::
   :header-rows: 1

   * - Corner
     - Static phase error, 0.15 fF (ps)
     - Static phase error, 0.30 fF (ps)
     - Reference spur, worst of both loads (dBc)
     - Transfer offset (ps)
   * - tt, -40 C
     - 13.29
     - 14.23
     - -54.14
     - +2.77
   * - tt, 125 C
     - 8.68
     - 9.29
     - -61.15
     - -2.14
   * - ss, -40 C
     - 15.86
     - 17.30
     - -55.18
     - +4.93
   * - ss, 125 C
     - 9.52
     - 10.21
     - -62.21
     - -1.64
   * - ff, -40 C
     - 9.36
     - 11.60
     - -54.88
     - +3.06
   * - ff, 125 C
     - 7.40
     - 7.89
     - -62.00
     - -2.07

The CI run of commit 41b4170 gave 13.57, 18.41 and 12.03 ps at tt, ss and
ff, and at ss and -40 C with 0.30 fF commit f743c0c gave 20.02 ps and no
transfer figure. Every lock run at ss and -40 C still ran with node shunts,
and the transfer run there completed with KLU and node shunts. At tt the
bench took 977 and 772 s of wall time at -40 and 125 C (942 and 739 s of
simulation CPU) against 976 and 706 s (861 and 698 s) for commit cf7da1a in
the same worktree on the same shared machine, and 1238 s at ss and -40 C with
0.30 fF, its longest run, so its time-out stays.

With this pump the other benches at tt hold their rows (``signoff sim
signoff/skirl.toml BENCH --corner tt -j 1``, schematic, and model estimates
for the noise bench). The noise and loop benches ran on commit 7ce21f0 and
the others on commit 8e3a9be, which differ only in the pump bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Wall time (s)
   * - noise
     - jitter 3.03 ps, supply TIE 1.44 ps, pump share 0.63 ps,
       ``cpu_divider_ripple_s`` 358, ``cpu_total_s`` 1316
     - 1364
   * - loop
     - settled error 0.655 ps, model error 5.45 %, no count or sign errors,
       2.476 mW, ``cpu_settle_0_s`` 1425, ``cpu_lock_0_s`` 655
     - 2512
   * - model
     - cold start 2.692 us, bandwidth 9.31 to 10.49 MHz, peaking 0.713 dB
       at most, 600 s of simulation CPU
     - 611
   * - startup
     - tap error 1.117 mV, 180 s of simulation CPU
     - 185
   * - startup_seeds, -40 and 125 C
     - no seed left unstarted, path difference 0.014 and 0.027 mV
     - 32 and 29

The CI run of commit 41b4170 gave a jitter of 2.99 ps with a pump share of
0.40 ps, 330 s for the divider ripple run, and 2737, 1544, 485 and 158 s for
the loop, noise, model and startup benches at tt. A copy of commit cf7da1a
run on the same machine gave the same cold start (2.692 us), bandwidths of
9.28 to 10.39 MHz, 0.715 dB of peaking at most and 1.114 mV of tap error,
in 559 s for the model bench and 136 s for the startup bench, whose
calibration sequence holds the pump throughout. No run has separated the
cause of the larger pump share. The mirrors now run in weak inversion, where
gm/Id, and with it a mirror's noise current for its bias current, is at its
largest, which is the likely cause.



A step guide in the loop bench's settling run
---------------------------------------------

The settling run's 2 ps breakpoints make ngspice restart at first order with
a tenth of their spacing after each one, so the run takes about 440 points in
the 200 ps after every reference edge and 360 more at the 10 ps step, 895 a
reference cycle. In place of the breakpoints a step guide was tried: six
behavioural sources, each driving a windowed sinusoid onto a 1 pF testbench
capacitor, whose charge the truncation control follows with a step of about
an eighth of the sinusoid's period (``edge_guide`` in ``skirl/run.py`` at
commit 5e1e6c2, with its unit tests). A fine window from 30 ps before to
200 ps after each reference source edge asked for 0.8 ps. Coarse windows
from -100 to +500 ps and from 1.8 to 2.4 ns after each edge asked for 10 ps,
and the step between the windows was longer. The settling run keeps its
breakpoints, because the guide stalled at ff.

The candidates were first run on the first 120 ns of the settling deck from
the CI run of commit 41b4170 at tt, alone and with that run's fits
(scratch, schematic). The deck with its breakpoints took 255 s of CPU and
26,890 points there.

- One guide source took the points to 15,059 and the CPU to 198 s, but the
  step swung through each period of the sinusoid and 22 % of the time points
  were rejected. On the guide alone one phase rejects a third of the points
  and six phases about a twentieth, so six were used.
- A guide step of 15 to 20 ps in the coarse window after the edge stalled at
  5.23 or 5.25 ns ("trouble with node ref"), where the detector resets after
  the first feedback edge of the 150 ps step. With 10 ps there it ran
  through, with a 40 ps step between the windows.
- Six phases, 0.8 ps, 10 ps and 40 ps took 156 s and 13,569 points, and its
  phase error stayed within 0.56 ps of the deck with breakpoints in every
  cycle.

The whole settling decks of that CI run were then run alone with the guide
(scratch, schematic), and the whole bench with the 40 ps step
(``signoff sim signoff/skirl.toml loop --corner tt -j 1``, commit c61d3db,
schematic). The CI figures are those of the CI run of 41b4170.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Settling CPU (s)
     - Points
     - Phase error (ps)
     - Settled error (ps)
     - Zero charge (ps)
     - Charge slope (uA)
   * - CI run of 41b4170, breakpoints
     - tt / ss / ff
     - 1232 / 1244 / 1229
     - 143,189 / 143,189 / 143,193
     - 2.200 / 2.961 / 2.130
     - 2.133 / -2.871 / 2.111
     - 2.733 / -1.647 / 2.223
     - 16.51 / 15.41 / 19.71
   * - Its tt and ss decks alone, breakpoints
     - tt / ss
     - 1108 / 1241
     - 143,189 / 143,189
     - 2.201 / 2.961
     - 2.133 / -2.871
     - 2.733 / -1.647
     - 16.51 / 15.41
   * - Bench, 40 ps between the windows, commit c61d3db
     - tt / ss
     - 769 / 744
     - 72,152 / 72,152
     - 2.245 / 2.936
     - 2.181 / -2.848
     - 2.765 / -1.707
     - 16.38 / 16.17
   * - CI ss deck, 40 ps between the windows
     - ss
     - 631
     - 72,152
     - 2.934
     - -2.845
     - -1.699
     - 16.17
   * - The same with a 0.5 ps fine window
     - ss
     - 960
     - 97,748
     - 2.952
     - -2.865
     - -1.688
     - 16.00
   * - The same with 0.8 ps and a 10 ps step between the windows
     - ss
     - 951
     - 107,438
     - 2.951
     - -2.863
     - -1.652
     - 15.53
   * - CI decks, 20 ps between the windows, commit 5e1e6c2
     - tt / ss
     - 790 / 888
     - 85,507 / 85,505
     - 2.246 / 2.954
     - 2.182 / -2.864
     - 2.768 / -1.644
     - 16.36 / 15.42

With the 40 ps step the charge slope at ss moved by 4.9 % from the CI run,
over the 3 % allowed. The same ss deck with a finer window moved it by
3.8 %, and with a 10 ps step between the windows by 0.8 %, so the cause is
the step between the windows and not the fine window. With 40 ps, the
cycles more than 6 ps from lock at ss deliver about 0.003 fC more charge than
the line through the CI run's cycles. A 20 ps step between the windows
brought every settling figure within 0.05 ps and the slope within 0.9 % of
the CI run at tt and ss. Side by side with the tt deck on its breakpoints
it took 28.7 % less CPU (790 against 1108 s) and 26.6 % fewer Newton
iterations (248,561 against 338,794), and at ss 28.4 % less CPU (888
against 1241 s) and 26.4 % fewer iterations. About a sixth of its time
points were still rejected.

At ff the same 20 ps deck stalled at 539.04 ns ("trouble with node ref"),
about 40 ps after a falling reference edge and inside the coarse window, after
667 s of CPU. The bench would then repeat the whole run at 10 ps, and the
same ff deck with a 10 ps step between the windows stalled in the same way
at 135.03 ns, about 30 ps after a falling reference edge, after 250 s. The
deck with its breakpoints runs through at 10 ps at ff. A few breakpoints
after each falling edge, with the guide elsewhere, were not tried, so the
settling run keeps its breakpoints.

The bench's transistor run does not depend on the step guide. With the ring
and divider runs on the 2 ps step of the CI run, the bench on commit c61d3db
at tt gave the CI run's ten transistor cycles within 0.1 ps (28.7 to 8.3 ps,
0.37 to 0.06 fC), a model error of 4.30 % against 4.588 %, band 2 and
trim 7, and no count or sign error. On the 1 ps ring and divider runs of the
present tree the ten cycles end at 12.8 ps at tt and 18.9 ps at ss (8.3 and
14.3 ps in the CI run), because the transistor ring runs 0.03 % slow
against that fit (The transistor run's last cycle at ff on a 2 ps ring fit).
The model error there is 4.30 % at tt and 5.49 % at ss (4.588 and 5.358 % in
the CI run), with the same bands and trims and no count or sign error. The
whole bench was not run with the 20 ps step, nor at ff with any guide.


The settling run at ff with the 20 nm pump
------------------------------------------

On the design with the 20 nm charge pump and precharge buffer (commit
08b74ed, ``signoff sim signoff/skirl.toml loop --corner ff -j 1``,
schematic) the settling run at its 10 ps maximum step stalled at 195 ns
("Timestep too small", trouble with node ``ref``) after about 380 s, and
the bench repeated it at its next step of 6 ps, as it does for any stall.
That run took 1722 s of CPU against 1229 s for the whole settling run at
10 ps in the CI run of 41b4170, and the loop bench at ff took 64 minutes on
a shared machine. Its figures hold every row: settled error 1.99 ps, a
charge slope of 0.950 of Icp, model error 4.51 %, and ten transistor
cycles from 28.6 to 9.5 ps with no count or sign error. At tt and ss the
10 ps run went through (tt on the pump's branch, ss on 08b74ed, 3.51 ps,
slope 1.009). The stall was not traced further. A settling run that
starts at the step it needs at ff would save the 380 s of the failed run.


The pump current over the control window at 125 C
-------------------------------------------------

The plan holds the pump current within 5 % over the control window. With
the 20 nm pump the nominal netlist's current at trim 8 moves by 4.66, 3.93
and 5.16 % over the window at tt, ss and ff at 125 C, and by up to 6.95 %
over the trims at ff (pump bench, CI run of commit bebe725, schematic),
against 3.03, 1.65 and 4.18 % at trim 8 in the CI run of 41b4170. At -40 C
it stays within 1.1 %. A scratch probe on the pump's branch put about 3.8
points of the ff and 125 C figure on the reference current that the bias
block delivers and about 1.4 on leakage through the off trim switches,
both of which were there before the conversion. No repair has been tried. The
figure is not a specification row, but it stands on the pending list
(``pump_window_error``).


Precharge buffer offset under mismatch
--------------------------------------

The precharge must land C1 within 3 mV of the lock point, but no bench runs
the precharge buffer under mismatch with ``precharge`` high. On scratch
operating points of the bias block alone, with ``precharge`` high at tap 4
and tt over seeds 1 to 16 (schematic), the buffer's offset reaches about
43 mV, on the 20 nm buffer and on the servo buffer before it alike, because
each side of the input pair is one device line and draws the whole 15 mV of
sigma. A first trial with each side as 32 one-fin units and loads of 16
units moved the static error to -7 to -25 mV before any retuning, and it
was left there. The fault stands on the pending list
(``precharge_buffer_mismatch``) with no repair yet.


The ring load's fit in the model bench's path sweep
---------------------------------------------------

In the CI run of commit bebe725 the C1 fault (C1 at 7 pF) stopped the model
bench at tt in the regulator path sweep of seed 10: during dynamic gmin
stepping a Newton iterate put VREG at about 2.5e201 V, the square in the
behavioural ring load's conductance fit overflowed ("2.48861e+201, 2 out of
range for ^"), and the bench stopped on the error line, so the peaking row
had no figure at tt and the fault counted as missed although it was caught
at ss and ff (4.13 and 6.25 dB). The same sweep on the unpatched netlist had
gone through, because the fault moves the sweep's start by some tens of uV
through the ring runs. The fit's argument is now held to 0 to 1 V in the
model bench's three regulator decks (commit b4326ea), which leaves every
value and slope inside the rails as it was.
On commit c2590aa a ``signoff run signoff/skirl.toml --only faults`` on a
clean clone was stopped after about ten minutes, because that command also
runs the clean specification benches, which take over an hour. By then the
patched model bench had given 4.97 dB of peaking at tt and 4.13 dB at ss,
the tied prescaler 287.4 to 288.8 ps of reset skew, and the lock-window
fault one failed logic case. No whole run of the faults on the repaired
deck was made.


Model bench sweep steps
-----------------------

The model bench's own decks are DC and AC runs, whose CPU goes almost all
into the operating point. On the decks of the CI run of commit bebe725 at
tt, ss and ff (schematic), the regulator and path sweeps at a 4 mV step in
place of 2 mV moved the lock VCTRL by at most 0.55 uV (ss) and every seed's
path shift by at most 0.02 uV, and no seed changed between regulating and
not. That step is kept, although it saves only 0.2 to 2.0 s of the 13 to
23 s that these sweeps take at a corner.

Stopping the regulator's AC run at 500 MHz, the top of its pole-pair fit,
in place of 10 GHz was refused, because it saved no CPU (0.4 to 1.0 s a run
either way) and it moved the fit. ngspice spreads the points of the shorter
run evenly between its new ends, so they are not the first points of the
longer run, and the fitted pole moved by up to 0.26 % (ss, 427.25 to
428.31 MHz) and its Q by up to 0.19 %.


Maximum steps of the noise bench's transients
---------------------------------------------

The noise bench's transients are limited by their maximum step, so each
deck of the CI run of commit bebe725 at tt was run again alone at other
steps, and every figure that the bench takes from it was compared
(schematic, one ngspice at a time on a machine loaded to about 8 on 8
cores, CPU in seconds). The still and kick runs started from the 1 ps lead
state. Decks rerun unchanged gave the same data to the last digit, so the
figures below move by the step alone.

The kick run needs its kicks resolved, so its step was judged on the ISF
itself. The scatter is the rms over the 40 kicks of each kick's change
against the 0.7 ps run.

======  =========  ========  ===========  ===============  =============  ================
Step    Still CPU  Kick CPU  Ring period  ISF rms, ground  ISF rms, VREG  Scatter of kicks
======  =========  ========  ===========  ===============  =============  ================
0.7 ps  227        261       285.736 ps   0.010562 rad/fC  0.010665       none
1 ps    not rerun  152       285.748 ps   0.010651         0.010623       0.00035 rad/fC
1.5 ps  104        115       285.777 ps   0.010639         0.010637       0.00114 rad/fC
2 ps    88         102       285.820 ps   0.010410         0.010746       0.00171 rad/fC
======  =========  ========  ===========  ===============  =============  ================

A 2 ps step was refused. It moves the ISF's rms from ground by 2.3 % from
1 ps (1.4 % from 0.7 ps), and single kicks by five times the scatter of
1 ps. A still run at 2 ps that carried the kick sources at zero charge, so
that both runs share their breakpoints, left the scatter at 0.0016 rad/fC,
so the scatter does not come from differing time grids. At 1.5 ps the rms
lies within 0.8 % of 0.7 ps, as at 1 ps, while single kicks scatter by about
a tenth of the ISF's rms. The mean ISF (0.0007 to 0.0013 rad/fC from ground)
moves by up to 0.0007 rad/fC between two steps. The bench now runs the
lead, still and kick runs at 1.5 ps.

The other runs were judged on the figures that the bench takes from them.

==================  ======  ====  ===============================================================
Run                 Step    CPU   Figures
==================  ======  ====  ===============================================================
ripple              3 ps    120   PSR -46.32 dB, ring ripple gain 3.879 rad/V
ripple              5 ps    87    PSR -46.46 dB, ring ripple gain 3.910 rad/V
divider_ripple      1 ps    272   delay 47.90 ps, duty 0.01547, ripple gain 126.5 ps/V, 137.4 fs
divider_ripple      2 ps    182   delay 48.11 ps, duty 0.01547, ripple gain 120.8 ps/V, 139.7 fs
divider_probe       1 ps    66    first ``fdiv`` edge at 3.88048 ns
divider_probe       3 ps    27    first ``fdiv`` edge at 3.88106 ns
==================  ======  ====  ===============================================================

At ff, where VREG moves by only about 17 uV peak, the ripple run's PSR
depends on the step by more than the change from 3 to 5 ps. The CI deck at
ff gave -47.62, -49.24, -49.47 and -48.50 dB at 2, 3, 4 and 5 ps, and a
ring ripple gain of 2.761, 2.765, 2.796 and 2.749 rad/V (the 5 ps figures
from the whole bench below). The PSR is printed and judges nothing, and the
ring's gain at 5 ps lies within 0.5 % of its 2 ps figure.

The ripple run now takes 5 ps and the divider runs 2 ps. The 2 ps divider
run above kept the reference edges of the 1 ps probe. A 3 ps probe was
refused, because it places every reference edge 0.58 ps off the edge of the
divider run that it serves, and the probe now takes the divider run's own
2 ps step (first edge at 3.88069 ns in the 2 ps divider run). The last
figure of each divider row is the delay noise of an edge. In the whole bench,
with the probe at 2 ps, the divider's ripple gain is 127.3 ps/V at tt.

At ff the pump deck's operating point failed without node seeds after 47 s
of CPU, before the seeded deck went through in 11 s. With the seeds first
the deck gave the same pump and resistor noise at tt and ss within 8e-6 of
its figure, so the seeded deck now runs first.

The whole bench on commit bf798d7 (``signoff sim signoff/skirl.toml noise
--corner C -j 1``, schematic, the machine loaded to about 8 on 8 cores)
against the CI run of bebe725 gave these figures. The jitter figures are
estimates from simulated sensitivities and device noise, carried through
the model. The ring runs, which did not change (five at tt and ff, six at
ss), took 133, 152 and 150 s of CPU at tt, ss and ff against 190, 227 and
205 s in the CI run, so the machine was more lightly loaded than in CI.
Scaled by that ratio, the rest of the bench takes 744, 838 and 771 s
against 1189, 1187 and 1191 s, 29 to 37 % less. The CI figure at ff leaves
out the failed pump attempt, which the bench does not count.

========================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                    tt, bebe725  tt, bf798d7  ss, bebe725  ss, bf798d7  ff, bebe725  ff, bf798d7
========================  ===========  ===========  ===========  ===========  ===========  ===========
jitter_rms_ps             3.0360       3.0370       3.7768       3.7758       2.3048       2.3046
supply_tie_pp_ps          1.4437       1.4553       4.1198       4.0789       1.0074       1.0061
ring_jitter_ps            0.9603       0.9629       1.3415       1.3384       0.6813       0.6797
share_pump_ps             0.6336       0.6343       0.8204       0.8209       0.4419       0.4432
share_delay_ps            0.0454       0.0461       0.1247       0.1256       0.0205       0.0215
supply_tie_ring_ps        1.9356       1.9510       4.7624       4.7395       1.3209       1.3131
supply_tie_delay_ps       0.4986       0.5016       0.7226       0.7358       0.3169       0.3118
ISF rms, ground (rad/fC)  0.01065      0.01064      0.01603      0.016        0.006887     0.00691
ISF rms, VREG (rad/fC)    0.01062      0.01065      0.01625      0.0162       0.006865     0.006886
psr_db                    -46.32       -46.46       -38.44       -38.41       -49.24       -48.50
divider_delay_ps          47.90        48.10        67.33        67.49        32.40        32.68
pump_duty                 0.01547      0.01551      0.02155      0.02158      0.01163      0.01169
cpu_total_s               1378.0       657.6        1414.3       715.0        1395.2       712.8
========================  ===========  ===========  ===========  ===========  ===========  ===========

Band, trim, Kvco, pump current and reference gain did not move. The
bandwidth, the peaking and the bias, resistor and regulator shares moved by
at most two units in their last printed digit.


Coarser steps in the divider and oscillator benches
---------------------------------------------------

Every run below is schematic, on the netlists and headers of the CI run of
commit bebe725, with the bench's own measurement code. CPU is that of the
one ngspice run on this machine.

The divider runs keep 50 steps an oscillator cycle. The release deck of the
``divider_release`` bench was run alone at tt at more steps than in "A
coarser step in the divider runs", and the reset skew did not converge on a
coarser step. At 40 and 30 steps a cycle it fell
by 0.4 and 0.8 ps, while 33.3 and 100 steps a cycle stayed within 0.04 ps of
50. Every output edge moves later as the step grows (1.0 ps from 100 to 50
steps a cycle and 2.6 ps at 33.3), and at 30 and 40 steps a cycle the two
instances no longer move alike. At 25 and 12.5 steps a cycle the run
stopped on "Timestep too small" at 4.0 ns and 0.17 ns. At 50 steps a cycle
a third of the time points are shorter than the maximum step, most of them
just after the corners of the clock sources, so the step sets only part of
the CPU: 100 steps a cycle took 22 % more than 50. At 33.3 steps a cycle
every judged figure at tt moved by less than 5 % of its distance to its
limit, but that step lies between two where the skew fell by 0.4 and
0.8 ps, so it was refused.

.. list-table::
   :header-rows: 1

   * - Steps a cycle (maximum step)
     - CPU
     - Reset skew, two releases
     - Period error
     - fcount error
     - Delay
     - Retimer setup
     - Low rise
   * - 100 (2.86 ps)
     - 145.1 s
     - 2.206, 2.192 ps
     - 0.018 ps
     - 0.229 ps
     - 58.03 ps
     - 212.44 ps
     - 8.71 mV
   * - 50 (5.71 ps), as run
     - 118.6 s
     - 2.176, 2.161 ps
     - 0.018 ps
     - 0.223 ps
     - 59.02 ps
     - 211.46 ps
     - 8.46 mV
   * - 40 (7.14 ps)
     - 121.8 s
     - 1.760, 1.749 ps
     - 0.019 ps
     - 0.205 ps
     - 59.61 ps
     - 210.94 ps
     - 5.86 mV
   * - 33.3 (8.58 ps)
     - 86.5 s
     - 2.213, 2.201 ps
     - 0.019 ps
     - 0.313 ps
     - 60.58 ps
     - 210.08 ps
     - 7.71 mV
   * - 30 (9.52 ps)
     - 80.3 s
     - 1.375, 1.368 ps
     - 0.018 ps
     - 0.118 ps
     - 61.64 ps
     - 210.37 ps
     - 6.14 mV
   * - 25 (11.4 ps)
     - stopped at 4.0 ns
     -
     -
     -
     -
     -
     -
   * - 12.5 (22.9 ps)
     - stopped at 0.17 ns
     -
     -
     -
     -
     -
     -

The fcount parting held at 1.99 and 1.01 cycles at every step that ran.

The divider bench's ring run keeps its 1 ps step, as found before under
"A coarser step in the divider runs". At tt a 2 ps step took 12.8 s of CPU
against 40.3 s and lowered the ring figure by 0.06 %, and 3 ps took 14.1 s
and lowered it by 0.21 %. At ff 2 ps lowered it from 8.1359 to 8.1224 GHz
(0.17 %), and the clock of the 1.1-times run with it. The whole divider
bench with the 2 ps ring (``signoff sim``, tt and ff, commit acb458e) still
counted exactly at 8.9347 GHz, with a period error of 0.032 ps against
0.033 ps and a reset skew of 1.377 ps against 1.383 ps in that run, but
the 1.1-times run would then clock 0.17 % below 1.1 times the ring
maximum found at 1 ps, so the step was not taken. Note that the ring figure
itself moves by 1 to 3 % when its window is put 0.5 ns earlier, because
VREG still wanders on the clamp at the end of the 5 ns run.

The oscillator bench's ripple run keeps its 10 ps step. At 20 ps (ff) its
20 MHz PSR moved from -50.61 to -50.88 dB and the control gains rose by up
to 0.12 dB (800 MHz, -2.00 to -1.88 dB), four times the 0.03 dB that they
held between 2.5 and 10 ps, and it took 56.6 s of CPU against 66 s of wall
time for the 10 ps run in the bench's own run at ff on commit acb458e.

The transient decks keep the default sparse solver. With ``.options klu``
the divider ring deck (tt) took the same 5016 time points and gave the same
ring figure to 2 kHz, and its CPU of 25.5 to 32.9 s over four runs lay
within the 26.5 to 36.6 s of four runs on the default solver, so nothing was
gained. On the release deck KLU gave the same skews to 0.001 ps.


Pump bench ticks outside the charge windows
-------------------------------------------

In the CI run of commit bebe725 the pump bench took 758 to 993 s of
simulation CPU at each of its six points. Nearly every time point of a lock
or transfer run is set by the tick train, because ngspice starts again at a
tenth of the tick spacing after each tick, so a 4 ps tick costs about four
time points. The lock deck of seed 13 at ss and -40 C has 2012 time points,
of which about 1800 lie in tick windows. The bench now keeps its 4 ps ticks
only in the rising-edge windows of the measured cycles, up to 150 ps after
the later edge, where the charge flows, and keeps every second tick of the
same grid in the rest of those windows, in the falling-edge and reset windows
and in the release cycle, whose edge gives no pulse. The maximum step between
the windows is 200 ps in place of 100 ps (commit 4314ea5).

The attempts below are scratch runs of the CI decks of bebe725 (schematic)
with one setting changed, at ss and -40 C on seed 13, the worst seed there,
with the solver that served it in CI (KLU and node shunts). CPU was taken on
a shared machine and moves with its load, so the time points and Newton
iterations are the figures to compare.

.. list-table::
   :header-rows: 1

   * - Lock deck of seed 13
     - Time points
     - Iterations
     - Offset (ps)
     - Spur (dBc)
     - Outcome
   * - CI deck, 4 ps ticks, 100 ps step
     - 2012
     - 5886
     - 15.867
     - -55.19
     - reference
   * - 2 ps ticks
     - 3748
     - 9685
     - 15.788
     - -55.26
     - the 4 ps train's own error
   * - 6 ps ticks
     - 1470
     - 4623
     - 14.952
     - -55.35
     - refused
   * - 8 ps ticks
     - 1169
     - 3925
     - 16.754
     - -55.14
     - refused
   * - 8 ps in the falling-edge windows
     - 1868
     - 5534
     - 15.867
     - -55.18
     - no change
   * - 8 ps in the reset window and the release cycle
     - 1732
     - 5277
     - 15.868
     - -55.19
     - no change
   * - 16 ps everywhere but from each earlier edge to 150 ps after the later
     - 1162
     - 3981
     - 15.867
     - -55.19
     - no change, but see the transfer run below
   * - the same, 200 ps step
     - 1096
     - 3813
     - 15.867
     - -55.19
     - no change
   * - the same, 400 ps step
     - 1072
     - 3745
     - 15.869
     - -55.19
     - ripple moved by 0.1 %, refused

The 6 and 8 ps trains move the dense ticks off the edges' grid, and the offset
then moves by about 0.9 ps either way, against a margin of 4.1 ps to the
limit. With the dense ticks kept where they were, sparse ticks elsewhere left
every lock figure within 0.002 ps and 0.01 dB. The transfer run at ss and -40
C, whose 62 cycles give it 29123 time points, stalled on its time step
("trouble with node enable") at 71.565 ns with 16 ps ticks outside the charge
windows and at 7.565 ns with 16 ps ticks in the falling-edge and reset windows
alone, each time 65 ps after a reference edge. With 8 ps ticks outside the
charge windows it ran with 22788 time points. That train was run at all six
points (signoff sim, commit f759734, schematic), and there it moved the
transfer run's charge at offsets of -28, 0, +3 and +19 ps by up to 3.4 aC,
with every other offset within 0.05 aC. The slope departure at tt and -40 C
rose from 14.90 to 16.26 %, because the local slope around +5 ps starts at the
+3 ps cycle. The CI transfer deck of tt and -40 C run at a 101 ps step
(scratch) moved no cycle by more than 0.02 aC, so those four cycles follow the
steps with which ngspice enters the edge. The bench therefore keeps the 40 ps
before each measured edge at 4 ps as well. Its lock decks then take 1436 time
points and its transfer deck 23158 (tt and -40 C), and at tt and -40 C the
transfer charge moved only at 0 and +19 ps (-0.28 and +2.35 aC).

The bench on commit 4314ea5 gives the figures below. Each pair gives the CI
run of bebe725 first and then a signoff sim -j 1 run of 4314ea5 on a shared
machine (schematic). Every lock and transfer run took the solvers it took in CI. No
seed's offset moved by more than 0.004 ps. The spur moved by -0.10 to +0.05
dB, most at ff and 125 C, where the 200 ps step lowers the VREG ripple by up
to 1 %, and the current figures are unchanged.

.. list-table::
   :header-rows: 1

   * - Point
     - Simulation CPU (s)
     - Static phase error, worst seed (ps)
     - Spur, worst seed (dBc)
     - Transfer offset (ps)
     - Near and span slope
     - Slope departure (%)
   * - tt, -40 C
     - 938, 677
     - 13.291, 13.291
     - -54.14, -54.15
     - 2.769, 2.770
     - 0.9518 and 0.9895, 0.9523 and 0.9896
     - 14.90, 14.88
   * - tt, 125 C
     - 758, 495
     - 8.684, 8.684
     - -61.16, -61.19
     - -2.142, -2.136
     - 0.9901 and 0.9766, 0.9886 and 0.9766
     - 14.64, 14.67
   * - ss, -40 C
     - 993, 808
     - 15.867, 15.868
     - -55.18, -55.19
     - 4.927, 4.924
     - 0.9724 and 1.0009, 0.9699 and 1.0011
     - 16.48, 16.50
   * - ss, 125 C
     - 764, 525
     - 9.527, 9.529
     - -62.22, -62.23
     - -1.644, -1.643
     - 0.9969 and 0.9880, 0.9966 and 0.9880
     - 12.92, 12.92
   * - ff, -40 C
     - 914, 653
     - 9.365, 9.365
     - -54.88, -54.90
     - 3.063, 3.074
     - 1.0011 and 0.9572, 1.0050 and 0.9572
     - 15.15, 15.16
   * - ff, 125 C
     - 768, 481
     - 7.400, 7.400
     - -62.01, -62.05
     - -2.068, -2.062
     - 0.9783 and 0.9517, 0.9766 and 0.9517
     - 12.08, 12.09

The CI run had eight benches on eight cores, and the bench of bebe725 took
827 s at ss and -40 C on the shared machine against 993 s in CI, so the
CPU pairs above overstate the saving by up to a fifth. Run side by side on
that machine, the ss and -40 C decks of bebe725 and 4314ea5 (their KLU
attempts) took:

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU (s)
     - Newton iterations
     - Time points
   * - Lock deck of seed 13
     - 16.9, 14.0
     - 5886, 4572
     - 2012, 1437
   * - Transfer deck
     - 274, 204
     - 78498, 64418
     - 29123, 23180

At -40 C each lock run also spends about 12 s on the failed default search,
which is unchanged, so the bench saves least there (808 s for 4314ea5 at ss
and -40 C, at another hour than the 827 s above).

The ring run was also tried at larger steps (scratch runs of the CI deck):

.. list-table::
   :header-rows: 1

   * - Ring run
     - Time points
     - Kvco (GHz/V)
     - Ring load (Ohm)
   * - ss, -40 C, 2 ps as before
     - 4022
     - 21.593
     - 554.36
   * - ss, -40 C, 3 ps
     - 2688
     - 21.567
     - 554.55
   * - ss, -40 C, 4 ps
     - 2022
     - 21.523
     - 554.77
   * - ff, -40 C, 2 ps as before
     - 4022
     - 25.193
     - 306.50
   * - ff, -40 C, 4 ps
     - 2022
     - 24.899
     - 307.16
   * - ff, -40 C, 6 ps
     - 1356
     - 24.437
     - 308.24

A 4 ps step costs 0.1 dB of spur at most, but it was not kept. Its ring load
at tt and -40 C (407.26 against 406.502 Ohm) let the default solver find the
operating points of seeds 4 and 14, which it misses in CI, so their offsets
moved from 5.921 and 5.461 ps to 3.893 and 3.575 ps (signoff sim at tt and
-40 C, commit c4f30e6). The lock deck of seed 4 with nothing changed but that
load takes the same turn. Any change to the ring run's figures therefore
moves some -40 C figures by the node shunts' share, as noted under node
shunts at -40 C above.

The failed default search of the lock runs at -40 C was left as it is. It
takes about 12 s for each run at ss and -40 C (9.4 s of dynamic gmin
stepping, then 2.3 s of true gmin stepping for seed 1), which is now about
half of a lock run's CPU there. It still serves the transfer run at tt and
ff at -40 C, seed 15 at tt and seven seeds at ff, and ngspice cannot stop
after dynamic gmin stepping alone.


Run time of the loop bench
--------------------------

In the CI run of commit bebe725 the loop bench took 2642 s of CPU at tt and
2961 s at ff, and at ff about 500 s more in a settling run that stalled on
its 10 ps step at 195.035 ns ("trouble with node ref", 15 ps after the end of
a falling reference edge, where near lock the behavioural divider falls as
well) and was repeated at 6 ps. The settling run took 1443 s at tt, the
transistor run 759 s and its probe run 118 s. The decks of that run were
copied and run alone with their step or breakpoints changed (scratch,
schematic), and the changes kept were then run in the bench (commit 04d26cf,
``signoff sim signoff/skirl.toml loop --corner C -j 1``, schematic). Those
bench runs shared the machine with one other run of this bench and a few
runs of other benches, a lighter load than the CI run's, so their CPU is
compared through their time points as well.

The transistor run was tried at a 4 ps maximum step on the CI decks at tt
and ff, with their reference edges placed from the 2 ps probe runs. It took 11,292 points in place of 22,429 and gave no count or sign
error, with 2.4702 and 3.0684 mW against 2.4694 and 3.0672 mW. Its ten cycles
no longer pulled in, though. They held 30 to 35 ps of phase error, where the
2 ps run falls from 28.8 to 11.6 ps at tt and from 28.6 to 9.5 ps at ff,
because the ring on a 4 ps step runs slower than the 1 ps fit that sets the
settled VCTRL (see the section on the transistor run's last cycle at ff on a
2 ps ring fit). The transistor and probe runs now step at 3 ps, where the
cycles fall to 19.2 ps at tt and 17.3 ps at ff.

The probe run only has to find the first divider edge after the release, so
it now ends 0.5 ns after the first edge of the divider run (1.585 ns after
the releasing reference edge at tt) in place of 1.2 reference periods after
that edge. ngspice takes the same time points up to the stop whatever the
stop time. The CI probe deck at tt, ended at 3.885 ns in place of 6.6 ns,
gave the same time points and values up to its stop and the same first
feedback edge (3.381102 ns), for 57 s of CPU against 91 s.

The settling run now has a breakpoint every 10 ps from 25 to 65 ps after
each falling reference edge, which adds 2 % to its points. With them the ff
deck ran through at 10 ps. Two further changes were tried and refused:

- A tick window ending 150 ps after the reference edge in place of 200 ps
  (CI decks at tt and ff with the falling breakpoints) took 9.6 % fewer
  points and moved no settling figure by more than 0.002 ps or 0.2 % of the
  charge slope. It moved the phase error of the first cycles by up to
  1.56 ps at tt, though, where the 150 ps step puts the reset late, and in
  the CI run at ss the pump current near lock lasts until 152 ps after the
  reference edge, so the reset would leave the window.
- A 20 ps maximum step between the windows (the same decks, first 80 ns)
  stalled at 5.17 ns at tt and ff ("trouble with node ref"), at the
  detector's reset after the first feedback edge of the 150 ps step.

.. list-table:: CPU of each run (s) and its time points
   :header-rows: 1

   * - Run
     - CI tt
     - Bench tt
     - CI ff
     - Bench ff
   * - Ring runs, five at 1 ps
     - 188
     - 114
     - 208
     - 135
   * - Divider and divider reset runs
     - 128
     - 97
     - 122
     - 89
   * - Settling run
     - 1443 (143,189 points)
     - 1128 (146,216)
     - 1749 at 6 ps (183,265), after about 500 at 10 ps (43,805)
     - 1117 (146,216)
   * - Probe run
     - 118 (3,327 points)
     - 46 (1,324)
     - 117 (3,327)
     - 39 (1,318)
   * - Transistor run
     - 759 (22,429 points)
     - 449 (15,013)
     - 757 (22,405)
     - 475 (14,999)
   * - Whole bench
     - 2642
     - 1838
     - 2961, and the stalled run
     - 1862

Scaled by its time points from the CI run, the bench now takes about 2350 s
of CPU at tt and ff on a full machine, against 2642 s and about 3460 s.

.. list-table:: Figures of the CI run of bebe725 and of the bench on 04d26cf
   :header-rows: 1

   * - Figure
     - CI tt
     - Bench tt
     - CI ff
     - Bench ff
   * - ``lock_phase_error_ps``
     - 0.655
     - 0.656
     - 1.989
     - 1.989
   * - ``lock_settled_error_ps``
     - 0.587
     - 0.588
     - 1.969
     - 1.969
   * - ``lock_zero_charge_ps``
     - 1.202
     - 1.201
     - 2.074
     - 2.077
   * - ``lock_charge_slope``
     - 0.9867
     - 0.9871
     - 0.9498
     - 0.9482
   * - ``model_error_pct``
     - 5.449
     - 5.394
     - 4.507
     - 5.496
   * - ``lock_count_errors``, ``lock_sign_errors``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``power_mw``
     - 2.4694
     - 2.4697
     - 3.0672
     - 3.0676

Band, trim, Kvco and divider delay are unchanged, since the ring and divider
runs are. The model error at ff rose by 0.99 points, more than a twentieth
of its margin, because the CI figure came from the 6 ps repeat of the
settling run. The bench's 10 ps run at ff departs from that 6 ps run by up
to 1.52 ps in its first cycles (1.0 % of the 150 ps step, largest in the
third cycle) and by about 0.05 ps at most from the twentieth on. At tt, where both
runs step at 10 ps, the first cycles move by at most 0.52 ps. The model
error therefore carries about a point of the settling run's step, and every
corner now judges it at the same 10 ps step.

At ss the bench (same commit and command) gave 3.505 ps of phase error,
-3.415 ps settled, -2.175 ps of zero-charge error, a charge slope of 1.0089,
6.118 % of model error, no count or sign error and 2.1841 mW, against 3.505,
-3.415, -2.174, 1.0087, 6.198 %, 0, 0 and 2.1839 mW in the CI run. Its ten
transistor cycles fall from 28.7 to 25.8 ps (18.1 ps in the CI run). It took
1967 s of CPU against 2701 s, the settling run 1238 s (146,216 points)
against 1506 s (143,189), the probe run 36 s against 110 s and the
transistor run 443 s against 724 s. With the wire load doubled at ff
(``--at cwire=3e-16``) the settling run went through at 10 ps as well, with
2.407 ps of phase error, a slope of 0.9434, 4.701 % of model error, no count
or sign error and 3.0862 mW, its cycles falling from 28.8 to 17.1 ps. At tt
and ss with the doubled wire load it went through at 10 ps too, with 1.124
and 3.188 ps of phase error, slopes of 0.9719 and 0.9982, 5.179 and 5.725 %
of model error, no count or sign error, and 2.4907 and 2.2084 mW.

The settling run's breakpoints and the flow's threads
-----------------------------------------------------

Each breakpoint of the settling run costs about four time points, not one.
ngspice cuts the step to a tenth of the gap to the next breakpoint after
every breakpoint, and then doubles it, so a 2 ps tick is followed by steps
of about 0.15, 0.3, 0.6 and 1 ps (``settle.dat`` of the loop bench at tt in
the CI run of bebe725, read from 400.00 to 400.25 ns). The window from -30
to +200 ps of each reference edge holds about 440 of the run's 895 points
a reference cycle, and the 10 ps step the rest. Three changes were tried on
that deck at tt, run alone (schematic):

- Ticks every 4 ps in the same window, 10 ps step: 677 points a cycle and
  746 s of CPU. The settled error moved from 0.587 to 0.367 ps, the
  zero-charge error from 1.202 to 0.943 ps and the charge slope from 0.9867
  to 1.0309, a fifth of its margin to 1.2, so the 2 ps ticks were kept.
- A 20 or 40 ps step outside the windows, with 2 or 4 ps ticks: the run
  stopped at 5.22 ns, 220 ps after the second reference edge, with
  "Timestep too small ... trouble with node ref". The reference input is a
  1 ps RC node (500 Ohm, 2 fF), which trapezoidal steps of 20 ps and more
  leave ringing. The same deck with Gear integration and a 40 ps step
  stopped at 5.24 ns in the same way. The 10 ps step was kept.

The flow bench was run with one thread instead of four (main at 6628e30,
``python3 flow/run.py`` into a scratch folder, on a machine at a load of 7
to 9). Synthesis to global routing took 256 s, and the detailed router was
still running after 14 minutes, so the run was stopped. In the CI run of
bebe725 the detailed router took 31 minutes of CPU in 14 minutes on four
threads. The flow keeps four threads.

Pump bench solver order by corner and temperature
-------------------------------------------------

The pump bench now prints its simulation CPU by group: ``cpu_currents_s``,
``cpu_ring_s``, ``cpu_lock_s``, ``cpu_transfer_s``, and ``cpu_failed_s`` for
the solver attempts that found no operating point, which are counted in the
lock and transfer groups as well. The reference runs below are ``signoff sim
signoff/skirl.toml pump --corner C --at temp=T -j 1`` on commit 69547e7,
whose pump bench is that of 33de3b7 (schematic). They gave the static
phase error and spur rows of the CI run of 33de3b7 in the README, the
current figures of the datasheet's pump table, and at every point the worst
seed, spur and transfer figures of 4314ea5 in the section on ticks outside
the charge windows, each to the printed digit. The bench of 69547e7
prints only its total, so its groups were read from the times of its files. Every run shared the machine with one other pump run and with
runs of other benches at a load of 5 to 7 on 8 cores, so CPU moves with the
load. The ring run is the same deck in every run and took 12.4 to 14.8 s,
except 22.0 s in the reference at tt and 125 C, which therefore overstates
the saving there.

.. list-table:: Simulation CPU of the reference (s), by group
   :header-rows: 1

   * - Point
     - Currents
     - Ring
     - Lock runs, failed attempts within
     - Transfer run, failed attempts within
     - Whole bench
   * - tt, -40 C
     - 17
     - 13
     - 201, 83
     - 115, 0
     - 342
   * - ss, -40 C
     - 25
     - 12
     - 210, 96
     - 104, 6
     - 349
   * - ff, -40 C
     - 19
     - 15
     - 169, 46
     - 103, 0
     - 304
   * - tt, 125 C
     - 11
     - 22
     - 114, 0
     - 98, 0
     - 244
   * - ss, 125 C
     - 12
     - 15
     - 120, 0
     - 100, 0
     - 244
   * - ff, 125 C
     - 13
     - 13
     - 111, 0
     - 99, 0
     - 234

Every operating point of a lock or transfer run comes from dynamic gmin
stepping, because the direct Newton iteration fails at both temperatures.
That search takes about 1.5 s at 125 C (seed 1 at tt, the lock deck run to
1 ps alone). At -40 C the default solver takes about 4.5 s to find a point
(seed 15 at tt) and 3 to 8 s to fail, ending in NaN on every node, so the
failed attempts take 15 to 29 % of the CPU at -40 C. A failure costs about
as much as a success, so a shorter search would only change which seeds the
default solver serves.

The bench now orders its solvers by corner and temperature (commit
b98f49a):

- At ss and -40 C every lock run and the transfer run start at KLU and
  node shunts. The default solver served none of them there in the
  reference, whose figures are those of the CI run of 33de3b7, so the decks
  that give the figures are unchanged.
- At 125 C every lock run and the transfer run start at KLU without
  shunts, with the default solver's search, and go on to the default
  solver if KLU finds no point (seed 7 at tt, 1.3 s). The lock deck of seed
  1 at tt takes the same 1436 time points with either solver, 6.5 s with
  KLU against 7.3 s run side by side, and its offset moves by 0.0002 ps.
- At tt and ff at -40 C the order is unchanged. The default solver serves
  seed 15 at tt, seeds 4, 8, 10, 11, 13, 14 and 15 at ff, and the transfer
  run at both, and the node shunts of the other solvers would move those
  offsets by about +2 ps. KLU without shunts found no point for the lock
  deck of seed 15 or for the transfer deck at tt and -40 C (scratch runs,
  4.1 and 3.2 s to fail), so it cannot stand in for the default solver's
  search there.

The bench of b98f49a was run at the six points in the same way. At -40 C
every one of the 41 figures that it prints is the reference's. At 125 C no
seed's offset moved by more than 0.004 ps (seed 6 at ss), no spur by more
than 0.01 dB and no transfer figure by more than 0.001 ps, 0.0001 of Icp in
slope or 0.02 points of slope departure, and the current and window figures
are unchanged.

.. list-table:: Reference on 69547e7 against b98f49a
   :header-rows: 1

   * - Point
     - Simulation CPU (s)
     - Static phase error, worst seed (ps)
     - Spur, worst seed (dBc)
     - Transfer offset (ps)
   * - tt, -40 C
     - 342, 336
     - 13.291, 13.291 (seed 13)
     - -54.15, -54.15 (seed 9)
     - 2.770, 2.770
   * - ss, -40 C
     - 349, 259
     - 15.868, 15.868 (seed 13)
     - -55.19, -55.19 (seed 13)
     - 4.924, 4.924
   * - ff, -40 C
     - 304, 301
     - 9.365, 9.365 (seed 13)
     - -54.90, -54.90 (seed 9)
     - 3.074, 3.074
   * - tt, 125 C
     - 244, 220
     - 8.684, 8.683 (seed 10)
     - -61.19, -61.19 (seed 13)
     - -2.136, -2.137
   * - ss, 125 C
     - 244, 212
     - 9.529, 9.529 (seed 7)
     - -62.23, -62.23 (seed 13)
     - -1.643, -1.644
   * - ff, 125 C
     - 234, 210
     - 7.400, 7.400 (seed 10)
     - -62.05, -62.05 (seed 13)
     - -2.062, -2.062

The six points took 1538 s of CPU against 1717 s. At ss and -40 C the lock
runs took 122 s in place of 210 s, of which 4.6 s is seed 5's failed
attempt with KLU and node shunts before a gmin of 1e-10 serves it, and at
125 C the lock runs took 98 to 101 s in place of 111 to 120 s and the
transfer runs 89 to 96 s in place of 98 to 100 s. Scaled point by point
from the CI run of 33de3b7, the bench would take about 3,650 s of worker
time in place of about 4,100 s, with tt and -40 C still its longest point.

Three further changes were tried on single decks (scratch runs of the
reference's decks, schematic) and not taken:

- Skipping the direct Newton iteration (``optran 0 1 0 0 1u 0``) saved
  nothing measurable on the lock deck of seed 1 at tt and 125 C (1.87 s
  against 1.51 s for the operating point alone), and it moved VREG at time
  zero by 4 nV, so the point is no longer the same to the last digit.
- Seeding every node of the lock deck of seed 2 at tt and 125 C with the
  operating point of seed 1 (``wrnodev`` after an ``op``, written as
  ``.nodeset`` lines) let the direct iteration converge, so the run took
  6.1 s against 7.2 s, and moved the offset from -2.2302 to -2.2253 ps. It
  needs an operating point run of its own at each point (2.9 s), so it
  would save about 15 s at each 125 C point. At -40 C a seeded search with
  KLU and node shunts could serve seed 5 at ss and ff, which now needs a
  gmin of 1e-10, and move its offset.
- KLU without shunts as the first solver at -40 C fails for the decks that
  the default solver serves there (above), so it would only add a failed
  attempt to them.

With the wire load doubled at ss and -40 C (the same command with ``--at
cwire=3e-16``), the reference found no operating point with the default
solver for any lock run either, and b98f49a gives the same 37 figures, the
worst seed 13 at 17.297 ps and -55.21 dBc. Both runs then stop in the
transfer run, whose operating point no solver finds there ("Transient op
failed, timestep too small", trouble with node ``enable``), so that point
still gives no row figure.


Flow run time
-------------

The flow bench's time was measured stage by stage on the configuration of
commit 69547e7, which holds the flow of 33de3b7 (``signoff sim
signoff/skirl.toml flow --out build/f-base``, four threads, on the 8-core
machine at a load of 4 to 8 from other runs). It took 401 s of wall time and
938 s of CPU, and gave the figures of the CI run of 33de3b7 to the printed
digit (0 violations, 8.085 ps of setup slack, 23.69 ps of hold slack). In
that CI run the flow shared the machine with seven benches and took 1229 s
for the same routing.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - Synthesis
     - 14
     - 14
   * - Floorplan
     - 18
     - 18
   * - Placement
     - 40
     - 56
   * - Clock tree
     - 17
     - 25
   * - Global route (16 s of it pin access)
     - 30
     - 70
   * - Detailed route
     - 214
     - 681
   * - Fill and final report
     - 30
     - 34
   * - Timing at the slow and fast corners
     - 18
     - 18

The detailed router left 956, 74, 33, 1, 1 and 0 markers after its
iterations 0 to 5. Iterations 0 and 1 reroute every net and took 59 and
61 s (3.3 and 3.7 CPU-minutes), iteration 2 took 28 s, and the last marker
took a "stubborn tiles" iteration of 27 s. Its own pin access took another
16 s. These changes were each run once with ``python3 flow/run.py`` on a copy
of the tree, at loads of 4 to 8 (one flow at a time):

.. list-table::
   :header-rows: 1

   * - Change to the flow of 69547e7
     - Markers after each iteration
     - Detailed route, wall and CPU (s)
     - Flow, wall and CPU (s)
     - Setup and hold slack (ps)
   * - None (``signoff sim`` above)
     - 956, 74, 33, 1, 1, 0
     - 214, 681
     - 401, 938
     - 8.1, 23.7
   * - Idle OpenMP threads sleep (OMP_WAIT_POLICY = PASSIVE)
     - 956, 74, 33, 1, 1, 0
     - 217, 666
     - 423, 948
     - 8.1, 23.7
   * - MAX_ROUTING_LAYER = M5
     - 931, 70, 42, 0
     - 224, 623
     - 409, 877
     - 14.3, 21.1
   * - CORE_UTILIZATION = 55, PLACE_DENSITY = 0.60 (core 890 um2)
     - 1096, 90, 43, 0
     - 224, 628
     - 426, 947
     - 11.9, 22.2
   * - CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
     - 932, 45, 15, 0
     - 174, 562
     - 386, 885
     - 8.6, 19.7
   * - CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
     - 1010, 129, 43, 0
     - 169, 540
     - 337, 754
     - 9.1, 22.2
   * - The same, with SKIP_REPORT_METRICS = 1 and OMP_WAIT_POLICY = PASSIVE
     - 1010, 129, 43, 0
     - 174, 590
     - 315, 763
     - 9.1, 22.2

Iterations 0 and 1 cost about 3.3 to 4 CPU-minutes each in every run,
whether the core was 890 or 1224 um2 and whether M6 and M7 were offered, so
no floorplan or layer setting tried makes the router's full passes cheaper.
Two free sites beside each cell make every cell its own group in pin
access, which then takes 2 to 4 s instead of 16 s in each router. The
padded runs of the bench's netlist reached 0 markers in iteration 3 without
the stubborn pass, but that pass comes and goes with the placement (the
fault runs below). Skipping
the stages' metrics reports saved about 25 s of wall time outside the
router, and the bench reads none of them. Sleeping OpenMP threads left the
routing unchanged to the marker and kept the idle threads of global
placement from spinning (4.5 s of CPU in 4.4 s of wall against 7.2 s in
4.5 s, and up to 56 s in 21 s at a higher load). Its effect on a full
machine, where the flow shares the cores with seven benches, was not
measured.

The flow now pads cells by two sites, skips the metrics reports and lets
idle OpenMP threads sleep (commit 6d8bf71). ``signoff sim
signoff/skirl.toml flow --out build/f-pad2`` on that commit took 339 s of
wall time and 793 s of CPU against 401 s and 938 s, with 182 s and 599 s in
the detailed router, and gave 0 violations, 9.069 ps of setup slack and
22.18 ps of hold slack. The die, the core and the routing layers are
unchanged, and the cell count moved from 4442 to 4437.

The planted fault ``tests/faults/flow_hold_repair_skipped.patch`` was applied
to a copy of the tree of 6d8bf71, and the flow bench run there with
``signoff sim``. The hunk applied 5 lines off its header, which now gives
the file's own line numbers. The fault still
misses the hold row with -0.2268 ns (-0.2268 ns at slow, -0.1169 ns at fast),
with 0 violations and 9.161 ps of setup slack, in 371 s of wall time and
840 s of CPU. Its router needed the stubborn pass (880, 98, 59, 1, 1 and 0
markers, 222 s). The same fault on a copy of the tree of 69547e7 gave
-0.2259 ns in 429 s and 975 s of CPU, and its router reached 0 markers in
iteration 3 (912, 91, 52, 0, 196 s). Both fault runs met loads of 4 to 8.
Without sleeping threads the global placement took 62 s of wall and 156 s
of CPU at a load of 6 to 7, against 18 s and 23 s in the padded fault run at
a load of 4 to 5.


A step guide after the settling run's first edges
-------------------------------------------------

The settling run now keeps its 2 ps breakpoints around the first 20
reference edges only (to 77.2 ns). From 1 ns before the 21st edge a step
guide holds the step near 0.6 ps from 30 ps before to 200 ps after every
later edge, in place of the breakpoints there. The guide is the set of
windowed sinusoids on testbench capacitors of the section "A step guide in
the loop bench's settling run" (``edge_guide`` in ``skirl/run.py``, switched
on over 20 ps). The breakpoints after each falling reference edge and the
10 ps maximum step stay. A reference cycle on the guide takes about 760
time points in place of 914, and the run 124,450 in place of 146,216.

Whether the reference input's 1 ps RC node limits the step was tried first,
on the first 30 ns of the ff settling deck of ``signoff sim
signoff/skirl.toml loop --corner ff -j 1`` (commit 69547e7) at a 20 ps
maximum step, run alone (scratch, schematic). With the RC the run stopped
at 5.2197 ns ("Timestep too small", trouble with node ``ref``). With ``ref``
driven straight from its pulse source it stopped at the same time with
trouble at node ``cal``, and with every static code driven straight as well,
at ``div_rst_n``. The node voltages written up to the stop show the
detector's reset nodes (``xpfd.ua``, ``xpfd.da``) falling from 0.75 to
0.15 V within the single 9.9 ps step before it. The step is limited by the
detector's reset after the late feedback edges of the first cycles, which
falls outside the breakpoint window, and not by the RC, so the RC stays.

Three step patterns were then run in the whole bench (``signoff sim
signoff/skirl.toml loop --corner C -j 1``, schematic), and two further ones
on the ff settling deck alone (scratch, schematic). The slope of the scratch
runs is taken over the ff run's Icp of 20.43 uA. No run stalled, and every
bench run gave the ten transistor cycles of the run on breakpoints (19.2, 25.8
and 17.3 ps in the tenth cycle at tt, ss and ff), no count or sign error and
its power to the printed digit.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Settling CPU (s)
     - Points
     - Phase error (ps)
     - Settled error (ps)
     - Zero charge (ps)
     - Charge slope
     - Model error (%)
   * - Breakpoints, bench on 69547e7
     - tt
     - 545
     - 146,216
     - 0.656
     - 0.588
     - 1.201
     - 0.9871
     - 5.394
   * - Breakpoints, its ff deck alone
     - ff
     - 533
     - 146,216
     - 1.989
     - 1.969
     - 2.077
     - 0.9482
     -
   * - Guide windows of 5e1e6c2 and the falling breakpoints, 20 ps step, bench on 8445417
     - tt / ff
     - 420 / 419
     - 89,903
     - 0.660 / 2.007
     - 0.594 / 1.988
     - 1.210 / 2.078
     - 0.9791 / 0.9453
     - 5.120 / 4.318
   * - Breakpoints on 20 edges, then a 0.8 ps guide, bench on 385b1ba
     - tt / ff
     - 415 / 414
     - 112,690
     - 0.652 / 1.998
     - 0.588 / 1.975
     - 1.209 / 2.079
     - 0.9859 / 0.9572
     - 5.395 / 5.496
   * - The same ff deck with a breakpoint 200 ps after every edge
     - ff
     - 398
     - 113,111
     - 1.998
     - 1.975
     - 2.079
     - 0.9573
     -
   * - The same ff deck with a 0.6 ps guide
     - ff
     - 439
     - 124,451
     - 2.027
     - 2.009
     - 2.106
     - 0.9545
     -
   * - Breakpoints on 20 edges, then a 0.6 ps guide, bench on 23088d0
     - tt / ss / ff
     - 470 / 506 / 476
     - 124,450
     - 0.661 / 3.499 / 2.027
     - 0.596 / -3.410 / 2.009
     - 1.214 / -2.173 / 2.106
     - 0.9885 / 1.0107 / 0.9545
     - 5.396 / 6.118 / 5.498

The guide of 5e1e6c2 with the falling breakpoints ran through at ff, where
that guide alone had stalled, and took 23 % less settling CPU at tt. It was
refused because the model error at ff fell by 1.18 points, over the 0.73 of
a twentieth of its margin. Its first cycle after the step ends 1.8 ps away
from the run on breakpoints, because the detector's reset of the 150 ps
error falls past the fine window, where the two runs take different steps.
From the 20th cycle on the two runs stay within 0.11 ps.

With the breakpoints kept for the first 20 edges, the first 20 cycles match
the run on breakpoints within 0.02 ps and the model error holds. The 0.8 ps
guide after them was refused because the charge slope at ff rose by 0.0090,
over the 0.0074 of a twentieth of its margin. A breakpoint at the end of
each guided window changed nothing. At 0.6 ps the slope at ff rose by
0.0063, and every other figure at every corner moved by less than a
twentieth of its margin:

.. list-table:: Figures of the CI run of 33de3b7 and of the bench on 23088d0
   :header-rows: 1

   * - Figure
     - CI tt
     - tt
     - CI ss
     - ss
     - CI ff
     - ff
   * - ``lock_phase_error_ps``
     - 0.656
     - 0.661
     - 3.505
     - 3.499
     - 1.989
     - 2.027
   * - ``lock_settled_error_ps``
     - 0.588
     - 0.596
     - -3.415
     - -3.410
     - 1.969
     - 2.009
   * - ``lock_zero_charge_ps``
     - 1.201
     - 1.214
     - -2.175
     - -2.173
     - 2.077
     - 2.106
   * - ``lock_charge_slope``
     - 0.9871
     - 0.9885
     - 1.0089
     - 1.0107
     - 0.9482
     - 0.9545
   * - ``model_error_pct``
     - 5.394
     - 5.396
     - 6.118
     - 6.118
     - 5.496
     - 5.498
   * - ``lock_count_errors``, ``lock_sign_errors``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``power_mw``
     - 2.4697
     - 2.4697
     - 2.1841
     - 2.1841
     - 3.0676
     - 3.0676

The CI run prints three digits of the slope and the settled and zero-charge
errors not at all, so those columns give the bench on 04d26cf (Run time of
the loop bench), whose decks the CI run of 33de3b7 merged. The bench on
69547e7 and the ff deck alone gave the same figures to the printed digit.
The whole bench on 23088d0 took 830 s of CPU at tt against 910 s on
69547e7, and 876 and 862 s at ss and ff. Every run of this section shared
the machine with other benches at a load of about 6 to 8, and the ss and ff
benches ran side by side, so their CPU is less certain than their points,
which fell by 14.9 % at every corner. The settling CPU fell by 14 % at tt
and by 11 % at ff against the ff deck alone. On the first 120 ns of the two
ff decks alone (``rusage all``, scratch), where ten of the 30 cycles are
guided, both took about 2.35 Newton iterations a time point and 1.3 ms of
device load time an iteration, and the guide rejected 90 of 26,000 points.
The CPU there follows the points, so the rest of the difference in the
whole runs is most likely the machine's load, which was not measured.

The bench keeps its 95-minute time-out. The doubled wire load, the
temperature ends and ``make lock-long`` were not run on the guide.


Run time of the noise and divider benches
-----------------------------------------

The noise bench was run whole at tt on the benches of commit 33de3b7
(``signoff sim signoff/skirl.toml noise --corner tt -j 1``, schematic, one
ngspice at a time on a machine that other runs loaded to 3 to 6 on 8 cores).
It gave every figure of the CI run of 33de3b7 to the printed digit, in 352 s
of wall time and 348 s of simulation CPU. Every transient is set by its
maximum step, since it takes at most 10 % more time points than its length
over that step.

.. list-table:: CPU of each run at tt, and its time points
   :header-rows: 1

   * - Run
     - CPU (s)
     - Points
   * - Five ring runs, 3 ns at 1 ps
     - 60
     - 3,010 each
   * - Lead, still and kick runs at 1.5 ps
     - 10, 52 and 56
     - 3,011, 16,482 and 16,853
   * - Frozen-point noise decks, regulator, pump and delay decks
     - 17
     -
   * - Ring ripple run, 56 ns at 5 ps
     - 45
     - 11,212
   * - Divider probe, 4.8 ns at 2 ps
     - 20
     -
   * - Divider ripple run, 20.3 ns at 2 ps
     - 88
     - 11,020

The divider probe and the divider ripple run are the same deck from zero to
the probe's first ``fdiv`` edge, about 3.9 ns, since the probe only finds
that edge and the ripple run then places its reference edges on it. The
release is now run once, up to 3.459 ns, 70 ps before a clock rise, and
both runs start from its node state. The releasing
reference pulse now falls 0.75 ns after its edge in every run, where the
ripple run let it fall halfway to the next edge (about 0.79 ns at tt). The
later runs move the clock, the ripple's phase and the reference to their
start time and solve an operating point that holds every saved node. A
first try under ``uic`` did not start the device charges from the saved
voltages, so the nodes jumped in the first 5 fs (``dn`` from 0.5 uV to
0.15 V at ff), and with the reference edges written to ten digits the delay
gain at tt came out at 117.8 ps/V against 127.3 ps/V. With the held
operating point the first point of a later run equals the saved state to
its six printed digits.

The reference edges keep their six-digit rounding on the time of a run from
zero, as the deck always wrote them. Written to ten digits, the later edges
at tt moved by up to 21 fs, which moved each ``dn`` minus ``up`` difference
by the same amount and the delay gain from 127.3 to 123.8 ps/V (scratch run
of the three divider decks at tt, schematic). The rounding is therefore part
of the figure's own error, which is a few percent of the gain.

The whole bench with the shared release (``signoff sim ... noise --corner
C -j 1``, schematic, the same machine) gave the figures below. The tt
column of the CI run is the run of 33de3b7 above, which matched the CI run
to the printed digit. Its ss and ff columns come from the bench run of
commit bf798d7 (see "Maximum steps of the noise bench's transients"), which
runs the decks of 33de3b7 and whose jitter and supply TIE are those of the
CI run in the README. At tt every printed line but one is equal to that of
the run of 33de3b7. The ring, kick, frozen-point, pump and ring ripple runs
are the same decks as before at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI
     - tt
     - ss, CI
     - ss
     - ff, CI
     - ff
   * - ``jitter_rms_ps`` (model estimate)
     - 3.0370
     - 3.0370
     - 3.7758
     - 3.7758
     - 2.3046
     - 2.3046
   * - ``supply_tie_pp_ps`` (model on transistor runs)
     - 1.4553
     - 1.4553
     - 4.0789
     - 4.0789
     - 1.0061
     - 1.0017
   * - ``supply_tie_delay_ps``
     - 0.5016
     - 0.5016
     - 0.7358
     - 0.7358
     - 0.3118
     - 0.3172
   * - ``supply_tie_ring_ps``, ``ring_jitter_ps``
     - 1.9510, 0.9629
     - 1.9510, 0.9629
     - 4.7395, 1.3384
     - 4.7395, 1.3384
     - 1.3131, 0.6797
     - 1.3131, 0.6797
   * - ``share_pump_ps``, ``share_delay_ps``
     - 0.6343, 0.0461
     - 0.6343, 0.0461
     - 0.8209, 0.1256
     - 0.8209, 0.1256
     - 0.4432, 0.0215
     - 0.4432, 0.0215
   * - ISF rms from ground and VREG (rad/fC)
     - 0.01064, 0.01065
     - 0.01064, 0.01065
     - 0.016, 0.0162
     - 0.016, 0.0162
     - 0.00691, 0.006886
     - 0.00691, 0.006886
   * - ``psr_db``
     - -46.46
     - -46.46
     - -38.41
     - -38.41
     - -48.50
     - -48.50
   * - ``divider_delay_ps``, ``pump_duty``
     - 48.10, 0.01551
     - 48.10, 0.01551
     - 67.49, 0.02158
     - 67.49, 0.02158
     - 32.68, 0.01169
     - 32.68, 0.01169
   * - Divider runs' simulated time (ns)
     - 25.1
     - 21.6
     - 25.1
     - 21.6
     - 25.1
     - 21.6
   * - Divider runs' CPU (s)
     - 108, on this machine
     - 85
     - not run
     - 81
     - 88, on this machine
     - 78
   * - ``cpu_total_s``
     - 348, on this machine
     - 320
     -
     - 330
     -
     - 336

At ff the delay gain moved from 83.6 to 85.0 ps/V, and the closed-loop
supply TIE with it by 0.0044 ps against a limit of 8 ps. The old probe and ripple
decks, run alone at ff (scratch, schematic), give the first ``fdiv`` edge at
3.865285 ns, and the shared release gives it a fraction of a femtosecond
earlier, so its six-digit reference edges fall 10 fs earlier at the first
two edges. Every ``fdiv`` edge of the two runs lies within 0.2 fs of the
other. At tt the delay noise of an edge moved from 139.7 to 139.8 fs,
through the slope of the releasing reference pulse's earlier fall. It is the
one printed line at tt that moved. The ripple run takes 9,132 points in
place of 11,020 at tt. The old divider CPU at ff in the table is that of
these scratch runs, and other runs loaded the machine to between 3 and 8 on
8 cores, so the CPU of a run moved by up to 20 % between runs of the same
deck.

A run takes the same time points up to its stop whatever the stop, so a
shorter end can be judged on the stored data of a longer run. The probe
found its edge at 3.865, 3.881 and 3.900 ns at ff, tt and ss, and now ends at
4.3 ns in place of 4.8 ns, so the divider runs simulate 21.1 ns. The bench
with that end (same command, commit e51e81c) gave every printed line of the
runs with the 4.8 ns probe at tt, ss and ff, with 97, 78 and 77 s of CPU in
the divider runs and 350, 318 and 337 s in the whole bench, at tt under a
load of 8 on 8 cores. The kick and still runs end four ring periods after the last
kick. Ending them two periods after it would save about 2 % of their CPU, but moved the rms of the ISF from VREG at tt from 0.010651 to
0.010621 rad/fC, a change in its printed digit, so they keep their end. The
kick run also repeats the first nanosecond of the still run, up to the first
kick. Starting both from a longer lead would save about 2 s at tt, and was
not tried.

The divider bench at tt, ss and ff on the benches of 33de3b7 (``signoff sim
signoff/skirl.toml divider --corner C -j 1``, schematic, the same machine)
gave the CPU and time points below. Its worst period error and reset skew
are those of the CI run in the README at every corner (0.034, 0.039 and
0.033 ps, and 2.176, 3.108 and 2.403 ps, at tt, ss and ff).

.. list-table:: CPU of each run (s) and its time points
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - Ring, 5 ns at 1 ps
     - 17 (5,016)
     - 19 (5,016)
     - 18 (5,016)
   * - 3.5 GHz, nine releases, 60.5 ns
     - 169 (13,621)
     - 176 (13,621)
     - 174 (13,621)
   * - 3.0 GHz, one release, 23.4 ns
     - 55 (4,464)
     - 55 (4,464)
     - 71 (4,480)
   * - 1.1 times the ring maximum, one release
     - 61 (5,160)
     - 54 (4,780)
     - 70 (5,551)
   * - Whole bench
     - 302
     - 304
     - 333

Each divider run takes about 29 % more points than its length over the
maximum step, because ngspice cuts the step to a tenth of the 25 ps clock
edge at each of the four corners of a clock cycle and then doubles it back.
No part of the bench was cut, because every part of each run is judged or
printed. The 3 ns before the first release hold the counters in reset,
where the fcount period is judged from 0.6 ns on, and the two or three
cycles after the last output edge are counting cycles over which the
held-low rise and the hand-off margin are taken. The four runs clock at
their own frequencies from zero, so they share no lead.

A clock without breakpoints at its corners was tried on the release run of
the ``divider_release`` bench at tt (``benches/divider.py --release`` with
the two clock sources written as B sources of the same trapezoid, scratch,
schematic) and refused. It took 3,416 points and 44 s of CPU against 4,403
points and 50 s, but the reset skews moved from 2.176 and 2.161 ps to 2.608
and 2.658 ps and the period error from 0.018 to 0.636 ps, because the clock
edges then fall between time points and each clock period differs from the
next on the time grid.


Falling-edge ticks of the pump bench at the doubled wire load
-------------------------------------------------------------

The transfer run of the pump bench at ss and -40 C with 0.30 fF does find
its operating point. With KLU and node shunts, and again with a gmin of
1e-10 and node shunts, it stops on its time step at 35.573 ns
("Timestep too small", trouble with node ``enable``), and the bench reports
such a stop as an operating point that was not found. Only its last solver,
KLU with tighter tolerances, fails the operating point, and its log is the
one that the bench leaves, which is where "Transient op failed" came from.
The node that ngspice names is not the one that fails. ``enable`` is a DC
input held through 1 kOhm and the first node of the deck that no source
holds, and in the failed operating point every node that no source holds
is NaN.

The stop lies in cycle 8 (offset -23 ps), 73 ps after the falling reference
edge and 13 ps after the falling-edge tick window has closed, 60 ps after
the later of the two falling edges. There the master latch of the
detector's up flip-flop (``xpfd.um`` and ``xpfd.umb``, devices ``Numa`` to
``Numkn2``) is setting. Over the last five accepted steps ``xpfd.um`` rose
from 0.03 to 0.42 V, the last step being 10.5 ps long, and no step from that
point converged. The masters of both flip-flops pass 10, 50, 90 and 98 % of
their swing at these times after their clock's falling source edge (scratch
runs of the first three cycles of the transfer deck at ss and -40 C with
the window held to 100 ps, read in cycles 1 and 2, schematic):

.. list-table::
   :header-rows: 1

   * - Wire load
     - 10 %
     - 50 %
     - 90 %
     - 98 %
   * - 0.15 fF
     - 52 ps
     - 61 ps
     - 76 ps
     - 86 ps
   * - 0.30 fF
     - 57 ps
     - 70 ps
     - 86 ps
     - 100 ps

At 0.15 fF the window closes about at the masters' half swing, and at
0.30 fF 10 ps before it, where they switch fastest. Neither the netlist nor
the sources single out the transfer deck. Seed 13's netlist in the same
deck stopped at the same time, and the deck is filled from the lock deck's
template, with its codes driven in the same way. It has 62 cycles at 62
offsets where a lock deck has four, so its step grows through a setting
master in more ways. The lock decks at 0.30 fF stop in the same way. In the
run of a29fc72 below, seeds 1, 3, 5 and 12 went on to KLU at tighter
tolerances, and the decks of seeds 1 and 3 run alone with KLU and node
shunts stopped at 7.576 and 15.596 ns, each 75.8 ps after the later falling
edge.

The window around the falling edges now closes 40 ps later for each 0.15 fF
of wire load above 0.15 fF (``fall_window`` in ``benches/pump.py``, commit
01452ae), so 100 ps after the later edge at 0.30 fF and 60 ps, as before, at
0.15 fF. The attempts on the transfer deck of the failing run (ngspice run
alone, ss and -40 C with 0.30 fF, schematic) were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outcome
     - CPU (s)
   * - KLU and node shunts, as in the bench, run to 36 ns
     - stopped at 35.573 ns after 3496 time points
     - 17.0
   * - A gmin of 1e-10 and node shunts
     - stopped at 35.573 ns
     - 17.6
   * - Seed 13's netlist, KLU and node shunts
     - stopped at 35.573 ns
     - 15.6
   * - The nominal netlist, KLU and node shunts, run to 5 ps
     - operating point found
     - 1.4
   * - Falling-edge window to 80 ps
     - ran, 23843 time points, zero charge at 5.503 ps
     - 105.9
   * - Falling-edge window to 100 ps
     - ran, 24508 time points, zero charge at 5.503 ps, no cycle's charge
       more than 0.014 aC from the 80 ps run
     - 104.3

The 80 ps window ends short of the masters' 90 % point, so the bench takes
100 ps, which covers 98 % of the set at ss and -40 C.

The bench was run with ``signoff sim signoff/skirl.toml pump --corner C
--at temp=T [--at cwire=3e-16] -j 1``, on a29fc72 (the bench of b98f49a)
and on the tree of 01452ae, which differed from it only in a comment
(schematic, one or two runs at a time on a shared machine at a load of
about 6 on 8 cores). The transfer offset is the nominal netlist's
zero-charge offset:

.. list-table::
   :header-rows: 1

   * - Point
     - Commit
     - Static phase error, worst seed (ps)
     - Spur, worst seed (dBc)
     - Transfer offset (ps)
     - Near and span slope
     - Slope departure (%)
     - Simulation CPU (s), wall (s)
   * - ss, -40 C, 0.30 fF
     - a29fc72
     - 17.297 (seed 13)
     - -55.21 (seed 13)
     - none, the bench stops
     - none
     - none
     - 265 wall
   * - ss, -40 C, 0.30 fF
     - 01452ae
     - 17.297 (seed 13)
     - -55.21 (seed 13)
     - 5.503
     - 0.9871 and 0.9956
     - 20.84
     - 260, 263
   * - tt, -40 C, 0.30 fF
     - 01452ae
     - 12.287 (seed 13)
     - -54.44 (seed 9)
     - 5.193
     - 0.9733 and 0.9824
     - 16.45
     - 353, 358
   * - ff, -40 C, 0.30 fF
     - 01452ae
     - 10.055 (seed 13)
     - -55.14 (seed 9)
     - 3.520
     - 0.9865 and 0.9478
     - 14.98
     - 290, 298
   * - ss, -40 C, 0.15 fF
     - a29fc72
     - 15.868 (seed 13)
     - -55.19 (seed 13)
     - 4.924
     - 0.9699 and 1.0011
     - 16.50
     - 261, 268
   * - ss, -40 C, 0.15 fF
     - 01452ae
     - 15.868 (seed 13)
     - -55.19 (seed 13)
     - 4.924
     - 0.9699 and 1.0011
     - 16.50
     - 247, 253
   * - tt, 125 C, 0.30 fF
     - a29fc72
     - 9.296 (seed 10)
     - -61.56 (seed 13)
     - -2.240
     - 0.9775 and 0.9683
     - 17.90
     - 242, 244
   * - tt, 125 C, 0.30 fF
     - 01452ae
     - 9.296 (seed 10)
     - -61.56 (seed 13)
     - -2.240
     - 0.9775 and 0.9683
     - 17.88
     - 247, 250
   * - ss, 125 C, 0.30 fF
     - 01452ae
     - 10.223 (seed 7)
     - -62.41 (seed 13)
     - -1.782
     - 0.9760 and 0.9783
     - 24.31
     - 241, 244
   * - ff, 125 C, 0.30 fF
     - 01452ae
     - 7.890 (seed 10)
     - -62.58 (seed 13)
     - -2.144
     - 0.9516 and 0.9424
     - 11.38
     - 237, 240

At ss and -40 C with 0.30 fF every lock run and the transfer run now run
with KLU and node shunts, the first solver there, and no attempt fails. In
the run of a29fc72 seeds 1, 3, 5 and 12 took KLU at tighter tolerances, so
their offsets moved by -0.006, -0.030, -0.018 and -0.026 ps. Every other
seed moved by 0.001 ps at most, and no spur by more than 0.01 dB. At tt and
125 C with 0.30 fF, where every run keeps its solver, the longer window
moved no offset by more than 0.001 ps, no spur by more than 0.01 dB and the
slope departure by 0.02 points, and it took the lock decks from 1437 to
1519 time points and the transfer deck from 23184 to 24508. At tt and -40 C
with 0.30 fF the default solver found no operating point for the transfer
run or for 14 of the 16 lock runs (gmin stepping failed on the transfer
deck run alone, 5.4 s), so they ran with KLU and node shunts and carry the
shunts' share of the offset, noted under node shunts at -40 C. At ff and
-40 C with 0.30 fF the default solver served the transfer run and 11 seeds.

The window at 0.15 fF is exactly the one before, so no deck of the six
0.15 fF points changes (``tests/test_pump.py``). At ss and -40 C all 108
decks of the run of 01452ae are those of a29fc72 apart from the run folder
in their paths, and every printed figure is the same. At tt and ff at -40 C
the bench of 01452ae gave every figure of b98f49a in the table of the
previous section to the printed digit (worst seed 13 at 13.291 and 9.365 ps,
spur -54.15 and -54.90 dBc, transfer offset 2.770 and 3.074 ps), in 318 and
282 s of simulation CPU. At tt, ss and ff at 125 C it gave the worst seeds
at 8.683, 9.529 and 7.400 ps, spurs of -61.19, -62.23 and -62.05 dBc and
transfer offsets of -2.137, -1.644 and -2.062 ps, those of b98f49a, in 215
to 216 s of simulation CPU. The 0.30 fF points each took 240 to 358 s of
wall time, well inside the bench's 30 minutes.


Model, model_response and vco bench run time
--------------------------------------------

Each bench below was run whole with ``signoff sim signoff/skirl.toml BENCH
--corner C -j 1``, three corners at a time on a machine shared with other
runs, first on commit de6a057, whose model, model_response and vco benches
are those of commit 33de3b7, and then on the changed tree. Every figure is
from the schematic, and the model bench's bandwidth, peaking and lock time
come from the model and the logic's RTL built on it. The runs before the
change gave the CI run's figures of 33de3b7 at every corner (for example a
bandwidth of 9.3159 to 10.487 MHz at tt, a peaking of 1.0319 dB at ff and a
lock time of 2.936 us at ss).

The model bench ran a ring at tap 4 in every band, because the plant took
a curve for each. The logic's search runs the plant only in the bands that
it counts and in band 3, which it holds from reset, and the bench's own
search had measured the first of these. The four other bands took 45 to
50 s of the bench's 233 to 247 s of simulation CPU. The plant now takes
the nearest chosen band's curve as it is for a band without a tap-4 run,
the bench measures band 3 before the cold starts, and each cold start
reports the bands that it ran in. A cold start that ran in a band without
its run measures it and starts again, so no figure rests on a stand-in
curve. None of the runs below needed that.

Each cold start took about 7 s of CPU, of which the RTL run was 1.3 s.
cocotb rewrites the assertions of every module that it imports, NumPy and
SciPy as well, and with ``PYTHONDONTWRITEBYTECODE`` set nothing is cached.
With the rewriting limited to the test module a cold start of the N = 14
plant at tt took 2.8 s, with the same result to the last digit. The logic
bench takes the same setting, and ``signoff sim signoff/skirl.toml logic
-j 1`` on the changed tree gave 0 failed cases and 0 unknown output bits
after reset in 51 s (160 s in the CI run of 33de3b7 on a full machine; the
logic bench was not run before the change here).

The first small-signal deck of the vco bench solved its operating point by
gmin stepping for each of its three analyses, 6.1 s at tt and 12.8 s at ff.
A deck that stops after the operating point now finds it once, and the
small-signal deck of every load, the first too, starts from the node state
that it writes. That state is the same, to the last digit, as the one that
the first deck wrote before, so the later decks start where they did. The
first load's deck then converges at once. Seeding the later decks from the
first deck's own state instead moved the widened load's unity-gain
frequency at ss from 197.9 to 198.0 MHz and its PSR from -33.33 to
-33.28 dB, because that deck's node ``vc1_closed``, held by 1 GOhm, settled
0.29 mV away, so that order was not kept.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Simulation CPU before
     - After
     - Wall before
     - After
     - Ring runs before
     - After
   * - model, tt
     - 244 s
     - 166 s
     - 247 s
     - 169 s
     - 12
     - 8
   * - model, ss
     - 233 s
     - 175 s
     - 235 s
     - 177 s
     - 12
     - 9
   * - model, ff
     - 247 s
     - 190 s
     - 250 s
     - 192 s
     - 12
     - 9

Every line that the model bench prints with a figure, and every cold start
line, is the same before and after at tt, ss and ff (commit 5eaaba7).

The model_response bench was not changed. At tt it took 96 s of
simulation CPU, of which 61 s went into five ring runs (bands 4, 2 and 1 at
tap 4 and band 2 at taps 2 and 6) and 33 s into the divider run, and every
one of them feeds its figures. These cuts were studied on its decks and
refused:

- A shorter ring run. In band 2 at tap 6 (tt) the frequency over 1 to 2 ns
  is 4.0765 GHz and over 2 to 3 ns 4.0904 GHz, against 4.0840 GHz over the
  present 1 to 3 ns, because VREG still rises by about 1 mV a nanosecond.
  A change of that size moves the dcount by about half a count.
- Ending the divider run after its first ``fdiv`` edge. The delay is
  52.511 ps at the first and the second edge (tt), but the bench checks
  that the divider counts N between the two, and that check would go.
- Skipping gmin stepping in the ring's operating point. It fails only in
  band 0 at tap 4 at tt, where source stepping then completes. Going to
  source stepping at once saved 1.5 s of that run and moved its frequency
  by 2e-5 of itself, and every other ring deck at tt, ss and ff completes
  dynamic gmin stepping in well under a second.

The vco bench's band and ripple runs were left as they are, because every
figure that it prints (Kvco and the regulator figures too) would move with
their steps or holds. With the operating point deck (commit 6bf1565), every
line that it prints with a figure is the same before and after at tt, ss and
ff. The
first load's decks took the times below, and the whole bench's wall moved
with the machine's load by more than they saved (114 and 110 s at tt, 93
and 98 s at ss, 146 and 142 s at ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - First small-signal deck before
     - Operating point deck after
     - First small-signal deck after
   * - tt
     - 6.1 s
     - 1.9 s
     - 1.2 s
   * - ss
     - 4.7 s
     - 2.0 s
     - 0.6 s
   * - ff
     - 12.8 s
     - 4.3 s
     - 1.3 s


The regulator preset sweep and the noise bench's corner
-------------------------------------------------------

The corner runs moved from ``skirl/run.py`` into ``skirl/corner.py`` so that
the model and noise benches no longer import the bench command, and the
regulator's DC sweep for the VCTRL preset moved from the model bench's
block runs into the corner as a method ``converged``. The noise bench's
corner already had a ``converged`` method with another signature, so its
preset sweep called that one and the bench stopped with a type error
(``signoff sim signoff/skirl.toml noise --corner C --at cwire=3e-16 -j 1``
on commit dab8b73, every corner). The unit tests passed, because none ran
the preset through the noise bench's corner. The method is now
``solved_table``, and ``tests/test_noisebench.py`` takes the preset through
both corners (it fails with the old name).


Precharge buffer of parallel units
----------------------------------

The precharge buffer's input pair and load were one device line a side, so
each drew the whole 15 mV, and over seeds 1 to 16 C1 landed with a sigma of
21.8 mV from its level (mean +7.2 mV, seed 12 at +43.4 mV, tap 4 at tt).
Drawing one group at a time (scratch operating points of the bias and
precharge level blocks alone with precharge high, seeds 1 to 16, tt, tap 4,
schematic of commit a105011) gave these sigmas, in mV: input pair 19.5,
load 13.6, tail 0.65, output source and sink 0.55, bias diode 0.08, the
switches, the level block and the kit cells under 0.01. The load's share
follows from its gm/Id, about 0.64 of the pair's, and the output stage's from
the low gain to the output source's gate (about 7), at which the replica of
the source that the load forms holds the static error.

Scaling the pair and load as units at the same current a fin needs about
1,100 times the current for 3 mV at three sigma, because a one-gate line
draws one threshold for 3.2 uA. A gate line of an eight-gate stack draws
eight for about a tenth of the current, so the new input stage is an
eight-gate pair on resistor loads, which add no offset, and the replica stage
follows it with its own offset divided by the input stage's gain. Each
attempt below is a scratch run on the netlists of the tree with the buffer
changed (bias and precharge level blocks alone, precharge high, seeds 1 to
16, schematic); a figure is C1 less vlevel.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures
   * - 1: eight-gate pair of 412 units on 3.3 kOhm, replica stage of four-gate
       pairs and two-gate loads on a 1 kOhm Rpl, source and sink as one-fin units
     - sigma 0.75 mV at tt (seeds 1 to 4); nominal -1.36 to -2.95 mV over the
       taps at tt and down to -7.74 mV at ss, because the gain to the
       source's gate fell to about 5; 44 to 52 degrees of loop margin
   * - 2: as 1 with Rpl at 10 kOhm
     - nominal -0.12 to -1.13 mV; 75 degrees with vlevel held by an ideal
       source but 47 to 52 with the precharge ladder, whose 290 to 490 kOhm
       on the pair's 90 fF puts a pole near 6 MHz inside the loop
   * - 3: ladder at a thirtieth of its resistance with 0.3 pF on vlevel, first
       stage on 4.5 kOhm, replica stage 160 and 96 units, Rpl 4 kOhm, a 180-unit
       source
     - worst abs(mean) + 3 sigma of seeds 1 to 16 2.71 mV (ss, 125 C, tap 6)
       and 2.78 mV (ff, 125 C, tap 6); 55 to 82 degrees. At tap 6 and 125 C
       the bias diode's draw alone moved C1 by 0.46 mV (sigma), as the source
       nears triode there
   * - 4: as 3 with 560 units in the first pair, a 190-unit source and the bias
       diode as eight units on 30 kOhm
     - no operating point with precharge low at -40 C: 108 of 198 runs
       failed (tt, ss and ff, seeds 0 to 32), where the buffer before had none
   * - 5: as 4 with one tail unit of each stage always on, the tails' middle
       nodes shared, no pull-ups on the second stage's nodes and the ladder on
       while enabled
     - every operating point found with precharge low (198 of 198) and high
       at taps 2 and 4 (198 of 198 each), one of 198 failed at tap 6 (tt,
       -40 C, seed 2) as a first operating point; worst abs(mean) + 3 sigma
       of seeds 1 to 16 1.82 mV (ss, 125 C, tap 2)

Attempt 4's failures came from stacks whose every channel is off while the
buffer idles. Their inner nodes are then held by nothing but leakage, which
at -40 C lies below gmin, so gmin and source stepping both fail. It was found
by moving one group at a time: single gates in the replica stage passed 24 of
24 runs, and every stacked version failed some, until the stages idled with
current flowing. A ladder switched off with precharge left vlevel at vdd,
which turns one side of the input pair off, and failed 99 of 198 runs. The
design is attempt 5 with a 186-unit source, which centres the static error
over the taps (+0.30 to -0.32 mV at ss and 125 C on the nominal netlist).

The vco bench then found no operating point at ff for its first regulator
small-signal deck (``signoff sim signoff/skirl.toml vco --corner ff``, commit
01858a2), with the ring runs' seeds and again with node shunts. Its seeds
came from ring runs that start from rest, in which C1 on its 1 GOhm tie is
still at 0 V at the end, so the seeds put the buffer's input pair 0.45 V out
of balance, with one side off. The bench now seeds C1 at VCTRL, where the
deck holds it, and the deck converges at once without shunts.


Mutant context after the start-up waits were cut
------------------------------------------------

``tests/mutants/release_timeout_4000_cycles.patch`` changes one line of
``rtl/skirl_pkg.sv``, and its context held the ``KVCO_STEP_SETTLE_CYCLES``
and ``PRECHARGE_CYCLES`` lines. Once those waits were cut to 10 and 40
cycles, ``patch --dry-run -p1`` of it failed on its only hunk, so ``make
mutants`` would have reported that mutant as not run. The hunk was made
again against the new package with the same change (commit 46a03c0), and
every mutant applies.

A miscount case that crashed on a stale loss of lock
----------------------------------------------------

In ``make mutants`` on commit 46a03c0 every mutant was caught, but under
``fdiv_sampled_on_rising_edge`` the case ``fdiv_one_edge_over`` stopped on a
TypeError instead of failing its checks. The mutant had already set the
sticky STATUS.loss_of_lock, so the wait for it returned before any STATUS
sample was taken after ``fdiv`` was forced, and the time of the loss was
None. The window check of that case and of ``fdiv_stopped_in_lock`` now
fails when no sample after the change shows the loss (commit 63d6879). In
``make mutants`` on 63d6879 all six mutants were caught, with
``fdiv_one_edge_over`` failing on its window count and on the three-window
limit, and the logic bench without a mutant met both rows.


Vco deck's tap ladder charging into the precharge buffer's input pair
----------------------------------------------------------------------

``make plant-table`` on commit f231965 (the schematic of 01858a2) ran the
vco bench at tt, which stopped with ``response has not settled by
1.26e-08 s``. In every band the filtered VREG at the end of the Kvco pair's
step was 3.7 to 4.8 mV from its mean at the end of that hold, against a
5 % band of about 3 mV, so the bench printed none of its rows. The vco
deck ties vlevel to vtap and starts from ``uic``. Since 01858a2 vlevel
carries the precharge buffer's input pair of 4480 gates a side, so the
tap ladder and its one-fin mux charge that pair from 0 V at the start of
the run. A scratch run of the band 3 deck with vtap and the regulator's
reference saved showed vtap at 158 mV at 4 ns and 413 mV at 12.5 ns, and
vtap7 at 514 mV against its 554 mV, while the clamp held VREG close to
vtap7. The same deck with the bias block of commit a105011, or with
vlevel on a source of its own, held VREG at 484.9 mV from 10.6 ns on,
where the bench's run read 461.1 mV at 10.6 ns and 482.6 mV at 12.5 ns.

The make target writes the plant table whatever signoff returns, so
``tests/cases/plant_tt.toml`` (commit cba9f37) was generated from that
run's tuning table, which the bench had written before the failed check.
Its band curves carry the error. At band 3 and a VCTRL of 444.5 mV the run
read VREG 417.0 mV and 2.163 GHz, against 443.4 mV and 2.513 GHz in the
scratch run with vlevel on its own source. The table's filter, regulator,
pump, divider and precharge figures come from the model run, whose ring
decks start from their operating point and are not affected. With that
table the logic bench (``signoff sim signoff/skirl.toml logic``) gave 0
failed cases and 0 unknown output bits after reset.

The same cause stopped the vco bench at ff (commit 01858a2, where its
ripple run gave a PSR of +7.7 dB and a VCTRL to VREG gain of 20 dB at
40 MHz, because vtap7 was still moving from 0.41 to 0.57 V in its 54 ns).
Every deck that holds precharge low now ties vlevel to C1 instead of vtap
(commit 7a30137), since the level block holds it within a tap of C1 in the
PLL, and the pair's gates cost C1 nothing on its 70 pF. The vco bench then
gave 1.6262 GHz, 7.9373 GHz and 102.85 % at ff and a PSR of -50.63 dB, and
1.0597 GHz, 6.024 GHz and 91.48 % at tt, the figures of the CI run of
commit eba4099 within a few digits. The plant table and its generator's
test inputs were then generated again from those tt runs.


Lock flag ahead of the settling at ss
-------------------------------------

The phase error must stay within 20 ps of its settled value from the lock
flag on. ``signoff sim signoff/skirl.toml model --corner ss`` on commit
f231965, with the start-up waits cut and the cold start taking the
precharge budget and the measured time constant, gave a settling after
release of 0.900 to 0.932 us in the six cold starts. The bench compares
that with the end of the acquisition wait and the two lock windows, 0.896
us after release by the logic's constants, and all six settled 4 to 36 ns
later. The lock times (2.472 to 2.500 us, model) fit a release 1.568 us
after enable and a flag 0.904 us after release, so the flag itself came 8
to 28 ns before the settling in five of the six cases. The row still holds.
The same bench before the merge of the cut waits (commit 92225fb) settled
in 0.496 to 0.632 us with the same bands, trims and budgets.

The difference is the side of the lock point that the precharge lands on.
The budget at ss is 3.01 to 3.21 mV (1.895 mV from the buffer and 1.11 to
1.31 mV of path shift). Before the merge the logic's level lay 0.73 to
1.43 mV above the lock point and the error at release was +3.90 to +4.44
mV. With the cut waits the level lay one fine step (3.0 mV) lower, 1.55 to
2.25 mV below the lock point, and the error at release was -4.56 to -5.42
mV, from which the loop settles more slowly. With the wire load doubled
(``--at cwire=3e-16``) the N = 14 cold starts landed at -3.46 mV and settled
in 0.848 and 0.860 us, and every lock time was 2.472 us. At tt and ff the
settling ends 0.284 to 0.796 us before the end of the windows.

No repair was made on this branch, because the wait is a constant of the
logic. The flag must come at least 0.932 us after release at ss, about
seven cycles more than the present wait gives.


The logic bench's rule on the regenerated plant table
-----------------------------------------------------

With the plant table generated again from the repaired vco decks and the
acquisition wait at 184 cycles (commit 5288c39), the logic bench failed one
case, ``nsel_while_running`` (``signoff sim signoff/skirl.toml logic``, RTL):
after the write of N = 12 the logic chose band 3 with trim 7, and the bench's
rule allowed band 3 with trim 6 alone. The table puts band 3's counts at
147.209 (tap 2) and 229.161 (tap 6) over 64 cycles, so dcount is 82 when both
round the same way and 81 when the tap-6 count rounds down and the tap-2
count up, and 98.25 x 12 / 81 rounds to a trim of 7. The rule rounded every
count the same way at once, so it never allowed a mixed rounding, which the
logic's whole-edge counts can give. The rule now takes every rounding of each
count that the decision reads, on its own (``tb/driver.py``), and
``tests/test_plant.py`` has a case with these two counts that fails on the
rule before.


CI run time after the 20 nm conversion
--------------------------------------

The CI run of commit 9b096f9 on a clean clone with an empty HOME ended in
``SIGNOFF PASS`` and took 80 minutes on an 8-core machine (spec 3971 s,
faults 775 s), against the 45 minutes that the project asks. Its benches
took 28,264 s of worker time in all, as the sum of each bench folder's first
to last file, so the eight workers are full for 59 minutes before the
faults start, whatever their order. The CI run of eba4099, before the 20 nm
conversion, took about 8,700 s.

Cause. The 20 nm stacks raised the number of transistor instances in every
block (pfd 98, charge_pump 97, bias 121, regulator 51 in the loop bench's
settling deck), and each time point now costs about three times as much.
The loop bench's settling run at tt took 1471 s of CPU for 124,450 time
points in this run, against 470 s for the same number of points on commit
23088d0 (A step guide after the settling run's first edges). The
precharge buffer's 27 added bias lines cost 4 % of it: the first 60 ns of
the tt settling deck of this run took 156.7 s of CPU with the present bias
block and 150.3 s with the bias block of commit a105011 (scratch, run
side by side on the loaded machine, schematic).

At ff the settling run stalled on its time step at a 10 ps maximum step
(7.167 ns, trouble at node ``ref``, the same with the earlier bias block)
and at 6 ps (60.97 ns, at ``xpump.xtrim0.n_m0_d``), and ran at 4 ps in
2435 s of CPU, so the ff loop bench took 3970 s and set the end of the
specification rows. The first 70 ns of the same ff deck ran through at
maximum steps of 9, 8, 7 and 5 ps, in 163, 174, 218 and 258 s of CPU
(scratch, KLU as in the bench, schematic). Without KLU the deck finds no
operating point (every node NaN), as the bench's solver order expects.

The time is not met. The stall is the part that a repair of the bench's
step ladder removes, about 1300 s of the ff bench, and the rest is bound by
the CPU that the stacked netlists take, which no change of order removes.

Attempt 1, the step ladder. The whole 640 ns of that ff deck ran through at
a 9 ps maximum step in 1518 s of CPU and at 8 ps in 1617 s (scratch, run
beside other benches at a load of about 10, schematic), against 2435 s at
4 ps in the CI run. The settling run now tries 10, 9, 8, 6 and 4 ps in turn
(``SETTLE_STEPS`` in ``skirl/corner.py``), so the ff bench should lose about
1300 s. The whole CI was not run on this ladder when this was written.

The CI run of commit c436446, with that ladder, the pump and divider repairs
and the judging seeds of the pump, ``divider_release`` and ``startup_seeds``
benches, took 90 minutes (spec 3543 s, faults 1806 s). Its ff settling run
stalled at 10 ps and ran through at 9 ps in 1274 s of CPU, and the ff loop
bench no longer set the end of the specification rows. Its benches took
26,481 s of worker time. The faults took 1806 s against 775 s, because the
tied-prescaler fault runs the whole ``divider_release`` bench at every
corner, whose instance run over seeds 1 to 32 takes about 870 s of CPU after
the two-instance release has already caught the fault. The time is still
not met.

Attempt 2, the divider release in two benches. The two-instance release
stays in the ``divider_release`` bench, at which the fault is aimed, and the
instance run of seeds 1 to 32 moved to a bench of its own,
``divider_instances`` (commit dca3eef). On a patched copy with the tied
prescaler the ``divider_release`` bench alone gives 569.87 ps at ss, so the
fault is still caught (``signoff sim signoff/skirl.toml divider_release
--corner ss`` on a patched copy of commit dca3eef, schematic), and at tt the
unpatched bench gives the same 1.403 ps as before the split. The CI run of
commit d9061e7 took 72 minutes (spec 3674 s, faults 640 s). The faults took
1166 s less, and the tied-prescaler fault's reruns take about 100 s a
corner. The specification rows took 131 s more, with the eight-gate replica
buffer in the pump and the judging seeds of the ``model`` and ``phases``
benches, and their benches took 26,099 s of worker time. The machine also
ran ``make lock-long`` on one core for the run's first 25 minutes. The
time is still not met. What is left is bound by the CPU of the
specification benches, whose longest, the loop bench, takes about 2300 s a
corner, 1150 s of it the settling run.

Attempt 3, each deck's step and starting point from a study of the deck
itself (Bench CPU against the CPU budget). The CI run of commit d33f94c on a clean clone with an empty HOME took 29 minutes on 8 cores (spec 1388 s, faults 352 s) and 11,565 s of CPU for the whole ``.ci/run``, against 12,700 s and 35 minutes, and the runs of a7cfbdd and fc7f2aa took 32 and 33 minutes and 12,678 and 12,238 s. The time is met, and ``ci_run_time`` has left ``signoff/pending``.


The model against the whole PLL on transistors
----------------------------------------------

``make lock-long`` has not run since the 20 nm conversion, so a shortened
form of its run was made at tt as a scratch run: the loop bench's own
functions on commit 89b00f9 (ring, divider and settling runs as in the
bench, then the whole PLL on transistors from the settled state with the
150 ps step, for 28 reference cycles), schematic. Its lock run took 1488 s
of CPU. The loop bench itself ran beside it on the same commit
(``signoff sim signoff/skirl.toml loop --corner tt``, schematic), and both
picked band 2 and trim 7 with the same settling run. Every model figure
below was computed afterwards from the saved waveforms of these two runs.
Both runs are on the pump, detector and divider of that commit, before the
repairs of the static phase error and the reset skew, so they must be made
again on the repaired design.

The model of that commit, a continuous-time step response offset to the
settling run's zero-charge error (1.22 ps), lay 5.39 % of the step from the
settling run (the ``model_error_pct`` row) and 5.24 % from the 28-cycle
transistor run. The suspects were moved one at a time.

.. list-table::
   :header-rows: 1

   * - Model
     - Settling run (%)
     - Transistor run, 28 cycles (%)
   * - Continuous-time, as on 89b00f9
     - 5.39
     - 5.24
   * - Charge delivered at each reference edge
     - 2.23
     - 7.74
   * - Continuous-time, with the run's start drift
     - 5.39
     - 5.49
   * - Charge at each edge, with the run's start drift
     - 2.23
     - 2.35
   * - The same, with the ring gain read in the transistor run
     - not applied
     - 2.16
   * - The same as row 4, with the transistor run's zero-charge error
     - not applied
     - 3.45
   * - The same as row 4, with the transistor run's charge slope
     - not applied
     - 2.15

Sampling. The detector acts once a reference cycle, and its charge is
delivered within the pulse, about 150 ps at the start. The continuous-time
model spreads that charge over the cycle and answers about half a cycle
late, so it lay 7.6 ps above the settling run after the first cycle. The
model now delivers each cycle's charge at its reference edge and moves each
later feedback edge by the loop's impulse response at that lag
(``Loop.cycle_errors``). Against the settling run this alone took the
figure from 5.39 to 2.23 %.

Start drift. The settling run ends where the behavioural ring runs at
exactly N x fref, and the transistor run starts from that state. On it the
transistor ring runs 0.0582 % slow in the 28-cycle run and 0.0576 % slow in
the loop bench's ten-cycle run, read from ``ph0`` between the release and the
first reference edge that the pump acts on, while VCTRL holds within
0.003 mV (ten-cycle run). That is about 2.3 ps of phase a reference cycle, which the model
did not have. The cause is the transistor run's 3 ps maximum step. The ring
deck of the loop bench at the same VCTRL (486.25 mV, the calibration
switched off) runs at 3.50034 GHz on its own 1 ps step, within 0.003 % of
the quadratic fit, and at 3.49796 GHz on a 3 ps step, 0.066 % below. With
the divider in reset on the ``ph0`` shifter in place of the bare shifter
it runs at 3.50029 GHz, so the divider's load is not the cause (scratch,
the bench's ring deck, schematic). The model now starts each run at that
run's own drift, and the settling run takes its behavioural ring's drift
at its VREG before the first pulse, -0.00005 %. With the drift, the
ten-cycle transistor run of the loop bench, from its 28.6 ps start, lies
within 1.28 ps of the model, against 8.81 ps without the drift and 8.17 ps
with the continuous-time model of 89b00f9.

Ring gain. The ring's frequency against the cycle mean of VREG over the 28
cycles gives 14.03 GHz/V, against 14.66 GHz/V from the ring runs. It moves
the figure by 0.2 points, and the model keeps the ring runs' gain.

Detector offset. The filter charge against the phase error over the 18
transistor cycles within 20 ps of zero gives 16.17 uA a second of error
(0.965 of the nominal Icp) and no charge at 3.05 ps, against 1.22 ps in the
settling run. The two runs differ at the detector in the retimed ``fdiv``
edge and in the step (3 ps against about 0.6 ps around each edge), and
which of the two moves the offset by 1.8 ps was not separated. The run's
two wrong-signed cycles lie between zero and that point (2.4 and 0.9 ps). Over 28 cycles
the offset makes the agreement worse (3.45 %), because the run is still in
its undershoot, so the model keeps the settling run's zero-charge error.
The charge slope moves the figure by 0.2 points.

The model with both repairs lies 2.23 % of the step from the settling run
and 2.35 % from the 28-cycle transistor run. The largest difference from
the transistor run falls in cycle 4 (74.60 ps in the run, 71.07 ps in the
model). At the end of the run the transistors hold -4.78 ps and the model
-1.74 ps, still in the undershoot, and over the last ten cycles the run's
largest error is 4.80 ps, so the run shows no settled error. The ten-cycle
run's drift (with its ring 0.06 % slow) also explains why its cycles fall
only from 28.6 to 12.1 ps. The 3 ps step of the transistor run is left as
it is, because a 1 ps step would remove the drift only at a CPU cost that
was not measured here, and the model now carries the drift.

The repair does not touch the model's frequency response or the cold
start. The model bench at tt gave bandwidths of 9.326 to 10.486 MHz, peaking
of 0.653 to 0.712 dB and a cold-start lock of 2.432 us both on commit
89b00f9 (scratch copy of the tree) and on commit a7c1af0 (``signoff sim
signoff/skirl.toml model --corner tt``, model). The loop bench's
``model_error_pct`` at tt goes from 5.389 to 2.23 % on the saved runs of
89b00f9. The loop bench was not run again, and neither bench ran at ss or
ff with the repair.

The 150-cycle run of ``make lock-long`` on commit 41af633, with the pump's
steering pair and the divider's units repaired, settles at 2.443 ps against
0.392 ps in its own settling run (zero-charge error 0.92 ps), counts 14
ring cycles in every cycle and lies within 2.90 % of the step from the
model, against 2.75 % for the settling run (``doc/lock_long.txt``,
schematic, model). The transistor ring starts 0.0594 % slow. The
transistors settle 1.5 ps above the settling run's zero-charge error, close
to the 1.8 ps that the 28-cycle run showed, so the detector's offset in the
whole transistor loop is the part that the model still does not take. The
run was made before the eight-gate replica buffer (commit 801d995).


Static phase error at three sigma
---------------------------------

The static phase error was met on the worst of seeds 1 to 16 (15.87 ps at
ss and -40 C) but not at three sigma. At ss and -40 C the seeds' zero-charge
offsets had a mean of +4.61 ps and a sigma of 7.29 ps, so abs(mean) + 3
sigma reached 26.5 ps (21.4 ps at tt and -40 C).

Cause. Each block's share was found by drawing one block at a time, with
the draws of every other block taken out of the same seed's netlist, over
seeds 1 to 16 at ss and -40 C (scratch lock runs of the pump bench's own
deck on the netlist of commit 89b00f9, KLU and node shunts as the bench
then ran them there, schematic). The nominal netlist's offset in the same
runs is +5.55 ps.

.. list-table::
   :header-rows: 1

   * - Draws
     - Mean (ps)
     - Sigma (ps)
     - Worst seed (ps)
   * - Every block (the bench)
     - +4.61
     - 7.29
     - 15.86
   * - Detector alone
     - +5.76
     - 1.82
     - 8.50
   * - Pump alone
     - +4.43
     - 7.40
     - 15.86
   * - Pump's NMOS steering pair alone
     - +4.34
     - 6.31
     - 14.82
   * - Bias alone (seeds 1 to 9)
     - +5.54
     - 0.009
     - 5.56

The pump sets the sigma, and within it the NMOS steering pair (Nstdn and
Nstdr, 32 lines of two fins each). The pair's gates sit at VDD and its
sources near 0.40 V at ss and -40 C, so it runs below threshold as a
cascode, and its source node ns follows each device's own threshold rather
than the drain. The threshold difference of the pair (3.75 mV, sigma) then
steps ns at every switching between the replica path and VCTRL, and that
charge reaches the filter. The PMOS pair drops about 11 mV in triode at the
same point, so its threshold difference moves ps by a small fraction of
itself. The bias moves both currents alike and takes no share.

Attempt 1. The NMOS steering pair and its replica copy Nrnst as one-fin
lines at twice the fins (128 and 256 lines), which halves the pair's
threshold difference. The same scratch runs with every block drawn give a
mean of +2.67 ps, a sigma of 5.12 ps, the worst seed at 11.37 ps and abs(mean)
+ 3 sigma 18.0 ps over seeds 1 to 16 (netlist of commit 89b00f9 with the
pair changed, KLU and node shunts). The rest of the pump (about 3.9 ps of
sigma, from the pump's and the pair's shares) and the detector (1.8 ps) are
left, and their parts were not drawn apart.

The pump bench on commit d5dba6c, which holds attempt 1, gives abs(mean) +
3 sigma of the judging seeds 17 to 32 of 17.77, 18.17 and 18.15 ps at tt,
ss and ff and -40 C, and 15.93, 18.55 and 12.70 ps at 125 C, and the worst
design seed at most 11.98 ps (``signoff sim signoff/skirl.toml pump
--corner C --at temp=T``, schematic). The row is met at every point, with
1.5 to 2.2 ps of margin at ss and at -40 C, which is less than the sigma's
18 % uncertainty gives (about 2.7 ps at a sigma of 5 ps). At 125 C the
repair moved the design seeds' sigma at ss from 5.08 to 5.24 ps, so the
steering pair sets little of it there, and the block that does was not
found.

At ss and -40 C the lock runs now start at the default solver. It found no
operating point for any of seeds 1 to 32 or for the transfer run, so every
one of them still runs with node shunts, and the failed attempts took 511 s
of the point's 1494 s of CPU.

With the wire load doubled the row is missed at ss and -40 C: the judging
seeds give a mean of +4.45 ps, a sigma of 5.61 ps and abs(mean) + 3 sigma
of 21.26 ps, and 19.77 ps at ff and -40 C (``signoff sim
signoff/skirl.toml pump --corner C --at temp=-40 --at cwire=3e-16`` on
commit d5dba6c, schematic). The mean at -40 C is the larger lever there,
and part of it is the node shunts' +2 ps. At ss and 125 C the pump drawn
alone gives 4.55 ps of the 5.24 ps sigma of every block, its replica buffer
alone 5.08 ps, the NMOS steering pair as built 0.87 ps and the gate-line
amplifier 1.08 ps (scratch lock runs on commit d5dba6c, KLU, seeds 1 to 16,
schematic). The replica buffer is therefore the next share to repair, as
units or with less charge a mV on the switch nodes. One attempt is
recorded, and the row at 0.30 fF stays open.

Block shares with the wire load doubled. The same one-group-at-a-time draws
were repeated at ss and -40 C with 0.30 fF over seeds 1 to 16 (scratch lock
runs of the pump bench's lock deck, in its solver order, on signoff's netlist
of commit 32ad312, whose pump is that of d5dba6c, schematic). The default
solver found no operating point in any of them, so every run is on KLU and
node shunts (one detector seed with a gmin of 1e-10). The nominal netlist
gives +4.27 ps in the same runs.

.. list-table::
   :header-rows: 1

   * - Draws
     - Mean (ps)
     - Sigma (ps)
     - Worst seed (ps)
   * - Every block
     - +4.21
     - 5.72
     - +13.62 (seed 13)
   * - Pump alone
     - +3.70
     - 5.46
     - +11.08 (seed 16)
   * - Pump's replica buffer alone (Nba, Nbb, Nbc, Nbd, Nbt)
     - +4.95
     - 4.12
     - +11.15 (seed 3)
   * - Pump's NMOS steering pair alone (Nstdn, Nstdr)
     - +3.55
     - 3.62
     - +9.73 (seed 16)
   * - Pump's gate-line amplifier alone (Nla, Nlb, Nlc, Nld, Nlt)
     - +4.20
     - 0.79
     - +5.82 (seed 5)
   * - Detector alone
     - +4.80
     - 2.06
     - +7.53 (seed 13)

The four groups add in quadrature to 5.91 ps, close to the 5.72 ps of every
block, so the replica buffer and the steering pair set most of the sigma at
this point. With the buffer's draws alone, each seed's offset is 1.77 ps
minus 4.45 ps for each mV of buffer offset (v(rep) - v(vctrl) in an operating
point at the lock point with the same draw), with a correlation better than
0.9999, and the buffer offset has a sigma of 0.93 mV. The node ps idles at
the replica voltage and moves to VCTRL for every UP pulse, so each mV of
buffer offset moves about 62 aC a cycle.

The mean. The nominal buffer sits 0.57 mV below VCTRL at the lock point,
and that offset gives +2.5 ps of the nominal +4.27 ps. The drain of Nbb
follows VCTRL while that of Nba stays at vba (0.39 V), and the nominal offset
moves over the control window from +0.28 to -1.70 mV at ss and -40 C and from
+2.27 to -1.47 mV at ss and 125 C (operating points at 0.54, 0.665 and 0.79
of VDD, scratch, schematic). An ideal follower in place of the buffer (a
voltage source copying VCTRL onto rep) gives +1.50 ps in the same scratch
lock run (schematic otherwise). Most of the rest comes from the node
shunts. On the netlist of attempt 2 below, the nominal lock run gives +3.12
ps with the bench's 1 GOhm shunts and +1.05 ps with 10 GOhm shunts, both on
KLU (scratch, schematic). If the shunts' share goes as one over their
resistance, the bench's shunts add about +2.3 ps at ss and -40 C with
0.30 fF. With 100 GOhm shunts the operating point failed.

Attempt 2. The buffer's input pair (Nba, Nbb) and mirror loads (Nbc, Nbd)
are eight-gate stacks of 512 and 384 one-fin lines, in place of four-gate
stacks of 256 and 192, which gives each side four times the gate area at the
same ratio of fins to gates (commit 801d995). vba and vbt move by less than 2 mV at ss and
ff, at both temperature ends and over the control window. In operating
points with the buffer's draws alone (seeds 1 to 16, ss and -40 C, 0.30 fF)
the buffer offset falls from 0.93 to 0.42 mV (sigma) and its nominal value
from -0.57 to -0.32 mV. Four-gate stacks of four times the fins gave 0.48 mV
and -0.19 mV there, and eight-gate stacks of the old fins 0.60 and -0.49 mV.
The deeper stacks were chosen for the lowest sigma and because they hold
the nominal offset lower at 125 C (+0.71 mV at ss, against +1.00 mV before
and +2.96 mV for the four-gate stacks of four times the fins). The scratch lock runs at ss, -40 C and 0.30 fF on
commit 801d995 give these figures over seeds 1 to 16 (schematic):

.. list-table::
   :header-rows: 1

   * - Draws
     - Mean (ps)
     - Sigma (ps)
     - Worst seed (ps)
     - abs(mean) + 3 sigma (ps)
   * - Every block
     - +2.74
     - 4.94
     - +10.47 (seed 13)
     - 17.56
   * - Replica buffer alone
     - +3.46
     - 1.89
     - +6.39 (seed 3)
     - 9.13

The larger pair puts more gate on VCTRL. A scratch AC run of the pump's
schematic between pulses at ss and -40 C gives 74 to 106 fF into VCTRL from 0.1 to 1 GHz,
against 24 to 35 fF before, which is about 6 % of C2 at ss.

The pump bench on commit 801d995 meets the row at every point with the wire
load doubled (``signoff sim signoff/skirl.toml pump --corner C --at
temp=-40,125 --at cwire=3e-16`` at ss and tt with ``-j 2`` and at ff with
``-j 1``, schematic). Mean and sigma are those of the judging seeds 17 to 32.

.. list-table::
   :header-rows: 1

   * - Point (0.30 fF)
     - Mean (ps)
     - Sigma (ps)
     - abs(mean) + 3 sigma (ps)
     - Worst design seed (ps)
     - Worst spur (dBc)
   * - ss, -40 C
     - +2.68
     - 4.07
     - 14.89
     - +10.46 (seed 13)
     - -55.62
   * - ss, 125 C
     - -0.33
     - 4.10
     - 12.62
     - +8.72 (seed 12)
     - -60.22
   * - ff, -40 C
     - +5.51
     - 2.81
     - 13.95
     - +10.65 (seed 12)
     - -55.38
   * - ff, 125 C
     - +0.59
     - 2.81
     - 9.01
     - +6.59 (seed 12)
     - -63.02
   * - tt, -40 C
     - +4.40
     - 3.67
     - 15.42
     - +10.41 (seed 13)
     - -54.81
   * - tt, 125 C
     - +0.04
     - 3.45
     - 10.39
     - +7.60 (seed 12)
     - -61.10

At ss and -40 C the figure was 21.26 ps on d5dba6c, and at ff and -40 C
19.77 ps. The least margin, 4.6 ps at tt and -40 C, is larger than the 18 %
by which a sigma from sixteen draws is known. At -40 C the lock runs at ss
all ran on node shunts (one with a gmin of 1e-10), at tt 27 of 32 and at ff
16 of 32, so those means carry the shunts' +2 ps for most seeds. In the same
runs the transfer run's zero-charge offset is +0.28 to +5.89 ps, its slope
near zero charge 0.947 to 1.004 of Icp and over the span 0.948 to 1.029, and
the departure of the local slope 11.7 to 30.6 %.

The departure was 8 to 13 % in the CI run of af114c9. Scratch transfer runs
at ss, 125 C and 0.15 fF on the pump of d5dba6c and of 801d995 (schematic)
give 13.75
and 28.42 %, and the whole difference lies in the first two cycles after the
transfer run's single settling cycle (local slopes of 0.86 and 0.72 of their
mean at -28 ps). From -26 ps on, the two runs' local slopes agree within
0.02, so the deeper buffer settles more slowly from the run's start and the
transfer within the run is unchanged.

At the nominal wire load the bench on the same commit (``signoff sim
signoff/skirl.toml pump --corner C --at temp=-40,125``, ss and ff with ``-j
2`` and tt with ``-j 1``, schematic) meets the row, the worst-seed row and the
spur at every point. The last column is the figure on d5dba6c.

.. list-table::
   :header-rows: 1

   * - Point (0.15 fF)
     - Mean (ps)
     - Sigma (ps)
     - abs(mean) + 3 sigma (ps)
     - Worst design seed (ps)
     - Worst spur (dBc)
     - Before (ps)
   * - ss, -40 C
     - +1.34
     - 3.68
     - 12.37
     - -9.29 (seed 15)
     - -55.76
     - 18.17
   * - ss, 125 C
     - -0.76
     - 3.66
     - 11.73
     - +7.28 (seed 12)
     - -60.84
     - 18.55
   * - ff, -40 C
     - +4.28
     - 2.84
     - 12.79
     - +9.02 (seed 12)
     - -54.95
     - 18.15
   * - ff, 125 C
     - +0.34
     - 2.58
     - 8.09
     - +5.86 (seed 12)
     - -62.68
     - 12.70
   * - tt, -40 C
     - +3.34
     - 2.88
     - 12.00
     - +9.00 (seed 13)
     - -54.44
     - 17.77
   * - tt, 125 C
     - -0.25
     - 3.13
     - 9.65
     - +6.54 (seed 12)
     - -61.23
     - 15.93

In the same runs the transfer run's zero-charge offset is -0.29 to +3.22 ps,
its slope near zero charge 0.988 to 1.013 of Icp and over the span 0.958 to
1.045, and the departure of the local slope 13.5 to 28.5 %, above 20 % at ss
at both ends and at tt and 125 C. The current runs give the same currents as
the pump of d5dba6c (trim 8 at ff and 125 C within 0.01 %, scratch operating
points, schematic).

Not run: every other bench with the new buffer (the loop bench among them,
which sees the added gate on VCTRL) and the whole ``signoff run``. The
judging seeds were not used to choose the buffer. The NMOS steering pair
(3.62 ps) and the detector (2.06 ps) are now the largest shares at ss and
-40 C with 0.30 fF, and no third attempt was made, because every point at
0.30 fF holds 20 ps.


Divider reset skew from the level shifter and the retimer
---------------------------------------------------------

The release run over the seed pairs 1 and 2 to 15 and 16 at ss gave 3.07,
0.49, 1.53, 2.59, 0.47, 0.98, 5.42 and 1.06 ps of reset skew, the same at
every release of a pair, so the skew is a static delay difference between
the two instances' output paths. The pair 13 and 14 was over the 5 ps limit.

Cause. The release run of that pair at ss was repeated with the threshold
draws in one block at a time (``python3 benches/divider.py --release
--seeds 13 14 --draw BLOCK``, scratch configuration with signoff's ss
settings, circuits of commit 89b00f9, schematic). The level shifter alone
gives the whole skew:

.. list-table::
   :header-rows: 1

   * - Blocks drawn
     - Reset skew over the three releases (ps)
   * - Every block
     - 5.42
   * - Level shifter
     - 5.801 to 5.825
   * - Prescaler
     - 0.001 to 0.023
   * - Counters A and B
     - 0.012
   * - Retimer
     - 0.415 to 0.444

Within the level shifter, the same run with one device group drawn at a
time (scratch copy of the bench) gave 4.380 to 4.405 ps for the four input
inverter devices, 1.331 to 1.359 ps for the clock driver and its dummy, and
0.187 to 0.216 ps for the keepers. The feedback resistor sets each input
inverter at its own switching point, so its draw does not shift the
crossing at ``ga``, but it does shift the bias of ``xa`` against the clock
driver's threshold and the balance of the inverter's pull-up and
pull-down. Each of these devices was one two-fin line, which draws the
whole 15 mV.

The pair 13 and 14 is a poor sample of the retimer. The release delay of
one instance a seed (the new instance run, seeds 1 to 16 at ss, scratch on
the same circuits) reproduces the eight pair skews within 0.13 ps (3.092,
0.483, 1.408, 2.572, 0.437, 1.013, 5.295 and 1.044 ps), and its sigma over
the design seeds is 1.808 ps, or 7.67 ps at 3 sqrt(2) sigma. With the draws
in the retimer alone the design seeds' sigma is 1.222 ps, so the retimer's
output flip-flop, inverter and NOR, also one line a device, are the second
group.

Each attempt below is a scratch instance run on seeds 1 to 16 at ss
(schematic). A figure is the design seeds' sigma of the release delay, its
3 sqrt(2) multiple and the worst of the eight pairs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures
   * - 1: level shifter inputs as four one-fin units each (two fins before),
       clock driver and dummy as 4 and 3 units of the same fins
     - 1.182 ps, 5.02 ps, worst pair 2.39 ps; with the draws in the level
       shifter alone 0.758 ps
   * - 2: as 1 with the inputs as two units, the same gate area as before
     - 1.381 ps, 5.86 ps, worst pair 3.55 ps
   * - 3: inputs as six units, keepers as three, driver and dummy as 8 and 6
     - 1.111 ps, 4.71 ps, worst pair 2.68 ps
   * - 4: as 1, with the retimer's output flip-flop (second and third
       stages), output inverter and output NOR as units of twice their fins
     - 0.817 ps, 3.47 ps, worst pair 2.42 ps
   * - 5: as 3, with the retimer as in 4
     - 0.643 ps, 2.73 ps, worst pair 1.95 ps
   * - 6: as 4, with the retimer units at three times their fins
     - 0.727 ps, 3.08 ps, worst pair 2.10 ps

The design is attempt 4 (commit 839696b). Attempts 5 and 6 gain less than
the 18 % by which a sigma from sixteen draws is known, for 1.5 times the
input gate area on ``ph0`` and ``ph4`` or a third more retimer area.

With the release run cut to one release after parting and its first release
moved later for the ``fcount`` window, the patched copy with the prescaler's
phase-set input tied stopped at ss with "1 output edges after the first
release, 2 planned" (``signoff sim signoff/skirl.toml divider_release
--corner ss`` on a patched copy of commit 839696b, schematic). One instance
left the power-up release a cycle late, so its second output edge fell after
the next assertion, the bench exited with an error and signoff saw no value,
which would have left the fault uncaught. The first assertion of the
two-instance run now waits three cycles more, so a late instance still shows
its planned edges and its skew is printed.

With attempt 4 in place the ``divider_release`` bench (``signoff sim
signoff/skirl.toml divider_release`` on commit 4309b23, schematic) gives a
judging seeds' sigma of 1.087 ps at tt and 1.492 ps at ss, so
``reset_skew_3sigma`` reads 4.611 ps at tt and 6.332 ps at ss against 5 ps.
At ff the sigma is 1.180 ps and the figure 5.006 ps, just over. The design
seeds gave 0.644, 0.817 and 0.858 ps in the same runs, and the worst of the
eight design pairs is 1.711, 2.418 and 2.121 ps. Every instance leaves reset on the same cycle (delays within
5.5 ps of each other at ss), so the judging seeds carry a wider spread of the
same static delay. The limit is missed at ss and ff after the six attempts above,
and it stays on the pending list with the cause found (the level shifter's
input inverters and the retimer's output path). The judging seeds were not
used to choose among the attempts.


Bench CPU against the CPU budget
--------------------------------

The clean-clone CI run of d800c86 took 53 minutes on 8 cores and about
19,000 s of CPU, and the project's own run of d9061e7 took 72 minutes,
against the 45 minutes that ``ci_run_time`` allows and the 30 that CI aims
at. On a 2-core machine the same CPU takes about three hours.

Cause. Each bench's CPU was measured part by part on commit 172498f at tt and,
for most benches, at ss and ff (the benches unchanged, ``signoff sim`` on
the 8-core machine of the CI runs below, schematic).
Every deck spends its time in device evaluations at each time point, so the
levers are the number of time points and the operating-point searches that
fail before a run starts. At -40 C nearly every lock run of the ``pump``
bench failed on the default solver first, 107 to 240 s a point, and reran on
KLU with 1 GOhm node shunts. The ``divider_instances`` bench ran all 32
instances in one deck, where each device costs about 1.9 times what it costs
in a deck of one instance (371 s against 32 decks of about 6 s). The ring
runs of the model and noise benches, the calibration run, the phase bench and
the settling run's guide held steps finer than their figures need.

Fix. A convergence study of each deck at its step in use, at half and at
twice it, at every corner where the figure can move, and the largest step
within the figure's tolerance. The pump bench solves the nominal operating
point once a point and seeds every seed's lock and transfer run with it. The
divider benches run one instance a deck. The precharge levels of a seed run in
decks of their own, seeded from the nominal point. Every bench prints
``cpu_total_s``, and the datasheet gives each bench's CPU from the CI run
beside its budget (Bench CPU).

Each bench before (commit 172498f) and after the change, run on the same
8-core machine with ``signoff sim signoff/skirl.toml BENCH --corner C``
beside other simulations, schematic. CPU on a shared machine moves by up
to about a fifth with its load, so the loop bench is given by its settling
run's time points.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points run
     - Before
     - After
   * - ``loop``, settling run
     - tt, ss, ff
     - 124,450 points
     - 100,930 points
   * - ``pump``
     - tt, ss, ff at -40 and 125 C
     - 3,163 s
     - 2,384 s
   * - ``divider``, ``divider_release``, ``divider_instances``
     - tt, ss, ff
     - 2,359 s
     - 1,567 s
   * - ``model`` and ``model_response``
     - tt
     - 250.6 and 136.8 s
     - 156.6 and 49.2 s
   * - ``noise``
     - tt, ss, ff
     - 1,224 s
     - 975 s
   * - ``startup`` and ``startup_seeds``
     - tt, ss, ff (both temperature ends)
     - 669 s
     - 341 s
   * - ``phases``
     - tt
     - 394 s
     - 239 s

Attempts that moved a figure past its tolerance and were not kept:

- ``loop``, 40 ps maximum step between edges after the ticked edges: the first cycle's charge at ff moved by 0.115 fC and one feedback edge by 2.12 ps (the first cycle's reset falls past the tick window, and a 40 ps step enters the guide window without it taking hold).
- ``loop``, step guide at 2.4 ps: the charge slope moved by 1.3 % at tt and 6 % at ff, the phase error by up to 0.26 ps at ff.
- ``loop``, stop at 600 ns: ``lock_phase_error_ps`` moved by +0.18 ps at tt, because the loop is still settling (-0.6 ps at 605 ns).
- ``loop``, transistor run at 6 ps: the rows hold, but the ring runs 0.09 % slow and the error grows from its start instead of pulling in.
- ``pump``, 8 ps ticks in the charge windows: seed 13 moved by +0.43 ps and one spur by 1.5 dB.
- ``pump``, no settling cycle before the measured ones: the detector gives no pulse on its first edge after reset, so the offset fit fails its linearity check.
- ``divider_instances``, 25 steps a cycle: every delay moved by +1.7 to +1.9 ps; release on the third clock cycle: one counter was not yet in its reset state.
- ``noise``, ISF runs at 3 ps: ``jitter_rms_ps`` moved by +3.3 % at ff; a 2 ps step guide around each reference edge of the divider ripple run: ``supply_tie_pp_ps`` moved by +2.6 % at ff.
- ``startup_seeds``, seed runs stopped at 140 ns: ``path_difference_3sigma_mv`` moved from 0.021 to 0.113 mV at tt and -40 C.
- ``startup``, calibration run at 0.4 ns: the Kvco window's tap error moved by 0.23 mV at ff.
- ``flow``, one thread in place of four: the detailed router took 596 s of CPU against 562 s, the same figures.
- ``vco``: no cut found, because the band holds at ss and 125 C have not settled by the end of their 4 ns.
- ``loop``, ring and divider runs at 3 ps: one sign error at tt and at ff (Transistor run's sign row and its time step).

The CI run that shows it is under ``ci_run_time`` in CI run time after the
20 nm conversion (attempt 3), and the bench CPU table is in the datasheet
(Bench CPU).

Transistor run's sign row and its time step
-------------------------------------------

The loop bench's transistor run holds ``lock_sign_errors`` at 0 at every
corner on its 3 ps maximum step. A scratch rerun of the tt transistor deck
of commit 172498f at 1.5 ps, on the reference edges that the 3 ps probe run
placed, gave 2 sign errors. At 3 ps the phase error falls from 28.6 to
11.1 ps over the ten cycles, at 1.5 ps from 26.4 to 0.9 ps, and at 6 ps it
grows from 37.8 to 56.1 ps, because the transistor ring's frequency follows
the step (3.5015 GHz at 3 ps, 3.4983 GHz at 6 ps). At 1.5 ps the cycle
charge crosses zero near 2.3 ps of phase error, inside the detector's own
offset, so cycles near lock count as corrections of the wrong sign.

The loop bench with its ring and divider runs at a 3 ps maximum step in
place of 1 ps (the model benches' steps) gave one sign error at tt and one
at ff (``signoff sim signoff/skirl.toml loop`` on a branch of commit
d33f94c, schematic), with every other row met. At tt the transistor run's
cycle 8 had +1.0 ps of phase error and -0.03 fC into the filter, and cycle
9 -0.7 ps and -0.05 fC, so the loop pulls towards the detector's own
zero-charge point, about +2 ps on transistors, and the bench counts the
cycle between that point and zero as a correction of the wrong sign. The
change was not kept.

Cause. The row takes the sign of the charge against the sign of the phase
error, not against the detector's zero-charge point, and its margin comes
from the transistor run still being 11 ps or more from lock at its tenth
cycle. Not mended. A whole transistor run at 1.5 ps with its own probe at
every corner, about 490 s of CPU a corner for the lock run alone, would show
the row's converged figure. It stands on ``signoff/pending`` as
``lock_sign_step``.

Bench figures that are not converged in their steps
---------------------------------------------------

Found while the benches' steps were studied, and not mended:

- ``divider_instances``: the release delays are not converged at 50 steps a
  cycle. At 100 steps a cycle the delays of seeds 1 to 4 moved by -1.1 to
  -1.4 ps and the skew of pair 1/2 by 0.29 ps at tt (scratch, one deck a
  seed, schematic), so every reset skew figure carries a few tenths of a ps
  of integration error.
- ``divider``: ``ring_max_ghz`` is read while the regulator still rings
  (VREG 0.603, 0.521, 0.571 and 0.554 V at 1.75, 3.0, 4.25 and 5.0 ns at tt),
  so the 1.1-times clock sits about 0.4 % from where a settled run would put
  it.
- ``startup_seeds``: VREG less VCTRL rings by about 0.05 mV from point to
  point with trap integration at the seeds' 0.5 ns step, more than the path
  difference itself (0.01 to 0.03 mV), so that figure is mostly numerical.
  The row holds 3 mV with a wide margin.
- ``vco``: the band holds at ss and 125 C have not settled by the end of
  their 4 ns. Ending the window 0.4 ns earlier moves the frequencies by 0.15
  to 0.20 %.
- ``noise``: at ff the pump noise run's operating point takes about 16 s in
  place of about 4 s, because VCTRL moved by 0.18 mV with the 3 ps ring runs.
