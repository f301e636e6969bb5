* Programmable 4/5 feedback divider
.subckt divider ph0 ph4 ref na0 na1 nb0 nb1 rst_n fdiv fcount vdd vss

* oscillator clock at VDD level
Xshift ph0 ph4 clk vdd vss level_shifter

* prescaler and counters
Xprescaler clk mc phaseb fpsb fcount vdd vss prescaler
Xcounta fps na0 na1 rst rstb load loadb handb vdd vss counter_a
Xcountb fps nb0 nb1 load loadb rst rstb mc vdd vss counter_b

* output retiming and reset
Xretimer clk fpsb ref rst_n handb rst rstb phaseb fps fdiv vdd vss retimer
.ends divider
