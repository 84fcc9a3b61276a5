Design review
=============

The design review records every failing case found in the skold architecture for the ``cdc``
front end, with its severity, its fix or the reason for none, and the test or run that covers
it, so that you can see which cases are closed and which still stand in signoff/pending.

A test marked "planned, build step N" is not built yet and arrives in that step of the build
order (the skold architecture, section 8).

Design review of the plan, revision 1
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The DMID reset node could not absorb the charge of the returning electrode, and ota1's
       reference moved with it. With two stacked MOS diodes on 0.25 µA at tt, the offset was
       +0.57 %FS with a 20 pF bypass and +12 %FS with 5 pF, against a kick of up to 5.4 pC a
       cycle.
     - High, because the offset row is missed many times over.
     - The reset level VCMR is separate from ota1's reference VCMX, and DMID floats in phase B,
       so the integrated charge depends only on the electrode step.
     - Planned, build step 7: ``offset`` and ``offset_corners`` on the ``cdc`` schematic, and an int1
       bench that moves VCMR by 100 mV at the end of phase A and must show a change of x̂ below
       10⁻⁵.
   * - 2
     - The ``dr`` bench needed bit-identical closed loops, so ``dr_db`` could never be printed. A
       10⁻³ offset in u2 flipped bit 4, and ota1 at 60.8 dB instead of 60.0 dB flipped bit 44,
       after which v1 differed by 86 % of its swing.
     - High, because row 1 could never be judged.
     - The behavioural integrators are driven open loop with the bits of the transistor run,
       and the v1 and v2 steps must agree cycle by cycle within 2 %, at x = ±0.4 as well as at
       the idle pattern. Case 1 of the second review below shows that this check alone is too
       loose.
     - Planned, build step 7: ``tl_model_err`` printed by ``dr`` at tt, and a planted 5 % step
       error that ``dr`` must refuse.
   * - 3
     - CI did not fit in 60 minutes on 2 cores. The benches alone came to 55.6 core-minutes,
       and at 0.4 to 1.2 s per extracted ``cdc`` cycle, 50 offset runs of 64 cycles took
       61 core-minutes and three 1024-cycle runs 59.
     - Medium, because it blocks CI but not the design.
     - The offset record is 16 or more cycles, the transistor comparison runs at tt only in CI
       and at every corner in ``make long``, ``sndr`` is behavioural only, and faults have
       12 minutes. Record lengths are fixed once the cost of a ``cdc`` cycle is measured.
     - Started in build step 1: runs/ci-time.md, with each step timed on a 2-core machine.
       The first measured cost of a ``cdc`` cycle follows in build step 7.
   * - 4
     - The kT/C model left out the parasitic on DMID and treated both CDS samples alike. At
       ΣC = 0.5 pF with 2 pF on DMID the reset noise is about 2.5 times (4 dB) the model's term,
       and the phase-A sample into about 1.5 pF is about 4 times the phase-B sample.
     - Medium, because 4 dB eats most of the 6 dB between the DR target and the DR limit.
     - Reset noise is kT·(ΣC + C_p,mid + C_cds), each CDS sample has its own β and load, and
       the least ΣC is reported with C_p,mid included. skold finds ota1's two samples by nodal
       analysis of each phase's network (the noise budget page). The least ΣC is 0.55 pF.
     - ``noise_ktc`` and ``int1_noise`` at every corner on the extracted cells, each held within
       ±1 dB by a goal. In the signoff run of ``make test`` on main at commit f13c647 (issue 10),
       kT/C of the sized tgate into C_s2 was within 0.048 dB, ota1's phase-A sample within
       0.11 dB and its phase-B sample, in x, within 0.47 dB. The reset formula lies 1.21 to
       2.18 dB above the simulated charge and stands as ``cdc:goals:spec.noise_reset_err``
       (row B14). Two planted faults are caught: ``noise_cp_mid_left_out`` moves the phase-B
       term by 6.2 dB, and ``noise_pair_only``, which counts ota1's input pair alone, moves the
       phase-A term out of its 1 dB. The kT/C check's planted kT/(2C) is a pytest case.
   * - 5
     - Switch lengths were set at the least leaky 85 °C corner. At minimum L, VGS = 0 and a
       1.65 V drop, sg13_hv_nmos leaks 0.52, 2.6 and 13 pA/µm at ss, tt and ff (pmos 1.4, 5.1
       and 21.5), and two gates on the summing node reach about 70 pA at ff against a 40 pA
       share.
     - Medium, because the leakage share is overrun by 75 % while the offset row still has
       some margin.
     - Leakage tables at ff and 85 °C over VGS, VDS and VSB set every switch length at the worse
       of 3.0 V and 3.6 V (case 2 of the second review), and ``make crossings`` runs each
       block's shortest bench at the crossings of the specification's ranges. The four switches
       on DMID, S and P share the leakage part of the offset row equally.
     - ``a_switch_one_length_short_of_its_part_fails`` and
       ``the_worse_supply_decides_in_either_order`` (tests/switches.rs), and ``make
       check-switches``, which simulates every counting switch's leakage in ngspice. In issue 10
       all four kept the least length, the worst being s_int at 1.15·10⁻⁵ in x against its part
       of 1.25·10⁻⁵ at 3.6 V. Planned, build step 9: ``make crossings``, with its results in doc/.
   * - 6
     - The turn-off charge of the tswitch alone broke the offset rows. A 1 µm by 0.45 µm
       tswitch injects 3.03 fC at tt and 2.38 fC at ss_hot into DMID, which is 0.18 and
       0.16 %FS against a ±0.1 %FS limit.
     - High, because one switch exceeds the whole row.
     - The offset budget has a charge-injection share, DMID carries a half-size dummy in
       antiphase, and tswitch widths may go below the tables' range down to the kit's 0.3 µm.
       The tswitch is 0.9 µm wide, the narrowest that settles DMID at ss_hot. A tswitch puts
       nearly all of MN1's channel on DMID, so its dummy has a rule of its own: ``dummy_ratio``
       = 0.68 of MN1 (MND 0.61 µm), which has the least worst charge of the extracted cell over
       the corners, the crossings and VCMR (tswitch dummy study of issue 10). The layout keeps
       DMID clear of T (row B19).
     - ``tswitch_inj`` on the extracted cell at every corner and at VCMR of 1.2, 1.5 and 1.75 V,
       held within ±0.04 %FS by a goal (−0.0196 to +0.0192 %FS in the signoff runs of issue 10
       on the drawn cell). The tswitch dummy study gives −0.0217 %FS at worst over 49 points
       with the crossings, and −0.0332 %FS with the capacitance from T to DMID removed from the
       extracted netlist. Planned, build step 7: ``offset_corners`` on the schematic, before the
       layout.
   * - 7
     - The ``ota_input_min_l`` fault cannot fail ``spec:ota_gain`` in a current-mirror OTA. A
       stand-in OTA with I_L (α = 0.5, 0.8 and 0.9) moved from 2 µm to 0.45 µm input pairs at
       equal W/L changed its gain by +1.2, +0.6 and −0.1 dB (54.6, 62.4 and 68.1 dB long),
       because the input pair drains into low-impedance diode nodes.
     - Low, because it limits fault coverage and not the design.
     - None. α is chosen for gain, power and the mirror pole, never to catch the fault. The
       fault stays in and stands as a listed miss with this analysis if it is missed.
     - The fault's own run in signoff, built in step 4: missed, as foreseen. The extracted ota1 with
       its input pair at 0.45 µm gains 66.60, 66.08 and 67.38 dB at tt, ss_hot and ff_cold against
       66.23, 66.08 and 66.19 dB as sized, in the signoff run of issue 9. It stands as
       ``cdc:faults:ota_input_min_l``.
   * - 8
     - The locked pending list left no room for misses that the project finds itself. A
       crossing run or a probe that finds a miss could not list it without failing the lock
       check.
     - Low, because a miss would fail CI rather than go unseen.
     - The locked list has ``skold:miss:*`` and ``skold:crossing:*`` rows for such misses.
     - ``signoff lock``, which runs in CI from build step 1.

