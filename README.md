# sg13cells

A Python library of matched layout primitives for IHP SG13G2, drawn with our own laygo2 templates and
grids (sg13_lv_nmos, sg13_lv_pmos, ptap/ntap ties) and written to GDS through klayout.db; and from it,
later, `uwb_pg`, a 1.2 V impulse-radio UWB pulse generator. What is built so far: the templates and
grids, GDS and SPICE export, and the inverter, NAND2 and NOR2 generators. Everything not built yet is
listed in `signoff/pending`.

## Set-up on a fresh machine

    make        # venv, every cell's GDS and netlist, signoff run for each configuration, verdicts printed
    make test   # the tests as CI runs them: pytest, make gds, signoff run, then signoff/pending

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
- `make signoff`: `signoff run` for each configuration in `signoff/`, then prints `signoff/pending`.

## Measured times (this machine, 2 cores, 2026-12-22)

- `make venv` from nothing: 29.8 s wall.
- `make gds` (7 cells, venv present): 0.81 s wall (budget 60 s).
- `signoff run signoff/primitives.toml`: 5.7 s wall, 13.0 s user (budget 10 min); run started
  2026-12-22T14:15:15Z, signoff 1.6c, verdict SIGNOFF OPEN (drc 7/7, lvs 14/14, pex 7/7, rebuilt 7/7,
  lock PASS; spec open: 5 rows with no bench yet).

## Layout

- `sg13cells/tech/`: kit lookup, GDS layers, rule values, laygo2 templates, grids.
- `sg13cells/primitives/`: one generator a file (inverter, nand2, nor2).
- `sg13cells/export/`: GDS through klayout.db; `.subckt` text from intended connectivity.
- `sg13cells/showcase.py`: the cells signed off in `signoff/primitives.toml`.
- `docs/review.md`: the review table; `docs/uwb_pg.md`: the block's rules before it is built;
  `doc/design_review.rst`: cases from the second review of the plan.
