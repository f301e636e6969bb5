* Phase-frequency detector
.subckt pfd ref fdiv rst_n up upb dn dnb vdd vss

* A transistor line gets one threshold draw whatever its fins, so the devices
* that time the UP and DN edges are written as parallel 1-fin devices (m=),
* whose draw is sigma/sqrt(m).

* up flop, set on the reference edge
Nucp uclkb ref vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local clock complement
Nucn uclkb ref vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local clock complement
Numa umb uclkb umc vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the master while the clock is low, beats the keeper
Numn umc clear vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ set only while not cleared
Nump umb clear vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clears the master at once, four devices so the draw is sigma/2
Numip um umb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output
Numin um umb vss vss nmos_lvt nfin=1 l=20n m=2 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output, two devices drop it fast on clear
Numkp1 umb um umkp_1 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Numkp2 umkp_1 um vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Numkn1 umb um umkn_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Numkn2 umkn_1 um vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nusa qnu ref usc vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ takes the master on the rising edge, four devices as its threshold sets the output edge
Nusn usc um vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ passes only a set master, four devices in series with the clock device
Nusp qnu clear vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clears the output at once, four devices so the draw is sigma/2
Nusip uq qnu vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Nusin uq qnu vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Nuskp1 qnu uq uskp_1 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Nuskp2 uskp_1 uq vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nuskn1 qnu uq uskn_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Nuskn2 uskn_1 uq vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2

* down flop, set on the feedback edge
Ndcp dclkb fdiv vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local clock complement
Ndcn dclkb fdiv vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local clock complement
Ndma dmb dclkb dmc vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the master while the clock is low, beats the keeper
Ndmn dmc clear vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ set only while not cleared
Ndmp dmb clear vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clears the master at once, four devices so the draw is sigma/2
Ndmip dm dmb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output
Ndmin dm dmb vss vss nmos_lvt nfin=1 l=20n m=2 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output, two devices drop it fast on clear
Ndmkp1 dmb dm dmkp_1 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Ndmkp2 dmkp_1 dm vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Ndmkn1 dmb dm dmkn_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Ndmkn2 dmkn_1 dm vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Ndsa qnd fdiv dsc vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ takes the master on the rising edge, four devices as its threshold sets the output edge
Ndsn dsc dm vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ passes only a set master, four devices in series with the clock device
Ndsp qnd clear vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ clears the output at once, four devices so the draw is sigma/2
Ndsip dq qnd vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Ndsin dq qnd vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Ndskp1 qnd dq dskp_1 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Ndskp2 dskp_1 dq vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Ndskn1 qnd dq dskn_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Ndskn2 dskn_1 dq vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2

* reset when both are up, also held by rst_n
Nclear_a clear_g da clear_s vss nmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ both up, series pair
Nclear_b clear_s ua vss vss nmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ both up, series pair
Nclear_h clear_g hold vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ held by rst_n
Nclear_pa clear_p da vdd vdd pmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ pull-up, either flop down
Nclear_pb clear_p ua vdd vdd pmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ pull-up, either flop down
Nclear_ph clear_g hold clear_p vdd pmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ pull-up, not held

* clear buffer
* The flops clear within about 17 ps, and the pulse length is set here instead.
* Both flops share this buffer, so its delay and its draws move UP and DN alike.
Nclear_1p clear_1 clear_g vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulse length
Nclear_1n clear_1 clear_g vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulse length
Nclear_2p clear_2 clear_1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulse length
Nclear_2n clear_2 clear_1 vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ pulse length
Nclear_3p clear_3 clear_2 vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pulse length, taper
Nclear_3n clear_3 clear_2 vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pulse length, taper
Nclear_4p clear clear_3 vdd vdd pmos_lvt nfin=4 l=20n m=2 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ drives the 20 fins of the clear gates
Nclear_4n clear clear_3 vss vss nmos_lvt nfin=4 l=20n m=2 asej=5.4e-15 adej=5.4e-15 psej=3.16e-07 pdej=3.16e-07 $ drives the 20 fins of the clear gates

