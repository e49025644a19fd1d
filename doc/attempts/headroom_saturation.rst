===========================================
Saturation margin at ff, 85 C and 1.62 V
===========================================

The opening figures and sections 1 to 4 are the history of the first two
structures. Section 5 gives the status of the current circuit, which meets
the row at the five corners.

The row headroom_saturation asks for 50 mV of Vds - Vdsat on every saturated
device outside the input core, at idle and with the input 0.15 V from each
rail. It is met at tt, ss_cold, ss_hot and ff_cold in both ranges (62.8 mV
least, ff_cold, low power). At ff_hot it is not met. The best figures, from
``signoff run signoff/railbuffer.toml`` on commit 72e24f8 on 2026-12-25 with
the input core extracted, are given below. The input core is held by name
only in the recorded schematic run (doc/runs.rst, section 5), where the p
pair's xmp1 near VSS keeps -25.5 mV fast and -46.5 mV in low power at ff_hot.

.. list-table::
   :header-rows: 1

   * - Range
     - Least margin (mV)
     - Device, plateau
   * - fast
     - -25.1
     - PMOS cascode xsum.xmc1, input at 0.15 V
   * - low power
     - 0.3
     - PMOS cascode xsum.xmc1, input at 0.15 V

At the crossing of ff, 85 C and 1.62 V with high passives the same device
keeps -77.8 mV fast and -44.7 mV in low power, and the low-power follower
error there is 4.82 mV against the 3 mV row (doc/runs.rst, section 8).

1. Analysis
===========

Near VSS the p pair carries the whole input stage. At ff_hot its lvt devices
need only about 0.1 V of Vsg at 5 uA, so the common source sits near 0.25 V
and the drains must stay below about 0.11 V for 50 mV of margin. The NMOS
mirror below those drains carries 20 uA there and needs 0.17 to 0.19 V. The
two needs overlap by 60 to 80 mV at this corner alone.

Above GP the output-side PMOS cascode must hold the folding drop (at least
150 mV by the row headroom_folding), its own Vdsat of 80 to 100 mV and the
50 mV margin under Vsg of the output PMOS. At ff_hot that Vsg is 0.27 to
0.32 V. At ss_cold the same device and the output NMOS must together stay under
1.32 V so that GP - GN keeps 300 mV (row headroom_class_ab). The lvt Vsg moves
by 0.45 to 0.5 V between those two corners at a fixed current density, which
is more than the 0.45 V that the two rows leave between them.

2. Attempts
===========

Each attempt was run on a working copy of the commit named, with
``signoff sim signoff/railbuffer.toml headroom --corner ff_hot --at lowpower=0,1``
and the same command at ss_cold, and with the ranges bench at the five corners.

1. Smaller output PMOS (commit 46a8c0f, output PMOS W = 40 um instead of
   100 um, replica scaled for 100 uA). Vsg at ff_hot rose to 0.31 V at idle,
   and the cascode above GP still kept only 24 mV there. At ss_cold the
   VABP replica stack then had 55 to 107 mV under it, its sink left
   saturation, and the output stage fell to 49 to 60 uA, with GP - GN at
   0.28 V. Rejected because it fails headroom_class_ab, headroom_saturation
   and the range ratio at ss_cold.
2. One current density in both ranges (commit cc603bc). Every device of the
   class-AB loops is split into a quarter and three quarters that RANGE turns
   off, so Vsg of the output PMOS is the same in both ranges. In low power at
   ff_hot the cascode above GP went from -4 mV to 56 mV at idle. Near VSS the
   p pair stayed at -34 mV and the fast-range cascode xsum.xmc1 at -25 mV.
   Kept, because it also brings the range ratio of the quiescent current to
   3.92 to 4.12.
3. PMOS cascodes of W/L 200 with their bias replica scaled to match (commit
   cc603bc). Their Vdsat fell from 96 to 77 mV at idle, and the fast-range
   figure at ff_hot went from -25 mV to -8 mV, with the p pair now the least
   device. Kept. The phase margin at ff_cold fell from 78.1 to 73.9 degrees.
