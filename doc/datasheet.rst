=================================
certrim_railbuffer datasheet
=================================

1. Description
==============

certrim_railbuffer is a rail-to-rail input and output class-AB buffer on
SKY130 for a sensor interface chip. In unity gain it drives the chip's ADC
input or an analog test pin of 10 pF with a unity-gain bandwidth of at least
5 MHz, from a 1.62 V to 1.98 V supply over -40 C to 85 C. A RANGE pin divides
every bias current by four for a low-power range with at least 1 MHz. A
6-bit sign-magnitude current DAC trims the offset, and the production trim
procedure comes with the IP as Python. An improved Wilson feedback mirror
takes the 10 uA reference and roots the whole bias tree.

The IP is analog only. RANGE and TRIM5 to TRIM0 are static levels from the
chip's trim register, so the block holds no clocked logic (section 11).

2. Ports
========

The ports of the top cell railbuffer (cells/railbuffer.spice) are listed
below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Kind
     - Function and levels
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     -
   * - INP
     - analog in
     - non-inverting input, 0 to VDD
   * - INN
     - analog in
     - inverting input, tied to OUT in unity gain
   * - OUT
     - analog out
     - drives 10 pF
   * - IREF
     - current in
     - 10 uA sunk by the Wilson mirror. Every testbench feeds it from a
       source of 10 Mohm with 2 pF across it, and with 1 Mohm the mirror's
       output resistance falls to about half (section 8). The pin sits at least
       364.4 mV below VDD over the five corners (row
       headroom_reference_pin, ss_cold), so a PMOS reference source has at
       least that much room.
   * - RANGE
     - static in
     - 1 (VDD) selects the low-power range, 0 (VSS) the fast range. CMOS
       levels, gate load only, inverted inside bias_distribution.
   * - TRIM5
     - static in
     - trim sign, 1 subtracts. CMOS levels, gate load only.
   * - TRIM4 to TRIM0
     - static in
     - trim magnitude, TRIM0 the LSB. CMOS levels, gate load only.

The offset is V(OUT) - V(INP) in unity gain. With TRIM5 = 0 a code adds
code x LSB to it, with TRIM5 = 1 it subtracts, and code 0 injects no current.
The static pins draw no DC current, and every testbench drives them through
10 kohm.

3. Block diagram
================

Each block is one hand-written ngspice subcircuit in cells/. The signal
path and the bias tree are shown below.

::

   IREF ─► wilson_mirror ─► bias_distribution ──┬──► input_pairs ──► summing_stage ──► output_stage ──► OUT
             ▲ RANGE          ▲ RANGE           ├──► summing_stage       ▲    ▲              │
                                                ├──► output_stage        │    └── trim_dac ◄─┼── TRIM5..0
                                                └──► trim_dac         INP, INN   Cm1, Cm2 ◄──┘

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Contents
   * - wilson_mirror
     - improved four-transistor nfet_01v8_lvt Wilson mirror, M2 and M3
       switched from four units to one by RANGE
   * - bias_distribution
     - pfet_01v8_lvt master, NMOS line, source and cascode bias, class-AB
       replica stacks, trim line and the core references IBN and IBP
   * - input_pairs
     - nfet_01v8_lvt and pfet_01v8_lvt pairs in weak inversion, L = 4 um
       tail mirrors, the p pair in its own n-well tied to its common source
       (the drawn core, section 10)
   * - summing_stage
     - folded cascode with PMOS sources, PMOS and NMOS cascodes, NMOS
       mirror and floating current source
   * - output_stage
     - floating class-AB control, lvt output devices, cascoded Miller
       capacitors of about 2.2 pF each from OUT to the folding nodes DN2 and DP2
   * - trim_dac
     - 31 unit sinks in 16-8-4-2-1 groups, sign steering into DN1 or DN2,
       off bits dumped to VDD
   * - trim_master
     - replica of the p pair unbalanced by a res_high_po drop, which sets
       the trim unit so that the LSB follows the pairs' gm

4. Conditions
=============

