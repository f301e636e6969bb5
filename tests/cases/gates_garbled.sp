* Gate test, a device without a length
.subckt gates_garbled in out vss
Nn out in vss vss nmos_lvt nfin=1 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
.ends gates_garbled
