# Guard rings, delay chain, matched pairs, mirrors and MIM arrays

## Guard rings

A guard ring is a closed band of taps drawn around a cell you give it. `ptap_ring` ties the substrate
and `ntap_ring` ties an n-well. You normally call `surround`, which puts the ring around every shape of
the cell and adds the ring's net to the cell's ports:

```python
from sg13cells.primitives import mos, ntap_ring, ptap_ring

nmos = ptap_ring.surround(mos.make("nmos", w=1.0, l=0.13, nf=2, bulk="VSS"), "VSS", name="nmos_ptap_ring")
pmos = ntap_ring.surround(mos.make("pmos", w=1.0, l=0.13, nf=2, bulk="VDD"), "VDD", name="pmos_ntap_ring")
```

Give the devices inside the ring's net as their bulk. The ring's net may also be a port the cell has
already, such as an inverter's VSS rail (`inv_2l_ptap_ring`), since both tie the same substrate. `ptap_ring.make(box)` and `ntap_ring.make(box)`
draw a ring alone around a box in nm. A ring alone has no device, so it can't pass signoff's LVS,
which reads taps as wires. Sign a ring off around the device it guards.

| ring | layers | default net | inside the ring |
|---|---|---|---|
| `ptap_ring` | Activ, Cont, Metal1, pSD over the band | VSS | nmos devices on the substrate |
| `ntap_ring` | Activ, Cont, Metal1, NWell over the band and the whole inside | VDD | pmos devices in the ring's own well |

The band is 0.30 um wide on Activ and Metal1, with contacts at a 0.51 um pitch. Every shape of the
guarded cell stays inside the band's Activ by at least 0.34 um in a substrate ring (pSD.b + pSD.c1,
which also covers pSD.d + pSD.c1 and NW.f) and 0.22 um in an n-well ring (M1.e). The ring's x edges lie on the 0.51 um placement pitch and its y edges on the 5 nm
grid. A ring is at least 1.53 um on each side, and a smaller box gets a ring of that size. The ring's
net is labelled on the bottom band's Metal1.

Each ring is its own GDS subcell, named `ptap_ring_WxH` or `ntap_ring_WxH` (nm). The ring check finds
rings by these names.

### Ring check

`make ring-check` runs `python -m sg13cells.checks.ring` on every ringed showcase cell. For each ring
subcell in the hierarchy, the merged Activ and the merged Metal1 must each form exactly one polygon
with exactly one hole. Every device (GatPoly over Activ, outside ring cells) must lie in the hole of a
ring, and every ring must hold a device. The command exits non-zero on any problem:

| message | cause |
|---|---|
| `ring open: CELL/RING at (x,y): LAYER forms N polygons with M holes` | a gap or a missing side in the ring's Activ or Metal1 |
| `ring implant: CELL/RING: Activ at BOX lies outside pSD` (or `inside NWell`) | a substrate ring's tap not wholly under pSD, or in a well; the n-well ring's the other way round |
| `device outside ring: BOX in CELL` | a device in no ring's hole |
| `ring guards no device: CELL/RING` | a closed ring with nothing in it |
| `no ring found in CELL` | no ring subcell in the GDS |
| `GDS not found: PATH`, `GDS unreadable: PATH: reason` | a missing, garbled or multi-top file |

A gap in a ring's pSD or NWell leaves that part of the band untied, so the check also holds every
ring's Activ under its own implant. `python -m sg13cells.checks.psd_gap` cuts two gaps into the pSD
of `nmos_ptap_ring`'s right side and runs the kit's `run_drc.py`, without the density rules, on each.
On commit d6ac259 (2026-12-23) the intact ring had no violation. A 1 um gap failed only Cnt.g1 and
Cnt.g2, two markers each, at the contacts it uncovers in whole or in part. A 0.17 um gap between two
contacts, the widest that keeps Cnt.g2's 0.09 um from both, failed only pSD.b.

The planted fault `ring_gap` (`tests/cases/faults/ring_gap.patch`) leaves the right side out of every
ring. signoff applies it to a copy, runs `make gds` and `make ring-check`, and expects `ring open`.

## Delay chain

`delay_chain.make(stages, wn, wp, l, nf, inverting)` places N matched stages between two dummy
stages. A stage is one inverter, or two in series when `inverting=False`. Every inverter is the same
cell, placed at the same orientation, so each stage has the same neighbours on both sides.

