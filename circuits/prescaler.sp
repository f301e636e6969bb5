* Dual-modulus 4/5 TSPC prescaler
.subckt prescaler clk mc phaseb fpsb fcount vdd vss

* modulus control, static
Ncp mcb mc vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum
Ncn mcb mc vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum

* first flip-flop, q1 = nor(q2 or phase, q3)
Na1 as q2h vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ stack, full-rate TSPC
Na2 at q3 as vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ stack, full-rate TSPC
Na9 a1 clk at vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ clock, full-rate TSPC
Na0 a1 q2h vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, full-rate TSPC
Naa a1 q3 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, full-rate TSPC
Naq3 ab clk vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, full-rate TSPC
Naq4 ab a1 ae vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, full-rate TSPC
Naq5 ae clk vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, full-rate TSPC
Naq6 q1 ab vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, full-rate TSPC
Naq7 q1 clk af vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, full-rate TSPC
Naq8 af ab vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, full-rate TSPC

* second flip-flop, y2 = not q1
Nb1 bs q1 vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, full-rate TSPC
Nb2 a2 clk bs vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ clock, full-rate TSPC
Nb0 a2 q1 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, full-rate TSPC
Nbq3 bb clk vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, full-rate TSPC
Nbq4 bb a2 be vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, full-rate TSPC
Nbq5 be clk vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, full-rate TSPC
Nbq6 y2 bb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, full-rate TSPC
Nbq7 y2 clk bf vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, full-rate TSPC
Nbq8 bf bb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, full-rate TSPC

* third flip-flop, q3 = q2 and mc
Nc1 cs y2 vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ stack, full-rate TSPC
Nc2 ct mcb cs vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ stack, full-rate TSPC
Nc9 a3 clk ct vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ clock, full-rate TSPC
Nc0 a3 y2 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, full-rate TSPC
Nca a3 mcb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, full-rate TSPC
Ncq3 cb clk vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, full-rate TSPC
Ncq4 cb a3 ce vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, full-rate TSPC
Ncq5 ce clk vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, full-rate TSPC
Ncq6 q3 cb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, full-rate TSPC
Ncq7 q3 clk cf vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, full-rate TSPC
Ncq8 cf cb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, full-rate TSPC

* q2 back to the first stage, forced high for two cycles to set the phase
Nhpx q2h y2 vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ in the 4/5 loop, sized as the TSPC stages
Nhpy q2h phaseb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ in the 4/5 loop, sized as the TSPC stages
Nhnx q2h y2 hs vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ in the 4/5 loop, sized as the TSPC stages
Nhny hs phaseb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ in the 4/5 loop, sized as the TSPC stages

* outputs
Nop fpsb q1 vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives the counter clock gate
Non fpsb q1 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives the counter clock gate
Nfp fcountb q1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ isolates q1 from the counter load
Nfn fcountb q1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ isolates q1 from the counter load
Ngp fcount fcountb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives the frequency counter input
Ngn fcount fcountb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives the frequency counter input

* wire load
Cwmcb mcb vss {cwire}
Cwas as vss {cwire}
Cwat at vss {cwire}
Cwa1 a1 vss {cwire}
Cwab ab vss {cwire}
Cwae ae vss {cwire}
Cwaf af vss {cwire}
Cwq1 q1 vss {cwire}
Cwbs bs vss {cwire}
Cwa2 a2 vss {cwire}
Cwbb bb vss {cwire}
Cwbe be vss {cwire}
Cwbf bf vss {cwire}
Cwy2 y2 vss {cwire}
Cwcs cs vss {cwire}
Cwct ct vss {cwire}
Cwa3 a3 vss {cwire}
Cwcb cb vss {cwire}
Cwce ce vss {cwire}
Cwcf cf vss {cwire}
Cwq3 q3 vss {cwire}
Cwq2h q2h vss {cwire}
Cwhs hs vss {cwire}
Cwfpsb fpsb vss {cwire}
Cwfcountb fcountb vss {cwire}
Cwfcount fcount vss {cwire}
.ends prescaler
