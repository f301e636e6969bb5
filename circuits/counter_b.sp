* Swallow counter B
.subckt counter_b fps nb0 nb1 load loadb rst rstb mc vdd vss

* parallel port
Nip nb0b nb0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum
Nin nb0b nb0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum
Njp nb1b nb1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum
Njn nb1b nb1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static input, minimum

* complements
Nup b1b b1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nun b1b b1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nvp b0b b0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum
Nvn b0b b0 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum

* bit 0, b0 = load ? nb0 : b1 and not b0
Nnpx d0 b1 vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Nnpy d0 b0b vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Nnnx d0 b1 ns vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Nnny ns b0b vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Na1 as load vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na2 as nb0b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na3 at loadb as vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na4 at d0 as vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Na9 m0 fps at vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Na5 m0 nb0b au vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static port bit at the storage node, so no floating mid node shares onto it
Na6 au load vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Na7 m0 d0 av vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ count input at the storage node, load gate below it
Na8 av loadb vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Naq3 ab fps vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ precharge, counter TSPC at a quarter rate
Naq4 ab m0 ae vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, counter TSPC at a quarter rate
Naq5 ae fps vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, counter TSPC at a quarter rate
Naq6 b0 ab vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, counter TSPC at a quarter rate
Naq7 b0 fps af vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, counter TSPC at a quarter rate
Naq8 af ab vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, counter TSPC at a quarter rate
Nar b0 rstb b0s vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ in reset b0 follows nb0, so the first period after release is right; reset gate at b0, so a port write while counting shares nothing onto it
Nas b0s nb0b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulls b0 up in reset when nb0 is high
Nat b0 rst b0r vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ in reset b0 follows nb0, reset gate at b0
Nau b0r nb0b vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulls b0 down in reset when nb0 is low

* bit 0 keepers, for the two or three cycles that each clock phase lasts
Nak1 ab b0 ak1 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak2 ak1 vss ak1a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt against 22 uA of one-fin evaluate stack
Nak2b ak1a vss ak1b vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nak2c ak1b vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4
Nak3 ab b0 ak3 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak4 ak3 vdd ae vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, SRAM, never fights the precharge because the clocked foot is off then
Nak7 b0 b0b ak7 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak8 ak7 vss ak7a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt, loses to the one-fin output stage
Nak8b ak7a vss ak7b vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nak8c ak7b vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4
Nak9 b0 b0b ak9 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nak0 ak9 vdd ak9a vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt, loses to the one-fin output stage
Nak0b ak9a vdd ak9b vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nak0c ak9b vdd vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4

* bit 1, b1 = load ? nb1 : b1 and b0
Nopx d1 b1 vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Nopy d1 b0 vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Nonx d1 b1 os vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Nony os b0 vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ decrement, SRAM threshold holds the flip-flop input past the edge
Nb1 bs load vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb2 bs nb1b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb3 bt loadb bs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb4 bt d1 bs vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nb9 m1 fps bt vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Nb5 m1 nb1b bu vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ static port bit at the storage node, so no floating mid node shares onto it
Nb6 bu load vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Nb7 m1 d1 bv vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ count input at the storage node, load gate below it
Nb8 bv loadb vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ load gate at the rail, SRAM threshold delays the load edge at the storage node until the evaluate stage has fallen
Nbq3 bb fps vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ precharge, counter TSPC at a quarter rate
Nbq4 bb m1 be vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, counter TSPC at a quarter rate
Nbq5 be fps vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, counter TSPC at a quarter rate
Nbq6 b1 bb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, counter TSPC at a quarter rate
Nbq7 b1 fps bf vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, counter TSPC at a quarter rate
Nbq8 bf bb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, counter TSPC at a quarter rate
Nbr b1 rstb b1s vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ in reset b1 follows nb1, so the first period after release is right; reset gate at b1, so a port write while counting shares nothing onto it
Nbs b1s nb1b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulls b1 up in reset when nb1 is high
Nbt b1 rst b1r vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ in reset b1 follows nb1, reset gate at b1
Nbu b1r nb1b vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulls b1 down in reset when nb1 is low

