====================
Runs outside CI
====================

These runs back findings of the design review that CI does not repeat. Every
run was made from the repository root with the command shown. Sections 1 to 6
were made on the schematic of every block. Sections 1 to 4 were made on commit
9a0c1cc on 2026-12-25, whose circuits and other benches are those of commit
ad871cc, and pairs_named was added by it. Sections 5 and 6 were made on commit
dc38a42 on 2026-12-25, whose circuits are those of commit 46a8c0f. Section 7
checks the drawn core alone, and sections 8 to 11 were made with the drawn
core extracted and the other blocks on their schematics, on the commits named
there. Sections 1 to 11 are the history of the circuits of their commits,
made before the constant-gm input stage was built; sections 12 to 14 were
made on commit 4f049a7, which built it.

1. Loop gain around 0.9 V at ss_cold
====================================

The loop bench was run at three common-mode voltages with
``signoff sim signoff/railbuffer.toml loop --corner ss_cold --at vcm=V``. The
bandwidth and phase margin barely move across the range in which both pairs
conduct, as the table shows.

.. list-table::
   :header-rows: 1

   * - Common mode
     - UGB fast (MHz)
     - PM fast (deg)
     - UGB low power (MHz)
     - PM low power (deg)
   * - 0.8 V
     - 13.38
     - 79.6
     - 4.39
     - 81.3
   * - 0.9 V
     - 13.46
     - 79.2
     - 4.44
     - 80.9
   * - 1.0 V
     - 13.21
     - 78.9
     - 4.47
     - 80.4

2. Tail shares across the common mode at ss_cold
================================================

The pairs_named bench holds the input at 0.15 V, at a middle level and at
VDD - 0.15 V, and gives each tail's current at the middle level as a share of
its current where its pair conducts alone. The middle level was stepped from
0.5 V to 1.0 V with
``signoff sim signoff/railbuffer.toml pairs_named --corner ss_cold --at mid=V``,
in the fast range. The shares taken by current balance on the summing stage and
those read on the tail devices by name agree to the five digits printed, at
every step and at tt as well.

.. list-table::
   :header-rows: 1

   * - Middle level
     - n tail share (%)
     - p tail share (%)
   * - 0.5 V
     - 31.5
     - 99.0
   * - 0.6 V
     - 84.1
     - 98.6
   * - 0.7 V
     - 94.0
     - 98.2
   * - 0.8 V
     - 95.5
     - 97.5
   * - 0.9 V
     - 96.4
     - 95.8
   * - 1.0 V
     - 97.1
     - 89.0

The window in which both tails carry at least 90% runs from 0.635 V to
0.996 V at ss_cold (window edges printed by the same bench at its default
middle level of VDD/2), around mid-supply at 0.81 V.

3. Trim range at -40 C and 85 C
===============================

The trimrange bench was run at the typical process with
``signoff sim signoff/railbuffer.toml trimrange --corner tt --at temp=T``. The
lesser side of the range is shown below, against 13.7 mV at 27 C.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Fast range (mV)
     - Low-power range (mV)
   * - -40 C
     - 12.80
     - 14.10
   * - 85 C
     - 14.96
     - 16.22

4. Trim DAC block check
=======================

``make blocks`` runs the trim DAC alone over all 64 codes with an ideal 1 uA
master current (0.25 uA for low power), at tt 27 C, ss -40 C, ss 85 C and
ff -40 C, with the folding nodes held 0.15, 0.22 and 0.3 V below VDD. No check
failed. At tt the step is 65.3 nA in the fast range and the largest DNL is
0.0012 LSB without mismatch; code 0 puts 1.8 pA into the folding nodes.

5. Input core by device name
============================

The headroom bench of CI reads the input core at its nets alone, because the
extracted core's devices are renumbered. Its margins by device name are held
on the schematic core by ``make schematic-core``, which runs the benches of
benches/schematic_core.toml at the five locked corners. The headroom_core bench
holds the core's devices at the idle and near-rail plateaus of the headroom
bench, leaving out the pair that is cut off near a rail and its tail. The
pairs_named bench, moved there from the CI configuration, reads the tails both
by balance on the summing stage and by name. The two readings agree to the
digits printed at every corner.

The results are shown below. The row core_saturation, held to the 50 mV of
headroom_saturation, is missed at ff_hot in both ranges. With the input at
0.15 V the p pair's INN device (xmp1) keeps 3 mV over Vdsat in the fast range
and is in triode in low power.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core margin fast (mV)
     - Core margin low power (mV)
     - Tightest device
     - Overlap by balance (%)
     - Overlap by name (%)
   * - tt
     - 193.5
     - 174.1
     - xmp1, near VSS
     - 96.19
     - 96.19
   * - ss_cold
     - 108.1
     - 230.8
     - xmpt, idle
     - 95.55
     - 95.55
   * - ss_hot
     - 150.7
     - 133.4
     - xmp1, near VSS
     - 96.86
     - 96.86
   * - ff_cold
     - 262.7
     - 241.3
     - xmp1, near VSS
     - 94.97
     - 94.97
   * - ff_hot
     - 3.05
     - -8.24
     - xmp1, near VSS
     - 96.94
     - 96.94

The same weakness shows in CI without device names. At ff_hot the headroom
bench gives V(PS) - max(V(DP1), V(DP2)) of 91 mV in the fast range and 59 mV in
low power (figure core_pair_p_mv), against 255 mV and 223 mV at tt.

``make schematic-core JOBS=4`` was run again on the final circuit, commit
edf61da, on 2026-12-25, with the cells listed in the configuration. The core
margins, fast and low power, are then 161.2 and 118.1 mV at tt, 106.9 and
229.5 mV at ss_cold, 114.0 and 71.2 mV at ss_hot, 235.5 and 192.6 mV at
ff_cold, and -25.5 and -46.5 mV at ff_hot, again the p pair's xmp1 near VSS.
The overlap read by name is 94.97 to 96.94%, equal to the balance reading.

6. Range crossings
==================

``make crossings`` runs the shortest bench of each block once, without
mismatch, at the four crossing corners of benches/crossings.toml, and judges
every row that those benches feed. The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_lowrc
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_highrc
     - ff
     - 1.98 V
     - -40 C
     - high

The benches run were wilson, ranges, pairs, follower, headroom, loop,
trimrange, quiescent and startup, in both ranges wherever a row sets lowpower.
Every row's figure is shown in the table below, failures included. Rows set at
tt alone (iq_fast, iq_low) are judged here at the crossings too.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_hot_highrc
     - ff_cold_highrc
     - Result
   * - wilson_rout
     - reported
     - 120.6
     - 173.9
     - 176.3
     - 136.4
     - reported
   * - wilson_formula_ratio
     - reported
     - 0.914
     - 0.949
     - 0.945
     - 0.915
     - reported
   * - overlap
     - at least 90 %
     - 95.5
     - 96.9
     - 96.9
     - 95.0
     - met
   * - follower_error_fast
     - at most 3 mV
     - 0.171
     - 0.369
     - 1.27
     - 0.069
     - met
   * - follower_error_low
     - at most 3 mV
     - 0.055
     - 0.123
     - 0.616
     - 0.019
     - met
   * - headroom_saturation, fast
     - at least 50 mV
     - -52.7
     - 9.79
     - -36.4
     - 112.8
     - missed at 3
   * - headroom_saturation, low power
     - at least 50 mV
     - 48.0
     - 31.1
     - -37.7
     - 107.2
     - missed at 3
   * - headroom_class_ab, fast
     - at least 300 mV
     - 308.7
     - 550.3
     - 765.6
     - 851.8
     - met
   * - headroom_class_ab, low power
     - at least 300 mV
     - 424.1
     - 733.6
     - 952.4
     - 992.1
     - met
   * - headroom_stacks, fast
     - at least 100 mV
     - 54.9
     - 433.7
     - 593.6
     - 720.1
     - missed at 1
   * - headroom_stacks, low power
     - at least 100 mV
     - 176.9
     - 647.1
     - 746.4
     - 900.7
     - met
   * - headroom_wilson, fast
     - at least 100 mV
     - 156.6
     - 378.3
     - 575.4
     - 712.8
     - met
   * - headroom_wilson, low power
     - at least 100 mV
     - 247.6
     - 498.6
     - 703.3
     - 811.4
     - met
   * - headroom_reference_pin, fast
     - at least 200 mV
     - 364.4
     - 501.8
     - 591.8
     - 814.4
     - met
   * - headroom_reference_pin, low power
     - at least 200 mV
     - 365.1
     - 502.5
     - 592.5
     - 815.0
     - met
   * - headroom_folding, fast
     - at least 150 mV
     - 139.6
     - 147.9
     - 203.2
     - 205.1
     - missed at 2
   * - headroom_folding, low power
     - at least 150 mV
     - 108.8
     - 115.2
     - 154.9
     - 163.8
     - missed at 2
   * - pm_fast
     - at least 55 deg
     - 70.1
     - 74.2
     - 78.7
     - 80.5
     - met
   * - pm_low
     - at least 55 deg
     - 75.3
     - 77.9
     - 79.3
     - 82.4
     - met
   * - ugb_fast
     - at least 5 MHz
     - 16.1
     - 12.4
     - 9.58
     - 12.7
     - met
   * - ugb_low
     - at least 1 MHz
     - 4.67
     - 3.49
     - 2.73
     - 3.81
     - met
   * - trim_range
     - at least 8 mV
     - 7.74
     - 9.90
     - 9.88
     - 7.67
     - missed at 2
   * - trim_range_low
     - at least 8 mV
     - 7.28
     - 9.56
     - 9.38
     - 7.10
     - missed at 2
   * - iq_fast
     - at most 400 uA
     - 162.1
     - 187.6
     - 195.0
     - 197.0
     - met
   * - iq_low
     - at most 100 uA
     - 52.4
     - 57.5
     - 60.8
     - 61.1
     - met
   * - startup_fast
     - at most 20 us
     - 0
     - 0
     - 0
     - 1.09
     - met
   * - startup_low
     - at most 20 us
     - 3.23
     - 2.02
     - 1.15
     - 3.23
     - met

