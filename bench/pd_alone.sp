* peak detector alone, semi-Gaussian pulse
.include $ROOT/spice/peakdet.spice

.param peak_mv = 100
.param vbl_v = 0.85
.param tp = 1u
.param t0 = 3u
.param tread = 8u

* threshold crossing at VBL + 5 mV by fixed-point iteration of x^2 exp(2 - 2x) = r
.param ratio = {5/peak_mv}
.param x1 = {sqrt(ratio)*exp(-1)}
.param x2 = {sqrt(ratio)*exp(x1-1)}
.param x3 = {sqrt(ratio)*exp(x2-1)}
.param x4 = {sqrt(ratio)*exp(x3-1)}
.param x5 = {sqrt(ratio)*exp(x4-1)}
.param x6 = {sqrt(ratio)*exp(x5-1)}
.param x7 = {sqrt(ratio)*exp(x6-1)}
.param x8 = {sqrt(ratio)*exp(x7-1)}
.param flag_delay = 50n
.param arm_delay = {flag_delay}
.param tflag = {t0 + x8*tp + arm_delay}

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

* CR-RC^2 pulse through 2 kOhm
bsrc src 0 v = {vbl_v} + {peak_mv}*1e-3*(time > {t0} ? pow((time-{t0})/{tp},2)*exp(2*(1-(time-{t0})/{tp})) : 0)
rsrc src vsh 2k

* digital inputs through 50 Ohm
vrst rsts 0 pulse(0 {vdd} 0 1n 1n 1u 100u)
rrst rsts rst 50
vcal cals 0 pulse(0 {vdd} 1.5u 1n 1n 100u 200u)
rcal cals cal_done 50
vflag flags 0 pulse(0 {vdd} {tflag} 1n 1n 1.5u 100u)
rflag flags flag 50
vread reads 0 pulse(0 {vdd} {tread} 1n 1n 2u 100u)
rread reads read 50

xpd vsh flag cal_done read rst pdo vbl vbn vbp vdd vss peakdet
cpdo pdo 0 1p


.control
set num_threads=1
save v(src) v(vsh) v(pdo) v(xpd.hold) v(flag) v(read) i(vdd)
tran 1n 11u 0 2n
meas tran vpeak max v(src)
meas tran vheld avg v(pdo) from=9.6u to=9.9u
meas tran vhold avg v(xpd.hold) from=7.5u to=7.9u
meas tran idle_a avg i(vdd) from=2.2u to=2.9u
meas tran hold_a avg i(vdd) from=6.5u to=7.5u
meas tran write_a min i(vdd) from=3u to=5u
let pd_idle_ua = -idle_a*1e6
let pd_hold_ua = -hold_a*1e6
let pd_peak_ua = -write_a*1e6
echo "pd_idle_ua = $&pd_idle_ua"
echo "pd_hold_ua = $&pd_hold_ua"
echo "pd_peak_ua = $&pd_peak_ua"
let error_mv = abs(vheld - vpeak)*1000
let hold_error_mv = (vhold - vpeak)*1000
echo "error_mv = $&error_mv"
echo "hold_error_mv = $&hold_error_mv"
.endc
.end
