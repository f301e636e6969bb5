* Gate test, a subcircuit without its end
.subckt gates_unclosed in out vss
Nn out in vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
