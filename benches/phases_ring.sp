* Phase outputs at a lock point
${preamble}
${ring}
.options method=trap klu

* supply and band
Vdd vdd 0 {vdd}
Vband0 band0_src 0 ${band0}
Rband0 band0_src band0 1k
Vband1 band1_src 0 ${band1}
Rband1 band1_src band1 1k
Vband2 band2_src 0 ${band2}
Rband2 band2_src band2 1k
Cband0 band0 0 2f
Cband1 band1 0 2f
Cband2 band2 0 2f

* oscillator supply
${supply}

* ring and phase buffers
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring
Xbuffer0 n0 ph0 vreg 0 phase_buffer
Xbuffer1 n1 ph1 vreg 0 phase_buffer
Xbuffer2 n2 ph2 vreg 0 phase_buffer
Xbuffer3 n3 ph3 vreg 0 phase_buffer
Xbuffer4 n4 ph4 vreg 0 phase_buffer
Xbuffer5 n5 ph5 vreg 0 phase_buffer
Xbuffer6 n6 ph6 vreg 0 phase_buffer
Xbuffer7 n7 ph7 vreg 0 phase_buffer

* slice loads
Cload0 ph0 0 {20f*cspread}
Cload1 ph1 0 {20f*cspread}
Cload2 ph2 0 {20f*cspread}
Cload3 ph3 0 {20f*cspread}
Cload4 ph4 0 {20f*cspread}
Cload5 ph5 0 {20f*cspread}
Cload6 ph6 0 {20f*cspread}
Cload7 ph7 0 {20f*cspread}

* divider's level shifter on ph0 and ph4, and its dummies on the other pairs
Xshift0 ph0 ph4 shift0 vdd 0 level_shifter
Xshift1 ph1 ph5 shift1 vdd 0 level_shifter
Xshift2 ph2 ph6 shift2 vdd 0 level_shifter
Xshift3 ph3 ph7 shift3 vdd 0 level_shifter

* starting state
${start}

.tran ${step} ${tstop}${uic}
.control
set wr_singlescale
set wr_vecnames
run
wrnodev ${state}
wrdata ${data} v(vreg) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
.end
