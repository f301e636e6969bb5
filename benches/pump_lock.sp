* Detector and pump lock run
${preamble}
.options method=trap
${solver}

* supply and codes through source impedances
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Renable high enable 1k
Rtrim3 high trim3 1k
Ctrim3 trim3 0 5f
Rtrim2 trim2 0 1k
Ctrim2 trim2 0 5f
Rtrim1 trim1 0 1k
Ctrim1 trim1 0 5f
Rtrim0 trim0 0 1k
Ctrim0 trim0 0 5f
Rregcode2 high regcode2 1k
Cregcode2 regcode2 0 5f
Rregcode1 regcode1 0 1k
Cregcode1 regcode1 0 5f
Rregcode0 regcode0 0 1k
Cregcode0 regcode0 0 5f
Rprecharge precharge 0 1k
Rcal cal 0 1k
Cenable enable 0 5f
Cprecharge precharge 0 5f
Ccal cal 0 5f

* reference, feedback and reset with real edges
Vref ref_src 0 PWL(${ref})
Rref ref_src ref 500
Cref ref 0 5f
Vfdiv fdiv_src 0 PWL(${fdiv})
Rfdiv fdiv_src fdiv 500
Cfdiv fdiv 0 5f
Vrst rst_src 0 PWL(${reset})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f

* detector, pump, bias and regulator input
Xpfd ref fdiv rst_n up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb iref trim0 trim1 trim2 trim3 vctrl vdd 0 charge_pump
* vlevel is tied to C1, as close as the level block holds it in the PLL, because
* precharge stays low here. On vtap the buffer's input pair would slow the ladder.
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vc1 iref vdd 0 bias
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
Rring vreg 0 ${ring_ohms}

* filter, whose charge is read from its plate voltages
Xfilter vctrl vc1 0 loop_filter

* Breakpoints every few ps around each clock edge keep the step short there,
* because the kit flip-flops fail to converge when a long step meets an edge.
Vtick tick 0 PWL(${ticks})
Rtick tick 0 1meg

* Every node is seeded from the nominal netlist's operating point. That run
* itself seeds the replica and matching nodes, high-gain nodes that the search
* can miss at -40 C, and VREG, which follows VCTRL, at the filter voltage.
${nodeset}
.ic v(vctrl)=${vstart} v(vc1)=${vstart}
.tran ${step} ${tstop}
.control
set wr_singlescale
set wr_vecnames
${search}
run
wrdata ${data} v(ref) v(fdiv) v(up) v(dn) v(vctrl) v(vc1) v(vreg)
.endc
.end
