* ----------------------------------------------------------------------------
* model_blocks.spice  buffer blocks opened at the gates and the output
* ----------------------------------------------------------------------------
* The including deck sets lowpower and vcm, drives INP about the common mode
* and holds the gates GP and GN where it needs them held.

* ============================================================================
* Supply, reference and static pins
* ============================================================================
vdd   vdd   0     {vdd}
iref  vdd   iref  10u
rref  vdd   iref  10meg
cref  vdd   iref  2p
vrng  rng   0     {lowpower*vdd}
rrng  rng   range 10k
vt5   t5s   0     0
vt4   t4s   0     0
vt3   t3s   0     0
vt2   t2s   0     0
vt1   t1s   0     0
vt0   t0s   0     0
rt5   t5s   trim5 10k
rt4   t4s   trim4 10k
rt3   t3s   trim3 10k
rt2   t2s   trim2 10k
rt1   t1s   trim1 10k
rt0   t0s   trim0 10k

* ============================================================================
* Blocks
* ============================================================================
* as in railbuffer, with ammeters between the pairs and the folding nodes
xwilson  vdd 0 iref range iin wilson_mirror
xbias    vdd 0 range rangeb iin vbp vbcp vbn vbcn vabp vabn vabps vabns vtrim ibn ibp
+         tdrop bias_distribution
xpairs   vdd 0 inp inn ibn ibp pdn1 pdn2 pdp1 pdp2 ns ps input_pairs
vdn1  dn1   pdn1  0
vdn2  dn2   pdn2  0
vdp1  pdp1  dp1   0
vdp2  pdp2  dp2   0
xsum     vdd 0 range rangeb dn1 dn2 dp1 dp2 gp gn vbp vbcp vbcn vabp vabn vabps vabns
+         summing_stage
xout     vdd 0 range rangeb gp gn out dn2 dp2 vabp vabn vabps vabns output_stage
xtrim    vdd 0 vtrim trim5 trim4 trim3 trim2 trim1 trim0 dn1 dn2 trim_dac
xtmaster vdd 0 range iin tdrop vtrim trim_master
xsteer   vdd 0 ns ps ibn ibp dn1 dn2 gm_steering

* ============================================================================
* Inputs and output
* ============================================================================
vcm   cm    0     {vcm}
vin   inn   cm    0
* output held at the common mode, so that it follows a sweep of vcm
vout  out   cm    0

* test currents into the folding nodes
idn1  0     dn1   0
idn2  0     dn2   0
idp1  dp1   0     0
idp2  dp2   0     0
