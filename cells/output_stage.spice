* ----------------------------------------------------------------------------
* output_stage.spice  class-AB output with floating control
* ----------------------------------------------------------------------------

.subckt output_stage VDD VSS GP GN OUT DN2 DP2 VABP VABN

* ============================================================================
* Floating class-AB control
* ============================================================================
* same sizes as the replica stacks' upper devices in the bias tree
XMABP GN  VABP GP  VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XMABN GP  VABN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ============================================================================
* Output devices
* ============================================================================
* 100 uA quiescent at tt in weak to moderate inversion, so that Vsg plus Vgs
* stays under 1.32 V and GP - GN holds 0.3 V at ss_cold
XMOP  OUT GP   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=20 ad=29 as=29 pd=212 ps=212
XMON  OUT GN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=20 ad=29 as=29 pd=212 ps=212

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
