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
Nrefload iref iref 0 0 nmos_lvt nfin=1 l=12u m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ the pump reference diode, the bias output's real load

* Both regulators carry the same threshold draws, because the shifts are
* written into the subcircuit once.
Xcalibration input input vtap7 cal_high enable vreg_tap vdd 0 regulator
Xlock input input vtap7 cal_low enable vreg vdd 0 regulator
Bload_tap vreg_tap 0 i={v(vreg_tap)*max(@g0@ + @g1@*(v(vreg_tap)-@v0@) + @g2@*(v(vreg_tap)-@v0@)^2, 1e-4)}
Bload_lock vreg 0 i={v(vreg)*max(@g0@ + @g1@*(v(vreg)-@v0@) + @g2@*(v(vreg)-@v0@)^2, 1e-4)}

.nodeset v(vreg_tap)=@vreg@
.dc Vinput @low@ @high@ 2m
.control
set wr_singlescale
set wr_vecnames
run
wrdata paths.dat v(vreg_tap) v(vreg)
.endc
.end
