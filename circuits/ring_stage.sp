* Ring delay stage

.subckt ring_stage inp inn outp outn sel0 sel1 sel2 vreg vss

* main inverters
Nmainp_p1 outp inn outp_pullup vreg pmos_lvt nfin=60 l=20n m=2 asej=8.1e-14 adej=8.1e-14 psej=3.34e-06 pdej=3.34e-06 $ stack of two for flicker noise and matched edges, ten times the first cut so that 3.5 GHz sits near tap 4 of band 0 at ss
Nmainp_p2 outp_pullup inn vreg vreg pmos_lvt nfin=60 l=20n m=2 asej=8.1e-14 adej=8.1e-14 psej=3.34e-06 pdej=3.34e-06 $ stack of two for flicker noise and matched edges, ten times the first cut so that 3.5 GHz sits near tap 4 of band 0 at ss
Nmainp_n1 outp inn outp_pulldown vss nmos_lvt nfin=30 l=20n m=2 asej=4.05e-14 adej=4.05e-14 psej=1.72e-06 pdej=1.72e-06 $ stack of two as the pull-up, half its fins for even duty
Nmainp_n2 outp_pulldown inn vss vss nmos_lvt nfin=30 l=20n m=2 asej=4.05e-14 adej=4.05e-14 psej=1.72e-06 pdej=1.72e-06 $ stack of two as the pull-up, half its fins for even duty
Nmainn_p1 outn inp outn_pullup vreg pmos_lvt nfin=60 l=20n m=2 asej=8.1e-14 adej=8.1e-14 psej=3.34e-06 pdej=3.34e-06 $ stack of two for flicker noise and matched edges, ten times the first cut so that 3.5 GHz sits near tap 4 of band 0 at ss
Nmainn_p2 outn_pullup inp vreg vreg pmos_lvt nfin=60 l=20n m=2 asej=8.1e-14 adej=8.1e-14 psej=3.34e-06 pdej=3.34e-06 $ stack of two for flicker noise and matched edges, ten times the first cut so that 3.5 GHz sits near tap 4 of band 0 at ss
Nmainn_n1 outn inp outn_pulldown vss nmos_lvt nfin=30 l=20n m=2 asej=4.05e-14 adej=4.05e-14 psej=1.72e-06 pdej=1.72e-06 $ stack of two as the pull-up, half its fins for even duty
Nmainn_n2 outn_pulldown inp vss vss nmos_lvt nfin=30 l=20n m=2 asej=4.05e-14 adej=4.05e-14 psej=1.72e-06 pdej=1.72e-06 $ stack of two as the pull-up, half its fins for even duty

* cross-coupled latch
Nlatchp_p outp outn vreg vreg pmos_lvt nfin=8 l=20n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ one gate, since a stack here would slow the ring, at about half the main inverter's drive
Nlatchp_n outp outn vss vss nmos_lvt nfin=5 l=20n m=4 asej=6.75e-15 adej=6.75e-15 psej=3.7e-07 pdej=3.7e-07 $ one gate, since a stack here would slow the ring, at about half the main inverter's drive
Nlatchn_p outn outp vreg vreg pmos_lvt nfin=8 l=20n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ one gate, since a stack here would slow the ring, at about half the main inverter's drive
Nlatchn_n outn outp vss vss nmos_lvt nfin=5 l=20n m=4 asej=6.75e-15 adej=6.75e-15 psej=3.7e-07 pdej=3.7e-07 $ one gate, since a stack here would slow the ring, at about half the main inverter's drive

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
