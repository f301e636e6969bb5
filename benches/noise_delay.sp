* Skirl noise bench level shifter and detector inputs frozen at their switching points
@preamble@
.options method=trap
@solver@

* rail, and the detector held in reset, so that its latches have one state
* while its input inverters sit at their switching point
Vdd vdd 0 {vdd}
Vrst rst_drive 0 0
Rrst rst_drive rst_n 1k

* The shifter inputs are AC coupled, so at DC its inverters sit at their own
* switching point, which is where every clock edge crosses them.
Vph0 ph0 0 @vreg_half@
Vph4 ph4 0 @vreg_half@
Xshift ph0 ph4 clk vdd 0 level_shifter
Cclk clk 0 8f

* detector inputs held at mid-rail, where its input inverters switch
Vref refs 0 @ref_level@
Rref refs ref 500
Vfdiv fdivs 0 @fdiv_level@
Rfdiv fdivs fdiv 500
Xpfd ref fdiv rst_n up upb dn dnb vdd 0 pfd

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
