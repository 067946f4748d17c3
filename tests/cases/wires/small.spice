* uwb_pg in miniature, with wire resistance
.subckt uwb_pg CLK OUT LD VDD VSS
* shaping pair, the nmos with drain and source swapped
X1 x__label1xt0 gp VDD VDD sg13_lv_pmos w=4u l=0.13u
X2 VSS gn x__label1xt1 VSS sg13_lv_nmos
+ w=2u l=0.13u
* C_o, C_d and a dummy
X3 x__label1xt2 LD__label2xt0 cap_cmim l=8.1u w=8.1u
X4 X__label1xt3 LD__label2xt1 cap_cmim l=8.1u w=8.1u
X5 OUT__label3xt0 LD__label2xt2 cap_cmim l=8.1u w=8.1u
X6 OUT__label3xt1 LD__label2xt3 cap_cmim l=8.1u w=8.1u
X7 LD__label2xt4 LD__label2xt5 cap_cmim l=8.1u w=8.1u
* X, 0.5 ohm from the drains to x and 1 ohm from x to the tops
Rw0 x__label1xt0 x 1.0
Rw1 x__label1xt1 x 1.0
Rw2 x x__label1xt2 2.0
Rw3 x
+ x__label1xt3 2.0
* Y beside X, and a resistor from X to Y, none of them on X
Rw4 y y__label6xt0 0.1
Rw5 x__label1xt2 y__label6xt0 0.1
Rw6 xload x__label1xt3 0.1
* OUT, 0.2 ohm from the tops to the hub and 0.2 ohm on to OUT
Rw7 OUT__label3xt0 OUT__label3xn0 0.3
Rw8 OUT__label3xt1 OUT__label3xn0 0.6
Rw9 OUT__label3xn0 OUT 0.2
* LD, 0.25 ohm from the bottoms to the hub and 0.25 ohm on to LD
Rw10 LD__label2xt0 LD__label2xn0 1
Rw11 LD__label2xt1 LD__label2xn0 1
Rw12 LD__label2xt2 LD__label2xn0 1
Rw13 LD__label2xt3 LD__label2xn0 2
Rw14 LD__label2xt5 LD__label2xn0 2
Rw15 LD__label2xn0 LD 250m
* floating piece of LD
Rw16 LD__label2xt4 LD__label2xn1 5
Cw0 x OUT__label3xn0 1.2e-16
Cw1 LD VSS 3f
.ends uwb_pg
