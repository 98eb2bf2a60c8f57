locus-peak recovery from a 20 fC event
.include $ROOT/spice/channel.spice

.param t_release=125u clock_cycles=155
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={40n+ithr_leak} ithr_cal={2u+ithr_leak}
.param t_big={t_release+19u} t_small={t_big+30u}

.include $ROOT/bench/fixture_events.spi

* threshold: 2 uA through calibration, then low for the events
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event})

* ten times the largest charge, read out, then a 0.5 fC event
iq1 0 in pwl(0 0 {t_big} 0 {t_big+1n} 2u {t_big+10n} 2u {t_big+11n} 0)
iq2 0 in pwl(0 0 {t_small} 0 {t_small+1n} 50n {t_small+10n} 50n {t_small+11n} 0)
vread read_source 0 pwl(0 0 {t_big+8u} 0 {t_big+8.001u} {vdd} {t_big+10u} {vdd} {t_big+10.001u} 0
+ {t_small+6u} 0 {t_small+6.001u} {vdd} {t_small+8u} {vdd})

* time grid around the second peak, a breakpoint every 20 ns from 0.5 us to 1.7 us after its charge
vgrid grid 0 pulse(0 1 {t_small+0.5u} 20n 20n 20n 80n 15)
rgrid grid 0 1meg

* times for the control section
.csparam t_big={t_big}
.csparam t_small={t_small}
.csparam t_stop={t_small+8u}

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(pdo) v(x1.vsh) v(x1.vbl) v(vdd)
tran 20n $&t_stop 0 500n uic
let t_before = t_big - 1u
let t_after = t_small - 1u
let t_from = t_small
let t_to = t_small + 6u
let t_read = t_small + 7.9u
meas tran base_before find v(x1.vsh) at=$&t_before
meas tran base_after find v(x1.vsh) at=$&t_after
meas tran shaper_peak max v(x1.vsh) from=$&t_from to=$&t_to
meas tran held find v(pdo) at=$&t_read
let recovery_mv = abs(base_after - base_before) * 1000
let error_mv = abs(held - shaper_peak) * 1000
let small_peak_mv = (shaper_peak - base_after) * 1000
echo "recovery_mv = $&recovery_mv"
echo "small_peak_mv = $&small_peak_mv"
echo "error_mv = $&error_mv"
.endc
.end
