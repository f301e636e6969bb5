* Skirl loop bench regulator transfer in closed loop
@preamble@
.options klu

* rail, codes and VCTRL
Vdd vdd 0 {vdd}
@codes@
Vctrl vctrl 0 @vctrl@

* bias and regulator with cal low, loaded by the fitted ring current
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 iref vdd 0 bias
Cvc1 vc1 0 {70p*cspread}
Riref iref 0 {100k*rspread}
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
Bload vreg 0 i={v(vreg)*(@g0@ + @g1@*(v(vreg)-@v0@) + @g2@*(v(vreg)-@v0@)^2)}

.dc Vctrl @low@ @high@ 2m
.control
set wr_singlescale
set wr_vecnames
run
wrdata regulator.dat v(vreg)
.endc
.end