Every figure of this datasheet is simulated in ngspice with the kit's device
models. The buffer runs in unity gain (INN tied to OUT) into 10 pF, its
input is fed through 1 kohm with 10 ns edges, IREF comes from 10 uA with
10 Mohm and 2 pF across it, supplied from the testbench's own VDD so that the
reference counts in the supply current, and the trim code is 0 unless a table
says otherwise. The corners are listed below. The slow corners carry high
resistor and capacitor corners and the fast corners low ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.62
     - 85
     - low

Each figure names its source, as follows:

- extracted core: the input core input_pairs extracted from its layout with
  capacitance, every other block its schematic with junction areas and
  estimated wire loads;
- schematic: every block its schematic;
- model: the Verilog-A model of section 9, with parameters from block runs at
  the same corner and range.

The runs behind the figures are listed below. Each was made from the
repository root on 2026-12-26, on the work tree of commit c0a1435, whose
circuits, benches and configurations are those that this datasheet
describes. The tables of sections 5, 6.5, 7 and 9.3 are generated from these
runs by doc/datasheet_tables.py (``make datasheet-tables``), and the table of
section 7.5 by doc/load_sweep_table.py.

.. list-table::
   :header-rows: 1
   :widths: 8 52 14 26

   * - Run
     - Command
     - Commit
     - Holds
   * - S1
     - ``make signoff`` (``signoff run`` on signoff/input_pairs.toml and
       signoff/railbuffer.toml, both ending SIGNOFF PASS)
     - c0a1435
     - every row of sections 5, 6.5, 9.3 and 10
   * - R1
     - ``make recorded-figures JOBS=8`` and ``make thd-transistors JOBS=8``
     - c0a1435
     - sections 7.1 to 7.4
   * - R2
     - ``make plots JOBS=8``
     - c0a1435
     - section 8 and the plots of section 5
   * - R3
     - ``make model-plots JOBS=8``
     - c0a1435
     - the model plots of section 9
   * - R4
     - ``make load-sweep JOBS=8``
     - c0a1435
     - section 7.5

5. Electrical characteristics
=============================

.. include:: datasheet_results.rst

The loop gain and phase of the follower at 0.9 V and 10 pF are shown below in
both ranges at tt and at ff_hot (extracted core, run R2, drawn by
doc/plot_loop_gain.py). The least phase margins, at ss_cold in the fast range
and ff_cold in low power, lie within 0.7 deg of ff_hot's.

.. image:: loop_gain.png

The follower error against the input from 0.15 V to VDD - 0.15 V is shown
below in both ranges at tt and at ff_hot, the corner of largest error
(extracted core, run R2, drawn by doc/plot_follower_error.py).

.. image:: follower_error.png

The branch currents of the main blocks during the 10 us supply ramp are shown
below at tt in both ranges, each against its final value (extracted core,
run R2, drawn by doc/plot_branch_currents.py). The plot is cut off at 1.6
times the final value. Before VDD reaches 1.62 V the p tail, the n tail and
the output stage burst above that, near 6.4 us in the fast range and from 6.2
to 8.4 us in low power, where the output stage reaches 3.7 and 5.7 times its
final current. doc/design_notes.rst, note 10, describes the output stage's
burst on an earlier circuit.

.. image:: branch_currents.png

6. Trim procedure
=================

6.1 Code format
---------------

The code is sign and magnitude on six static pins. TRIM5 = 0 adds
magnitude x LSB to the offset, TRIM5 = 1 subtracts it, and magnitude 0 with
either sign injects no current, so the 64 codes give 63 distinct levels from
-31 to +31. The trim master sets the unit current to follow the pairs' gm,
so that a held code keeps its correction over temperature (the drift row of
section 6.5). The design LSB is 0.34 mV at tt in the fast range, and the same
value is used in the low-power range, where the unit follows the pairs' gm
as well.

The chip's trim register holds one code for each range and drives TRIM5 to
TRIM0 with the code of the range that RANGE selects. The offset moves between
the ranges with the mismatch of the low-power branches, so each range is
trimmed with a code of its own.

6.2 Measurement
---------------

The part is powered at its nominal supply at 27 C, in unity gain with INP at
0.9 V. Two procedures are run in one insertion, each over the 64 codes, as
listed below.

.. list-table::
   :header-rows: 1

   * - Procedure
     - RANGE
     - Code written
   * - Fast-range code
     - 0
     - register code for the fast range
   * - Low-power code
     - 1
     - register code for the low-power range

