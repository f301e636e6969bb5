* Divider bench, one instance a seed on one clock
.include ${header}
${netlists}
.options method=trap

* supply
Vdd vdd 0 {vdd}

* oscillator phases at VREG swing, reset and reference, each instance through its own source impedance
Vph0 ph0_src 0 PULSE(0 ${swing} ${delay} ${edge} ${edge} ${width} ${period})
Vph4 ph4_src 0 PULSE(${swing} 0 ${delay} ${edge} ${edge} ${width} ${period})
Vref ref_src 0 PWL(${ref})
Vrst rst_src 0 PWL(${rst})
Vna na_src 0 ${vdd}

* instances with their detector and logic loads
${instances}

* keep only the written vectors
.save ${vectors}

.tran ${step} ${tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ${data} ${vectors}
.endc
.end
