uwb_pg held-clock testbench, the clock held at 0 and at vdd
* Stimulus: CLK held by a dc source swept over two points, 0 and vdd.
* Load: R_L = 50 ohm at OUT; LD to ground through the bondwire of the pulse bench (1.5 nH, 0.4 ohm).
* Trim: TRIM0..TRIM4 held at the code's bits. The code comes from the configuration's include
* (build/trim/NAME.spice, written from designs/uwb_pg.toml [trim]), so a deck run without it fails.

VVDD vdd 0 {vdd}
VCLK clk 0 0
XDUT clk out ld vdd 0 trim0 trim1 trim2 trim3 trim4 uwb_pg
VTRIM0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTRIM4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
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
