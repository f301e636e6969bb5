* Skirl closed loop on behavioural blocks
.param vdd=0.7 fref=250e6 ratio=14 kvco=12e9 vlock=0.47 icp=17.6e-6 step=150e-12
.options method=trap

* rail and reference
Vdd vdd 0 {vdd}
Vref refs 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref-20p} {1/fref})
Rref refs ref 500
Cref ref 0 2f

* tri-state detector with a 40 ps reset delay
Aadc [ref fdiv] [dref dfdiv] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
Aup one dref zero reset dup nup flop
Adn one dfdiv zero reset ddn ndn flop
.model flop d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
Areset [dup ddn] reset gate
.model gate d_and(rise_delay=40e-12 fall_delay=10e-12)
Aone one high
.model high d_pullup
Azero zero low
.model low d_pulldown
Adac [dup ddn] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)

* pump and filter
Bpump 0 vctrl i={icp*(v(up)-v(dn))/vdd}
R1 vctrl vc1 2.8k
C1 vc1 0 70p
C2 vctrl 0 1p

* regulator as a 200 MHz pole
Ereg vfollow 0 vctrl 0 1
Rreg vfollow vreg 1k
Creg vreg 0 {1/(6.283185*200e6*1k)}

* ring excess phase in cycles, and the divider on it
Cphase phase 0 1
Bphase 0 phase i={kvco*(v(vreg)-vlock)}
Bdivider fdivs 0 v={vdd/2*(1+tanh(64*sin(6.283185307*(fref*(time-1n-step) + v(phase)/ratio))))}
Rdivider fdivs fdiv 500
Cdivider fdiv 0 2f

.ic v(vctrl)={vlock} v(vc1)={vlock} v(vreg)={vlock} v(phase)=0
.tran 2p 600n 0 5p
.control
run
meas tran ref_edge when v(ref)=0.35 rise=148
meas tran fdiv_edge when v(fdiv)=0.35 rise=148
let phase_error_ps = (fdiv_edge - ref_edge) * 1e12
print phase_error_ps
.endc
.end
