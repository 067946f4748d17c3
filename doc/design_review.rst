Design review table
===================

The plan of the library and of ``uwb_pg`` went through five review rounds: the first (findings 1 to
11), a second that read the plan and the specification without simulating (12 to 15), a review of
the mended sections with small ngspice and numpy probes (16 to 19), a review of the block's layout,
benches and budget with probes and a second simulation of the sized schematic (20 to 27), and a review
of the delay trim, the two extracted netlists and the PLL's first part (28 to 36, with a later probe of
the kit's standard cells, 37, and of the generator's size range, 38). Each row gives the failing case, its severity, the fix and the test or
run that covers it now. Where the part is not built yet, the row names its line on ``signoff/pending``
and the issue that builds it. The figures of the failing cases are the review's own (Design review of
the architecture, the section of each round).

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
     - ``python -m sg13cells.sizing.delay`` sweeps the stage for the network's fpeak (``doc/sizing.md``,
       Stage sweep at tt, from ``make sizing``): 146.7 ps a stage at tt on the schematic, fpeak 3.600 GHz,
       aimed by the layout's ratio so that the extracted layout peaks at 4.014 GHz;
       ``tests/test_delay_sizing.py::test_stage_delay_against_ngspice_meas``
   * - 3
     - With C_d following the cap corner the tt fpeak window is 3.93 to 4.09 GHz; MIM-set delay spans
       1.39x to 0.72x, wider than 5.1 / 3.1.
     - high
     - Keep the MIM-set share of a tap small; a trim only as a stored factory code.
     - ``doc/sizing.md``, fpeak by cause (from ``make sizing``): the MIM corner alone moves fpeak by 0.990
       and 1.011 times, since no stage delay depends on a MIM load; on the extracted layout fpeak spans
       3.282 to 4.764 GHz over the 7 corners (``doc/uwb_pg.md``, Results on the extracted layout)
   * - 4
     - A trim searched by the bench absorbs one stage's doubled L, so the delay fault goes uncaught.
     - medium
     - One code per process corner, chosen at 27 C and stored in ``designs/uwb_pg.toml``; benches
       read it and never search.
     - the fault ``delay_stage_double_l`` runs with the design's own sizes and fails ``spec:fpeak``
       (``doc/uwb_pg.md``, Planted faults) at the stored code, which the patched copy keeps, since the
       code comes from ``designs/uwb_pg.toml`` through ``make gds``; the benches read it and search
       none (``doc/uwb_pg.md``, Delay trim)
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
     - ``doc/uwb_pg.md``, Testbenches, counts the simulated periods of ``signoff run
       signoff/uwb_pg.toml``; README, Measured times, gives its 2-core wall time on the extracted layout.
       The ``prr`` testbench is not built (pending ``brief:bench:prr``, open: issue 27)
   * - 11
     - uwb_pg holds no mirror, so the mirror fault can't fail its run.
     - medium
     - ``mirror_m1_spacing`` and ``ring_gap`` go in ``signoff/primitives.toml``.
     - Both are [[fault]] entries there. signoff's faults check catches ``ring_gap`` through
       ``make ring-check`` and ``mirror_m1_spacing`` through drc (5 M1.b errors in
       ``mirror_nmos_x1`` in the 2-core ``.ci/run`` of commit c35f99d).
   * - 12
     - Mismatch samples are measured before X settles; a 3 % push/pull imbalance walks X on, and the
       spread row judges pulses no user gets.
     - high
     - Record after a settling count measured where X settles slowest; ``x_drift_mv`` over 5 mV fails
       the run.
     - own rows ``x_drift`` and ``x_drift_samples`` of ``signoff/uwb_pg.toml`` (every corner and
       sample); the settling count of ``make settling`` (``doc/uwb_pg.md``, Settling of X);
       ``tests/test_settling.py``, ``tests/test_uwb_pg_benches.py::test_settling_count_is_the_measured_one``.
       On the extracted layout the count is 7 and the decks keep 5 for the 2-core budget, so that test is
       an expected failure, a listed miss (pending ``brief:own:x_settling``, open: issue 27)
   * - 13
     - No figure sees a pulse on the falling edge (a 30 % one passes vpp, fpeak, bw10 and energy), and
       the written gate rule invited one.
     - high
     - NAND2 (t_i, not t_j) and NOR2 (not t_i, t_j), j > i; ``fall_ratio`` held at 0.1 or less.
     - ``tests/test_gate_rule.py`` (every wiring of both gates, and the four gates of
       ``netlists/uwb_pg.spice``); own row ``fall_ratio`` of ``signoff/uwb_pg.toml`` at every corner
   * - 14
     - The Verilog-A model's linear filter pulses, inverted, on each falling edge and still passes a
       test of fpeak, vpp and energy.
     - medium
     - Drive the filter from a one-shot of CLK; the test compares the whole period.
     - not built; pending ``brief:view:veriloga``
   * - 15
     - The plan's CI budget of 70 min exceeded the specification's 60.
     - low
     - Whole CI within 50 min on 2 cores; uwb_pg with faults within 35 min. Findings 23 and 28 re-split
       these parts: whole CI within 55 min, uwb_pg with faults within 24 min.
     - README, Measured times: the stage times of a whole 2-core ``.ci/run`` on a clean clone
   * - 16
     - Shooting steps cost about 34 min of runs on 2 cores; the review's probe of the shaping stage
       showed X settles by itself (map slope 0.42).
     - medium
     - Settle naturally from the operating point for a measured count; ``pulse`` records 2 periods,
       ``pulse_short`` 1.
     - ``benches/pulse.sp``, ``pulse_short.sp`` and ``energy16.sp`` settle 5 periods from the
       operating point; ``tests/test_uwb_pg_benches.py::test_no_initial_condition_on_x``
   * - 17
     - A one-shot with a sharp fall gives a second, inverted pulse; fpeak and vpp still pass while bw10
       drops to 301..695 MHz in the review's numpy probe.
     - medium
     - One-shot c x (1 - lowpass(c)), tau about 0.5 ns; the test adds bw10 and the p-p outside the
       main pulse.
     - not built; pending ``brief:view:veriloga``
   * - 18
     - Under a layout fault, benches reach only nets labelled in the top cell, and ngspice stops on
       ``.ic`` of a missing node.
     - medium
     - No ``.ic`` on X; X labelled in the top cell; one trial fault run in the block's first issue.
     - no deck sets an initial condition
       (``tests/test_uwb_pg_benches.py::test_no_initial_condition_on_x``); the text X on the drains'
       Metal5 (``tests/test_uwb_pg_layout.py::test_x_label_sits_on_the_drains_net``), and every
       extracted run prints ``x_drift_mv`` through ``xdut.x``, the runs of the planted fault
       ``delay_stage_double_l`` too
   * - 19
     - ``fall_ratio`` was held on ``pulse`` only, so a mismatch sample that pulses on the falling edge
       passes.
     - high
     - ``pulse_short`` prints ``fall_ratio`` too, with its own goal.
     - own row ``fall_ratio_samples`` of ``signoff/uwb_pg.toml``, judged in each of the 40 samples
   * - 20
     - A whole-period spectrum window lets the falling-edge residue (0.13 % of vpp) ripple the
       spectrum's flat top; fpeak hopped 3 % between neighbouring stage sizes.
     - high
     - Take fpeak, bw10, inband and the FCC margin on the half period from the rising clock edge's
       mid-swing crossing to the falling edge's.
     - ``tests/test_measure_pulse.py::test_copy_after_the_falling_edge_leaves_the_spectrum`` (a copy at
       0.2 % and at 30 % of the pulse after the falling edge leaves fpeak unchanged),
       ``::test_window_follows_the_supply``; ``make sizing`` run again on the half window
       (``doc/sizing.md``)
   * - 21
     - Doubling L of the first lobe stage (t0 to t1) raises fpeak at ss_wcs_hot to 3.50 GHz; only
       the t2 to t3 stage takes it below 3.1 GHz (2.60 GHz).
     - medium
     - The planted fault doubles the t2 to t3 stage; the block's doc names the faults no row catches.
     - ``[[fault]] delay_stage_double_l`` in ``signoff/uwb_pg.toml``; ``doc/uwb_pg.md``, Planted faults:
       each stage doubled in turn on the extracted layout by ``make stage-faults``, and the stages before
       t0 and after t4 escape every row of the ``pulse`` testbench
   * - 22
     - A ``[[goal]]`` bounds only figures of the run as a whole, so goals on ``pulse.fall_ratio`` can't
       run and one number can't hold every corner and sample.
     - medium
     - Own ``[[spec]]`` rows in ``signoff/uwb_pg.toml`` beside the locked ones.
     - ``fall_ratio``, ``fall_ratio_samples``, ``x_drift``, ``x_drift_samples``, ``fourier_dev``,
       ``energy_crosscheck`` and ``energy_record``, each judged on the extracted layout by
       ``signoff run signoff/uwb_pg.toml``
   * - 23
     - The budget's parts added up to 51 min against a whole of 50, with no cut named.
     - medium
     - Parts re-split inside 50 min with the install counted; the extracted run at most 4 times the
       schematic's, cuts named in order.
     - README, Measured times: the extracted tt ``pulse`` run against the schematic's, and the stage
       times of the latest 2-core ``.ci/run``. The ngspice ratio is past 4 times; a larger maximum step
       cost vpp and was not taken (README, Measured times). With 7 settling periods the uwb_pg stage
       went past its budget, so the testbenches keep 5 (``doc/uwb_pg.md``, Settling of X)
   * - 24
     - The energy row's text named a 16-pulse record that runs at tt only.
     - low
     - The locked row says what is run; ``energy16`` ties the 2-period record to 16 periods at tt.
     - ``signoff lock`` (the locked wording); own row ``energy_record`` at tt
   * - 25
     - The fault patches sat in ``tests/faults/``, outside the test inputs the project writes.
     - low
     - ``tests/cases/faults/``, with the ``[[fault]]`` paths.
     - ``signoff/primitives.toml``: both ``[[fault]]`` entries read ``tests/cases/faults/``, and its
       faults check catches both
   * - 26
     - A 20 mV offset over the window stopped the pulse measurement ("stays within 10 dB of its peak
       down to DC").
     - high
     - Subtract the window's starting level before the spectrum.
     - ``tests/test_measure_pulse.py::test_offset_reads_the_same_figures`` (20 mV either way reads the
       figures of no offset)
   * - 27
     - Delay chains with more than one finger a stage shorted IN to every tap on Metal2; four random
       draws with nf 3 to 7 failed LVS.
     - high
     - Draw the stage wiring for any nf.
     - ``tests/test_delay_chain.py::test_drawn_chains_keep_every_net_on_its_own_metal2`` (the four
       draws of ``tests/cases/chain_draws.toml``), ``::test_every_finger_count_keeps_the_nets_apart``,
       ``::test_a_short_from_in_to_t0_is_seen``; showcase cells ``chain4_inv_nf2`` and
       ``chain3_buf_nf3`` in drc, lvs and pex of ``signoff/primitives.toml``
   * - 28
     - The CI budget's parts add past the whole again: 68 min against 55, and the plan's unit costs
       give 59.6 min before drc, lvs and pex.
     - medium
     - Parts re-split from the measured run of d6227ee to sum to 52 min (uwb_pg 24, allowance 18, no
       faults or ``energy16`` there); a new configuration brings its measured time.
     - open: issue 24 (the 2-core budget with both configurations). README, Measured times, gives the
       stage times of the latest 2-core ``.ci/run``
   * - 29
     - 6 % trim steps with the allowance netlist's own ratio (0.801) can put ss_wcs_hot at 3.09 GHz.
     - high
     - Each netlist's tt target from its own measured ratios, sqrt(3.1 / r_lo x 5.1 / r_hi); steps of
       at most 4 %.
     - ``make calibrate`` (``sg13cells/sizing/calibrate.py``) stores each netlist's code from its own
       ratios; ``tests/test_calibrate.py`` holds the pick. The codes step fpeak by at most the figure in
       ``doc/uwb_pg.md``, Delay trim
   * - 30
     - The trim restores fpeak, not vpp: 269 to 297 mV at best at ss_wcs_hot and 218 to 240 mV at
       ss_bcs_hot on the allowance netlist.
     - high
     - Every binding row is the trim's acceptance; MP, MN and their drivers sized for vpp at ss_bcs_hot
       on the allowance netlist.
     - open: issue 24; pending ``uwb_pg_allowance:*``
   * - 31
     - 2 % pump mismatch with a 400 ps reset leaves 0.08 fC a cycle, 40 % of the ideal 0.2 fC at
       20 ps, so a gain row against the nominal current contradicts the mismatch and reset rows.
     - high
     - Gain per sign against the measured I_up or I_dn after the zero-error charge Q0 is taken off; Q0
       has its own row.
     - locked rows ``pfd_gain`` and ``offset_charge`` in ``signoff/pll_core.limits.toml``; the ``pfd``
       testbench is open: issue 28; pending ``pll_core:*``
   * - 32
     - The loop-filter row fails at four corners against design values (+9.6 % at ss_wcs_hot to -8.6 %
       at ff_bcs_cold), or against layout values passes an R1 at half length; no rppd primitive.
     - high
     - Hand formula with the corner's sheet resistance, TC and MIM density; an own check of R1's drawn
       squares within 1 %, with a half-length case; an rppd template and primitive.
     - locked row ``filter``; open: issue 29; pending ``pll_core:*``, ``brief:next:loop_filter``
   * - 33
     - Without its delay the reset path is about 70 to 100 ps at ff_bcs_cold, which need not open a dead
       zone at +-20 ps, so a fault that must fail the gain row can pass it.
     - medium
     - The reset-path fault must fail the reset-pulse row.
     - open: issue 30 (fault ``reset_delay_removed``, ``spec:reset_pulse``); pending ``pll_core:*``
   * - 34
     - A continuous-time loop check overstates phase margin: N = 4 at 2x K_VCO gives 58 deg without
       the sampling delay and 33 deg with half a REF period.
     - high
     - Phase-margin row of at least 45 deg with the sampling delay, both N, K_VCO 0.5x to 2x.
     - locked row ``phase_margin``; open: issue 29 (the ``filter`` testbench); pending ``pll_core:*``
   * - 35
     - At 2x K_VCO the loop locks 100 MHz at 0.283 V, under the 0.3 to 0.9 V of the pump's range row.
     - medium
     - Mismatch over 0.25 to 0.95 V; a rail-to-rail input for the idle-branch buffer.
     - locked row ``mismatch_range``; open: issue 28 (the ``pump`` testbench); pending ``pll_core:*``
   * - 36
     - signoff's extraction writes ``pre_layout=0``, and Magic gives back about 0.1 fF/um of gate against
       an allowance of 0.26 to 0.62 fF/um. With the allowance kept, round 1 gives 2.536 GHz and 170 mV at
       ss_wcs_hot.
     - high
     - Every binding row on both netlists, the second in its own configuration; a static delay trim with
       one stored code per netlist, calibrated at tt and 27 C.
     - ``make pre-layout`` and ``make allowance-probes`` (``doc/uwb_pg.md``, Schematic against layout)
       measure it; ``make allowance`` writes the allowance netlist and ``signoff/uwb_pg_allowance.toml``
       judges it in CI with its own stored code; the rows it misses stand in ``signoff/pending`` under
       ``uwb_pg_allowance:spec``
   * - 37
     - On the kit's own inv_1, inv_4 and nand2_1 the extraction at pre_layout=0 is 4.9 % slower than
       the typical Liberty at the lightest load and the one at pre_layout=1 13.7 % slower, so neither
       netlist can be taken as silicon.
     - medium
     - The block holds on both netlists, through the trim; the doc states both probes.
     - both configurations run in CI (``signoff/uwb_pg.toml``, ``signoff/uwb_pg_allowance.toml``); the
       standard-cell probe itself was not run in this project
   * - 38
     - The block's generator drew one size and accepted others that it then drew broken: of 65 single
       changes of the design file, 25 were drawn with DRC or LVS errors, and refusals named no key or
       gave wrong advice.
     - medium
     - The generator holds over the size range of architecture section 7b or refuses in one line naming
       the keys; the two ties (tap buffer over its stage, trim load in its stage's rows) are stated in
       the design file.
     - ``signoff/uwb_pg_sizes.toml`` in CI on the 16 size cases of ``tests/cases/sizes`` (12 clean;
       ``fingers_one`` and ``widths_double`` dirty and ``trim_most`` and ``widths_half`` refused by a
       tie, each under its own row of ``signoff/pending``); ``make sizes``, 59 of 70 single changes
       clean, 11 refused, none dirty (``doc/uwb_pg.md``, Size range)
   * - 39
     - At the slow corners vpp fails its 250 mV just below 1.2 V, where the documents gave VDD only as
       1.2 V.
     - low
     - ``doc/uwb_pg.md`` states it.
     - ``signoff sim`` of ``pulse`` at four supplies (message of commit 431ddfb)