4. p pair at L = 0.5 um (working copy of commit cc603bc). At ff_hot near VSS
   the p pair gained about 90 mV (81 mV of margin in the fast range), but at
   ss_cold its tail kept only 5 mV at idle and the p tail's range ratio fell
   to 3.60. Rejected because it fails headroom_saturation and range_ratio at
   ss_cold, and the drawn core keeps L = 0.35 um.

5. Cascode bias replicas at the near-rail density (commit 72e24f8). The
   replicas that set the folding drop run at the cascodes' density for
   15 uA, so that the drop holds 150 mV at ss, -40 C with low passives
   (design note 14). At ff_hot this costs the cascodes about 13 mV near VSS
   (xsum.xmc1 from -8 mV to -25 mV in the fast range). Kept, because the
   folding row must hold with either passive corner.
6. The NMOS mirror's low-power quarter at W = 5, 7, 8, 9 and 10 um (L = 2 um
   at 5, L = 4 um above). A wider quarter gives the p side more room near VSS
   at ff_hot (follower error in low power 1.25 mV at W = 10 um against 2.46 mV
   at W = 7 um), but leaves the floating source short near VDD at ss_cold in
   low power (-22 mV at W = 10 um, 2 mV at W = 9 um). W = 8 um keeps 62.8 mV
   at the four other corners. Kept.

3. Status of the first structure
================================

The opening figures and sections 1 and 2 are the history of the first
structure, whose folding drop was I*R, up to commit 72e24f8. A fix needed a
change of structure rather than of size: a folding drop that follows the
transistors' Vgs rather than a res_high_po value, and a p pair whose
threshold does not fall as far at ff_hot.

4. Second structure: folding drop from the output PMOS's Vsg
============================================================

The folding drop now follows the output PMOS's Vsg through a transistor
replica and a ratio of resistors, and the constant-gm stage adds steered
current near each rail (doc/input_stage.rst, sections 1.4 and 2.2). The six
attempts above do not count toward this structure. The attempts on it, with
the least margin at ff_hot (input at 0.15 V; attempts 1 to 3 on the
schematic of every block):

1. Copies of 2.5 times both switch currents into all four folding nodes,
   with wider PMOS sources and cascodes. The copies through the PMOS
   cascodes raised V(DN) by about 0.1 V at ff_hot and closed the room above
   GP; the follower error rose to 10.4 mV there. Dropped.
2. Class-AB replica twins carrying half of each copy, copies from both
   switches. Follower error 3.06 mV at ff_hot; the NMOS mirror would carry
   about 50 uA near VSS and ran in triode. Dropped.
3. Copies of 1.5 times the p switch current into the PMOS folding nodes
   only, the cascode bias replica's current 1.25 times the replica Vsg's,
   and the NMOS mirror resplit. 14.1 mV fast and 24.4 mV in low power, on
   xsum.xmb2a and xsum.xmc1 near VSS; the fold window (150 mV or more) and
   the PMOS cascode's window are about 6 mV apart at ff_hot near VSS.
4. With kn raised to 2.4 for gm_flatness (doc/design_notes.rst, note 25) and
   the NMOS mirror's fast-range part widened from W/L 6.5 to 8.5: 15.8 mV
   fast and 17.0 mV in low power, on xsum.xmc1 and xsum.xmb2a near VSS, with
   58.1 mV or more at the other four corners, in the sign-off run of commit
   4f049a7 with the core extracted (doc/runs.rst, section 12).
5. The NMOS folding drop from the output NMOS's Vgs, the mirror image of the
   PMOS side (a copy of the class-AB NMOS twin, 100 k or 400 k to VSS, and a
   PMOS copy of k times that current into the NMOS cascode bias replica),
   tried on the schematic of every block at the five corners and the four
   crossings of commit 4f049a7 for the crossing misses of doc/runs.rst,
   section 13. With k = 1.25 every case but ff_hot kept 68.9 mV or more
   (ss_hot_lowrc 92.1 mV), but the NMOS folding node rose by about 40 mV at
   ff_hot near VSS and gm_flatness went to 1.67 there; with k = 1.0 gm held
   (1.33) but ss_hot fell to 40.6 mV; k = 0.875 failed both. The output
   NMOS's Vgs does not move across the corners as the room that the p pair
   and the NMOS mirror share does. Not kept: the NMOS drop stays I*R.

