=============
Design review
=============

1. Review of the plan
=====================

The architecture plan was reviewed before any design work by reviewers who had
only the specification and the plan, and later by a second reading of the same
two documents. Every finding below was worked by hand from the kit's model
files; the first transistor cut then checked each one in simulation. No limit
was eased for any of them.

The table gives, for each failing case, its severity, the fix (or the reason
for none) and the test or run that covers it. Rows, benches and tests are named
as they appear in signoff/railbuffer.toml, benches/ and tests/.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - ss_cold at a common mode of 0.81 V: with the plan's moderate-inversion
       pairs the n and p windows do not meet, and the lesser tail falls to 40
       to 90%.
     - Both pairs in weak inversion, p pair at L = 0.35 um, long tails. The
       kit gave lower lvt thresholds than the hand estimate, so the overlap at
       ss_cold is 94%.
     - Row overlap at every corner (bench pairs, which prints both window
       edges); the common-mode sweep from 0.5 V to 1.0 V at ss_cold in
       doc/runs.rst.
   * - R2
     - high
     - ugb_fast at ss_cold and 0.9 V: with the p pair cut off there, one pair
       alone gave 4.1 to 4.7 MHz.
     - With the kit's lvt thresholds both pairs conduct at 0.9 V at every
       corner, and with Cm1 + Cm2 = 3 pF the least bandwidth is 11.1 MHz, at
       ss_hot.
     - Row ugb_fast at ss_cold (bench loop); loop runs at 0.8, 0.9 and 1.0 V
       at ss_cold in doc/runs.rst.
   * - R3
     - high
     - ss_cold at idle: regular-threshold PMOS cannot close the class-AB loop
       at 1.62 V, and a regular PMOS master pushes the Wilson's M2 into
       triode.
     - lvt output devices, class-AB pair, replicas and master at L of 0.5 um
       or less.
     - Rows headroom_class_ab, headroom_stacks, headroom_wilson and
       headroom_saturation, both ranges, every corner (bench headroom).
   * - R4
     - medium
     - pm_fast at ff_cold with both pairs on: the bandwidth doubles and rises
       at -40 C, so the margin falls to 51 to 60 degrees.
     - Cascoded Miller capacitors into the output-side folding nodes, phase
       margin budgeted at ff_cold with both pairs.
     - Rows pm_fast and pm_low at ff_cold (bench loop).
   * - R5
     - high
     - startup at any corner: branches seen only through the summing stage
       hide a tail 15 to 25% out, and the extracted core's devices are
       renumbered.
     - Every device current is saved and branches are chosen by value.
     - Rows startup_fast and startup_low (bench startup);
       tests/test_measure.py start-up cases (known waveform, both orders,
       missing vector).
   * - R6
     - medium
     - overlap on the core alone: ideal drain sources and reference currents
       stand in for the summing stage and bias tree.
     - The pairs bench runs the whole buffer with the real reference and takes
       the tails by current balance on the summing stage.
     - Row overlap (bench pairs); the run that probes the tails by name in
       doc/runs.rst.
   * - R7
     - high
     - trim, every sample: +0 and -0 give the same offset, so a strict
       monotonic check rejects every record, and a 0.5 LSB fold-back at the 15
       to 16 carry rejects good parts.
     - +0 and -0 merged; a line fit with tolerances on the step and on each
       point replaces the monotonic check.
     - tests/test_trim.py with the records in tests/cases (zeros equal and
       1 uV apart, 0.5 LSB fold-back, 3 LSB reversal, NaN, missing code, both
       orders); row trim_offset over 20 samples.
   * - R8
     - medium
     - a part with 13 mV before trim: the best code, -31, leaves 0.9 mV and was
       returned as trimmed.
     - An out-of-range verdict, apart from a rejected record.
     - tests/test_trim.py, records at +13 mV and -13 mV (out of range) and
       11.9 mV (trimmed).
   * - R9
     - medium
     - the held code in low power and at -40 C or 85 C: in moderate inversion
       the low-power step shrinks, and a fixed unit current drifts against gm.
     - Pairs in weak inversion, so the step holds across ranges. The trim unit
       current comes from a replica of the p pair unbalanced by a fixed
       res_high_po drop (trim_master). The untrimmed offset itself moves
       between ranges, so trim_offset_low stays above 0.4 mV on some samples
       (design note 11).
     - Rows trim_offset_low and trim_drift over 20 samples (bench trim); row
       trim_range_low; bench trim_split in benches/recorded.toml.
   * - S1
     - medium
     - startup_low: the bench counted only branches of at least 1% of IREF, so
       no trim DAC unit (16 nA in low power) was seen, and the VTRIM line is the
       slowest node.
     - Branches are counted down to 10 nA, which takes in every DAC unit in
       both ranges; the replica pair of trim_master charges the 3.3 pF of the
       VTRIM line with its difference current (1.1 uA, 0.33 uA in low power).
     - Rows startup_fast and startup_low (bench startup, figure branches
       printed beside settle_us); tests/test_measure.py floor case.
   * - S2
     - medium
     - a gm-tracking trim unit made from a replica pair and a fixed resistor
       drop falls by 16 in low power, not by four.
     - The drop is the 1 uA TDROP copy through a resistor that RANGE switches
       to four times its fast value, built of four equal segments.
     - Row trim_range_low, project's own (bench trimrange at lowpower = 1);
       bench trim_split, step ratio of low power to fast.
   * - S3
     - high
     - an ideal reference source hides a reference pin above VDD: with regular
       devices the Wilson input sits two stacked Vgs up.
     - lvt Wilson devices; the compliance is stated in the port table.
     - Row headroom_reference_pin, VDD - V(IREF) of at least 0.2 V, both
       ranges, every corner (bench headroom).
   * - S4
     - medium
     - the out-of-range rule of half the fitted step scraps good parts whose
       binary carry is 1.4 steps wide.
     - Out of range only at code +31 or -31 with the offset above 0.4 mV; any
       other code is judged against 0.4 mV alone.
     - tests/test_trim.py uneven-carry record (0.27 mV at codes 15 and 16,
       trimmed).

