# Plant of divide by 12 at ff, written by skirl/modelbench.py from this run's block runs

[supply]
vdd_v = 0.735

[filter]
r_ohm = 2240
c1_f = 5.60001e-11
c2_f = 8e-13

[regulator]
gain = 0.996254
f0_hz = 1.03464e+09
q = 0.664169

[pump]
unit_current_a = 1.45254e-06
up_dn_ratio = 1.00084

[divider]
delay_s = 3.53297e-11
first_edge_latency_s = 1.56784e-09

[detector]
reset_time_s = 3e-11

[precharge]
time_constant_s = 4e-08
error_v = 0.00250493

[[band]]
band = 0
vreg_v = [0.449126, 0.501793, 0.554418]
frequency_hz = [7.15024e+09, 9.68109e+09, 1.20695e+10]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.449126, 0.501793, 0.554418]

[[band]]
band = 1
vreg_v = [0.449192, 0.50186, 0.554484]
frequency_hz = [6.08995e+09, 8.24552e+09, 1.02797e+10]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.449192, 0.50186, 0.554484]

[[band]]
band = 2
vreg_v = [0.449262, 0.50193, 0.554554]
frequency_hz = [5.24786e+09, 7.10536e+09, 8.8583e+09]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.449262, 0.50193, 0.554554]

[[band]]
band = 3
vreg_v = [0.449324, 0.501992, 0.554616]
frequency_hz = [4.6358e+09, 6.27665e+09, 7.82515e+09]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.449324, 0.501992, 0.554616]

[[band]]
band = 4
vreg_v = [0.449385, 0.502053, 0.554677]
frequency_hz = [4.09904e+09, 5.54992e+09, 6.91912e+09]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.449385, 0.502053, 0.554677]

[[band]]
band = 5
vreg_v = [0.449432, 0.5021, 0.554725]
frequency_hz = [3.71407e+09, 5.02868e+09, 6.26929e+09]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.449432, 0.5021, 0.554725]

[[band]]
band = 6
vreg_v = [0.449474, 0.502142, 0.554766]
frequency_hz = [3.37725e+09, 4.57264e+09, 5.70075e+09]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.449474, 0.502142, 0.554766]

[[band]]
band = 7
vreg_v = [0.44951, 0.502178, 0.554802]
frequency_hz = [3.11081e+09, 4.2119e+09, 5.251e+09]
regulator_in_v = [0.44982, 0.50274, 0.55566]
regulator_out_v = [0.44951, 0.502178, 0.554802]
