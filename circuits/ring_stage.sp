* Ring delay stage

.subckt ring_stage inp inn outp outn sel0 sel1 sel2 vreg vss

* main inverters
Nmainp_p outp inn vreg vreg pmos_lvt nfin=12 l=40n asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ sets band 0 speed at ss
Nmainp_n outp inn vss vss nmos_lvt nfin=6 l=40n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ half the pull-up, even duty
Nmainn_p outn inp vreg vreg pmos_lvt nfin=12 l=40n asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ sets band 0 speed at ss
Nmainn_n outn inp vss vss nmos_lvt nfin=6 l=40n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ half the pull-up, even duty

* cross-coupled latch
Nlatchp_p outp outn vreg vreg pmos_lvt nfin=3 l=40n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ quarter of the main inverter
Nlatchp_n outp outn vss vss nmos_lvt nfin=2 l=40n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ quarter of the main inverter
Nlatchn_p outn outp vreg vreg pmos_lvt nfin=3 l=40n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ quarter of the main inverter
Nlatchn_n outn outp vss vss nmos_lvt nfin=2 l=40n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ quarter of the main inverter

* capacitor bank
Coutp_bank0 outp outp_plate0 {1f*cspread}
Noutp_switch0 outp_plate0 sel0 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ two fins a femtofarad, on at the lowest vreg
Coutp_bank1 outp outp_plate1 {2f*cspread}
Noutp_switch1 outp_plate1 sel1 vss vss nmos_lvt nfin=4 l=20n asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ two fins a femtofarad, on at the lowest vreg
Coutp_bank2 outp outp_plate2 {4f*cspread}
Noutp_switch2 outp_plate2 sel2 vss vss nmos_lvt nfin=8 l=20n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ two fins a femtofarad, on at the lowest vreg
Coutn_bank0 outn outn_plate0 {1f*cspread}
Noutn_switch0 outn_plate0 sel0 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ two fins a femtofarad, on at the lowest vreg
Coutn_bank1 outn outn_plate1 {2f*cspread}
Noutn_switch1 outn_plate1 sel1 vss vss nmos_lvt nfin=4 l=20n asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ two fins a femtofarad, on at the lowest vreg
Coutn_bank2 outn outn_plate2 {4f*cspread}
Noutn_switch2 outn_plate2 sel2 vss vss nmos_lvt nfin=8 l=20n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ two fins a femtofarad, on at the lowest vreg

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
