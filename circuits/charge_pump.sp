* Current-steering charge pump
.subckt charge_pump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd vss

* A 1.1 uA unit is 16 NMOS fingers (nfin=1, l=12u) or 32 PMOS fingers (nfin=1, l=5u),
* and every copy of the reference is made of whole units. Each instance then averages
* the threshold draws of its fingers, and the long channels keep gm/Id near 9 at tt.
* The NMOS length is the most that leaves the diode 50 mV under the bias pass device
* at ss, and the PMOS length the most that still reaches the top of the window at ss.

* reference diode, sixteen units for the 17.6 uA of the bias
Nref iref iref vss vss nmos_lvt nfin=1 l=12u m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sixteen units

* down sources, 8 units always on and trim weights 1 2 4 8
Nsink0 nd0 iref vss vss nmos_lvt nfin=1 l=12u m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units
Nsink1 nd1 iref vss vss nmos_lvt nfin=1 l=12u m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one unit
Nsink2 nd2 iref vss vss nmos_lvt nfin=1 l=12u m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two units
Nsink3 nd3 iref vss vss nmos_lvt nfin=1 l=12u m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four units
Nsink4 nd4 iref vss vss nmos_lvt nfin=1 l=12u m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units
Nnen0 ns vdd nd0 vss nmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ always on, matches the trim switch drop
Nnen1 ns trim0 nd1 vss nmos_lvt nfin=2 l=20n m=1 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch, a few mV at the unit current
Nnen2 ns trim1 nd2 vss nmos_lvt nfin=2 l=20n m=2 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Nnen3 ns trim2 nd3 vss nmos_lvt nfin=2 l=20n m=4 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Nnen4 ns trim3 nd4 vss nmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch

* up sources, the same weights on the matched gate line
Nsrc0 pd0 pbias vdd vdd pmos_lvt nfin=1 l=5u m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units
Nsrc1 pd1 pbias vdd vdd pmos_lvt nfin=1 l=5u m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one unit
Nsrc2 pd2 pbias vdd vdd pmos_lvt nfin=1 l=5u m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two units
Nsrc3 pd3 pbias vdd vdd pmos_lvt nfin=1 l=5u m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four units
Nsrc4 pd4 pbias vdd vdd pmos_lvt nfin=1 l=5u m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units
Npen0 ps vss pd0 vdd pmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ always on, matches the trim switch drop
Npen1 ps trimb0 pd1 vdd pmos_lvt nfin=2 l=20n m=1 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Npen2 ps trimb1 pd2 vdd pmos_lvt nfin=2 l=20n m=2 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Npen3 ps trimb2 pd3 vdd pmos_lvt nfin=2 l=20n m=4 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Npen4 ps trimb3 pd4 vdd pmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Xtrim0 vss vdd trim0 trimb0 INVxp33_ASAP7_75t_L
Xtrim1 vss vdd trim1 trimb1 INVxp33_ASAP7_75t_L
Xtrim2 vss vdd trim2 trimb2 INVxp33_ASAP7_75t_L
Xtrim3 vss vdd trim3 trimb3 INVxp33_ASAP7_75t_L

* steering switches
Nstdn vctrl dn ns vss nmos_lvt nfin=8 l=20n m=8 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ eight fingers, as the pair's threshold difference shifts ns between its paths, and a cascode near the top of the window
Nstdr rep dnb ns vss nmos_lvt nfin=8 l=20n m=8 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ mirror of the vctrl switch
Nstup vctrl upb ps vdd pmos_lvt nfin=8 l=20n m=2 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ 16 fins keep the drop near 10 mV at 25 uA and ss
Nstur rep up ps vdd pmos_lvt nfin=8 l=20n m=2 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ mirror of the vctrl switch

* replica pair of 32 units, its node held at vctrl by the gate-line loop
Nrsink nr1 iref vss vss nmos_lvt nfin=1 l=12u m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 32 units
Nrnen nr2 vdd nr1 vss nmos_lvt nfin=2 l=20n m=32 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ copy of the trim switch
Nrnst match vdd nr2 vss nmos_lvt nfin=8 l=20n m=16 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ copy of the steering switch
Nrsrc pr1 pbias vdd vdd pmos_lvt nfin=1 l=5u m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 32 units
Nrpen pr2 vss pr1 vdd pmos_lvt nfin=2 l=20n m=32 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ copy of the trim switch
Nrpst match vss pr2 vdd pmos_lvt nfin=8 l=20n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ copy of the steering switch

