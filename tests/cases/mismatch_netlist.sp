.subckt sample a y vdd vss
Nmp y a vdd vdd pmos_lvt nfin=2 l=20n
Nmn y a vss vss nmos_lvt nfin=2 l=20n
R1 a y 1k
C1 y vss 1f
NM0 vss g s vss nmos_lvt l=2e-08 nfin=2 $x=0.1 $y=0.027
X1 a y vdd vss other
.ends
