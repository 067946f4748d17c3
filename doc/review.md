# Review table

One row for each finding of the project's design review of the architecture (eleven findings). Each
row names the test or run that covers the finding now, or the issue where it will be built. "Issue N"
is the project's issue list; the uwb_pg block itself has no issue filed yet, and its items stand on
`signoff/pending`.

| # | finding | covered by | state |
|---|---|---|---|
| 1 | C_o in series with the bondwire breaks equation (1) | issue 6 (sizing): lcapy/sympy \|T\| at 4 GHz = 23.7 ohm, the old network's 14.0 ohm as a guard, ngspice `.ac` against equation (1) | not built; pending `brief:sizing:differentiator`, `brief:acceptance:rlc_ac_vs_equation1` |
| 2 | Delay target was one FO4 (85 ps), not the lobe spacing (~135..150 ps) | issue 6 (sizing): `sizing/delay.py` aims at the network's fpeak | not built; pending `brief:sizing:delay_stages` |
| 3 | fpeak window over corners narrower than stated; MIM-set delay widens it | issue 6 (study `doc/sizing.md`, fpeak at all 7 corners) | not built; pending `uwb_pg:*` |
| 4 | A bench-searched trim would undo the delay fault | issue 6: codes per process corner stored in `designs/uwb_pg.toml`, benches never search | not built; pending `brief:fault:delay_stage_double_l` |
| 5 | Leakage against the 2 uA row and the 1 MHz stretch row | issue 6: off-width and leakage table per part at ff_bcs_hot | not built; pending `uwb_pg:*` |
| 6 | stage_delay_match fails on rise/fall skew | issue 3: bench `chain` (`benches/chain.sp`, `sg13cells/measure/chain.py`) groups stages by input edge and output direction; `tests/test_measure_chain.py::test_rise_fall_skew_is_not_mismatch` and the 2 % cases either side of the mean; `signoff run signoff/primitives.toml` at all 7 corners (see `doc/primitives.md`) | covered; row `stage_delay_match` passes on the extracted chain |
| 7 | Ring-only cells fail signoff LVS | issue 3: `nmos_ptap_ring` and `pmos_ntap_ring` in `signoff/primitives.toml` (drc, lvs, pex); ring geometry by `make ring-check` (`sg13cells/checks/ring.py`, `tests/test_ring_check.py`); `tests/test_rings.py::test_a_ring_alone_guards_nothing` | covered |
| 8 | An event-driven Verilog-A model compiles and misbehaves | the Verilog-A view (no issue filed yet): pure DAE model, test against `pulse` at tt; second review, case 3 adds the falling edge (`doc/design_review.rst`) | not built; pending `brief:view:veriloga`, `uwb_pg:view:veriloga_falling_edge` |
| 9 | Doubling L breaks the grid, so the delay fault's build fails | built (issue 2): `tests/test_templates.py::test_every_size_lands_on_the_grids` (L 0.13..10 um, W 0.15..10 um), `::test_minimum_and_double_length_templates_place_on_the_placement_grid`, `::test_double_length_needs_a_wider_pitch`; cell `inv_2l` (L = 0.26 um) and the range cells in `signoff run signoff/primitives.toml` (drc, lvs, pex) | covered for the templates; the fault itself is not built |
| 10 | CI budget counted runs, not their length | README: measured `make gds` and signoff primitives times; the uwb_pg budget by time points comes with its benches | partly: uwb_pg runs not built |
| 11 | The mirror fault can't be caught in the uwb_pg run | `ring_gap` is a [[fault]] in `signoff/primitives.toml` (issue 3, caught by `make ring-check`); `mirror_m1_spacing` comes with the mirror (issue 4) | partly: `ring_gap` built; pending `brief:fault:mirror_m1_spacing` |
