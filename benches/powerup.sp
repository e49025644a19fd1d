powerup: supply ramp with a fine time step, held at a chosen level
* ----------------------------------------------------------------------------
* powerup.sp  start-up ramp resolved to 2 ns, optional hold
* ----------------------------------------------------------------------------
* The supply ramps at the startup bench's slope and stops at {hold}, which is
* the corner's own level unless set. The reference current keeps its own
* 10 us ramp, as in the startup bench. The 2 ns step ceiling resolves rings
* up to about 50 MHz, which the startup bench's 40 ns ceiling cannot.
.include cells/railbuffer.spice
.param lowpower=0 hold={vdd} settle=10u
.param rise={10u*hold/vdd}

* ============================================================================
* Supply ramp, with the reference, range and input following it
* ============================================================================
vdd   vdd   0     pwl(0 0 {rise} {hold})
iref  vdd   iref  pwl(0 0 10u 10u)
rref  vdd   iref  10meg
cref  vdd   iref  2p
vrng  rng   0     pwl(0 0 {rise} {lowpower*hold})
rrng  rng   range 10k
vin   in    0     pwl(0 0 {rise} {hold/2})
rin   in    inp   1k
rt5   trim5 0     10k
rt4   trim4 0     10k
rt3   trim3 0     10k
rt2   trim2 0     10k
rt1   trim1 0     10k
rt0   trim0 0     10k
vfb   out   inn   0
xdut  vdd 0 inp inn out iref range trim5 trim4 trim3 trim2 trim1 trim0 railbuffer
cl    out   0     10p

* ============================================================================
* Saved signals
* ============================================================================
.save v(vdd) v(inp) v(out) v(xdut.gp) v(xdut.gn) v(xdut.vabp) v(xdut.vabn)
+ v(xdut.vbp) v(xdut.dn2) v(xdut.dp2)
+ @m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xout.xmona.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xout.xmonb.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id]

.tran 2n {rise+settle} 0 2n

.control
run
* each output device is two instances, a quarter and the switched rest
let output_pmos = @m.xdut.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[id]
let output_nmos = @m.xdut.xout.xmona.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xout.xmonb.msky130_fd_pr__nfet_01v8_lvt[id]
write powerup.raw v(vdd) v(inp) v(out) v(xdut.gp) v(xdut.gn) v(xdut.vabp) v(xdut.vabn) v(xdut.vbp) v(xdut.dn2) v(xdut.dp2) output_pmos output_nmos @m.xdut.xsum.xms2.msky130_fd_pr__pfet_01v8[id]
.endc
.end
