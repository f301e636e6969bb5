Skirl datasheet
===============

Skirl is an integer-N charge-pump PLL that multiplies a 250 MHz reference by
N = 12, 13 or 14 and delivers eight phases, 45 degrees apart, at 3.0, 3.25 or
3.5 GHz. A tri-state detector drives a current-steering pump with a 4-bit
trim into a passive second-order filter. The filter voltage VCTRL sets a
PMOS-pass regulator whose output VREG supplies a four-stage pseudo-differential
ring with a 3-bit capacitor bank, and each of the eight ring nodes drives an
inverter buffer into its 20 fF slice load. The feedback divider is a 4/5 TSPC
prescaler with counters A and B (N = 4 NA + NB, NA = 3, NB = 0 to 2). Its
terminal count and load pulse form one registered signal, which a flip-flop on
the level-shifted oscillator retimes. The detector and the divider are released together
on one reference edge.

Using Skirl
-----------

You supply ``vdd`` (0.7 V within 5 %) and a 250 MHz reference on ``ref``,
and tie the start-up logic ``skirl_logic`` to the analog block as the port
tables below show. The oscillator's supply VREG is made inside from ``vdd``,
so no pin or decoupling of your own is needed for it. Each phase output
drives one slice load of 20 fF, and a different load moves the duty cycle,
the phase spacing and the ring's frequency range.

