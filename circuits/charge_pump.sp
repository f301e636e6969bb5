* Current-steering charge pump
.subckt charge_pump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd vss

* A 1.1 uA unit is 64 fins of a four-gate NMOS stack or of a three-gate PMOS stack,
* and every copy of the reference is made of whole units. The mirrors run in weak
* inversion, where gm/Id is near its limit at any density, so their matching comes
* from the number of fins on each gate line and from the gates of a stack.
* Each sink and the reference diode have a cascode of the same density, so every
* sink sits at the diode's drain voltage over the control window and at every trim.
* The sources need no cascode, because the gate-line amplifier holds the replica
* node at vctrl and every source then sits at the drain voltage of its replica.

* reference diode and its cascode, sixteen units for the 17.6 uA of the bias
Nrefc iref iref nbias vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ cascode diode, 32 fins a unit, sets the cascode gates
Nref1 nbias nbias ref_1 vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sixteen units, four gates for matching
Nref2 ref_1 nbias ref_2 vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nref3 ref_2 nbias ref_3 vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nref4 ref_3 nbias vss vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4

* down sources, 8 units always on and trim weights 1 2 4 8
Nsink01 nd0 nbias sink0_1 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, four gates as the diode
Nsink02 sink0_1 nbias sink0_2 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nsink03 sink0_2 nbias sink0_3 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nsink04 sink0_3 nbias vss vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4
Nsink11 nd1 nbias sink1_1 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one unit, four gates as the diode
Nsink12 sink1_1 nbias sink1_2 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nsink13 sink1_2 nbias sink1_3 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nsink14 sink1_3 nbias vss vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4
Nsink21 nd2 nbias sink2_1 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two units, four gates as the diode
Nsink22 sink2_1 nbias sink2_2 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nsink23 sink2_2 nbias sink2_3 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nsink24 sink2_3 nbias vss vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4
Nsink31 nd3 nbias sink3_1 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four units, four gates as the diode
Nsink32 sink3_1 nbias sink3_2 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nsink33 sink3_2 nbias sink3_3 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nsink34 sink3_3 nbias vss vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4
Nsink41 nd4 nbias sink4_1 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, four gates as the diode
Nsink42 sink4_1 nbias sink4_2 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nsink43 sink4_2 nbias sink4_3 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nsink44 sink4_3 nbias vss vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4
Ncas0 ns iref nd0 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ cascode at the density of the diode's, so the sink drain sits at the diode voltage
Ncas1 nc1 iref nd1 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ cascode
Ncas2 nc2 iref nd2 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ cascode
Ncas3 nc3 iref nd3 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ cascode
Ncas4 nc4 iref nd4 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ cascode
Nnen1 ns trim0 nc1 vss nmos_lvt nfin=2 l=20n m=1 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch, the cascode takes up its drop
Nnen2 ns trim1 nc2 vss nmos_lvt nfin=2 l=20n m=2 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Nnen3 ns trim2 nc3 vss nmos_lvt nfin=2 l=20n m=4 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Nnen4 ns trim3 nc4 vss nmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch

* up sources, the same weights on the matched gate line
Nsrc01 ps pbias src0_1 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, three gates for matching
Nsrc02 src0_1 pbias src0_2 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 3
Nsrc03 src0_2 pbias vdd vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 3
Nsrc11 pd1 pbias src1_1 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one unit, three gates for matching
Nsrc12 src1_1 pbias src1_2 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 3
Nsrc13 src1_2 pbias vdd vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 3
Nsrc21 pd2 pbias src2_1 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two units, three gates for matching
Nsrc22 src2_1 pbias src2_2 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 3
Nsrc23 src2_2 pbias vdd vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 3
Nsrc31 pd3 pbias src3_1 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four units, three gates for matching
Nsrc32 src3_1 pbias src3_2 vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 3
Nsrc33 src3_2 pbias vdd vdd pmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 3
Nsrc41 pd4 pbias src4_1 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, three gates for matching
Nsrc42 src4_1 pbias src4_2 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 3
Nsrc43 src4_2 pbias vdd vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 3
Npen1 ps trimb0 pd1 vdd pmos_lvt nfin=2 l=20n m=1 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch, a few mV at the unit current
Npen2 ps trimb1 pd2 vdd pmos_lvt nfin=2 l=20n m=2 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Npen3 ps trimb2 pd3 vdd pmos_lvt nfin=2 l=20n m=4 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Npen4 ps trimb3 pd4 vdd pmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Xtrim0 vss vdd trim0 trimb0 INVxp33_ASAP7_75t_L
Xtrim1 vss vdd trim1 trimb1 INVxp33_ASAP7_75t_L
Xtrim2 vss vdd trim2 trimb2 INVxp33_ASAP7_75t_L
Xtrim3 vss vdd trim3 trimb3 INVxp33_ASAP7_75t_L

* steering switches
* The NMOS pair runs below threshold as a cascode, so its threshold difference
* moves ns between its paths and shares that step onto VCTRL at every pulse.
* It set nearly all of the static phase error's sigma on 64 fins (doc/failures.rst).
Nstdn vctrl dn ns vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 128 one-fin lines, which leave the pair 1.9 mV of threshold difference (sigma)
Nstdr rep dnb ns vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror of the vctrl switch
Nstup vctrl upb ps vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 16 fins keep the drop near 10 mV at 25 uA and ss, one a line for matching
Nstur rep up ps vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror of the vctrl switch