For each code the code is applied and the offset V(OUT) - V(INP) is read once
the output has settled. The two procedures may run in either order. A code
step moves the offset by at most 31 LSB (about 11 mV), a small step against
the 1 V step that section 5 shows settled to 1 mV within 0.31 us in the fast
range and within 1.2 us in low power, so a reading taken some tens of
microseconds after the code is applied is a DC reading in both ranges. The
procedure (railbuffer/trim.py) is written against one function that returns
the offset for a range and a code, so the same code runs against ngspice in
CI and against a tester.

6.3 Choice of the code
----------------------

The record of 64 readings of each range is checked and reduced on its own as
follows:

1. The readings at +0 and -0 are merged into one point. The record is
   rejected if they differ by more than 0.1 LSB.
2. A line is fitted to the offset against the signed code. The record is
   rejected if the fitted step has the wrong sign or lies more than 50% from
   the design LSB, if any code lies more than 2 LSB from the line, or if any
   code is missing or any reading is not a finite number. A fold-back of
   less than one LSB at a binary carry passes.
3. The code of least absolute offset is chosen, the smaller magnitude on a
   tie, and written to the trim register for that range.

A rejected record in either range means that the measurement cannot be
trusted. No code is then written for either range, and the part is measured
again or scrapped by the test program. A range whose chosen code is +31 or
-31 with an offset above 0.4 mV is reported out of range, a verdict apart
from a rejected record, because the trim is then at its end and the offset
still misses the limit.

6.4 Test time
-------------

The buffer settles in microseconds after a code step, so the time a part
takes is set by the tester's DC measurement. The readings of each procedure
are given below, with the time at 1 ms a reading as an example.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Codes measured
     - Codes written
     - Time at 1 ms a reading
   * - Fast-range code
     - 64
     - 1
     - 64 ms
   * - Low-power code
     - 64
     - 1
     - 64 ms
   * - Both, one insertion
     - 128
     - 2
     - 128 ms

Both procedures run at one supply and one temperature, and the codes found
at 27 C are held over temperature, so no second insertion is needed.

6.5 Trimmed offset
------------------

The trim testbench (benches/trim.py) runs both procedures on 20 fixed-seed
mismatch samples at tt with the extracted core. It then applies each
sample's codes again and measures the offset in low power with its own code
and with the fast range's code held, and in the fast range near each rail and
at -40 C and 85 C. The results of run S1 are given below (extracted core).

.. include:: datasheet_trim.rst

The offset in low power with the fast range's code held is set by the
untrimmed offset moving between the ranges, which the low-power code removes.
doc/design_notes.rst, note 16, splits that shift into its parts on an earlier
circuit; the split was not run again on this one. Near each rail only one
input pair conducts, so the code found at 0.9 V leaves that pair's own offset
there.

7. Further characteristics
==========================

The figures below hold no row of the specification. They come from run R1,
at the five corners in both ranges, without mismatch and with the extracted
core. Their testbenches are benches/psrr.sp, benches/noise.sp,
benches/slew.sp and benches/thd.sp.

7.1 Supply rejection
--------------------

Supply rejection is taken with the input at 0.9 V and a unit AC source on
VDD, as ``20 log10(|v(vdd)| / |v(out)|)``. In low power RANGE sits at VDD and
its source carries the same AC, and the IREF source hangs from VDD.

.. include:: datasheet_further.rst
   :start-after: .. table psrr
   :end-before: .. end psrr

7.2 Noise
---------

Noise comes from .noise on the unity-gain follower with the Sparse solver,
referred to the input source and including its 1 kohm (about 4.1 nV/rtHz at
27 C). The integrated figure is the noise at OUT from 10 Hz to 10 MHz, which
in unity gain is the noise that the next stage sees.

.. include:: datasheet_further.rst
   :start-after: .. table noise
   :end-before: .. end noise

7.3 Slew rate and output swing
------------------------------

Slew rate is the slope between 20% and 80% of a 0.3 V to 1.5 V output step.
Output swing is the distance of OUT from each rail with the input driven to
that rail, into 10 pF.

.. include:: datasheet_further.rst
   :start-after: .. table slew
   :end-before: .. end slew

7.4 Harmonic distortion
-----------------------

