* Level shifter, VREG phases to VDD clock
.subckt level_shifter ph0 ph4 clk vdd vss

* AC coupling into self-biased inverters
Cca ph0 ga {10f*cspread}
Ccb ph4 gb {10f*cspread}
Rfa ga xa {30k*rspread}
Rfb gb xb {30k*rspread}
* The feedback resistor biases each inverter at its own switching point, so a
* threshold offset moves the bias with it and the phases need no VDD-level swing.
* The bias still moves against the clock driver's threshold, so the input
* inverters' draw set most of the reset skew as two-fin lines. Each is now
* four one-fin units, twice the gate area on ph0 and ph4.
Nia xa ga vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ balanced with the NMOS so the bias sits near VDD/2
Nna xa ga vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ about 30 ps at a 0.36 V swing on ss
Nib xb gb vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror of the ph0 side
Nnb xb gb vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ mirror of the ph0 side

* cross-coupled keepers hold the pair complementary
Nka xa xb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ weak keeper, sharpens xa from the ph4 side
Nja xa xb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ weak keeper, sharpens xa from the ph4 side
Nkb xb xa vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ weak keeper, mirror
Njb xb xa vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ weak keeper, mirror

* clock driver, and a matching load on the other side
Ndp clk xa vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives about 8 fF of TSPC clock gates, as units
Ndn clk xa vss vss nmos_lvt nfin=1 l=20n m=3 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ drives about 8 fF of TSPC clock gates, as units
Nmp xdummy xb vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ same load on xb as on xa keeps the pair balanced
Nmn xdummy xb vss vss nmos_lvt nfin=1 l=20n m=3 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ same load on xb as on xa keeps the pair balanced
Cdummy xdummy vss {8f*cspread}

* wire load
Cwga ga vss {cwire}
Cwgb gb vss {cwire}
Cwxa xa vss {cwire}
Cwxb xb vss {cwire}
Cwclk clk vss {cwire}
Cwxdummy xdummy vss {cwire}
.ends level_shifter
