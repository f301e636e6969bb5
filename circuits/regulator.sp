* Oscillator supply regulator

.subckt regulator vctrl vtap vtap7 cal enable vreg vdd vss

* control inverters
Nenb_p enb enable vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size
Nenb_n enb enable vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size
Ncalb_p calb cal vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size
Ncalb_n calb cal vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size

* bias, beta multiplier
* The current is about n Vt ln(4) / Rbias, so gm of the weak-inversion pairs follows 1 / Rbias
* and not the temperature. Every device is a two-gate stack of one-fin units, so that a draw
* moves vbn by a few mV and not by tens. Rstart keeps the core off its zero-current state; an
* inverter on vbn pulling vbp down did the same, but together with the VREG kick it stopped
* the ss, -40 C start-up run of seed 12 with a time step too small.
Nbias1 vbn vbn vbn_s vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two gates against DIBL, two bias units of eight fins, each fin a unit of its own for matching
Nbias2 vbn_s vbn vss vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ lower gate of Nbias
Nbias_k1 vbp vbn vbk_s vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four times Nbias
Nbias_k2 vbk_s vbn rsrc vss nmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ lower gate of Nbias_k
Rbias rsrc vss {1.5k*rspread}
Rstart vdd vbn {150k*rspread}
Nbiasp_d1 vbp vbp vbp_s vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two gates, sixty-four fins, as matched as Nbias_k
Nbiasp_d2 vbp_s vbp vdd vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ upper gate of Nbiasp_d
Nbiasp_m1 vbn vbp vbm_s vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ matches Nbiasp_d
Nbiasp_m2 vbm_s vbp vdd vdd pmos_lvt nfin=1 l=20n m=64 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ upper gate of Nbiasp_m
Nbiasp_off vbp enable vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds the mirror off when disabled
Nbias_off vbn enb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds tails off when disabled

* reference select
* The mux carries no DC current, so the tap and VCTRL reach the same input pair with the same
* offset, and calibration counts through the path of the closed loop.
Nsel_ctrl_n vctrl calb vref vss nmos_lvt nfin=8 l=20n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ passes vctrl when cal low; 2 fins bent the response off a pole pair by 3.7 % at ss
Nsel_ctrl_p vctrl cal vref vdd pmos_lvt nfin=8 l=20n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ passes vctrl when cal low
Nsel_tap_n vtap cal vref vss nmos_lvt nfin=8 l=20n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ passes vtap when cal high
Nsel_tap_p vtap calb vref vdd pmos_lvt nfin=8 l=20n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ passes vtap when cal high

* error amplifier
* The amplifier's white noise reaches VREG across the whole regulator bandwidth, so the
* pair runs at twelve bias units for gm over that of the mirror and the sinks.
Ntail1 tail vbn tail_s vss nmos_lvt nfin=1 l=20n m=96 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two gates, twelve bias units, sets the input gm for noise
Ntail2 tail_s vbn vss vss nmos_lvt nfin=1 l=20n m=96 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ lower gate of Ntail
Nin_ref1 gate vref in_ref_s vss nmos_lvt nfin=3 l=20n m=64 asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ two gates for gain, sixty-four units for matching, weak inversion keeps the tail saturated at the window bottom
Nin_ref2 in_ref_s vref tail vss nmos_lvt nfin=3 l=20n m=64 asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ lower gate of Nin_ref
Nin_fb1 mirror vreg in_fb_s vss nmos_lvt nfin=3 l=20n m=64 asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ matches Nin_ref
Nin_fb2 in_fb_s vreg tail vss nmos_lvt nfin=3 l=20n m=64 asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ lower gate of Nin_fb

* mirror load referred to vdd
* Both input drains follow vdd, so their drain modulation by the rail cancels only as far
* as the two drains sit at the same voltage; the wide mirror keeps its node near the gate.
Nload_diode1 mirror mirror load_d_s vdd pmos_lvt nfin=6 l=20n m=128 asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ two gates, wide, near the gate voltage
Nload_diode2 load_d_s mirror vdd vdd pmos_lvt nfin=6 l=20n m=128 asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ upper gate of Nload_diode
Nload_out1 gate mirror load_o_s vdd pmos_lvt nfin=6 l=20n m=128 asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ matches Nload_diode
Nload_out2 load_o_s mirror vdd vdd pmos_lvt nfin=6 l=20n m=128 asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ upper gate of Nload_out
* The sinks double the mirror current, which puts the mirror pole at about twice the unity-gain
* frequency. Each adds its own noise and raises the mirror's, so they are no larger.
Nboost_m1 mirror vbn boost_m_s vss nmos_lvt nfin=1 l=20n m=48 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two gates, six units, as much as one input carries
Nboost_m2 boost_m_s vbn vss vss nmos_lvt nfin=1 l=20n m=48 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ lower gate of Nboost_m
Nboost_g1 gate vbn boost_g_s vss nmos_lvt nfin=1 l=20n m=48 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ balances Nboost_m
Nboost_g2 boost_g_s vbn vss vss nmos_lvt nfin=1 l=20n m=48 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ lower gate of Nboost_g

