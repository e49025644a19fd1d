* ----------------------------------------------------------------------------
* gm_steering.spice  constant-gm current switches and steering mirrors
* ----------------------------------------------------------------------------

.subckt gm_steering VDD VSS NS PS IBN IBP DN1 DN2

* ============================================================================
* p switch reference
* ============================================================================
* A quarter of the p tail on its own line, pulled toward triode by a smaller
* device of the same line, so node AP sits a few kT/q below VDD, where the
* tail starts to lose current. The switch then holds the tail at that share
* of its current. The pull must stay below the replica's current at its knee
* by several mismatch sigma, or the reference falls off a cliff and the
* switch takes the tail at idle. The replica devices are L = 8 with a width
* ratio of 0.80 (0.75 on the n side), which keeps at least 5 sigma of pull
* margin at the five corners in both ranges (doc/input_stage.rst, section 5).
* Taking the pull from the other line left the reference on that cliff: at
* ff, -40 C in low power the two lines differ by 7% and the n reference
* jumped to 1.04 V.
* four times the gate area of a quarter tail at L = 4, to halve the pull mismatch
XMRPT  AP    IBP   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=2 ad=5.8 as=5.8 pd=42.58 ps=42.58
* the switch's density at a quarter of the tail
XMRPS  VREFP VREFP AP    AP   sky130_fd_pr__pfet_01v8_lvt W=18 L=1 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
* 0.80 of the replica tail's width, so the pull keeps its margin with the smaller drain-induced barrier lowering at L = 8
XMRPR  RPM   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=2 ad=4.64 as=4.64 pd=34.58 ps=34.58
* 1:1 sink into VREFP at L = 8, four times the area for matching at 0.6 uA in low power
XMRPM  RPM   RPM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=4.64 as=4.64 pd=34.58 ps=34.58
XMRPK  VREFP RPM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=4.64 as=4.64 pd=34.58 ps=34.58

* ============================================================================
* n switch reference
* ============================================================================
* the mirror image of the p reference, on the n tail's line
* four times the gate area of a quarter tail at L = 4, to halve the pull mismatch
XMRNT  AN    IBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=20 L=8 nf=2 ad=5.8 as=5.8 pd=42.58 ps=42.58
* the switch's density at a quarter of the tail
XMRNS  VREFN VREFN AN    VSS  sky130_fd_pr__nfet_01v8_lvt W=18 L=0.5 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
* 0.75 of the replica tail's width, so the gm near VSS stays where kn = 3.0 was set at L = 4
XMRNR  RNM   IBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=15 L=8 nf=2 ad=4.35 as=4.35 pd=32.58 ps=32.58
* 1:1 source into VREFN at L = 8, four times the area for matching at 0.6 uA in low power
XMRNM  RNM   RNM   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=2 ad=4.64 as=4.64 pd=34.58 ps=34.58
XMRNK  VREFN RNM   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=2 ad=4.64 as=4.64 pd=34.58 ps=34.58

* ============================================================================
* Standing currents
* ============================================================================
* About 3% of a tail through each steering diode, so that the mirrors never
* sit in cutoff. A diode at a few pA took milliseconds to settle after the
* supply ramp, and at 1% the copy diode still took 23.6 us in low power at
* ss, -40 C with the reference arriving late. SWN carries 5%, because its
* diode and the kn copy hold 320 um2 of gate: at 3% the kn copy took 19.2 us
* there once kn was 3.0, and 13.1 us at 5% (both on commit 1b2ec1d).
XMSTP  SWP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=1.3 L=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSTN  SWN   IBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=2.2 L=4 ad=0.638 as=0.638 pd=4.98 ps=4.98

* ============================================================================
* Switches
* ============================================================================
* two pair devices wide, n-well on PS like the p pair
XMSWP  SWP   VREFP PS    PS   sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=16 ad=23.2 as=23.2 pd=161 ps=161
XMSWN  SWN   VREFN NS    VSS  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=16 ad=23.2 as=23.2 pd=161 ps=161

* ============================================================================
* p switch current into NS
* ============================================================================
* diode at the switch's full current, lvt so that SWP stays low and the
* switch keeps its drain room with PS near VDD - 0.3 V
XMKPD  SWP   SWP   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* kp = 0.8: the n pair near VDD gets (1 + 0.8 x 0.8) times its tail, about
* the p pair's gm over Id against the n pair's. More raised the gm near VDD
* above the mid-supply figure at tt.
XMKPN  NS    SWP   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 1:1 into the copy diode below
XMKPC  CPD   SWP   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* ============================================================================
* n switch current into PS
* ============================================================================
* diode at the switch's full current, same type and length as its copy;
* SWN sits one PMOS Vsg below VDD, far above the n switch's source
XMKND  SWN   SWN   VDD   VDD  sky130_fd_pr__pfet_01v8  W=80 L=1 nf=16 ad=23.2 as=23.2 pd=161 ps=161
* kn = 3.0: the p pair near VSS gets (1 + 3.0 x 0.8) times its tail, for the
* n pair's gm over Id against the p pair's and for the p pair's loss of
* gm per current at 0.15 V, where it sits at the edge of saturation at fs,
* 85 C (2.4 left gm_flatness at 1.37 there in the fast range).
XMKNP  PS    SWN   VDD   VDD  sky130_fd_pr__pfet_01v8  W=240 L=1 nf=40 ad=69.6 as=69.6 pd=482 ps=482

* ============================================================================
* Copies into the summing nodes
* ============================================================================
* 1.5 times the p switch current into DN1 and DN2, so that near VDD a PMOS
* folded branch keeps its idle current with the whole n pair current in one
* device.
* 1:1 diode of the p switch current, then 1.5 into each summing node
XMCPD  CPD   CPD   VDD   VDD  sky130_fd_pr__pfet_01v8  W=80 L=1 nf=16 ad=23.2 as=23.2 pd=161 ps=161
XMCP1  DN1   CPD   VDD   VDD  sky130_fd_pr__pfet_01v8  W=120 L=1 nf=24 ad=34.8 as=34.8 pd=242 ps=242
XMCP2  DN2   CPD   VDD   VDD  sky130_fd_pr__pfet_01v8  W=120 L=1 nf=24 ad=34.8 as=34.8 pd=242 ps=242

* ============================================================================
* Estimated wire loads
* ============================================================================
CW1 SWP   VSS 10f
CW2 SWN   VSS 10f
CW3 CPD   VSS 10f
CW4 VREFP VSS 5f
CW5 VREFN VSS 5f

.ends gm_steering
