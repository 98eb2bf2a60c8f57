locus-peak idle power after calibration
.include $ROOT/spice/channel.spice

.param t_release=125u clock_cycles=400
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={50n+ithr_leak} ithr_cal={2u+ithr_leak}

.include $ROOT/bench/fixture_events.spi

* threshold: 2 uA through calibration, then low
ithr 0 ithr pwl(0 {ithr_cal} 141u {ithr_cal} 142u {ithr_event})
vread read_source 0 0

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(cal_done) i(vsupply) v(vdd)
tran 20n 153u 0 500n uic
meas tran supply find v(vdd) at=50u
let half = supply / 2
meas tran t_done when v(cal_done)=$&half rise=1
let t_from = t_done + 2u
let t_to = t_done + 12u
meas tran current avg i(vsupply) from=$&t_from to=$&t_to
let transistor_mw = abs(current) * supply * 1000
let current_ua = abs(current) * 1e6
echo "transistor_mw = $&transistor_mw"
echo "current_ua = $&current_ua"
.endc
.end
