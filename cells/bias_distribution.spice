* ----------------------------------------------------------------------------
* bias_distribution.spice  bias tree rooted on the Wilson output
* ----------------------------------------------------------------------------
* Every line follows IIN, which the Wilson mirror divides by four in low
* power. The cascode drops are the exception. They must not fall with the
* current, so RANGE switches their resistors to 3.2 times the fast value.

.subckt bias_distribution VDD VSS RANGE IIN VBP VBCP VBN VBCN VABP VABN VTRIM IBN IBP TDROP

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
* 1 uA into the trim master's drop resistor, a fifth of a unit by width. A
* series stack of five units copied 7% low, so a single narrow device is used.
XMPTR  TDROP IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.6 ps=12.6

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
* nodes sit I*R below VDD: 40 k fast and 153 k in low power, 0.2 V and 0.19 V
* at tt. The low-passive corners take 14% off, which still leaves 150 mV.
XRBCPA VDD  BCPM  VSS  sky130_fd_pr__res_high_po W=0.35 L=113
* 40 k, always in series
XRBCPB BCPM BCPS  VSS  sky130_fd_pr__res_high_po W=0.35 L=40
* shorts the 113 k part in the fast range; its 0.9 to 1.1 k adds 3% to the drop
XMSBCP BCPM RANGE VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half the cascode width at half its current
XMRBCP VBCP VBCP BCPS VDD  sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=10 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ============================================================================
* NMOS cascode bias
* ============================================================================
* Mirror image of the PMOS cascode bias, for the lower folding nodes.
* half the cascode width at half its current
XMRBCN VBCN VBCN BCNS VSS  sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40 k, always in series
XRBCNA BCNS BCNM  VSS  sky130_fd_pr__res_high_po W=0.35 L=40
* 113 k, in series in low power only
XRBCNB BCNM VSS   VSS  sky130_fd_pr__res_high_po W=0.35 L=113
* shorts the 113 k part in the fast range
XMSBCN BCNM RANGEB VSS VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Class-AB replica stacks
* ============================================================================
* Each stack is an output device's replica under the class-AB device's twin,
* so that the translinear loops set 100 uA in the output stage at tt. The
* output replicas are wider than W/20 because their drains sit 0.4 V closer
* to the source than the output devices' do, and DIBL lifts the output
* current by about a fifth.
* output PMOS over 13, class-AB PMOS; W=40 keeps VABP 0.19 V up at ss_cold
XMRP1  RP1  RP1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=7.5 L=0.5 ad=2.17 as=2.17 pd=15.6 ps=15.6
XMRP2  VABP VABP RP1  VDD  sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
* class-AB NMOS, output NMOS over 15
XMRN2  VABN VABN RN1  VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMRN1  RN1  RN1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=6.5 L=0.5 ad=1.88 as=1.88 pd=13.6 ps=13.6

* ============================================================================
* Trim master
* ============================================================================
* Load of the replica pair's difference current in trim_master. 16 separate
* units of the trim DAC's sink, since a merged nf=16 device gets another
* threshold shift at ss and ff and no longer matches them.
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
