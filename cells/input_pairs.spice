* ----------------------------------------------------------------------------
* input_pairs.spice  complementary input pairs with tail mirrors
* ----------------------------------------------------------------------------
* The INP device of each pair drains into the output-side folding node.

.subckt input_pairs VDD VSS INP INN IBN IBP DN1 DN2 DP1 DP2 NS PS

* ============================================================================
* n pair
* ============================================================================
* W/L 80 keeps 5 uA in weak inversion (gm/Id near 24) at every corner
XMN1  DN1 INN NS  VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN2  DN2 INP NS  VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ============================================================================
* n tail mirror
* ============================================================================
* unit W=20 L=4 per 5 uA: L=4 for the tail's output resistance across the
* common-mode range; reference 15 uA, tail 10 uA
XMNT  NS  IBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNTR IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=4 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ============================================================================
* p pair
* ============================================================================
* L=0.35 for the least Vsg at ss_cold; n-well tied to the common source
XMP1  DP1 INN PS  PS  sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2  DP2 INP PS  PS  sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ============================================================================
* p tail mirror
* ============================================================================
* unit W=20 L=4 per 5 uA; lvt leaves IBP 0.6 V above VSS for its sink
XMPT  PS  IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPTR IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=4 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends input_pairs