To start the PLL, release ``rst_n``, write the divide ratio to NSEL and then
write CTRL with enable and start. The logic searches the band, measures
Kvco, sets the pump trim, precharges the filter to the lock point and closes
the loop. Wait for STATUS.ready and then for STATUS.lock, which comes 2.69
to 2.92 us after the write over the corners and N (``model`` bench in the CI
run of commit 09db0e6, the logic's RTL with the model). If several
instances must be released together, drive every ``sync_in`` with the AND of
every ``ready``. To change N, write NSEL again and wait for STATUS.lock. A
STATUS.cal_fail or STATUS.lock_fail leaves the loop open with ``ready``
high, and you start again by writing CTRL.

The reference is taken as noiseless in every jitter figure, so you must add
your reference's own phase noise as it passes through the loop's 7 to 13 MHz
bandwidth. When the reference stops, the logic holds the detector within
about 20 ns and recalibrates once the reference returns.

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
areas. Mismatch is a 15 mV threshold offset drawn from fixed seeds 1 to 16,
with sigma 15 mV / sqrt(m) on an instance with multiplier m, applied where a
bench says so.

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
     - Ladder tap at VDD x (0.54 + 0.036 code). With ``cal`` high the
       regulator follows the tap instead of VCTRL
   * - ``precharge``, ``fine[2:0]``
     - in
     - VDD
     - Buffer drives C1 and VCTRL to the level VDD x (0.54 + 0.036 (code +
       fine / 8)). The regulator's reference takes the tap alone
   * - ``na[1:0]``, ``nb[1:0]``
     - in
     - VDD
     - Divider parallel port, N = 4 NA + NB (NA must be 3)
   * - ``div_rst_n``
     - in
     - VDD
     - Low holds divider and detector. Both are released on the next
       rising ``ref`` edge
   * - ``fdiv``
     - out
     - VDD
     - Retimed divider output
   * - ``fcount``
     - out
     - VDD
     - Prescaler output. It runs at f/4 while ``div_rst_n`` is low, whatever
       NB holds, and whenever NB = 0

The start-up logic ``skirl_logic`` drives every input above but ``ref`` and
``vdd``, and reads ``fdiv`` and ``fcount``. Its own ports are these. Every
output is driven from a flip-flop.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - The 250 MHz reference (``ref`` is a keyword of SystemVerilog)
   * - ``rst_n``
     - in
     - Asynchronous reset, active low, released on ``ref_clk``
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[4:0]``, ``pwdata[31:0]``,
       ``prdata[31:0]``, ``pready``, ``pslverr``
     - APB
     - Register port on ``ref_clk``
   * - ``fcount``, ``fdiv``
     - in
     - From the divider
   * - ``ready``
     - out
     - Calibration of this instance has ended, passed or failed
   * - ``sync_in``
     - in
     - Common release, the AND of every instance's ``ready``
   * - ``enable``, ``cal``, ``precharge``, ``regcode[2:0]``, ``fine[2:0]``,
       ``band[2:0]``, ``trim[3:0]``, ``na[1:0]``, ``nb[1:0]``, ``div_rst_n``
     - out
     - To the analog block

Start-up and calibration
------------------------

The start-up logic (``rtl/``, top ``skirl_logic``) runs on the reference and
drives every code input of the analog block. After reset you set NSEL, then
write CTRL with enable and start, and the logic calibrates the loop and
closes it. It raises ``ready`` when calibration has ended, passed or failed,
and sets STATUS.lock once the loop has locked. The sequence is the following.

1. Wake. ``enable``, ``cal`` and ``precharge`` are high at tap 4,
   ``div_rst_n`` is low and NB = 0, so the detector and pump are idle, the
   regulator follows the tap and ``fcount`` runs at f/4.
2. Band search. A successive approximation on the bank code, bit 2 first,
   counts ``fcount`` over 32 reference cycles at tap 4 against the target
   8 N. The nearer of the final code and the next slower band is chosen, and
   a search that ends at band 0 counts band 0 too, so every band is judged on
   its own count.
3. Kvco. ``fcount`` is counted over 64 cycles at tap 2 and then at tap 6, and
   dcount is their difference. Calibration fails (STATUS.cal_fail), and the
   loop stays open, unless the target 16 N lies between the two counts. When
   the tap-2 count already reaches 16 N, the lock point lies below tap 2, and
   the second count is made at tap 0 instead. The chord then runs from tap 0
   to tap 4, dcount is twice the search's tap-4 count less the tap-0 count,
   calibration fails unless the tap-0 count lies below 16 N, and KVCO bit 24
   is set. With the ring of commit 7f5485f, 3.0 GHz lay about 5 mV below
   tap 2 in band 7 at ff, so N = 12 took this path there. The present ring
   runs at 2.81 GHz at tap 2 in band 7 at ff (``model`` bench in the CI run
   of commit 09db0e6, schematic), so no corner of that run takes it.
4. Trim and precharge level. The precharge moves to the lock point estimated
   from the counts, piecewise linear through the counts at taps 2, 4 and 6,
   in eighths of a tap (``regcode`` and ``fine``). The trim is
   (8 + trim) = round(A N / dcount), rounded half up and limited to 0 to 15,
   with A = 98.25. It is divided while the precharge runs.
5. Release. ``ready`` rises, NA and NB are loaded, and the logic waits for
   ``sync_in``. It drops ``cal`` and ``precharge`` and raises ``div_rst_n``
   together on the third reference edge after ``sync_in`` rises (two
   synchroniser stages and the sequencer's own flip-flop), so that every
   instance sharing one ``sync_in`` is released on one reference edge. A
   release that does not come within 256 cycles of ``ready`` sets
   STATUS.release_timeout and goes ahead, so that no instance waits for ever
   on a partner that failed or was never enabled.
6. Acquisition and lock. After a fixed acquisition wait of 160 cycles the
   lock detector judges windows of 32 reference cycles. Lock is asserted
   after two windows with exactly 32 ``fdiv`` edges each, and busy falls.

For one instance, tie ``sync_in`` to ``ready``. For several, drive every
``sync_in`` with the AND of every ``ready``.

In lock every window is still judged. A window with any other count clears
lock, sets the sticky STATUS.loss_of_lock and restarts calibration, and so
does a write of a new N to NSEL while calibration runs or the loop is locked.
Before lock, eight windows may pass without lock, and the ninth counts as a
loss of lock. A loop that reaches no lock in three calibrations in a row
gives up: the logic sets STATUS.lock_fail, opens the loop with the regulator
on tap 4, and keeps ``ready`` high, so that the partners of a failed instance
are not released again and again. A lock resets the count.

Note that the divider reset leaves the prescaler running. The counts come
from ``fcount`` while ``div_rst_n`` is low, and the ``divider`` bench shows on
transistors that ``fcount`` runs at f/4 in reset and that every instance
leaves reset in the same state.

The ``fcount`` counter is a free-running Gray-code counter in its own clock
domain, sampled at the window boundaries through two flip-flops, so a stopped
``fcount`` reads as no counts and ends in cal_fail. ``fdiv`` drives a 3-bit
Gray-code counter of its own, which ``ref`` samples on its falling edge
through two flip-flops. In lock the ``fdiv`` edges sit at the ``ref`` rising
edges, half a cycle from the sampling edge, so an ``fdiv`` edge up to 50 ps
either side of a ``ref`` edge still counts exactly once, and a cycle with two
or more edges counts each of them (up to seven).

.. list-table:: Start-up timing, in reference cycles of 4 ns
   :header-rows: 1

   * - Step
     - Cycles
     - Time
   * - Wake
     - 32
     - 128 ns
   * - Band search, three or four counts, each 2 to settle, 2 to
       synchronise and 32 to count
     - 108 or 144
     - 432 or 576 ns
   * - Kvco at tap 2 (10 + 2 + 64) and at tap 6 (10 + 2 + 64)
     - 152
     - 608 ns
   * - Level division, then precharge to the level (trim divided meanwhile)
     - at most 25 + 40
     - at most 260 ns
   * - Release, from ``sync_in`` rising to the third reference edge
     - 3
     - 12 ns
   * - Release time-out, from ``ready``
     - 256
     - 1.024 us
   * - Acquisition wait
     - 184
     - 736 ns
   * - Lock detection, two windows
     - 64
     - 256 ns
   * - Windows before lock, the ninth a loss of lock
     - 9 x 32
     - 1.152 us
   * - Calibrations without lock before lock_fail
     - 3
     -
   * - Watchdog report, from ``ref`` returning to the sequencer
     - 3
     - 12 ns
   * - Watchdog hold, rising ``fcount`` edges after the last ``ref`` edge
       (the 14th when that first ``fcount`` edge falls within 50 ps of the
       ``ref`` edge)
     - 13 ``fcount`` cycles
     - 17.3 ns at 0.75 GHz

The waits before the counts and the precharge were set to about twice the
settling that the ``startup`` bench measured on the schematic of commit
01858a2 (nominal netlist, 0.15 fF wire load), rounded up to whole reference
cycles, and the slowest settling came at ss. In the wake C1 rises from 0 V to
within 2 mV of tap 4 in 63 ns at ss, 33 ns at tt and 19 ns at ff, and VREG
starts within 11 ns at every seed of the ``startup_seeds`` bench. VREG is
within 0.2 mV of its new value 2.2 ns after each of the bench's 40 uA band
load steps at ss. At ss and 125 C, C1 moves from tap 4 to within 2 mV of tap
2 in 28 ns and from tap 2 to within 2 mV of tap 6 in 24 ns. The precharge
from tap 6 down to tap 2, the largest step that the sequence makes to a lock
level inside the chord, ends within 0.1 mV of the level in 77 ns at ss (at
125 C and at -40 C), 51 ns at tt and 33 ns at ff. The synchroniser's two
cycles come on top of every settle before a count. The settle at tap 2 keeps
its 10 cycles and is not cut, because its count starts 48 ns after the
change, already less than twice its need. The trim division ends within the
precharge, whose wait the package holds above 18 cycles.

With these waits (commit 46a03c0) the ``startup`` bench kept the regulator
reference and C1 within 0.342, 0.579 and 0.317 mV of their tap in every
count window at tt, ss and ff (row ``calibration_taps``, at most 2 mV,
schematic), and within 0.579 and 0.316 mV at ss and ff with the wire load
doubled to 0.30 fF. The largest error is on C1 in the tap-2 count at ss, the
one settle that was not cut, and on the regulator reference in the tap-6
count at tt and ff. C1 ends the precharge within 0.068 mV of its level at
every one of these runs.

The acquisition wait covers the slowest settling after release from the
whole precharge error. The precharge error at release is one budget, taken
away from the lock point: the logic's own rounding of the level to an eighth
of a tap, the worst seed's offset between the regulator's VCTRL and tap
inputs, and the precharge buffer at three sigma of its judging seeds
(Precharge buffer). The ``model`` bench's cold starts take the whole of it,
at the lowest and highest pump current of the seeds and for N = 12, 13 and
14. At ss the error lands on the side that settles slowest, and the slowest
cold start came within 20 ps of its settled phase error 0.936 us after
release (N = 14, lowest pump current). The wait of 184 cycles puts the lock
flag about 1.00 us after release.

.. list-table:: Precharge error at release at ss, from ``signoff sim signoff/skirl.toml model --corner ss`` on commit 8f092ea (model on schematic block runs)
   :header-rows: 1

   * - N
     - Buffer, abs(mean) + 3 sigma of seeds 17 to 32 (mV)
     - Path shift, worst seed (mV)
     - Budget (mV)
     - Error at release, with the logic's rounding (mV)
     - Settling after release (us)
   * - 12
     - 1.895
     - 1.314 (seed 10)
     - 3.208
     - -5.09
     - 0.916 to 0.924
   * - 13
     - 1.895
     - 1.111 (seed 1)
     - 3.006
     - -4.56
     - 0.904 to 0.912
   * - 14
     - 1.895
     - 1.270 (seed 4)
     - 3.165
     - -5.42
     - 0.924 to 0.936

At ss the search counts four bands (it ends on band 0 or 1 and counts the
band below it too), so the sequence takes the following steps, in reference
cycles of 4 ns. The level division takes at most 25 cycles.

.. list-table:: Cold start at ss
   :header-rows: 1

   * - Step
     - Cycles
     - Ends after ``enable``
   * - Wake
     - 32
     - 0.128 us
   * - Band search, four counts
     - 144
     - 0.704 us
   * - Kvco at taps 2 and 6
     - 152
     - 1.312 us
   * - Level division and precharge
     - at most 25 + 40
     - 1.572 us
   * - Release
     - 3
     - 1.584 us
   * - Acquisition wait
     - 184
     - 2.320 us
   * - Lock detection, two windows
     - 64
     - 2.576 us

The ``model`` bench gives a lock time of 2.572 us at ss for every N and pump
current (run of commit 8f092ea, the logic's RTL with the model), against
2.94 us in the CI run of commit eba4099 with the waits before their cuts and
a precharge allowance of 2 mV. The cuts took 0.40 us off the sequence at ss,
and the longer acquisition wait gave 0.10 us of it back. The figures at
every corner are in the results table.

Reference watchdog
~~~~~~~~~~~~~~~~~~

With ``ref`` stopped in lock the detector's DN stays on at the full pump
current, about 0.2 mV a ns on C1 and C2 together. A watchdog in the
``fcount`` domain therefore samples ``ref`` through a synchroniser and counts
``fcount`` cycles since the last change of ``ref``. Both edges of ``ref``
restart the count, and after 10 cycles without one the watchdog holds the
detector in reset at once, through a flip-flop that it sets asynchronously.
The hold comes on the 13th rising ``fcount`` edge after the last ``ref``
edge, which is 17.3 ns at 0.75 GHz, the ``fcount`` of lock at every N. The
watchdog never trips while ``ref`` runs, up to the fastest ``fcount`` of the
counts (about 2.5 GHz, or five cycles a ``ref`` phase), because the first
change of ``ref`` after ``fcount`` starts is seen within eight cycles.

The trip crosses into the ``ref`` domain as a toggle, and the logic acts on
each change once. When ``ref`` returns, the change reaches the sequencer on
the third reference edge, and the logic clears lock, sets the sticky
STATUS.loss_of_lock and STATUS.ref_lost, and calibrates again. The hold is
released only once the loop is open and the trip is seen to have ended. If
``fcount`` stops too while ``ref`` is away, the trip never ends, the hold
stays, and the one calibration that follows reads no counts and ends in
``ready`` with cal_fail, with the loop open.

Registers
---------

The register block is APB on the reference clock, with a 5-bit byte address
(word aligned). ``pready`` is always high, and ``pslverr`` is set for an
address outside the map or not word aligned, whose write is ignored.

.. list-table::
   :header-rows: 1

   * - Offset
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - CTRL
     - 0 enable, 1 start, 2 manual
     - 0
     - Writing enable = 1 with start = 1 starts calibration, and start
       reads 0. Writing enable = 0 returns to idle at once, with the loop
       open. With manual = 1 the band search and trim are skipped and BAND
       and TRIM are used; the Kvco counts still place the precharge and
       judge cal_fail
   * - 0x04
     - NSEL
     - 3:0 N
     - 14
     - Writes outside 12 to 14 are ignored. A new N while calibrating or
       locked restarts calibration
   * - 0x08
     - BAND
     - 2:0
     - 3
     - Write sets the manual band; read gives the band in use
   * - 0x0C
     - TRIM
     - 3:0
     - 8
     - Write sets the manual trim; read gives the trim in use
   * - 0x10
     - STATUS
     - 0 lock, 1 loss_of_lock, 2 cal_fail, 3 busy, 4 release_timeout,
       5 ready, 6 ref_lost, 7 lock_fail
     - 0
     - loss_of_lock, release_timeout and ref_lost are sticky and are cleared
       by writing 1. lock_fail is set when the loop gave up after three
       calibrations without lock, and is cleared when a calibration starts
   * - 0x14
     - KVCO
     - 11:0 dcount, 21:16 precharge level, 24 low pair
     - 0
     - dcount is the tap-6 count less the tap-2 count, or on the low pair
       twice the tap-4 count less the tap-0 count; the level is
       8 regcode + fine
   * - 0x18
     - COUNT
     - 11:0
     - 0
     - The last window count, for bring-up

Where the plan of the logic was silent, the reset values (N = 14, band 3,
trim 8), the meaning of start while a calibration runs (it starts again), the
eight windows allowed before lock, the 256-cycle release time-out and the
three calibrations before lock_fail were chosen here, as a PHY integrator
would expect.

Results
-------

Each figure is the worst over the bench's cases at that corner, from the CI
run of commit d33f94c on a clean clone (``bash .ci/run``, which runs
``signoff run signoff/skirl.toml`` whole). The table is generated from that
run's ``spec/values.csv`` by ``python3 doc/results.py``. A schematic figure
comes from ngspice runs of the transistor netlists, since no analog layout
exists. A model figure comes from the phase-domain model
(``skirl/model.py``), whose every parameter the same bench measured on the
schematic at that corner in that run, and a jitter figure is an estimate
from simulated sensitivities and device noise. The cold-start lock time
comes from the start-up logic's RTL in Icarus with that model as its plant.
The flow rows come from the routed start-up logic, timed at the slow and
fast corners with the flow's extracted parasitics, and are held at tt
because no analog corner bears on them. Rows with one figure are held at tt
only. A project row is one that the project added beside the
specification's rows.

.. results table, generated by doc/results.py from CI run of commit d33f94c

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, source
   * - Settled phase error, settling run, typical (ps)
     - at most 20
     - 0.667
     -
     -
     - ``loop``, schematic
   * - Reference cycles on transistors without exactly N oscillator cycles, typical
     - at most 0
     - 0.000
     -
     -
     - ``loop``, schematic
   * - Reference cycles on transistors whose pump correction has the wrong sign, typical
     - at most 0
     - 0.000
     -
     -
     - ``loop``, schematic
   * - Settled phase error, settling run (ps)
     - at most 20
     - 0.667
     - 2.826
     - 0.268
     - ``loop``, schematic
   * - Reference cycles on transistors without exactly N oscillator cycles
     - at most 0
     - 0.000
     - 0.000
     - 0.000
     - ``loop``, schematic
   * - Reference cycles on transistors whose pump correction has the wrong sign
     - at most 0
     - 0.000
     - 0.000
     - 0.000
     - ``loop``, schematic
   * - Model against transistors on the phase-step response (%)
     - at most 20
     - 2.340
     - 2.666
     - 2.654
     - ``loop``, model and schematic
   * - Power at 3.5 GHz (mW)
     - at most 14
     - 2.506
     -
     -
     - ``loop``, schematic
   * - Settling run's charge per cycle against phase error near lock, over the pump current
     - 0.8 to 1.2
     - 1.057
     - 1.038
     - 1.046
     - ``loop``, schematic
   * - Integrated jitter, 10 kHz to 100 MHz, from device noise (ps)
     - at most 5
     - 3.026
     - 3.760
     - 2.303
     - ``noise``, model estimate
   * - Integrated jitter at typical (ps), stretch
     - at most 3.5
     - 3.026
     -
     -
     - ``noise``, model estimate
   * - Closed-loop TIE for 10 mV pk-pk ripple at 20 MHz on the 0.7 V rail (ps)
     - at most 8
     - 1.476
     - 4.108
     - 1.026
     - ``noise``, model on transistor ripple runs
   * - Failed checks of the self-checking logic bench
     - at most 0
     - 0.000
     -
     -
     - ``logic``, RTL
   * - Unknown outputs after reset
     - at most 0
     - 0.000
     -
     -
     - ``logic``, RTL
   * - Routing and design-rule violations
     - at most 0
     - 0.000
     -
     -
     - ``flow``, routed logic
   * - Setup slack at slow and fast corners, 5 % derate (ns)
     - at least 0
     - 0.006
     -
     -
     - ``flow``, routed logic
   * - Hold slack at slow and fast corners, 5 % derate (ns)
     - at least 0
     - 0.021
     -
     -
     - ``flow``, routed logic
   * - Lowest output frequency reached (GHz)
     - at most 3
     - 1.060
     - 0.785
     - 1.626
     - ``vco``, schematic
   * - Highest output frequency reached (GHz)
     - at least 3.5
     - 6.024
     - 4.401
     - 7.937
     - ``vco``, schematic
   * - Overlap of adjacent bands (%)
     - at least 4
     - 91.48
     - 62.25
     - 102.8
     - ``vco``, schematic
   * - Output period against N input periods, N stepped 12 to 14 (ps)
     - at most 2
     - 0.028
     - 0.031
     - 0.025
     - ``divider``, schematic
   * - Skew of instances released on the same reference edge (ps)
     - at most 5
     - 1.596
     - 1.829
     - 1.856
     - ``divider``, schematic
   * - Skew of instances released on the same reference edge, short release run (ps)
     - at most 5
     - 1.395
     - 1.532
     - 1.856
     - ``divider_release``, schematic
   * - Skew of instances released on the same reference edge, design seed pairs 1/2 to 15/16 (ps)
     - at most 5
     - 1.710
     - 2.420
     - 2.124
     - ``divider_instances``, schematic
   * - Reference spur (dBc)
     - at most -35
     - -56.68
     - -57.74
     - -57.72
     - ``pump``, schematic
   * - Static phase error under mismatch, before trim (ps)
     - at most 20
     - 7.159
     - 11.54
     - 7.487
     - ``pump``, schematic
   * - Static phase error under mismatch, before trim, abs(mean) + 3 sigma of seeds 17 to 32 (ps)
     - at most 20
     - 10.01
     - 11.94
     - 10.51
     - ``pump``, schematic
   * - Cold-start lock with band search and trim (us)
     - at most 3
     - 2.432
     - 2.572
     - 2.432
     - ``model``, the logic's RTL with the model
   * - Closed-loop bandwidth after trim (MHz)
     - 7 to 13
     - 9.307 to 10.46
     - 9.812 to 11.28
     - 8.999 to 10.21
     - ``model``, model
   * - Closed-loop peaking after trim (dB)
     - at most 2
     - 0.713
     - 0.530
     - 1.034
     - ``model``, model
   * - Closed-loop peaking after trim, nominal netlist at N = 14, short run (dB)
     - at most 2
     - 0.685
     - 0.505
     - 1.005
     - ``model_response``, model
   * - Closed-loop bandwidth after trim, nominal netlist at N = 14, short run (MHz)
     - 7 to 13
     - 9.822
     - 10.51
     - 9.320
     - ``model_response``, model
   * - Error of the regulator reference and of C1 from their tap in every count window (mV)
     - at most 2
     - 0.343
     - 0.579
     - 0.340
     - ``startup``, schematic
   * - Seeds whose VREG is not within 20 mV of vtap 100 ns after enable (seeds)
     - at most 0
     - 0.000
     - 0.000
     - 0.000
     - ``startup_seeds``, schematic
   * - VREG on the tap (cal high) against VREG on VCTRL (cal low), worst seed (mV)
     - at most 3
     - 0.028
     - 0.015
     - 0.027
     - ``startup_seeds``, schematic
   * - Seeds 17 to 32 whose VREG is not within 20 mV of vtap 100 ns after enable (seeds)
     - at most 0
     - 0.000
     - 0.000
     - 0.000
     - ``startup_seeds``, schematic
   * - VREG on the tap (cal high) against VREG on VCTRL (cal low), abs(mean) + 3 sigma of seeds 17 to 32 (mV)
     - at most 3
     - 0.036
     - 0.020
     - 0.031
     - ``startup_seeds``, schematic
   * - C1 against its precharge level with precharge high, worst of seeds 1 to 16 (mV)
     - at most 3
     - 1.070
     - 1.147
     - 1.036
     - ``startup_seeds``, schematic
   * - C1 against its precharge level with precharge high, abs(mean) + 3 sigma of seeds 17 to 32 (mV)
     - at most 3
     - 1.767
     - 1.895
     - 1.736
     - ``startup_seeds``, schematic
   * - Output duty-cycle error from 50 % under mismatch (%), stretch
     - at most 2
     - 3.216, missed
     -
     -
     - ``phases``, schematic
   * - Skew of instances released on the same reference edge, 3 sqrt(2) sigma of the release delays of seeds 17 to 32 (ps), project row
     - at most 5
     - 4.612
     - 6.336, missed
     - 5.010, missed
     - ``divider_instances``, schematic

.. end of the generated results table

That run ended in ``SIGNOFF OPEN`` with exit 0. It passed 38 of the 39
specification items in 1388 s and missed one, the reset skew at three
sigma of the judging seeds, which stands on ``signoff/pending``. It caught
all four planted faults in 352 s (``divider_release_skew`` at up to 569.98 ps for the tied prescaler, ``response_peaking`` at 4.01 to 6.15 dB for C1 a decade low, one failed logic case for the lock window and -0.232 ns of hold slack for the skipped hold repair), and the whole
``.ci/run`` took 29 minutes and 11,565 s of CPU (Bench CPU). Against the
CI run of commit d9061e7 the benches take their steps and starting points
from studies of their own decks (Bench CPU), and the pump bench's lock runs
at -40 C run without node shunts, so the offsets and spurs there are the
unshunted circuit's (Pump). Every other figure of the results table lies
within the tolerances of that change: the settled phase error within
0.2 ps, the model's agreement within 0.5 points, jitter and supply TIE
within 2 %, frequencies within 0.2 %, the reset skew within 0.2 ps, cold
start within 0.02 us and the precharge and regulator errors within 0.1 mV.

The loop and pump tables below come from the CI run of commit bebe725, and
the CI runs of 33de3b7 and eba4099 give the same loop and pump rows within
the changes named above. The other tables of the block sections (model, noise, regulator and divider)
come from the CI run of commit 09db0e6, before the 20 nm conversion, unless
they name another run. Before and after gives every row of the run of
09db0e6 and of bebe725 side by side.

Before and after
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - Settled phase error, settling run, typical (ps)
     - 4.97
     - 0.655
     -
     -
     -
     -
   * - Reference cycles on transistors without exactly N oscillator cycles, typical
     - 0
     - 0.000
     -
     -
     -
     -
   * - Reference cycles on transistors whose pump correction has the wrong sign, typical
     - 0
     - 0.000
     -
     -
     -
     -
   * - Settled phase error, settling run (ps)
     - 4.97
     - 0.655
     - 0.54
     - 3.505
     - 1.98
     - 1.989
   * - Reference cycles on transistors without exactly N oscillator cycles
     - 0
     - 0.000
     - 0
     - 0.000
     - 0
     - 0.000
   * - Reference cycles on transistors whose pump correction has the wrong sign
     - 0
     - 0.000
     - 0
     - 0.000
     - 0
     - 0.000
   * - Model against transistors on the phase-step response (%)
     - 4.1
     - 5.449
     - 4.7
     - 6.198
     - 4.6
     - 4.507
   * - Power at 3.5 GHz (mW)
     - 2.434
     - 2.469
     -
     -
     -
     -
   * - Integrated jitter, 10 kHz to 100 MHz, from device noise (ps)
     - 2.94
     - 3.036
     - 3.23
     - 3.777
     - 2.46
     - 2.305
   * - Integrated jitter at typical (ps)
     - 2.94
     - 3.036
     -
     -
     -
     -
   * - Closed-loop TIE for 10 mV pk-pk ripple at 20 MHz on the 0.7 V rail (ps)
     - 1.61
     - 1.444
     - 3.77
     - 4.120
     - 0.90
     - 1.007
   * - Failed checks of the self-checking logic bench
     - 0
     - 0.000
     -
     -
     -
     -
   * - Unknown outputs after reset
     - 0
     - 0.000
     -
     -
     -
     -
   * - Routing and design-rule violations
     - 0
     - 0.000
     -
     -
     -
     -
   * - Setup slack at slow and fast corners, 5 % derate (ns)
     - 0.008
     - 0.008
     -
     -
     -
     -
   * - Hold slack at slow and fast corners, 5 % derate (ns)
     - 0.024
     - 0.024
     -
     -
     -
     -
   * - Lowest output frequency reached (GHz)
     - 1.153
     - 1.060
     - 0.849
     - 0.785
     - 1.846
     - 1.628
   * - Highest output frequency reached (GHz)
     - 7.267
     - 6.055
     - 5.228
     - 4.412
     - 9.953
     - 8.015
   * - Overlap of adjacent bands (%)
     - 99.7
     - 92.52
     - 64.0
     - 62.90
     - 114.5
     - 104.1
   * - Output period against N input periods, N stepped 12 to 14 (ps)
     - 0.035
     - 0.034
     - 0.042
     - 0.039
     - 0.030
     - 0.033
   * - Skew of instances released on the same reference edge (ps)
     - 1.110
     - 2.176
     - 1.283
     - 3.108
     - 0.984
     - 2.403
   * - Reference spur (dBc)
     - -50.1
     - -54.14
     - -54.4
     - -55.18
     - -50.6
     - -54.88
   * - Static phase error under mismatch, before trim (ps)
     - 12.45
     - 13.29
     - 13.51
     - 15.87
     - 11.37
     - 9.365
   * - Cold-start lock with band search and trim (us)
     - 2.69
     - 2.692
     - 2.92
     - 2.936
     - 2.69
     - 2.692
   * - Closed-loop bandwidth after trim (MHz)
     - 9.08 to 10.14
     - 9.316 to 10.49
     - 9.79 to 11.05
     - 9.817 to 11.43
     - 9.72 to 10.58
     - 9.021 to 10.22
   * - Closed-loop peaking after trim (dB)
     - 0.73
     - 0.713
     - 0.53
     - 0.530
     - 0.97
     - 1.032
   * - Error of the regulator reference and of C1 from their tap in every count window (mV)
     - 1.11
     - 0.461
     - 1.80
     - 0.964
     - 1.36
     - 0.567
   * - Output duty-cycle error from 50 % under mismatch (%)
     - 3.30, missed
     - 3.188, missed
     -
     -
     -
     -
   * - Settling run's charge per cycle against phase error near lock, over the pump current
     - project row, new
     - 0.987
     -
     - 1.009
     -
     - 0.950
   * - Skew of instances released on the same reference edge, short release run (ps)
     - project row, new
     - 2.176
     -
     - 3.069
     -
     - 1.673
   * - Seeds whose VREG is not within 20 mV of vtap 100 ns after enable (seeds)
     - project row, new
     - 0.000
     -
     - 0.000
     -
     - 0.000
   * - VREG on the tap (cal high) against VREG on VCTRL (cal low), worst seed (mV)
     - project row, new
     - 0.027
     -
     - 0.014
     -
     - 0.027


Loop bench
----------

The loop bench (``python3 skirl/run.py loop``) runs at N = 14. It first runs
the ring, buffers, slice loads and the divider's input stage on the bias and
regulator with ``cal`` high, as the calibration does, and picks the band
whose frequency at tap 4 lies nearest 3.5 GHz by a successive approximation
on the bank code. Runs at taps 2 and 6 give Kvco, the count difference
dcount, and the trim code of the rule above. A transistor run of the divider
gives its delay from the ``ph0`` edge to the ``fdiv`` edge.

The settling run puts the detector, pump, filter, bias and regulator on
transistors, with the ring replaced by a phase integrator whose frequency and
supply current are quadratic fits in VREG from the ring runs, and the divider
replaced by a divide by N with the fitted delay. It starts with VCTRL and C1
at the estimated lock point and the feedback edge 150 ps late, and runs for
640 ns with a maximum step of 10 ps. Around each of the first 20 reference
edges a breakpoint every 2 ps from 30 ps before to 200 ps after the edge
covers the detector's reset, and over the same window of every later edge a
step guide (windowed sinusoids on testbench capacitors) holds the step near
0.6 ps. Breakpoints every 10 ps from 25 to 65 ps after each falling
reference edge keep the run from stalling at ff. ``lock_phase_error_ps`` is
the largest error over its last ten reference cycles. The filter's charge C1 v(vc1) + C2 v(vctrl), read 1 ns
before each reference edge, gives the pump's net charge in every cycle, and
a straight line through the cycles within 5 ps of the settled error gives
``lock_charge_slope`` (the slope over the nominal Icp, a project row of 0.8
to 1.2) and ``lock_zero_charge_ps``, the error at which the charge is zero.
``model_error_pct`` is the largest difference between the settling run's
phase error and the model's at each feedback edge, as a percentage of the
150 ps step. The model is built from this run's own filter, pump, regulator,
ring and divider runs, settles at this run's zero-charge error and starts
at the ring drift that the run holds on its start state. For the settling
run that drift is the behavioural ring's frequency at its VREG before the
first pump pulse, over N x fref, less one.

Before the breakpoints, with the 10 ps step alone, the detector's response
to an edge a few ps from the reference was lost in the step. The run's
charge was then flat from about -4 to +3.5 ps at tt, and it settled at the
edge of that band, 4.97 / 0.54 / 1.98 ps at tt / ss / ff, with the model
within 4.1 / 4.7 / 4.6 % of the step (CI run of commit 09db0e6). The model
had no offset then.

The transistor run starts the whole PLL from the end of the settling run.
Every node of the detector, pump, filter, bias and regulator takes its
settled voltage. The ring, phases and level shifters take theirs from the
ring run of the chosen band at tap 4, scaled to the settled VREG, and the
divider takes its state from a 2 ns run of its own with the reset held. All
of these nodes are held for the operating point, and the divider and
detector are released 1 ns later. A first short run finds where the released
divider puts its first edge, and a second places every later reference edge
30 ps ahead of the feedback edge that it is paired with. Over ten reference
cycles the bench counts the cycles without exactly 14 ring cycles (between
reference edges and between feedback edges), the cycles whose net filter
charge does not oppose the phase error, and the mean power drawn from VDD.
It also reads the transistor ring's start drift, the frequency of ``ph0``
from the release to the first reference edge that the pump acts on, over
N x fref, less one. VCTRL must hold within 0.1 mV over that window, or the
run fails.

The figures below come from the CI run of commit bebe725 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band picked
     - 2
     - 0
     - 6
   * - Trim code
     - 7
     - 9
     - 6
   * - Kvco at taps 2 to 6 (GHz/V)
     - 14.82
     - 13.89
     - 14.55
   * - Divider delay, ph0 to fdiv (ps)
     - 52.2
     - 73.8
     - 35.3
   * - Settled error of the settling run (ps)
     - +0.59
     - -3.42
     - +1.97
   * - Zero-charge error near lock (ps)
     - +1.20
     - -2.17
     - +2.07
   * - Charge slope near lock, over Icp
     - 0.987
     - 1.009
     - 0.950
   * - Largest error over the last ten cycles (ps)
     - 0.66
     - 3.50
     - 1.99
   * - Model error (% of 150 ps)
     - 5.45
     - 6.20
     - 4.51
   * - Count errors, ten cycles
     - 0
     - 0
     - 0
   * - Sign errors, ten cycles
     - 0
     - 0
     - 0
   * - Power (mW)
     - 2.469
     - 2.184
     - 3.067

The power at tt is 2.469 mW, against 2.434 mW in the CI run of commit 09db0e6 before the 20 nm conversion. At ff the settling run stalled at its 10 ps step and ran again at 6 ps (``doc/failures.rst``).

The model errors in the table come from the continuous-time model, which
spreads each cycle's charge over the cycle and starts every run with no
drift. At tt the loop bench on commit 89b00f9 (``signoff sim
signoff/skirl.toml loop --corner tt``, schematic) picked band 2 and trim 7
with Kvco 14.79 GHz/V, settled at +0.60 ps with no charge at +1.22 ps and a
charge slope of 0.989, held 0.668 ps over the last ten cycles, gave no count
or sign error and 2.488 mW, and a model error of 5.389 %. The present
model, which delivers each cycle's charge at its reference edge, lies
2.23 % of the step from that run's saved settling run (scratch, model
against schematic). The loop bench has not been run again with the present
model.

Model against the whole PLL on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor run starts from the settled state of the settling run,
where the behavioural ring runs at exactly N x fref. The transistor ring
does not. On the transistor run's 3 ps maximum step it runs about 0.06 %
below the 1 ps ring runs that the fit comes from, about 2.3 ps of phase a
reference cycle at tt, so the loop starts with a frequency error as well as
the phase step. The model takes that drift from the run that it is
compared with.

The figures below come from a scratch run at tt on commit 89b00f9: the loop
bench's own functions, with the whole PLL on transistors from the 150 ps
step for 28 reference cycles (111 ns) in place of the 150 cycles of ``make
lock-long`` (schematic, and model where the row says so). The pump and
divider of that commit are those before the repairs of the static phase
error and the reset skew, so the run must be made again on the repaired
design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Start drift of the transistor ring (%)
     - -0.0582
   * - Phase error after 1, 10 and 20 cycles (ps)
     - 132.19, 18.01 and -3.01
   * - Phase error at the end, 111 ns (ps)
     - -4.78
   * - Zero-charge error over the cycles within 20 ps (ps)
     - 3.05
   * - Count errors, 28 cycles
     - 0
   * - Sign errors, 28 cycles
     - 2
   * - Power (mW)
     - 2.489
   * - CPU of the lock run (s)
     - 1488
   * - Present model against this run (% of 150 ps, model)
     - 2.35
   * - Present model against its settling run (% of 150 ps, model)
     - 2.23
   * - Continuous-time model with no drift against this run (%, model)
     - 5.24

The run has not settled after 28 cycles, so it gives no settled error.
Its two wrong-signed cycles (2.4 and 0.9 ps) lie between zero and the
transistor run's zero-charge error, which sits about 1.8 ps above the
settling run's 1.22 ps. At the detector the two runs differ in the retimed
``fdiv`` edge, which replaces the behavioural one, and in the step, 3 ps in
the transistor run against about 0.6 ps around each edge in the settling
run. Which of the two sets the offset was not separated. The model keeps
the settling run's zero-charge error, which agrees better over these 28
cycles
(``doc/failures.rst``, The model against the whole PLL on transistors).

The 150-cycle run of ``make lock-long`` was then made on commit 41af633,
with the repaired steering pair and divider units (``doc/lock_long.txt``,
schematic, and model where the row says so).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Start drift of the transistor ring (%)
     - -0.0594
   * - Settled phase error, last ten of 150 cycles (ps)
     - 2.443
   * - Settled phase error of the settling run, and its zero-charge error (ps)
     - 0.392 and 0.92
   * - Count errors, 150 cycles
     - 0
   * - Sign errors, 150 cycles
     - 79
   * - Power (mW)
     - 2.505
   * - CPU of the lock run (s)
     - 6613
   * - Model against this run (% of 150 ps, model)
     - 2.90
   * - Model against its settling run (% of 150 ps, model)
     - 2.75

The model is within 5 % of the step from both runs. At 163 ns the
transistors hold -3.2 ps where the model holds -1.6 ps, and they settle
1.5 ps above the settling run's zero-charge error, which the model takes.
Which cycle sets the 2.90 % is not printed by the bench. The 79
wrong-signed cycles lie between zero and the settled 2.4 ps.

Model bench
-----------

The model bench (``python3 skirl/run.py model``) measures every block that the
model takes at the corner: the filter's R, C1 and C2 from an AC run of the
filter, the ring's Kvco at the lock point and dcount from ring runs, the
regulator's VCTRL to VREG response from an AC run on the ring's fitted load
at the lock point (fitted as a pole pair and checked against the AC data), the
divider's delay, and the pump current at the chosen trim from DC runs of pump
and bias, nominal and over seeds 1 to 16. The model is the third-order loop
with that regulator response and delay. For N = 12, 13 and 14, each with the
band and trim that the calibration rule picks, it gives the bandwidth and
peaking for the nominal pump current and for the lowest and highest seed.
The regulator's DC and AC decks hold the loop filter between VCTRL and the
C1 plate, as the loop does, so that the plate has a DC path while the
precharge switches are off, and each seed's pump current run starts from
the nominal run's operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bandwidth, lowest of N and seeds (MHz)
     - 9.08
     - 9.79
     - 9.72
   * - Bandwidth, highest of N and seeds (MHz)
     - 10.14
     - 11.05
     - 10.58
   * - Peaking, worst (dB)
     - 0.73
     - 0.53
     - 0.97
   * - Cold-start lock, worst of N (us)
     - 2.69
     - 2.92
     - 2.69
   * - Settling within 20 ps after release, slowest of N (us)
     - 0.68
     - 0.96
     - 0.42

In the time domain, where the loop bench compares it with its runs, the
model delivers each reference cycle's charge, Icp times the phase error less
the zero-charge error, at the reference edge, and moves every later
feedback edge by the loop's impulse response at that lag less the divider
delay. A run that starts off N x fref adds its drift to each cycle. A
continuous-time response spreads the charge over the cycle and answers about
half a cycle late. The bandwidth, peaking and cold-start figures do not use
the time response, so they do not depend on it. At tt the model bench gave
the same figures on commit 89b00f9 (scratch copy of the tree) and on
commit a7c1af0, which holds the present time response (``signoff sim
signoff/skirl.toml model --corner tt``, model): bandwidth 9.326 to
10.486 MHz, peaking 0.653 to 0.712 dB, a cold-start lock of 2.432 us and
settling within 20 ps 0.100 to 0.612 us after release. These differ from
the table, whose CI run of commit bebe725 is older than both. The model
bench was not run at ss or ff with the present time response.

The trim constant A = 98.25 was fixed from the model bench's runs so that the
nominal bandwidth sits near 10 MHz over N and corners.

The same bench then runs the cold start. It builds a plant for each N from
its own ring, regulator, filter, pump and divider runs (``skirl/plant.py``).
The plant has a ring run at tap 4, as the band search counts it, for every
band that it runs in: the bands that the bench's own search measured and the
band that the logic holds from reset (band 3). Any other band takes the
nearest chosen band's curve as a stand-in. A cold start that runs in a band
without its tap-4 run measures that band and starts again, so no figure
comes from a stand-in. The start-up
logic's RTL runs in Icarus with that plant in the loop (``tb/runner.py``),
from ``enable`` through the search, the Kvco counts, the precharge, the release
and the lock flag, and the bench prints ``lock_time_us``, the time from
``enable`` to the later of the lock flag and the last time the phase error
leaves a band of 20 ps around its settled value. The precharge starts from
its worst error at release, which is one budget taken away from the lock
point: the logic's own rounding of the level (the plant precharges to the
logic's code), the worst seed's offset between the regulator's VCTRL and tap
inputs at the lock point, and the precharge buffer at three sigma. The
buffer's part is the largest abs(mean) + 3 sigma of the judging seeds 17 to
32 over taps 2, 4 and 6 and tap 4 plus 5/8, from the bench's own operating
points at its corner (``skirl/precharge.py``). The plant's precharge follows
its level with the buffer's time constant, which the bench measures at its
corner from a step of C1 from tap 6 down to tap 2, the largest step before
release, as the time to within 0.1 mV of the end over ln(step / 0.1 mV)
(``skirl/prechargestep.py``). The first ``fdiv``
edge comes at the delay that the bench's divider run measures after the
releasing edge, at N = 14 for every N.

A short run of its own, the ``model_response`` bench (``python3
benches/model_response.py``), takes the same steps for N = 14 alone with the
nominal pump current and prints its bandwidth and peaking, which the project
rows ``response_bandwidth`` and ``response_peaking`` hold to the same 7 to
13 MHz and 2 dB. It shares the model bench's code and gives the same N = 14
figures, 9.860, 10.63 and 9.344 MHz and 0.684, 0.502 and 1.003 dB at tt, ss
and ff in the CI runs of commits 33de3b7 and eba4099 (model), in about 2 minutes a corner,
so the planted fault ``filter_c1_decade_low`` is aimed at its peaking row
rather than at the whole model bench.

Logic bench
-----------

The logic bench (``python3 benches/logic.py``) runs the RTL in Icarus under
cocotb with the phase-domain plant (``skirl/plant.py``) in the loop, built
from ``tests/cases/plant_tt.toml``, which ``make plant-table`` made from the
``vco`` and ``model`` benches at tt. Every case is a check of the design
review row it names. A reset test then drives every input unknown until reset
and counts every output bit that is unknown after it.

Every timing that a case expects is written in the bench (``tb/cases.py``)
as the number in the start-up timing table above, and the bench never reads
``rtl/skirl_pkg.sv``, so a wrong constant in the logic fails a case. The
runner compiles ``tb/skirl_synchronizer_stage.sv`` in place of the first
stage of every synchroniser (``rtl/skirl_synchronizer_stage.sv``), and every
crossing of the logic samples through that module: the reset and ``sync_in``
synchronisers, the Gray-coded ``fcount`` and ``fdiv`` counts, and the
watchdog's ``ref`` sampler, trip toggle and trip level. In the model a bit
that changes within 50 ps of the sampling edge, on either side, is taken at
its old or its new value, and a reset released within 50 ps either lets the
flop take its input or keeps it in reset. Each choice is drawn from a fixed
seed (``synchronizer_seed`` = 1) and the instance's name, in every case and
in the model bench's cold starts. ``tb/skirl_pair.sv`` delays the AND of the
two ``ready`` outputs by 200 ps, and the single-instance cases tie
``sync_in`` to ``ready`` with the same delay, so that the release stays
outside the aperture as a gate and its wires would keep it. Every case of
one instance but ``registers`` also checks each ``fcount`` count that the logic sampled
(one a reference cycle) against the plant's count of ``fcount`` edges 50 ps
before and 50 ps after the sampling edge, and the count must lie between
them.

The run of commit 585ddcd (``signoff sim signoff/skirl.toml logic -j 1``,
RTL, no corners) met both rows, with 0 failed cases and 0 unknown output bits
after reset (55 before it), in about 160 s. The ss and ff plants of N = 14
were written by the ``model`` bench's runs at ss and ff on commit 16f13ec,
and N = 14 takes the highest pump current over C1 and C2 of the three N at
tt, ss and ff. The present RTL, whose ``fcount`` count steps in three-bit
groups and whose watchdog counts in a thermometer code, met both rows again
in the CI runs of commits 7f5485f and 09db0e6, and with the present
start-up waits in the run of commit 63d6879 (the same command, 117 s). The
figures of the start-up supervision cases in that run were these. Its cold
starts on the tt plant raised the lock flag 2.332 us after ``enable`` at
every N, against 2.692 us with the earlier waits (the same bench on commit
01858a2, RTL). The plant tables of
``tests/cases/`` were made before the ring was resized for the duty cycle,
so the logic bench runs on plants of the earlier ring.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
   * - ``reference_stopped`` (tt plant, N = 14, trim 5)
     - Hold 19.7 ns after the last ``ref`` edge, on ``fcount`` edge 13, with
       VCTRL 3.60 mV lower, then no drift
   * - ``reference_stopped_ss`` (ss plant, N = 14, trim 9)
     - Hold 19.3 ns after the last ``ref`` edge, on ``fcount`` edge 13, with
       VCTRL 3.03 mV lower, then no drift
   * - ``reference_stopped_ff`` (ff plant, N = 14, trim 2)
     - Hold 20.1 ns after the last ``ref`` edge, on ``fcount`` edge 13, with
       VCTRL 4.63 mV lower, then no drift
   * - ``fcount_fast``
     - ``fcount`` up to 2.60 GHz with no trip
   * - ``reference_and_fcount_stopped``
     - ``ready`` with cal_fail 1.500 us after ``ref`` returned, after one
       calibration
   * - ``fdiv_dead_from_start``
     - ``ready`` rose 1.41, 4.62 and 7.84 us after ``enable``, lock_fail at
       9.67 us
   * - ``two_instances_partner_never_ready``
     - Release 256 cycles after ``ready``
   * - ``fdiv_one_edge_over``, ``fdiv_one_edge_short``
     - The detector read 33 and 31 edges in a window
   * - ``synchronizer_model``
     - 4985 samples of the ``fcount`` count and 6548 of the watchdog's ``ref``
       sampler fell within the aperture, and the first stages in the ``ref``
       domain stayed in reset one more cycle 6 to 18 times each, because
       each of their resets is released at a ``ref`` edge

.. list-table::
   :header-rows: 1

   * - Case
     - Review row
     - Check
     - Result
   * - ``cold_start_n12``
     - 7
     - Cold start at N = 12: lock with the band and trim of the rule, the flag after the acquisition wait, phase error within 20 ps of settled from the flag on, release on the third reference edge after ``ready``, no watchdog trip
     - pass
   * - ``cold_start_n13``
     - 7
     - Cold start at N = 13, the same checks
     - pass
   * - ``cold_start_n14``
     - 7
     - Cold start at N = 14, the same checks
     - pass
   * - ``lock_point_below_tap2``
     - 7
     - Cold start at N = 12 on the ff plant, lock point below tap 2: the low pair, dcount and level as the rule gives, and the checks of a cold start
     - pass
   * - ``precharge_half_tap``
     - 14
     - Precharge 12.6 mV (half a tap) from the lock point: lock within the budget, flag never early
     - pass
   * - ``precharge_3mv``
     - 14
     - Precharge 3 mV from the lock point, the same checks
     - pass
   * - ``band0_inside``
     - 7
     - Target just inside band 0: band 0 and the rule's trim
     - pass
   * - ``band0_outside``
     - 7
     - Target just outside band 0: cal_fail
     - pass
   * - ``band7_inside``
     - 7
     - Target just inside band 7: band 7 and the rule's trim
     - pass
   * - ``band7_outside``
     - 7
     - Target just outside band 7: cal_fail
     - pass
   * - ``outside_every_band``
     - 7
     - Target outside every band: cal_fail, loop left open, no lock
     - pass
   * - ``fcount_stopped_in_search``
     - 8
     - fcount stopped during the search: cal_fail, no hang
     - pass
   * - ``fdiv_stopped_in_lock``
     - 8
     - fdiv stopped in lock: loss of lock within three windows
     - pass
   * - ``fdiv_near_reference``
     - 8
     - fdiv -50 to +50 ps from ref in lock: 32 edges every window
     - pass
   * - ``fdiv_one_edge_short``
     - 8
     - One fdiv edge missing in every 32nd cycle: the detector reads 31 in a window, loss of lock
     - pass
   * - ``fdiv_one_edge_over``
     - 8
     - A second fdiv edge 1.2 ns after the first in every 32nd cycle: the detector reads 33 in a window, loss of lock
     - pass
   * - ``frequency_jump``
     - 2
     - Plant 20 % faster in lock: sticky loss of lock, recalibration, relock with the new band and trim
     - pass
   * - ``nsel_while_running``
     - 13
     - NSEL 14 to 12 in lock: recalibration and relock with the trim of N = 12
     - pass
   * - ``two_instances_unequal_search``
     - 18
     - Two instances with unequal searches, ``sync_in`` the AND of both ``ready``: released on one reference edge, the third after the later ``ready``
     - pass
   * - ``two_instances_failed_partner``
     - 18
     - Two instances, one outside every band: cal_fail on one, the other released by ``sync_in`` on the third edge after the later ``ready``, no time-out
     - pass
   * - ``two_instances_partner_never_ready``
     - 23
     - Two instances, the partner never enabled: released 256 to 258 cycles after its own ``ready``, release_timeout set, then lock
     - pass
   * - ``reference_stopped``
     - 21
     - ref stopped in lock at tt: the hold on ``fcount`` edge 13 or 14, VCTRL moves at most 5 mV from the last ref edge to the hold and at most 1 mV once held, lock cleared, loss of lock and ref_lost set, relock when ref returns
     - pass
   * - ``reference_stopped_ss``
     - 21
     - The same on the ss plant of N = 14 (``tests/cases/plant_ss_n14.toml``)
     - pass
   * - ``reference_stopped_ff``
     - 21
     - The same on the ff plant of N = 14 (``tests/cases/plant_ff_n14.toml``)
     - pass
   * - ``fcount_fast``
     - 21
     - Band 0 scaled to give fcount 2.6 GHz at tap 4 (manual band): no watchdog trip
     - pass
   * - ``reference_and_fcount_stopped``
     - 22
     - ref stops in lock, then fcount and fdiv stop, then ref returns: one calibration, ``ready`` with cal_fail within 1.58 us (the report and the longest calibration of the timing table), ``ready`` held, loop open
     - pass
   * - ``fdiv_dead_from_start``
     - 23
     - fdiv dead from enable: ``ready`` rises three times, lock_fail within 10.42 us of enable (three calibrations without lock), ``ready`` held high, loop open
     - pass
   * - ``registers``
     - 13
     - Reset values, read and write of each register, manual band and trim
     - pass
   * - ``synchronizer_model``
     - 24
     - The bench's model sits at every crossing and took both the old and the new value over the run
     - pass

The RTL passes Icarus, Verilator and Yosys with no warning and no latch. The
commands were these, with ``FILES`` the package followed by the other files
of ``rtl/``::

    iverilog -g2012 -Wall -o /dev/null FILES
    verilator --lint-only -Wall --top-module skirl_logic FILES
    yosys -p "read_slang FILES --top skirl_logic; synth -top skirl_logic; select -assert-none t:$dlatch t:$_DLATCH_P_ t:$_DLATCH_N_"

Yosys prints only ABC's own note that a network is combinational. The
synthesis to the kit's cells, the timing and the constraint on the skew
between the Gray-coded bits of the ``fcount`` and ``fdiv`` counts belong to
the OpenROAD flow (Logic implementation, below).

Note that the synchroniser model takes a changing bit's old or new value but
does not model how long a flop stays metastable, so a synchroniser cut to
one flip-flop shows in the bench only through its latency.

Mutants
~~~~~~~

``make mutants`` (not part of CI) applies each patch of ``tests/mutants/`` to
a copy of the tree in ``build/mutants/`` and runs the logic bench there. Each
patch begins by saying that it is a deliberate test bug. A mutant is caught
when the bench reports a failed case or an unknown output bit, and the
target exits with an error when any mutant could not be run. The planted
fault of CI stays ``tests/faults/lock_window_31_edges.patch``.

The run of ``make mutants`` on commit 585ddcd (RTL, the bench as above)
caught all six mutants and missed none, and so did the run on commit
3c6197b and, with the cut start-up waits, the run on commit 63d6879,
whose failed checks the table gives. The runs on commits 15aeefb and
7f02ce6, with the acquisition wait at 184 cycles, the bench's rule of
independent count roundings and the plant table generated again, caught all
six too. There
``fdiv_sampled_on_rising_edge`` failed 9 cases (the six cold starts,
``fdiv_near_reference``, ``reference_stopped_ss`` and
``reference_and_fcount_stopped``), and ``gray_coding_removed`` failed
``registers`` as well. Note that the shortened watchdog
sampler is caught only because its hold comes one ``fcount`` edge early,
with VCTRL still within 5 mV, and that the synchronisers cut to one
flip-flop are caught by their latency, not by a value that the model drew.

.. list-table::
   :header-rows: 1

   * - Mutant
     - Result
     - Failed checks
   * - ``gray_coding_removed``, binary count across domains
     - caught
     - The sampled ``fcount`` counts in all 24 cases that run one instance
       through a calibration, and the band and trim of ``nsel_while_running``
   * - ``synchronizers_one_flop``, every synchroniser cut to one flip-flop
     - caught
     - The sampled ``fcount`` counts in the same 24 cases, the release on
       the third edge after ``ready`` in every cold start and two pair cases,
       and the watchdog's hold edge
   * - ``watchdog_sampler_short``, the watchdog's sampler one flip-flop
       shorter
     - caught
     - The hold on ``fcount`` edge 12 instead of 13 or 14 in all three
       ``reference_stopped`` cases, with VCTRL 2.72 to 4.17 mV lower
   * - ``watchdog_256_cycles``, a watchdog of 256 cycles
     - caught
     - The hold 769 ns after the last ``ref`` edge with VCTRL 155.8 mV lower
       on the tt plant and 555 ns and 96.9 mV on the ss plant, no hold within
       1 us on the ff plant, and no ref_lost after ``ref`` and ``fcount``
       stop
   * - ``release_timeout_4000_cycles``, a release time-out of 4000 cycles
     - caught
     - The release time, STATUS.release_timeout and the lock of
       ``two_instances_partner_never_ready``
   * - ``fdiv_sampled_on_rising_edge``, the ``fdiv`` count sampled on the
       rising ``ref`` edge
     - caught
     - Loss of lock after the flag in the six cold starts, no lock before
       the jump of ``frequency_jump`` or after the release in two pair
       cases, 32 edges a window at -50 ps in ``fdiv_near_reference``, the
       window count of ``fdiv_one_edge_over``, and the hold in
       ``reference_stopped_ff`` and ``reference_and_fcount_stopped``, 13
       cases in all

Noise bench
-----------

The noise bench (``python3 skirl/run.py noise``) works at N = 14 in the band
and trim that the calibration picks. Every jitter figure it gives is an
estimate from simulated sensitivities and device noise, carried to the output
by the model, because ngspice has no periodic noise analysis and its devices
are silent in a transient.

- The ring's impulse sensitivity comes from 40 charge kicks of 0.05 fC in
  one transient at the lock point on the real regulator (20 from ground, 20
  from VREG), each edge compared with its twin in a run without kicks. The
  ring's device noise comes from ``.noise`` at four bias points a quarter
  stage delay apart, each frozen by holding the eight ring nodes at their
  voltages from the run without kicks while every other node finds its own
  operating point.
- Pump (at its duty in lock), filter resistor, bias and reference current,
  regulator and error amplifier (VREG noise with VCTRL held), and divider and
  detector delay come from ``.noise`` of their block at its operating point.
- The reference clock is outside the IP and is taken as noiseless. Its own
  phase noise reaches the output multiplied by N times the closed-loop
  response, 22.9 dB at low offsets.
- Supply ripple of 10 mV pk-pk at 20 MHz on the rail, with every code input
  fed from the rippled rail, gives the ripple gain to the ring's phase in a
  transistor run of regulator, ring, buffers and bias, and a second run gives
  the delay modulation of the divider and detector. The model closes the loop
  around both.

.. list-table::
   :header-rows: 1

   * - Share of the integrated jitter (ps rms)
     - tt
     - ss
     - ff
   * - Ring
     - 0.92
     - 1.25
     - 0.67
   * - Regulator and error amplifier
     - 1.53
     - 1.70
     - 1.24
   * - Filter resistor
     - 2.30
     - 2.41
     - 1.95
   * - Pump
     - 0.40
     - 0.37
     - 0.53
   * - Bias and reference current
     - 0.07
     - 0.13
     - 0.08
   * - Divider and detector delay
     - 0.04
     - 0.12
     - 0.02
   * - Total
     - 2.94
     - 3.23
     - 2.46
   * - Supply TIE through the ring (ps pk-pk)
     - 2.13
     - 4.79
     - 1.31
   * - Supply TIE through divider and detector delay (ps pk-pk)
     - 0.80
     - 1.09
     - 0.82
   * - Supply TIE in closed loop (ps pk-pk)
     - 1.61
     - 3.77
     - 0.90
   * - PSR at the lock point, 20 MHz (dB)
     - -46.8
     - -38.3
     - -50.6
   * - Band and trim
     - 3 and 5
     - 1 and 9
     - 7 and 4
   * - Pump current (uA)
     - 14.44
     - 14.97
     - 17.48
   * - Kvco at the lock point (GHz/V)
     - 16.18
     - 13.76
     - 18.04

The filter resistor is now the largest source. The ring's main inverters are
eight times the width of the first design, and the error amplifier has large
input pairs and a mirror that carries twice the pair current, because the
first amplifier's mirror and boost sinks gave most of its noise
(``doc/failures.rst``). The stretch row of 3.5 ps at typical is met. Every
figure in this table is a model estimate from simulated sensitivities and
device noise.

The noise bench also runs the model with the filter scaled for the same
bandwidth and damping (R divided by a, C1, C2 and the pump current
multiplied by a). The worst corner, ss, gives 3.23 ps at a = 1, 2.73 ps at
a = 2 and 2.45 ps at a = 4. The filter is kept at a = 1 (2.8 kOhm and 70 pF
at tt), because the row holds 1.77 ps of margin there and a larger a
multiplies the area of C1 and the pump current. The trim constant A = 98.25
therefore stays as fixed from the model bench.

Regulator
---------

The regulator figures come from the ``vco`` bench in the CI run of commit
09db0e6 (schematic). Its small-signal runs load
the regulator with each band's measured incremental resistance and switched
capacitance at mid-window, with the loop broken by a series test source at
the feedback gates of an open copy. ``psr_20mhz_db`` comes from a ripple
transient in band 0 at 0.665 VDD with the real ring.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PSR at 20 MHz, ripple run, band 0 (dB)
     - -46.01
     - -44.10
     - -50.35
   * - PSR at 20 MHz, small-signal, worst band (dB)
     - -46.35
     - -43.05
     - -49.54
   * - Phase margin, worst band (degrees)
     - 67.4
     - 67.6
     - 67.2
   * - Unity-gain frequency, lowest band (MHz)
     - 350
     - 215
     - 586
   * - VCTRL to VREG bandwidth, lowest band (MHz)
     - 524
     - 333
     - 869
   * - VREG above tap 7 on the clamp (mV)
     - 17.2
     - 36.6
     - 7.3
   * - Step overshoot, worst band (%)
     - 1.66
     - 1.53
     - 1.71
   * - Step settling, worst band (ns)
     - 1.24
     - 1.90
     - 0.78
   * - Regulator and bias current (mA)
     - 1.846
     - 1.870
     - 2.001

The error amplifier has input pairs of 192 fins on tails of twelve bias
units and a mirror of 768 fins, sized for its noise (``noise`` bench). At
three times the band 0 load of the present ring the regulator keeps 73.9
degrees of margin at worst, and its small-signal PSR at 20 MHz is -39.40,
-33.19 and -43.17 dB at tt, ss and ff. The step overshoot, which no row
judges, is 1.5 to 1.7 % on the present ring's load, against 2.5 to 2.8 % on
the earlier ring's in the CI run of commit 7f5485f. Note that at ss the PSR
falls to about -30 dB as VCTRL nears tap 6, where the clamp leaves its off
state (first regulator alone, run by hand), so the supply row depends on the
ss lock point, which lies between taps 4 and 5 at N = 14 (VCTRL 469.5 mV,
``noise`` bench of the same run).

The regulator is drawn in 20 nm gates. The tap (``cal`` high) and VCTRL
(``cal`` low) reach one input pair through a pass-gate mux of 8 fins a side,
so the pair's offset is common to the calibration counts and the closed loop.
Its bias core is a beta multiplier of two-gate stacks of 16 to 64 units, kept
off its zero-current state by a 150 kOhm start-up resistor, and an inverter on
VREG pulls the pass gate down while VREG is below about 0.25 V, so VREG cannot
stay at 0 V. The input, mirror, tail and bleed devices are two-gate stacks of
48 to 256 units, and the pass device is a stack of three 20 nm gates of 4200
fins. In the startup bench of the CI run of commit af114c9 every seed from
1 to 16 started from rest at ss and ff at both temperature ends and at tt and
125 C, VREG lay at most 8.1 mV from its input at tap 4, and the calibration
and closed-loop paths differed by at most 0.027 mV (project rows
``startup_seeds`` and ``startup_path_difference``, at most 0 and 3 mV). At tt
and -40 C the run of seed 3 stalled on its time step and the bench stopped,
so signoff has no figure for those two rows. That seed's deck runs through at
tighter tolerances, which the bench now tries after a stall (commit 34bacaf).
The two paths differed by up to 23 mV with the two input pairs before. The dropout at 5 mA is
124, 148 and 111 mV at tt, ss and ff (scratch runs on commit 9ed75f2), against
105, 124 and 95 mV before and 80 mV in the plan, because the amplifier pulls
the pass gate down only to 0.27 to 0.37 V. No row judges it.

Precharge buffer
----------------

The precharge buffer in the bias block drives C1 and VCTRL to ``vlevel``, the
output of the precharge level block, while ``precharge`` is high. It is a
unity-gain amplifier of three stages. The input pair is two stacks of eight
20 nm gates with 560 one-fin units a gate line, in weak inversion at about
0.1 uA a unit, on 4.5 kOhm resistor loads. The resistors add no offset, so
the input pair sets most of it, and the second stage's offset is divided by
the first stage's gain of about 6. The second stage is a four-gate pair of
160 units with a two-gate load mirror of 96 units, which runs at the output
source's current density, so that ``pg`` sits where the source carries the
sink current, and 4 kOhm across the mirror sets the gain to ``pg`` at about
30. The output source is 186 two-gate units against a sink of 144 bias units
(0.23 mA at tt), so C1 moves down at about 3 mV/ns and up faster. While
precharge is low the buffer idles with one tail unit of each stage on, so
that every stack conducts and its inner nodes are defined. Without them no
operating point was found at -40 C (``doc/failures.rst``, Precharge buffer
of parallel units). The level block's ladder (48 kOhm) stays on while the
PLL is enabled for the same reason, and it holds ``vlevel`` under 20 kOhm,
which keeps the pair's gates (about 90 fF) from taking phase margin.

The table gives C1 less ``vlevel`` at taps 2, 4 and 6 and at tap 4 plus 5/8,
at the worst level, from ``signoff sim signoff/skirl.toml startup_seeds
--corner C`` on commit 01858a2 (schematic, operating points with precharge
high, the project's name-keyed draws). Seeds 1 to 16 are the design seeds,
on which the buffer was sized, and seeds 17 to 32 the judging seeds, which
were not used for sizing. A sigma from sixteen draws is good to about 18 %,
so each three-sigma figure can lie about 0.3 mV from the part's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal netlist (mV)
     - Worst of seeds 1 to 16 (mV)
     - Seeds 17 to 32, mean and sigma (mV)
     - abs(mean) + 3 sigma (mV)
   * - tt, -40 C
     - +0.057 to -0.037
     - +0.723 (seed 14, tap 2)
     - -0.239, 0.354 (tap 6)
     - 1.300
   * - tt, 125 C
     - +0.275 to -0.245
     - +1.070 (seed 14, tap 2)
     - -0.471, 0.432 (tap 6)
     - 1.767
   * - ss, -40 C
     - +0.071 to -0.030
     - +0.779 (seed 14, tap 2)
     - -0.237, 0.370 (tap 6)
     - 1.348
   * - ss, 125 C
     - +0.301 to -0.323
     - +1.146 (seed 14, tap 2)
     - -0.554, 0.447 (tap 6)
     - 1.895
   * - ff, -40 C
     - +0.051 to -0.046
     - +0.695 (seed 14, tap 2)
     - -0.246, 0.347 (tap 6)
     - 1.286
   * - ff, 125 C
     - +0.268 to -0.214
     - +1.036 (seed 14, tap 2)
     - -0.440, 0.432 (tap 6)
     - 1.736

The rows ``precharge_error`` and ``precharge_error_3sigma`` (project rows,
each at most 3 mV at both temperature ends) hold the worst design seed and
the judging seeds' figure at every level. The budget came first, from
drawing one group of devices at a time over seeds 1 to 16 at ss and 125 C
(scratch operating points, schematic): the input pair 0.30 mV (sigma), the
second pair 0.16, its load 0.20, the output source and sink 0.11, the tails
0.08 and the bias diode 0.07 mV, 0.43 mV together, and 0.44 mV with every
device drawn. With the nominal error within 0.32 mV over the levels, that
gives about 1.6 mV at three sigma, which the judging seeds bear out. The
nominal error grows toward tap 6 at 125 C, where the output source nears
triode, and the source's width centres it over the taps.

The buffer draws 0.64 mA while precharging at tt, against 0.32 mA before,
and its idle tail units, its eight-unit bias diode and the level block's
ladder add 26 uA while the PLL runs. The table gives the settling of C1
after the largest steps that the sequence makes (scratch transients of the
bias, precharge level and filter blocks on commit 01858a2, schematic), from
the code change to the last time C1 is farther from its final value.

.. list-table::
   :header-rows: 1

   * - Step
     - Within
     - tt
     - ss, -40 C
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
   * - Tap 6 to tap 2
     - 0.1 mV
     - 51 ns
     - 76 ns
     - 77 ns
     - 33 ns
     - 32 ns
   * - Tap 4 to tap 2
     - 2 mV
     - 17 ns
     - 26 ns
     - 28 ns
     - 13 ns
     - 11 ns
   * - Tap 2 to tap 6
     - 2 mV
     - 12 ns
     - 18 ns
     - 24 ns
     - 8 ns
     - 8 ns
   * - Tap 0 to tap 4
     - 2 mV
     - 15 ns
     - 22 ns
     - 24 ns
     - 9 ns
     - 9 ns

On scratch AC runs of the same blocks, with the loop broken at the input
pair's C1 gates, the buffer's loop has a unity-gain frequency of 39 to
329 MHz and 58 to 81 degrees of margin at taps 0 and 6, at every corner and
both temperature ends, and the same with the wire load doubled.

Pump
----

The pump figures come from the ``pump`` bench, whose lock runs hold VCTRL at
mid-window with trim 8 and move the feedback edge, at -40 and 125 C, over
seeds 1 to 32. It also prints the UP and DN current of seeds 1 to 16 from DC
runs of pump and bias. Each current figure below is the worst of both
temperatures in the CI run of commit bebe725 (schematic), and the static
phase error and spur follow under Static phase error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Worst seed's current from the mean, trim 8 (%)
     - 3.68
     - 3.74
     - 3.62
   * - Same at trim 0 (%)
     - 4.13
     - 4.19
     - 4.07
   * - Same at trim 15 (%)
     - 3.42
     - 3.48
     - 3.36
   * - Nominal current over the window, trim 8 (%)
     - 4.66
     - 3.93
     - 5.16

The pump and its bias are built of 1.1 uA units, each 64 fins of a
four-gate NMOS stack or of a three-gate PMOS stack, and every copy of the
reference is made of whole units. The mirrors run in weak inversion, where
gm/Id is near its limit at any density, so their matching comes from the
fins on each gate line and from the gates of each stack. Each sink and the
reference diode carry a one-gate cascode at the same density, so every sink
sits at the diode's drain voltage over the control window and at every trim.
The sources need no cascode, because a gate-line amplifier holds the replica
node at VCTRL and every source then sits at the drain voltage of its
replica. In the CI run of commit bebe725 (schematic) every seed stays within
4.2 % of the mean at every trim. Over the
control window the nominal current moves by less than 1.1 % at -40 C but by
up to 5.16 % at trim 8 and 6.95 % over the trims at ff and 125 C, above the
5 % of the plan, mostly through the reference current and the off trim
switches' leakage (``doc/failures.rst``, ``signoff/pending``). That loop is compensated by 16 pF from the source gate line to VDD
with 5 kOhm in series and 3 pF on the replica node, which gives a crossover of
3.4 to 9.2 MHz with 69 degrees or more of margin at every corner, temperature
and end of the window in AC runs of scratch decks outside signoff
(``doc/failures.rst``).

While the pump idles, the switched source and sink nodes sit at levels set
by the replica node, and during a pulse they move towards levels set by
VCTRL. The charge that they give up reaches the filter, so an offset of the
replica buffer moves the lock point, and the NMOS steering pair's threshold
difference moves it through the sink node. The NMOS pair runs below
threshold as a cascode with its gates at VDD, so the sink node follows each
device's own threshold, while the PMOS pair drops about 11 mV in triode. The
replica buffer's input pair and loads are therefore eight-gate stacks of
512 and 384 fins, each NMOS steering device is 128 one-fin lines and each
PMOS one 16. The margin is least at tt and ss and -40 C.

The detector's flip-flops clear at once through four parallel PMOS devices
and two parallel master-output NMOS devices, and a clear buffer of four
inverters that both flip-flops share sets the pulse length, so its delay
and its draws move UP and DN alike. The devices that time the UP and DN
edges (the slave set stacks and the first inverters of both output paths)
are four parallel 1-fin devices each, because the mismatch draw gives one
line of m parallel devices sigma/sqrt(m). In lock the UP pulse is 45 to
91 ps wide over the seeds, corners and temperatures of the same run, the
longest at ss and 125 C. The detector of commit 7f5485f cleared each
flip-flop through a chain of 2-fin and 1-fin devices, which set most of the
static phase error's growth with the wire load (``doc/failures.rst``).

The pump bench also measures the detector and pump's transfer outside the
loop, on the nominal netlist at the lock point with trim 8. One transient
steps the feedback edge once a reference cycle from -30 to +30 ps against the
reference, with both inputs driven through the loop's edge shapes and loads,
and reads the filter's charge C1 v(vc1) + C2 v(vctrl) just before each
reference edge. The bench prints the zero-charge offset
(``transfer_offset_ps``), the slope within 5 ps of it and over the span as a
fraction of Icp, and the largest departure of the local slope from its mean.
``doc/transfer_tt.png`` plots the charge against the offset. In the CI run of
commit af114c9 the zero-charge offset lies between -3.89 and +6.83 ps over the
corners and temperatures, and the slope near it between 0.985 and 1.036 of
Icp. The offset follows the replica buffer's offset, by about 1.6 ps a mV
(runs at tt and -40 C on the stacked pump's branch, ``doc/failures.rst``),
because the switch nodes idle at the replica voltage and share the difference
onto VCTRL at every switching. The departure of the local slope, 8 to 13 %,
is mostly the bench's 4 ps breakpoint grid.

Every run of the bench at one point starts from the nominal netlist's
operating point. The bench solves it once on a short lock deck, with node
shunts only where the default solver finds no point, and then again without
the shunts from that solution. Its node voltages seed every seed's lock run
and the transfer run (``.nodeset``), and each seeded run goes straight to a
short transient operating point. Each point prints one line of the runs that
each solver served. In the CI run of commit d33f94c every one of the 91 runs of a point ran on the default solver at -40 C and on KLU at 125 C, without node shunts. Only the nominal start run at tt and ss and -40 C found its point on KLU with node shunts, and its unshunted rerun from that solution seeds every other run. The shunts had added their own share to every
offset that they served. At tt and -40 C, with both runs seeded from the
nominal point, seeds 1 and 2 give +3.29 and +1.35 ps with 1 GOhm shunts and
+1.47 and -0.58 ps without them, and -55.20 and -56.23 dBc of spur against
-57.78 and -59.78 dBc (scratch, schematic). The offsets and spurs at -40 C
below are the unshunted circuit's.

Static phase error
~~~~~~~~~~~~~~~~~~

The static phase error is each seed's zero-charge offset in the lock runs,
where the line through the net charge of the cycles at -20, 0 and +20 ps
crosses zero. The locked row ``static_phase_error`` takes the worst of the
design seeds 1 to 16. The project row ``static_phase_error_3sigma``
(``static_phase_error_3sigma_ps``) holds abs(mean) + 3 sigma of the judging
seeds 17 to 32 to the same 20 ps at every corner and both temperature ends.
The judging seeds were never used while sizing, and they run only the lock
runs, which give their offsets. A sigma from sixteen draws is good to about
18 %, so a three-sigma figure of 18 ps with a sigma of 5 ps can lie about
2.7 ps from the part's own.

The pump's NMOS steering pair set the sigma. Its gates sit at VDD and its
sources near 0.40 V, so it runs below threshold, and the sink node steps by
the pair's threshold difference at every switching. The table gives each
block's share, found by drawing one block at a time with every other
block's draws taken out of the seed's netlist, over seeds 1 to 16 at ss and
-40 C (scratch lock runs of the bench's deck on commit 89b00f9 and, for the
last row, with the pair as built, KLU and node shunts, schematic). The
nominal netlist's offset in the same runs is +5.55 ps.

.. list-table::
   :header-rows: 1

   * - Draws
     - Mean (ps)
     - Sigma (ps)
     - Worst seed (ps)
   * - Every block, pair of 32 two-fin lines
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
   * - Every block, pair of 128 one-fin lines
     - +2.67
     - 5.12
     - 11.37

The pair is now 128 one-fin lines a side, which halves its threshold
difference. What is left of the sigma at ss and -40 C comes from the rest of
the pump (about 3.9 ps) and from the detector (1.8 ps). At ss and 125 C the
pair sets little, and the replica buffer sets the sigma. With the pair as
built the figures there are the following (scratch lock runs of the bench's
deck on commit d5dba6c, KLU, seeds 1 to 16, schematic).

.. list-table::
   :header-rows: 1

   * - Draws at ss and 125 C
     - Mean (ps)
     - Sigma (ps)
     - Worst seed (ps)
   * - Every block (the bench)
     - -1.02
     - 5.24
     - 9.75
   * - Pump alone
     - -1.54
     - 4.55
     - 11.32
   * - Replica buffer alone
     - -0.88
     - 5.08
     - 9.41
   * - NMOS steering pair alone
     - -1.84
     - 0.87
     - 3.03
   * - Gate-line amplifier alone
     - -1.78
     - 1.08
     - 4.27

The replica buffer's offset sets the charge that the switch nodes share
onto VCTRL at every switching. At ss and -40 C with 0.30 fF each seed's
offset is 1.77 ps less 4.45 ps for each mV of buffer offset, with the
buffer's draws alone (scratch operating points and lock runs on commit
32ad312, schematic). Its input pair and mirror loads, four-gate stacks of
256 and 192 fins before, are now eight-gate stacks of 512 and 384 fins
(commit 801d995), which takes the buffer's offset there from 0.93 to
0.42 mV (sigma) and its nominal value from -0.57 to -0.32 mV, and the
buffer's share of the sigma from 4.12 to 1.89 ps (seeds 1 to 16, scratch,
schematic). The larger pair adds about 50 to 70 fF of gate on VCTRL, about
6 % of C2 at ss.

The next table gives the design as built, from the CI run of commit
d33f94c (schematic). The nominal offset is the transfer run's zero-charge
offset. Each sigma is good to about 18 %. Every lock run ran without node
shunts, on the default solver at -40 C and on KLU at 125 C (Pump).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (ps)
     - Worst of seeds 1 to 16 (ps)
     - Seeds 17 to 32, mean and sigma (ps)
     - abs(mean) + 3 sigma (ps)
     - Worst spur (dBc)
   * - tt, -40 C
     - +1.20
     - +7.16 (seed 13)
     - +1.72, 2.76
     - 10.01
     - -56.68
   * - tt, 125 C
     - -0.05
     - +6.53 (seed 12)
     - -0.25, 3.13
     - 9.64
     - -61.24
   * - ss, -40 C
     - -1.42
     - -11.54 (seed 15)
     - -0.91, 3.68
     - 11.94
     - -57.74
   * - ss, 125 C
     - -0.29
     - +7.27 (seed 12)
     - -0.76, 3.65
     - 11.72
     - -60.85
   * - ff, -40 C
     - +3.22
     - +7.49 (seed 12)
     - +3.63, 2.30
     - 10.51
     - -57.72
   * - ff, 125 C
     - +0.43
     - +5.86 (seed 12)
     - +0.34, 2.58
     - 8.09
     - -62.67

The current runs start from the nominal netlist's operating point and take
the lock runs' solvers in the same order, and a current run that prints no
number for its currents moves on to the next solver. A seed that no solver
serves fails the bench.

With the wire load doubled the pump of commit d5dba6c gave abs(mean) + 3
sigma of 21.26 ps at ss and -40 C, over the row, and 19.77 ps at ff and
-40 C. With the eight-gate replica buffer the pump bench gives the figures
below (``signoff sim signoff/skirl.toml pump --corner C --at
temp=-40,125 --at cwire=3e-16`` on commit 801d995, schematic). The mean
and sigma are those of the judging seeds. The least margin, 4.6 ps at tt
and -40 C, is larger than the 18 % by which a sigma from sixteen draws is
known.

.. list-table::
   :header-rows: 1

   * - Point, 0.30 fF
     - Worst of seeds 1 to 16 (ps)
     - Seeds 17 to 32, mean and sigma (ps)
     - abs(mean) + 3 sigma (ps)
     - Worst spur (dBc)
   * - tt, -40 C
     - +10.41 (seed 13)
     - +4.40, 3.67
     - 15.42
     - -54.81
   * - tt, 125 C
     - +7.60 (seed 12)
     - +0.04, 3.45
     - 10.39
     - -61.10
   * - ss, -40 C
     - +10.46 (seed 13)
     - +2.68, 4.07
     - 14.89
     - -55.62
   * - ss, 125 C
     - +8.72 (seed 12)
     - -0.33, 4.10
     - 12.62
     - -60.22
   * - ff, -40 C
     - +10.65 (seed 12)
     - +5.51, 2.81
     - 13.95
     - -55.38
   * - ff, 125 C
     - +6.59 (seed 12)
     - +0.59, 2.81
     - 9.01
     - -63.02

In these runs every lock run at ss and -40 C ran on node shunts, 27 of 32
at tt and 16 of 32 at ff, so those means carry the shunts' share. On the
nominal netlist at ss, -40 C and 0.30 fF the lock run gives +3.12 ps with
the bench's 1 GOhm shunts and +1.05 ps with 10 GOhm ones (scratch, KLU,
schematic), so the bench's shunts add about 2.3 ps there.

The transfer slope near zero charge is 0.947 to 1.013 of Icp in these runs
and in those at ss with 0.15 fF, and the departure of the local slope over
the span is 11.7 to 30.6 %, against 8 to 13 % in the CI run of af114c9. The
whole rise lies in the first two cycles after the transfer run's one
settling cycle, because the deeper buffer settles more slowly from the
run's start, and from -26 ps on the local slopes of the pumps of d5dba6c
and 801d995 agree within 0.02 (scratch transfer runs at ss, 125 C and
0.15 fF, schematic).

The offset still swings with temperature, and part of that is the replica
buffer's own nominal offset, which moves over the control window from
+0.28 to -1.70 mV at ss and -40 C and from +2.27 to -1.47 mV at ss and
125 C on the pump of commit 32ad312, because the drain of Nbb follows VCTRL
while that of Nba stays at vba (scratch operating points, schematic). An
ideal follower in place of the buffer gives +1.50 ps at ss and -40 C with
0.30 fF against +4.27 ps with it. The swing was not repaired.

The judging seeds add 16 lock runs to every point and no current run.

Divider
-------

Counter A runs through 3, 2 and 1 at the counter clock (``fps``), and a
fourth flip-flop registers its bit 1, so its output ``handb`` is low in
exactly the terminal-count and load states (A = 2 and 1). The retimer takes
that one registered signal on the oscillator clock, which leaves no gate
between the counters and the retimer and no gap at the hand-off from
terminal count to load. The counter clock stays in each phase for two or
three oscillator cycles, so every counter flip-flop has keepers on its
precharged node and its output, and every load-multiplexed input stack has
the port bit or count input at the storage node and the load gate at the
rail. Every gate is 20 nm long. Where a longer channel bought weakness or
delay (the load gates, the borrow and decrement gates, the retimer's
keepers), the device is of the SRAM threshold flavour instead, and the
keepers that fight a stage are stacks of three (counter A) or four (counter
B) one-fin SRAM gates, because pairs held the old state against counter B's
one-fin stages and miscounted (``doc/failures.rst``).

The level shifter's input inverters, clock driver and dummy and the
retimer's output flip-flop, output inverter and output NOR are written as
one-fin units, because their draws set the delay from ``ph0`` to ``fdiv``
that differs from one instance to the next. The input inverters are four
units each, twice the gate area of the two-fin devices before, and the
retimer's devices have twice their fins (``doc/failures.rst``, Divider reset
skew from the level shifter and the retimer).

