locus-peak baseline holder loop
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

* reset level selects the mode, through 50 Ohm
vrst rst_source 0 0
rrst rst_source rst 50

* front end and baseline holder
xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd 0 bias
xcsa in vcsa vgf vbn vbp rst vdd 0 csa
xshaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd 0 shaper
xblh vsh vbl blref rst blh vbn vbp vdd 0 blh

* Tian probe at the shaper output, a low-impedance point, through the holder's own zero-volt source
* at its input
iprobe 0 vsh dc 0 ac 0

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
alter @v.xblh.vloop[acmag] = 1

* normal mode
* The res_xhigh_po bodies allow false operating points with nodes beyond the rails, and with rst high
* the holder also has a state with its pair off and its tail at VBL. Each operating point is checked
* and solved again by another homotopy when it is false.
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
  echo "loop_blh: no valid operating point, no figures"
  quit
end
let high = v(vdd)
set high = "$&high"
let offset_normal_mv = (v(vsh) - v(vbl)) * 1000
echo "baseline_normal_mv = $&offset_normal_mv"
set baseline_normal = "$&offset_normal_mv"
ac dec 20 0.01 100meg
let vinj_i = i(v.xblh.vloop)
let vinj_v = v(vsh)
set first = $curplot
alter iprobe acmag = 1
alter @v.xblh.vloop[acmag] = 0
ac dec 20 0.01 100meg
let iinj_i = i(v.xblh.vloop)
let iinj_v = v(vsh)
let loop = -1/(1 - 1/(2*({$first}.vinj_i*iinj_v - {$first}.vinj_v*iinj_i) + {$first}.vinj_v + iinj_i))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_normal when loop_db=0 fall=1
meas ac phase_normal find loop_deg when loop_db=0 fall=1
let pm = 180 + phase_normal
echo "phase_margin_deg = $&pm"
set ugf_normal = "$&ugf_normal"
echo "ugf_normal_hz = $ugf_normal"

* fast mode, reset high
alter vrst dc = $high
alter iprobe acmag = 0
alter @v.xblh.vloop[acmag] = 1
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
  echo "loop_blh: no valid operating point, no figures"
  quit
end
let offset_fast_mv = (v(vsh) - v(vbl)) * 1000
echo "baseline_fast_mv = $&offset_fast_mv"
let mode_difference_mv = abs(offset_fast_mv - ($baseline_normal))
echo "baseline_mode_difference_mv = $&mode_difference_mv"
ac dec 20 0.01 100meg
let vinj_i = i(v.xblh.vloop)
let vinj_v = v(vsh)
set first = $curplot
alter iprobe acmag = 1
alter @v.xblh.vloop[acmag] = 0
ac dec 20 0.01 100meg
let iinj_i = i(v.xblh.vloop)
let iinj_v = v(vsh)
let loop = -1/(1 - 1/(2*({$first}.vinj_i*iinj_v - {$first}.vinj_v*iinj_i) + {$first}.vinj_v + iinj_i))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_fast when loop_db=0 fall=1
meas ac phase_fast find loop_deg when loop_db=0 fall=1
let pm = 180 + phase_fast
echo "phase_margin_deg = $&pm"
echo "ugf_fast_hz = $&ugf_fast"
let ugf_ratio = ugf_fast / $ugf_normal
let tau_normal_us = 1e6 / (2 * pi * $ugf_normal)
echo "ugf_ratio = $&ugf_ratio"
echo "tau_normal_us = $&tau_normal_us"
.endc
.end
