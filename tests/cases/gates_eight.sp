* Gate test, eight gates and a cascode
.subckt gates_eight gate bias out vss
Ns1 s1 gate vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Cw1 s1 vss {cwire}
Ns2 s2 gate s1 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Cw2 s2 vss {cwire}
Ns3 s3 gate s2 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Cw3 s3 vss {cwire}
Ns4 s4 gate s3 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Cw4 s4 vss {cwire}
Ns5 s5 gate s4 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Cw5 s5 vss {cwire}
Ns6 s6 gate s5 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Cw6 s6 vss {cwire}
Ns7 s7 gate s6 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Cw7 s7 vss {cwire}
Ns8 c gate s7 vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
Nc out bias c vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07
.ends gates_eight
