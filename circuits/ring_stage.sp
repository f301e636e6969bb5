* Ring delay stage

.subckt ring_stage inp inn outp outn sel0 sel1 sel2 vreg vss

* main inverters
Nmainp_p outp inn vreg vreg pmos_lvt nfin=48 l=40n m=2 asej=6.48e-14 adej=6.48e-14 psej=2.692e-06 pdej=2.692e-06 $ eight times the first cut for the ring's jitter share, in two devices because their rise and fall mismatch sets the duty error; the draw gives the line sigma/sqrt(2)
Nmainp_n outp inn vss vss nmos_lvt nfin=24 l=40n m=2 asej=3.24e-14 adej=3.24e-14 psej=1.396e-06 pdej=1.396e-06 $ half the pull-up, even duty
Nmainn_p outn inp vreg vreg pmos_lvt nfin=48 l=40n m=2 asej=6.48e-14 adej=6.48e-14 psej=2.692e-06 pdej=2.692e-06 $ eight times the first cut for the ring's jitter share, in two devices because their rise and fall mismatch sets the duty error; the draw gives the line sigma/sqrt(2)
Nmainn_n outn inp vss vss nmos_lvt nfin=24 l=40n m=2 asej=3.24e-14 adej=3.24e-14 psej=1.396e-06 pdej=1.396e-06 $ half the pull-up, even duty

* cross-coupled latch
Nlatchp_p outp outn vreg vreg pmos_lvt nfin=12 l=40n m=4 asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ half the main inverter, which cut the ring's duty error by a fifth against a quarter
Nlatchp_n outp outn vss vss nmos_lvt nfin=8 l=40n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ half the main inverter, which cut the ring's duty error by a fifth against a quarter
Nlatchn_p outn outp vreg vreg pmos_lvt nfin=12 l=40n m=4 asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ half the main inverter, which cut the ring's duty error by a fifth against a quarter
Nlatchn_n outn outp vss vss nmos_lvt nfin=8 l=40n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ half the main inverter, which cut the ring's duty error by a fifth against a quarter

* capacitor bank, scaled with the inverters so that the band steps stay
Coutp_bank0 outp outp_plate0 {8f*cspread}
Noutp_switch0 outp_plate0 sel0 vss vss nmos_lvt nfin=8 l=20n m=2 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ two fins a femtofarad, on at the lowest vreg
Coutp_bank1 outp outp_plate1 {16f*cspread}
Noutp_switch1 outp_plate1 sel1 vss vss nmos_lvt nfin=16 l=20n m=2 asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ two fins a femtofarad, on at the lowest vreg
Coutp_bank2 outp outp_plate2 {32f*cspread}
Noutp_switch2 outp_plate2 sel2 vss vss nmos_lvt nfin=32 l=20n m=2 asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ two fins a femtofarad, on at the lowest vreg
Coutn_bank0 outn outn_plate0 {8f*cspread}
Noutn_switch0 outn_plate0 sel0 vss vss nmos_lvt nfin=8 l=20n m=2 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ two fins a femtofarad, on at the lowest vreg
Coutn_bank1 outn outn_plate1 {16f*cspread}
Noutn_switch1 outn_plate1 sel1 vss vss nmos_lvt nfin=16 l=20n m=2 asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ two fins a femtofarad, on at the lowest vreg
Coutn_bank2 outn outn_plate2 {32f*cspread}
Noutn_switch2 outn_plate2 sel2 vss vss nmos_lvt nfin=32 l=20n m=2 asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ two fins a femtofarad, on at the lowest vreg

* wire load
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_outp_plate0 outp_plate0 vss {cwire}
Cw_outp_plate1 outp_plate1 vss {cwire}
Cw_outp_plate2 outp_plate2 vss {cwire}
Cw_outn_plate0 outn_plate0 vss {cwire}
Cw_outn_plate1 outn_plate1 vss {cwire}
Cw_outn_plate2 outn_plate2 vss {cwire}

.ends ring_stage
