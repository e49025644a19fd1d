* ----------------------------------------------------------------------------
* bias_distribution.spice  bias tree rooted on the Wilson output
* ----------------------------------------------------------------------------
* Every line follows IIN, which the Wilson mirror divides by four in low
* power. The cascode drops are the exception. They must not fall with the
* current, so RANGE switches their resistors to about four times the fast
* value.

.subckt bias_distribution VDD VSS RANGE RANGEB IIN VBP VBCP VBN VBCN VABP VABN VABPS VABNS
+ VTRIM IBN IBP TDROP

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
* 1 uA into the trim master's drop resistor, a fifth of a unit by width. A
* series stack of five units copied 7% low, so a single narrow device is used.
XMPTR  TDROP IIN  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ============================================================================
* NMOS line master and its sinks
* ============================================================================
* unit: W=8 L=4 per 5 uA. L=4 holds the copies whose drains sit up to
* 0.7 V above the diode's within 10% of four across the ranges.
XMNL   VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=24 L=4 nf=6 ad=6.96 as=6.96 pd=51.5 ps=51.5
* 15 uA out of the p tail reference of the input pairs
XMNIBP IBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=24 L=4 nf=6 ad=6.96 as=6.96 pd=51.5 ps=51.5
* 5 uA out of the VBP diode
XMNBP  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* 5 uA out of the VABP replica stack
XMNABP VABP VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* ============================================================================
* Summing-stage source bias
* ============================================================================
* a third of a summing PMOS source at a third of its current
XMPBP  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=40 L=2 nf=8 ad=11.6 as=11.6 pd=81.2 ps=81.2

* ============================================================================
* Folding drop from the output PMOS's Vsg
* ============================================================================
* The folding drop is a fixed fraction of the output PMOS's Vsg, so it is
* least where the fold sources' Vdsat is least dear. A copy of the class-AB
* PMOS twin, at the twin's density, holds node VX one output Vsg below VDD,
* and VX over XRVX sets the drop's current. Only resistor ratios remain, so
* the drop follows the transistors at either passive corner. The copy keeps
* its n-well on VDD: it is outside the translinear loop, and on its source
* it would lose 50 mV of the drop at fs, 85 C.
* 300 k, in series in low power only, so the current falls by four with RANGE
XRVXB  VDD  VXM   VSS  sky130_fd_pr__res_high_po W=0.35 L=300
* 100 k, always in series
XRVXA  VXM  VX    VSS  sky130_fd_pr__res_high_po W=0.35 L=100
* shorts the 300 k part in the fast range with its source on VDD. Between VXM
* and VX, at 1.2 V with its well on VDD, it left 35 k in series at ss, -40 C
* and the VX current at three times its low-power value.
XMSVX  VXM  RANGE VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMVXA  VXD  VABP  VX   VDD  sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMVXB  VXD  VABPS VX   VDD  sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7
XMVXD  VXD  VXD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* ============================================================================
* PMOS cascode bias
* ============================================================================
* Replica of the cascode over a resistor, so that the folding nodes sit I*R
* plus the replica's extra Vsg below VDD. The current is 1.6 times VX's, so
* the drop follows the output PMOS's Vsg, for 150 mV and the fold sources'
* Vdsat plus 50 mV at fs, 85 C.
XRBCPA VDD  BCPM  VSS  sky130_fd_pr__res_high_po W=0.35 L=99
* 35 k, always in series
XRBCPB BCPM BCPS  VSS  sky130_fd_pr__res_high_po W=0.35 L=35
* shorts the 99 k part in the fast range; its 0.9 to 1.1 k adds 3% to the drop
XMSBCP BCPM RANGE VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice the cascodes' density with the n pair off (22.5 uA), where the
* folding nodes sit nearest their rail. At their density the diode kept only
* 25 mV of Vsg over its Vdsat at fs, 85 C in low power, and its extra Vsg of
* 25 to 35 mV is taken off the resistors.
XMRBCP VBCP VBCP BCPS VDD  sky130_fd_pr__pfet_01v8_lvt W=10.8 L=0.5 nf=4 ad=3.1 as=3.1 pd=24 ps=24
XMNBCP VBCP VXD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=13 L=4 nf=2 ad=3.77 as=3.77 pd=27.2 ps=27.2

