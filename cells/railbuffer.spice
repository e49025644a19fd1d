* ----------------------------------------------------------------------------
* railbuffer.spice  rail-to-rail class-AB buffer, top cell
* ----------------------------------------------------------------------------

.subckt railbuffer VDD VSS INP INN OUT IREF RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xwilson  VDD VSS IREF RANGE IIN wilson_mirror
xbias    VDD VSS RANGE RANGEB IIN VBP VBCP VBN VBCN VABP VABN VABPS VABNS VTRIM IBN IBP
+         TDROP bias_distribution
xpairs   VDD VSS INP INN IBN IBP DN1 DN2 DP1 DP2 NS PS input_pairs
xsum     VDD VSS RANGE RANGEB DN1 DN2 DP1 DP2 GP GN VBP VBCP VBCN VABP VABN VABPS VABNS
+         summing_stage
xout     VDD VSS RANGE RANGEB GP GN OUT DN2 DP2 VABP VABN VABPS VABNS output_stage
xtrim    VDD VSS VTRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DN1 DN2 trim_dac
* Kept last, so that adding them left the mismatch draws of the other blocks
* unchanged for each seed.
xtmaster VDD VSS RANGE IIN TDROP VTRIM trim_master
xsteer   VDD VSS NS PS IBN IBP DN1 DN2 gm_steering

.ends railbuffer
