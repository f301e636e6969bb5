* Gate test, a parent placing two children
.subckt gates_top gate bias in out vdd vss
Xfirst gate bias out vss gates_eight
Xsecond gate bias out vss gates_eight
Xthird in out vdd vss gates_long
Xcell vss vdd in out INVxp33_ASAP7_75t_L
.ends gates_top
