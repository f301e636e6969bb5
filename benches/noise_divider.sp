* Skirl noise bench divider and detector on the rippled rail
@preamble@
@include_divider@
.options method=trap klu

* rippled rail and codes from it
@vdd_source@
@codes@

* reference with real edges, ring phases at VREG swing
Vref refs 0 pwl(@ref_points@)
Rref refs ref 500
Cref ref 0 2f
Vph0 ph0s 0 pulse(0 @vreg@ @clock_start@ 25p 25p @clock_high@ @clock_period@)
Vph4 ph4s 0 pulse(@vreg@ 0 @clock_start@ 25p 25p @clock_high@ @clock_period@)
Rph0 ph0s ph0 300
Rph4 ph4s ph4 300
Cph0 ph0 0 20f
Cph4 ph4 0 20f

* divider, detector and the pump that loads it
Xdivider ph0 ph4 ref na0 na1 nb0 nb1 div_rst_n fdiv fcount vdd 0 divider
Xpfd ref fdiv div_rst_n up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd 0 charge_pump
Riref vdd iref {360k*rspread}
Xfilter vctrl vc1 0 loop_filter

@initial@
.tran 0.5p @stop@ 0 @max_step@ @start@
.control
set wr_singlescale
set wr_vecnames
run
wrdata @data@ v(ref) v(ph0) v(fdiv) v(up) v(dn) v(vdd) v(xdivider.xshift.xa) v(xpfd.uclkb) v(xpfd.dclkb)
.endc
.end