THD is taken at 1 kHz and 1.2 Vpp about 0.9 V from a coherent record
(whole periods, no window) over harmonics 2 to 10. On transistors the first
period settles and the next five are kept, with reltol 1e-6, vntol 1e-9,
abstol 1e-14 and the time step capped at 0.5 us. The model's THD, from 16
periods in run S1, is given with the model in section 9.3.

.. include:: datasheet_further.rst
   :start-after: .. table thd
   :end-before: .. end thd

The stretch row thd_model (at most -70 dBc, fast range, on the model) is met
at every corner (section 9.3).

7.5 Loop margins over load
--------------------------

The loop is compensated by a cascoded Miller capacitor of about 2.2 pF from
OUT into each folding node. The ADC input with a probed test pin loads OUT
with 20 pF or more, so the margins are given from 2 pF to 47 pF at tt and
ss_cold, 0.9 V and 0.15 V from each rail, in both ranges, with the input
core extracted. The overshoot of a 10 mV step at 0.9 V is given at 10 and
22 pF. The table and the plot are made by ``make load-sweep`` (run R4).

.. include:: datasheet_load.rst

.. image:: load_margins.png

8. Wilson mirror
================

8.1 Mirror and testbench
------------------------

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

8.2 Results
-----------

Every figure of this section comes from run R2 (``make plots JOBS=8``),
whose Wilson step is
``signoff sim -j 8 benches/recorded.toml wilson_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lowpower=0,1``,
and the mirror is its schematic. Values at the compliance edge are read from
the table of every step that the run prints in its log.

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
     - 167.7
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
ratios differ from those of the fast range by less than 0.003 at every corner.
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
     - 167.7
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
     - 1.890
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

8.3 Where the formula holds
---------------------------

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
ranges (M3 and M4 run at the same current density and nearly the same Vds).
The testbench prints the full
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
of the benches. Run S1 holds it at least 156.6 mV above the compliance edge (row headroom_wilson,
ss_cold, fast range), where the resistance lies between the figures at the
margin and at the centre given above.

9. Behavioural model
====================

9.1 Structure
-------------

model/railbuffer.va is a continuous-time Verilog-A model with the ports VDD,
VSS, INP, INN and OUT, compiled by OpenVAF (``make model`` writes
build/railbuffer.osdi). It holds six inner nodes: the output-side folding
node of each pair (fn for DN2, fp for DP2), the input side of each pair seen
through the NMOS mirror (mn, mp), and the two gates gp and gn. Its equations
are as follows.

::

    vd   = V(INP) - V(INN) + kcm (vcm - vq) + kcm2 (vcm - vq)^2
           + kcm3 (vcm - vq)^3 + code lsb
    s_n  = 1 / (1 + exp(-(max(INP, INN) - vn) / wn))
    s_p  = 1 / (1 + exp( (min(INP, INN) - vp) / wp))
    i_n  = eta itn s_n tanh(gmn (vd + vosn) / itn)
    i_p  = eta itp s_p tanh(gmp (vd + vosp) / itp)
    fn:  V(fn)/rfn + cfn dV(fn)/dt = cmn d(V(OUT) - V(fn))/dt - i_n/2
    mn:  V(mn)/rm + dV(mn)/dt / (2 pi fmn rm) = i_n/2
    gp:  c1p dV(gp)/dt + V(gp)/(2 r1) + gf V(gp, gn) + cf dV(gp, gn)/dt
             = afnp V(fn)/rfn + afpp V(fp)/rfp
    gn:  c1n dV(gn)/dt + V(gn)/(2 r1) + gf V(gn, gp) + cf dV(gn, gp)/dt
             = afnn V(fn)/rfn + afpn V(fp)/rfp + tmn V(mn)/rm + tmp V(mp)/rm
    u    = -(gmop V(gp) + gmon V(gn))
    push = (u + sqrt(u^2 + 4 iq^2)) / 2,  pull = push - u
    I(OUT) = push tanh((VDD - V(OUT))/vkp)/tanh((VDD - vq)/vkp)
           - pull tanh(V(OUT)/vkn)/tanh(vq/vkn) - (V(OUT) - vq)/r2
           - cout dV(OUT)/dt

