* Skirl model bench precharge buffer step
@preamble@
@solver@
.options method=trap

* rail and codes through their source impedance
Vdd vdd 0 {vdd}
@codes@

* bias, precharge level and filter, with the pump reference diode stand-in
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vlevel iref vdd 0 bias
Xlevel enable regcode0 regcode1 regcode2 fine0 fine1 fine2 vlevel vdd 0 precharge_level
Xfilter vctrl vc1 0 loop_filter
Rrefload iref 0 20k

.tran @step@ @stop@ 0 @max_step@
.control
set wr_singlescale
set wr_vecnames
run
wrdata precharge_step.dat v(vc1) v(vctrl) v(vlevel)
.endc
.end
