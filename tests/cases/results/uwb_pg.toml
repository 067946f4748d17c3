# The own rows of signoff/uwb_pg.toml for tests/test_results.py, at 3 samples
[[spec]]
name = "fall_ratio"
cell = "uwb_pg"
figure = "pulse.fall_ratio"
max = 0.1
about = "output peak-to-peak in the half period after the falling clock edge, over vpp"

[[spec]]
name = "fall_ratio_samples"
cell = "uwb_pg"
figure = "pulse_short.fall_ratio"
samples = 3
max = 0.1
about = "the same in each mismatch sample"

# X settled before the record, at every corner and every mismatch sample
[[spec]]
name = "x_drift"
cell = "uwb_pg"
figure = "pulse.x_drift_mv"
max = 5
unit = "mV"
about = "change of X over the last recorded period"

[[spec]]
name = "x_drift_samples"
cell = "uwb_pg"
figure = "pulse_short.x_drift_mv"
samples = 3
max = 5
unit = "mV"
about = "the same in each mismatch sample"

# FFT against a direct Fourier integral on ngspice's own time points
[[spec]]
name = "fourier_dev"
cell = "uwb_pg"
figure = "pulse.fourier_dev_db"
max = 0.1
unit = "dB"
about = "largest difference at the spectral peak and both bw10 edges"

# Energy cross-checks of the 16-pulse record
[[spec]]
name = "energy_crosscheck"
cell = "uwb_pg"
figure = "energy16.crosscheck_pct"
max = 1
unit = "%"
corners = ["tt"]
reason = "a check of the energy measurement itself, which no corner bears on; the energy row holds at every corner"
about = "numpy integral of the supply current against ngspice's .meas avg x time, 16 periods"

[[spec]]
name = "energy_record"
cell = "uwb_pg"
figure = "energy16.record_pct"
max = 1
unit = "%"
corners = ["tt"]
reason = "ties the 2-period record of the pulse testbench to 16 periods at the nominal corner, as the energy row says"
about = "energy per pulse of the last 2 periods against all 16"