* rst_n taken on the reference edge that releases the divider, so the
* detector ignores that edge; hold is high at once when rst_n falls
Nhcp hclkb ref vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local clock complement
Nhcn hclkb ref vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ local clock complement
Nhma hmb hclkb hmc vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the master while the clock is low, beats the keeper
Nhmn hmc rst_n vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ set only while not cleared
Nhmp hmb rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ clears the master at once
Nhmip hm hmb vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output
Nhmin hm hmb vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ master output
Nhmkp1 hmb hm hmkp_1 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Nhmkp2 hmkp_1 hm vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nhmkn1 hmb hm hmkn_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Nhmkn2 hmkn_1 hm vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nhsa hold ref hsc vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ takes the master on the rising edge, beats the keeper
Nhsn hsc hm vss vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ passes only a set master
Nhsp hold rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ clears the output at once
Nhsip hq hold vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Nhsin hq hold vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ slave output
Nhskp1 hold hq hskp_1 vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Nhskp2 hskp_1 hq vdd vdd pmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2
Nhskn1 hold hq hskn_1 vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ keeper, two one-fin gates so that set and clear win
Nhskn2 hskn_1 hq vss vss nmos_lvt nfin=1 l=20n asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 2

* up outputs, three inverters against two and a pass gate
Ninv_uap ua qnu vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ first of the delay chain, also the reset feedback, four devices so the draw is sigma/2
Ninv_uan ua qnu vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ first of the delay chain, also the reset feedback, four devices so the draw is sigma/2
Ninv_ubp ub ua vdd vdd pmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ delay chain
Ninv_ubn ub ua vss vss nmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ delay chain
Ninv_ucp up ub vdd vdd pmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches
Ninv_ucn up ub vss vss nmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches
Ninv_udp ud qnu vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ complement path, four devices as in the first stage of the delay chain
Ninv_udn ud qnu vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ complement path, four devices as in the first stage of the delay chain
Nupn ud vdd ue vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pass gate in place of one inverter delay
Nupp ud vss ue vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pass gate in place of one inverter delay
Ninv_ufp upb ue vdd vdd pmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches
Ninv_ufn upb ue vss vss nmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches

* down outputs, the same
Ninv_dap da qnd vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ first of the delay chain, also the reset feedback, four devices so the draw is sigma/2
Ninv_dan da qnd vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ first of the delay chain, also the reset feedback, four devices so the draw is sigma/2
Ninv_dbp db da vdd vdd pmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ delay chain
Ninv_dbn db da vss vss nmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 psej=2.62e-07 pdej=2.62e-07 $ delay chain
Ninv_dcp dn db vdd vdd pmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches
Ninv_dcn dn db vss vss nmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches
Ninv_ddp dd qnd vdd vdd pmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ complement path, four devices as in the first stage of the delay chain
Ninv_ddn dd qnd vss vss nmos_lvt nfin=1 l=20n m=4 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ complement path, four devices as in the first stage of the delay chain
Ndnn dd vdd de vss nmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pass gate in place of one inverter delay
Ndnp dd vss de vdd pmos_lvt nfin=2 l=20n asej=2.7e-15 adej=2.7e-15 psej=2.08e-07 pdej=2.08e-07 $ pass gate in place of one inverter delay
Ninv_dfp dnb de vdd vdd pmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches
Ninv_dfn dnb de vss vss nmos_lvt nfin=6 l=20n asej=8.1e-15 adej=8.1e-15 psej=4.24e-07 pdej=4.24e-07 $ drives the pump switches

* wire loads
Cw1 qnu vss {cwire}
Cw2 qnd vss {cwire}
Cw3 hold vss {cwire}
Cw4 clear vss {cwire}
Cw5 ua vss {cwire}
Cw6 ub vss {cwire}
Cw7 ud vss {cwire}
Cw8 ue vss {cwire}
Cw9 da vss {cwire}
Cw10 db vss {cwire}
Cw11 dd vss {cwire}
Cw12 de vss {cwire}
Cw13 up vss {cwire}
Cw14 upb vss {cwire}
Cw15 dn vss {cwire}
Cw16 dnb vss {cwire}
Cw_uclkb uclkb vss {cwire}
Cw_umb umb vss {cwire}
Cw_um um vss {cwire}
Cw_uq uq vss {cwire}
Cw_dclkb dclkb vss {cwire}
Cw_dmb dmb vss {cwire}
Cw_dm dm vss {cwire}
Cw_dq dq vss {cwire}
Cw_hclkb hclkb vss {cwire}
Cw_hmb hmb vss {cwire}
Cw_hm hm vss {cwire}
Cw_hq hq vss {cwire}
Cw_clear_s clear_s vss {cwire}
Cw_clear_p clear_p vss {cwire}
Cw_clear_g clear_g vss {cwire}
Cw_clear_1 clear_1 vss {cwire}
Cw_clear_2 clear_2 vss {cwire}
Cw_clear_3 clear_3 vss {cwire}
.ends pfd
