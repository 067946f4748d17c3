# sg13cells

A Python library of matched layout primitives for IHP SG13G2, drawn with our own laygo2 templates and
grids (sg13_lv_nmos, sg13_lv_pmos, ptap/ntap ties) and written to GDS through klayout.db; and from it,
later, `uwb_pg`, a 1.2 V impulse-radio UWB pulse generator. What is built so far: the templates and
grids, GDS and SPICE export, the inverter, NAND2, NOR2 and single-transistor generators, the substrate
and n-well guard rings with their continuity check, and the chain of matched delay stages with its
bench `chain`. Everything not built yet is listed in `signoff/pending`.

## Set-up on a fresh machine

    make        # venv, every cell's GDS and netlist, signoff run for each configuration, verdicts printed
    make test   # the tests as CI runs them: pytest, make ring-check, signoff run, then signoff/pending

Tools the project needs on PATH: `signoff` (the project's sign-off), `klayout`, `magic`, `netgen`,
`ngspice`, `openvaf`, `xschem`; and the kit at `$PDK_ROOT/ihp-sg13g2`. `.ci/run` checks them and
installs the rest (Debian python3-venv, make, patch; the venv from PyPI).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing
item is on `signoff/pending`; it is not a sign-off.

## Other targets

- `make gds`: build/gds/{cell}.gds and build/netlists/{cell}.spice for the showcase cells
  (`python -m sg13cells build --out build`).
- `make png`: build/png/{cell}.png, each cell with the kit's layer view (`scripts/png.py` under
  `klayout -zz`).
- `make ring-check`: the guard-ring continuity check on every ringed showcase cell
  (`python -m sg13cells.checks.ring build/gds/CELL.gds ...`).
- `make signoff`: `signoff run` for each configuration in `signoff/`, then prints `signoff/pending`.

## Measured times (this machine, 2026-12-22; `nproc` gives 8)

- `make venv` from nothing: 29.8 s wall (timed on commit 25b64cf).
- `make gds` (12 cells, venv present): 1.2 s wall (budget 60 s).
- pytest (270 tests): 24 s wall (budget 5 min).
- `signoff run signoff/primitives.toml`: 25.5 s wall, 69.9 s user (budget 10 min), of which the
  `ring_gap` fault 13 s and the `chain` bench at 7 corners 12 s; run ended 2026-12-22T16:43Z, signoff
  1.6c, verdict SIGNOFF OPEN (drc 12/12, lvs 24/24, pex 12/12, rebuilt 12/12, faults 1/1, lock PASS;
  spec: `stage_delay_match` met, 4 rows with no bench yet).
- `.ci/run` on a clean clone of commit dfb91c7 (11 cells) with an empty HOME, venv included: 1 min 27 s
  wall.

## Layout

- `sg13cells/tech/`: kit lookup, GDS layers, rule values, laygo2 templates, grids.
- `sg13cells/primitives/`: one generator a file (inverter, nand2, nor2, mos, ptap_ring, ntap_ring,
  delay_chain).
- `sg13cells/checks/ring.py`: the guard-ring continuity check.
- `sg13cells/measure/chain.py`: the post script of the bench `chain` (`benches/chain.sp`).
- `sg13cells/sim.py`: corner headers and ngspice runs for the project's own simulations.
- `sg13cells/export/`: GDS through klayout.db; `.subckt` text from intended connectivity.
- `sg13cells/showcase.py`: the cells signed off in `signoff/primitives.toml`.
- `doc/primitives.md`: guard rings, the delay chain and its bench, with results;
  `doc/review.md`: the review table; `doc/uwb_pg.md`: the block's rules before it is built;
  `doc/design_review.rst`: cases from the second review of the plan.
