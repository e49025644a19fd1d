============
Design notes
============

Each entry is a failure met while sizing the first transistor cut, with its
cause and its fix. Figures come from `signoff sim` runs of the benches named,
or from hand-run operating points of the whole buffer with the kit's corner
models.

1. Overlap of the input pairs
=============================

The pairs bench gave 85% for the p tail at ss_cold, against the 90% row. The
p tail was a pfet_01v8_lvt at L = 1 um, and its current fell by 15% between
0.96 V of Vsd (input at 0.15 V) and 0.34 V (input at mid-supply). Headroom was
not the cause, the tail's output resistance was. Both tails went to L = 4 um,
and the overlap is now 94 to 98% at all four corners.

2. Follower error near the rails
================================

The follower bench gave 2.8 mV at ss_hot with the input at 0.15 V, close to the
3 mV limit. The left PMOS cascode saw its drain at V(PL) = 0.56 V and the right
one at V(GP) = 1.39 V, and at L = 0.5 um their DIBL moved the folding nodes
apart by 35 mV, which shows up as a systematic offset through the PMOS sources.
The cascodes went to L = 1 um, and the NMOS mirror was resized so that V(NL)
sits near V(GN), which brings V(PL) near V(GP). The error is now below 1 mV at
every corner.

3. Output quiescent current
===========================

With output devices twenty times the replica diodes the output stage drew
160 uA instead of 100 uA at tt. The output devices run at 0.9 V of Vds and the
diodes at their Vgs, and DIBL at L = 0.35 um adds the difference. The replica
ratio is now ten, for 87 uA at tt.

4. PMOS cascode in triode at tt and ff
======================================

The headroom bench showed the output-side PMOS cascode 20 to 113 mV short of
saturation at tt, ss_hot and ff_cold. The pfet_01v8_lvt output device at
L = 0.35 um needs only 0.33 V of Vsg at tt, so V(GP) sat 0.07 V below the folding
node. The output PMOS and its replica diode went to L = 0.5 um, which raises
that Vsg to 0.5 V at tt.

5. Class-AB replica stack at ss_cold
====================================

With the class-AB PMOS at L = 0.5 um as well, the VABP replica stack left its
NMOS sink 1 mV out of saturation at ss_cold. The class-AB PMOS, its replica and
the floating source's PMOS stay at L = 0.35 um, and the sink now has 110 mV.

6. Folding-node headroom at 85 C and near VSS
=============================================

With the input at 0.15 V the n pair is off, the PMOS cascodes carry 15 uA, and
at ss_hot they kept only 7 mV over Vdsat; in low power the output-side cascode
kept 0.4 mV, because V(GP) rises as the output device's current falls. The
folding-node drop went from 0.22 V to 0.19 V in the fast range and 0.15 V in
low power (the switched resistor is 3.2 times, not four times, the fast one),
the PMOS sources doubled to W/L 30 to keep their own margin, the cascodes went
to W/L 100, and the NMOS mirror to W/L 10. The least margin is now 54 mV.

7. Trim master built as one merged device
=========================================

The first trim master was one nfet_01v8 of W = 16 um, L = 8 um, nf = 16, while
the DAC units are W = 1 um, L = 16 um. The units then carried half the intended
current, and the first trim step measured 0.32 mV for a 90 nA design. With a
master of sixteen separate units the step doubled to 0.67 mV, so that the trim
command rejected every record against its 0.39 mV design step. The master is
now sixteen repeated unit instances, the master current was cut to 1 uA
(about 63 nA a unit), and the design step is 0.44 mV, the typical value that
the trimrange bench measures (13.7 mV over 31 steps).

8. Step settling window
=======================

The step post script first closed each edge's window at the next input edge's
50% point. A 10 ns input edge moves the output before the input reaches 50%,
so every record read as unsettled. The window now closes where the input leaves
its plateau, and a test with real input edges covers it.

9. Loop-gain probe orientation
==============================

The first loop deck placed the series source as ``vi out x`` with the current
source feeding node x, which is the source's negative terminal. Tian's formula
assumes the current source feeds the positive terminal, and on the behavioural
loop of tests/cases/tian_loop.sp that arrangement gave a loop gain wrong by a
factor of about 5e5. The deck now reads ``vi x out``, the arrangement that the
test checks against the analytic loop gain.

10. Output-stage burst during the supply ramp
=============================================

In the startup bench the output-side currents swing in a burst while the
supply ramps through about 1.2 V to 1.46 V in the low-power range at ss_cold.
The powerup bench (benches/powerup.sp) runs the same ramp at a 2 ns step, and
can stop the supply at a chosen level. In that run the current through both
output devices, the lesser of the two drain currents, reaches 95.5 uA at
1.43 V, against 11.8 uA once settled. It stays above twice its final value
from 1.30 V to 1.44 V, ends in a ring of 16.7 MHz, and the output follows the
input within 1 mV from 1.49 V on (9.22 us). The startup bench's 40 ns step
ceiling cannot resolve that ring. It shows the output PMOS current as an
irregular swing between 5.7 uA and 16.4 uA up to 9.5 us, which dies out by
10 us.

