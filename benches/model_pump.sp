* Skirl model bench pump currents at the lock point
@preamble@
@solver@

* rail and codes
Vdd vdd 0 {vdd}
@codes@

* one bias, pump and filter for each trim and direction, VCTRL held at the lock point
@pumps@

.control
op
@probes@
.endc
.end
