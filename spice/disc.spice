* discriminator with hysteresis
.subckt disc vsh vbl ithr trim4 trim3 trim2 trim1 trim0 cal_done flag vbn vbp vdd vss

* threshold resistor, tapped at three quarters
xr1 ithr t75 vss sky130_fd_pr__res_high_po_0p35 l=24.16 mult=1 $ 25 kOhm segments, 100 kOhm in all
xr2 t75 t50 vss sky130_fd_pr__res_high_po_0p35 l=24.16 mult=1
xr3 t50 t25 vss sky130_fd_pr__res_high_po_0p35 l=24.16 mult=1
xr4 t25 vbl vss sky130_fd_pr__res_high_po_0p35 l=24.16 mult=1

* threshold input selection
* The comparator reads vbl while cal_done is low, the full threshold while flag is low, and the tap at
* three quarters while flag and cal_done are high. The threshold current always returns to vbl through
* the resistor, and no current flows in these switches, so their resistance adds no offset.
xsvn vbl cal_doneb thr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for the 0.8 to 1.4 V range at 1.62 V
xsvp vbl cal_done thr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch half, lvt for the 0.8 to 1.4 V signal range
xstn ithr en_thr thr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch half, lvt for the 0.8 to 1.4 V signal range
xstp ithr en_thrb thr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch half, lvt for the 0.8 to 1.4 V signal range
xshn t75 en_hys thr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch half, lvt for the 0.8 to 1.4 V signal range
xshp t75 en_hysb thr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch half, lvt for the 0.8 to 1.4 V signal range

* input stage
xtail1 src vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two vbn units, 2 uA, gm/ID 17
xm1 load_sig vsh src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 22, area for offset
xm2 load_ref thr src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 22, area for offset
xp1 load_sig load_sig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 10, lvt keeps the loads above the input
xp2 load_ref load_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 10, lvt keeps the loads above the input

* trim DAC on the loads
* Its hysteresis cell lowers the trip point by one more LSB with en_hys, so the hysteresis stays
* positive when the threshold sits at the baseline.
xdac load_sig load_ref trim4 trim3 trim2 trim1 trim0 cal_done en_hys vbp vdd vss trimdac

* second stage
xtail2 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two vbn units, 2 uA, gm/ID 17
xm3 mir load_ref src2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 21
xm4 out2 load_sig src2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 21
xp3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 8, small gate for speed
xp4 out2 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 8

* output stage
xp5 out3 out2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 8, twice the mirror, no systematic offset
xsink out3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two vbn units, 2 uA, gm/ID 17

* buffered flag
xi1n sense out3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xi1p sense out3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xi2n flagb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xi2p flagb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xi3n flag flagb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic, the PD and a buffer
xi3p flag flagb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives flag and its kit buffer load

* switch controls
xi4n cal_doneb cal_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xi4p cal_doneb cal_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xg1n en_hys cal_doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xg2n en_hys flagb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xg1p hmid cal_doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xg2p en_hys flagb hmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the device above
xg3n en_thr cal_doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xg4n en_thr sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xg3p tmid cal_doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xg4p en_thr sense tmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the device above
xi5n en_hysb en_hys vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xi5p en_hysb en_hys vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xi6n en_thrb en_thr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xi6p en_thrb en_thr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic

* wire loads
cw_thr thr vss 6f $ wire load estimate, Rth taps and switches to the pair
cw_load_sig load_sig vss 8f $ wire load estimate, first-stage load and the DAC's signal side
cw_load_ref load_ref vss 8f $ wire load estimate, first-stage load and the DAC's reference side
cw_src src vss 2f $ wire load estimate
cw_out2 out2 vss 3f $ wire load estimate
cw_out3 out3 vss 3f $ wire load estimate
cw_sense sense vss 2f $ wire load estimate
cw_en_hys en_hys vss 4f $ wire load estimate, to the hysteresis switches and the DAC

.ends disc
