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
       the least ΣC is reported with C_p,mid included.
     - Planned, build step 5: ``.noise`` of the phase-A and phase-B networks of int1 within
       1 dB of skold's terms, beside the static sampling case.
   * - 5
     - Switch lengths were set at the least leaky 85 °C corner. At minimum L, VGS = 0 and a
       1.65 V drop, sg13_hv_nmos leaks 0.52, 2.6 and 13 pA/µm at ss, tt and ff (pmos 1.4, 5.1
       and 21.5), and two gates on the summing node reach about 70 pA at ff against a 40 pA
       share.
     - Medium, because the leakage share is overrun by 75 % while the offset row still has
       some margin.
     - Leakage tables at ff, 85 °C and 3.0 V set every switch length, and ``make crossings``
       runs each block's shortest bench at the crossings of the specification's ranges. Case 2
       of the second review below adds 3.6 V to the sizing point.
     - Planned, build step 5: the leakage test. Planned, build step 9: ``make crossings``, with
       its results in doc/.
   * - 6
     - The turn-off charge of the tswitch alone broke the offset rows. A 1 µm by 0.45 µm
       tswitch injects 3.03 fC at tt and 2.38 fC at ss_hot into DMID, which is 0.18 and
       0.16 %FS against a ±0.1 %FS limit.
     - High, because one switch exceeds the whole row.
     - The offset budget has a charge-injection share, DMID carries a half-size dummy in
       antiphase, and tswitch widths may go below the tables' range down to the kit's 0.3 µm.
     - Planned, build step 7: ``offset_corners`` on the schematic, before the layout.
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
       66.22, 66.06 and 66.17 dB as sized. It stands as ``cdc:faults:ota_input_min_l``.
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
     - None to the drawing. Each differing layer stands as a ``skold:miss:peer_*`` row with its
       figures.
     - ``make peer`` in ``make test``, with its report in the peer comparison document.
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
     - None yet. The points stay in the list and stand as ``skold:miss:gmid_op_point2``,
       ``point12`` and ``point14``. ``skold check-op`` fails on an unlisted miss and on a listed
       point that no longer misses.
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
     - ``make check-ota``: one figure of ota2 still misses (gds of M5, 10.5 % at tt), listed as
       ``skold:miss:ota2_op_device5``.
