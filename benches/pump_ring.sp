* Oscillator gain run
${preamble}
${ring}
.options method=trap

* supply and codes through source impedances
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Renable high enable 1k
Rregcode2 high regcode2 1k
Cregcode2 regcode2 0 5f
Rregcode1 regcode1 0 1k
Cregcode1 regcode1 0 5f
Rregcode0 regcode0 0 1k
Cregcode0 regcode0 0 5f
Rprecharge precharge 0 1k
Cprecharge precharge 0 5f
Rcal cal 0 1k
Ccal cal 0 5f
Rband0 band0 0 1k
Rband1 band1 0 1k
Rband2 band2 0 1k
Cenable enable 0 5f
Cband0 band0 0 5f
Cband1 band1 0 5f
Cband2 band2 0 5f

* control levels through a source impedance
Vctrl vctrl_src 0 PWL(${control})
Rctrl vctrl_src vctrl 1k
Cctrl vctrl 0 5f

* bias, regulator, ring and phase buffers
* The C1 plate has no filter resistor, because this run starts from uic and
* the resistor would load the control source with C1 through every hold.
Cvc1 vc1 0 {70p*cspread}
* the pump reference diode, the bias output's real load
Nrefloadg1 iref iref refload_1 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nrefloadg2 refload_1 iref refload_2 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nrefloadg3 refload_2 iref refload_3 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nrefloadg4 refload_3 iref refload_4 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nrefloadg5 refload_4 iref refload_5 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nrefloadg6 refload_5 iref refload_6 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nrefloadg7 refload_6 iref refload_7 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nrefloadg8 refload_7 iref 0 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
* vlevel is tied to C1, as close as the level block holds it in the PLL, because
* precharge stays low here. On vtap the buffer's input pair would slow the ladder.
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vc1 iref vdd 0 bias
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
Vring_probe vreg ring_supply 0
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 ring_supply 0 ring
Xbuffer0 n0 ph0 ring_supply 0 phase_buffer
Xbuffer1 n1 ph1 ring_supply 0 phase_buffer
Xbuffer2 n2 ph2 ring_supply 0 phase_buffer
Xbuffer3 n3 ph3 ring_supply 0 phase_buffer
Xbuffer4 n4 ph4 ring_supply 0 phase_buffer
Xbuffer5 n5 ph5 ring_supply 0 phase_buffer
Xbuffer6 n6 ph6 ring_supply 0 phase_buffer
Xbuffer7 n7 ph7 ring_supply 0 phase_buffer
Cload0 ph0 0 {20f*cspread}
Cload1 ph1 0 {20f*cspread}
Cload2 ph2 0 {20f*cspread}
Cload3 ph3 0 {20f*cspread}
Cload4 ph4 0 {20f*cspread}
Cload5 ph5 0 {20f*cspread}
Cload6 ph6 0 {20f*cspread}
Cload7 ph7 0 {20f*cspread}

* Start from set initial conditions with the ring unbalanced, because the
* operating point search of this deck can fail at -40 C.
.ic v(vreg)=${vstart} v(vctrl)=${vstart} v(n0)=0 v(n4)=${vstart} v(xregulator.gate)=${gate_start} v(xregulator.mirror)=${gate_start}
.tran ${step} ${tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ${data} v(vctrl) v(vreg) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vring_probe)
.endc
.end
