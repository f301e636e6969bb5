* Skirl loop bench divider delay
@preamble@
@include_divider@
.options method=trap klu

* rail, reference and ring phases at VREG swing
Vdd vdd 0 {vdd}
Vref refs 0 pulse(0 {vdd} @ref_start@ 20p 20p @ref_high@ @ref_period@)
Rref refs ref 500
Cref ref 0 2f
Vph0 ph0s 0 pulse(0 @vreg@ @clock_start@ 25p 25p @clock_high@ @clock_period@)
Vph4 ph4s 0 pulse(@vreg@ 0 @clock_start@ 25p 25p @clock_high@ @clock_period@)
Rph0 ph0s ph0 300
Rph4 ph4s ph4 300
Cph0 ph0 0 20f
Cph4 ph4 0 20f

@codes@

Xdivider ph0 ph4 ref na0 na1 nb0 nb1 div_rst_n fdiv fcount vdd 0 divider
Cfdiv fdiv 0 1f

.tran 0.5p @stop@ 0 @max_step@ uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(ph0) v(fdiv)
.endc
.end