* gate-line amplifier, drives the source diode through a transconductor
Nla vla vctrl vlt vss nmos_lvt nfin=1 l=3u m=64 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input pair, long so that its tail stays low enough for saturation at the top of the window
Nlb vlo match vlt vss nmos_lvt nfin=1 l=3u m=64 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input pair
Nlc vla vla vdd vdd pmos_lvt nfin=2 l=300n m=16 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ mirror load, long for gain
Nld vlo vla vdd vdd pmos_lvt nfin=2 l=300n m=16 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ mirror load
Nlt vlt iref vss vss nmos_lvt nfin=1 l=1u m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, about four units, short as its current needs no precision
Nlg pbias vlo vss vss nmos_lvt nfin=1 l=500n m=6 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sets the source diode current, sized to hold vlo between the pair's tail and the load's limit
Nlp pbias pbias vdd vdd pmos_lvt nfin=1 l=5u m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ source diode, eight units, for a faster gate line
Nlk pbias iref vss vss nmos_lvt nfin=1 l=1u m=2 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ about one unit keeps the source diode conducting, so the operating point is found at -40 C
Clp pbias vdd {0.2p*cspread}

* gate-line compensation
* Between its two long sources the replica node has a slow pole of its own, lowest at the
* bottom of the window, beside the 1 MHz pole of the source gate line. Rm and Cz make that
* node resistive above about 0.5 MHz without touching its DC balance.
Rz vlo vlz {8k*rspread} $ zero near 0.7 MHz with Cla, below the gate-line pole
Cla vlz vss {30p*cspread} $ dominant pole, 69 degrees or more of margin at every corner, temperature and trim
Rm match mz {30k*rspread} $ replica node impedance at the crossover
Cz mz vss {10p*cspread} $ blocks DC, so the replica balance is untouched

* replica buffer, follows vctrl
Nba vba vctrl vbt vss nmos_lvt nfin=4 l=300n m=512 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ input pair, 512 fingers, as its offset sets the charge shared at each switching
Nbb rep rep vbt vss nmos_lvt nfin=4 l=300n m=512 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ input pair, unity feedback
Nbc vba vba vdd vdd pmos_lvt nfin=4 l=300n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ mirror load, 128 fingers for offset, long so that its drain sits near the output
Nbd rep vba vdd vdd pmos_lvt nfin=4 l=300n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ mirror load, sources the steered down current
Nbt vbt iref vss vss nmos_lvt nfin=1 l=1u m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, about 43 units at tt and 125 C, short to keep the gate line small, so that the idle up and down difference moves the replica by a few mV only
Crep rep vss {1p*cspread}
* wire loads
Cw1 vctrl vss {cwire}
Cw2 ns vss {cwire}
Cw3 ps vss {cwire}
Cw4 rep vss {cwire}
Cw5 match vss {cwire}
Cw6 pbias vss {cwire}
Cw7 vla vss {cwire}
Cw8 vlo vss {cwire}
Cw9 vlt vss {cwire}
Cw10 vba vss {cwire}
Cw11 vbt vss {cwire}
Cw12 nd0 vss {cwire}
Cw13 nd1 vss {cwire}
Cw14 nd2 vss {cwire}
Cw15 nd3 vss {cwire}
Cw16 nd4 vss {cwire}
Cw17 pd0 vss {cwire}
Cw18 pd1 vss {cwire}
Cw19 pd2 vss {cwire}
Cw20 pd3 vss {cwire}
Cw21 pd4 vss {cwire}
Cw22 trimb0 vss {cwire}
Cw23 trimb1 vss {cwire}
Cw24 trimb2 vss {cwire}
Cw25 trimb3 vss {cwire}
Cw26 nr1 vss {cwire}
Cw27 nr2 vss {cwire}
Cw28 pr1 vss {cwire}
Cw29 pr2 vss {cwire}
Cw30 vlz vss {cwire}
Cw31 mz vss {cwire}
.ends charge_pump
