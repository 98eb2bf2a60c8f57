locus-peak read with no event
.include $ROOT/spice/channel.spice

.param t_release=125u clock_cycles=155
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={40n+ithr_leak} ithr_cal={2u+ithr_leak}
.param t_idle={t_release+19u} t_event={t_idle+10u}

.include $ROOT/bench/fixture_events.spi

* threshold: 2 uA through calibration, then low for the event
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event})

* read with nothing held, then a 0.5 fC event and its read
* pdo has never been driven before the idle read, so it sits at whatever the read switch's leakage
* left on the 1 pF load, well away from the buffer's level, and any drive moves it.
iq 0 in pwl(0 0 {t_event} 0 {t_event+1n} 50n {t_event+10n} 50n {t_event+11n} 0)
vread read_source 0 pwl(0 0 {t_idle} 0 {t_idle+1n} {vdd} {t_idle+2u} {vdd} {t_idle+2.001u} 0
+ {t_event+6u} 0 {t_event+6.001u} {vdd} {t_event+8u} {vdd})

* time grid around the peak, a breakpoint every 20 ns from 0.5 us to 1.7 us after the charge
vgrid grid 0 pulse(0 1 {t_event+0.5u} 20n 20n 20n 80n 15)
rgrid grid 0 1meg

* times for the control section
.csparam t_idle={t_idle}
.csparam t_event={t_event}
.csparam t_stop={t_event+8u}

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(pdo) v(x1.vsh) v(vdd)
tran 20n $&t_stop 0 500n uic
let t_read_end = t_idle + 2u
let t_before = t_idle - 10n
let t_from = t_event
let t_to = t_event + 6u
let t_read = t_event + 7.9u
meas tran undriven find v(pdo) at=$&t_before
meas tran idle_pdo max v(pdo) from=$&t_idle to=$&t_read_end
meas tran idle_pdo_low min v(pdo) from=$&t_idle to=$&t_read_end
meas tran shaper_peak max v(x1.vsh) from=$&t_from to=$&t_to
meas tran held find v(pdo) at=$&t_read
let idle_pdo_mv = abs(idle_pdo - undriven) * 1000
if abs(idle_pdo_low - undriven) > abs(idle_pdo - undriven)
  let idle_pdo_mv = abs(idle_pdo_low - undriven) * 1000
end
let undriven_mv = undriven * 1000
echo "undriven_mv = $&undriven_mv"
let error_mv = abs(held - shaper_peak) * 1000
echo "idle_pdo_mv = $&idle_pdo_mv"
echo "error_mv = $&error_mv"
.endc
.end
