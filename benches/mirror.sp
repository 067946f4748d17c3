mirror ratio testbench, both showcase mirrors fed a reference current, each output held at the reference's drain voltage
* Stimulus: 5 uA per um of reference width, 20 uA into the nmos mirror and 40 uA out of the pmos one.
* A unit-gain source copies each reference drain voltage to its outputs; zero-volt sources in series
* measure every current.

vdd vdd 0 {vdd}
vstep step 0 0

* nmos 1:1, current into the reference
ibias_small vdd refin_small 20u
vref_small refin_small ref_small 0
eout1_small out1in_small 0 ref_small 0 1
vout1_small out1in_small out1_small 0
xsmall ref_small out1_small 0 mirror_nmos_x1

* pmos 1:1:2, current out of the reference
vref_large ref_large refout_large 0
ibias_large refout_large 0 40u
eout1_large out1x_large 0 ref_large 0 1
vout1_large out1_large out1x_large 0
eout2_large out2x_large 0 ref_large 0 1
vout2_large out2_large out2x_large 0
xlarge ref_large out1_large out2_large vdd mirror_pmos_x1x2

.control
set num_threads=1
option reltol=1e-7 abstol=1e-15 vntol=1e-9
* take the operating point as a one-point dc, whose raw file has an axis of its own
dc vstep 0 0 1
write mirror.raw i(vref_small) i(vout1_small) v(ref_small) v(out1_small) i(vref_large) i(vout1_large) i(vout2_large) v(ref_large) v(out1_large) v(out2_large)
.endc
.end
