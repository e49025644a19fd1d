Wilson mirror output resistance over its output range
* ----------------------------------------------------------------------------
* wilson_sweep.sp  Wilson output resistance against gm3*ro2*ro3, swept
* ----------------------------------------------------------------------------
* Three copies of the mirror share the supply, RANGE and the swept output,
* one for each reference source impedance. The resistor lies across the
* 10 uA source, as in the buffer benches, so the 1 Mohm copy takes about
* 0.7 uA more than 10 uA.
.include cells/wilson_mirror.spice

* defaults for runs by hand
.param vdd=1.8 lowpower=0

* ============================================================================
* Supply and range
* ============================================================================
vdd     vdd     0       {vdd}
vrange  rdrive  0       {lowpower*vdd}
rrange  rdrive  range   10k

* ============================================================================
* References
* ============================================================================
iref1   vdd     ref1    10u
rref1   vdd     ref1    1meg
cref1   vdd     ref1    2p

iref10  vdd     ref10   10u
rref10  vdd     ref10   10meg
cref10  vdd     ref10   2p

iref100 vdd     ref100  10u
rref100 vdd     ref100  100meg
cref100 vdd     ref100  2p

* ============================================================================
* Mirrors and swept output
* ============================================================================
xw1     vdd 0 ref1   range out1   wilson_mirror
xw10    vdd 0 ref10  range out10  wilson_mirror
xw100   vdd 0 ref100 range out100 wilson_mirror

vout    out     0       {vdd-0.7}
vs1     out     out1    0
vs10    out     out10   0
vs100   out     out100  0

.control
set num_threads=1

* The slope is a few nA in 10 uA, under the default reltol, so the tolerance
* is tightened to keep solver noise out of it.
option reltol=1e-6

* ============================================================================
* Sweep limits
* ============================================================================
* The sweep starts 0.1 V below the compliance edge Vgs(M3) + Vdsat(M2) of
* the 10 Mohm copy at VDD - 0.7 V and ends 50 mV below VDD.
op
let edge   = @m.xw10.xm3a.msky130_fd_pr__nfet_01v8_lvt[vgs] + @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let start  = 0.01 * floor(100 * (edge - 0.1))
let stop   = v(vdd) - 0.05
let centre = 0.01 * floor(50 * (edge + stop) + 0.5)
let margin = edge + 0.1
set start  = $&start
set stop   = $&stop
set centre = $&centre
set margin = $&margin
echo "edge_v = $&edge"
echo "centre_v = $&centre"

* ============================================================================
* Sweep
* ============================================================================
* Units b, c and d of M2 and of M3 see the same voltages in either range, so
* unit b stands for all three and each sum is a + 3b.
save i(vs1) i(vs10) i(vs100)
save @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds]   @m.xw1.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xw1.xm3a.msky130_fd_pr__nfet_01v8_lvt[gds]   @m.xw1.xm3b.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xw1.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]    @m.xw1.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]   @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds]  @m.xw10.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xw10.xm3a.msky130_fd_pr__nfet_01v8_lvt[gds]  @m.xw10.xm3b.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xw10.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]   @m.xw10.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[isub] @m.xw10.xm2b.msky130_fd_pr__nfet_01v8_lvt[isub]
save @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xw100.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xw100.xm3a.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xw100.xm3b.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xw100.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]  @m.xw100.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

dc vout $start $stop 0.01

* ============================================================================
* Output resistance and hand formula at every point
* ============================================================================
* rout is the slope of the output current, hand is gm3*ro2*ro3 and sat is
* Vds - Vdsat of M2, all in Mohm and V.
let rout1   = 1e-6 / deriv(i(vs1))
let gm3     = @m.xw1.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]    + 3 * @m.xw1.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds2    = @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds]   + 3 * @m.xw1.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds3    = @m.xw1.xm3a.msky130_fd_pr__nfet_01v8_lvt[gds]   + 3 * @m.xw1.xm3b.msky130_fd_pr__nfet_01v8_lvt[gds]
let hand1   = 1e-6 * gm3 / (gds2 * gds3)
let sat1    = @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]   - @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

let rout10  = 1e-6 / deriv(i(vs10))
let gm3     = @m.xw10.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]   + 3 * @m.xw10.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds2    = @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds]  + 3 * @m.xw10.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds3    = @m.xw10.xm3a.msky130_fd_pr__nfet_01v8_lvt[gds]  + 3 * @m.xw10.xm3b.msky130_fd_pr__nfet_01v8_lvt[gds]
let hand10  = 1e-6 * gm3 / (gds2 * gds3)
let sat10   = @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]  - @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

let rout100 = 1e-6 / deriv(i(vs100))
let gm3     = @m.xw100.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]  + 3 * @m.xw100.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds2    = @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds] + 3 * @m.xw100.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds3    = @m.xw100.xm3a.msky130_fd_pr__nfet_01v8_lvt[gds] + 3 * @m.xw100.xm3b.msky130_fd_pr__nfet_01v8_lvt[gds]
let hand100 = 1e-6 * gm3 / (gds2 * gds3)
let sat100  = @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

let ratio1   = hand1 / rout1
let ratio10  = hand10 / rout10
let ratio100 = hand100 / rout100

