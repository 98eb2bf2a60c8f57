locus-peak hold droop
.include $ROOT/spice/channel.spice

.param t_release=125u clock_cycles=155
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={50n+ithr_leak} ithr_cal={2u+ithr_leak}
.param t_small={t_release+19u} t_large={t_release+49u}

.include $ROOT/bench/fixture_events.spi

* threshold: 2 uA through calibration, then low for the events
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event})

* a small and a large event, each held with read low for 21 us, then read out
iq1 0 in pwl(0 0 {t_small} 0 {t_small+1n} 5n {t_small+10n} 5n {t_small+11n} 0)
iq2 0 in pwl(0 0 {t_large} 0 {t_large+1n} 200n {t_large+10n} 200n {t_large+11n} 0)
vread read_source 0 pwl(0 0 {t_small+24u} 0 {t_small+24.001u} {vdd} {t_small+26u} {vdd} {t_small+26.001u} 0)

* times for the control section
.csparam t_small={t_small}
.csparam t_large={t_large}
.csparam t_stop={t_large+24u}

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(x1.xpd.hold) v(x1.vsh) v(vdd)
tran 20n $&t_stop 0 500n uic
let small_to = t_small + 6u
let large_to = t_large + 6u
meas tran shaper_small max v(x1.vsh) from=$&t_small to=$&small_to
meas tran shaper_large max v(x1.vsh) from=$&t_large to=$&large_to
meas tran peak_small_at max_at v(x1.vsh) from=$&t_small to=$&small_to
meas tran peak_large_at max_at v(x1.vsh) from=$&t_large to=$&large_to
let small_start = peak_small_at + 1u
let small_end = peak_small_at + 21u
let large_start = peak_large_at + 1u
let large_end = peak_large_at + 21u
meas tran small_1 find v(x1.xpd.hold) at=$&small_start
meas tran small_21 find v(x1.xpd.hold) at=$&small_end
meas tran large_1 find v(x1.xpd.hold) at=$&large_start
meas tran large_21 find v(x1.xpd.hold) at=$&large_end

* held error of each event, Chold against the shaper's own peak
let held_small_mv = abs(small_1 - shaper_small) * 1000
let held_large_mv = abs(large_1 - shaper_large) * 1000
echo "held_error_mv = $&held_small_mv"
echo "held_error_mv = $&held_large_mv"

* droop only for an event that was held
* A detector that held nothing would show no droop, so such an event prints no droop figure and
* the droop row then has nothing to pass.
let droop_small = abs(small_1 - small_21) * 1000
let droop_large = abs(large_1 - large_21) * 1000
if held_small_mv < 5
  echo "droop_mv = $&droop_small"
else
  echo "small event not held within 5 mV, no droop figure"
end
if held_large_mv < 5
  echo "droop_mv = $&droop_large"
else
  echo "large event not held within 5 mV, no droop figure"
end
.endc
.end
