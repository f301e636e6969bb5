* Skirl behavioural ring and divider
* Ring excess phase in cycles against N x fref, so the integrated node
* stays small and keeps its precision over a long run.
.subckt behavioural_ring vreg vss phase
Bload vreg vss i={v(vreg, vss)*(@g0@ + @g1@*(v(vreg, vss)-@v0@) + @g2@*(v(vreg, vss)-@v0@)^2)}
Cphase phase vss 1
Bphase vss phase i={@f1@*(v(vreg, vss)-@v0@) + @f2@*(v(vreg, vss)-@v0@)^2 + @f0@ - @ftarget@}
.ends behavioural_ring

* Divider edge at every N ring cycles, with the delay fitted from the
* transistor divider; output through a real source impedance.  The output
* is held low until the divider's release, switched while it is low anyway.
.subckt behavioural_divider phase fdiv vss
Bdivider out vss v={u(time-@release@)*@vdd@/2*(1+tanh(64*sin(6.283185307*(@fref@*(time-@delay@) + v(phase, vss)/@ratio@ + @offset@))))}
Rout out fdiv 500
Cout fdiv vss 2f
.ends behavioural_divider
