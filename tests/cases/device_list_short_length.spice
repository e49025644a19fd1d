* Deliberate test bug: the NMOS of this inverter is drawn at L = 0.15 um,
* below the least channel length that the specification allows. Read by the
* device list test only, and included by no bench.
* ----------------------------------------------------------------------------
* device_list_short_length.spice  inverter pair with one short NMOS
* ----------------------------------------------------------------------------

.subckt short_length_inverter VDD VSS A Y
XMP  Y  A  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at the limit
XMN  Y  A  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5
+    L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
CW1  Y  VSS 1f
.ends short_length_inverter

.subckt short_length_pair VDD VSS A Y
X1   VDD VSS A B short_length_inverter
X2   VDD VSS B Y short_length_inverter
.ends short_length_pair
