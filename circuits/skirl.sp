* Skirl top
.subckt skirl ref enable band0 band1 band2 trim0 trim1 trim2 trim3 regcode0 regcode1 regcode2
+ fine0 fine1 fine2 cal precharge na0 na1 nb0 nb1 div_rst_n fdiv fcount ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ vdd vss

* detector, pump and filter
Xpfd ref fdiv div_rst_n up upb dn dnb vdd vss pfd
Xpump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd vss charge_pump
Xfilter vctrl vc1 vss loop_filter

* bias, ladder and precharge
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vlevel iref vdd vss bias
Xlevel enable regcode0 regcode1 regcode2 fine0 fine1 fine2 vlevel vdd vss precharge_level

* oscillator supply
Xregulator vctrl vtap vtap7 cal enable vreg vdd vss regulator

* ring and phase buffers
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 vreg vss ring
Xbuffer0 n0 ph0 vreg vss phase_buffer
Xbuffer1 n1 ph1 vreg vss phase_buffer
Xbuffer2 n2 ph2 vreg vss phase_buffer
Xbuffer3 n3 ph3 vreg vss phase_buffer
Xbuffer4 n4 ph4 vreg vss phase_buffer
Xbuffer5 n5 ph5 vreg vss phase_buffer
Xbuffer6 n6 ph6 vreg vss phase_buffer
Xbuffer7 n7 ph7 vreg vss phase_buffer

* feedback divider on ph0 and ph4
Xdivider ph0 ph4 ref na0 na1 nb0 nb1 div_rst_n fdiv fcount vdd vss divider

* dummy shifters, so every phase carries the divider's input load
Xdummy15 ph1 ph5 dummy15 vdd vss level_shifter
Xdummy26 ph2 ph6 dummy26 vdd vss level_shifter
Xdummy37 ph3 ph7 dummy37 vdd vss level_shifter
.ends skirl
