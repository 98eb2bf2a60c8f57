* discriminator delay, hysteresis and current
.include $ROOT/spice/trimdac.spice
.include $ROOT/spice/disc.spice

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0

* bias from a 1 uA bench reference
iref_n vdd vbn 1u
rref_n vdd vbn 10meg
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_p vbp vss 1u
rref_p vbp vss 10meg
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbl vbl 0 0.85

* input: servo onto the trip point, or a step, or a slow triangle, through 2 kOhm
vservo servo 0 1
vstepon stepon 0 0
vtrion trion 0 0
vbelow below 0 0
vabove above 0 0
vedge edge 0 pulse(0 1 1u 1n 1n 20u 40u)
vtri tri 0 pwl(0 0 100u 0.15 200u 0)
vlevel level 0 {vdd/2}
bsource drive vbl v = v(servo) * (v(xdut.out3) - v(level)) + (1 - v(servo)) * (v(stepon) * (v(below) + (v(above) - v(below)) * v(edge)) + v(trion) * v(tri))
rsource drive vsh 2k

* threshold current with 10 MOhm in parallel, returned to vbl
ithr vbl ithr 0
rthr ithr vbl 10meg

* controls
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vcal cal_done 0 0

xdut vsh vbl ithr trim4 trim3 trim2 trim1 trim0 cal_done flag vbn vbp vdd_dut vss disc
xload flag vss vss vdd vdd out sky130_fd_sc_hd__buf_2
cwire vsh vss 40f $ wire load estimate

.control
set num_threads=1

* trip point in calibration
op
let high = v(vdd)
let half = v(vdd) / 2
set half = "$&half"
let trip = v(vsh) - v(vbl)
let trip_cal_mv = trip * 1000
echo "trip_cal_mv = $&trip_cal_mv"
let start = trip - 0.02
let end = trip + 0.005
set start = "$&start"
set end = "$&end"
set high = "$&high"

* step to 5 mV overdrive
alter vservo dc = 0
alter vstepon dc = 1
alter vbelow dc = $start
alter vabove dc = $end
tran 0.2n 3u
meas tran idd avg i(vdut) from=0.3u to=0.95u
let supply_ua = -idd * 1e6
meas tran t_edge when v(edge)=0.5 rise=1
meas tran t_flag when v(flag)=$half rise=1
let delay_ns = (t_flag - t_edge) * 1e9
echo "delay_ns = $&delay_ns"
echo "supply_ua = $&supply_ua"

* hysteresis with 1 uA of threshold current after calibration
alter vstepon dc = 0
alter vtrion dc = 1
alter vcal dc = $high
alter ithr dc = 1u
tran 20n 200u
meas tran t_up when v(flag)=$half rise=1
meas tran t_down when v(flag)=$half fall=1
meas tran rise_trip find v(tri) at=t_up
meas tran fall_trip find v(tri) at=t_down
let rise_trip_mv = rise_trip * 1000
let fall_trip_mv = fall_trip * 1000
let hysteresis_mv = (rise_trip - fall_trip) * 1000
echo "rise_trip_mv = $&rise_trip_mv"
echo "fall_trip_mv = $&fall_trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
