locus-peak channel bench
.include $ROOT/spice/channel.spice

.param t_release=55u clock_cycles=200 t_ramp=1.36m t_end=1.76m
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={50n+ithr_leak} ithr_cal={2u+ithr_leak}

.include $ROOT/bench/fixture.spi

* threshold: 2 uA through calibration, 50 nA for the events, 100 nA while the baseline holder
* settles, then down through the baseline at 0.05 mV/us once it has had more than five of its
* slowest time constants
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event} 135u {ithr_event} 140u {100n+ithr_leak}
+ {t_ramp} {100n+ithr_leak} {t_ramp+400u} {-100n+ithr_leak})

* charge as 10 ns pulses
iq1 0 in pwl(0 0 74u 0 74.001u 50n 74.01u 50n 74.011u 0)
iq2 0 in pwl(0 0 90u 0 90.001u 150n 90.01u 150n 90.011u 0)
iq3 0 in pwl(0 0 106u 0 106.001u 5n 106.01u 5n 106.011u 0)
iq4 0 in pwl(0 0 122u 0 122.001u 5n 122.01u 5n 122.011u 0)

* readout
vread read_source 0 pwl(0 0 80u 0 80.001u {vdd} 82u {vdd} 82.001u 0 96u 0 96.001u {vdd} 98u {vdd} 98.001u 0
+ 112u 0 112.001u {vdd} 114u {vdd} 114.001u 0 128u 0 128.001u {vdd} 130u {vdd} 130.001u 0)

.control
save v(rst) v(cal_done) v(pdo) v(flag) v(x1.vsh) v(x1.vbl) v(x1.xdisc.thr) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 1.76m 0 500n uic
meas tran supply find v(vdd) at=50u
let half = supply / 2
meas tran t_rst when v(rst)=$&half fall=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran held_a find v(pdo) at=81.9u
meas tran held_b find v(pdo) at=97.9u
meas tran held_c find v(pdo) at=113.9u
meas tran held_d find v(pdo) at=129.9u
meas tran baseline find v(x1.vsh) at=130.5u
meas tran trim_word find v(trim4) at=100u
let cal_done_us = (t_done - t_rst) * 1e6
let gain_mv_per_fc = (held_b - held_a) * 1000 / 1.0
let small_a_mv = (held_c - baseline) * 1000
let small_b_mv = (held_d - baseline) * 1000
echo "cal_done_us = $&cal_done_us"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "small_a_mv = $&small_a_mv"
echo "small_b_mv = $&small_b_mv"
meas tran t_flag when v(flag)=$&half rise=1 td=1.36m
meas tran thr_at_flag find v(x1.xdisc.thr) at=$&t_flag
meas tran vbl_at_flag find v(x1.vbl) at=$&t_flag
let threshold_error_fc = abs((thr_at_flag - vbl_at_flag) * 1000 / gain_mv_per_fc)
echo "threshold_error_fc = $&threshold_error_fc"
.endc
.end
