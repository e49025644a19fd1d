startup: supply ramp, bias settling and end state
* ----------------------------------------------------------------------------
* startup.sp  0 to VDD in 10 us, every branch current saved
* ----------------------------------------------------------------------------
* Every device current is saved and the branches are picked by value in the
* post script, because the extracted core's devices are renumbered.
.include cells/railbuffer.spice
.param lowpower=0 irefcase=0 ramp=0

* ============================================================================
* Reference arrival
* ============================================================================
* irefcase 0 ramps IREF with the supply, 1 holds the full 10 uA before the
* supply ramps, and 2 steps it in 100 ns, 5 us after the supply crosses 1.62 V.
* With ramp = 0 every source holds its final value from the start.
.param iref_late  = {10u*1.62/vdd + 5u}
.param iref_early = {irefcase == 1 ? 10u : 0}
.param iref_begin = {ramp == 0 ? 10u : iref_early}
.param iref_knee  = {irefcase == 2 ? iref_late : 5u}
.param iref_mid   = {ramp == 0 ? 10u : irefcase == 0 ? 5u : iref_early}
.param iref_full  = {irefcase == 2 ? iref_late + 100n : 10u}

* ============================================================================
* Supply ramp, with the reference, range and input following it
* ============================================================================
* The input ends at 0.9 V and not VDD/2, so that the ramp ends in the
* quiescent bench's idle state at every corner.
vdd   vdd   0     pwl(0 {vdd*(1-ramp)} 10u {vdd})
iref  vdd   iref  pwl(0 {iref_begin} {iref_knee} {iref_mid} {iref_full} 10u)
rref  vdd   iref  10meg
cref  vdd   iref  2p
vrng  rng   0     pwl(0 {lowpower*vdd*(1-ramp)} 10u {lowpower*vdd})
rrng  rng   range 10k
vin   in    0     pwl(0 {0.9*(1-ramp)} 10u 0.9)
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
* The idle state is a transient from the operating point with every source
* at its final value, as in the quiescent bench, so that an operating point
* that is not stable moves away during it. It runs before the ramp on the
* same mismatch sample, so that it cannot start from the state in which the
* ramp ends.
.control
run
write idle.raw
alterparam ramp=1
reset
run
write startup.raw
.endc
.end