Second review of the plan (issue 7)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Case and what the study found
     - Severity
     - Fix or reason for none
     - Test or run
   * - Case 1
     - ``dr`` and ``inl`` rest on the behavioural loop, and the only transistor-level check
       (``tl_model_err`` within 2 %, at tt only) passes errors that miss both rows. A slewing
       error s − 0.015·s³ on the charge step gives about 0.14 %FS of INL, and a bit-pattern
       error of 0.001·a1 rms gives about 75 dB of DR while ``dr`` could print 90 dB. A numpy loop
       (studies/issue7_case1_inl.py, s taken as x − y) gives 0.138 %FS from 17 inputs of 2¹⁶
       cycles and 0.143 %FS from the charge balance. A white step error of 0.001 rms at
       −60 dBFS gives 74.7 dB against 98.9 dB without it. Both agree with the review. A
       pattern-dependent rather than white error was not tried.
     - High, because both rows could pass in signoff while the circuit misses them.
     - Not built yet. The ``dr`` and ``inl`` benches must fit the charge error of the transistor
       run against x, v1 and the recent bits at every corner, use the fit in their loops and
       count the residual as noise. Each bench carries a planted-error test, and the cubic
       error above must fail ``inl``. The runs at ss_hot and ff_cold add to the bench budget,
       so their length follows from the measured cost of a ``cdc`` cycle. Until then the case
       is listed as ``skold:miss:dr_inl_charge_error_fit``.
     - Planned, build step 7: ``dr`` and ``inl`` with the fitted charge error and their
       planted-error tests.
   * - Case 2
     - The crossings leave out ss, −40 °C, 3.0 V, where a diode-stack VCMR is highest and the
       gate drive of the tswitch lowest, and ff, 85 °C, 3.6 V, where off-state drops are
       largest. With the provisional tswitch and a two-diode stand-in on 0.25 µA, VCMR at ss,
       −40 °C is 1.601 V (1/1 µm diodes) or 1.748 V (2/5 µm). The switch turns on (R_on 16 and
       28 kΩ, VT of MN2 1.03 V rather than 1.2 V), but the + step of 1.65 V on 5 pF is
       slew-limited and misses 1 µV after 3.5 µs above a VCMR of 1.744 V. The long stack leaves
       1.70 µV, and the review's 1.8 V leaves 39 mV. At ff, 85 °C, 3.6 V the reset takes
       0.65 µs and the tswitch leaks about 5 fA, but every switch whose open side follows VDD
       gets 0.60 V more drop, and minimum-length leakage rises by 29 % (nmos) and 11 % (pmos).
       Details are in studies/issue7-case2.md.
     - High at ss, −40 °C, because DMID may not reset at a corner inside the specification's
       ranges. Medium at ff, 85 °C, 3.6 V, because it erodes the leakage share.
     - Not built yet, and no limit changes. The ``vcm`` cell must keep VCMR ≤ VDD_min −
       VT,n(ss, VSB = VCMR) − V_ov at 3.0 V, with V_ov = 0.38 V at −40 °C and 0.64 V at
       85 °C for the provisional tswitch (VCMR ≤ 1.61 V and ≤ 1.43 V). That leaves half of
       phase A as margin. If a stack cannot meet it, MN2 can be widened (2.4 µm settles
       1.748 V in 2.09 µs), which should add little injection into DMID because its channel
       charge goes to the T-node and VCMR. Switch lengths must be sized from leakage at the
       worse of 3.0 V and 3.6 V. Until then the case is listed as
       ``skold:crossing:tswitch_ss_cold_3v0`` and ``skold:crossing:leakage_ff_hot_3v6``.
     - Study outside CI: studies/issue7_case2.py. Planned, build step 6:
       studies/tswitch_reset.sp on the ``vcm`` output at ss, 3.0 V, −40 °C and 85 °C, both
       step signs, 1 µV within 1.75 µs. Planned, build step 5: the leakage test at 3.0 V and
       3.6 V. Planned, build step 9: both crossings in ``make crossings``.

