* ----------------------------------------------------------------------------
* output_stage.spice  class-AB output with floating control
* ----------------------------------------------------------------------------

.subckt output_stage VDD VSS RANGE RANGEB GP GN OUT DN2 DP2 VABP VABN VABPS VABNS

* ============================================================================
* Floating class-AB control
* ============================================================================
* twins of the replica stacks' class-AB devices, split the same way; the
* PMOS twin sits in its own n-well on its source, like its replica
XMABPA GN  VABP  GP  GP  sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMABPB GN  VABPS GP  GP  sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7
XMABNA GP  VABN  GN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMABNB GP  VABNS GN  VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=3 ad=1.74 as=1.74 pd=13.7 ps=13.7

* ============================================================================
* Output devices
* ============================================================================
* 88 uA quiescent at tt, against 100 uA budgeted, in weak to moderate
* inversion, so that Vsg plus Vgs stays under 1.32 V and GP - GN holds
* 0.3 V at ss_cold
XMOPA OUT GP   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=0.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMOPB OUT GPS  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=0.5 nf=15 ad=21.8 as=21.8 pd=159 ps=159
XMONA OUT GN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMONB OUT GNS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=75 L=0.5 nf=15 ad=21.8 as=21.8 pd=159 ps=159

* ============================================================================
* Range switches
* ============================================================================
* Three quarters of each output device follow their gate node in the fast
* range and are held off in low power. On GP's side the transmission gate
* measures 5.1 k at tt and 9.5 k at ss_hot against 0.14 pF on GPS, a pole at
* 227 and 117 MHz (doc/loop_budget.rst, section 4).
XMSGPP GPS RANGE  GP  VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58
XMSGPN GPS RANGEB GP  VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSGPO GPS RANGEB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSGNP GNS RANGE  GN  VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58
XMSGNN GNS RANGEB GN  VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSGNO GNS RANGE  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Miller capacitors
* ============================================================================
* into the folding nodes, so the cascodes carry the feedback current. About
* 2.2 pF each, 1.5 times the area of the 1.5 pF that left the loop gain
* flat at -7 dB before its pole pair. With VBCN held by its capacitor the
* gain margin is 11.5 dB at its least (ss_hot, input at 0.15 V), with the UGB
* at 6.6 MHz at ss_hot.
XCM1  OUT DN2 sky130_fd_pr__cap_mim_m3_1 W=33 L=33
XCM2  OUT DP2 sky130_fd_pr__cap_mim_m3_1 W=33 L=33

* ============================================================================
* Estimated wire loads
* ============================================================================
CW1 OUT VSS 20f
CW2 GP  VSS 10f
CW3 GN  VSS 10f

.ends output_stage
