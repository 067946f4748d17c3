# sg13cells

`sg13cells` draws matched analog layout primitives for IHP SG13G2: transistors, inverters, NAND2 and
NOR2 gates, guard rings, chains of matched delay stages, interdigitated and common-centroid
differential pairs, current mirrors, and common-centroid arrays of MIM capacitors. You call a generator with the sizes you
want and get a cell that holds its laygo2 layout, its ports and a schematic netlist written from the
intended connectivity. The layouts are drawn on the project's own templates and grids for
sg13_lv_nmos, sg13_lv_pmos and cap_cmim, with no kit PCell, and are written to GDS through klayout.db. From the
library the project builds `uwb_pg`, a 1.2 V impulse-radio UWB pulse generator (`doc/uwb_pg.md`). Its
schematic netlist and sizing exist (`doc/sizing.md`), and its testbenches run in `signoff` on that
netlist. Its layout and views do not exist yet.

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

`.ci/run` checks the tools and installs the rest (Debian python3-venv, make and patch; the venv from
PyPI) before it calls `make test`. Each stage prints its wall time on stderr as one line (`stage NAME: N s`),
and the run ends with `stage total`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is on `signoff/pending`, which is not a sign-off. Every part of the specification not
built yet is listed there too.

## Targets

| target | what it makes |
|---|---|
| `make gds` | build/gds/CELL.gds and build/netlists/CELL.spice for every showcase cell (`python -m sg13cells build --out build`), and `uwb_pg`'s layout and netlist from `designs/uwb_pg.toml` (`python -m sg13cells.blocks.uwb_pg --gds --netlist`) |
| `make png` | build/png/CELL.png, each cell drawn with the kit's layer view (`scripts/png.py` under `klayout -zz`), and `doc/uwb_pg_layout.png` from `uwb_pg`'s |
| `make ring-check` | the guard-ring continuity check on every ringed showcase cell and on `uwb_pg` (`python -m sg13cells.checks.ring`) |
| `make signoff` | `signoff run` for each configuration in `signoff/`, then `signoff/pending` |
| `make netlist` | `netlists/uwb_pg.spice` from `designs/uwb_pg.toml` |
| `make sizing` | C_d, C_o and the delay stage of `uwb_pg` into `designs/uwb_pg.toml` and the tables of `doc/sizing.md`, then the netlist (about 90 ngspice runs, `WORKERS=4` at a time; `LAYOUT_RATIO` aims the schematic by the layout's fpeak over the schematic's) |
| `make settling` | X's change a period over 16 settling periods at every corner, sample and supply of the testbenches on the extracted layout, and the least settling count, into `doc/uwb_pg.md` (61 ngspice runs through `signoff sim`) |
| `make crossings` | `pulse_short` and `hold` at the crossings of the corners (ss cold, ff hot at 1.08 V, each MOS corner against the opposite passives) on the extracted layout, judged against every row they print, into `doc/uwb_pg.md` (8 ngspice runs) |
| `make extract` | `uwb_pg` extracted with wire resistance by `signoff extract` into `build/extracted/uwb_pg.spice` |
| `make wires` | `uwb_pg` extracted with wire resistance by `signoff extract`, then the wire resistance of X, OUT and LD (`python -m sg13cells.measure.wires`) |
| `make mc400` | `pulse_short` over 400 fixed-seed mismatch samples at tt on the extracted layout through `signoff sim`, then the spread of fpeak, vpp, x_drift and fall_ratio and the histogram `doc/mc400_fpeak.png` into `doc/uwb_pg.md` (`python -m sg13cells.measure.mc`; 414 ngspice runs, not part of CI) |

## Measured times

Taken on this machine on 2026-12-22 and 2026-12-23 (`nproc` gives 8; the budgets assume 2 cores).

