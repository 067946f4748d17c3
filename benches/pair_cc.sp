pair_cc input-offset testbench, the three common-centroid showcase pairs on tail currents, drains held at vdd/2
* Stimulus: the differential input vid is swept from -25 to 25 mV, wide enough for random mismatch,
* about a 0.7 V common mode (0.7 V below vdd for pmos), half of it on
* each gate. Each tail carries 5 uA per um of the pair's total width, so every pair sits at one current density.

vcm cm 0 0.7
vid vid 0 0
vdd vdd 0 {vdd}

* small pair, 2 x 4 um
ega_small ga_small cm vid 0 0.5
egb_small gb_small cm vid 0 -0.5
vda_small da_small 0 {vdd/2}
vdb_small db_small 0 {vdd/2}
itail_small s_small 0 40u
xsmall da_small db_small ga_small gb_small s_small 0 pair_cc_w1_nf4

* large pair, 2 x 16 um
ega_large ga_large cm vid 0 0.5
egb_large gb_large cm vid 0 -0.5
vda_large da_large 0 {vdd/2}
vdb_large db_large 0 {vdd/2}
itail_large s_large 0 160u
xlarge da_large db_large ga_large gb_large s_large 0 pair_cc_w2_nf8

* small pmos pair, 2 x 4 um, on a tail from vdd, common mode 0.7 V below vdd
vcmp cmp 0 {vdd-0.7}
ega_pmos ga_pmos cmp vid 0 0.5
egb_pmos gb_pmos cmp vid 0 -0.5
vda_pmos da_pmos 0 {vdd/2}
vdb_pmos db_pmos 0 {vdd/2}
itail_pmos vdd s_pmos 40u
xpmos da_pmos db_pmos ga_pmos gb_pmos s_pmos vdd pair_cc_pmos_w1_nf4

.control
set num_threads=1
* tighten the solver, so that the current difference resolves a few uV of input
option reltol=1e-7 abstol=1e-15 vntol=1e-9
dc vid -25m 25m 0.05m
write pair_cc.raw v(ga_small) v(gb_small) v(da_small) v(db_small) i(vda_small) i(vdb_small) v(ga_large) v(gb_large) v(da_large) v(db_large) i(vda_large) i(vdb_large) v(ga_pmos) v(gb_pmos) v(da_pmos) v(db_pmos) i(vda_pmos) i(vdb_pmos)
.endc
.end
