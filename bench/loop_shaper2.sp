locus-peak second shaper amplifier loop
.include $ROOT/spice/bias.spice
.include $ROOT/spice/csa.spice
.include $ROOT/spice/shaper.spice

* reset low through 50 Ohm
vrst rst_source 0 0
rrst rst_source rst 50

* supply and reference current with 10 MOhm in parallel
vdd vdd 0 {vdd}
iref 0 iref 1u
rref iref 0 10meg

* sensor: 200 fF and 1 pA of leakage
csensor in 0 200f
ileak 0 in 1p

* bias
xbias iref vbn vbp vbl vcsa_ref vcsa_ref2 vgf vgz vdd 0 bias

* charge amplifier
xcsa in vcsa vgf vbn vbp rst vdd 0 csa

* shaper network copied from the shaper cell, its stage 2 feedback moved to vsh_fb
xsh_mz vcsa vgz blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=20 $ Mz, twenty copies of Mf
xsh_r1 blh sh_s1 0 sky130_fd_pr__res_xhigh_po_0p35 l=244.1 $ R1 1.8 MOhm, tau_d 0.36 us
xsh_c1a blh sh_s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xsh_c1b blh sh_s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xsh_c1c blh sh_s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xsh_c1d blh sh_s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xsh_amp1 reference blh sh_s1 vbp vdd 0 shaper_amp1
xsh_rf vcsa_ref reference 0 sky130_fd_pr__res_xhigh_po_0p35 l=67.9 $ 500 kOhm, 5 us with 10 pF
xsh_cf1 vdd reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=17 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF, lvt stays inverted at 0.52 V
xsh_cf2 vdd reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=17 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF
xsh_cf3 vdd reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=17 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF
xsh_cf4 vdd reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=17 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF
xsh_r2a sh_s1 sh_mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.23 $ 45.5 kOhm
xsh_ca1 vdd sh_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=11.05 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.6 pF, lvt stays inverted at 0.52 V
xsh_ca2 vdd sh_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=11.05 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.6 pF
xsh_ca3 vdd sh_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=11.05 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.6 pF
xsh_ca4 vdd sh_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=11.05 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.6 pF
xsh_r2b sh_mid sh_plus 0 sky130_fd_pr__res_xhigh_po_0p35 l=61.7 $ 454.5 kOhm, R2 in all 500 kOhm
xsh_cb vdd sh_plus vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=9.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.65 pF
xsh_r3a sh_plus vbl 0 sky130_fd_pr__res_xhigh_po_0p35 l=458.8 $ R3 3.38 MOhm, sets the gain to 200 mV/fC
xsh_r2c vcsa_ref sh_minus 0 sky130_fd_pr__res_xhigh_po_0p35 l=67.9 $ R2 500 kOhm
xsh_r3b sh_minus vsh_fb 0 sky130_fd_pr__res_xhigh_po_0p35 l=458.8 $ R3 3.38 MOhm
xsh_c3 sh_minus vsh_fb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ unit cell, 0.17 us, ends the wideband gain on the noise of R2 and amp2
xsh_amp2 sh_plus sh_minus vsh vbp vdd 0 shaper_amp2
xsh_cz0 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz1 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz2 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz3 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz4 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz5 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz6 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz7 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz8 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz9 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz10 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz11 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz12 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz13 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz14 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz15 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz16 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz17 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz18 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xsh_cz19 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit

* Tian probe between the amplifier output and its feedback network
vprobe vsh vsh_fb dc 0 ac 1
iprobe 0 vsh dc 0 ac 0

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
dhigh_xcsa_rstgate xcsa.rstgate vdd rail_clamp
dlow_xcsa_rstgate 0 xcsa.rstgate rail_clamp
dhigh_blh blh vdd rail_clamp
dlow_blh 0 blh rail_clamp
dhigh_sh_s1 sh_s1 vdd rail_clamp
dlow_sh_s1 0 sh_s1 rail_clamp
dhigh_vcsa_ref vcsa_ref vdd rail_clamp
dlow_vcsa_ref 0 vcsa_ref rail_clamp
dhigh_reference reference vdd rail_clamp
dlow_reference 0 reference rail_clamp
dhigh_sh_mid sh_mid vdd rail_clamp
dlow_sh_mid 0 sh_mid rail_clamp
dhigh_sh_plus sh_plus vdd rail_clamp
dlow_sh_plus 0 sh_plus rail_clamp
dhigh_vbl vbl vdd rail_clamp
dlow_vbl 0 vbl rail_clamp
dhigh_sh_minus sh_minus vdd rail_clamp
dlow_sh_minus 0 sh_minus rail_clamp
dhigh_vsh_fb vsh_fb vdd rail_clamp
dlow_vsh_fb 0 vsh_fb rail_clamp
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
.nodeset v(vcsa_ref)={vdd-1} v(in)={vdd-1} v(vcsa)={vdd-1} v(blh)={vdd-1} v(vsh)=0.85 v(vbl)=0.85
.nodeset v(sh_s1)={vdd-1} v(sh_mid)={vdd-1} v(reference)={vdd-1} v(sh_plus)={vdd-0.95} v(sh_minus)={vdd-0.95} v(vsh_fb)=0.85


.control
set num_threads=1
op
echo "out_dc_v = $&v(vsh)"

* Tian probe: voltage injection, then current injection
ac dec 40 10 1g
let vinj_i = i(vprobe)
let vinj_v = v(vsh)
alter iprobe acmag = 1
alter vprobe acmag = 0
ac dec 40 10 1g
let iinj_i = i(vprobe)
let iinj_v = v(vsh)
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
