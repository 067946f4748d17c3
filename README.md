# sg13cells

`sg13cells` draws matched analog layout primitives for IHP SG13G2: transistors, inverters, NAND2 and
NOR2 gates, guard rings, chains of matched delay stages, interdigitated and common-centroid
differential pairs, current mirrors, and common-centroid arrays of MIM capacitors. You call a generator with the sizes you
want and get a cell that holds its laygo2 layout, its ports and a schematic netlist written from the
intended connectivity. The layouts are drawn on the project's own templates and grids for
sg13_lv_nmos, sg13_lv_pmos and cap_cmim, with no kit PCell, and are written to GDS through klayout.db. From the
library the project builds `uwb_pg`, a 1.2 V impulse-radio UWB pulse generator (`doc/uwb_pg.md`, sized
in `doc/sizing.md`). Its layout is drawn from the library's cells, and `signoff run signoff/uwb_pg.toml`
judges every row of its specification on the extracted layout. A static 5-bit delay trim (pins
TRIM0..TRIM4) holds one stored code for that netlist and one for the allowance netlist, which
`signoff run signoff/uwb_pg_allowance.toml` judges (`make calibrate` chooses them). Its symbol, LEF,
Verilog-A model and datasheet are not made yet, and the charge-pump PLL (`pll_core`) is not built yet
(`signoff/pending`).

```python
from sg13cells.primitives import delay_chain, mirror, mos, pair_common_centroid, ptap_ring

chain = delay_chain.make(6, wn=0.3, wp=0.6, l=0.26, name="chain6_inv2l")
chain.write_gds("build/gds/chain6_inv2l.gds")
chain.write_netlist("build/netlists/chain6_inv2l.spice")

guarded = ptap_ring.surround(mos.make("nmos", w=1.0, l=0.13, nf=2, bulk="VSS"), "VSS", name="nmos_ptap_ring")
pair = pair_common_centroid.make("nmos", w=1.0, l=0.26, nf=4, name="pair_cc_w1_nf4")
sources = mirror.make("pmos", w=2.0, l=1.0, nf=4, ratios=(1, 2), name="mirror_pmos_x1x2")
```

Sizes are in um and must lie on the 5 nm grid and inside the models' range (L 0.13 to 10 um, W 0.15
to 10 um a finger). A size that doesn't raises a ValueError naming the parameter. `doc/primitives.md`
describes the guard rings, the delay chain, the pairs, the mirrors and the MIM arrays, with their benches and
results.

## Set-up

