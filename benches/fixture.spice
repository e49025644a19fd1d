* ----------------------------------------------------------------------------
* fixture.spice  unity-gain fixture shared by the buffer benches
* ----------------------------------------------------------------------------
* The including deck defines the parameters vcm, lowpower, tsign and tmag,
* the INP source vin (node in), and connects INN.

* ============================================================================
* Supply and reference
* ============================================================================
vdd   vdd   0     {vdd}
iref  vdd   iref  10u
rref  vdd   iref  10meg
cref  vdd   iref  2p

* ============================================================================
* Static pins through their driver impedance
* ============================================================================
vrng  rng   0     {lowpower*vdd}
rrng  rng   range 10k
vt5   t5s   0     {tsign*vdd}
vt4   t4s   0     {vdd*(floor(tmag/16)-2*floor(tmag/32))}
vt3   t3s   0     {vdd*(floor(tmag/8)-2*floor(tmag/16))}
vt2   t2s   0     {vdd*(floor(tmag/4)-2*floor(tmag/8))}
vt1   t1s   0     {vdd*(floor(tmag/2)-2*floor(tmag/4))}
vt0   t0s   0     {vdd*(tmag-2*floor(tmag/2))}
rt5   t5s   trim5 10k
rt4   t4s   trim4 10k
rt3   t3s   trim3 10k
rt2   t2s   trim2 10k
rt1   t1s   trim1 10k
rt0   t0s   trim0 10k

* ============================================================================
* Buffer and load
* ============================================================================
.param cload=10p
rin   in    inp   1k
xdut  vdd 0 inp inn out iref range trim5 trim4 trim3 trim2 trim1 trim0 railbuffer
cl    out   0     {cload}
