* peak detector amplifier as the read-phase buffer, loop gain
.include $ROOT/spice/peakdet.spice

.param vbl_v = 0.85

* supplies, bias from one unit device each
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
ibn vdda vbn 1u
rbn vdda vbn 10meg
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
rbp vbp 0 10meg
xbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* read phase held by the bench: peak held, guards and pdo driven
vtrk trk 0 0
vboost boost 0 0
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
vsrc src 0 {vbl_v}
rsrc src vsh 2k

* held level set through a very large resistor so that the operating point exists
vheld heldsrc 0 1.05
rheld heldsrc xpd.hold 1e9

* loop opened at the core's feedback input
* The probe sits between the low-impedance buffer output and the gates and switches on vm, so
* voltage injection alone gives the loop gain.
vprobe fbin out dc 0 ac 0
xpd vsh pdo out fbin cy abvn trk trk boost 0 gsn gsnb con conb gvs fbon fbonb rden rdenb vbn vnl vpl vdd vss peakdet_core
cpdo pdo 0 1p

.control
set num_threads=1
let pm_min = 1000
alter vprobe acmag = 1
foreach level 0.85 1.05 1.31
  alter vheld dc = $level
  ac dec 40 1k 2g
  let tl = -v(out)/v(fbin)
  let tmag = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tmag=0 fall=1
  meas ac phu find tph at=ugf

  * take the phase into -180 to 180 deg, since the unwrapped phase can start a turn away
  let phw = phu - 360*floor((phu + 180)/360)
  let pm = 180 + phw
  let dcg = tmag[0]
  echo "read buffer at $level V: dc gain $&dcg dB, crossover $&ugf Hz, phase margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
  end
end
echo "phase_margin_deg = $&pm_min"
.endc
.end
