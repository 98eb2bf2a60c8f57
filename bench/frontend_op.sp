locus-peak front-end operating point
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice

* one supply per block, so each block's current is read alone
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_csa vdd_csa 0 {vdd}
vdd_shaper vdd_shaper 0 {vdd}

* reference current with 10 MOhm in parallel, and the sensor
iref 0 iref 1u
rref iref 0 10meg
csensor in 0 200f
ileak 0 in 1p

* reset low through 50 Ohm
vrst rst_source 0 0
rrst rst_source rst 50

* front end
xbias iref vbn vbp vbl vcsa_ref vcsa_ref2 vgf vgz vdd_bias 0 bias
xcsa in vcsa vgf vbn vbp rst vdd_csa 0 csa
xshaper vcsa vcsa_ref vcsa_ref2 vgz blh vsh vbl vbn vbp vdd_shaper 0 shaper

* Mf copy between vcsa_ref and 5 mV below it, to read the reset resistance
xmf_test mf_drain vgf vcsa_ref mf_drain sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
emf mf_src 0 vcsa_ref 0 1
vmf mf_drain_ref mf_src -5m
rmf_sense mf_drain_ref mf_drain 1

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
dhigh_vdd_csa vdd_csa vdd rail_clamp
dlow_vdd_csa 0 vdd_csa rail_clamp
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
.nodeset v(vcsa_ref)={vdd-1} v(vcsa_ref2)={vdd-1} v(in)={vdd-1} v(vcsa)={vdd-1} v(blh)={vdd-1} v(vsh)=0.85 v(vbl)=0.85
.nodeset v(xshaper.s1)={vdd-1} v(xshaper.mid)={vdd-1} v(xshaper.plus)={vdd-0.95} v(xshaper.minus)={vdd-0.95}

.control
set num_threads=1
op
let i_bias_ua = -i(vdd_bias) * 1e6
let i_csa_ua = -i(vdd_csa) * 1e6
let i_shaper_ua = -i(vdd_shaper) * 1e6
let rf_gohm = 5m / abs(v(mf_drain_ref) - v(mf_drain)) / 1e9
let vsh_minus_vbl_mv = (v(vsh) - v(vbl)) * 1000
let vcsa_minus_ref_mv = (v(vcsa) - v(vcsa_ref)) * 1000
let ref2_minus_ref_mv = (v(vcsa_ref2) - v(vcsa_ref)) * 1000
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vbl_v = $&v(vbl)"
echo "vcsa_ref_v = $&v(vcsa_ref)"
echo "vgf_v = $&v(vgf)"
echo "vgz_v = $&v(vgz)"
echo "vcsa_v = $&v(vcsa)"
echo "fold_v = $&v(xcsa.xamp.fold)"
echo "vsh_v = $&v(vsh)"
echo "vsh_minus_vbl_mv = $&vsh_minus_vbl_mv"
echo "vcsa_minus_ref_mv = $&vcsa_minus_ref_mv"
echo "ref2_minus_ref_mv = $&ref2_minus_ref_mv"
echo "rf_gohm = $&rf_gohm"
echo "i_bias_ua = $&i_bias_ua"
echo "i_csa_ua = $&i_csa_ua"
echo "i_shaper_ua = $&i_shaper_ua"
.endc
.end
