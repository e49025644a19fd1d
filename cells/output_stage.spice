* ----------------------------------------------------------------------------
* output_stage.spice  class-AB output with floating control
* ----------------------------------------------------------------------------

.subckt output_stage VDD VSS GP GN OUT DN2 DP2 VABP VABN

* ============================================================================
* Floating class-AB control
* ============================================================================
* same sizes as the replica stacks' upper devices in the bias tree
XMABP GN  VABP GP  VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMABN GP  VABN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ============================================================================
* Output devices
* ============================================================================
* ten times the replicas: about 87 uA quiescent at tt. L=0.5 on the PMOS raises
* its Vsg, so the PMOS cascode above GP keeps its Vsd at tt and ff.
XMOP  OUT GP   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMON  OUT GN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12 ad=17.4 as=17.4 pd=127 ps=127

* ============================================================================
* Miller capacitors
* ============================================================================
* into the folding nodes, so the cascodes carry the feedback current;
* 1.5 pF each keeps 11 MHz with both pairs at ss_hot and 80 deg at ff_cold
XCM1  OUT DN2 sky130_fd_pr__cap_mim_m3_1 W=27 L=27
XCM2  OUT DP2 sky130_fd_pr__cap_mim_m3_1 W=27 L=27

* ============================================================================
* Estimated wire loads
* ============================================================================
CW1 OUT VSS 20f
CW2 GP  VSS 10f
CW3 GN  VSS 10f

.ends output_stage
