* multi-phase peak detector

* drawn analog core with Chold
.subckt peakdet_core vsh pdo out fb cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vbn vnl vpl vdd vss
xbias vbn vnl vpl vdd vss pdbias
xcore vsh hold pdo out fb out cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vnl vpl vdd vss pdcore
xhold hold vss pdhold
.ends peakdet_core

* hold capacitor
.subckt pdhold hold vss
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, at least 1.03 pF at the low cap corner
.ends pdhold

* phase control, not drawn
.subckt peakdet_ctrl flag cal_done read rst out fb cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vnl vpl vdd vss
xlogic flag cal_done read rst pk above conb fbon snk trk boost ret gsn gsnb pq pqb rden rdenb vnl vpl vdd vss pdlogic
xramp pq pqb gvs fbon fbonb con conb vnl vpl vdd vss pdramp

* sharpen the slow detector edge
xic1 cy vss vss vdd vdd pkn sky130_fd_sc_hd__inv_1
xic2 pkn vss vss vdd vdd pk sky130_fd_sc_hd__inv_1

* buffer the comparator after its current-limited inverter
xac2 abvn vss vss vdd vdd above sky130_fd_sc_hd__inv_1

* close the read-phase loop
* The probe cannot be drawn in the core, so the core brings its feedback input out on fb and
* the loop benches open the loop here or at that port.
vprobe fb out dc 0 ac 0

* wire loads to the drawn core
cw_snk snk vss 2f $ wire load estimate, control line into the core
cw_trk trk vss 2f $ wire load estimate, control line into the core
cw_boost boost vss 2f $ wire load estimate, control line into the core
cw_ret ret vss 2f $ wire load estimate, control line into the core
cw_gsn gsn vss 2f $ wire load estimate, control line into the core
cw_gsnb gsnb vss 2f $ wire load estimate, control line into the core
cw_con con vss 2f $ wire load estimate, control line into the core
cw_conb conb vss 2f $ wire load estimate, control line into the core
cw_fbon fbon vss 2f $ wire load estimate, control line into the core
cw_fbonb fbonb vss 2f $ wire load estimate, control line into the core
cw_rden rden vss 2f $ wire load estimate, control line into the core
cw_rdenb rdenb vss 2f $ wire load estimate, control line into the core
.ends peakdet_ctrl

* local bias
* Only xmb sees the shared vbn line. Every other current source runs from the local diodes, so
* switching inside the detector never couples into the bias of the other blocks.
.subckt pdbias vbn vnl vpl vdd vss
xmb vpl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a bias unit, 0.5 uA
xmpd vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp unit density, gm/ID 14
xmpn vnl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit into the NMOS diode
xmnd vnl vnl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbn unit density, gm/ID 17

* decouple the local lines
xcpl vdd vpl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF
xcnl vss vnl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF
.ends pdbias

* analog core
.subckt pdcore vsh hold pdo out fb drv cy abvn snk trk boost ret gsn gsnb con conb gvs fbon fbonb rden rdenb vnl vpl vdd vss

* amplifier input pair, common centroid ABBA with end dummies
xm1a n1 hold tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 17, lvt for tail headroom at 0.8 V, small gate charge on Chold
xm1b n1 hold tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 17
xm2a n2 vm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 17
xm2b n2 vm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 17
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy
xm5 tail vnl vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight bias units, 8 uA, so the write loop turns the PMOS off fast at the peak

* mirror load
xm3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 8, lvt keeps the pair out of triode at 1.31 V in, ss_cold
xm4 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 8

* output stage
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=0.65 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ gm/ID 9 at 6 uA, long enough that out's write and read levels differ by under 0.5 mV at the input
xm7 out vnl vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six bias units, keeps the output pole above the write loop's crossover at 1 uA

* Miller compensation
* The write loop integrates on Chold, so the write phase keeps only a small capacitor with a
* large series resistor, which puts the loop's zero in the forward path and keeps the amplifier
* fast. The read-phase capacitor and its nulling resistor join once the peak is held.
xccw nccw out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 60 fF, small so out swings fast as the charging current falls at the peak, with the drawn wiring on out
xrcw n1 nccw vss sky130_fd_pr__res_high_po_0p35 l=630 $ 700 k, write-loop zero
xccr nccr out sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF, keeps the read crossover below the output pole at ff_hot, where the read switch puts pdo's 1 pF on out
xrcr n1 nrcr vss sky130_fd_pr__res_high_po_0p35 l=30 $ about 33 k, low enough that the buffer holds its margin with pdo disconnected
xcsn nrcr fbon nccr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small beside 78 k
xcsp nrcr fbonb nccr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch half, lvt for the 0.8 to 1.4 V signal range

* input filter
* Near a peak the write loop runs ahead of its input by the loop's acceleration error, which
* grows with the pulse's curvature. The filter lowers the peak that the loop sees by tau squared
* times the same curvature, so the two cancel at every amplitude.
xrf vsh vsf vss sky130_fd_pr__res_high_po_0p35 l=163 $ about 183 k, tau of 55 ns with xcf
xcf vsf vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, kT/C of 0.12 mV

