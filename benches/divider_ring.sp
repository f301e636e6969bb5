* Divider bench, ring at its highest frequency
${preamble}
${ring}
.options method=trap

* supply and controls, band 0, calibration off
Vdd vdd 0 {vdd}
Ven enable_src 0 {vdd}
Ren enable_src enable 1k
Rcal cal 0 1k
Ccal cal 0 2f
Rband0 band0 0 1k
Rband1 band1 0 1k
Rband2 band2 0 1k
Cband0 band0 0 2f
Cband1 band1 0 2f
Cband2 band2 0 2f

* reference taps
${taps}

* control above the window, so VREG rests on its clamp
Vctrl vctrl_src 0 ${vctrl}
Rctrl vctrl_src vctrl 1k
Cctrl vctrl 0 5f

* regulator, ring and phase buffers with their loads
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring
Xbuffer0 n0 ph0 vreg 0 phase_buffer
Xbuffer1 n1 ph1 vreg 0 phase_buffer
Xbuffer2 n2 ph2 vreg 0 phase_buffer
Xbuffer3 n3 ph3 vreg 0 phase_buffer
Xbuffer4 n4 ph4 vreg 0 phase_buffer
Xbuffer5 n5 ph5 vreg 0 phase_buffer
Xbuffer6 n6 ph6 vreg 0 phase_buffer
Xbuffer7 n7 ph7 vreg 0 phase_buffer
Cload0 ph0 0 {20f*cspread}
Cload1 ph1 0 {20f*cspread}
Cload2 ph2 0 {20f*cspread}
Cload3 ph3 0 {20f*cspread}
Cload4 ph4 0 {20f*cspread}
Cload5 ph5 0 {20f*cspread}
Cload6 ph6 0 {20f*cspread}
Cload7 ph7 0 {20f*cspread}

* start the ring unbalanced
.ic v(vreg)=${vreg_start} v(n0)=0 v(n4)=${vreg_start}

* keep only the written vectors
.save v(vreg) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

.tran ${step} ${tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ${data} v(vreg) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
.end