The fp and mp nodes follow the fn and mn equations with their own
parameters and i_p. Each pair's tail turns on with the input nearer its rail,
and its tanh gives the slew limit, so the slew rate is the sum of the tails
over the Miller capacitors. The gm of each pair against common mode is the
logistic turn-on s times its plateau, and the offset is the gm-weighted mean
of the two pairs' offsets plus a cubic in common mode. Half of each pair's
signal reaches the gates from the output-side folding node through a
cascode, and half from the input side through the NMOS mirror, whose pole
(about 30 MHz at tt in the fast range in run S1) lies a few times above the
unity-gain frequency.
The Miller capacitors are real capacitors into the output-side folding
nodes, as in the circuit. The floating class-AB control couples the two
gates, and the output is a class-AB push and pull whose product holds the
quiescent current, each softened toward its own rail. rm (1 Mohm) only
scales the mirror nodes to volts.

9.2 Parameters from block runs
------------------------------

Every parameter comes from block runs at the same corner and range, made by
the model testbench (benches/model.py) through the configuration's header and
netlist, so the input core is the extracted one. No parameter is fitted to
the whole transistor loop, which runs in the same command for the comparison
only. The blocks are the cells of railbuffer with ammeters between the pairs
and the folding nodes (benches/model_blocks.spice), opened at the gates and
at the output. The parameters are taken as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameters
     - Block run
   * - vq, gate voltages
     - OUT held at 0.9 V, INP servoed from the output current so that the
       output stage carries none. This gives the input offset and the
       quiescent V(GP) and V(GN), where both gates are then held.
   * - gmn, vn, wn, gmp, vp, wp, itn, itp
     - DC sweep of the common mode from VSS to VDD at +-0.25 mV of input,
       loaded by the summing stage. Each pair's gm is its drain-current
       difference over the input, fitted by a logistic on the side of its
       edge. The tails are the sums of the drain currents.
   * - eta
     - gm into the held gates over the gm that the folding and mirror paths
       deliver at 0.9 V
   * - vosn, vosp, kcm, kcm2, kcm3
     - the servo of the first row swept with the output held at the common
       mode from 0.15 V to VDD - 0.15 V, fitted by the two pairs' gm and a
       cubic. The output must follow the common mode here, because its level
       moves the input stage's balance through the output stage. This is the
       whole forward path at DC with the loop open, and it sets no gain or
       pole.
   * - r1
     - both gates moved together by +-10 mV: current into the gates
   * - gf, gmop, gmon
     - each gate moved alone by +-5 mV: current into the other gate and
       into the held output
   * - r2, vkp, vkn
     - output swept from VSS to VDD with the gates at +-4 mV: slope about
       0.9 V and gm against output voltage
   * - rfn, rfp, afnp, afnn, afpp, afpn, cfn, cfp
     - DC and AC test currents into DN2 and DP2: the node's resistance, the
       share of the current reaching each gate, and the capacitance less the
       Miller capacitor at 10 MHz
   * - tmn, fmn, tmp, fmp
     - AC test currents into DN1 and DP1: the current reaching the gates,
       read as one real pole
   * - c1p, c1n, cf
     - AC on each held gate alone: capacitance at 1 MHz to ground and to the
       other gate
   * - cout
     - AC on the held output, capacitance at 1 MHz less the Miller
       capacitors
   * - cmn, cmp
     - W and L of output_stage's two cap_mim_m3_1 read from the netlist,
       their capacitance from a one-capacitor AC run at the corner. The
       testbench fails when the Miller path measured on the blocks (current
       into the held gates from AC on the held output, at 100 kHz) differs
       from it by more than 5%.
   * - iq
     - output PMOS current at the quiescent point
   * - lsb
     - current into the held gates at code +31, referred to the input

9.3 Model against transistors
-----------------------------

The model runs in the loop and step testbenches of the transistors with the
buffer and its fixture replaced by the model, the 1 kohm source and the
10 pF load, and in a THD testbench of its own (16 periods after one settling
period, sampled every 0.5 us). Its unity-gain bandwidth is compared with the transistor loop of
the same command (row model_ugb_error, at most 15%), and the project holds
the model's own bandwidth to 5 MHz fast and 1 MHz in low power (rows
model_ugb_fast and model_ugb_low). The figures of run S1 are given below
(model against extracted core).

.. include:: datasheet_model.rst

