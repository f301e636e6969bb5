* Oscillator supply regulator

.subckt regulator vctrl vtap vtap7 cal enable vreg vdd vss

* control inverters
Nenb_p enb enable vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ control inverter, minimum size
Nenb_n enb enable vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ control inverter, minimum size
Ncalb_p calb cal vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ control inverter, minimum size
Ncalb_n calb cal vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ control inverter, minimum size

* bias current
Nbias_en rtop enb vdd vdd pmos_lvt nfin=4 l=20n asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ enable switch, small drop
Rbias rtop vbn {7k*rspread}
Nbias vbn vbn vss vss nmos_lvt nfin=4 l=60n asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ diode of all tails
Nbias_off vbn enb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ holds tails off when disabled

* reference select
Nsela_pass vbna calb vbn vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ passes tail bias when cal low
Nsela_off vbna cal vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ turns the vctrl pair off
Nselb_pass vbnb cal vbn vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ passes tail bias when cal high
Nselb_off vbnb calb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ turns the vtap pair off

* error amplifier, vctrl pair
Ntaila taila vbna vss vss nmos_lvt nfin=8 l=60n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ tail, twice the bias
Nina_ref gate vctrl taila vss nmos_lvt nfin=32 l=60n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ input, weak inversion keeps the tail saturated at the window bottom
Nina_fb mirror vreg taila vss nmos_lvt nfin=32 l=60n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ input, weak inversion keeps the tail saturated at the window bottom

* error amplifier, vtap pair
Ntailb tailb vbnb vss vss nmos_lvt nfin=8 l=60n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ tail, twice the bias
Ninb_ref gate vtap tailb vss nmos_lvt nfin=32 l=60n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ matches the vctrl pair
Ninb_fb mirror vreg tailb vss nmos_lvt nfin=32 l=60n asej=4.32e-14 adej=4.32e-14 psej=1.828e-06 pdej=1.828e-06 $ matches the vctrl pair

* mirror load referred to vdd
Nload_diode mirror mirror vdd vdd pmos_lvt nfin=16 l=40n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mirror referred to vdd, so the pass gate follows the rail
Nload_out gate mirror vdd vdd pmos_lvt nfin=16 l=40n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ mirror referred to vdd, so the pass gate follows the rail

* clamp at vtap7
Ntailc tailc vbn vss vss nmos_lvt nfin=4 l=60n asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ clamp tail, equal to the bias
Nclamp_fb clampout vreg tailc vss nmos_lvt nfin=6 l=60n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ fewer fins, trips above vtap7
Nclamp_ref clampmirror vtap7 tailc vss nmos_lvt nfin=8 l=60n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ reference side
Nclamp_diode clampmirror clampmirror vdd vdd pmos_lvt nfin=8 l=40n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ clamp mirror
Nclamp_load clampout clampmirror vdd vdd pmos_lvt nfin=8 l=40n asej=1.08e-14 adej=1.08e-14 psej=5.32e-07 pdej=5.32e-07 $ clamp mirror
Nclamp_pull gate clampout vdd vdd pmos_lvt nfin=48 l=60n asej=6.48e-14 adej=6.48e-14 psej=2.692e-06 pdej=2.692e-06 $ outruns the amplifier sink, holds vreg within 20 mV of vtap7

* pass device and compensation
Npass vreg gate vdd vdd pmos_lvt nfin=1400 l=60n asej=1.89e-12 adej=1.89e-12 psej=7.57e-05 pdej=7.57e-05 $ three times minimum length, 80 mV dropout at 5 mA at ss
Ccomp gate vreg {0.3p*cspread}
Cdecap vreg vss {2p*cspread}
Nbleed vreg vbn vss vss nmos_lvt nfin=16 l=60n asej=2.16e-14 adej=2.16e-14 psej=9.64e-07 pdej=9.64e-07 $ minimum load, sinks the pass leakage at 125 C

* shutdown
Ngate_off gate enable vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pass device off when disabled
Nvreg_off vreg enb vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ discharges vreg when disabled

* wire load
Cw_enb enb vss {cwire}
Cw_calb calb vss {cwire}
Cw_rtop rtop vss {cwire}
Cw_vbn vbn vss {cwire}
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