At ff_hot near VSS the p pair's source PS sits about 0.31 V above VSS, and
the p pair, the NMOS mirror and the fold row share it; above GP the output
PMOS's Vsg of about 0.29 V holds the PMOS source, its cascode and the fold
row. Both budgets are a few tens of millivolts short of two devices at 50 mV
of margin each at that corner. The row stays in signoff/pending with the
figures of the sign-off run that the datasheet cites.

5. Third structure: PMOS cascodes folded into the NMOS side
===========================================================

The PMOS cascodes now drain into NL and GN, top sources feed PL and GP, and
the NMOS folding drop follows the output PMOS's Vsg (doc/input_stage.rst,
section 4). The row is met at the five corners (76.4 mV or more, at ff_hot
in the fast range, in the sign-off run of doc/runs.rst, section 18). It
misses at the kit's fs corner, 85 C, 1.62 V, with low and with high
passives, on the class-AB replica of the output PMOS: xbias.xmrp1a keeps 38.0 mV in low power
and 41.4 mV fast, and its switched rest xbias.xmrp1b 46.9 mV fast, at every
plateau (``make crossings``, doc/runs.rst, section 17). Every other device
outside the core keeps 51.7 mV or more there.

Analysis. The replica is a diode: its Vds is its Vsg, and the margin that
the row reads is Vsg less the model's Vdsat at the output PMOS's current
density. At fs, 85 C the lvt PMOS at L = 0.5 um sits near its threshold
there, where the model's Vdsat is about 2 to 4 Ut above the point where Vsg
meets it. A single-device sweep of the replica at fs, 85 C (W = 1.9 um,
diode, 0.5 to 8 uA) read margins of 17, 34, 47, 59, 71 and 84 mV at 0.5, 1,
1.75, 3, 5 and 8 uA: 50 mV needs about twice the output's density. The same
W/L at L = 1 um read 116 to 156 mV, and at L = 0.35 um it read below zero.
The replica must keep the output PMOS's length and density for the
translinear loop to set the quiescent current.

Attempts on this structure, each with ``signoff sim`` on the schematic of
every block but the input core, which is extracted, at the five corners and
at the kit's fs and sf crossings:

1. Replica diode and its switched rest at L = 1 um with the same W/L. At
   fs, 85 C the replica left the least margins (51.6 mV, xbias.xmrp2a), but
   its higher threshold moved the output stage's quiescent current from 91
   to 141 uA at tt, took headroom_class_ab to 289.3 mV at ss_cold in low
   power and left the NMOS cascode xsum.xmnc1 at 49.0 mV at sf_cold_highrc.
   Dropped.
2. Replica at twice the density with the output PMOS halved (W = 50 um in
   all, quiescent current unchanged at 87.9 uA at tt). The narrower replica's
   Vdsat rose faster than its Vsg, 21.6 mV at fs, 85 C in low power, and
   headroom_class_ab fell to 275.0 mV at ss_cold. Dropped.
3. Replica diode and its switched rest at L = 0.6 um and 1.17 times their
   W/L (W = 2.66 and 7.98 um). The row then read
   51.7 mV at fs, 85 C (xbias.xmrp2a) and headroom_class_ab 307.5 mV at
   ss_cold, but the output stage's quiescent current rose from 91 to 102 uA
   at tt, iq_low to 95.5 uA at ff_cold against its 100 uA limit (90.6 uA
   with the matched replica), and the replica no longer has the output
   PMOS's length, so the quiescent current follows the corners less
   closely (69 to 118 uA in the fast range against 63 to 107 uA, at the
   five corners and the kit's fs and sf corners). Not kept: the power row's
   margin and the replica's match weigh more than a diode's reading.

The first structure's attempt 1 (output PMOS at 40 um) made the trade of
attempt 2 at the whole output stage and failed headroom_class_ab,
headroom_saturation and the range ratio at ss_cold (section 2).

The miss stands at the kit's fs corner only, on a diode, which conducts in
saturation whatever the row reads, and is listed in signoff/pending under
crossing_misses with these figures.