Reset skew under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

Two instances released on the same reference edge leave reset apart by the
difference of their delays from that edge to the first ``fdiv`` edge. The
delay is static, so a pair's skew is the same at every release, and it
comes almost wholly from the level shifter and the retimer. Before the
repair, the draws of the level shifter alone gave 5.80 ps of the pair 13
and 14's 5.42 ps at ss (its input inverters 4.38 ps, its clock driver
1.33 ps, its keepers 0.19 ps), the retimer 0.42 ps, and the prescaler and
counters 0.02 ps or less. Over the design seeds the retimer alone gave a
delay sigma of 1.22 ps of the 1.81 ps with every block drawn (scratch
instance runs at ss on commit 89b00f9, schematic).

Two benches time the release. The ``divider_release`` bench (``python3
benches/divider.py --release``) is a short run that releases the instances
of seeds 1 and 2 at 3.5 GHz after power-up and once more after their
prescalers have parted, and prints that reset skew, so that the planted
fault ``prescaler_phase_tied`` is aimed at it rather than at the whole
divider bench. The row ``divider_release_skew`` holds those releases to
5 ps. The ``divider_instances`` bench (``python3 benches/divider.py
--instances``) places one instance a seed, seeds 1 to 32, each behind its
own copy of the phase, reference and reset source impedances, releases
them once on one reference edge and times each first ``fdiv`` edge from
that edge. The skew of a pair of design seeds (1 and 2 to 15 and 16) is
the difference of their delays, and the project row ``design_pair_skew``
holds the eight pairs to 5 ps. Two instances draw apart, so a pair's sigma
is sqrt(2) times one instance's, and the project row ``reset_skew_3sigma``
holds 3 sqrt(2) times the sigma of the judging seeds 17 to 32 to 5 ps. A
sigma from sixteen draws is known to about 18 %. Up to commit 32ad312 one
bench (``divider_release``) made both runs, and ``divider_release_skew``
judged the eight design pairs with the two-instance releases.

