* Two-stage regulator for the loop-break tests
.subckt other a b
Nx a b 0 0 nmos_lvt nfin=1 l=20n
.ends other
.subckt regulator vctrl vtap vtap7 cal enable vreg vdd vss
Nin_ref gate vctrl tail vss nmos_lvt nfin=32 l=60n $ reference input
Nin_fb mirror vreg tail vss nmos_lvt nfin=32 l=60n $ feedback input
Npass vreg gate vdd vdd pmos_lvt nfin=1400 l=60n
Nbleed vreg vbn vss vss nmos_lvt nfin=16 l=60n
Ccomp gate vreg 0.3p
Cw_vreg vreg vss 0.15f
.ends regulator