A start-up figure of 0 means that every branch was within 10% of its final
value when the supply reached 1.62 V, which at the 1.62 V corners is the end of
the ramp.

Five rows were missed. The locked corners' figures quoted below come from
``signoff sim signoff/railbuffer.toml BENCH`` on the same commit. The misses
of headroom_saturation at ss_cold_lowrc in the fast range (-52.7 mV,
xbias.xmnabp near VDD), of headroom_stacks (ss_cold_lowrc, fast) and of
trim_range and trim_range_low (ss_cold_lowrc and ff_cold_highrc) match the same
rows at ss_cold and ff_cold within 0.1 mV, so they belong to the process and
temperature, not to the passives. Two rows miss at the crossings where the
locked corners of the same process and temperature meet them, or miss by more:

- headroom_saturation at ss_hot_lowrc (9.8 mV fast, 31.1 mV low power, tightest
  device xsum.xmb2 near VSS) and at ss_cold_lowrc in low power (48.0 mV), where
  the locked corners with high passives give 62.7, 73.3 and 86.5 mV. At
  ff_hot_highrc it is -36.4 and -37.7 mV (xsum.xmc1 near VSS), against 20.0 and
  2.9 mV at ff_hot.
- headroom_folding at ss_cold_lowrc (139.6 mV fast, 108.8 mV low power) and
  at ss_hot_lowrc (147.9 mV fast, 115.2 mV low power), where ss_cold and
  ss_hot give 187.2, 147.2, 199.7 and 157.0 mV.

The ranges bench has no row. Its largest copy error in the fast range and its
largest departure from the range ratio of four are shown below, against the
10% that the bias plan sets for both. The output stage's quiescent current
(33.5 uA at ss_cold_lowrc against 100 uA designed) sets the copy error at
every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_hot_highrc
     - ff_cold_highrc
   * - copy_error_pct
     - 66.5
     - 45.5
     - 40.8
     - 40.4
   * - ratio_error_pct
     - 32.9
     - 13.3
     - 18.1
     - 15.9

The headroom bench's core figures, the voltages across the tails and the
pairs taken from NS, PS and the folding nodes, are at least 228 mV at the
crossings except at ff_hot_highrc. There V(PS) - max(V(DP1), V(DP2)) is
57.6 mV in the fast range and 36.5 mV in low power, the p pair's weakness of
section 5.

7. LVS of the lengthened strap
==============================

The planted fault tests/faults/long_strap.patch was applied to a clean copy
of commit bf2fe39 on 2026-12-25, and the layout was rebuilt and checked from
that copy's root with
``patch -p1 < tests/faults/long_strap.patch && make layout && signoff run signoff/input_pairs.toml --only drc,lvs,pex``.
DRC found no violation and LVS matched all 8 devices and 10 ports, as on the
clean layout, so LVS alone does not see the fault. The extracted wiring rose
from 416.17 fF to 416.45 fF. The strap check on the same GDS gave
n_pair_um = 0.4675 against the limit of 0.05 um, with the other pairs at 0.

This is the history of the first core and its first planted fault, a
dead-end stub that the resistance check of the redrawn core cannot see
(doc/design_notes.rst, note 30). Section 15 records the present fault.

8. Range crossings on the final circuit
=======================================

``make crossings JOBS=2`` was run again on commit 72e24f8 on 2026-12-25, with
the input core extracted from its layout, as in the whole-buffer
configuration that benches/crossings.toml includes. The figures at the four
crossings are given below, with the worst of both ranges where a row has two.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_hot_highrc
     - ff_cold_highrc
   * - pm_fast / pm_low (deg)
     - at least 55
     - 61.1 / 73.7
     - 69.6 / 76.6
     - 71.0 / 76.8
     - 76.6 / 81.0
   * - ugb_fast / ugb_low (MHz)
     - at least 5 / 1
     - 16.8 / 4.56
     - 12.1 / 3.45
     - 9.11 / 2.68
     - 12.4 / 3.76
   * - follower error fast / low (mV)
     - at most 3
     - 0.103 / 0.098
     - 0.266 / 0.315
     - 2.47 / **4.82**
     - 0.082 / 0.104
   * - overlap (%)
     - at least 90
     - 95.50
     - 96.81
     - 96.91
     - 94.98
   * - iq_fast / iq_low (uA)
     - at most 400 / 100
     - 203.1 / 59.2
     - 222.8 / 64.5
     - 236.6 / 67.3
     - 234.2 / 66.9
   * - startup fast / low (us)
     - at most 20
     - 0.005 / 1.80
     - 0 / 0.548
     - 0 / 0
     - 1.28 / 1.72
   * - trim_range / trim_range_low (mV)
     - at least 8
     - 8.21 / 8.11
     - 9.65 / 9.85
     - 13.23 / 13.54
     - 11.79 / 11.72
   * - headroom_saturation fast / low (mV)
     - at least 50
     - 62.1 / 51.7
     - **26.9 / 10.6**
     - **-77.8 / -44.7**
     - 131.9 / 119.5
   * - headroom_folding fast / low (mV)
     - at least 150
     - 168.3 / 159.1
     - 182.9 / 173.0
     - 213.0 / 214.6
     - 238.4 / 228.9
   * - headroom_class_ab (mV)
     - at least 300
     - 311.2 / 308.9
     - 591.9 / 589.4
     - 810.1 / 817.2
     - 878.5 / 882.8
   * - current_accuracy / range_ratio (%)
     - at most 10
     - 5.28 / 3.84
     - 3.87 / 4.47
     - 4.94 / 5.63
     - 6.58 / 6.53
   * - gain margin fast / low (dB)
     - reported
     - 4.05 / 8.97
     - 6.36 / 9.81
     - 12.9 / 16.5
     - 9.3 / 12.2

Every locked row but the low-power follower error holds at the crossings, and
the folding drop keeps 159 mV with the passives set against the transistors.
Three cases miss:

- follower_error_low at ff_hot_highrc, 4.82 mV against 3 mV (2.47 mV in the
  fast range). At ff, 85 C the p pair carries the input near VSS with about
  0.1 V of Vsg, and the high passives raise the folding drop on both sides to
  213 mV, so the p pair and the PMOS cascode xsum.xmc1 near VSS run in triode
  and the loop gain falls there.
- headroom_saturation at ff_hot_highrc, -77.8 mV fast and -44.7 mV in low
  power (xsum.xmc1 near VSS), the ff_hot weakness of
  doc/attempts/headroom_saturation.rst made worse by the larger drop.
