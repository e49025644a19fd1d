follower_sweep: follower error over the input range, written out
* ----------------------------------------------------------------------------
* follower_sweep.sp  follower.sp with its DC sweep kept in a raw file
* ----------------------------------------------------------------------------
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
vin   in    0     0.9
vfb   out   inn   0

.control
op
let top = v(vdd) - 0.15
dc vin 0.15 $&top 0.01
let error = 1000*abs(v(out)-v(inp))
let error_mv = vecmax(error)
print error_mv
write follower_sweep.raw v(inp) v(out)
.endc
.end
