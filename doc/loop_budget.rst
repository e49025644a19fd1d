=========================
Loop pole and zero budget
=========================

The follower's loop runs from INN through both input pairs into the folding
nodes, through the cascodes XMC2 and XMNC2 into GN, across the floating
class-AB control into GP, and through the output devices to OUT. The
input-side half of each pair's signal reaches DP2 through the NMOS mirror
(NL). The Miller capacitors XCM1 and XCM2 return OUT to DN2 and DP2, and
their current reaches GN through the same cascodes. Up to the crossover the
loop is the integrator ``gm_in / (s Cm)``, where gm_in is the sum of the two
pairs' per-side gm and Cm the two Miller capacitors together. Above it the
inner loop from OUT through Cm, a cascode, GN and the output NMOS forms a
lightly damped pole pair, which sets the phase crossover f180 and the gain
margin. The class-AB control, the range switches, the cascode gate bias
nodes, the mirror and the tails add poles and zeros around that pair.

The budget holds the fast range with the input at 0.9 V, at tt and at ss_hot
(1.62 V, 85 C), for 10 pF and 22 pF on OUT. It was made on the circuit of
the commit that added it, before two changes to that circuit which section 7
gives (the capacitor XCBCN on VBCN, and the trim DAC's side switches at
W = 2 um instead of 4 um), with the extracted core and the other blocks on
their schematics, by the loop_budget testbench (benches/loop_budget.py, listed in
benches/recorded.toml). The measured margins come from the loop testbench.
Both commands are given below, run from the repository root.

.. code-block:: sh

   signoff sim -j 2 benches/recorded.toml loop_budget --corner tt,ss_hot --samples 0 --at lowpower=0 --at cload=10p,22p
   signoff sim -j 2 signoff/railbuffer.toml loop --corner tt,ss_hot --samples 0 --at lowpower=0 --at cload=10p,22p

Every figure below is in budget.json of the run folders under
build/signoff/recorded.sim.loop_budget/spec/loop_budget/. The loop_budget
testbench runs benches/loop.sp on its own netlist as well, and its UGB, phase
margin, f180 and gain margin equal those of the loop testbench to the digits
printed.

1. Method
=========

One operating point of the whole follower is solved as in benches/loop.sp,
with INN on OUT, the input at 0.9 V and trim code 0. OUT sits at 0.90004 V,
GN at 0.531 V and GP at 1.305 V at tt. Two sets of values are taken from that
point for every node of the loop.

* Device values. Every MOSFET with a terminal on a listed node gives its
  BSIM4 instance parameters: gm, gds, gmbs, the sixteen charge derivatives
  cgg to cbb, the overlap capacitances cgso, cgdo and cgbo, and the junction
  capacitances capbd and capbs, which the kit's model computes from ad, as,
  pd and ps at the bias. These, the wire estimates, the extracted wiring of
  the core and the MIM capacitors are summed on each node with every other
  net at AC ground. TSUM counts as DN2, because the trim DAC's side switch on
  DN2 is on and carries no current at code 0. A device that
  conducts from its netlist source to its drain reports its values the other
  way round, so its terminals are swapped.
* Measured values. Each of 21 nodes is held by a 0 V source in series with
  1 F, which leaves the operating point alone, and INN is joined to OUT
  through 1 MH, so that the two are one node at DC and two in the sweep. An
  AC run with 1 V on each source in turn gives one column of the nodes'
  admittance matrix from 1 kHz to 1 GHz. C and G are read at 1 MHz.

With all 21 nodes left free, the measured matrix gives the loop gain of the
loop testbench within a relative 3e-6 at every frequency (Tian's method with
the break of benches/loop.sp), so the held runs lose nothing. The budget
network keeps 16 nodes with their lumped C and G at 1 MHz and holds VBP,
VABP, VABPS, VABN and VABNS at AC ground. Their couplings to one another
settle inside the bias tree below 1 MHz, which a lumped value cannot follow.
Holding them lowers f180 by at most 0.34 MHz and the gain margin by at most
0.27 dB. The own admittance of every kept node stays within 2.3% of its
lumped value up to 100 MHz, except NS (5.1%) and PS (30%), where gm_steering
has free internal nets.

The closed form merges DN2 and DP2 into one folding node, GN with GNS and GP
with GPS, and loads OUT with INN. Its loop gain is

