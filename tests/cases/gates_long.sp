* Gate test, one 40 nm device
.subckt gates_long in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nn out in vss vss nmos_lvt nfin=1 l=40n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
.ends gates_long
