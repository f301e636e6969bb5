# Plant of divide by 14 at ff, written by skirl/modelbench.py from this run's block runs

[supply]
vdd_v = 0.735

[filter]
r_ohm = 2240
c1_f = 5.60001e-11
c2_f = 8e-13

[regulator]
gain = 0.995902
f0_hz = 1.05359e+09
q = 0.654744

[pump]
unit_current_a = 1.45395e-06
up_dn_ratio = 1.00061

[divider]
delay_s = 3.53297e-11
first_edge_latency_s = 1.56784e-09

[detector]
reset_time_s = 3e-11

[precharge]
time_constant_s = 4e-08
error_v = 0.00250634

[[band]]
band = 0
vreg_v = [0.396461, 0.44915, 0.501821, 0.55445]
frequency_hz = [4.63699e+09, 7.15126e+09, 9.68227e+09, 1.20708e+10]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396461, 0.44915, 0.501821, 0.55445]

[[band]]
band = 1
vreg_v = [0.396526, 0.449215, 0.501885, 0.554514]
frequency_hz = [3.9494e+09, 6.09085e+09, 8.24656e+09, 1.02809e+10]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396526, 0.449215, 0.501885, 0.554514]

[[band]]
band = 2
vreg_v = [0.396594, 0.449283, 0.501954, 0.554582]
frequency_hz = [3.40328e+09, 5.2486e+09, 7.10622e+09, 8.85928e+09]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396594, 0.449283, 0.501954, 0.554582]

[[band]]
band = 3
vreg_v = [0.396654, 0.449342, 0.502013, 0.554642]
frequency_hz = [3.00633e+09, 4.63641e+09, 6.27736e+09, 7.82595e+09]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396654, 0.449342, 0.502013, 0.554642]

[[band]]
band = 4
vreg_v = [0.396713, 0.449402, 0.502072, 0.554701]
frequency_hz = [2.65821e+09, 4.09954e+09, 5.55047e+09, 6.91974e+09]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396713, 0.449402, 0.502072, 0.554701]

[[band]]
band = 5
vreg_v = [0.396759, 0.449448, 0.502119, 0.554747]
frequency_hz = [2.40856e+09, 3.71452e+09, 5.02919e+09, 6.26986e+09]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396759, 0.449448, 0.502119, 0.554747]

[[band]]
band = 6
vreg_v = [0.396799, 0.449488, 0.502159, 0.554787]
frequency_hz = [2.19011e+09, 3.37762e+09, 4.57305e+09, 5.70119e+09]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396799, 0.449488, 0.502159, 0.554787]

[[band]]
band = 7
vreg_v = [0.396834, 0.449523, 0.502194, 0.554823]
frequency_hz = [2.01732e+09, 3.11116e+09, 4.21228e+09, 5.25142e+09]
regulator_in_v = [0.3969, 0.44982, 0.50274, 0.55566]
regulator_out_v = [0.396834, 0.449523, 0.502194, 0.554823]
