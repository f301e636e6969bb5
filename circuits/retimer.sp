* Output retimer and reset synchronizer
.subckt retimer clk fpsb ref rst_n handb rst rstb phaseb fps fdiv vdd vss

* reset taken on the reference edge, asserted at once
Ncp refb ref vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local reference complement
Ncn refb ref vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local reference complement
Nma mb refb mc vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the master while ref is low, two fins beat the keeper
Nmn mc rst_n vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ set only when rst_n is high
Nmp mb rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ clears the master at once when rst_n falls
Nmip m mb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output
Nmin m mb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output
Nmkp mb m vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold so that the set and clear paths win
Nmkn mb m vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold so that the set and clear paths win
Nsa rst ref sc vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ takes the master on the rising ref edge, beats the keeper
Nsn sc m vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ passes only a set master
Nsp rst rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ asserts the reset at once when rst_n falls
Nsip rstq rst vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Nsin rstq rst vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Nskp rst rstq vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold so that the set and clear paths win
Nskn rst rstq vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold so that the set and clear paths win
Nrp rstb rst vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static reset line to the counters
Nrn rstb rst vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static reset line to the counters

* reset into the clock domain, released at k0 and two cycles later
Ns1 ss rst vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate synchronizer, minimum
Ns2 sa clk ss vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, full-rate synchronizer, minimum
Ns0 sa rst vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate synchronizer, minimum
Nsq3 sb clk vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ precharge, full-rate synchronizer, minimum
Nsq4 sb sa se vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, full-rate synchronizer, minimum
Nsq5 se clk vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, full-rate synchronizer, minimum
Nsq6 rel sb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, full-rate synchronizer, minimum
Nsq7 rel clk sf vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, full-rate synchronizer, minimum
Nsq8 sf sb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, full-rate synchronizer, minimum
Nt1 ts rel vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate synchronizer, minimum
Nt2 ta clk ts vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, full-rate synchronizer, minimum
Nt0 ta rel vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate synchronizer, minimum
Ntq3 tb clk vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ precharge, full-rate synchronizer, minimum
Ntq4 tb ta te vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, full-rate synchronizer, minimum
Ntq5 te clk vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, full-rate synchronizer, minimum
Ntq6 hold tb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, full-rate synchronizer, minimum
Ntq7 hold clk tf vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, full-rate synchronizer, minimum
Ntq8 tf tb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, full-rate synchronizer, minimum
Nu1 us hold vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate delay, minimum
Nu2 ua clk us vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, full-rate delay, minimum
Nu0 ua hold vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate delay, minimum
Nuq3 ub clk vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ precharge, full-rate delay, minimum
Nuq4 ub ua ue vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, full-rate delay, minimum
Nuq5 ue clk vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, full-rate delay, minimum
Nuq6 run ub vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, full-rate delay, minimum
Nuq7 run clk uf vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, full-rate delay, minimum
Nuq8 uf ub vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, full-rate delay, minimum
Nv1 vs run vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate delay, minimum
Nv2 va clk vs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, full-rate delay, minimum
Nv0 va run vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, full-rate delay, minimum
Nvq3 vb clk vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ precharge, full-rate delay, minimum
Nvq4 vb va ve vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, full-rate delay, minimum
Nvq5 ve clk vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, full-rate delay, minimum
Nvq6 late vb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, full-rate delay, minimum
Nvq7 late clk vf vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, full-rate delay, minimum
Nvq8 vf vb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, full-rate delay, minimum
Nhp holdb hold vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives one NAND gate
Nhn holdb hold vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives one NAND gate

* prescaler phase set for the two cycles after release
Nppx phaseb holdb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives one prescaler gate
Nppy phaseb late vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives one prescaler gate
Npnx phaseb holdb ps vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives one prescaler gate
Npny ps late vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives one prescaler gate

* counter clock, held low until the prescaler restarts
Ngp gs fpsb vdd vdd pmos_lvt nfin=12 l=20n asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ counter clock pull-up, twice the pull-down for the stack
Ngq fps late gs vdd pmos_lvt nfin=12 l=20n asej=1.62e-14 adej=1.62e-14 psej=7.48e-07 pdej=7.48e-07 $ gates the counter clock while the divider is held
Ngn fps fpsb vss vss nmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ counter clock pull-down, 40 fins of TSPC clock inputs at a fan-out near 7
Ngr fps late vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds the counter clock low in reset

* retiming flip-flop on the oscillator clock, fq = not handb
Nf1 fs handb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, output path TSPC
Nf9 fa clk fs vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ clock, output path TSPC
Nf0 fa handb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ input, output path TSPC
Nfq3 fb clk vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, output path TSPC
Nfq4 fb fa fe vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, units at twice the fins because the output path sets the release delay
Nfq5 fe clk vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, units at twice the fins because the output path sets the release delay
Nfq6 fq fb vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, units at twice the fins because the output path sets the release delay
Nfq7 fq clk ff vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, units at twice the fins because the output path sets the release delay
Nfq8 ff fb vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, units at twice the fins because the output path sets the release delay

* output driver, low at once in reset
Nxp fqb fq vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ first of two output inverters, units at twice the fins
Nxn fqb fq vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ first of two output inverters, units at twice the fins
Nyp ys rst vdd vdd pmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ reset gate of the output NOR, doubled for the stack, units at twice the fins
Nyq fdiv fqb ys vdd pmos_lvt nfin=1 l=20n m=8 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, doubled for the stack, units at twice the fins, drives about 3 fF
Nyn fdiv fqb vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, units at twice the fins, drives about 3 fF
Nyr fdiv rst vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds fdiv low while rst_n is low, even with no clock

* wire load
Cwrefb refb vss {cwire}
Cwm m vss {cwire}
Cwmb mb vss {cwire}
Cwmc mc vss {cwire}
Cwrstq rstq vss {cwire}
Cwrst rst vss {cwire}
Cwsc sc vss {cwire}
Cwrstb rstb vss {cwire}
Cwss ss vss {cwire}
Cwsa sa vss {cwire}
Cwsb sb vss {cwire}
Cwse se vss {cwire}
Cwsf sf vss {cwire}
Cwrel rel vss {cwire}
Cwts ts vss {cwire}
Cwta ta vss {cwire}
Cwtb tb vss {cwire}
Cwte te vss {cwire}
Cwtf tf vss {cwire}
Cwhold hold vss {cwire}
Cwus us vss {cwire}
Cwua ua vss {cwire}
Cwub ub vss {cwire}
Cwue ue vss {cwire}
Cwuf uf vss {cwire}
Cwrun run vss {cwire}
Cwvs vs vss {cwire}
Cwva va vss {cwire}
Cwvb vb vss {cwire}
Cwve ve vss {cwire}
Cwvf vf vss {cwire}
Cwlate late vss {cwire}
Cwholdb holdb vss {cwire}
Cwphaseb phaseb vss {cwire}
Cwps ps vss {cwire}
Cwgs gs vss {cwire}
Cwfps fps vss {cwire}
Cwfs fs vss {cwire}
Cwfa fa vss {cwire}
Cwfb fb vss {cwire}
Cwfe fe vss {cwire}
Cwff ff vss {cwire}
Cwfq fq vss {cwire}
Cwfqb fqb vss {cwire}
Cwys ys vss {cwire}
Cwfdiv fdiv vss {cwire}
.ends retimer