2. Review of the first circuit
==============================

The first transistor circuit, which met every locked row at four corners on
the schematic, was read against the specification's ranges. Its five findings
are given below with their fixes. The figures come from
``signoff run signoff/railbuffer.toml`` on commit 72e24f8 on 2026-12-25, with
the input core extracted, unless the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - ff, 85 C, 1.62 V, low passives, input at 0.15 V: the PMOS cascodes
       xsum.xmc1 and xsum.xmc2 in triode (headroom_saturation -61.8 mV), and
       the follower error up from 0.09 mV to 1.15 mV.
     - The corner is locked as ff_hot. Every class-AB device keeps one current
       density in both ranges, so V(GP) no longer rises in low power, and the
       PMOS cascodes went to W/L 200. The margin is still -25.1 mV fast and
       0.3 mV in low power there, with the left cascode short near VSS, after
       six recorded attempts. The follower error at ff_hot is 1.29 mV fast and
       1.98 mV in low power, against 3 mV.
     - Every locked row at ff_hot; headroom_saturation, which stays in
       signoff/pending; doc/attempts/headroom_saturation.rst.
   * - R2
     - high
     - Every corner: the copies 26 to 42% above design in the fast range, and
       the branches falling by 2.4 to 3.4 with RANGE instead of four.
     - PMOS master and copies and the NMOS line at L = 4 um, the trim-master
       copy as one narrow device, and the class-AB loops at one current
       density in both ranges (doc/design_notes.rst, notes 11 and 12). The
       worst copy is 6.6% from design and the worst ratio 6.5% from four,
       both at ff_cold. Low-power quiescent current is 65.8 uA at tt. The
       gm-tracking trim unit falls by 3.3 to 3.4 by design, which stands in
       signoff/pending.
     - Rows current_accuracy and range_ratio (bench ranges, five corners);
       rows iq_low and iq_low_mismatch.
   * - R3
     - medium
     - ss, -40 C, 1.62 V, low passives: the folding drop is I times a
       res_high_po value and fell to 128 mV against the design's 150 mV.
     - The drop resistors went from 37 k and 118 k to 40 k and 153 k, and the
       cascode bias replicas run at the cascodes' near-rail density. The
       least drop is 172.7 mV over the five corners and 159.1 mV at the
       crossings.
     - Row headroom_folding at the five corners; the crossings run with the
       passives set against the transistors (doc/runs.rst, section 8).
   * - R4
     - medium
     - ss_cold, low power, supply ramp: the output-side currents burst above
       60 uA between 1.2 V and 1.46 V.
     - No loop oscillates. The output stage draws crowbar current while its
       bias is up and the summing stage's is not, and the ring that ends it is
       the follower's own mode, whose gain margin is 5.1 to 12.0 dB over the
       five corners. No change, since the output follows the input from
       1.49 V on.
     - The powerup bench (benches/recorded.toml), doc/design_notes.rst note
       10; rows startup_low and startup_low_mismatch.
   * - R5
     - medium
     - The extracted core: the headroom bench and benches/pairs_named.sp probed
       devices inside input_pairs, which extraction renumbers.
     - The headroom bench reads the core at its nets (NS, PS and the folding
       nodes) and fails if a core device is named. The by-name benches moved
       to benches/schematic_core.toml, a recorded schematic run.
     - The headroom rows with the extracted core; tests/test_measure.py;
       ``make schematic-core`` (doc/runs.rst, section 5).

3. Review of the corner and layout plan
=======================================