No loop oscillates. The burst is a crowbar current of the output stage, which
has its bias before the summing stage has any current. The VABN replica stack
and the class-AB NMOS are lvt devices, VABN passes 1.0 V at 1.15 V, and the
class-AB NMOS then ties GP to GN. The summing-stage PMOS sources and their
VBP diode are regular-threshold devices and reach 10% of their current only at
1.31 V. Until then nothing pulls GP up or GN down, so both output gates sit
together near mid-supply and the current through both output devices grows
with VDD. The output is driven to 1.21 V while INP is at 0.62 V. The VABP
replica stack has no room below 1.53 V (VABP stays under 0.1 V), so the
class-AB PMOS cannot set the output current either. Once the sources
conduct, the loop slews OUT back through the Miller capacitors, and the
through current peaks just before the NMOS cascode takes GN down.

The ring is the follower's own lightly damped mode. The cascoded Miller
capacitors close an inner loop from OUT through Cm, the folding node and its
cascode to the output gate. Where Cm is a short against the cascode's source
resistance, that loop holds two integrators, the output gate's capacitance and
the load. Its pole pair then sits near
``sqrt(gm_cascode gm_out / (C_gate CL))``, and the loop bench's phase
crossover follows the load as that predicts: 17.2, 14.3 and 10.4 MHz with
10, 15 and 30 pF at ss_cold in low power. The ring at 1.43 V to 1.49 V lies
between the crossovers at 1.42 V and 1.62 V (14.4 MHz and 17.2 MHz). With the
supply held at 1.2, 1.3, 1.38, 1.42 or 1.46 V the same burst and ring occur
and decay, and the output device current then varies by less than 1 nA over
the last 2 us. At 1.3, 1.42 and 1.46 V the loop has 76 to 79 deg of phase
margin and 5.1 to 6.1 dB of gain margin in low power.

The powerup figures at every corner are given below. The last column is the
supply from which the output stays within 1 mV of the input. At ss_hot in the
fast range the through current never exceeds its settled value by more than
3%, and no ring is seen.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Through current peak (uA)
     - VDD at the peak (V)
     - Through current settled (uA)
     - Ring (MHz)
     - Output follows from (V)
   * - tt
     - fast
     - 73.8
     - 1.13
     - 56.7
     - 29.7
     - 1.21
   * - tt
     - low power
     - 86.3
     - 1.20
     - 16.6
     - 12.6
     - 1.30
   * - ss_cold
     - fast
     - 43.6
     - 1.33
     - 32.9
     - 33.1
     - 1.49
   * - ss_cold
     - low power
     - 95.5
     - 1.43
     - 11.8
     - 16.7
     - 1.49
   * - ss_hot
     - fast
     - 55.5
     - 1.62
     - 54.1
     - none
     - 1.14
   * - ss_hot
     - low power
     - 61.5
     - 1.11
     - 15.8
     - 11.3
     - 1.21
   * - ff_cold
     - fast
     - 126.4
     - 1.24
     - 59.4
     - 38.0
     - 1.29
   * - ff_cold
     - low power
     - 123.4
     - 1.28
     - 17.5
     - 14.0
     - 1.41
   * - ff_hot
     - fast
     - 121.0
     - 0.99
     - 60.8
     - 23.7
     - 1.07
   * - ff_hot
     - low power
     - 84.2
     - 0.98
     - 18.6
     - 9.7
     - 1.09

The circuit is not changed for the burst. It occurs only below 1.62 V, the
output follows the input from 1.49 V at the latest, it stays between the
rails, and every startup row is met, at 1.13 us or less in the fast range and
3.23 us or less in low power. Note that OUT runs up to 0.59 V above INP during
the ramp, so the ADC must take no conversion before the supply is up. The burst would shrink if the summing sources came up with the output
stage, or if the output gates were held apart until the summing stage
conducts.

The mode that rings is present at the corners' own supplies. The loop bench
gives the gain margin at the phase crossover as shown below, and the
specification sets no limit on it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase crossover fast (MHz)
     - Gain margin fast (dB)
     - Phase crossover low power (MHz)
     - Gain margin low power (dB)
   * - tt
     - 49.0
     - 5.8
     - 17.6
     - 7.4
   * - ss_cold
     - 47.2
     - 5.4
     - 17.2
     - 6.9
   * - ss_hot
     - 42.8
     - 6.2
     - 15.1
     - 7.9
   * - ff_cold
     - 58.5
     - 5.7
     - 21.3
     - 7.1
   * - ff_hot
     - 42.2
     - 6.4
     - 15.3
     - 9.1

These figures were made on commit e902f7e on 2026-12-25, from the repository
root, with the commands below. The fourth was run at 1.3, 1.42 and 1.46 V, each
with the common mode at half the supply.

.. code-block:: sh

   signoff sim benches/recorded.toml powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1
   signoff sim benches/recorded.toml powerup --corner ss_cold --at lowpower=1 --at hold=1.2,1.3,1.38,1.42,1.46
   signoff sim signoff/railbuffer.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1
   signoff sim signoff/railbuffer.toml loop --corner ss_cold --at lowpower=0,1 --at vdd=1.42 --at vcm=0.71
   signoff sim signoff/railbuffer.toml loop --corner ss_cold --at lowpower=0,1 --at cload=15p,30p
   signoff sim signoff/railbuffer.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1

doc/powerup_burst.png shows the ss_cold low-power run of
``signoff sim benches/recorded.toml powerup --corner ss_cold --at lowpower=1``
on the same commit and date. It was drawn by
``build/venv/bin/python doc/plot_powerup.py RAW doc/powerup_burst.png``, with
RAW the run's build/signoff/recorded.sim.powerup/spec/powerup/ss_cold_lowpower_1.0/powerup.raw.

