Design review: cases from the second review of the plan
========================================================

Cases found by reading the plan and the specification (no simulation in that review). Each holds for
the plan as it stands; none of the parts it names is built yet, so each is a rule in the block's
description (``doc/uwb_pg.md``) and a row on ``signoff/pending``. No simulation was run for them here.

1. pulse_short measures mismatch samples before X settles
   X floats behind C_o and moves by the push/pull charge difference each pulse (about 48 mV a pulse
   for 3 % into 0.5 pF). After 3 pulses it has moved about 0.1 V, so the pulse still looks nominal
   while in use X drifts on until a shaping transistor leaves saturation. Rule: a settling count
   measured on the worst mismatch sample and supply; a run fails if X still moves from pulse to pulse.
   Status: not built yet; pending row ``uwb_pg:goals:pulse_short_settled``.

2. No figure sees a second pulse on the falling clock edge
   A 30 % falling-edge pulse 5 ns after the main one ripples the one-period spectrum by 5.4 dB and
   still passes vpp, fpeak, bw10 and energy. Rule: a goal at every corner on the p-p output after the
   falling edge against vpp; each NOR2 takes the inverse of a tap and the later tap itself.
   Status: not built yet; pending row ``uwb_pg:goals:falling_edge_pp_ratio``.

3. The Verilog-A model pulses, inverted, on each falling edge
   A linear ``ddt`` filter answers the falling CLK step with the inverted pulse; the planned test
   (fpeak within 3 %, vpp, energy) passes it. Rule: drive the filter from a one-shot of CLK and the
   inverse of its filtered copy; the test compares the output over the whole period.
   Status: not built yet; pending row ``uwb_pg:view:veriloga_falling_edge``.
