* peak detector alone, hold droop with read low
.include $ROOT/spice/peakdet.spice

.param vbl_v = 0.85
.param tp = 1u
.param peak_small = 10
.param peak_large = 400
.param t0s = 3u
.param t0l = 30u

* threshold crossings at VBL + 5 mV, fixed-point iteration of x^2 exp(2 - 2x) = r
.param sratio = {5/peak_small}
.param sx1 = {sqrt(sratio)*exp(-1)}
.param sx2 = {sqrt(sratio)*exp(sx1-1)}
.param sx3 = {sqrt(sratio)*exp(sx2-1)}
.param sx4 = {sqrt(sratio)*exp(sx3-1)}
.param sx5 = {sqrt(sratio)*exp(sx4-1)}
.param sx6 = {sqrt(sratio)*exp(sx5-1)}
.param sx7 = {sqrt(sratio)*exp(sx6-1)}
.param sx8 = {sqrt(sratio)*exp(sx7-1)}
.param lratio = {5/peak_large}
.param lx1 = {sqrt(lratio)*exp(-1)}
.param lx2 = {sqrt(lratio)*exp(lx1-1)}
.param lx3 = {sqrt(lratio)*exp(lx2-1)}
.param lx4 = {sqrt(lratio)*exp(lx3-1)}
.param lx5 = {sqrt(lratio)*exp(lx4-1)}
.param lx6 = {sqrt(lratio)*exp(lx5-1)}
.param lx7 = {sqrt(lratio)*exp(lx6-1)}
.param lx8 = {sqrt(lratio)*exp(lx7-1)}
.param tflags = {t0s + sx8*tp + 50n}
.param tflagl = {t0l + lx8*tp + 50n}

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

* a small and a large semi-Gaussian event through 2 kOhm
bsrc src 0 v = {vbl_v} + {peak_small}*1e-3*(time > {t0s} ? pow((time-{t0s})/{tp},2)*exp(2*(1-(time-{t0s})/{tp})) : 0) + {peak_large}*1e-3*(time > {t0l} ? pow((time-{t0l})/{tp},2)*exp(2*(1-(time-{t0l})/{tp})) : 0)
rsrc src vsh 2k

* each event is held with read low for 21 us, then read once to clear
vrst rsts 0 pulse(0 {vdd} 0 1n 1n 1u 100u)
rrst rsts rst 50
vcal cals 0 pulse(0 {vdd} 1.5u 1n 1n 100u 200u)
rcal cals cal_done 50
vflag flags 0 pwl(0 0 {tflags} 0 {tflags+1n} {vdd} {tflags+1.5u} {vdd} {tflags+1.501u} 0 {tflagl} 0 {tflagl+1n} {vdd} {tflagl+1.5u} {vdd} {tflagl+1.501u} 0)
rflag flags flag 50
vread reads 0 pwl(0 0 26u 0 26.001u {vdd} 27u {vdd} 27.001u 0)
rread reads read 50

xpd vsh flag cal_done read rst pdo vbl vbn vbp vdd vss peakdet
cpdo pdo 0 1p


.control
set num_threads=1
save v(src) v(xpd.hold)
tran 2n 53u 0 2n
meas tran small_1 find v(xpd.hold) at=5u
meas tran small_21 find v(xpd.hold) at=25u
meas tran large_1 find v(xpd.hold) at=32u
meas tran large_21 find v(xpd.hold) at=52u
let droop_small = abs(small_1 - small_21)*1000
let droop_large = abs(large_1 - large_21)*1000
echo "droop_small_mv = $&droop_small"
echo "droop_large_mv = $&droop_large"
echo "droop_mv = $&droop_small"
echo "droop_mv = $&droop_large"
.endc
.end
