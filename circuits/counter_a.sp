* Program counter A
.subckt counter_a fps na0 na1 rst rstb load loadb tcb vdd vss

* parallel port
Nip na0b na0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum
Nin na0b na0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum
Njp na1b na1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum
Njn na1b na1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum

* bit 0, a0 = load ? na0 : not a0, set in reset
Na1 as load vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na2 as na0b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na3 at loadb as vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na4 at a0 as vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na9 m0 fps at vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Na5 m0 load au vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na6 au na0b vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na7 m0 loadb av vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na8 av a0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Naq3 ab fps vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, drives the terminal count, which must reach the retimer in one clock
Naq4 ab m0 ae vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, drives the terminal count, which must reach the retimer in one clock
Naq5 ae fps vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, drives the terminal count, which must reach the retimer in one clock
Naq6 a0 ab vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, drives the terminal count, which must reach the retimer in one clock
Naq7 a0 fps af vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, drives the terminal count, which must reach the retimer in one clock
Naq8 af ab vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, drives the terminal count, which must reach the retimer in one clock
Nar a0 rstb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sets a0 while fps is held low in reset

* bit 1, a1 = load ? na1 : a1 and a0, set in reset
Nnpx c10 a1 vdd vdd pmos_lvt nfin=1 l=40n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, long to hold the flip-flop input past the edge
Nnpy c10 a0 vdd vdd pmos_lvt nfin=1 l=40n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, long to hold the flip-flop input past the edge
Nnnx c10 a1 ns vss nmos_lvt nfin=1 l=40n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, long to hold the flip-flop input past the edge
Nnny ns a0 vss vss nmos_lvt nfin=1 l=40n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, long to hold the flip-flop input past the edge
Nb1 bs load vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb2 bs na1b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb3 bt loadb bs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb4 bt c10 bs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb9 m1 fps bt vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Nb5 m1 load bu vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb6 bu na1b vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb7 m1 loadb bv vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb8 bv c10 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nbq3 bb fps vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, drives the terminal count, which must reach the retimer in one clock
Nbq4 bb m1 be vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, drives the terminal count, which must reach the retimer in one clock
Nbq5 be fps vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, drives the terminal count, which must reach the retimer in one clock
Nbq6 a1 bb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, drives the terminal count, which must reach the retimer in one clock
Nbq7 a1 fps bf vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, drives the terminal count, which must reach the retimer in one clock
Nbq8 bf bb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, drives the terminal count, which must reach the retimer in one clock
Nbr a1 rstb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sets a1 while fps is held low in reset

* complements
Nup a1b a1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nun a1b a1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nvp a0b a0 vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ on the terminal count path
Nvn a0b a0 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ on the terminal count path

* terminal count at A = 2, and the load pulse one cycle later
Ntpx tcb a1 vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ terminal count to the retimer, on the one-clock path
Ntpy tcb a0b vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ terminal count to the retimer, on the one-clock path
Ntnx tcb a1 ts vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ terminal count to the retimer, on the one-clock path
Ntny ts a0b vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ terminal count to the retimer, on the one-clock path
Nl1 ls a1b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nl2 lt a0 ls vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nl9 ml fps lt vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Nl0 ml a1b vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, counter TSPC at a quarter rate
Nla ml a0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, counter TSPC at a quarter rate
Nlq3 lb fps vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, drives four mux gates
Nlq4 lb ml le vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, drives four mux gates
Nlq5 le fps vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, drives four mux gates
Nlq6 load lb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, drives four mux gates
Nlq7 load fps lf vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, drives four mux gates
Nlq8 lf lb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, drives four mux gates
Nlr load rst vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clears the load pulse while fps is held low in reset
Nwp loadb load vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives four mux gates and the output OR
Nwn loadb load vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives four mux gates and the output OR

* wire load
Cwna0b na0b vss {cwire}
Cwna1b na1b vss {cwire}
Cwas as vss {cwire}
Cwat at vss {cwire}
Cwau au vss {cwire}
Cwav av vss {cwire}
Cwm0 m0 vss {cwire}
Cwab ab vss {cwire}
Cwae ae vss {cwire}
Cwaf af vss {cwire}
Cwa0 a0 vss {cwire}
Cwc10 c10 vss {cwire}
Cwns ns vss {cwire}
Cwbs bs vss {cwire}
Cwbt bt vss {cwire}
Cwbu bu vss {cwire}
Cwbv bv vss {cwire}
Cwm1 m1 vss {cwire}
Cwbb bb vss {cwire}
Cwbe be vss {cwire}
Cwbf bf vss {cwire}
Cwa1 a1 vss {cwire}
Cwa1b a1b vss {cwire}
Cwa0b a0b vss {cwire}
Cwtcb tcb vss {cwire}
Cwts ts vss {cwire}
Cwls ls vss {cwire}
Cwlt lt vss {cwire}
Cwml ml vss {cwire}
Cwlb lb vss {cwire}
Cwle le vss {cwire}
Cwlf lf vss {cwire}
Cwload load vss {cwire}
Cwloadb loadb vss {cwire}
.ends counter_a