.. image:: powerup_burst.png

On the final circuit, with every class-AB device split by RANGE (note 12),
``signoff sim benches/recorded.toml powerup --corner ss_cold --at lowpower=1``
on commit 24642de on 2026-12-25 gives a through-current peak of 52.7 uA at
1.42 V against 16.7 uA settled, above twice its final value from 1.37 V to
1.46 V, a ring of 8.4 MHz, and OUT up to 0.20 V above INP. The output follows
the input from 10.1 us, where the supply reaches 1.62 V. The plot above is of
the earlier commit.

11. Bias copies far from their diode's voltage
==============================================

The ranges bench runs the fast range and then low power on one sample and
reads every branch by name. On the first circuit the copies sat 26 to 85% above
design and fell by only 2.5 to 3.4 with RANGE. The PMOS master was an lvt
device at L = 0.5 um whose copies' drains sit up to 1 V from the diode's
voltage. The PMOS master and its copies went to L = 4 um (W = 32 um for each
5 uA), and the NMOS line to L = 4 um (W = 8 um for each 5 uA). A trim-master
copy of 1 uA built as five units in series copied 7% low, so it is one device
of a fifth of the unit's width. Every mirrored copy is now within 7.7% of
design and falls by 3.69 to 4.02 with RANGE (ranges bench at the five corners,
commit e9d066b, 2026-12-25).

12. Class-AB quiescent current against RANGE
============================================

With the mirrors mended the output stage still fell by only 2.7 to 3.3 with
RANGE. Its two translinear loops compare lvt devices whose drains sit at
different voltages, the output devices at half the supply and the replica
diodes at their own Vgs. A DC run of single devices at tt gave the following
rise in current from 0.5 V to 0.9 V of Vds, at a gate voltage that puts each in
weak inversion and then in moderate inversion.

.. list-table::
   :header-rows: 1

   * - Device
     - Weak inversion
     - Moderate inversion
   * - pfet_01v8_lvt, L = 0.5 um
     - 41%
     - 24%
   * - pfet_01v8_lvt, L = 2 um
     - 9%
     - 5%
   * - nfet_01v8_lvt, L = 0.5 um
     - 16%
     - 13%

Low power moves every loop device from moderate into weak inversion, so the
DIBL error changes with RANGE and the ratio cannot be sized away. Output
devices at L = 1 um reached a ratio of only 3.5 and let the output stage fall
to 41 uA at ss_cold. Class-AB devices at L = 1 um or 2 um left no room under the
VABP replica stack at ss_cold. Replica diodes whose drains were shifted by a
source follower reached 3.4 to 3.5. Every device of both loops (output devices,
class-AB pair, floating source and replica stacks) is now split into a quarter
that always conducts and three quarters that RANGE turns off through
transmission gates on their gates. Each device then keeps its density and its
Vgs in both ranges, the DIBL error is the same in both, and the quiescent
current falls by 3.92 to 4.12 at the five corners.

V(GN) then stays put in low power, while the summing stage's NMOS mirror, at a
quarter of its current, lowered V(NL) and left the floating current source
47 mV across it. The mirror is split the same way. Its quarter that stays on
in low power carries the mirror's whole mismatch there, and at a quarter of
the area it moved the untrimmed offset between ranges by -2.10 to +3.27 mV
over the 20 samples (trim_split bench). That quarter is drawn at L = 4 um with
3.2 times a quarter's area, which brings the shift to -1.58 to +2.08 mV
(trim_split bench, commit 72e24f8, 2026-12-25).

13. Class-AB gap at ss_cold
===========================

With the output stage at 98 uA at tt the gap V(GP) - V(GN) at ss_cold was
287 to 291 mV, below the 300 mV of headroom_class_ab. The replica diodes were
widened for 88 uA at tt (66 uA at ss_cold), which leaves 310 mV. The output
stage therefore runs 12% under the 100 uA of the current budget.

14. Folding-node drop with either passive corner
================================================

The folding nodes sit I*R below their rail, and R is a res_high_po that moves
by 14% each way between the passive corners, apart from the transistors. With
37 k fast and 118 k in low power the drop was 128 mV at ss_cold with low
passives and 124 mV at ff_hot in low power. The resistors are now 40 k and
153 k. With the input near a rail one pair is off and the cascodes carry
15 uA instead of 10 uA, so their Vgs rises and the drop shrinks by about
13 mV. The cascode bias replicas now run at the cascodes' density for 15 uA,
so that the drop is I*R at that plateau and a little more at idle. The least
drop is then 159 mV, at ss, -40 C, 1.62 V with low passives in low power
(``make crossings``, doc/runs.rst, section 8).

A drop made of I*R follows the resistor and not the transistors. It is 1.5
times larger at ff, 85 C with high passives than at ss, -40 C with low
passives, where the p pair near VSS and the PMOS cascodes near VSS need it
small. That crossing misses the follower-error row in low power (section 8 of
doc/runs.rst), and a drop that tracks the transistors' Vgs, for example from a
current made as a Vgs over a res_high_po, is the fix for a later revision.

15. Saturation margin at ff, 85 C and 1.62 V
============================================

