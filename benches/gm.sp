gm: input gm across the common-mode range
* ----------------------------------------------------------------------------
* gm.sp  open-loop gain at 100 kHz across the common mode
* ----------------------------------------------------------------------------
* The follower stays closed at DC and the AC drive sits inside the loop, so
* each point runs at its own operating point. At 100 kHz the gain lies on
* the Miller integrator's slope, gm over 2 pi f Cm, and the extracted core's
* devices need not be named.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
.csparam supply={vdd}
vin   in    0     0.9
vi    out   inn   dc 0 ac 1

.control
setplot const
let low    = 0.15
let high   = supply - 0.15
let points = 27
let gain   = vector(points)
let vcm_v  = vector(points)
let k = 0
while k < points
  let level = low + (high - low)*k/(points - 1)
  alter vin dc = level
  ac lin 1 100k 100k
  let magnitude = abs(v(out)/v(inn))
  setplot const
  let gain[k]  = ac1.magnitude
  let vcm_v[k] = level
  destroy ac1
  let k = k + 1
end
print vcm_v gain
let gain_max    = vecmax(gain)
let gain_min    = vecmin(gain)
let gm_flatness = gain_max/gain_min
print gm_flatness gain_max gain_min
.endc
.end