.. code-block:: text

   T(s) = gm_in (g_c Qo - s Cm Qg) / ((s + 2 pi p1) (Qg (s K + G_d L) + Cm g_c Qo))

   Qg = (G_g + s C_g) (G_p + s C_p) - g_np g_pn
   Qo = gm_on (G_p + s C_p) + gm_op g_pn
   K  = Cm C_L + C_d L,   L = C_L + Cm,   g_c = g_cp + g_cn

with the symbols of section 3. The cubic in the denominator has one real
root, the class-AB pole as the loop moves it, and the pole pair. The
numerator gives one zero in the right half-plane and two in the left.

2. Node capacitance and conductance
===================================

The capacitance and conductance of each node at tt are given below, with
every other node of the list held. C of DN2 and DP2 is given without its
Miller capacitor, and C of OUT without both Miller capacitors and the load.
G of GN, GNS, GP, GPS, NL and NLS includes the range switch between the two
halves of the node, and INN is given with the tails held.

.. list-table::
   :header-rows: 1
   :widths: 10 42 12 12 12 12

   * - Node
     - On the node
     - C devices (fF)
     - C measured (fF)
     - G devices (uS)
     - G measured (uS)
   * - DN2
     - XMS2, XMC2, XMCP2, INP-side n-pair drains, trim switch and TSUM
     - 331.7
     - 342.6
     - 360.5
     - 360.2
   * - DP2
     - XMB2A, XMB2B, XMNC2, INP-side p-pair drains
     - 162.6
     - 163.7
     - 581.2
     - 579.6
   * - GN
     - XMC2, XMNC2, XMABPA/B, XMABNA/B, gate of XMONA, GN switches
     - 175.2
     - 175.0
     - 1063.7
     - 1022.6
   * - GNS
     - gate of XMONB, GN switches
     - 213.9
     - 213.6
     - 893.1
     - 852.3
   * - GP
     - XMT2, XMABPA/B with their well, XMABNA/B, gate of XMOPA, GP switches
     - 176.3
     - 176.2
     - 272.0
     - 268.2
   * - GPS
     - gate of XMOPB, GP switches
     - 137.6
     - 137.3
     - 199.5
     - 195.7
   * - OUT
     - output device drains, wire estimate
     - 125.9
     - 126.1
     - 61.2
     - 61.0
   * - INN
     - INN-side gates of both pairs
     - 146.7
     - 146.7
     - 0.0
     - 0.0
   * - DN1
     - XMS1, XMC1, XMCP1, INN-side n-pair drains
     - 302.9
     - 313.2
     - 360.4
     - 360.1
   * - DP1
     - XMB1A, XMB1B, XMNC1, INN-side p-pair drains
     - 162.7
     - 163.6
     - 580.7
     - 579.1
   * - NL
     - XMC1, XMNC1, XMFPA/B, gates of XMB1A and XMB2A
     - 1091.1
     - 1064.0
     - 788.7
     - 744.2
   * - NLS
     - gates of XMB1B and XMB2B, NL switches
     - 502.3
     - 501.9
     - 758.3
     - 721.0
   * - NS
     - n-pair sources, gm_steering
     - 277.3
     - 282.9
     - 297.7
     - 297.6
   * - PS
     - p-pair sources and well, gm_steering
     - 522.2
     - 550.2
     - 213.6
     - 213.8
   * - VBCP
     - gates of XMC1 and XMC2, bias stack
     - 254.8
     - 259.5
     - 93.0
     - 18.7
   * - VBCN
     - gates of XMNC1 and XMNC2, bias stack
     - 105.7
     - 104.5
     - 130.2
     - 33.3

The same values at ss_hot are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Node
     - C devices (fF)
     - C measured (fF)
     - G devices (uS)
     - G measured (uS)
   * - DN2
     - 362.3
     - 372.7
     - 333.4
     - 333.2
   * - DP2
     - 177.4
     - 178.5
     - 511.9
     - 510.6
   * - GN
     - 183.4
     - 183.2
     - 630.6
     - 618.8
   * - GNS
     - 208.8
     - 208.6
     - 471.9
     - 460.2
   * - GP
     - 187.2
     - 187.1
     - 168.0
     - 166.9
   * - GPS
     - 143.2
     - 143.0
     - 105.9
     - 104.9
   * - OUT
     - 136.9
     - 137.1
     - 55.1
     - 55.0
   * - INN
     - 146.3
     - 146.3
     - 0.0
     - 0.0
   * - DN1
     - 332.4
     - 342.6
     - 333.2
     - 333.0
   * - DP1
     - 177.6
     - 178.5
     - 511.5
     - 510.2
   * - NL
     - 1083.3
     - 1052.7
     - 443.1
     - 424.6
   * - NLS
     - 491.7
     - 491.4
     - 412.7
     - 401.3
   * - NS
     - 293.2
     - 299.4
     - 258.2
     - 258.2
   * - PS
     - 533.0
     - 552.0
     - 194.2
     - 194.4
   * - VBCP
     - 274.3
     - 278.8
     - 76.1
     - 16.1
   * - VBCN
     - 106.6
     - 105.6
     - 105.8
     - 28.7