The figures below come from ``signoff sim signoff/skirl.toml
divider_release`` on commit 4309b23 (schematic), which then made both runs. A judging sigma from
sixteen draws is known to about 18 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Two-instance release after parting, seeds 1 and 2 (ps)
     - 1.403
     - 1.494
     - 1.838
   * - Worst of the eight design pairs (ps)
     - 1.711
     - 2.418
     - 2.121
   * - Release delay sigma, design seeds 1 to 16 (ps)
     - 0.644
     - 0.817
     - 0.858
   * - Release delay sigma, judging seeds 17 to 32 (ps)
     - 1.087
     - 1.492
     - 1.180
   * - 3 sqrt(2) sigma of the judging seeds (ps), at most 5
     - 4.611
     - 6.332
     - 5.006

The judging seeds spread 1.8 times as wide as the design seeds at ss, more
than the 18 % by which either sigma is known, so the design seeds
understated the sigma that the repair was sized on, and
``reset_skew_3sigma`` is missed at ss and, by 0.006 ps, at ff
(``signoff/pending``). Every
instance of the instance run leaves reset on the same cycle, so the spread
is a delay spread and not a slip. On a copy with the planted fault
``prescaler_phase_tied`` the two-instance release after parting gives
569.87 ps at ss, so ``divider_release_skew`` fails there (``signoff sim``
on a patched copy of commit 4309b23). The two-instance run takes about
100 s of CPU a corner and the instance run about 830 s, so the fault, which
reruns ``divider_release`` at every corner, no longer waits on the
instance run.

