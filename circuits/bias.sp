* Bias, tap ladder and precharge buffer
.subckt bias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vlevel iref vdd vss

* enables
Xenb vss vdd enable enb INVxp33_ASAP7_75t_L
Xpreb vss vdd precharge enable preb NAND2xp33_ASAP7_75t_L
Xpre vss vdd preb pre INVxp33_ASAP7_75t_L

* tap ladder, VDD x (0.54 + 0.036 code)
Nlad ltop enb vdd vdd pmos_lvt nfin=8 l=20n m=2 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ about 0.2 kOhm, under 0.2 mV of tap error
Rtop ltop vtap7 {145.6k*rspread}
R76 vtap7 tap6 {25.2k*rspread}
R65 tap6 tap5 {25.2k*rspread}
R54 tap5 tap4 {25.2k*rspread}
R43 tap4 tap3 {25.2k*rspread}
R32 tap3 tap2 {25.2k*rspread}
R21 tap2 tap1 {25.2k*rspread}
R10 tap1 tap0 {25.2k*rspread}
Rbot tap0 vss {378k*rspread}

* tap mux, a tree of pass gates loaded by gates only
Xsel0 vss vdd regcode0 sel0b INVxp33_ASAP7_75t_L
Xsel1 vss vdd regcode1 sel1b INVxp33_ASAP7_75t_L
Xsel2 vss vdd regcode2 sel2b INVxp33_ASAP7_75t_L
Nm0n tap0 sel0b m01 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate, carries no current
Nm0p tap0 regcode0 m01 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm1n tap1 regcode0 m01 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm1p tap1 sel0b m01 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm2n tap2 sel0b m23 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm2p tap2 regcode0 m23 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm3n tap3 regcode0 m23 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm3p tap3 sel0b m23 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm4n tap4 sel0b m45 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm4p tap4 regcode0 m45 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm5n tap5 regcode0 m45 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm5p tap5 sel0b m45 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm6n tap6 sel0b m67 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm6p tap6 regcode0 m67 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm7n vtap7 regcode0 m67 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nm7p vtap7 sel0b m67 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmln m01 sel1b mlow vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmlp m01 regcode1 mlow vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmmn m23 regcode1 mlow vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmmp m23 sel1b mlow vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmnn m45 sel1b mhigh vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmnp m45 regcode1 mhigh vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmon m67 regcode1 mhigh vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmop m67 sel1b mhigh vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmtn mlow sel2b vtap vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmtp mlow regcode2 vtap vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmun mhigh regcode2 vtap vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate
Nmup mhigh sel2b vtap vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mux pass gate

* amplifier bias, a resistor into a diode
Nbsw btop enb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ enable switch
Rbias btop nbias {30k*rspread}
Nbdio1 nbias nbias bdio_1 vss nmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight bias units, about 1.6 uA each at tt, two gates for output resistance in the mirrored tails and sink, eight so that their draw moves the buffer's tails and sink together by a third as much
Nbdio2 bdio_1 nbias vss vss nmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nbdio

