pairs: overlap of the two input pairs
* ----------------------------------------------------------------------------
* pairs.sp  pair and switch currents outside the drawn core
* ----------------------------------------------------------------------------
* Each pair's current is taken by balance on the schematic summing stage and
* each switch's current in gm_steering, so the same deck reads them when the
* input pairs are extracted and renumbered. A tail carries its pair and its
* switch, less the copy that the other switch's mirror adds at its common
* source. Every leaf cell but
* input_pairs is included here, so the configuration that lists only the
* drawn core still finds the rest of the buffer.
.include cells/railbuffer.spice
.include cells/wilson_mirror.spice
.include cells/bias_distribution.spice
.include cells/gm_steering.spice
.include cells/summing_stage.spice
.include cells/output_stage.spice
.include cells/trim_dac.spice
.include cells/trim_master.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
.param lo=0.15 mid={vdd/2} hi={vdd-0.15}
* The last ramp runs on to VDD, because at fs, 85 C in low power the p pair
* keeps 90% of its tail past VDD - 0.15 V and its hand-over lies beyond the
* input range.
vin   in    0     pwl(0 {lo} 8u {lo} 28u {mid} 36u {mid} 56u {hi} 64u {hi} 72u {vdd})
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
+ @m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[id]
.tran 20n 72u 0 50n

.control
run

* pairs by current balance, switches and copies in gm_steering
let npair = (@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[id]) - (@m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id])
let ppair = (@m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[id]) - (@m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[id])
let nswitch = abs(@m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[id])
let pswitch = abs(@m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[id])
let ntail = npair + nswitch - abs(@m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[id])
let ptail = ppair + pswitch - abs(@m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[id])

* plateaus
meas tran p_alone avg ptail from=6u to=8u
meas tran n_mid avg ntail from=34u to=36u
meas tran p_mid avg ptail from=34u to=36u
meas tran nsw_mid avg nswitch from=34u to=36u
meas tran psw_mid avg pswitch from=34u to=36u
meas tran npair_mid avg npair from=34u to=36u
meas tran ppair_mid avg ppair from=34u to=36u
meas tran n_alone avg ntail from=62u to=64u
meas tran nsw_low avg nswitch from=6u to=8u
meas tran psw_high avg pswitch from=62u to=64u
let n_share = 100*(n_mid - nsw_mid)/n_mid
let p_share = 100*(p_mid - psw_mid)/p_mid
let overlap_pct = (n_share + p_share)/2 - abs(n_share - p_share)/2
let n_tail_ratio = 100*n_mid/n_alone
let p_tail_ratio = 100*p_mid/p_alone
let ntail_ua = 1e6*n_alone
let ptail_ua = 1e6*p_alone
let npair_mid_ua = 1e6*npair_mid
let ppair_mid_ua = 1e6*ppair_mid
let nswitch_mid_ua = 1e6*nsw_mid
let pswitch_mid_ua = 1e6*psw_mid
let nswitch_low_ua = 1e6*nsw_low
let pswitch_high_ua = 1e6*psw_high

* hand-over edges on the ramps, where a pair holds 90% of its own tail
let nrel = (ntail - nswitch)/ntail
let prel = (ptail - pswitch)/ptail
meas tran window_low_v find v(inp) when nrel=0.9 rise=1 from=8u to=28u
meas tran window_high_v find v(inp) when prel=0.9 fall=1 from=36u to=72u
print overlap_pct n_share p_share n_tail_ratio p_tail_ratio ntail_ua ptail_ua
print npair_mid_ua ppair_mid_ua nswitch_mid_ua pswitch_mid_ua nswitch_low_ua pswitch_high_ua
print window_low_v window_high_v
.endc
.end