At the temperature ends and with the wire load doubled the instance run
gives the figures below (``signoff sim signoff/skirl.toml
divider_instances --corner C --at temp=T`` or ``--at cwire=3e-16`` on
commit dca3eef, schematic). The ss corner runs at 125 C and the ff corner
at -40 C, so their nominal points are the CI figures above. The row misses
at ss at both ends, with 0.30 fF at tt and ss, and holds at tt at both ends
and at ff at 125 C. With 0.30 fF the spread at ff halves (0.561 ps against
1.180 ps of judging sigma) while it grows at tt and ss, which was not
explained.

.. list-table::
   :header-rows: 1

   * - Point
     - Design sigma (ps)
     - Worst design pair (ps)
     - Judging sigma (ps)
     - 3 sqrt(2) sigma (ps), at most 5
   * - tt, -40 C
     - 0.502
     - 1.756
     - 0.918
     - 3.893
   * - tt, 125 C
     - 0.603
     - 1.646
     - 1.069
     - 4.536
   * - tt, 0.30 fF
     - 0.668
     - 1.986
     - 1.209
     - 5.131, missed
   * - ss, -40 C
     - 0.734
     - 2.275
     - 1.376
     - 5.839, missed
   * - ss, 0.30 fF
     - 0.946
     - 2.512
     - 1.624
     - 6.891, missed
   * - ff, 125 C
     - 0.578
     - 1.690
     - 1.049
     - 4.451
   * - ff, 0.30 fF
     - 0.292
     - 0.902
     - 0.561
     - 2.382