At ff_hot the p pair near VSS and the PMOS cascodes above GP are short of the
50 mV margin (-8 mV fast, -34 mV low power). Four attempts and the analysis
are kept in doc/attempts/headroom_saturation.rst, and the row stays in the
pending list. The follower error there is 0.57 mV fast and 0.16 mV in low
power, against 3 mV.

16. Trim step across range and temperature
==========================================

With the trim master a copy of the bias tree, the code found in the fast range
left up to 1.35 mV in low power, against the 0.4 mV held in the fast range.
The trim_split bench (benches/recorded.toml) measures each mismatch sample at
codes 0, +31 and -31 in both ranges and at -40, 27 and 85 C, and splits the
low-power error into two parts. The first is the shift of the untrimmed offset
from the fast range to low power. The second is the held code times the change
of the trim step between ranges.

Both parts counted. The DAC unit current fell by 3.72 with RANGE at tt (ranges
bench) while the pairs' gm fell by 3.39 (hand-run operating point), because
the p pair runs in moderate inversion, at a gm/Id of 17.7 /V fast and 21 /V in
low power. The low-power step was therefore 8 to 11% smaller, and the held code
added up to 0.45 mV. The shift of the untrimmed offset is larger, -0.50 to
+1.01 mV with a sigma of 0.38 mV. It grows with the offset itself, since a line
fit gives the low-power offset as 1.11 times the fast one and the shift has a
correlation of 0.81 with the fast offset. It comes from mismatch whose
input-referred size depends on the range, and no trim step removes it. A
linear estimate from the same figures leaves 1.0 mV on the worst sample with a
step that tracks exactly, and 0.44 mV with the best fixed low-power to fast
step ratio (1.12).

The trim current now comes from the trim_master cell. A replica of the input p
pair (pfet_01v8_lvt, W = 40 um, L = 0.7 um, half the pair's W/L at half its
current) has its own 5 uA tail copy. Its gates are held apart by the 1 uA
TDROP copy through four res_high_po segments of about 27 kohm, and an lvt
switch shorts three of them in the fast range. The drop is 26.4 mV fast and
27.3 mV in low power at tt, the difference being the TDROP copy's own range
ratio of 3.84. The difference current of the replica flows into the sixteen
VTRIM diodes, and the lesser current is mirrored back off VTRIM. That mirror is
made of W = 1 um, L = 16 um fingers like the diodes, so that the replica's two
drains sit within 20 mV of each other at every corner. A first mirror of
W = 4 um, L = 8 um left them 66 mV apart, and the replica's output conductance
then added 0.34 uA that does not follow gm. The cell is instanced last in
railbuffer, so every other device keeps its mismatch draw for each seed and the
same 20 parts are compared below.

The replica follows the p pair alone, whose gm falls by 18% from -40 C to 85 C
while the pairs' sum falls by 22%, and the drop follows the res_high_po corner.
The typical step was raised to 0.34 mV, so that the least trim range, at
ff_cold, is 9.06 mV. The trim bench's design step is 0.34 mV accordingly.

The figures before and after are given below, on the schematic, with trim
figures over the 20 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Copy of the bias tree
     - Replica pair
   * - Offset after trim, fast range, worst
     - 0.149 mV
     - 0.172 mV
   * - Offset after trim, low power, held code, worst
     - 1.350 mV
     - 0.647 mV
   * - Offset after trim, 0.15 V and VDD - 0.15 V, worst
     - 5.55 mV and 3.32 mV
     - 6.15 mV and 3.22 mV
   * - Drift of the trimmed offset to -40 C and 85 C, worst
     - 0.531 mV
     - 0.404 mV
   * - Untrimmed offset, low power less fast
     - -0.50 to +1.01 mV
     - -0.50 to +1.01 mV
   * - Held code times the change of step, worst
     - 0.448 mV
     - 0.212 mV
   * - Trim step, low power over fast
     - 0.889 to 0.924
     - 0.972 to 1.053
   * - Trim step at -40 C and 85 C against 27 C, fast range
     - -12.2 to -11.0% and +11.4 to +12.2%
     - -7.9 to -5.2% and +8.1 to +10.4%
   * - Trim step at 27 C, fast range
     - 0.284 to 0.307 mV
     - 0.279 to 0.390 mV
   * - Trim range, lesser side, least of five corners, fast and low power
     - 8.14 mV and 7.33 mV (ss_cold)
     - 9.16 mV and 9.06 mV (ff_cold)
   * - Quiescent current at tt, fast and low power
     - 235.2 uA and 76.3 uA
     - 240.5 uA and 77.7 uA
   * - Start-up, slowest branch, five corners
     - 3.13 us (ss_cold, low power)
     - 1.80 us (ss_cold, low power)
   * - Phase margin at tt, fast and low power
     - 80.0 deg and 82.3 deg
     - 80.0 deg and 82.3 deg

The least saturation margin of the trim master's devices, read from the
headroom runs' raw files, is 121 mV (tail XMRPT, ss_cold, fast range). The
replica pair keeps at least 142 mV (ff_hot, low power). The low-power offset
after trim still exceeds 0.4 mV on 5 of the 20 samples. The three worst (0.647,
0.600 and 0.573 mV) are the samples whose untrimmed offset shifts most between
ranges (+1.01, -0.46 and +0.55 mV).

The figures on the right were made on commit 6a8eff0 on 2026-12-25, from the
repository root, with the commands below. Those on the left were made on
commit b18bf92 on the same date with the same commands, trim_split excepted,
which ran on the circuit of b18bf92 with the bench of 6a8eff0 and without
trim_master in its cell list.

