startup: supply ramp, bias settling and end state
* ----------------------------------------------------------------------------
* startup.sp  0 to VDD in 10 us, every branch current saved
* ----------------------------------------------------------------------------
* Every device current is saved and the branches are picked by value in the
* post script, because the extracted core's devices are renumbered.
.include cells/railbuffer.spice
.param lowpower=0 irefcase=0

* ============================================================================
* Reference arrival
* ============================================================================
* irefcase 0 ramps IREF with the supply, 1 holds the full 10 uA before the
* supply ramps, and 2 steps it in 100 ns, 5 us after the supply crosses 1.62 V.
.param iref_late  = {10u*1.62/vdd + 5u}
.param iref_begin = {irefcase == 1 ? 10u : 0}
.param iref_knee  = {irefcase == 2 ? iref_late : 5u}
.param iref_mid   = {irefcase == 0 ? 5u : iref_begin}
.param iref_full  = {irefcase == 2 ? iref_late + 100n : 10u}

* ============================================================================
* Supply ramp, with the reference, range and input following it
* ============================================================================
* The input ends at 0.9 V and not VDD/2, so that the ramp ends in the
* quiescent bench's idle state at every corner. The DC values are that same
* state, which the operating point below solves on this run's own mismatch
* sample.
vdd   vdd   0     dc {vdd}            pwl(0 0 10u {vdd})
iref  vdd   iref  dc 10u              pwl(0 {iref_begin} {iref_knee} {iref_mid} {iref_full} 10u)
rref  vdd   iref  10meg
cref  vdd   iref  2p
vrng  rng   0     dc {lowpower*vdd}   pwl(0 0 10u {lowpower*vdd})
rrng  rng   range 10k
vin   in    0     dc 0.9              pwl(0 0 10u 0.9)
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

.option savecurrents
.tran 20n 60u 0 40n

* ============================================================================
* Idle state, then the ramp
* ============================================================================
* The operating point runs before the ramp, so that it cannot start from the
* state in which the ramp ends.
.control
op
write idle.raw
run
write startup.raw
.endc
.end