You need the kit at `$PDK_ROOT/ihp-sg13g2` and these tools on PATH: `signoff` (the project's sign-off),
`klayout`, `magic`, `netgen`, `ngspice`, `openvaf` and `xschem`. Then run:

    make        # venv, every showcase cell's GDS and netlist, signoff run, verdicts printed
    make test   # what CI runs: pytest, make ring-check, signoff run, then signoff/pending

`.ci/run` checks the tools and installs the rest (Debian python3-venv, make and patch, and the venv
from PyPI) before it calls `make test`. Each stage of `make test` prints its wall time on stderr as one
line (`stage NAME: N s`). `.ci/run` adds `stage install` and, at its end, `stage total`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is on `signoff/pending`, which is not a sign-off. `make signoff` prints `signoff/pending`
after the verdicts. Its rows also hold every part of the specification that is not built yet (the
views, the repetition-rate testbench and the PLL), so the list
is not empty after a PASS. A stretch row that is missed stands there with its figures, because signoff
only notes it.

### What signoff writes

Each `signoff run signoff/NAME.toml` empties and then fills `build/signoff/NAME/`:

| path | contents |
|---|---|
| `report.json` | the verdict, every check with its items and seconds, and the run's figures (each cell's area, each row's worst value) |
| `spec/values.csv` | every value that a row judged, a line for each row and corner or sample (`row,where,value,unit,netlist`) |
| `spec/table.md` | each row with its limit, worst value and corner, least, greatest and status |
| `spec/BENCH/RUN/` | each ngspice run's deck (`run.sp`), netlist, log, waveform and the post script's output |
| `cells/CELL/` | each cell's extraction and lvs |
| `drc/`, `faults/FAULT/` | the DRC decks' logs and reports, each planted fault's patch, build and run |

`signoff/uwb_pg_allowance.toml` judges the same layout on the allowance netlist of `make allowance`
into `build/signoff/uwb_pg_allowance/`, and `signoff/uwb_pg_sizes.toml` judges the 16 size cases of
`make gds` by drc, lvs and extraction into `build/signoff/uwb_pg_sizes/`. `signoff sim signoff/NAME.toml BENCH` runs one testbench alone
into `build/signoff/NAME.sim.BENCH/`, and `signoff extract signoff/NAME.toml CELL` writes one extracted
netlist. The study targets below use both.

## Targets

| target | what it makes |
|---|---|
| `make gds` | build/gds/CELL.gds and build/netlists/CELL.spice for every showcase cell (`python -m sg13cells build --out build`), and `uwb_pg`'s layout and netlist from `designs/uwb_pg.toml` (`python -m sg13cells.blocks.uwb_pg --gds --netlist`), then build/trim/NAME.spice, the `.param code` of each `uwb_pg` configuration from the design file's `[trim]` (`python -m sg13cells.sizing.trim_codes`), and each size case of `tests/cases/sizes` as `uwb_pg_CASE` under `build/size_cases` (`python -m sg13cells.sizing.size_cases --build`), which `signoff/uwb_pg_sizes.toml` judges |
| `make png` | build/png/CELL.png, each cell drawn with the kit's layer view at its own aspect ratio, with a scale bar (`scripts/png.py`); it writes no tracked file |
| `make doc-png` | `doc/uwb_pg_layout.png`, `uwb_pg` with its parts labelled from the generator's placement, and `doc/uwb_pg_layout.sha256`, the hash of the layout it shows (`scripts/doc_png.py`). `tests/test_doc_picture.py` fails when the sources draw another layout; then run `make doc-png` and commit both files |
| `make ring-check` | the guard-ring continuity check on every ringed showcase cell and on `uwb_pg` (`python -m sg13cells.checks.ring`) |
| `make signoff` | `signoff run` for each configuration in `signoff/`, then `signoff/pending` |
| `make netlist` | `netlists/uwb_pg.spice` from `designs/uwb_pg.toml` |
| `make sizing` | C_d, C_o and the delay stage of `uwb_pg` into `designs/uwb_pg.toml` and the tables of `doc/sizing.md`, then the netlist (about 90 ngspice runs, `WORKERS=4` at a time; `LAYOUT_RATIO` aims the schematic by the layout's fpeak over the schematic's) |
| `make settling` | X's change a period over 16 settling periods at every corner, sample and supply of the testbenches on the extracted layout, and the least settling count, into `doc/uwb_pg.md` (61 ngspice runs through `signoff sim`) |
| `make crossings` | `pulse_short` and `hold` at the crossings of the corners (ss cold, ff hot at 1.08 V, each MOS corner against the opposite passives) on the extracted layout, judged against every row they print, into `doc/uwb_pg.md` (8 ngspice runs) |
| `make extract` | `uwb_pg` extracted with wire resistance by `signoff extract` into `build/extracted/uwb_pg.spice` |
| `make allowance` | `build/extracted/uwb_pg_allowance.spice`, the extraction of `make extract` with `pre_layout=1` on every MOS, which `signoff/uwb_pg_allowance.toml` simulates (`python -m sg13cells.sizing.allowance_netlist`) |
| `make calibrate` | the trim code of the extracted and the allowance netlist, the code whose tt fpeak is nearest the target that the ss_wcs_hot and ff_bcs_cold fpeak ratios set, into `designs/uwb_pg.toml` (`[trim]`), and the tt sweep and the held-clock current at ff_bcs_hot over every code into `doc/uwb_pg.md` (`python -m sg13cells.sizing.calibrate`; 100 to 108 ngspice runs through `signoff sim`, not part of CI) |
| `make drivers` | round 2's changes of the shaping gates and devices, each on the schematic at tt and ss_bcs_hot with the trim at `DRIVERS_CODE` (24), into `doc/sizing.md` (`python -m sg13cells.sizing.drivers`; 20 ngspice runs) |
| `make wires` | `uwb_pg` extracted with wire resistance by `signoff extract`, then the wire resistance of X, OUT and LD (`python -m sg13cells.measure.wires`) |
| `make mc400` | `pulse_short` over 400 fixed-seed mismatch samples at tt on the extracted layout through `signoff sim`, then the spread of fpeak, vpp, x_drift and fall_ratio and the histogram `doc/mc400_fpeak.png` into `doc/uwb_pg.md` (`python -m sg13cells.measure.mc`; 414 ngspice runs, not part of CI) |
| `make results` | the corner table, each row's worst corner and margin, the 40 samples and the stretch rows of the last `signoff run` of `signoff/uwb_pg.toml` and of `signoff/uwb_pg_allowance.toml`, read from `build/signoff/uwb_pg` and `build/signoff/uwb_pg_allowance`, into `doc/uwb_pg.md` (`python -m sg13cells.measure.results`; it runs nothing itself) |
| `make stage-faults` | each stage of the delay line at twice its length in turn, by the planted fault's patch with its index moved, in copies of the sources: drc and lvs of each copy, then `pulse` at the 7 corners on its extracted layout, judged against the locked rows, into `doc/uwb_pg.md` (`python -m sg13cells.sizing.stage_faults`; 7 copies of 7 ngspice runs, not part of CI) |
| `make sizes` | every size of `designs/uwb_pg.toml` changed alone (widths at 0.8 and 1.2 times on the 5 nm grid, lengths at 0.15 and 0.2 um, fingers and trim bits by one, MIM units by two), each case built under `build/sizes` and judged by drc and lvs, into `doc/uwb_pg.md` (`python -m sg13cells.sizing.sizes`; about 70 cases, `SIZES_WORKERS=3` at a time on one core each, not part of CI) |
| `make pre-layout` | the `pulse` decks that `signoff sim` writes for the schematic at tt and the extracted layout at tt and ss_wcs_hot, rerun with every device's `pre_layout` at 0 and at 1, into `doc/uwb_pg.md` (`python -m sg13cells.sizing.pre_layout`) |
| `make allowance-probes` | the kit's `pre_layout` allowance on one device, one delay stage into each tap buffer, the schematic with each buffer and with the layout's junction areas, and the extracted gate capacitance, into `doc/uwb_pg.md` (`python -m sg13cells.sizing.allowance`) |
| `make step-trials` | the tt `pulse` run on one core (`STEP_CORE`), extracted against schematic, and the extracted deck with other maximum steps, error control and KLU, into the README's Measured times (`python -m sg13cells.sizing.steps`) |

## Measured times

The budgets are those of the plan (section 9) for a machine of 2 cores, and the runs were made on this
machine, whose `nproc` gives 8. A CI run on 2 cores is taken with `taskset -c 0,1`. The 2-core times
of the same stage vary from run to run (pytest took 109 to 143 s in the 2-core CI runs of commits
ae48a7f, e72b205 and d6227ee).

| step | cores | wall time | budget | run |
|---|---|---|---|---|
| `.ci/run`, clean clone, empty HOME | 2 | 23 min 19 s | 55 min | commit 94bc2b2 |
| install (apt check, venv from PyPI) | 2 | 29.6 s | 2 min | the same run |
| pytest, 1306 tests and 3 expected failures | 2 | 2 min 21 s | 4 min | the same run |
| `make gds` and `make ring-check` | 2 | 3.8 s | 1 min | the same run |
| `signoff run signoff/primitives.toml` | 2 | 52 s | 3 min | the same run |
| `signoff run signoff/uwb_pg.toml` with its faults | 2 | 19 min 33 s | 24 min | the same run |
| the same with 7 settling periods in the testbenches | 2 | 32 min 5 s | 30 min then, missed | commit e72b205 |
| `make sizing` | 4, shared | 7 min 19 s | | commit 7c86604 |
| `make settling` (its two `signoff sim` runs) | 6, beside a 2-core CI run | 15 min 6 s | | commit ae48a7f |
| `make crossings` | 6 | 48.9 s | | commit 5c4574b |
| `make mc400` | 8, shared | 29 min 13 s | | commit 430eca5 |
| `make stage-faults WORKERS=4` | 4, shared | 10 min 8 s | | commit 70ee1e0 |
| `make pre-layout WORKERS=4` | 4, shared | 2 min 1 s | | commit 70ee1e0 |
| `make allowance-probes WORKERS=2` | 2, shared | about 45 s | | commit a54e87e |
| `make step-trials` | 1, shared | 2 min 43 s | | commit c0b8982 |
| `signoff run signoff/uwb_pg_sizes.toml` (16 size cases: drc, lvs, pex) | 2 (`taskset -c 6,7`), beside other jobs | 61 s | | the sources of 3ff54ed with the size-range repairs, committed next |
| `make sizes` (70 single changes) | 4 (`taskset -c 2-5`), beside other jobs | about 6 min | | the same sources |

Inside `signoff run signoff/uwb_pg.toml` of that run, its `report.json` gives drc 7.9 s, lvs 0.8 s,
pex 3.3 s, spec 946.2 s (15 min 46 s) and faults 226.1 s (3 min 46 s). The 2-core run of commit
c35f99d, with other jobs on the other cores, took 22 min 29 s for this stage and 26 min 1 s in all. The testbenches keep 5 settling periods, because with 7 the uwb_pg stage went past its
budget (`doc/uwb_pg.md`, Settling of X).

`make step-trials` times the tt `pulse` run on one core, extracted against schematic, and tries the
cuts of the plan's section 9 on the extracted deck. The extracted run costs more than the plan's 4
times the schematic's. The larger maximum steps lose vpp, so none is taken. KLU gives the same figures
in about half the time, and it is left to the budget work of the allowance configuration.

<!-- generated by `python -m sg13cells.sizing.steps`; do not edit between these lines -->
Time-step trials of the `pulse` testbench at tt, from `python -m sg13cells.sizing.steps --core 6 --note
'other jobs shared the machine' --doc README.md` on the sources of c0b8982, 2026-12-23, signoff 1.6c.
Every run was pinned to core 6 of 8 (`taskset -c 6`), one after another, with ngspice on one thread.
Other jobs shared the machine. The load average was 7.2 at the start and 9.1 at the end. Each time is the
wall time of ngspice alone, from its start to its exit, because the budgets count wall time. Each vpp
change is against the extracted deck as written.

| variant | ngspice wall time (s) | vpp (mV) | fpeak (GHz) | bw10 (MHz) | energy (pJ) | fourier_dev (dB) | vpp change (%) |
|---|---|---|---|---|---|---|---|
| extracted, as written, maximum step 5p | 38.6 | 499.189 | 4.014 | 2852 | 2.3787 | 0.02159 | +0.00 |
| extracted, maximum step 20p | 10.5 | 487.399 | 3.9958 | 2817.3 | 2.3673 | 0.3356 | -2.36 |
| extracted, maximum step 50p | 7.2 | 435.594 | 3.9732 | 2789.9 | 2.3224 | 0.9184 | -12.74 |
| extracted, trtol 1, reltol 1e-4, maximum step 50p | 21.0 | 497.517 | 4.0135 | 2850.9 | 2.3776 | 0.05126 | -0.33 |
| extracted, `.options klu`, maximum step 5p | 19.7 | 499.189 | 4.014 | 2852 | 2.3787 | 0.02159 | +0.00 |
| schematic, as written, maximum step 5p | 8.1 | 464.973 | 3.6004 | 2585.9 | 2.9428 | 0.01724 |  |

The extracted deck as written took 4.78 times as long as the schematic's (38.6 s against 8.1 s). The
whole `signoff sim` commands took 39.6 s and 8.9 s, 4.45 times.
<!-- end of the part generated by `python -m sg13cells.sizing.steps` -->

## Where things are

| path | contents |
|---|---|
| `sg13cells/tech/` | kit lookup, GDS layers, rule values, laygo2 templates, grids |
| `sg13cells/primitives/` | one generator a file: inverter, nand2, nor2, mos, ptap_ring, ntap_ring, delay_chain, trim_load, pair_interdigitated, pair_common_centroid, mirror, cmim_array; `matched.py` draws the pairs' and mirrors' shared row |
| `sg13cells/export/` | GDS through klayout.db, `.subckt` text from intended connectivity |
| `sg13cells/checks/` | `ring.py`, the guard-ring continuity check; `psd_gap.py`, the kit's DRC on a substrate ring with gaps cut in its pSD |
| `sg13cells/measure/` | the post scripts of the benches in `benches/`: `chain`, `pair` (for `pair_id` and `pair_cc`), `mirror`, `caps`, and `pulse`, `hold` and `energy` for the `uwb_pg` testbenches; `vectors.py` reads the raw files; `mc.py` reads the figures of a mismatch run of `signoff sim`; `results.py` the corner table of a sign-off run; `wires.py` the wire resistance of a net on an extracted netlist; `mim_parasitics.py` the parasitic capacitance of an extracted MIM array |
| `sg13cells/sim.py` | corner headers, run folders and ngspice runs for the project's own simulations |
| `sg13cells/design.py` | the reader, checker and writer of `designs/*.toml`, which `blocks/` and `sizing/` both read |
| `sg13cells/sizing/` | `differentiator.py` (equation (1) in sympy and lcapy, C_d and C_o), `delay.py` (stage sweeps through spicelib, corners, leakage), `settling.py` (X's settling count), `crossings.py` (the shortest testbench at the crossings of the corners), `stage_faults.py` and `pre_layout.py` (the doubled-stage and `pre_layout` studies, with `signoff_runs.py` reading signoff's run folders), `allowance.py` (the device-level allowance probes), `steps.py` (the time-step trials), `allowance_netlist.py` (the `pre_layout=1` netlist), `calibrate.py` and `trim_codes.py` (the trim codes), `drivers.py` (the shaping-gate study) |
| `sg13cells/blocks/` | `uwb_pg_parts.py` (the parts and lobes of `uwb_pg` from its design file), `uwb_pg.py` (its schematic netlist and the command line), `uwb_pg_layout.py` (its layout from the library's cells, in klayout.db), `wiring.py` (straps, vias and cell import for the layout) |
| `designs/uwb_pg.toml` | every device size of `uwb_pg`, partly written by the sizing commands |
| `netlists/uwb_pg.spice` | the generated schematic netlist of `uwb_pg` |
| `sg13cells/showcase.py` | the cells signed off in `signoff/primitives.toml` |
| `scripts/` | `stage` (a stage's wall time), `png.py` and `doc_png.py` (the pictures), `layout_hash.py` (the hash of a layout's geometry) |
| `doc/` | `primitives.md`, `uwb_pg.md`, `sizing.md`, and `design_review.rst`, the review table |
| `tests/cases/` | test inputs the project writes; `tests/cases/faults/` holds the planted faults |
