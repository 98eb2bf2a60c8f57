locus-peak baseline holder modes
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/blh.spice

* supply and reference current with 10 MOhm in parallel
vdd vdd 0 {vdd}
iref 0 iref 1u
rref iref 0 10meg

* sensor: 200 fF and 1 pA of leakage
csensor in 0 200f
ileak 0 in 1p

* reset high until 60 us, through 50 Ohm with 1 ns edges
vrst rst_source 0 pwl(0 {vdd} 60u {vdd} 60.001u 0)
rrst rst_source rst 50

* test current of 0.5 nA into the summing node from 10 us to 300 us
itest 0 blh pwl(0 0 10u 0 10.01u 0.5n 300u 0.5n 300.01u 0)

* front end and baseline holder
xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd 0 bias
* The charge amplifier's own reset is held low, so the baseline shows the holder's mode change alone.
xcsa in vcsa vgf vbn vbp 0 vdd 0 csa
xshaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd 0 shaper
xblh vsh vbl blref rst blh vbn vbp vdd 0 blh


* wire loads and the other inputs on vsh
cw_in in 0 30f $ wire load estimate, bump to CSA gate
cw_vcsa vcsa 0 15f $ wire load estimate
cw_blh blh 0 10f $ wire load estimate
cw_vsh vsh 0 40f $ wire load estimate, shaper to BLH, disc and PD
cw_vbl vbl 0 60f $ wire load estimate, VBL to every block
cload_vsh vsh 0 100f $ estimate of the disc and PD gates

.include $ROOT/bench/frontend_guess.spi

.control
set num_threads=1

* The start is checked for the false states that the rail clamps and guesses avoid, and solved again
* by another homotopy if one remains.
op
let false_op = (abs(v(vsh) - v(vbl)) gt 0.2) or (v(blh) lt 0) or (v(xshaper.s1) lt 0) or (v(xblh.tail) gt v(vbl) - 0.2)
if false_op
  option noopiter
  op
  let false_op = (abs(v(vsh) - v(vbl)) gt 0.2) or (v(blh) lt 0) or (v(xshaper.s1) lt 0) or (v(xblh.tail) gt v(vbl) - 0.2)
end
if false_op
  option gminsteps=0
  op
  let false_op = (abs(v(vsh) - v(vbl)) gt 0.2) or (v(blh) lt 0) or (v(xshaper.s1) lt 0) or (v(xblh.tail) gt v(vbl) - 0.2)
end
if false_op
  echo "blh_mode: no valid operating point, no figures"
  quit
end

save v(vsh) v(vbl) v(xblh.hold) v(rst)
tran 50n 800u

* fast mode: decay of the step response to 1/e
meas tran base_fast find v(vsh) at=9.9u
meas tran peak_fast min v(vsh) from=10u to=20u
let dev_fast = base_fast - peak_fast
let level_fast = base_fast - dev_fast / exp(1)
meas tran t_peak_fast min_at v(vsh) from=10u to=20u
meas tran t_fast when v(vsh)=level_fast rise=1 from=12u to=60u
let tau_fast_us = (t_fast - t_peak_fast) * 1e6

* mode switch: integrator and baseline after the falling edge of rst, past its 1 ns glitch
meas tran hold_before find v(xblh.hold) at=59.9u
meas tran hold_after find v(xblh.hold) at=95u
let hold_step_mv = abs(hold_after - hold_before) * 1000
meas tran vsh_before find v(vsh) at=59.9u
meas tran vsh_low min v(vsh) from=60.5u to=200u
meas tran vsh_high max v(vsh) from=60.5u to=200u
let kick_low = abs(vsh_low - vsh_before)
let kick_high = abs(vsh_high - vsh_before)
let baseline_kick_mv = 1000 * (kick_low gt kick_high ? kick_low : kick_high)

* normal mode: the same for the step back at 300 us
meas tran base_normal find v(vsh) at=299.9u
meas tran peak_normal max v(vsh) from=300u to=310u
let dev_normal = peak_normal - base_normal
let level_normal = base_normal + dev_normal / exp(1)
meas tran t_peak_normal max_at v(vsh) from=300u to=310u
meas tran t_normal when v(vsh)=level_normal fall=1 from=302u to=800u
let tau_normal_us = (t_normal - t_peak_normal) * 1e6
let tau_ratio = tau_normal_us / tau_fast_us
let step_fast_mv = dev_fast * 1000
let step_normal_mv = dev_normal * 1000
echo "step_fast_mv = $&step_fast_mv"
echo "step_normal_mv = $&step_normal_mv"
echo "tau_fast_us = $&tau_fast_us"
echo "tau_normal_us = $&tau_normal_us"
echo "tau_ratio = $&tau_ratio"
echo "hold_step_mv = $&hold_step_mv"
echo "baseline_kick_mv = $&baseline_kick_mv"
.endc
.end