.. code-block:: sh

   signoff sim signoff/railbuffer.toml trim --corner tt
   signoff sim benches/recorded.toml trim_split --corner tt
   signoff sim signoff/railbuffer.toml trimrange --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1
   signoff sim signoff/railbuffer.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1
   signoff sim signoff/railbuffer.toml quiescent loop --corner tt --at lowpower=0,1
   signoff sim signoff/railbuffer.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1

On the final circuit, where every class-AB device and the NMOS mirror keep
their density in both ranges (notes 12 and 13), ``signoff run
signoff/railbuffer.toml`` on commit 72e24f8 on 2026-12-25 gives 0.168 mV after
trim in the fast range, 2.20 mV worst in low power with the held code,
7.18 mV and 3.59 mV worst near VSS and VDD, and 0.331 mV of drift. The
trim_split bench on the same commit puts the untrimmed shift between ranges at
-1.58 to +2.08 mV and the held code times the change of step within 0.14 mV.
The shift comes from the quarter of the NMOS mirror that carries the mirror's
whole mismatch in low power, so the low-power figure is set by that mismatch
and not by the trim unit. The gm-tracking unit is built and kept, because it
holds the step across range and temperature. The low-power offset after trim
is a reported row and is not within 0.4 mV on every sample.

17. Open-loop sweeps through the offset
=======================================

The first model testbench found the quiescent gate voltages by sweeping the
input through its offset three times, in 200 points each, every sweep
narrower than the last, with the output held. Each point of those sweeps,
and of every DC sweep of the held blocks, went through gmin stepping under
the simulator settings of the sign-off configuration, so one run took
5 minutes. The input is now servoed from the output current in a single
operating point. The servo's 1 kohm of transresistance leaves the offset
over 1 kohm in the held output (23 nA at tt, checked below 1 uA at every
run), which moves the gates by less than 0.1 mV. The common-mode and output
sweeps use 30 mV and 50 mV steps, and a run of the model testbench takes
about 50 s.

18. Pair gm at the far rail
===========================

At ff_hot the p pair's gm falls again below 0.3 V as its drains run out of
room, and in low power it is still 60% on at VDD = 1.62 V. A logistic fitted
over the whole sweep then failed, and the first check (off below 20% of the
peak at the far end) refused the run. The turn-on is now fitted only on the
side of the peak that holds the edge, and a pair must fall to 90% of its peak
or less within the sweep. Both cases are kept in tests/test_model.py.

19. Model phase margin
======================

The first model lumped GP and GN into one gate node and sent the whole of
each pair's signal through its output-side folding node. The model now holds
both gates, coupled by the floating class-AB control, and sends half of each
pair's signal through the input side and the NMOS mirror, whose pole a test
current into DN1 or DP1 puts at about 21 MHz at tt in the fast range. That
brought the low-power bandwidth errors under 0.5% and the worst, ss_cold in
the fast range, from 5.43% to 5.23% (5.04% once the output capacitance
was read with the right sign, note 21). The phase margin is still 8 to 14
degrees above the transistors' and the -180 degree frequency higher, so a
mode of the circuit near 40 to 60 MHz is still missing from the model. The
difference is recorded beside the transistors' figures at every run, and
phase margin is not a model row.

20. Model offset read with the output at the centre
===================================================

The first model took its offset against common mode from the input stage's
current into the held gates, with the output held at 0.9 V. At ff_hot in the
fast range that curve reads -0.92 mV at 0.3 V and -0.13 mV at 1.5 V, while
the transistor follower gives -0.56 mV and -0.26 mV there, so the model's THD
was -66.3 dBc against -71.9 dBc on transistors. The output's level is the one
thing that differs between the two runs, so the output stage feeds back into
the input stage's balance, which a run with the output fixed at 0.9 V cannot
see. The follower run is ``signoff sim benches/recorded.toml follower_sweep
--corner ff_hot --at lowpower=0`` on commit 3d938ca. The follower's static error
curve alone gives -72.0 dBc at that corner, so the THD at 1 kHz is set by the
static error. The offset is now read with the input servoed and the output
held at the common mode, swept from 0.15 V to VDD - 0.15 V, and fitted by the
two pairs' offsets and a cubic in common mode. The model then gives
-71.3 dBc at ff_hot.

21. Output capacitance of the model
===================================

The model testbench read the output stage's own capacitance from the current
of the held output's AC source with the sign of a current into the circuit,
so it came out at -6.06 pF less the Miller capacitors and was held at zero.
The sign is now that of the source's current, which gives 0.165 pF at tt in
the fast range. Every capacitance that the model holds at zero is now printed
with the value read (the floating control's own capacitance and the p-side
folding node, both slightly negative at 10 MHz).

22. Copies into the folding nodes collapsed the class-AB output
===============================================================

The first steering cell fed copies of both switch currents into all four
folding nodes. Near a rail the copies also flowed through the floating
class-AB control, whose added current squeezed GP and GN together, and the
output current near the rails collapsed; the copies through the PMOS
cascodes also raised V(DN) and closed the room above GP (follower error
10.4 mV at ff_hot with copies of 2.5). The cell now copies only the p switch
current, 1.5 times into each PMOS folding node, and passes half of each copy
through each class-AB replica twin, so the control's current stays at its
design value. The near-VSS copies were dropped (doc/input_stage.rst,
section 1.4).

