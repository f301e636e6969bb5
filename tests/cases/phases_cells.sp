* Cells for the phase bench's group mismatch test
.subckt ring_stage inp inn outp outn sel0 sel1 sel2 vreg vss
Nmainp_p outp inn vreg vreg pmos_lvt nfin=48 l=40n
Nmainp_n outp inn vss vss nmos_lvt nfin=24 l=40n
.ends ring_stage

.subckt phase_buffer in out vreg vss
Nbuffer_p out in vreg vreg pmos_lvt nfin=12 l=20n
Nbuffer_n out in vss vss nmos_lvt nfin=8 l=20n
Cw_out out vss {cwire}
.ends phase_buffer

.subckt level_shifter ph0 ph4 clk vdd vss
Nia xa ga vdd vdd pmos_lvt nfin=2 l=20n
Nna xa ga vss vss nmos_lvt nfin=2 l=20n
.ends level_shifter
