# uwb_pg: the pulse generator (schematic only)

`uwb_pg` makes one 7th-derivative Gaussian pulse on each rising clock edge, at 1.2 V. Its limits are
the locked specification (`signoff/uwb_pg.limits.toml`). So far the block exists as a schematic
netlist, `netlists/uwb_pg.spice`, written by `python -m sg13cells.blocks.uwb_pg --netlist` from the
sizes in `designs/uwb_pg.toml`. `doc/sizing.md` explains those sizes and gives the schematic's figures
at every corner. The layout, the signoff benches, the views and the faults are not built, and every
row of the block stands on `signoff/pending`. This page gives the rules its parts must keep, each with
the pending row that stands for it until then. Findings are those of the design review table
(`doc/design_review.rst`).

| port | direction | function |
|---|---|---|
| CLK | in | 1.2 V clock; one pulse follows each rising edge |
| OUT | out | pulse into an external 50 ohm load |
| LD | inout | node N; tie it to ground through the bondwire (1.5 nH) |
| VDD, VSS | supply | 1.2 V and ground |

## Circuit

CLK drives an input buffer and a matched delay line with taps t0..tN. Two NAND2 gates make the falling
triangles A and C for the PMOS devices MP1 and MP2, and two NOR2 gates make the rising triangles B and
D for the NMOS devices MN1 and MN2. The drains meet at X, which reaches node N through C_o. The
bondwire L_d (pin LD) runs from N to ground, and C_d runs from N to OUT, which drives the 50 ohm load.

Each shaping gate must move only after a rising clock edge (finding 13). With t_k the non-inverted
taps and j > i, wire them as follows:

| gate | inputs | drives its device on |
|---|---|---|
| NAND2 | t_i, not t_j | from i to j tap delays after the rising edge |
| NOR2 | not t_i, t_j | from i to j tap delays after the rising edge |

The mirrored wirings, NAND2 (not t_i, t_j) and NOR2 (t_i, not t_j), fire the same pulse after the
falling edge instead. `tests/test_gate_rule.py` steps an event model of the taps through every wiring
of both gates and holds this table, and it traces the four shaping gates of `netlists/uwb_pg.spice`
back to the clock to check that they keep it.

## Benches

- Steady state of X (findings 12, 16, 18). X has no DC path. Each period maps X's start value onto
  the next one, and that map settles by itself. Benches start from the operating point, with no
  `.ic` and no `uic`, and record after a settling count measured where X settles slowest. Each run
  prints `x_drift_mv`, X's change over the last recorded period, and a goal fails any run above 5 mV.
  X carries a net label in the top cell, so benches reach it under layout faults too. Pending row
  `uwb_pg:goals:pulse_short_settled`.
- Falling edge (findings 13, 19). `fall_ratio` is the output's peak-to-peak in the half period after
  the falling clock edge over `vpp_mv`. Both `pulse` and `pulse_short` print it, and goals hold each at
  0.1 or less, so every corner and every mismatch sample is judged. Pending row
  `uwb_pg:goals:falling_edge_pp_ratio`.

## Verilog-A view

A filter of `ddt` sections is linear, so a comparator on CLK would give the pulse inverted on every
falling edge (finding 14). A one-shot with a sharp fall would give a second, inverted pulse at its own
fall (finding 17). The filter is driven instead by c x (1 - lowpass(c)), where c is a smooth comparator
on CLK and lowpass a first-order section of about 0.5 ns. The model's test compares fpeak, vpp,
energy and bw10 with the `pulse` bench at tt, and the output's peak-to-peak outside the main pulse,
over the whole period, against 10 % of vpp. Pending row `uwb_pg:view:veriloga_falling_edge`.
