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

@results_table@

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

@loop_table@

Block benches
-------------

@block_table@

What was not run
----------------

The phase-domain model, the noise bench, the SystemVerilog logic and its bench,
the OpenROAD flow and the four planted faults are not built yet, so their rows
(cold-start lock time, bandwidth, peaking, integrated jitter, supply-induced
jitter, model agreement, logic bench and reset, flow violations and slack, and
duty cycle) have no figure. They stand in ``signoff/pending``. No run doubles
the wire loads. ``make lock-long``, the whole loop on transistors for 600 ns,
was not run for this datasheet.
