uwb_pg pulse testbench, 100 MHz clock into a 50 ohm load
* Clock: 0 to vdd, 50 ps edges, 50 % duty, first rising edge at 1 ns.
* Load: R_L = 50 ohm at OUT. LD: a bondwire of 1.5 nH with 0.4 ohm, the skin-effect resistance at 4 GHz
* of about 1.5 mm of 25 um gold wire.
* Record: settle periods from the operating point, then 2 recorded periods, each from a clock edge's
* mid-swing crossing. No .ic and no uic, because X has no DC path and settles by itself.
* Trim: TRIM0..TRIM4 held at the code's bits. The code comes from the configuration's include
* (build/trim/NAME.spice, written from designs/uwb_pg.toml [trim]), so a deck run without it fails.

.param settle=5 recorded=2
.csparam tstop={(settle + recorded) * 10n + 1.5n}

VVDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
XDUT clk out ld vdd 0 trim0 trim1 trim2 trim3 trim4 uwb_pg
VTRIM0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTRIM4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
RL out 0 50
LBW ld bw 1.5n
RBW bw 0 0.4

* copy X to the top level, since the raw file keeps only top-level names
EX x 0 xdut.x 0 1

.control
set num_threads=1
tran 1p $&tstop 0 5p
write pulse.raw v(clk) v(out) v(x) i(vvdd)
.endc
.end
