uwb_pg held-clock testbench, the clock held at 0 and at vdd
* Stimulus: CLK held by a dc source swept over two points, 0 and vdd.
* Load: R_L = 50 ohm at OUT; LD to ground through the bondwire of the pulse bench (1.5 nH, 0.4 ohm).

VVDD vdd 0 {vdd}
VCLK clk 0 0
XDUT clk out ld vdd 0 uwb_pg
RL out 0 50
LBW ld bw 1.5n
RBW bw 0 0.4

.dc vclk 0 {vdd} {vdd}

.control
set num_threads=1
run
write hold.raw v(clk) i(vvdd)
.endc
.end
