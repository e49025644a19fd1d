* ----------------------------------------------------------------------------
* summing_stage.spice  folded-cascode summing stage
* ----------------------------------------------------------------------------

.subckt summing_stage VDD VSS RANGE RANGEB DN1 DN2 DP1 DP2 GP GN VBP VBCP VBCN VABP VABN
+ VABPS VABNS

* ============================================================================
* PMOS sources
* ============================================================================
* 15 uA each, n-pair current included; W/L 60 at L = 2 gives a Vdsat of
* about 0.10 V at ff, 85 C, so the folding drop of 0.15 V or more keeps them
* 50 mV in saturation
XMS1  DN1 VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=2 nf=24 ad=34.8 as=34.8 pd=241 ps=241
XMS2  DN2 VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=2 nf=24 ad=34.8 as=34.8 pd=241 ps=241

* ============================================================================
* PMOS cascodes
* ============================================================================
* They drain into the NMOS side, the input side into the mirror's input NL
* and the output side into GN, so no PMOS cascode sits between VDD and GP.
* L=1 against DIBL; W/L 400 keeps Vdsat near 70 mV at 15 uA.
XMC1  NL  VBCP DN1 VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=80 ad=116 as=116 pd=846 ps=846
XMC2  GN  VBCP DN2 VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=80 ad=116 as=116 pd=846 ps=846

* ============================================================================
* Top sources of the floating nodes
* ============================================================================
* the class-AB control's current, 10 uA, at the density of the PMOS sources;
* one device is all that the room above GP takes at fs, 85 C
XMT1  PL  VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=16 ad=23.2 as=23.2 pd=161 ps=161
XMT2  GP  VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=16 ad=23.2 as=23.2 pd=161 ps=161

* ============================================================================
* Input-side copy of the control
* ============================================================================
* The class-AB PMOS twin at twice its width carries the whole top-source
* current, so PL sits at V(GP) and both top sources see the same drain
* voltage. A copy of the NMOS twin as well went into triode once the mirror
* below NL was widened. N-well on its source, like the twin's.
XMFPA NL  VABP  PL  PL  sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMFPB NL  VABPS PL  PL  sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=17.4 as=17.4 pd=123 ps=123

* ============================================================================
* NMOS cascodes
* ============================================================================
* 10 to 15 uA at the density of their bias replica, L=0.5 for speed at GN
XMNC1 NL  VBCN DP1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 GN  VBCN DP2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* NMOS mirror
* ============================================================================
* W/L 11.5 in the fast range (parts A and B): NL stays near V(GN), so that PL
* sits near V(GP) and both cascodes see the same drain voltage; lvt for the
* floating source's headroom. Part B is turned off in low power like the
* class-AB devices, because V(GN) no longer falls with RANGE, and a whole
* mirror at a quarter of its current left the floating source 47 mV across
* it. Part A, left on, is drawn at L=4, because its mismatch alone sets the
* mirror's share of the offset in low power. Part A's W/L of 3 sets the
* floating source's room at ss, -40 C in low power (widths of 16 and 11 for
* A and B left it 7 mV short); part B's W/L of 8.5 gives the p side's current
* near VSS (up to 31 uA) its room in the fast range.
XMB1A DP1 NL   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=4 nf=3 ad=3.48 as=3.48 pd=25.9 ps=25.9
XMB1B DP1 NLS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=17 L=2 nf=4 ad=4.93 as=4.93 pd=36.3 ps=36.3
XMB2A DP2 NL   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=4 nf=3 ad=3.48 as=3.48 pd=25.9 ps=25.9
XMB2B DP2 NLS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=17 L=2 nf=4 ad=4.93 as=4.93 pd=36.3 ps=36.3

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