* ============================================================================
* NMOS cascode bias
* ============================================================================
* The lower folding nodes sit a fixed fraction of the output PMOS's Vsg
* above VSS, through the VX drop's current, which is that Vsg over a
* resistor that matches the NMOS drop resistor. DP then falls where the p
* pair's Vsg, an lvt PMOS's too, leaves it least room: it is about 10 mV
* lower at fs, 85 C than at ff, 85 C, and holds 150 mV at both. A term from the
* output NMOS's Vgs, tried beside it, raised DP at fs, where the p pair's
* room is least (doc/design_notes.rst, note 37). The drop is CTAT, so DP
* rises at -40 C, where the p pair's Vsg leaves room for it.
* 2.1 times XMVXD by width, about 2.2 times its current with the drain
* higher, 6.5 to 11.5 uA in the fast range. Only the gate is shared, so the
* PMOS cascode bias is left as it was.
XMNVY  VYD  VXD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=16.5 L=4 nf=3 ad=4.79 as=4.79 pd=35.2 ps=35.2
* turns the sink into a source into VBCN, 1:1
XMPVY  VYD  VYD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPDY  VBCN VYD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 0.94 uA from the master, three sixteenths of a unit, and no narrower,
* because W = 4 copied 14% high. Its I*R offsets the VX current's own drift
* with the passives.
XMPBCN VBCN IIN   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* At the cascodes' largest density (34 uA in W=13, near VDD at ff, 85 C)
* with the least replica current, so every plateau leaves DP at or above
* the resistor's drop.
XMRBCN VBCN VBCN BCNS VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 18.5 k, always in series
XRBCNA BCNS BCNM  VSS  sky130_fd_pr__res_high_po W=0.35 L=18.5
* 57 k, in series in low power only, a little over three times the fast
* value so that DP holds its level in low power
XRBCNB BCNM VSS   VSS  sky130_fd_pr__res_high_po W=0.35 L=57
XMSBCN BCNM RANGEB VSS VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 0.8 pF to VSS: the replica holds VBCN with about 33 uS, and DP2's
* swing through the cascode's gate capacitance cost 2 dB of gain margin
XCBCN  VBCN VSS  sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* ============================================================================
* Class-AB replica stacks
* ============================================================================
* Each stack is an output device's replica under the class-AB device's twin,
* so that the translinear loops set 88 uA in the output stage at tt. Every
* device of the loops is split into a quarter that always conducts and three
* quarters that RANGE turns off in low power, so each keeps its current
* density and its Vgs in both ranges. The output devices' drains sit 0.4 V
* further from their sources than the replicas' do, and the DIBL of the lvt
* devices then moves with the density, which broke the ratio of four by 25%
* when the whole devices carried a quarter of the current.
* output PMOS over 13, the quarter and the switched rest
XMRP1A RP1  RP1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=1.9 L=0.5 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMRP1B RP1  RP1S VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=5.7 L=0.5 nf=3 ad=1.65 as=1.65 pd=13.1 ps=13.1
* class-AB PMOS twin in its own n-well on its source: on VDD, its body
* effect left VABP 0.10 V above VSS at sf, -40 C
XMRP2A VABP VABP  RP1 RP1  sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMRP2B VABP VABPS RP1 RP1  sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7
* class-AB NMOS twin
XMRN2A VABN VABN  RN1 VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN2B VABN VABNS RN1 VSS  sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=3 ad=1.74 as=1.74 pd=13.7 ps=13.7
* output NMOS over 16, the quarter and the switched rest
XMRN1A RN1  RN1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRN1B RN1  RN1S VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=4.8 L=0.5 nf=3 ad=1.39 as=1.39 pd=11.3 ps=11.3

* ============================================================================
* Range switches of the class-AB loops
* ============================================================================
* Each switched gate net follows its diode in the fast range through a
* transmission gate and is tied to its device's source in low power. The
* gates draw no current, so switches of the least allowed size serve.
XMSP1P RP1S  RANGE  RP1  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1N RP1S  RANGEB RP1  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1O RP1S  RANGEB VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2P VABPS RANGE  VABP VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2N VABPS RANGEB VABP VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2O VABPS RANGEB VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2P VABNS RANGE  VABN VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2N VABNS RANGEB VABN VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2O VABNS RANGE  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1P RN1S  RANGE  RN1  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1N RN1S  RANGEB RN1  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1O RN1S  RANGE  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
