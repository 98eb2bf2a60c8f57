locus-peak front-end start-up
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/blh.spice

* supply ramp with reset high until 55 us, as in the channel fixture
vdd vdd 0 pwl(0 0 5u {vdd})
vrst rst_source 0 pwl(0 0 5u {vdd} 55u {vdd} 55.001u 0)
rrst rst_source rst 50

* reference current with 10 MOhm in parallel, and the sensor
iref 0 iref 1u
rref iref 0 10meg
csensor in 0 200f
ileak 0 in 1p

* front end
xbias iref vbn vbp vbl vcsa_ref vgf vgz vdd 0 bias
xcsa in vcsa vgf vbn vbp rst vdd 0 csa
xshaper vcsa vcsa_ref vgz blh vsh vbl vbn vbp vdd 0 shaper
xblh vsh vbl rst blh vbn vbp vdd 0 blh

* wire loads
cw_in in 0 30f $ wire load estimate, bump to CSA gate
cw_vcsa vcsa 0 15f $ wire load estimate
cw_blh blh 0 10f $ wire load estimate
cw_vsh vsh 0 40f $ wire load estimate, shaper to BLH, disc and PD
cw_vbl vbl 0 60f $ wire load estimate, VBL to every block
cload_vsh vsh 0 100f $ estimate of the disc and PD gates, which this bench leaves out

.control
set num_threads=1
save v(vsh) v(vbl) v(vcsa) v(in) v(vcsa_ref)
tran 50n 150u
let baseline = v(vsh) - v(vbl)
let csa_offset = v(vcsa) - v(vcsa_ref)
meas tran baseline_20us_v find baseline at=20u
meas tran baseline_55us_v find baseline at=55u
meas tran baseline_100us_v find baseline at=100u
meas tran baseline_150us_v find baseline at=149.9u
meas tran csa_offset_55us_v find csa_offset at=55u
let b55 = abs(baseline_55us_v) * 1000
let b100 = abs(baseline_100us_v) * 1000
echo "baseline_55us_mv = $&b55"
echo "baseline_100us_mv = $&b100"
.endc
.end
