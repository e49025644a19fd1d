===============================
Wilson mirror output resistance
===============================

1. Mirror and testbench
=======================

Every bias current of the buffer is rooted on the improved Wilson mirror of
cells/wilson_mirror.spice. The 10 uA reference enters the diode M1 at IREF,
M4 sits under M1 and is driven by the sense diode M3, and the output device M2
sits on M3 and delivers IOUT to the PMOS master of the bias tree. Each device
is four nfet_01v8_lvt units of W = 6 um and L = 3 um. In the low-power range
RANGE turns off three units of M2 and of M3, so IOUT falls to 2.5 uA while M1
and M4 keep the whole reference. The device names follow section 2.2 of
"Wilson current mirror: raising output impedance with negative feedback, a
classic analog IC design", and its section 2.3 gives the hand formula
Rout = gm3*ro2*ro3.

The testbench benches/wilson_sweep.sp holds three copies of the mirror on one
swept output. Each copy takes 10 uA from a current source with 2 pF and a
resistor of 1, 10 or 100 Mohm across it. 10 Mohm is the source impedance of
every buffer bench. The output is swept in 10 mV steps from 0.1 V below the
compliance edge Vgs(M3) + Vdsat(M2) to 50 mV below VDD. The output resistance
is the inverse slope of the output current, and gm3*ro2*ro3 is taken from the
operating point at every step, summed over the units that conduct. Note that
the resistor adds (VDD - V(IREF))/Rs to the reference, about 0.7 uA with
1 Mohm.

2. Results
==========

Every figure of this section comes from one run, ``make plots JOBS=3`` on
commit c36a457 on 2026-12-25, whose Wilson step is
``signoff sim -j 3 benches/recorded.toml wilson_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1``.
The circuits are those of commit e7e9655, and the mirror is its schematic.
Values at the compliance edge are read from the table of every step that the
run prints in its log.

The resistances at tt (1.8 V, 27 C) at the centre of the compliance range,
1.19 V, are given below. The ratio is the formula over the simulated
resistance.

.. list-table::
   :header-rows: 1

   * - Source impedance
     - Rout fast (Mohm)
     - gm3*ro2*ro3 fast (Mohm)
     - Ratio fast
     - Rout low power (Mohm)
     - gm3*ro2*ro3 low power (Mohm)
     - Ratio low power
   * - 1 Mohm
     - 86.7
     - 151.3
     - 1.746
     - 346.4
     - 605.2
     - 1.747
   * - 10 Mohm
     - 167.8
     - 156.9
     - 0.935
     - 669.6
     - 627.5
     - 0.937
   * - 100 Mohm
     - 185.3
     - 157.5
     - 0.850
     - 739.7
     - 629.9
     - 0.851

The low-power range has four times the resistance of the fast range, and its
ratios differ from those of the fast range by at most 0.002 at every corner.
The next table therefore gives the fast range alone, with the ratio at the
centre of the compliance range and its largest value while M2 is saturated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre (V)
     - Rout at 10 Mohm (Mohm)
     - 1 Mohm, centre
     - 1 Mohm, largest
     - 10 Mohm, centre
     - 10 Mohm, largest
     - 100 Mohm, centre
     - 100 Mohm, largest
   * - tt
     - 1.19
     - 167.8
     - 1.746
     - 1.931
     - 0.935
     - 1.046
     - 0.850
     - 0.949
   * - ss_cold
     - 1.12
     - 133.3
     - 1.599
     - 1.802
     - 0.916
     - 1.023
     - 0.845
     - 0.943
   * - ss_hot
     - 1.10
     - 192.6
     - 1.891
     - 2.078
     - 0.950
     - 1.032
     - 0.851
     - 0.924
   * - ff_cold
     - 1.27
     - 136.2
     - 1.570
     - 1.902
     - 0.915
     - 1.255
     - 0.845
     - 1.186
   * - ff_hot
     - 1.08
     - 189.2
     - 1.853
     - 2.028
     - 0.945
     - 1.043
     - 0.850
     - 0.936

The figure below shows both resistances over V(IOUT) at tt in the fast range.
It was drawn by doc/plot_wilson_rout.py from the tt run of the same command.

.. image:: wilson_rout.png

3. Where the formula holds
==========================

The mirror's loop closes through node X (IREF). A rise of the output current
lifts V(Y) by io/gm3, M4 then draws gm4/gm3 of it from X, and the drop at X
pulls the gate of M2 down. The impedance at X is the source impedance Rs of
the reference in parallel with the M1-M4 branch seen from X, which is
(1 + gmb1/gm1)*ro4 because M1's body effect moves X 1 + gmb1/gm1 times as far
as Z. The output resistance is then approximately as follows.

::

    Rout = ro2*(1 + (gm2*gm4/gm3)*(Rs || (1 + gmb1/gm1)*ro4) + (gm2 + gmb2)/gm3)

The hand formula keeps only the leading term of this expression, with Rs
infinite and without M1's body effect, since gm4*ro4 equals gm3*ro3 in both
ranges (M3 and M4 run at the same current density and nearly the same Vds). The testbench prints the full
expression at the centre of the range (figures loop_1m_mohm, loop_mohm and
loop_100m_mohm), and it lies 0.7 to 1.1% above the simulated slope at every
corner, in both ranges and at every source impedance. The deviations below
are therefore those terms, together with one effect that neither expression
holds.

The formula overstates the output resistance in three cases:

- Low source impedance. The slopes at 1 and 100 Mohm put the branch impedance
  (1 + gmb1/gm1)*ro4 at 1.0 to 1.3 Mohm across the corners. A 1 Mohm source
  then roughly halves the loop gain, and the formula overstates by a factor of
  1.57 to 1.89 at the centre of the range and up to 2.08 at its edge (ss_hot).
- Near the compliance edge. As M2 approaches Vdsat its gm falls, and the loop
  gain falls with gm2 while the formula keeps gm3. The ratio rises by 0.1 to
  0.2 towards the edge at every source impedance. At 10 Mohm it turns from 5
  to 8.5% low at the centre to 2 to 5% high at the edge. Both resistances
  collapse there. At 0.1 V above the edge, the least margin of row
  headroom_wilson, the 10 Mohm slope is 61.4 to 79.3 Mohm across the corners
  (figure rout_margin_mohm) against 133 to 193 Mohm at the centre, with a
  ratio of 0.92 to 0.96.
- High drain voltage at ff_cold. At 1.98 V the slope falls above about 1.6 V
  while the formula keeps rising, and the ratio reaches 1.26 at 10 Mohm and
  1.19 at 100 Mohm at 1.93 V. Impact ionization in M2 drives current from IOUT
  into the substrate without passing M3, so the loop cannot correct it, and
  gds does not include it. At the top of the sweep it carries 26.6% of the
  output conductance at ff_cold (figure substrate_share_top), 4.6% at tt and
  at most 0.5% at the other corners. Without that share the ratio at ff_cold
  would be 1.255 x (1 - 0.266) = 0.92, its value at the centre.

Elsewhere the formula understates the output resistance. With 10 Mohm it is 5
to 8.5% low across the middle of the range, and with 100 Mohm about 15% low,
because the source impedance no longer lowers the loop gain and M1's body
effect raises the branch impedance above ro4. Within the buffer the mirror
output sits at VDD less the Vsg of the PMOS master, with the 10 Mohm reference
of the benches. The sign-off run given in the README
(``signoff run signoff/railbuffer.toml`` on commit 72e24f8 on 2026-12-25)
holds it at least 156.6 mV above the compliance edge (row headroom_wilson,
ss_cold, fast range), where the resistance lies between the figures at the
margin and at the centre given above.
