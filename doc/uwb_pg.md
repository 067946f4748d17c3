# uwb_pg: the pulse generator

`uwb_pg` makes one 7th-derivative Gaussian pulse on each rising clock edge, at 1.2 V. Its limits are
the locked specification (`signoff/uwb_pg.limits.toml`). `make gds` draws its layout and writes its
schematic netlist (`build/blocks/uwb_pg.spice`), both from the sizes in `designs/uwb_pg.toml`, which
`doc/sizing.md` explains. `make netlist` writes the committed copy of that netlist,
`netlists/uwb_pg.spice`, and signoff's `[[rebuilt]]` holds the two equal. `signoff run signoff/uwb_pg.toml` checks the layout (drc, lvs), extracts it
with wire resistance and judges every row of the specification on the extracted netlist. Findings are
those of the design review table (`doc/design_review.rst`).

| port | direction | function |
|---|---|---|
| CLK | in | 1.2 V clock; one pulse follows each rising edge |
| OUT | out | pulse into an external 50 ohm load |
| LD | inout | node N; tie it to ground through the bondwire (1.5 nH) |
| VDD, VSS | supply | 1.2 V and ground. The rows are met with VDD at 1.2 V. At the slow corners vpp fails its 250 mV just below 1.2 V, and at 1.08 V at both ss_bcs_hot and ss_wcs_hot. |
| TRIM0..TRIM4 | in | static delay trim code, TRIM0 the least significant bit; tie each to VDD or VSS |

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

## Delay trim

The layout's extraction can't say where silicon falls between two netlists: signoff's own, with
`pre_layout=0` on every MOS, and the allowance netlist, the same extraction with `pre_layout=1`
(design review, findings 36 and 37). They differ by about 1.27x in fpeak, and the corners by about
1.45x, against the band's 1.645x. So every lobe stage of the delay line carries a static trim, and each
netlist has its own stored code, chosen once at tt and 27 C.

Every delay-line node, T0 to T4 and the load stage's output, carries the same switched-capacitor load
(`sg13cells/primitives/trim_load.py`), so the taps stay equally spaced at every code. For bit i, 2^i
NMOS switch fingers (0.2 um, gate on TRIM_i) connect the node to a node of their own, which 2^i PMOS
capacitor fingers load (gate on that node, source and drain on VDD). The switch passes the node's
voltage up to about VDD minus a threshold, which keeps the PMOS capacitors in inversion over that whole
range. Code 0 is the fastest and code 31 the slowest. The trim pins drive gates only, so no code adds a
static current, and `make calibrate` holds the held-clock current at every code (below).

Each load sits in the delay line's row right after its stage, so the taps lie 18.3 um apart. The five
tap buses to the shaping gates therefore run 122.5 um, each from the first tap buffer to the last gate,
so that every tap buffer drives the same wire. They run 1.5 um apart over the delay line and under no
Metal5, because neighbouring buses switch a tap delay apart, and the coupling of close tracks and the VDD
sheet above them slowed the shaping gates' inputs and lowered vpp.

`make calibrate` runs `pulse` at tt over every code on each netlist. For each it measures the corner
ratios r_lo = fpeak(ss_wcs_hot)/fpeak(tt) and r_hi = fpeak(ff_bcs_cold)/fpeak(tt) at a candidate code,
and stores the code whose tt fpeak is nearest that netlist's target, sqrt(3.1/r_lo x 5.1/r_hi) GHz,
which sits at the band's geometric centre seen through both ratios. It repeats the ratios at the new
pick until the pick holds (3 rounds at most). A target exactly between two codes takes the code with the
higher fpeak. The codes and ratios go into `designs/uwb_pg.toml` (`[trim]`), and `make gds` writes each
configuration's code file (`build/trim/NAME.spice`, `.param code=N`), which its `[spice] include`
reads. Every testbench drives TRIM0..TRIM4 from that code. No testbench searches a code at the corner it
judges, and the planted faults keep the stored codes. A part in production would be trimmed the same
way: one `pulse`-like measurement of fpeak at 27 C and the code nearest the target.

<!-- generated by `python -m sg13cells.sizing.calibrate`; do not edit between these lines -->
The trim code of each netlist, from `pulse` at tt over the 32 codes and at ss_wcs_hot and ff_bcs_cold at the chosen code (python -m sg13cells.sizing.calibrate on the sources of d5cc5cf-dirty, 2026-12-23, signoff 1.6c). The target is sqrt(3.1 / r_lo x 5.1 / r_hi) GHz, where r_lo and r_hi are the ss_wcs_hot and the ff_bcs_cold fpeak over the tt fpeak at the same code, so that both corners lie equally far inside the band by ratio. The stored code is the one whose tt fpeak is nearest the target, and its ratios were measured at that code. A target exactly between two codes' fpeak takes the code with the higher fpeak, which keeps the larger least margin by ratio.

| netlist | code | r_lo | r_hi | target (GHz) | fpeak at tt (GHz) | fpeak at ss_wcs_hot (GHz) | fpeak at ff_bcs_cold (GHz) | codes picked |
|---|---|---|---|---|---|---|---|---|
| extracted | 23 | 0.8086 | 1.1740 | 4.081 | 4.098 | 3.314 | 4.812 | 23 |
| allowance | 7 | 0.8076 | 1.1812 | 4.071 | 4.089 | 3.302 | 4.830 | 7 |

The `pulse` testbench at tt against the code. A stored code is marked with its netlist's name.

| code | extracted fpeak (GHz) | extracted vpp (mV) | allowance fpeak (GHz) | allowance vpp (mV) |
|---|---|---|---|---|
| 0 | 5.462 | 328.5 | 4.528 | 273.9 |
| 1 | 5.390 | 350.4 | 4.468 | 291.1 |
| 2 | 5.287 | 380.6 | 4.388 | 311.7 |
| 3 | 5.218 | 401.3 | 4.329 | 326.3 |
| 4 | 5.156 | 416.7 | 4.272 | 337.4 |
| 5 | 5.095 | 433.6 | 4.217 | 349.1 |
| 6 | 5.001 | 457.5 | 4.142 | 362.2 |
| 7 (allowance) | 4.943 | 470.9 | 4.089 | 369.7 |
| 8 | 4.886 | 481.4 | 4.034 | 375.5 |
| 9 | 4.829 | 491.0 | 3.982 | 380.3 |
| 10 | 4.747 | 504.1 | 3.913 | 382.2 |
| 11 | 4.693 | 509.4 | 3.862 | 383.1 |
| 12 | 4.648 | 513.3 | 3.815 | 382.0 |
| 13 | 4.599 | 518.0 | 3.767 | 379.1 |
| 14 | 4.524 | 520.8 | 3.701 | 374.0 |
| 15 | 4.477 | 521.7 | 3.655 | 368.8 |
| 16 | 4.429 | 523.2 | 3.606 | 362.7 |
| 17 | 4.383 | 522.9 | 3.561 | 356.6 |
| 18 | 4.320 | 520.2 | 3.503 | 347.1 |
| 19 | 4.276 | 518.6 | 3.459 | 340.2 |
| 20 | 4.236 | 517.9 | 3.417 | 334.8 |
| 21 | 4.196 | 515.0 | 3.376 | 329.6 |
| 22 | 4.137 | 509.9 | 3.321 | 323.6 |
| 23 (extracted) | 4.098 | 506.3 | 3.282 | 319.0 |
| 24 | 4.062 | 503.5 | 3.243 | 315.2 |
| 25 | 4.023 | 498.8 | 3.204 | 311.5 |
| 26 | 3.970 | 492.1 | 3.154 | 306.6 |
| 27 | 3.933 | 486.4 | 3.117 | 303.8 |
| 28 | 3.901 | 483.1 | 3.082 | 301.1 |
| 29 | 3.867 | 477.3 | 3.047 | 298.4 |
| 30 | 3.816 | 468.7 | 3.000 | 295.6 |
| 31 | 3.783 | 462.6 | 2.966 | 293.2 |

The `hold` testbench on the extracted netlist at ff_bcs_hot over the 32 codes gives the supply current below.

| clock held | largest (uA) | at code | least (uA) | at code | row limit (uA) |
|---|---|---|---|---|---|
| high | 1.522 | 0 | 1.522 | 30 | 2 |
| low | 1.602 | 0 | 1.602 | 31 | 2 |
<!-- end of the part generated by `python -m sg13cells.sizing.calibrate` -->

In that sweep the codes span 1.444x in tt fpeak on the extracted netlist and 1.527x on the allowance
netlist, in steps of 0.82 to 1.95 % and 1.14 to 1.82 %.

## Layout

`make gds` writes the layout to `build/gds/uwb_pg.gds` and the schematic netlist to
`build/blocks/uwb_pg.spice`, both from `designs/uwb_pg.toml` (`python -m sg13cells.blocks.uwb_pg --gds
--netlist`). The generator, `sg13cells/blocks/uwb_pg_layout.py`, places the library's inverter, nand2,
nor2, delay_chain, mos, ring and cmim_array cells and routes them in klayout.db. It uses no kit cell.

![uwb_pg layout](uwb_pg_layout.png)

