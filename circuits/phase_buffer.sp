* Phase output buffer

.subckt phase_buffer in out vreg vss

Nbuffer_p out in vreg vreg pmos_lvt nfin=12 l=20n m=4 asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ four devices, because drive mismatch into 20 fF sets most of its duty error; the draw gives the line sigma/2, as four times the area would
Nbuffer_n out in vss vss nmos_lvt nfin=8 l=20n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ ratio for even duty, four devices as the pull-up

Cw_out out vss {cwire}

.ends phase_buffer
