* Program counter A
.subckt counter_a fps na0 na1 rst rstb load loadb handb vdd vss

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
Na5 m0 na0b au vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static port bit at the storage node, so no floating mid node shares onto it
Na6 au load vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Na7 m0 a0 av vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ count input at the storage node, load gate below it
Na8 av loadb vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Naq3 ab fps vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, two fins to win the hold race with the end of the load pulse
Naq4 ab m0 ae vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, two fins to win the hold race with the end of the load pulse
Naq5 ae fps vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, two fins to win the hold race with the end of the load pulse
Naq6 a0 ab vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, two fins to win the hold race with the end of the load pulse
Naq7 a0 fps af vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, two fins to win the hold race with the end of the load pulse
Naq8 af ab vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, two fins to win the hold race with the end of the load pulse
Nar a0 rstb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sets a0 while fps is held low in reset

* bit 0 keepers, for the two or three cycles that each clock phase lasts
Nak1 ab a0 ak1 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak2 ak1 vss ak1a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt against 45 uA of two-fin evaluate stack
Nak2b ak1a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nak3 ab a0 ak3 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak4 ak3 vdd ae vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, SRAM, never fights the precharge because the clocked foot is off then
Nak7 a0 a0b ak7 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak8 ak7 vss ak7a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nak8b ak7a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nak9 a0 a0b ak9 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak0 ak9 vdd ak9a vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nak0b ak9a vdd vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3

* bit 1, a1 = load ? na1 : a1 and a0, set in reset
Nnpx c10 a1 vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, SRAM threshold holds the flip-flop input past the edge
Nnpy c10 a0 vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, SRAM threshold holds the flip-flop input past the edge
Nnnx c10 a1 ns vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, SRAM threshold holds the flip-flop input past the edge
Nnny ns a0 vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ borrow, SRAM threshold holds the flip-flop input past the edge
Nb1 bs load vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb2 bs na1b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb3 bt loadb bs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb4 bt c10 bs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb9 m1 fps bt vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Nb5 m1 na1b bu vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static port bit at the storage node, so no floating mid node shares onto it
Nb6 bu load vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Nb7 m1 c10 bv vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ count input at the storage node, load gate below it
Nb8 bv loadb vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Nbq3 bb fps vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, two fins to win the hold race with the end of the load pulse
Nbq4 bb m1 be vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, two fins to win the hold race with the end of the load pulse
Nbq5 be fps vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, two fins to win the hold race with the end of the load pulse
Nbq6 a1 bb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, two fins to win the hold race with the end of the load pulse
Nbq7 a1 fps bf vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, two fins to win the hold race with the end of the load pulse
Nbq8 bf bb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, two fins to win the hold race with the end of the load pulse
Nbr a1 rstb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sets a1 while fps is held low in reset

* bit 1 keepers
Nbk1 bb a1 bk1 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk2 bk1 vss bk1a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt against 45 uA of two-fin evaluate stack
Nbk2b bk1a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nbk3 bb a1 bk3 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk4 bk3 vdd be vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, SRAM, never fights the precharge because the clocked foot is off then
Nbk7 a1 a1b bk7 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk8 bk7 vss bk7a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nbk8b bk7a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nbk9 a1 a1b bk9 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk0 bk9 vdd bk9a vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nbk0b bk9a vdd vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3

* complements
Nup a1b a1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nun a1b a1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nvp a0b a0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nvn a0b a0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum

* load pulse, registered A = 2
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
Nwp loadb load vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives four mux gates
Nwn loadb load vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ drives four mux gates

* load keepers
Nlk1 lb load lk1 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nlk2 lk1 vss lk1a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt against 45 uA of two-fin evaluate stack
Nlk2b lk1a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nlk3 lb load lk3 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nlk4 lk3 vdd le vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, SRAM, never fights the precharge because the clocked foot is off then
Nlk7 load loadb lk7 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nlk8 lk7 vss lk7a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nlk8b lk7a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nlk9 load loadb lk9 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nlk0 lk9 vdd lk9a vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nlk0b lk9a vdd vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3

* hand-off to the retimer, handb low in the terminal-count and load states (A = 2 and 1)
Nh1 hs a1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, counter TSPC at a quarter rate
Nh9 mh fps hs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Nh0 mh a1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, counter TSPC at a quarter rate
Nhq3 hb fps vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge, drives the retimer input, which must arrive within one clock
Nhq4 hb mh he vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate, drives the retimer input, which must arrive within one clock
Nhq5 he fps vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ evaluate foot, drives the retimer input, which must arrive within one clock
Nhq6 handb hb vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-up, drives the retimer input, which must arrive within one clock
Nhq7 handb fps hf vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output clock, drives the retimer input, which must arrive within one clock
Nhq8 hf hb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ output pull-down, drives the retimer input, which must arrive within one clock
Nhr handb rstb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ sets handb while fps is held low in reset, so fdiv starts low
Nhp hand handb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives the output keeper only, minimum
Nhn hand handb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives the output keeper only, minimum

* hand-off keepers
Nhk1 hb handb hk1 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nhk2 hk1 vss hk1a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt against 45 uA of two-fin evaluate stack
Nhk2b hk1a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nhk3 hb handb hk3 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nhk4 hk3 vdd he vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, SRAM, never fights the precharge because the clocked foot is off then
Nhk7 handb hand hk7 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nhk8 hk7 vss hk7a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nhk8b hk7a vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3
Nhk9 handb hand hk9 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nhk0 hk9 vdd hk9a vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 3 SRAM gates with the gated one, about 9 uA at tt, loses to the two-fin output stage
Nhk0b hk9a vdd vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 3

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
Cwls ls vss {cwire}
Cwlt lt vss {cwire}
Cwml ml vss {cwire}
Cwlb lb vss {cwire}
Cwle le vss {cwire}
Cwlf lf vss {cwire}
Cwload load vss {cwire}
Cwloadb loadb vss {cwire}
Cwhs hs vss {cwire}
Cwmh mh vss {cwire}
Cwhb hb vss {cwire}
Cwhe he vss {cwire}
Cwhf hf vss {cwire}
Cwhandb handb vss {cwire}
Cwhand hand vss {cwire}
.ends counter_a
