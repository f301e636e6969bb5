* Loop filter
.subckt loop_filter vctrl vc1 vss
R1 vctrl vc1 {2.8k*rspread}
C1 vc1 vss {70p*cspread}
C2 vctrl vss {1p*cspread}
Cw1 vc1 vss {cwire}
.ends loop_filter