The two-instance release holds ``divider_release_skew`` at the same
points, with 0.685 and 1.255 ps at tt and -40 and 125 C, 1.101 ps at ss
and -40 C, 1.289 ps at ff and 125 C, and 1.155, 1.936 and 0.502 ps with
0.30 fF at tt, ss and ff (``signoff sim signoff/skirl.toml
divider_release`` on commit dca3eef, schematic).

The divider rows of the ``divider`` bench still draw seeds 1 and 2 alone.

The divider figures come from the ``divider`` bench. It runs two divider
instances at 3.5 GHz, at 3.0 GHz and at 1.1 times the ring's highest
frequency at the corner (band 0, VREG on its clamp), with N stepped 12 to 14
on each instance in its own order. The 3.5 and 3.0 GHz runs take their
phases at 0.54 VDD, the smallest swing in lock. Before every release the two
instances hold prescalers at least one cycle apart and different counter B
and MC states, and at each release their counters must hold the reset
state. The reset skew is judged over eight releases at 3.5 GHz, each a
further eighth of a cycle from the clock, and over the release of each of
the other runs. The period error is judged in all three runs.
Every window in which ``fcount`` is judged at a quarter of the clock holds
at least two and a half of its periods, so the first release of a run comes
at least ten oscillator cycles after the prescaler has started, and the
first hold after counting lasts 15 cycles. With fewer, whether two
``fcount`` edges fell inside a window depended on the prescaler's phase at
power-up.

Two more figures are printed and not judged. The held-low rise is the
highest level of a counter output (a1, a0, load, b1, b0, MC and handb of
both instances) over the counter clock cycles in which it reads low one
oscillator cycle after the clock edge. The hand-off margin is the time from
each ``handb`` transition to the oscillator edge after the one that launched
it, the worst of both instances. The bench no longer searches for the
highest frequency with exact counts, which ``make divider-margin`` runs
(below).