| port | use |
|---|---|
| IN | input of the front dummy, labelled on Metal2 at the chain's left edge |
| T0 | output of the front dummy, input of stage 1 |
| T1 .. TN | output of stage k, input of stage k + 1; TN drives the tail dummy |
| VDD, VSS | the n-well and substrate tie rails, continuous along the chain |

Every output reaches the next input on the same Metal2 wire, which ends in a Via1 on the next gate's
contact. The front dummy has that wire too, starting 0.355 um left of the rails (at the inv_2l size),
so its input load matches the others. Leave the tail dummy's output open.

Each stage's delay is set by its W, L and the next stage's gate. Load a tap in a block with what
loads every other tap, or the matching is lost.

You can size a stage with fingers. `nf` gives each device of every inverter that many fingers of
width `wn` or `wp`. The output bar of a fingered inverter runs on the same Metal2 track as its gate
contacts, so the wire from the previous output starts at that unit's last drain and lands on the first
gate, left of every drain column. At the 0.51 um gate pitch (L = 0.13 um with contacted fingers) the
Via1 is placed on a Metal1 stub left of the gate pad to keep M2.b from the first drain.
`tests/test_delay_chain.py` counts the merged Metal2 pieces of each
chain it builds (one for IN and one for each inverter's output) to show that no wire crosses a
neighbour. The showcase has two chains of each kind, one at one finger and one with fingers.

| cell | stages | nmos / pmos finger (W/L, um) | nf |
|---|---|---|---|
| `chain6_inv2l` | 6 inverting | 0.30/0.26, 0.60/0.26 | 1 |
| `chain3_buf2l` | 3 non-inverting | 0.30/0.26, 0.60/0.26 | 1 |
| `chain4_inv_nf2` | 4 inverting | 0.30/0.26, 0.60/0.26 | 2 |
| `chain3_buf_nf3` | 3 non-inverting | 0.50/0.13, 1.00/0.13 | 3 |

### Bench `chain`

`benches/chain.sp` drives the showcase chain `chain6_inv2l` (6 inverting stages, nmos 0.30/0.26 um,
pmos 0.60/0.26 um) through a copy of `inv_2l`, so that IN carries a stage's own edges. It records one
rising and one falling IN edge with a 0.25 ps maximum step and writes `chain.raw`. Then
`python -m sg13cells.measure.chain --stages 6` reads the raw file:

| figure | meaning |
|---|---|
| `stage_mismatch_pct` | largest \|t_i - mean\| / mean over a group, in %, where a group is the stages whose outputs switch the same way after one IN edge |
| `tpd_rise_ps`, `tpd_fall_ps` | mean delay of the stages whose output rises, or falls |
| `worst_stage` | the stage with the largest deviation |

Delays are taken between VDD/2 crossings, interpolated between time points. The script fails, and
prints no figure, on a missing or unreadable raw file, a missing trace, a gap in the taps, a stage
count other than `--stages`, a tap that does not switch after an edge, or a group of one stage.

### Results

From `signoff run signoff/primitives.toml` by `.ci/run` on a clean clone of commit 9bb459c,
2026-12-22, signoff 1.6c, on the chain extracted with wire resistance (`parasitics = "rc"`):

| corner | stage_mismatch_pct | tpd_rise_ps | tpd_fall_ps |
|---|---|---|---|
| tt | 0.418 | 72.66 | 58.75 |
| ss_wcs_hot | 0.420 | 94.80 | 81.52 |
| ss_bcs_hot | 0.420 | 94.80 | 81.52 |
| ff_bcs_cold | 0.412 | 56.42 | 44.21 |
| ff_bcs_hot | 0.429 | 72.77 | 57.27 |
| sf | 0.399 | 69.19 | 63.52 |
| fs | 0.433 | 76.07 | 54.43 |

The row `stage_delay_match` (at most 2 %) is met at every corner. Stage 1 is the worst stage at every
corner, about 1 % faster than its group on its rising output. Its input T0 comes from the front dummy,
which is driven from the bench's `inv_2l` through a wire that differs from a tap's.

More runs on the same commit, with `signoff sim signoff/primitives.toml chain`:

| run | result |
|---|---|
| `--at vdd=1.08,1.32`, all corners | stage_mismatch_pct 0.38 .. 0.45 % |
| `--schematic`, all corners | stage_mismatch_pct 0.40 .. 0.57 %, worst stage 6; tt tpd_rise 66.20 ps, tpd_fall 53.43 ps |
| `--corner tt --samples 20` (random mismatch) | stage_mismatch_pct 1.65 .. 6.16 %, sigma 1.45 % |

The locked row judges the systematic part only. With random device mismatch, stages this small
(0.3 and 0.6 um wide) differ by more than 2 % in most samples. Widen the stage where random matching
counts, since the delay spread falls roughly as one over the square root of the gate area.

At tt the extracted stage is about 9 % slower than the schematic one. The schematic's device lines give
no source and drain areas, so the kit's model computes them from w, and they keep the model's default
`pre_layout=1`, an allowance for the capacitance at the gate's edges. The extracted lines carry the
drawn areas, `pre_layout=0` and the wiring. Which of these sets the 9 % was not separated by a run
(`doc/uwb_pg.md`, Schematic against layout, separates them for the pulse generator).

### Cross-checks

`tests/test_chain_bench.py` runs the bench on the schematic netlist at tt and compares stage 3 with a
second simulation, `tests/cases/stage_fo1.sp` run through spicelib, where one `inv_2l` sits between
two copies on each side. In a pytest run on the clean clone of commit 9bb459c (2026-12-22) they gave
66.30 against 66.11 ps rising and 53.50 against 53.49 ps falling. The test allows 2 %, under half the stage's 24 % rise/fall skew, so a swapped edge
fails as well as a factor of 2.

The same test compares the fanout-of-one delay with the fanout-of-four one (`tests/cases/stage_fo4.sp`).
Logical effort gives FO1 / FO4 = (p + 1) / (p + 4), which is 0.30 .. 0.40 for a parasitic delay p of
0.3 .. 1. That run gave 66.11 / 208.32 ps = 0.317 rising and 53.49 / 161.43 ps = 0.331 falling, inside
that range with its 15 % margin.

`test_bench_sees_one_weak_stage` narrows the nmos of stage 3 by 10 % in the schematic netlist. In a
pytest run of `tests/test_chain_bench.py` on commit d6ac259 (2026-12-23) it printed stage_mismatch_pct
2.67 % with stage 3 as the worst, so a single device of that size off by 10 % is just past the row's
limit.

### Trim load

`trim_load.make(bits, ws, wc, l, frame_wn, frame_wp)` is a switched-capacitor load for one node of a
delay chain. Bit i switches 2^i NMOS fingers of width `ws` from N to a node of its own, and that node
is the gate of 2^i PMOS fingers of width `wc` whose source and drain sit on VDD. So bit i adds 2^i
units of load when its TRIM input is high, and only the switches' junctions when it is low. The
inputs drive gates only, so no code draws static current.

| port | use |
|---|---|
| N | the loaded node |
| TRIM0 .. TRIM{bits-1} | the bits, static |
| VDD, VSS | the tie rails |

The rows and ties are those of `inverter.make(wn=frame_wn, wp=frame_wp)`, so the cell abuts a delay
stage of that size and continues its rails. `delay_chain.make(load=...)` places one load right of
each inverter that drives T0..TN or the tail, and runs each bit on a Metal4 track along the chain to a
pin at its left edge.

| cell | bits | switch / capacitor finger (W/L, um) | frame nmos / pmos (um) |
|---|---|---|---|
| `trim_load_b3` | 3 | 0.30/0.26, 0.60/0.26 | 1.0 / 2.0 |
| `trim_load_b5` | 5 | 0.20/0.13, 0.85/0.13 | 1.1 / 2.35 |

## Matched pairs

`pair_interdigitated.make(kind, w, l, nf)` and `pair_common_centroid.make(kind, w, l, nf)` draw two
devices A and B of `nf` fingers each in one row of a single transistor template. Every finger has the
same orientation. A unit is two fingers about one drain, and neighbouring units share a source column.
One dummy finger sits at each end, with its gate and both sides on S, so LVS drops it as a shorted
device. The row is placed in a substrate ring on VSS (nmos) or an n-well ring on VDD (pmos).

| pattern | generator | nf per device | order of the units |
|---|---|---|---|
| interdigitated | `pair_interdigitated` | even | A B A B .. |
| common centroid | `pair_common_centroid` | a multiple of 4 | A B B A, repeated |

Any other `nf` raises a ValueError naming `nf`.

| port | where |
|---|---|
| DA, DB | Metal2 tracks across the row, one Via1 on each drain column; both tracks have the same length |
| GA, GB | Metal2 tracks above the row; each unit's two gates share a poly and Metal1 bar lifted to its track |
| S | Metal1 bar under the row, joining every source column and the dummies' gates |
| VSS or VDD | the ring, which is also the devices' bulk |

Every port is labelled at the centre of its wire. Connect the tail at the centre of the source bar,
where S is labelled. A tail taken from one end turns the bar's resistance into a gradient along the
row, which the common-centroid order cancels to first order and the interdigitated order does not.
For the large showcase pairs (an 18.6 um bar of 0.3 um Metal1 at 0.11 ohm/sq, 160 uA) a hand estimate
of the bar alone puts the mean source potentials of A and B 60 uV apart in the interdigitated pair
with the tail at one end, and none with it at the centre. The common-centroid pair sees 15 uV either
way. The gate needs about 1.2 times that, since the body effect adds to the source's own share. The interdigitated row is mirror-symmetric with A and B exchanged, so its
sources see the same wiring. In the common-centroid row A holds both end units, whose outer source
columns carry one finger's current instead of two, so A's sources sit slightly lower and its gate
needs a little less voltage at balance.

## Current mirror

`mirror.make(kind, w, l, nf, ratios)` draws a diode-connected reference of `nf` fingers and one output
for each entry of `ratios`, output k having `ratios[k] x nf` fingers. Both counts must be multiples
of 4. The units are interleaved evenly over one half of the row and mirrored into the other half, so
every device has its centroid at the row's centre. One gate bar joins every gate above the row, and
the reference's drain columns rise to it on Metal1. The sources and the dummies share the Metal1 bar
under the row, which is strapped to the ring at its centre.

| port | where |
|---|---|
| REF | the reference's Metal2 drain track, and through the diode tie the shared gate bar |
| OUT1 .. OUTn | one Metal2 drain track an output, all of the reference's track's length |
| VSS or VDD | the sources' rail and the ring |

The planted fault `mirror_m1_spacing` (`tests/cases/faults/mirror_m1_spacing.patch`) moves the Metal1 of
the shared gate bar 30 nm down, which leaves 0.15 um to the S/D columns, under M1.b (0.18 um).
signoff applies it to a copy, runs `make gds`, and expects its drc check to fail. Only the mirrors
have that bar.

## Showcase cells

| cell | generator and size | devices |
|---|---|---|
| `pair_id_w1_nf4` | interdigitated nmos, w 1 um, l 0.26 um, nf 4 | 2 x 4 um |
| `pair_id_w2_nf8` | interdigitated nmos, w 2 um, l 0.5 um, nf 8 | 2 x 16 um |
| `pair_cc_w1_nf4` | common-centroid nmos, w 1 um, l 0.26 um, nf 4 | 2 x 4 um |
| `pair_cc_w2_nf8` | common-centroid nmos, w 2 um, l 0.5 um, nf 8 | 2 x 16 um |
| `pair_id_pmos_w1_nf4` | interdigitated pmos, w 1 um, l 0.26 um, nf 4 | 2 x 4 um |
| `pair_cc_pmos_w1_nf4` | common-centroid pmos, w 1 um, l 0.26 um, nf 4 | 2 x 4 um |
| `mirror_nmos_x1` | nmos, w 1 um, l 0.5 um, nf 4, ratio 1 | 4 um : 4 um |
| `mirror_pmos_x1x2` | pmos, w 2 um, l 1 um, nf 4, ratios 1 and 2 | 8 um : 8 um : 16 um |

All eight are extracted with wire resistance (`parasitics = "rc"`), since a capacitance-only netlist
cannot show a DC offset or ratio error.

### Benches `pair_id`, `pair_cc` and `mirror`

`benches/pair_id.sp` and `benches/pair_cc.sp` run the three pairs of their pattern on ideal tail
currents of 5 uA per um of total width (40 uA, 160 uA and 40 uA), with the drains held at vdd/2. The
gates sit at plus and minus half of vid about a common mode of 0.7 V, or 0.7 V below vdd for the pmos
pair. They sweep vid from -25 to 25 mV in 0.05 mV steps with the solver's
tolerances tightened (reltol 1e-7). `python -m sg13cells.measure.pair` finds, for each pair, the vid
where the two drain currents are equal, interpolated between sweep points.

`benches/mirror.sp` feeds each reference 5 uA per um of its width (20 uA and 40 uA). A unit-gain
source holds every output at its reference's drain voltage, and zero-volt sources measure the
currents. `python -m sg13cells.measure.mirror` divides each output current by the reference's.

| figure | meaning |
|---|---|
| `offset_mv` | the greatest \|balance vid\| of the three pairs, in mV; `offset_small_mv`, `offset_large_mv` and `offset_pmos_mv` each |
| `ratio_err_pct` | the largest \|Iout / Iref - ratio\| / ratio over both mirrors' outputs, in %; also each mirror's and each output's ratio |

The post scripts print no figure, and exit non-zero, on a missing or unreadable raw file, a missing
or non-finite vector, drains or outputs more than 1 mV from where the bench must hold them, a sweep
with no balance point or with more than one, and a zero reference current.

### Results

From `signoff run signoff/primitives.toml` by `.ci/run` on a clean clone of commit 0001c50,
2026-12-22, signoff 1.6c, on the extracted netlists with wire resistance, rounded to four decimals:

| corner | pair_offset_id (mV) | pair_offset_cc (mV) | mirror_ratio (%) |
|---|---|---|---|
| tt | 0.0044 | 0.0305 | 0.0372 |
| ss_wcs_hot | 0.0044 | 0.0311 | 0.0317 |
| ss_bcs_hot | 0.0044 | 0.0311 | 0.0317 |
| ff_bcs_cold | 0.0044 | 0.0301 | 0.0423 |
| ff_bcs_hot | 0.0045 | 0.0315 | 0.0320 |
| sf | 0.0044 | 0.0304 | 0.0374 |
| fs | 0.0044 | 0.0305 | 0.0372 |

All three rows are met at every corner (limits 0.2 mV, 0.2 mV and 1 %). The interdigitated pairs
are within 0.0045 mV, the small nmos and the pmos pair being the worst. The worst common-centroid
pair is the large one, balanced at -0.0305 mV at tt with GA below GB, as described above. The small
nmos and pmos ones balance at -0.0127 and +0.0132 mV. The pmos sign is the other way because a pmos
draws more current with its gate lower. The worst mirror output is the pmos mirror's ratio-2 output
(2.00074 at tt). The offsets barely move over the corners because they come from wire and contact
resistance times fixed currents. Magic extracts that resistance at its typical sheet values, the same
at every corner.

More runs on commit f49d235, with `signoff sim signoff/primitives.toml BENCH`:

| run | pair_id | pair_cc | mirror |
|---|---|---|---|
| `--at vdd=1.08,1.32`, all corners | 0.0044 .. 0.0046 mV | 0.0300 .. 0.0330 mV | 0.0317 .. 0.0423 % |
| `--corner tt --samples 20`, small nmos | sigma 3.1 mV, up to 12.5 mV | sigma 2.7 mV, up to 12.7 mV | sigma 2.3 %, up to 7.5 % |
| `--corner tt --samples 20`, large | sigma 1.1 mV, up to 3.6 mV | sigma 1.3 mV, up to 4.1 mV | sigma 0.24 %, up to 0.95 % |
| `--corner tt --samples 20`, small pmos | sigma 1.8 mV, up to 6.4 mV | sigma 2.0 mV, up to 6.3 mV | |

The locked rows judge the systematic part only. Random mismatch is one to three orders of magnitude
larger and falls as one over the square root of the gate area, so size a pair or a mirror from its
random offset, not from these rows. The extracted devices carry no stress (LOD) parameters, so the
simulations do not show what the dummies do for the end fingers.

### Cross-checks

`tests/test_pair_bench.py` runs both pair benches on the schematic netlists at tt, where the offset of
every pair is under 1 uV. It then puts 10 ohm in series with one device's source of the small pair, and
ties each bulk to its own source to keep the body effect out. At balance each device carries 20 uA, so
the hand value is 0.200 mV, with the degenerated gate higher. The test allows 10 %. A servo deck run
through spicelib (`tests/cases/pair_servo.sp`) drives vid from the current difference at a gain of
1e7 V/A, and `test_sweep_agrees_with_servo` compares it with the sweep. In a pytest run of
`tests/test_pair_bench.py` on commit d6ac259 (2026-12-23) the bench gave +0.2125 mV with 10 ohm in A's
source and -0.2125 mV with it in B's, and the servo found 0.21243 mV against the sweep's 0.21250 mV.
The lower Vds of the degenerated device adds the 6 % over the hand value.

`tests/test_mirror_bench.py` runs the mirror bench on the schematic netlists at tt and compares each
output's ratio with its drawn W/L over the reference's. `test_resized_output_is_read_as_drawn` then
gives the small mirror's output 6 and 2 fingers in its netlist line. In a pytest run on commit d6ac259
(2026-12-23) the showcase mirrors read 1.00000, 1.00000 and 1.99999 against 1, 1 and 2, and the
resized outputs 1.50000 and 0.50000, each a 50 % error, against hand values of 1.5 and 0.5.

## MIM capacitor arrays

`cmim_template()` in `sg13cells/tech/templates.py` draws one `cap_cmim` unit of w x l um: the MIM, a
Metal5 bottom plate 0.6 um beyond it (MIM.c), a TopMetal1 top plate 60 nm inside it, and an array of
0.42 um Vmim cuts held 0.48 um inside the MIM (MIM.d, and TV1.d inside the top plate). The cuts are
0.84 um apart, as the kit's cmim PCell spaces them, because the DRC deck has no Vmim space rule. A
side must be at least 1.76 um, and w x l must lie in MIM.f .. MIM.g (1.3 .. 5625 um2). The unit's
netlist line is `cap_cmim w= l=`, top plate first. At the typical corner a unit is
1.5 fF/um2 x w x l + 0.04 fF/um x 2 (w + l), so 8.1 x 8.1 um gives 99.7 fF.

`cmim_array.make(w, l, units)` builds one capacitor for each count in `units`, 2 to 26 of them:
A of `units[0]` such units, B of `units[1]`, C of `units[2]` and so on, all sharing the bottom net N.

```python
from sg13cells.primitives import cmim_array

pair = cmim_array.make(w=8.1, l=8.1, units=(5, 4), name="cmim_co_cd")
three = cmim_array.make(w=5.0, l=5.0, units=(4, 2, 2), name="cmim_3cap_w5")
```

| port | two capacitors | three or more |
|---|---|---|
| TA, TB, TC ... | TopMetal2 buses above (TA) and below (TB) the array | TopMetal1 buses stacked above the array, TA nearest |
| N | the Metal5 band along the bottom row of dummies, joined to every bottom plate | the same |

### Placement

The labels are point-symmetric about the centre of the active block, so every capacitor has its
centroid there. Every count must therefore be even, except that one count may be odd when the total
is odd, and that capacitor takes the centre unit. Any other set of counts, such as (3, 3), (3, 1, 2)
or (1, 1, 1), raises a ValueError that names `units` and the capacitors with odd counts. Each
capacitor's pairs of opposite units are interleaved from the centre outwards.

Two capacitors fill the most nearly square block that holds them exactly. Three or more are placed
in two rows, or in one row for an odd total, so that every unit has the same rows above and below it:
a dummy row and an active row, or two dummy rows. An array of many units is long as a result. The
block is ringed by dummy units whose top plates are tied to N through one TopVia1 each, pointing out
of the array, and which LVS drops as shorted devices. Each column's bottom plates are one Metal5
strip. The two dummy rows join the strips for two capacitors, and only the lower one for three or
more, since their trunks cross the upper dummy row, where a band would only add capacitance from the
tops to N.

### Wiring of two capacitors

Each active top plate rises through TopVia2 to a TopMetal2 stub of the same shape: A's run to a trunk
in the channel on the unit's right, B's to one on its left. Each capacitor has a trunk in every
channel it can reach, used or not, so A and B have the same number of trunks, all of one length,
crossing the same Metal5. A unit's top plate is kept at least 1 um from the trunks beside it. A side
must be at least 2.02 um to hold a TopVia2.

### Wiring of three or more capacitors

Every unit has wiring of its own. Its top plate leaves on a TopMetal1 tab, 1.9 um wide, into the
channel beside it, to the right in the lower (or only) row and to the left in the upper row. There
one TopVia2 lifts it onto a TopMetal2 trunk that serves that unit alone, 0.94 um from the MIM. A
channel holds at most two trunks, one from each side, 2 um apart. Every trunk runs from the lowest
tab up to the outermost bus, and a second TopVia2 joins it to its capacitor's TopMetal1 bus, which
passes under the other capacitors' trunks. The least side is 2.02 um, as for two capacitors.

These hold exactly:

- every trunk has the same length, width and layer, and each unit has exactly one;
- every tab has the same shape outside its MIM, mirrored in the upper row;
- every unit sits between a dummy row and an active row, or between two dummy rows.

These do not:

- The buses differ in length and in their distance from the array. They start 8 um, the side halo
  of the kit's Magic extraction, above the upper dummies' ties, so the extracted netlist gives them
  no capacitance to N, but a small one remains in silicon.
- A unit at the end of a row whose tab points at a dummy column (two such units in two rows, one in
  a single row) faces N where the other units face a top plate. The dummy columns are therefore moved
  out until those tabs end 8 um from the dummies' plates. In the extraction of `cmim_3cap_w5` below,
  A's routing still comes out 0.052 fF short of four units at the mean of B's and C's (1.455 fF a
  unit). If A's inner units match B's and C's, each end unit gets 0.026 fF less, which is 0.07 % of a
  5 um unit.