23. Steering diodes at picoamperes
==================================

With both switches off, each steering diode carried only the switch's
leakage, a few pA, and after the supply ramp it took milliseconds to reach
its final state, which the start-up bench read as a branch that never
settles. A standing current from the tail's own line through each diode
keeps every mirror out of cutoff. At 1% of a tail the copy diode still took
23.6 us in low power at ss, -40 C with the reference arriving 5 us late
(its gate carries the gates of the copies and twins); at 3% the slowest case
settled in 11.9 us on the schematic and in 10.9 us in the sign-off run of
commit 4f049a7 (doc/runs.rst, section 12).

24. Switch reference on a cliff
===============================

Each switch reference pulled a quarter-size replica of its tail toward
triode with 0.9 of its current, taken from the other tail's line. Once the
pulling current exceeds the replica's saturated current, node A jumps to the
far side and the switch conducts at mid-supply. At ff, -40 C in low power
the two lines differ by 7%: VREFN rose to 1.04 V and the n switch took 2.2 of
2.6 uA at VDD/2, an overlap of 18%, which no row saw because the locked
overlap row reads only the fast range. The pulling device now sits on the
replica's own line through a 1:1 mirror, at a width ratio that leaves at
least 11% to the cliff after drain-induced barrier lowering, and the rows
overlap_low and overlap_mismatch hold the figure in low power and under
mismatch.

25. Steered current short by the reference's share
==================================================

With the reference moved off the cliff, a switch that carries the whole tail
holds it at the replica's share, 0.78 to 0.89 of its saturated current, so
the steered current fell and gm_flatness rose to 1.50 at ff_hot (the p pair
near VSS had less current than planned). The steering ratio kn was raised
from 1.8 through 2.0 and 2.2 to 2.4, which gave 1.37, 1.34 and 1.31 there.

26. NMOS mirror split against the floating source
=================================================

The NMOS mirror of the summing stage was resplit to give the p side more
room near VSS at ff_hot, with widths of 16 um and 11 um for the parts kept
and turned off in low power. That split left the floating class-AB source
7 mV short of saturation at ss, -40 C in low power, so part A stays at
W/L 3 (L = 4). Part B, on in the fast range only, was widened from W/L 6.5
to 8.5 when kn rose to 2.4, which had left the mirror 50.2 mV in saturation
at tt and 6.4 mV at ff_hot near VSS (61.5 mV and 15.8 mV after).

27. AC currents of devices in ngspice
=====================================

The first gm bench read the pairs' small-signal currents as @m[id] in an AC
analysis. ngspice gives the operating-point value there, not the AC current,
so the bench read no gm at all. The gm bench now keeps the follower closed at
DC, drives 1 V AC inside the loop and reads the open-loop gain at 100 kHz,
which lies on the Miller integrator's slope and so is proportional to the
input gm.

28. Phase margin at the crossing of slow transistors with low capacitors
========================================================================

The PMOS summing sources and cascodes were doubled in width for the room
above GP, and the copies of the p switch current add their drains to the
same nodes, so the PMOS folding nodes carry about twice the capacitance of
the first product cut. Their pole falls with it. At the five locked corners
the phase margin stays at 61.4 deg or more, but at ss, -40 C with low
passives, where the low capacitors raise the UGB to 16 MHz, it fell from
61.2 deg to 50.5 deg on the schematic (doc/runs.rst, section 13). Cascodes
of W/L 200 again, with their bias replica at W = 65 um to keep the density,
gave 57.7 deg there on the schematic, but the saturation margin at ff_hot
fell to 1.6 mV in the fast range and the folding drop at ff_hot_highrc to
149.96 mV, so the W/L 400 cascodes stay. The miss stands with the crossing
misses in signoff/pending, for the compensation work that holds the loop
margins.

29. Bench faults found on the way
=================================

The ranges bench counted the PMOS cascode bias branch as a Wilson-fed copy
of 5 uA, while that branch now carries 1.25 times the output PMOS's Vsg over
a resistor; current_accuracy read 49.9% at ff_cold. The branch is now printed
only, like the trim unit, and the tails in that bench are taken by the same
balance as in the pairs bench, switches and copies included.

The first start-up bench took its idle state from an operating point. An
operating point that is not stable would then stand as idle and the end
state would be compared with it. The idle state is now a transient from the
operating point with every source at its final value, as in the quiescent
bench, run before the ramp on the same mismatch sample; at tt and ss, -40 C
it gives the quiescent bench's supply current to the digits printed
(246.84 uA and 220.49 uA fast, 70.906 uA and 64.412 uA in low power on the
schematic).

30. Planted strap fault against a resistance check
==================================================

The first planted fault drew a 2 um metal1 stub past one XMN1 strap's via.
Once the strap check measured each strip's path as a resistance, the stub
read 0.066 mohm, a mesh effect, because a dead end carries no current and
costs nothing in matching. A via landed 2 um past the track with a metal2
return could not be drawn either, since every compared strap of the redrawn
core has another net's track within 0.8 um outward and the return shorted
DP1 to DP2. The fault now runs one XMNT source strap 2 um past its VSS track
and back beside itself, in the tail's 4.29 um strip pitch, and lands its via
0.6 um to the side. DRC and LVS pass it and the row reads 2409 mohm.

