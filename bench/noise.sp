locus-peak noise and pulse bench
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/blh.spice

* supply and reference current with 10 MOhm in parallel
vdd vdd 0 {vdd}
iref 0 iref 1u
rref iref 0 10meg

* sensor: 200 fF, 1 pA of leakage, and the leakage's shot noise
csensor in 0 200f
ileak 0 in 1p
rshot shot 0 1meg
bshot 0 in i = v(shot) * sqrt(2 * 1.602177e-19 * 1e-12 / (4 * 1.380649e-23 * (temper + 273.15) * 1e6))

* charge of qin fC as a 10 ns pulse
.param qin=1
iq 0 in dc 0 ac 1 pulse(0 {qin*100n} 2u 1n 1n 9n 1)

* front end
xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd 0 bias
xcsa in vcsa vgf vbn vbp rst vdd 0 csa
xshaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd 0 shaper
xblh vsh vbl blref rst blh vbn vbp vdd 0 blh

* reset low through 50 Ohm
vrst rst_source 0 0
rrst rst_source rst 50

* wire loads
cw_in in 0 30f $ wire load estimate, bump to CSA gate
cw_vcsa vcsa 0 15f $ wire load estimate
cw_blh blh 0 10f $ wire load estimate
cw_vsh vsh 0 40f $ wire load estimate, shaper to BLH, disc and PD
cw_vbl vbl 0 60f $ wire load estimate, VBL to every block

* thermal noise of the res_xhigh_po bodies
* The kit draws each body as a behavioural resistor, which .noise treats as noiseless, so each one
* gets a parallel 4kT/R current made from a 1 Ohm resistor. DC and transient runs see no change.
.param rsq_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs / 0.271152}
rnoise_xcsa_xrdelay1 noise_xcsa_xrdelay1 0 1
bnoise_xcsa_xrdelay1 rst xcsa.delayhalf i = v(noise_xcsa_xrdelay1) / sqrt(rsq_xhigh * 812.9408)
rnoise_xcsa_xrdelay2 noise_xcsa_xrdelay2 0 1
bnoise_xcsa_xrdelay2 xcsa.delayhalf xcsa.delayed i = v(noise_xcsa_xrdelay2) / sqrt(rsq_xhigh * 812.9408)

* inputs of the blocks on vsh
cload_vsh vsh 0 100f $ estimate of the disc and PD gates, which this bench leaves out

* rail clamps for the operating point
* The res_xhigh_po voltage term turns negative at a few hundred volts, so Newton can settle on a false
* operating point with nodes far outside the rails. These diodes carry 1e-30 A between the rails and
* take every such root away. They leave DC, AC and noise results unchanged.
.model rail_clamp d is=1e-30 n=1 cjo=0
dhigh_iref iref vdd rail_clamp
dlow_iref 0 iref rail_clamp
dhigh_vbn vbn vdd rail_clamp
dlow_vbn 0 vbn rail_clamp
dhigh_xbias_nbias xbias.nbias vdd rail_clamp
dlow_xbias_nbias 0 xbias.nbias rail_clamp
dhigh_xcsa_delayhalf xcsa.delayhalf vdd rail_clamp
dlow_xcsa_delayhalf 0 xcsa.delayhalf rail_clamp
dhigh_xcsa_delayed xcsa.delayed vdd rail_clamp
dlow_xcsa_delayed 0 xcsa.delayed rail_clamp
dhigh_xcsa_xamp_refsrc xcsa.xamp.refsrc vdd rail_clamp
dlow_xcsa_xamp_refsrc 0 xcsa.xamp.refsrc rail_clamp
dhigh_xcsa_xamp_refgate xcsa.xamp.refgate vdd rail_clamp
dlow_xcsa_xamp_refgate 0 xcsa.xamp.refgate rail_clamp
dhigh_xcsa_xamp_loadgate xcsa.xamp.loadgate vdd rail_clamp
dlow_xcsa_xamp_loadgate 0 xcsa.xamp.loadgate rail_clamp
dhigh_xcsa_xamp_casbias xcsa.xamp.casbias vdd rail_clamp
dlow_xcsa_xamp_casbias 0 xcsa.xamp.casbias rail_clamp
dhigh_xcsa_xamp_casgate xcsa.xamp.casgate vdd rail_clamp
dlow_xcsa_xamp_casgate 0 xcsa.xamp.casgate rail_clamp
dhigh_rst rst vdd rail_clamp
dlow_rst 0 rst rail_clamp
dhigh_xcsa_shortgate xcsa.shortgate vdd rail_clamp
dlow_xcsa_shortgate 0 xcsa.shortgate rail_clamp
dhigh_blh blh vdd rail_clamp
dlow_blh 0 blh rail_clamp
dhigh_xshaper_s1 xshaper.s1 vdd rail_clamp
dlow_xshaper_s1 0 xshaper.s1 rail_clamp
dhigh_vcsa_ref vcsa_ref vdd rail_clamp
dlow_vcsa_ref 0 vcsa_ref rail_clamp
dhigh_vcsa_ref2 vcsa_ref2 vdd rail_clamp
dlow_vcsa_ref2 0 vcsa_ref2 rail_clamp
dhigh_xshaper_mid xshaper.mid vdd rail_clamp
dlow_xshaper_mid 0 xshaper.mid rail_clamp
dhigh_xshaper_plus xshaper.plus vdd rail_clamp
dlow_xshaper_plus 0 xshaper.plus rail_clamp
dhigh_vbl vbl vdd rail_clamp
dlow_vbl 0 vbl rail_clamp
dhigh_xshaper_minus xshaper.minus vdd rail_clamp
dlow_xshaper_minus 0 xshaper.minus rail_clamp
dhigh_vsh vsh vdd rail_clamp
dlow_vsh 0 vsh rail_clamp
dhigh_in in vdd rail_clamp
dlow_in 0 in rail_clamp
dhigh_vcsa vcsa vdd rail_clamp
dlow_vcsa 0 vcsa rail_clamp

