slew: slew rate and output swing of the follower
* ----------------------------------------------------------------------------
* slew.sp  0.3 V to 1.5 V steps, and the output at each rail
* ----------------------------------------------------------------------------
* Each slope is taken between 20% and 80% of the output step, whose ends are
* the output's own plateaus before the edges. The swing comes from a DC sweep
* of the input from 0 V to VDD, with no load but the 10 pF.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
.param half={4u+6u*lowpower}
vin   in    0     pulse(0.3 1.5 2u 10n 10n {half} {4*half})
vfb   out   inn   0

.save v(vdd) v(in) v(out)
.tran 2n {2u+2*half} 0 5n

.control
run

* edges and plateaus
meas tran edge_up   when v(in)=0.9 rise=1
meas tran edge_down when v(in)=0.9 fall=1
let low_from   = edge_up - 0.5u
let high_from  = edge_down - 0.5u
meas tran out_low  avg v(out) from=$&low_from to=$&edge_up
meas tran out_high avg v(out) from=$&high_from to=$&edge_down

* 20% to 80% slopes
let step = out_high - out_low
let level20 = out_low + 0.2*step
let level80 = out_low + 0.8*step
meas tran rise20 when v(out)=$&level20 rise=1 td=$&edge_up
meas tran rise80 when v(out)=$&level80 rise=1 td=$&edge_up
meas tran fall80 when v(out)=$&level80 fall=1 td=$&edge_down
meas tran fall20 when v(out)=$&level20 fall=1 td=$&edge_down
let slew_rise_v_us = 1e-6*0.6*step/(rise80 - rise20)
let slew_fall_v_us = 1e-6*0.6*step/(fall20 - fall80)
print slew_rise_v_us slew_fall_v_us

* swing at the rails
op
let top = v(vdd)
let increment = top/180
dc vin 0 $&top $&increment
let last = length(v(out)) - 1
let swing_low_mv  = 1000*v(out)[0]
let swing_high_mv = 1000*(v(vdd)[last] - v(out)[last])
print swing_low_mv swing_high_mv
.endc
.end
