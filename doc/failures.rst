Design failures
===============

Each failure met while building Skirl is kept here with what was seen, its
cause, its fix and the run that shows it. An attempt at a limit that is still
missed is one line with its figure and run, and the limit stands on
``signoff/pending``.

Detector released before the divider
------------------------------------

The divider takes ``div_rst_n`` on a rising reference edge and starts counting
one reference edge after the net rises. The first detector was held in reset
by the raw ``div_rst_n``, so it was already free on that edge. It latched UP
on the release edge and held it until the first feedback edge, 1.6 to 2.3 ns
later. At 13 uA that is a 36 mV step on VCTRL through the filter resistor at
every release (worked out from the divider's measured release delay, not
simulated). The detector now takes ``rst_n`` through a flip-flop clocked by
``ref`` and is released on the same reference edge as the divider. A falling
``rst_n`` still resets it at once.

Kit flip-flops in the detector
------------------------------

A detector of kit flip-flops (DFFASRHQNx1 with the kit's parasitic networks)
cost 2.7 s of CPU a nanosecond in the loop bench's settling run at a 5 ps
step, near 30 minutes a corner for the 640 ns run, and the deck stalled Newton
at 8 ps and 10 ps maximum steps. The detector now has static master-slave
flip-flops and inverters of its own and carries no kit cell. The deck still
stalls at a few time points with maximum steps of 10 ps or more, and the bench
repeats a stalled run with a smaller step.

Ring start in the loop bench
----------------------------

The loop bench starts the ring from an operating point with two ring nodes
forced apart. ngspice prints a singular-matrix warning during the dynamic gmin
steps of that operating point and then completes it, and the deck runner first
took the warning for a failed run. A run is now judged by its errors and by
its data reaching the stop time.

Phase buffers too weak
----------------------

The first phase buffers (6 and 4 fins) swung only 0.14 to 0.40 V into their 20
fF loads at 4.9 GHz at ss. They are now 12 and 8 fins.

Bank too large
--------------

A 1.5 fF bank unit gave band 7 only 0.7 GHz at the bottom of the window at ss,
a 3.3 to 1 spread over the bank. The unit is now 1 fF with two switch fins for
each femtofarad, and the switch still conducts at the lowest VREG.

Regulator mirror and clamp
--------------------------

The error amplifier's PMOS mirror at l = 60 nm needed 0.47 V of gate drive,
which left the input tail and the clamp reference device in triode. The loop
gain was 29 dB and the clamp acted 30 to 50 mV below tap 7. The main mirror is
now 16 fins at l = 40 nm and the clamp mirror 8 fins. With a 16-fin clamp
pull-up VREG still reached tap 7 plus 31 mV at VCTRL = VDD, and the pull-up is
now 48 fins. At ss and 125 C the 1400-fin pass device leaked more than the
ring drew at the bottom of the window and held VREG 22 mV above VCTRL. A
16-fin bleeder now loads VREG.

- Attempt 1: a gate driver with a diode referred to vdd (a 1 to 20 mirror) peaked by 13 to 25 dB and was dropped.

Regulator too slow at ss
------------------------

The regulator did not settle within a 3 ns hold at ss. The input pairs went
from 16 to 32 fins, the bias resistor from 10 kOhm to 7 kOhm and the
decoupling from 5 pF to 2 pF.

Divider: kit flip-flops and level shifter
-----------------------------------------

A divider with kit DFFASRHQNx1 flip-flops and their parasitic networks ran at
40 s of CPU a nanosecond for one instance. The reference synchroniser is now a
static flip-flop of the divider's own, and no flip-flop stands before the
retimer. The first level shifter (NMOS-strong inverters) gave 3.9 ps of reset
skew at tt with a 0.378 V swing under mismatch. AC-coupled, self-biased
inverters brought that to about 1.2 ps.

Divider reset and prescaler
---------------------------

A prescaler stopped in reset also stopped ``fcount``, which the band search
counts while ``div_rst_n`` is low. The prescaler now runs as a divide by 4 in
reset and is re-phased for two cycles after release. With a short reset a
stale retimer state could pulse ``fdiv`` just after release, and ``fdiv`` is
now a NOR with the reset. Keepers on the counters' first TSPC stage caused a
hold race that stopped the counters. They were removed and the borrow NANDs
lengthened to l = 40 nm. At 10 GHz at tt the second version clocked ``fdiv``
twice, because the terminal-count path was too slow for one clock. A 6-fin
counter-clock NOR and 2-fin counter bits on that path fixed it.

Counter nodes held through a long clock phase
---------------------------------------------

The ``divider`` bench at ss with 0.30 fF (``--at cwire=3e-16``, commit
6bb46f2) stopped at its 3.5 GHz run with one output edge missing, because b1
of the second instance had risen to 0.46 V in a load cycle. The counters run
at a quarter of the oscillator rate, and each phase of their clock lasts about
1 ns at 3.0 GHz. In the first stage of the load-multiplexed bits the
load-gated NMOS sat at the storage node with the port-bit NMOS below it. With
the port bit low the mid node floated high and shared its charge onto the low
storage node when load rose. At 125 C the stored-high node then leaked down
until b1 crept up, MC read 1 and the prescaler swallowed one cycle too many.

Every load-multiplexed stack now has the port bit or count input at the
storage node and the load gate at the rail. The precharged node of every
counter flip-flop has a PMOS and an NMOS keeper gated by the output, and every
counter output a keeper inverter from its complement. Each keeper is a minimum
device in series with an always-on 300 nm SRAM-flavour device, which limits it
to 2 to 8 uA against about 10 nA of leakage. Counter B's reset stacks had the
same fault the other way round (``low_rise`` of 74 to 83 mV with 0.30 fF,
commit fd271f1), and their reset gate is now at the output. The figure is at
most 9.6 mV at every corner at 0.15 and 0.30 fF (``make wires``, commit
3ad329b). Each attempt below ran in a scratch deck of one instance at ff, -40
C and 0.30 fF with NB held (schematic).

- Attempt 1: a keeper on the first stage's storage node, counts of 13 12 12 12 at 13.8 GHz with NB = 1 against 13 13 13 13 without it.
- Attempt 2: counter A's bits 0 and 1 at one fin, which lost the load of bit 1 at 13.8 GHz, so they stay at two fins.
- Attempt 3: counter B's bits at two fins, 13 13 13 at 13.28 GHz with NB = 2 against 14 14 14 at one fin, so they stay at one fin.
- Attempt 4: load gates at the rail 40 nm long, b1 at 0.67 V 80 ps after the counter clock edge at 13.28 GHz against 0.36 V before, and 0.70 V at 80 nm, the length now used.

Retimer hand-off
----------------

The retimer took NAND(tcb, loadb), and the terminal count ended 14 to 20 ps
before load began, so its input dipped at every hand-off. The terminal-count
path also reached the retimer only 3 to 5 ps before its capturing edge, and
the 1.1-times run at tt with 0.30 fF gave 11.24 ps of period error and 13.72
ps of reset skew (commit 6bb46f2). A fourth flip-flop in counter A now
registers a1, and the retimer takes its one output ``handb``, which is low in
exactly the terminal-count and load states. The counter clock driver now
drives its 40 fins of clock inputs with 6 fins. The same run gives 0.052 ps
and 0.72 ps, with 18.6 ps from the last ``handb`` transition to its capturing
edge (``make wires``, commit 3ad329b).

Divider bench stopped by its own search in the fault run
--------------------------------------------------------

The CI run of commit 4163f31 failed its ``prescaler_phase_tied`` fault. The
tied input makes the faulty divider faster, and the divider bench at ss
printed reset skews of up to 572.7 ps and then stopped, because its search for
the highest exact frequency found exact counts at the top of its range (12.83
GHz). The exit status discarded every figure of that corner, and signoff
reported the fault as not caught. A search whose top still counts exactly now
says so and prints no figure for it, and the judged rows stand. With ``signoff
run signoff/skirl.toml --only faults`` on a clean clone of commit 2a4198a the
bench ran to its end with reset skews of 572.5, 572.7 and 572.4 ps at tt, ss
and ff. That run's verdict was not read, because its clean baseline had not
finished.

Divider bench stopped by the 1.1-times run in the fault run
-----------------------------------------------------------

The CI run of commit 09db0e6 failed the same fault for a neighbouring reason.
With the ring stages doubled the ring's highest frequency at tt fell from 9.42
to 7.16 GHz, and the patched divider miscounted in the run at 7.88 GHz. The
miscount left the search without a passing lower end, although the default run
no longer searches, and the bench stopped without a value at tt. The bench now
stops on that miscount only in its margin mode. In the default run the
miscounted period stands in the period error, which ``divider_period`` judges.
On a patched copy of commit 07e11fc, ``signoff sim signoff/skirl.toml divider
--corner tt -j 1`` ran to its end and missed both rows, with reset skews of up
to 572.53 ps and a period error of 126.75 ps (schematic).

Calibration rule of the logic bench and the present ring's plant
----------------------------------------------------------------

The logic bench judges each cold start against the calibration rule of
``tb/driver.py``, which accepts the outcomes of every window count rounded
down and of every count rounded up. A plant table made from the CI run of
commit 09db0e6 (the present ring) made ``cold_start_n13`` fail with band 3 and
trim 5, where the rule allowed band 3 with trim 4 or band 4 with trim 6. Each
window's count rounds on its own, and a tap-6 count rounded up with a tap-2
count rounded down gives a chord one count longer. A rule that branches on
every count rounded each way accepts trim 5. It was not taken in, because two
unit tests in ``tests/test_plant.py`` hold the two-rounding outcome sets and
the mutants would have to be run again. The committed plant tables still come
from the earlier ring, and the rule is open.

Pump current at the top of the ss window
----------------------------------------

The UP current was 8 to 13 % low at the top of the window at ss, because the
PMOS source ran in triode. The steering switches are now 16 fins, and an
amplifier servoes the PMOS gate line to hold a 16-unit replica pair at VCTRL.
The error is now -1.3 %.

Pump probe current
------------------

Net charge read from 0 V probes in series with C1 was wrong, because the probe
current rings at breakpoints under trapezoidal integration. Every bench now
reads the filter charge from the plate voltages (C1 vc1 + C2 vctrl).

Operating point at -40 C
------------------------

The pump and bias decks found no operating point at -40 C. Nodes of the idle
precharge buffer were held only by diodes at zero current, and the replica
nodes have high gain. Those nodes now have explicit pulls, one unit of the
pump source is always on, and the pump bench sets two replica nodes with
``.nodeset``.

Leakage onto C1 at 125 C
------------------------

The precharge output stage leaked 136 nA onto C1 at 125 C, worth 23 ps of
static phase error. While precharge is low the inner ends of both output
switches are now pulled to the far rail, which reverse-biases the switches,
and the leakage is about 1 nA.

Static phase error under mismatch
---------------------------------

The specification allows 20 ps. The pump of matched units gave a worst seed of
30.7 ps at tt, 38.2 ps at ss and 24.8 ps at ff (pump bench over seeds 1 to 16,
schematic). The cause is the charge held on the switched nodes ``ns`` and
``ps`` (34 and 200 fF at tt and 125 C in AC runs). In idle each node sits at a
level set by ``rep`` and its idle switch, and during a detector pulse it is
handed to VCTRL and gives up charge to the filter. Shifts of -5, +5 and +10 mV
on Nba alone moved the offset by +13.8, -12.1 and -22.7 ps. Two offsets set
the levels apart, the replica buffer's (sigma about 5.3 mV) and the threshold
difference of the 2-finger NMOS steering devices (sigma 15 mV). In lock decks
with one device group's draws at a time (ss, -40 C, scratch runs, schematic),
the replica buffer alone gave 27.72 ps on seed 16 and the NMOS steering
devices alone 23.43 ps on seed 13.

The buffer pair now has 512 fingers with a load of 128 at l = 300n, and the
NMOS steering devices have 8 fingers. The pump bench (``signoff sim
signoff/skirl.toml pump --corner C -j 1``, commit 5ff8df9, schematic) gives a
worst seed of 13.92 ps at tt, 18.84 ps at ss and 11.59 ps at ff. Seed 16 at ss
and -40 C, the worst, holds 4.8 ps of offset without mismatch and about 6 ps
from the detector's draws. At doubled wire load (``--at cwire=3e-16``) the
bench gives 16.09 ps at tt and -40 C.

- Attempt 1: replica buffer with 4-finger inputs and a 16-unit tail, 37.6 ps (first pump, pump bench at tt, seeds 1 to 16).
- Attempt 2: replica buffer with 16-finger inputs, 30.8 ps (the same bench).
- Attempt 3: 32-finger inputs, a 32-unit tail and the kit flip-flop detector, 31 to 38 ps on one seed, 22 ps at 125 C after the replica fix.
- Attempt 4: the same pump with the detector of its own flip-flops, 24.6 ps at -40 C and 22.1 ps at 125 C.
- Attempt 5: buffer pair and load of 512 fingers, load at l = 150n, 19.6 ps at tt and 125 C (lock deck, 16 seeds), dropped for its offset at 125 C.
- Attempt 6: load of 128 at l = 600n, 22.1 ps at ss and -40 C (lock deck, seeds 1, 10, 13 and 16), missed at seed 16.
- Attempt 7: attempt 6 with 8-finger NMOS steering devices and a 16-finger replica copy, 19.1 ps at ss and -40 C (lock deck, 16 seeds).
- Attempt 8: attempt 7 with 8-finger PMOS steering devices, 22.0 ps at ss and -40 C (lock deck, seeds 1, 10, 14 and 16), the offset without mismatch up from 5.8 to 8.2 ps.

Tap error during calibration
----------------------------

The specification allows 2 mV on the regulator reference and on C1 in every
count window. The reference (vtap) stays within 0.35 mV. The error is on C1,
which the precharge buffer does not settle after the step from tap 2 to tap 6.
At ss the buffer is still 24 mV away after 40 ns, because its PMOS output runs
in triode at tap 6. The row was missed with the attempts below, each with the
startup bench at tt. It is met with the buffer described in "Tap error with
the logic's settle times".

- Attempt 1: first stage with a 50 kOhm resistive load, 16 mV static error.
- Attempt 2: first stage at 100 kOhm with a slow servo on the static error, about 5 mV.
- Attempt 3: servo bounded against wind-up, output stage at 96 and 144 fins, 5.3 mV.
- Attempt 4: amplifier bias resistor at 150 kOhm, reverted with no gain.

Regulator PSR at 20 MHz
-----------------------

The plan budgets -41 dB of PSR at 20 MHz for the supply-induced jitter, with
60 degrees of margin in every band and 200 MHz or more of unity gain at ss.
This is a target of the plan, not a row. The first cut gave -23.7 dB at tt in
the vco bench. Small-signal runs of the regulator alone (schematic, tt, the
ring stood in for by 330 Ohm, decks run by hand and not kept) found the cause.
A longer pass device or ten times the decoupling moved the PSR by 0.3 dB at
most, while halving Ccomp raised the loop gain at 20 MHz from 21.1 to 26.2 dB
and the PSR to -29.1 dB. The Miller capacitor ties the pass gate to VREG and
draws 2 pi f Ccomp times the ripple out of a gate that should follow vdd.

The last design for this target cancels that current. It has beta-multiplier
bias with a 150 kOhm start resistor, a 4200-fin pass device, Ccomp 0.15 pF, a
0.23 pF feed-forward capacitor, a 32-fin clamp mirror and 0.15 pF from the
clamp output to vdd. Its amplifier was later resized for noise ("Integrated
jitter"). The vco bench (``signoff sim signoff/skirl.toml vco --corner C``,
schematic) gives -53.1, -44.4 and -70.4 dB at tt, ss and ff in the ripple run,
66.3 to 69.0 degrees of margin and 228.7 MHz of unity gain at ss. At three
times the band 0 load the PSR at ss is -40.4 dB, 0.6 dB short, and the design
is kept at the present load. At tap 6 at ss it is -29.7 dB (regulator alone,
taps following vdd), because the clamp's weak-inversion pair is still in its
linear range there, and a clamp that idles fully off is the next step. The
dropout at VCTRL = vdd and 5 mA is 100 mV at ss against the plan's 80 mV.

- Attempt 1: five-transistor amplifier, 4 fins at l = 40 nm, 0.4 pF Miller capacitor, -10 dB (AC deck, resistive load).
- Attempt 2: 0.2 pF and 8-fin inputs, -22.5 dB (the same deck).
- Attempt 3: inputs of 16 fins at l = 60 nm, -24 dB (the same deck).
- Attempt 4: gate driver with a diode referred to vdd, -25 dB and unstable (the same deck).
- Attempt 5: Ccomp moved to the source of a cascode, -31.7 dB, with 1 to 3 % of the ripple at the input through the input drains (regulator alone).
- Attempt 6: Miller current through a common-gate buffer into the gate, -45 to -70 dB at tt, with the local loop peaking 7 to 10 dB near 1 GHz (regulator alone).
- Attempt 7: 1.3 Ccomp from the mirror node to ground, -40.3 dB at tt and -28.3 dB at ss, unity gain at 79 MHz at ss (regulator alone).
- Attempt 8: beta-multiplier bias and a 128-fin mirror, -44 to -46 dB at mid-window, -21 to -28 dB at ss at three times the load (regulator alone).
- Attempt 9: the 4200-fin pass device, -43.0 dB at ss in the vco bench, where the idle clamp pull-up leaked rail ripple into the gate at 125 C.
- Attempt 10: clamp mirror of 32 fins, -50.8 dB at tt and -46.8 dB at ss (vco bench, ``build/sim-regulator-vco-tt`` and ``-ss``).
- Attempt 11: 10 pF on the bias node, -46.4 dB at ss (regulator alone), but the vco bench found no ring cycle in its first holds.
- Attempt 12: 2 pF from the clamp output to vdd, -41.7 dB at tap 6 at ss, with VREG 69 mV over tap 7 for over 10 ns after a step, not kept.

Regulator bandwidth
-------------------

The plan holds the VCTRL to VREG bandwidth to 150 to 300 MHz. The vco bench
reads 308 MHz at tt and 659 MHz at ff from control tones, because the
amplifier is biased by a resistor and its gm moves about four times over the
corners. The ss reading (254 MHz) is not monotonic in frequency and is not
trusted. This feeds the model's bandwidth row.

Regulator offset between its inputs
-----------------------------------

The loop bench first preset VCTRL to the tap voltage that gave the target
frequency with ``cal`` high. With ``cal`` low the regulator puts VREG 2 mV
(tt) to 4 mV (ss) higher, because the VCTRL and tap input pairs see different
tail switches. The settling run then started several percent fast and swung to
-300 ps at tt and -1.5 ns at ss, and ss had not settled after 600 ns. The
bench now presets VCTRL from a DC sweep of the regulator on the fitted ring
load.

Settling run start
------------------

With ``div_rst_n`` high from the start, the detector's flip-flops came out of
the operating point in whatever state it gave them. The settling run now holds
the detector in reset and releases it on the first reference edge, and the
behavioural divider gives no edge before that release. The loop starts from
the detector's reset state with the preset phase error.

Cycle count beside a reference edge
-----------------------------------

The first count of ring cycles in a reference cycle counted the ``ph0`` edges
between two reference edges. With the reference 30 ps early those edges sit
only about 20 ps before the reference edges, and a few picoseconds of drift
moved one across. The tt and ss transistor runs counted 13 and 15 while the
ring ran at 13.96 to 14.01 cycles a reference period. The count is now the
ring's phase advance over the reference cycle, interpolated between edges, and
a cycle is wrong when that differs from N by half a cycle or more.

Operating point of the whole PLL at ff
--------------------------------------

At ff ngspice found no operating point for the whole PLL, with singular
matrices on the divider's dynamic TSPC nodes, even with gmin and source
stepping and every node shunted. The transistor run fell back to a start from
the preset VCTRL, C1 and VREG with 10 ns for bias, regulator and pump to come
up. In that ff run the filter lost about 6 fC in every cycle, the phase error
grew from 30 ps to 700 ps, and all ten cycles had the wrong sign. The start
that meets the ff sign row, with every node held for the operating point, is
described in "Transistor run start at ff".

Run end check
-------------

A divider run at ss was reported short of its stop time, because the deck
printed the stop time to six digits and the check allowed one part in a
million. The check now allows one part in 100000.

Regulator operating point with the bias block
---------------------------------------------

With a 1 MOhm start resistor in the beta multiplier, ngspice found no
operating point for the bias block and the regulator together, although it
found one for each alone. The loop bench's DC sweep of the regulator failed,
and the vco bench's small-signal run fell back to a transient operating point.
With 150 kOhm the operating point converges directly in both, at a cost of
about 3 dB of PSR at ss from rail ripple on the bias node. A 10 pF filter on
that node slowed the bias start-up past the vco bench's first holds and was
dropped. The small-signal deck also sets ``itl1=1000`` and ``vntol=1e-5``, and
the bench checks that every copy sits within 20 mV of the VREG that its band
ran at.

Clamp loop ringing
------------------

After a step of VCTRL from 0.792 to 0.9 VDD, the clamp loop with the 4200-fin
pass device rang by 35 to 65 mV peak at tt and ff and had not settled after 80
ns (regulator alone into 750 Ohm). A 0.15 pF capacitor from the clamp output
to vdd now makes that node the clamp loop's dominant pole. VREG peaks 61 to 80
mV above tap 7 for a few nanoseconds and settles within 10 ns to 13.8 mV (ss),
10.4 mV (tt) and 8.4 mV (ff) above tap 7.

Divider reset skew from alike instances
---------------------------------------

The first divider bench released two instances that came out of power-up in
the same state, and its skew would have read a few picoseconds even with a
flip-flop left out of the reset. The bench now parts the instances with
different ratio sequences and then NB = 0 and 2 in turn, and checks the
parting and the counters' reset states at each of eight releases, each a
further eighth of a 3.5 GHz cycle from the clock. The divider met this without
a change. The schematic runs at tt, ss and ff (``signoff sim
signoff/skirl.toml divider --corner C``) give a worst skew of 3.455, 4.549 and
3.186 ps against 5 ps. The skew moves by about 0.01 ps with NB, so the
threshold draws of the two clock paths set it. With the planted fault (the
phase set tied off) the parting first walked to zero before release 5 at ss,
and the bench printed no skew. It is now judged between releases, where the
instance with NB = 2 runs one more divide-by-5 cycle. The same fault gave the
10.9 GHz run at ff a first period of 11 cycles and no figure. Such a period is
now carried in ``period_error_ps``, which fails its row, and every skew is
printed.

Regulator operating point on the fitted ring load
-------------------------------------------------

The model bench runs the regulator on the ring's fitted load, a conductance
quadratic in VREG fitted at taps 2, 4 and 6. In the first tt model bench run
the DC sweep found no operating point at N = 12 and N = 14, because the fitted
conductance turns negative below about 0.3 V, where Newton wanders. The
bench's regulator decks now floor the conductance at 0.1 mS, far below the
window. A failed deck is repeated with VREG seeded at the lock point, then
with the default solver, and last with 1 GOhm from every node to ground
(``rshunt``), which the planted filter fault needed at ff. The shunts come
last, because they move the nominal pump current by 1.1 % at tt. The loop
bench's own unfloored sweep failed the same way at ff, and the loop and noise
benches now take their VCTRL preset from the model bench's sweep.

Bandwidth under pump mismatch
-----------------------------

The specification allows 7 to 13 MHz after trim. The trim corrects Kvco and N
only, and each seed's pump current error goes straight into the loop gain.
With the first pump and bias reference the currents spread about four to one
(6.9 uA for seed 8 against 26.9 uA for seed 15 at tt and trim 5), and the
model bench gave 4.7 to 20.9 MHz at tt, 5.6 to 18.9 MHz at ss and 4.4 to 27.0
MHz at ff. The cause was the bias mirror and the single reference diode ("Pump
current spread under mismatch"). With the bias passing the current of Rb
straight into a pump of matched 1.1 uA units, the currents stay within 4 % of
nominal. The model bench then gives 9.5 to 10.3 MHz at tt, 10.0 to 11.2 MHz at
ss and 9.2 to 10.9 MHz at ff, with at most 1.02 dB of peaking.

Transistor run start at ff
--------------------------

The ff transistor run lost about 6 fC from the filter in every cycle, because
the bias and the pump had not come up at the release. The ``uic`` start set
only VCTRL, C1, VREG and two ring nodes, and ngspice started every other node
at 0 V, the rail ``vdd`` included, so every capacitance to the rail kicked its
far node by VDD. In ff runs of the loop bench with one band, trim and settling
run (schematic) that start departed by 476 mV at ``vrb`` and gave 10 sign
errors (``build/sim-lock-loop-ff-preset``). With the rail, reference and codes
at their source values it gave 3, and with the five blocks carried from the
settling run and the ring at rest 2.

The run now holds every node for the operating point, which solves only the
devices' inner nodes. The five blocks come from the settling run, the ring,
phases and shifters from the chosen band's ring run at tap 4, the divider from
a 2 ns run of its own in reset, and the rail, reference and codes from their
sources. That run gives no sign error (``build/sim-lock-loop-ff``), with every
block but the pump's ``match`` within 0.31 mV at release. The charge a cycle
still swung between 0.004 and 0.79 fC over about four reference cycles
(``build/diag-lock-ff``), which "Gate-line loop stability" mends.

Noise bench edge fits
---------------------

The first fits of the kick and ripple runs took each edge's cycle number from
its own time, and the period term absorbed the shifts being measured. Every
edge now counts exactly one cycle from the edge before it in its set. The
first kick runs also fitted the kicked edges alone while VREG still settled
and VCTRL drifted on C1 at 125 C, and the ISF had a mean of 0.055 to 0.068
rad/fC at tt against -0.003 rad/fC with VREG from a fixed source. The bench
now compares every kicked edge with its twin in a second run without kicks
from the same start. The mean is then -0.004 to -0.010 rad/fC at tt, and the
ring's share 2.6 ps at tt and 4.1 ps at ss (4.4 and 6.5 ps before). After a
kick on a fast edge stalled a 1 ps run, the kicks were made 6 ps wide, and a
stalled run is repeated at a 0.7 ps maximum step.

Noise bench operating points
----------------------------

With trim 5 at tt the pump deck found no operating point with one pump source
steered to VCTRL. The pump current now comes from the model bench's own DC
run. Every noise deck repeats a failed operating point with node seeds and
then with ``rshunt``, because KLU breaks ``.noise``.

Integrated jitter
-----------------

The specification allows 5 ps rms from 10 kHz to 100 MHz at the worst corner,
and 3.5 ps at tt as a stretch row. The noise bench (``signoff sim
signoff/skirl.toml noise --corner C``) estimates it through the model. The
first run gave 4.46, 6.58 and 3.48 ps at tt, ss and ff, and the regulator that
met the supply row raised that to 5.83, 6.69 and 4.85 ps, 4.67, 5.14 and 3.94
ps of it from the regulator (model estimates). The ring's share is white
noise, and its main inverters give three quarters of its noise power (device
roles summed by hand on ``build/sim-ring-noise-tt-base`` and ``-ss-base``,
schematic). In ``.noise`` runs of the regulator alone (by hand, within 2 % of
the noise bench) the PMOS mirror gave 3.51 ps, the boost sinks 2.38 ps and the
input pair 1.94 ps at tt. The boost sinks put three times the pair current
through the mirror, and they are there because the feed-forward capacitor
loads the mirror node.

The ring is now four times wider with a 4 fF bank unit. The regulator's boost
sinks carry one input's current, scaled to twelve tail units with 192-fin
inputs, a 768-fin mirror, Ccomp 1.2 pF and Cff 1.5 pF, and the clamp is
doubled. The noise bench (``--out build/sim-regnoise-noise-C``, model
estimates) gives 3.85 ps at tt and 4.65 ps at ss, and the row is met there.
These runs came before the clamp was doubled, and the ff noise bench was not
run on this design. The regulator and bias draw 1.78 mA at ss against 0.52 mA,
and the vco bench's step overshoot rose from about 1.5 % to 3.6 to 3.9 % for a
cause not traced. After the ring change of "Duty cycle under mismatch" the CI
runs of commits 09db0e6 and 5751097 give 2.94, 3.23 and 2.46 ps at tt, ss and
ff (model estimate).

- Attempt 1: filters scaled for the same bandwidth and damping, a = 4 (0.7 kOhm, 280 pF at tt), 6.00 ps at the worst corner (model).
- Attempt 2: every ring device four times, 4 fF bank unit, 5.33, 5.78 and 5.04 ps (``build/sim-ring-noise-C-x4``), kept, ff over 5 ps with Kvco up 14 %.
- Attempt 3: 5 fF bank unit, 4.21 ps at ff and 6.64 ps at ss (``build/sim-ring-noise-ff-bank5``, ``-ss-bank5``), not kept because the vco bench failed at ss.
- Attempt 4: boost sinks removed, Ccomp 0.8 pF with 250 Ohm, 1.27 and 1.44 ps at tt and ss (regulator alone), but a response 5.9 % from a pole pair stopped the noise bench.
- Attempt 5: attempt 4 without the series resistor, 50 to 58 degrees of margin in the lightest band at tt and ss (regulator alone).
- Attempt 6: boost sinks of one input's current, Ccomp 1.0 pF, 1.74 and 1.95 ps at tt and ss with 60.2 to 65.2 degrees of margin (regulator alone).

Supply-induced jitter
---------------------

The specification allows 8 ps pk-pk of TIE in closed loop for 10 mV pk-pk at
20 MHz on the rail. The noise bench read 27.7 ps at tt, 60.1 ps at ss and 14.7
ps at ff. Nearly all of it came through the regulator into the ring (27.3 ps
at tt, 59.5 ps at ss), where the PSR at the lock point was -23.7 dB at tt and
-17.5 dB at ss. With the regulator that cancels the Miller capacitor's rail
current ("Regulator PSR at 20 MHz") the same bench gives 1.51 ps at tt, 2.67
ps at ss and 0.72 ps at ff, with a PSR at the lock point of -52 dB at tt and
-41 dB at ss, and the row is met.

Pump current spread under mismatch
----------------------------------

The plan holds every seed's UP and DN current within 5 % of its mean over
seeds 1 to 16, and the first pump spread from 8 to 35 uA. DC runs with one
device group's draws at a time (``benches/pump_currents.sp``, schematic, trim
8, tt at 25 C, outside signoff) gave 32 % of UP sigma with all groups, 23.6 %
from the 4-finger bias mirror and 13.0 % from the single pump reference diode.
The bias now drives the voltage between VDD and tap 7 across Rb and passes the
current of Rb into the pump through a PMOS inside the amplifier's loop, so
only the amplifier offset reaches IREF (17.6 uA at tt). Every NMOS copy is
made of units of 16 fingers at l = 12u and every PMOS copy of units of 32
fingers at l = 5u. The same DC runs at ff and -40 C give 2.0 % of UP sigma,
and the worst seed lies 2.5 to 3.8 % from the mean at trim 8 over the corners
(``current_spread_pct`` in the pump bench). The UP gate line, which swung by
about 25 % in transient runs, is mended in "Gate-line loop stability".

- Attempt 1: a two-stage Miller amplifier for the reference, oscillating near 1.7 MHz at ff and -40 C, replaced by a symmetrical OTA of 1024-finger devices.
- Attempt 2: a tail of two bias units, the reference 5.5 mV off at ss and 125 C, now sixteen units.
- Attempt 3: the first gate-line amplifier pair, out of saturation at ff and 125 C with UP 32 % high, now l = 3u.
- Attempt 4: the input pair on tap 7 of the ladder, which kept the ring from starting at ss and -40 C, now a divider of its own.

Matched pump in the closed loop
-------------------------------

The matched pump kept every seed's current within 4.7 % of the mean in the
pump bench, but the loop bench's settling run did not settle. At tt the phase
error swung 18, -39, 60, -77 and 47 ps at 245 to 565 ns, and at ff it reached
-191 ps (loop bench on the merged tree, schematic). The replica node between
two high-impedance sources integrates the UP and DN difference, and the
amplifier output and the large gate line add two more slow poles. The first
pump stood in until that loop was compensated ("Gate-line loop stability").
The same runs showed that the block benches loaded ``iref`` with 100 kOhm,
which at 17.6 uA asks for 1.76 V. The bias output went into triode, and the
ring run of band 7 at tap 6 at ff found no operating point. The block benches
now load ``iref`` with the pump's reference diode, with which that deck
converged by hand.

Transistor run sign at ff with the new regulator
------------------------------------------------

With the first pump and the regulator that cancels the Miller capacitor's rail
current, the ff transistor run (loop bench, schematic) gave no count error,
but two of its ten cycles delivered -0.08 and -0.12 fC while the feedback edge
was 13 to 29 ps late. The charge a cycle swung with a period of about four
reference cycles, the signature of the pump's gate-line loop, while the
settling run at ff settled to 2.7 ps. With that loop compensated the charge
falls steadily and the sign row is met at ff ("Gate-line loop stability").

Gate-line loop stability
------------------------

The UP gate line ``pbias`` is set by a loop of its own, in which the amplifier
Nla to Nld compares the replica node ``match`` with VCTRL and drives the
source diode Nlp through Nlg. AC runs with the loop broken at the gate of Nlg
(trim 8, VCTRL at 0.54, 0.665 and 0.79 of VDD, scratch decks, schematic) gave
the first pump a worst margin of -27 to 9 degrees and the matched pump one of
-86 to -31 degrees over the corners. In the first pump the crossover at 14 to
97 MHz lies past the gate-line pole near 20 MHz, which matches the swing over
four reference cycles in the ff transistor run. In the matched pump the 2016
source fingers at l = 5u put the gate-line pole near 1 MHz, and the replica
node adds one at a few MHz.

The compensation in place is 30 pF in series with 8 kOhm on ``vlo`` and 30
kOhm in series with 10 pF from ``match`` to ground. Its worst margin is 70
degrees with the crossover at 0.13 to 6.2 MHz. After a 20 mV step of VCTRL the
UP current is within 1 % of its final value in 23 ns to 1.16 us (scratch
transients), where it swung by 18 to 120 % pk-pk before. The pump bench
(schematic) then gives a spread of at most 4.68 % at trim 8 and 6.59 % at trim
0, where only the eight always-on units carry the current, and a window error
of up to 6.79 % at 125 C from the reference ("Pump current over the window at
125 C"). The loop bench at tt, ss and ff (schematic) settles to 0.75, 1.53 and
1.00 ps with no count or sign error. The noise bench and ``make lock-long``
were not run with this pump, and the replica buffer's loop and the bias
amplifier had no AC runs of their own.

- Attempt 1: 10 pF on ``vlo``, -36 degrees (the same AC runs).
- Attempt 2: 30 pF on ``vlo``, -11 degrees.
- Attempt 3: 10 pF in series with 20 kOhm (a zero at 0.8 MHz), -15 degrees.
- Attempt 4: attempt 3 and 10 kOhm from ``match`` to ``rep``, 72 degrees, dropped because it passes the replica buffer's offset into the balance.
- Attempt 5: attempt 3 and 30 kOhm from ``match`` to ``rep``, 36 degrees.
- Attempt 6: 20 pF with 10 kOhm, and 30 kOhm in series with 10 pF from ``match`` to ground, 63 degrees.
- Attempt 7: the first pump compensated the same way, 74 degrees or more (scratch decks only), not in place.

Operating points after the merge of the pump, ring and regulator
----------------------------------------------------------------

The first runs of every bench with the matched pump, the four-times ring and
the larger error amplifier (``signoff sim signoff/skirl.toml BENCH --corner C
--out build/sim-int-BENCH-C``, schematic) stopped in three places. The ring
run of band 7 at tap 6 at ff failed its operating point under KLU, and the
ring runs now repeat with VREG seeded, with the default solver and with 1 GOhm
node shunts, each of which converged by hand. The pump bench's lock run of
seed 9 at ss and -40 C found its point with VREG seeded at the filter voltage,
which the lock runs now do. Band 7 at ss runs near 0.85 GHz at the bottom of
the window, where the vco bench's 1.2 ns window held fewer than the nine phase
edges of the frequency fit. The window is now 1.6 ns of the 4 ns hold.

Transient run twice in batch mode
---------------------------------

The loop bench's transistor-run deck carries ``.meas`` lines that read the
block nodes before the release. In batch mode ngspice ran the whole transient
a second time after the control block had run it and written its data, so
every transistor run cost twice its CPU. ``make lock-long`` (600 ns) was still
in its second pass an hour after its data was complete. A three-line deck run
by hand showed the same, and ``quit`` at the end of the control block ran the
transient once. The deck now quits after writing its data.

Settling run without an operating point at doubled wire load
------------------------------------------------------------

With 0.30 fF on every net the loop bench's settling run at tt found no
operating point ("trouble with node ref"), and the bench stopped, because only
the ring runs repeated a failed operating point. The settling run now goes
through the same repeats (VREG seeded, then the default solver, then node
shunts), and the ring, regulator and settling runs share one routine for them.

First divider edge from an unsettled reset
------------------------------------------

The model bench's divider run released the reset at 0.8 ns, after 2.5 clock
cycles in reset, and gave its first ``fdiv`` edge 0.23 ns after the releasing
edge, where the ``divider`` bench gives 1.64 ns. The divider had not reached
its reset state. The run now clocks the divider in reset for 2 ns before the
releasing edge and gives 1.61 ns (ss) and 1.57 ns (ff). A run of the same deck
at N = 12 counted 13 clock cycles between its first two edges, and the first
edge is now taken from the N = 14 run for every N.

No lock at 3.0 GHz at ff
------------------------

At ff the ring's slowest band runs at 3.11 GHz at tap 2. At N = 12 the target
16 N lay below the tap-2 count, the logic set cal_fail, and the PLL never
locked at 3.0 GHz at ff, although the ring reaches 3.0 GHz about 5 mV below
tap 2 (``model`` bench at ff with the logic and its plant). When the tap-2
count reaches 16 N the logic now makes its second Kvco count at tap 0, takes
the chord from tap 0 to tap 4 (twice the tap-4 count less the tap-0 count) and
places the precharge between taps 0 and 2. The model bench takes the same
chord for its own trim.

Logic that two of the tools would not take
------------------------------------------

Yosys's ``read_slang`` rejects a flip-flop with both an asynchronous reset and
an asynchronous set. The three flip-flops that the reference watchdog sets at
once (the sticky loss-of-lock and ref-lost bits and the detector hold) are
cleared synchronously by the internal reset. Their outputs stay defined after
reset, because flip-flops with asynchronous resets gate them. Icarus reads
``rtl/*.sv`` in name order and failed on ``import skirl_pkg`` in files that
sort before the package. Those modules take the constants as parameters from
the sequencer.

Plant bugs found by its own tests
---------------------------------

The plant's regulator state ran unscaled, and the exponential between events
lost precision, so VCTRL crept by 0.4 mV/us with the pump idle. The state is
now scaled by the regulator's natural frequency. A forced ``fdiv`` stream lost
an edge when it began while the divider's own pulse was still high, and the
pulse is now ended at the switch.

Reference watchdog too slow for VCTRL
-------------------------------------

With ``ref`` stopped in lock the detector holds DN on at the full pump
current, which drops VCTRL by its I R and then moves C1 by about 0.2 mV a ns.
The first watchdog waited 64 ``fcount`` cycles, and the hold came 116 ns after
the last ``ref`` edge with VCTRL 23 mV lower (logic bench at tt). The bench
did not fail, because its drift check began 60 ns after the hold and its
latency limit came from ``skirl_pkg``. A count of 10 now holds after 19.7 ns
and 3.60 mV on the tt plant, 19.3 ns and 3.03 mV on the ss plant and 20.1 ns
and 4.63 mV on the ff plant, and no case trips while ``ref`` runs. The case
judges the movement from the last ``ref`` edge to the hold, from the charge on
C1 and C2.

- Attempt 1: a count of 8, held after 16.1 ns and 2.87 mV (tt), but tripped in three cases with 2.3 to 2.7 GHz of ``fcount`` in WAKE.

Stale watchdog report
---------------------

The watchdog's report was a level in the ``fcount`` domain, cleared only when
that domain saw ``ref`` again, and the sequencer began a calibration whenever
it saw the level outside IDLE. If ``fcount`` stopped while ``ref`` was away,
the level never cleared, and the sequencer re-entered WAKE on every edge once
``ref`` returned. The trip now toggles a flip-flop, and the ``ref`` domain
acts once on each change of the synchronised toggle and sets the sticky bits
from that event. The detector's hold is released only once the synchronised
trip level has been seen high and then low with the loop open, so its
asynchronous set is never released against a low input. A trip that never ends
keeps the detector held while the one calibration ends in cal_fail.

Recalibration for ever
----------------------

A loop that never locked (``fdiv`` dead) lost its ninth window, calibrated
again and raised ``ready`` every 3.6 us, and every partner's ``sync_in``
followed it. The sequencer now gives up after the third calibration that ends
without lock, with STATUS.lock_fail, the loop open and ``ready`` held high.
The bench's case with a failed partner never reached the release time-out,
because a partner with cal_fail raises ``ready``, and a case with a partner
that is never enabled was added.

A logic bench that could not fail
---------------------------------

The bench passed with the Gray coding removed, with every synchroniser cut to
one flip-flop and with the watchdog's sampler one flip-flop shorter, because
in a zero-delay simulation no flop samples a bit while it changes. Its
expected timings came from ``skirl_pkg``, so a wrong constant moved the check
with it. Every synchroniser's first stage is now modelled as taking the old or
the new value near the edge, and the bench holds the datasheet's numbers as
its own and checks every sampled ``fcount`` count against the plant's count.
``fdiv_one_edge_over`` read 31 wherever its second edge was placed, because a
toggle counts at most one edge a reference cycle. ``fdiv`` now drives a 3-bit
Gray-code counter, which counts up to seven edges a cycle, and with the added
edge 1.2 ns after the regular one the detector reads 33.

Tap error with the logic's settle times
---------------------------------------

The startup bench takes its sequence from the logic's constants in
``rtl/skirl_pkg.sv``, which give C1 200 ns to settle after the step from tap 2
to tap 6. With the buffer as it stood the row was missed at 3.66 mV at tt,
8.21 mV at ss and 2.99 mV at ff (``build/startup-timing-C``, schematic), and
most of it was static, with C1 2.4 to 3.7 mV above its tap at tt. Runs of the
bench's deck with one change at a time showed that the settle time and the
load move only the tap 2 window at ss. The servo can only raise C1, and with
the fast path already above its tap it added about 1.7 mV at tt. At tap 6 at
ss only about 0.15 V is left across the output source, and the first stage's
input pair cannot pull its gate lower.

The buffer now has an output source of 80 fins, a first-stage load of 200 kOhm
and an input pair of 4 fins. ``signoff sim signoff/skirl.toml startup --corner
C -j 1 --out build/startup-C`` (schematic) gives 1.11, 1.80 and 1.36 mV at tt,
ss and ff, and the row is met, with 0.2 mV of margin at tap 6 at ss. The bench
draws no mismatch, so the buffer's random offset is not part of this figure.

- Attempt 1: count windows opened 100 ns later, 3.66 mV at tt and 5.17 mV at ss (bench deck).
- Attempt 2: servo output held off, 1.97 mV at tt and 7.04 mV at ss (bench deck).
- Attempt 3: amplifier bias resistor of 100 kOhm, 1.57 mV at tt but 6.28 mV at ss with C1 low at tap 6 (bench deck).
- Attempt 4: C1 halved, 5.17 mV at ss (bench deck).
- Attempt 5: output source of 48 fins, 16.6 mV at tt and 38.2 mV at ss with C1 low (bench deck).
- Attempt 6: output source of 80 fins, 0.99, 4.71 and 1.05 mV at tt, ss and ff (bench deck).
- Attempt 7: attempt 6 with a 200 kOhm first-stage load, 1.09, 2.23 and 1.13 mV (bench deck).
- Attempt 8: output switch of 256 fins on the design, 1.20, 1.73 and 1.46 mV, not kept for its 15 nA of leakage onto C1 at 125 C.

Operating points at ff after the precharge buffer resize
--------------------------------------------------------

After the precharge buffer was resized and took its input from the level port,
the ``vco`` bench's small-signal deck and the ``noise`` bench's pump deck
found no operating point at ff ("trouble with node enable"). The buffer is off
in both decks, so the change moved only Newton's path. Run by hand, both
converged with 1 GOhm on every node, while a node seed on ``enable`` helped
the pump deck at one wire load only. Both decks now repeat with those shunts
as their last resort. The shunts' current noise, 4 fA/rtHz, is far below that
of the devices they shunt in the pump's ``.noise`` run.

Small-signal operating point at ff
----------------------------------

On a shared machine the ``vco`` bench at ff ran into its 30-minute time-out,
because gmin and source stepping failed in the small-signal deck and the
transient operating point that followed took about 13 of the bench's 21
minutes. The cause is C1's node (``vc1``) in the deck's two bias copies. The
deck carries C1 without the filter resistor to VCTRL, and at DC only the
leakage of the off precharge switches holds the node, which is least at ff and
-40 C. The deck now ties each bias copy's C1 to its VCTRL input through 1
GOhm, which holds it near VCTRL (0.439 V against 0.489 V at ff) as the loop
does. The band-run seeds stay, node shunts remain the last repeat, and the
bench prints how ngspice found each of its three operating points. In the
bench runs of commit 086f9ca (``signoff sim signoff/skirl.toml vco --corner
C``, schematic) each converged by dynamic gmin stepping at tt, ss and ff and
at ff with 0.30 fF, and every printed figure equals that of commit 8391620,
which had the seeds but not the 1 GOhm.

- Attempt 1: node seeds from the band runs, 39 s by hand, but a transient fallback at 0.30 fF (bench run of commit 8391620).
- Attempt 2: node seeds from the ripple run, transient fallback (by hand).
- Attempt 3: node seeds from the deck's own solution, transient fallback (by hand), because ``wrnodev`` omits the model's internal nodes.

Divider and pump bench at doubled wire load
-------------------------------------------

The ``make wires`` run with 0.30 fF on every net found two failures. The
divider bench of commit b0b2db1 missed both its rows, with 11.2 ps of period
error and 13.7 ps of reset skew at tt and 5.9 and 8.1 ps at ff, and at ss its
3.5 GHz run gave four output edges where five were planned. The run folders
were not kept, and later runs found the cause in "Counter nodes held through a
long clock phase" and "Retimer hand-off", both mended. The pump bench at ss
and -40 C found no operating point for seed 9's lock run. No row judges the
doubled load, and that failure stood as a recorded margin until the repeat of
"Pump lock run without an operating point" gave every seed's figure.

Logic flow
----------

The first run of the stock OpenROAD flow on ``skirl_logic`` (``make -f
$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` in ``build/flow-try``,
timed with ``flow/sta.tcl``, on the working copy before commit 23f199f with
regular cells) missed setup at the slow corner by 155.8 ps. The worst path ran
from ``frequency_counter.binary[1]`` to ``binary[11]``, 415 ps from clock to D
against a period of 288 ps, and the cause is the structure of the 12-bit
increment, not the placement. SLVT cells met setup with 10.9 ps (``signoff sim
signoff/skirl.toml flow -j 1 --out build/flow-sim`` on commit c391b84), but
they raised the slow corner's leakage from 6.5 to 87.5 uW. The ``fcount``
count is now built of three-bit groups, each stepping on a carry decoded a
cycle ahead, with the groups' top flags registered one group a cycle (commit
3c6197b). The watchdog's count is a thermometer code of ten flip-flops, and
ADDER_MAP_FILE is cleared. ``signoff sim signoff/skirl.toml flow -j 1`` gives
+8.1 ps of setup slack at the slow corner and +23.7 ps of hold at the fast
corner on regular cells (5 % derate, routed parasitics). The logic bench
passed after each change, and ``make mutants`` on commit 3c6197b still caught
all six mutants. Detailed routing takes 399 s of 876 s on two shared cores.
PLACE_DENSITY 0.45 in place of 0.60 cut the router's first-pass markers from
1068 to 884 but left that pass near 2.3 minutes, and the bench takes about 15
minutes rather than the planned 6.

- Attempt 1: platform adder map (HAxp5 half adders), 528 ps from clock to ``binary[11]`` D (synthesised netlist, slow corner, ideal clocks).
- Attempt 2: ADDER_MAP_FILE cleared, 479 ps.
- Attempt 3: ABC_CLOCK_PERIOD_IN_PS = 288, 479 ps with the netlist unchanged, because the platform's ABC script takes no delay target.
- Attempt 4: Yosys's own ABC script with ``-D 150``, counter alone, 452 ps.
- Attempt 5: ABC scripts with ``balance`` and ``&b``, counter alone, 432 and 472 ps.
- Attempt 6: counter alone on LVT cells, 335 ps, and on SLVT cells, 271 ps.
- Attempt 7: OpenROAD's ``restructure -target timing``, stopped with signal 11 in ABC's buffering.
- Attempt 8: the three-bit groups alone, -44.7 ps of slack on the watchdog's count (``signoff sim``, regular cells).
- Attempt 9: with the thermometer watchdog, -30.1 ps on the top group's carry.
- Attempt 10: with the registered top flags, -2.3 ps on the HAxp5 increments.

Phase bench
-----------

The phase bench's first runs gave spacing errors near 6.5 degrees. The
mismatch draw gives one shift to each device line of the netlist, and a
subcircuit is written once however often it is placed, so the ring stages,
buffers and shifters shared one draw, which acts as a process skew. Each of
them is now placed as a renamed copy of its cell, and the worst spacing error
rose to about 22 degrees at tt (``signoff sim signoff/skirl.toml phases
--corner tt -j 1`` on commit e17540e, schematic). In the pump, model and
divider benches every cell of the project's own is placed once. Each of these
faults showed in a run of its own:

- One VCTRL for every seed put the seeds between 1.4 and 4.7 GHz (VREG offsets of up to 114 mV), and every seed is now searched to the frequency.
- Runs started with ``uic`` left the tap ladder charging for nanoseconds, and runs now start from their operating point or the nominal run's state.
- Seeds on the real regulator drifted by up to 0.14 % in duty cycle and took about 10 minutes a lock point, and they now run on an ideal VREG (where seed 1 gave 3.365 % against 3.285 %).
- At doubled wire load seed 11's search read a lower frequency at 489.1 mV than at 487.1 mV and stopped, and the search now stops a ring only on a falling step of 5 mV or more.
- At ss the nominal run's duty cycle moved by 0.37 % over its window after 1 ns, and a repeat now settles for 4 ns.

Duty cycle under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row ``duty_cycle`` allows 2 % from 50 %. The CI run of commit
7f5485f gave 6.862 % at tt (worst of seeds 1 to 16 and the eight phases,
schematic), while the nominal netlist's worst phase lies 0.09 % off. With the
draws kept in one device group at a time (``phases.py --groups`` under
``signoff sim`` with a scratch configuration, tt, commit 64ad4e5), the ring
stages gave 5.274 %, the phase buffers 4.917 % and the level shifters 0.097 %
at N = 14. The draw gives each transistor line one shift of sigma 15 mV /
sqrt(m) whatever its fins, so each attempt (full bench at tt, schematic) added
devices of the same size. Each line gives the VREG current of the ring,
buffers and shifter inputs at the nominal lock point at 3.5 GHz, against 717
uA before.

- Attempt 1: buffers of four devices and latches of two (commit 7f03285), 4.459 / 4.145 % at N = 14 / 12, 12.97 degrees, 776 uA (phase bench at tt).
- Attempt 2: every stage device and bank capacitor doubled, latches and buffers of four (commit f0ac249), 3.195 / 3.295 %, 8.60 degrees, 1275 uA, kept (phase bench at tt).
- Attempt 3: latches of three on the first main inverters, buffers of four (commit 24c248b), 4.174 / 4.347 %, 13.10 degrees, 910 uA (phase bench at tt).

The best figure recorded here is 3.195 % at N = 14 (3.295 % at N = 12), from
attempt 2 in the phase bench at tt (schematic). The row still misses 2 % and
stands on ``signoff/pending``. The 20 nm ring stage is covered in "Duty cycle
on the 20 nm ring stage". Attempt 2 is in place from commit 5461937 and costs
about 0.39 mW more at tt. The oscillator bench holds every row (``signoff sim
signoff/skirl.toml vco --corner C -j 1``, commit 5461937, schematic), and at
doubled wire load the phase bench gives 3.274 % (``--at cwire=3e-16``, commit
3e6fdec). In the CI runs of commits 09db0e6 and 5751097 the cold-start lock at
ss rises to 2.924 us against its 3 us limit (2.692 us before), because the
precharge starts about a millivolt farther from the lock point. Which part of
the ring change moved that offset was not measured. With the wire load doubled
it is 2.872 us (``signoff sim signoff/skirl.toml model --corner ss --at
cwire=3e-16 -j 1`` on commit f26d845, model with the logic's RTL).

Pump lock run without an operating point
----------------------------------------

With the wire load doubled, the pump bench at ss and -40 C stopped on seed 9,
whose lock run found no transient operating point ("timestep too small", every
node NaN, trouble at node ``enable``), and gave no figure there (``make
wires`` on commit b0b2db1, and ``signoff sim signoff/skirl.toml pump --corner
ss --at cwire=3e-16 -j 1`` on commit bde677d). The same deck found its point
by hand with KLU and 1 GOhm node shunts, and with gmin at 1e-10. The bench now
repeats a lock run whose operating point fails with KLU and node shunts, and
the run on commit 103c566 gave every seed's figure at both temperatures.

Static phase error with the wire load doubled
---------------------------------------------

With 0.30 fF on every net the pump bench at ss and -40 C gave 21.83 ps on seed
16 against 18.84 ps at 0.15 fF (``signoff sim signoff/skirl.toml pump --corner
ss --at cwire=3e-16 -j 1`` on commit 7f5485f, schematic). In lock runs of seed
16 with mismatch on one group at a time (scratch, schematic), the detector
alone gave 10.66 and 12.90 ps at 0.15 and 0.30 fF, against 4.81 and 5.37 ps
without mismatch. With every device drawn, doubling the load on the detector's
flip-flop nets alone gave 20.74 ps. The growth is in the flip-flops' clear.
When ``clear`` falls the reference or feedback input is still high, and
``qnu`` (``qnd``) rises only after a 2-fin PMOS has lifted the master against
its keeper, a 1-fin inverter has dropped ``um`` (``dm``) and the slave's 2-fin
clear PMOS has won. That chain took 34.1 ps without mismatch and 39.8 ps at
0.30 fF, with a full 15 mV draw on each device. The four clear PMOS moved the
figure most (Nump +2.1, Ndmp +2.0, Nusp -1.6 and Ndsp +2.4 ps at 0.30 fF).

Attempt 3 below is in place (commit 3949278). The pump bench (``signoff sim
signoff/skirl.toml pump --corner C -j 2``, with and without ``--at
cwire=3e-16``, schematic) gives a worst seed of 15.00 ps at 0.15 fF and 15.02
ps at 0.30 fF (ss, -40 C), and a reference spur of at most -47.93 dBc. Part of
the gain is in how the draw is counted, because the draw on the widened
devices fell by 2 where their area alone would give 1.4 and 1.15. The loop
bench at tt (``signoff sim signoff/skirl.toml loop --corner tt -j 1``, commit
3949278, schematic) gives no count or sign error, but its settling run settles
at +5.02 ps against 0.25 ps with the detector of commit 64ad4e5, and the cause
is not found yet.

- Attempt 1: clear PMOS as four 2-fin devices, with the master output NMOS, reset gate and first output inverters as parallel devices, 8.28 / 8.24 ps at 0.15 / 0.30 fF (seeds 10, 14, 16), dropped because the 17 to 25 ps UP pulse no longer opened the switches fully and the charge slope rose to 15.5 to 21.8 uA against 13 uA.
- Attempt 2: clear PMOS as four 1-fin devices, master output NMOS as two and a four-inverter clear buffer, 15.98 / 17.60 ps (16 seeds).
- Attempt 3: attempt 2 with the slave set stacks and first output inverters as four 1-fin devices, 15.00 / 15.02 ps (16 seeds).

Pump current runs with stacked mirrors
--------------------------------------

With every pump mirror written as stacks of 20 nm gates (commit a2dd23d),
each DC run of the pump current deck fell into gmin stepping and took 6 to
7 s in place of about 1 s, and at tt and -40 C seed 6 found no operating
point at all (the bench's current deck over seeds 1 to 16, schematic). The
bench now solves the nominal netlist first at each trim and passes its node
voltages to every seed's run as ``.nodeset`` values. The same 16 seeds then
took 5.5 s in all, and seed 6 found its point.

Pump mirror density at 20 nm
----------------------------

An eight-gate stack of one fin carries about 0.3 uA at 0.3 V on the gate, so
a 1.1 uA unit cannot reach the low gm/Id of the former 12 um devices. In the
bench's current deck at tt and -40 C over seeds 1 to 16 (trim 8, trial
netlists on commit cc9b02c, schematic) the worst spread of a seed's current
was 6.94 % with 4 fins a unit, 5.70 % with 8 and 4.41 % with 16, because
near weak inversion more fins at a lower density match better. The pump
uses 16 fins a unit. Note that the netlist's line order sets which draw each
device gets, so each trial drew the bias block afresh as well.

Pump current over the window at 125 C
-------------------------------------

At tt and 125 C the stacked pump's nominal current lies 5.0 to 8.5 % above
(8 + trim) x 1.1 uA over the control window (``window_error_trims_pct`` 8.46
on commit e211ca3, pump bench at tt, schematic). Apart from about 2.5 % from
the bias block the error is the mirror ratio, because the reference diode's
stack sits at 0.20 V on its drain while each sink's stack sits near VCTRL
(0.41 V at lock), and in weak inversion at 125 C eight gates do not hold the
current against that difference. The fix is a cascode on the sinks and the
diode. The stacked pump was not given one, and this figure is not a
specification row. The 20 nm pump has a cascode on each sink, and its
remaining error, which stands on ``signoff/pending`` as
``pump_window_error``, is under The pump current over the control window at
125 C.

Zero-charge offset of the detector and pump
-------------------------------------------

The pump bench's transfer run puts the zero-charge offset at +0.90 ps at tt
and -40 C and -2.69 ps at tt and 125 C (``signoff sim signoff/skirl.toml
pump --corner tt -j 2`` on commit e211ca3, schematic). With one suspect moved
at a time (scratch, tt, -40 C) the replica buffer's input gates (``Nba``)
5 mV higher in threshold took the offset from +0.93 to -7.31 ps, while the
DN driver, the steering switches and the ``fdiv`` load moved it by 2 ps at
most. The replica buffer's offset is the cause, because every switching
connects the source and sink nodes, held at the replica voltage while idle,
to VCTRL. By estimate its random part (about 3 ps) is also the largest share
of the static phase error under mismatch. Four times the fins in its pair
and loads give +0.19 ps, but that was not run under mismatch or at the other
corners, so the design keeps the buffer it had.

Pump lock runs repeated at -40 C
--------------------------------

With the stacked pump, fifteen of the sixteen lock runs at tt and -40 C
found no operating point with the default solver and ran again with KLU and
node shunts (pump bench at tt on commit e211ca3, schematic). Seeding the
lock deck from the nominal current run did not cure it (pump bench at ss on
commit 4c377d7) and was reverted, and there seed 3 found no point with either solver, so
seeds 3 to 16 gave no figure. That deck converges with a gmin of 1e-10 and
1 GOhm node shunts (scratch, schematic), which the bench now tries third.
The repeats stayed until the lock deck got a starting point that holds at
every corner (Node shunts at -40 C).

Pump transfer run at ss and -40 C
---------------------------------

At ss and -40 C the transfer run stopped on a time step too small at
29.7 ns, after every seed's figure had been printed, and the bench exited
with an error (``signoff sim signoff/skirl.toml pump --corner ss --at
temp=-40 -j 1`` on commit 15efb3c, schematic). The bench now moves the
transfer run on to its next solver on that failure too, which was not rerun
at the time.

Precharge buffer at 20 nm gates
-------------------------------

The precharge buffer and the bias diode and tails that feed it (``Nbdio``,
``Nrt`` and 14 buffer devices) kept their 40 to 400 nm lengths, because no
20 nm version held the calibration tap error. Each figure is the error of
``vc1`` at taps 2, 4 and 6 in mV from an operating point of the bias block
alone (scratch decks, schematic), where the buffer in use gives at most
1.38 mV, and -2.00 mV at ss on tap 6, against the specification's 2 mV.

- Attempt 1: every buffer device one 20 nm gate, bias diode two gates of four units on 50 kOhm gave 4.21, 3.02, -9.48 at tt, and ``tap_error_mv`` 9.667 on the startup bench at tt.
- Attempt 2: source (72 fins) and sink as two-gate stacks, servo pair, loads and output gate three-gate stacks, a 24-fin servo bound gave 0.72, 1.12, 0.39 at tt, 0.34, 0.32, -3.32 at ss, 0.91, 1.24, 1.48 at ff.
- Attempt 3: as 2 with an 80-fin source and a four-gate servo output device gave 0.80, 1.46, 1.27 at tt, 0.46, 0.92, -2.17 at ss, 0.98, 1.46, 2.13 at ff.
- Attempt 4: as 2 with a 76-fin source gave 0.94, 1.58, 1.37 at tt, 0.74, 1.16, -2.05 at ss, 1.08, 1.56, 2.31 at ff.
- Attempt 5: as 4 with two-gate first-stage loads gave 18.91, 36.54, 52.28 at tt, 26.66, 44.46, 31.10 at ss, 15.65, 26.35, 61.85 at ff.

The servo's gain is too low and it can only add current, so a source wide
enough for tap 6 at ss leaves taps 2 and 4 high at ff, and every stacked
servo has no operating point at 25 C or -40 C with ``precharge`` low. The
buffer that was taken is under Precharge buffer at 20 nm gates, servo
removed.

Regulator at 20 nm gates under mismatch
---------------------------------------

The regulator has one input pair whose reference gate is fed from ``vctrl``
or ``vtap`` through a pass-gate mux under ``cal``, so calibration and lock
share every offset of the amplifier. Seed 12 at ss and -40 C stopped 5 ns
after ``enable`` until the bias kick was replaced by ``Rstart``. On commit
9ed75f2 the startup bench (``signoff sim signoff/skirl.toml startup --corner
C -j 1``, schematic) starts every seed at every corner and both temperature
ends, with a worst VREG error of 6.81 to 8.52 mV. The vco bench's
small-signal deck, which holds 18 copies of the regulator, finds no
operating point on that commit, and the cause is not found, so the
regulator rows of the vco bench at ss and ff are not confirmed. Dropout with
5 mA of load is 124, 148 and 111 mV at tt, ss and ff against 80 mV (scratch,
schematic), because the amplifier takes the pass gate only down to 0.27 to
0.37 V. A pass device of 5600 fins a gate gives 93 mV at tt.

Divider keepers at 20 nm
------------------------

With every long device of the counters as one 20 nm gate and each keeper a
pair of SRAM gates, the ``divider`` bench at tt (``signoff sim
signoff/skirl.toml divider --corner tt -j 1``, commit 9e7d37d, schematic)
miscounted at 3.5 GHz, because the keepers of counter B held the old state
against its one-fin stages. In the same deck cut to 20 ns (scratch), four
SRAM gates a keeper gave the right counts and three did not. Every keeper
that fights a stage is now a stack of four SRAM gates in counter B and three
in counter A, whose stages have two fins.

Divider reset skew over more seeds
----------------------------------

The release run with the seed pairs 3 and 4 up to 11 and 12 at ss with
0.30 fF (``python3 benches/divider.py --release --seeds K K+1``, commit
8a93089, schematic) gave 8.87 ps of reset skew for the pair 9 and 10, over
the 5 ps limit, the same at every release. It is a delay difference between
the two output paths, and the retimer of commit cc9b02c gives the same. The
pairs 13 to 16 were not run, the device group was not found in this run, and
the judged rows on seeds 1 and 2 do not see it. The later search by block is
under Divider reset skew from the level shifter and the retimer.

Duty cycle on the 20 nm ring stage
----------------------------------

With every gate of the ring stage at 20 nm (commit 73efb16) the duty-cycle
stretch row is still missed (``signoff sim signoff/skirl.toml phases
--corner tt -j 1``, schematic). At N = 14 and N = 12 the 40 nm ring gave
3.195 and 3.295 % (CI run of commit 09db0e6), and the 20 nm ring 3.085 and
3.145 % at 0.15 fF and 3.063 and 3.132 % at 0.30 fF (commit 152081e), the
lowest figures of these runs. With the draws kept in one device group
(``python3 benches/phases.py --ratios 14 --groups G``, commit e2bb759) the
ring stages alone give 2.765 % and the phase buffers alone 1.710 %. More
parallel devices of the same fins would lower the drawn sigma without adding
area, because the draw counts only ``m``, so that was not done. The row gates nothing and
stands on ``signoff/pending`` (``duty_cycle_stretch``). The present design
gives 3.216 % at tt, at N = 12 (CI run of commit d33f94c, schematic). Its
attempts are under Duty cycle under mismatch, and the duty-cycle corrector
planned for each channel is what will meet it.

Settling run flat near lock
---------------------------

In the design review's row 26 the settling run gave about -0.05 fC a cycle
for every phase error between about -4 and +3.5 ps at tt and settled at
4.97 ps, because with a 10 ps step and no breakpoint on the divider's edges
the detector's response fell inside one step. Breakpoints 2 ps apart are now
placed from 30 ps before to 200 ps after every reference edge, to hold the
detector's reset at every corner. ``signoff sim signoff/skirl.toml loop
--corner tt -j 1`` on commit 5187ef3 gives a slope of 1.00 of Icp and 4.76 %
of model error (schematic), and at ff (commit 8d87dff) 1.01 of Icp and
4.62 %, after a stall at 15 ns on the 10 ps step and a repeat at 6 ps.

Cold start under mismatch at ss
-------------------------------

The model bench starts the loop cold with the worst seed's path shift added
to the precharge error. At ss seed 7 needs 26.1 mV more than the nominal
netlist, so the precharge lands 28.1 mV from the lock point and the
cold-start row is missed at every N (3.064 to 3.252 us, ``signoff sim
signoff/skirl.toml model --corner ss -j 1``, commit 5187ef3, model with
schematic block runs). Restarting N = 14 with only the precharge error
changed (RTL, scratch) gave 2.932 us at 5.77 mV. The row needs the precharge
within about 9 mV at every seed, or one path for calibration and lock (the
design review's row 33). Six seeds at ss and six at tt do not regulate on
one path, and the bench prints them as ``path_unregulated_seeds``.

Regulator mux and the model's pole pair
---------------------------------------

The model bench fits the regulator's response with a pole pair up to
500 MHz and stops when the fit departs by more than 3 %. With the
regulator's reference mux at 2 fins a side it stopped at ss (3.7 %,
``signoff sim signoff/skirl.toml model --corner ss`` on commit 4953872,
schematic), because the mux's on resistance and the input pair's gate form a
pole. With the mux at 8 fins a side the same AC deck fits within 1.2 %, so
the mux is now 8 fins a side.

Precharge buffer with a steering servo
--------------------------------------

In this buffer (commit cbfc70c) the servo's output pair steers one bias unit
between ``pg`` and ``pd1``, so the servo can lower the source current as
well as raise it. Static errors are those of ``vc1`` at taps 2, 4 and 6 in
mV (scratch operating points on the netlist of commit 7b4e6ab, schematic).

- Attempt 1: steering tail of eight one-fin gates, 56-fin source gave -0.56, -0.74, -1.88 at tt, -1.89, -2.46, -5.77 at ss, -0.33, -0.42, -0.93 at ff.
- Attempt 2: as 1 with the servo into ``pg`` alone gave 2.15, 3.30, 3.69 at tt, 3.32, 4.24, 1.32 at ss, 1.73, 2.61, 3.93 at ff.
- Attempt 3: as 1 with a tail of four two-fin gates and an 80-fin source gave 0.07, 0.13, 0.26 at tt, -0.30, -0.07, 0.08 at ss, 0.07, 0.08, 0.13 at ff.
- Attempt 4: attempt 3 on the startup bench at tt (commit bc87164) gave ``tap_error_mv`` 4.255 in the tap 2 window, because the servo holds ``pg`` high for about 35 ns and ``vc1`` undershoots.
- Attempt 5: ``Cs`` moved in a transient of the bias block and filter (scratch) gave -9.87 mV at 20 fF (ss), and 0.10, 1.19 and 0.05 mV at 3 fF with a one-fin steering tail, the design.

The startup bench on commit cbfc70c (``signoff sim signoff/skirl.toml
startup --corner C -j 1``, schematic) gives ``tap_error_mv`` 0.340 at tt and
1.596 at ss and 125 C, but at ff the calibration stops on a time step too
small 70 to 110 ps after ``enable`` rises. The cause is not found, so this
buffer was not taken, and the bias block kept its earlier buffer with 16
devices at 40 to 400 nm on the pending list (``bias_gate_lengths``).

Stacked pump in the noise bench's divider ripple run
----------------------------------------------------

With the pump of eight-gate stacks (branch commit ea53e91) the noise bench at
tt spent over 26 minutes in its divider ripple run without finishing
(``signoff sim signoff/skirl.toml noise --corner tt -j 1`` on commit
4953872), where the earlier pump took 255 s (scratch, schematic). The
stacked pump also doubled the pump bench, so the design kept the earlier
pump, with its 26 devices of 300 nm to 12 um on the pending list
(``charge_pump_gate_lengths``), until the ripple run starts from an
operating point.

Time-outs and a stalled seed in the CI run of af114c9
-----------------------------------------------------

In the CI run of commit af114c9 on a clean clone the noise bench ran past
its 22-minute time-out at every corner under the load of the whole run, so
every time-out was raised for a full machine from that run's wall times. The
startup bench at tt and -40 C stopped when seed 3 stalled on its time step.
That deck alone runs through with ``reltol=1e-4 abstol=1e-13`` (scratch,
schematic), so a stalled seed run is now repeated at those tolerances.
Seeds 4 to 16 at tt and -40 C did not run there, and no whole run was made
after the change.

A longer step in the loop bench's settling run
----------------------------------------------

On the settling deck at tt from the CI run of commit af114c9 (scratch,
schematic) a maximum step of 20, 30 or 40 ps outside the 2 ps breakpoints
stalls at the divider's first falling edge ("trouble with node ref"), with
trapezoidal or Gear integration. Breakpoints at a 4 ps pitch take 26 % fewer
points but move the charge slope near lock from 16.5 to 15.5 uA and the
settled error from 2.13 to 2.28 ps. The settling run keeps its 2 ps
breakpoints and its 10 ps step.

The model bench's regulator sweep at ff on another machine
----------------------------------------------------------

The landing CI run of commit 9af7db9 failed its C1 fault, because the model
bench at ff (-40 C) found no operating point for the regulator sweep at
divide by 13, and the patched copy here failed the same way (schematic). The
deck held the C1 plate by a capacitor alone, so in DC it hung on leakage and
below 0 C swept with 1 GOhm node shunts. It converged with the filter's
resistor to VCTRL and no shunts, so the regulator's DC and AC decks now hold
the loop filter and take the solvers in their normal order. On commit
2ec620a the patched copy's peaking row gave 6.24 dB at ff, a catch.

A coarser step in the divider runs
----------------------------------

The divider runs step at a fiftieth of the clock period. At 25 steps a cycle
the 3.5 GHz run stopped on "Timestep too small" at ``ph0``, whose 500 Ohm
into 20 fF is a 10 ps time constant, and at 35 steps the reset skew went
from 2.176 to 3.315 ps (divider bench of commit 9af7db9 with only the step
changed, scratch, tt, schematic), while 100 steps stay within 0.03 ps of 50.
The divider runs keep 50 steps a cycle. The ring run on a 2 ps step (commit
057a126) lowered the ring maximum by 0.165 % at ff, which moved the counter
low rise of the 1.1-times run from 10.17 to 10.47 mV, so the ring run keeps
its 1 ps step.

Shorter holds in the oscillator runs
------------------------------------

The vco bench's band runs hold each level for 4.0 ns. Moving the window
0.4 ns earlier in the stored band waveforms of the CI run of commit af114c9
(schematic) changes the frequency by up to 0.28 % at tt and 1.6 % at ss, so
the holds stay. Note that the first level, which gives ``f_low_ghz`` and the
band spans, is read while the bias and regulator still settle from
``uic``.

Pump bench run time
-------------------

The pump bench's lock and transfer runs were made cheaper by a falling-edge
tick window of -20 to +60 ps, a 100 ps step outside the windows and an
operating point search that ends after gmin stepping (commit da5e2b6), so a
lock deck takes 1751 time points in place of 2378. The attempts are scratch
runs of the lock deck of seed 1 at tt (schematic) against a 1 ps tick train.

- Attempt 1: 8 ps ticks, the spur moved 0.6 dB at -40 C and the offset 0.27 ps at 125 C.
- Attempt 2: 16 ps ticks, offset 0.2 ps and spur 1 dB from the reference at 125 C.
- Attempt 3: falling-edge window of -10 to +30 ps, stalled at 11.55 ns, 55 ps after a falling edge.
- Attempt 4: rising-edge window from -10 ps, offset 6.784 ps at -40 C, 0.35 ps from the bench's own.
- Attempt 5: rising-edge window to +110 ps, the UP pulse moved from 65.5 to 65.9 ps at 125 C.
- Attempt 6: a 100 GHz sine on an isolated 1 pF capacitor in place of the breakpoints, within 0.10 ps, but the whole bench at tt took 633 and 612 s against 521 and 516 s for commit a3afb69, and the slope departure at -40 C rose from 35.25 to 44.57 %.
- Attempt 7: oscillator gain run with 3 ns holds, Kvco fell from 24.05 to 23.59 GHz/V, because the first level had not settled.
- Attempt 8: each run started at the solver that served the run before it (commit a3afb69), the node shunts moved seeds at ff and -40 C by +1.46 to +1.60 ps.

Node shunts at -40 C
--------------------

At -40 C the default solver finds no operating point for most seeds, and the
lock runs move on to KLU with 1 GOhm node shunts (``rshunt=1e9``), which
move the figures. Seeds 9 and 10 give -0.36 and -0.05 ps on the default
solver (CI run of af114c9) and +1.41 and +1.98 ps with the shunts (signoff
sim at tt, commit a3afb69), and seed 1 gives 6.43 ps with them and 4.47 ps
with ``rshunt=1e12``. The default solver's point of seed 9 is fragile, as it
fails when the deck's ring load moves from 406.502 to 407 Ohm, and KLU
without shunts or with ``rshunt=1e12`` found no point for it (scratch),
so seeds that the default solver cannot serve at -40 C are judged with the
shunts. A solver that converges at -40 C without shunts would move most
-40 C static phase errors by about -2 ps.

Fix. The bench solves the nominal netlist's operating point once a point and
seeds every lock, transfer and current run with it (``.nodeset``), and in the
CI run of commit d33f94c every run at -40 C went through on the default
solver without shunts. With both runs seeded, seeds 1 and 2 at tt and -40 C
give +3.29 and +1.35 ps with 1 GOhm shunts and +1.47 and -0.58 ps without
them (scratch, schematic).

Noise bench run time
--------------------

The noise bench took 874 s of CPU at tt on commit 9af7db9 (signoff sim,
schematic), and the aim was 40 % of that. The bench now solves the frozen
points from one operating point, spaces the kicks a cycle apart and settles
once before the kicks (signoff sim on bdda8b3 and 9ffa62d, schematic). The
ripple runs have no shorter form that keeps their figures, so the aim is not
met. The attempts are scratch runs at tt judged against a 0.5 ps run.

- Attempt 1: kick run at 2 ps, sensitivities 1.90 rad/pC rms from the 0.5 ps run (ground) against 0.59 at 1 ps.
- Attempt 2: ring ripple run at 5 ps, ring gain 3.907 against 3.882 rad/V and no CPU saved.
- Attempt 3: ring ripple run from the settled state with 2 ns of settling, ring gain 4.162 against 3.882 rad/V, and which settling is nearer the steady state is not known.
- Attempt 4: divider ripple run at 2 ps, delay gain 207.6 against 212.7 ps/V (211.0 ps/V at 0.5 ps).

At ss the new kick spacing moved ``noise.jitter_rms_ps`` from 3.7375 to
3.7392 ps, and it is not known which spacing is nearer a single kick.

The noise bench's divider released from a uic start
---------------------------------------------------

At ff the noise bench stopped with "no edge within 150 ps after 5.008 ns"
(signoff sim on 9ffa62d, schematic), because the divider's first period was
15 oscillator cycles instead of 14. The deck released the divider 0.2 ns
after the clock started from ``uic``, so its counters left reset from no
settled state. The bench now clocks the divider for 2 ns in reset before the
release, as the loop bench does, and a scratch run of the deck at ff then
gives its first ``fdiv`` edge 1.65 ns after the release (schematic). At tt
(commit a8108fb, schematic) the delay's ripple gain moves from 212.7 to
134.7 ps/V and ``supply_tie_pp_ps`` from 1.143 to 1.413 ps (at most 8 ps),
partly through the fit of that gain to five edges.

The transistor run's last cycle at ff on a 2 ps ring fit
--------------------------------------------------------

With the loop bench's ring and divider runs on a 2 ps step, the CI run of
commit 41b4170 missed ``lock_sign_corners`` at ff with one sign error. A line
through the ten cycles' charges crosses zero at about +4.8 ps, and the tenth
cycle landed on that balance point (-0.004 fC). The rule counts a cycle
whose charge does not oppose the error from zero, so any cycle between zero
and +4.8 ps can read as wrong. The ring and divider runs are back on their
1 ps step (commit f7aeecb), and the loop bench at ff gives no sign error
(schematic). That margin is not the loop's own, because the transistor ring
runs 0.03 % below the 1 ps fit, which holds the error above the balance
point. A sign rule that judges each cycle against the loop's balance point
has not been made.

The model bench's seed pump currents at ff
------------------------------------------

The model bench at ff found no operating point for the pump current run of
seed 8 at trim 6 and 511 mV ("Timestep too small", ``signoff sim ... model
--corner ff`` on commit adcbf8e, schematic). Seeded with the nominal run's
node voltages the deck converged (20.07 uA up, 20.51 uA down), so every
seed's pump current run now starts from the nominal run's operating point at
the same trim and VCTRL, as in the pump bench.

The pump bench at ss and -40 C with the wire load doubled
---------------------------------------------------------

With the wire load doubled (``signoff sim signoff/skirl.toml pump --corner
ss --at temp=-40 --at cwire=3e-16``, commit f743c0c, schematic) the worst
seed's static phase error is 20.02 ps, over the 20 ps limit. Every seed ran
with node shunts, which add about +2 ps (Node shunts at -40 C), and the
transfer run stalled at 25.7 ns with every solver, so the run gave no row
figure. Neither cause was separated in this run. The 20 nm pump gives
17.30 ps there (The charge pump on 20 nm gates).

Precharge buffer at 20 nm gates, servo removed
----------------------------------------------

The precharge buffer, ``Nbdio`` and ``Nrt`` have 20 nm gates, and the buffer
is its fast path alone, with a two-gate output source of 168 fins a gate and
``Rbias`` at 240 kOhm. Each figure is the error of ``vc1`` against
``vlevel`` at taps 2, 4 and 6 in mV from an operating point of the bias
block alone (scratch decks on commit cf7da1a, schematic).

- Attempt 1: servo's output device removed, source of 72 fins a gate, bias diode on 200 kOhm gave -10.0, -12.9, -25.5 at tt, -17.0, -24.8, -46.7 at ss, -7.5, -8.9, -16.4 at ff.
- Attempt 2: as 1 with a 128-fin source gave -2.8, -3.2, -5.2 at tt, -4.3, -5.3, -10.4 at ss, -2.3, -2.5, -3.6 at ff.
- Attempt 3: as 2 with a servo that steers a four-unit trim tail, its pair and loads three-gate stacks gave 0.02, 0.03, 0.04 at tt, -0.33, -0.28, -0.53 at ss, 0.02, 0.02, 0.01 at ff, but no operating point at -40 C with ``precharge`` low.
- Attempt 4: as 3 with single-gate servo pair and loads gave ``tap_error_mv`` 14.406 at ss on the startup bench (not committed), because the servo rings in the tap 2 window.
- Attempt 5: as 1 with a 176-fin source (commit 0141a75) gave 0.18, 0.23, -0.06 at tt, 0.70, 0.70, -0.61 at ss, -0.06, -0.07, -0.23 at ff.
- Attempt 6: as 1 with a 168-fin source and the bias diode on 240 kOhm (commit 3c4732e) gave -0.13, -0.14, -0.46 at tt, 0.27, 0.18, -0.98 at ss, -0.31, -0.35, -0.55 at ff.

The fast path's error follows the ratio of source width to sink current, so
the servo was dropped and the source widened. Attempt 6 is the design. On
commit 3c4732e (``signoff sim signoff/skirl.toml BENCH --corner C -j 1``,
schematic) the startup bench gives ``tap_error_mv`` 0.461, 0.968 and 0.567
at tt, ss and ff against 1.114, 1.803 and 1.364 in the CI run of commit
41b4170. In the pump bench at tt and -40 C seeds 9 and 10 lose the default
solver's point and move to 1.412 and 1.982 ps with node shunts, and no
single part of the block was found to cause it (Node shunts at -40 C).

The charge pump on 20 nm gates
------------------------------

The pump of commit 7ce21f0 has every device at ``l=20n`` and no stack over
four gates. Its mirrors run in weak inversion, so matching comes from m and
the gate count, which is set by the lowest gate voltage each mirror can
stand at ff and 125 C. Each sink has its own one-gate cascode.

- Attempt 1: one cascode shared by the sinks, the DN current at trim 0 at ff and 125 C lay 3.3 % further above nominal than at trim 8, because the shared cascode's gate falls with the trim current.
- Attempt 2: replica buffer pair of one gate and 2048 fins on two-gate loads, ``rep`` 19.8 mV above VCTRL at ff and 125 C, because the load diode is not saturated, so pair and loads are four-gate stacks (+1.56 mV there).

A lock run at ss and -40 C with the wire load doubled stalled just after the
rising-edge window closed at 140 ps, so the bench holds it to 200 ps. The
pump bench on commit 8e3a9be (``signoff sim signoff/skirl.toml pump --corner
C --at temp=T -j 1``, schematic) gives a worst static phase error of
17.30 ps at ss and -40 C with 0.30 fF. The other benches at tt hold their
rows, but the noise bench's pump share rose from 0.40 to 0.63 ps (noise
bench on commit 7ce21f0, model estimates). No run has separated that cause,
and the likely one is the weak-inversion mirrors.

A step guide in the loop bench's settling run
---------------------------------------------

The settling run's 2 ps breakpoints make ngspice restart at a tenth of their
spacing after each one, so about 440 of its 895 points a reference cycle lie
near the edge. A step guide was tried in their place: six behavioural
sources, each driving a windowed sinusoid onto a 1 pF testbench capacitor,
whose charge the truncation control follows (``edge_guide`` in
``skirl/run.py``, commit 5e1e6c2). The settling run keeps its breakpoints,
because the guide stalled at ff.

- Attempt 1: 40 ps between the windows (bench at tt and ss, commit c61d3db, schematic) gave 72,152 points against 143,189 in the CI run of 41b4170, but the charge slope at ss moved by 4.9 %, over the 3 % allowed.
- Attempt 2: the same with a 0.5 ps fine window, the slope moved by 3.8 %, so the step between the windows is the cause.
- Attempt 3: 20 ps between the windows (CI decks, commit 5e1e6c2), every settling figure within 0.05 ps and 28.7 % less CPU at tt, but at ff the deck stalled at 539.04 ns ("trouble with node ref").
- Attempt 4: 10 ps between the windows at ff, stalled at 135.03 ns.

The whole bench was not run with the 20 ps step, nor at ff with any guide.

The settling run at ff with the 20 nm pump
------------------------------------------

On the design with the 20 nm pump and precharge buffer (commit 08b74ed,
``signoff sim signoff/skirl.toml loop --corner ff -j 1``, schematic) the
settling run stalled at 195 ns on its 10 ps step ("trouble with node
``ref``") and was repeated at 6 ps, in 1722 s of CPU against 1229 s in the
CI run of 41b4170. Every row holds (4.51 % of model error, no count or sign
error), and at tt and ss the 10 ps run went through. The stall was not
traced further.

The pump current over the control window at 125 C
-------------------------------------------------

The plan holds the pump current within 5 % over the control window. With
the 20 nm pump the nominal current at trim 8 moves by 4.66, 3.93 and 5.16 %
over the window at tt, ss and ff at 125 C, and by up to 6.95 % over the
trims at ff (pump bench, CI run of commit bebe725, schematic), against
3.03, 1.65 and 4.18 % in the CI run of 41b4170. At -40 C it stays within
1.1 %. A scratch probe on the pump's branch put about 3.8 points of the ff
and 125 C figure on the reference current from the bias block and about 1.4
on leakage through the off trim switches. No repair has been tried, so
there is no attempt to record, and the figure recorded here is the 5.16 %
at trim 8 at ff. The present pump moves by 5.27 % at trim 8 and 7.06 % over
the trims at ff and 125 C (CI run of commit d33f94c, schematic). It is not a
specification row, but it stands on ``signoff/pending`` as
``pump_window_error``.

Precharge buffer offset under mismatch
--------------------------------------

The precharge must land C1 within 3 mV of the lock point, but no bench ran
the buffer under mismatch. Scratch operating points of the bias block at
tap 4 and tt over seeds 1 to 16 (schematic) put its offset at about 43 mV,
because each side of the input pair is one device line and draws the whole
15 mV, and 32 one-fin units a side moved the static error to -7 to -25 mV.
The fault was put on the pending list (``precharge_buffer_mismatch``), and
its repair is under Precharge buffer of parallel units.

The ring load's fit in the model bench's path sweep
---------------------------------------------------

In the CI run of commit bebe725 the C1 fault stopped the model bench at tt,
because a Newton iterate put VREG at about 2.5e201 V and the square in the
behavioural ring load's fit overflowed, so the fault counted as missed
although it was caught at ss and ff. The fit's argument is now held to 0 to
1 V in the model bench's regulator decks (commit b4326ea). A faults run on
commit c2590aa was stopped after about ten minutes, when the patched model
bench had given 4.97 dB at tt, and no whole run of the faults on the
repaired deck was made.

Model bench sweep steps
-----------------------

On the model bench's decks of the CI run of commit bebe725 (schematic), a
4 mV step in place of 2 mV in the regulator and path sweeps moved the lock
VCTRL by at most 0.55 uV and changed no seed between regulating and not, so
it is kept. Stopping the regulator's AC run at 500 MHz saved no CPU and
moved the fitted pole by up to 0.26 %, because ngspice spreads the points
evenly between the new ends, so it was refused.

Maximum steps of the noise bench's transients
---------------------------------------------

Each transient of the noise bench's CI run of commit bebe725 at tt was run
again alone at other steps (schematic). At 2 ps the kick run's ISF rms from
ground moved by 2.3 % from 1 ps, while at 1.5 ps it lies within 0.8 % of
0.7 ps, so the still and kick runs run at 1.5 ps. The ring ripple run takes
5 ps and the divider runs and probe 2 ps. The whole bench on commit bf798d7
(``signoff sim signoff/skirl.toml noise --corner C -j 1``, schematic) gives
``jitter_rms_ps`` 3.0370, 3.7758 and 2.3046 at tt, ss and ff against
3.0360, 3.7768 and 2.3048 in the CI run (model estimates), with
``cpu_total_s`` 657.6 against 1378.0 at tt on a more lightly loaded machine.

Coarser steps in the divider and oscillator benches
---------------------------------------------------

On the netlists of the CI run of commit bebe725 (schematic), the release
deck of ``divider_release`` at tt gave 2.206, 2.176, 1.760, 2.213 and
1.375 ps of skew at 100, 50, 40, 33.3 and 30 steps a cycle, so the skew does
not converge on a coarser step and the divider runs keep 50 steps. The ring
run keeps its 1 ps step, because 2 ps lowered the ring figure by 0.17 % at ff
(commit acb458e). Note that the ring figure moves by 1 to 3 % when its
window is put 0.5 ns earlier, because VREG still wanders on the clamp. The
vco ripple run keeps its 10 ps step, because 20 ps raised the control gains
by up to 0.12 dB at ff.

Pump bench ticks outside the charge windows
-------------------------------------------

In the CI run of commit bebe725 the pump bench took 758 to 993 s of
simulation CPU at each point, nearly every time point set by the tick train.
The bench now keeps its 4 ps ticks only where the charge flows and 40 ps
before each measured edge, every second tick elsewhere, and a 200 ps step
between the windows (commit 4314ea5). The attempts are scratch runs of the
lock deck of seed 13 at ss and -40 C (schematic), whose reference gives
15.867 ps.

- Attempt 1: 6 ps and 8 ps ticks gave 14.952 and 16.754 ps, because the dense ticks leave the edges' grid.
- Attempt 2: 16 ps ticks outside the charge windows gave 15.867 ps, but the transfer run stalled at 71.565 ns ("trouble with node enable").
- Attempt 3: 8 ps ticks outside the charge windows at all six points (signoff sim, commit f759734), the slope departure at tt and -40 C rose from 14.90 to 16.26 %.
- Attempt 4: ring run at 4 ps, its ring load let the default solver serve seeds 4 and 14 at tt and -40 C, whose offsets moved from 5.921 and 5.461 ps to 3.893 and 3.575 ps (commit c4f30e6).

The bench on commit 4314ea5 (signoff sim -j 1, schematic) moved no offset by
more than 0.004 ps and took 808 s at ss and -40 C against 993 s in CI. If you
change the ring run, expect some -40 C offsets to move by the node shunts'
share, because the ring load decides which seeds the default solver serves.

Run time of the loop bench
--------------------------

In the CI run of commit bebe725 the loop bench took 2642 s of CPU at tt and
2961 s at ff, and at ff about 500 s more in a settling run that stalled on
its 10 ps step 15 ps after a falling reference edge. The settling run now
has a breakpoint every 10 ps from 25 to 65 ps after each falling edge, and
the transistor and probe runs step at 3 ps. On commit 04d26cf (``signoff
sim signoff/skirl.toml loop --corner C -j 1``, schematic) the bench took
1838 and 1862 s at tt and ff, and ``model_error_pct`` at ff rose from 4.507
to 5.496 %, because the CI figure came from the 6 ps repeat. Every corner
now judges it at the same 10 ps step.

- Attempt 1: transistor run at 4 ps gave 11,292 points in place of 22,429, but its ten cycles held 30 to 35 ps of phase error, because the ring on a 4 ps step runs slower than the 1 ps fit.
- Attempt 2: tick window ending 150 ps after the reference edge, the first cycles moved by up to 1.56 ps at tt, and at ss the pump current near lock lasts until 152 ps.
- Attempt 3: 20 ps step between the windows, stalled at 5.17 ns at tt and ff ("trouble with node ref").

The settling run's breakpoints and the flow's threads
-----------------------------------------------------

Each breakpoint of the settling run costs about four time points, because
ngspice cuts the step to a tenth of the gap to the next breakpoint and then
doubles it (loop bench at tt in the CI run of bebe725). Ticks every 4 ps
(the deck alone at tt, schematic) moved the charge slope from 0.9867 to
1.0309, and a 20 or 40 ps step outside the windows stopped at 5.22 ns
("trouble with node ref"), so the 2 ps ticks and the 10 ps step were kept.
The flow bench with one thread in place of four (main at 6628e30, ``python3
flow/run.py``) was stopped with the detailed router still running after 14
minutes, where the CI run's router took 14 minutes on four threads, so the
flow keeps four threads.

Pump bench solver order by corner and temperature
-------------------------------------------------

At -40 C the pump bench's failed operating-point attempts took 15 to 29 %
of its CPU (``cpu_failed_s``, ``signoff sim signoff/skirl.toml pump
--corner C --at temp=T -j 1`` on commit 69547e7, schematic). The bench now
orders its solvers by corner and temperature (commit b98f49a). At ss and
-40 C every run starts at KLU and node shunts, since the default solver
served none there, and at 125 C at KLU without shunts. At tt and ff at
-40 C the order is unchanged, because the default solver serves some seeds
there. No offset moved by more than 0.004 ps, and the six points took
1538 s against 1717 s.

- Attempt 1: no direct Newton iteration (``optran 0 1 0 0 1u 0``), nothing saved, and VREG at time zero moved by 4 nV.
- Attempt 2: every node of seed 2's lock deck seeded from seed 1's operating point, it would save about 15 s a 125 C point, and the offset moved from -2.2302 to -2.2253 ps.
- Attempt 3: KLU without shunts first at -40 C, it fails for the decks that the default solver serves.

Flow run time
-------------

On commit 69547e7 (``signoff sim signoff/skirl.toml flow --out
build/f-base``, four threads) the flow took 401 s of wall time and 938 s of
CPU, 214 s and 681 s of them in the detailed router, whose first two
iterations cost about 3.3 to 4 CPU-minutes whatever the core area and
routing layers (MAX_ROUTING_LAYER = M5 took 409 s). Each change below was
run once with ``python3 flow/run.py`` on a copy of the tree (wall and CPU).

- Attempt 1: OMP_WAIT_POLICY = PASSIVE gave 423 s and 948 s, the same routing, and idle placement threads no longer spin.
- Attempt 2: CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 gave 386 s and 885 s.
- Attempt 3: CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2 gave 337 s and 754 s, with pin access at 2 to 4 s in place of 16 s.
- Attempt 4: as 3 with SKIP_REPORT_METRICS = 1 and OMP_WAIT_POLICY = PASSIVE gave 315 s and 763 s.

The flow now takes attempt 4 (commit 6d8bf71), and ``signoff sim
signoff/skirl.toml flow --out build/f-pad2`` on that commit took 339 s and
793 s, with 0 violations and 9.069 ps of setup and 22.18 ps of hold slack.
The planted hold fault still misses its row (-0.2268 ns). The effect of
sleeping threads on a full CI machine was not measured.

A step guide after the settling run's first edges
-------------------------------------------------

The settling run keeps its 2 ps breakpoints around the first 20 reference
edges, and after them the step guide of A step guide in the loop bench's
settling run holds the step near 0.6 ps from 30 ps before to 200 ps after
every edge.

- Attempt 1: guide windows of 5e1e6c2 with the falling breakpoints and a 20 ps step (bench on 8445417), the model error at ff fell by 1.18 points, over a twentieth of its margin (0.73).
- Attempt 2: breakpoints on 20 edges, then a 0.8 ps guide (bench on 385b1ba), the charge slope at ff rose by 0.0090, over the 0.0074 of a twentieth of its margin.

With the 0.6 ps guide (``signoff sim signoff/skirl.toml loop --corner C -j
1`` on commit 23088d0, schematic) every figure moved by less than a
twentieth of its margin, and the points fell by 14.9 % at every corner. The
doubled wire load, the temperature ends and ``make lock-long`` were not run
on the guide.

Run time of the noise and divider benches
-----------------------------------------

The noise bench at tt on commit 33de3b7 (``signoff sim signoff/skirl.toml
noise --corner tt -j 1``, schematic) took 348 s, each transient set by its
maximum step. The divider probe and ripple run now share one release and
start from its node state through an operating point that holds every
saved node, because a start under ``uic`` made the nodes jump (delay gain
117.8 against 127.3 ps/V). Every CI figure then holds but the ff supply TIE
(1.0017 against 1.0061 ps) and the tt delay noise (139.8 against 139.7 fs).
The divider bench was not cut, because every part of each run is judged or
printed, and a clock without breakpoints at its corners moved the reset
skews from 2.176 to 2.608 ps (release run at tt, scratch).

Falling-edge ticks of the pump bench at the doubled wire load
-------------------------------------------------------------

The transfer run at ss and -40 C with 0.30 fF does find its operating point.
With KLU and node shunts it stops on its time step at 35.573 ns ("trouble
with node ``enable``"), and "Transient op failed" came from the last
solver's log, which the bench leaves. The stop lies 13 ps after the
falling-edge tick window has closed, while the detector's master latch
(``xpfd.um``) is setting, which takes 100 ps to 98 % at 0.30 fF against
86 ps at 0.15 fF (scratch, schematic). The window now closes 40 ps later for
each 0.15 fF of wire load above 0.15 fF (``fall_window`` in
``benches/pump.py``, commit 01452ae). The bench on 01452ae (``signoff sim
signoff/skirl.toml pump --corner C --at temp=T --at cwire=3e-16 -j 1``,
schematic) gives at ss and -40 C a worst seed of 17.297 ps and a transfer
offset of 5.503 ps, and the 0.15 fF points keep every figure.

Model, model_response and vco bench run time
--------------------------------------------

Each bench was run whole (``signoff sim signoff/skirl.toml BENCH --corner C
-j 1``, schematic, model figures from the model and RTL) on commit de6a057
and on the changed tree. The model bench ran a ring at tap 4 in every band,
although the logic's search uses only the bands it counts and band 3. The
bench now measures band 3 first, a cold start that runs in a band without
its ring run measures that band and starts again, and cocotb's assertion
rewriting is limited to the test module. The model bench
took 166, 175 and 190 s at tt, ss and ff against 244, 233 and 247 s, with
every printed figure the same (commit 5eaaba7). The vco bench solves its
small-signal operating point once for every load's deck (commit 6bf1565).
The model_response bench was not changed, because every run feeds a
figure.

The regulator preset sweep and the noise bench's corner
-------------------------------------------------------

The regulator's DC sweep for the VCTRL preset moved into the corner of
``skirl/corner.py`` as a method ``converged``, but the noise bench's corner
already had a ``converged`` method with another signature, so the bench
stopped with a type error (``signoff sim signoff/skirl.toml noise --corner
C --at cwire=3e-16 -j 1`` on commit dab8b73). The method is now
``solved_table``, and ``tests/test_noisebench.py`` takes the preset through
both corners.

Precharge buffer of parallel units
----------------------------------

The precharge buffer's input pair and load were one device line a side, so
over seeds 1 to 16 C1 landed with a sigma of 21.8 mV from its level (tap 4
at tt, scratch operating points, schematic of commit a105011), 19.5 mV of it
from the input pair. A gate line of an eight-gate stack draws eight
thresholds, so the input stage is an eight-gate pair on resistor loads,
followed by a replica stage. Each attempt is a scratch run over seeds 1 to
16 (schematic), and a figure is C1 less vlevel.

- Attempt 1: eight-gate pair of 412 units on 3.3 kOhm, replica stage on a 1 kOhm Rpl, sigma 0.75 mV at tt, but nominal down to -7.74 mV at ss and 44 to 52 degrees of margin.
- Attempt 2: as 1 with Rpl at 10 kOhm gave 47 to 52 degrees with the precharge ladder, whose resistance puts a pole near 6 MHz.
- Attempt 3: ladder at a thirtieth of its resistance with 0.3 pF on vlevel, worst abs(mean) + 3 sigma 2.78 mV (ff, 125 C, tap 6).
- Attempt 4: as 3 with 560 units in the first pair, 108 of 198 runs found no operating point with precharge low at -40 C, because stacks that idle with every channel off hold their inner nodes by leakage alone.
- Attempt 5: as 4 with one tail unit of each stage always on and the ladder on while enabled gave 198 of 198 operating points with precharge low, and worst abs(mean) + 3 sigma 1.82 mV (ss, 125 C, tap 2).

The design is attempt 5 with a 186-unit source. The vco bench's seeds then
left the input pair out of balance at ff, so it now seeds C1 at VCTRL.

Mutant context after the start-up waits were cut
------------------------------------------------

``tests/mutants/release_timeout_4000_cycles.patch`` changes one line of
``rtl/skirl_pkg.sv``, and its context held the ``KVCO_STEP_SETTLE_CYCLES``
and ``PRECHARGE_CYCLES`` lines. Once those waits were cut, ``patch --dry-run
-p1`` failed on its only hunk, so ``make mutants`` would have reported the
mutant as not run. The hunk was made again against the new package (commit
46a03c0), and every mutant applies.

A miscount case that crashed on a stale loss of lock
----------------------------------------------------

In ``make mutants`` on commit 46a03c0, under ``fdiv_sampled_on_rising_edge``
the case ``fdiv_one_edge_over`` stopped on a TypeError. The mutant had
already set the sticky STATUS.loss_of_lock, so the wait returned before any
sample after ``fdiv`` was forced. The window check of that case and of
``fdiv_stopped_in_lock`` now fails when no later sample shows the loss
(commit 63d6879). On 63d6879 all six mutants were caught, and the logic
bench without a mutant met both rows.

Vco deck's tap ladder charging into the precharge buffer's input pair
---------------------------------------------------------------------

``make plant-table`` on commit f231965 ran the vco bench at tt, which
stopped with ``response has not settled by 1.26e-08 s``. The vco deck ties
vlevel to vtap and starts from ``uic``, and vlevel carries the precharge
buffer's input pair of 4480 gates a side, which the tap ladder charges from
0 V. The make target writes the plant table whatever signoff returns, so
``tests/cases/plant_tt.toml`` (commit cba9f37) carried the error (2.163 GHz
against 2.513 GHz at band 3). Every deck that holds precharge low now ties
vlevel to C1 (commit 7a30137), and the vco bench gave the figures of the CI
run of commit eba4099 within a few digits. The plant table and its
generator's test inputs were generated again from those runs.

Lock flag ahead of the settling at ss
-------------------------------------

The phase error must stay within 20 ps of its settled value from the lock
flag on. ``signoff sim signoff/skirl.toml model --corner ss`` on commit
f231965, with the start-up waits cut, gave a settling of 0.900 to 0.932 us
after release (model), while the flag came 0.904 us after release. The row
still holds. With the cut the precharge lands below the lock point (-4.56
to -5.42 mV at release against +3.90 to +4.44 mV on commit 92225fb), from
where the loop settles more slowly. No repair was made, because the wait is
a constant of the logic. The flag must come at least 0.932 us after release
at ss, about seven cycles more than the present wait gives.

The logic bench's rule on the regenerated plant table
-----------------------------------------------------

With the plant table generated again and the acquisition wait at 184 cycles
(commit 5288c39), the logic bench failed ``nsel_while_running`` (RTL),
because after the write of N = 12 the logic chose band 3 with trim 7 and the
rule allowed trim 6 alone. Band 3's counts are 147.209 (tap 2) and 229.161
(tap 6), so dcount is 82 or 81 as the counts round, and 98.25 x 12 / 81
rounds to trim 7. The rule now takes every rounding of each count on its own
(``tb/driver.py``), and ``tests/test_plant.py`` has a case with these counts
that fails on the old rule.

CI run time after the 20 nm conversion
--------------------------------------

The CI run of commit 9b096f9 on a clean clone with an empty HOME ended in
``SIGNOFF PASS`` and took 80 minutes on an 8-core machine (spec 3971 s,
faults 775 s), against the 45 minutes that the project asks. Each time point
of the 20 nm stacks costs about three times as much (the tt settling run
took 1471 s against 470 s on commit 23088d0 for the same points), and at ff
the settling run stalled at 10 and 6 ps and ran at 4 ps in 2435 s.

- Attempt 1: a step ladder of 10, 9, 8, 6 and 4 ps for the settling run (``SETTLE_STEPS`` in ``skirl/corner.py``), the CI run of commit c436446 took 90 minutes (spec 3543 s, faults 1806 s), because the tied-prescaler fault ran the whole ``divider_release`` bench at every corner.
- Attempt 2: the instance run of seeds 1 to 32 in a bench of its own, ``divider_instances`` (commit dca3eef), the CI run of commit d9061e7 took 72 minutes (spec 3674 s, faults 640 s).
- Attempt 3: each deck's step and starting point from a study of the deck (Bench CPU against the CPU budget), the CI run of commit d33f94c on a clean clone with an empty HOME took 29 minutes on 8 cores (spec 1388 s, faults 352 s) and 11,565 s of CPU.

The runs of a7cfbdd and fc7f2aa took 32 and 33 minutes. The time is met,
and ``ci_run_time`` has left ``signoff/pending``.

The model against the whole PLL on transistors
----------------------------------------------

A shortened ``make lock-long`` was made at tt as a scratch run with the loop
bench's own functions on commit 89b00f9 (the whole PLL on transistors from
the settled state, 28 reference cycles, schematic). The continuous-time
model lay 5.39 % of the step from the settling run (``model_error_pct``) and
5.24 % from the 28-cycle run. The detector delivers its charge within the
pulse, so the model now delivers each cycle's charge at its reference edge
(``Loop.cycle_errors``). The transistor ring starts 0.0582 % slow because of
the run's 3 ps maximum step, so the model starts each run at its own drift.
With both the model lies 2.23 % from the settling run and 2.35 % from the
28-cycle run. The loop bench was not run again, neither bench ran at ss or
ff with the repair, and both runs predate the repairs of the static phase
error and the reset skew, so they must be made again. The 150-cycle ``make
lock-long`` run on commit 41af633 lies within 2.90 % of the step from the
model (``doc/lock_long.txt``, schematic, model) and settles 1.5 ps above the
settling run's zero-charge error, which is the detector offset that the
model still does not take. That run predates the eight-gate replica buffer
(commit 801d995).

Static phase error at three sigma
---------------------------------

The static phase error was met on the worst of seeds 1 to 16 (15.87 ps at
ss and -40 C) but not at three sigma, where a mean of +4.61 ps and a sigma
of 7.29 ps gave 26.5 ps. Drawing one block at a time (scratch lock runs on
commit 89b00f9, KLU and node shunts, schematic) gave 7.40 ps of sigma for
the pump alone and 6.31 ps for its NMOS steering pair (Nstdn, Nstdr), which
runs below threshold as a cascode, so its source node follows each device's
own threshold and steps at every switching. With the wire load doubled, the
same draws on the pump of attempt 1 put the sigma in the replica buffer
(4.12 ps) and the steering pair (3.62 ps).

- Attempt 1: the NMOS steering pair and Nrnst as one-fin lines at twice the fins (commit d5dba6c) gave 17.77, 18.17 and 18.15 ps over the judging seeds 17 to 32 at tt, ss and ff and -40 C (``signoff sim signoff/skirl.toml pump --corner C --at temp=T``, schematic), but 21.26 ps at ss and -40 C with the wire load doubled.
- Attempt 2: the replica buffer's pair and mirror loads as eight-gate stacks of 512 and 384 one-fin lines (commit 801d995), buffer offset sigma 0.42 mV in place of 0.93 mV.

On commit 801d995 the pump bench meets the row at every point over the
judging seeds (``signoff sim signoff/skirl.toml pump --corner C --at
temp=-40,125``, with and without ``--at cwire=3e-16``, schematic), at worst
15.42 ps at tt and -40 C with 0.30 fF, a margin larger than the 18 % by
which a sigma from sixteen draws is known. The judging seeds were not used
to choose the buffer. Not run: every other bench with the new buffer, which
puts 74 to 106 fF of gate on VCTRL against 24 to 35 fF, and the whole
``signoff run``.

Divider reset skew from the level shifter and the retimer
---------------------------------------------------------

The release run over the seed pairs 1 and 2 to 15 and 16 at ss gave up to
5.42 ps of reset skew (pair 13 and 14, over the 5 ps limit), the same at
every release, so the skew is a static delay difference between the two
instances' output paths. With the draws in one block at a time (``python3
benches/divider.py --release --seeds 13 14 --draw BLOCK``, circuits of
commit 89b00f9, schematic) the level shifter alone gave 5.801 to 5.825 ps,
most of it from its four input inverter devices, and the retimer 0.415 to
0.444 ps. Each of these devices was one two-fin line, which draws the whole
15 mV. Each attempt is a scratch instance run on seeds 1 to 16 at ss
(schematic) and gives the release delay's sigma, its 3 sqrt(2) multiple and
the worst of the eight pairs, against 1.808 ps and 7.67 ps before.

- Attempt 1: level shifter inputs as four one-fin units each, clock driver and dummy as 4 and 3 units gave 1.182 ps, 5.02 ps, worst pair 2.39 ps.
- Attempt 2: as 1 with the inputs as two units, the gate area as before gave 1.381 ps, 5.86 ps, worst pair 3.55 ps.
- Attempt 3: inputs as six units, keepers as three, driver and dummy as 8 and 6 gave 1.111 ps, 4.71 ps, worst pair 2.68 ps.
- Attempt 4: as 1, with the retimer's output flip-flop, inverter and NOR as units of twice their fins gave 0.817 ps, 3.47 ps, worst pair 2.42 ps.
- Attempt 5: as 3, with the retimer as in 4 gave 0.643 ps, 2.73 ps, worst pair 1.95 ps.
- Attempt 6: as 4, with the retimer units at three times their fins gave 0.727 ps, 3.08 ps, worst pair 2.10 ps.

The design is attempt 4 (commit 839696b), because attempts 5 and 6 gain less
than the 18 % by which a sigma from sixteen draws is known. The best figure
is attempt 5's 0.643 ps on the design seeds, which has not run the judging
seeds. With attempt 4 the ``divider_release`` bench (``signoff sim
signoff/skirl.toml divider_release`` on commit 4309b23, schematic) gives
``reset_skew_3sigma`` of 4.611 ps at tt, 6.332 ps at ss and 5.006 ps at ff
against 5 ps, because the judging seeds carry a wider spread of the same
static delay. They were not used to choose among the attempts. The limit is
missed at ss and ff, and the row stands on ``signoff/pending`` with the
cause found. The present design gives 4.612, 6.336 and 5.010 ps at tt, ss and
ff (``divider_instances`` bench in the CI run of commit d33f94c, schematic). The two-instance run's first assertion now waits three cycles
more, so that a late instance (as with the tied prescaler fault) still shows
its planned edges and the fault is caught.

Bench CPU against the CPU budget
--------------------------------

The clean-clone CI run of d800c86 took 53 minutes on 8 cores and about
19,000 s of CPU, against the 45 minutes that ``ci_run_time`` allows and the
30 that CI aims at. Measured part by part on commit 172498f (``signoff
sim``, schematic), the time went into failed operating-point searches (the
pump lock runs at -40 C), one deck of 32 instances in ``divider_instances``,
where a device costs about 1.9 times as much as in a deck of one, and steps
finer than the figures need. Each deck was studied at its step, at half and
at twice it, at every corner where the figure can move, and takes the
largest step within the figure's tolerance. The pump bench seeds its runs
from the nominal operating point, the divider benches run one instance a
deck, and every bench prints ``cpu_total_s`` for the datasheet's Bench CPU
table. The run that shows it is attempt 3 of CI run time after the 20 nm
conversion. These attempts moved a figure past its tolerance:

- ``loop``, 40 ps maximum step after the ticked edges, the first cycle's charge at ff moved by 0.115 fC.
- ``loop``, step guide at 2.4 ps, the charge slope moved by 6 % at ff.
- ``loop``, stop at 600 ns, ``lock_phase_error_ps`` moved by +0.18 ps at tt, because the loop is still settling.
- ``loop``, transistor run at 6 ps, the ring runs 0.09 % slow and the error grows instead of pulling in.
- ``loop``, ring and divider runs at 3 ps, one sign error at tt and at ff (Transistor run's sign row and its time step).
- ``pump``, 8 ps ticks in the charge windows, seed 13 moved by +0.43 ps and one spur by 1.5 dB.
- ``pump``, no settling cycle before the measured ones, the offset fit fails its linearity check.
- ``divider_instances``, 25 steps a cycle, every delay moved by +1.7 to +1.9 ps.
- ``divider_instances``, release on the third clock cycle, one counter was not yet in its reset state.
- ``noise``, ISF runs at 3 ps, ``jitter_rms_ps`` moved by +3.3 % at ff.
- ``noise``, 2 ps step guide in the divider ripple run, ``supply_tie_pp_ps`` moved by +2.6 % at ff.
- ``startup_seeds``, seed runs stopped at 140 ns, ``path_difference_3sigma_mv`` moved from 0.021 to 0.113 mV at tt and -40 C.
- ``startup``, calibration run at 0.4 ns, the Kvco window's tap error moved by 0.23 mV at ff.
- ``flow``, one thread in place of four, the detailed router took 596 s of CPU against 562 s, with the same figures.
- ``vco``, no cut found, because the band holds at ss and 125 C have not settled by the end of their 4 ns.

Transistor run's sign row and its time step
-------------------------------------------

The loop bench's transistor run holds ``lock_sign_errors`` at 0 at every
corner on its 3 ps maximum step, which is the best figure. A scratch rerun
of the tt transistor deck of commit 172498f at 1.5 ps, on the reference
edges of the 3 ps probe run, gave 2 sign errors. At 1.5 ps the ring runs
faster, the phase error falls from 26.4 to 0.9 ps over the ten cycles
against 28.6 to 11.1 ps at 3 ps, and the cycle charge crosses zero near
2.3 ps, inside the detector's own offset. The row takes the sign of the
charge against the sign of the phase error, not against the detector's
zero-charge point, so its margin comes from the run still being 11 ps or
more from lock at its tenth cycle.

- Attempt 1: ring and divider runs of the loop bench at 3 ps in place of 1 ps (``signoff sim signoff/skirl.toml loop`` on a branch of commit d33f94c, schematic), one sign error at tt and one at ff, with cycle 8 at tt at +1.0 ps and -0.03 fC, so the loop pulls towards the detector's zero-charge point, about +2 ps on transistors. Not kept.

Not mended. A whole transistor run at 1.5 ps with its own probe at every
corner (about 490 s of CPU a corner for the lock run alone) has not been
made, and it would show the row's converged figure. The row stands on
``signoff/pending`` as ``lock_sign_step``.

Bench figures that are not converged in their steps
---------------------------------------------------

These were found while the benches' steps were studied, and are not mended.

- ``divider_instances``: at 100 steps a cycle in place of 50 the delays of seeds 1 to 4 moved by -1.1 to -1.4 ps and the skew of pair 1/2 by 0.29 ps at tt (scratch, schematic), so every reset skew figure carries a few tenths of a ps of integration error.
- ``divider``: ``ring_max_ghz`` is read while the regulator still rings (VREG 0.603, 0.521, 0.571 and 0.554 V at 1.75, 3.0, 4.25 and 5.0 ns at tt), so the 1.1-times clock sits about 0.4 % from where a settled run would put it.
- ``startup_seeds``: VREG less VCTRL rings by about 0.05 mV with trap integration at the 0.5 ns step, more than the path difference itself (0.01 to 0.03 mV), so that figure is mostly numerical. The row holds 3 mV with a wide margin.
- ``vco``: the band holds at ss and 125 C have not settled by the end of their 4 ns, and a window 0.4 ns earlier moves the frequencies by 0.15 to 0.20 %.
- ``noise``: at ff the pump noise run's operating point takes about 16 s in place of about 4 s, because VCTRL moved by 0.18 mV with the 3 ps ring runs.

Wire-load study marked with uncommitted changes
-----------------------------------------------

``make wires`` on commit 591ee96 marked every one of its 48 runs "with
uncommitted changes", because ``make lock-long`` ran in the same tree at the
same time and had already rewritten ``doc/lock_long.txt``, which it records
through ``tee`` from its first line. ``git status`` in that tree after both
runs listed only ``doc/lock_long.txt`` and the study's own
``doc/wire_loads.rst``, so the netlists and benches were those of the commit.
Run a recorded target in a tree of its own when another one runs.

Lock over a drift after calibration
-----------------------------------

The datasheet said nothing of how far supply and temperature may move after
a calibration. Ring runs on the transistor oscillator at typical process
(bias, ladder, regulator on its taps, the ring with its eight buffers into
20 fF, the divider's and the dummy level shifters as loads), made outside the
benches and not recorded in the project, showed that a band calibrated at
-40 C and the top of the supply range for 3.0 or 3.5 GHz does not reach that
frequency at 125 C and the bottom of the range, with VREG on its clamp. The
loop then rails, loses lock and calibrates again. The same move held for
3.25 GHz, just below the clamp, and every move to either end held from a
calibration at 25 C and 0.7 V. The taps and the clamp are fractions of VDD
(tap 7 is 0.792 VDD), while the ring needs a fixed VREG for a given frequency
and more of it hot, so a fall of the rail over its whole range takes about
two tap steps of headroom on its own. No requirement asks for lock over such
a drift, and the loop recovers by itself. The datasheet now says how far a
calibration holds and that you can start one by writing CTRL, and lists the
case as failing under What was run and what was not. No bench runs it.

Jitter and supply TIE rows without their N
------------------------------------------

The results tables of the README and the datasheet gave the integrated
jitter and the closed-loop TIE for 10 mV of rail ripple as the worst of the
bench's cases at each corner and named no N, while the noise bench runs at
N = 14 alone. The 4.108 ps at ss against 8 ps (CI run of commit 054f280, model on
transistor ripple runs) then read as a figure of 3.0 GHz too. A sinusoidal FM of peak df at fm
gives df / (pi fm f0) of TIE pk-pk, so the same FM is a larger TIE at a lower
f0, and at N = 12 the ring runs in another band with its own ripple gain. An
estimate from ring runs outside the benches, not recorded in the project,
put ss at N = 12 inside the row with much less margin than the figure at
N = 14 suggests. ``doc/results.py`` now reads the ratio that the loop and
noise benches print and names it in each of their rows, the noise bench's
section names N = 14, and What was run and what was not says that N = 12 and
13 were not run.