| step | wall time | budget | run |
|---|---|---|---|
| `.ci/run`, clean clone, empty HOME, venv included, 8 cores | 4 min 33 s | 50 min | commit c4136b6 |
| `make venv` from nothing | 29.8 s | | commit 25b64cf |
| `make gds`, 25 cells | 1.9 s | 60 s | commit 17afbd2 |
| pytest, 901 tests (inside that `.ci/run`) | 2 min 9 s | 5 min | commit c4136b6 |
| `signoff run signoff/primitives.toml`, 6 cores | 27.7 s | 8 min | commit 17afbd2 |
| `signoff run signoff/uwb_pg.toml`, 2 cores (`taskset -c 0,1`) | 4 min 36 s | 30 min | commit 17afbd2 |
| `signoff run signoff/uwb_pg.toml` on the extracted layout, 8 cores | 338 s in the spec check | 30 min on 2 cores | commit 3dcb837 |
| `.ci/run`, clean clone, empty HOME, 2 cores (`taskset -c 0,1`) | 25 min 12 s | 50 min | commit ae48a7f |
| `signoff run signoff/uwb_pg.toml` with its faults on the extracted layout, 2 cores (inside that `.ci/run`) | 21 min 54 s (spec 1066 s, faults 247 s) | 30 min | commit ae48a7f |
| pytest, 954 tests (inside that `.ci/run`) | 1 min 49 s | 5 min | commit ae48a7f |
| `signoff run signoff/primitives.toml`, 2 cores (inside that `.ci/run`) | 54.7 s | 8 min | commit ae48a7f |
| `.ci/run`, clean clone, empty HOME, 2 cores (`taskset -c 0,1`), nothing else running | 26 min 13 s | 50 min | commit d6227ee |
| `signoff run signoff/uwb_pg.toml` with its faults, 2 cores (inside that `.ci/run`) | 22 min 8 s (spec 1074 s, faults 253 s) | 30 min | commit d6227ee |
| pytest, 953 tests and 3 expected failures (inside that `.ci/run`) | 2 min 11 s | 5 min | commit d6227ee |
| `.ci/run`, clean clone, empty HOME, 2 cores, testbenches settling 7 periods | 36 min 20 s | 50 min | commit e72b205 |
| `signoff run signoff/uwb_pg.toml` with its faults, 2 cores (inside that `.ci/run`), 7 settling periods | 32 min 5 s (spec 1568 s, faults 357 s) | 30 min, missed | commit e72b205 |
| `signoff sim signoff/uwb_pg.toml pulse --corner tt`, one core (`taskset -c 3`), extracted against schematic | 31.4 s against 8.5 s, 3.7 times | 4 times | commit 3dcb837 |
| `make sizing`, 4 workers, cores shared with other jobs | 7 min 19 s | | commit 7c86604 |
| `make settling`, 61 runs on the schematic | 2 min 49 s | | commit d17e77b |
| its two `signoff sim` runs on the extracted layout, 6 cores (`taskset -c 2-7`) beside the 2-core CI run | 15 min 6 s | | commit ae48a7f |
| `make crossings`, 4 workers, schematic | 15 s | | commit 0d2952f |
| `make crossings`, 6 workers, extracted layout, 8 cores | 48.9 s | | commit 5c4574b |
| `make mc400`, its `signoff sim` of 414 runs, schematic | 8 min 0 s | | commit 1b49b3c |
| `make mc400` whole, extracted layout, 8 cores | 29 min 13 s | | commit 430eca5 |

The `signoff run signoff/uwb_pg.toml` of commit 17afbd2 (signoff 1.6c) simulated 394 clock periods
(`doc/uwb_pg.md`, Testbenches) and 7 held-clock operating points on the schematic netlist, 275 s of
its 4 min 36 s in the spec check. Its verdict was SIGNOFF OPEN: every `ROW/schematic` item passed, and
each row itself is on `signoff/pending` until the layout exists. The run of `signoff/primitives.toml`
on the same commit gave SIGNOFF PASS: drc 25/25, lvs 50/50, pex 25/25, rebuilt 25/25, spec 6/6 and
faults 2/2. Lock is N/A in a clone with no `../shared` beside it; in the working tree it passed.

The two `pulse` runs at tt were timed in one sitting, twice each, with the whole `signoff sim` command
(33.1 and 31.4 s extracted, 10.3 and 8.5 s schematic). ngspice alone on the same decks took 31.5 and
34.5 s against 7.5 and 7.8 s, 4.2 to 4.4 times, which is past the plan's 4 times (section 9).