* inverting input from the shaper output
* The gate of xvs ramps over about a microsecond, so the charge that vm holds leaves into
* vsf as a small current instead of a step that the shaper would pass on to the discriminator.
xvs vsf gvs vm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ passes 0.8 to 1.31 V with its gate at vss, small gate charge

* inverting input from the own output, only once xvs is off
xvon fb fbon vm vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ gate area of xvop, so their charge on vm cancels
xvop fb fbonb vm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch half, lvt for the 0.8 to 1.4 V signal range

* charging path, current limit then the driven PMOS
* The path is open only while xvs is fully on, so Chold never follows a floating vm.
xmlim a vpl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 bias units, slew limit
xrs a as vss sky130_fd_pr__res_high_po_0p35 l=240 $ about 270 k, caps the PMOS gm so the faster amplifier keeps its margin at 1 uA
xmchg midp gchg as vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 15 at 1 uA
xgcn drv con gchg vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ gate load only, minimum
xgcp drv conb gchg vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch half, lvt for the 0.8 to 1.4 V signal range
xgoff gchg con vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds the PMOS off after the peak

* charging T-switch with guard
xtpn midp con hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, low leakage and charge injection
xtpp midp conb hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, low leakage
xgpn out fbon midp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold, its leakage reaches Chold while writing
xgpp out fbonb midp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold

* tracking sink T-switches with guard
* Only a 20 nA sink is removed at the start of the write phase, so the step it leaves in
* the loop is small. While tracking, a 0.1 uA sink joins when Chold is above the input by the
* detector's margin. After a read, a half-unit sink brings Chold down to the input.
xsn1 hold snk midn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, low leakage
xsn2 midn trk nsk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, outside the guard
xmska nsk vnl nska vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=2 ps=2 $ stacked pair, about 20 nA
xmskb nska vnl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=2 ps=2 $ as the device above
xsn3 midn ret nskb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, outside the guard
xmret nskb vnl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a bias unit, 0.4 V/us on Chold
xsn4 midn boost nskc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, outside the guard
xmbst nskc vnl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.1 of a bias unit, slow enough for the detector delay
xgnn out gsn midn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold, low leakage
xgnp out gsnb midn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold

* read switch
xrdn out rden pdo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, well below the buffer output resistance
xrdp out rdenb pdo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch half, lvt for the 0.8 to 1.4 V signal range

* peak detection on the first-stage output
* The detector is a scaled copy of the output PMOS with two to three times its share of
* current as load, so it fires once the first stage has moved about 0.15 to 0.2 V, a few mV
* at the input. It shares the amplifier's own offset, so the trip point is set relative to
* the level that the write loop holds.
* A later trip lets n1 fall until the pair device on Chold enters triode, and its growing
* gate charge then pulls Chold down before the latch sets (1.1 mV at ss_cold with a full
* bias unit as load).
xdet cy n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.25 uA at balance
xdetn cy vnl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a bias unit, a copy of the local diode

* Chold against the input, for the return to tracking
* After a read Chold is brought down to just above the input while vm still follows the own
* output, so vm meets vsf at nearly its own level and gives up little charge. Chold stays
* above the input, so tracking resumes with the charging PMOS off and no burst. The pair is
* always on and never switched, so its gate on vsf draws only a smooth current.
xa1 ad1 hold atail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ gm/ID 22, small gate on Chold
xa2 ca vsf atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times xa1, so the trip sits about 50 mV above vsf and the return ends above it after the comparator's delay
xa5 atail vnl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a bias unit
xa3 ad1 ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 12, small so the trip is quick
xa4 ca ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 12

* Buffer ca with a current-limited inverter, because ca can rest near mid-supply while a small
* peak is held, and a plain inverter would then draw a microampere.
xab1 abp ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xab2 abvn vpl abp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.4 of a bias unit, drives abvn's wire fast, while xab3 alone limits the standing current
xab3 abvn vnl abn vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.06 of a bias unit
xab4 abn ca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic

.ends pdcore

* input switch timing
* gvs follows pq as a current-limited ramp. Two slower ramps end each move, so the own output
* reaches vm only after xvs is off, and tracking counts as resumed only once xvs is on.
.subckt pdramp pq pqb gvs fbon fbonb con conb vnl vpl vdd vss

* ramp of the input switch gate, about 60 nA each way
* The current sources sit next to gvs and the switches next to the rails, so no charge
* is shared onto gvs when a switch closes.
xrup1 rup pqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xrup2 gvs vpl rup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.06 of a bias unit
xrdn1 rdn pqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xrdn2 gvs vnl rdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.06 of a bias unit
xcgvs vss gvs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 34 fF, sets the ramp rate
cw_gvs gvs vss 3f $ wire load estimate, ramp node to the input switch gate

