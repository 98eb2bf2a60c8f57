* peak detector write loop, phase margin and overshoot
.include $ROOT/spice/peakdet.spice

.param vbl_v = 0.85
.param vin = 1.05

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

* write phase held by the bench: sink off, latch clear, read off
* the transient tracks from 0.1 us to 1 us, then writes
vtrk trk 0 pwl(0 0 0.1u 0 0.101u {vdd} 1u {vdd} 1.001u 0)
vboost boost 0 0
vcon con 0 {vdd}
vconb conb 0 0
vgsn gsn 0 0
vgsnb gsnb 0 {vdd}
vgvs gvs 0 0
vfbon fbon 0 0
vfbonb fbonb 0 {vdd}
vrden rden 0 0
vrdenb rdenb 0 {vdd}

* input at mid range through 2 kOhm, a 20 mV step at 2 us for the transient
vsrc src 0 pwl(0 {vin} 2u {vin} 2.02u {vin+0.02})
rsrc src vsh 2k

* Chold charging current that the rising pulse asks for
ichg hold 0 1u

* held level for the read-phase operating point, open while writing
vfix fixsrc 0 1.05
rfix fixsrc hold 1e12

* loop broken between the amplifier output and the charging PMOS gate switch
vinj j out dc 0 ac 1
vld j drv 0
iinj 0 j dc 0 ac 0
xbias vbn vnl vpl vdd vss pdbias
xcore vsh hold pdo out out drv cy abvn trk trk boost 0 gsn gsnb con conb gvs fbon fbonb rden rdenb vnl vpl vdd vss pdcore
xhold hold vss pdhold
cpdo pdo 0 1p


.control
set num_threads=1

* sweep the charging current down towards zero
* At exactly zero the PMOS carries no current and the loop has no gain, so 3 nA is the last point.
let pm_min = 1000
foreach cur 3n 10n 30n 0.1u 0.3u 0.6u 1u
  alter ichg dc = $cur
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 2g
  let tv = -v(out)/v(j)
  set tvplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 2g
  let ti = i(vinj)/i(vld)
  let tl = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
  let tmag = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tmag=0 fall=1
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let dcg = tmag[0]
  echo "write loop at $cur: dc gain $&dcg dB, crossover $&ugf Hz, phase margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
  end
end
echo "write_pm_deg = $&pm_min"

* held overshoot after the sink is removed and after a small step
alter ichg dc = 0
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
tran 0.5n 4u 0 2n
meas tran hold_track find v(hold) at=0.99u
meas tran hold_write find v(hold) at=1.95u
meas tran hold_end find v(hold) at=3.95u
meas tran hold_max max v(hold) from=2u to=4u
meas tran vsh_end find v(vsh) at=3.95u
let sink_step_mv = (hold_write - hold_track)*1000
let write_overshoot_mv = abs(hold_end - vsh_end)*1000
let peak_overshoot_mv = (hold_max - vsh_end)*1000
echo "sink_step_mv = $&sink_step_mv"
echo "peak_overshoot_mv = $&peak_overshoot_mv"
echo "write_overshoot_mv = $&write_overshoot_mv"

* level that the write loop holds at the last point of the sweep
* At exactly zero current the loop would drive the PMOS gate to the rail and leave its linear range.
alter ichg dc = 3n
op
let vin_write = v(vsh)
let hold_write_v = v(hold)
let hold_below_input_mv = (vin_write - hold_write_v)*1000
echo "hold_below_input_mv = $&hold_below_input_mv"
set writeplot = $curplot

* read phase with Chold at that level
alter vcon dc = 0
alter vconb dc = $&vdd
alter vgsn dc = $&vdd
alter vgsnb dc = 0
alter vgvs dc = $&vdd
alter vfbon dc = $&vdd
alter vfbonb dc = 0
alter vrden dc = $&vdd
alter vrdenb dc = 0
alter vfix dc = $&hold_write_v
alter rfix = 1k
alter ichg dc = 0
op
let read_offset_mv = abs(v(pdo) - {$writeplot}.vin_write)*1000
echo "read_offset_mv = $&read_offset_mv"
.endc
.end