* clamp at vtap7
Ntailc1 tailc vbn tailc_s vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two gates, two units, slews the clamp output against the wider pull-up
Ntailc2 tailc_s vbn vss vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ lower gate of Ntailc
Nclamp_fb clampout vreg tailc vss nmos_lvt nfin=1 l=20n m=14 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two fins fewer, trips about 10 mV above vtap7
Nclamp_ref clampmirror vtap7 tailc vss nmos_lvt nfin=1 l=20n m=16 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ reference side
Nclamp_diode clampmirror clampmirror vdd vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ wide, keeps the idle clamp output near vdd
Nclamp_load clampout clampmirror vdd vdd pmos_lvt nfin=1 l=20n m=32 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ matches Nclamp_diode
* Idle, the clamp output follows vtap7 and not vdd, so any drop across the load leaks
* rail ripple into the gate through the pull-up at 125 C.
Nclamp_pull gate clampout vdd vdd pmos_lvt nfin=7 l=20n m=32 asej=9.45e-15 adej=9.45e-15 psej=4.78e-07 pdej=4.78e-07 $ outruns the amplifier sink, holds vreg within 20 mV of vtap7
* Cclamp makes the clamp output the clamp loop's dominant pole; without it the clamp
* loop rings at tt and ff.
Cclamp clampout vdd {0.25p*cspread}

* pass device and compensation
Npass1 pass_a gate vdd vdd pmos_lvt nfin=4200 l=20n asej=5.67e-12 adej=5.67e-12 psej=0.0002269 pdej=0.0002269 $ three gates in series for output resistance, deep weak inversion at the ring load
Npass2 pass_b gate pass_a vdd pmos_lvt nfin=4200 l=20n asej=5.67e-12 adej=5.67e-12 psej=0.0002269 pdej=0.0002269 $ middle gate of Npass
Npass3 vreg gate pass_b vdd pmos_lvt nfin=4200 l=20n asej=5.67e-12 adej=5.67e-12 psej=0.0002269 pdej=0.0002269 $ lower gate of Npass
* Ccomp scales with the input gm, so the unity-gain frequency stays above 200 MHz at ss.
* A zero resistor in series would add margin, but its inner node starts at 0 V in the
* benches' runs from a partial initial state, and the model fits a pole pair.
Ccomp gate vreg {1.05p*cspread}
* Ccomp ties the gate to vreg, so at 20 MHz it draws the rail ripple out of the gate. Cff draws
* the same current from the mirror, which the mirror returns into the gate. Cff also covers
* the pass device's own gate-drain capacitance.
Cff mirror vss {1.3p*cspread}
Cdecap vreg vss {0.7p*cspread}
Nbleed1 vreg vbn bleed_s vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ two gates, thirty-two units, minimum load, keeps the pass gm and the margin up in the lightest band
Nbleed2 bleed_s vbn vss vss nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ lower gate of Nbleed

* start-up of vreg
* While VREG is low an inverter on it pulls the pass gate down past the amplifier, so no
* state of the amplifier can hold VREG at 0 V. The pull-up is one fin against four, so the
* kick is off well below the window bottom.
Nvkick_en vkick_s enb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pull-up on while enabled
Nvkick_p vkick vreg vkick_s vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ weak pull-up
Nvkick_n vkick vreg vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ four fins, trips at 0.24 to 0.29 V over the corners, under the window bottom
Nvkick_off vkick enb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ kick off when disabled
Nvstart gate vkick vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ start-up pull on the pass gate

* shutdown
Ngate_off gate enable vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pass device off when disabled
Nvreg_off vreg enb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ discharges vreg when disabled

* wire load
Cw_enb enb vss {cwire}
Cw_calb calb vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_rsrc rsrc vss {cwire}
Cw_vref vref vss {cwire}
Cw_tail tail vss {cwire}
Cw_tailc tailc vss {cwire}
Cw_gate gate vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_clampout clampout vss {cwire}
Cw_clampmirror clampmirror vss {cwire}
Cw_vkick vkick vss {cwire}
Cw_vreg vreg vss {cwire}

.ends regulator