The device sums agree with the measured values within 3.3% in C and 6.0% in
G, except in three places. PS has gm_steering devices whose other nets are
free in the measurement and at AC ground in the sum (5.1% in C). VBCP and
VBCN are fed by diode stacks whose inner nets are free as well, so their
device G is 3.7 to 5.0 times the measured one. The budget uses the measured
values throughout.

3. Transfers
============

The transfers between the nodes and the merged values of the closed form are
given below for 10 pF. gm_n and gm_p are read from INN to DN1 and DP1 with
the tails held, so each is one pair's whole per-side gm. With 22 pF, C_L is
22.27 pF at tt and 22.28 pF at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Transfer or merged value
     - tt
     - ss_hot
   * - Cm1, XCM1 from OUT to DN2 (pF)
     - 2.198
     - 2.465
   * - Cm2, XCM2 from OUT to DP2 (pF)
     - 2.198
     - 2.465
   * - gm_n, n pair per side (uS)
     - 128.0
     - 110.4
   * - gm_p, p pair per side (uS)
     - 101.4
     - 91.9
   * - g_cp, DN2 to GN through XMC2 (uS)
     - 357.5
     - 330.4
   * - g_cn, DP2 to GN through XMNC2 (uS)
     - 565.1
     - 497.2
   * - g_pn, GN to GP through the class-AB control (uS)
     - 148.4
     - 137.0
   * - g_np, GP to GN through the class-AB control (uS)
     - 72.2
     - 61.6
   * - gm_on, GN to OUT (uS)
     - 1821
     - 1525
   * - gm_op, GP to OUT (uS)
     - 1036
     - 913
   * - C_g, GN with GNS (fF)
     - 390.8
     - 393.7
   * - G_g, GN with GNS (uS)
     - 170.4
     - 158.5
   * - C_p, GP with GPS (fF)
     - 317.2
     - 332.9
   * - G_p, GP with GPS (uS)
     - 72.5
     - 62.0
   * - C_d, DN2 and DP2 without Cm (fF)
     - 506.3
     - 551.3
   * - G_d, DN2 and DP2 (uS)
     - 939.8
     - 843.9
   * - C_L, OUT with the load and INN, without Cm (pF)
     - 10.27
     - 10.28
   * - G_out, OUT (uS)
     - 61.0
     - 55.0
   * - G_m, NL with NLS, DP1 following (uS)
     - 676.9
     - 595.0
   * - C_m, NL with NLS (fF)
     - 1568
     - 1546

Note that GP follows GN with a gain k0 = g_pn / G_p of 2.05 at tt and 2.21 at
ss_hot below the class-AB pole, so the PMOS output device then carries more
than half of the output transconductance. Above that pole GP holds still and
the pair is set by GN and the NMOS output device alone.

4. Poles and zeros
==================

