* Start-up and calibration run
${preamble}
.options method=trap

* supply from 0 V, and the codes as the logic drives them
Vdd vdd 0 PWL(0 0 ${ramp} {vdd})
Venable enable_src 0 PWL(${enable})
Renable enable_src enable 1k
Cenable enable 0 5f
Vcal cal_src 0 PWL(${enable})
Rcal cal_src cal 1k
Ccal cal 0 5f
Vprecharge precharge_src 0 PWL(${precharge})
Rprecharge precharge_src precharge 1k
Cprecharge precharge 0 5f
Vregcode0 regcode0_src 0 PWL(${regcode0})
Rregcode0 regcode0_src regcode0 1k
Cregcode0 regcode0 0 5f
Vregcode1 regcode1_src 0 PWL(${regcode1})
Rregcode1 regcode1_src regcode1 1k
Cregcode1 regcode1 0 5f
Vregcode2 regcode2_src 0 PWL(${regcode2})
Rregcode2 regcode2_src regcode2 1k
Cregcode2 regcode2 0 5f
Vfine0 fine0_src 0 PWL(${fine0})
Rfine0 fine0_src fine0 1k
Cfine0 fine0 0 5f
Vfine1 fine1_src 0 PWL(${fine1})
Rfine1 fine1_src fine1 1k
Cfine1 fine1 0 5f
Vfine2 fine2_src 0 PWL(${fine2})
Rfine2 fine2_src fine2 1k
Cfine2 fine2 0 5f
Rtrim3 vdd trim3 1k
Ctrim3 trim3 0 5f
Rtrim2 trim2 0 1k
Ctrim2 trim2 0 5f
Rtrim1 trim1 0 1k
Ctrim1 trim1 0 5f
Rtrim0 trim0 0 1k
Ctrim0 trim0 0 5f
Rrst rst_n 0 1k
Crst rst_n 0 5f
Rfdiv fdiv 0 500
Cfdiv fdiv 0 5f

* detector inputs held low, as the divider is in reset
Rref ref 0 500
Cref ref 0 5f

* detector, pump, filter, bias, precharge level and regulator
Xpfd ref fdiv rst_n up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd 0 charge_pump
Xfilter vctrl vc1 0 loop_filter
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vlevel iref vdd 0 bias
Xlevel enable regcode0 regcode1 regcode2 fine0 fine1 fine2 vlevel vdd 0 precharge_level
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator

* ring load on vreg, stepped at every band change
Rring vreg 0 ${ring_ohms}
Iband vreg 0 PWL(${band_load})

.tran ${step} ${tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ${data} v(vdd) v(vtap) v(vlevel) v(vc1) v(vctrl) v(vreg) v(up) v(dn) i(vdd)
.endc
.end
