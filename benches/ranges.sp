ranges: branch currents in both ranges
* ----------------------------------------------------------------------------
* ranges.sp  branch currents, fast and low power, at idle
* ----------------------------------------------------------------------------
* Schematic blocks are read by device name. The core's tails are taken by
* current balance on the summing stage, as in the pairs bench, so the deck
* still reads them when the input pairs are extracted and renumbered.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
vin   in    0     0.9
vfb   out   inn   0

.save i(vdd)
+ @m.xdut.xbias.xmpibn.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpnl.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpabn.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpbcn.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpdy.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmptr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xtmaster.xmrpt.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmnibp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmnbp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmnabp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmnbcp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsum.xmt2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xtrim.xunit4_00.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmpma.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpmb.msky130_fd_pr__pfet_01v8_lvt[id]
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
.tran 10n 12u

.control

* ============================================================================
* Fast range, then low power on the same sample
* ============================================================================
run
alterparam lowpower=1
reset
run

* ============================================================================
* Branch currents at idle, in uA
* ============================================================================
* A PMOS drain current reads negative, so every branch is taken in magnitude.

* fast
setplot tran1
let iq = abs(i(vdd))
meas tran f_iq avg iq from=10u to=12u
let b_master = abs(@m.xdut.xbias.xmpma.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xmpmb.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_master avg b_master from=10u to=12u
let b_pibn = abs(@m.xdut.xbias.xmpibn.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_pibn avg b_pibn from=10u to=12u
let b_pnl = abs(@m.xdut.xbias.xmpnl.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_pnl avg b_pnl from=10u to=12u
let b_pabn = abs(@m.xdut.xbias.xmpabn.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_pabn avg b_pabn from=10u to=12u
let b_pbcn = abs(@m.xdut.xbias.xmpbcn.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_pbcn avg b_pbcn from=10u to=12u
let b_pdy = abs(@m.xdut.xbias.xmpdy.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_pdy avg b_pdy from=10u to=12u
let b_ptr = abs(@m.xdut.xbias.xmptr.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_ptr avg b_ptr from=10u to=12u
let b_rpt = abs(@m.xdut.xtmaster.xmrpt.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_rpt avg b_rpt from=10u to=12u
let b_nibp = abs(@m.xdut.xbias.xmnibp.msky130_fd_pr__nfet_01v8[id])
meas tran f_nibp avg b_nibp from=10u to=12u
let b_nbp = abs(@m.xdut.xbias.xmnbp.msky130_fd_pr__nfet_01v8[id])
meas tran f_nbp avg b_nbp from=10u to=12u
let b_nabp = abs(@m.xdut.xbias.xmnabp.msky130_fd_pr__nfet_01v8[id])
meas tran f_nabp avg b_nabp from=10u to=12u
let b_nbcp = abs(@m.xdut.xbias.xmnbcp.msky130_fd_pr__nfet_01v8[id])
meas tran f_nbcp avg b_nbcp from=10u to=12u
let b_ms1 = abs(@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id])
meas tran f_ms1 avg b_ms1 from=10u to=12u
let b_ms2 = abs(@m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id])
meas tran f_ms2 avg b_ms2 from=10u to=12u
let b_mt2 = abs(@m.xdut.xsum.xmt2.msky130_fd_pr__pfet_01v8[id])
meas tran f_mt2 avg b_mt2 from=10u to=12u
let b_out = abs(@m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran f_out avg b_out from=10u to=12u
let b_unit = abs(@m.xdut.xtrim.xunit4_00.msky130_fd_pr__nfet_01v8[id])
meas tran f_unit avg b_unit from=10u to=12u
let b_ntail = abs(@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[id]) - abs(@m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran f_ntail avg b_ntail from=10u to=12u
let b_ptail = abs(@m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[id]) - abs(@m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[id]) - abs(@m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[id])
meas tran f_ptail avg b_ptail from=10u to=12u

* low power
setplot tran2
let iq = abs(i(vdd))
meas tran l_iq avg iq from=10u to=12u
let b_master = abs(@m.xdut.xbias.xmpma.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xmpmb.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_master avg b_master from=10u to=12u
let b_pibn = abs(@m.xdut.xbias.xmpibn.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_pibn avg b_pibn from=10u to=12u
let b_pnl = abs(@m.xdut.xbias.xmpnl.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_pnl avg b_pnl from=10u to=12u
let b_pabn = abs(@m.xdut.xbias.xmpabn.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_pabn avg b_pabn from=10u to=12u
let b_pbcn = abs(@m.xdut.xbias.xmpbcn.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_pbcn avg b_pbcn from=10u to=12u
let b_pdy = abs(@m.xdut.xbias.xmpdy.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_pdy avg b_pdy from=10u to=12u
let b_ptr = abs(@m.xdut.xbias.xmptr.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_ptr avg b_ptr from=10u to=12u
let b_rpt = abs(@m.xdut.xtmaster.xmrpt.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_rpt avg b_rpt from=10u to=12u
let b_nibp = abs(@m.xdut.xbias.xmnibp.msky130_fd_pr__nfet_01v8[id])
meas tran l_nibp avg b_nibp from=10u to=12u
let b_nbp = abs(@m.xdut.xbias.xmnbp.msky130_fd_pr__nfet_01v8[id])
meas tran l_nbp avg b_nbp from=10u to=12u
let b_nabp = abs(@m.xdut.xbias.xmnabp.msky130_fd_pr__nfet_01v8[id])
meas tran l_nabp avg b_nabp from=10u to=12u
let b_nbcp = abs(@m.xdut.xbias.xmnbcp.msky130_fd_pr__nfet_01v8[id])
meas tran l_nbcp avg b_nbcp from=10u to=12u
let b_ms1 = abs(@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id])
meas tran l_ms1 avg b_ms1 from=10u to=12u
let b_ms2 = abs(@m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id])
meas tran l_ms2 avg b_ms2 from=10u to=12u
let b_mt2 = abs(@m.xdut.xsum.xmt2.msky130_fd_pr__pfet_01v8[id])
meas tran l_mt2 avg b_mt2 from=10u to=12u
let b_out = abs(@m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran l_out avg b_out from=10u to=12u
let b_unit = abs(@m.xdut.xtrim.xunit4_00.msky130_fd_pr__nfet_01v8[id])
meas tran l_unit avg b_unit from=10u to=12u
let b_ntail = abs(@m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[id]) - abs(@m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran l_ntail avg b_ntail from=10u to=12u
let b_ptail = abs(@m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[id]) - abs(@m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[id]) - abs(@m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[id])
meas tran l_ptail avg b_ptail from=10u to=12u

* ============================================================================
* Copy accuracy, fast range, and the range ratio
* ============================================================================
* The Wilson output (master) is exact by construction and is printed only.
* The class-AB quiescent current is set by translinear loops, not mirrored,
* so it counts in the range ratio but not in the copy error. The trim unit
* follows the pairs' gm rather than the bias current, and both cascode bias
* branches (xmnbcp, xmpdy) carry the output PMOS's Vsg over resistors, so
* neither has a copy error. The NMOS one (xmpdy) counts in the range ratio.
setplot tran1
let copy_error_pct = 0
let ratio_error_pct = 0
let mirror_ratio_error_pct = 0
let master_fast_ua = 1e6*tran1.f_master
let master_low_ua = 1e6*tran2.l_master
let master_ratio = tran1.f_master/tran2.l_master
print master_fast_ua master_low_ua master_ratio
let pibn_fast_ua = 1e6*tran1.f_pibn
let pibn_low_ua = 1e6*tran2.l_pibn
let pibn_ratio = tran1.f_pibn/tran2.l_pibn
print pibn_fast_ua pibn_low_ua pibn_ratio
let e = 100*abs(pibn_fast_ua/15 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(pibn_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let pnl_fast_ua = 1e6*tran1.f_pnl
let pnl_low_ua = 1e6*tran2.l_pnl
let pnl_ratio = tran1.f_pnl/tran2.l_pnl
print pnl_fast_ua pnl_low_ua pnl_ratio
let e = 100*abs(pnl_fast_ua/15 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(pnl_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let pabn_fast_ua = 1e6*tran1.f_pabn
let pabn_low_ua = 1e6*tran2.l_pabn
let pabn_ratio = tran1.f_pabn/tran2.l_pabn
print pabn_fast_ua pabn_low_ua pabn_ratio
let e = 100*abs(pabn_fast_ua/5 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(pabn_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let pbcn_fast_ua = 1e6*tran1.f_pbcn
let pbcn_low_ua = 1e6*tran2.l_pbcn
let pbcn_ratio = tran1.f_pbcn/tran2.l_pbcn
print pbcn_fast_ua pbcn_low_ua pbcn_ratio
let e = 100*abs(pbcn_fast_ua/0.9375 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(pbcn_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let pdy_fast_ua = 1e6*tran1.f_pdy
let pdy_low_ua = 1e6*tran2.l_pdy
let pdy_ratio = tran1.f_pdy/tran2.l_pdy
print pdy_fast_ua pdy_low_ua pdy_ratio
let e = 100*abs(pdy_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
let ptr_fast_ua = 1e6*tran1.f_ptr
let ptr_low_ua = 1e6*tran2.l_ptr
let ptr_ratio = tran1.f_ptr/tran2.l_ptr
print ptr_fast_ua ptr_low_ua ptr_ratio
let e = 100*abs(ptr_fast_ua/1 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(ptr_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let rpt_fast_ua = 1e6*tran1.f_rpt
let rpt_low_ua = 1e6*tran2.l_rpt
let rpt_ratio = tran1.f_rpt/tran2.l_rpt
print rpt_fast_ua rpt_low_ua rpt_ratio
let e = 100*abs(rpt_fast_ua/5 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(rpt_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let nibp_fast_ua = 1e6*tran1.f_nibp
let nibp_low_ua = 1e6*tran2.l_nibp
let nibp_ratio = tran1.f_nibp/tran2.l_nibp
print nibp_fast_ua nibp_low_ua nibp_ratio
let e = 100*abs(nibp_fast_ua/15 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(nibp_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let nbp_fast_ua = 1e6*tran1.f_nbp
let nbp_low_ua = 1e6*tran2.l_nbp
let nbp_ratio = tran1.f_nbp/tran2.l_nbp
print nbp_fast_ua nbp_low_ua nbp_ratio
let e = 100*abs(nbp_fast_ua/5 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(nbp_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let nabp_fast_ua = 1e6*tran1.f_nabp
let nabp_low_ua = 1e6*tran2.l_nabp
let nabp_ratio = tran1.f_nabp/tran2.l_nabp
print nabp_fast_ua nabp_low_ua nabp_ratio
let e = 100*abs(nabp_fast_ua/5 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(nabp_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let nbcp_fast_ua = 1e6*tran1.f_nbcp
let nbcp_low_ua = 1e6*tran2.l_nbcp
let nbcp_ratio = tran1.f_nbcp/tran2.l_nbcp
print nbcp_fast_ua nbcp_low_ua nbcp_ratio
let ms1_fast_ua = 1e6*tran1.f_ms1
let ms1_low_ua = 1e6*tran2.l_ms1
let ms1_ratio = tran1.f_ms1/tran2.l_ms1
print ms1_fast_ua ms1_low_ua ms1_ratio
let e = 100*abs(ms1_fast_ua/22.5 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(ms1_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let ms2_fast_ua = 1e6*tran1.f_ms2
let ms2_low_ua = 1e6*tran2.l_ms2
let ms2_ratio = tran1.f_ms2/tran2.l_ms2
print ms2_fast_ua ms2_low_ua ms2_ratio
let e = 100*abs(ms2_fast_ua/22.5 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(ms2_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let mt2_fast_ua = 1e6*tran1.f_mt2
let mt2_low_ua = 1e6*tran2.l_mt2
let mt2_ratio = tran1.f_mt2/tran2.l_mt2
print mt2_fast_ua mt2_low_ua mt2_ratio
let e = 100*abs(mt2_fast_ua/10 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(mt2_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let out_fast_ua = 1e6*tran1.f_out
let out_low_ua = 1e6*tran2.l_out
let out_ratio = tran1.f_out/tran2.l_out
print out_fast_ua out_low_ua out_ratio
let e = 100*abs(out_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
let unit_fast_ua = 1e6*tran1.f_unit
let unit_low_ua = 1e6*tran2.l_unit
let unit_ratio = tran1.f_unit/tran2.l_unit
print unit_fast_ua unit_low_ua unit_ratio
let ntail_fast_ua = 1e6*tran1.f_ntail
let ntail_low_ua = 1e6*tran2.l_ntail
let ntail_ratio = tran1.f_ntail/tran2.l_ntail
print ntail_fast_ua ntail_low_ua ntail_ratio
let e = 100*abs(ntail_fast_ua/10 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(ntail_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let ptail_fast_ua = 1e6*tran1.f_ptail
let ptail_low_ua = 1e6*tran2.l_ptail
let ptail_ratio = tran1.f_ptail/tran2.l_ptail
print ptail_fast_ua ptail_low_ua ptail_ratio
let e = 100*abs(ptail_fast_ua/10 - 1)
if e > copy_error_pct
  let copy_error_pct = e
end
let e = 100*abs(ptail_ratio/4 - 1)
if e > ratio_error_pct
  let ratio_error_pct = e
end
if e > mirror_ratio_error_pct
  let mirror_ratio_error_pct = e
end
let iq_fast_ua = 1e6*tran1.f_iq
let iq_low_ua = 1e6*tran2.l_iq
print iq_fast_ua iq_low_ua copy_error_pct ratio_error_pct mirror_ratio_error_pct
.endc
.end
