loop: loop gain of the unity-gain follower
* ----------------------------------------------------------------------------
* loop.sp  loop gain by two injections
* ----------------------------------------------------------------------------
* The input sits at vcm, or at 0.15 V from VSS (rail = 1) or from VDD
* (rail = 2).
* The loop is opened between OUT and INN by a 0 V source, with a current
* source at the INN side. Both injections run on the one operating point.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0 vinj=1 iinj=0 vcm=0.9 rail=0
vin   in    0     {rail == 1 ? 0.15 : rail == 2 ? vdd-0.15 : vcm}
vi    x     out   dc 0 ac {vinj}
ii    0     x     dc 0 ac {iinj}
vfb   x     inn   0

.control
ac dec 40 1k 1g
let vx1 = v(x)
let ix1 = i(vi)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 1g
let vx2 = v(x)
let ix2 = i(vi)
let vx1 = ac1.vx1
let ix1 = ac1.ix1
set filetype=binary
write loop.raw vx1 ix1 vx2 ix2
.endc
.end
