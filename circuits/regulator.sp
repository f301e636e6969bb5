* Oscillator supply regulator

.subckt regulator vctrl vtap vtap7 cal enable vreg vdd vss

* control inverters
Nenb_p enb enable vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size
Nenb_n enb enable vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size
Ncalb_p calb cal vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size
Ncalb_n calb cal vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ minimum size

* bias, beta multiplier
* The current is about n Vt ln(4) / Rbias, so gm of the weak-inversion pairs follows 1 / Rbias
* and not the temperature. Rstart keeps it off the zero-current state; at 300 kOhm or more
* ngspice finds no operating point for the bias block and the regulator together.
Nbias vbn vbn vss vss nmos_lvt nfin=8 l=60n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ weak inversion, unit of every tail and sink
Nbias_k vbp vbn rsrc vss nmos_lvt nfin=32 l=60n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ four times Nbias
Rbias rsrc vss {3k*rspread}
Nbiasp_d vbp vbp vdd vdd pmos_lvt nfin=32 l=60n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ wide, saturated at 0.665 V
Nbiasp_m vbn vbp vdd vdd pmos_lvt nfin=32 l=60n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ matches Nbiasp_d
Rstart vdd vbn {150k*rspread}
Nbiasp_off vbp enable vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds the mirror off when disabled
Nbias_off vbn enb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds tails off when disabled

* reference select
Nsela_pass vbna calb vbn vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ passes tail bias when cal low
Nsela_off vbna cal vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ turns the vctrl pair off
Nselb_pass vbnb cal vbn vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ passes tail bias when cal high
Nselb_off vbnb calb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ turns the vtap pair off

* error amplifier, vctrl pair
* The amplifier's white noise reaches VREG across the whole regulator bandwidth, so the
* pairs run at twelve bias units for gm over that of the mirror and the sinks.
Ntaila taila vbna vss vss nmos_lvt nfin=96 l=60n asej=1.296e-13 adej=1.296e-13 psej=5.284e-06 pdej=5.284e-06 $ twelve bias units, sets the input gm for noise
Nina_ref gate vctrl taila vss nmos_lvt nfin=192 l=60n asej=2.592e-13 adej=2.592e-13 psej=1.047e-05 pdej=1.047e-05 $ weak inversion keeps the tail saturated at the window bottom
Nina_fb mirror vreg taila vss nmos_lvt nfin=192 l=60n asej=2.592e-13 adej=2.592e-13 psej=1.047e-05 pdej=1.047e-05 $ matches Nina_ref

* error amplifier, vtap pair
Ntailb tailb vbnb vss vss nmos_lvt nfin=96 l=60n asej=1.296e-13 adej=1.296e-13 psej=5.284e-06 pdej=5.284e-06 $ matches Ntaila
Ninb_ref gate vtap tailb vss nmos_lvt nfin=192 l=60n asej=2.592e-13 adej=2.592e-13 psej=1.047e-05 pdej=1.047e-05 $ matches the vctrl pair
Ninb_fb mirror vreg tailb vss nmos_lvt nfin=192 l=60n asej=2.592e-13 adej=2.592e-13 psej=1.047e-05 pdej=1.047e-05 $ matches the vctrl pair

* mirror load referred to vdd
* Both input drains follow vdd, so their drain modulation by the rail cancels only as far
* as the two drains sit at the same voltage; the wide mirror keeps its node within 30 to
* 50 mV of the gate at the ring load.
Nload_diode mirror mirror vdd vdd pmos_lvt nfin=768 l=60n asej=1.037e-12 adej=1.037e-12 psej=4.157e-05 pdej=4.157e-05 $ wide and long, near the gate voltage
Nload_out gate mirror vdd vdd pmos_lvt nfin=768 l=60n asej=1.037e-12 adej=1.037e-12 psej=4.157e-05 pdej=4.157e-05 $ matches Nload_diode
* The sinks double the mirror current, which puts the mirror pole at about twice the unity-gain
* frequency. Each adds its own noise and raises the mirror's, so they are no larger.
Nboost_m mirror vbn vss vss nmos_lvt nfin=48 l=60n asej=6.48e-14 adej=6.48e-14 psej=2.692e-06 pdej=2.692e-06 $ six units, as much as one input carries
Nboost_g gate vbn vss vss nmos_lvt nfin=48 l=60n asej=6.48e-14 adej=6.48e-14 psej=2.692e-06 pdej=2.692e-06 $ balances Nboost_m

* clamp at vtap7
Ntailc tailc vbn vss vss nmos_lvt nfin=16 l=60n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ two units, slews the clamp output against the wider pull-up
Nclamp_fb clampout vreg tailc vss nmos_lvt nfin=14 l=60n asej=1.89e-14 adej=1.89e-14 psej=8.56e-07 pdej=8.56e-07 $ two fins fewer, trips about 10 mV above vtap7
Nclamp_ref clampmirror vtap7 tailc vss nmos_lvt nfin=16 l=60n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ reference side
Nclamp_diode clampmirror clampmirror vdd vdd pmos_lvt nfin=32 l=40n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ wide, keeps the idle clamp output near vdd
Nclamp_load clampout clampmirror vdd vdd pmos_lvt nfin=32 l=40n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ matches Nclamp_diode
* Idle, the clamp output follows vtap7 and not vdd, so any drop across the load leaks
* rail ripple into the gate through the pull-up at 125 C.
Nclamp_pull gate clampout vdd vdd pmos_lvt nfin=224 l=60n asej=3.024e-13 adej=3.024e-13 psej=1.22e-05 pdej=1.22e-05 $ outruns the eighteen-unit amplifier sink, holds vreg within 20 mV of vtap7
* Cclamp makes the clamp output the clamp loop's dominant pole; without it the clamp
* loop rings at tt and ff. It grows with the clamp current for the same reason.
Cclamp clampout vdd {0.25p*cspread}

* pass device and compensation
Npass vreg gate vdd vdd pmos_lvt nfin=4200 l=60n asej=5.67e-12 adej=5.67e-12 psej=0.0002269 pdej=0.0002269 $ three times minimum length, deep weak inversion at the ring load for its output resistance
* Ccomp scales with the input gm, so the unity-gain frequency stays near 240 MHz at ss.
* A zero resistor in series would add margin, but its inner node starts at 0 V in the
* benches' runs from a partial initial state, and the model fits a pole pair.
Ccomp gate vreg {1.2p*cspread}
* Ccomp ties the gate to vreg, so at 20 MHz it draws the rail ripple out of the gate. Cff draws
* the same current from the mirror, which the mirror returns into the gate. Cff also covers
* the pass device's own gate-drain capacitance.
Cff mirror vss {1.5p*cspread}
Cdecap vreg vss {0.7p*cspread}
Nbleed vreg vbn vss vss nmos_lvt nfin=256 l=60n asej=3.456e-13 adej=3.456e-13 psej=1.392e-05 pdej=1.392e-05 $ minimum load, keeps the pass gm and the margin up in the lightest band

* shutdown
Ngate_off gate enable vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pass device off when disabled
Nvreg_off vreg enb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ discharges vreg when disabled

* wire load
Cw_enb enb vss {cwire}
Cw_calb calb vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_rsrc rsrc vss {cwire}
Cw_vbna vbna vss {cwire}
Cw_vbnb vbnb vss {cwire}
Cw_taila taila vss {cwire}
Cw_tailb tailb vss {cwire}
Cw_tailc tailc vss {cwire}
Cw_gate gate vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_clampout clampout vss {cwire}
Cw_clampmirror clampmirror vss {cwire}
Cw_vreg vreg vss {cwire}

.ends regulator
