locus-peak shaper tail after a large event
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

* charge of 2 fC as a 10 ns pulse
iq 0 in dc 0 pulse(0 200n 2u 1n 1n 9n 1)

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

* check the operating point
op
let baseline_mv = (v(vsh) - v(vbl)) * 1000
echo "baseline_mv = $&baseline_mv"

* run the 2 fC pulse to 5 us past its peak, against the baseline just before it
save v(vsh) v(vbl)
tran 5n 12u 0 20n
meas tran base find v(vsh) at=1.9u
meas tran top max v(vsh) from=2u to=6u
let slope = deriv(v(vsh))
meas tran tpk when slope=0 fall=1 from=2.1u to=6u
let tlate = tpk + 5u
meas tran late find v(vsh) at=$&tlate
let peak_mv = (top - base) * 1000
let tail_mv = abs(late - base) * 1000
echo "peak_2fc_mv = $&peak_mv"
echo "tail_mv = $&tail_mv"

* keep the pulse for the datasheet
set wr_singlescale
wrdata shaper_pulse.txt v(vsh)
.endc
.end
