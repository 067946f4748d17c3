uwb_pg energy testbench, 16 recorded periods of the 100 MHz train into a 50 ohm load
* Clock, load, bondwire and settling as in the pulse testbench; 16 periods are recorded after settling.
* The supply's charge is taken twice: ngspice's average of i(vvdd) between the first and the last
* recorded rising edge, written to energy16.meas, and the post script's integral of the raw file.
* Trim: TRIM0..TRIM4 held at the code's bits. The code comes from the configuration's include
* (build/trim/NAME.spice, written from designs/uwb_pg.toml [trim]), so a deck run without it fails.

.param settle=5 recorded=16
.csparam tstop={(settle + recorded) * 10n + 1.5n}
.csparam half={vdd / 2}
.csparam first={settle + 1}
.csparam last={settle + recorded + 1}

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
write energy16.raw v(clk) v(out) v(x) i(vvdd)

* average the supply current over the recorded periods
meas tran t_first when v(clk)=$&half rise=$&first
meas tran t_last when v(clk)=$&half rise=$&last
meas tran iavg avg i(vvdd) from=$&t_first to=$&t_last
print t_first t_last iavg > energy16.meas
.endc
.end
