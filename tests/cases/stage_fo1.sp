inv_2l stage delay at a fanout of one, two stages before it and two after
* Stimulus: a 40 ps pulse through two copies of the stage, as the chain bench's stage 3 sees it.

vdd vdd 0 {vdd}
vsrc src 0 pulse({vdd} 0 200p 40p 40p 2n 8n)
xd1 src a1 vdd 0 inv_2l
xd2 a1 a vdd 0 inv_2l
xdut a y vdd 0 inv_2l
xl1 y y1 vdd 0 inv_2l
xl2 y1 y2 vdd 0 inv_2l

.options reltol=1e-4
.tran 0.1p 4.2n 0 0.25p
.save v(a) v(y)
.end