The poles and zeros are given below. Each node's own pole is G / (2 pi C)
with the C and G of section 2, and the closed-form values come from T(s) of
section 1. The core network holds DN2, DP2, GN, GP and OUT with the switches
closed and the mirror and tails ideal, and the budget network holds all 16
nodes.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Pole or zero
     - Formula
     - tt 10 pF
     - tt 22 pF
     - ss_hot 10 pF
     - ss_hot 22 pF
   * - DC loop gain A0 (dB)
     - ``gm_in gm_o0 / (G_g0 G_out)``
     - 82.9
     - 82.9
     - 81.1
     - 81.1
   * - Dominant pole p1 (Hz)
     - ``f_u / A0``
     - 594
     - 594
     - 575
     - 575
   * - Unity-gain frequency f_u (MHz)
     - ``gm_in / (2 pi Cm)``
     - 8.30
     - 8.30
     - 6.53
     - 6.53
   * - Miller path of DN2 (MHz)
     - ``G_DN2 / (2 pi (Cm1 + C_DN2))``
     - 22.6
     - 22.6
     - 18.7
     - 18.7
   * - Miller path of DP2 (MHz)
     - ``G_DP2 / (2 pi (Cm2 + C_DP2))``
     - 39.1
     - 39.1
     - 30.7
     - 30.7
   * - Miller path doublet, core network, pole and zero (MHz)
     -
     - 29.0, 29.5
     - 29.3, 29.5
     - 23.5, 23.8
     - 23.7, 23.8
   * - Class-AB pole with GN held (MHz)
     - ``f_GP = G_p / (2 pi C_p)``
     - 36.4
     - 36.4
     - 29.6
     - 29.6
   * - Class-AB zero (MHz)
     - ``f_GP (1 + k0 gm_op / gm_on)``
     - 78.7
     - 78.7
     - 68.9
     - 68.9
   * - Class-AB pole in the loop (MHz)
     - real root of the cubic
     - 85.5
     - 91.4
     - 75.6
     - 81.1
   * - Pair, closed form (MHz, damping)
     - complex roots of the cubic
     - 92.5, 0.34
     - 61.9, 0.41
     - 79.4, 0.33
     - 53.1, 0.39
   * - Pair, core network (MHz, damping)
     -
     - 93.2, 0.33
     - 61.5, 0.40
     - 80.0, 0.32
     - 52.9, 0.39
   * - Pair, budget network (MHz, damping)
     -
     - 81.3, 0.20
     - 57.0, 0.27
     - 68.3, 0.18
     - 48.0, 0.25
   * - Right half-plane zero (MHz)
     - numerator
     - 148
     - 148
     - 120
     - 120
   * - Left half-plane zeros (MHz)
     - numerator
     - 72.7, 181
     - 72.7, 181
     - 62.5, 151
     - 62.5, 151
   * - Cascode gate VBCP (MHz, share of V(DN2))
     - ``G / (2 pi C)``, ``C(DN2, VBCP) / C``
     - 11.5, 0.12
     - 11.5, 0.12
     - 9.2, 0.15
     - 9.2, 0.15
   * - Cascode gate VBCN (MHz, share of V(DP2))
     - ``G / (2 pi C)``, ``C(DP2, VBCN) / C``
     - 50.7, 0.29
     - 50.7, 0.29
     - 43.2, 0.28
     - 43.2, 0.28
   * - NMOS mirror, zero at about twice (MHz)
     - ``G_m / (2 pi C_m)``
     - 68.7
     - 68.7
     - 61.3
     - 61.3
   * - Tail PS (MHz)
     - ``G / (2 pi C)``
     - 61.9
     - 61.9
     - 56.1
     - 56.1
   * - Tail NS (MHz)
     - ``G / (2 pi C)``
     - 167
     - 167
     - 137
     - 137
   * - Range switch GPS (MHz)
     - ``G / (2 pi C)``
     - 227
     - 227
     - 117
     - 117
   * - Range switch GNS (MHz)
     - ``G / (2 pi C)``
     - 635
     - 635
     - 351
     - 351
   * - Input side DN1 and DP1 (MHz)
     - ``G / (2 pi C)``
     - 183, 564
     - 183, 564
     - 155, 455
     - 155, 455

In the first row gm_o0 = gm_on + k0 gm_op, and G_g0 is G_g less k0 g_np and
less the cascodes' output conductance, which the folding nodes boost. G_g0
is 1.06 uS at tt and 1.15 uS at ss_hot. The closed form puts the pair within
1% and its damping within 0.02 of the core network. The two Miller paths
differ in time constant, which leaves a doublet near 29 MHz at tt that
cancels within 0.5 MHz. The nearest right half-plane zeros of the budget
network form a complex pair at 176 MHz at tt and 160 MHz at ss_hot.

The cascode gate nodes matter because their bias stacks hold them with only
18.7 uS (VBCP) and 33.3 uS (VBCN) at tt. Above their poles DN2 and DP2 pull 12% and
29% of their swing onto them through the Cgs of both cascodes, which lowers
the cascode transfer into GN at the pair and its damping with it. The GPS
switch measures 5.1 kohm at tt and 9.5 kohm at ss_hot against the 137 fF to
143 fF of XMOPB's gate, so its pole lies at 227 MHz and 117 MHz.

