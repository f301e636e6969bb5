* Regulator small-signal runs
${preamble}
${opened}
.options itl1=1000 vntol=1e-5

* supplies, controls and the reference taps
Vdd vdd 0 {vdd}
Vdd_ripple vdd_ripple 0 dc {vdd} ac 1
Ven enable_src 0 {vdd}
Ren enable_src enable 1k
Rcal cal 0 1k
Ccal cal 0 2f
${taps}
* In the loop the filter resistor ties C1 to VCTRL. Here C1 would hang on the
* off precharge switches alone, and at ff (-40 C) ngspice then finds no
* operating point, so 1 GOhm holds it near VCTRL as the loop does.
Rvc1_closed vc1_closed vctrl_closed 1g
Rvc1_open vc1_open vctrl_open 1g
Vctrl_closed vctrl_src_closed 0 ${level}
Rctrl_closed vctrl_src_closed vctrl_closed 1k
Cctrl_closed vctrl_closed 0 5f
Vctrl_open vctrl_src_open 0 ${level}
Rctrl_open vctrl_src_open vctrl_open 1k
Cctrl_open vctrl_open 0 5f
Vctrl_test vctrl_test 0 dc ${level} ac 0

* Two copies for every load. The closed copy and its bias block sit on the
* rippled rail, as in the ripple run, and its vctrl takes the test signal in
* the second sweep. The open copy is broken at the amplifier inputs by a
* series test source, which is exact because the inputs load vreg by their
* gates only.
${copies}

.control
set wr_singlescale
set wr_vecnames
op
print ${operating}
wrnodev ${state}
ac dec 25 1e6 1e10
alter @vdd_ripple[acmag] = 0
alter @vctrl_test[acmag] = 1
ac dec 25 1e6 1e10
${vectors}
wrdata ${data} ${names}
.endc
.end
