* Skirl model bench calibration and lock paths
@preamble@
@solver@

* rail and codes
Vdd vdd 0 {vdd}
@codes@
Vcal_high cal_high 0 {vdd}
Vcal_low cal_low 0 0

* One input voltage feeds the tap input of the calibration path and the VCTRL
* input of the lock path, so VREG differs only by the paths' own offsets.
Vinput input 0 @vinput@

* bias for the clamp tap, its precharge switches tied off on the input
* vlevel is tied to the input, because precharge stays low in this deck and
* the level block would only add devices
Xbias enable regcode0 regcode1 regcode2 precharge input input vtap vtap7 input iref vdd 0 bias
Nrefloadg1 iref iref refload_1 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ the pump reference diode, the bias output's real load, an eight-gate stack of 20 nm gates
Nrefloadg2 refload_1 iref refload_2 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nrefloadg3 refload_2 iref refload_3 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nrefloadg4 refload_3 iref refload_4 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nrefloadg5 refload_4 iref refload_5 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nrefloadg6 refload_5 iref refload_6 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nrefloadg7 refload_6 iref refload_7 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nrefloadg8 refload_7 iref 0 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8

* Both regulators carry the same threshold draws, because the shifts are
* written into the subcircuit once.
Xcalibration input input vtap7 cal_high enable vreg_tap vdd 0 regulator
Xlock input input vtap7 cal_low enable vreg vdd 0 regulator
* The fit's argument is held to 0 to 1 V, because a far Newton iterate during
* gmin stepping once overflowed its square and stopped the run.
Bload_tap vreg_tap 0 i={v(vreg_tap)*max(@g0@ + @g1@*(min(max(v(vreg_tap), 0), 1)-@v0@) + @g2@*(min(max(v(vreg_tap), 0), 1)-@v0@)^2, 1e-4)}
Bload_lock vreg 0 i={v(vreg)*max(@g0@ + @g1@*(min(max(v(vreg), 0), 1)-@v0@) + @g2@*(min(max(v(vreg), 0), 1)-@v0@)^2, 1e-4)}

.nodeset v(vreg_tap)=@vreg@
* A 4 mV step moves every seed's path shift by under 0.1 uV from a 2 mV step
* at tt, ss and ff (commit bebe725 decks), with half the sweep points.
.dc Vinput @low@ @high@ 4m
.control
set wr_singlescale
set wr_vecnames
run
wrdata paths.dat v(vreg_tap) v(vreg)
.endc
.end
