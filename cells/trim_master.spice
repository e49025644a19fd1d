* ----------------------------------------------------------------------------
* trim_master.spice  gm-tracking trim unit from a replica p pair
* ----------------------------------------------------------------------------
* A copy of the input p pair at the pair's current density is unbalanced by
* a fixed drop across res_high_po, and its difference current feeds the
* sixteen VTRIM diodes in bias_distribution. The trim current then follows
* the p pair's gm, which holds a trim step in millivolts across range and
* takes out most of its change with temperature. The drop is the TDROP copy
* (1 uA fast) through a resistor that RANGE switches to four times its fast
* value, so it does not follow RANGE.

.subckt trim_master VDD VSS RANGE IIN TDROP VTRIM

* ============================================================================
* Fixed drop
* ============================================================================
* 26 to 27 mV at tt in both ranges, small against 2 n kT/q so that the pair
* stays near its small-signal gm. Four equal segments keep the 1:4 ratio at
* every resistor corner.
XRDROP1 TDROP GMA    VSS  sky130_fd_pr__res_high_po W=0.35 L=26
XRDROP2 GMA   GMB    VSS  sky130_fd_pr__res_high_po W=0.35 L=26
XRDROP3 GMB   GMC    VSS  sky130_fd_pr__res_high_po W=0.35 L=26
XRDROP4 GMC   GLO    VSS  sky130_fd_pr__res_high_po W=0.35 L=26
* shorts segments two to four in the fast range; lvt for overdrive at ss_cold,
* and wide so that its on-resistance is at most about 1% of a segment
* (0.5% at tt, 1.1% at ss_cold)
XMSDROP GMA   RANGEB GLO  VSS  sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one nfet_01v8 Vgs under the replica gates, which follows the diode voltages
* on the replica drains at every corner
XMNCM   GLO   GLO    VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Replica p pair
* ============================================================================
* W/L of half the input p pair at half its current. Its offset scales every
* trim step of a part, and L = 0.7 um took the step's sample sigma from 14%
* (L = 0.35 um) to 9%. n-well on the common source as in the core.
XMRPA   VTRIM GLO    RS   RS   sky130_fd_pr__pfet_01v8_lvt W=40 L=0.7 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMRPB   ND    TDROP  RS   RS   sky130_fd_pr__pfet_01v8_lvt W=40 L=0.7 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 5 uA tail, one unit of the PMOS master's copies
XMRPT   RS    IIN    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* ============================================================================
* Difference current
* ============================================================================
* The lesser replica current is mirrored back off VTRIM. Fingers of the VTRIM
* diodes' own W=1 L=16 unit, 28 of them for the 1.75 times larger current,
* hold ND within 20 mV of VTRIM at every corner. The replica's output
* conductance would otherwise add a current that does not follow gm.
XMND    ND    ND     VSS  VSS  sky130_fd_pr__nfet_01v8 W=28 L=16 nf=28 ad=8.12 as=8.12 pd=72.3 ps=72.3
XMNM    VTRIM ND     VSS  VSS  sky130_fd_pr__nfet_01v8 W=28 L=16 nf=28 ad=8.12 as=8.12 pd=72.3 ps=72.3

* ============================================================================
* RANGE complement
* ============================================================================
* logic only, least length allowed
XMINP   RANGEB RANGE VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN   RANGEB RANGE VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ============================================================================
* Estimated wire loads
* ============================================================================
CW1 TDROP  VSS 5f
CW2 GLO    VSS 5f
CW3 RS     VSS 5f
CW4 ND     VSS 5f
CW5 RANGEB VSS 2f

.ends trim_master
