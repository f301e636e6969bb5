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
the level-shifted oscillator retimes. The detector and the divider are
released together on one reference edge. Start-up logic on the reference
clock calibrates the band, the pump current and the filter's starting
voltage before it closes the loop.

Every analog block is a hand-written transistor netlist on the ASAP7 PDK,
pre-layout, with junction areas and an estimated wire load on every net.
Each table of this guide names its run at its head. A schematic figure comes
from ngspice runs of the transistor netlists, and a model figure from the
phase-domain model (``skirl/model.py``), whose every parameter the same bench
measured on the schematic at that corner. A jitter figure is an estimate
from simulated sensitivities and device noise.

Using Skirl
-----------

You supply ``vdd`` (0.7 V within 5 %) and a 250 MHz reference on ``ref``,
and tie the start-up logic ``skirl_logic`` to the analog block as the port
tables show. VREG is made inside from ``vdd`` and needs no pin. Each phase
output drives one slice load of 20 fF, and a different load moves the duty
cycle, the phase spacing and the ring's frequency range.

To start the PLL, release ``rst_n``, write the divide ratio to NSEL and then
write CTRL with enable and start. The logic searches the band, measures
Kvco, sets the pump trim, precharges the filter to the lock point and closes
the loop. Wait for STATUS.ready and then for STATUS.lock, which comes within
the cold-start lock time of the results table. If several instances must be
released together, drive every ``sync_in`` with the AND of every ``ready``.
To change N, write NSEL again and wait for STATUS.lock. A STATUS.cal_fail or
STATUS.lock_fail leaves the loop open with ``ready`` high, and you start
again by writing CTRL.

A calibration holds lock for a drift of supply and temperature about the
conditions it was made at. A band calibrated cold at the top of the supply
range for 3.0 or 3.5 GHz does not reach that frequency hot at the bottom of
it, and the loop then loses lock and calibrates again (Start-up and
calibration). If your application cannot take that gap, start a calibration
(write CTRL) at a time of your choosing after a large change of supply or
temperature.

The reference is taken as noiseless in every jitter figure, so you must add
your reference's own phase noise as it passes through the loop's bandwidth
(Model bench). When the reference stops, the logic holds the detector within
about 20 ns and recalibrates once the reference returns.

Operating conditions
--------------------

.. csv-table::
   :header: "Corner", "Process", "VDD", "Temperature", "R spread", "C spread"

   "tt", "typical", "0.700 V", "25 C", "1.0", "1.0"
   "ss", "slow", "0.665 V", "125 C", "1.2", "1.2"
   "ff", "fast", "0.735 V", "-40 C", "0.8", "0.8"

Every net carries 0.15 fF of wire load, and every transistor has its junction
areas. The benches that mismatch moves also run each corner at the other
temperature end. Mismatch is a threshold shift drawn from fixed seeds
(Mismatch yield).

Ports
-----

.. csv-table:: Analog block ``skirl``
   :header: "Port", "Direction", "Domain", "Function"

   "``vdd``, ``vss``", "supply", "", "0.7 V rail and ground"
   "``ref``", "in", "VDD", "250 MHz reference"
   "``ph0`` to ``ph7``", "out", "VREG", "Eight phases, 45 degrees apart"
   "``enable``", "in", "VDD", "Bias and regulator on"
   "``band[2:0]``", "in", "VDD", "Capacitor bank code, 0 fastest"
   "``trim[3:0]``", "in", "VDD", "Pump current, (8 + trim) x 1.1 uA"
   "``regcode[2:0]``, ``cal``", "in", "VDD", "Ladder tap at VDD x (0.54 + 0.036 code). With ``cal`` high the regulator follows the tap instead of VCTRL"
   "``precharge``, ``fine[2:0]``", "in", "VDD", "Buffer drives C1 and VCTRL to the level VDD x (0.54 + 0.036 (code + fine / 8)). The regulator's reference takes the tap alone"
   "``na[1:0]``, ``nb[1:0]``", "in", "VDD", "Divider parallel port, N = 4 NA + NB (NA must be 3)"
   "``div_rst_n``", "in", "VDD", "Low holds divider and detector. Both are released on the next rising ``ref`` edge"
   "``fdiv``", "out", "VDD", "Retimed divider output"
   "``fcount``", "out", "VDD", "Prescaler output. It runs at f/4 while ``div_rst_n`` is low, whatever NB holds, and whenever NB = 0"

The start-up logic ``skirl_logic`` drives every input above but ``ref`` and
``vdd``, and reads ``fdiv`` and ``fcount``. Every one of its outputs is driven
from a flip-flop.

.. csv-table:: Start-up logic ``skirl_logic``
   :header: "Port", "Direction", "Function"

   "``ref_clk``", "in", "The 250 MHz reference (``ref`` is a keyword of SystemVerilog)"
   "``rst_n``", "in", "Asynchronous reset, active low, released on ``ref_clk``"
   "``psel``, ``penable``, ``pwrite``, ``paddr[4:0]``, ``pwdata[31:0]``, ``prdata[31:0]``, ``pready``, ``pslverr``", "APB", "Register port on ``ref_clk``"
   "``fcount``, ``fdiv``", "in", "From the divider"
   "``ready``", "out", "Calibration of this instance has ended, passed or failed"
   "``sync_in``", "in", "Common release, the AND of every instance's ``ready``"
   "``enable``, ``cal``, ``precharge``, ``regcode[2:0]``, ``fine[2:0]``, ``band[2:0]``, ``trim[3:0]``, ``na[1:0]``, ``nb[1:0]``, ``div_rst_n``", "out", "To the analog block"

Start-up and calibration
------------------------

The start-up logic (``rtl/``, top ``skirl_logic``) runs on the reference and
drives every code input of the analog block. After the write of CTRL it
takes these steps.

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
   the tap-2 count already reaches 16 N, the second count is made at tap 0,
   the chord runs from tap 0 to tap 4, and KVCO bit 24 is set.
4. Trim and precharge level. The precharge moves to the lock point estimated
   from the counts, piecewise linear through the counts at taps 2, 4 and 6,
   in eighths of a tap (``regcode`` and ``fine``). The trim is
   (8 + trim) = round(A N / dcount), rounded half up and limited to 0 to 15,
   with A = 98.25, which puts the nominal bandwidth near 10 MHz over N and
   corners. It is divided while the precharge runs.
5. Release. ``ready`` rises, NA and NB are loaded, and the logic waits for
   ``sync_in``. It drops ``cal`` and ``precharge`` and raises ``div_rst_n``
   together on the third reference edge after ``sync_in`` rises, so that
   every instance sharing one ``sync_in`` is released on one reference edge.
   A release that does not come within 256 cycles of ``ready`` sets
   STATUS.release_timeout and goes ahead. For one instance, tie ``sync_in``
   to ``ready``.
6. Acquisition and lock. After a fixed acquisition wait the lock detector
   judges windows of 32 reference cycles. Lock is asserted after two windows
   with exactly 32 ``fdiv`` edges each, and busy falls.

In lock every window is still judged. A window with any other count clears
lock, sets the sticky STATUS.loss_of_lock and restarts calibration, and so
does a write of a new N to NSEL while calibration runs or the loop is locked.
A calibration holds lock for a drift of supply and temperature about the
conditions it was made at. The clamp at tap 7 is a fraction of VDD, while the
ring needs a fixed VREG for a given frequency, and more of it hot, so a band
calibrated cold at the top of the supply range for 3.0 or 3.5 GHz runs out hot
at the bottom of it, and the loop rails, loses lock and calibrates again.
Before lock, eight windows may pass without lock, and the ninth counts as a
loss of lock. A loop that reaches no lock in three calibrations in a row gives
up. The logic then sets STATUS.lock_fail, opens the loop with the regulator on
tap 4, and keeps ``ready`` high, so that the partners of a failed instance are
not released again and again. A lock resets the count.

``fcount`` and ``fdiv`` drive Gray-code counters in their own clock
domains, sampled through two flip-flops, so a stopped ``fcount`` reads as no
counts and ends in cal_fail. ``ref`` samples the ``fdiv`` count on its
falling edge, half a cycle from the ``fdiv`` edges in lock, so an edge up to
50 ps either side of a ``ref`` edge still counts exactly once.

.. csv-table:: Start-up timing, in reference cycles of 4 ns
   :header: "Step", "Cycles", "Time"

   "Wake", "32", "128 ns"
   "Band search, three or four counts, each 2 to settle, 2 to synchronise and 32 to count", "108 or 144", "432 or 576 ns"
   "Kvco at tap 2 (10 + 2 + 64) and at tap 6 (10 + 2 + 64)", "152", "608 ns"
   "Level division, then precharge to the level (trim divided meanwhile)", "at most 25 + 40", "at most 260 ns"
   "Release, from ``sync_in`` rising to the third reference edge", "3", "12 ns"
   "Release time-out, from ``ready``", "256", "1.024 us"
   "Acquisition wait", "184", "736 ns"
   "Lock detection, two windows", "64", "256 ns"
   "Windows before lock, the ninth a loss of lock", "9 x 32", "1.152 us"
   "Calibrations without lock before lock_fail", "3", ""
   "Watchdog report, from ``ref`` returning to the sequencer", "3", "12 ns"
   "Watchdog hold, rising ``fcount`` edges after the last ``ref`` edge (the 14th when that first ``fcount`` edge falls within 50 ps of the ``ref`` edge)", "13 ``fcount`` cycles", "17.3 ns at 0.75 GHz"

