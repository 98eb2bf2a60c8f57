* peak detector amplifier as the read-phase buffer, loop gain
.include $ROOT/spice/bias.spice
.include $ROOT/spice/peakdet.spice

* supply and reference current with 10 MOhm in parallel
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref 1u
rref iref 0 10meg

* bias cell as the channel wires it, rst low
xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf vss vdd vss bias
cw_vbl vbl 0 60f $ wire load estimate, VBL to every block

* read phase as the phase control holds it: peak held, guards and pdo driven
vtrk trk 0 0
vsnk snk 0 0
vboost boost 0 0
vret ret 0 0
vcon con 0 0
vconb conb 0 {vdd}
vgsn gsn 0 {vdd}
vgsnb gsnb 0 0
vgvs gvs 0 {vdd}
vfbon fbon 0 {vdd}
vfbonb fbonb 0 0
vrden rden 0 {vdd}
vrdenb rdenb 0 0

* shaper output back at the baseline through 2 kOhm
rsrc vbl vsh 2k

* held level set through a very large resistor so that the operating point exists
vheld heldsrc 0 1.05
rheld heldsrc xpd.hold 1e9

* loop opened between the buffer output and the core's feedback input
* The probe's source side is the buffer output, with the read switch, the guards and the
* compensation on it, and its far side the gates and switches on vm.
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0
xpd vsh pdo out fb cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vbn vnl vpl vdd vss peakdet_core

* loads: pdo into 1 pF and its wire, cy and abvn into the phase control's inverters
cpdo pdo 0 1p
cw_pdo pdo 0 20f $ wire load estimate
xicy cy vss vss vdd vdd cyb sky130_fd_sc_hd__inv_1
xiab abvn vss vss vdd vdd above sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* bias levels that every held level refers to
* Plain variables carry the figures across the plots that each analysis opens.
op
set vbl_v = $&v(vbl)
set vbn_v = $&v(vbn)
echo "bias cell: vbl $vbl_v V, vbn $vbn_v V"

set pm_min = 1000
foreach above 0.01 0.05 0.2 0.46

  * set Chold above VBL, then correct for the leakage through the large resistor
  let level = $vbl_v + $above
  set level = $&level
  alter vheld dc = $level
  op
  let level = $level + ($vbl_v + $above - v(xpd.hold))
  alter vheld dc = $&level
  op
  let held_mv = (v(xpd.hold) - $vbl_v)*1000
  set held_mv = $&held_mv

  * Tian probe: voltage injection, then current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 2g
  let vinj_i = i(vprobe)
  let vinj_v = v(out)
  let tv = -v(out)/v(fb)
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 2g
  let iinj_i = i(vprobe)
  let iinj_v = v(out)
  let loop = -1/(1 - 1/(2*({$vplot}.vinj_i*iinj_v - {$vplot}.vinj_v*iinj_i) + {$vplot}.vinj_v + iinj_i))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let volt_loop = {$vplot}.tv
  let volt_db = db(volt_loop)
  let volt_deg = 180/pi*cph(volt_loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phu find loop_deg at=ugf
  meas ac ugf_volt when volt_db=0 fall=1
  meas ac phu_volt find volt_deg at=ugf_volt
  alter iprobe acmag = 0

  * take the phase into -180 to 180 deg, since the unwrapped phase can start a turn away
  let pm = 180 + phu - 360*floor((phu + 180)/360)
  let pm_volt = 180 + phu_volt - 360*floor((phu_volt + 180)/360)
  let dcg = loop_db[0]
  echo "read buffer at VBL + $held_mv mV: dc gain $&dcg dB, crossover $&ugf Hz, phase margin $&pm deg, $&pm_volt deg by voltage injection alone"
  let pm_min = min($pm_min, pm)
  set pm_min = $&pm_min
end
echo "phase_margin_deg = $pm_min"
.endc
.end