The block is 283.0 x 60.7 um, and signoff's `uwb_pg.area_um2` reads 17176 um2 (`signoff run
signoff/uwb_pg.toml` of the trimmed design, 2026-12-23). The MIM array (122.8 x 57.7 um) takes 41 % of
it, and the delay line with its six trim loads is 107.7 um long. The
picture above comes from `make doc-png`, and `doc/uwb_pg_layout.sha256` holds the hash of the layout it
shows. The signal runs from left to right:

| part | cells | placement |
|---|---|---|
| CLK pin | | Metal2 at the left edge |
| input buffer | 2 inverters (wn 1.0, wp 2.0 um, 2 fingers) | logic row |
| delay line | one `delay_chain`: the stage before t0, the lobe stages, the load stage, each followed by its trim load | logic row |
| tap buffers | 5 inverters (wn 4.0, wp 8.0 um, 1 finger) | mirrored over the delay line, one over each stage |
| shaping gates and loads | 3 NAND2, 3 NOR2 | logic row, one gate under each gate wire's start |
| MN1, MN2 | one substrate ring (VSS) | below the channel, gates and drains facing it |
| MP1, MP2 | one n-well ring (VDD) | above the channel, mirrored, gates and drains facing it |
| X | Metal3 to Metal5 plates over the drains, a Metal5 sheet over the channel, TopMetal2 strap | into C_o's bus |
| C_o, C_d | `cmim_array` of 10 + 8 units of 8.1 um with a ring of dummies | right of the devices |
| OUT, LD | TopMetal2 from C_d's bus, Metal5 from the bottom-plate band | at the right edge |

The logic row sits in its own substrate ring. Every logic cell keeps its own VSS and VDD ties, so each
N+ Activ lies within 9 um of a substrate tie (LU.b allows 20 um). Neighbouring gates whose wells would
come closer than NW.b get one NWell over the height both share.

### Matched wires

The tap buffers have one finger each, so each is exactly as wide as a delay stage. Each sits over its own
stage, and the five tap wires are the same Metal3 wire moved by one stage pitch: 10.7 um of Metal3
between its cuts, one Via1 and two Via2.

The four wires from the shaping gates to MP1, MN1, MP2 and MN2 have the same Metal3 rise, the same
Metal4 run and the same cuts. Each gate's output rises (NAND2, to MP1 and MP2) or falls (NOR2, to MN1 and
MN2) 2.0 um on Metal3 in total, split between the gate and the device, and runs 13.1 um on its own
Metal4 track, with one Via1, two Via2 and two Via3. Each gate is placed at its device's first gate minus that run, so the gates along the row
take the order of the devices' gate bars (MN1, MP1, MP2, MN2). The rows are placed so that the NAND2
outputs lie 2.0 um below the MP gate bars and the NOR2 outputs 2.0 um above the MN gate bars.
`tests/test_uwb_pg_layout.py` reads each wire back from the GDS and compares the drawn area of every
metal and the cuts of every via level. It also traces each wire from its gate's output to its device's
gate bar.

### Current paths

The shaping current runs to 14.5 mA peak to peak at the chosen C_o (`doc/sizing.md`, C_o study,
written by `make sizing`). SG13G2 Process Specification, section 2.15 (Maximum Current Densities,
11 years at 105 C) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5
wider than 0.3 um, 15 mA/um on TopMetal1, 0.4 mA for each Via1 to Via4, 1.4 mA for each TopVia1 and
10 mA for each TopVia2. The supply straps are sized for 15 mA against these DC figures:

| path | drawn | carries at the DC limit |
|---|---|---|
| VDD and VSS straps | TopMetal1, 5.7 and 3.3 um wide | 85 and 50 mA |
| MP sources to the VDD strap | Via1 to Via4 arrays over the ring's source side, 124 cuts a level, and 14 TopVia1 | 49.6 mA a level, 19.6 mA |
| MN sources to the VSS strap | the same on the substrate ring, 144 cuts a level, and 34 TopVia1 | 57.6 mA a level, 47.6 mA |
| drains to X | a Via1 on every contact row of every drain column (155), Via2 between them (134) | 62 and 54 mA |
| X to C_o | 98 TopVia1, 18 TopVia2, TopMetal2 5 um wide | 137, 180 and 80 mA |

Inside each device the current still runs through the primitive's own Metal1: the source columns, the
source bar and the Metal1 joining it to the ring (as wide as the device, 2.3 um for MP1 and 6.3 um for
MP2). These meet the DC figures only for the average current, not for the 15 mA peak. The average
current is the energy a pulse over the supply times the rate, 2.45 pJ / 1.2 V x 100 MHz = 0.20 mA at
the corner of the largest energy (Results on the extracted layout).

### Wire resistance of X, OUT and LD

`python -m sg13cells.measure.wires build/extracted/uwb_pg.spice` ties each end of a net's resistor
network together and solves for the resistance between the two ends: for X from every shaping drain to
every C_o top plate, for OUT from the C_d top plates to the pin, for LD from every bottom plate to the
pin. The hand estimates take the nominal values of the kit's Magic extraction table (Metal2 to Metal5
88 mohm/sq, TopMetal2 11 mohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm) and count the
drawn squares and cuts.

| net | hand estimate | extracted (`make wires` on commit fc8efbb) |
|---|---|---|
| X | Via1, 155 cuts, 0.06 + Via2, 134 cuts, 0.07 + Via3 and Via4, about 250 cuts each, 0.07 + Metal5 sheet 0.09 + TopVia1 0.02 + TopVia2 0.06 + TopMetal2 strap, 12 squares, 0.13 + C_o's bus, trunks and plate cuts about 0.13 = 0.63 ohm | 0.749 ohm |
| OUT | C_d's trunks 0.05 + bus, 41 squares end to end, about 0.15 + strap to the pin, 14 squares, 0.15 = 0.35 ohm | 0.307 ohm |
| LD | Metal5 strap from the bottom-plate band to the pin, 0.3 squares, 0.03 ohm | 0.062 ohm |

Each figure ties all plates of one end together, so it is the resistance seen by the whole array and a
lower bound for any single unit's path. All three stay under the 1 ohm that the plan allows each
(1 ohm against the 50 ohm load is 2 %).

### Labels and extraction

The top cell labels CLK (Metal2), OUT (TopMetal2), LD (Metal5), VDD and VSS (TopMetal1) as pins, and
carries the text X on the Metal5 sheet over the drains, so testbenches reach `xdut.x` on the extracted
netlist and under a layout fault (finding 18). signoff's pex extracts the block with wire resistance
(`parasitics = "rc"`): 943 resistors and 577 capacitors on the layout of round 1.

Two extractions of the same layout by `signoff extract` are not identical files. The names of the
pieces of a net (`LD__label2xt27` against `LD__label2xt26`) and the order of the lines change from run to
run. Four `make crossings` runs of 2026-12-23 on the round-1 design, each after its own extraction
(the last on the sources of 5c4574b, whose table stands under Crossings), gave figures that differ by
up to 0.2 mV in vpp, 0.4 % in X's drift and 2.3 % in the fall ratio (0.002344 and 0.002399 at
ff_passives_wcs). This is far inside every row, but the last digits of these figures are not
repeatable.

## Size range

The generator places and routes the block from the sizes in the design file, so a sizing round can
move any value without hand work on the layout. Every width from 0.5x to 2x of today's (inside the
models' 0.15 to 10 um a finger), every length from 0.13 to 0.3 um, every finger count from 1 to 2x,
every MIM count that the common centroid allows and every trim size is meant to draw a DRC- and
LVS-clean block, or to be refused on one line that names the keys and what to change. Two ties are
refused by design, and the design file states both:

| tie | refusal |
|---|---|
| each tap buffer sits over its own delay stage, so that every tap wire is the same | `[tap_buffer] l` and `nf` must equal `[delay] l` and `nf` |
| each trim load sits in its delay stage's rows | two rows of `[trim_load] ws` must fit `[delay] wn`'s row, and two rows of `wc` `[delay] wp`'s |

A value past the models' finger widths is refused by the device generator, naming its key. Any
other failure of a layout step is printed on one line with the design file's name, without a
traceback, and the command exits 1.

These placement rules follow the sizes:
- The shaping gates step by the wider of the NAND2 and NOR2 cells plus two pitches, and each gate is
  placed by its own output, so a longer gate no longer overlaps its neighbour.
- The two devices of each shaping row line up on their gate bars, and each device's drain straps
  follow its own gate pitch. The row's spacing widens until the four gate bars lie a gate step apart.
- The tap buses' tracks close up under the gates' VDD ties when a gate grows, and each VDD stack is
  checked against the buses' real shapes. Where a gate's tie lies lower than the tracks over the delay
  line, the Metal5 sheet starts low only right of the jogs.
- The source stacks of the shaping rows keep Mn.f (0.6 um) from a drain plate that runs beside them
  for more than 10 um.

At today's sizes the generator draws the same layout as before these changes: the layout hash of
`doc/uwb_pg_layout.sha256` is unchanged, so the sign-off results below stand for it.

### Size cases in CI

`tests/cases/sizes` holds 16 design files, written once by `python -m sg13cells.sizing.size_cases
--write` from the design file of 3ff54ed and committed. Nine are the range ends by group (every width
at 0.5x and at 2x, every length at 0.3 um, every finger count at 1 and at 2x, the MIM counts at 5 and
4 and at 20 and 16 units, the trim at 1 bit with 0.5x fingers and at 6 bits with 2x fingers), one
sets every length to 0.15 um, and six move every value by up to 20 % at once (seed 2026). `make gds`
builds each as cell `uwb_pg_CASE` under `build/size_cases`, and `signoff/uwb_pg_sizes.toml`, written
by the same command, judges them by drc, lvs and extraction, with no testbenches.

The run of `signoff run signoff/uwb_pg_sizes.toml` on the sources of 3ff54ed with this change's
generator, 2026-12-23, signoff 1.6c, gave:

| case | verdict | what fails |
|---|---|---|
| `combined_1` to `combined_6` | clean: drc, lvs and extraction | |
| `fingers_double`, `lengths_015`, `lengths_long` | clean | |
| `mim_least`, `mim_most`, `trim_least` | clean | |
| `fingers_one` | dirty | the one-finger shaping devices: via and metal rules on their drain plates (V1.a to V4.b1, M2.c1 to M5.c1, TM1.b), and lvs finds VDD shorted to VSS, so no extraction |
| `widths_double` | dirty | NBL.a and TM1.b, and a device at (134.64, 4.56) um that reaches its net only through the substrate |
| `trim_most` | refused, a tie | `[trim_load] wc = 2.4` with `[delay] wp = 4.4` |
| `widths_half` | refused, a tie | `[trim_load] ws = 0.15` with `[delay] wn = 0.55` |

A missing layout fails drc, lvs and extraction, so each refused case and each dirty one stands in
`signoff/pending` under its own cell. The spec check has nothing to run here: signoff's analog kind
asks for at least one `[[spec]]` row, and these cases have no testbench by design, so the spec check
errors and its row in `signoff/pending` starts with 'tool:'.

### One value at a time

`make sizes` shows which single changes of the design file the generator draws as a clean layout.
Each case changes one value of `designs/uwb_pg.toml` and leaves every other value as it stands. Widths
are set to 0.8 and 1.2 times their value on the 5 nm grid, and lengths to 0.15 and 0.2 um. Finger
counts and `[trim_load] bits` are set one lower and one higher (never to 0), and `c_o_units` and
`c_d_units` two lower and two higher. The supply, the stage count, the MIM unit and the generated
`[caps]` and `[trim]` figures are not sizes and are not changed. Each case is built under
`build/sizes/CASE` and judged by `signoff run --only drc,lvs` on a configuration of its own. A case
that cannot be judged makes the command fail, and the table is then not written.

<!-- generated by `python -m sg13cells.sizing.sizes`; do not edit between these lines -->
Each case changes one value of `designs/uwb_pg.toml`, builds the layout and netlist, and runs `signoff run --only drc,lvs` on them (make sizes on the sources of 3ff54ed with this change's generator repairs (committed next), 2026-12-23, signoff 1.6c). Of 70 cases: 59 clean, 11 refused, 0 dirty.

| case | key | old | new | verdict | message or failing rules |
|---|---|---|---|---|---|
| buffer_wn_x08 | `[buffer] wn` | 1.0 | 0.8 | clean |  |
| buffer_wn_x12 | `[buffer] wn` | 1.0 | 1.2 | clean |  |
| buffer_wp_x08 | `[buffer] wp` | 2.0 | 1.6 | clean |  |
| buffer_wp_x12 | `[buffer] wp` | 2.0 | 2.4 | clean |  |
| buffer_l_150nm | `[buffer] l` | 0.13 | 0.15 | clean |  |
| buffer_l_200nm | `[buffer] l` | 0.13 | 0.2 | clean |  |
| buffer_nf_minus1 | `[buffer] nf` | 2 | 1 | clean |  |
| buffer_nf_plus1 | `[buffer] nf` | 2 | 3 | clean |  |
| tap_buffer_wn_x08 | `[tap_buffer] wn` | 4.0 | 3.2 | clean |  |
| tap_buffer_wn_x12 | `[tap_buffer] wn` | 4.0 | 4.8 | clean |  |
| tap_buffer_wp_x08 | `[tap_buffer] wp` | 8.0 | 6.4 | refused | the layout can't be drawn at these sizes: the VDD stack on the tie at (5725, 7110) nm comes within Metal3's space of a tap bus |
| tap_buffer_wp_x12 | `[tap_buffer] wp` | 8.0 | 9.6 | clean |  |
| tap_buffer_l_150nm | `[tap_buffer] l` | 0.13 | 0.15 | refused | [tap_buffer] l = 0.15 must equal [delay] l = 0.13: each tap buffer sits over its delay stage, 1530 nm against 1020 nm, so that every tap wire is the same |
| tap_buffer_l_200nm | `[tap_buffer] l` | 0.13 | 0.2 | refused | [tap_buffer] l = 0.2 must equal [delay] l = 0.13: each tap buffer sits over its delay stage, 1530 nm against 1020 nm, so that every tap wire is the same |
| tap_buffer_nf_plus1 | `[tap_buffer] nf` | 1 | 2 | refused | [tap_buffer] nf = 2 must equal [delay] nf = 1: each tap buffer sits over its delay stage, 1530 nm against 1020 nm, so that every tap wire is the same |
| nand2_wn_x08 | `[nand2] wn` | 10.0 | 8.0 | clean |  |
| nand2_wn_x12 | `[nand2] wn` | 10.0 | 12.0 | refused | [nand2] wn = 12.0: wn = 12.0 um is outside the models' finger width range 0.15..10.0 um |
| nand2_wp_x08 | `[nand2] wp` | 5.0 | 4.0 | clean |  |
| nand2_wp_x12 | `[nand2] wp` | 5.0 | 6.0 | clean |  |
| nand2_l_150nm | `[nand2] l` | 0.13 | 0.15 | clean |  |
| nand2_l_200nm | `[nand2] l` | 0.13 | 0.2 | clean |  |
| nor2_wn_x08 | `[nor2] wn` | 4.0 | 3.2 | refused | the layout can't be drawn at these sizes: the tap buses' tracks do not fit between the gate wires at 12470 nm and the gates' VDD ties at 14810 nm |
| nor2_wn_x12 | `[nor2] wn` | 4.0 | 4.8 | clean |  |
| nor2_wp_x08 | `[nor2] wp` | 10.0 | 8.0 | refused | the layout can't be drawn at these sizes: the tap buses' tracks do not fit between the gate wires at 12470 nm and the gates' VDD ties at 13610 nm |
| nor2_wp_x12 | `[nor2] wp` | 10.0 | 12.0 | refused | [nor2] wp = 12.0: wp = 12.0 um is outside the models' finger width range 0.15..10.0 um |
| nor2_l_150nm | `[nor2] l` | 0.13 | 0.15 | clean |  |
| nor2_l_200nm | `[nor2] l` | 0.13 | 0.2 | clean |  |
| mp1_w_x08 | `[mp1] w` | 4.2 | 3.36 | clean |  |
| mp1_w_x12 | `[mp1] w` | 4.2 | 5.04 | clean |  |
| mp1_l_150nm | `[mp1] l` | 0.13 | 0.15 | clean |  |
| mp1_l_200nm | `[mp1] l` | 0.13 | 0.2 | clean |  |
| mp1_nf_minus1 | `[mp1] nf` | 5 | 4 | clean |  |
| mp1_nf_plus1 | `[mp1] nf` | 5 | 6 | clean |  |
| mp2_w_x08 | `[mp2] w` | 4.2 | 3.36 | clean |  |
| mp2_w_x12 | `[mp2] w` | 4.2 | 5.04 | clean |  |
| mp2_l_150nm | `[mp2] l` | 0.13 | 0.15 | clean |  |
| mp2_l_200nm | `[mp2] l` | 0.13 | 0.2 | clean |  |
| mp2_nf_minus1 | `[mp2] nf` | 13 | 12 | clean |  |
| mp2_nf_plus1 | `[mp2] nf` | 13 | 14 | clean |  |
| mn1_w_x08 | `[mn1] w` | 2.1 | 1.68 | clean |  |
| mn1_w_x12 | `[mn1] w` | 2.1 | 2.52 | clean |  |
| mn1_l_150nm | `[mn1] l` | 0.13 | 0.15 | clean |  |
| mn1_l_200nm | `[mn1] l` | 0.13 | 0.2 | clean |  |
| mn1_nf_minus1 | `[mn1] nf` | 14 | 13 | clean |  |
| mn1_nf_plus1 | `[mn1] nf` | 14 | 15 | clean |  |
| mn2_w_x08 | `[mn2] w` | 2.1 | 1.68 | clean |  |
| mn2_w_x12 | `[mn2] w` | 2.1 | 2.52 | clean |  |
| mn2_l_150nm | `[mn2] l` | 0.13 | 0.15 | clean |  |
| mn2_l_200nm | `[mn2] l` | 0.13 | 0.2 | clean |  |
| mn2_nf_minus1 | `[mn2] nf` | 7 | 6 | clean |  |
| mn2_nf_plus1 | `[mn2] nf` | 7 | 8 | clean |  |
| delay_wn_x08 | `[delay] wn` | 1.1 | 0.88 | clean |  |
| delay_wn_x12 | `[delay] wn` | 1.1 | 1.32 | clean |  |
| delay_wp_x08 | `[delay] wp` | 4.4 | 3.52 | clean |  |
| delay_wp_x12 | `[delay] wp` | 4.4 | 5.28 | clean |  |
| delay_l_150nm | `[delay] l` | 0.13 | 0.15 | refused | [tap_buffer] l = 0.13 must equal [delay] l = 0.15: each tap buffer sits over its delay stage, 1020 nm against 1530 nm, so that every tap wire is the same |
| delay_l_200nm | `[delay] l` | 0.13 | 0.2 | refused | [tap_buffer] l = 0.13 must equal [delay] l = 0.2: each tap buffer sits over its delay stage, 1020 nm against 1530 nm, so that every tap wire is the same |
| delay_nf_plus1 | `[delay] nf` | 1 | 2 | refused | [tap_buffer] nf = 1 must equal [delay] nf = 2: each tap buffer sits over its delay stage, 1020 nm against 1530 nm, so that every tap wire is the same |
| trim_load_bits_minus1 | `[trim_load] bits` | 5 | 4 | clean |  |
| trim_load_bits_plus1 | `[trim_load] bits` | 5 | 6 | clean |  |
| trim_load_ws_x08 | `[trim_load] ws` | 0.2 | 0.16 | clean |  |
| trim_load_ws_x12 | `[trim_load] ws` | 0.2 | 0.24 | clean |  |
| trim_load_wc_x08 | `[trim_load] wc` | 1.2 | 0.96 | clean |  |
| trim_load_wc_x12 | `[trim_load] wc` | 1.2 | 1.44 | clean |  |
| trim_load_l_150nm | `[trim_load] l` | 0.13 | 0.15 | clean |  |
| trim_load_l_200nm | `[trim_load] l` | 0.13 | 0.2 | clean |  |
| caps_c_o_units_minus2 | `[caps] c_o_units` | 10 | 8 | clean |  |
| caps_c_o_units_plus2 | `[caps] c_o_units` | 10 | 12 | clean |  |
| caps_c_d_units_minus2 | `[caps] c_d_units` | 8 | 6 | clean |  |
| caps_c_d_units_plus2 | `[caps] c_d_units` | 8 | 10 | clean |  |
<!-- end of the part generated by `python -m sg13cells.sizing.sizes` -->

The refusals that are not ties are misses of the size range: `[tap_buffer] wp = 6.4`, where a VDD
stack on the delay line's tie comes within Metal3's space of a tap bus, and `[nor2] wn = 3.2` and
`[nor2] wp = 8.0`, where a shorter NOR2 leaves no room for the five tap-bus tracks between the gate
wires and its VDD tie. `[nand2] wn = 12.0` and `[nor2] wp = 12.0` lie past the models' 10 um finger.

## Planted faults

Two planted faults under `tests/cases/faults/` check that signoff's run catches a broken block. Each
patch says in its first lines that it is a deliberate test bug, and signoff applies it to a copy of the
project and rebuilds with `make gds`.

| fault | patch changes | must fail | result (2-core `.ci/run` of c35f99d) |
|---|---|---|---|
| `open_cd` | the OUT strap starts 4 um clear of C_d's bus, in the layout code only | lvs | caught, OUT lacks one C_d top plate |
| `delay_stage_double_l` | the fourth inverter of the delay line, the lobe stage between t2 and t3, at twice its length, in layout and netlist | spec:fpeak | caught, 2.567 GHz at ss_wcs_hot |

signoff's schematic for `uwb_pg` is the netlist that `make gds` writes beside the layout
(`build/blocks/uwb_pg.spice`), and `[[rebuilt]]` holds it equal to `netlists/uwb_pg.spice`. A fault in
the generator then changes both, as `delay_stage_double_l` does, and lvs still matches. Under that
fault the `pulse` runs print `x_drift_mv`, so the testbenches reach X through its label on the faulted
layout (finding 18).

Only some stages' doubled length leaves a row to catch it (finding 21). `make stage-faults` doubles
each stage of the delay line in turn in a copy of the sources under `build/stage_faults`, by the
committed patch with its index moved. Each copy's layout must pass drc and lvs (`signoff run
signoff/uwb_pg.toml --only drc,lvs`) before `signoff sim signoff/uwb_pg.toml pulse` runs it at the 7
corners on its extracted netlist. The `hold`, `pulse_short` and `energy16` testbenches are not run on
these copies.

<!-- generated by `python -m sg13cells.sizing.stage_faults`; do not edit between these lines -->
The `pulse` testbench at the 7 corners on each copy's extracted layout (make stage-faults on the sources of 70ee1e0, 2026-12-23, signoff 1.6c). Every copy's layout passed drc and lvs first. Rows judged: vpp >= 250 mV, fpeak 3.1 .. 5.1 GHz, bw10 >= 500 MHz, energy <= 4.7 pJ.

| stage doubled | fpeak (GHz) | least vpp (mV) | rows that fail |
|---|---|---|---|
| none | 3.282 to 4.764 | 259.1 (ss_bcs_hot) | none |
| before t0 | 3.242 to 4.745 | 259.6 (ss_bcs_hot) | none |
| t0 to t1 | 3.492 to 4.741 | 239.7 (ss_bcs_hot) | vpp at ss_bcs_hot (239.7 mV) |
| t1 to t2 | 3.021 to 4.702 | 211.0 (ss_bcs_hot) | vpp at ss_wcs_hot (249.3 mV) and ss_bcs_hot (211 mV), fpeak at ss_wcs_hot (3.021 GHz) and ss_bcs_hot (3.077 GHz) |
| t2 to t3 (the planted fault) | 2.567 to 4.035 | 254.1 (ss_bcs_hot) | fpeak at ss_wcs_hot (2.567 GHz) |
| t3 to t4 | 3.141 to 4.700 | 248.5 (ss_bcs_hot) | vpp at ss_bcs_hot (248.5 mV) |
| the load stage after t4 | 3.256 to 4.733 | 257.2 (ss_bcs_hot) | none |
<!-- end of the part generated by `python -m sg13cells.sizing.stage_faults` -->

No row catches a doubled stage before t0 or after t4. Neither sets a lobe's width, so each only moves
the whole pulse in time. A doubled t0 to t1 stage raises fpeak, as finding 21 found on the schematic
(3.50 GHz at ss_wcs_hot there, 3.49 GHz here), and only its lower vpp gives it away. The t3 to t4 stage
is caught by 1.5 mV, so a slightly stronger design would let it pass as well.

## Testbenches

Every testbench drives CLK from a 1.2 V source with 50 ps edges and 50 % duty at 100 MHz, loads OUT
with R_L = 50 ohm and ties LD to ground through the bondwire (1.5 nH with 0.4 ohm). Each deck states
its stimulus and load in its header. X has no DC path, so no deck sets an initial condition on it.
Every run starts from the operating point, settles for 5 clock periods and then records.

| bench | deck | recorded | where it runs | post script |
|---|---|---|---|---|
| `pulse` | `benches/pulse.sp` | 2 periods | 7 corners | `python -m sg13cells.measure.pulse --pulses 2` |
| `pulse_short` | `benches/pulse_short.sp` | 1 period | 40 mismatch samples at tt; 7 corners at 1.08 and 1.32 V | `python -m sg13cells.measure.pulse --pulses 1` |
| `hold` | `benches/hold.sp` | `.dc` at CLK = 0 and CLK = vdd | 7 corners | `python -m sg13cells.measure.hold` |
| `energy16` | `benches/energy16.sp` | 16 periods | tt | `python -m sg13cells.measure.energy --pulses 16 --last 2` |

A whole `signoff run signoff/uwb_pg.toml` simulates 7 x 7 + 54 x 6 + 21 = 394 clock periods and 7
two-point `.dc` sweeps in its spec check, and 7 x 7 = 49 more for the fault `delay_stage_double_l`.
The plan's budget (section 9) counted about 500 periods for these runs with 4 settling periods. With
7 settling periods the runs would hold 518 periods in the spec check, and the 2-core run went past its
budget (README, Measured times), so the decks keep 5 (Settling of X).

## Measurements

The post script finds the clock's mid-swing crossings at half the corner's supply and takes the last
recorded period. One pulse is the half period from that period's rising crossing to its falling
crossing. On a whole-period window a falling-edge residue of 0.13 % of vpp moved fpeak by up to 3 %
between neighbouring stage sizes (finding 20), so the spectral figures use the half period only. The
level of v(out) at the window's start is subtracted first, because a slow offset would otherwise hold
the spectrum within 10 dB of its peak down to DC (finding 26).

| figure | definition |
|---|---|
| `vpp_mv` | peak-to-peak of v(out) in the pulse's half period |
| `fpeak_ghz` | peak of the half period's spectrum, resampled at 1 ps, zero-padded to 1 MHz bins, rectangular window |
| `bw10_mhz` | contiguous band around the peak within 10 dB of it |
| `inband_pct` | share of the half period's energy inside 3.1 to 5.1 GHz |
| `fcc_margin_db` | least margin of the train's spectral density under the FCC outdoor mask |
| `fall_ratio` | peak-to-peak of v(out) in the half period after the falling edge, over vpp |
| `x_drift_mv` | X's change over the last recorded period |
| `fourier_dev_db` | largest difference between the FFT and a direct Fourier integral on ngspice's own points, at the peak and both bw10 edges |
| `energy_pj` | charge drawn from the supply over the recorded periods, times vdd, per pulse |

The spectral density of `fcc_margin_db` is the single pulse's energy spectrum times the pulse rate, as
for a randomly modulated train, delivered into 50 ohm and radiated by a 0 dBi antenna. It is compared
in dBm/MHz with the outdoor hand-held mask of the FCC's ultra-wideband rules from 1 MHz up to the
500 GHz Nyquist frequency of the resampling. The mask's corner values are tabulated in
`sg13cells/measure/pulse.py` with their citation, and where two bands meet the tighter limit holds.
Below 960 MHz the table takes the usual -41.3 dBm/MHz for the general emission limit, which the rule
states as a field strength.

The direct Fourier integral of `fourier_dev_db` is a trapezoidal sum (scipy) of v(out) times the
complex exponential on ngspice's own time points, so it also sees what the straight-line resampling
at 1 ps loses.

`energy16` takes the supply's charge over 16 recorded periods twice: ngspice's `.meas avg` of the
supply current between the first and the last recorded rising edge, which the deck writes to
`energy16.meas`, and the post script's integral of the same current. It prints the energy per pulse
of both, of the last 2 periods alone, and their differences in percent.

## Own spec rows

A `[[goal]]` of signoff bounds only figures of the run as a whole, so every bound on a figure at each
corner or sample is a row of `signoff/uwb_pg.toml` beside the locked ones (finding 22).

| row | figure | limit | judged |
|---|---|---|---|
| `fall_ratio` | `pulse.fall_ratio` | <= 0.1 | 7 corners |
| `fall_ratio_samples` | `pulse_short.fall_ratio` | <= 0.1 | each of 40 samples |
| `x_drift` | `pulse.x_drift_mv` | <= 5 mV | 7 corners |
| `x_drift_samples` | `pulse_short.x_drift_mv` | <= 5 mV | each of 40 samples |
| `fourier_dev` | `pulse.fourier_dev_db` | <= 0.1 dB | 7 corners |
| `energy_crosscheck` | `energy16.crosscheck_pct` | <= 1 % | tt |
| `energy_record` | `energy16.record_pct` | <= 1 % | tt |

The two energy rows check the measurement, which no corner bears on, and tie the 2-period record of
`pulse` to 16 periods at the nominal corner, so they run at tt only.

## Settling of X

X has no DC path. Each period maps X's start value onto the next one, and that map settles by itself
(findings 12 and 16). `make settling` runs `pulse` at the 7 corners and `pulse_short` over the 40
samples and the supply row on the extracted layout, each for 16 settling periods, and
`python -m sg13cells.sizing.settling` reads X at every rising clock edge. The settling count it gives is
the least one after which every run's X moves less than 1 mV in each recorded period, a fifth of the
5 mV row.

On the extracted layout X settles more slowly than on the schematic. In the table below, each period
at ss_wcs_hot keeps about 0.43 of the last one's change with the supply at 1.08 V and 0.42 at 1.2 V,
and X rests at 0.50 V. The last schematic run of `make settling` (sources of d17e77b, 2026-12-22, a
design before the layout) kept 0.30 a period at ss_wcs_hot, with X at rest at 0.63 V. The 1 mV bound
takes 7 settling periods on the extracted layout, where that schematic needed 5. The decks keep 5, and the bound
is missed (`brief:own:x_settling` on `signoff/pending`). With 7, `signoff run signoff/uwb_pg.toml` took
longer than its 2-core budget (README, Measured times). After 5 periods the slowest run
(ss_wcs_hot at 1.08 V, a run of the supply row, which no drift row judges) still moves 3.72 mV in its
recorded period (period 6 below), and the corner that the `x_drift` row judges there (ss_wcs_hot at
1.2 V) moves 1.31 mV in the second recorded period of `pulse` (period 7), both inside the 5 mV row. The printed figures of every
`pulse_short` run at 5 settling periods (the CI run of ae48a7f) lie within 0.2 % of the same run at
16: the largest differences are vpp 0.16 %, inband 0.18 %, fall ratio 0.14 %, energy 0.12 % and fpeak
0.019 %, all at ss_wcs_hot with the supply at 1.08 V. `tests/test_uwb_pg_benches.py` still ties each
deck to the measured count and is marked as an expected failure with this reason. The mismatch
samples settle faster than the slow corners, and none is among the 8 slowest runs below.

<!-- generated by `python -m sg13cells.sizing.settling`; do not edit between these lines -->
X's change a period in the slowest 8 of 61 runs (the steps of make settling on the sources of ae48a7f, 2026-12-23, signoff 1.6c, on the extracted layout: 7 corners, 40 samples at tt and the supply row's 14 runs, 16 settling periods each), with the least settling count that keeps every run's drift within 1 mV: 7.

| run | X at rest (V) | period 5 (mV) | period 6 (mV) | period 7 (mV) | period 8 (mV) | period 9 (mV) | drift, 7 settling (mV) | from rest after 7 (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_wcs_hot_settle_16.0_vdd_1.08 | 0.4164 | -8.558 | -3.720 | -1.616 | -0.702 | -0.305 | 0.702 | 1.239 |
| ss_wcs_hot_settle_16.0 | 0.5003 | -7.443 | -3.115 | -1.305 | -0.547 | -0.229 | 0.547 | 0.942 |
| fs_settle_16.0_vdd_1.08 | 0.4433 | +5.198 | +2.057 | +0.813 | +0.321 | +0.127 | 0.321 | 0.531 |
| ss_wcs_hot_settle_16.0_vdd_1.32 | 0.5770 | -5.517 | -2.087 | -0.790 | -0.299 | -0.113 | 0.299 | 0.482 |
| ss_bcs_hot_settle_16.0_vdd_1.08 | 0.3968 | -5.365 | -2.003 | -0.747 | -0.278 | -0.104 | 0.278 | 0.444 |
| ss_bcs_hot_settle_16.0 | 0.4804 | -4.993 | -1.841 | -0.679 | -0.251 | -0.093 | 0.251 | 0.397 |
| tt_settle_16.0_vdd_1.08 | 0.4516 | -3.475 | -1.282 | -0.474 | -0.175 | -0.065 | 0.175 | 0.278 |
| sf_settle_16.0_vdd_1.08 | 0.4669 | -3.493 | -1.212 | -0.421 | -0.146 | -0.051 | 0.146 | 0.225 |
<!-- end of the part generated by `python -m sg13cells.sizing.settling` -->

## Results on the extracted layout

`make results` writes the part below from the folder that `signoff run signoff/uwb_pg.toml` leaves
(`build/signoff/uwb_pg`). Every figure is read from the run's `spec/values.csv`, and each row's worst
value, its place and its status, and each stretch row's count of misses, must agree with the run's
`report.json`. The samples' fpeak and vpp come from each sample's printed figures, which signoff's
per-sample rows tie to the same runs. The design is round 2 of the sizing with the trim
(`doc/sizing.md`, Rounds with the trim). The run below ended SIGNOFF FAIL only because
`signoff/pending` still held the row `uwb_pg:spec:vpp`, under which nothing failed any more. That row
was then removed, and this configuration has not been run again since.

<!-- generated by `python -m sg13cells.measure.results`; do not edit between these lines -->
The figures of signoff run signoff/uwb_pg.toml on the sources of 3ff54ed, 2026-12-23, signoff 1.6c, read from its `spec/values.csv` and `report.json`, all on signoff's `layout` netlist. The verdict was SIGNOFF FAIL: lock, drc, lvs, pex, rebuilt and faults passed, and spec failed. Nothing was judged by lef (no block is handed over with a LEF) or goals (no [[goal]] has a bound). The planted faults `open_cd` and `delay_stage_double_l` were caught.

| corner | vpp (mV) | fpeak (GHz) | bw10 (MHz) | energy (pJ) | inband (%) | FCC margin (dB) | fall ratio | X drift (mV) | held high / low (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 506.3 | 4.098 | 2942 | 2.89 | 84.0 | -7.4 | 0.0030 | 0.007 | 0.009 / 0.010 |
| ss_wcs_hot | 297.1 | 3.314 | 2471 | 2.98 | 62.5 | -9.0 | 0.0037 | 0.520 | 0.057 / 0.057 |
| ss_bcs_hot | 265.0 | 3.390 | 2498 | 2.97 | 66.0 | -7.8 | 0.0041 | 0.224 | 0.057 / 0.057 |
| ff_bcs_cold | 701.1 | 4.812 | 3447 | 2.83 | 60.4 | -2.3 | 0.0028 | 0.001 | 0.010 / 0.012 |
| ff_bcs_hot | 599.4 | 4.421 | 3136 | 3.22 | 77.7 | -5.6 | 0.0024 | 0.002 | 1.522 / 1.602 |
| sf | 520.7 | 4.159 | 2996 | 2.86 | 83.2 | -7.0 | 0.0027 | 0.055 | 0.013 / 0.013 |
| fs | 486.5 | 4.026 | 2882 | 2.90 | 84.3 | -7.8 | 0.0033 | 0.583 | 0.010 / 0.013 |

Each row's worst corner or sample, with its margin in percent of the limit:

| row | figure | limit | worst corner or sample | value | margin | verdict |
|---|---|---|---|---|---|---|
| `vpp` | `pulse.vpp_mv` | at least 250 mV | ss_bcs_hot | 265.0 | 6.0 % | met |
| `fpeak` | `pulse.fpeak_ghz` | at least 3.1 GHz | ss_wcs_hot | 3.314 | 6.9 % | met |
| `fpeak` | `pulse.fpeak_ghz` | at most 5.1 GHz | ff_bcs_cold | 4.812 | 5.7 % | met |
| `bw10` | `pulse.bw10_mhz` | at least 500 MHz | ss_wcs_hot | 2471 | 394.3 % | met |
| `energy` | `pulse.energy_pj` | at most 4.7 pJ | ff_bcs_hot | 3.22 | 31.6 % | met |
| `idd_hold_high` | `hold.idd_high_ua` | at most 2 uA | ff_bcs_hot | 1.522 | 23.9 % | met |
| `idd_hold_low` | `hold.idd_low_ua` | at most 2 uA | ff_bcs_hot | 1.602 | 19.9 % | met |
| `fpeak_spread` | `pulse_short.fpeak_ghz` | at most 0.05 | tt, sigma/mean of 40 samples | 0.0105 | 79.0 % | met |
| `fall_ratio` | `pulse.fall_ratio` | at most 0.1 | ss_bcs_hot | 0.0041 | 95.9 % | met |
| `fall_ratio_samples` | `pulse_short.fall_ratio` | at most 0.1 | tt sample 30 | 0.0032 | 96.8 % | met |
| `x_drift` | `pulse.x_drift_mv` | at most 5 mV | fs | 0.583 | 88.3 % | met |
| `x_drift_samples` | `pulse_short.x_drift_mv` | at most 5 mV | tt sample 6 | 0.390 | 92.2 % | met |
| `fourier_dev` | `pulse.fourier_dev_db` | at most 0.1 dB | ff_bcs_cold | 0.032 | 68.2 % | met |
| `energy_crosscheck` | `energy16.crosscheck_pct` | at most 1 % | tt | 0.0042 | 99.6 % | met |
| `energy_record` | `energy16.record_pct` | at most 1 % | tt | 7.3e-05 | 100.0 % | met |

The 40 mismatch samples at tt, from each sample's printed figures. Their fpeak sigma/mean, 0.01052, is the value of the row `fpeak_spread` above.

| figure | samples | mean | sigma | sigma/mean | least | greatest | worst sample |
|---|---|---|---|---|---|---|---|
| `fpeak_ghz` (GHz) | 40 | 4.0798 | 0.0429 | 0.0105 | 3.9798 | 4.1917 | 14 (3.9798) |
| `vpp_mv` (mV) | 40 | 506.38 | 9.52 | 0.0188 | 486.21 | 524.50 | 30 (486.21) |
| `x_drift_mv` (mV) | 40 | 0.0784 | 0.0872 | 1.1130 | 0.0032 | 0.3903 | 6 (0.3903) |
| `fall_ratio` | 40 | 0.0029959 | 0.0000836 | 0.0279 | 0.0028238 | 0.0031853 | 30 (0.0031853) |

The stretch rows at each corner:

| corner | `inband_energy` (%) | `fcc_outdoor` (dB) | `fpeak_supply` at vdd=1.08 (GHz) | `fpeak_supply` at vdd=1.32 (GHz) |
|---|---|---|---|---|
| tt | 84.0 met | -7.4 missed | 3.473 met | 4.600 met |
| ss_wcs_hot | 62.5 missed | -9.0 missed | 2.775 missed | 3.753 met |
| ss_bcs_hot | 66.0 missed | -7.8 missed | 2.821 missed | 3.848 met |
| ff_bcs_cold | 60.4 missed | -2.3 missed | 4.155 met | 5.385 missed |
| ff_bcs_hot | 77.7 met | -5.6 missed | 3.938 met | 4.819 met |
| sf | 83.2 met | -7.0 missed | 3.541 met | 4.654 met |
| fs | 84.3 met | -7.8 missed | 3.396 met | 4.532 met |

- `inband_energy` (at least 70 %) is missed at 3 of 7 points, from 60.4 to 84.3 %.
- `energy_at_1mhz` (at most 20 %) is not measured: there is no [[bench]] named prr yet.
- `energy_at_200mhz` (at most 20 %) is not measured: there is no [[bench]] named prr yet.
- `fcc_outdoor` (at least 0 dB) is missed at 7 of 7 points, from -9.0 to -2.3 dB.
- `fpeak_supply` (3.1 to 5.1 GHz) is missed at 3 of 14 points, from 2.775 to 5.385 GHz.
<!-- end of the part generated by `python -m sg13cells.measure.results` -->

### Schematic against layout

The layout's tap buffers have one finger of 4.0 and 8.0 um (`designs/uwb_pg.toml`), where the sized
schematic had four of 1.0 and 2.0 um. With that change alone the schematic's tt fpeak falls from 4.037
to 3.600 GHz and vpp from 518 to 465 mV (the pulse bench on the current design's schematic with each
buffer, in the probes at the end of this section), while the extracted layout with the one-finger
buffer lands near the four-finger schematic (the tt row of Results on the extracted layout). A probe of
one delay stage of the current design (wn 0.55, wp 1.185 um) driving the buffer at tt shows why. The
stage's falling delay is 80.8 ps into the one-finger buffer and 73.4 ps into the four-finger one, so
the models give the one-finger buffer a larger input load.

The layout also runs faster than its own schematic, and the reason is the kit's `pre_layout` switch.
Every MOS line of the schematic takes the kit's default `pre_layout=1`, which adds an allowance for the
capacitance at the gate's edges (a longer overlap and charge length in the model). The extracted
netlist that signoff writes sets `pre_layout=0` on every device and adds the extracted wiring in its
place. An operating-point run of one 1 um by 0.13 um device at tt, with gate and drain at 0.6 V, puts
the allowance at 0.385 fF per um of gate width for the NMOS and 0.489 fF/um for the PMOS (the probes at
the end of this section). That is 35 % of the PMOS gate's whole capacitance, but only 24 % of the NMOS
gate's, a quarter rather than a third. The runs below separate the two parts. `make pre-layout` runs
`signoff sim signoff/uwb_pg.toml pulse` on the schematic at tt and on the extracted layout at tt and
ss_wcs_hot, copies each deck and netlist that it wrote, and sets the `pre_layout` value of every
device as shown. Each copy is run by ngspice on one thread and measured by the bench's own post
command (`python -m sg13cells.measure.pulse`).

<!-- generated by `python -m sg13cells.sizing.pre_layout`; do not edit between these lines -->
The `pulse` deck that `signoff sim` wrote, rerun with every device's pre_layout set (make pre-layout on the sources of 70ee1e0, 2026-12-23, signoff 1.6c). A row marked signoff's keeps the pre_layout that signoff's own netlist gives every device, and its rerun gave signoff's figures back.

| netlist | pre_layout | corner | vpp (mV) | fpeak (GHz) | bw10 (MHz) | energy (pJ) |
|---|---|---|---|---|---|---|
| schematic | 0 | tt | 754 | 4.727 | 3555 | 2.04 |
| schematic (signoff's) | 1 | tt | 465 | 3.600 | 2586 | 2.94 |
| extracted (signoff's) | 0 | tt | 499 | 4.014 | 2852 | 2.38 |
| extracted | 1 | tt | 305 | 3.166 | 2245 | 3.22 |
| extracted (signoff's) | 0 | ss_wcs_hot | 292 | 3.282 | 2407 | 2.43 |
| extracted | 1 | ss_wcs_hot | 170 | 2.536 | 1836 | 3.20 |
<!-- end of the part generated by `python -m sg13cells.sizing.pre_layout` -->

The extracted wiring lowers fpeak by 15 % from the bare schematic, and the allowance lowers it by 24 %,
so the schematic with its allowance is slower than the extracted layout without it. The junction areas
of the NAND2 and NOR2 gates are not the reason. With the layout's drawn areas on those 8 devices the tt
schematic gives fpeak 3.600 GHz and vpp 469 mV, against 3.600 GHz and 465 mV with the kit's own areas
(the probes at the end of this section).

This is the block's largest open risk. The signed-off figures hold only if the extraction gives back
what `pre_layout=0` takes away. For the delay stages of taps t1 to t4 the extracted wiring from the
stage's gate to its drain (0.704 fF, 0.406 fF per um of the stage's width) is larger than the
allowance's own gate-to-drain part (0.126 fF/um for the NMOS and 0.127 fF/um for the PMOS in the
operating-point run). The first stage, whose gate is clk_d, is the exception. Its extracted wiring from
gate to drain is only 0.134 fF (0.077 fF/um), less than the allowance's gate-to-drain part. For the wide
shaping devices the extraction gives far less. MP2's 54.6 um gate couples 1.88 fF to X and 11.21 fF in
all, where its allowance is about 27 fF. On one device alone the gap is the same. `signoff extract
signoff/primitives.toml nmos_ptap_ring` gives the library's two 1 um NMOS fingers 0.068 fF from gate to
drain and 0.041 fF from gate to source, 0.054 fF per um of gate width against an allowance of
0.385 fF/um, so the extraction holds little of the capacitance that `pre_layout=0` leaves out. Each of
these readings is in the probes at the end of this section. With the allowance kept on top of the
extraction, which counts the wiring near the gate twice and so bounds the capacitance from above, fpeak
falls to 2.536 GHz and vpp to 170 mV at ss_wcs_hot, outside the band and under the 250 mV row. No
locked row judges this case, and no run here shows which of the two netlists silicon follows. The
schematic figures below are those of the kit's default, `pre_layout=1`.

`make allowance-probes` repeats the probes that this section quotes, apart from the table above, and
writes the tables below. It extracts uwb_pg and nmos_ptap_ring in its own run folder, and every ngspice
run takes one core.

<!-- generated by `python -m sg13cells.sizing.allowance`; do not edit between these lines -->
Run: `python -m sg13cells.sizing.allowance --workers 2 --doc doc/uwb_pg.md` on the sources of a54e87e, 2026-12-23, signoff 1.6c, one core each ngspice run, 2 at a time, at tt.

Operating point of one 1 um by 0.13 um device, gate and drain at 0.6 V, with the kit's PSP variables (cgg with both overlaps, cgsol and cgdol):

| device | gate, pre_layout=1 (fF/um) | gate, pre_layout=0 (fF/um) | allowance (fF/um) | of the whole | allowance to the drain (fF/um) |
|---|---|---|---|---|---|
| NMOS | 1.603 | 1.219 | 0.385 | 24 % | 0.126 |
| PMOS | 1.382 | 0.893 | 0.489 | 35 % | 0.127 |

One delay stage (wn 0.55, wp 1.185 um), driven by a stage of its own size and loaded by the next stage and the tap buffer, which drives a NAND2 and a NOR2 input:

| tap buffer | stage falling delay (ps) | stage rising delay (ps) |
|---|---|---|
| 1 x 4 / 8 um | 80.8 | 73.8 |
| 4 x 1 / 2 um | 73.4 | 67.3 |

The pulse bench on the schematic (pre_layout=1):

| schematic | fpeak (GHz) | vpp (mV) | bw10 (MHz) | energy (pJ) |
|---|---|---|---|---|
| tap buffer of 1 finger | 3.600 | 465 | 2586 | 2.94 |
| tap buffer of 4 fingers | 4.037 | 518 | 2907 | 2.50 |
| NAND2 and NOR2 with the layout's junction areas | 3.600 | 469 | 2586 | 2.92 |

Extracted wiring capacitance:

| reading | fF | fF per um of gate width |
|---|---|---|
| stage of t0, gate (clk_d) to drain | 0.134 | 0.077 |
| stage of t1, gate (t0) to drain | 0.704 | 0.406 |
| stage of t2, gate (t1) to drain | 0.704 | 0.406 |
| stage of t3, gate (t2) to drain | 0.704 | 0.406 |
| stage of t4, gate (t3) to drain | 0.704 | 0.406 |
| MP2 gate, 54.6 um, to X | 1.88 | 0.034 |
| MP2 gate net, in all | 11.21 | 0.205 |
| MP2's allowance from the operating point | 26.7 | 0.489 |
| nmos_ptap_ring, 2 um, gate to drain | 0.068 | |
| nmos_ptap_ring, gate to source | 0.041 | |
| nmos_ptap_ring, gate to drain and source | 0.108 | 0.054 |

The taps' gate-to-drain wiring runs from 0.134 fF (t0) to 0.704 fF (t1).
<!-- end of the part generated by `python -m sg13cells.sizing.allowance` -->

## Results on the allowance netlist

`make results` writes the part below from the folder that `signoff run signoff/uwb_pg_allowance.toml`
leaves (`build/signoff/uwb_pg_allowance`), in the same way. That configuration simulates the allowance
netlist of `make allowance` at its own stored trim code, with the benches `pulse`, `pulse_short` and
`hold` and no planted faults.

<!-- generated by `python -m sg13cells.measure.results --config signoff/uwb_pg_allowance.toml`; do not edit between these lines -->
The figures of signoff run signoff/uwb_pg_allowance.toml on the sources of 3ff54ed, 2026-12-23, signoff 1.6c, read from its `spec/values.csv` and `report.json`, all on signoff's `layout` netlist. The verdict was SIGNOFF FAIL: lock, drc, lvs and pex passed, and spec failed. Nothing was judged by lef (no block is handed over with a LEF), rebuilt (no [[rebuilt]] view is listed), goals (no [[goal]] has a bound) or faults (no [[fault]] is listed for this run).

| corner | vpp (mV) | fpeak (GHz) | bw10 (MHz) | energy (pJ) | inband (%) | FCC margin (dB) | fall ratio | X drift (mV) | held high / low (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 369.7 | 4.089 | 2755 | 2.75 | 85.7 | -4.9 | 0.0047 | 1.356 | 0.009 / 0.010 |
| ss_wcs_hot | 224.2 | 3.302 | 2281 | 2.84 | 60.9 | -7.0 | 0.0051 | 3.119 | 0.058 / 0.057 |
| ss_bcs_hot | 192.3 | 3.371 | 2277 | 2.84 | 64.0 | -5.7 | 0.0057 | 1.488 | 0.058 / 0.057 |
| ff_bcs_cold | 517.2 | 4.830 | 3304 | 2.69 | 60.2 | 1.2 | 0.0049 | 0.492 | 0.009 / 0.011 |
| ff_bcs_hot | 467.8 | 4.512 | 3081 | 3.02 | 75.2 | -2.2 | 0.0041 | 0.356 | 1.525 / 1.605 |
| sf | 388.6 | 4.083 | 2745 | 2.79 | 85.2 | -5.3 | 0.0042 | 1.298 | 0.012 / 0.012 |
| fs | 347.3 | 4.073 | 2747 | 2.70 | 85.9 | -4.6 | 0.0054 | 0.432 | 0.010 / 0.013 |

Each row's worst corner or sample, with its margin in percent of the limit:

| row | figure | limit | worst corner or sample | value | margin | verdict |
|---|---|---|---|---|---|---|
| `vpp` | `pulse.vpp_mv` | at least 250 mV | ss_bcs_hot | 192.3 | -23.1 % | missed |
| `fpeak` | `pulse.fpeak_ghz` | at least 3.1 GHz | ss_wcs_hot | 3.302 | 6.5 % | met |
| `fpeak` | `pulse.fpeak_ghz` | at most 5.1 GHz | ff_bcs_cold | 4.830 | 5.3 % | met |
| `bw10` | `pulse.bw10_mhz` | at least 500 MHz | ss_bcs_hot | 2277 | 355.4 % | met |
| `energy` | `pulse.energy_pj` | at most 4.7 pJ | ff_bcs_hot | 3.02 | 35.7 % | met |
| `idd_hold_high` | `hold.idd_high_ua` | at most 2 uA | ff_bcs_hot | 1.525 | 23.8 % | met |
| `idd_hold_low` | `hold.idd_low_ua` | at most 2 uA | ff_bcs_hot | 1.605 | 19.7 % | met |
| `fpeak_spread` | `pulse_short.fpeak_ghz` | at most 0.05 | tt, sigma/mean of 40 samples | 0.0110 | 77.9 % | met |
| `fall_ratio` | `pulse.fall_ratio` | at most 0.1 | ss_bcs_hot | 0.0057 | 94.3 % | met |
| `fall_ratio_samples` | `pulse_short.fall_ratio` | at most 0.1 | tt sample 37 | 0.0053 | 94.7 % | met |
| `x_drift` | `pulse.x_drift_mv` | at most 5 mV | ss_wcs_hot | 3.119 | 37.6 % | met |
| `x_drift_samples` | `pulse_short.x_drift_mv` | at most 5 mV | tt sample 18 | 7.088 | -41.8 % | missed |
| `fourier_dev` | `pulse.fourier_dev_db` | at most 0.1 dB | ff_bcs_cold | 0.031 | 68.8 % | met |

The 40 mismatch samples at tt, from each sample's printed figures. Their fpeak sigma/mean, 0.01103, is the value of the row `fpeak_spread` above.

| figure | samples | mean | sigma | sigma/mean | least | greatest | worst sample |
|---|---|---|---|---|---|---|---|
| `fpeak_ghz` (GHz) | 40 | 4.0735 | 0.0449 | 0.0110 | 3.9678 | 4.1648 | 14 (3.9678) |
| `vpp_mv` (mV) | 40 | 368.1 | 14.8 | 0.0402 | 327.0 | 391.4 | 37 (327.0) |
| `x_drift_mv` (mV) | 40 | 3.37 | 1.58 | 0.4685 | 0.43 | 7.09 | 18 (7.09) |
| `fall_ratio` | 40 | 0.004736 | 0.000217 | 0.0458 | 0.004343 | 0.005310 | 37 (0.005310) |

The stretch rows at each corner:

| corner | `inband_energy` (%) | `fcc_outdoor` (dB) | `fpeak_supply` at vdd=1.08 (GHz) | `fpeak_supply` at vdd=1.32 (GHz) |
|---|---|---|---|---|
| tt | 85.7 met | -4.9 missed | 3.417 met | 4.641 met |
| ss_wcs_hot | 60.9 missed | -7.0 missed | 2.738 missed | 3.775 met |
| ss_bcs_hot | 64.0 missed | -5.7 missed | 2.780 missed | 3.862 met |
| ff_bcs_cold | 60.2 missed | 1.2 met | 4.108 met | 5.476 missed |
| ff_bcs_hot | 75.2 met | -2.2 missed | 3.993 met | 4.950 met |
| sf | 85.2 met | -5.3 missed | 3.412 met | 4.633 met |
| fs | 85.9 met | -4.6 missed | 3.402 met | 4.626 met |

- `inband_energy` (at least 70 %) is missed at 3 of 7 points, from 60.2 to 85.9 %.
- `energy_at_1mhz` (at most 20 %) is not measured: there is no [[bench]] named prr yet.
- `energy_at_200mhz` (at most 20 %) is not measured: there is no [[bench]] named prr yet.
- `fcc_outdoor` (at least 0 dB) is missed at 6 of 7 points, from -7.0 to 1.2 dB.
- `fpeak_supply` (3.1 to 5.1 GHz) is missed at 3 of 14 points, from 2.738 to 5.476 GHz.
<!-- end of the part generated by `python -m sg13cells.measure.results --config signoff/uwb_pg_allowance.toml` -->

In this run fpeak keeps more than the design's own target of 3 % to both band edges on signoff's
netlist. On the allowance netlist it leaves the band at ss_wcs_hot (Schematic against layout), so the
block still needs the delay trim (`brief:trim:uwb_pg` on `signoff/pending`).

The 8-core run of commit fc8efbb (2026-12-23, SIGNOFF PASS), whose table stood here before, gave the
same corner figures to the digits of that table (vpp to 1 mV), apart from the last digit of the fall
ratio at four corners, of X's drift at three, of inband at tt (84.5 %), and of fpeak (4.567 GHz) and
the held current with the clock high (1.356 uA) at ff_bcs_hot. Such digits move between extractions
(Labels and extraction).

Round 0, the first layout (commit 3dcb837, MP and MN fingers of 4.0 and 2.0 um, stage wp
1.155 um), met every row as well, with fpeak from 3.260 to 4.736 GHz and vpp down to 252.6 mV at
ss_bcs_hot.

These figures rest on signoff's extracted netlist, which drops the kit's pre-layout allowance at the
gate's edges. Kept on top of the extraction, that allowance moves fpeak at ss_wcs_hot to 2.536 GHz
(Schematic against layout, below).

## Results on the schematic

The schematic of the current design has its corner table in `doc/sizing.md` (Chosen stage at each
corner), written by `make sizing`. Its devices keep the kit's default `pre_layout=1`, so it runs slower
than the extracted layout (Schematic against layout). The corner tables of earlier schematic runs, of
designs before the layout, are left to git.

## Stretch rows

Three stretch rows miss on the extracted layout, and each stands on `signoff/pending` with its figures
(`brief:stretch:fcc_outdoor`, `brief:stretch:inband_energy`, `brief:stretch:fpeak_supply`), because
signoff only notes a stretch row. The `prr` testbench of the other two (`energy_at_1mhz`,
`energy_at_200mhz`) is not built yet (`brief:bench:prr`).

- `fcc_outdoor` misses at every corner. The least margin lies just below 3.1 GHz, where the mask steps
  down to -61.3 dBm/MHz. On the schematic of commit 17afbd2 (a design before the layout, `signoff run
  signoff/uwb_pg.toml`, 2026-12-22) the density at tt peaked at -49.2 dBm/MHz at 4.01 GHz, 7.9 dB under
  the in-band limit, but was still -52.9 dBm/MHz at 3.1 GHz, only 3.7 dB under its peak. The spectrum
  of a 7th-derivative Gaussian that peaks at 4 GHz is too wide for the step. Meeting the mask at tt
  would take a spectrum that falls by about 12 dB between 4.0 and 3.1 GHz.
- `inband_energy` misses where the peak moves towards a band edge, at the slow corners and at
  ff_bcs_cold.
- `fpeak_supply` misses at 1.08 V at the slow corners and at 1.32 V at ff_bcs_cold, because the supply
  moves the stage delay more than temperature does (`doc/sizing.md`, fpeak by cause). At 1.08 V vpp
  also fails its 250 mV at ss_bcs_hot and ss_wcs_hot, and no locked row judges vpp away from 1.2 V.

## Crossings

Before the corners count as closed, `make crossings` runs `pulse_short` and `hold` once at four crossings
of the ranges that the seven corners leave out: ss at -40 C, ff at 125 C and 1.08 V, ss with bcs passives
and ff with wcs passives. The runs use the extracted layout's netlist, as `signoff extract` writes it
with wire resistance (`make extract`). Every row of the specification and every own row that these two
testbenches print is judged at each crossing, except the stretch rows and the spread over mismatch
samples. A missed row is printed as a result, and the command fails only when a run or a measurement
does.

The plan names no temperature for the passives crossings, so each runs where it comes nearest a limit.
Both were run at -40, 27 and 125 C first, on the schematic of the sources of f2c6634 (2026-12-22),
through the same code:

| crossing | figure | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| ss, cap bcs, res bcs | vpp (mV) | 351 | 320 | 277 |
| ff, cap wcs, res wcs | fpeak (GHz) | 4.821 | 4.658 | 4.471 |
| ff, cap wcs, res wcs | held current, clock low / high (uA) | 0.008 / 0.006 | 0.049 / 0.045 | 1.372 / 1.333 |

So ss with bcs passives runs at 125 C, where vpp is least, and ff with wcs passives runs at -40 C, where
fpeak comes nearest the top of the band. Hot, that crossing draws the held current of `ff_bcs_hot`, because
the cap section does not change a DC current. The block holds no kit resistor, so the res section changes
nothing yet, and `ss_passives_bcs` gives exactly the figures of `ss_bcs_hot`.

No crossing missed a row in the run below, so none needs a corner of its own or a row on `signoff/pending`.
The nearest to a limit is `ss_passives_bcs`, whose vpp of 259.2 mV is that of `ss_bcs_hot` on the
extracted layout. At the top of the fpeak band `ff_passives_wcs` reaches 4.694 GHz, below the
4.764 GHz of `ff_bcs_cold`. X drifts most at `ss_passives_bcs` (1.84 mV over the recorded period) and
`ss_cold` (1.56 mV), inside the 5 mV row. The schematic run of the same code on the sources of 9cd0b61
(2026-12-22) met every row as well, with the least vpp 276.7 mV.

<!-- generated by `python -m sg13cells.sizing.crossings`; do not edit between these lines -->
pulse_short and hold at 4 crossings (make crossings on the sources of 5c4574b, 2026-12-23, netlist build/extracted/uwb_pg.spice), judged against 9 rows; every row is met.

| crossing | MOS | cap | res | temp (C) | vdd (V) |
|---|---|---|---|---|---|
| ss_cold | ss | typ | typ | -40 | 1.2 |
| ff_hot_low | ff | typ | typ | 125 | 1.08 |
| ss_passives_bcs | ss | bcs | bcs | 125 | 1.2 |
| ff_passives_wcs | ff | wcs | wcs | -40 | 1.2 |

| crossing | vpp (mV) | fpeak (GHz) | bw10 (MHz) | energy (pJ) | idd_hold_high (uA) | idd_hold_low (uA) | fall_ratio | x_drift (mV) | fourier_dev (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 351.9 | 3.488 | 2532 | 2.452 | 0.0003882 | 0.0005354 | 0.002592 | 1.56 | 0.01655 |
| ff_hot_low | 417.9 | 3.986 | 2822 | 2 | 1.249 | 1.265 | 0.002215 | 0.3895 | 0.02116 |
| ss_passives_bcs | 259.2 | 3.354 | 2419 | 2.42 | 0.05065 | 0.04765 | 0.002642 | 1.842 | 0.01516 |
| ff_passives_wcs | 732.6 | 4.694 | 3463 | 2.273 | 0.006282 | 0.008077 | 0.002344 | 0.153 | 0.03079 |

| row | figure | limit | worst crossing | value | verdict |
|---|---|---|---|---|---|
| vpp | pulse_short.vpp_mv | >= 250 mV | ss_passives_bcs | 259.2 | met |
| fpeak | pulse_short.fpeak_ghz | 3.1 .. 5.1 GHz | ss_passives_bcs | 3.354 | met |
| bw10 | pulse_short.bw10_mhz | >= 500 MHz | ss_passives_bcs | 2419 | met |
| energy | pulse_short.energy_pj | <= 4.7 pJ | ss_cold | 2.452 | met |
| idd_hold_high | hold.idd_high_ua | <= 2 uA | ff_hot_low | 1.249 | met |
| idd_hold_low | hold.idd_low_ua | <= 2 uA | ff_hot_low | 1.265 | met |
| fall_ratio | pulse_short.fall_ratio | <= 0.1 | ss_passives_bcs | 0.002642 | met |
| x_drift | pulse_short.x_drift_mv | <= 5 mV | ss_passives_bcs | 1.842 | met |
| fourier_dev | pulse_short.fourier_dev_db | <= 0.1 dB | ff_passives_wcs | 0.03079 | met |
<!-- end of the part generated by `python -m sg13cells.sizing.crossings` -->

## Mismatch over 400 samples

The row `fpeak_spread` is judged by `signoff run` on 40 mismatch samples. `make mc400` takes a wider look
outside CI. It runs `pulse_short` on the extracted layout with `signoff sim --samples 400` (its time is
in the README, Measured times), so every sample k uses
seed k and the mismatch sections of the kit's models, and the first 40 are the samples that
`signoff run` judges. The bench's supply row runs along with them. Then `python -m sg13cells.measure.mc`
reads each sample's printed figures from its run folder, checks them against signoff's per-sample rows
and its `fpeak_spread`, and writes the table below and the histogram `doc/mc400_fpeak.png`. Sigma is the
sample standard deviation, as in signoff's statistic. `tests/test_mc.py` holds the script's sigma/mean of
a committed 40-sample run to the value signoff printed for it.

fpeak is the highest of the spectrum's local maxima. Where the top of the spectrum is flat, two of them
can lie within a hundredth of a dB, so a small mismatch can move fpeak from one to the other. A first
run on the whole-period window (sources of 7ab1189) split the histogram into two groups this way,
because the falling edge's residue rippled the flat top (finding 20). On the half period that holds
the pulse, the run below shows one group. The last run on the schematic (sources of 1b49b3c, a design
before the layout) gave sigma/mean 0.0174, with fpeak from 3.799 to 4.228 GHz and vpp from 454 to
538 mV. Every sample of the run below lies inside the fpeak band and above the vpp row, the least
vpp with 190 mV to spare.

<!-- generated by `python -m sg13cells.measure.mc`; do not edit between these lines -->
The figures of 400 mismatch samples at tt (make mc400 on the sources of 430eca5, 2026-12-23, signoff 1.6c, extracted layout).

| figure | samples | mean | sigma | sigma/mean | least | greatest | worst sample |
|---|---|---|---|---|---|---|---|
| `fpeak_ghz` (GHz) | 400 | 4.0095 | 0.0639 | 0.0159 | 3.8353 | 4.2613 | 44 (3.8353) |
| `vpp_mv` (mV) | 400 | 495.8 | 12.0 | 0.0242 | 440.3 | 524.9 | 367 (440.3) |
| `x_drift_mv` (mV) | 400 | 0.501 | 0.189 | 0.3777 | 0.070 | 1.019 | 340 (1.019) |
| `fall_ratio` | 400 | 0.002282 | 0.000138 | 0.0605 | 0.001896 | 0.002699 | 212 (0.002699) |

Over the 400 samples fpeak's sigma/mean is 0.01595, within the limit 0.05 of the row `fpeak_spread`, and `signoff sim` printed 0.01595 for the same row over 400 samples. `signoff run` judges that row on the first 40 samples only, whose sigma/mean is 0.01471.

![fpeak over 400 mismatch samples, band edges dashed](mc400_fpeak.png)
<!-- end of the part generated by `python -m sg13cells.measure.mc` -->

## Verilog-A view

A filter of `ddt` sections is linear, so a comparator on CLK would give the pulse inverted on every
falling edge (finding 14). A one-shot with a sharp fall would give a second, inverted pulse at its own
fall (finding 17). The filter is driven instead by c x (1 - lowpass(c)), where c is a smooth comparator
on CLK and lowpass a first-order section of about 0.5 ns. The model's test compares fpeak, vpp,
energy and bw10 with the `pulse` bench at tt, and the output's peak-to-peak outside the main pulse,
over the whole period, against 10 % of vpp. The view is not built yet (pending row
`brief:view:veriloga`).

