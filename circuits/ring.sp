* Four-stage ring oscillator

.subckt ring band0 band1 band2 n0 n1 n2 n3 n4 n5 n6 n7 vreg vss

* band decode on vreg
Nbandb0_p bandb0 band0 vreg vreg pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ static, off for a vdd-level high
Nbandb0_n bandb0 band0 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ static
Nsel0_p sel0 bandb0 vreg vreg pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ static, four times the first cut for the wider bank switches
Nsel0_n sel0 bandb0 vss vss nmos_lvt nfin=12 l=20n asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ static, four times the first cut for the wider bank switches
Nbandb1_p bandb1 band1 vreg vreg pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ static, off for a vdd-level high
Nbandb1_n bandb1 band1 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ static
Nsel1_p sel1 bandb1 vreg vreg pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ static, four times the first cut for the wider bank switches
Nsel1_n sel1 bandb1 vss vss nmos_lvt nfin=12 l=20n asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ static, four times the first cut for the wider bank switches
Nbandb2_p bandb2 band2 vreg vreg pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ static, off for a vdd-level high
Nbandb2_n bandb2 band2 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ static
Nsel2_p sel2 bandb2 vreg vreg pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ static, four times the first cut for the wider bank switches
Nsel2_n sel2 bandb2 vss vss nmos_lvt nfin=12 l=20n asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ static, four times the first cut for the wider bank switches

* stages, closed with a crossing so that n(k+1) lags n(k) by 45 degrees
Xstage0 n0 n4 n1 n5 sel0 sel1 sel2 vreg vss ring_stage
Xstage1 n1 n5 n2 n6 sel0 sel1 sel2 vreg vss ring_stage
Xstage2 n2 n6 n3 n7 sel0 sel1 sel2 vreg vss ring_stage
Xstage3 n3 n7 n4 n0 sel0 sel1 sel2 vreg vss ring_stage

* wire load
Cw_bandb0 bandb0 vss {cwire}
Cw_bandb1 bandb1 vss {cwire}
Cw_bandb2 bandb2 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel2 sel2 vss {cwire}

.ends ring
