# a cut-down uwb_pg design file for the size survey's tests
[supply]
vdd = 1.2

[buffer]
wn = 0.33
wp = 2.0
l = 0.13
nf = 1

[mp1]
w = 4.2
l = 0.15
nf = 5

[delay]
stages = 4
wn = 1.1
wp = 4.4
l = 0.13
nf = 2

[trim_load]
bits = 1
ws = 0.2
wc = 1.2
l = 0.13

[caps]
unit_um = 8.1
c_o_units = 2
c_d_units = 8
c_x_ff = 64.6
sigma_ps = 101.2
r_bw_ohm = 0.4

[trim]
extracted = 24
allowance = 7