The model's phase margin lies 2.2 to 5.1 degrees above the transistors', and
its settling time lies between 0.79 and 1.86 times theirs. Note 19 of
doc/design_notes.rst traced such a difference, on an earlier circuit, to a
mode of the circuit that the model does not hold; it was not traced again on
this circuit. The largest bandwidth error, 1.57% at ss_cold in the fast
range, comes with the largest phase-margin difference there. Phase margin
and settling are recorded and hold no row. The model's THD agrees with the
transistors' of section 7.4 (run R1) within 2.6 dB in the fast range at
every corner. In low power it reads up to 9.6 dB worse (ff_hot), and no row
holds that range. The planted fault tests/faults/miller_triple.patch draws
both Miller capacitors at three times their area. Under it the model's own
bandwidth falls to 2.20 MHz at ss_hot and row model_ugb_fast fails in run S1,
which shows that the model's parameters follow the circuit.

The plot below shows the input gm against common mode of the transistors
(gm into the held gates) and of the model, with each pair's share, at tt in
both ranges (run R3, drawn by doc/plot_model.py). The model holds each pair's
turn-on but not the constant-gm steering of doc/input_stage.rst. From 0.15 V
to VDD - 0.15 V its gm therefore rises to 1.44 times the transistors' at
0.15 V in the fast range and 1.24 times in low power, and its largest over
least gm is 1.51 and 1.39 against 1.09 and 1.19 on the transistors. At 0.9 V,
where the loop rows are taken, the two agree, since the model's eta is taken
there. This gap stands in signoff/pending as model_gm_steering.

.. image:: model_gm.png

The step response of the transistors and of the model at tt is shown below
(run R3, drawn by doc/plot_model.py). At tt the model slews more slowly than
the transistors in both ranges.

.. image:: model_step.png

10. Layout
==========

The drawn core is input_pairs, built by layout/input_pairs.tcl from the
kit's Magic device generators (``make layout``) and signed off extracted with
capacitance in signoff/input_pairs.toml, with no DRC error and an LVS match
in run S1. Antenna rules are not run, and density rules are not run on the
core: signoff runs them only on cells marked density = true, and the core is
not. Each pair is a two-row common-centroid quad (ABBA over BAAB) of
two-finger units with a dummy at every row end, and each tail mirror is
interdigitated with its reference diode. The p pair lies in its own n-well
tied to its common source PS. The figures of this section come from run S1,
whose configuration signoff/input_pairs.toml also reads the overlap of the
drawn core alone at 99.57% at least (ss_cold) and gives its area as
5089.1 um2.

The two rows of each quad take their drain tracks in swapped order, so each
quad maps onto itself, A onto B, when turned about its centre, and the riser
columns left and right mirror each other. Each tail faces its pair, with a
rail track between its reference track and its output track. Every guard
ring is strapped in metal1 and tied to its rail, or to PS in the p pair, at
every unit. The cell measures 69.6 um by 73.1 um. The picture below is drawn
by doc/plot_layout.py from the GDS that ``make layout`` builds.

LVS cannot see a difference between the straps of two matched devices, so
railbuffer/straps.py measures each strip's own path from the GDS as a
resistance, from its contacts up to the first conductor that another strip
shares. Row strap_mismatch holds the largest difference between the
quantiles of the two devices' path resistances (sources in every pair and
tail mirror, drains in the pairs) to 27 mohm, the resistance of 0.05 um of
the narrowest strap drawn, and the drawing reads 0 mohm. The planted fault
tests/faults/long_strap.patch runs one XMNT source strap 2 um past its track
and back, which DRC and LVS pass and the row catches at 2409 mohm. Row
capacitance_balance holds the extracted wiring capacitance of DN1 and DN2,
DP1 and DP2, and INN and INP within 2%, and the drawing reads 0.18%.

.. image:: input_pairs_layout.png

11. Scope
=========

The IP has no logic. RANGE and TRIM5 to TRIM0 are static pins driven from
the chip's trim register, and each is inverted inside the block that uses it
by a transistor pair of that block. There is therefore no RTL, no logic
testbench, no logic fault and no OpenROAD flow for this IP. The constant-gm
input stage for the crossover region of the two pairs is described in
doc/input_stage.rst.
