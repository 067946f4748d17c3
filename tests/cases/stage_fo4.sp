inv_2l stage delay at a fanout of four, its driver loaded the same way
* Stimulus: a 40 ps pulse through one copy of the stage, then a driver at fanout four, so the stage
* under test sees an edge of its own fanout.

vdd vdd 0 {vdd}
vsrc src 0 pulse({vdd} 0 200p 40p 40p 2n 8n)
xd1 src a1 vdd 0 inv_2l
xd2 a1 a vdd 0 inv_2l
xd2l1 a n1 vdd 0 inv_2l
xd2l2 a n2 vdd 0 inv_2l
xd2l3 a n3 vdd 0 inv_2l
xdut a y vdd 0 inv_2l
xl1 y y1 vdd 0 inv_2l
xl2 y y2 vdd 0 inv_2l
xl3 y y3 vdd 0 inv_2l
xl4 y y4 vdd 0 inv_2l

.options reltol=1e-4
.tran 0.1p 4.2n 0 0.25p
.save v(a) v(y)
.end
