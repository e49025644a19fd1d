pairs_named: input-pair tails probed by name
* ----------------------------------------------------------------------------
* pairs_named.sp  tails by balance and by name, schematic core only
* ----------------------------------------------------------------------------
* It also reads the tail devices by name, so it serves only while the core is
* a schematic. The pairs bench takes the tails by balance alone; this deck
* prints both, so the balance (pair from the summing stage, switch and copy
* from gm_steering) can be compared with the tail device itself.
.include cells/railbuffer.spice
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
+ @m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8_lvt[id]
.tran 20n 64u 0 50n

.control
run

* tails by current balance, as in the pairs bench
let npair = (@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[id]) - (@m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id])
let ppair = (@m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[id]) - (@m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[id])
let nswitch = abs(@m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[id])
let pswitch = abs(@m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[id])
let ntail = npair + nswitch - abs(@m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[id])
let ptail = ppair + pswitch - abs(@m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[id])

* the tail devices by name
let nnamed = abs(@m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id])
let pnamed = abs(@m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8_lvt[id])

* mid-supply plateau
meas tran n_mid avg ntail from=34u to=36u
meas tran p_mid avg ptail from=34u to=36u
meas tran nsw_mid avg nswitch from=34u to=36u
meas tran psw_mid avg pswitch from=34u to=36u
meas tran nn_mid avg nnamed from=34u to=36u
meas tran pn_mid avg pnamed from=34u to=36u
let n_share = 100*(n_mid - nsw_mid)/n_mid
let p_share = 100*(p_mid - psw_mid)/p_mid
let overlap_pct = (n_share + p_share)/2 - abs(n_share - p_share)/2
let named_n_share = 100*(nn_mid - nsw_mid)/nn_mid
let named_p_share = 100*(pn_mid - psw_mid)/pn_mid
let named_overlap_pct = (named_n_share + named_p_share)/2 - abs(named_n_share - named_p_share)/2
let n_balance_error_pct = 100*(n_mid - nn_mid)/nn_mid
let p_balance_error_pct = 100*(p_mid - pn_mid)/pn_mid
print overlap_pct named_overlap_pct n_share named_n_share p_share named_p_share
print n_balance_error_pct p_balance_error_pct
.endc
.end
