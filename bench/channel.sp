locus-peak channel bench
.include $ROOT/spice/channel.spice

.param t_release=125u clock_cycles=170
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={50n+ithr_leak} ithr_cal={2u+ithr_leak}
.param t_ramp=215u ramp_span=60n ramp_time=340u

.include $ROOT/bench/fixture.spi

* threshold: 2 uA through calibration, 50 nA for the events, then down through the baseline
* The ramp falls at 0.35 nA/us, so the threshold moves by at most 0.05 mV/us on the highest Rth of
* the corners (about 130 kOhm at ss_cold).
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event} 205u {ithr_event}
+ 210u {ramp_span+ithr_leak} {t_ramp} {ramp_span+ithr_leak} {t_ramp+ramp_time} {-ramp_span+ithr_leak})

* charge as 10 ns pulses
iq1 0 in pwl(0 0 144u 0 144.001u 50n 144.01u 50n 144.011u 0)
iq2 0 in pwl(0 0 160u 0 160.001u 150n 160.01u 150n 160.011u 0)
iq3 0 in pwl(0 0 176u 0 176.001u 5n 176.01u 5n 176.011u 0)
iq4 0 in pwl(0 0 192u 0 192.001u 5n 192.01u 5n 192.011u 0)

* readout
vread read_source 0 pwl(0 0 150u 0 150.001u {vdd} 152u {vdd} 152.001u 0 166u 0 166.001u {vdd} 168u {vdd} 168.001u 0
+ 182u 0 182.001u {vdd} 184u {vdd} 184.001u 0 198u 0 198.001u {vdd} 200u {vdd} 200.001u 0)

.control
set num_threads=1
* The held values are read with no time grid around the peaks, so this bench keeps the trtol of 1
* that ngspice sets for XSPICE devices. At the default of 7 the gain moved by 0.9 mV/fC at ff_hot.
save v(rst) v(cal_done) v(pdo) v(flag) v(x1.vsh) v(x1.vbl) v(x1.xdisc.thr) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 560u 0 500n uic

* calibration time and gain
meas tran supply find v(vdd) at=50u
let half = supply / 2
meas tran t_rst when v(rst)=$&half fall=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran held_a find v(pdo) at=151.9u
meas tran held_b find v(pdo) at=167.9u
meas tran held_c find v(pdo) at=183.9u
meas tran held_d find v(pdo) at=199.9u
meas tran baseline find v(x1.vsh) at=200.5u
meas tran trim_word find v(trim4) at=170u
let cal_done_us = (t_done - t_rst) * 1e6
let gain_mv_per_fc = (held_b - held_a) * 1000 / 1.0
let small_a_mv = (held_c - baseline) * 1000
let small_b_mv = (held_d - baseline) * 1000
echo "cal_done_us = $&cal_done_us"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "small_a_mv = $&small_a_mv"
echo "small_b_mv = $&small_b_mv"

* threshold error
* The threshold node is read 20 ns before the flag reaches 10% of the supply, because the flag's own
* edge then switches the hysteresis onto the threshold node.
let tenth = supply / 10
meas tran t_flag when v(flag)=$&tenth rise=1 td=215u
let t_read = t_flag - 20n
meas tran thr_at_flag find v(x1.xdisc.thr) at=$&t_read
meas tran vbl_at_flag find v(x1.vbl) at=$&t_read
let threshold_mv = (thr_at_flag - vbl_at_flag) * 1000
let threshold_error_fc = abs(threshold_mv / gain_mv_per_fc)
echo "threshold_mv = $&threshold_mv"
echo "threshold_error_fc = $&threshold_error_fc"
.endc
.end