At ss the search ends on band 0 or 1 and counts the band below it too, so a
cold start there takes one count (36 cycles) longer than at tt and ff. The
waits before the counts and the precharge were set from the slowest settling
on the schematic, which comes at ss, at about twice it where the sequence
allows, and the calibration run checks the taps in every count window.

.. table startup, generated by doc/results.py
.. csv-table:: Calibration run (CI run of commit 054f280, schematic)
   :header: "Figure", "tt", "ss", "ff"

   "C1 from its precharge level at the end of the precharge (mV)", "0.056", "0.064", "0.068"
.. end of the generated table startup

The acquisition wait covers the slowest settling after release from the
whole precharge error: the logic's rounding of the level to an eighth of a
tap, the worst seed's offset between the regulator's VCTRL and tap inputs,
and the precharge buffer at three sigma. The ``model`` bench's cold starts
take all of it, at the lowest and highest pump current of the seeds.

.. table cold_start, generated by doc/results.py
.. csv-table:: Cold starts, the slower of the lowest and highest pump current (CI run of commit 054f280, the logic's RTL with the model)
   :header: "Corner", "N", "Band and trim", "Precharge error at release, with the logic's rounding (mV)", "Budget of the buffer and the path shift (mV)", "Settling after release, slower current (us)", "Lock after enable (us)"

   "tt", "12", "3 and 6", "5.72", "2.07", "0.472", "2.432"
   "tt", "13", "2 and 6", "-2.56", "2.06", "0.616", "2.432"
   "tt", "14", "2 and 7", "3.26", "2.12", "0.096", "2.432"
   "ss", "12", "1 and 9", "-5.22", "3.22", "0.932", "2.572"
   "ss", "13", "0 and 8", "-4.70", "3.02", "0.920", "2.572"
   "ss", "14", "0 and 9", "-5.61", "3.18", "0.940", "2.572"
   "ff", "12", "7 and 5", "1.93", "1.89", "0.336", "2.432"
   "ff", "13", "6 and 5", "-3.37", "1.93", "0.428", "2.432"
   "ff", "14", "6 and 6", "2.86", "1.95", "0.324", "2.432"
.. end of the generated table cold_start

Reference watchdog
~~~~~~~~~~~~~~~~~~

With ``ref`` stopped in lock the detector's DN would stay on at the full
pump current. A watchdog in the ``fcount`` domain samples ``ref`` and counts
``fcount`` cycles since its last change, and after 10 cycles without one it
holds the detector in reset through a flip-flop that it sets
asynchronously, on the 13th rising ``fcount`` edge. It never trips while
``ref`` runs, up to the ``fcount`` of the logic case ``fcount_fast``.
When ``ref`` returns, the logic clears lock, sets the sticky
STATUS.loss_of_lock and STATUS.ref_lost, and calibrates again, and it
releases the hold only once the loop is open. If ``fcount`` stops too while
``ref`` is away, the hold stays, and the calibration that follows ends in
``ready`` with cal_fail.

Registers
---------

The register block is APB on the reference clock, with a 5-bit byte address
(word aligned). ``pready`` is always high, and ``pslverr`` is set for an
address outside the map or not word aligned, whose write is ignored.

.. csv-table::
   :header: "Offset", "Name", "Bits", "Reset", "Function"

   "0x00", "CTRL", "0 enable, 1 start, 2 manual", "0", "Writing enable = 1 with start = 1 starts calibration, and start reads 0. Writing enable = 0 returns to idle at once, with the loop open. With manual = 1 the band search and trim are skipped and BAND and TRIM are used. The Kvco counts still place the precharge and judge cal_fail"
   "0x04", "NSEL", "3:0 N", "14", "Writes outside 12 to 14 are ignored. A new N while calibrating or locked restarts calibration"
   "0x08", "BAND", "2:0", "3", "Write sets the manual band, read gives the band in use"
   "0x0C", "TRIM", "3:0", "8", "Write sets the manual trim, read gives the trim in use"
   "0x10", "STATUS", "0 lock, 1 loss_of_lock, 2 cal_fail, 3 busy, 4 release_timeout, 5 ready, 6 ref_lost, 7 lock_fail", "0", "loss_of_lock, release_timeout and ref_lost are sticky and are cleared by writing 1. lock_fail is set when the loop gave up after three calibrations without lock, and is cleared when a calibration starts"
   "0x14", "KVCO", "11:0 dcount, 21:16 precharge level, 24 low pair", "0", "dcount is the tap-6 count less the tap-2 count, or on the low pair twice the tap-4 count less the tap-0 count. The level is 8 regcode + fine"
   "0x18", "COUNT", "11:0", "0", "The last window count, for bring-up"

A start while a calibration runs starts it again.

Results
-------

Only a last line of ``SIGNOFF PASS`` from ``signoff run signoff/skirl.toml``
is signed off. Each figure is the worst of the bench's cases at that corner,
over both temperature ends where the bench runs them. The loop and noise
benches run at N = 14 alone, and their rows say so. The flow rows are held
at tt because no analog corner bears on them, and a row with one figure is
held at tt only. A project row is one that the project added beside the
specification's. The unmet rows stand in ``signoff/pending`` with their
reasons.

.. table results, generated by doc/results.py
.. csv-table:: Results, the worst of each bench's cases at each corner (CI run of commit 054f280)
   :header: "Row", "Limit", "tt", "ss", "ff", "Bench, source"

   "Settled phase error, settling run, typical, at N = 14 (ps)", "at most 20", "0.667", "", "", "``loop``, schematic"
   "Reference cycles on transistors without exactly N oscillator cycles, typical, at N = 14", "at most 0", "0.000", "", "", "``loop``, schematic"
   "Reference cycles on transistors whose pump correction has the wrong sign, typical, at N = 14", "at most 0", "0.000", "", "", "``loop``, schematic"
   "Settled phase error, settling run, at N = 14 (ps)", "at most 20", "0.667", "2.826", "0.268", "``loop``, schematic"
   "Reference cycles on transistors without exactly N oscillator cycles, at N = 14", "at most 0", "0.000", "0.000", "0.000", "``loop``, schematic"
   "Reference cycles on transistors whose pump correction has the wrong sign, at N = 14", "at most 0", "0.000", "0.000", "0.000", "``loop``, schematic"
   "Model against transistors on the phase-step response, at N = 14 (%)", "at most 20", "2.340", "2.666", "2.654", "``loop``, model and schematic"
   "Power at 3.5 GHz, at N = 14 (mW)", "at most 14", "2.506", "", "", "``loop``, schematic"
   "Settling run's charge per cycle against phase error near lock, over the pump current, at N = 14", "0.8 to 1.2", "1.057", "1.038", "1.046", "``loop``, schematic"
   "Integrated jitter, 10 kHz to 100 MHz, from device noise, at N = 14 (ps)", "at most 5", "3.026", "3.760", "2.303", "``noise``, model estimate"
   "Integrated jitter at typical, at N = 14 (ps), stretch", "at most 3.5", "3.026", "", "", "``noise``, model estimate"
   "Closed-loop TIE for 10 mV pk-pk ripple at 20 MHz on the 0.7 V rail, at N = 14 (ps)", "at most 8", "1.476", "4.108", "1.026", "``noise``, model on transistor ripple runs"
   "Failed checks of the self-checking logic bench", "at most 0", "0.000", "", "", "``logic``, RTL"
   "Unknown outputs after reset", "at most 0", "0.000", "", "", "``logic``, RTL"
   "Routing and design-rule violations", "at most 0", "0.000", "", "", "``flow``, routed logic"
   "Setup slack at slow and fast corners, 5 % derate (ns)", "at least 0", "0.006", "", "", "``flow``, routed logic"
   "Hold slack at slow and fast corners, 5 % derate (ns)", "at least 0", "0.021", "", "", "``flow``, routed logic"
   "Lowest output frequency reached (GHz)", "at most 3", "1.060", "0.785", "1.626", "``vco``, schematic"
   "Highest output frequency reached (GHz)", "at least 3.5", "6.024", "4.401", "7.937", "``vco``, schematic"
   "Overlap of adjacent bands (%)", "at least 4", "91.48", "62.25", "102.8", "``vco``, schematic"
   "Output period against N input periods, N stepped 12 to 14 (ps)", "at most 2", "0.028", "0.031", "0.025", "``divider``, schematic"
   "Skew of instances released on the same reference edge (ps)", "at most 5", "1.596", "1.829", "1.856", "``divider``, schematic"
   "Skew of instances released on the same reference edge, short release run (ps)", "at most 5", "1.395", "1.532", "1.856", "``divider_release``, schematic"
   "Skew of instances released on the same reference edge, design seed pairs 1/2 to 15/16 (ps)", "at most 5", "1.710", "2.420", "2.124", "``divider_instances``, schematic"
   "Reference spur (dBc)", "at most -35", "-56.68", "-57.74", "-57.72", "``pump``, schematic"
   "Static phase error under mismatch, before trim (ps)", "at most 20", "7.159", "11.54", "7.487", "``pump``, schematic"
   "Static phase error under mismatch, before trim, abs(mean) + 3 sigma of seeds 17 to 32 (ps)", "at most 20", "10.01", "11.94", "10.51", "``pump``, schematic"
   "Cold-start lock with band search and trim (us)", "at most 3", "2.432", "2.572", "2.432", "``model``, the logic's RTL with the model"
   "Closed-loop bandwidth after trim (MHz)", "7 to 13", "9.307 to 10.46", "9.812 to 11.28", "8.999 to 10.21", "``model``, model"
   "Closed-loop peaking after trim (dB)", "at most 2", "0.713", "0.530", "1.034", "``model``, model"
   "Closed-loop peaking after trim, nominal netlist at N = 14, short run (dB)", "at most 2", "0.685", "0.505", "1.005", "``model_response``, model"
   "Closed-loop bandwidth after trim, nominal netlist at N = 14, short run (MHz)", "7 to 13", "9.822", "10.51", "9.320", "``model_response``, model"
   "Error of the regulator reference and of C1 from their tap in every count window (mV)", "at most 2", "0.343", "0.579", "0.340", "``startup``, schematic"
   "Seeds whose VREG is not within 20 mV of vtap 100 ns after enable (seeds)", "at most 0", "0.000", "0.000", "0.000", "``startup_seeds``, schematic"
   "VREG on the tap (cal high) against VREG on VCTRL (cal low), worst seed (mV)", "at most 3", "0.028", "0.015", "0.027", "``startup_seeds``, schematic"
   "Seeds 17 to 32 whose VREG is not within 20 mV of vtap 100 ns after enable (seeds)", "at most 0", "0.000", "0.000", "0.000", "``startup_seeds``, schematic"
   "VREG on the tap (cal high) against VREG on VCTRL (cal low), abs(mean) + 3 sigma of seeds 17 to 32 (mV)", "at most 3", "0.036", "0.020", "0.031", "``startup_seeds``, schematic"
   "C1 against its precharge level with precharge high, worst of seeds 1 to 16 (mV)", "at most 3", "1.070", "1.147", "1.036", "``startup_seeds``, schematic"
   "C1 against its precharge level with precharge high, abs(mean) + 3 sigma of seeds 17 to 32 (mV)", "at most 3", "1.767", "1.895", "1.736", "``startup_seeds``, schematic"
   "Output duty-cycle error from 50 % under mismatch (%), stretch", "at most 2", "3.216, missed", "", "", "``phases``, schematic"
   "Skew of instances released on the same reference edge, 3 sqrt(2) sigma of the release delays of seeds 17 to 32 (ps), project row", "at most 5", "4.612", "6.336, missed", "5.010, missed", "``divider_instances``, schematic"
.. end of the generated table results

Loop bench
----------

The loop bench (``python3 skirl/run.py loop``) runs at N = 14. Ring runs on
the bias and regulator with ``cal`` high pick the band as the calibration
does and give Kvco, dcount and the trim of the rule, and a divider run gives
its delay from the ``ph0`` edge to the ``fdiv`` edge.

The settling run puts the detector, pump, filter, bias and regulator on
transistors, with the ring replaced by a phase integrator whose frequency and
supply current are quadratic fits in VREG from the ring runs, and the divider
by a divide by N with the fitted delay. It starts at the estimated lock point
with the feedback edge 150 ps late and runs for 640 ns at a maximum step of
10 ps. Breakpoints around the first 20 reference edges and a step guide
(windowed sinusoids on testbench capacitors) around every later one hold the
step near 1.2 ps from 30 ps before to 200 ps after each edge, where the
detector resets. The settled error is the largest error over the last ten
reference cycles. The filter's charge C1 v(vc1) + C2 v(vctrl), read 1 ns
before each reference edge, gives the pump's net charge in every cycle, and a
line through the cycles within 5 ps of the settled error gives the charge
slope over the nominal pump current and the zero-charge error. The model,
built from this run's own block runs and offset to its zero-charge error, is
compared with the run at each feedback edge, as a percentage of the step.

The transistor run starts the whole PLL from the end of the settling run,
with the ring, phases and level shifters taken from the chosen band's ring
run and the divider from a 2 ns run of its own with the reset held. A short
probe run finds the released divider's first edge, and the run then places
every reference edge 30 ps ahead of its feedback edge. Over ten reference
cycles at a 3 ps maximum step the bench counts the cycles without exactly 14
ring cycles, the cycles whose net filter charge does not oppose the phase
error, and the mean power drawn from VDD. The transistor ring runs slower
than the ring runs of the fit, so the run starts with a frequency error as
well as its phase error. VCTRL must hold within 0.1 mV from the release to
the first reference edge that the pump acts on, or the run fails.

.. table loop, generated by doc/results.py
.. csv-table:: Loop bench at N = 14 (CI run of commit 054f280, schematic)
   :header: "Figure", "tt", "ss", "ff"

   "Band and trim picked", "2 and 7", "0 and 9", "6 and 6"
   "Kvco at taps 2 to 6 (GHz/V)", "14.79", "13.76", "14.55"
   "Divider delay, ph0 to fdiv (ps)", "46.3", "66.2", "30.1"
   "Settling run, settled error (ps)", "-0.60", "-2.74", "+0.25"
   "Settling run, zero-charge error near lock (ps)", "-0.02", "-1.53", "+0.35"
   "Transistor ring's start drift off N x fref (%)", "-0.0589", "-0.1466", "-0.0547"
   "Transistor run, tenth cycle: phase error (ps) and charge (fC)", "11.1 and 0.14", "27.3 and 0.43", "15.0 and 0.24"
   "Transistor run, power (mW)", "2.506", "2.216", "3.116"
.. end of the generated table loop

The sign row counts each cycle's charge against the sign of the phase error,
not against the detector's own zero-charge point, and the transistor run's
tenth cycle still lies well away from lock, so the row is met with a margin
that is not the loop's own (``signoff/pending``, ``lock_sign_step``).

Whole PLL on transistors
~~~~~~~~~~~~~~~~~~~~~~~~

``make lock-long`` runs the whole PLL on transistors at tt from the 150 ps
step for 150 reference cycles (600 ns), outside CI, and records the run in
``doc/lock_long.txt``. The model starts at the transistor ring's own drift.

.. table lock_long, generated by doc/results.py
.. csv-table:: Whole PLL on transistors from a 150 ps step at tt (``make lock-long`` on commit 591ee96, schematic, and model where the row says so)
   :header: "Figure", "Value"

   "Whole PLL on transistors, largest error over the last ten of 150 cycles (ps)", "1.728"
   "Model against the whole PLL on transistors (% of the step)", "2.485"
   "Settling run, largest error over its last ten cycles (ps)", "0.667"
   "Settling run, settled and zero-charge error (ps)", "-0.600 and -0.016"
   "Model against the settling run (% of the step)", "2.340"
   "Transistor ring's start drift off N x fref (%)", "-0.0594"
   "Count and sign errors in 150 cycles", "0 and 64"
   "Power (mW)", "2.505"
   "CPU of the 150-cycle run (s)", "3469"
.. end of the generated table lock_long

The long run's sign count is the cycles between zero and the point at which
the loop settles on transistors. ``doc/lock_long.txt`` also gives the two
runs' phase errors side by side every 80 ns.

Model bench
-----------

The model bench (``python3 skirl/run.py model``) measures every block that
the model takes at the corner: the filter from its AC run, Kvco and dcount
from ring runs, the regulator's VCTRL to VREG response on the ring's fitted
load as a pole pair, the divider's delay, and the pump current at the chosen
trim, nominal and over the seeds. The model is the third-order loop with that
regulator response and delay. For N = 12, 13 and 14, each with the band and
trim of the calibration rule, it gives the bandwidth and peaking at the
nominal pump current and at the lowest and highest seed. In the time domain
it delivers each cycle's charge, Icp times the phase error less the
zero-charge error, at the reference edge.

The same bench then runs the cold start, with the start-up logic's RTL in
Icarus around a plant built for each N from the bench's own block runs
(``skirl/plant.py``, ``tb/runner.py``). The plant has a tap-4 ring run for
every band that it runs in, so no figure comes from a stand-in. The lock
time runs from ``enable`` to the later of the lock flag and the last time the
phase error leaves a band of 20 ps around its settled value. The precharge
starts from its whole budget at release and follows its level with the
buffer's time constant, measured from a step of C1 from tap 6 down to tap 2
as the time to within 0.1 mV of the end over ln(step / 0.1 mV).

.. table model, generated by doc/results.py
.. csv-table:: Model bench over N = 12 to 14 (CI run of commit 054f280, model on the schematic's block runs)
   :header: "Figure", "tt", "ss", "ff"

   "Filter from its AC run, R (kOhm), C1 and C2 (pF)", "2.800, 70.00 and 1.000", "3.360, 84.00 and 1.200", "2.240, 56.00 and 0.800"
   "Pump current of seeds 17 to 32, abs(mean) + 3 sigma, worst N (%)", "4.78", "4.92", "6.55"
   "Precharge buffer, abs(mean) + 3 sigma of seeds 17 to 32 (mV)", "1.412", "1.895", "1.286"
   "Lock path against the calibration tap, worst seed and N (mV)", "-0.710", "-1.327", "-0.666"
   "Precharge time constant, tap 6 to tap 2 (ns)", "7.35", "11.20", "4.71"
.. end of the generated table model

The ``model_response`` bench (``python3 benches/model_response.py``) takes
the same steps for N = 14 alone with the nominal pump current. It shares the
model bench's code, and the planted fault ``filter_c1_decade_low`` is aimed
at its peaking row.

Logic bench
-----------

The logic bench (``python3 benches/logic.py``) runs the RTL in Icarus under
cocotb with the phase-domain plant (``skirl/plant.py``) in the loop, built
from ``tests/cases/plant_tt.toml``, which ``make plant-table`` made from the
``vco`` and ``model`` benches at tt. Each case checks the design review row
it names, and every case of one instance but ``registers`` also checks each
``fcount`` count that the logic sampled against the plant's count of
``fcount`` edges 50 ps before and 50 ps after the sampling edge. A reset test
then drives every input unknown until reset and counts every output bit that
is unknown after it.

Every timing that a case expects is written in ``tb/cases.py`` as the
number in the start-up timing table, and the bench never reads
``rtl/skirl_pkg.sv``, so a wrong constant in the logic fails a case. The
runner compiles ``tb/skirl_synchronizer_stage.sv`` in place of the first
stage of every synchroniser, and there a bit that changes within 50 ps of the
sampling edge is taken at its old or its new value, drawn from a fixed seed
and the instance's name. That model does not model how long a flop stays
metastable. ``tb/skirl_pair.sv`` delays the AND of the two ``ready`` outputs
by 200 ps, so that the release stays outside the aperture.

.. table logic, generated by doc/results.py
.. csv-table:: Logic bench cases (CI run of commit 054f280, RTL)
   :header: "Case", "Review row", "Result", "Figures"

   "``cold_start_n12``", "7", "pass", "N = 12, band 3, trim 6 (rule band 3 trim 6 or band 3 trim 7), lock flag 2.432 us from enable, 1.008 us after release (wait 0.992 us), settled 0.0 ps, largest departure from the flag on 1.1 ps, lock time 2.432 us, precharge 0.25 mV from the lock point, released 3 cycles after ready"
   "``cold_start_n13``", "7", "pass", "N = 13, band 2, trim 6 (rule band 2 trim 6), lock flag 2.432 us from enable, 1.008 us after release (wait 0.992 us), settled 0.0 ps, largest departure from the flag on 1.4 ps, lock time 2.432 us, precharge -0.59 mV from the lock point, released 3 cycles after ready"
   "``cold_start_n14``", "7", "pass", "N = 14, band 2, trim 7 (rule band 2 trim 7), lock flag 2.432 us from enable, 1.008 us after release (wait 0.992 us), settled 0.0 ps, largest departure from the flag on 0.9 ps, lock time 2.432 us, precharge 0.88 mV from the lock point, released 3 cycles after ready"
   "``lock_point_below_tap2``", "7", "pass", "N = 12, band 7, trim 0 (rule band 7 trim 0), lock flag 2.432 us from enable, 1.008 us after release (wait 0.992 us), settled -0.0 ps, largest departure from the flag on 0.1 ps, lock time 2.432 us, precharge -4.57 mV from the lock point, released 3 cycles after ready; KVCO 0x10e008d, dcount 141 (142.9 expected), level 14 (14.4 expected)"
   "``precharge_half_tap``", "14", "pass", "offset asked 12.60 mV; N = 14, band 2, trim 7 (rule band 2 trim 7), lock flag 2.432 us from enable, 1.008 us after release (wait 0.992 us), settled 0.0 ps, largest departure from the flag on 6.3 ps, lock time 2.432 us, precharge -13.99 mV from the lock point, released 3 cycles after ready"
   "``precharge_3mv``", "14", "pass", "offset asked 3.00 mV; N = 14, band 2, trim 7 (rule band 2 trim 7), lock flag 2.432 us from enable, 1.008 us after release (wait 0.992 us), settled 0.0 ps, largest departure from the flag on 2.8 ps, lock time 2.432 us, precharge -4.39 mV from the lock point, released 3 cycles after ready"
   "``band0_inside``", "7", "pass", "frequencies x 0.6277, band 0, trim 9, rule band 0 trim 9"
   "``band0_outside``", "7", "pass", "frequencies x 0.5912, band 0, cal_fail, rule band 0 cal_fail"
   "``band7_inside``", "7", "pass", "frequencies x 3.2037, band 7, trim 0, rule band 7 trim 0"
   "``band7_outside``", "7", "pass", "frequencies x 3.4019, band 7, cal_fail, rule band 7 cal_fail"
   "``outside_every_band``", "7", "pass", "frequencies x 4.294, STATUS 0x24"
   "``fcount_stopped_in_search``", "8", "pass", "fcount stopped 220 ns after start, ready 1.304 us later, STATUS 0x24"
   "``fdiv_stopped_in_lock``", "8", "pass", "loss of lock 0.044 us after fdiv stopped"
   "``fdiv_near_reference``", "8", "pass", "offsets -50, -25, +0, +25, +50 ps, 4 windows each"
   "``fdiv_one_edge_short``", "8", "pass", "31 edges forced a window, the detector read 32, 31, loss of lock 0.162 us after"
   "``fdiv_one_edge_over``", "8", "pass", "33 edges forced a window, the detector read 32, 33, loss of lock 0.162 us after"
   "``frequency_jump``", "2", "pass", "frequencies x 1.20, loss of lock 0.044 us after the jump, relock 2.444 us after it, band 3, trim 6 (rule band 3 trim 6)"
   "``nsel_while_running``", "13", "pass", "relock 2.448 us after the write, band 3, trim 7 (rule band 3 trim 6 or band 3 trim 7), na 3, nb 0"
   "``two_instances_unequal_search``", "18", "pass", "ready at 1.144 us and 1.432 us after start, released at 1.448 us and 1.448 us"
   "``two_instances_failed_partner``", "18", "pass", "STATUS 0x21 and 0x24, release 3 cycles after the later ready"
   "``two_instances_partner_never_ready``", "23", "pass", "release 256 cycles after ready, STATUS 0x31"
   "``reference_stopped``", "21", "pass", "N = 14, trim 7, div_rst_n low 19.7 ns after the last ref edge (fcount edge 13), VCTRL moved -4.19 mV from the last ref edge to the hold and drifted 0.000 mV from 60 ns after it on, STATUS 0x4a"
   "``reference_stopped_ss``", "21", "pass", "N = 14, trim 9, div_rst_n low 19.3 ns after the last ref edge (fcount edge 13), VCTRL moved -3.03 mV from the last ref edge to the hold and drifted 0.000 mV from 60 ns after it on, STATUS 0x4a"
   "``reference_stopped_ff``", "21", "pass", "N = 14, trim 2, div_rst_n low 20.1 ns after the last ref edge (fcount edge 13), VCTRL moved -4.63 mV from the last ref edge to the hold and drifted 0.000 mV from 60 ns after it on, STATUS 0x4a"
   "``fcount_fast``", "21", "pass", "band 0 at frequencies x 2.21, fcount up to 2.60 GHz, STATUS 0x24"
   "``reference_and_fcount_stopped``", "22", "pass", "ready 1.500 us after ref returned, 1 calibration(s), STATUS 0x66"
   "``fdiv_dead_from_start``", "23", "pass", "ready rose at 1.41, 4.72, 8.03 us, lock_fail 9.952 us after enable, STATUS 0xa2"
   "``registers``", "13", "pass", "reset reads CTRL 0x0, NSEL 0xe, BAND 0x3, TRIM 0x8, STATUS 0x0, KVCO 0x0, COUNT 0x0, manual band 2 trim 10, KVCO 0x23005c (dcount 92.0 expected)"
   "``synchronizer_model``", "24", "pass", "reset_synchronizer 0 near the edge, 0 old, 0 new, 15 kept in reset; sync_synchronizer 0 near the edge, 0 old, 0 new, 18 kept in reset; frequency_counter.gray_synchronizer 5311 near the edge, 2643 old, 2668 new, 10 kept in reset; edge_synchronizer.gray_synchronizer 7 near the edge, 5 old, 2 new, 0 kept in reset; reference_watchdog.ref_synchronizer 6861 near the edge, 3354 old, 3507 new, 0 kept in reset; reference_watchdog.toggle_synchronizer 0 near the edge, 0 old, 0 new, 13 kept in reset; reference_watchdog.level_synchronizer 0 near the edge, 0 old, 0 new, 6 kept in reset"
.. end of the generated table logic

The RTL passes ``iverilog -Wall``, ``verilator --lint-only -Wall`` and a
Yosys synthesis with no latch. ``make mutants`` applies each patch of
``tests/mutants/``, each a deliberate test bug, to a copy of the tree and
runs the logic bench there, outside CI, and records the run in
``doc/mutants.txt``. A mutant is caught when the bench reports a failed case
or an unknown output bit.

.. table mutants, generated by doc/results.py
.. csv-table:: Logic mutants (``make mutants`` on commit 25ba785, RTL)
   :header: "Mutant", "Result", "Failed cases"

   "``fdiv_sampled_on_rising_edge``", "caught", "cold_start_n12, cold_start_n13, cold_start_n14, lock_point_below_tap2, precharge_half_tap, precharge_3mv, fdiv_near_reference, reference_stopped_ss, reference_and_fcount_stopped"
   "``gray_coding_removed``", "caught", "cold_start_n12, cold_start_n13, cold_start_n14, lock_point_below_tap2, precharge_half_tap, precharge_3mv, band0_inside, band0_outside, band7_inside, band7_outside, outside_every_band, fcount_stopped_in_search, fdiv_stopped_in_lock, fdiv_near_reference, fdiv_one_edge_short, fdiv_one_edge_over, frequency_jump, nsel_while_running, reference_stopped, reference_stopped_ss, reference_stopped_ff, fcount_fast, reference_and_fcount_stopped, fdiv_dead_from_start, registers"
   "``release_timeout_4000_cycles``", "caught", "two_instances_partner_never_ready"
   "``synchronizers_one_flop``", "caught", "cold_start_n12, cold_start_n13, cold_start_n14, lock_point_below_tap2, precharge_half_tap, precharge_3mv, band0_inside, band0_outside, band7_inside, band7_outside, outside_every_band, fcount_stopped_in_search, fdiv_stopped_in_lock, fdiv_near_reference, fdiv_one_edge_short, fdiv_one_edge_over, frequency_jump, nsel_while_running, two_instances_unequal_search, two_instances_failed_partner, reference_stopped, reference_stopped_ss, reference_stopped_ff, fcount_fast, reference_and_fcount_stopped, fdiv_dead_from_start"
   "``watchdog_256_cycles``", "caught", "reference_stopped, reference_stopped_ss, reference_stopped_ff, reference_and_fcount_stopped"
   "``watchdog_sampler_short``", "caught", "reference_stopped, reference_stopped_ss, reference_stopped_ff"
.. end of the generated table mutants

Noise bench
-----------

The noise bench (``python3 skirl/run.py noise``) works at N = 14 alone
(3.5 GHz), in the band and trim that the calibration picks, and gives its
integrated jitter and supply TIE there. Every jitter figure it gives is an
estimate from simulated sensitivities and device noise, carried to the output
by the model.

The ring's impulse sensitivity comes from 40 charge kicks of 0.05 fC at the
lock point on the real regulator and its device noise from ``.noise`` at four
frozen bias points. Every other source comes from ``.noise`` of its block.
The reference is noiseless here, and its own phase noise reaches the output
through the reference gain in the table. Ripple of 10 mV pk-pk at 20 MHz on
the rail and on every code input gives the ripple gain to the ring's phase
and the divider and detector's delay modulation in two transistor runs at
N = 14. A given FM of the ring is a larger TIE at a lower frequency, so the
TIE at N = 14 does not bound that at N = 12 or 13.

.. table noise, generated by doc/results.py
.. csv-table:: Integrated jitter by source and supply TIE at N = 14 (CI run of commit 054f280, estimates from simulated sensitivities and device noise)
   :header: "Figure", "tt", "ss", "ff"

   "Ring", "0.942", "1.349", "0.683"
   "Regulator and error amplifier", "1.931", "2.437", "1.442"
   "Filter resistor", "2.028", "2.374", "1.598"
   "Pump", "0.637", "0.820", "0.446"
   "Bias and reference current", "0.133", "0.243", "0.069"
   "Divider and detector delay", "0.047", "0.125", "0.022"
   "Supply TIE through the ring, open loop (ps pk-pk)", "2.008", "4.792", "1.378"
   "Supply TIE through divider and detector delay (ps pk-pk)", "0.536", "0.782", "0.360"
   "PSR at the lock point, 20 MHz (dB)", "-45.8", "-38.3", "-48.5"
   "Reference phase noise gain at low offsets (dB)", "22.9", "22.9", "22.9"
   "Band and trim", "2 and 7", "0 and 9", "6 and 6"
   "Pump current (uA)", "16.76", "15.37", "20.43"
   "Kvco at the lock point (GHz/V)", "14.62", "13.72", "14.30"
.. end of the generated table noise

The bench also runs the model with the filter scaled for the same
bandwidth and damping (R divided by a, C1, C2 and the pump current
multiplied by a). A larger filter lowers the resistor's share, at a times
the area of C1 and the pump current, and the filter is kept at a = 1.

.. table filter_scale, generated by doc/results.py
.. csv-table:: Jitter with the filter scaled at ss (CI run of commit 054f280, estimates from simulated sensitivities and device noise)
   :header: "a", "R (kOhm)", "C1 (pF)", "Icp (uA)", "Pump (ps)", "Resistor (ps)", "Jitter (ps rms)"

   "1.0", "3.36", "84", "15.4", "0.82", "2.37", "3.76"
   "1.5", "2.24", "126", "23.1", "0.67", "1.94", "3.47"
   "2.0", "1.68", "168", "30.7", "0.58", "1.68", "3.31"
   "3.0", "1.12", "252", "46.1", "0.47", "1.37", "3.15"
   "4.0", "0.84", "336", "61.5", "0.41", "1.19", "3.07"
.. end of the generated table filter_scale

Ring and regulator
------------------

The ring has four pseudo-differential stages of two-gate main inverters with
single-gate latches of about half their drive, and a 3-bit bank of 8, 16 and
32 fF on each node whose switches have two fins a femtofarad, so that they
conduct at the lowest VREG. The ``vco`` bench runs every band over the
control window, and the regulator's small-signal runs on each band's measured
load at mid-window, with the loop broken at the feedback gates of an open
copy. The ripple figure comes from a transient in band 0 with the real ring.

.. table vco, generated by doc/results.py
.. csv-table:: Ring over its bands (CI run of commit 054f280, schematic)
   :header: "Figure", "tt", "ss", "ff"

   "Kvco in band 0 and band 7 (GHz/V)", "19.41 and 8.96", "13.51 and 5.41", "24.41 and 13.56"
   "Tuning span over the control window in band 0 and band 7 (%)", "126.2 and 146.2", "99.1 and 111.3", "128.7 and 151.6"
   "Band 0 with VREG on its clamp (GHz)", "6.131", "4.673", "8.089"
.. end of the generated table vco

.. table regulator, generated by doc/results.py
.. csv-table:: Regulator on the ring's load (CI run of commit 054f280, schematic)
   :header: "Figure", "tt", "ss", "ff"

   "PSR at 20 MHz, ripple run in band 0 (dB)", "-48.71", "-40.92", "-50.63"
   "PSR at 20 MHz, small-signal, worst band (dB)", "-47.97", "-40.78", "-50.20"
   "Phase margin, worst band (degrees)", "63.8", "63.4", "63.5"
   "Unity-gain frequency, worst band (MHz)", "382", "244", "626"
   "VCTRL to VREG bandwidth, worst band (MHz)", "609", "403", "1002"
   "Phase margin (degrees) and PSR at 20 MHz (dB) on three times band 0's load", "73.5 and -40.61", "74.2 and -33.33", "72.3 and -44.11"
   "VREG above tap 7 on the clamp (mV)", "3.2", "14.6", "5.5"
   "Step overshoot, worst band (%)", "2.52", "3.00", "2.57"
   "Step settling, worst band (ns)", "1.21", "1.75", "0.78"
   "Regulator and bias current (mA)", "1.976", "2.035", "2.164"
.. end of the generated table regulator

The error amplifier has an input pair of 192 fins a side on a tail of
twelve bias units and a mirror of 768 fins, sized for its noise, all of them
two-gate stacks. The tap (``cal`` high) and VCTRL (``cal`` low) reach that
one pair through a pass-gate mux, so its offset is common to the
calibration counts and the closed loop. The bias core is a beta multiplier
kept off its zero-current state by a 150 kOhm start-up resistor, and an
inverter on VREG pulls the pass gate down while VREG is low, so VREG cannot
stay at 0 V. The pass device is a stack of three gates of 4200 fins.

The ``startup_seeds`` bench starts the bias and regulator from rest on seeds
1 to 32. The regulator's own offset is shared by calibration and lock, so
only its tap path against its VCTRL path is held.

.. table startup_seeds, generated by doc/results.py
.. csv-table:: Bias and regulator from rest over seeds 1 to 32 (CI run of commit 054f280, schematic)
   :header: "Point", "Slowest seed to within 20 mV of vtap (ns)", "VREG less vtap, worst of seeds 1 to 16 (mV)", "VREG less vtap, seeds 17 to 32: mean, sigma, abs(mean) + 3 sigma (mV)", "Tap path against VCTRL path, worst of seeds 1 to 16 (mV)", "Tap path against VCTRL path, seeds 17 to 32: mean, sigma, abs(mean) + 3 sigma (mV)"

   "tt, -40 C", "5.7 (seed 9)", "7.840", "-2.227, 3.260, 12.006", "0.014", "+0.011, 0.003, 0.021"
   "tt, 125 C", "5.0 (seed 23)", "7.446", "-3.742, 3.248, 13.488", "0.028", "+0.024, 0.004, 0.036"
   "ss, -40 C", "8.2 (seed 5)", "7.697", "-2.339, 3.256, 12.106", "0.010", "+0.007, 0.002, 0.012"
   "ss, 125 C", "7.0 (seed 23)", "7.927", "-4.301, 3.246, 14.039", "0.015", "+0.011, 0.003, 0.020"
   "ff, -40 C", "4.0 (seed 12)", "8.081", "-2.075, 3.296, 11.962", "0.019", "+0.013, 0.005, 0.028"
   "ff, 125 C", "4.3 (seed 23)", "8.006", "-3.200, 3.307, 13.120", "0.027", "+0.021, 0.003, 0.031"
.. end of the generated table startup_seeds

Precharge buffer
----------------

The precharge buffer in the bias block drives C1 and VCTRL to ``vlevel``, the
output of the precharge level block, while ``precharge`` is high. It is a
unity-gain amplifier of three stages. The input pair, two stacks of eight
gates with 560 one-fin units a gate line in weak inversion on resistor loads,
sets most of the offset. The second stage, a four-gate pair of 160 units on a
two-gate mirror of 96, drives the output source of 186 two-gate units
against a sink of 144 bias units. While precharge is low the buffer idles
with one tail unit of each stage on, so that every stack has a defined inner
node. The table gives C1 less ``vlevel`` at taps 2, 4 and 6 and at tap 4
plus 5/8, with precharge high.

.. table precharge, generated by doc/results.py
.. csv-table:: Precharge buffer, C1 less its level with precharge high, over seeds 1 to 32 (CI run of commit 054f280, schematic)
   :header: "Point", "Nominal netlist, C1 less vlevel over the levels (mV)", "Worst of seeds 1 to 16 (mV)", "Seeds 17 to 32 at the worst level, mean and sigma (mV)", "abs(mean) + 3 sigma (mV)"

   "tt, -40 C", "-0.037 to +0.057", "+0.723 (seed 14, tap 2)", "-0.239 and 0.354 (tap 6)", "1.300"
   "tt, 125 C", "-0.245 to +0.275", "+1.070 (seed 14, tap 2)", "-0.471 and 0.432 (tap 6)", "1.767"
   "ss, -40 C", "-0.030 to +0.071", "+0.779 (seed 14, tap 2)", "-0.237 and 0.370 (tap 6)", "1.348"
   "ss, 125 C", "-0.323 to +0.301", "+1.147 (seed 14, tap 2)", "-0.554 and 0.447 (tap 6)", "1.895"
   "ff, -40 C", "-0.046 to +0.051", "+0.695 (seed 14, tap 2)", "-0.246 and 0.347 (tap 6)", "1.286"
   "ff, 125 C", "-0.214 to +0.268", "+1.036 (seed 14, tap 2)", "-0.440 and 0.432 (tap 6)", "1.736"
.. end of the generated table precharge

Pump
----

The pump and its bias are built of 1.1 uA units, each 64 fins of a
four-gate NMOS stack or of a three-gate PMOS stack, and every copy of the
reference is made of whole units. The mirrors run in weak inversion, so
their matching comes from the fins on each gate line and from the gates of
each stack. Each sink and the reference diode carry a one-gate cascode, and
a gate-line amplifier holds the replica node at VCTRL, so every source and
sink sits at its replica's drain voltage over the control window. That loop
is compensated by 16 pF with 5 kOhm in series from the source gate line to
VDD and 3 pF on the replica node.

While the pump idles, the switched nodes sit at levels set by the replica
node, and the charge that they give up at each pulse reaches the filter. An
offset of the replica buffer therefore moves the lock point, and so does the
NMOS steering pair's threshold difference, because that pair runs below
threshold as a cascode with its gates at VDD. The replica buffer's pair and
loads are eight-gate stacks of 512 and 384 fins, each NMOS steering device is
128 one-fin lines and each PMOS one 16.

The detector's flip-flops clear at once through parallel devices, and a
clear buffer that both share sets the pulse length, so its delay and its
draws move UP and DN alike. The devices that time the UP and DN edges are
four parallel one-fin devices each, because the mismatch draw gives one line
of m parallel devices sigma/sqrt(m).

The ``pump`` bench's lock runs hold VCTRL at mid-window with trim 8 and move
the feedback edge, at -40 and 125 C, over seeds 1 to 32. DC runs of pump and
bias give the UP and DN current of seeds 1 to 16. A transfer run on the
nominal netlist steps the feedback edge once a reference cycle from -30 to
+30 ps and reads the filter's charge before each reference edge
(``doc/transfer_tt.png``). Its local slope departs from the mean mostly
through the bench's 4 ps breakpoint grid.

.. table pump, generated by doc/results.py
.. csv-table:: Pump currents and transfer (CI run of commit 054f280, schematic)
   :header: "Point", "Worst seed from the mean at trim 8, 0 and 15 (%)", "Nominal current over the control window, trim 8 and every trim (%)", "Transfer slope near zero charge and over the span, over Icp", "Departure of the local slope (%)"

   "tt, -40 C", "3.70, 4.14 and 3.43", "0.81 and 1.14", "1.020 and 1.031", "13.6"
   "tt, 125 C", "2.36, 2.85 and 2.48", "4.77 and 6.68", "1.007 and 0.981", "26.1"
   "ss, -40 C", "3.75, 4.20 and 3.50", "0.53 and 0.87", "1.066 and 1.045", "23.2"
   "ss, 125 C", "2.44, 2.88 and 2.50", "4.04 and 6.08", "1.013 and 0.992", "28.4"
   "ff, -40 C", "3.63, 4.08 and 3.37", "1.08 and 1.40", "1.002 and 0.987", "13.8"
   "ff, 125 C", "2.30, 2.82 and 2.46", "5.27 and 7.06", "0.988 and 0.958", "15.1"
.. end of the generated table pump

The nominal current moves over the control window at 125 C by more than the
plan's 5 %, mostly through the reference current from the bias block and
the off trim switches' leakage (``signoff/pending``, ``pump_window_error``).

The static phase error is each seed's zero-charge offset in the lock runs,
where the line through the net charge of the cycles at -20, 0 and +20 ps
crosses zero. The nominal figure is the transfer run's zero-charge offset.
Every run of a point starts from the nominal netlist's operating point,
solved once, so every lock run starts on its solver without node shunts.

.. table static_phase, generated by doc/results.py
.. csv-table:: Static phase error, the zero-charge offset of each seed's lock runs (CI run of commit 054f280, schematic)
   :header: "Point", "Nominal netlist (ps)", "Worst of seeds 1 to 16 (ps)", "Seeds 17 to 32, mean and sigma (ps)", "abs(mean) + 3 sigma (ps)", "Worst spur (dBc)"

   "tt, -40 C", "+1.20", "+7.16 (seed 13)", "+1.72 and 2.76", "10.01", "-56.68"
   "tt, 125 C", "-0.04", "+6.53 (seed 12)", "-0.25 and 3.13", "9.64", "-61.24"
   "ss, -40 C", "-1.42", "-11.54 (seed 15)", "-0.91 and 3.68", "11.94", "-57.74"
   "ss, 125 C", "-0.29", "+7.27 (seed 12)", "-0.76 and 3.65", "11.72", "-60.85"
   "ff, -40 C", "+3.21", "+7.49 (seed 12)", "+3.63 and 2.30", "10.51", "-57.72"
   "ff, 125 C", "+0.43", "+5.86 (seed 12)", "+0.34 and 2.58", "8.09", "-62.67"
.. end of the generated table static_phase

Divider
-------

Counter A runs through 3, 2 and 1 at the counter clock (``fps``), and a
fourth flip-flop registers its bit 1, so its output ``handb`` is low in
exactly the terminal-count and load states. The retimer takes that one
registered signal on the oscillator clock, so no gate lies between the
counters and the retimer. The counter clock stays in each phase for two or
three oscillator cycles, so every counter flip-flop has keepers on its
precharged node and its output. Where a longer channel would buy weakness or
delay, the device is of the SRAM threshold flavour instead, and the keepers
that fight a stage are stacks of three (counter A) or four (counter B)
one-fin SRAM gates. The level shifter's input inverters, clock driver and
dummy and the retimer's output devices are written as one-fin units,
because their draws set the delay from ``ph0`` to ``fdiv`` that differs from
one instance to the next.

The ``divider`` bench runs two instances at 3.5 GHz, at 3.0 GHz and at 1.1
times the ring's highest frequency, with N stepped 12 to 14 on each instance
in its own order, the first two with their phases at the smallest swing in
lock. Before every release the instances hold prescalers apart, and at each
release their counters must hold the reset state. The hand-off margin is
the time from each ``handb`` transition to the oscillator edge after the one
that launched it.

.. table divider, generated by doc/results.py
.. csv-table:: Divider bench, seeds 1 and 2 (CI run of commit 054f280, schematic)
   :header: "Figure", "tt", "ss", "ff"

   "Ring's highest frequency, band 0 on the clamp (GHz)", "6.266", "4.378", "8.137"
   "Clocks of the three runs (GHz)", "3.50, 3.00 and 6.89", "3.50, 3.00 and 4.82", "3.50, 3.00 and 8.95"
   "Fewest cycles between the prescalers before a release", "1", "1", "1"
   "fcount period error in reset at 3.5 GHz (ps)", "0.195", "0.519", "0.159"
   "Delay ph0 to fdiv at 3.5 GHz (ps)", "50.2", "72.8", "33.0"
   "First fdiv edge after the releasing edge at 3.5 GHz (ns)", "1.629", "1.655", "1.609"
   "Supply current at 3.5 GHz (uA)", "88.4", "84.3", "99.9"
   "Held-low rise of a counter output, worst run (mV)", "8.65", "8.46", "8.50"
   "Hand-off margin at the 1.1-times clock (ps)", "72.1", "107.0", "56.9"
.. end of the generated table divider

Two instances released on the same reference edge leave reset apart by the
difference of their static delays from that edge to the first ``fdiv``
edge. The ``divider_release`` bench releases seeds 1 and 2 at 3.5 GHz after
power-up and again after their prescalers have parted (the planted fault
``prescaler_phase_tied`` is aimed at it). The ``divider_instances`` bench
releases one instance a seed, seeds 1 to 32, each behind its own source
impedances, and times each first ``fdiv`` edge. The eight design pairs are
seeds 1 and 2 to 15 and 16. A pair's sigma is sqrt(2) times one instance's,
so the project row ``reset_skew_3sigma`` holds 3 sqrt(2) times the judging
seeds' sigma to 5 ps.

.. table reset_skew, generated by doc/results.py
.. csv-table:: Reset skew between instances (CI run of commit 054f280, schematic)
   :header: "Figure", "tt", "ss", "ff"

   "Two-instance release, cycles between the prescalers before the second release", "2", "2", "2"
   "Release delay sigma, seeds 1 to 16 (ps)", "0.644", "0.818", "0.860"
   "Release delay sigma, seeds 17 to 32 (ps)", "1.087", "1.493", "1.181"
.. end of the generated table reset_skew

Where the project row misses, it stands on ``signoff/pending``. The skew is
set by the level shifter's input inverters and the retimer's output path.
If your PHY needs the instances closer, deskew their ``fdiv`` edges.

``make divider-margin`` searches for the highest frequency at which both
instances count N = 12 and 14 exactly, outside CI, in three halvings after a
first run at twice the ring's maximum, and records the run in
``doc/divider_margin.txt``.

.. table divider_margin, generated by doc/results.py
.. csv-table:: Divider's highest frequency with exact counts (``make divider-margin`` on commit 25ba785, schematic)
   :header: "Corner", "Search span (GHz)", "Highest frequency with exact counts (GHz)"

   "tt", "6.893 to 12.533", "above 12.533, the top of the search"
   "ss", "4.816 to 8.756", "above 8.756, the top of the search"
   "ff", "8.951 to 16.274", "above 16.274, the top of the search"
.. end of the generated table divider_margin

Phases
------

The phase bench (``python3 benches/phases.py``) runs the ring, the eight
phase buffers with their 20 fF slice loads and the four level shifters at
the lock points of N = 14 and N = 12, found on the real regulator, and then
seeds 1 to 32, each searched to the same frequency on an ideal VREG. The
duty cycle of each phase is its high time at half its own swing over eight
settled periods, and the spacing is the delay from each phase to the next,
on rising and on falling edges (``ph(k+1)`` lags ``ph(k)`` by 45 degrees).

.. table phases, generated by doc/results.py
.. csv-table:: Duty cycle and phase spacing at tt (CI run of commit 054f280, schematic)
   :header: "Figure", "Value"

   "Nominal ring at N = 14, band, VCTRL (mV) and frequency (GHz)", "2, 486.25 and 3.4955"
   "Nominal ring at N = 12, band, VCTRL (mV) and frequency (GHz)", "3, 478.80 and 2.9732"
   "Nominal netlist at N = 14, duty error (%) and spacing error (degrees)", "0.675 and 0.037"
   "Nominal netlist at N = 12, duty error (%) and spacing error (degrees)", "0.725 and 0.030"
   "Seeds 1 to 16 at N = 14, worst duty error (%)", "3.138"
   "Seeds 1 to 16 at N = 12, worst duty error (%)", "3.216"
   "Seeds 1 to 16 at N = 14, worst spacing error (degrees)", "8.14"
   "Seeds 1 to 16 at N = 12, worst spacing error (degrees)", "8.28"
   "Seeds 17 to 32 at N = 14, duty error abs(mean) + 3 sigma (%)", "3.593"
   "Seeds 17 to 32 at N = 12, duty error abs(mean) + 3 sigma (%)", "3.696"
   "Ideal VREG against the regulator at N = 14, duty shift (%)", "-0.008"
   "Ideal VREG against the regulator at N = 12, duty shift (%)", "-0.000"
.. end of the generated table phases

The duty cycle's stretch row (50 % within 2 %) is missed under mismatch
(``signoff/pending``), and the ring stages and the buffers share it. If your
slices need a tighter duty cycle or spacing, plan a duty-cycle corrector or a
per-phase deskew after the buffers.

Logic implementation
--------------------

The start-up logic goes through the stock OpenROAD flow for ASAP7
(``flow/run.py`` with ``flow/config.mk`` and ``flow/constraint.sdc``,
``make flow``). Synthesis uses the slow corner's regular-threshold cells,
repair covers the slow and fast corners, the detailed placer leaves two free
sites on each side of every cell, and the router's seed is fixed. The bench
then times the routed block with its extracted parasitics once at each
corner with a 5 % derate on every cell and net, and counts the routing and
design-rule violations. The platform's technology LEF has no antenna rules,
so the antenna count finds nothing by construction.

.. csv-table:: Clocks and exceptions
   :header: "Constraint", "Value and reason"

   "``ref_clk``", "4000 ps (250 MHz)"
   "``fcount``", "288 ps, 1.1 times a quarter of 12.60 GHz, above the ring's highest frequency at ff with band 0 on the clamp"
   "``fdiv``", "865 ps, 1.1 times that frequency over N = 12"
   "Ports on ``ref_clk``", "Half a reference cycle outside the block, minimum 0"
   "``rst_n``", "Not timed. It reaches the ``ref_clk`` registers only through the reset synchroniser, whose release is timed, and the ``fcount`` and ``fdiv`` registers leave reset at zero"
   "Gray bits of the ``fcount`` and ``fdiv`` counts", "At most one launching period from each bit's register to its first synchroniser stage, hold not timed. This bounds the skew between the bits of one count"
   "Watchdog bits (``ref_clk`` on ``fcount``, trip level, trip toggle)", "At most one ``fcount`` period to the first synchroniser stage, hold not timed"
   "Trip to the hold flop's asynchronous set", "Not timed. The set acts only after ``ref_clk`` has stopped"

.. table flow, generated by doc/results.py
.. csv-table:: Routed start-up logic (CI run of commit 054f280, the flow's extracted parasitics)
   :header: "Figure", "Value"

   "Violations: route DRC, antenna, unrouted and open nets", "0, 0, 0 and 0"
   "Setup slack, slow and fast corner (ps)", "5.6 and 157.9"
   "Hold slack, slow and fast corner (ps)", "49.1 and 21.3"
   "Die and core area (um2)", "1490 and 1183"
   "Standard-cell area (um2)", "515.5"
   "Standard cells, without fill, decap and tap", "4280"
   "Power, vectorless, slow and fast corner (mW)", "0.85 and 1.42"
.. end of the generated table flow

The setup margin is least on the ``fcount`` counter, whose count steps in
three-bit groups on carries decoded a cycle ahead, because a 12-bit
increment does not settle in 288 ps at the slow corner.

Gate lengths
------------

Every transistor is drawn at the kit's one gate length, 20 nm. A longer
channel is a series stack of at most eight 20 nm gates, written one line a
gate so that each gate draws its own threshold, and used only where length
buys matching, gain, output resistance or weakness. ``python3
skirl/gates.py``, which ``tests/test_gates.py`` runs on every netlist, lists
every device at another length and every longer stack, and counts each
block's device lines.

.. table gates, generated by doc/results.py
.. csv-table:: Device lines of each block (``skirl/gates.py`` on the netlists of commit 22c825b)
   :header: "Block", "Device lines with what it places"

   "``bias``", "107"
   "``charge_pump``", "105"
   "``counter_a``", "114"
   "``counter_b``", "110"
   "``divider``", "358"
   "``level_shifter``", "12"
   "``loop_filter``", "0"
   "``pfd``", "98"
   "``phase_buffer``", "2"
   "``precharge_level``", "33"
   "``prescaler``", "43"
   "``regulator``", "51"
   "``retimer``", "79"
   "``ring``", "84"
   "``ring_stage``", "18"
   "``skirl``", "888"
.. end of the generated table gates

Mismatch yield
--------------

Every figure that device mismatch moves is judged twice. The design seeds 1
to 16 are the draws on which the blocks are sized, and the rows of the
specification take their worst. The judging seeds 17 to 32 are never used
while designing, and rows of the project hold their abs(mean) + 3 sigma to
the same limit. A sigma from sixteen draws is good to about 18 %, so a
three-sigma figure within a fifth of its limit is not a margin. The reset
skew of two instances has no mean, because both draw from one distribution.

Each draw shifts every transistor line's threshold with a sigma of 15 mV
over the square root of its multiplier, keyed by the seed and the line's
subcircuit and device name (``skirl/spice.py``), so a line added to one block
moves no other block's draw. A device written as m parallel one-fin devices
draws as m devices, while one of m fins draws as one, so the devices whose
matching matters are written with m. The kit's logic cells placed more than
once inside the pump and bias share their draws.

Doubled wire loads
------------------

``make wires`` runs every analog bench at tt, ss and ff with the local wire
load on every net at its nominal 0.15 fF and doubled to 0.30 fF (``signoff
sim signoff/skirl.toml BENCH --corner C --at cwire=3e-16``), outside CI, and
``doc/wire_loads.rst`` (generated) gives each row's figure and margin at
both loads. The table below lists every row that misses at 0.30 fF. The
study marks its runs of commit 591ee96 as made with uncommitted changes. The
one change was ``doc/lock_long.txt``, which ``make lock-long`` was writing in
the same tree, so the netlists and benches were those of the commit.

.. table wires, generated by doc/results.py
.. csv-table:: Rows missed with the wire load doubled (``make wires`` on commit 28516e9 and 591ee96 with uncommitted changes, schematic or model)
   :header: "Row", "Corner", "Limit", "0.15 fF", "0.30 fF", "Change"

   "``reset_skew_3sigma``", "tt", "at most 5 ps", "4.612", "5.132", "+0.52"
   "``reset_skew_3sigma``", "ss", "at most 5 ps", "6.336", "6.894", "+0.558"
.. end of the generated table wires

Bench CPU
---------

Every bench prints ``cpu_total_s``, the CPU of its own process and of every
simulator, Icarus or OpenROAD process it ran. CPU, not wall time, is what a
bench costs, because signoff runs one bench a core and a later machine may
have only two cores. A bench that runs both temperature ends is summed over
them, and ``logic`` and ``flow`` run at no corner. A bench's CPU rises by up
to about a tenth with the load of the machine.

.. table cpu, generated by doc/results.py
.. csv-table:: Bench CPU, each bench and its children (CI run of commit 054f280)
   :header: "Benches", "tt", "ss", "ff", "CPU (s)", "Budget (s)"

   "``loop``", "777", "782", "806", "2365", "3300"
   "``pump``", "733", "744", "718", "2195", "2400"
   "``divider``, ``divider_release``, ``divider_instances``", "485", "465", "504", "1453", "2000"
   "``noise``", "274", "268", "294", "836", "1300"
   "``model``, ``model_response``", "186", "180", "210", "576", "900"
   "``startup``, ``startup_seeds``", "110", "114", "116", "340", "600"
   "``vco``", "124", "104", "157", "385", "500"
   "``phases``, ``logic``, ``flow``", "234", "", "", "942", "900"
   "Faults, each a rerun of its bench", "", "", "", "959", "800"
   "Sum", "", "", "", "10051", "12700"
.. end of the generated table cpu

Each bench's step was set by a study of its own deck at half and at twice
the step, and the steps that were refused are in ``doc/failures.rst`` (Bench
CPU against the CPU budget). The ``phases``, ``logic`` and ``flow`` line and
the faults lie over their budget lines, because the flow and its fault's
rerun of it were not cut.

Plots
-----

``make plots`` runs the ``vco``, ``loop``, ``noise`` and ``pump`` benches at
tt and the flow, and ``doc/plots.py`` then draws these from them. Each title
names the run.

.. csv-table::
   :header: "File", "Contents"

   "``doc/tuning_tt.png``", "Frequency against VCTRL for every band (``vco`` bench, schematic)"
   "``doc/lock_tt.png``", "Phase error, VCTRL and VREG of the settling run (``loop`` bench, schematic with a behavioural ring and divider)"
   "``doc/phase_noise_tt.png``", "Output phase noise by source (``noise`` bench, an estimate from simulated sensitivities and device noise)"
   "``doc/cold_start_tt.png``", "VCTRL, the calibration's outputs, STATUS.lock and the phase error from reset to lock at N = 14, the start-up RTL in Icarus with the model plant of ``tests/cases/plant_tt.toml``"
   "``doc/transfer_tt.png``", "Charge per reference cycle against the feedback edge's offset, the detector and pump outside the loop (``pump`` bench, nominal netlist, every corner and temperature end)"
   "``doc/flow_layout.png``", "The routed start-up logic, in the kit's layer colours (``flow/layout_png.py``)"

The plots were drawn from the build folder of the CI run named in the results
table's head (``python3 doc/plots.py --runs``), and the layout picture from
that run's routed GDS.

What was run and what was not
-----------------------------

- No layout of the analog blocks exists, so nothing analog is extracted.
  Only the start-up logic is placed and routed. Its LVS was not run, because
  the flow's ``make lvs`` fails as installed, and no gate-level simulation
  of the routed logic was run.
- The closed loop on transistors is judged at every corner at N = 14 alone,
  in two runs, the settling run with a behavioural ring and divider and ten
  reference cycles of the whole PLL on transistors. The whole acquisition on
  transistors is a recorded run at tt only.
- The noise bench's jitter and supply TIE were not run at N = 12 or 13.
- Jitter is an estimate from simulated sensitivities and device noise, with
  a noiseless reference. Noise of the phase buffers' outputs and of the
  retimer and counters is not counted.
- Mismatch is a threshold shift alone, because the kit has no mismatch
  models. The three-sigma figures come from sixteen seeds a point, and the
  model bench's path shift from the design seeds alone.
- The start-up logic's bench and the model bench's cold starts close the
  loop around the phase-domain model, never around the transistors. The
  plant takes the detector's reset on-time (30 ps) as an assumed value and
  the precharge as a first-order step, and the plant tables of
  ``tests/cases/`` hold the ring before its last resize.
- The logic's power is a vectorless estimate of the flow. The power row
  covers the transistor blocks, not the start-up logic.
- The phase bench runs at tt only, where its row is held, with its seeds on
  an ideal VREG. The precharge buffer runs under mismatch in operating
  points only.
- The doubled wire load was run at the corners' own temperatures. The
  phase bench, whose one row is a stretch row, is not part of ``make
  wires``.
- No bench holds lock while supply or temperature drifts after a
  calibration. The case fails for a band calibrated cold at the top of the
  supply range for 3.0 or 3.5 GHz and then run hot at the bottom of it,
  where the loop loses lock and calibrates again. It was seen in ring runs
  at typical process outside the benches, which the project does not record
  (``doc/failures.rst``, Lock over a drift after calibration).
- ``signoff run signoff/skirl.toml --release`` was not run on this design.
- Some figures carry integration error that no row judges. The divider's
  release delays are not converged at their step, its highest ring frequency
  is read while VREG still rings, the startup seeds' path difference is
  mostly trap ringing, and the band holds at ss and 125 C are not settled by
  the end of their 4 ns (``doc/failures.rst``, Bench figures that are not
  converged in their steps).
