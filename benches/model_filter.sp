* Skirl model bench loop filter admittance
@preamble@

* drive VCTRL, read the current the filter draws
Vdrive vctrl 0 dc 0.45 ac 1
Xfilter vctrl vc1 0 loop_filter

.ac dec 20 10k 10g
.control
set wr_singlescale
set wr_vecnames
run
let yr = -real(i(Vdrive))
let yi = -imag(i(Vdrive))
wrdata filter.dat yr yi
.endc
.end
