locus-peak second event before the read
.include $ROOT/spice/channel.spice

.param t_release=125u clock_cycles=155
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={40n+ithr_leak} ithr_cal={2u+ithr_leak}
.param t_first={t_release+19u} t_second={t_first+4u}

.include $ROOT/bench/fixture_events.spi

* threshold: 2 uA through calibration, then low for the events
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event})

* 1 fC, then 1.5 fC before any read
iq1 0 in pwl(0 0 {t_first} 0 {t_first+1n} 100n {t_first+10n} 100n {t_first+11n} 0)
iq2 0 in pwl(0 0 {t_second} 0 {t_second+1n} 150n {t_second+10n} 150n {t_second+11n} 0)
vread read_source 0 pwl(0 0 {t_second+6u} 0 {t_second+6.001u} {vdd} {t_second+8u} {vdd})

* time grid around the first peak, a breakpoint every 20 ns from 0.5 us to 1.7 us after the charge
vgrid grid 0 pulse(0 1 {t_first+0.5u} 20n 20n 20n 80n 15)
rgrid grid 0 1meg

* times for the control section
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam t_stop={t_second+8u}

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(pdo) v(x1.vsh) v(vdd)
tran 20n $&t_stop 0 500n uic
let t_from = t_first
let t_to = t_second
let t_late = t_second + 5u
let t_read = t_second + 7.9u
meas tran first_peak max v(x1.vsh) from=$&t_from to=$&t_to
meas tran second_peak max v(x1.vsh) from=$&t_to to=$&t_late
meas tran held find v(pdo) at=$&t_read
let error_mv = abs(held - first_peak) * 1000
let second_over_first_mv = (second_peak - first_peak) * 1000
let first_peak_mv = first_peak * 1000
echo "first_peak_mv = $&first_peak_mv"
echo "second_over_first_mv = $&second_over_first_mv"
echo "error_mv = $&error_mv"
.endc
.end