The plan for the corners and the drawn core was read before the work began.
Its two findings are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - medium
     - The current budget counted the three 15 uA references once and left out
       the VBP line and the trim master, giving 197 uA fast and 57 uA in low
       power.
     - The budget is 233 uA and 66 uA. The circuit draws 228.5 uA and 65.8 uA
       at tt, and at most 237.2 uA and 71.8 uA over 20 mismatch samples.
     - Rows iq_fast, iq_low, iq_fast_mismatch and iq_low_mismatch; rows
       current_accuracy and range_ratio.
   * - P2
     - medium
     - The ss, 85 C case with low passives was missing, although the folding
       drop and the least saturation margin of the first circuit sat near it.
     - The crossings configuration runs the shortest bench of each block there
       and at the three other crossings.
     - ``make crossings`` (doc/runs.rst, section 8).

4. Review of the model plan
===========================

The plan of the behavioural model was read before the model was built, against
the specification and the architecture, by one reviewer who had no part in it.
The reviewer ran short ngspice jobs on the schematic at tt and worked the rest
by hand. Its six findings are given below with one finding of the review of
the plan for this work (P3). Figures named in the last column come from the
model bench (benches/model.py) in the sign-off run of commit 6287e9f
(``make signoff`` on 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P3
     - high
     - Gain and poles fitted to the whole transistor loop make the model's
       bandwidth equal the transistors' by construction, so model_ugb_error
       would pass whatever the model's structure.
     - Every parameter comes from a block run at the same corner and range:
       the input core with the summing stage loaded and the gates and output
       held, the folding nodes, the gate node, the output stage and the
       Miller capacitors read from the netlist. The transistor loop runs in
       the same command for the comparison only.
     - Rows model_ugb_error, model_ugb_fast and model_ugb_low; the planted
       fault tests/faults/miller_triple.patch.
   * - M1
     - high
     - As planned, the Miller current entered the gate node with the sign of
       a positive local loop. Both poles of the follower then lie in the right
       half plane at tt, yet the AC loop probe still reads 11.55 MHz, 4.8%
       from the transistors, so both bandwidth rows would pass.
     - The Miller capacitors are real capacitors from OUT to a folding node
       of each side, whose current the cascode carries into the gate node
       with the sign of the circuit. The model's step settles and its phase
       margin is printed.
     - model_settle_us and model_pm_deg beside transistor_settle_us and
       transistor_pm_deg at every corner in both ranges.
   * - M2
     - high
     - The plan had no folding node, so the loop's inner mode was missing:
       the transistor loop reaches -180 degrees at 45.9 MHz at tt, the
       planned model never does.
     - A folding node on each side, with the resistance and capacitance that
       a test current into DN2 and DP2 reads with the gates and output held,
       and the share of that current that reaches each gate. Both gates,
       coupled by the floating control, and the input side of each pair
       through the NMOS mirror, whose pole a test current into DN1 and DP1
       reads (about 21 MHz at tt).
     - Partly covered. The model reaches -180 degrees, but its phase margin
       stays 8 to 14 degrees above the transistors' (recorded, no row), so a
       mode of the circuit is still missing (doc/design_notes.rst, note 19).
   * - M3
     - medium
     - The bandwidth rows cannot tell one model structure from another, and
       the tripled Miller capacitors reach the model only through the W and
       L read from the netlist.
     - The Miller path is also measured on the blocks (the current into the
       held gates from an AC source on the held output), and the bench fails
       when it differs from the netlist's capacitors by more than 5%. Phase
       margin and settling are printed beside the transistors'. A second
       model-visible fault that enters only through a block run (narrowed
       cascodes) was not planted.
     - The model bench's Miller check at every run; miller_triple.
   * - M4
     - medium
     - With one offset for the whole common-mode range the model's THD comes
       only from gm against common mode and stays near -85 dBc, while at
       ff_hot the transistors' error moves by 0.4 mV between 0.3 V and 0.9 V
       and their THD is -71.9 dBc.
     - The offset against common mode is read with the input servoed from
       the output current and the output held at the common mode, and is
       fitted by each pair's offset and a cubic in common mode. Read with the
       output fixed at 0.9 V instead, it missed the class-AB control's share
       and gave -66.3 dBc at ff_hot (doc/design_notes.rst, note 20).
     - thd_dbc at five corners; the model gives -71.3 dBc fast at ff_hot,
       the transistors -71.9 dBc (doc/runs.rst section 9).
   * - M5
     - medium
     - A product of two rail limits forces the output stage's gm to zero at
       both rails, while the opposite device keeps about half of it.
     - The class-AB output is a push and a pull current, each softened toward
       its own rail by a knee fitted to the output stage's gm across the
       output voltage, with both gates held.
     - Not compared near the rails. The model's follower error at 0.05 V
       from each rail was not run against the transistors.
   * - M6
     - low
     - The tails turn on with the average common mode, while in the circuit
       the n tail follows the higher input and the p tail the lower, so the
       model slews at half rate over part of a large step at ss_cold.
     - Each tail's turn-on follows the higher or the lower input.
     - model_settle_us beside transistor_settle_us. The model settles 0 to
       14% later than the transistors over the five corners in both ranges
       (largest at ff_hot, fast range).

5. Review of the first product cut
==================================

The first product cut, which met every locked row at the five corners with
the core extracted, was read as at a design review: the circuit and its
benches, the drawn core, and the documents against the sign-off run. Its
findings are given below with the row or run that covers each. Figures named
"run 12" come from doc/runs.rst, section 12, the sign-off run of commit
4f049a7 with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - 21 RANGE switches were drawn at L = 0.15 um, below the specification's
       0.35 um, and no check read the device list.
     - Every RANGE switch is drawn at L = 0.35 um, the output-stage
       transmission gates wider (4.5 um and 2.5 um).
     - tests/test_device_list.py in ``make test``, which reads every
       subcircuit in cells/ and fails on a model not on the specification's
       list or an L below 0.35 um, with a planted netlist in tests/cases for
       each slip.
   * - C2
     - high
     - The UGB near VSS was below 5 MHz at 10 pF (4.58 MHz at tt, 3.73 MHz at
       ss_hot in the fast range) and no row looked off 0.9 V.
     - The constant-gm input stage (doc/input_stage.rst).
     - Rows ugb_near_vss_fast, ugb_near_vdd_fast, ugb_near_vss_low and
       ugb_near_vdd_low; in run 12 the least are 9.59 MHz and 8.80 MHz fast
       and 2.94 MHz and 2.66 MHz in low power.
   * - C3
     - medium
     - The start-up figure took each branch's final value from the end of the
       same ramp and dropped branches ending below 10 nA, so a block that
       never starts or a second state passed; IREF always ramped with VDD.
     - The end state is held against the quiescent bench at the same corner
       and range, and the counted branches against those at idle; IREF is
       also present before the supply, and arrives 5 us after it crosses
       1.62 V.
     - Rows startup_end_current, startup_end_branches, startup_iref_early and
       startup_iref_late with their end-state twins, at the five corners in
       both ranges.
   * - C4
     - high
     - The loop gain flattens at -5 to -10 dB between the UGB and a pole pair
       near 40 to 60 MHz: gain margin 7.6 dB at tt, and 27.5 deg at 47 pF.
     - Not fixed here; the compensation is later work.
     - Covered by later work (loop margins). The loop bench prints the gain
       margin (gm_db) at every run; no row holds it yet.
   * - L1
     - high
     - The drain tracks of both rows of each quad run in the same order, so
       the extracted couplings of DN1 and DN2 (and DP1 and DP2) differ by up
       to 11%.
     - The core was redrawn with the drain tracks of the upper row in
       swapped order and mirrored riser columns. DN1 and DN2 now read
       22.55 fF and 22.51 fF, DP1 and DP2 22.04 fF and 22.08 fF (doc/runs.rst,
       section 15).
     - Row capacitance_balance in signoff/input_pairs.toml (at most 2%,
       0.18% drawn), tests/test_capacitance.py.
   * - L2
     - high
     - The strap check reads source metal1 area over width, averaged per
       device, and misses extra vias, wide straps, joined sources and drains.
     - Each strip's own path, through li, metal1 and its vias up to the
       first conductor shared with another strip, is solved as a resistive
       mesh. Sources of every pair and tail mirror and drains of the pairs
       are compared strip by strip. The planted fault became a strap that
       runs 2 um past its track and back, because a dead-end stub carries no
       current.
     - Row strap_mismatch (at most 27 mohm, 0 mohm drawn), fault long_strap
       caught at 2409 mohm, its DRC and LVS run in doc/runs.rst, section 15.
   * - L3
     - medium
     - The strap tests draw one single-gate finger per device with a straight
       strap only.
     - The tests build a quad of two-finger nfet_01v8_lvt units from the
       kit's generator (tests/cases/strap_quad.tcl) with guard rings,
       metal2 tracks and metal3 risers, and modify copies of it.
     - tests/test_straps.py: an extra via, a wider strap, a lengthened
       drain and two sources joined by a bar, each on either device, are
       caught; the plain quad reads 0; a missing layer or device fails.
   * - L4
     - medium
     - Guard rings are tied to metal only at the row ends, about 2.2 kohm
       from the middle of a tail row.
     - Every vertical ring side carries a metal1 bar with contacts, taken to
       the rail's track (PS in the p pair) at every unit, and the gate side
       of each ring is covered in metal1. By hand from the li sheet
       resistance the worst point is now about 90 ohm from metal, in the
       middle of a tail unit's strip side. This was not extracted.
     - DRC and LVS in signoff/input_pairs.toml; the layout PNG.
   * - L5
     - medium
     - The tail rows face away from their pairs, so NS and PS run 33 um and
       36 um of metal3 beside IBN and IBP.
     - Each tail faces its pair with a rail track between its reference
       and output tracks, and the IBN and IBP risers span only their tail
       row. NS falls from 61.1 fF to 40.0 fF and PS from 102.0 fF to
       85.2 fF; NS-IBN and PS-IBP fall from 11 fF to 3.6 fF, which is
       coupling inside the tail devices.
     - Extracted capacitances of the sign-off run in doc/runs.rst, section 15.
   * - D1
     - high
     - The input core's saturation is held on no layout run, and its
       schematic-core miss at ff_hot had no line in signoff/pending.
     - The p pair near VSS runs at the edge of saturation by design
       (doc/input_stage.rst, section 2.3) and is judged by the
       follower-error, gm_flatness and near-rail UGB rows.
     - The line core_saturation in signoff/pending with the figure of
       ``make schematic-core`` (doc/runs.rst, section 12).
   * - D2
     - medium
     - Figures in the documents no longer held for the circuit, and rows
       cited runs made before later changes of the cells.
     - Not fixed here beyond the documents this work touches; each section
       of doc/runs.rst names the commit that made it.
     - Covered by later work (documents).
   * - D3
     - medium
     - The documents said that the core passes DRC without saying that
       antenna rules are not run and density rules are not run on it, and
       the README said that the crossing misses make the verdict OPEN.
     - Both are stated plainly in the README and the datasheet; the README
       says that signoff judges only the listed rows at the crossings.
     - README, section 2 (Results); the datasheet's layout section.
   * - D4
     - medium
     - Six library modules open with a summarising docstring, ruled titles
       differ between files, and the review table strings facts with
       semicolons.
     - Not fixed here.
     - Covered by later work (documents).

6. Review of the second-stage plan
==================================

The plan for this stage was read against the specification by one reviewer
who worked each case by hand. Its findings and the row or run that covers
each are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - At ff, 85 C, 1.62 V the PMOS source and cascode above GP need about
       0.35 V, while the output PMOS's Vsg gives 0.27 to 0.32 V; below the p
       pair at 0.15 V the room is about 0.28 V against 0.35 V.
     - The folding drop follows the output PMOS's Vsg through a transistor
       replica; the p pair near VSS runs at the edge of saturation by design.
     - Row headroom_saturation, still missed at ff_hot (15.8 mV fast and
       17.0 mV in low power in run 12), with three attempts on the new
       structure in doc/attempts/headroom_saturation.rst and a line in
       signoff/pending; follower_error_fast and follower_error_low (0.69 mV
       and 0.85 mV at most in run 12) and make crossings (doc/runs.rst,
       section 13).
   * - Q2
     - high
     - Near a rail the doubled tail in one device of a pair exceeds a 15 uA
       summing source during the locked step, cutting a folded branch off.
     - Near VDD each PMOS folding node gets 1.5 times the p switch current.
       Near VSS the NMOS mirror would have to carry the whole p pair
       current (about 31 uA) on top of its idle current, which the room below
       DP does not allow, so the static case there stays open.
     - Rows settle_near_vss_fast, settle_near_vdd_fast, settle_near_vss_low
       and settle_near_vdd_low with the full trim code of either sign (at
       most 0.21 us fast and 0.84 us in low power in run 12); the near-VSS
       static case as the line fold_near_vss in signoff/pending.
   * - Q3
     - high
     - With the switches inside the core the overlap bench would read 50% by
       design, and the core's devices cannot be told apart on extraction.
     - Switches and steering mirrors sit in gm_steering, outside the core;
       the overlap is each tail's share in its own pair.
     - Row overlap on the extracted core in both configurations, and the
       project's rows overlap_low and overlap_mismatch.
   * - Q4
     - medium
     - A 1:1 hand-over spreads gm by about 1.27 on the pairs' slope factors,
       and unequal ratios make the steering loop a positive loop.
     - kp = 0.8 and kn = 2.4, set from the slope factors and the reference's
       share, then on the gm bench.
     - Row gm_flatness (1.31 at most in run 12); the start-up rows with the
       supply ramp in both ranges and IREF early and late.
   * - Q5
     - medium
     - Raising the output-stage gm for 22 pF needs about twice the output
       current, which in low power passes 100 uA.
     - Not fixed here.
     - Covered by later work (loop margins and compensation).

7. Review of the constant-gm design plan
=======================================

The design section for this stage (doc/input_stage.rst), with the structure
chosen above GP, was read before any sizing by one reviewer who had only the
specification and that plan and who worked concrete cases by hand. The plan
was fixed after its findings, and the built design differs from the plan as
the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - Copies of the steered current through the PMOS cascodes raise V(DN)
       and close the headroom above GP near the rails.
     - Copies come only from the p switch (1.5 times into each PMOS folding
       node), and the class-AB replica twins carry half of each copy. With
       copies of 2.5 from both switches the follower error was 10.4 mV at
       ff_hot.
     - follower_error_fast and follower_error_low at the five corners;
       headroom_saturation; doc/design_notes.rst, note 22.
   * - S2
     - medium
     - The gm over Id ratios hold only in weak inversion, and the doubled
       pair moves toward moderate inversion, so ratios from hand estimates
       will not flatten gm.
     - The ratios were set on the gm bench (kp = 0.8, kn = 2.4).
     - Row gm_flatness at the five corners in both ranges.
   * - S3
     - medium
     - The trim range depends on the stage's gm, which the steering moves.
     - The trim range rows were rerun on the steered stage.
     - Rows trim_range and trim_range_low (at least 8.86 mV and 8.71 mV in
       run 12, against 8 mV).
   * - S4
     - medium
     - The switch references sit on a cliff: the 0.9 pulling current comes
       from another line, and mismatch could push a reference past it.
     - The pulling current now comes from the replica's own line, at least
       11% from the cliff at every corner in both ranges.
     - Rows overlap, overlap_low and overlap_mismatch (twenty samples at tt
       in both ranges); doc/design_notes.rst, note 24.
   * - S5
     - medium
     - The divider from the replica's Vsg loads its node and does not scale
       with RANGE.
     - The Vsg is turned into a current through a resistor that RANGE
       scales by four, and mirrored into the cascode bias replica.
     - Rows headroom_folding and headroom_saturation; make crossings.
   * - S6
     - medium
     - Steering diodes near zero current settle slowly after the supply
       ramp.
     - A standing current of about 3% of a tail through each diode.
     - The start-up rows, IREF late included (10.9 us at most in run 12);
       doc/design_notes.rst, note 23.
   * - S7
     - low
     - The NMOS folding drop is still I*R, so it moves with the passives.
     - Not changed; the NMOS side meets the locked corners. A drop from the
       output NMOS's Vgs was tried and dropped (attempt 5 of
       doc/attempts/headroom_saturation.rst).
     - headroom_folding and make crossings (doc/runs.rst, section 13).
   * - S8
     - low
     - The folding node's pole from the W/L 400 cascode (about 1.4 pF, near
       28 MHz) is not in the budget.
     - Not changed here.
     - pm_fast and pm_low (at least 61.4 and 68.7 deg in run 12); the loop
       margins are later work.
   * - S9
     - low
     - Mismatch of the copies adds offset and noise near the rails, and the
       THD with mismatch is not run.
     - Not changed here.
     - Not covered: no mismatch run near the rails and no THD run with
       mismatch was made.

