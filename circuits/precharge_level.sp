* Precharge level between ladder taps
.subckt precharge_level enable regcode0 regcode1 regcode2 fine0 fine1 fine2 vlevel vdd vss

* code complements
Ninv0n sel0b regcode0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv0p sel0b regcode0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv1n sel1b regcode1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv1p sel1b regcode1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv2n sel2b regcode2 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv2p sel2b regcode2 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv3n fine0b fine0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv3p fine0b fine0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv4n fine1b fine1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv4p fine1b fine1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv5n fine2b fine2 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement
Ninv5p fine2b fine2 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ select complement

* ladder of its own, so that the buffer never loads the regulator's taps
* The ladder stays on while enabled, about 15 uA at tt, because the buffer's
* input stage needs vlevel at a tap to find its operating point when idle.
* At 48 kOhm in all it leaves vlevel under 20 kOhm, which keeps the buffer's
* gates (about 90 fF) from taking phase margin.
* The fine code moves 1, 2 and 4 eighths of a tap from the top of the ladder
* to its bottom, so every tap rises by fine / 8 of a tap and the total stays
* fixed. Each switched resistor allows for its bypass switch at tt (22 Ohm
* for 240 NMOS fins, 30 Ohm for 240 PMOS fins).
Nen lo0 enable vss vss nmos_lvt nfin=240 l=20n asej=3.24e-13 adej=3.24e-13 psej=1.31e-05 pdej=1.31e-05 $ ladder on while enabled
R0lo lo1 lo0 {230*rspread}
Nby0lo lo1 fine0b lo0 vss nmos_lvt nfin=240 l=20n asej=3.24e-13 adej=3.24e-13 psej=1.31e-05 pdej=1.31e-05 $ shorts the lower eighth for fine0 low, at the grounded end for full gate drive
R1lo lo2 lo1 {441*rspread}
Nby1lo lo2 fine1b lo1 vss nmos_lvt nfin=240 l=20n asej=3.24e-13 adej=3.24e-13 psej=1.31e-05 pdej=1.31e-05 $ lower two eighths
R2lo lo3 lo2 {861.3*rspread}
Nby2lo lo3 fine2b lo2 vss nmos_lvt nfin=240 l=20n asej=3.24e-13 adej=3.24e-13 psej=1.31e-05 pdej=1.31e-05 $ lower four eighths
Rbot tap0 lo3 {25.116k*rspread}
R10 tap1 tap0 {1.68k*rspread}
R21 tap2 tap1 {1.68k*rspread}
R32 tap3 tap2 {1.68k*rspread}
R43 tap4 tap3 {1.68k*rspread}
R54 tap5 tap4 {1.68k*rspread}
R65 tap6 tap5 {1.68k*rspread}
R76 tap7 tap6 {1.68k*rspread}
Rtop hi3 tap7 {8.154k*rspread}
R2hi hi2 hi3 {868.7*rspread}
Nby2hi hi3 fine2b hi2 vdd pmos_lvt nfin=240 l=20n asej=3.24e-13 adej=3.24e-13 psej=1.31e-05 pdej=1.31e-05 $ upper four eighths, shorted for fine2 high
R1hi hi1 hi2 {447.7*rspread}
Nby1hi hi2 fine1b hi1 vdd pmos_lvt nfin=240 l=20n asej=3.24e-13 adej=3.24e-13 psej=1.31e-05 pdej=1.31e-05 $ upper two eighths
R0hi vdd hi1 {236.3*rspread}
Nby0hi hi1 fine0b vdd vdd pmos_lvt nfin=240 l=20n asej=3.24e-13 adej=3.24e-13 psej=1.31e-05 pdej=1.31e-05 $ upper eighth, at the supply end for full gate drive

* tap mux, PMOS pass gates only, loaded by gates only
* The taps lie 0.36 V or more above ground, so a PMOS with its gate at ground
* passes every one of them, and the mux carries no current to drop.
Nm0 tap0 regcode0 m01 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate, 16 fins so the mux adds under 4 kOhm to vlevel
Nm1 tap1 sel0b m01 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nm2 tap2 regcode0 m23 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nm3 tap3 sel0b m23 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nm4 tap4 regcode0 m45 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nm5 tap5 sel0b m45 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nm6 tap6 regcode0 m67 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nm7 tap7 sel0b m67 vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nml m01 regcode1 mlow vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nmm m23 sel1b mlow vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nmn m45 regcode1 mhigh vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nmo m67 sel1b mhigh vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nmt mlow regcode2 vlevel vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate
Nmu mhigh sel2b vlevel vdd pmos_lvt nfin=16 l=20n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mux pass gate

* wire loads
Cw1 sel0b vss {cwire}
Cw2 sel1b vss {cwire}
Cw3 sel2b vss {cwire}
Cw4 fine0b vss {cwire}
Cw5 fine1b vss {cwire}
Cw6 fine2b vss {cwire}
Cw7 lo0 vss {cwire}
Cw8 lo1 vss {cwire}
Cw9 lo2 vss {cwire}
Cw10 lo3 vss {cwire}
Cw11 tap0 vss {cwire}
Cw12 tap1 vss {cwire}
Cw13 tap2 vss {cwire}
Cw14 tap3 vss {cwire}
Cw15 tap4 vss {cwire}
Cw16 tap5 vss {cwire}
Cw17 tap6 vss {cwire}
Cw18 tap7 vss {cwire}
Cw19 hi3 vss {cwire}
Cw20 hi2 vss {cwire}
Cw21 hi1 vss {cwire}
Cw22 m01 vss {cwire}
Cw23 m23 vss {cwire}
Cw24 m45 vss {cwire}
Cw25 m67 vss {cwire}
Cw26 mlow vss {cwire}
Cw27 mhigh vss {cwire}
Cw28 vlevel vss {cwire}
Clev vlevel vss {0.3p*cspread} $ holds vlevel against the buffer's common node, 6 ns with the ladder
.ends precharge_level