* replica pair of 32 units, its node held at vctrl by the gate-line amplifier
Nrsink1 nr1 nbias rsink_1 vss nmos_lvt nfin=1 l=20n m=2048 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 32 units, four gates as the diode
Nrsink2 rsink_1 nbias rsink_2 vss nmos_lvt nfin=1 l=20n m=2048 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nrsink3 rsink_2 nbias rsink_3 vss nmos_lvt nfin=1 l=20n m=2048 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nrsink4 rsink_3 nbias vss vss nmos_lvt nfin=1 l=20n m=2048 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4
Nrcas nr2 iref nr1 vss nmos_lvt nfin=1 l=20n m=1024 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ copy of the sink cascodes
Nrnst match vdd nr2 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ copy of the steering switch at its density
Nrsrc1 pr2 pbias rsrc_1 vdd pmos_lvt nfin=1 l=20n m=2048 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 32 units, three gates as the sources
Nrsrc2 rsrc_1 pbias rsrc_2 vdd pmos_lvt nfin=1 l=20n m=2048 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 3
Nrsrc3 rsrc_2 pbias vdd vdd pmos_lvt nfin=1 l=20n m=2048 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 3
Nrpst match vss pr2 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ copy of the steering switch

* gate-line amplifier
* The replica node drives the diode side of the mirror, so a high replica node
* raises pbias and lowers the replica's up current. Cla on pbias and Cm on the
* replica node make two integrators, and Rz puts the loop's zero near 2 MHz, below
* the crossover.
Nla vla match vlt vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair, about 140 nA a fin, so that its tail stays above 0.1 V at the bottom of the window at ss and -40 C
Nlb pbias vctrl vlt vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair
Nlc vla vla vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror load
Nld pbias vla vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror load, drives the source gate line
Nlt vlt nbias vss vss nmos_lvt nfin=1 l=20n m=14 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, about one unit, a small gm keeps the loop slow
Rz pbias vlz {5k*rspread} $ zero near 2 MHz with Cla
Cla vlz vdd {16p*cspread} $ dominant pole, to vdd so that the sources follow the supply
Cm match vss {3p*cspread} $ crossover 3.4 to 9.2 MHz with 69 degrees or more of margin over the corners and the window

* replica buffer, follows vctrl
* Its offset moves ps by the same step at every switching, about 4.4 ps of
* static phase error a mV at ss and -40 C, so the pair and the loads are eight
* gates deep, which also holds down the offset that the drain difference sets.
Nba1 vba vctrl ba_1 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair, eight gates of 512 fins for a 0.42 mV offset (sigma)
Nba2 ba_1 vctrl ba_2 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nba3 ba_2 vctrl ba_3 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nba4 ba_3 vctrl ba_4 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nba5 ba_4 vctrl ba_5 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nba6 ba_5 vctrl ba_6 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nba7 ba_6 vctrl ba_7 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nba8 ba_7 vctrl vbt vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nbb1 rep rep bb_1 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair, unity feedback
Nbb2 bb_1 rep bb_2 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nbb3 bb_2 rep bb_3 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nbb4 bb_3 rep bb_4 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nbb5 bb_4 rep bb_5 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nbb6 bb_5 rep bb_6 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nbb7 bb_6 rep bb_7 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nbb8 bb_7 rep vbt vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nbc1 vba vba bc_1 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror load, the pair's density ratio kept, so vba and the tail sit where they did
Nbc2 bc_1 vba bc_2 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nbc3 bc_2 vba bc_3 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nbc4 bc_3 vba bc_4 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nbc5 bc_4 vba bc_5 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nbc6 bc_5 vba bc_6 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nbc7 bc_6 vba bc_7 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nbc8 bc_7 vba vdd vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nbd1 rep vba bd_1 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror load, sources the steered down current
Nbd2 bd_1 vba bd_2 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nbd3 bd_2 vba bd_3 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nbd4 bd_3 vba bd_4 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nbd5 bd_4 vba bd_5 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nbd6 bd_5 vba bd_6 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nbd7 bd_6 vba bd_7 vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nbd8 bd_7 vba vdd vdd pmos_lvt nfin=1 l=20n m=384 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nbt vbt nbias vss vss nmos_lvt nfin=1 l=20n m=600 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, about 43 units on one gate
Crep rep vss {1p*cspread}
* wire loads
Cw1 vctrl vss {cwire}
Cw2 ns vss {cwire}
Cw3 ps vss {cwire}
Cw4 rep vss {cwire}
Cw5 match vss {cwire}
Cw6 pbias vss {cwire}
Cw7 vla vss {cwire}
Cw8 vlt vss {cwire}
Cw9 vba vss {cwire}
Cw10 vbt vss {cwire}
Cw11 nbias vss {cwire}
Cw12 nd0 vss {cwire}
Cw13 nd1 vss {cwire}
Cw14 nd2 vss {cwire}
Cw15 nd3 vss {cwire}
Cw16 nd4 vss {cwire}
Cw17 pd1 vss {cwire}
Cw18 pd2 vss {cwire}
Cw19 pd3 vss {cwire}
Cw20 pd4 vss {cwire}
Cw21 trimb0 vss {cwire}
Cw22 trimb1 vss {cwire}
Cw23 trimb2 vss {cwire}
Cw24 trimb3 vss {cwire}
Cw25 nr1 vss {cwire}
Cw26 nr2 vss {cwire}
Cw27 nc1 vss {cwire}
Cw28 nc2 vss {cwire}
Cw29 nc3 vss {cwire}
Cw30 nc4 vss {cwire}
Cw31 pr2 vss {cwire}
Cw32 vlz vss {cwire}
.ends charge_pump
