* peak detector, flag high at calibration end and read raised on flag
.include $ROOT/spice/peakdet.spice

.param vbl_v = 0.85
.param tp = 1u
.param peak_a = 100
.param peak_b = 400
.param t0a = 12u
.param t0b = 22u

* threshold crossings at VBL + 5 mV, fixed-point iteration of x^2 exp(2 - 2x) = r
.param aratio = {5/peak_a}
.param ax1 = {sqrt(aratio)*exp(-1)}
.param ax2 = {sqrt(aratio)*exp(ax1-1)}
.param ax3 = {sqrt(aratio)*exp(ax2-1)}
.param ax4 = {sqrt(aratio)*exp(ax3-1)}
.param ax5 = {sqrt(aratio)*exp(ax4-1)}
.param ax6 = {sqrt(aratio)*exp(ax5-1)}
.param ax7 = {sqrt(aratio)*exp(ax6-1)}
.param ax8 = {sqrt(aratio)*exp(ax7-1)}
.param bratio = {5/peak_b}
.param bx1 = {sqrt(bratio)*exp(-1)}
.param bx2 = {sqrt(bratio)*exp(bx1-1)}
.param bx3 = {sqrt(bratio)*exp(bx2-1)}
.param bx4 = {sqrt(bratio)*exp(bx3-1)}
.param bx5 = {sqrt(bratio)*exp(bx4-1)}
.param bx6 = {sqrt(bratio)*exp(bx5-1)}
.param bx7 = {sqrt(bratio)*exp(bx6-1)}
.param bx8 = {sqrt(bratio)*exp(bx7-1)}
.param tflaga = {t0a + ax8*tp + 50n}
.param tflagb = {t0b + bx8*tp + 50n}
.csparam flag_b = {tflagb}
.csparam flag_a = {tflaga}

* supplies, bias from one unit device each
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
vbl vbl 0 {vbl_v}
ibn vdda vbn 1u
rbn vdda vbn 10meg
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
rbp vbp 0 10meg
xbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two semi-Gaussian events through 5 kOhm and 100 fF, about the shaper's output impedance
bsrc src 0 v = {vbl_v} + {peak_a}*1e-3*(time > {t0a} ? pow((time-{t0a})/{tp},2)*exp(2*(1-(time-{t0a})/{tp})) : 0) + {peak_b}*1e-3*(time > {t0b} ? pow((time-{t0b})/{tp},2)*exp(2*(1-(time-{t0b})/{tp})) : 0)
rsrc src vsh 5k
csrc vsh 0 100f

* Case a: flag is high from 3 us to 8 us, across the rise of cal_done at 5 us, then falls.
* The first event at 12 us must be the one held.
* A flag pulse at 19.2 us, while Chold returns after the read, must not start a write.
* Case b: read rises together with flag for the second event and stays high for 4 us.
vrst rsts 0 pulse(0 {vdd} 0 1n 1n 1u 100u)
rrst rsts rst 50
vcal cals 0 pulse(0 {vdd} 5u 1n 1n 100u 200u)
rcal cals cal_done 50
vflag flags 0 pwl(0 0 3u 0 3.001u {vdd} 8u {vdd} 8.001u 0 {tflaga} 0 {tflaga+1n} {vdd} {tflaga+1.5u} {vdd} {tflaga+1.501u} 0 19.2u 0 19.201u {vdd} 19.5u {vdd} 19.501u 0 {tflagb} 0 {tflagb+1n} {vdd} {tflagb+1.5u} {vdd} {tflagb+1.501u} 0)
rflag flags flag 50
vread reads 0 pwl(0 0 17u 0 17.001u {vdd} 19u {vdd} 19.001u 0 {tflagb} 0 {tflagb+1n} {vdd} {tflagb+4u} {vdd} {tflagb+4.001u} 0)
rread reads read 50

xpd vsh pdo out fb cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vbn vnl vpl vdd vss peakdet_core
xctl flag cal_done read rst out fb cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vnl vpl vdd vss peakdet_ctrl
cpdo pdo 0 1p

.control
set num_threads=1
save v(src) v(vsh) v(pdo) v(xpd.hold) v(flag) v(read) v(xctl.pq)
tran 1n 32u 0 20n

* case a: the first event after calibration is held
meas tran peak_a_v max v(src) from=11u to=15u
meas tran held_a find v(pdo) at=18.9u
let case_a_error_mv = abs(held_a - peak_a_v)*1000
echo "case_a_error_mv = $&case_a_error_mv"

* Chold after its return from the read of case a, against the input
meas tran hold_returned find v(xpd.hold) at=19.8u
meas tran input_returned find v(vsh) at=19.8u
let return_above_mv = (hold_returned - input_returned)*1000
echo "return_above_mv = $&return_above_mv"

* case b: an early read waits for the latch, then pdo settles to the peak
meas tran peak_b_v max v(src) from=21u to=25u
let tend = flag_b + 3.9u
meas tran held_b find v(pdo) at=$&tend
let case_b_error_mv = abs(held_b - peak_b_v)*1000
echo "case_b_error_mv = $&case_b_error_mv"
let valid_level = held_b - 1m
meas tran t_valid when v(pdo)=$&valid_level cross=last from=$&flag_b to=$&tend
let flag_to_pdo_us = (t_valid - flag_b)*1e6
echo "flag_to_pdo_us = $&flag_to_pdo_us"
meas tran t_latch when v(xctl.pq)=0.9 rise=last
let flag_to_latch_us = (t_latch - flag_b)*1e6
echo "flag_to_latch_us = $&flag_to_latch_us"

* input disturbance at each phase change, vsh against its source
let dv = abs(v(vsh) - v(src))*1000
meas tran kick_cal max dv from=5u to=7u
let wa_end = flag_a + 0.3u
meas tran kick_write_a max dv from=$&flag_a to=$&wa_end
meas tran kick_read_rise max dv from=17u to=18u
meas tran kick_read_fall max dv from=19u to=22u
meas tran kick_hold_a max dv from=$&wa_end to=17u
let rb_start = flag_b + 4u
let rb_end = flag_b + 8u
meas tran kick_read_fall_b max dv from=$&rb_start to=$&rb_end
let kick_mv = max(kick_cal, max(kick_write_a, max(kick_read_rise, max(kick_read_fall, max(kick_read_fall_b, kick_hold_a)))))
echo "kick_cal_mv = $&kick_cal"
echo "kick_write_mv = $&kick_write_a"
echo "kick_hold_mv = $&kick_hold_a"
echo "kick_read_rise_mv = $&kick_read_rise"
echo "kick_read_fall_mv = $&kick_read_fall"
echo "kick_read_fall_b_mv = $&kick_read_fall_b"
echo "kick_mv = $&kick_mv"
.endc
.end