- headroom_saturation at ss_hot_lowrc, 26.9 mV fast and 10.6 mV in low power
  (the NMOS mirror's quarter xsum.xmb2a near VSS), where the low passives
  leave the NMOS folding node 10% nearer VSS than at ss_hot.

All three stand in signoff/pending. The first two need a folding drop that
follows the transistors rather than the resistor (doc/design_notes.rst,
note 14).

9. Datasheet figures beyond the sign-off rows
=============================================

These figures hold no row of the specification and are kept for the
datasheet. Each comes from a plain deck in benches/, listed in
benches/recorded.toml, which runs the whole buffer in unity gain into 10 pF
through the fixture of the sign-off benches (1 kohm source, 10 ns edges, trim
code 0). ``make recorded-figures JOBS=3`` runs the psrr, noise and slew benches
and ``make thd-transistors JOBS=3`` runs the thd bench, both at the five locked
corners in both ranges and without mismatch samples, and each writes its log
into build/runs/. Both were run on commit 00f075a on 2026-12-25, whose circuits
are those of commit e7e9655. The input core is extracted from its layout with
capacitance and the other blocks are their schematics, so every figure below
is marked schematic, extracted core. The first target took 5 min 2 s and the
second 58 s of wall time on three cores, and no bench failed.

9.1 Supply rejection
--------------------

The psrr bench holds the input at 0.9 V, puts a unit AC source on VDD and
gives ``PSRR = 20*log10(|v(vdd)| / |v(out)|)``. In low power RANGE sits at VDD,
and its source carries the same AC. The IREF source hangs from VDD, as in every
bench. The figures are shown below (schematic, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz fast (dB)
     - 100 kHz fast (dB)
     - 1 MHz fast (dB)
     - 1 kHz low power (dB)
     - 100 kHz low power (dB)
     - 1 MHz low power (dB)
   * - tt
     - 85.6
     - 47.1
     - 28.0
     - 76.5
     - 36.6
     - 16.7
   * - ss_cold
     - 85.9
     - 47.1
     - 28.0
     - 76.6
     - 36.7
     - 16.9
   * - ss_hot
     - 83.1
     - 45.0
     - 26.0
     - 74.2
     - 34.3
     - 14.2
   * - ff_cold
     - 88.0
     - 49.5
     - 30.2
     - 79.0
     - 39.2
     - 19.5
   * - ff_hot
     - 72.6
     - 47.0
     - 27.7
     - 74.2
     - 36.4
     - 16.4

At ff_hot in the fast range the rejection is flat at 72.7 dB from 10 Hz to
1 kHz, 13 dB below the other corners, and it joins them from 100 kHz up. The
cause was not analysed. ff_hot is also the corner of the largest static
follower error.

9.2 Noise
---------

The noise bench runs .noise from 10 Hz to 10 MHz with the output at OUT and
the input source as reference, on the Sparse solver, because KLU gives wrong
.noise results. The input-referred density includes the fixture's 1 kohm
source resistor, and the integrated figure is the noise at OUT from 10 Hz to
10 MHz, which in unity gain is the noise that the next stage sees. The
densities and the integrated noise are shown below (schematic, extracted
core).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz fast (nV/rtHz)
     - 100 kHz fast (nV/rtHz)
     - 10 Hz to 10 MHz fast (uV rms)
     - 1 kHz low power (nV/rtHz)
     - 100 kHz low power (nV/rtHz)
     - 10 Hz to 10 MHz low power (uV rms)
   * - tt
     - 102
     - 24.9
     - 89.6
     - 117
     - 41.2
     - 206
   * - ss_cold
     - 92.2
     - 20.8
     - 79.0
     - 104
     - 34.3
     - 193
   * - ss_hot
     - 111
     - 29.3
     - 111
     - 130
     - 49.5
     - 254
   * - ff_cold
     - 93.2
     - 20.5
     - 69.7
     - 106
     - 33.5
     - 159
   * - ff_hot
     - 111
     - 29.2
     - 102
     - 130
     - 48.7
     - 237

Flicker noise of the MOSFETs sets the 1 kHz figure. The poly resistors do make
noise in these runs. The bench keeps every device's contribution and sums the
16 R elements of the eight res_high_po instances (rbody and rhead of each) as
powers, referred to the input. Their share and that of the 1 kohm source
resistor are shown below (schematic, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - res_high_po, 1 kHz fast (nV/rtHz)
     - res_high_po, 1 kHz low power (nV/rtHz)
     - res_high_po, 100 kHz fast (nV/rtHz)
     - res_high_po, 100 kHz low power (nV/rtHz)
     - Source resistor (nV/rtHz)
   * - tt
     - 0.0017
     - 0.011
     - 0.16
     - 1.02
     - 4.07
   * - ss_cold
     - 0.0016
     - 0.0093
     - 0.14
     - 0.92
     - 3.59
   * - ss_hot
     - 0.0029
     - 0.016
     - 0.23
     - 1.54
     - 4.45
   * - ff_cold
     - 0.0014
     - 0.0066
     - 0.098
     - 0.62
     - 3.59
   * - ff_hot
     - 0.022
     - 0.046
     - 0.16
     - 1.05
     - 4.45

The largest resistor term is 1.54 nV/rtHz against 49.5 nV/rtHz in total (ss_hot,
low power, 100 kHz), so the resistors add less than 0.1% to the noise power.
The cascode-bias resistors of bias_distribution (XRBCPA, XRBCPB, XRBCNA and
XRBCNB) are the loudest at every corner. The trim master's drop resistors reach
OUT below 2e-15 V/rtHz, because code 0 steers no trim current into the folding
nodes.

9.3 Slew rate and output swing
------------------------------

The slew bench steps the input from 0.3 V to 1.5 V and back with 10 ns edges
and takes each slope between 20% and 80% of the output step, whose ends are
the output's own plateaus. The slew rates are shown below (schematic,
extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising fast (V/us)
     - Falling fast (V/us)
     - Rising low power (V/us)
     - Falling low power (V/us)
   * - tt
     - 6.64
     - 6.52
     - 1.74
     - 1.75
   * - ss_cold
     - 4.95
     - 5.51
     - 1.39
     - 1.46
   * - ss_hot
     - 5.80
     - 5.78
     - 1.52
     - 1.54
   * - ff_cold
     - 7.55
     - 7.42
     - 2.01
     - 2.00
   * - ff_hot
     - 7.44
     - 7.51
     - 1.94
     - 1.88

The rising edge at ss_cold in the fast range, 4.95 V/us, falls just short of
the 5 V/us that the bias plan budgets for 10 uA a pair. This is no row of the
specification. Every low-power figure is over the 1.25 V/us of the same plan.

The same bench sweeps the input from 0 V to VDD in DC with the 10 pF load
alone, and gives the output's distance from VSS with the input at 0 V and from
VDD with the input at VDD. The distances are shown below (schematic, extracted
core).

.. list-table::
   :header-rows: 1

   * - Corner
     - From VSS fast (mV)
     - From VDD fast (mV)
     - From VSS low power (mV)
     - From VDD low power (mV)
   * - tt
     - 1.82
     - 0.47
     - 2.55
     - 0.42
   * - ss_cold
     - 0.57
     - 0.21
     - 0.61
     - 0.16
   * - ss_hot
     - 2.57
     - 0.50
     - 3.89
     - 0.43
   * - ff_cold
     - 1.21
     - 0.48
     - 1.47
     - 0.44
   * - ff_hot
     - 9.05
     - 0.99
     - 12.60
     - 1.03

The low side is the weaker one, most of all at ff_hot, where the p pair and the
PMOS cascode near VSS have the least margin (section 5).

9.4 Harmonic distortion on transistors
--------------------------------------

The thd bench drives a 1 kHz sine of 1.2 Vpp about 0.9 V through the fixture's
1 kohm source. The first period settles and the next five are kept, with
reltol 1e-6, vntol 1e-9, abstol 1e-14 and the time step capped at 0.5 us, and
are resampled onto that grid. The record then holds exactly five periods, and
railbuffer/spectrum.py takes an unwindowed FFT and sums harmonics 2 to 10. The
ideal source, resampled the same way, reads -155 dBc or lower at every corner,
which bounds the error of the analysis. The THD is shown below (schematic,
extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast (dBc)
     - Low power (dBc)
   * - tt
     - -84.3
     - -84.5
   * - ss_cold
     - -87.2
     - -79.8
   * - ss_hot
     - -83.0
     - -85.1
   * - ff_cold
     - -86.2
     - -83.7
   * - ff_hot
     - -71.9
     - -79.9

Every figure is under the -70 dBc of the stretch row, which the specification
sets on the model. The worst is at ff_hot in the fast range, where the record
reaches 0.3 V and the low side has the least margin. Two copies of
benches/thd.sp were run at tt on the same commit through the same post script,
one with reltol 1e-7, vntol 1e-10, abstol 1e-15 and a 0.25 us grid and one
with the default reltol of 1e-4. Both gave the figures above to within 0.01 dB
in both ranges.

9.5 Not run
-----------

The following were not run:

- any of these benches at the crossing corners of section 8 or under mismatch;
- supply rejection from VSS, and at any common mode but 0.9 V;
- slew rate and swing with a resistive load;
- THD of the Verilog-A model, which the stretch row asks for, because the model
  is not built;
- noise in transient, since ngspice devices are silent there.

10. Datasheet plots
===================

``make plots JOBS=3`` was run on commit c36a457 on 2026-12-25, whose circuits
are those of commit e7e9655, with the input core extracted from its layout and
the other blocks on their schematics. It took 2 min 2 s on three cores, and
every step passed. The plots and the runs behind them are listed below. Each
run is one ``signoff sim`` command of the target, and its raw files stay in
build/signoff/recorded.sim.BENCH/spec/BENCH/.

.. list-table::
   :header-rows: 1

   * - Plot
     - Script
     - Run
     - Shown
   * - doc/wilson_rout.png
     - doc/plot_wilson_rout.py
     - ``signoff sim -j 3 benches/recorded.toml wilson_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1``
     - tt, fast range
   * - doc/loop_gain.png
     - doc/plot_loop_gain.py
     - ``signoff sim -j 3 benches/recorded.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
     - tt and ff_hot, both ranges
   * - doc/follower_error.png
     - doc/plot_follower_error.py
     - ``signoff sim -j 3 benches/recorded.toml follower_sweep --corner tt,ff_hot --at lowpower=0,1``
     - tt and ff_hot, both ranges
   * - doc/branch_currents.png
     - doc/plot_branch_currents.py
     - ``signoff sim -j 3 benches/recorded.toml startup --corner tt --samples 0``
     - tt, both ranges

The loop and startup benches take both ranges from their rows, so they run
without ``--at`` and the target fails if one of their rows is missed. The
wilson_sweep and follower_sweep benches hold no row. follower_sweep is the
follower deck with its sweep written to a raw file, and the Wilson sweep and
its findings are described in section 8 of the datasheet (doc/datasheet.rst).

The loop figures of the same run are shown below. ff_hot has the least phase
margin in both ranges, as in the sign-off run of the README, so the plot shows
it beside tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGB fast (MHz)
     - PM fast (deg)
     - UGB low power (MHz)
     - PM low power (deg)
   * - tt
     - 12.14
     - 73.7
     - 3.56
     - 79.1
   * - ss_cold
     - 12.67
     - 71.4
     - 3.56
     - 78.4
   * - ss_hot
     - 9.45
     - 75.9
     - 2.70
     - 80.6
   * - ff_cold
     - 15.94
     - 71.1
     - 4.83
     - 77.3
   * - ff_hot
     - 11.89
     - 69.0
     - 3.47
     - 76.2

The target runs the follower sweep at tt and ff_hot alone, because the sweep
takes about a minute a run. Its worst corner was checked once at all five
corners with
``signoff sim -j 3 --out build/signoff/follower_check benches/recorded.toml follower_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1``
on commit 07e3afa on 2026-12-25, whose circuits and follower_sweep deck are
those of commit c36a457. The largest error is shown below, and ff_hot is the
worst corner in both ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error fast (mV)
     - Error low power (mV)
   * - tt
     - 0.139
     - 0.162
   * - ss_cold
     - 0.075
     - 0.071
   * - ss_hot
     - 0.213
     - 0.248
   * - ff_cold
     - 0.086
     - 0.104
   * - ff_hot
     - 1.289
     - 1.979

The startup run gives settle_us of 0.469 us in the fast range and 1.001 us in
low power at tt, over 174 and 153 branches. doc/branch_currents.png shows six
branches against their final values: the Wilson output (the four units of M2),
the NMOS line master of the bias tree, the n and p tails, one PMOS cascode of
the summing stage, and the output PMOS. The tails are taken by balance on the
summing stage, as in the pairs bench, because the extracted core's devices are
renumbered. Every branch follows the reference current, which ramps with the
supply to 10 us. The plot is clipped at 1.6 times the final value, which cuts
off the output stage's burst near 6 us, shown in doc/powerup_burst.png.

11. Model against transistors
=============================

``make model-plots JOBS=2`` was run on commit 6287e9f on 2026-12-25. It runs
``signoff sim -j 2 benches/recorded.toml model --corner tt``, which takes both
ranges from the model rows, and draws doc/model_gm.png and doc/model_step.png
with doc/plot_model.py from the two run folders. The model's figures at every
corner come from ``make signoff`` on the same commit, whose model bench runs
in CI. Its THD is put beside the transistors' of section 9.4 below. Both are
taken at 1 kHz and 1.2 Vpp about 0.9 V from an unwindowed coherent record,
the transistors over five periods (schematic, extracted core) and the model
over 16 (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors fast (dBc)
     - Model fast (dBc)
     - Transistors low power (dBc)
     - Model low power (dBc)
   * - tt
     - -84.3
     - -85.4
     - -84.5
     - -84.5
   * - ss_cold
     - -87.2
     - -87.8
     - -79.8
     - -80.0
   * - ss_hot
     - -83.0
     - -84.1
     - -85.1
     - -84.1
   * - ff_cold
     - -86.2
     - -87.8
     - -83.7
     - -84.8
   * - ff_hot
     - -71.9
     - -71.3
     - -79.9
     - -73.7

The two agree within 1.6 dB at every corner but ff_hot in low power, where
the model reads 6.2 dB worse. The stretch row holds the fast range alone.

12. Constant-gm input stage, sign-off run
=========================================

``make signoff`` was run on commit 4f049a7 on 2026-12-25 (15 min real,
95 min of user time on eight cores), with the input core extracted from its
layout and the other blocks on their schematics. signoff/input_pairs.toml
passed (DRC, LVS, pex, overlap, strap row, long_strap caught), and
signoff/railbuffer.toml ended SIGNOFF OPEN with 51 of 52 rows met, the miss
being headroom_saturation at ff_hot, and both faults (range_polarity,
miller_triple) caught. The rows of the constant-gm stage and its margins
are given below as the worst over the five corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Fast range
     - Low-power range
   * - gm_flatness
     - at most 1.35
     - 1.309 (ff_hot)
     - 1.314 (ff_hot)
   * - ugb_near_vss (MHz)
     - at least 5 / 1
     - 9.59 (ss_hot)
     - 2.94 (ff_hot)
   * - ugb_near_vdd (MHz)
     - at least 5 / 1
     - 8.80 (ss_hot)
     - 2.66 (ss_hot)
   * - settle_near_vss (us)
     - at most 1 / 4
     - 0.190 (ss_hot)
     - 0.803 (ss_cold)
   * - settle_near_vdd (us)
     - at most 1 / 4
     - 0.213 (ff_hot)
     - 0.839 (ss_hot)
   * - overlap, overlap_low (%)
     - at least 90
     - 99.43 (ss_cold)
     - 99.98 (ss_cold)
   * - overlap_mismatch (%), twenty samples at tt
     - at least 90
     - 99.997 in both ranges
     -
   * - startup_iref_late (us)
     - at most 20
     - 10.9 (ss_hot, low power) over both ranges
     -
   * - startup end current against idle, all three ramps (%)
     - within 2
     - 0.0044 at most
     -
   * - follower_error (mV)
     - at most 3
     - 0.694 (ff_hot)
     - 0.846 (ff_hot)
   * - headroom_saturation (mV)
     - at least 50
     - **15.8** (ff_hot), 59.3 or more elsewhere
     - **17.0** (ff_hot), 58.1 or more elsewhere
   * - pm (deg)
     - at least 55
     - 61.4 (ss_cold)
     - 68.7 (ss_cold)
   * - iq at tt (uA)
     - at most 400 / 100
     - 246.9
     - 71.0
   * - trim_range (mV)
     - at least 8
     - 8.86 (ff_cold)
     - 8.71 (ff_cold)
   * - thd_model (dBc), stretch
     - at most -70
     - -73.2 (ff_hot)
     -

The tightest device of headroom_saturation is the NMOS mirror xsum.xmb2a
near VSS at every corner but two: the PMOS cascode xsum.xmc1 at ff_hot in
the fast range and xbias.xmnabp near VDD at ss_cold in the fast range.

The pairs bench of the same run prints the hand-over edges (where a pair
holds 90% of its own tail) and the switch currents with the input 0.15 V
from each rail, in the fast range:

.. list-table::
   :header-rows: 1

   * - Corner
     - n edge (V)
     - p edge (V)
     - n switch at 0.15 V (uA)
     - p switch at VDD - 0.15 V (uA)
     - n and p tails alone (uA)
   * - tt
     - 0.606
     - 1.314
     - 8.65
     - 9.18
     - 10.51, 10.62
   * - ss_cold
     - 0.645
     - 0.936
     - 7.91
     - 8.52
     - 10.21, 10.13
   * - ss_hot
     - 0.608
     - 1.127
     - 8.45
     - 8.79
     - 10.35, 10.42
   * - ff_cold
     - 0.611
     - 1.479
     - 8.85
     - 9.61
     - 10.71, 10.87
   * - ff_hot
     - 0.564
     - 1.318
     - 8.76
     - 5.54
     - 10.45, 10.65

A switch carrying a whole tail holds it at the reference's share, 0.78 to
0.88 of its current here. At ff_hot the p switch takes only 5.5 uA at
VDD - 0.15 V (0.50 of 2.84 uA in low power), because the p pair there still
conducts with its tail near triode; gm_flatness holds there all the same.

``make schematic-core JOBS=2`` on the same commit reads the input core by
device name on its schematic. pairs_named gives the same overlap from the
tail devices as from the balance of the summing stage and gm_steering (the
two differ by less than 1e-4% at tt and ss_cold), 99.53% at worst
(ss_cold). The core's least saturation margin (row core_saturation of
benches/schematic_core.toml, outside CI) is 106.8 mV or more at four
corners and at ff_hot 4.1 mV fast and -21.9 mV in low power, on the p pair
(xmp1, xmp2) with the input at 0.15 V, against -25.5 mV and -46.5 mV before
the constant-gm stage. It stands in signoff/pending as
core_saturation_schematic.

13. Range crossings with the constant-gm stage
==============================================

``make crossings JOBS=4`` was run on commit 4f049a7 on 2026-12-25, with the
input core extracted. The figures at the four crossings are given below, the
worst of both ranges where a row has two. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_hot_highrc
     - ff_cold_highrc
   * - follower error fast / low (mV)
     - at most 3
     - 0.089 / 0.071
     - 0.254 / 0.230
     - 1.23 / 1.83
     - 0.090 / 0.084
   * - headroom_saturation fast / low (mV)
     - at least 50
     - **49.99 / 48.7**
     - **6.9 / 4.5**
     - **19.8 / 33.8**
     - 118.8 / 115.3
   * - headroom_folding (mV)
     - at least 150
     - **148.8**
     - 158.3
     - 154.2
     - 214.9
   * - pm_fast / pm_low (deg)
     - at least 55
     - **49.6** / 64.2
     - 61.8 / 68.5
     - 70.9 / 75.6
     - 71.3 / 74.9
   * - ugb_fast / ugb_low (MHz)
     - at least 5 / 1
     - 16.0 / 4.00
     - 12.4 / 3.42
     - 9.71 / 2.81
     - 12.8 / 3.84
   * - ugb near VSS fast / low (MHz)
     - at least 5 / 1
     - 15.2 / 4.52
     - 12.0 / 3.81
     - 6.56 / 1.67
     - 12.2 / 3.83
   * - ugb near VDD fast / low (MHz)
     - at least 5 / 1
     - 14.5 / 4.40
     - 11.1 / 3.37
     - 9.44 / 2.84
     - 12.9 / 4.17
   * - overlap / overlap_low (%)
     - at least 90
     - 99.46 / 99.98
     - 99.92 / 99.99
     - 99.97 / 100
     - 100 / 100
   * - trim_range / trim_range_low (mV)
     - at least 8
     - **7.95 / 7.69**
     - 9.35 / 9.43
     - 12.78 / 12.99
     - 11.35 / 11.20
   * - iq_fast / iq_low (uA)
     - at most 400 / 100
     - 222.9 / 65.5
     - 241.1 / 69.8
     - 252.0 / 71.7
     - 253.1 / 72.4
   * - start-up, IREF late (us)
     - at most 20
     - 9.94
     - 10.9
     - 10.8
     - 10.8

The follower error now holds 3 mV at all four crossings (the low-power
4.82 mV at ff_hot_highrc of section 8 is 1.83 mV), and headroom_saturation
there rose from -77.8 mV to 19.8 mV, because the PMOS folding drop follows
the output PMOS's Vsg instead of a resistor. Every start-up end state
matches idle. The misses are:

- headroom_saturation at ss_hot_lowrc (6.9 mV fast, 4.5 mV in low power,
  the NMOS mirror xsum.xmb2a near VSS), ff_hot_highrc (19.8 mV and 33.8 mV,
  the PMOS cascode xsum.xmc1 near VSS) and ss_cold_lowrc (49.99 mV and
  48.7 mV, xsum.xmb2a). The NMOS folding drop is still I*R (finding S7), so
  with low passives the NMOS folding node sits nearer VSS while the steered
  p pair current near VSS (kn = 2.4) raises the mirror's Vdsat.
- headroom_folding at ss_cold_lowrc, 148.8 mV in low power, the NMOS
  folding node for the same reason.
- pm_fast at ss_cold_lowrc, 49.6 deg (48.8 deg with the input at
  VDD - 0.15 V). Run on the schematic of every block, the same crossing gave
  61.2 deg on commit da4244a and 50.5 deg on commit 4f049a7, with the
  -180 degree frequency falling from 37.4 MHz to 31.6 MHz: the PMOS sources
  and cascodes, doubled in width for the room above GP, and the copies of
  the p switch current double the capacitance of the PMOS folding nodes,
  whose pole then falls toward the UGB of 16 MHz that low capacitors give
  at ss, -40 C. The five locked corners keep 61.4 deg or more.
- trim_range at ss_cold_lowrc, 7.95 mV fast and 7.69 mV in low power,
  against 8.21 mV and 8.11 mV in section 8. Its cause was not analysed
  beyond this run; the five locked corners keep 8.71 mV or more.

All of them stand in signoff/pending under crossing_misses. signoff does not
run the crossings.

14. THD on transistors with the constant-gm stage
=================================================

``make thd-transistors JOBS=2`` was run on commit 4f049a7 on 2026-12-25 with
the input core extracted: 1 kHz, 1.2 Vpp about 0.9 V, crossing both
hand-overs. The worst is -71.98 dBc at ff_hot in the fast range
(-75.7 dBc in low power there), against -71.9 dBc before the stage
(section 9); every other corner gives -79.4 dBc or better. The model's
stretch row in the sign-off run of section 12 gives -73.2 dBc at ff_hot,
below the -71.3 dBc that it gave before the stage.

After this run the start-up bench took its idle state from a transient
instead of an operating point (doc/design_notes.rst, note 29). Its rows were
rerun on commit fda723e with
``signoff sim signoff/railbuffer.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
(core extracted): the figures in the table above are unchanged to the digits
shown (IREF late 10.9 us at ss_hot in low power, end current within 0.0044%,
no branch counted in one state only), and the mismatch samples at every
corner start within 2.14 us.

15. Redrawn input core, sign-off run
====================================

``signoff run`` was run on both configurations on the work tree of commit
5700e44 on 2026-12-26, whose circuit, layout script, benches and checks are
those of that commit. signoff/input_pairs.toml ended SIGNOFF PASS in 21 s.
signoff/railbuffer.toml ended SIGNOFF OPEN in 14 min 37 s real (94 min of
user time on eight cores) with 51 of 52 rows met and the redrawn core
extracted, the miss being headroom_saturation at ff_hot (15.8 mV fast,
unchanged from section 12). Both faults were caught (range_polarity by
ugb_fast at 2.68 MHz, miller_triple by model_ugb_fast at 3.19 MHz). The rows
of section 12 whose worst figure moved with the redrawn core are given
below. Every other row of that table reads the same to the digits shown
there.

.. list-table::
   :header-rows: 1

   * - Row
     - Section 12
     - Redrawn core
   * - pm (deg), fast / low power, ss_cold
     - 61.4 / 68.7
     - 61.6 / 68.8
   * - ugb_near_vdd (MHz), fast, ss_hot
     - 8.80
     - 8.79
   * - settle_near_vss (us), fast
     - 0.190 (ss_hot)
     - 0.201 (ss_hot)
   * - settle_near_vdd (us), low power, ss_hot
     - 0.839
     - 0.840
   * - startup end current against idle (%), at most
     - 0.0044
     - 0.0051 (ss_cold, IREF late, low power)

The checks of the drawn core are given below.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Figure
   * - DRC
     - no violation
     - no violation (antenna rules not run, density rules not run on the
       core)
   * - LVS
     - match
     - 8 devices and 12 ports match
   * - overlap, five corners
     - at least 90%
     - 99.43% (ss_cold) to 100%
   * - strap_mismatch
     - at most 27 mohm
     - 0 mohm in every group
   * - capacitance_balance
     - at most 2%
     - 0.18% (DN1/DN2)
   * - long_strap fault
     - caught
     - 2409 mohm (n tail sources)

The extracted wiring capacitance of the first core (commit a49b6e2) and of
the redrawn one is given below, in fF, as the sum of every capacitor on the
net.

.. list-table::
   :header-rows: 1

   * - Net or coupling
     - First core
     - Redrawn core
   * - DN1 / DN2
     - 28.32 / 28.84 (1.8%)
     - 22.55 / 22.51 (0.18%)
   * - DP1 / DP2
     - 28.17 / 25.42 (9.8%)
     - 22.04 / 22.08 (0.17%)
   * - INN / INP
     - 22.85 / 22.86
     - 18.48 / 18.48
   * - NS
     - 61.1
     - 40.0
   * - PS
     - 102.0
     - 85.2
   * - NS-IBN / PS-IBP
     - 11.04 / 11.51
     - 3.61 / 3.63
   * - DN1-NS / DN2-NS
     - 12.52 / 8.07
     - 6.02 / 6.04
   * - whole cell
     - 416.2
     - 383.3

The cell shrank from 88 um by 78 um to 69.6 um by 73.1 um.

The planted fault tests/faults/long_strap.patch was applied to a copy of the
same tree and checked there with
``patch -p1 < tests/faults/long_strap.patch && make layout && signoff run signoff/input_pairs.toml --only drc,lvs,pex``.
DRC found no violation and LVS matched 8 devices and 12 ports, as on the
clean core, so LVS alone does not see the fault. The extracted wiring rose
from 383.3 fF to 383.5 fF, and the strap check on that GDS read
n_tail_source_mohm = 2408.796 with every other group at 0.

16. Range crossings on the redrawn core
=======================================

``make crossings JOBS=8`` was run on the work tree of commit bb87859 on
2026-12-26 (5 min real, 29 min of user time), with the redrawn input core
extracted. It runs the benches wilson, ranges, pairs, follower, headroom,
loop, trimrange, quiescent and startup at the four crossings of section 13.
The gm bench and the near-rail step bench are not in that list and were not
run at the crossings. Every figure of the table in section 13 reads the same
to the digits shown there except the loop's phase margin and bandwidth at
0.9 V, which are given below. The near-rail bandwidths read as there.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_hot_highrc
     - ff_cold_highrc
   * - pm_fast / pm_low (deg)
     - **49.9** / 64.4
     - 62.0 / 68.7
     - 71.0 / 75.7
     - 71.4 / 75.0
   * - ugb_fast / ugb_low (MHz)
     - 16.0 / 4.00
     - 12.4 / 3.41
     - 9.70 / 2.81
     - 12.8 / 3.83

The misses are those of section 13: headroom_saturation at ss_hot_lowrc
(6.9 mV fast, 4.5 mV in low power), ff_hot_highrc (19.8 and 33.8 mV) and
ss_cold_lowrc (49.99 and 48.7 mV), headroom_folding at ss_cold_lowrc
(148.8 mV), pm_fast at ss_cold_lowrc (49.9 deg) and trim_range and
trim_range_low at ss_cold_lowrc (7.95 and 7.69 mV). The follower error holds
1.23 mV fast and 1.83 mV in low power at its worst crossing, ff_hot_highrc.

17. Range crossings on the third structure
==========================================

``make crossings JOBS=8`` was run on the work tree of commit 1b2ec1d
on 2026-12-26 (6 min 51 s real, 42 min of user time), with the input core
extracted. It runs the benches ranges, pairs, follower, headroom, loop, gm,
step, trimrange, quiescent and startup at the four passive crossings and at
the kit's fs process, 85 C, 1.62 V with low and with high passives and its
sf process, -40 C, 1.62 V with high passives, without mismatch samples. The
table was written from the run's log by reading each bench's printed
figures. It gives the worst case of the plateaus or input levels where a
row has several. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_hot_highrc
     - ff_cold_highrc
     - fs_hot_lowrc
     - fs_hot_highrc
     - sf_cold_highrc
   * - follower error fast / low (mV)
     - at most 3
     - 0.0515 / 0.102
     - 0.129 / 0.224
     - 0.305 / 0.693
     - 0.107 / 0.181
     - 0.512 / 1.24
     - 0.505 / 1.27
     - 0.0548 / 0.0907
   * - headroom_saturation fast / low (mV)
     - at least 50
     - 123.7 / 145.3
     - 94.4 / 115.5
     - 73.4 / 89.1
     - 157.3 / 160.1
     - **41.4 / 38.0**
     - **41.4 / 38.0**
     - 78.4 / 88.3
   * - headroom_folding fast / low (mV)
     - at least 150
     - 322.6 / 312.1
     - 235.6 / 230.1
     - 165.2 / 169.8
     - 255.9 / 259.0
     - 158.3 / 152.9
     - 155.8 / 154.4
     - 327.4 / 321.9
   * - headroom_stacks fast / low (mV)
     - at least 100
     - 331.4 / 328.8
     - 491.1 / 487.5
     - 602.4 / 604.0
     - 800.1 / 802.2
     - 469.9 / 464.1
     - 469.9 / 464.1
     - 247.6 / 240.5
   * - GP - GN, class-AB room, fast / low (mV)
     - at least 300
     - 314.2 / 312.3
     - 591.0 / 587.9
     - 803.5 / 810.2
     - 876.3 / 880.9
     - 786.2 / 792.7
     - 786.2 / 792.7
     - 327.6 / 333.2
   * - p pair's room near VSS, fast / low (mV)
     - none
     - 395.4 / 337.5
     - 259.1 / 184.8
     - 152.4 / 78.6
     - 268.5 / 200.0
     - 120.7 / 57.2
     - 122.4 / 56.4
     - 436.3 / 374.5
   * - gm_flatness fast / low
     - at most 1.35
     - 1.109 / 1.109
     - 1.180 / 1.250
     - 1.128 / 1.211
     - 1.094 / 1.163
     - 1.254 / 1.344
     - 1.240 / 1.349
     - 1.113 / 1.117
   * - pm_fast / pm_low (deg)
     - at least 55
     - 66.5 / 76.6
     - 71.8 / 79.2
     - 78.5 / 83.4
     - 79.0 / 83.2
     - 72.5 / 79.7
     - 78.6 / 83.5
     - 75.9 / 80.4
   * - ugb_fast / ugb_low (MHz)
     - at least 5 / 1
     - 17.4 / 4.97
     - 13.5 / 3.81
     - 10.4 / 3.02
     - 13.5 / 4.06
     - 13.3 / 3.83
     - 10.2 / 2.97
     - 13.4 / 3.93
   * - ugb near VSS fast / low (MHz)
     - at least 5 / 1
     - 18.1 / 5.34
     - 14.7 / 4.74
     - 9.92 / 3.1
     - 14.2 / 4.56
     - 11.1 / 3.36
     - 8.71 / 2.61
     - 14.2 / 4.23
   * - ugb near VDD fast / low (MHz)
     - at least 5 / 1
     - 15.4 / 4.64
     - 11.7 / 3.53
     - 10.2 / 3.08
     - 13.6 / 4.37
     - 12.7 / 3.89
     - 10.1 / 3.04
     - 12.4 / 3.77
   * - settling, 0.9 V, fast / low (us)
     - at most 1 / 4
     - 0.162 / 0.603
     - 0.163 / 0.594
     - 0.208 / 0.752
     - 0.191 / 0.699
     - 0.167 / 0.603
     - 0.214 / 0.77
     - 0.203 / 0.752
   * - settling near VSS fast / low (us)
     - at most 1 / 4
     - 0.135 / 0.39
     - 0.148 / 0.424
     - 0.159 / 0.578
     - 0.132 / 0.472
     - 0.125 / 0.479
     - 0.162 / 0.606
     - 0.123 / 0.587
   * - settling near VDD fast / low (us)
     - at most 1 / 4
     - 0.105 / 0.387
     - 0.124 / 0.44
     - 0.154 / 0.56
     - 0.126 / 0.446
     - 0.112 / 0.426
     - 0.153 / 0.554
     - 0.142 / 0.513
   * - trim_range fast / low (mV)
     - at least 8
     - **7.69 / 7.57**
     - 9.08 / 9.11
     - 12.48 / 12.57
     - 11.08 / 10.91
     - 9.61 / 9.57
     - 12.10 / 11.89
     - **4.98** / 9.91
   * - iq_fast / iq_low (uA)
     - at most 400 / 100
     - 304.7 / 85.6
     - 299.9 / 85.1
     - 293.0 / 82.3
     - 309.8 / 87.3
     - 303.9 / 85.3
     - 297.5 / 83.7
     - 288.9 / 80.0
   * - start-up, IREF late, fast / low (us)
     - at most 20
     - 6.53 / 13.1
     - 6.49 / 9.64
     - 6.23 / 8.85
     - 6.66 / 9.3
     - 6.32 / 8.77
     - 6.26 / 8.7
     - 6.52 / 12.5
   * - overlap, both ranges (%)
     - at least 90
     - 99.30
     - 99.92
     - 99.97
     - 100.00
     - 99.88
     - 99.88
     - 97.77

Rows current_accuracy and range_ratio read at most 6.56% and 7.07%
(ff_cold_highrc). The misses:

- headroom_saturation at the kit's fs corner, 85 C, with both passive
  corners, on the class-AB replica diode xbias.xmrp1a (38.0 mV in low
  power, 41.4 mV fast). The attempts on it are in
  doc/attempts/headroom_saturation.rst, section 5.
- trim_range at ss_cold_lowrc (7.69 mV fast, 7.57 mV in low power), where
  the trim master's res_high_po drop runs low against slow transistors, as
  in section 13, and at sf_cold_highrc in the fast range (4.98 mV), where
  the trim DAC's steering switches run out of overdrive at the folding node
  (doc/design_notes.rst, note 36).

Both stand in signoff/pending under crossing_misses.

The folding drop holds 152.9 mV at its least crossing (fs_hot_lowrc, low
power), the stacks 240.5 mV, gm_flatness 1.349 (fs_hot_highrc, low power)
and the follower error 1.27 mV. Against section 16 the phase margin at
ss_cold_lowrc rose from 49.9 to 66.5 deg fast, with the PMOS cascodes out of
the PMOS folding nodes.

18. Third structure, sign-off run
=================================

``signoff run`` was run on both configurations on the work tree of commit
1b2ec1d on 2026-12-26, with the input core extracted.
signoff/input_pairs.toml ended SIGNOFF PASS in 12 s. signoff/railbuffer.toml
met all 52 of its rows in 11 min 31 s real (76 min of user time on eight
cores). Its verdict was SIGNOFF FAIL only because the pending row for
headroom_saturation had nothing left under it, and that row was removed
afterwards. Both faults were caught (range_polarity by ugb_fast at
2.91 MHz, miller_triple by model_ugb_fast at 3.33 MHz). The worst figure of
each row that the third structure moves, over the five corners, is given
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Fast range
     - Low-power range
   * - pm_fast / pm_low (deg)
     - at least 55
     - 72.4 (ff_hot)
     - 79.4 (ff_cold)
   * - ugb_fast / ugb_low (MHz)
     - at least 5 / 1
     - 10.39 (ss_hot)
     - 2.96 (ss_hot)
   * - ugb near VSS / near VDD (MHz)
     - at least 5 / 1
     - 11.30 / 9.25 (ss_hot)
     - 3.65 / 2.78 (ss_hot)
   * - follower_error (mV)
     - at most 3
     - 0.311 (ff_hot)
     - 0.683 (ff_hot)
   * - settle, all corners (us)
     - at most 1 / 4
     - 0.210 (ss_hot)
     - 0.763 (ss_hot)
   * - settle near VSS / near VDD (us)
     - at most 1 / 4
     - 0.238 (ss_cold) / 0.152 (ss_hot)
     - 0.540 / 0.553 (ss_hot)
   * - gm_flatness, both ranges
     - at most 1.35
     - 1.250 (ss_hot, low power)
     -
   * - headroom_saturation, both ranges (mV)
     - at least 50
     - 76.4 (ff_hot, fast)
     -
   * - headroom_folding / stacks / class_ab, both ranges (mV)
     - at least 150 / 100 / 300
     - 168.1 (ff_hot) / 328.8 (ss_cold) / 312.3 (ss_cold)
     -
   * - trim_range / trim_range_low (mV)
     - at least 8
     - 8.65 (ff_cold)
     - 8.50 (ff_cold)
   * - trim_offset, 20 samples at tt (mV)
     - at most 0.4
     - 0.160
     -
   * - iq_fast / iq_low at tt, nominal and 20 samples (uA)
     - at most 400 / 100
     - 303.2 / 317.4
     - 85.8 / 93.3
   * - current_accuracy / range_ratio (%)
     - at most 10
     - 6.56 / 7.16 (ff_cold)
     -
   * - startup, IREF late (us)
     - at most 20
     -
     - 13.1 (ss_cold)

The stretch rows read: untrimmed offset sigma 2.41 mV, trimmed offset in
low power with the fast range's code 2.82 mV at worst of the 20 samples,
and near VSS and VDD 5.74 and 3.04 mV at worst, drift 0.49 mV. The model's
THD row reads -87.1 dBc at ff_hot.

``make thd-transistors JOBS=8`` on the same work tree (45 s real, 1 kHz,
1.2 Vpp about 0.9 V, input core extracted) gives the THD on transistors
below, against the run of commit 464e945 before this structure.

.. list-table::
   :header-rows: 1

   * - Corner
     - 464e945, fast / low (dBc)
     - Third structure, fast / low (dBc)
   * - tt
     - -82.49 / -83.69
     - -103.5 / -94.19
   * - ss_cold
     - -86.96 / -86.43
     - -99.74 / -98.83
   * - ss_hot
     - -79.45 / -80.65
     - -90.60 / -92.59
   * - ff_cold
     - -86.07 / -86.33
     - -108.3 / -94.24
   * - ff_hot
     - -71.98 / -75.71
     - -89.42 / -89.79

``make schematic-core JOBS=8`` on the same work tree reads the input core by
device name on its schematic: overlap_named 99.42% at worst (ss_cold), and
the core's least saturation margin 100.3 mV or more at four corners and at
ff_hot 27.8 mV fast and -7.1 mV in low power, on the p pair (xmp2) with the
input at 0.15 V, against 4.1 and -21.9 mV in section 12. It stays in
signoff/pending as core_saturation_schematic.

The NMOS folded branch now carries the p pair's current on top of its idle
current: at ff_hot in the fast range the NMOS cascode xsum.xmnc1 carries
20.6 uA at idle, 25.8 uA with the input at 0.15 V and 26.9 uA at
VDD - 0.15 V (the headroom deck of the same run with the cascodes' drain
currents read at each plateau). The open item fold_near_vss, whose NMOS
branch fell below its idle current near VSS, was removed from
signoff/pending.

19. Loop margins over load
==========================

The folded branches and the compensation were changed for the loop margins
(doc/input_stage.rst, section 4.8, doc/loop_budget.rst). The runs below were
made on the work tree of commit e4ddf5c on 2026-12-26 with the input core
extracted.

``signoff run`` ended SIGNOFF PASS on signoff/input_pairs.toml and on
signoff/railbuffer.toml, with all 58 rows met in 11 min 16 s real (74 min of
user time on eight cores). Both faults were caught (range_polarity by
ugb_fast at 1.90 MHz, miller_triple, whose patch now triples the 33 um
capacitors, by model_ugb_fast at 2.20 MHz). The loop rows, with their worst
figure over the five corners, are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Fast range
     - Low-power range
   * - gain margin, 10 pF, 0.9 V and 0.15 V from each rail (dB)
     - at least 10
     - 11.59 (ss_hot, 0.15 V)
     - 15.54 (ss_hot, 0.15 V)
   * - phase margin, 22 pF, 0.9 V (deg)
     - at least 45
     - 77.6 (ss_cold)
     - 83.8 (ff_cold)
   * - gain margin, 22 pF, 0.9 V (dB)
     - at least 6
     - 10.96 (ff_cold)
     - 13.68 (ff_cold)
   * - pm_fast / pm_low, 10 pF (deg)
     - at least 55
     - 82.0 (ss_cold)
     - 85.8 (ff_cold)
   * - ugb_fast / ugb_low (MHz)
     - at least 5 / 1
     - 6.55 (ss_hot)
     - 1.90 (ss_hot)
   * - ugb near VSS / near VDD (MHz)
     - at least 5 / 1
     - 7.17 / 6.17 (ss_hot)
     - 2.33 / 1.86 (ss_hot)
   * - settle, all corners (us)
     - at most 1 / 4
     - 0.305 (ss_hot)
     - 1.112 (ss_hot)
   * - iq at tt, nominal and 20 samples (uA)
     - at most 400 / 100
     - 299.6 / 308.4
     - 84.7 / 89.1
   * - headroom_saturation / folding, both ranges (mV)
     - at least 50 / 150
     - 69.0 / 166.4 (ff_hot)
     -
   * - trim_range / trim_range_low (mV)
     - at least 8
     - 8.64 (ff_cold)
     - 8.50 (ff_cold)
   * - startup, IREF late (us)
     - at most 20
     -
     - 9.89 (ss_cold)

The stretch rows read an untrimmed offset sigma of 3.65 mV (2.41 mV in
section 18; the PMOS sources now carry 1.5 times their current against the
same input gm, and the share of each block was not separated by a run), a
trimmed offset in low power with the fast range's code of 4.53 mV at worst,
and near VSS and VDD 5.89 and 5.47 mV at worst, and a drift of 0.67 mV. The
model's THD row reads -84.8 dBc at ff_hot. At trim code 31 of both signs
(``signoff sim benches/crossings.toml loop --corner tt,ss_hot --samples 0
--at tmag=31 --at tsign=0,1``) the gain margin at 10 pF is 11.1 dB at least
and at 22 pF 10.6 dB. The loop testbench takes no mismatch samples, so the
margins under mismatch were not run.

``make crossings JOBS=8`` (6 min 10 s real, 37 min of user time) gives the
figures below at the seven crossings, the worst of the plateaus or input
levels where a row has several. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_lowrc
     - ss_hot_lowrc
     - ff_hot_highrc
     - ff_cold_highrc
     - fs_hot_lowrc
     - fs_hot_highrc
     - sf_cold_highrc
   * - follower error fast / low (mV)
     - at most 3
     - 0.0533 / 0.0956
     - 0.108 / 0.22
     - 0.282 / 0.709
     - 0.0943 / 0.173
     - 0.504 / 1.32
     - 0.504 / 1.37
     - 0.0666 / 0.076
   * - headroom_saturation fast / low (mV)
     - at least 50
     - 123.7 / 177.1
     - 119.1 / 135.0
     - 67.7 / 87.0
     - 179.2 / 185.9
     - **41.4 / 38.0**
     - **41.4 / 38.0**
     - 116.8 / 121.5
   * - headroom_folding fast / low (mV)
     - at least 150
     - 301.6 / 294.0
     - 230.5 / 227.8
     - 165.2 / 171.7
     - 241.2 / 247.0
     - 159.8 / 156.9
     - 158.9 / 159.8
     - 303.9 / 302.1
   * - headroom_stacks fast / low (mV)
     - at least 100
     - 331.4 / 328.8
     - 491.1 / 487.5
     - 602.4 / 604.0
     - 800.1 / 802.2
     - 469.9 / 464.1
     - 469.9 / 464.1
     - 247.6 / 240.5
   * - GP - GN, class-AB room, fast / low (mV)
     - at least 300
     - 314.2 / 312.3
     - 591.0 / 587.9
     - 803.5 / 810.2
     - 876.3 / 880.9
     - 786.2 / 792.7
     - 786.2 / 792.7
     - 327.6 / 333.2
   * - p pair's room near VSS, fast / low (mV)
     - none
     - 416.3 / 355.3
     - 265.9 / 188.4
     - 152.9 / 77.4
     - 283.6 / 212.1
     - 119.7 / 55.2
     - 120.4 / 53.8
     - 459.7 / 394.0
   * - gm_flatness fast / low
     - at most 1.35
     - 1.113 / 1.114
     - 1.171 / 1.259
     - 1.108 / 1.222
     - 1.095 / 1.165
     - 1.226 / 1.313
     - 1.219 / 1.325
     - 1.119 / 1.123
   * - pm_fast / pm_low (deg)
     - at least 55
     - 78.2 / 84.6
     - 82.3 / 85.6
     - 85.1 / 87.3
     - 85.0 / 87.3
     - 82.8 / 85.9
     - 85.2 / 87.4
     - 83.6 / 86.1
   * - gain margin 10 pF, all inputs, fast / low (dB)
     - at least 10
     - 11.9 / 14.9
     - 10.8 / 14.5
     - 14.2 / 17.8
     - 13.2 / 16.7
     - 13.0 / 16.3
     - 14.4 / 17.7
     - 13.1 / 16.2
   * - PM / GM at 22 pF, fast (deg / dB)
     - at least 45 / 6
     - 70.8 / 11.7
     - 78.6 / 10.1
     - 82.9 / 12.2
     - 83.0 / 12.0
     - 79.6 / 11.0
     - 83.1 / 12.1
     - 80.8 / 11.7
   * - PM / GM at 22 pF, low (deg / dB)
     - at least 45 / 6
     - 81.8 / 13.1
     - 83.5 / 13.5
     - 86.0 / 15.3
     - 86.0 / 14.9
     - 84.0 / 14.0
     - 86.1 / 15.3
     - 84.0 / 14.3
   * - ugb_fast / ugb_low (MHz)
     - at least 5 / 1
     - 10.7 / 3.13
     - 8.34 / 2.41
     - 6.58 / 1.93
     - 8.63 / 2.61
     - 8.2 / 2.42
     - 6.46 / 1.91
     - 8.52 / 2.52
   * - ugb near VSS fast / low (MHz)
     - at least 5 / 1
     - 11.2 / 3.37
     - 9.1 / 2.96
     - 6.43 / 2.03
     - 9.19 / 2.93
     - 7.18 / 2.2
     - 5.69 / 1.72
     - 9.01 / 2.71
   * - ugb near VDD fast / low (MHz)
     - at least 5 / 1
     - 10.4 / 3.09
     - 7.79 / 2.35
     - 6.69 / 2
     - 9.03 / 2.91
     - 8.28 / 2.49
     - 6.57 / 1.97
     - 8.25 / 2.52
   * - settling, 0.9 V, fast / low (us)
     - at most 1 / 4
     - 0.234 / 0.873
     - 0.241 / 0.879
     - 0.304 / 1.1
     - 0.276 / 1.01
     - 0.245 / 0.879
     - 0.31 / 1.11
     - 0.295 / 1.09
   * - settling near VSS fast / low (us)
     - at most 1 / 4
     - 0.136 / 0.524
     - 0.156 / 0.569
     - 0.213 / 0.77
     - 0.169 / 0.659
     - 0.172 / 0.635
     - 0.218 / 0.803
     - 0.173 / 0.691
   * - settling near VDD fast / low (us)
     - at most 1 / 4
     - 0.167 / 0.593
     - 0.179 / 0.651
     - 0.223 / 0.806
     - 0.19 / 0.676
     - 0.172 / 0.627
     - 0.219 / 0.806
     - 0.217 / 0.763
   * - trim_range fast / low (mV)
     - at least 8
     - **7.74 / 7.58**
     - 9.07 / 9.10
     - 12.47 / 12.56
     - 11.07 / 10.91
     - 9.60 / 9.56
     - 12.09 / 11.89
     - **7.14** / 10.03
   * - iq_fast / iq_low (uA)
     - at most 400 / 100
     - 288.7 / 81.2
     - 294.5 / 83.5
     - 297.1 / 83.4
     - 306.6 / 86.3
     - 305.7 / 85.8
     - 301.9 / 84.8
     - 279.7 / 77.5
   * - start-up, IREF late, fast / low (us)
     - at most 20
     - 6.6 / 12.1
     - 6.48 / 9.64
     - 6.23 / 8.84
     - 6.8 / 9.2
     - 6.32 / 8.77
     - 6.26 / 8.7
     - 6.45 / 9.8
   * - overlap, both ranges (%)
     - at least 90
     - 99.32
     - 99.92
     - 99.97
     - 100.00
     - 99.88
     - 99.88
     - 97.83

The phase margin holds 78.2 deg at its least crossing (ss_cold_lowrc, fast)
and the gain margin at 10 pF 10.8 dB (ss_hot_lowrc, fast, input at 0.15 V).
The misses are those of section 17: headroom_saturation on the class-AB
replica diode at the kit's fs corner, 85 C, and trim_range at ss_cold_lowrc
(7.74 mV fast, 7.58 mV low power) and at sf_cold_highrc in the fast range
(7.14 mV).

``make load-sweep JOBS=8`` (32 s real) writes doc/datasheet_load.rst and
doc/load_margins.png. Its least phase margin is 63.4 deg (ss_cold, fast,
47 pF, input at VDD - 0.15 V) and its least gain margin 10.5 dB (tt, fast,
47 pF, 0.9 V). The overshoot of the 10 mV step
is at most 0.04% (ss_cold, fast, 22 pF).

``make thd-transistors JOBS=8`` gives the THD on transistors below, against
section 18.

.. list-table::
   :header-rows: 1

   * - Corner
     - Section 18, fast / low (dBc)
     - This section, fast / low (dBc)
   * - tt
     - -103.5 / -94.19
     - -98.12 / -94.11
   * - ss_cold
     - -99.74 / -98.83
     - -96.51 / -97.18
   * - ss_hot
     - -90.60 / -92.59
     - -88.41 / -91.03
   * - ff_cold
     - -108.3 / -94.24
     - -104.0 / -95.30
   * - ff_hot
     - -89.42 / -89.79
     - -86.58 / -90.52

``make schematic-core JOBS=8`` gives overlap_named 99.44% at worst (ss_cold)
and the core's least saturation margin 101.2 mV or more at four corners and
at ff_hot 29.9 mV fast and -7.4 mV in low power, on the p pair with the
input at 0.15 V.

20. Trim code for each range
============================

The trim procedure was extended to find a code in each range (datasheet,
section 6). The trim testbench was run alone at tt on the work tree of commit
662e3b2 with the input core extracted, with
``signoff sim -j 2 signoff/railbuffer.toml trim --corner tt``, in 9 min 23 s
real on a shared machine. A second run gave the same figures. The rows of the
run are given below, each the worst of the 20 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (mV)
     - Sample
   * - trim_offset, fast range, own code
     - at most 0.4 mV
     - 0.149
     - 11
   * - trim_offset_lowpower_code, low-power range, own code
     - at most 0.4 mV
     - 0.183
     - 6
   * - trim_offset_low, low-power range, fast code held
     - reported
     - 4.53
     - 3
   * - trim_offset_near_vss / near_vdd, fast code
     - reported
     - 5.89 / 5.47
     - 7 / 18
   * - trim_drift
     - at most 1.0 mV
     - 0.673
     - 2

The untrimmed offset has a sigma of 3.65 mV in the fast range and 2.81 mV in
low power. The fitted step lies between 0.276 and 0.360 mV in the fast range
and between 0.282 and 0.363 mV in low power, so the same design LSB serves
both records. The codes and the low-power offset of each sample are given
below.

.. list-table::
   :header-rows: 1

   * - Sample
     - Fast code
     - Low-power code
     - Low power, fast code (mV)
     - Low power, own code (mV)
   * - 1
     - +5
     - +5
     - 0.130
     - 0.130
   * - 2
     - +24
     - +14
     - 3.358
     - 0.084
   * - 3
     - +13
     - +0
     - 4.534
     - 0.173
   * - 4
     - -1
     - -7
     - 1.829
     - 0.044
   * - 5
     - -4
     - +4
     - 2.626
     - 0.066
   * - 6
     - -4
     - -7
     - 0.917
     - 0.183
   * - 7
     - -12
     - -13
     - 0.379
     - 0.034
   * - 8
     - +14
     - +12
     - 0.553
     - 0.113
   * - 9
     - -22
     - -16
     - 1.651
     - 0.086
   * - 10
     - +3
     - -2
     - 1.854
     - 0.040
   * - 11
     - -3
     - +1
     - 1.320
     - 0.034
   * - 12
     - -7
     - -12
     - 1.325
     - 0.099
   * - 13
     - -2
     - -4
     - 0.593
     - 0.105
   * - 14
     - -3
     - -2
     - 0.391
     - 0.045
   * - 15
     - -11
     - -6
     - 1.492
     - 0.021
   * - 16
     - +7
     - +0
     - 2.364
     - 0.060
   * - 17
     - -22
     - -20
     - 0.718
     - 0.103
   * - 18
     - -3
     - +6
     - 2.734
     - 0.044
   * - 19
     - +2
     - -11
     - 3.941
     - 0.073
   * - 20
     - -14
     - -6
     - 2.696
     - 0.130

The codes differ on 19 of the 20 samples, by up to 13 codes (samples 3 and
19). Sample 1 keeps code +5 in both ranges and reads 0.130 mV either way.

21. Switch reference pull margin
================================

The switch references of the constant-gm stage were resized for their pull
margin to the cliff (doc/input_stage.rst, section 5): the replica tail, the
pulling device and its mirror are drawn at L = 8 um instead of 4 um, with
width ratios of 0.80 (p) and 0.75 (n). The pull_margin bench was run over
200 mismatch samples at each of the five corners in both ranges on the
circuit of commit 38fa5da. The least margin is 5.0 sigma, on the p reference
at ff_cold in low power, against 2.0 sigma with the earlier sizing; every
other case keeps 8.0 sigma or more. The table with the commands is in
doc/input_stage.rst, section 5. Row overlap_mismatch now runs its twenty
samples at ff_cold as well as at tt.

``signoff run`` on the work tree of commit 38fa5da, with the input core
extracted, ended SIGNOFF PASS on both configurations, signoff/railbuffer.toml
with all 59 rows met in 11 min 38 s real (78 min of user time). The rows that
the references move read: overlap_mismatch 99.998% at least over 80 samples
(tt and ff_cold, both ranges), overlap 99.57% (ss_cold), gm_flatness 1.275
(ss_hot, low power; 1.260 in section 19), gain_margin_fast 11.49 dB and
gain_margin_low 15.45 dB (ss_hot, input at 0.15 V), trim_offset_lowpower_code
0.183 mV. Both faults were caught. The crossings on the same work tree are
given in section 22.

22. Range crossings on the final circuit
========================================

``make crossings JOBS=8`` was run on the work tree of commit 38fa5da on
2026-12-26 (5 min 57 s real, 35 min of user time), with the input core
extracted and without mismatch samples, at the seven crossings of section 17.
Every row reads within a few tenths of section 19 except the following. The
least figures over the crossings are: phase margin 78.2 deg fast and
84.6 deg in low power (ss_cold_lowrc), gain margin at 10 pF 10.65 dB fast
(ss_hot_lowrc, input at 0.15 V) and 14.37 dB in low power, at 22 pF
70.8 deg and 10.06 dB fast, folding drop 156.9 mV (fs_hot_lowrc, low
power), gm_flatness 1.3245 (fs_hot_highrc, low power), follower error
1.38 mV (fs_hot_highrc, low power), overlap 98.57% (sf_cold_highrc), iq
307.1 and 86.4 uA (ff_cold_highrc), start-up with a late reference 9.89 us
(ss_cold_lowrc, low power).

The misses are headroom_saturation on the class-AB replica diode at the
kit's fs corner, 85 C (38.0 mV in low power, 41.4 mV fast), and trim_range
at ss_cold_lowrc (7.75 mV fast, 7.58 mV in low power) and at sf_cold_highrc
in the fast range (7.06 mV). They stand in signoff/pending under
crossing_misses.

``make schematic-core JOBS=8`` on the same work tree gives overlap_named
99.65% at worst (ss_cold) and the core's least saturation margin 100.5 mV or
more at four corners and at ff_hot 29.9 mV fast and -7.6 mV in low power, on
the p pair with the input at 0.15 V. The ranges bench of the sign-off run of
section 21 prints the trim unit's fast to low-power ratio at 3.31 to 3.41.

23. Datasheet runs on the shipped circuit
=========================================

The datasheet's tables and plots were made anew on the work tree of commit
c0a1435 on 2026-12-26, with the input core extracted and the other blocks on
their schematics, by the commands below, one after another on eight cores.
The datasheet names them S1 and R1 to R4 (datasheet, section 4), and
``make datasheet-tables`` generated its tables from them.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Real time
     - User time
     - Outcome
   * - S1
     - ``make signoff``
     - 11 min 54 s
     - 79 min 11 s
     - SIGNOFF PASS on both configurations, all 59 rows of the buffer met,
       range_polarity caught at 1.90 MHz, miller_triple at 2.20 MHz and
       long_strap at 2409 mohm
   * - R1
     - ``make recorded-figures JOBS=8``, ``make thd-transistors JOBS=8``
     - 3 min 23 s, 55 s
     - 18 min 10 s, 4 min 37 s
     - every bench ran
   * - R2
     - ``make plots JOBS=8``
     - 3 min 45 s
     - 10 min 51 s
     - every step passed; doc/wilson_rout.png came out unchanged, since
       the mirror is unchanged
   * - R3
     - ``make model-plots JOBS=8``
     - 2 min 25 s
     - 4 min 9 s
     - every step passed
   * - R4
     - ``make load-sweep JOBS=8``
     - 56 s
     - 4 min 40 s
     - every step passed

The rows that section 21 gives, made on the same circuits, read the same in
run S1. The transistors' THD in run R1 is -86.7 dBc at worst (ff_hot, fast
range), against -71.9 dBc in section 9 on the circuits of commit e7e9655. The
model plots of run R3 show that the model does not hold the constant-gm
steering (datasheet, section 9.3), which stands in signoff/pending as
model_gm_steering.
