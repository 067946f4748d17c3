pair offset by servo, the small pair's input driven until its drain currents are equal
* Stimulus: the same tail, common mode and drain voltage as the pair_id bench. A behavioural source
* turns the drain-current difference into the differential input with a gain of 1e7 V/A, so the loop
* settles within a few nV of the balance point, found without a sweep.

vcm cm 0 0.7
vdd vdd 0 {vdd}
bvid vid 0 v = 1e7 * (i(vda_small) - i(vdb_small))
ega_small ga_small cm vid 0 0.5
egb_small gb_small cm vid 0 -0.5
vda_small da_small 0 {vdd/2}
vdb_small db_small 0 {vdd/2}
itail_small s_small 0 40u
xsmall da_small db_small ga_small gb_small s_small 0 pair_id_w1_nf4

.options reltol=1e-7 abstol=1e-15 vntol=1e-9
.dc itail_small 40u 40u 1u
.save v(ga_small) v(gb_small) i(vda_small) i(vdb_small)
.end
