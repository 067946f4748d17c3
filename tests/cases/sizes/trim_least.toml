# Size case trim_least of uwb_pg: trim at 1 bit, switch and capacitor fingers at 0.5x. Written by `python -m sg13cells.sizing.size_cases --write` from designs/uwb_pg.toml; do not edit.

[supply]
vdd = 1.2

[buffer]
wn = 1.0
wp = 2.0
l = 0.13
nf = 2

[tap_buffer]
wn = 4.0
wp = 8.0
l = 0.13
nf = 1

[nand2]
wn = 10.0
wp = 5.0
l = 0.13

[nor2]
wn = 4.0
wp = 10.0
l = 0.13

[mp1]
w = 4.2
l = 0.13
nf = 5

[mp2]
w = 4.2
l = 0.13
nf = 13

[mn1]
w = 2.1
l = 0.13
nf = 14

[mn2]
w = 2.1
l = 0.13
nf = 7

[delay]
stages = 4
wn = 1.1
wp = 4.4
l = 0.13
nf = 1

[trim_load]
bits = 1
ws = 0.15
wc = 0.6
l = 0.13

[caps]
unit_um = 8.1
c_o_units = 10
c_d_units = 8
c_x_ff = 64.6
sigma_ps = 101.2
r_bw_ohm = 0.4

[trim]
extracted = 23
allowance = 7
extracted_r_lo = 0.808585
extracted_r_hi = 1.17403
extracted_target_ghz = 4.08096
extracted_fpeak_ghz = 4.09833
allowance_r_lo = 0.807639
allowance_r_hi = 1.18124
allowance_target_ghz = 4.07087
allowance_fpeak_ghz = 4.08861