Review of the built cells, after build steps 1 to 4
---------------------------------------------------

The review read ota1, its gain bench, the switches and the capacitor unit, ran five short
ngspice decks at ss_hot, read src/, tests/ and checks/ with failing inputs, and predicted 16
bias points that the project has not seen. Rows 9, 10, 12 and 13 were answered in issue 10 and
row 11 waits for the ``bias`` cell of build step 6. Rows 14 to 17 were mended in issue 9, and the
figures in them come from that issue's runs of ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 9
     - ota1's thermal noise is about 2.8 times its share of the noise budget. Its
       input-referred noise is 37.6 nV/√Hz at 1 MHz against about 26 nV/√Hz from the input pair
       alone, because the I_L sources (gm 14.4 µS) and the mirrors add their current noise.
       Referred to x with single-pole noise bandwidths for phases A and B, it is about
       1.4·10⁻¹⁰ x² in band against a share of 5·10⁻¹¹, and DR lands near 88 to 89 dB.
     - High, because the DR target of 90 dB is missed and the margin to the 84 dB row shrinks.
     - ota1 was resized in issue 10: one-to-one mirrors (which halve the transconductance that
       sets the noise bandwidth), I_L sources at gm/ID 4 and 3 µm, the input pair at gm/ID 20 and
       1.2 µm, and a 2 µm tail of three 2 µA units, at 10.3 µA. Its input noise fell to
       31.6 nV/√Hz at ss_hot in ``int1_loops`` (signoff run at commit f13c647), and phase B
       still settles within 1.4 µs in the ota1 study of issue 10.
     - ``int1_noise``, whose goal holds ota1's share at 40 % at most: 26.4, 37.7 and 17.6 % at
       tt, ss_hot and ff_cold on the extracted cells (signoff run at commit f13c647), against
       24.6, 35.3 and 16.2 % in the noise budget page. ``int1_loops`` prints the share from
       ota1's own devices as a cross-check (26.1, 37.0 and 17.4 %).
   * - 10
     - ota1's loop margin collapses at light load, and the 4 pF load of ``ota_gain`` hides it.
       The unity-gain margin is 9.2°, 23.5°, 39.9°, 56.8° and 75.7° at 0.5, 1, 2, 4 and 11 pF.
       Phase A is stable today only through the tgate's on-resistance in series with C_cds.
     - High, because int1 could ring or oscillate in phase A.
     - The margin is measured in the real phase-A and phase-B networks with the sized switches
       (``int1_loops``, Middlebrook's double injection at the summing node). The resized ota1 of
       row 9 keeps at least 87.3° in phase A and 66.9° in phase B, fed by ideal sources or by the
       ``bias`` cell. On a bare load it still needs about 2 pF for 60° (28.1° at 0.5 pF at
       ss_hot, in the ota1 study of issue 10), which int1 always gives it.
     - ``int1_loops`` and ``int1_loops_bias`` at every corner on the extracted ota1, held to at
       least 60° by the goals ``int1_margin_a``, ``int1_margin_b`` and their ``_bias`` rows:
       91.5, 88.5 and 87.4° in phase A and 67.5, 68.1 and 66.9° in phase B at tt, ss_hot and
       ff_cold with ideal sources, and within 0.3° of those on the bias cell (``make test`` at
       commit 39ebe73). Over 50 Monte Carlo samples of the bias cell and ota1, phase B keeps
       62.9° at mean − 3σ (``int1_margin_b_bias_mc``).
   * - 11
     - The tail and the I_L sources of ota1 come from two separate bias legs, and α = 0.8 leaves
       the diodes 20 % of the pair current. By reasoning, +10 % of I_L against the tail cuts the
       diode current from 0.6 to 0.36 µA and the mirror pole by about 40 %, and +25 % stops the
       OTA.
     - High, because a bias error of a few tens of percent disables the first integrator.
     - The tail and the I_L sources come from the bias cell's one reference through whole
       0.25 µA unit fingers (IBN1 8 units, IBP1 9), with cascoded sinks, so their ratio is set by
       construction and holds within 0.04 % over the corners. Mismatch still gives α a σ of about
       4 %, most of it from ota1's own mirrors: at α = 0.8 the diode current fell to 47.9 % of
       design and phase B's margin to 59.6° at mean − 3σ of 50 samples. α is therefore 0.75,
       with each I_L source one MBP unit at 2.25 µA, which gives 63.1 % and 62.9° at a cost of
       1.35 µA in ota1.
     - ``bias_ratio``, ``bias_ratio_mc`` (93.0 to 106.9 % at mean ∓ 3σ), ``bias_diode``,
       ``bias_diode_mc`` (63.1 to 136.0 %), ``ota_gain_bias`` (65.75, 65.61 and 65.72 dB),
       ``int1_margin_a_bias``, ``int1_margin_b_bias`` and their ``_mc`` rows, all held by goals
       (``make test`` at commit 39ebe73), tests/bias.rs and benches/tests/test_bias_benches.py.
   * - 12
     - The 5 µm MIM unit about doubles the capacitor area. The mimarray is 28.4 µm square for
       16 units, about 50 µm² for a 37.5 fF unit, so about 20 pF takes about 27 000 µm² against
       the plan's 15 000 µm².
     - Medium, because it eats the area margin of the 80 000 µm² row.
     - Each capacitor is an array of its own, with one unit for each group whose ratio matters,
       chosen for least area because random mismatch follows the whole MIM area and not the unit:
       13.98 µm for C_cds and C_int1, 3.06 µm for int2. The five arrays take 13 108 µm² for
       13.46 pF (about 974 µm² a picofarad against 1 350).
     - ``unit_choice_takes_the_least_area_in_either_order`` and the other cases of tests/mim.rs,
       and the rows ``mim_ccds`` to ``mim_cint2`` with their goals: every extracted array within
       +0.07 to +0.50 % of its sizing (``.ci/run`` at commit 87daafa). Build step 8:
       ``core_area`` after the ``cdc`` layout.
   * - 13
     - Leakage taken at VGS = 0 overstates a mid-rail switch's leakage many times over. The
       tgate at ff, 85 °C, 3.0 V with its terminals near 1.5 V leaks 0.39 pA for drops of ±0.3
       to ±1.0 V, because both devices sit at VGS ≈ −1.5 V, against 14 pA/µm from the table at
       VGS = 0.
     - Medium, because it would make every switch longer and slower than it needs to be.
     - Leakage is looked up at each device's own off-state VGS, VDS and VSB, in tables at ff
       and 85 °C that run from VGS −2.5 V, so a mid-rail switch is sized from its real leakage.
     - ``leakage_lookup_matches_a_hand_reading_of_the_table`` and
       ``the_worst_level_is_picked_in_either_order`` (tests/switches.rs), and ``make
       check-switches``, whose table bound must lie at or above 0.9 of ngspice at every off
       level.
   * - 14
     - The gm/ID prediction missed 10 % on held-out points. gm was within 10 % at 15, 14 and 15
       of 16 points (tt, ss_hot, ff_cold), gds at 13 of 16 and Cgg at 16 of 16, worst gds
       19.7 %. Every miss over-predicted, because VGS was interpolated linearly in VSB between
       the 0 and 0.6 V sweeps and came out 0.15 to 10.6 mV low. A width exactly on a finger edge
       (1 µm) was refused, and 4 µm on 1 µm fingers was drawn as 3 fingers of 1.335 µm.
     - High, because every OTA width and gain prediction rests on the lookup.
     - The VSB grid stays at 0, 0.6, 1.2 and 1.8 V. The lookup takes a cubic in sqrt(p + VSB)
       through the four body biases, with p fitted to the vt column of each width, length and VDS,
       blends width in 1/W and takes a cubic in log L (rows B10 and B11). In a study for issue 9
       (its scripts are not kept), against a sweep with VSB every 0.1 V, the worst current error at
       tt fell from 13.4 % (nmos) and 19.7 % (pmos) to 1.1 % and 1.4 %, better than a 10-point VSB
       grid blended linearly. Widths are compared with the finger edges in whole nm. Eight points of
       the project's own were added at VSB between the grid values, L between the swept lengths and
       gm/ID above 15. Of the 32 points, every figure is within 10 % at tt and ss_hot, and at
       ff_cold every figure but point 4 (row B12), which is listed.
     - ``make check-op``, and the cargo tests ``widths_meet_the_finger_edges_in_whole_nm``,
       ``predict_draws_widths_on_the_table_edges``,
       ``lookup_follows_the_body_effect_between_vsb_sweeps`` and
       ``lookup_follows_width_and_length_between_sweeps``. The held-out points are kept by the
       review.
   * - 15
     - The peer comparison could not fail on what it measures. With ThickGateOx drawn 100 nm
       short (TGO.a broken at 5 of 5 sizes), ``make peer`` exited 0, and misses were not judged
       against the pending rows.
     - High, because a broken device drawing would pass unseen.
     - ``make peer`` fails on a rule that skold's drawing breaks, a vertex off the grid, a
       differing layer without its ``skold:miss:peer_KIND_LAYER`` row, a row that does not
       name the rule its difference follows from, and a row with nothing under it. Its rule
       values come from ``skold rules``, the pdk module's table. The script imports without
       running, so its pieces have pytest cases.
     - pytest of the peer comparison (checks/tests): every measured rule drawn exactly on it
       and one grid step short, worst sizes in both orders, pending rows both ways, a garbled
       rule table, and the whole run under KLayout with a stand-in skold that draws ThickGateOx
       100 nm short (``test_the_run_fails_on_oxide_drawn_100_nm_short``: TGO.a at 5 of 5
       sizes, exit 1).
   * - 16
     - Spec and sizing were not tied together. ``vcm = 9.0``, ``min_gain_db = 120`` and
       ``input.l_um = 2.003`` passed ``skold check``, and ``skold build`` then wrote ota1 from a
       sizing that another spec made.
     - High, because a built OTA could belong to no spec.
     - The spec reader checks the OTA sections: the common mode inside the least supply of the
       spec's corners, role lengths on the grid and inside the kit and the tables, whole bias
       units, and a gain target below a bound from the spec's gm/ID, α and the least gds/ID of
       the tables, which the pdk module holds. The sizing carries a digest of the parsed spec,
       and ``build`` and ``check-ota`` refuse another spec's sizing. The spec's ``corners`` are
       honoured by ``tables``, ``size`` and ``check-ota``.
     - ``bad_specs_fail_with_one_clear_message`` and
       ``bad_input_exits_non_zero_and_writes_nothing`` with a case file for each limit, the
       limit tests of tests/spec.rs, ``build_refuses_a_sizing_made_from_another_spec``,
       ``digest_ignores_comments_layout_and_key_order``, ``tables_sweep_the_spec_corners``,
       ``least_gds_id_of_the_pdk_matches_the_tables`` and
       ``gain_bound_lies_above_every_sized_gain``.
   * - 17
     - Checks passed on nothing. ``check-ota`` on an empty sizing printed that every miss was
       listed and exited 0. The GDS determinism test wrote one in-memory cell twice. A hung
       ngspice run never failed (a 600 s sleeping stand-in was killed only by an outer
       timeout). The gm/ID report folded a NaN error into 0.00 %.
     - High, because each of these could report a pass that was never measured.
     - ``check-ota`` compares every OTA of the spec at every corner of the spec with every
       device, and judges the ``*_op_device*`` rows once over all cells. The determinism test
       runs ``skold build`` twice, a second apart, and compares every GDS and LEF. Every deck
       gets iteration and point limits, a run stopped at the point limit fails, and a 600 s
       watchdog kills a hung run's process group and fails it. A NaN or missing figure fails
       ``check-op``.
     - ``check_ota_refuses_an_empty_partial_or_foreign_sizing_before_any_run``,
       ``pending_rows_are_judged_once_over_every_cell``,
       ``compare_fails_on_a_missing_corner_device_or_column``,
       ``spec_to_layout_twice_gives_the_same_bytes``,
       ``a_hung_run_fails_and_leaves_no_process``,
       ``a_sweep_of_the_point_limit_passes_and_one_more_point_fails`` and
       ``report_fails_on_nothing_and_on_a_figure_that_is_not_a_number``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - The lef21 0.2 writer puts a semicolon after the macro name (``MACRO tgate ;``), which LEF
       readers refuse, lef21's own reader among them.
     - Medium, because every LEF view would be unreadable by a placer.
     - skold's LEF writer drops that semicolon from lef21's text.
     - ``lef_has_a_pin_for_every_port`` reads each LEF back with lef21. signoff's ``lef`` check
       runs on every cell.
   * - B2
     - A bare device from ``skold device`` had Metal1 islands of 0.0754 µm² (the source and drain
       strips at W = 0.3 µm, and every gate pad) against M1.d of 0.09 µm². Inside a cell the
       routing hides this, but a gate or a diffusion that is never routed would break M1.d.
     - Low, because no cell drawn so far leaves a terminal unrouted.
     - Strips and gate pads are stretched to M1.d, away from each other.
     - The unit test ``gate_pad_alone_meets_m1_d`` and the M1.d measurement of ``make peer``.
   * - B3
     - skold's MOS and cmim devices differ from the kit's PCells in GatPoly, Cont, Metal1,
       ThickGateOx and pSD (MOS) and in TopMetal1 (cmim at 1.64 µm). Only cmim at 5 × 5 µm is
       equal on every layer.
     - Low, because each difference is a drawing choice or follows from a rule that skold meets
       and the PCell breaks (M1.d, TM1.a), and the cells are clean in DRC and LVS.
     - At first none. In issue 9 every device is drawn by the PCells' own rules, and its gate
       contacts and via landings move into the placer's routing. 12 of 15 devices are now equal
       on every layer. The three left follow from M1.d (W = 0.3 µm, both MOS kinds) and TM1.a
       (cmim at 1.64 µm), which the PCells break, and stand as ``skold:miss:peer_*`` rows.
     - ``make peer`` in ``make test``, with its report in the peer comparison document, and the
       unit tests ``nmos_layers_match_the_hand_figures_of_the_pcell``,
       ``pmos_layers_match_the_hand_figures_of_the_pcell`` and
       ``plate_follows_the_vias_as_in_the_pcell``.
   * - B4
     - Tables swept with one-finger devices predicted the Cgg of an 11-finger sg13_hv_nmos 18 %
       high at ss_hot, because the model's source and drain overlap capacitance of an ng-finger
       device is a + b·ng (0.13 fF + 0.28 fF·ng for 1.05 µm fingers at L = 0.45 µm).
     - Medium, because the OTA's poles are placed from Cgg.
     - Each sweep holds a one-finger and a two-finger device, and the table keeps the per-finger
       slope and the fixed part apart.
     - ``make check-op``: the worst Cgg error is 5.1 % over 24 points and three corners.
   * - B5
     - With VDS at 0.1, 0.9, 1.7, 2.5 and 3.3 V only, gds at VDS = 0.5 V came out 45 times too
       high, because the blend spanned the end of the triode region.
     - High, because the gain sizing rests on gds.
     - VDS has 13 values, dense below 1 V, and current, gds/ID and the capacitances are blended
       in logarithm, in log L along the length axis.
     - ``make check-op``, point 10 (VDS = 0.5 V): within 10 % at every corner.
   * - B6
     - Three points still miss 10 %: two in weak inversion just below the gm/ID peak at
       L = 4 µm (gm up to 15.9 % and gds up to 21.3 % off) and one gds at ff_cold (13.4 %).
       Near the peak, neighbouring sweeps reach the same gm/ID at very different VGS.
     - Medium, because sizing in deep weak inversion is uncommon but not excluded.
     - Mended in issue 9 with row 14 of the review of the built cells: the lookup follows the
       body effect, blends width in 1/W and length by a cubic in log L. Points 2, 12 and 14 now
       pass at every corner, and their rows are gone.
     - ``make check-op`` in ``make test``.
   * - B7
     - The extracted ota1 keeps its gain but loses 18° of phase margin (74.5° to 56.7° at tt with
       4 pF) and 11 % of its unity-gain bandwidth. The single-row layout is about 75 µm long,
       and its wiring loads the mirror nodes N3, N4 and N5.
     - Low, because no row binds the margin and the integrator's feedback factor is below 1.
     - None yet. A shorter, two-row placement of the mirrors would shorten the routing.
     - ``ota_gain`` on the extracted netlist, with the figures in the ota1 document.
   * - B8
     - Diode-connected devices were predicted with a guessed 1.1 V across them, so the predicted
       gds of M3, M4, M7, MBN and MBP missed the sized OTA's .op by 15 % to 50 %.
     - Medium, because the gain prediction rests on gds.
     - The sizing now takes each node voltage from the devices' own VGS in the tables and looks
       every device up again at those voltages, three times over.
     - ``make check-ota``. One figure of ota2 missed (gds of M5, 10.5 % at tt) until the lookup
       of issue 9, which brings it to 9.5 %. Every figure now agrees within 10 %.
   * - B9
     - A sweep deck of 19 body biases (3080 saved vectors) wrote the last operating point on
       every row and reported no error, because ngspice drops a ``save`` of more than about 1000
       vectors without a message (999 were kept, 1003 were not).
     - High, because such tables load and look valid.
     - Each sweep deck holds four body biases (650 vectors), and a sweep whose current does not
       rise at least tenfold fails.
     - ``sweep_decks_stay_under_the_save_limit`` and ``a_sweep_that_ngspice_did_not_save_fails``.
   * - B10
     - Blending linearly in log L put VGS up to 10 mV low between 0.45 and 0.6 µm, because VT
       rises and falls again below 1 µm. Point 25 missed by 12 to 16 %.
     - Medium, because short devices are common in switches and logic.
     - The lookup takes a cubic in log L through the four nearest lengths.
     - ``lookup_follows_width_and_length_between_sweeps`` and ``make check-op``, points 25 to 32.
   * - B11
     - Blending linearly in finger width was off by up to 7 % in current for a 2.5 µm finger at
       ff_cold (point 31), because current per µm goes as a + b/W.
     - Medium, because most OTA fingers lie between the swept widths.
     - Width is blended in 1/W.
     - ``lookup_follows_width_and_length_between_sweeps`` and ``make check-op``.
   * - B12
     - The kit's nmos model carries less current per µm once W·L passes about 1.2 µm². At ff,
       −40 °C, L = 0.7 µm and VGS = 0.92 V, a device of 1.75 µm carries 7.08 µA and one of
       1.85 µm 6.89 µA. No blend of the 1 and 2 µm sweeps follows this, and point 4 (one
       1.625 µm finger) misses gm by 13.2 % and gds by 13.6 % at ff_cold.
     - Medium, because nmos devices of L = 0.6 to 1 µm between the swept fingers are affected.
     - None yet. Point 4 stands as ``skold:miss:gmid_op_point4`` with this cause.
     - ``make check-op``.
   * - B13
     - With the plates' overlap in the 0.6 µm gaps between units left out of the sizing, the
       extracted 3.4 µm int2 arrays came out 0.94 to 1.37 % above their sizing, because
       TopMetal1 over Metal5 there adds about 1.1 %.
     - Low, because it stayed inside the 2 % band.
     - The unit choice counts that overlap at Magic's nominal 42.7 aF/µm².
     - ``array_units_sit_on_a_grid_centred_in_their_ring`` and the ``mim_cap`` rows.
   * - B14
     - The reset term kT·(ΣC + C_p,mid + C_cds) takes the summing node as AC ground, which ota1
       holds only within its bandwidth. The tswitch's part of DMID's charge in the extracted
       phase-A network lies 1.77, 1.21 and 2.18 dB under the term at tt, ss_hot and ff_cold
       (signoff run at commit f13c647). With s_fb opening first, the noise that reaches C_int1
       is at most kT·(ΣC + C_p,mid) by reasoning, which was not simulated.
     - Low, because the term overstates the noise and so sizes C_cds on the safe side.
     - None. The term of the plan stays in the budget and its goal stays listed.
     - ``int1_noise``, listed as ``cdc:goals:spec.noise_reset_err``.
   * - B15
     - The comparator's noise enters where the quantisation error does, so the loop shapes it
       twice, not once. Shaped once, 1 mV rms would count as about 20 % of P_n, twice as
       0.002 %.
     - Low, because it only moves a placeholder term until cmp is sized.
     - The noise budget shapes the comparator's noise twice and int2's once.
     - ``back_end_matches_the_hand_figure`` in src/size/noise.rs.
   * - B16
     - The placer runs every net's Metal2 track out to a trunk at the cell's right edge (row B7),
       so the extracted mirror nodes N3, N4 and N5 of ota1 carry 44, 51 and 37 fF of wiring,
       about as much as their gates. On the intermediate 71 µm sizing of issue 10, removing all
       wiring raised the phase-B margin from 62.8° to 79.8° and cut ota1's noise share from
       41.3 % to 36.8 %, and a long-tail variant of 99 µm fell to 57°.
     - Medium, because the wiring sets ota1's margin in int1.
     - None yet. ota1 keeps short lengths, which keep the cell short; trunks placed near each
       net's terminals are left to a later issue.
     - ``int1_loops`` on the extracted ota1, with its goals.
   * - B17
     - At 3.6 V the off pmos of int1's transmission gates leaks about 4.3 pA/µm through
       gate-induced drain leakage at VGS = −2.1 V, about 3.7 times the 3.0 V figure, and a
       longer device leaks no less.
     - Medium, because only the pmos width, not the length, can bring such a switch within its
       part.
     - The lengths stay at the kit's least, and the worse of 3.0 V and 3.6 V decides (s_int at
       1.15·10⁻⁵ in x against 1.25·10⁻⁵).
     - ``make check-switches`` at 3.0 V and 3.6 V.
   * - B18
     - The on table, swept on 1 µm devices, reads the on-resistance of the 0.3 µm pmos of
       ``dac2`` 11 % high.
     - Low, because it errs towards a wider switch.
     - None. The switch check allows the table 10 % under and 25 % over ngspice.
     - ``make check-switches``.
   * - B19
     - A tswitch puts nearly all of MN1's channel charge on DMID at turn-off, because the T node
       hands it back, so a half-size dummy cancels only about 64 % of MN1. The cell drawn first
       met the injection share only through the wiring capacitance from T to DMID (0.688 fF),
       which the placer drew by running DMID's Metal2 rail along the stack beside T. Without it
       the cell reached −0.092 %FS, 18 of 21 conditions outside the share.
     - High, because the offset row depended on a parasitic that no rule held.
     - The tswitch places its dummy beside MN1's DMID end, so DMID's track ends before T's strip
       and T's track leaves the other way. The extracted capacitance from T to DMID fell from
       0.688 fF to 0.086 fF, and DMID's metal stays 555 nm from T's. The dummy is 0.68 of MN1,
       set on the extracted cell. Without the 0.086 fF the worst point moves from −0.0217 to
       −0.0332 %FS. A tswitch of more than one finger is refused, because its fingers would put
       DMID strips between T strips.
     - ``dmid_keeps_its_distance_from_t`` and ``dmid_metal_just_inside_the_clearance_is_found``
       (tests/tswitch.rs), ``tswitch_inj``, and the tswitch dummy study of issue 10.
   * - B20
     - The largest swing of the loop moves with x near ``|x|`` = 0.49, so 21 DC inputs read ``|u1|``
       6 % and ``|u2|`` 16 % low, and the loop scaled by a1 and c2 differs from the unit loop by
       0.4 % where rounding moves a comparator decision at u2 = 0.
     - Medium, because C_int1 and C_int2 follow from the swing.
     - The swing takes 1001 DC inputs, full-scale sines at the band edge and a quarter of it,
       and the larger of the unit and the scaled loop.
     - ``swing_scales_with_the_coefficients_and_matches_the_review`` (tests/caps.rs), and
       ``test_dc_swing_equals_the_behavioural_loop`` and
       ``test_sine_swing_equals_the_behavioural_loop`` (post/tests), which hold skold's loop
       to the behavioural loop bit for bit.
   * - B21
     - ota1's linear output range lies off centre about VCMX = 1.5 V (0.39 to 3.05 V at tt),
       so the low side sets a1 and the high side's extra 0.4 V goes unused.
     - Low, because it costs C_int1 area and not a row.
     - None yet. The ``vcm`` cell of build step 6 keeps VCMX at the OTAs' ``vcm`` (1.49 V at tt
       on the extracted cell); moving it to the middle of ota1's range is a change of the spec
       that stays open.
     - ``range_edges_hold_the_bar_in_an_ac_run`` (tests/caps.rs), which holds the range's edges
       to the 60 dB bar in an AC run.
   * - B22
     - clkgen draws 1.69, 1.46 and 1.95 µA at tt, ss_hot and ff_cold (2.05 µA at ff, 85 °C,
       3.6 V), about twice the 1 µA that the architecture gives clock, logic and drivers. The
       MOS loads of the delay and gap elements (1.26 pF) take about 0.53 µA, the output loads
       0.23 µA, the wiring about 0.3 µA and the inverters on the slow nodes the rest.
     - Medium, because the supply row keeps 6 µA of room in the projection of the supply
       current page.
     - None yet. Stacked delay stages would save about 0.27 µA. The miss stands in
       signoff/pending as ``cdc:goals:spec.clkgen_idd``.
     - ``clkgen_idd`` and its goal at every corner, and the logic crossing study.
   * - B23
     - A release taken from a skewed-threshold reader of the delay node follows the NMOS
       threshold, so the non-overlap was 28.9 ns at ff_cold but 15.4 ns at ss, −40 °C, 3.0 V.
     - High, because the non-overlap must hold 20 ns everywhere.
     - The gap comes from an element of its own again, and holds at least 47.5 ns at every
       corner and crossing.
     - ``clkgen_nonoverlap`` and its goal, and the logic crossing study.
   * - B24
     - The placer's one track per net with trunks at the right edge (row B16) made clkgen
       13 457 µm² with 0.83 pF of wiring, and left AD's fall 8 % inside its 2 ns bar (1.84 ns).
     - Medium, because the wiring costs edge time and supply current.
     - ``place::draw_local`` puts each net's trunk beside its tracks and lets nets that lie
       apart share a channel track. clkgen is 4939 µm² with 0.70 pF of wiring, and AD falls in
       1.33 ns at ss_hot. The other cells keep the first placer, whose GDS is unchanged byte
       for byte.
     - ``local_trunks_and_shared_tracks_shrink_the_cell`` (tests/logic.rs), ``clkgen_ad_fall``,
       and signoff drc and lvs.
   * - B25
     - The first clkgen sizing left out the restoring inverter, the predrivers and the cell's
       own wiring, so it predicted a phase of 3712 ns at ss_hot against 3524 ns on the bench, and
       AD fell in 19 ns.
     - Medium, because the phase and edge bars were met only by chance or not at all.
     - The element model steps the slow node and the restoring and sharpening outputs
       together, and every driver and predriver carries its drain and pin wiring.
     - ``clkgen_sizing_meets_its_targets_and_no_less`` (tests/logic.rs) and the clkgen bench.
   * - B26
     - VCMR is a long diode in strong inversion on the bias cell's IVR, and IVR follows
       temperature over resistance (−25 % to +33 % over the crossings). At the two crossings
       with the passives swapped, VCMR is 1.536 V at ss, 85 °C with bcs (46 mV over the
       half-phase limit of 1.49 V, and the tswitch resets in 1.93 µs) and 1.147 V at ff,
       −40 °C with wcs (53 mV under the 1.2 V that the switches were sized from).
     - Medium, because the locked corners and the crossing ss, −40 °C, 3.0 V hold, and the
       tswitch still resets within phase A at the upper miss.
     - None yet. An IVR that does not follow the rppd, a diode with a resistor matched to the
       bias resistor, or switch sizing down to about 1.14 V would each answer it. The misses
       stand in signoff/pending.
     - The vcm crossing study, and ``vcmr_low``, ``vcmr_high`` and the ``vcm_kick`` rows at the
       locked corners.
   * - B27
     - The electrode that returns at AD↑ takes back its own phase-B step, so its net charge
       into VCMR each cycle is zero and the bypass only absorbs the transient while the return
       lags the tswitch's turn-on. With no lag VCMR moves at most 36 mV; the bench's 1 µs lag
       moves it 330 mV or more.
     - Low, on the safe side.
     - The 1 µs lag is kept as the signoff stress of ``vcm_kick``.
     - ``vcm_kick``, and the same bench with ``--at lag=0``.
   * - B28
     - int2's switches s2_ref, s2_cm, d2_ref and d2_cm tie plates of C_s2 and C_dac2 to VCMX,
       so a switch does charge ota1's reference, up to 0.33 pC a cycle at ff_cold.
     - Medium, because VCMX is ota1's input.
     - None yet. A bench of int2 on the vcm cell is needed, and the ``skold:cell:int2`` row
       names it.
     - Planned, build step 7.
   * - B29
     - A NAND SR latch driven straight from the comparator's latch nodes decided for the state
       it held, against a 10 mV input at ss_hot, because the NAND's gate charge depends on its
       state.
     - High, because y would follow its own history.
     - Two inverters buffer the latch nodes into a NOR SR latch.
     - ``cmp_decide``, whose ``states_right`` must be 4 at every corner and crossing.
   * - B30
     - The placer routes every net of the comparator to trunks on the right, so the latch
       nodes LN and LP carry 26.0 and 28.2 fF. That gives 34 to 39 mV of offset without
       mismatch, against −0.07 mV on the schematic, and the 110 fF of wiring raises the clocked
       current to 0.115 µA at ff_cold against 0.1 µA.
     - Low for the offset, which stays within its 136 mV bar (mean + 3σ of 84.1 mV), and low
       for the current.
     - None yet. A mirror layout of the latch is not drawn. Both stand in signoff/pending.
     - ``cmp_offset_corners``, ``cmp_offset`` and ``cmp_idd``.
   * - B31
     - Without the precharge devices of the pair's drain nodes the comparator showed more than
       1 mV of hysteresis at tt and took 25 ns at ss_hot.
     - Medium.
     - The drain-node precharge stays.
     - ``cmp_decide``.
   * - B32
     - The hand model of the decision time read the first extracted comparators 2.2 to 3.2
       times too fast.
     - Medium, because the tail was sized from it.
     - The model counts the pair's drain node and 20 fF of wiring, and the sizing aims at a
       quarter of the 20 ns bar. It now reads 1.4 times fast (5.00 against 7.02 ns at ss_hot).
     - ``cmp_decision`` and tests/cmp.rs.
   * - B33
     - Channel-length modulation of the bias cell's NMOS outputs put IBP1 4 % high against
       IBN1.
     - Medium, because that ratio sets ota1's diode current (row 11).
     - The sinking outputs are cascoded from stacked diodes, which brings IBP1 within 0.5 %.
     - ``bias_ratio``.
   * - B34
     - The bias reference follows temperature over resistance, so over the crossings every
       output moves by −25 % to +34 %, past the ±10 % goals of ``bias_out``, and the cell's own
       current reaches 1.67 µA. The ratio of IBP1 to IBN1 holds within 0.1 %, and ota1 keeps
       66.9° in phase B.
     - Medium, because the vcm levels follow it (row B26).
     - None yet. It stands in signoff/pending as ``skold:crossing:bias_reference``.
     - The bias crossing study.
   * - B35
     - The bias cell's current noise adds 2.0, 2.7 and 1.4 % of the noise budget at tt, ss_hot
       and ff_cold to int1's sampled node, and the budget does not count it, so ota1 and bias
       together pass the 40 % share at ss_hot (39.1 % for ota1 alone). Capacitors of 1 to
       16 pF on the bias lines and mirrors at gm/ID 8 each removed less than a tenth of it.
     - Medium, because ``noise_ota_share`` reads 0.399 against its 0.40 goal at ss_hot.
     - None yet. It stands in signoff/pending as ``skold:miss:bias_noise``.
     - ``int1_loops_bias`` against ``int1_loops``.
   * - B36
     - ota2 has no phase margin in int2's phase B, with only C_int2 and the comparator on OUT2,
       so it oscillates there.
     - High, because v2 is not steady in phase B.
     - int2 must add load or compensation on OUT2.
     - None yet: ``skold:miss:ota2_phase_b``.
