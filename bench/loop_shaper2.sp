locus-peak second shaper amplifier loop
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice

* supply and reference current with 10 MOhm in parallel
vdd vdd 0 {vdd}
iref 0 iref 1u
rref iref 0 10meg

* sensor: 200 fF and 1 pA of leakage
csensor in 0 200f
ileak 0 in 1p

* reset low through 50 Ohm
vrst rst_source 0 0
rrst rst_source rst 50

* front end
xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd 0 bias
xcsa in vcsa vgf vbn vbp rst vdd 0 csa
xshaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd 0 shaper

* inject at the stage 2 amplifier output inside the shaper cell, with R3, C3 and the loads on vsh
* beyond its probe
iprobe 0 xshaper.xamp2.drive dc 0 ac 0

* wire loads and the inputs on vsh
cw_in in 0 30f $ wire load estimate, bump to CSA gate
cw_vcsa vcsa 0 15f $ wire load estimate
cw_blh blh 0 10f $ wire load estimate
cw_vsh vsh 0 40f $ wire load estimate, shaper to BLH, disc and PD
cw_vbl vbl 0 60f $ wire load estimate, VBL to every block
cload_vsh vsh 0 150f $ estimate of the BLH, disc and PD gates until they load vsh here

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
echo "out_dc_v = $&v(vsh)"

* Tian probe: voltage injection, then current injection
alter v.xshaper.xamp2.vloop acmag = 1
ac dec 40 10 1g
let vinj_i = i(v.xshaper.xamp2.vloop)
let vinj_v = v(xshaper.xamp2.drive)
alter v.xshaper.xamp2.vloop acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let iinj_i = i(v.xshaper.xamp2.vloop)
let iinj_v = v(xshaper.xamp2.drive)
let loop = -1/(1 - 1/(2*(ac1.vinj_i*iinj_v - ac1.vinj_v*iinj_i) + ac1.vinj_v + iinj_i))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let dc_gain_db = loop_db[0]
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain_db"
.endc
.end
