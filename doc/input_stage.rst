==============================================
Constant-gm input stage and near-rail headroom
==============================================

This section holds the design of the constant-gm input stage and of the
headroom above GP, with the budgets that set their sizes. The plan was written
before any sizing and read by one reviewer (doc/design_review.rst, section
"Review of the second-stage plan"); the text below is the plan as fixed after
that review and after the first runs. Figures named "run 12" come from
doc/runs.rst, section 12, the sign-off run of commit 4f049a7 with the core
extracted; the trials named in between were run on the schematic of every
block.

1 Constant-gm steering
======================

1.1 Principle
-------------

Both pairs run in weak inversion, so each pair's gm is its gm over Id times
its current. With a tail current It in each pair, the stage's gm at
mid-supply is (Gn + Gp) It, where Gn and Gp are the n and p pairs' gm over Id
(about 24 and 20 per volt). Two current switches keep the sum near constant.

- Near VDD a p switch (lvt PMOS, source PS) takes the p tail's current as the
  common mode rises, and an NMOS mirror of ratio kp sinks kp times the switch
  current from NS, so the n pair carries It (1 + kp r).
- Near VSS an n switch (lvt NMOS, source NS) takes the n tail's current, and a
  PMOS mirror of ratio kn sources kn times it into PS, so the p pair carries
  It (1 + kn r).

Here r is the share of its saturated current that a tail still delivers when
its switch carries all of it (section 1.2). With a 1:1 hand-over the gm would
spread by about 1.27 on the pairs' slope factors alone, so the ratios are set
from the pairs' gm over Id: kp r near Gp / Gn and kn r near Gn / Gp, then
adjusted on the gm bench. The built ratios are kp = 0.8 and kn = 2.4. kn sits
above Gn / Gp because near VSS the doubled p pair runs toward moderate
inversion and, at ff, 85 C, at the edge of saturation, so its gm per current
falls: kn = 1.8 and 2.0 left the gm_flatness row at 1.50 and 1.37 at ff_hot,
2.2 at 1.34, and 2.4 at 1.31 on the schematic (1.31 in run 12). These are
the history of the second structure: the third raised kn to 3.0 for the
kit's fs corner (section 4.7).

1.2 Switch references
---------------------

Each switch is two pair devices wide, so that with the whole tail in it its
density equals a pair device's at half the tail. Its gate is biased from a
replica of the pair's turn-off:

- a quarter of the tail (the tail's type, length and gate line) is pulled
  toward triode by a smaller device of the same type, length and line,
  through a 1:1 mirror, so node A sits a few kT/q from the rail, where the
  tail starts to lose current,
- a replica switch at the switch's density, as a diode from node A, gives the
  reference VREFP = V(A) - Vsg (VREFN = V(A) + Vgs on the n side).

When the switch carries the whole tail it holds the common source at V(A), so
the real tail is never pushed further toward triode than the replica, and it
delivers the share r of its current there.

The plan drew the pulling current from the other tail's line at 0.9 of the
quarter. The first runs showed that reference on a cliff (finding 4 of the
review): once the pulling current exceeds the replica's saturated current,
node A jumps to the far side and the switch conducts at mid-supply. At ff,
-40 C in low power the two lines differ by 7%, VREFN rose to 1.04 V and the n
switch took 2.2 of 2.6 uA at VDD/2. The pulling device now sits on the
replica's own line. Its drain is about 1.3 V further from its source than the
replica's, and drain-induced barrier lowering raises its current. The
replica, the pulling device and their mirror are L = 8 um, with a width
ratio of 0.80 on the p side and 0.75 on the n side, and their margin to the
cliff under mismatch is given in section 5. Rows overlap_low and
overlap_mismatch hold the same overlap figure in low power and over twenty
mismatch samples in both ranges at typical and at ff, -40 C.

In weak inversion the switch's share of a tail is s = x / (1 + x) with
x = exp((VCM - VREF) / (n Ut)), so the hand-over runs from 10% to 90% of the
tail over 4.4 n Ut (0.11 V at -40 C, 0.18 V at 85 C). The pairs bench prints
the hand-over edges, where a pair holds 90% of its own tail (run 12).

1.3 Steering loop
-----------------

The path PS, p switch, NMOS mirror, NS, n switch, PMOS mirror and back to PS
is a positive loop of gain kp sp kn sn, where sp and sn are the incremental
switch shares. With both switches fully on and the tails at their share r,
the loop gain would be kp kn r^2, about 1.3. At full supply the two
hand-overs lie apart (the pairs bench's window edges, run 12), where sp sn is
below 1e-3, so the loop gain stays far below one at every common mode. Only
during the supply ramp can both switches conduct together. The start-up rows
therefore hold the end state of three ramps against the quiescent bench at
the same corner and range: supply and reference together, the reference
present before the supply, and the reference arriving 5 us after the supply
crosses 1.62 V, each in both ranges (rows startup_end_current,
startup_end_branches and their iref_early and iref_late twins). Every one
ends within 2% of the quiescent supply current with the same set of counted
branches, so no second state was found.

About 3% of a tail flows as a standing current through each steering diode,
so that no mirror sits in cutoff. At a few pA a diode took milliseconds to
settle after the ramp, and at 1% the copy diode still took 23.6 us in low
power at ss, -40 C with the reference arriving late; at 3% the slowest case
settles in 10.9 us (run 12).

1.4 Folded branches near a rail
-------------------------------

Near VDD the n pair carries It (1 + kp r), and during a large step one device
can carry all of it. A summing source of 15 uA with a branch idle at 10 uA
would then be cut off. The steering cell feeds each PMOS summing node DN1 and
DN2 a copy of 1.5 times the p switch current, so that each PMOS folded branch
keeps its idle current with the whole n pair current in one device.

The plan also fed copies of both switches to both sides. The review (finding
1) and the first runs showed that copies through the PMOS cascodes raise
V(DN) and close the room above GP, and that the copies also flow through the
floating class-AB control, whose added current squeezed GP and GN together
and collapsed the output current near the rails. The built cell therefore
copies only the p switch, and passes half of each copy through each class-AB
replica twin (RP1 and RN1 of the bias cell), so the control's current stays
at its design value.

Near VSS the p pair carries It (1 + kn r), about 31 uA fast, and the NMOS
side of the summing stage is a mirror slaved to the left branch, not a pair
of sources. Keeping its right branch at its idle current with the whole p
pair current in one device would need the mirror to carry that whole current
on top of its idle current (an attempt with copies from both switches ran it
at about 50 uA, in triode), which the room below DP at ff, 85 C does not
allow (section 2.3). The NMOS side near
VSS is therefore judged by the near-VSS step rows (settle_near_vss_fast and
settle_near_vss_low, a 0.5 V step into 0.15 V with the full trim code of
either sign), which hold with wide margins in run 12, and its static margin
is reported as a miss in signoff/pending.

1.5 Low-power range
-------------------

Tails and summing sources fall by four with RANGE, and so do the replicas of
section 1.2, which follow the same bias lines. Densities then fall by four,
so the references move by n Ut ln 4 (about 0.05 V), which moves both
hand-overs by the same amount and changes no ratio. The read ratio r rises by
about 0.05 in low power, which the margin of section 1.2 includes.

2 Headroom above GP
===================

2.1 Budget at ff, 85 C, 1.62 V
------------------------------

The PMOS source and cascode lie between VDD and GP, and the room is the
output PMOS's Vsg, 0.338 V at idle at ff_hot and about 0.29 V with the input
at 0.15 V, where the output NMOS near its rail pushes GN and GP up. The
folding drop D = VDD - V(DN) must hold three limits:

.. list-table::
   :header-rows: 1

   * - Limit
     - Condition
     - At ff_hot
   * - headroom_folding (own row)
     - D of at least 150 mV
     - D >= 0.150 V
   * - PMOS source in saturation by 50 mV
     - D >= Vdsat(source) + 0.05 V
     - D >= 0.152 V with W/L 60 at L = 2 (Vdsat 0.102 V)
   * - PMOS cascode in saturation by 50 mV near VSS
     - D <= Vsg(out) - Vdsat(cascode) - 0.05 V
     - D <= 0.171 V with lvt W/L 400 at L = 1 (Vdsat 0.069 V)

The window at ff_hot is about 20 mV wide, where the first product cut's drop
of I*R (185 mV at ff_hot, 213 mV with high passives) lies above it. Even with
the widest devices the window cannot take the res_high_po spread of plus or
minus 14%, so the drop must follow a transistor voltage.

2.2 Structure built
-------------------

The room above GP is itself a transistor voltage, the output PMOS's Vsg. The
folding drop is therefore made a fixed fraction of that voltage:

- a copy of the class-AB PMOS twin, at the twin's density and split like it
  into a quarter and three quarters that RANGE turns off, holds node VX one
  output Vsg below VDD,
- VX over a res_high_po of 100 k in the fast range (400 k in low power) sets a
  current, which an NMOS mirror copies 1.25 times into the PMOS cascode's
  bias replica,
- the replica sits below a res_high_po of 40 k (153 k in low power), so that
  D = 1.25 Vsg(out) R2 / R1, half the output PMOS's Vsg in the fast range and
  0.48 of it in low power. Only a ratio of resistors remains, so the drop
  follows the transistors at either passive corner.

The plan divided the replica's Vsg with two resistors instead. The review
(finding 5) showed that the divider loads node RD and does not scale with
RANGE, so the Vsg is now turned into a current.

The summing sources are W/L 60 at L = 2 and the cascodes lvt W/L 400 at
L = 1. A level shift between the summing-stage output and GP was rejected:
at ss_cold the output pair's Vsg plus Vgs is already 1.31 V of the 1.62 V
supply, and the class-AB control needs 0.3 V between the gates. An output
PMOS with more Vsg at ff_hot fails the same sum at ss_cold.

With the copies of section 1.4 the least saturation margin outside the core
is 58.1 mV or more at four corners in both ranges (run 12). At ff_hot it is
15.8 mV fast and 17.0 mV in low power, on the PMOS cascode xsum.xmc1 and the
NMOS mirror xsum.xmb2a with the input at 0.15 V, where the fold window of
section 2.1 and the room below DP of section 2.3 are both short by a few
millivolts. The row stays in signoff/pending with its attempts in
doc/attempts/headroom_saturation.rst.

The headroom bench holds every saturated device outside the core but a few
that are off or at the edge by design, each named in the bench: the output
device on the side of the rail near that rail, the replica tails of
section 1.2, and, near each rail, the switch of the pair that still conducts
with the mirror output that it feeds. That mirror output carries only the
standing current of section 1.3 into the other pair's common source, which
that pair's own switch holds a few kT/q from the rail (xsteer.xmswp and
xsteer.xmkpn near VSS, xsteer.xmswn and xsteer.xmknp near VDD).

2.3 Below the p pair near VSS
-----------------------------

With the input at 0.15 V and the doubled tail, PS sits at 0.15 V plus the p
pair's Vsg, about 0.31 V at ff_hot, while the NMOS mirror needs its Vdsat
plus 50 mV and the fold row holds DP at least 150 mV above VSS. The p pair
then keeps about 0.12 V across itself, at the edge of saturation (Vds equal
to the model's Vdsat at ff_hot), by design. Its margin is reported by the
core headroom bench and not held, and the pair near VSS is judged by the
follower-error, gm-flatness and near-rail UGB rows, which all hold on the
core extracted (run 12). The NMOS side keeps its I*R drop in this
structure; the third structure replaces it (section 4.7).

3 Rows and runs
===============

The table below lists the rows that judge this stage.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Bench
   * - gm_flatness
     - largest over least input gm, 0.15 V to VDD - 0.15 V, at most 1.35
     - gm bench, loop closed at DC with the AC drive inside it, both ranges
   * - ugb at 0.15 V and VDD - 0.15 V
     - at least 5 MHz fast, 1 MHz in low power
     - loop bench with its common mode set per run
   * - near-rail steps
     - 0.5 V step into 0.15 V and into VDD - 0.15 V, settled to 1 mV within
       1 us fast and 4 us in low power, full trim code of either sign
     - step bench with its end points and trim set per run
   * - overlap, overlap_low, overlap_mismatch
     - each tail's share in its own pair at VDD/2, at least 90%
     - pairs bench, pair currents from the summing stage and switch currents
       from gm_steering
   * - start-up
     - within 20 us, end supply current within 2% of the quiescent bench,
       same branches as at idle, with IREF early and late
     - start-up bench
   * - follower error, headroom
     - 3 mV and 50 mV at the five corners and at the four crossings
     - follower and headroom benches, `make crossings`

The THD stretch row on the model (1.2 Vpp about 0.9 V, crossing both
hand-overs) must stay at or below -71.3 dBc, and the THD on transistors was
run before and after the stage (doc/runs.rst, section 14).

4 Room over the kit's whole threshold spread
============================================

This section is the plan of the third structure, written before its sizing
and read by two reviewers who got only the specification, this section and
the sizes it names (doc/design_review.rst, section "Review of the room
plan"). The text below is the plan as fixed after that review. Figures named
"HEAD" were measured on commit 464e945 with ``signoff sim
benches/crossings.toml BENCH --corner C --samples 0`` (schematic of every
block, input core extracted); figures named "trial" come from the same
command on working copies with the change named, before any sizing.

4.1 What the kit's own corners move
-----------------------------------

The kit moves the lvt PMOS threshold further at its fs and sf process corners
than at ff and ss: fs gives the fastest lvt PMOS and sf the slowest. The
rooms of the second structure hang on that threshold:

.. list-table::
   :header-rows: 1

   * - Room
     - Worst case
     - HEAD
     - Needed
   * - above GP: PMOS source and cascode under the output PMOS's Vsg
     - fs, 85 C, 1.62 V, low passives, input at 0.15 V
     - VDD - V(GP) = 226 mV; fold 131.9 mV; xsum.xmc1 at -6.1 mV
     - 150 + 73 + 50 = 273 mV
   * - VABP stack: two lvt Vsg below VDD over the sink xbias.xmnabp
     - sf, -40 C, 1.62 V, high passives, input at VDD - 0.15 V
     - V(VABP) = 101 mV fast, 96 mV low power; sink at -6.7 mV
     - 100 mV row and the sink's Vdsat (108 mV) plus 50 mV
   * - under the p pair: V(PS) over the NMOS mirror and the NMOS fold
     - fs, 85 C, 1.62 V, input at 0.15 V
     - V(PS) = 280 mV, V(DP) = 190 mV, mirror Vdsat 172 mV at 30.5 uA
     - V(DP) >= 150 mV (fold row) and >= Vdsat + 50 mV, V(PS) - V(DP)
       near the p pair's Vdsat (about 0.1 V)
   * - class-AB control: VDD - Vsg(out) - Vgs(out)
     - ss and sf, -40 C, 1.62 V
     - 315.0 / 313.7 mV (ss_cold), 326.9 / 332.4 mV (sf, high passives)
     - 300 mV row; nothing may raise Vsg plus Vgs there

Near VSS the output PMOS carries less than at idle, because its drain sits
1.47 V from its source and drain-induced barrier lowering lowers its
threshold: at fs, 85 C, V(GP) rises by 45 mV from idle to the 0.15 V input.
That is why the room above GP is least near VSS, and why no size of the
output PMOS alone can give it back without raising Vsg at -40 C.

4.2 Structure: the PMOS cascodes fold into the NMOS side
--------------------------------------------------------

The second structure sends each PMOS folded branch through its cascode into
the top of a floating element: the input side into PL (the floating
source's copy), the output side into GP (the class-AB control). The
output-side branch therefore needs the fold source, the cascode and their
margins under the output PMOS's Vsg. The third structure takes the PMOS
cascodes out of that room:

- the input-side PMOS cascode xmc1 drains into NL, the NMOS mirror's input
  node, and the output-side cascode xmc2 into GN. Both nodes sit one NMOS
  Vgs above VSS (about 0.5 V), so the cascodes have 0.5 to 0.9 V across
  them;
- the floating nodes PL and GP are fed by PMOS top sources xmt1 and xmt2 at
  the control's current (10 uA fast, 2.5 uA in low power), from the same
  bias line and density as the fold sources. Each is one device between VDD
  and its node;
- the input-side copy of the control is the class-AB PMOS twin alone, at
  twice the twin's width, carrying the whole of xmt1's current from PL into
  NL. It holds PL at V(GP), so the two top sources see the same drain
  voltage. The plan first kept the whole floating pair as the copy; its NMOS
  half went into triode once the mirror below NL was widened (finding R1);
- the NMOS cascodes carry the PMOS folded current and the control's current
  together, so the mirror carries XMC + I_T + I_p: 25 uA per side at idle
  and about 40 uA near VSS at fs, 85 C (15, 10 and 15.5 uA), against 15 and
  30.5 uA today;
- the floating control now carries the top source's current alone, whatever
  the input and the steering copies do. The class-AB twins that followed the
  copies (xsteer.xmtp1, xmtp3, xmtn1, xmtn3) are removed: the copies now
  reach the NMOS side through the cascodes and never pass the control, so
  the control's added current is zero rather than about 0.55 of the p switch
  current (finding S3);
- the signal: the n pair's output-side current reaches GN through xmc2 and
  its input-side current reaches the mirror's input NL through xmc1, so GN
  still sums the difference of both pairs, and GP follows GN through the
  control as in any floating class-AB stage.

Budget above GP at fs, 85 C, 1.62 V with the input at 0.15 V (trial,
schematic of every block): V(GP) sits 248 mV below VDD; the top source xmt2
(pfet_01v8, W/L 40 at L = 2, Vdsat 103 mV) needs 153 mV, so 95 mV is left.
A 50% larger folded-branch current, which the loop work may need (finding
P3), does not reach this room: it flows in the fold sources and cascodes,
which no longer lie above GP. The top sources keep the control's current.

The folding drop D = VDD - V(DN) keeps following a replica: the copy of the
class-AB PMOS twin at node VX and the ratio of resistors of section 2.2. The
room that bounds it is now the fold source's saturation and the row's
150 mV from below (Vdsat + 50 mV is 153 mV at fs, 85 C, and 169 mV with 50%
more current), and the n pair's drains near VDD from above (V(DN) - V(NS)
about 0.35 to 0.41 V at sf, -40 C with the input at VDD - 0.15 V). D is
raised from half of the replica's Vsg to 0.65 of it (0.62 in low power). The
copy at VX keeps its n-well on VDD, because it is outside the translinear
loop and on its source it would lose 51 mV of Vsg at fs, 85 C (finding
R2).

Trial of the structure without resizing (the mirror widened 1.67 times for
its added current): follower error 0.14 to 0.40 mV fast (0.69 to 1.95 mV on
HEAD), phase margin at ss_cold 69.9 deg fast (61.6 deg on HEAD), gain margin
at ss_cold 7.5 dB fast (6.9 dB), VDD - V(GP) at fs, 85 C near VSS 248 mV,
V(GP) - V(GN) unchanged (318 mV at ss_cold), V(VABP) at sf, -40 C 121 mV fast
and 111 mV in low power (the twins' added current is gone). The quiescent
current rises by 20 uA fast and 5 uA in low power.

Structures weighed and rejected, each with its trial:

- A level shift between the control's top node and the output PMOS's gate
  takes its shift out of V(GP) - V(GN) at ss and sf, -40 C, where 15 to
  27 mV are left, or, inside the translinear loop, adds it to the VABP stack.
- A denser output PMOS with a wider output NMOS (same Vsg plus Vgs at
  -40 C): twice the density gave 56 mV more above GP at fs, 85 C but cost
  4 mV of the class-AB room at ss_cold and 2.7 dB of gain margin (the wider
  NMOS's gate capacitance on GN); three times gave 99 mV and 4.1 dB less.
- No output-side PMOS cascode: the follower error rose to 6.5 mV (the two
  fold sources sit at different drain voltages) and the phase margin fell to
  48.7 deg at ss_cold.
- A second fold with its own sinks and top sources on both sides: about
  80 uA more fast and 20 uA in low power.

4.3 VABP replica stack
----------------------

V(VABP) = VDD - Vsg(xmrp1) - Vsg(xmrp2). At sf, -40 C the twin xmrp2 has its
n-well at VDD, 0.77 V above its source, and the body effect costs about
140 mV there (finding P4). Every PMOS twin of the class-AB loop gets its
n-well tied to its own source: the replica's (xbias.xmrp2a/b, well on RP1),
the control's (xout.xmabpa/b, well on GP) and the floating copy's
(xsum.xmfpa/b, well on PL), so that the translinear loop still matches. The
drop's copy at VX is not in the loop and keeps its well on VDD. Budget
at sf, -40 C: V(VABP) about 0.10 + 0.14 = 0.24 V, against the 100 mV row and
the sink's Vdsat (108 mV fast) plus 50 mV. No twin carries added current
any longer (section 4.2). The headroom bench prints the output devices'
current with the input 0.15 V from each rail.

4.4 Room under the p pair near VSS
----------------------------------

At fs, 85 C, 1.62 V with the input at 0.15 V, V(PS) is 0.27 to 0.28 V. The
NMOS folding node DP must hold the fold row (150 mV) and the mirror's Vdsat
plus 50 mV, and the p pair keeps V(PS) - V(DP). The window is about 150 to
165 mV there, so:

- the mirror's Vdsat falls to about 105 mV at its near-VSS current (about
  40 uA fast), part A sized on its own (about 5.6 times its present width at
  L = 4, or shorter, finding R3). The capacitance on NL moves the mirror's
  pole-zero doublet down, so the loop is rerun at fs, 85 C and ss_cold in
  both ranges;
- the NMOS folding drop no longer follows I*R. A margin that tracks the
  mirror's Vdsat cannot hold the fold row at -40 C, where Vdsat is 71 to
  80 mV, and still keep V(DP) near 165 mV at fs, 85 C (finding R4). The drop
  is instead a fixed fraction of an NMOS Vgs, through a ratio of like
  resistors as on the PMOS side: an NMOS copy's Vgs over a res_high_po sets a
  current, a PMOS copy of it feeds the NMOS cascode bias replica over a
  res_high_po. The drop then falls with temperature, least at the fast hot
  corners where the p pair's room is least, and no resistor corner moves it
  (finding S4). As built, the drop follows the output PMOS's Vsg alone
  (section 4.7);
- the cascode bias replica runs at the NMOS cascodes' largest static density,
  near VDD, so that V(DP) holds 150 mV at every plateau (finding R5), and
  every part of the drop's circuit scales by four with RANGE, so that the
  drop holds in low power (finding R6);
- near VSS the p pair may still run in weak triode at the fast lvt PMOS
  corners; it is judged by gm flatness (at most 1.35, kn checked at fs,
  85 C in both ranges), the near-VSS UGB and the follower error.

4.5 Class-AB room
-----------------

The output pair, its replicas and the control's twins keep their sizes, so
V(GP) - V(GN) is unchanged at ss and sf, -40 C, 1.62 V (trial: 318.0 and
316.2 mV at ss_cold, 332.0 and 337.7 mV at sf with high passives). Tying the
twins' wells moves V(VABP) and V(GP) - V(VABP) by the same amount, not GP.

4.6 Crossings and rows
----------------------

``make crossings`` runs every bench of signoff/railbuffer.toml except the
trim, model and wilson benches (loop, follower, step, startup, quiescent,
headroom, pairs, gm, trimrange and ranges) at the four passive crossings and
at fs, 85 C, 1.62 V with low and with high passives and sf, -40 C, 1.62 V with
high passives. The targets there: folding drop at least 150 mV, stacks at
least 100 mV, gm flatness at most 1.35, follower error at most 3 mV, every
device outside the core in saturation by 50 mV, the locked rows met. The
THD on transistors at the five corners is run before and after.

4.7 As built
------------

The sizing kept the structure of sections 4.2 to 4.5 and changed the NMOS
side as follows. This section gives the circuit of commit 1b2ec1d, and its
figures are from ``make crossings`` on that commit (doc/runs.rst, section
17) unless named otherwise. Section 4.8 gives the changes made after it for
the loop margins.

- NMOS mirror: part A W/L 24 at L = 2 um (Vdsat 81 mV in low power at
  ff, 85 C near VSS), part B W/L 48 at L = 1 um, 144 um2 of gate on NL per
  side. The phase margin is at least 66.5 deg fast at every crossing.
- NMOS folding drop: the NMOS cascode bias replica carries 4.4 to 4.6 times
  the VX drop's current, mirrored through a PMOS, plus 1.25 uA from the master,
  over 10 k (41 k in low power). A term from the output NMOS's Vgs was built
  first and raised V(DP) at the kit's fs corner, where the p pair's Vsg is
  least (doc/design_notes.rst, note 37). V(DP) near VSS is 153 to 158 mV at
  fs, 85 C and 168 to 170 mV at ff, 85 C with high passives, and the p pair
  keeps 56 to 57 mV across it at fs, 85 C in low power, 121 to 122 mV
  fast.
- kn is 3.0 (gm_flatness at most 1.349, at fs_hot_highrc in low power), and
  the n switch's diode carries a standing current of 5% of a tail for its
  start-up (note 39).
- The VX range switch shorts the top of its resistor with its source on
  VDD (note 36), which raised the fast-range folding drop at -40 C to 0.41
  to 0.45 V. The trim DAC's side switches are lvt and its steering switches
  twice as wide, for the trim range at ss_cold.

Rooms at the worst case, from the same run: the folding drop 152.9 mV
(fs_hot_lowrc, low power), V(VABP) and VDD - V(VABN) 240.5 mV
(sf_cold_highrc, low power), V(GP) - V(GN) 312.3 mV (ss_cold_lowrc, low
power). At the kit's fs corner, 85 C the class-AB replica diode keeps less
than the 50 mV saturation margin: 38.0 mV in low power and 41.4 mV fast on
xbias.xmrp1a, 46.9 mV fast on its switched rest xbias.xmrp1b
(doc/attempts/headroom_saturation.rst, section 5). Every other device
outside the core keeps 51.7 mV or more at every crossing.

4.8 Changes for the loop margins
--------------------------------

The loop margins over load (doc/loop_budget.rst) changed the folded branches
after commit 1b2ec1d:

- the PMOS sources carry 22.5 uA, 1.5 times their earlier current, at the
  same density, and the NMOS cascodes are 1.3 times as wide;
- the PMOS cascodes are W/L 200 at L = 0.5 um instead of W/L 400 at L = 1 um,
  and their bias replica runs at twice their density, with 25 to 35 mV less
  in its resistors for the replica's larger Vsg;
- the NMOS folding drop's branch carries half its earlier current through
  twice the resistance (18.5 k, 75.5 k in low power), so that iq_low keeps
  its margin, with 0.94 uA from the master;
- a MIM capacitor of about 0.8 pF holds VBCN, and the Miller capacitors are
  about 2.2 pF each.

The rooms at their worst case over the crossings after these changes are
given in doc/runs.rst, section 19.

5 Switch reference pull margin
=============================

The pulling current of each switch reference must stay below the current
that its replica tail can deliver, by several mismatch sigma, or node A
leaves the rail and the switch takes its tail at idle. The pull margin is
1 - I0 / Ik, where I0 is the replica tail's current at idle and Ik its
current once an added pull, swept into VREFP (out of VREFN on the n side),
has drawn node A 0.2 V from its rail. That point lies past the knee of the
replica's output curve at every corner, where node A moves steeply with the
pull.

The margin is measured by the pull_margin bench (benches/pull_margin.py) on
the schematic of gm_steering, with each tail line biased by its own diode at
the tail's design current and the common sources held near idle. Mismatch
runs hold 100 copies of the cell, each drawn apart, so two seeds give 200
samples at each corner and range. Process variation is off. The table below
gives the margin without mismatch, the sigma of the margin over the 200
samples, and their ratio. With the replica, the pulling device and their
mirror at L = 4 um and width ratios of 0.73 (p) and 0.8 (n), the least
ratio was 2.0 (p) and 2.7 (n) at ff, -40 C in low power.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - p margin (%)
     - p sigma (%)
     - p margin / sigma
     - n margin (%)
     - n sigma (%)
     - n margin / sigma
   * - tt
     - fast
     - 13.4
     - 0.94
     - 14.2
     - 21.2
     - 0.87
     - 24.2
   * - ss_cold
     - fast
     - 16.6
     - 1.17
     - 14.2
     - 22.7
     - 1.07
     - 21.3
   * - ss_hot
     - fast
     - 13.8
     - 0.86
     - 16.0
     - 22.2
     - 0.81
     - 27.3
   * - ff_cold
     - fast
     - 12.4
     - 1.10
     - 11.3
     - 19.5
     - 0.99
     - 19.8
   * - ff_hot
     - fast
     - 11.4
     - 0.81
     - 14.1
     - 21.2
     - 0.76
     - 28.0
   * - tt
     - low power
     - 11.8
     - 1.47
     - 8.0
     - 18.4
     - 1.38
     - 13.3
   * - ss_cold
     - low power
     - 14.5
     - 1.80
     - 8.1
     - 20.6
     - 1.66
     - 12.4
   * - ss_hot
     - low power
     - 13.8
     - 1.31
     - 10.5
     - 20.2
     - 1.26
     - 16.0
   * - ff_cold
     - low power
     - 8.9
     - 1.75
     - 5.0
     - 15.7
     - 1.60
     - 9.8
   * - ff_hot
     - low power
     - 12.4
     - 1.26
     - 9.8
     - 18.8
     - 1.20
     - 15.6

The figures were made on the circuit of commit 38fa5da with::

    signoff sim -j 2 benches/recorded.toml pull_margin --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1 --samples 0
    signoff sim -j 2 benches/recorded.toml pull_margin --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1 --samples 2

The least ratio is 5.0, on the p reference at ff, -40 C in low power, where
the pulling device's drain-induced barrier lowering is largest. Row
overlap_mismatch holds the overlap figure over twenty mismatch samples at
that corner as well as at typical.
