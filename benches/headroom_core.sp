headroom_core: input core margins by device name
* ----------------------------------------------------------------------------
* headroom_core.sp  input core device margins, schematic core only
* ----------------------------------------------------------------------------
* It reads the core's devices by name, so it serves only while the core is a
* schematic. The headroom bench reads the core at its nets alone.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
vin   in    0     pwl(0 0.9 10u 0.9 10.5u 0.15 20u 0.15 20.5u {vdd-0.15} 30u {vdd-0.15})
vfb   out   inn   0

* ============================================================================
* Saved nodes and device margins
* ============================================================================
.save v(vdd) v(inp) v(xdut.dn1) v(xdut.dn2) v(xdut.dp1) v(xdut.dp2)
+ v(xdut.ns) v(xdut.ps)
+ @m.xdut.xpairs.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xpairs.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xpairs.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xpairs.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[vds]     @m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpairs.xmntr.msky130_fd_pr__nfet_01v8[vds]    @m.xdut.xpairs.xmntr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xpairs.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpairs.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xpairs.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpairs.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xpairs.xmptr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpairs.xmptr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.tran 20n 30u 0 50n

.control
run
set filetype=binary
write headroom_core.raw
.endc
.end
