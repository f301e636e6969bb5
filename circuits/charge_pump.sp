* Current-steering charge pump
.subckt charge_pump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd vss

* A 1.1 uA unit is 16 fins of an eight-gate NMOS stack or of an eight-gate PMOS stack,
* and every copy of the reference is made of whole units. The mirrors sit near weak
* inversion. Each gate line draws sigma/sqrt(m) whatever its gm/Id, so many fins at a low
* current density matched better over the seeds than a quarter of the fins at a lower
* gm/Id. Fewer gates a stack left the diode's current well above that of a sink held at
* VCTRL, because the diode sits at a much lower drain voltage.

* reference diode, sixteen units for the 17.6 uA of the bias
Nrefg1 iref iref ref_1 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sixteen units, eight gates for matching and output resistance
Nrefg2 ref_1 iref ref_2 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nrefg3 ref_2 iref ref_3 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nrefg4 ref_3 iref ref_4 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nrefg5 ref_4 iref ref_5 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nrefg6 ref_5 iref ref_6 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nrefg7 ref_6 iref ref_7 vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nrefg8 ref_7 iref vss vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8

* down sources, 8 units always on and trim weights 1 2 4 8
Nsink0g1 nd0 iref sink0_1 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, eight gates as the diode
Nsink0g2 sink0_1 iref sink0_2 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsink0g3 sink0_2 iref sink0_3 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsink0g4 sink0_3 iref sink0_4 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsink0g5 sink0_4 iref sink0_5 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsink0g6 sink0_5 iref sink0_6 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsink0g7 sink0_6 iref sink0_7 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsink0g8 sink0_7 iref vss vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsink1g1 nd1 iref sink1_1 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one unit, eight gates as the diode
Nsink1g2 sink1_1 iref sink1_2 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsink1g3 sink1_2 iref sink1_3 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsink1g4 sink1_3 iref sink1_4 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsink1g5 sink1_4 iref sink1_5 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsink1g6 sink1_5 iref sink1_6 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsink1g7 sink1_6 iref sink1_7 vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsink1g8 sink1_7 iref vss vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsink2g1 nd2 iref sink2_1 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two units, eight gates as the diode
Nsink2g2 sink2_1 iref sink2_2 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsink2g3 sink2_2 iref sink2_3 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsink2g4 sink2_3 iref sink2_4 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsink2g5 sink2_4 iref sink2_5 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsink2g6 sink2_5 iref sink2_6 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsink2g7 sink2_6 iref sink2_7 vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsink2g8 sink2_7 iref vss vss nmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsink3g1 nd3 iref sink3_1 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four units, eight gates as the diode
Nsink3g2 sink3_1 iref sink3_2 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsink3g3 sink3_2 iref sink3_3 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsink3g4 sink3_3 iref sink3_4 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsink3g5 sink3_4 iref sink3_5 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsink3g6 sink3_5 iref sink3_6 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsink3g7 sink3_6 iref sink3_7 vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsink3g8 sink3_7 iref vss vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsink4g1 nd4 iref sink4_1 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, eight gates as the diode
Nsink4g2 sink4_1 iref sink4_2 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsink4g3 sink4_2 iref sink4_3 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsink4g4 sink4_3 iref sink4_4 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsink4g5 sink4_4 iref sink4_5 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsink4g6 sink4_5 iref sink4_6 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsink4g7 sink4_6 iref sink4_7 vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsink4g8 sink4_7 iref vss vss nmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nnen0 ns vdd nd0 vss nmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ always on, matches the trim switch drop
Nnen1 ns trim0 nd1 vss nmos_lvt nfin=2 l=20n m=1 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch, a few mV at the unit current
Nnen2 ns trim1 nd2 vss nmos_lvt nfin=2 l=20n m=2 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Nnen3 ns trim2 nd3 vss nmos_lvt nfin=2 l=20n m=4 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch
Nnen4 ns trim3 nd4 vss nmos_lvt nfin=2 l=20n m=8 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ trim switch

