headroom: saturation margins at idle and near the rails
* ----------------------------------------------------------------------------
* headroom.sp  operating margins at 0.9 V and 0.15 V from each rail
* ----------------------------------------------------------------------------
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
vin   in    0     pwl(0 0.9 10u 0.9 10.5u 0.15 20u 0.15 20.5u {vdd-0.15} 30u {vdd-0.15})
vfb   out   inn   0

* ============================================================================
* Saved nodes and device margins
* ============================================================================
* The input core is read at its ports alone, because its devices are
* renumbered once it is extracted. The replica tails of gm_steering are left
* out, because they are held at the edge of saturation by design.
.save v(vdd) v(inp) v(out) v(iref) v(xdut.iin) v(xdut.gp) v(xdut.gn)
+ v(xdut.dn1) v(xdut.dn2) v(xdut.dp1) v(xdut.dp2) v(xdut.vabp) v(xdut.vabn)
+ v(xdut.ns) v(xdut.ps)
+ @m.xdut.xwilson.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xwilson.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xwilson.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xwilson.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xwilson.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xwilson.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xwilson.xm4a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xwilson.xm4a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpma.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmpma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpibn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmpibn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpnl.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmpnl.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpabn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmpabn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpbcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmpbcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmptr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmptr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrbcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmrbcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrp1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmrp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrp1b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmrp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrp2a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmrp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrp2b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmrp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpbp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmpbp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xbias.xmnl.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmnl.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmnibp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmnibp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmnbp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmnbp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmnabp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmnabp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmvxa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmvxa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmvxd.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmvxd.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmnbcp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmnbcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmtr1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmtr1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmrbcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmrbcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmnvy.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmnvy.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmpvy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmpvy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpdy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmpdy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrn1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmrn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrn1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmrn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrn2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmrn2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmrn2b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmrn2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xtmaster.xmrpt.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xtmaster.xmrpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xtmaster.xmrpa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xtmaster.xmrpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xtmaster.xmrpb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xtmaster.xmrpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xtmaster.xmncm.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtmaster.xmncm.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtmaster.xmnd.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtmaster.xmnd.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtmaster.xmnm.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtmaster.xmnm.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsum.xms1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsum.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsum.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsum.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsum.xmt2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsum.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsum.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsum.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsum.xmb1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsum.xmb1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsum.xmb2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsum.xmb2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsum.xmfpa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsum.xmfpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmabpa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmabpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmabpb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmabpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmabna.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xmabna.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmabnb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xmabnb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmona.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xmona.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xout.xmona.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xout.xmonb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xout.xmonb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xmonb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmstp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsteer.xmstp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmstn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsteer.xmstn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xsteer.xmrps.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsteer.xmrps.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmrpk.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsteer.xmrpk.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xsteer.xmrpr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsteer.xmrpr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmrns.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsteer.xmrns.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmrnk.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsteer.xmrnk.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmrnr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsteer.xmrnr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xsteer.xmswp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsteer.xmswn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmkpd.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsteer.xmkpd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsteer.xmkpn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmkpc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsteer.xmkpc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xsteer.xmknd.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer.xmknd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer.xmknp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer.xmcpd.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer.xmcpd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer.xmcp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer.xmcp2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xwilson.xm3a.msky130_fd_pr__nfet_01v8_lvt[vgs]
.tran 20n 30u 0 50n

.control
run
set filetype=binary
write headroom.raw
.endc
.end