31. Strap check losing nets and strips
======================================

Net names read back empty once the KLayout extractor that made them was
released, so the names are now stored when each strip is probed. A sign
error in a test left one strap floating, and its finger dropped out of its
device without a word. The check now fails when a finger on a matched gate
has sides that belong to no matched device. The known-answer test of a
4 um strap came out 1.2% below Rsheet L/W, because current spreads over
each cut and the hand formula counts from the cut centres. The test uses a
20 um strap, where the mesh lies 0.17% below the formula.

32. Couplings left after the redraw
===================================

After the tails were turned toward their pairs, NS to IBN and PS to IBP
still read 3.6 fF. On a lone generated tail unit each NS drain strip couples
0.82 fF to its own IBN gate, so about 3.3 fF lies inside the two tail units
and no routing removes it. About 28 fF of PS is the p pair's n-well tied to
it (231 um2). INN and INP both climb to the p pair, so DN1 to INN reads
2.31 fF against 2.19 fF for DN2 to INP, while the drain totals agree within
0.04 fF.

33. PMOS cascodes under GP at the kit's fs corner
=================================================

At fs, 85 C, 1.62 V with the input at 0.15 V the output PMOS's Vsg was
226 mV, 45 mV less than at idle because its drain sits 1.47 V from its
source and its threshold falls with drain-induced barrier lowering. The
fold source and the PMOS cascode needed 273 mV under it, and xsum.xmc1 ran
at -6.1 mV. A denser output PMOS with a wider output NMOS (same Vsg plus Vgs
at -40 C) gave 56 mV more at twice the density but took 2.7 dB of gain
margin at ss_cold, from the NMOS's gate capacitance on GN. Dropping the
output-side cascode left the two fold sources at different drain voltages
and a 6.5 mV follower error. The PMOS cascodes now drain into NL and GN, and
top sources feed PL and GP.

34. Input-side copy in triode below a wide mirror
=================================================

The first trial of the new structure kept the whole floating pair as the
input-side copy and added NMOS sinks at NL and GN for the control's
current. The mirror then carried less and sat lower, NL fell below GN, and
the copy's NMOS twin took all of the top source's current in triode
(-39 mV at fs, 85 C in low power). The sinks also raised V(DP), since the
NMOS cascodes ran below their replica's density, and gm flatness went from
1.35 to 1.54 at ff_hot_highrc. The sinks were dropped, and the copy is the
PMOS twin alone at twice its width, which holds PL at V(GP) for any NL.

35. NMOS mirror at its old size under the third structure
=========================================================

Once the PMOS cascodes drained into NL and GN, the NMOS mirror carried the
PMOS folded current and the top source's current together, about 40 uA per
side near VSS at fs, 85 C in the fast range, against 30.5 uA before. Even
widened 2.4 times over its old size (part A W/L 3, part B W/L 8.5) it kept
111 to 118 mV of Vdsat there (finding R3 of the review of the room plan),
and V(DP) could not hold both the fold row and the p pair's room. Part A was
sized on its own for the low-power current and part B at twice part A's W/L
for the fast range (summing_stage, NMOS mirror).

36. VX range switch in series at -40 C
======================================

The switch that shorts the 300 k part of the VX drop resistor sat between
VXM and VX, at about 1.2 V with its n-well on VDD. At ss, -40 C its
threshold with body effect left it at 35 k in the fast range, so the VX
current was only three times its low-power value. The NMOS cascode bias
branch that follows that current then broke row range_ratio at 17.3% at
ss_cold. The switch now shorts the resistor's top part with its source on
VDD, and range_ratio reads 5.8 to 7.2% at the five corners. The fast-range
folding drop at -40 C rose with it by about a third, to 0.41 to 0.45 V, and
the trim DAC's steering switches, standard PMOS in wells on VDD with TSUM
about 1.13 V, stopped conducting at ss, -40 C: trim_range fell to 4.1 mV.
The side switches are now lvt, which holds TSUM near DN, and the steering
switches twice as wide, which gives 9.8 mV at ss_cold. Lvt steering
switches were tried first and leaked from the dumped drains into TSUM,
moving the untrimmed offset by -1.4 mV fast and -5.2 mV in low power at
fs, 85 C. Steering switches four times as wide, with the side switches then
at W = 4 um, held 10.1 mV at ss_cold and 7.0 mV at the kit's sf corner,
-40 C, but about 10 nA in the side switch was then still settling 49 us
after a late reference at ff_cold, and the start-up row failed. Note 43 later found the same reading with steering
switches twice as wide and side switches at W = 4 um, and none at W = 2 um.
Steering switches four times as wide with side switches at W = 2 um were
not tried.

37. NMOS folding drop from the output NMOS's Vgs
================================================

The first NMOS folding drop of the third structure summed a term from the
output NMOS's Vgs and a term from the output PMOS's Vsg. At fs, 85 C the
NMOS term is largest, while the p pair's Vsg, an lvt PMOS's, is least, so
V(DP) sat 5 mV higher there than at ff, 85 C, where the p pair has more
room. With the input at 0.15 V the p pair then kept 54 mV across it in low
power, and gm_flatness read 1.38 with low passives and 1.40 with high
passives at fs, 85 C in low power. A lower kn (2.6) made it worse (1.41),
since the 0.15 V end fell further than the peak at 0.35 V. Doubling part A
of the mirror and lowering V(DP) by 14 mV met gm_flatness (1.32) but left the
fold row at 144 mV at ff_hot. Halving and quartering the NMOS term gave 1.37.
With the NMOS term removed and the PMOS term raised from 2 to 4.1 times the
VX current by width, V(DP) is 15 mV lower at fs, 85 C than at ff, 85 C, the fold row
holds 152.9 mV at its least crossing and gm_flatness 1.349 at fs_hot_highrc
in low power (doc/runs.rst, section 17).