* operating point guess
* The shaper nodes start near their levels, away from such roots (one had a node at -2 kV). The
* default gmin of 1 pS would mislead the solver, because the reset replicas run on tens of picoamperes,
* and a 100 TOhm shunt on every node (10 fA at 1 V) keeps the first Newton steps from running away.
.option gmin=1e-15 rshunt=1e14
.nodeset v(vcsa_ref)={vdd-1} v(vcsa_ref2)={vdd-1} v(in)={vdd-1} v(vcsa)={vdd-1} v(blh)={vdd-1} v(xshaper.s1)={vdd-1} v(xshaper.mid)={vdd-1}
.nodeset v(xshaper.plus)={vdd-0.95} v(xshaper.minus)={vdd-0.95} v(vsh)=0.85 v(vbl)=0.85

.control
set num_threads=1
op
echo "vcsa_v = $&v(vcsa)"
echo "vsh_dc_v = $&v(vsh)"
let baseline_mv = (v(vsh) - v(vbl)) * 1000
echo "baseline_mv = $&baseline_mv"

* output noise, 1 Hz to 100 MHz
noise v(vsh) iq dec 20 1 100meg 1
setplot noise2
let vrms = onoise_total
let noise_uv = vrms * 1e6
let r1_uv = onoise_total_r.xshaper.xr1.x0.rbody * 1e6
let rsink_uv = onoise_total_r.xcsa.xamp.xrs.x0.rbody * 1e6
echo "noise_uv = $&noise_uv"
echo "r1_noise_uv = $&r1_uv"
echo "rsink_noise_uv = $&rsink_uv"
set noise_rms = "$&vrms"

* 1 fC pulse
tran 2n 8u 0 10n
meas tran base find v(vsh) at=1.9u
meas tran top max v(vsh) from=2u to=8u
let slope = deriv(v(vsh))
meas tran tpk when slope=0 fall=1 from=2.1u to=8u
let peak = top - base
let per_e = peak / 6241.5
let enc = $noise_rms / per_e
let pk_us = (tpk - 2.006u) * 1e6
let mv_fc = peak * 1000
echo "enc_e = $&enc"
echo "peaking_us = $&pk_us"
echo "peak_mv_per_fc = $&mv_fc"

* rerun at 0.05, 0.5 and 2 fC for the linearity
* Each run's measures live in its own plot, so each peak is kept in a variable before the next run.
save v(vsh)
alterparam qin=0.05
reset
tran 2n 8u 0 10n
meas tran base_small find v(vsh) at=1.9u
meas tran top_small max v(vsh) from=2u to=8u
let peak_small = top_small - base_small
set peak_small = "$&peak_small"
alterparam qin=0.5
reset
tran 2n 8u 0 10n
meas tran base_half find v(vsh) at=1.9u
meas tran top_half max v(vsh) from=2u to=8u
let peak_half = top_half - base_half
set peak_half = "$&peak_half"
alterparam qin=2
reset
tran 2n 8u 0 10n
meas tran base_two find v(vsh) at=1.9u
meas tran top_two max v(vsh) from=2u to=8u
let peak_two = top_two - base_two

* print the 0.5 to 2 fC slope over the small-signal gain
let small_mv_per_fc = $peak_small * 1000 / 0.05
let slope_mv_per_fc = (peak_two - $peak_half) * 1000 / 1.5
let linearity = slope_mv_per_fc / small_mv_per_fc
let linearity_error_pct = abs(linearity - 1) * 100
echo "small_mv_per_fc = $&small_mv_per_fc"
echo "slope_mv_per_fc = $&slope_mv_per_fc"
echo "linearity = $&linearity"
echo "linearity_error_pct = $&linearity_error_pct"
.endc
.end
