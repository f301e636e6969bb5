* Divider bench, two instances on one clock
.include ${header}
${netlists}
.options method=trap

* supplies, one for each instance and one for the loads
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}

* oscillator phases at VREG swing through the phase buffer impedance
Vph0 ph0_src 0 PULSE(0 ${swing} ${delay} ${edge} ${edge} ${width} ${period})
Vph4 ph4_src 0 PULSE(${swing} 0 ${delay} ${edge} ${edge} ${width} ${period})
Rph0 ph0_src ph0 {${rsource}*rspread}
Rph4 ph4_src ph4 {${rsource}*rspread}
Cph0 ph0 0 {20f*cspread}
Cph4 ph4 0 {20f*cspread}

* reference, reset and parallel port
Vref ref_src 0 PULSE(0 ${vdd} ${ref_delay} 25p 25p 1.975n 4n)
Rref ref_src ref 1k
Cref ref 0 1f
Vrst rst_src 0 PWL(0 0 ${rst_rise} 0 ${rst_high} ${vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 1f
Vna na_src 0 ${vdd}
Rna0 na_src na0 1k
Rna1 na_src na1 1k
Vnb0 nb0_src 0 PWL(${nb0})
Vnb1 nb1_src 0 PWL(${nb1})
Rnb0 nb0_src nb0 1k
Rnb1 nb1_src nb1 1k
Cna0 na0 0 1f
Cna1 na1 0 1f
Cnb0 nb0 0 1f
Cnb1 nb1 0 1f

* two instances
Xa ph0 ph4 ref na0 na1 nb0 nb1 rst_n fdiv_a fcount_a vdda 0 divider
Xb ph0 ph4 ref na0 na1 nb0 nb1 rst_n fdiv_b fcount_b vddb 0 divider_b

* detector and logic inputs as loads
${loads}

.tran ${step} ${tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ${data} v(ph0) v(ref) v(rst_n) v(fdiv_a) v(fdiv_b) v(fcount_a) v(fcount_b) i(vdda)
.endc
.end
