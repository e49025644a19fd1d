thd: harmonic distortion of the follower at 1 kHz
* ----------------------------------------------------------------------------
* thd.sp  1.2 Vpp sine about 0.9 V, coherent record
* ----------------------------------------------------------------------------
* The first period settles and the next five are kept, resampled onto the
* 0.5 us grid of the analysis, so the record holds exactly five periods for an
* unwindowed FFT (post_thd.py holds the same frequency and count). The default
* reltol bounds Newton errors only to about 90 uV, near -76 dBc, so the
* tolerances are tightened and the step is capped at the grid.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
vin   in    0     sin(0.9 0.6 1k)
vfb   out   inn   0

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.save v(in) v(out)
.tran 0.5u 6m 1m 0.5u

.control
run
linearize v(in) v(out)
set filetype=binary
write thd.raw v(in) v(out)
.endc
.end
