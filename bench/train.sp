locus-peak event train after the power-up reset
.include $ROOT/spice/channel.spice

* rst falls 120 us after the supply is up, the minimum reset
.param t_release={t_ramp+120u} clock_cycles=155
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_event={40n+ithr_leak} ithr_cal={2u+ithr_leak}
.param t_first={t_release+20u} spacing=30u

.include $ROOT/bench/fixture_events.spi

* threshold: 2 uA through calibration, then low for the events
ithr 0 ithr pwl(0 {ithr_cal} {t_release+16u} {ithr_cal} {t_release+17u} {ithr_event})

* twelve 2 fC events, each read from 3 us to 6 us after its charge
iq 0 in pulse(0 200n {t_first} 1n 1n 9n {spacing} 12)
vread read_source 0 pulse(0 {vdd} {t_first+3u} 1n 1n 3u {spacing} 12)

* times for the control section
.csparam t_first={t_first}
.csparam spacing={spacing}
.csparam t_stop={t_first+11*spacing+7u}

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(pdo) v(x1.vsh) v(x1.vcsa) v(x1.vgf) v(vdd)
tran 20n $&t_stop 0 500n uic

* held gain of each event against the shaper baseline just before it
let gain_low = 1000
let gain_high = 0
let k = 0
while k < 12
  let t_charge = t_first + k * spacing
  let t_base = t_charge - 0.5u
  let t_read = t_charge + 5.9u
  let base = -1
  let held = -1
  meas tran base find v(x1.vsh) at=$&t_base
  meas tran held find v(pdo) at=$&t_read
  meas tran vcsa_before find v(x1.vcsa) at=$&t_base
  let gain = (held - base) * 1000 / 2
  let number = k + 1
  echo "event $&number: held gain $&gain mV/fC, vcsa $&vcsa_before V before it"
  if gain < gain_low
    let gain_low = gain
  end
  if gain > gain_high
    let gain_high = gain
  end
  let k = k + 1
end
meas tran vgf_at_first find v(x1.vgf) at=$&t_first
echo "vgf_first_v = $&vgf_at_first"
echo "gain_low_mv_per_fc = $&gain_low"
echo "gain_high_mv_per_fc = $&gain_high"
.endc
.end
