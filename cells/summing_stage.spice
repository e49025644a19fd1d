* ----------------------------------------------------------------------------
* summing_stage.spice  folded-cascode summing stage
* ----------------------------------------------------------------------------

.subckt summing_stage VDD VSS RANGE RANGEB DN1 DN2 DP1 DP2 GP GN VBP VBCP VBCN VABP VABN
+ VABPS VABNS

* ============================================================================
* PMOS sources
* ============================================================================
* 22.5 uA each, n-pair current included. The current is 1.5 times what the
* rooms alone ask, because the cascodes' gm against the input gm sets the
* loop gain between crossover and the pole pair (-7 dB at 15 uA). W/L 90 at
* L = 2 keeps the Vdsat of about 0.10 V at ff, 85 C.
XMS1  DN1 VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=180 L=2 nf=36 ad=52.2 as=52.2 pd=361 ps=361
XMS2  DN2 VBP  VDD VDD sky130_fd_pr__pfet_01v8 W=180 L=2 nf=36 ad=52.2 as=52.2 pd=361 ps=361

* ============================================================================
* PMOS cascodes
* ============================================================================
* They drain into the NMOS side, the input side into the mirror's input NL
* and the output side into GN, so no PMOS cascode sits between VDD and GP.
* With 0.5 to 0.9 V across them they need no large W/L, and their gate
* capacitance on DN2 is what the Miller path sees. W/L 400 at L = 1 left the
* gain margin 2 dB lower, and L = 1 at W/L 200 1.5 dB lower.
XMC1  NL  VBCP DN1 VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=20 ad=29 as=29 pd=212 ps=212
XMC2  GN  VBCP DN2 VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=20 ad=29 as=29 pd=212 ps=212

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
* 28 to 34 uA, the replica in the bias tree at the largest density; L=0.5
* for speed at GN
XMNC1 NL  VBCN DP1 VSS sky130_fd_pr__nfet_01v8_lvt W=13 L=0.5 nf=2 ad=3.77 as=3.77 pd=26.3 ps=26.3
XMNC2 GN  VBCN DP2 VSS sky130_fd_pr__nfet_01v8_lvt W=13 L=0.5 nf=2 ad=3.77 as=3.77 pd=26.3 ps=26.3

* ============================================================================
* NMOS mirror
* ============================================================================
* Near VSS at fs, 85 C each side carries the PMOS folded current, the top
* source's and the p pair's, about 40 uA in the fast range and 10 uA in low
* power. Part A alone carries the low-power current, so it is sized on its
* own, at W/L 24 for a Vdsat of 81 mV there (ff, 85 C), which lets DP sit at
* 150 mV with 60 mV of margin. Part B is turned off in low power like the
* class-AB devices. At L=1 it conducts less per square than part A, and at
* twice part A's W/L it keeps part A's share, and its Vdsat, near their
* low-power values in the fast range. Part A at L=2 sets the mirror's share
* of the offset in low power, with 96 um2 of gate per side. The gate area on
* NL is 144 um2 per side, against 82 um2 in the mirror of commit be37e3a.
XMB1A DP1 NL   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=2 nf=8 ad=13.9 as=13.9 pd=103 ps=103
XMB1B DP1 NLS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=1 nf=8 ad=13.9 as=13.9 pd=103 ps=103
XMB2A DP2 NL   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=2 nf=8 ad=13.9 as=13.9 pd=103 ps=103
XMB2B DP2 NLS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=1 nf=8 ad=13.9 as=13.9 pd=103 ps=103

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
