chain edges: ideal taps of an inverting chain of four stages
* Every ramp takes 20 ps across 0..1.2 V, so each net crosses 0.6 V 10 ps after its ramp starts.
* in crosses at 1010 and 3010 ps; stage delays are 40, 60, 41, 58.5 ps after the rising edge
* and 61, 39.5, 60, 40 ps after the falling one.

* input
vin in 0 pwl(0 0 1000p 0 1020p 1.2 3000p 1.2 3020p 0)
rin in 0 1k

* dummy stage
vt0 t0 0 pwl(0 1.2 1030p 1.2 1050p 0 3030p 0 3050p 1.2)
rt0 t0 0 1k

* matched stages
vt1 t1 0 pwl(0 0 1070p 0 1090p 1.2 3091p 1.2 3111p 0)
rt1 t1 0 1k
vt2 t2 0 pwl(0 1.2 1130p 1.2 1150p 0 3130.5p 0 3150.5p 1.2)
rt2 t2 0 1k
vt3 t3 0 pwl(0 0 1171p 0 1191p 1.2 3190.5p 1.2 3210.5p 0)
rt3 t3 0 1k
vt4 t4 0 pwl(0 1.2 1229.5p 1.2 1249.5p 0 3230.5p 0 3250.5p 1.2)
rt4 t4 0 1k

.control
set num_threads=1
tran 1p 4n
write chain.raw v(in) v(t0) v(t1) v(t2) v(t3) v(t4)
.endc
.end
