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
edge. It latched UP on the release edge and held it until the first feedback
edge, more than 2 ns later, which kicked VCTRL by tens of millivolts at every
release. The detector now takes ``rst_n`` through a flip-flop clocked by ``ref`` and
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
