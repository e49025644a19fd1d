psrr: supply rejection of the unity-gain follower
* ----------------------------------------------------------------------------
* psrr.sp  rejection of AC on VDD at 0.9 V
* ----------------------------------------------------------------------------
* In low power RANGE is held at VDD by the trim register, so its source carries
* the supply's AC as well. The input source stays quiet.
.include cells/railbuffer.spice
.include benches/fixture.spice
.param lowpower=0 tsign=0 tmag=0 vcm=0.9
vin   in    0     {vcm}
vfb   out   inn   0

.save v(vdd) v(out)

.control
op
alter vdd acmag=1
if @vrng[dc] > 0
  alter vrng acmag=1
end
ac dec 20 10 100meg

let psrr = db(v(vdd)) - db(v(out))
meas ac psrr_1k_db   find psrr at=1k
meas ac psrr_100k_db find psrr at=100k
meas ac psrr_1m_db   find psrr at=1meg
meas ac psrr_10hz_db find psrr at=10
.endc
.end