* up sources, the same weights on the matched gate line
Nsrc0g1 pd0 pbias src0_1 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, eight gates for matching and output resistance
Nsrc0g2 src0_1 pbias src0_2 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsrc0g3 src0_2 pbias src0_3 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsrc0g4 src0_3 pbias src0_4 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsrc0g5 src0_4 pbias src0_5 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsrc0g6 src0_5 pbias src0_6 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsrc0g7 src0_6 pbias src0_7 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsrc0g8 src0_7 pbias vdd vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsrc1g1 pd1 pbias src1_1 vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ one unit, eight gates for matching and output resistance
Nsrc1g2 src1_1 pbias src1_2 vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsrc1g3 src1_2 pbias src1_3 vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsrc1g4 src1_3 pbias src1_4 vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsrc1g5 src1_4 pbias src1_5 vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsrc1g6 src1_5 pbias src1_6 vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsrc1g7 src1_6 pbias src1_7 vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsrc1g8 src1_7 pbias vdd vdd pmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsrc2g1 pd2 pbias src2_1 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two units, eight gates for matching and output resistance
Nsrc2g2 src2_1 pbias src2_2 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsrc2g3 src2_2 pbias src2_3 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsrc2g4 src2_3 pbias src2_4 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsrc2g5 src2_4 pbias src2_5 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsrc2g6 src2_5 pbias src2_6 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsrc2g7 src2_6 pbias src2_7 vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsrc2g8 src2_7 pbias vdd vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsrc3g1 pd3 pbias src3_1 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four units, eight gates for matching and output resistance
Nsrc3g2 src3_1 pbias src3_2 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsrc3g3 src3_2 pbias src3_3 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsrc3g4 src3_3 pbias src3_4 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsrc3g5 src3_4 pbias src3_5 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsrc3g6 src3_5 pbias src3_6 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsrc3g7 src3_6 pbias src3_7 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsrc3g8 src3_7 pbias vdd vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nsrc4g1 pd4 pbias src4_1 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ eight units, eight gates for matching and output resistance
Nsrc4g2 src4_1 pbias src4_2 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nsrc4g3 src4_2 pbias src4_3 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nsrc4g4 src4_3 pbias src4_4 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nsrc4g5 src4_4 pbias src4_5 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nsrc4g6 src4_5 pbias src4_6 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nsrc4g7 src4_6 pbias src4_7 vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nsrc4g8 src4_7 pbias vdd vdd pmos_lvt nfin=1 l=20n m=128 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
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
Nrsinkg1 nr1 iref rsink_1 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 32 units, eight gates as the diode
Nrsinkg2 rsink_1 iref rsink_2 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nrsinkg3 rsink_2 iref rsink_3 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nrsinkg4 rsink_3 iref rsink_4 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nrsinkg5 rsink_4 iref rsink_5 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nrsinkg6 rsink_5 iref rsink_6 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nrsinkg7 rsink_6 iref rsink_7 vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nrsinkg8 rsink_7 iref vss vss nmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nrnen nr2 vdd nr1 vss nmos_lvt nfin=2 l=20n m=32 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ copy of the trim switch
Nrnst match vdd nr2 vss nmos_lvt nfin=8 l=20n m=16 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ copy of the steering switch
Nrsrcg1 pr1 pbias rsrc_1 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ 32 units, eight gates as the sources
Nrsrcg2 rsrc_1 pbias rsrc_2 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8
Nrsrcg3 rsrc_2 pbias rsrc_3 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8
Nrsrcg4 rsrc_3 pbias rsrc_4 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8
Nrsrcg5 rsrc_4 pbias rsrc_5 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8
Nrsrcg6 rsrc_5 pbias rsrc_6 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8
Nrsrcg7 rsrc_6 pbias rsrc_7 vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8
Nrsrcg8 rsrc_7 pbias vdd vdd pmos_lvt nfin=1 l=20n m=512 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8
Nrpen pr2 vss pr1 vdd pmos_lvt nfin=2 l=20n m=32 asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ copy of the trim switch
Nrpst match vss pr2 vdd pmos_lvt nfin=8 l=20n m=4 asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ copy of the steering switch