The figures below are from the CI run of commit 09db0e6 (``divider`` bench,
schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ring maximum, band 0 on the clamp (GHz)
     - 7.16
     - 5.26
     - 10.00
   * - Period error, worst of the three runs (ps)
     - 0.035
     - 0.042
     - 0.030
   * - Reset skew, worst release (ps)
     - 1.110
     - 1.283
     - 0.984
   * - Fewest cycles between the instances before a release
     - 1.00
     - 1.00
     - 1.00
   * - fcount period error in reset, 3.5 GHz (ps)
     - 0.223
     - 0.494
     - 0.170
   * - Delay ph0 to fdiv at 3.5 GHz (ps)
     - 59.3
     - 85.9
     - 39.5
   * - First fdiv edge after the releasing edge at 3.5 GHz (ns)
     - 1.638
     - 1.667
     - 1.616
   * - Supply current at 3.5 GHz (uA)
     - 80.1
     - 75.3
     - 88.6
   * - Held-low rise of a counter output, worst run (mV)
     - 7.98
     - 9.86
     - 10.21
   * - Hand-off margin at 1.1 times the ring's maximum (ps)
     - 54.1
     - 73.5
     - 35.7

The reset skew moved from the 0.17 ps of the earlier counters to 1.11 ps at
tt. Every transistor's threshold draw follows the netlist order, so the new
counter devices changed the draws of the retimer that follows them, and the
cause of the change was not looked up further. With the earlier ring the
hand-off margin was 26.3, 42.9 and 17.3 ps at tt, ss and ff (``make wires``
runs of commit 3ad329b). The present ring is slower, so the 1.1-times run
now clocks the divider at 7.88, 5.78 and 11.00 GHz, against about 10.1, 7.1
and 13.9 GHz then.

With the level shifter and retimer written as units, the ``divider`` bench
gives the figures below (``signoff sim signoff/skirl.toml divider --corner
C``, with ``--at cwire=3e-16`` for 0.30 fF, on commit 4309b23, and at ss on
commit 839696b, whose divider decks are the same, schematic). Against the
table above, from an earlier commit, the delay from ``ph0`` is 7 to 13 ps
shorter and the supply current at 3.5 GHz 11 to 13 % higher. No divider
bench run of the same commit without the units was made, so the units'
share of these changes is not known. The search for the highest frequency
with exact counts was not run on this design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 0.30 fF
     - ff, 0.30 fF
   * - Ring maximum, band 0 on the clamp (GHz)
     - 6.27
     - 4.38
     - 8.14
     - 4.24
     - 7.95
   * - Period error, worst of the three runs (ps)
     - 0.036
     - 0.043
     - 0.039
     - 0.046
     - 0.041
   * - Reset skew, worst release (ps)
     - 1.612
     - 1.820
     - 1.838
     - 1.983
     - 1.005
   * - fcount period error in reset, 3.5 GHz (ps)
     - 0.197
     - 0.541
     - 0.160
     - 0.639
     - 0.187
   * - Delay ph0 to fdiv at 3.5 GHz (ps)
     - 50.28
     - 72.88
     - 32.80
     - 79.85
     - 35.21
   * - Supply current at 3.5 GHz (uA)
     - 88.59
     - 84.54
     - 100.37
     - 92.82
     - 109.71
   * - Held-low rise of a counter output, worst run (mV)
     - 8.65
     - 8.52
     - 8.44
     - 7.23
     - 7.37
   * - Hand-off margin at 1.1 times the ring's maximum (ps)
     - 72.13
     - 107.01
     - 56.85
     - 97.99
     - 51.76

Highest frequency with exact counts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search runs only under ``make divider-margin`` (``python3
benches/divider.py --margin`` under its own configuration
``benches/divider_margin.toml``), outside signoff CI. It makes four runs
from 1.1 to 2 times the ring's maximum, three halvings after a first run at
the top, each run counting N = 12 and 14 on each instance after one
release, so the figure is known to within one eighth of that span. Each
figure is the highest frequency of the search at which both instances
counted N = 12 and 14 exactly, the next step of the search failed, and the
resolution is the gap to that step (schematic).

The table below was made with the earlier ring of commit 7f5485f. With the
present ring the search spans 7.88 to 14.33 GHz at tt, because the ring's
maximum fell to 7.16 GHz, and the divider counts exactly at the top of it
(``signoff sim benches/divider_margin.toml divider_margin --corner tt -j 1``
on commit 58f159f, schematic), so the figure lies above 14.33 GHz and is not
printed. The divider itself is unchanged, and its earlier figure at tt,
14.29 GHz, lay inside the earlier ring's span. The present ring was not
searched at ss and ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.15 fF (GHz)
     - Resolution (GHz)
     - 0.30 fF (GHz)
     - Resolution (GHz)
   * - tt
     - 14.29
     - 1.04
     - 12.82
     - 1.00
   * - ss
     - 9.94
     - 0.72
     - 8.77
     - 0.64
   * - ff
     - 19.53
     - 1.42
     - 16.00
     - 1.36

All six come from the ``make wires`` runs of commit 3ad329b, when the
``divider`` bench still ran the search (``signoff sim signoff/skirl.toml
divider --corner C``, with ``--at cwire=3e-16`` for 0.30 fF). The study
marks the 0.30 fF runs "with
uncommitted changes", which were edits to ``doc/failures.rst`` and this
file. Their netlists match the committed circuits device for device, and
the bench was unchanged. In each of the six the 1.1-times run counted
exactly and the search's first run, at twice the ring's maximum, did not.
At 0.30 fF the 1.1-times runs give 0.052, 0.024 and 0.048 ps of period
error, 0.72, 1.33 and 0.47 ps of reset skew and hand-off margins of 18.6,
45.1 and 12.7 ps at tt, ss and ff, and the held-low rise over all three
runs is at most 7.3, 8.4 and 9.6 mV.

With 0.30 fF the bench was also run at the other temperature end of each
corner (``--at cwire=3e-16 --at temp=T``, circuits and bench of commit
3ad329b, schematic), and both rows are met there:

.. list-table::
   :header-rows: 1

   * - Run
     - Period error (ps)
     - Reset skew (ps)
     - Held-low rise (mV)
     - Hand-off margin (ps)
     - Exact counts up to (GHz)
   * - tt, -40 C
     - 0.044
     - 0.623
     - 7.5
     - 23.4
     - 11.95
   * - tt, 125 C
     - 0.028
     - 1.271
     - 9.8
     - 20.8
     - 10.85
   * - ss, -40 C
     - 0.043
     - 0.810
     - 6.8
     - 30.0
     - 9.38
   * - ff, 125 C
     - 0.027
     - 0.956
     - 11.0
     - 17.7
     - 15.55

No run was made at -40 C or 125 C with 0.15 fF.

Phases
------

The phase bench (``python3 benches/phases.py``) runs the ring, the eight
phase buffers with their 20 fF slice loads and the four level shifters (the
divider's on ``ph0`` and ``ph4`` and three pairs of dummies) at the lock
points of N = 14 and N = 12. It picks the band as the calibration does,
searches VCTRL on the real regulator and bias until the nominal ring runs
within 1 % of N x 250 MHz, and then runs seeds 1 to 16 of the mismatch
draw, each searched to the same frequency on an ideal VREG. Every ring
stage, buffer and shifter is a renamed copy of its cell, so that each draws
its own threshold shifts. The duty cycle of each phase is its high time at
half its own swing over eight settled periods, and the spacing is the delay
from each phase to the next as a fraction of the period, on rising and on
falling edges. ``ph(k+1)`` lags ``ph(k)`` by 45 degrees, and ``ph0`` lags
``ph7``. The nominal netlist is also run on the ideal VREG, and the shift of
its duty cycle against the regulated run is printed.

.. list-table:: Worst of seeds 1 to 16 and of the eight phases (schematic)
   :header-rows: 1

   * - Run
     - Duty-cycle error, N = 14 (%)
     - Spacing error, N = 14 (degrees)
     - Duty-cycle error, N = 12 (%)
     - Spacing error, N = 12 (degrees)
   * - tt, CI run of commit 09db0e6
     - 3.195
     - 8.603
     - 3.295
     - 8.581
   * - tt, nominal netlist, no mismatch (CI)
     - 0.47
     - 0.05
     - 0.50
     - 0.05

At tt the nominal ring ran at 3.4924 GHz in band 3 (VCTRL 482.4 mV) and at
2.9922 GHz in band 4, and the ideal VREG moved the nominal duty cycle by
0.02 % at most. The row is held at tt only, so CI runs the bench at tt.
With the wire load doubled the present design gives 3.274 % and 8.57
degrees at worst (``signoff sim signoff/skirl.toml phases --corner tt -j 1
--at cwire=3e-16``, commit 3e6fdec, schematic), and the same bench at
0.15 fF on that commit repeats 3.295 % and 8.60 degrees
(``doc/failures.rst``). The present design has not been run at ss or ff.

The duty cycle is a stretch row (50 % within 2 %), printed and judged by
nothing. It is missed: the worst seed is 3.3 % from 50 %, and the worst
spacing error is 8.6 degrees (6.8 ps at 3.5 GHz), against 0.5 % and 0.05
degrees without mismatch. The ring stages and the phase buffers share the
figure. With the earlier ring of commit 7f5485f, which gave 6.86 % in CI,
mismatch on the ring stages alone gave 5.27 %, on the buffers alone 4.92 %
and on the level shifters alone 0.10 % at N = 14 (commit 64ad4e5,
``doc/failures.rst``). The present ring has twice the stage devices and
bank capacitance of that ring, with latches of half the main inverter, and
each phase buffer is four parallel devices, for about 0.39 mW more at tt.
That is the second of three recorded attempts, and it gave the lowest
figure (``doc/failures.rst``). If your slices need a tighter phase spacing,
plan a duty-cycle corrector or a per-phase deskew after the buffers.

Logic implementation
--------------------

The start-up logic goes through the stock OpenROAD flow for ASAP7
(``flow/run.py`` with ``flow/config.mk`` and ``flow/constraint.sdc``,
``make flow``). Synthesis uses the slow corner's regular-threshold cells
(CORNER = WC), repair covers the slow and fast corners (CORNERS = slow
fast), the detailed placer leaves two free sites on each side of every cell
(CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2), and the router's seed is fixed
(OR_SEED = 1). The bench then times
the routed block with its extracted parasitics (``6_final.spef``) once at
each corner, one Liberty corner a session, with a 5 % derate on every cell
and net, and counts the routing and design-rule violations (detailed-route
DRC, antenna, unrouted and open nets). The platform's technology LEF
has no antenna rules, so the antenna count finds nothing by construction.
The flow's ``make lvs`` fails as
installed, so no LVS of the block was run.

.. list-table:: Clocks and exceptions
   :header-rows: 1

   * - Constraint
     - Value and reason
   * - ``ref_clk``
     - 4000 ps (250 MHz)
   * - ``fcount``
     - 288 ps, 1.1 times a quarter of 12.60 GHz, the highest frequency at
       ff (band 0 on the clamp) of the ring of commit 7f5485f. The present
       ring reaches 10.00 GHz there (``divider`` bench, CI run of commit
       09db0e6), so the clock is kept at the faster rate, which closes
   * - ``fdiv``
     - 865 ps, 1.1 times that frequency over N = 12
   * - Ports on ``ref_clk``
     - Half a reference cycle outside the block, minimum 0
   * - ``rst_n``
     - Not timed. It reaches the ``ref_clk`` registers only through the
       reset synchroniser, whose release is timed, and the ``fcount`` and
       ``fdiv`` registers leave reset at zero
   * - Gray bits of the ``fcount`` and ``fdiv`` counts
     - At most one launching period from each bit's register to its first
       synchroniser stage, hold not timed. This bounds the skew between the
       bits of one count
   * - Watchdog bits (``ref_clk`` on ``fcount``, trip level, trip toggle)
     - At most one ``fcount`` period to the first synchroniser stage, hold
       not timed
   * - Trip to the hold flop's asynchronous set
     - Not timed. The set acts only after ``ref_clk`` has stopped

.. list-table:: Routed logic, flow bench on commit 6d8bf71
   :header-rows: 1

   * - Figure
     - Value
   * - Violations (route DRC, antenna, unrouted, open)
     - 0 (0, 0, 0, 0)
   * - Setup slack, slow and fast corner (ps)
     - 9.1 and 160.0
   * - Hold slack, slow and fast corner (ps)
     - 49.4 and 22.2
   * - Die and core area (um2)
     - 1538 and 1224
   * - Standard-cell area (um2)
     - 533.8
   * - Standard cells, without fill, decap and tap
     - 4437
   * - Power, vectorless, slow and fast corner (mW)
     - 1.03 and 1.72

The figures come from ``signoff sim signoff/skirl.toml flow`` on commit
6d8bf71, the first with the padded cells, which took 339 s on four threads
against 401 s for the flow of 33de3b7 on the same machine
(``doc/failures.rst``, Flow run time), and the CI run of commit eba4099
gave the same figures. The CI run of commit 33de3b7, before the padding, gave
8.1 and 159.4 ps of setup slack, 51.4 and 23.7 ps of hold slack and 4442
cells on the same die. Every cell is a regular-threshold cell. The setup margin is
least on the ``fcount`` counter, whose count steps in three-bit groups on
carries decoded a cycle ahead, because a 12-bit increment does not settle in
288 ps at the slow corner (``doc/failures.rst``).

With the present start-up waits the same command on commit 63d6879 gave no
violation, 15.0 and 162.7 ps of setup slack, 48.5 and 21.3 ps of hold slack,
4386 cells in 531.8 um2 on the same die, and 0.758 and 1.26 mW. It took
934 s, with the flow's four threads held to three cores.

``doc/flow_layout.png`` shows the routed block of the run of 6d8bf71.

Gate lengths
------------

Every transistor is drawn at the kit's one gate length, 20 nm. A longer
channel is a series stack of 20 nm gates, written one line a gate so that
each gate draws its own threshold, and no stack has more than eight gates.
Stacks stand only where length buys matching, gain, output resistance or
weakness. ``python3 skirl/gates.py`` lists every device at another length
and every longer stack, and counts each block's device lines with what it
places. ``tests/test_gates.py`` runs it on every netlist under
``circuits/`` and on the bench decks. The table gives the device lines of
each block before the conversion (commit 09db0e6) and after it.

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - After
     - Change
   * - ``pfd``
     - 86
     - 98
     - Twelve 40 nm keepers as stacks of two one-fin gates
   * - ``charge_pump``
     - 44
     - 89
     - Units of 64 fins as four-gate NMOS and three-gate PMOS stacks, a one-gate
       cascode on every sink and on the reference diode, replica buffer pair
       and loads as four-gate stacks
   * - ``bias``
     - 72
     - 80
     - Pump reference amplifier as stacks of two and three gates, precharge
       buffer without its servo, its output source a two-gate stack of 168 fins
       a gate, bias diode and tails as two-gate stacks
   * - ``regulator``
     - 34
     - 51
     - One input pair behind a mux, pass device a stack of three gates of
       4200 fins, amplifier and bias devices as two-gate stacks of units
   * - ``ring_stage``
     - 14
     - 18
     - Main inverters as stacks of two gates, latches as single gates
   * - ``counter_a``, ``counter_b``
     - 102, 92
     - 114, 110
     - Load and borrow gates and the retimer's keepers in the SRAM flavour
       at 20 nm; keepers that fight a stage as stacks of three (A) and four
       (B) one-fin SRAM gates
   * - ``retimer``
     - 79
     - 79
     - Keepers in the SRAM flavour at 20 nm
   * - ``skirl`` (the top, with everything it places)
     - 717
     - 845
     -

The precharge buffer of parallel units took ``bias`` from 80 to 107 device
lines and the top from 845 to 872, about 3 % more CPU in every transistor run
of the whole PLL, and ``precharge_level`` has 33.

Every gate line costs about 10 us of CPU per Newton iteration in every
transistor run. A first pump of eight-gate stacks (157 lines) doubled the
pump bench at tt and stalled the noise bench's divider ripple run, so the
pump takes its output resistance from cascodes and its stacks stop at four
gates. Its mirrors run in weak inversion, where gm/Id is near its limit at
any density, and their matching comes from the fins on each gate line and
the gates of each stack. The precharge buffer lost its servo, whose stacked
stages found no operating point at -40 C, and a wider output source holds
the static error on its own (``doc/failures.rst``).

Mismatch yield
--------------

Every figure that device mismatch moves is judged twice. The design seeds 1
to 16 are the draws on which the blocks are sized and tuned, and the rows of
the specification take their worst. The judging seeds 17 to 32 are never
used while designing: their mean, sample sigma and abs(mean) + 3 sigma are
held to the same limit by rows of the project. The worst of sixteen draws
sits near 1.9 sigma, so a figure met on the worst design seed can still fail
about one part in thirty. A sigma from sixteen draws is good to about 18 %
(one standard error), so a three-sigma figure within a fifth of its limit
is not a margin. Each draw shifts every transistor line's threshold with a
sigma of 15 mV over the square root of its multiplier, keyed by the seed and
the line's subcircuit and device name (``skirl/spice.py``).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Corner, temperature
     - Worst of seeds 1 to 16
     - Seeds 17 to 32: mean, sigma
     - abs(mean) + 3 sigma
     - Run
   * - Precharge error, C1 less its level (3 mV)
     - tt, -40 C
     - +0.723 mV (seed 14, tap 2)
     - -0.239, 0.354 mV (tap 6)
     - 1.300 mV
     - CI run of commit 9b096f9, schematic
   * - Precharge error, C1 less its level (3 mV)
     - tt, 125 C
     - +1.070 mV (seed 14, tap 2)
     - -0.471, 0.432 mV (tap 6)
     - 1.767 mV
     - CI run of commit 9b096f9, schematic
   * - Precharge error, C1 less its level (3 mV)
     - ss, -40 C
     - +0.779 mV (seed 14, tap 2)
     - -0.237, 0.370 mV (tap 6)
     - 1.348 mV
     - CI run of commit 9b096f9, schematic
   * - Precharge error, C1 less its level (3 mV)
     - ss, 125 C
     - +1.146 mV (seed 14, tap 2)
     - -0.554, 0.447 mV (tap 6)
     - 1.895 mV
     - CI run of commit 9b096f9, schematic
   * - Precharge error, C1 less its level (3 mV)
     - ff, -40 C
     - +0.695 mV (seed 14, tap 2)
     - -0.246, 0.347 mV (tap 6)
     - 1.286 mV
     - CI run of commit 9b096f9, schematic
   * - Precharge error, C1 less its level (3 mV)
     - ff, 125 C
     - +1.036 mV (seed 14, tap 2)
     - -0.440, 0.432 mV (tap 6)
     - 1.736 mV
     - CI run of commit 9b096f9, schematic
   * - Regulator error, VREG less vtap (no limit)
     - tt, -40 C
     - 7.840 mV
     - -2.227, 3.260 mV
     - 12.006 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator error, VREG less vtap (no limit)
     - tt, 125 C
     - 7.446 mV
     - -3.742, 3.248 mV
     - 13.488 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator error, VREG less vtap (no limit)
     - ss, -40 C
     - 7.697 mV
     - -2.339, 3.256 mV
     - 12.106 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator error, VREG less vtap (no limit)
     - ss, 125 C
     - 7.927 mV
     - -4.301, 3.246 mV
     - 14.039 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator error, VREG less vtap (no limit)
     - ff, -40 C
     - 8.081 mV
     - -2.075, 3.296 mV
     - 11.962 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator error, VREG less vtap (no limit)
     - ff, 125 C
     - 8.006 mV
     - -3.200, 3.307 mV
     - 13.120 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator path difference, tap against VCTRL (3 mV)
     - tt, -40 C
     - 0.014 mV
     - +0.011, 0.003 mV
     - 0.021 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator path difference, tap against VCTRL (3 mV)
     - tt, 125 C
     - 0.028 mV
     - +0.024, 0.004 mV
     - 0.036 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator path difference, tap against VCTRL (3 mV)
     - ss, -40 C
     - 0.010 mV
     - +0.007, 0.002 mV
     - 0.012 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator path difference, tap against VCTRL (3 mV)
     - ss, 125 C
     - 0.015 mV
     - +0.011, 0.003 mV
     - 0.020 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator path difference, tap against VCTRL (3 mV)
     - ff, -40 C
     - 0.019 mV
     - +0.013, 0.005 mV
     - 0.028 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Regulator path difference, tap against VCTRL (3 mV)
     - ff, 125 C
     - 0.027 mV
     - +0.021, 0.003 mV
     - 0.031 mV
     - ``signoff sim signoff/skirl.toml startup_seeds --corner C`` on commit c0606af, schematic
   * - Static phase error (20 ps)
     - tt, -40 C
     - +7.16 ps (seed 13)
     - +1.72, 2.76 ps
     - 10.01 ps
     - CI run of commit d33f94c, schematic
   * - Static phase error (20 ps)
     - tt, 125 C
     - +6.53 ps (seed 12)
     - -0.25, 3.13 ps
     - 9.64 ps
     - CI run of commit d33f94c, schematic
   * - Static phase error (20 ps)
     - ss, -40 C
     - -11.54 ps (seed 15)
     - -0.91, 3.68 ps
     - 11.94 ps
     - CI run of commit d33f94c, schematic
   * - Static phase error (20 ps)
     - ss, 125 C
     - +7.27 ps (seed 12)
     - -0.76, 3.65 ps
     - 11.72 ps
     - CI run of commit d33f94c, schematic
   * - Static phase error (20 ps)
     - ff, -40 C
     - +7.49 ps (seed 12)
     - +3.63, 2.30 ps
     - 10.51 ps
     - CI run of commit d33f94c, schematic
   * - Static phase error (20 ps)
     - ff, 125 C
     - +5.86 ps (seed 12)
     - +0.34, 2.58 ps
     - 8.09 ps
     - CI run of commit d33f94c, schematic
   * - Reset skew between instances (5 ps), three-sigma figure 3 sqrt(2) sigma
     - tt
     - 1.710 ps (worst of eight pairs)
     - instance delay sigma 1.087 ps
     - 4.612 ps
     - CI run of commit d33f94c, schematic
   * - Reset skew between instances (5 ps), three-sigma figure 3 sqrt(2) sigma
     - ss
     - 2.420 ps (worst of eight pairs)
     - instance delay sigma 1.493 ps
     - 6.336 ps, missed
     - CI run of commit d33f94c, schematic
   * - Reset skew between instances (5 ps), three-sigma figure 3 sqrt(2) sigma
     - ff
     - 2.124 ps (worst of eight pairs)
     - instance delay sigma 1.181 ps
     - 5.010 ps, missed
     - CI run of commit d33f94c, schematic
   * - Pump current against the nominal netlist's, at each N's trim and lock point (no limit)
     - tt
     - +3.48 % (seed 9, N = 14)
     - UP current +0.08, 1.57 % (N = 14)
     - 4.78 %
     - CI run of commit d9061e7, schematic
   * - Pump current against the nominal netlist's, at each N's trim and lock point (no limit)
     - ss
     - +2.67 % (seed 1, N = 12)
     - UP current +0.42, 1.50 % (N = 12)
     - 4.92 %
     - CI run of commit d9061e7, schematic
   * - Pump current against the nominal netlist's, at each N's trim and lock point (no limit)
     - ff
     - +4.80 % (seed 1, N = 12)
     - UP current -0.03, 2.17 % (N = 12)
     - 6.55 %
     - CI run of commit d9061e7, schematic
   * - Output duty-cycle error (2 %, stretch)
     - tt
     - 3.216 % (missed)
     - ph0 at -1.04, 0.89 % (N = 12)
     - 3.70 %
     - CI run of commit d33f94c, schematic

The reset skew of two instances has no mean, because both draw from the
same distribution, so its three-sigma figure is 3 sqrt(2) times the sigma of
one instance's release delay against a common reference edge. Every lock
run of the static phase error starts from the nominal operating point and
runs without node shunts (Pump). The regulator's own error is shared by calibration and lock, so only its path
difference is held. The pump current and duty cycle figures take each
direction or phase as a figure of its own over the judging seeds and give
the worst of them. The cold start and the loop response take the design
seeds' lowest and highest pump current, about -3.6 to +4.8 % from nominal,
while the judging seeds reach 6.55 % at three sigma at ff. The response
rows were not run at that current, and at the design seeds' ends the
peaking is at most 1.032 dB against 2 dB.

One three-sigma figure with a limit misses. The reset skew misses at ss
and ff, where the judging seeds' sigma is about 1.8 times the design seeds'
(0.817 ps at ss), more than the 18 % uncertainty explains. It stands on
``signoff/pending`` with its attempts in ``doc/failures.rst``. The static
phase error, which missed at ss and -40 C with the wire load doubled
(21.26 ps on commit d5dba6c), holds 20 ps at every point at 0.30 fF with
the eight-gate replica buffer (15.42 ps at worst, at tt and -40 C, Pump).
The duty cycle misses its stretch row on the design seeds already.

Doubled wire loads
------------------

``make wires`` ran every analog bench at every corner with the local wire load
on every net doubled to 0.30 fF, and ``doc/wire_loads.rst`` (generated) gives
each row's figure and margin at both loads (schematic, or model for the
model rows). Those runs were made on commits 1fc9dca, b0b2db1, ba92edb and
3ad329b, before the present pump, detector and ring, and the present ring
has been run at 0.30 fF with the benches listed after the pump table
below. Doubling removes these margins:

- The divider keeps both its rows. Its worst period error is 0.052 ps and
  its worst reset skew 1.369 ps (ss), and the hand-off margin falls from
  17.3 to 12.7 ps at ff, its smallest (``make wires`` runs of the divider
  bench on commit 3ad329b, the earlier ring, schematic). The divider of
  commit b0b2db1 missed both rows at 0.30 fF, which the counters' held
  nodes and the retimer's hand-off caused (``doc/failures.rst``).
- The jitter at ss rises from 3.43 to 4.18 ps, so its margin to 5 ps falls
  from 1.57 to 0.82 ps (model estimate, ``make wires`` on commit b0b2db1,
  the earlier ring).
- ``doc/wire_loads.rst`` holds the first pump, whose static phase error
  missed the row at both loads. The present pump now holds the row at
  0.30 fF with the present detector. The pump bench on commit 3949278,
  which has the present detector and the earlier ring (``signoff sim
  signoff/skirl.toml pump --corner C -j 2``, with and without ``--at
  cwire=3e-16``, schematic), gives these figures, each the worst of
  seeds 1 to 16:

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

  The detector of commit 7f5485f missed the row at ss and -40 C with the
  doubled load (21.83 ps against 18.84 ps at 0.15 fF), because its
  flip-flops cleared through a slow chain of small devices whose draws each
  moved the end of a pulse. The cause and the three attempts are in
  ``doc/failures.rst``. Before the bench repeated a lock run whose operating
  point failed, the first pump's seed 9 at ss and -40 C gave no figure.
- The present design, with the resized ring as well, holds its rows at
  0.30 fF in these runs (``signoff sim signoff/skirl.toml BENCH --corner C
  --at cwire=3e-16``, schematic unless marked). The pump bench on commit
  58f159f gives a static phase error of at most 13.36, 15.02 and 12.13 ps
  and a spur of at most -50.26, -53.78 and -50.52 dBc at tt, ss and ff,
  both temperatures. The ``vco`` bench on 58f159f reaches 0.847 to
  5.145 GHz with 65.3 % band overlap at ss and 1.842 to 9.829 GHz with
  115.9 % at ff. The model bench at ss on commit f26d845 (present ring, earlier detector) gives a cold-start
  lock of at most 2.872 us, a bandwidth of 9.79 to 11.45 MHz and a peaking
  of at most 0.53 dB (model). The phase bench at tt on 3e6fdec gives
  3.274 %, still missing the stretch row. On commit 7b98a6e the divider
  bench gives a period error of at most 0.047 and 0.039 ps and a reset skew
  of at most 1.396 and 0.613 ps at ss and ff, and the startup bench a tap
  error of 1.803 and 1.363 mV there.
- The design with every block but the pump and the precharge buffer at
  20 nm gates holds its rows at 0.30 fF in these runs (schematic). The loop
  bench at ss on commit de365de gives a phase error of 1.844 ps, a charge
  slope of 1.016, a model agreement of 5.218 %, no count or sign error and
  2.219 mW. The ``vco`` bench at ff on commit 5ddc6e6 reaches 1.625 to
  7.918 GHz with 105.4 % band overlap. The loop bench at tt on commit
  9804528 gives 3.173 ps, a charge slope of 0.981, a model agreement of
  4.472 %, no count or sign error and 2.509 mW. On commit f743c0c the model
  bench at ss gives a cold-start lock of 2.924 us, a bandwidth of 9.80 to
  10.94 MHz and a peaking of 0.531 dB (model), and the noise bench at ss a
  jitter of 3.70 ps and a supply TIE of 4.39 ps (model estimates).
- The present design, with every block at 20 nm gates, holds the loop and
  noise rows at 0.30 fF (``signoff sim signoff/skirl.toml BENCH --corner C
  --at cwire=3e-16 -j 1``, schematic, the jitter figures model estimates
  from simulated sensitivities and device noise). The loop bench on commit
  6628e30 gives a phase error of 1.124, 3.188 and 2.405 ps, a charge slope
  of 0.972, 0.998 and 0.944, a model agreement of 5.27, 6.20 and 4.52 %, no
  count or sign error and 2.490, 2.208 and 3.086 mW at tt, ss and ff, and
  its settling run went through at the 10 ps step at every corner. The
  noise bench gives a jitter of 3.03, 3.75 and 2.31 ps and a supply TIE of
  1.37, 4.42 and 0.98 ps at tt, ss and ff (ss with the bench code of
  6628e30, tt and ff with the noise bench's steps of commit f4021db). The
  model bench has not run at 0.30 fF on this design.
- With the settling run's step guide and the noise bench's single divider
  release, the loop bench at 0.30 fF gives a phase error of 1.134, 3.194
  and 2.408 ps, a charge slope of 0.972, 1.000 and 0.944, a model agreement
  of 5.18, 5.74 and 4.70 %, no count or sign error and 2.491, 2.208 and
  3.086 mW at tt, ss and ff (ff on commit 1cd6b04, tt and ss on 247b9c3),
  and the noise bench a jitter of 3.03, 3.75 and 2.31 ps and a supply TIE
  of 1.37, 4.38 and 0.98 ps (commit ac8cf19, model estimates). Every
  settling run went through at its first step.
- The pump bench at ss and -40 C on commit f743c0c, with the earlier
  pump, missed its row at 0.30 fF (20.02 ps against 20 ps). With the 20 nm
  pump its lock runs hold there, but its transfer run stalled on its time
  step 73 ps after a falling reference edge, where the detector's master
  latch was still switching, so the bench gave no row figure. The
  falling-edge tick window now closes 40 ps later for each 0.15 fF of wire
  load above 0.15 fF (commit 01452ae). The pump bench at 0.30 fF on that
  commit gives a worst seed of 12.287, 17.297 and 10.055 ps and a spur of at
  most -54.44 dBc at tt, ss and ff and -40 C, and 9.296, 10.223 and 7.890 ps
  at 125 C (``signoff sim signoff/skirl.toml pump --corner C --at temp=T
  --at cwire=3e-16 -j 1``, schematic). Its figures at 0.15 fF are unchanged.
  At tt and -40 C with 0.30 fF the default solver finds no operating point
  for the transfer run or for 14 of the 16 lock runs, which then run with
  node shunts that add about 2 ps of offset.
- The present pump, with the eight-gate replica buffer, holds the static
  phase error at 0.30 fF at every corner and both temperature ends, with a
  worst design seed of 10.65 ps and abs(mean) + 3 sigma of the judging seeds
  of 15.42 ps at worst (tt and -40 C), and a spur of at most -54.81 dBc
  (``signoff sim signoff/skirl.toml pump --corner C --at temp=-40,125 --at
  cwire=3e-16`` on commit 801d995, schematic, Pump).
- The settled phase error of the settling run grows by 0.7 to 3.7 ps. The
  range, bandwidth, peaking, calibration taps, cold-start lock, power and
  model agreement move by about a tenth of their margin at most, and the
  supply TIE at ss falls from 3.33 to 1.09 ps (``make wires`` on commit
  b0b2db1, the first pump and the earlier ring and detector).

Bench CPU
---------

Every bench prints ``cpu_total_s``, the user and system CPU of its own
process and of every simulator, Icarus or OpenROAD process it ran, and
``doc/results.py`` sums them over corners, temperature ends and the fault
runs. CPU, not wall time, is what a bench costs, because signoff runs one
bench a core and a later machine may have only two cores. The budget of each
line is the plan's (12,700 s in all). The table below gives the CPU of each
bench in the CI run, in seconds. A bench that runs at both temperature ends
is summed over them at each corner, and ``logic`` and ``flow`` run at no
corner.

.. bench CPU table, generated by doc/results.py from CI run of commit d33f94c

.. list-table::
   :header-rows: 1

   * - Benches
     - tt
     - ss
     - ff
     - CPU (s)
     - Budget (s)
   * - ``loop``
     - 911
     - 927
     - 945
     - 2784
     - 3300
   * - ``pump``
     - 798
     - 792
     - 743
     - 2332
     - 2400
   * - ``divider``, ``divider_release``, ``divider_instances``
     - 538
     - 503
     - 552
     - 1593
     - 2000
   * - ``noise``
     - 338
     - 327
     - 360
     - 1025
     - 1300
   * - ``model``, ``model_response``
     - 206
     - 191
     - 230
     - 628
     - 900
   * - ``startup``, ``startup_seeds``
     - 112
     - 110
     - 114
     - 336
     - 600
   * - ``vco``
     - 154
     - 124
     - 171
     - 449
     - 500
   * - ``phases``, ``logic``, ``flow``
     - 290
     -
     -
     - 1140
     - 900
   * - Faults, each a rerun of its bench
     -
     -
     -
     - 1235
     - 800
   * - Sum
     -
     -
     -
     - 11523
     - 12700

.. end of the generated bench CPU table

The CI run of commit d33f94c took 29 minutes on 8 cores and 11,565 s of CPU for the whole ``.ci/run``, which prints its own CPU at its end. The same benches took 11,523 s, 12,362 s, 12,632 s and 12,193 s in the CI runs of d33f94c, 3ab2c28 (the same benches, with these documents), a7cfbdd and fc7f2aa on the same machine (the last before the loop bench's guide change), with the same figures, because a bench's CPU rises with the load of the machine. The ``pump`` line sits just under its budget, and the ``phases``, ``logic`` and ``flow`` line and the faults lie over theirs, because the flow takes about 750 s and its fault's rerun about 980 s.

What sets each bench's CPU, and how its steps were chosen:

- ``loop``: the settling run, 100,930 time points for 640 ns, 916 a
  reference cycle over the 20 ticked edges and about 590 after them, of
  which 411 are the 10 ps maximum step between edges. The guide holds the
  step near 1.2 ps from 30 ps before to 200 ps after each later edge. The
  transistor run takes 98 % of its steps at its 3 ps maximum.
- ``pump``: the nominal netlist's operating point is solved once a point and
  seeds every lock and transfer run (Pump), so no run fails before it
  starts. What is left is 32 lock runs of 1302 time points (about 60 % of a
  point) and the 62-cycle transfer run (about 30 %).
- ``divider``, ``divider_release`` and ``divider_instances``: one instance a
  deck, because a device costs about 1.9 times as much in a deck of 32
  instances as in a deck of one. The step stays at 50 a cycle, because the
  release delays move by 1.7 to 1.9 ps at 25 a cycle.
- ``noise``, ``model`` and ``model_response``: the ring runs at a 3 ps
  maximum step (the frequency within 0.11 % of a 0.5 ps run at every corner)
  and the model benches' divider run at 3 ps. The ISF runs take 2 ps, because
  3 ps moved the jitter by 3.3 % at ff.
- ``startup`` and ``startup_seeds``: the calibration run at a 0.2 ns maximum
  step, and each precharge level of a seed in a deck of its own, seeded from
  the nominal netlist's operating point at that level with ``reltol=1e-4``.
- ``phases``: a 4 ps maximum step (the duty cycles within 0.012 points of a
  1 ps run).
- ``vco`` and ``flow``: unchanged. The band holds at ss and 125 C have not
  settled by the end of their 4 ns, so no shorter hold keeps the frequencies
  within 0.2 %, and the flow's detailed router takes the same CPU on one
  thread as on four.

Steps that were tried and refused are recorded in ``doc/failures.rst``
(Bench CPU against the CPU budget).

Plots
-----

``make plots`` runs the ``vco``, ``loop`` and ``noise`` benches at tt and the
flow, and ``doc/plots.py`` then draws these from them. Each title names the
commit and the run.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``doc/tuning_tt.png``
     - Frequency against VCTRL for every band (``vco`` bench, schematic)
   * - ``doc/lock_tt.png``
     - Phase error, VCTRL and VREG of the settling run (``loop`` bench,
       schematic with a behavioural ring and divider)
   * - ``doc/phase_noise_tt.png``
     - Output phase noise by source (``noise`` bench, a model estimate from
       simulated sensitivities and device noise)
   * - ``doc/cold_start_tt.png``
     - VCTRL, the calibration's outputs, STATUS.lock and the phase error
       from reset to lock at N = 14, the start-up RTL in Icarus with the
       model plant of ``tests/cases/plant_tt.toml``
   * - ``doc/flow_layout.png``
     - The routed start-up logic (``make flow``), in the kit's layer colours
   * - ``doc/transfer_tt.png``
     - Charge per reference cycle against the feedback edge's offset, the
       detector and pump outside the loop (``pump`` bench, nominal netlist)

The layout picture comes from the flow bench's GDS of the CI run of commit
eba4099, drawn by ``flow/layout_png.py``. The tuning, lock, phase-noise,
transfer and cold-start plots were drawn by ``doc/plots.py --runs`` from the
build folder of the CI run of commit d33f94c (the transfer plot from the
pump bench's runs at every corner and temperature).
The cold-start plot runs the start-up RTL in Icarus on the model plant of
``tests/cases/plant_tt.toml``, which holds the earlier ring's plants.

Release run
-----------

``signoff run signoff/skirl.toml --release`` ran on a clean clone of commit
245ff47 with an empty HOME, after the CI run of commit eba4099 (the same
benches and circuits, only documents differ), and took 31 minutes
(211 minutes of CPU) on the machine of that CI run. It printed these lines,
after the checks that have nothing to judge (no Liberty, no rebuilt view,
no goal):

.. code-block:: text

   PASS  lock         2 of 2 items passed, 0 s
   PASS  spec         32 of 32 items passed, 1476 s
   PASS  faults       4 of 4 items passed, 387 s
   SIGNOFF PASS skirl: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Every figure of its ``spec/values.csv`` equals the CI run's of eba4099, and
its notes are that run's, among them the duty-cycle stretch row missed at
3.188 %. It passed with the four rows of ``signoff/pending`` open, all of
them the project's own (keys without a colon). An earlier release run, on
commit 33de3b7 on the earlier machine, also ended in ``SIGNOFF PASS`` and
took 62 minutes.

What was run and what was not
-----------------------------

- The benches' present steps and starting points (Bench CPU) were studied
  on their own decks at tt, ss and ff, and each changed bench was run whole
  before and after at every corner and temperature end that it judges,
  except the loop bench, which ran whole before the change at tt only (its
  settling deck was rerun by hand at ss and ff), and the phase bench, which
  ran at tt alone, where its row is held. The planted faults were run on the
  changed benches at every corner in the CI run. ``make wires``, ``make
  lock-long``, ``make divider-margin`` and ``make mutants`` were not run on
  the changed benches, and no bench was run with the wire load doubled after
  the change. No circuit changed.
- Every analog block is a schematic with junction areas and estimated wire
  loads. No layout of the analog blocks exists, so nothing analog is
  extracted. Only the start-up logic is placed and routed, and its timing
  uses the flow's own extracted parasitics. Its LVS was not run, because the
  flow's ``make lvs`` fails as installed.
- The closed loop on transistors is judged in two runs at every corner, the
  settling run with a behavioural ring and divider and ten reference cycles
  of the whole PLL on transistors.
- The whole acquisition on transistors is a recorded target at tt only
  (``make lock-long``, ``doc/lock_long.txt``, schematic), last run on
  commit 41af633, with the pump's steering pair and the divider's units of
  the three-sigma repairs but before the eight-gate replica buffer. Its
  lock run took 6613 s of CPU for the 600 ns transient. The phase error
  settles from a 150 ps step to 2.443 ps over the last ten of 150 cycles,
  against 0.392 ps in the settling run of the same bench run, whose ring and
  divider are behavioural and whose zero-charge error is 0.92 ps. The model
  built from that run's block figures lies within 2.90 % of the step from
  the transistor run and within 2.75 % from the settling run. Every cycle
  counts exactly 14 ring cycles, and the power is 2.505 mW. The bench counts
  79 cycles as wrong-signed, because the loop settles about 2.4 ps off zero,
  so each cycle between zero and that offset moves the error towards it
  rather than to zero. The 1.5 ps between the two runs' zero-charge points
  lies at the detector, where the runs differ in the retimed ``fdiv`` edge
  and in the time step (3 ps against about 0.6 ps around each edge), and
  the two were not separated. On commit 07e11fc, before the 20 nm
  conversion, the same run settled to 3.89 ps, with the model within 3.8 %.
- The settling run's breakpoints cover 30 ps before to 200 ps after each of
  the first 20 reference edges, and its step guide the same window of every
  later edge. Before them, on its 10 ps step alone, the run settled at
  4.97 / 0.54 / 1.98 ps at tt / ss / ff (CI run of commit 09db0e6) at the
  edge of a band in which its charge did not follow the error (Loop bench).
- Jitter and phase noise are estimates from simulated sensitivities and
  device noise. The reference is taken as noiseless. Noise of the phase
  buffers' own outputs and of the retimer and counters is not counted, and
  the ISF's linearity in kick size was not checked.
- Mismatch is a threshold shift alone, drawn from the design seeds 1 to 16
  and the judging seeds 17 to 32 (Mismatch yield), because the kit has no
  mismatch models. Each transistor line draws 15 mV of sigma
  whatever its fins, scaled by 1 / sqrt(m), so a device written as m
  parallel one-fin devices draws as m devices while one of m fins draws as
  one. The detector's edge-timing devices, the divider's level shifter and
  output path, and the ring and buffer devices are written with m for this
  reason. Each shift is drawn from the seed and
  the line's own subcircuit and device name, so a line added to one block
  moves no other block's draw. Runs before commit d04fe6b drew in netlist
  order, so their seeds are other samples. The kit logic cells placed more than once inside the pump and
  bias share their draws.
- The start-up logic is RTL in Icarus. Its bench and the cold starts of the
  ``model`` bench close the loop around the phase-domain model as the
  plant, never around the transistors, and the plant takes the detector's
  reset on-time (30 ps) as an assumed value rather than a measured one, and
  the precharge as a first-order step at the buffer's measured time
  constant, so the plant's precharge is faster than the buffer's slew early
  in a step and slower near its end. No gate-level simulation of the
  routed logic was run.
- The present start-up waits were run on the ``startup`` bench at tt, ss
  and ff and, with 0.30 fF, at ss and ff (commit 46a03c0, before the
  acquisition wait grew to 184 cycles, which that bench does not reach),
  on the logic bench, ``make mutants`` and the flow, and on the ``model``
  bench at ss (commit 8f092ea). The ``model`` bench with the whole precharge
  budget was run at ss with the wire load doubled only before the
  acquisition wait grew (2.472 us, branch commit f231965).
- The logic's power (Logic implementation) is a vectorless estimate of the
  flow at its two corners. The power row covers the transistor blocks (the
  analog blocks and the divider), not the start-up logic.
- The phase bench runs its seeds on an ideal VREG at their own searched
  level, and only the nominal netlist on the regulator.
- The precharge buffer runs under mismatch in operating points only, with
  precharge high, over seeds 1 to 32 in the ``startup_seeds`` bench and over
  the judging seeds in the ``model`` bench. Its settling runs and every
  transient that it takes part in use the nominal netlist, and the decks
  that hold precharge low tie ``vlevel`` to C1 rather than place the
  precharge level block.
- The duty-cycle stretch row is missed after three recorded attempts
  (``doc/failures.rst``), and it stands on the pending list.
- The divider's search for the highest frequency with exact counts
  (``make divider-margin``) was run on the present ring at tt only, where
  the divider counts exactly at the top of its span.
- With the wire load doubled, the 20 nm blocks were run on their own
  branches before they were merged: the ``vco`` bench at tt, ss and ff
  (commit c9587c0, every row held, PSR at 20 MHz -42.52 dB at ss), the
  divider bench at tt, ss and ff (commit d64d4e8, period error at most
  0.069 ps, reset skew at most 2.088 ps), the phase bench at tt (3.132 %)
  and the startup bench's seeds at ss and -40 C and ff and 125 C (scratch,
  commit 9ed75f2, every seed started). On the merged design the loop bench
  at tt and ss and the ``vco`` bench at ff ran at 0.30 fF (Doubled wire
  loads). The model and noise benches ran at 0.30 fF at ss only, and the loop
  bench at ff on commit f743c0c, where it holds every row (2.684 ps, a
  charge slope of 0.968, no count or sign error, 3.114 mW). The charge pump
  at 20 nm gates ran the pump bench at 0.30 fF at every corner and both
  temperatures before it was merged (branch commit 8e3a9be, worst 17.30 ps
  at ss and -40 C), and the precharge buffer at 20 nm gates the startup and
  startup_seeds benches at every corner (branch commit 3c4732e). On the
  design with both, the loop and noise benches ran at 0.30 fF at every
  corner (Doubled wire loads), and the model bench did not.
- At -40 C the default solver finds no operating point for most seeds of
  the pump bench's lock runs, which then run with 1 GOhm node shunts. The
  shunts move a seed's zero-charge offset by about +2 ps (seed 1 at tt and
  -40 C, 6.43 against 4.47 ps with 1 TOhm shunts), so the static phase
  error at -40 C stands about 2 ps above the unshunted circuit's for those
  seeds (``doc/failures.rst``, Node shunts at -40 C).
- The sign row counts each transistor cycle's charge against zero error,
  while the whole PLL on transistors balances its pump at about +4.8 ps at
  ff. On a ring fit that matches the transistor run's 2 ps step the tenth
  cycle at ff lands on that point and reads as wrong (CI run of commit
  41b4170). On the 1 ps fit the transistor ring runs 0.03 % slow, and that
  drift of about 1.1 ps a cycle keeps the error at 9.2 ps in the tenth
  cycle, so the row is met with a margin that is not the loop's own
  (``doc/failures.rst``). In the CI run of bebe725, on the 1 ps fit and the
  20 nm pump, the tenth cycle at ff lay at 9.5 ps with 0.10 fC. The
  transistor run now steps at 3 ps, so its ring runs further below the 1 ps
  fit, and in the CI runs of 33de3b7 and eba4099 the tenth cycle lies at 19.2, 25.8 and
  17.3 ps with 0.27, 0.42 and 0.26 fC at tt, ss and ff, further still from
  the balance point for the same reason. A sign rule judged against the
  loop's own balance point has not been made.
- The whole ``.ci/run`` took 29 minutes and 11,565 s of CPU in the CI run
  of commit d33f94c, on a clean clone with an empty HOME on an 8-core
  machine that ran nothing else (Bench CPU).
- ``signoff run signoff/skirl.toml --release`` ran on commit 245ff47, with
  the benches of eba4099, and ended in ``SIGNOFF PASS`` (Release run).
- The divider's level shifter and retimer units were run on the
  ``divider`` bench at tt, ss and ff and with 0.30 fF at ss and ff (commit
  4309b23, schematic), and on the ``divider_instances`` and
  ``divider_release`` benches at every corner, at both temperature ends and
  with 0.30 fF (commit dca3eef, schematic). The divider's margin search
  (``make divider-margin``) was not run with them.
- The pump's eight-gate replica buffer was run on the ``pump`` bench at
  tt, ss and ff at both temperature ends at 0.15 and 0.30 fF, and on the
  ``loop``, ``noise`` and ``model`` benches at tt (commit 801d995,
  schematic), before the CI run.
- The judging seeds 17 to 32 are run by the ``pump``,
  ``divider_instances``, ``startup_seeds``, ``model`` (pump current and
  precharge buffer) and ``phases`` benches. The model bench's path shift
  runs on the design seeds 1 to 16 alone (Mismatch yield).
