* Oscillator run
${preamble}
${ring}
.options method=trap

* supply and controls
${vdd_source}
Ven enable_src 0 {vdd}
Ren enable_src enable 1k
Ccal cal 0 2f
Rcal cal 0 1k
Vband0 band0_src 0 ${band0}
Rband0 band0_src band0 1k
Vband1 band1_src 0 ${band1}
Rband1 band1_src band1 1k
Vband2 band2_src 0 ${band2}
Rband2 band2_src band2 1k
Cband0 band0 0 2f
Cband1 band1 0 2f
Cband2 band2 0 2f

* reference taps
${taps}

* control voltage through a source impedance
${vctrl_source}
Rctrl vctrl_src vctrl 1k
Cctrl vctrl 0 5f

* regulator, ring and phase buffers
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
Vring_probe vreg ring_supply 0
Vbuffer_probe vreg buffer_supply 0
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 ring_supply 0 ring
Xbuffer0 n0 ph0 buffer_supply 0 phase_buffer
Xbuffer1 n1 ph1 buffer_supply 0 phase_buffer
Xbuffer2 n2 ph2 buffer_supply 0 phase_buffer
Xbuffer3 n3 ph3 buffer_supply 0 phase_buffer
Xbuffer4 n4 ph4 buffer_supply 0 phase_buffer
Xbuffer5 n5 ph5 buffer_supply 0 phase_buffer
Xbuffer6 n6 ph6 buffer_supply 0 phase_buffer
Xbuffer7 n7 ph7 buffer_supply 0 phase_buffer
Cload0 ph0 0 {20f*cspread}
Cload1 ph1 0 {20f*cspread}
Cload2 ph2 0 {20f*cspread}
Cload3 ph3 0 {20f*cspread}
Cload4 ph4 0 {20f*cspread}
Cload5 ph5 0 {20f*cspread}
Cload6 ph6 0 {20f*cspread}
Cload7 ph7 0 {20f*cspread}

* start from vreg at the first level and the ring unbalanced
.ic v(vreg)=${vreg_start} v(n0)=0 v(n4)=${vreg_start} v(xregulator.gate)=${gate_start} v(xregulator.mirror)=${gate_start} v(vctrl)=${vreg_start}

* keep only the written vectors
.save v(vdd) v(vctrl) v(vreg) v(vtap7) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vring_probe) i(vbuffer_probe) i(vdd)

.tran ${step} ${tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrnodev ${state}
wrdata ${data} v(vdd) v(vctrl) v(vreg) v(vtap7) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vring_probe) i(vbuffer_probe) i(vdd)
.endc
.end