The 2-core `.ci/run` of commit ae48a7f printed these stage times: install 30.1 s, pytest 109.3 s, gds
3.5 s, ring-check 0.7 s, signoff primitives 54.7 s, signoff uwb_pg 1313.6 s, total 1511.9 s. Both
`signoff run` verdicts were SIGNOFF PASS. The other 6 cores ran `signoff sim` jobs of the settling study
at the same time, so the figures may be a little slow. The budgets hold, so no cut was made to the
benches. The first cut that the plan's section 9 names, fewer time points while idle, was tried on the
tt `pulse` deck of the extracted layout that `signoff sim` wrote on the sources of ae48a7f, with its
`tran` line changed, on one core that other runs shared. ngspice has no maximum step by interval. A
maximum step of 20 or 50 ps over the whole run, with the step set by ngspice's error control, took
13.2 and 8.4 s against 44.7 s at 5 ps, but gave vpp 2.4 and 12.7 % low (487 and 436 against 499 mV),
so it was not taken. Tighter error control with a larger maximum step (trtol 1,
reltol 1e-4, 50 ps) took 23.9 s against 31 to 45 s and gave vpp 0.34 % low and the Fourier check
0.051 dB instead of 0.022 dB, and was not taken either.

The run of commit e72b205 settled the testbenches for 7 periods, the count that keeps X within 1 mV
on the extracted layout (`doc/uwb_pg.md`, Settling of X). Its stage times were install 37.1 s, pytest
142.7 s, gds 5.3 s, ring-check 1.1 s, signoff primitives 68.5 s, signoff uwb_pg 1925.1 s and total
2179.8 s, with only the three one-core ngspice runs of the step trial above on another core for 4 of
its minutes. The pytest and primitives stages took about 30 % longer than in the run of ae48a7f, so the
machine ran slower then. Scaled by that, the uwb_pg stage would have taken about 25 min, but as
measured it is past 30 min, and the budget has to hold on the slow days as well, so the testbenches
went back to 5 settling periods.

The run of commit d6227ee, with 5 settling periods again and nothing else on the machine, printed
install 35.6 s, pytest 130.8 s, gds 5.3 s, ring-check 0.8 s, signoff primitives 71.9 s, signoff uwb_pg
1328.1 s and total 1572.5 s, with SIGNOFF PASS for both configurations. Its pytest stage was as slow as
in the run of e72b205, so on the same machine the two extra settling periods cost the uwb_pg stage
597 s, 45 %.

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
| `sg13cells/primitives/` | one generator a file: inverter, nand2, nor2, mos, ptap_ring, ntap_ring, delay_chain, pair_interdigitated, pair_common_centroid, mirror, cmim_array; `matched.py` draws the pairs' and mirrors' shared row |
| `sg13cells/export/` | GDS through klayout.db, `.subckt` text from intended connectivity |
| `sg13cells/checks/ring.py` | the guard-ring continuity check |
| `sg13cells/measure/` | the post scripts of the benches in `benches/`: `chain`, `pair` (for `pair_id` and `pair_cc`), `mirror`, `caps`, and `pulse`, `hold` and `energy` for the `uwb_pg` testbenches; `mc.py` reads the figures of a mismatch run of `signoff sim` |
| `sg13cells/sim.py` | corner headers and ngspice runs for the project's own simulations |
| `sg13cells/design.py` | the reader and writer of `designs/*.toml`, which `blocks/` and `sizing/` both read |
| `sg13cells/sizing/` | `differentiator.py` (equation (1) in sympy and lcapy, C_d and C_o), `delay.py` (stage sweeps through spicelib, corners, leakage), `settling.py` (X's settling count), `crossings.py` (the shortest testbench at the crossings of the corners) |
| `sg13cells/blocks/uwb_pg.py` | the schematic netlist of `uwb_pg` from its design file |
| `designs/uwb_pg.toml` | every device size of `uwb_pg`, partly written by the sizing commands |
| `netlists/uwb_pg.spice` | the generated schematic netlist of `uwb_pg` |
| `sg13cells/showcase.py` | the cells signed off in `signoff/primitives.toml` |
| `doc/` | `primitives.md`, `uwb_pg.md`, `sizing.md`, and `design_review.rst`, the review table |
| `tests/cases/` | test inputs the project writes; `tests/cases/faults/` holds the planted faults |
