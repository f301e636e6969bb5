* Skirl loop bench transistor run
@preamble@
@include_top@
.options method=trap klu

* rail and reference
Vdd vdd 0 {vdd}
Vref refs 0 pwl(@ref_points@)
Rref refs ref 500
Cref ref 0 2f

* codes, with the divider and detector released on a reference edge
@codes@

* the whole PLL on transistors, phases loaded as by the slices
Xskirl ref enable band0 band1 band2 trim0 trim1 trim2 trim3 regcode0 regcode1 regcode2
+ fine0 fine1 fine2 cal precharge na0 na1 nb0 nb1 div_rst_n fdiv fcount ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ vdd 0 skirl
@loads@

* Hold every node for the operating point, because the divider's dynamic
* nodes leave the matrix singular when they are free.
@initial@

* block nodes just before the release
@measures@

.tran 0.5p @stop@ 0 @max_step@
.control
set wr_singlescale
set wr_vecnames
run
wrdata lock.dat v(ref) v(fdiv) v(ph0) v(xskirl.vctrl) v(xskirl.vc1) v(xskirl.vreg) i(Vdd)
* Quit here, because with .meas lines in the deck batch mode runs the whole
* transient a second time after the control block.
quit
.endc
.end