- Tabs and trunks of different capacitors run side by side and cross under the buses, so the
  capacitance between two tops is not matched (see the extraction below).

### Parasitic capacitance

The table gives the showcase arrays' parasitic capacitance in fF, from `signoff extract
signoff/primitives.toml CELL --to DIR` and `python -m sg13cells.measure.mim_parasitics DIR/CELL.spice`
on commit d6ac259 (2026-12-23, signoff 1.6c). The extraction puts each capacitor's routing between its
top and N. Where a row gives a figure for each top, they are in the order TA, TB, TC.

| figure | `cmim_1to1_w5` | `cmim_co_cd` | `cmim_3cap_w5` |
|---|---|---|---|
| N to the substrate | 19.57 | 43.56 | 27.51 |
| each top to the substrate | 3.26, 3.26 | 10.59, 9.78 | 9.68, 2.62, 4.08 |
| between the tops | 4.99 | 11.38 | 5.75 (TA to TB), 4.18 (TA to TC), 6.39 (TB to TC) |
| routing to N | 4.480, 4.480 | 13.54, 11.17 | 5.767, 2.911, 2.908 |
| routing to N, a unit | 2.240, 2.240 | 2.708, 2.792 | 1.442, 1.455, 1.454 |

Put the array's N on the node whose substrate capacitance matters least. The bottom plates and bands
give N 43.56 fF to the substrate in `cmim_co_cd`, against about 10 fF for each top.

### Showcase cells and bench `caps`

| cell | units | capacitors |
|---|---|---|
| `cmim_1to1_w5` | 2 + 2 of 5 x 5 um, 4 x 4 with the ring | 2 x 76.6 fF |
| `cmim_co_cd` | 5 + 4 of 8.1 x 8.1 um, 5 x 5 with the ring | 498.6 fF : 398.8 fF, uwb_pg's C_o : C_d |
| `cmim_3cap_w5` | 4 + 2 + 2 of 5 x 5 um, lower row C A B A, upper row A B A C, 6 x 4 with the ring | 153.2 fF : 76.6 fF : 76.6 fF |

All three are extracted with capacitance only, as Magic's resistance extraction can fail on cells with
no MOS. `benches/caps.sp` drives N of each array with a 1 V ac source at 1 GHz and holds every top at
ac ground through a zero-volt source, so each source's current gives the whole capacitance between
its top and N, routing included. Coupling between the tops, and to the substrate, carries no current
there. `python -m sg13cells.measure.caps` takes C = Im(I / V) / (2 pi f) for each top, named with
`--dut NAME:UA:UB[:UC...]`. For every pair of an array's capacitors, the earlier one (A before B
before C) over the later, it finds \|C_i / C_j - drawn ratio\| / drawn ratio in %. It prints each
array's capacitances (`ca_NAME_ff`, `cb_NAME_ff` ...), the ratio of its worst pair and that pair's
error, and `ratio_err_pct`, the largest error of all the arrays. It fails on a raw file that is not
of an ac analysis, a top current that the `--dut` counts do not name or that is missing, a branch
whose loss exceeds a tenth of its susceptance, and the same file faults as the other post scripts.

### Results

From `signoff run signoff/primitives.toml` on commit b020b98, 2026-12-22, signoff 1.6c (verdict
SIGNOFF PASS). The worst pair of `cmim_3cap_w5` is C_A / C_B at every corner.

| corner | C_A cocd (fF) | C_B cocd (fF) | error cocd (%) | C_A three (fF) | C_B three (fF) | C_C three (fF) | error three (%) | cap_ratio (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 512.09 | 410.01 | 0.0825 | 158.97 | 79.511 | 79.508 | 0.0343 | 0.0825 |
| ss_wcs_hot | 561.51 | 449.54 | 0.0752 | 174.03 | 87.042 | 87.039 | 0.0313 | 0.0752 |
| ss_bcs_hot | 463.05 | 370.78 | 0.0912 | 144.02 | 72.037 | 72.034 | 0.0378 | 0.0912 |
| ff_bcs_cold | 462.78 | 370.56 | 0.0912 | 143.94 | 71.995 | 71.992 | 0.0379 | 0.0912 |
| ff_bcs_hot | 463.05 | 370.78 | 0.0912 | 144.02 | 72.037 | 72.034 | 0.0378 | 0.0912 |
| sf | 512.09 | 410.01 | 0.0825 | 158.97 | 79.511 | 79.508 | 0.0343 | 0.0825 |
| fs | 512.09 | 410.01 | 0.0825 | 158.97 | 79.511 | 79.508 | 0.0343 | 0.0825 |

The row `cap_ratio` (at most 0.5 %) is met at every corner, the worst array being `cmim_co_cd`. Its
routing adds 13.5 fF to C_A and 11.2 fF to C_B in the extracted netlist, about 2.4 fF a unit for the
stubs and 1.7 fF for each capacitor's trunks. The trunks' share is the same for both capacitors
rather than in proportion to their units, which is what leaves the 0.08 % at tt. `cmim_1to1_w5`
reads 81.08 fF on both tops and a ratio error of 0 at every corner, since its extraction is exactly
symmetric. In `cmim_3cap_w5` the routing adds 5.767 fF to C_A, 2.911 fF to C_B and 2.908 fF to C_C,
1.455 fF a unit except at the two end units of A.

With random mismatch (`signoff sim signoff/primitives.toml caps --corner tt --samples 20`, same
commit), the ratio error of `cmim_1to1_w5` spread to 0.002 .. 0.357 %, that of `cmim_co_cd` to
0.007 .. 0.222 %, and that of `cmim_3cap_w5`, the worst of its three pairs, to 0.053 .. 0.548 %
(sigma 0.13 %), one sample of the 20 above 0.5 %. The kit's mismatch model scales as one over the
square root of a unit's area, so larger units match better, and the two-unit capacitors of 5 um
units are the weakest here. Signoff judges `cap_ratio` without mismatch.

### Cross-checks

`tests/test_caps_bench.py` reads the area capacitance of the typical corner (`cap_carea`, 1.5 fF/um2)
from `cornerCAP.lib` and the perimeter capacitance (CJSW, 0.04 fF/um) from the cmim model, and
compares the bench's capacitance a unit, on the schematic netlists at tt, with the hand value. The
test allows 2 %. In a pytest run on commit d6ac259 (2026-12-23) the arrays gave 38.300 fF (5 um) and
99.711 fF (8.1 um) a unit, equal to the hand values. The extraction of `cmim_1to1_w5` (Parasitic
capacitance) puts 4.48 fF of routing on each top. Added to the schematic's 76.60 fF
(2 x 38.300 fF), that makes up the 81.08 fF that signoff read at tt on commit b020b98 (MIM capacitor
arrays, Results).

`tests/test_cmim_array.py` reads arrays of three and four capacitors back from GDS and follows each
labelled bus through TopVia2, the trunks and the tabs to its MIM units: each reaches exactly its own
units, one trunk each, with every capacitor's centroid at the centre of the active block.
