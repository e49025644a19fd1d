small_step: 10 mV step overshoot of the follower
* ----------------------------------------------------------------------------
* small_step.sp  overshoot of 10 mV steps about 0.9 V
* ----------------------------------------------------------------------------
* The edges are 1 ns, well inside the loop's rise time, so the peak shows
* the damping of the loop and not the source. Each overshoot is taken against
* the output's own plateaus before the edges, so the follower's offset drops
* out.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
.param half=3u
vin   in    0     pulse(0.895 0.905 2u 1n 1n {half} {4*half})
vfb   out   inn   0

.save v(in) v(out)
.tran 1n {2u+2*half} 0 1n

.control
run

* edges and plateaus
meas tran edge_up   when v(in)=0.9 rise=1
meas tran edge_down when v(in)=0.9 fall=1
let low_from  = edge_up - 0.5u
let high_from = edge_down - 0.5u
meas tran out_low  avg v(out) from=$&low_from to=$&edge_up
meas tran out_high avg v(out) from=$&high_from to=$&edge_down

* peaks past each plateau
meas tran peak   max v(out) from=$&edge_up to=$&edge_down
meas tran trough min v(out) from=$&edge_down
let step = out_high - out_low
let overshoot_rise_pct = 100*(peak - out_high)/step
let overshoot_fall_pct = 100*(out_low - trough)/step
let overshoot_pct = 0.5*(overshoot_rise_pct + overshoot_fall_pct + abs(overshoot_rise_pct - overshoot_fall_pct))
let step_mv = 1000*step
print overshoot_pct overshoot_rise_pct overshoot_fall_pct step_mv
.endc
.end
