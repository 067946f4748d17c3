uwb_pg energy testbench, 16 recorded periods of the 100 MHz train into a 50 ohm load
* Clock, load, bondwire and settling as in the pulse testbench; 16 periods are recorded after settling.
* The supply's charge is taken twice: ngspice's average of i(vvdd) between the first and the last
* recorded rising edge, written to energy16.meas, and the post script's integral of the raw file.

.param settle=5 recorded=16
.csparam tstop={(settle + recorded) * 10n + 1.5n}
.csparam half={vdd / 2}
.csparam first={settle + 1}
.csparam last={settle + recorded + 1}

VVDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
XDUT clk out ld vdd 0 uwb_pg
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