38. Pair hand-over past the input range
=======================================

At fs, 85 C in low power the p pair keeps more than 90% of its tail up to
VDD - 0.15 V: its Vsg there is about 0.12 V, so the common source reaches
VDD before the switch takes the tail. The pairs bench's hand-over measure
found no crossing and the run failed. The bench's last ramp now runs on to
VDD, and the hand-over reads 1.48 V there.

39. Steering diode at its standing current after a late reference
=================================================================

With kn at 3.0 the n switch's diode and its copy into PS hold 320 um2 of
gate on SWN, and at the standing current of 3% of a tail that node took
19.2 us to settle in low power at ss_cold when the reference arrived late,
against the start-up row's 20 us. Shorter devices (L = 0.5) settled there
but left another branch settling for 49 us at ff_cold. SWN now carries 5%,
and the same case settles in 13.1 us.

40. Loop gain flat before the pole pair
=======================================

With the Miller capacitors at 1.5 pF the loop gain fell through crossover,
then stayed flat at -5 to -7 dB from about 30 to 60 MHz before a lightly
damped pole pair near 60 MHz took the phase through -180 deg. The gain
margin at 10 pF was 5.5 to 7.8 dB in the fast range at the five corners,
least at ss_hot with the input at 0.15 V. The PMOS cascodes, W/L 400 at
L = 1 for the room above GP that the third structure no longer needs, put
their gate capacitance on DN2, the node that the Miller capacitor drives.
At W/L 200 and L = 0.5 the low-power range reached 10.2 dB and the fast
range 7.7 dB. The PMOS sources at 1.5 times their current raised the fast
range to 9.1 dB, and Miller capacitors of 1.5 times the area to 10.4 dB.
A 2 k resistor in series with each Miller capacitor, tried on the way,
took the fast range's gain margin down to -0.3 to 8.0 dB.

41. Quiescent current of the larger folded branches
===================================================

The PMOS sources at 1.5 times their current added 15 uA in the fast range
and 3.75 uA in low power, and iq_low read 94.6 uA at ff_cold against its
100 uA limit, with about 7 uA more over the mismatch samples at tt. The
NMOS folding drop's branch, whose two legs carried 13 to 23 uA each in the
fast range, was halved with its resistors doubled, so V(DP) keeps its level, and iq_low is
back to 88.2 uA at ff_cold. The master's share into that branch could not
be halved as well: a W = 4 um copy read 14% high and broke current_accuracy,
so it is 3/16 of a unit at W = 6 um.

42. Cascode gate bias in the Miller path
========================================

The loop budget (doc/loop_budget.rst) showed that the NMOS cascodes' gate
line VBCN, held by its replica with about 33 uS once the NMOS drop's branch
was halved, took about 2 dB of the gain margin at tt: DP2 swings with the
Miller current, and the cascode's gate capacitance pulls VBCN along. A MIM
capacitor of about 0.8 pF from VBCN to VSS raised the least gain margin at
10 pF from 10.4 to 11.6 dB and at 22 pF from 9.2 to 11.0 dB.

43. Side switch current in the start-up record
==============================================

With the lvt side switches of the trim DAC at W = 4 um, the drain current of
the on side switch in the start-up record fell from 45 nA to 12 nA over
40 us after a late reference at ff_cold, while the device's own drain
current read about 2 pA, and TSUM crept up from 41 uV below DN2 over that
time. The start-up
bench counts every current above 10 nA, so startup_iref_late read 48.8 us.
The cause was not found. At W = 2 um the current stays under the floor, the
row reads 9.9 us at its worst corner, and the trim range at ss_cold is
9.9 mV.

44. A trim code for each range
==============================

The shift of the untrimmed offset between the ranges (note 16) is mismatch
that no common code can follow, and on the current circuit the fast
range's code held in low power left 4.53 mV on the worst of the 20 samples.
The trim register holds one code for each range, so the procedure is now run
in each range and the low-power range gets its own code. That code leaves
0.183 mV at worst, against 0.149 mV in the fast range, and differs from the
fast code on 19 of the 20 samples (doc/runs.rst, section 20). Each range
costs 64 readings at test.

45. Model input gm without the constant-gm steering
===================================================

The model plots of the datasheet runs (make model-plots on commit c0a1435,
doc/runs.rst, section 23) show the model's input gm against common mode at
tt rising to 1.44 times the transistors' at 0.15 V in the fast range and
1.24 times in low power, with a largest over least gm of 1.51 and 1.39
against 1.09 and 1.19 on the transistors. The cause is the model's
structure: each pair's gm is its logistic turn-on times its plateau, a form
written before the constant-gm stage was built, and the current switches and
steering mirrors of gm_steering, which hold the sum of the pairs' gm nearly
flat on the transistors, have no term in it. The model is scaled to the
transistors at 0.9 V, where its bandwidth row is taken, so no row fails. Not
fixed yet: it stands in signoff/pending as model_gm_steering.