* bit 1 keepers
Nbk1 bb b1 bk1 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk2 bk1 vss bk1a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt against 22 uA of one-fin evaluate stack
Nbk2b bk1a vss bk1b vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nbk2c bk1b vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4
Nbk3 bb b1 bk3 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk4 bk3 vdd be vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, SRAM, never fights the precharge because the clocked foot is off then
Nbk7 b1 b1b bk7 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk8 bk7 vss bk7a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt, loses to the one-fin output stage
Nbk8b bk7a vss bk7b vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nbk8c bk7b vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4
Nbk9 b1 b1b bk9 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nbk0 bk9 vdd bk9a vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt, loses to the one-fin output stage
Nbk0b bk9a vdd bk9b vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nbk0c bk9b vdd vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4

* modulus control, registered, mc = b1 or b0 one cycle late
Nm1 ms b1b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, counter TSPC at a quarter rate
Nm2 ms b0b vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ input, counter TSPC at a quarter rate
Nm9 mm fps ms vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clock, counter TSPC at a quarter rate
Nm0 mm b1b mt vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nma mt b0b vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ stack, counter TSPC at a quarter rate
Nmq3 mb fps vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ precharge, counter TSPC at a quarter rate
Nmq4 mb mm me vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate, counter TSPC at a quarter rate
Nmq5 me fps vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ evaluate foot, counter TSPC at a quarter rate
Nmq6 mc mb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-up, counter TSPC at a quarter rate
Nmq7 mc fps mf vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output clock, counter TSPC at a quarter rate
Nmq8 mf mb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ output pull-down, counter TSPC at a quarter rate
Nmr mc rst vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clears mc while fps is held low in reset

* modulus control keepers and the complement that they need
Nmcp mcb mc vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives the output keeper only, minimum
Nmcn mcb mc vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives the output keeper only, minimum
Nmk1 mb mc mk1 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nmk2 mk1 vss mk1a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt against 22 uA of one-fin evaluate stack
Nmk2b mk1a vss mk1b vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nmk2c mk1b vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4
Nmk3 mb mc mk3 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nmk4 mk3 vdd me vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, SRAM, never fights the precharge because the clocked foot is off then
Nmk7 mc mcb mk7 vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nmk8 mk7 vss mk7a vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt, loses to the one-fin output stage
Nmk8b mk7a vss mk7b vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nmk8c mk7b vss vdd vdd pmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4
Nmk9 mc mcb mk9 vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, SRAM threshold keeps it weak
Nmk0 mk9 vdd mk9a vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, 4 SRAM gates with the gated one, about 7 uA at tt, loses to the one-fin output stage
Nmk0b mk9a vdd mk9b vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 3 of 4
Nmk0c mk9b vdd vss vss nmos_sram nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper limit, gate 4 of 4

* wire load
Cwnb0b nb0b vss {cwire}
Cwnb1b nb1b vss {cwire}
Cwb1b b1b vss {cwire}
Cwb0b b0b vss {cwire}
Cwd0 d0 vss {cwire}
Cwns ns vss {cwire}
Cwas as vss {cwire}
Cwat at vss {cwire}
Cwau au vss {cwire}
Cwav av vss {cwire}
Cwm0 m0 vss {cwire}
Cwab ab vss {cwire}
Cwae ae vss {cwire}
Cwaf af vss {cwire}
Cwb0 b0 vss {cwire}
Cwb0s b0s vss {cwire}
Cwb0r b0r vss {cwire}
Cwd1 d1 vss {cwire}
Cwos os vss {cwire}
Cwbs bs vss {cwire}
Cwbt bt vss {cwire}
Cwbu bu vss {cwire}
Cwbv bv vss {cwire}
Cwm1 m1 vss {cwire}
Cwbb bb vss {cwire}
Cwbe be vss {cwire}
Cwbf bf vss {cwire}
Cwb1 b1 vss {cwire}
Cwb1s b1s vss {cwire}
Cwb1r b1r vss {cwire}
Cwms ms vss {cwire}
Cwmt mt vss {cwire}
Cwmm mm vss {cwire}
Cwmb mb vss {cwire}
Cwme me vss {cwire}
Cwmf mf vss {cwire}
Cwmc mc vss {cwire}
Cwmcb mcb vss {cwire}
.ends counter_b
