pairs: overlap of the two input pairs
* ----------------------------------------------------------------------------
* pairs.sp  tail currents by balance on the summing stage
* ----------------------------------------------------------------------------
* The tails are taken on the schematic summing stage, so the same deck reads
* them when the input pairs are extracted and renumbered. Every leaf cell but
* input_pairs is included here, so the configuration that lists only the
* drawn core still finds the rest of the buffer.
.include cells/railbuffer.spice
.include cells/wilson_mirror.spice
.include cells/bias_distribution.spice
.include cells/summing_stage.spice
.include cells/output_stage.spice
.include cells/trim_dac.spice
.include cells/trim_master.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
.param lo=0.15 mid={vdd/2} hi={vdd-0.15}
vin   in    0     pwl(0 {lo} 8u {lo} 28u {mid} 36u {mid} 56u {hi} 64u {hi})
vfb   out   inn   0

.save v(inp)
+ @m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 20n 64u 0 50n

.control
run

* tails by current balance
let ntail = (@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id]) - (@m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id])
let ptail = (@m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[id]) - (@m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[id])

* plateaus
meas tran p_alone avg ptail from=6u to=8u
meas tran n_mid avg ntail from=34u to=36u
meas tran p_mid avg ptail from=34u to=36u
meas tran n_alone avg ntail from=62u to=64u
let n_share = 100*n_mid/n_alone
let p_share = 100*p_mid/p_alone
let overlap_pct = (n_share + p_share)/2 - abs(n_share - p_share)/2
let ntail_ua = 1e6*n_alone
let ptail_ua = 1e6*p_alone

* window edges on the ramps
let nrel = ntail/n_alone
let prel = ptail/p_alone
meas tran window_low_v find v(inp) when nrel=0.9 rise=1 from=8u to=28u
meas tran window_high_v find v(inp) when prel=0.9 fall=1 from=36u to=56u
print overlap_pct n_share p_share ntail_ua ptail_ua window_low_v window_high_v
.endc
.end
