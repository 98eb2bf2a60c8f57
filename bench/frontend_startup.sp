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
xbias iref vbn vbp vbl vcsa_ref vcsa_ref2 vgf vgz vdd 0 bias
xcsa in vcsa vgf vbn vbp rst vdd 0 csa
xshaper vcsa vcsa_ref vcsa_ref2 vgz blh vsh vbl vbn vbp vdd 0 shaper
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
tran 20n 200u 0 200n
let baseline = v(vsh) - v(vbl)
let csa_offset = v(vcsa) - v(vcsa_ref)

* baseline before and after rst falls at 55 us
meas tran baseline_20us_v find baseline at=20u
meas tran baseline_55us_v find baseline at=54.9u
meas tran baseline_r2us_v find baseline at=57u
meas tran baseline_r4p5us_v find baseline at=59.5u
meas tran baseline_r15us_v find baseline at=70u
meas tran baseline_r145us_v find baseline at=199.9u
meas tran baseline_max_v max baseline from=57u to=70u
meas tran baseline_min_v min baseline from=57u to=70u
meas tran csa_offset_55us_v find csa_offset at=54.9u

* report in mV, and the worst distance from the final value from 2 to 15 us after release
let b55 = baseline_55us_v * 1000
let b2 = baseline_r2us_v * 1000
let b4p5 = baseline_r4p5us_v * 1000
let b15 = baseline_r15us_v * 1000
let bfinal = baseline_r145us_v * 1000
let release_step_mv = abs(baseline_r2us_v - baseline_55us_v) * 1000
let settle_error_mv = max(abs(baseline_max_v - baseline_r145us_v), abs(baseline_min_v - baseline_r145us_v)) * 1000
echo "baseline_before_release_mv = $&b55"
echo "baseline_2us_mv = $&b2"
echo "baseline_4p5us_mv = $&b4p5"
echo "baseline_15us_mv = $&b15"
echo "baseline_final_mv = $&bfinal"
echo "release_step_mv = $&release_step_mv"
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
