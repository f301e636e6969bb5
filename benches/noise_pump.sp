* Skirl noise bench pump, bias and filter at the lock point
@preamble@
.options method=trap
@solver@

* rail and codes
Vdd vdd 0 {vdd}
@codes@

* detector outputs held in one state at a time
Vup up_drive 0 0
Rup up_drive up 1k
Vupb upb_drive 0 {vdd}
Rupb upb_drive upb 1k
Vdn dn_drive 0 0
Rdn dn_drive dn 1k
Vdnb dnb_drive 0 {vdd}
Rdnb dnb_drive dnb 1k

* pump fed by the bias, VCTRL held at the lock point and its current sensed
* vlevel is tied to C1, as close as the level block holds it in the PLL, because
* precharge stays low here. On vtap the buffer's input pair would slow the ladder.
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vc1 iref vdd 0 bias
Xpump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd 0 charge_pump
Cvc1 vc1 0 {70p*cspread}
* the filter resistor gives the C1 plate its DC level, which leakage alone does not set
Rfilter vc1 vctrl {2.8k*rspread}
Vhold vctrl 0 @vctrl@
Hsense sense 0 Vhold 1

* filter on its own with C1 held, so VCTRL shows the resistor alone
Xfilter rfront rback 0 loop_filter
Vback rback 0 @vctrl@

* The noise input is a dummy source, so that no held node carries an AC value.
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

.control
* End the run at the first failed operating point, because the bench then
* repeats the whole deck with its next solver line.
set strict_errorhandling
set sqrnoise
set filetype=ascii
@analyses@
.endc
.end
