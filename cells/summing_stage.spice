* ----------------------------------------------------------------------------
* summing_stage.spice  folded-cascode summing stage
* ----------------------------------------------------------------------------

.subckt summing_stage VDD VSS RANGE RANGEB DN1 DN2 DP1 DP2 GP GN VBP VBCP VBCN VABP VABN
+ VABPS VABNS

* ============================================================================
* PMOS sources
* ============================================================================
* 15 uA each, n-pair current included; W/L 30 keeps them saturated with
* 0.2 V across them, in low power at 85 C too
XMS1  DN1 VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=2 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMS2  DN2 VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=2 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ============================================================================
* PMOS cascodes
* ============================================================================
* L=1 against DIBL, since the left and right drains differ by up to 0.3 V;
* W/L 200 keeps Vdsat near 80 mV at 10 uA, which is most of the room left
* under V(GP) at ff, 85 C and 1.62 V
XMC1  PL  VBCP DN1 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=40 ad=58 as=58 pd=423 ps=423
XMC2  GP  VBCP DN2 VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=40 ad=58 as=58 pd=423 ps=423

* ============================================================================
* Floating current source
* ============================================================================
* copy of the class-AB pair, so the input side sees the output side's drops
XMFPA NL  VABP  PL  VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMFPB NL  VABPS PL  VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7
XMFNA PL  VABN  NL  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFNB PL  VABNS NL  VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=3 ad=1.74 as=1.74 pd=13.7 ps=13.7

* ============================================================================
* NMOS cascodes
* ============================================================================
* 10 to 15 uA at the density of their bias replica, L=0.5 for speed at GN
XMNC1 NL  VBCN DP1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 GN  VBCN DP2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* NMOS mirror
* ============================================================================
* W/L 10: 20 uA with the p pair alone still leaves 0.2 V of Vds, and NL
* stays near V(GN), so that PL sits near V(GP) and both cascodes see the same
* drain voltage; lvt for the floating source's headroom. Three quarters are
* turned off in low power like the class-AB devices, because V(GN) no longer
* falls with RANGE, and a whole mirror at a quarter of its current left the
* floating source 47 mV across it. The quarter left on is drawn at L=4 with
* 3.2 times a quarter's area, because its mismatch alone sets the mirror's
* share of the offset in low power. W=8 trades the floating source's room
* at ss_cold against the p side's room at ff_hot, both near a rail.
XMB1A DP1 NL   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMB1B DP1 NLS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=3 ad=4.35 as=4.35 pd=31.7 ps=31.7
XMB2A DP2 NL   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMB2B DP2 NLS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=3 ad=4.35 as=4.35 pd=31.7 ps=31.7

* ============================================================================
* Range switch of the mirror
* ============================================================================
XMSNLP NLS RANGE  NL  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNLN NLS RANGEB NL  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNLO NLS RANGE  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Estimated wire loads
* ============================================================================
CW1 DN1 VSS 10f
CW2 DN2 VSS 10f
CW3 DP1 VSS 10f
CW4 DP2 VSS 10f
CW5 PL  VSS 5f
CW6 NL  VSS 10f
CW7 GP  VSS 10f
CW8 GN  VSS 10f

.ends summing_stage
