* Skirl model bench regulator sweep at the lock point
@preamble@
@solver@

* rail, codes and VCTRL
Vdd vdd 0 {vdd}
@codes@
Vctrl vctrl 0 @vctrl@

* bias and regulator with cal low, loaded by the fitted ring current
* vlevel is tied to C1, as close as the level block holds it in the PLL, because
* precharge stays low here. On vtap the buffer's input pair would slow the ladder.
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vc1 iref vdd 0 bias
* The filter ties the C1 plate to VCTRL, as in the loop, so that the operating
* point has a path on vc1 that the off precharge switches alone do not give.
Xfilter vctrl vc1 0 loop_filter
Nrefloadg1 iref iref refload_1 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ the pump reference diode, the bias output's real load, an eight-gate stack of 20 nm gates
Nrefloadg2 refload_1 iref refload_2 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nrefloadg3 refload_2 iref refload_3 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nrefloadg4 refload_3 iref refload_4 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nrefloadg5 refload_4 iref refload_5 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nrefloadg6 refload_5 iref refload_6 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nrefloadg7 refload_6 iref refload_7 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nrefloadg8 refload_7 iref 0 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
* The fitted conductance turns negative well below the window, where Newton
* can wander during the operating point search, so it is floored at 0.1 mS.
* The fit's argument is held to 0 to 1 V, because a far Newton iterate during
* gmin stepping once overflowed its square and stopped the run.
Bload vreg 0 i={v(vreg)*max(@g0@ + @g1@*(min(max(v(vreg), 0), 1)-@v0@) + @g2@*(min(max(v(vreg), 0), 1)-@v0@)^2, 1e-4)}

* A 4 mV step moves the lock VCTRL by under 0.6 uV from a 2 mV step at tt,
* ss and ff (commit bebe725 decks), with half the sweep points.
.dc Vctrl @low@ @high@ 4m
.control
set wr_singlescale
set wr_vecnames
run
wrdata regulator.dat v(vreg)
.endc
.end
