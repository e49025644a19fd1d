* ----------------------------------------------------------------------------
* bias_distribution.spice  bias tree rooted on the Wilson output
* ----------------------------------------------------------------------------
* Every line follows IIN, which the Wilson mirror divides by four in low
* power. The cascode drops are the exception. They must not fall with the
* current, so RANGE switches their resistors to 3.2 times the fast value.

.subckt bias_distribution VDD VSS RANGE IIN VBP VBCP VBN VBCN VABP VABN VTRIM IBN IBP

* ============================================================================
* PMOS master and its copies
* ============================================================================
* unit: lvt W=32 L=4 per 5 uA. The long channel holds the copies whose
* drains sit far from the diode's voltage, and weak inversion keeps the
* Wilson headroom.
XMPMA  IIN   IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPMB  IIN   IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 15 uA into the n tail reference of the input pairs
XMPIBN IBN   IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=96 L=4 nf=12 ad=27.84 as=27.84 pd=199 ps=199
* 15 uA into the NMOS line master
XMPNL  VBN   IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=96 L=4 nf=12 ad=27.84 as=27.84 pd=199 ps=199
* 5 uA into the VABN replica stack
XMPABN VABN  IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 5 uA into the NMOS cascode bias
XMPBCN VBCN  IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 1 uA into the trim master: five units in series act as one unit five
* times as long, at the unit's own width
XMPTRD TR4   IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPTRC TR3   IIN  TR4   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPTRB TR2   IIN  TR3   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPTRA TR1   IIN  TR2   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPTR  VTRIM IIN  TR1   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* ============================================================================
* NMOS line master and its sinks
* ============================================================================
* unit: W=4 L=2 per 5 uA, long for matching of the sinks
XMNL   VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=12 L=2 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 15 uA out of the p tail reference of the input pairs
XMNIBP IBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=12 L=2 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 5 uA out of the VBP diode
XMNBP  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA out of the VABP replica stack
XMNABP VABP VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA out of the PMOS cascode bias
XMNBCP VBCP VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Summing-stage source bias
* ============================================================================
* a third of a summing PMOS source at a third of its current
XMPBP  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=20 L=2 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ============================================================================
* PMOS cascode bias
* ============================================================================
* Replica of the cascode at its density over a resistor, so that the folding
* nodes sit I*R below VDD. R is 37 k fast and 118 k in low power: 0.19 V and
* 0.15 V at tt. The PMOS sources need 0.1 V more than their Vdsat, and the
* cascodes above them the rest of the room under V(GP), which is least in low
* power with the input near VSS.
* 81 k, in series in low power only
XRBCPA VDD  BCPM  VSS  sky130_fd_pr__res_high_po W=0.35 L=81
* 37 k, always in series
XRBCPB BCPM BCPS  VSS  sky130_fd_pr__res_high_po W=0.35 L=37
* shorts the 81 k part in the fast range; its 0.9 to 1.1 k adds 3% to the drop
XMSBCP BCPM RANGE VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half the cascode width at half its current
XMRBCP VBCP VBCP BCPS VDD  sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=10 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ============================================================================
* NMOS cascode bias
* ============================================================================
* Mirror image of the PMOS cascode bias, for the lower folding nodes.
* half the cascode width at half its current
XMRBCN VBCN VBCN BCNS VSS  sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 37 k, always in series
XRBCNA BCNS BCNM  VSS  sky130_fd_pr__res_high_po W=0.35 L=37
* 81 k, in series in low power only
XRBCNB BCNM VSS   VSS  sky130_fd_pr__res_high_po W=0.35 L=81
* shorts the 81 k part in the fast range
XMSBCN BCNM RANGEB VSS VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Class-AB replica stacks
* ============================================================================
* Output devices over ten at 5 uA, then the class-AB devices at their own
* size, so that the translinear loops set about 87 uA in the output stage at tt.
* output PMOS over 10, then the class-AB PMOS
XMRP1  RP1  RP1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP2  VABP VABP RP1  VDD  sky130_fd_pr__pfet_01v8_lvt W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* output NMOS over 10, then the class-AB NMOS
XMRN2  VABN VABN RN1  VSS  sky130_fd_pr__nfet_01v8_lvt W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRN1  RN1  RN1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ============================================================================
* Trim master
* ============================================================================
* 16 separate units of the trim DAC's sink, since a merged nf=16 device gets
* another threshold shift at ss and ff and no longer matches them
XMTR1  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR2  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR3  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR4  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR5  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR6  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR7  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR8  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR9  VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR10 VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR11 VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR12 VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR13 VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR14 VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR15 VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR16 VTRIM VTRIM VSS VSS  sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* RANGE complement
* ============================================================================
* logic only, least length allowed
XMINP  RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN  RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ============================================================================
* Estimated wire loads
* ============================================================================
CW1 IIN   VSS 10f
CW2 VBN   VSS 10f
CW3 VBP   VSS 10f
CW4 VBCP  VSS 10f
CW5 VBCN  VSS 10f
CW6 VABP  VSS 5f
CW7 VABN  VSS 5f
CW8 VTRIM VSS 10f
CW9 IBN   VSS 10f
CW10 IBP  VSS 10f

.ends bias_distribution