* pump reference, 0.208 VDD across Rb
* The reference has a divider of its own at the ratio of tap 7, because the
* input pair's gates would slow the ladder that the regulator clamp follows.
Nrsw rtop enb vdd vdd pmos_lvt nfin=8 l=20n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ about 50 Ohm, 0.2 % of the Rb voltage
Rr1 rtop rref {20.8k*rspread}
Rr2 rref vss {79.2k*rspread}
* The pass device carries the current of Rb into the pump, so no mirror stands
* between the resistor and the pump. Only the amplifier offset reaches IREF.
Nra1 rgd vrb ra_1 vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair, two gates, 1024 units for 0.7 mV of offset on 0.146 V
Nra2 ra_1 vrb rgt vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nra
Nrb1 rgo rref rb_1 vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair
Nrb2 rb_1 rref rgt vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nrb
Nrc1 rgd rgd rc_1 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load diode, three gates, 256 units, dense enough that its drain leaves triode at 125 C
Nrc2 rc_1 rgd rc_2 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nrc
Nrc3 rc_2 rgd vdd vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nrc
Nrd1 rgo rgo rd_1 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load diode
Nrd2 rd_1 rgo rd_2 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nrd
Nrd3 rd_2 rgo vdd vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nrd
Nre1 rgate rgo re_1 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output source, three gates for output resistance, a copy of its load
Nre2 re_1 rgo re_2 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nre
Nre3 re_2 rgo vdd vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nre
Nrf1 rgm rgd rf_1 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ copy of the other load into the output sink mirror
Nrf2 rf_1 rgd rf_2 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nrf
Nrf3 rf_2 rgd vdd vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nrf
Nrg1 rgm rgm rg_1 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output sink mirror diode
Nrg2 rg_1 rgm rg_2 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nrg
Nrg3 rg_2 rgm vss vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nrg
Nrh1 rgate rgm rh_1 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output sink, takes the pass gate low
Nrh2 rh_1 rgm rh_2 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nrh
Nrh3 rh_2 rgm vss vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nrh
Nrt1 rgt nbias rt_1 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, sixteen bias units, so that each finger runs well above its leakage at 125 C
Nrt2 rt_1 nbias vss vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nrt
Crg rgate vdd {10p*cspread}
Nrs iref rgate vrb vdd pmos_lvt nfin=4 l=20n m=3 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ pass device, twelve fins, in triode at the ss top of the pump diode voltage
Nroff rgate enable vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds the reference off while disabled
Rb vdd vrb {8.27k*rspread}

* precharge buffer, input stage with resistor loads
* Each side of this pair draws 4480 gates, which sets the buffer's offset to
* about 0.3 mV (sigma). The loads are resistors, so they add no offset, and the
* offset of the stage after it is divided by this stage's gain of about 6.
Nqa1 qa vc1 qa_1 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair, eight gates of 560 units, weak inversion at 0.1 uA a unit
Nqa2 qa_1 vc1 qa_2 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nqa
Nqa3 qa_2 vc1 qa_3 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nqa
Nqa4 qa_3 vc1 qa_4 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of Nqa
Nqa5 qa_4 vc1 qa_5 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of Nqa
Nqa6 qa_5 vc1 qa_6 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of Nqa
Nqa7 qa_6 vc1 qa_7 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of Nqa
Nqa8 qa_7 vc1 qt vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of Nqa
Nqb1 qb vlevel qb_1 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair
Nqb2 qb_1 vlevel qb_2 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nqb
Nqb3 qb_2 vlevel qb_3 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Nqb
Nqb4 qb_3 vlevel qb_4 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of Nqb
Nqb5 qb_4 vlevel qb_5 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of Nqb
Nqb6 qb_5 vlevel qb_6 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of Nqb
Nqb7 qb_6 vlevel qb_7 vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of Nqb
Nqb8 qb_7 vlevel qt vss nmos_lvt nfin=1 l=20n m=560 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of Nqb
Rqa vdd qa {4.5k*rspread} $ 0.22 V at the tail current, the most that leaves the pair saturated at tap 6
Rqb vdd qb {4.5k*rspread}
* The tail keeps one unit on while precharge is low, so that the stacks
* conduct and their inner nodes are defined. Without it no operating point
* is found at -40 C. The two tails share their middle node for the same reason.
Nqt1 qt skg qt_1 vss nmos_lvt nfin=1 l=20n m=63 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, 63 bias units while precharging
Nqt2 qt_1 skg vss vss nmos_lvt nfin=1 l=20n m=63 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nqt
Nqk1 qt nbias qt_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one bias unit, always on
Nqk2 qt_1 nbias vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nqk