* delays of half the rate, one for each direction
* Each delay node restarts from its rail at once when pq turns, so the full delay applies even
* when pq turns back in the middle of a ramp.
xsup1 sup pqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xsup2 g2 vpl sup2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair, 0.03 of a bias unit
xsup3 sup2 vpl sup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xsclr g2 pqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xcg2 vss g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 34 fF
xsdn1 sdn pqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xsdn2 g3 vnl sdn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair, 0.03 of a bias unit
xsdn3 sdn2 vnl sdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xsset g3 pqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xcg3 vss g3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 34 fF

* feedback enable once g2 is high with the peak held, tracking once g3 is low again
xfbn pq g2 vss vss vdd vdd fbonb sky130_fd_sc_hd__nand2_1
xfb fbonb vss vss vdd vdd fbon sky130_fd_sc_hd__inv_1
xcon pq g3 vss vss vdd vdd conr sky130_fd_sc_hd__nor2_1
xconi conr vss vss vdd vdd conb sky130_fd_sc_hd__inv_1
xcon2 conb vss vss vdd vdd con sky130_fd_sc_hd__inv_1
.ends pdramp

* set-reset latch, reset dominant
* The state sits on a 76 fF capacitor with a keeper of about 60 nA, so no single time step of
* the simulator can flip it, however large, and only an asserted input moves it.
.subckt pdlatch s r q vnl vpl vdd vss
xrbn rb r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xrbp rb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic

* set pulls the state low unless reset is asserted, reset pulls it high
xset1 sn s sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xset2 sx rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xrst sn rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xcs vss sn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 76 fF state

* output
xqn q sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xqp q sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic

* current-limited keeper
xkn1 sn q kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xkn2 kn vnl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.06 of a bias unit
xkp1 sn q kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xkp2 kp vpl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.06 of a bias unit
.ends pdlatch

* phase control
.subckt pdlogic flag cal_done read rst pk above conb fbon snk trk boost ret gsn gsnb pq pqb rden rdenb vnl vpl vdd vss

* cleared while reset or before calibration ends
xical cal_done vss vss vdd vdd calb sky130_fd_sc_hd__inv_1
xen rst calb vss vss vdd vdd enb sky130_fd_sc_hd__or2_1

* ready once flag is seen low with the detector tracking and Chold settled onto the input
xnot conb enb pk vss vss vdd vdd notrk sky130_fd_sc_hd__or3_1
xsrdy flag wq pq notrk vss vss vdd vdd srdy sky130_fd_sc_hd__nor4_1
xrrdy enb wq vss vss vdd vdd rrdy sky130_fd_sc_hd__or2_1
xrdy srdy rrdy rdy vnl vpl vdd vss pdlatch

* write phase from the next rising edge of flag
xsw flag rdy vss vss vdd vdd sw sky130_fd_sc_hd__and2_1
xw sw clr wq vnl vpl vdd vss pdlatch
xtrk wq conb vss vss vdd vdd trk sky130_fd_sc_hd__nor2_1
xboost trk pk vss vss vdd vdd boost sky130_fd_sc_hd__and2_1
xsnk trk ret vss vss vdd vdd snk sky130_fd_sc_hd__or2_1

* phase latch
xsp wq pk vss vss vdd vdd sp sky130_fd_sc_hd__and2_1
xp sp clr pq vnl vpl vdd vss pdlatch
xpqb pq vss vss vdd vdd pqb sky130_fd_sc_hd__inv_1

* read enable once the own output drives vm
xrden read fbon vss vss vdd vdd rden sky130_fd_sc_hd__and2_1
xrdenb rden vss vss vdd vdd rdenb sky130_fd_sc_hd__inv_1

* Return once read falls after a held peak: the sink brings Chold down to the input, then
* the clear follows. The read latch is released only after both phase latches are clear, so
* the clear pulse always completes.
xsd read pq vss vss vdd vdd sd sky130_fd_sc_hd__and2_1
xnrd read pq wq vss vss vdd vdd nrd sky130_fd_sc_hd__nor3_1
xrdr enb nrd vss vss vdd vdd rdr sky130_fd_sc_hd__or2_1
xrd sd rdr rdq vnl vpl vdd vss pdlatch
xreadb read vss vss vdd vdd readb sky130_fd_sc_hd__inv_1
xret rdq readb vss vss vdd vdd ret sky130_fd_sc_hd__and2_1
xbelow above vss vss vdd vdd below sky130_fd_sc_hd__inv_1
xcl1 ret below vss vss vdd vdd cl1 sky130_fd_sc_hd__and2_1
xcl2 enb cl1 vss vss vdd vdd clr sky130_fd_sc_hd__or2_1

* Release the sink guard while Chold comes down, or the own output would feed the sink.
xretb ret vss vss vdd vdd retb sky130_fd_sc_hd__inv_1
xgsnb fbon retb vss vss vdd vdd gsnb sky130_fd_sc_hd__nand2_1
xgsn gsnb vss vss vdd vdd gsn sky130_fd_sc_hd__inv_1

.ends pdlogic
