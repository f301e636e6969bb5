* Skirl loop bench settling run
@preamble@
@include_behavioural@
.options method=trap klu

* rail and reference
Vdd vdd 0 {vdd}
Vref refs 0 pulse(0 {vdd} @ref_start@ 20p 20p @ref_high@ @ref_period@)
Rref refs ref 500
Cref ref 0 2f

* preset codes
@codes@

* detector, pump, filter, bias and regulator on transistors
Xpfd ref fdiv div_rst_n up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd 0 charge_pump
Xfilter vctrl vc1 0 loop_filter
* vlevel is tied to C1, as close as the level block holds it in the PLL, because
* precharge stays low here. On vtap the buffer's input pair would slow the ladder.
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vc1 iref vdd 0 bias
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator

* behavioural ring and divider fitted at this corner
Xring vreg 0 phase behavioural_ring
Xdivider phase fdiv 0 behavioural_divider

* step guide
* These testbench sources drive a windowed fast sinusoid onto their own
* capacitors from the 21st reference edge on, so the truncation control keeps
* a short step near each edge without the integration restarts that
* breakpoints cause.
@guide@

* breakpoints around the first rising edges and after every falling edge
Vtick tick 0 pwl(@ticks@)
Rtick tick 0 1meg

.ic v(vctrl)=@vctrl@ v(vc1)=@vctrl@ v(phase)=0
.save v(ref) v(fdiv) v(vctrl) v(vc1) v(vreg)
.tran 1p @stop@ 0 @max_step@
.control
set wr_singlescale
set wr_vecnames
run
wrnodev settle.ic
wrdata settle.dat v(ref) v(fdiv) v(vctrl) v(vc1) v(vreg)
.endc
.end
