locus-peak front-end start-up and baseline at calibration
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/blh.spice

* The reset pulse has the minimum width from the end of the supply ramp, as in the channel fixture.
* With mid_reset=1 a second pulse of the same width starts 8 us after the first one ends, in the
* middle of the search, and the figures refer to its end.
.param t_release=125u width=120u mid_reset=0
.param t_again={t_release+8u} t_last={t_release+8u+width}

* supply ramp with reset high from the start, through 50 Ohm with 1 ns edges
vdd vdd 0 pwl(0 0 5u {vdd})
vrst rst_source 0 pwl(0 0 5u {vdd} {t_release} {vdd} {t_release+1n} 0 {t_again} 0 {t_again+1n} {vdd*mid_reset}
+ {t_last} {vdd*mid_reset} {t_last+1n} 0)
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

* solver shunts
* Keep gmin far below its default of 1 pS. In slow mode the holder's pair runs on 1 nA, and a 1 pS
* shunt across every junction moved its balance by about 0.3 mV at ff_hot, an offset that the
* holder does not have.
.option gmin=1e-15 rshunt=1e14

* integration method
* With the trapezoidal rule the holder's switches needed 20 ns steps (200 ns steps left 1.1 mV across
* a closed switch). Gear's damping allows 100 ns steps, which move the baseline figures by at most
* 0.01 mV and cut the run time to a quarter.
.option method=gear

.control
set num_threads=1
save v(vsh) v(vbl) v(vdd) v(rst) v(xcsa.shortgate) v(xblh.conn)
tran 10n 780u 0 100n uic
let baseline = v(vsh) - v(vbl)

* find the release of the Cf short and the fall of rst
meas tran supply find v(vdd) at=20u
let half = supply / 2
meas tran t_short_off when v(xcsa.shortgate)=$&half fall=last
meas tran t_rst when v(rst)=$&half fall=last
let release_lead_us = (t_rst - t_short_off) * 1e6
echo "release_lead_us = $&release_lead_us"

* find the reconnection of the holder's integrator
meas tran t_connect when v(xblh.conn)=$&half rise=1 td=$&t_rst
let reconnect_us = (t_connect - t_rst) * 1e6
echo "reconnect_us = $&reconnect_us"

* baseline at the fall of rst, at the end of the search and 500 us later
let t_before = t_rst - 0.2u
let t_first_bit = t_rst + 4u
let t_100us = t_rst + 100u
let t_search_end = t_rst + 15u
let t_late = t_rst + 515u
meas tran base_release find baseline at=$&t_before
meas tran base_100us find baseline at=$&t_100us
meas tran base_search_end find baseline at=$&t_search_end
meas tran base_late find baseline at=$&t_late
meas tran base_search_high max baseline from=$&t_first_bit to=$&t_search_end
meas tran base_search_low min baseline from=$&t_first_bit to=$&t_search_end
let release_settle_mv = abs(base_release - base_100us) * 1000
let baseline_shift_mv = abs(base_search_end - base_late) * 1000
let search_high_mv = abs(base_search_high - base_late) * 1000
let search_low_mv = abs(base_search_low - base_late) * 1000
let search_shift_mv = max(search_high_mv, search_low_mv)
let baseline_release_mv = base_release * 1000
let baseline_late_mv = base_late * 1000
echo "baseline_release_mv = $&baseline_release_mv"
echo "baseline_late_mv = $&baseline_late_mv"
echo "release_settle_mv = $&release_settle_mv"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "search_shift_mv = $&search_shift_mv"
.endc
.end
