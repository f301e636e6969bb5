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

* reference edges that release the divider, and the reset
Vref ref_src 0 PWL(${ref})
Rref ref_src ref 1k
Cref ref 0 1f
Vrst rst_src 0 PWL(${rst})
Rrst rst_src rst_n 1k
Crst rst_n 0 1f

* parallel ports, NA shared, NB for each instance
Vna na_src 0 ${vdd}
Rna0 na_src na0 1k
Rna1 na_src na1 1k
Cna0 na0 0 1f
Cna1 na1 0 1f
Vnba0 nba0_src 0 PWL(${nba0})
Vnba1 nba1_src 0 PWL(${nba1})
Vnbb0 nbb0_src 0 PWL(${nbb0})
Vnbb1 nbb1_src 0 PWL(${nbb1})
Rnba0 nba0_src nba0 1k
Rnba1 nba1_src nba1 1k
Rnbb0 nbb0_src nbb0 1k
Rnbb1 nbb1_src nbb1 1k
Cnba0 nba0 0 1f
Cnba1 nba1 0 1f
Cnbb0 nbb0 0 1f
Cnbb1 nbb1 0 1f

* two instances
Xa ph0 ph4 ref na0 na1 nba0 nba1 rst_n fdiv_a fcount_a vdda 0 divider
Xb ph0 ph4 ref na0 na1 nbb0 nbb1 rst_n fdiv_b fcount_b vddb 0 divider_b

* detector and logic inputs as loads
${loads}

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