* gate-line amplifier, drives the source diode through a transconductor
Nlag1 vla vctrl la_1 vss nmos_lvt nfin=1 l=20n m=2 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair, two gates so that its tail stays low enough for saturation at the top of the window
Nlag2 la_1 vctrl vlt vss nmos_lvt nfin=1 l=20n m=2 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nlbg1 vlo match lb_1 vss nmos_lvt nfin=1 l=20n m=2 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input pair, two gates as its partner
Nlbg2 lb_1 match vlt vss nmos_lvt nfin=1 l=20n m=2 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nlcg1 vla vla lc_1 vdd pmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror load, two gates for gain
Nlcg2 lc_1 vla vdd vdd pmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nldg1 vlo vla ld_1 vdd pmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror load, two gates for gain
Nldg2 ld_1 vla vdd vdd pmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nltg1 vlt iref lt_1 vss nmos_lvt nfin=1 l=20n m=15 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, about four units, two gates for output resistance at the bottom of the window
Nltg2 lt_1 iref vss vss nmos_lvt nfin=1 l=20n m=15 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nlgg1 pbias vlo lg_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sets the source diode current, two gates to hold vlo between the pair's tail and the load's limit
Nlgg2 lg_1 vlo vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nlpg1 pbias pbias lp_1 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ source diode, about eight units, four gates are enough inside the gate-line loop
Nlpg2 lp_1 pbias lp_2 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 4
Nlpg3 lp_2 pbias lp_3 vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 4
Nlpg4 lp_3 pbias vdd vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 4
Nlkg1 pbias iref lk_1 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ about one unit keeps the source diode conducting, so the operating point is found at -40 C
Nlkg2 lk_1 iref vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Clp pbias vdd {0.2p*cspread}

* gate-line compensation
* Between its two high-impedance sources the replica node has a slow pole of its own, lowest at the
* bottom of the window, beside the 1 MHz pole of the source gate line. Rm and Cz make that
* node resistive above about 0.5 MHz without touching its DC balance.
Rz vlo vlz {8k*rspread} $ zero near 0.7 MHz with Cla, below the gate-line pole
Cla vlz vss {30p*cspread} $ dominant pole of the gate-line loop
Rm match mz {30k*rspread} $ replica node impedance at the crossover
Cz mz vss {10p*cspread} $ blocks DC, so the replica balance is untouched

* replica buffer, follows vctrl
Nbag1 vba vctrl ba_1 vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ input pair, four gates so that its drain stays in saturation at the top of the window, and 512 fins for offset
Nbag2 ba_1 vctrl ba_2 vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 2 of 4
Nbag3 ba_2 vctrl ba_3 vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 3 of 4
Nbag4 ba_3 vctrl vbt vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 4 of 4
Nbbg1 rep rep bb_1 vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ input pair, unity feedback
Nbbg2 bb_1 rep bb_2 vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 2 of 4
Nbbg3 bb_2 rep bb_3 vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 3 of 4
Nbbg4 bb_3 rep vbt vss nmos_lvt nfin=4 l=20n m=128 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 4 of 4
Nbcg1 vba vba bc_1 vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ mirror load, four gates for offset and gain
Nbcg2 bc_1 vba bc_2 vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 2 of 4
Nbcg3 bc_2 vba bc_3 vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 3 of 4
Nbcg4 bc_3 vba vdd vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 4 of 4
Nbdg1 rep vba bd_1 vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ mirror load, sources the steered down current
Nbdg2 bd_1 vba bd_2 vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 2 of 4
Nbdg3 bd_2 vba bd_3 vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 3 of 4
Nbdg4 bd_3 vba vdd vdd pmos_lvt nfin=4 l=20n m=40 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ gate 4 of 4
Nbt vbt iref vss vss nmos_lvt nfin=1 l=20n m=70 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ tail, one gate to keep the gate line small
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
