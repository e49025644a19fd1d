noise: input-referred noise of the unity-gain follower
* ----------------------------------------------------------------------------
* noise.sp  noise at OUT referred to the input source
* ----------------------------------------------------------------------------
* Sparse is selected because KLU, the default solver of some ngspice builds,
* gives wrong .noise results. The fixture's 1 kohm source resistor is counted
* in the input-referred density.
.option sparse
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0 vcm=0.9
vin   in    0     dc {vcm} ac 1
vfb   out   inn   0

.control
* a summary at every point keeps each device's contribution
noise v(out) vin dec 20 10 10meg 1

setplot noise1
set filetype=binary
write noise.raw all

* integrated at OUT, 10 Hz to 10 MHz
setplot noise2
let noise_int_uv = 1e6*onoise_total
print noise_int_uv
.endc
.end
