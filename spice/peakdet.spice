* multi-phase peak detector

.subckt peakdet vsh flag cal_done read rst pdo vbl vbn vbp vdd vss
xlogic flag cal_done read rst pk trk boost pq pqb pqd pqdb rden rdenb vdd vss pdlogic
xcore vsh hold pdo out out out pk trk boost pq pqb pqd pqdb rden rdenb vbn vbp vdd vss pdcore
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF
.ends peakdet

* analog core
.subckt pdcore vsh hold pdo out fb drv pk trk boost pq pqb pqd pqdb rden rdenb vbn vbp vdd vss

* amplifier input pair, common centroid ABBA with end dummies
xm1a n1 hold tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 18, lvt for tail headroom at 0.8 V, small gate charge on Chold
xm1b n1 hold tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 18
xm2a n2 vm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 18
xm2b n2 vm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 18
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four bias units, 4 uA

* mirror load
xm3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10, lvt keeps the pair out of triode at 1.31 V in, ss_cold
xm4 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10

* output stage
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ gm/ID 9 at 3 uA, short so the first-stage node stays fast
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three bias units

* Miller compensation
* The write loop integrates on Chold, so the write phase keeps only a small capacitor with a
* large series resistor, which puts the loop's zero in the forward path and keeps the amplifier
* fast. The read-phase capacitor and its nulling resistor join once the peak is held.
xccw nccw out sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 110 fF
xrcw n1 nccw vss sky130_fd_pr__res_high_po_0p35 l=630 $ 700 k, write-loop zero
xccr nccr out sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF
xrcr n1 nrcr vss sky130_fd_pr__res_high_po_0p35 l=70 $ 78 k, nulls the pdo pole
xcsn nrcr pqd nccr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small beside 78 k
xcsp nrcr pqdb nccr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverting input: shaper output while tracking and writing, own output while holding
xvsn vsh pqdb vm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ gate load only, minimum
xvsp vsh pqd vm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xvon fb pqd vm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ gate load only, minimum
xvop fb pqdb vm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58

* charging path, current limit then the driven PMOS
xmlim a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 bias units, slew limit
xrs a as vss sky130_fd_pr__res_high_po_0p35 l=180 $ 200 k, narrows the spread of loop gain with current
xmchg midp gchg as vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 15 at 1 uA
xgcn drv pqb gchg vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ gate load only, minimum
xgcp drv pq gchg vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xgoff gchg pqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds the PMOS off after the peak

* charging T-switch with guard
xtpn midp pqb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, low leakage and charge injection
xtpp midp pq hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, low leakage
xgpn out pqd midp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold, its leakage reaches Chold while writing
xgpp out pqdb midp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold

* tracking sink T-switches with guard
* Only a 20 nA sink is removed at the start of the write phase, so the step it leaves in
* the loop is small. The bias-unit sink joins while tracking only when Chold is above the
* input by the detector's margin, which brings Chold down quickly after a read.
xsn1 hold trk midn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, low leakage
xsn2 midn trk nsk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, outside the guard
xmska nsk vbn nska vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=2 ps=2 $ stacked pair, about 20 nA
xmskb nska vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=2 ps=2
xsn3 midn boost nskb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, outside the guard
xmbst nskb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xgnn out pqd midn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold, low leakage
xgnp out pqdb midn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular threshold

* wire loads
cw_hold hold vss 5f $ wire load estimate, Chold top plate to the pair and switches
cw_out out vss 10f $ wire load estimate, output to guards, read switch and feedback
cw_n1 n1 vss 3f $ wire load estimate
cw_vm vm vss 3f $ wire load estimate

* read switch
xrdn out rden pdo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, well below the buffer output resistance
xrdp out rdenb pdo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* peak detection on the first-stage output
* The detector is a scaled copy of the output PMOS with about five times its share of
* current as load, so it fires only once the first stage has moved about 0.1 V, a few mV at
* the input. It shares the amplifier's own offset, so the trip point is set relative to the
* level that the write loop holds.
xdet cy n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.25 uA at balance
xdetn cy vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit

* Sharpen the slow detector edge before it reaches the flops
xic1 cy vss vss vdd vdd pkn sky130_fd_sc_hd__inv_1
xic2 pkn vss vss vdd vdd pk sky130_fd_sc_hd__inv_1

.ends pdcore

* phase control
.subckt pdlogic flag cal_done read rst pk trk boost pq pqb pqd pqdb rden rdenb vdd vss

* clear while reset, before calibration, and after a read
xical cal_done vss vss vdd vdd calb sky130_fd_sc_hd__inv_1
xclr rst calb rdq vss vss vdd vdd clrn sky130_fd_sc_hd__nor3_1

* write phase from the next rising edge of flag
xwff flag vdd clrn vss vss vdd vdd wq sky130_fd_sc_hd__dfrtp_1
xtrk wq vss vss vdd vdd trk sky130_fd_sc_hd__inv_1
xboost trk pk vss vss vdd vdd boost sky130_fd_sc_hd__and2_1

* phase latch
xpkw wq pk vss vss vdd vdd pkw sky130_fd_sc_hd__and2_1
xpff pkw vdd clrn vss vss vdd vdd pq sky130_fd_sc_hd__dfrtp_1
xpqb pq vss vss vdd vdd pqb sky130_fd_sc_hd__inv_1

* Reconfigure the amplifier only after the charging path is off, so that the charge on the
* PMOS source node is not dumped into the hold capacitor.
xpqd pq vss vss vdd vdd pqd sky130_fd_sc_hd__dlygate4sd3_1
xpqdb pqd vss vss vdd vdd pqdb sky130_fd_sc_hd__inv_1

* read enable once the peak is held
xrden read pqd vss vss vdd vdd rden sky130_fd_sc_hd__and2_1
xrdenb rden vss vss vdd vdd rdenb sky130_fd_sc_hd__inv_1

* Clear on the falling edge of read once the peak was held. The delay gate stretches the
* self-clearing pulse so that both flops see a full reset.
xrdb read vss vss vdd vdd readb sky130_fd_sc_hd__inv_1
xrff readb pq rdrstn vss vss vdd vdd rdq sky130_fd_sc_hd__dfrtp_1
xrdly clrn vss vss vdd vdd rdrstn sky130_fd_sc_hd__dlygate4sd3_1

.ends pdlogic

