* Divider bench, one instance on the clock
.include ${header}
.include ${netlist}
.options method=trap

* supplies, one for the instance and one for its loads
Vdd${side} vdd${side} 0 {vdd}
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

* parallel ports, NA fixed and NB stepped
Vna na_src 0 ${vdd}
Rna0 na_src na0 1k
Rna1 na_src na1 1k
Cna0 na0 0 1f
Cna1 na1 0 1f
Vnb${side}0 nb${side}0_src 0 PWL(${nb0})
Vnb${side}1 nb${side}1_src 0 PWL(${nb1})
Rnb${side}0 nb${side}0_src nb${side}0 1k
Rnb${side}1 nb${side}1_src nb${side}1 1k
Cnb${side}0 nb${side}0 0 1f
Cnb${side}1 nb${side}1 0 1f

* the instance
X${side} ph0 ph4 ref na0 na1 nb${side}0 nb${side}1 rst_n fdiv_${side} fcount_${side} vdd${side} 0 ${subckt}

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
