* Skirl noise bench ring frozen at points of its cycle
@preamble@
@include_ring@
.options method=trap
@solver@

* rail and codes
Vdd vdd 0 {vdd}
@codes@

* bias and regulator with VCTRL held at the lock point
* vlevel is tied to C1, as close as the level block holds it in the PLL, because
* precharge stays low here. On vtap the buffer's input pair would slow the ladder.
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vc1 iref vdd 0 bias
Nrefloadg1 iref iref refload_1 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ the pump reference diode, the bias output's real load, an eight-gate stack of 20 nm gates
Nrefloadg2 refload_1 iref refload_2 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nrefloadg3 refload_2 iref refload_3 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nrefloadg4 refload_3 iref refload_4 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nrefloadg5 refload_4 iref refload_5 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nrefloadg6 refload_5 iref refload_6 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nrefloadg7 refload_6 iref refload_7 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nrefloadg8 refload_7 iref 0 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Xfilter vctrl vc1 0 loop_filter
Vctrl vctrl 0 @vctrl@
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator

* ring, buffers and slice loads
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring
@buffers@

* ring nodes held at the frozen state, each current sensed as a voltage
@holds@
@start@

* The noise input is a dummy source, so that no held node carries an AC value.
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

.control
* End the run at the first failed operating point, because the bench then
* repeats the whole deck with its next solver line.
set strict_errorhandling
set sqrnoise
set filetype=ascii
@analyses@
.endc
.end
