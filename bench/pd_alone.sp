* peak detector alone, semi-Gaussian pulse
.include $ROOT/spice/peakdet.spice

.param peak_mv = 100
.param vbl_v = 0.85
.param t0 = 3u
.param tread = 8u
.param arm_delay = 20n

* shaper peaking time of each corner, from the noise bench
* The deck tells the corners apart by temperature: -20 C is ss_cold and 85 C is ff_hot.
.param tp_typical = 0.99u
.param tp_cold = 1.15u
.param tp_hot = 0.86u

* threshold crossing at VBL + 5 mV, as a fraction of the peaking time
* fixed-point iteration of x^2 exp(2 - 2x) = r
.param ratio = {5/peak_mv}
.param x1 = {sqrt(ratio)*exp(-1)}
.param x2 = {sqrt(ratio)*exp(x1-1)}
.param x3 = {sqrt(ratio)*exp(x2-1)}
.param x4 = {sqrt(ratio)*exp(x3-1)}
.param x5 = {sqrt(ratio)*exp(x4-1)}
.param x6 = {sqrt(ratio)*exp(x5-1)}
.param x7 = {sqrt(ratio)*exp(x6-1)}
.param x8 = {sqrt(ratio)*exp(x7-1)}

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

* CR-RC^2 pulse through 2 kOhm at the corner's peaking time
bsrc src 0 v = {vbl_v} + {peak_mv}*1e-3*(time > {t0} ? pow((time-{t0})/(temper < 0 ? {tp_cold} : (temper > 50 ? {tp_hot} : {tp_typical})),2)*exp(2*(1-(time-{t0})/(temper < 0 ? {tp_cold} : (temper > 50 ? {tp_hot} : {tp_typical})))) : 0)
rsrc src vsh 2k

* digital inputs through 50 Ohm
* flag rises with a 1 ns edge at the crossing plus the arming delay and stays high for 1.5 us
vrst rsts 0 pulse(0 {vdd} 0 1n 1n 1u 100u)
rrst rsts rst 50
vcal cals 0 pulse(0 {vdd} 1.5u 1n 1n 100u 200u)
rcal cals cal_done 50
bflag flags 0 v = {vdd}*max(0, min(min(1, (time - {t0} - {x8}*(temper < 0 ? {tp_cold} : (temper > 50 ? {tp_hot} : {tp_typical})) - {arm_delay})/1n), ({t0} + {x8}*(temper < 0 ? {tp_cold} : (temper > 50 ? {tp_hot} : {tp_typical})) + {arm_delay} + 1.5u - time)/1n))
rflag flags flag 50
vread reads 0 pulse(0 {vdd} {tread} 1n 1n 2u 100u)
rread reads read 50

xpd vsh pdo out fb cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vbn vnl vpl vdd vss peakdet_core
xctl flag cal_done read rst out fb cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vnl vpl vdd vss peakdet_ctrl
cpdo pdo 0 1p

.control
set num_threads=1
save v(src) v(vsh) v(pdo) v(xpd.hold) v(xctl.pq) v(flag) i(vdd) v(out)
let error_max = 0
let drop_max = 0

* arm at the crossing plus 20 ns, then plus 100 ns
foreach delay 20n 100n
  alterparam arm_delay = $delay
  reset
  tran 1n 11u 0 2n
  meas tran vpeak max v(src)
  meas tran vheld avg v(pdo) from=9.6u to=9.9u
  meas tran vhold avg v(xpd.hold) from=7.5u to=7.9u
  meas tran t_arm when v(flag)=0.9 rise=1
  meas tran t_latch when v(xctl.pq)=0.9 rise=1
  meas tran hold_top max v(xpd.hold) from=$&t_arm to=$&t_latch
  meas tran hold_latch find v(xpd.hold) at=$&t_latch
  let error_mv = abs(vheld - vpeak)*1000
  let hold_error_mv = (vhold - vpeak)*1000
  let hold_drop_mv = (hold_top - hold_latch)*1000
  echo "armed $delay after the crossing: held error $&error_mv mV, Chold $&hold_error_mv mV from the peak, drop before the latch $&hold_drop_mv mV"
  if error_mv > error_max
    let error_max = error_mv
  end
  if hold_drop_mv > drop_max
    let drop_max = hold_drop_mv
  end
end

* buffer output swing while holding with pdo disconnected
meas tran out_top max v(out) from=6u to=7.5u
meas tran out_bottom min v(out) from=6u to=7.5u
let hold_ring_mv = (out_top - out_bottom)*1000
echo "hold_ring_mv = $&hold_ring_mv"

* supply current while tracking, holding and writing
meas tran idle_a avg i(vdd) from=2.2u to=2.9u
meas tran hold_a avg i(vdd) from=6.5u to=7.5u
let pd_idle_ua = -idle_a*1e6
let pd_hold_ua = -hold_a*1e6
echo "pd_idle_ua = $&pd_idle_ua"
echo "pd_hold_ua = $&pd_hold_ua"
echo "error_mv = $&error_max"
echo "hold_drop_mv = $&drop_max"
.endc
.end
