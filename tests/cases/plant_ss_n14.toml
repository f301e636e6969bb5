# Plant of divide by 14 at ss, written by skirl/modelbench.py from this run's block runs

[supply]
vdd_v = 0.665

[filter]
r_ohm = 3360
c1_f = 8.40001e-11
c2_f = 1.2e-12

[regulator]
gain = 0.976877
f0_hz = 4.11033e+08
q = 0.63736

[pump]
unit_current_a = 8.78428e-07
up_dn_ratio = 0.997895

[divider]
delay_s = 7.34345e-11
first_edge_latency_s = 1.60588e-09

[detector]
reset_time_s = 3e-11

[precharge]
time_constant_s = 4e-08
error_v = 0.00481308

[[band]]
band = 0
vreg_v = [0.406155, 0.453026, 0.499146]
frequency_hz = [4.03562e+09, 5.11207e+09, 6.15411e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.406155, 0.453026, 0.499146]

[[band]]
band = 1
vreg_v = [0.406322, 0.453193, 0.499313]
frequency_hz = [3.10616e+09, 3.93469e+09, 4.73673e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.406322, 0.453193, 0.499313]

[[band]]
band = 2
vreg_v = [0.40655, 0.453421, 0.49954]
frequency_hz = [2.47784e+09, 3.13878e+09, 3.77858e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.40655, 0.453421, 0.49954]

[[band]]
band = 3
vreg_v = [0.406774, 0.453645, 0.499764]
frequency_hz = [2.06776e+09, 2.61931e+09, 3.15322e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.406774, 0.453645, 0.499764]

[[band]]
band = 4
vreg_v = [0.407016, 0.453887, 0.500006]
frequency_hz = [1.75234e+09, 2.21975e+09, 2.67223e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.407016, 0.453887, 0.500006]

[[band]]
band = 5
vreg_v = [0.407209, 0.45408, 0.5002]
frequency_hz = [1.53813e+09, 1.94841e+09, 2.34557e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.407209, 0.45408, 0.5002]

[[band]]
band = 6
vreg_v = [0.407388, 0.454259, 0.500379]
frequency_hz = [1.35871e+09, 1.72113e+09, 2.07197e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.407388, 0.454259, 0.500379]

[[band]]
band = 7
vreg_v = [0.407534, 0.454405, 0.500525]
frequency_hz = [1.2236e+09, 1.54998e+09, 1.86593e+09]
regulator_in_v = [0.40698, 0.45486, 0.50274]
regulator_out_v = [0.407534, 0.454405, 0.500525]
