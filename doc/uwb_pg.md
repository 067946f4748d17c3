# uwb_pg: description of the block (not built yet)

The 1.2 V impulse-radio UWB pulse generator: one 7th-derivative Gaussian pulse a clock period, on the
rising edge. Its limits are the locked specification (`signoff/uwb_pg.limits.toml`). No part of the
block is built yet; every row, view and fault is on `signoff/pending`. This page holds the rules its
parts must keep once they are built, each with the pending row that stands for it until then.

## Circuit

- CLK -> input buffer -> matched delay line (taps t0..tN) -> two NAND2 (falling triangles A, C into
  PMOS MP1, MP2) and two NOR2 (rising triangles B, D into NMOS MN1, MN2) -> drains X -> C_o -> node N;
  N -> bondwire L_d (pin LD) -> ground; N -> C_d -> OUT -> 50 ohm (bench).
- One pulse per clock period, on the rising edge. The falling edge drives no shaping transistor.
- Gate inputs (second review, case 2): each NAND2 and each NOR2 takes the inverse of a tap and the later
  tap itself, so that its output moves only after a rising clock edge. A NOR2 fed by a tap and the
  inverse of a later tap goes high only on the falling edge: that wiring is wrong.

## Benches

- `pulse_short` (second review, case 1): X has no DC path and drifts by the difference of push and pull
  charge each pulse (about 48 mV a pulse for a 3 % imbalance into C_o = 0.5 pF). Its pulses are counted
  after a settling count measured on the worst mismatch sample and the worst supply, and a run fails
  when X still moves from one measured pulse to the next. Pending row `uwb_pg:goals:pulse_short_settled`.
- Falling edge (second review, case 2): a goal at every corner limits the peak-to-peak output in the
  half period after the falling clock edge against `pulse.vpp_mv`. A one-period spectrum can't show a
  second pulse as a line, and vpp, fpeak, bw10 and energy can all pass with one. Pending row
  `uwb_pg:goals:falling_edge_pp_ratio`.

## Verilog-A view

- (second review, case 3) A filter of `ddt` sections is linear: driven by a comparator on CLK it gives
  the pulse inverted on every falling edge. The filter is driven instead by a one-shot made of CLK and
  the inverse of a filtered copy of CLK, so it sees one step a period. The model's test compares the
  output over the whole period, falling edge included, besides fpeak, vpp and energy. Pending row
  `uwb_pg:view:veriloga_falling_edge`.
