chain delay-stage matching testbench, one rising and one falling edge into IN, taps unloaded
* Stimulus: a 40 ps pulse through inv_2l, a copy of the chain's stage, so that IN, and so T0, carry a
* stage's own edges. The tail dummy loads T6 as each tap is loaded by the next stage.

vdd vdd 0 {vdd}
vsrc src 0 pulse({vdd} 0 200p 40p 40p 2n 8n)
xdrv src in vdd 0 inv_2l
xdut in t0 t1 t2 t3 t4 t5 t6 vdd 0 chain6_inv2l

.control
set num_threads=1
option reltol=1e-4
* record both edges finely enough for 0.1 ps crossings
tran 0.1p 4.2n 0 0.25p
write chain.raw v(in) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
