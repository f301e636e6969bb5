* Counter stage with a gate of no stated length
.subckt stage d q vdd vss
Nsp q d vdd vdd pmos_lvt nfin=1 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ l=20n
Nsn q d vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
.ends stage
