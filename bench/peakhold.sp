locus-peak held peak against the shaper peak
.include $ROOT/spice/channel.spice

.param qin=0.5
.param t_release=125u clock_cycles=155
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={40n+ithr_leak} ithr_cal={2u+ithr_leak}
.param t_event={t_release+19u}

.include $ROOT/bench/fixture_events.spi

* threshold: 2 uA through calibration, then low for the event
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event})

* one event right after calibration, no read before it
iq 0 in pwl(0 0 {t_event} 0 {t_event+1n} {qin*100n} {t_event+10n} {qin*100n} {t_event+11n} 0)
vread read_source 0 pwl(0 0 {t_event+6u} 0 {t_event+6.001u} {vdd} {t_event+8u} {vdd})

* time grid around the peak
* A breakpoint every 20 ns from 0.5 us to 1.7 us after the charge, which spans the peaking time at
* every corner, keeps the steps near the shaper's peak at most about 11 ns long. With only the 500 ns
* largest step the points near the peak can be 100 ns apart, which reads a 400 mV peak up to about
* 4 mV low.
vgrid grid 0 pulse(0 1 {t_event+0.5u} 20n 20n 20n 80n 15)
rgrid grid 0 1meg

* times for the control section
.csparam t_event={t_event}
.csparam t_stop={t_event+8u}

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(pdo) v(x1.vsh) v(cal_done) v(vdd)
tran 20n $&t_stop 0 500n uic
let t_to = t_event + 6u
let t_read = t_event + 7.9u
meas tran shaper_peak max v(x1.vsh) from=$&t_event to=$&t_to
meas tran held find v(pdo) at=$&t_read
let error_mv = abs(held - shaper_peak) * 1000
let peak_mv = shaper_peak * 1000
echo "error_mv = $&error_mv"
echo "shaper_peak_mv = $&peak_mv"
.endc
.end