5. Margins
==========

The margins that the budget predicts are given below with those of the loop
testbench. The loop gain at the pair is read at the pair of the closed form
for that row, and at the pair of the budget network for the budget network
and the testbench. It lies close to the level of the flat stretch of the
loop gain between the crossover and the pair.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 12 12 12 14

   * - Case
     - Source
     - UGB (MHz)
     - PM (deg)
     - f180 (MHz)
     - Gain margin (dB)
     - Loop gain at the pair (dB)
   * - tt, 10 pF
     - closed form
     - 8.23
     - 86.9
     - 92.3
     - 14.4
     - -14.4
   * - tt, 10 pF
     - budget network
     - 8.38
     - 84.2
     - 63.4
     - 10.7
     - -11.7
   * - tt, 10 pF
     - loop testbench
     - 8.38
     - 84.1
     - 64.4
     - 11.1
     - -12.2
   * - tt, 22 pF
     - closed form
     - 8.15
     - 84.5
     - 63.0
     - 14.3
     - -14.0
   * - tt, 22 pF
     - budget network
     - 8.46
     - 81.6
     - 47.0
     - 8.9
     - -10.6
   * - tt, 22 pF
     - loop testbench
     - 8.45
     - 81.5
     - 47.6
     - 9.3
     - -10.9
   * - ss_hot, 10 pF
     - closed form
     - 6.46
     - 87.3
     - 79.2
     - 14.7
     - -14.7
   * - ss_hot, 10 pF
     - budget network
     - 6.56
     - 85.0
     - 54.5
     - 10.3
     - -10.5
   * - ss_hot, 10 pF
     - loop testbench
     - 6.56
     - 84.9
     - 55.3
     - 11.0
     - -11.6
   * - ss_hot, 22 pF
     - closed form
     - 6.40
     - 85.2
     - 54.1
     - 14.6
     - -14.4
   * - ss_hot, 22 pF
     - budget network
     - 6.62
     - 82.9
     - 40.5
     - 8.6
     - -9.8
   * - ss_hot, 22 pF
     - loop testbench
     - 6.61
     - 82.8
     - 40.9
     - 9.2
     - -10.4

The differences from the loop testbench are given below, prediction less
measurement.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 16 16 14

   * - Case
     - Source
     - UGB (%)
     - PM (deg)
     - f180 (MHz)
     - Gain margin (dB)
   * - tt, 10 pF
     - closed form
     - -1.7
     - +2.8
     - +27.9
     - +3.25
   * - tt, 10 pF
     - budget network
     - +0.09
     - +0.06
     - -0.93
     - -0.41
   * - tt, 22 pF
     - closed form
     - -3.6
     - +3.0
     - +15.4
     - +4.96
   * - tt, 22 pF
     - budget network
     - +0.08
     - +0.13
     - -0.63
     - -0.46
   * - ss_hot, 10 pF
     - closed form
     - -1.5
     - +2.3
     - +23.9
     - +3.74
   * - ss_hot, 10 pF
     - budget network
     - +0.04
     - +0.06
     - -0.72
     - -0.68
   * - ss_hot, 22 pF
     - closed form
     - -3.2
     - +2.4
     - +13.2
     - +5.45
   * - ss_hot, 22 pF
     - budget network
     - +0.02
     - +0.11
     - -0.41
     - -0.59

The budget network predicts the UGB within 0.1% and the phase margin within
0.13 deg. It puts f180 1.0% to 1.4% low and the gain margin 0.41 to 0.68 dB
low, so it errs on the safe side. Of that margin error, 0.23 to 0.27 dB comes
from holding the five bias nodes at AC ground and the rest from the lumped
values, mostly those of PS. The closed form, like the core network, leaves
out the range switches, the cascode gate nodes and the input side, so it puts
f180 32% (22 pF) to 43% (10 pF) high and the gain margin 3.2 to 5.5 dB high.