* precharge buffer, second stage
Npa1 pd1 qb pa_1 vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ second pair, four gates of 160 units
Npa2 pa_1 qb pa_2 vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Npa
Npa3 pa_2 qb pa_3 vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Npa
Npa4 pa_3 qb pt vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of Npa
Npb1 pg qa pb_1 vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ second pair
Npb2 pb_1 qa pb_2 vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Npb
Npb3 pb_2 qa pb_3 vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of Npb
Npb4 pb_3 qa pt vss nmos_lvt nfin=1 l=20n m=160 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of Npb
Npc1 pd1 pd1 pc_1 vdd pmos_lvt nfin=1 l=20n m=96 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load diode, two-gate units at the output source's density, so pg sits where the source carries the sink current
Npc2 pc_1 pd1 vdd vdd pmos_lvt nfin=1 l=20n m=96 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Npc
Npd1 pg pd1 pd_1 vdd pmos_lvt nfin=1 l=20n m=96 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load mirror
Npd2 pd_1 pd1 vdd vdd pmos_lvt nfin=1 l=20n m=96 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Npd
Rpl pg pd1 {4k*rspread} $ sets the gain to pg, about 30, for 58 degrees of margin at ff
Npt1 pt skg pt_1 vss nmos_lvt nfin=1 l=20n m=164 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, 164 bias units while precharging
Npt2 pt_1 skg vss vss nmos_lvt nfin=1 l=20n m=164 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Npt
Npk1 pt nbias pt_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one bias unit, always on, as in the input stage
Npk2 pt_1 nbias vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Npk

* precharge buffer, output stage into C1
* While precharge is low the source mirrors the always-on tail units, about
* 2 uA into Npodoff, and both output switches are open.
Nps1 pod pg ps_1 vdd pmos_lvt nfin=1 l=20n m=186 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 186 two-gate units at the load's density, sized against the sink for the least static error over the taps
Nps2 ps_1 pg vdd vdd pmos_lvt nfin=1 l=20n m=186 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nps
Npsw vc1 preb pod vdd pmos_lvt nfin=8 l=20n m=16 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ output switch, 15 mV drop
Nsk1 nod skg sk_1 vss nmos_lvt nfin=1 l=20n m=144 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 144 bias units, the current of the source at tap 4
Nsk2 sk_1 skg vss vss nmos_lvt nfin=1 l=20n m=144 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of Nsk
Nsksw vc1 pre nod vss nmos_lvt nfin=8 l=20n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ output switch
Nskon skg pre nbias vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ passes the tail and sink bias
Nskoff skg preb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tails and sink off

* While off, the inner ends of both output switches are pulled to the far rail,
* so each switch sees a reverse gate drive and C1 is not discharged by leakage at 125 C.
Npodoff pod preb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ source side to ground when off
Nnodoff nod pre vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sink side to vdd when off
Nvcn vc1 pre vctrl vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ shorts the filter resistor during precharge
Nvcp vc1 preb vctrl vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ shorts the filter resistor during precharge

* wire loads
Cw1 enb vss {cwire}
Cw2 preb vss {cwire}
Cw3 pre vss {cwire}
Cw4 ltop vss {cwire}
Cw5 vtap7 vss {cwire}
Cw6 tap6 vss {cwire}
Cw7 tap5 vss {cwire}
Cw8 tap4 vss {cwire}
Cw9 tap3 vss {cwire}
Cw10 tap2 vss {cwire}
Cw11 tap1 vss {cwire}
Cw12 tap0 vss {cwire}
Cw13 sel0b vss {cwire}
Cw14 sel1b vss {cwire}
Cw15 sel2b vss {cwire}
Cw16 m01 vss {cwire}
Cw17 m23 vss {cwire}
Cw18 m45 vss {cwire}
Cw19 m67 vss {cwire}
Cw20 mlow vss {cwire}
Cw21 mhigh vss {cwire}
Cw22 vtap vss {cwire}
Cw23 btop vss {cwire}
Cw24 nbias vss {cwire}
Cw25 rgd vss {cwire}
Cw26 rgate vss {cwire}
Cw27 rgt vss {cwire}
Cw28 vrb vss {cwire}
Cw40 rgo vss {cwire}
Cw41 rgm vss {cwire}
Cw42 rtop vss {cwire}
Cw43 rref vss {cwire}
Cw29 iref vss {cwire}
Cw30 pd1 vss {cwire}
Cw31 pg vss {cwire}
Cw32 pt vss {cwire}
Cw33 pod vss {cwire}
Cw34 nod vss {cwire}
Cw39 skg vss {cwire}
Cw44 qa vss {cwire}
Cw45 qb vss {cwire}
Cw46 qt vss {cwire}
.ends bias
