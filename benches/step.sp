step: large-step settling of the follower
* ----------------------------------------------------------------------------
* step.sp  large steps and back, 10 ns edges
* ----------------------------------------------------------------------------
* toward = 0 steps from 0.3 V to 1.3 V, and toward = 1 and 2 step 0.5 V into
* the input range's end 0.15 V from VSS and from VDD.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0
.param toward=0
.param half={4u+6u*lowpower}
.param vlow={toward == 1 ? 0.15 : toward == 2 ? vdd-0.65 : 0.3}
.param vhigh={toward == 1 ? 0.65 : toward == 2 ? vdd-0.15 : 1.3}
vin   in    0     pulse({vlow} {vhigh} 2u 10n 10n {half} {4*half})
vfb   out   inn   0

.save v(inp) v(out)
.tran 2n {2u+2*half} 0 5n

.control
run
set filetype=binary
write step.raw v(inp) v(out)
.endc
.end
