* Deliberate test bug: the switch of this cell is a 5 V NMOS
* (sky130_fd_pr__nfet_g5v0d10v5), a device outside the specification's list.
* Read by the device list test only, and included by no bench.
* ----------------------------------------------------------------------------
* device_list_wrong_model.spice  resistor and switch with a 5 V NMOS
* ----------------------------------------------------------------------------

.subckt wrong_model_switch VDD VSS EN A Y
XR1  A  Y  VSS sky130_fd_pr__res_high_po W=0.35 L=20
XSW  Y  EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1  Y  VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends wrong_model_switch
