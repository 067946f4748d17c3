Design review table
===================

The plan of the library and of ``uwb_pg`` went through three review rounds: the first (findings 1 to
11), a second that read the plan and the specification without simulating (12 to 15), and a review of
the mended sections with small ngspice and numpy probes (16 to 19). Each row gives the failing case,
its severity, the fix and the test or run that covers it now. Where the part is not built yet, the row
names its line on ``signoff/pending``.

Severity: *high* where a binding row would fail on a sound design or pass on a broken one, *medium*
where a check, fault or budget would misjudge, *low* for bookkeeping.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - C_o in series with the bondwire: X -> C_o 0.5 pF -> L_d 1.5 nH resonates at 5.81 GHz and gives
       14.0 ohm at 4 GHz against 23.7 ohm from equation (1).
     - high
     - C_o sits between the drains X and node N; L_d and C_d both hang from N.
     - ``tests/test_differentiator.py::test_old_network_is_not_ours`` (13.97 ohm for the old network),
       ``::test_equation_one_at_4_ghz`` (23.72 ohm), ``::test_ngspice_ac_against_the_formulas`` (ngspice
       ``.ac`` against both formulas); ``tests/test_uwb_pg_netlist.py::test_co_sits_between_x_and_n``
   * - 2
     - Taps one FO4 (85 ps) apart match no lobe spacing of the 5th-derivative current; four triangles
       85 ps apart peak near 6.3 GHz, above 5.1 GHz at every corner.
     - high
     - Aim at 135 to 150 ps a tap at tt; sizing aims at the network's fpeak.
     - ``python -m sg13cells.sizing.delay`` sweeps the stage for the network's fpeak (``doc/sizing.md``):
       125.6 ps a stage at tt on the schematic, fpeak 4.065 GHz;
       ``tests/test_delay_sizing.py::test_stage_delay_against_ngspice_meas``
   * - 3
     - With C_d following the cap corner the tt fpeak window is 3.93 to 4.09 GHz; MIM-set delay spans
       1.39x to 0.72x, wider than 5.1 / 3.1.
     - high
     - Keep the MIM-set share of a tap small; a trim only as a stored factory code.
     - ``doc/sizing.md``, fpeak by cause: the MIM corner alone moves fpeak by 0.996 and 1.008 times,
       since no stage delay depends on a MIM load; the block's rows stay pending ``uwb_pg:*``
   * - 4
     - A trim searched by the bench absorbs one stage's doubled L, so the delay fault goes uncaught.
     - medium
     - One code per process corner, chosen at 27 C and stored in ``designs/uwb_pg.toml``; benches
       read it and never search.
     - ``doc/sizing.md``, Trim: no trim is needed on the schematic, so there is no code to search; the
       fault stays pending ``brief:fault:delay_stage_double_l``
   * - 5
     - The widths the swing needs leak about 3 uA at ff_bcs_hot against the 2 uA row; the 1 MHz
       stretch row needs about 0.3 uA.
     - high
     - A per-part off-width and leakage table against both; X floats, so the shaping path leaks
       through one PMOS and one NMOS in series.
     - the leakage table by part in ``doc/sizing.md`` (1.37 uA at ff_bcs_hot: meets 2 uA, not 0.3 uA);
       ``tests/test_delay_sizing.py::test_leakage_by_part_against_the_hold_bench``,
       ``::test_inverter_leakage_against_off_width``
   * - 6
     - Single-inverter stages alternate fall and rise delays, so any skew over 4 % fails a 2 % match.
     - high
     - Compare only stages whose outputs switch the same way, for each input edge.
     - bench ``chain`` and ``tests/test_measure_chain.py::test_rise_fall_skew_is_not_mismatch``;
       ``signoff run signoff/primitives.toml``: ``stage_delay_match`` met at all 7 corners
   * - 7
     - signoff reads ptap1 and ntap1 as wires, so a cell holding only a ring fails LVS with no device.
     - medium
     - Sign rings off around the device they guard; the ring's geometry by drc and the own ring
       check.
     - cells ``nmos_ptap_ring``, ``pmos_ntap_ring``, ``inv_2l_ptap_ring`` (drc, lvs, pex);
       ``make ring-check``; ``tests/test_rings.py::test_a_ring_alone_guards_nothing``
   * - 8
     - OpenVAF runs event bodies every step and keeps no state, so an event-driven model compiles and
       pulses before the first clock edge.
     - high
     - A pure DAE model: smooth comparator into a ``ddt`` filter whose step response is the pulse.
     - not built; pending ``brief:view:veriloga``
   * - 9
     - Doubling L moves the gate pitch off the grids, so the delay fault's build fails and counts as
       no catch.
     - medium
     - Templates widen their S/D columns to a whole multiple of the base pitch for any L.
     - ``tests/test_templates.py::test_every_size_lands_on_the_grids``,
       ``::test_double_length_needs_a_wider_pitch``; ``inv_2l`` and ``chain6_inv2l`` (L 0.26 um)
       in drc and lvs
   * - 10
     - The CI budget counted runs, not their length; a 1 MHz ``prr`` run holds about 24 times a
       ``pulse`` run's simulated time.
     - medium
     - Budget by time points, with a large step while idle; time the first extracted tt ``pulse``
       run before fixing the benches.
     - README's measured times for the primitives; the block's benches pending ``uwb_pg:*``
   * - 11
     - uwb_pg holds no mirror, so the mirror fault can't fail its run.
     - medium
     - ``mirror_m1_spacing`` and ``ring_gap`` go in ``signoff/primitives.toml``.
     - Both are [[fault]] entries there. signoff's faults check catches ``ring_gap`` through
       ``make ring-check`` and ``mirror_m1_spacing`` through drc (10 M1.b errors in
       ``mirror_nmos_x1`` in a standalone run of the kit's deck on the patched build).
   * - 12
     - Mismatch samples are measured before X settles; a 3 % push/pull imbalance walks X on, and the
       spread row judges pulses no user gets.
     - high
     - Record after a settling count measured where X settles slowest; ``x_drift_mv`` over 5 mV fails
       the run.
     - not built; pending ``uwb_pg:goals:pulse_short_settled``
   * - 13
     - No figure sees a pulse on the falling edge (a 30 % one passes vpp, fpeak, bw10 and energy), and
       the written gate rule invited one.
     - high
     - NAND2 (t_i, not t_j) and NOR2 (not t_i, t_j), j > i; ``fall_ratio`` held at 0.1 or less.
     - ``tests/test_gate_rule.py`` (every wiring of both gates, and the four gates of
       ``netlists/uwb_pg.spice``); goal pending ``uwb_pg:goals:falling_edge_pp_ratio``
   * - 14
     - The Verilog-A model's linear filter pulses, inverted, on each falling edge and still passes a
       test of fpeak, vpp and energy.
     - medium
     - Drive the filter from a one-shot of CLK; the test compares the whole period.
     - not built; pending ``uwb_pg:view:veriloga_falling_edge``
   * - 15
     - The plan's CI budget of 70 min exceeded the specification's 60.
     - low
     - Whole CI within 50 min on 2 cores; uwb_pg with faults within 35 min.
     - README: the wall time of a whole ``.ci/run`` on a clean clone
   * - 16
     - Shooting steps cost about 34 min of runs on 2 cores; a probe showed X settles by itself (map
       slope 0.42).
     - medium
     - Settle naturally from the operating point for a measured count; ``pulse`` records 2 periods,
       ``pulse_short`` 1.
     - not built; pending ``uwb_pg:*``
   * - 17
     - A one-shot with a sharp fall gives a second, inverted pulse; fpeak and vpp still pass while bw10
       drops to 301..695 MHz.
     - medium
     - One-shot c x (1 - lowpass(c)), tau about 0.5 ns; the test adds bw10 and the p-p outside the
       main pulse.
     - not built; pending ``uwb_pg:view:veriloga_falling_edge``
   * - 18
     - Under a layout fault, benches reach only nets labelled in the top cell, and ngspice stops on
       ``.ic`` of a missing node.
     - medium
     - No ``.ic`` on X; X labelled in the top cell; one trial fault run in the block's first issue.
     - not built; pending ``uwb_pg:*``
   * - 19
     - ``fall_ratio`` was held on ``pulse`` only, so a mismatch sample that pulses on the falling edge
       passes.
     - high
     - ``pulse_short`` prints ``fall_ratio`` too, with its own goal.
     - not built; pending ``uwb_pg:goals:falling_edge_pp_ratio``
