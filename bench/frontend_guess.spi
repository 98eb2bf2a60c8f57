* front-end operating point aids

* rail clamps
* The res_xhigh_po voltage term turns negative at a few hundred volts, so Newton can settle on a false
* operating point, or overflow, with nodes far outside the rails. These diodes carry 1e-30 A between
* the rails on every node that touches such a body and take those roots away. They leave DC, AC and
* transient results unchanged.
.model rail_clamp d is=1e-30 n=1 cjo=0
dhigh_iref iref vdd rail_clamp
dlow_iref 0 iref rail_clamp
dhigh_nbias xbias.nbias vdd rail_clamp
dlow_nbias 0 xbias.nbias rail_clamp
dhigh_refsrc xcsa.xamp.refsrc vdd rail_clamp
dlow_refsrc 0 xcsa.xamp.refsrc rail_clamp
dhigh_refgate xcsa.xamp.refgate vdd rail_clamp
dlow_refgate 0 xcsa.xamp.refgate rail_clamp
dhigh_loadgate xcsa.xamp.loadgate vdd rail_clamp
dlow_loadgate 0 xcsa.xamp.loadgate rail_clamp
dhigh_casbias xcsa.xamp.casbias vdd rail_clamp
dlow_casbias 0 xcsa.xamp.casbias rail_clamp
dhigh_casgate xcsa.xamp.casgate vdd rail_clamp
dlow_casgate 0 xcsa.xamp.casgate rail_clamp
dhigh_delayhalf xcsa.delayhalf vdd rail_clamp
dlow_delayhalf 0 xcsa.delayhalf rail_clamp
dhigh_delayed xcsa.delayed vdd rail_clamp
dlow_delayed 0 xcsa.delayed rail_clamp
dhigh_blh blh vdd rail_clamp
dlow_blh 0 blh rail_clamp
dhigh_s1 xshaper.s1 vdd rail_clamp
dlow_s1 0 xshaper.s1 rail_clamp
dhigh_vcsa_ref vcsa_ref vdd rail_clamp
dlow_vcsa_ref 0 vcsa_ref rail_clamp
dhigh_reference xshaper.reference vdd rail_clamp
dlow_reference 0 xshaper.reference rail_clamp
dhigh_mid xshaper.mid vdd rail_clamp
dlow_mid 0 xshaper.mid rail_clamp
dhigh_plus xshaper.plus vdd rail_clamp
dlow_plus 0 xshaper.plus rail_clamp
dhigh_minus xshaper.minus vdd rail_clamp
dlow_minus 0 xshaper.minus rail_clamp
dhigh_vbl vbl vdd rail_clamp
dlow_vbl 0 vbl rail_clamp
dhigh_vsh vsh vdd rail_clamp
dlow_vsh 0 vsh rail_clamp

* operating point guess
* The shaper and holder nodes start near their levels. The default gmin of 1 pS would mislead the
* solver, because the reset replicas and the holder run on tens of picoamperes, and a 100 TOhm shunt
* on every node keeps the first Newton steps from running away. With rst high the holder also has a
* state with its pair off and its tail at VBL, which the tail and mirror guesses avoid.
.option gmin=1e-15 rshunt=1e14
.nodeset v(vcsa_ref)={vdd-1} v(in)={vdd-1} v(vcsa)={vdd-1} v(blh)={vdd-1} v(vsh)=0.85 v(vbl)=0.85
.nodeset v(xshaper.s1)={vdd-1} v(xshaper.mid)={vdd-1} v(xshaper.reference)={vdd-1} v(xshaper.plus)={vdd-0.95} v(xshaper.minus)={vdd-0.95}
.nodeset v(xblh.hold)={vdd/2} v(xblh.tail)=0.35 v(xblh.mir)={vdd-0.85}