print rout1 hand1 sat1 rout10 hand10 sat10 rout100 hand100 sat100
set filetype=ascii
write wilson_sweep.raw rout1 hand1 sat1 rout10 hand10 sat10 rout100 hand100 sat100

* ============================================================================
* Figures of the sweep
* ============================================================================
* at the centre of the range
meas dc rout_1m_mohm   find rout1    at=$centre
meas dc hand_1m_mohm   find hand1    at=$centre
meas dc ratio_1m       find ratio1   at=$centre
meas dc rout_mohm      find rout10   at=$centre
meas dc hand_mohm      find hand10   at=$centre
meas dc formula_ratio  find ratio10  at=$centre
meas dc rout_100m_mohm find rout100  at=$centre
meas dc hand_100m_mohm find hand100  at=$centre
meas dc ratio_100m     find ratio100 at=$centre

* 0.1 V above the edge, the least margin of row headroom_wilson
meas dc rout_margin_mohm find rout10   at=$margin
meas dc margin_ratio     find ratio10  at=$margin

* M2's drain-to-body current leaves IOUT without passing M3, so the loop
* cannot hold it, and gds leaves it out. Its share of the output
* conductance is taken at the top of the sweep.
let isub2 = @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[isub] + 3 * @m.xw10.xm2b.msky130_fd_pr__nfet_01v8_lvt[isub]
let share = 1e6 * deriv(isub2) * rout10
let top   = length(share) - 1
let substrate_share_top = share[top]
print substrate_share_top

* extremes while M2 is saturated
let worst_ratio_1m   = vecmax(ratio1 * (sat1 ge 0))
let worst_ratio_10m  = vecmax(ratio10 * (sat10 ge 0))
let worst_ratio_100m = vecmax(ratio100 * (sat100 ge 0))
let least_ratio_1m   = vecmin(ratio1 + 1e3 * (sat1 lt 0))
let least_ratio_10m  = vecmin(ratio10 + 1e3 * (sat10 lt 0))
let least_ratio_100m = vecmin(ratio100 + 1e3 * (sat100 lt 0))
print worst_ratio_1m worst_ratio_10m worst_ratio_100m
print least_ratio_1m least_ratio_10m least_ratio_100m

* ============================================================================
* Loop formula at the centre
* ============================================================================
* ro2*(1 + gm2*gm4/gm3*(Rs || (1 + gmb1/gm1)*ro4) + (gm2 + gmb2)/gm3) keeps
* the source impedance and the M1-M4 branch that gm3*ro2*ro3 leaves out.
* M1 and M4 are four units that always conduct.
alter vout dc = $centre
op

let gm2  = @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm]     + 3 * @m.xw1.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb2 = @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[gmbs]   + 3 * @m.xw1.xm2b.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds2 = @m.xw1.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds]    + 3 * @m.xw1.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm3  = @m.xw1.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]     + 3 * @m.xw1.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm4  = 4 * @m.xw1.xm4a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds4 = 4 * @m.xw1.xm4a.msky130_fd_pr__nfet_01v8_lvt[gds]
let body = @m.xw1.xm1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]   / @m.xw1.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let down = 1 / (1 / @rref1[resistance] + gds4 / (1 + body))
let loop_1m_mohm = 1e-6 / gds2 * (1 + gm2 * gm4 / gm3 * down + (gm2 + gmb2) / gm3)

let gm2  = @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm]    + 3 * @m.xw10.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb2 = @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[gmbs]  + 3 * @m.xw10.xm2b.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds2 = @m.xw10.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds]   + 3 * @m.xw10.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm3  = @m.xw10.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]    + 3 * @m.xw10.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm4  = 4 * @m.xw10.xm4a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds4 = 4 * @m.xw10.xm4a.msky130_fd_pr__nfet_01v8_lvt[gds]
let body = @m.xw10.xm1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]  / @m.xw10.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let down = 1 / (1 / @rref10[resistance] + gds4 / (1 + body))
let loop_mohm = 1e-6 / gds2 * (1 + gm2 * gm4 / gm3 * down + (gm2 + gmb2) / gm3)

let gm2  = @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm]   + 3 * @m.xw100.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb2 = @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[gmbs] + 3 * @m.xw100.xm2b.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds2 = @m.xw100.xm2a.msky130_fd_pr__nfet_01v8_lvt[gds]  + 3 * @m.xw100.xm2b.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm3  = @m.xw100.xm3a.msky130_fd_pr__nfet_01v8_lvt[gm]   + 3 * @m.xw100.xm3b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm4  = 4 * @m.xw100.xm4a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds4 = 4 * @m.xw100.xm4a.msky130_fd_pr__nfet_01v8_lvt[gds]
let body = @m.xw100.xm1a.msky130_fd_pr__nfet_01v8_lvt[gmbs] / @m.xw100.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let down = 1 / (1 / @rref100[resistance] + gds4 / (1 + body))
let loop_100m_mohm = 1e-6 / gds2 * (1 + gm2 * gm4 / gm3 * down + (gm2 + gmb2) / gm3)

print loop_1m_mohm loop_mohm loop_100m_mohm
.endc

.end
