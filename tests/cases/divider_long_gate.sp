* Counter stage with one long gate
.subckt stage fps d q vdd vss
Nsp q d vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nsn q d vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nlong q fps vss vss nmos_sram nfin=1 l=80n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ l=20n in the comment only
Cwq q vss {cwire}
.ends stage
