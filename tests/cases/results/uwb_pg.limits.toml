# Cut-down copy of the specification of uwb_pg for tests/test_results.py: 3 corners, 3 samples.
# Specification of uwb_pg, the impulse-radio UWB pulse generator at 1.2 V.
# Binding rows hold on the extracted layout at every corner, at 100 MHz pulse repetition rate.
# Figures are BENCH.NAME as the benches print them, in the unit named in each row.
# Corners: supply 1.2 V; MOS sections of cornerMOSlv, MIM sections of cornerCAP (bcs 0.9x, wcs 1.1x),
# resistor sections of cornerRES (wcs: high sheet resistance) with the slow MOS corners, bcs with the fast ones.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_wcs_hot"
process = "ss"
cap = "wcs"
res = "wcs"
vdd = 1.2
temp = 125

[[corner]]
name = "ff_bcs_cold"
process = "ff"
cap = "bcs"
res = "bcs"
vdd = 1.2
temp = -40

[[spec]]
name = "vpp"
cell = "uwb_pg"
figure = "pulse.vpp_mv"
min = 250
unit = "mV"
about = "peak-to-peak output across the 50 ohm load, one settled pulse of the 100 MHz train"

[[spec]]
name = "fpeak"
cell = "uwb_pg"
figure = "pulse.fpeak_ghz"
min = 3.1
max = 5.1
unit = "GHz"
about = "frequency of the peak of one settled pulse's spectrum"

[[spec]]
name = "bw10"
cell = "uwb_pg"
figure = "pulse.bw10_mhz"
min = 500
unit = "MHz"
about = "contiguous band around the spectral peak within 10 dB of it"

[[spec]]
name = "energy"
cell = "uwb_pg"
figure = "pulse.energy_pj"
max = 4.7
unit = "pJ"
about = "charge drawn from the 1.2 V supply over the recorded settled periods, times 1.2 V, per pulse; tied at tt to a 16-pulse record"

[[spec]]
name = "idd_hold_high"
cell = "uwb_pg"
figure = "hold.idd_high_ua"
max = 2
unit = "uA"
about = "supply current with the clock held at 1"

[[spec]]
name = "idd_hold_low"
cell = "uwb_pg"
figure = "hold.idd_low_ua"
max = 2
unit = "uA"
about = "supply current with the clock held at 0"

[[spec]]
name = "fpeak_spread"
cell = "uwb_pg"
figure = "pulse_short.fpeak_ghz"
samples = 3
statistic = "sigma/mean"
max = 0.05
about = "spread of the spectral peak over fixed-seed mismatch samples"

[[spec]]
name = "inband_energy"
cell = "uwb_pg"
figure = "pulse.inband_pct"
min = 70
unit = "%"
stretch = true
about = "share of one pulse's energy inside 3.1-5.1 GHz"

[[spec]]
name = "energy_at_1mhz"
cell = "uwb_pg"
figure = "prr.energy_dev_1mhz_pct"
max = 20
unit = "%"
stretch = true
about = "energy per pulse at 1 MHz PRR against its 100 MHz value, absolute difference"

[[spec]]
name = "energy_at_200mhz"
cell = "uwb_pg"
figure = "prr.energy_dev_200mhz_pct"
max = 20
unit = "%"
stretch = true
about = "energy per pulse at 200 MHz PRR against its 100 MHz value, absolute difference"

[[spec]]
name = "fcc_outdoor"
cell = "uwb_pg"
figure = "pulse.fcc_margin_db"
min = 0
unit = "dB"
stretch = true
about = "least margin of single-pulse spectral density x PRR under the FCC outdoor mask, 0 dBi antenna"

[[spec]]
name = "fpeak_supply"
cell = "uwb_pg"
figure = "pulse_short.fpeak_ghz"
min = 3.1
max = 5.1
unit = "GHz"
stretch = true
at = {vdd = [1.08, 1.32]}
about = "spectral peak with the supply 10 % low and high"