8. Review of the room plan
==========================

The plan for room over the kit's whole threshold spread (doc/input_stage.rst,
section 4) was read before any sizing by two reviewers who had only the
specification, that section and the sizes it names. Each worked the rooms by
hand and ran single-device operating points and a static model of the
class-AB stacks at the kit's corners. Their findings overlap, and are merged
below with the fix in the plan as built and the row or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the mirror widened, NL sits 35 to 76 mV below GN at idle, so the
       input-side copy's NMOS twin takes all of the top source's current
       and runs in triode (-11 mV at ss, -40 C fast, -68 to -83 mV in low
       power). Widening that NMOS, as the plan proposed, makes it worse, and
       PL then falls 160 to 850 mV below GP, which moves the top sources
       apart by up to 0.19 uA (about 0.7 mV at the input).
     - The copy is the PMOS twin alone at twice its width, carrying the
       whole top-source current, so PL holds V(GP) whatever NL does.
     - Rows follower_error_fast and follower_error_low (1.38 mV at most at the
       crossings) and headroom_saturation on xsum.xmfpa and xmfpb, at the five
       corners (doc/runs.rst, section 21) and at every crossing (section 22).
   * - R2
     - high
     - Tying the drop replica's copy (xbias.xmvxa/b) to its source lowers its
       Vsg by 51 mV at fs, 85 C, so a drop of 0.6 of it is 129 to 142 mV,
       under the fold row and the fold sources' Vdsat plus 50 mV (169 mV with
       50% more current).
     - The copy keeps its well on VDD, being outside the translinear loop,
       and the drop is 0.65 of its Vsg (0.62 in low power).
     - Row headroom_folding, 156.9 mV at its least crossing (fs_hot_lowrc, low
       power), and headroom_saturation on the fold sources xsum.xms1 and
       xms2 (doc/runs.rst, sections 21 and 22).
   * - R3
     - medium
     - The mirror widened 2.4 times over the trial still has 111 to 118 mV
       of Vdsat at 40.5 to 48 uA at fs, 85 C, and its gate capacitance on NL
       moves a pole-zero doublet from 34 to 15 to 20 MHz.
     - Part A sized on its own; loop rerun at fs, 85 C and ss_cold.
     - Rows pm_fast and pm_low at the five corners and at every crossing, at
       least 78.2 deg fast (ss_cold_lowrc) (doc/runs.rst, sections 21 and
       18).
   * - R4
     - medium
     - A V(DP) margin set for 150 mV at -40 C, where the mirror's Vdsat is 71
       to 80 mV, puts V(DP) at 181 to 187 mV at fs, 85 C, above V(PS) less
       the p pair's Vdsat.
     - The NMOS drop is a fraction of a transistor's Vgs through a ratio of
       like resistors, so it falls with temperature and no resistor corner
       moves it.
     - Rows headroom_folding and gm_flatness at every crossing (doc/runs.rst,
       section 22). As built the drop follows the output PMOS's Vsg alone,
       because the NMOS term raised V(DP) at the kit's fs corner
       (doc/design_notes.rst, note 37).
   * - R5
     - medium
     - The NMOS cascode carries 28 to 31 uA near VDD against 25 uA near
       VSS, so a replica at the near-VSS density leaves V(DP) 12 mV lower
       near VDD, under 150 mV at -40 C.
     - The cascode bias replica runs at the near-VDD density.
     - Row headroom_folding, taken at idle and with the input 0.15 V from
       each rail (doc/runs.rst, sections 21 and 22).
   * - R6
     - medium
     - In low power the mirror keeps its density (part A alone), while a
       drop replica of fixed geometry at a quarter of its current loses 22
       to 31 mV.
     - Every part of the drop's circuit scales by four with RANGE.
     - Row range_ratio, with the NMOS drop's branch xbias.xmpdy counted in it
       (7.28% at most at the crossings), and headroom_folding in low power
       (doc/runs.rst, sections 21 and 22).
   * - R7
     - low
     - The well ties move V(GP) - V(GN) by -3.5 mV at ss and sf, -40 C.
     - None needed; about 313 mV is left against 300 mV.
     - Row headroom_class_ab, 312.3 mV at ss_cold_lowrc and 327.6 mV at
       sf_cold_highrc (doc/runs.rst, section 22).

