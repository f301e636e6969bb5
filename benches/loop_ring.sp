* Skirl loop bench ring on the regulator at one tap
@preamble@
@include_ring@
.options method=trap klu

* rail and calibration codes
Vdd vdd 0 {vdd}
@codes@

* bias, filter and regulator following the tap, as during calibration
* vlevel is tied to vtap, because the ring runs at a plain tap (fine 0) and the
* level block would only add devices
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vtap iref vdd 0 bias
Xfilter vctrl vc1 0 loop_filter
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
Nrefloadg1 iref iref refload_1 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ the pump reference diode, the bias output's real load, an eight-gate stack of 20 nm gates
Nrefloadg2 refload_1 iref refload_2 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nrefloadg3 refload_2 iref refload_3 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nrefloadg4 refload_3 iref refload_4 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nrefloadg5 refload_4 iref refload_5 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nrefloadg6 refload_5 iref refload_6 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nrefloadg7 refload_6 iref refload_7 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nrefloadg8 refload_7 iref 0 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8

* ring, buffers, slice loads and the divider's input stage, fed through a probe
Vprobe vreg ring_supply 0
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 ring_supply 0 ring
@buffers@

* start the ring from one side
.ic v(n0)=0 v(n4)=@vtap@

.tran 0.5p @stop@ 0 @max_step@
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(ph0) v(vreg) i(Vprobe)
.endc
.end
