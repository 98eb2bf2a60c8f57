* discriminator trip point and trim steps
.include $ROOT/spice/trimdac.spice
.include $ROOT/spice/disc.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias from a 1 uA bench reference
iref_n vdd vbn 1u
rref_n vdd vbn 10meg
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_p vbp vss 1u
rref_p vbp vss 10meg
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbl vbl 0 0.85

* servo the input so that the output stage sits at a set level
* In calibration the level is half the supply, where the flag switches. With cal_done high it is
* 0.8 vdd, so that the flag logic stays settled low and the hysteresis stays off.
vlevel level 0 {0.5*vdd}
eservo vsh xdut.thr xdut.out3 level 1

* threshold current with 10 MOhm in parallel, returned to vbl, and controls
ithr vbl ithr 0
rthr ithr vbl 10meg
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vcal cal_done 0 0

xdut vsh vbl ithr trim4 trim3 trim2 trim1 trim0 cal_done flag vbn vbp vdd vss disc
xload flag vss vss vdd vdd out sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* untrimmed trip point at code 10000
op
let trip_mv = (v(vsh) - v(vbl))*1000
set trip = "$&trip_mv"
let high = v(vdd)
set high = "$&high"
echo "trip_mv = $trip"

* step of each bit from code 10000
alter vt4 dc = 0
op
let step4_mv = $trip - (v(vsh) - v(vbl))*1000
echo "step4_mv = $&step4_mv"
alter vt4 dc = $high
alter vt3 dc = $high
op
let step3_mv = (v(vsh) - v(vbl))*1000 - $trip
echo "step3_mv = $&step3_mv"
alter vt3 dc = 0
alter vt2 dc = $high
op
let step2_mv = (v(vsh) - v(vbl))*1000 - $trip
echo "step2_mv = $&step2_mv"
alter vt2 dc = 0
alter vt1 dc = $high
op
let step1_mv = (v(vsh) - v(vbl))*1000 - $trip
echo "step1_mv = $&step1_mv"
alter vt1 dc = 0
alter vt0 dc = $high
op
let step0_mv = (v(vsh) - v(vbl))*1000 - $trip
echo "step0_mv = $&step0_mv"
alter vt0 dc = 0

* calibration trip point with 2 uA of threshold current
alter ithr dc = 2u
op
let cal_ithr_shift_mv = abs((v(vsh) - v(vbl)) * 1000 - $trip)
echo "cal_ithr_shift_mv = $&cal_ithr_shift_mv"
alter ithr dc = 0

* trip point against the threshold input over its range, 0.1 V beyond each end
let level = 0.8 * v(vdd)
set level = "$&level"
alter vlevel dc = $level
alter vcal dc = $high
op
let trip_mid = (v(vsh) - v(xdut.thr)) * 1000
set trip_mid = "$&trip_mid"
alter ithr dc = -1.5u
op
let threshold_low_mv = (v(xdut.thr) - v(vbl)) * 1000
let range_low_shift_mv = abs((v(vsh) - v(xdut.thr)) * 1000 - $trip_mid)
echo "threshold_low_mv = $&threshold_low_mv"
echo "range_low_shift_mv = $&range_low_shift_mv"
alter ithr dc = 5.6u
op
let threshold_high_mv = (v(xdut.thr) - v(vbl)) * 1000
let range_high_shift_mv = abs((v(vsh) - v(xdut.thr)) * 1000 - $trip_mid)
echo "threshold_high_mv = $&threshold_high_mv"
echo "range_high_shift_mv = $&range_high_shift_mv"
.endc
.end