Both reviewers found the room above GP sound (the top source's Vdsat is
102 mV, leaving 95 mV at fs, 85 C near VSS), the VABP stack after the well
ties (216 to 266 mV at sf, -40 C against the sink's 158 mV), the mirror's
currents (25 uA at idle, 40.5 uA near VSS) and the quiescent cost (20 uA fast,
5 uA in low power), and found no new self-biased loop for start-up.

The findings of the review of the constant-gm landing and of the third-stage
plan that this structure answers are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Fix
     - Covered by
   * - S1
     - The PMOS cascodes drain into the NMOS side, and one top source is all
       that lies between VDD and GP.
     - Rows headroom_folding and headroom_saturation on the top sources
       xsum.xmt1 and xmt2 at fs_hot_lowrc and fs_hot_highrc (doc/runs.rst,
       section 22).
   * - S2
     - Every PMOS twin of the class-AB loop in its own n-well on its source.
     - Row headroom_stacks, 240.5 mV at sf_cold_highrc in low power, and the
       output devices' currents with the input 0.15 V from each rail, which
       the headroom bench prints (doc/runs.rst, sections 21 and 22).
   * - S3
     - The control carries the top source's current alone, so the twins that
       followed the copies are removed.
     - Row headroom_stacks (240.5 mV at sf_cold_highrc) and headroom_saturation
       on the sink xbias.xmnabp at the same crossing (doc/runs.rst, section
       17).
   * - S4
     - The NMOS drop from a fraction of the output PMOS's Vsg through a
       ratio of like resistors, and every bench at every crossing.
     - Rows headroom_folding and gm_flatness at every crossing, gm_flatness
       1.3245 at fs_hot_highrc in low power (doc/runs.rst, section 22).
   * - P1
     - The output pair stays lvt and keeps its size.
     - Row headroom_class_ab at ss and sf, -40 C, 1.62 V (312.3 and 327.6 mV,
       doc/runs.rst, section 22) and at the five corners (section 21).
   * - P2
     - The mirror's Vdsat lowered, the drop no longer I*R.
     - Rows gm_flatness and headroom_folding at every crossing, and the NMOS
       mirror's margin near VSS (57.3 mV or more at fs, 85 C, xsum.xmb1a)
       (doc/runs.rst, section 22).
   * - P4
     - Well ties as S2.
     - Row headroom_stacks, 240.5 mV at sf_cold_highrc in low power, and the
       output devices' currents with the input 0.15 V from each rail, which
       the headroom bench prints (doc/runs.rst, sections 21 and 22).

9. Review of the loop budget
============================

The pole and zero budget of the loop (doc/loop_budget.rst) was read by one
reviewer who had only the specification and that document. The reviewer
recomputed the poles, the pair, the flat stretch and the margins from the
budget's node values, and found them as printed. The findings, with the fix
and the row or run that covers each, are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - The budget holds only 0.9 V. At ss_hot with the input at 0.15 V the
       loop testbench gave 10.4 dB against the 10 dB row, and by the
       closed form's sensitivity (-1.6 dB per 20% more gm_in) the input at
       VDD - 0.15 V, where the n pair's gm is 1.2 times the p pair's,
       could fall to about 8.8 dB. Wiring on GN, output current mismatch,
       the trim code and the other corners are outside it.
     - The VBCN capacitor of doc/design_notes.rst, note 42, gives 1.2 dB
       more at the least case. The rows are held at 0.9 V and both ends of
       the input range at the five corners, and were run at both full trim
       codes.
     - Rows gain_margin_fast and gain_margin_low (11.5 and 15.5 dB at
       least in the final sign-off run of doc/runs.rst, section 21, ss_hot
       with the input at 0.15 V; 14.7 dB or more fast at
       VDD - 0.15 V), the run at trim code 31 of both signs (11.1 dB at
       least)
       and ``make crossings`` (doc/runs.rst, sections 19 and 22). Mismatch of the
       loop was not run: the loop testbench takes no mismatch samples.
   * - B2
     - medium
     - The budget said that the pair's damping sets the gain margin, but
       from 10 to 22 pF the damping rises while the gain margin falls, and
       1.5 times Cm gives only 0.8 dB in the closed form.
     - The sentence was replaced by the flat-stretch relation and its
       sensitivities (doc/loop_budget.rst, section 5).
     - doc/loop_budget.rst, section 5.
   * - B3
     - medium
     - The low-power range has no budget, and its device classes scale
       between I^0.5 and I, so gm_in / g_c could move by up to two times.
     - Not budgeted. The low-power margins are held by rows.
     - Rows gain_margin_low (15.5 dB at least), pm_low, pm_22p_low and
       gain_margin_22p_low at the five corners (doc/runs.rst, sections 19
       and 21).
   * - B4
     - low
     - Loads of 2 pF and 47 pF are not covered; the reviewer's rebuilt
       network gave about 6.5 dB at 47 pF with the input near VDD.
     - None in the budget.
     - ``make load-sweep`` at 2 to 47 pF, tt and ss_cold, both ranges and
       three input levels (doc/datasheet_load.rst, doc/runs.rst, section
       19).
   * - B5
     - low
     - The dominant pole f_u / A0 was printed as 596 and 578 Hz against
       594 and 575 Hz from the budget's own inputs.
     - Corrected.
     - doc/loop_budget.rst, section 4.

The findings of the earlier reviews that the loop work answers are covered
as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Fix
     - Covered by
   * - C4
     - The loop gain falls through crossover to a flat stretch at about
       -11 dB before the pair, with the PMOS cascodes at W/L 200 and
       L = 0.5 um, the folded branches at 1.5 times their current, Miller
       capacitors of about 2.2 pF and VBCN held by a capacitor.
     - Rows gain_margin_fast and gain_margin_low at 10 pF, pm_22p_fast,
       pm_22p_low, gain_margin_22p_fast and gain_margin_22p_low
       (doc/runs.rst, section 19).
   * - Q5
     - The output stage keeps its current; the margin comes from the
       compensation and the folded branches, and the NMOS drop's branch
       was halved to keep iq_low.
     - Rows iq_low and iq_low_mismatch (84.7 and 89.1 uA at tt,
       doc/runs.rst, section 19) and the load sweep.
   * - S6
     - As C4, and every bench at every crossing.
     - Rows of C4 at the five corners, pm_fast at least 55 deg at every
       crossing and the load sweep at 22 and 47 pF (doc/runs.rst, section
       19).
   * - P3
     - gm_casc / gm_in raised with 1.5 times the folded-branch current,
       and Cm 1.5 times the area, within the near-rail UGB rows.
     - Rows gain_margin_fast and ugb_near_vdd_fast (6.17 MHz at ss_hot),
       and the budget's flat-stretch level (doc/loop_budget.rst, section
       5).

10. Findings on the trim and the references
===========================================

The findings of the review of the constant-gm landing and of the third-stage
plan on the trim and the switch references stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Fix
     - Covered by
   * - S5
     - The replica tail, the pulling device and its mirror of each switch
       reference at L = 8 um, with width ratios of 0.80 (p) and 0.75 (n).
     - The pull_margin run over mismatch, 5.0 sigma at least
       (doc/runs.rst, section 21), and row overlap_mismatch at tt and
       ff_cold.
   * - S7
     - Not built yet. The trim master's drop is still a bias current
       through res_high_po.
     - Not covered. trim_range misses at ss_cold_lowrc and sf_cold_highrc
       stand in signoff/pending under crossing_misses.
   * - P5
     - Not built yet. The trim unit still follows the pairs' gm.
     - Not covered. It stands in signoff/pending as trim_unit_ratio.

11. Findings on the documents
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Fix
     - Covered by
   * - D1
     - README and datasheet tables came from runs of superseded circuits;
       they are regenerated from runs of commit c0a1435.
     - Datasheet section 4, runs S1 to R4 (doc/runs.rst, section 23).
