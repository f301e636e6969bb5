* Skirl loop bench ring at a fixed supply
@preamble@
@include_ring@
.options method=trap klu

* supplies and bank code
Vdd vdd 0 {vdd}
Vreg vreg 0 @vreg@
Vband0 band0s 0 @band0@
Vband1 band1s 0 @band1@
Vband2 band2s 0 @band2@
Rband0 band0s band0 1k
Rband1 band1s band1 1k
Rband2 band2s band2 1k

* ring, buffers, slice loads and the divider's input stage
Xring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring
@buffers@

* start the ring from one side
.ic v(n0)=0 v(n4)=@vreg@

.tran 0.5p @stop@ 0 0.5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(ph0) i(Vreg)
.endc
.end
