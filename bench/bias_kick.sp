locus-peak bias line kick
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/blh.spice

* supply ramp with reset high until 125 us, as in the channel fixture
vdd vdd 0 pwl(0 0 5u {vdd})
vrst rst_source 0 pwl(0 0 5u {vdd} 125u {vdd} 125.001u 0)
rrst rst_source rst 50

* reference current with 10 MOhm in parallel, and the sensor
iref 0 iref 1u
rref iref 0 10meg
csensor in 0 200f
ileak 0 in 1p

* front end
xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd 0 bias
xcsa in vcsa vgf vbn vbp rst vdd 0 csa
xshaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd 0 shaper
xblh vsh vbl blref rst blh vbn vbp vdd 0 blh

* wire loads
cw_in in 0 30f $ wire load estimate, bump to CSA gate
cw_vcsa vcsa 0 15f $ wire load estimate
cw_blh blh 0 10f $ wire load estimate
cw_vsh vsh 0 40f $ wire load estimate, shaper to BLH, disc and PD
cw_vbl vbl 0 60f $ wire load estimate, VBL to every block
cload_vsh vsh 0 100f $ estimate of the disc and PD gates, which this bench leaves out
cload_vbl vbl 0 0.5p $ estimate of the disc and PD inputs on VBL

* 100 fC into each shared line, 10 uA for 10 ns
ikick_vbn 0 vbn pulse(0 10u 150u 1n 1n 9n 1)
ikick_vbp 0 vbp pulse(0 10u 170u 1n 1n 9n 1)
ikick_vbl 0 vbl pulse(0 10u 190u 1n 1n 9n 1)

.control
set num_threads=1
save v(vbl) v(vbn) v(vbp) v(vsh)
tran 10n 205u 0 50n
* measure each kick against VBL just before it
meas tran vbl_before_vbn find v(vbl) at=149.9u
meas tran vbl_max_vbn max v(vbl) from=150u to=155u
meas tran vbl_min_vbn min v(vbl) from=150u to=155u
meas tran vbl_1us_vbn find v(vbl) at=151.01u
meas tran vbl_before_vbp find v(vbl) at=169.9u
meas tran vbl_max_vbp max v(vbl) from=170u to=175u
meas tran vbl_min_vbp min v(vbl) from=170u to=175u
meas tran vbl_1us_vbp find v(vbl) at=171.01u
meas tran vbl_before_vbl find v(vbl) at=189.9u
meas tran vbl_max_vbl max v(vbl) from=190u to=195u
meas tran vbl_min_vbl min v(vbl) from=190u to=195u
meas tran vbl_1us_vbl find v(vbl) at=191.01u
meas tran vbn_before find v(vbn) at=149.9u
meas tran vbn_max max v(vbn) from=150u to=155u
meas tran vbp_before find v(vbp) at=169.9u
meas tran vbp_max max v(vbp) from=170u to=175u
let peak_vbn_mv = 1000 * max(abs(vbl_max_vbn - vbl_before_vbn), abs(vbl_min_vbn - vbl_before_vbn))
let peak_vbp_mv = 1000 * max(abs(vbl_max_vbp - vbl_before_vbp), abs(vbl_min_vbp - vbl_before_vbp))
let peak_vbl_mv = 1000 * max(abs(vbl_max_vbl - vbl_before_vbl), abs(vbl_min_vbl - vbl_before_vbl))
let after_vbn_mv = 1000 * abs(vbl_1us_vbn - vbl_before_vbn)
let after_vbp_mv = 1000 * abs(vbl_1us_vbp - vbl_before_vbp)
let after_vbl_mv = 1000 * abs(vbl_1us_vbl - vbl_before_vbl)
let vbn_kick_mv = 1000 * (vbn_max - vbn_before)
let vbp_kick_mv = 1000 * (vbp_max - vbp_before)
let vbl_kick_mv = max(peak_vbn_mv, peak_vbp_mv)
echo "vbl_kick_mv = $&vbl_kick_mv"
echo "vbl_peak_vbn_mv = $&peak_vbn_mv"
echo "vbl_after_vbn_mv = $&after_vbn_mv"
echo "vbl_peak_vbp_mv = $&peak_vbp_mv"
echo "vbl_after_vbp_mv = $&after_vbp_mv"
echo "vbl_peak_vbl_mv = $&peak_vbl_mv"
echo "vbl_after_vbl_mv = $&after_vbl_mv"
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "vbp_kick_mv = $&vbp_kick_mv"
.endc
.end