The budget network was also built up from the core network, adding nodes in
the order below. The table gives f180 and the gain margin of each step.

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 10 9 10 9 10 9

   * - Network
     - tt 10 pF f180 (MHz)
     - GM (dB)
     - tt 22 pF f180 (MHz)
     - GM (dB)
     - ss_hot 10 pF f180 (MHz)
     - GM (dB)
     - ss_hot 22 pF f180 (MHz)
     - GM (dB)
   * - core
     - 91.6
     - 14.2
     - 61.8
     - 13.9
     - 78.8
     - 14.3
     - 53.2
     - 14.1
   * - with the range switches GNS and GPS
     - 89.4
     - 13.2
     - 60.5
     - 13.2
     - 75.6
     - 12.9
     - 51.3
     - 13.0
   * - with VBCN
     - 83.1
     - 11.1
     - 57.0
     - 11.3
     - 70.4
     - 10.8
     - 48.4
     - 11.1
   * - with VBCP
     - 81.1
     - 10.9
     - 55.6
     - 11.0
     - 68.3
     - 10.4
     - 46.9
     - 10.6
   * - with the input side (budget network)
     - 63.4
     - 10.7
     - 47.0
     - 8.9
     - 54.5
     - 10.3
     - 40.5
     - 8.6
   * - loop testbench
     - 64.4
     - 11.1
     - 47.6
     - 9.3
     - 55.3
     - 11.0
     - 40.9
     - 9.2

The gain margin follows the level of the flat stretch between the crossover
and the pair, gm_in (Cm + C_d) / (Cm g_c), where g_c is the cascodes' gm,
and how far below the pair f180 falls. It does not follow the pair's
damping: from 10 to 22 pF the damping rises and the gain margin falls. In
the closed form the gain margin changes by -1.6 dB for 20% more gm_in,
+1.3 to +1.5 dB for 20% more g_c, -1.8 dB for 30% less gm of the output
NMOS and -1.3 dB for 100 fF more on GN, while 1.5 times Cm gives only
+0.8 dB and takes the UGB at ss_hot to 4.3 MHz. VBCN takes 1.9 to 2.1 dB
of it and the range switches 0.7 to 1.5 dB, while VBCP takes 0.3 to 0.4 dB.
The input side, with the mirror and PS poles at 56 MHz to 69 MHz, lowers f180
by 6.5 to 17.7 MHz. It costs at most 0.14 dB with 10 pF, where f180 moves
along the flat stretch of the loop gain, and 2.0 to 2.1 dB with 22 pF, where
the pair lies near those poles.

6. Limits
=========

* The loop testbench's sweep starts at 1 kHz, above the dominant pole, so its
  DC gain and dominant pole are read from one pole through the 1 kHz point.
  This gives 82.8 dB and 598 Hz at tt and 80.9 dB and 581 Hz at ss_hot,
  against 82.9 dB and 594 Hz, and 81.1 dB and 575 Hz, from the closed form.
* GP carries the n-well of XMABPA and XMABPB, whose capacitance to the
  substrate is in no device model, and output_stage has no layout. The
  wiring of summing_stage and output_stage is their wire estimates only.
* The budget covers the input at 0.9 V. The least gain margin of the loop
  testbench, 10.4 dB at ss_hot with the input at 0.15 V, lies outside it, as
  do the low-power range and mismatch.
* The device sums give no usable G for VBCP and VBCN (section 2). VBP, VABP,
  VABPS, VABN and VABNS are held at AC ground and have no entry in the
  budget.

7. Circuit as built
===================

Two changes were made after the budget. The replica that holds VBCN has a
MIM capacitor of about 0.8 pF to VSS, because section 5 found that VBCN took
about 2 dB of the gain margin. The trim DAC's side switches are W = 2 um
instead of 4 um, which changes no node of the budget by more than a few fF
on DN2. The loop testbench gives the margins below on the final circuit, from
the sign-off run of commit e4ddf5c (doc/runs.rst, section 19).

.. list-table::
   :header-rows: 1

   * - Case
     - UGB (MHz)
     - PM (deg)
     - f180 (MHz)
     - GM (dB)
   * - tt, 10 pF
     - 8.36
     - 83.9
     - 69.6
     - 13.0
   * - tt, 22 pF
     - 8.44
     - 81.2
     - 50.0
     - 11.1
   * - ss_hot, 10 pF
     - 6.55
     - 84.8
     - 59.8
     - 12.7
   * - ss_hot, 22 pF
     - 6.61
     - 82.5
     - 43.1
     - 11.0

The capacitor raised the gain margin at 0.9 V by 1.9 dB at tt and 1.7 dB at
ss_hot with 10 pF, and by 1.8 dB at both with 22 pF, as the budget gave.
