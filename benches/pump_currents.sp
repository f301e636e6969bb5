* Pump currents at one control voltage
${preamble}
${solver}

* supply and codes through source impedances
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Renable high enable 1k
Rtrim3 ${trim3} trim3 1k
Rtrim2 ${trim2} trim2 1k
Rtrim1 ${trim1} trim1 1k
Rtrim0 ${trim0} trim0 1k
Rregcode2 high regcode2 1k
Rregcode1 regcode1 0 1k
Rregcode0 regcode0 0 1k
Rprecharge precharge 0 1k
Ron high on 1k
Roff off 0 1k

* Two bias and pump pairs, one sourcing and one sinking. Both carry the same
* threshold draws, because the shifts are written into the subcircuits.
* vlevel is tied to C1, as close as the level block holds it in the PLL, because
* precharge stays low here. On vtap the buffer's input pair would slow the ladder.
Xbias_up enable regcode0 regcode1 regcode2 precharge vctrl_up vc1_up vtap_up vtap7_up vc1_up iref_up vdd 0 bias
Xpump_up on off off on iref_up trim0 trim1 trim2 trim3 vctrl_up vdd 0 charge_pump
Xbias_dn enable regcode0 regcode1 regcode2 precharge vctrl_dn vc1_dn vtap_dn vtap7_dn vc1_dn iref_dn vdd 0 bias
Xpump_dn off on on off iref_dn trim0 trim1 trim2 trim3 vctrl_dn vdd 0 charge_pump

* filter node held at the control voltage, C1 plate through the filter resistor
Vhold_up vctrl_up 0 ${vctrl}
Vhold_dn vctrl_dn 0 ${vctrl}
Rfilter_up vc1_up vctrl_up {2.8k*rspread}
Rfilter_dn vc1_dn vctrl_dn {2.8k*rspread}

* High-gain replica nodes are seeded, as the search can miss them at -40 C.
.nodeset v(xpump_up.rep)=${vctrl} v(xpump_up.match)=${vctrl} v(xpump_dn.rep)=${vctrl} v(xpump_dn.match)=${vctrl}
${nodeset}
.control
op
print all
let up_amps = i(vhold_up)
let dn_amps = -i(vhold_dn)
print up_amps dn_amps
.endc
.end
