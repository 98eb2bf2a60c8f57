* baseline holder
.subckt blh vsh vbl blref rst blh vbn vbp vdd vss

* reference divider
* A long narrow PMOS at vbp ran in weak inversion while the vbp unit does not, so its current rose to
* 1.37 nA a cell at ss_cold and fell to 0.89 nA at ff_hot. The loop was then 3.4 times faster at ss_cold
* than at ff_hot, and its undershoot after a large pulse too large there. A copy in the unit's own region
* holds about 215 nA at every corner, and NMOS cells divide it by ten.
xpdiv pre vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 215 nA within 3% over corners
xpre0 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit current cell, ten in the divider
xpre1 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre2 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre3 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre4 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre5 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre6 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre7 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre8 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xpre9 pre pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xprecopy pmir pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above, 21 nA
xpmir pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS unit for the local references

* local reference, 20 cells of 1 nA
xpref ref pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the PMOS unit, 21 nA
xd0 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 24, weak inversion so that currents follow the cell count
xd1 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd2 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd3 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd4 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd5 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd6 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd7 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd8 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd9 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd10 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd11 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd12 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd13 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd14 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd15 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd16 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd17 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd18 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xd19 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above

* transconductor tail, one cell slow and twenty-one fast
* One cell more than twenty makes up for the lower gm/ID of the pair at the fast current.
xts tail ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit current cell, long for matching
xtf0 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf1 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf2 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf3 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf4 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf5 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf6 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf7 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf8 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf9 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf10 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf11 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf12 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf13 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf14 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf15 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf16 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf17 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf18 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xtf19 fast ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xsw tail rstd fast vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to leak well under the slow tail in the off state

* loop probe, zero volts, where the loop bench injects its test signals
vloop vsh sense dc 0

* transconductor
xm1 casm vbl tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 28 slow, 26 fast, small gate so that the tail settles fast after a mode change
xm2 cash sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xc1 mir vbl casm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at vbl, lvt leaves the pair 0.15 V, gm/ID 30
xc2 out vbl cash vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the offset the same in both modes
xp1 mirtop mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 17, long for matching
xp2 outtop mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
* The mirror node moves by 0.17 V between the modes while the output stays near VBL, so the mirror is
* a self-cascode. Its lower devices hold both upper drains about 0.2 V below vdd in either mode.
xq1 mir mir mirtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 times the W/L of the upper device
xq2 out mir outtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the device above

* mode change compensation
* When rst falls the mirror gates must rise by about 0.17 V, and the charge that lifts them passes
* through the mirror to the output, about 8 fC over 20 us. A small capacitor from the inverted rst
* supplies most of that charge directly, and the output is parked on the dump node meanwhile.
xirn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, logic
xirp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum size, logic
xck rstdb mir sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ about 7 fF, lifts the mirror gates at once so that they settle while the output is parked

* mode change delay
* The tail and the compensation follow rst about 200 ns late, so the slow switches to hold are open
* before the kick starts. The weak inverters are 16 um long, because the kit's nfet model gives NaN at
* 20 um at ss_cold.
xdl1n rstdb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 1 uA
xdl1p rstdb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 1 uA
xcdl1 rstdb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 34 fF
xdl2n rstd rstdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xdl2p rstd rstdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xcdl2 rstd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 34 fF

* output switches
* For about 50 us after rst falls the integrator is cut off and holds the fast-mode level, while the
* transconductor output sits on a copy of hold and the mirror settles to its slow-mode level. The
* search therefore sees a frozen baseline, and the kick of the mode change never reaches the integrator.
* The switches to hold have slow gate edges, so their channel charge flows to hold, which is the low
* impedance, and full-width dummies on hold take it back at both edges.
xsconn out connslow hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ short for little channel charge
xsconp out connslowb hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the device above
xsdumn hold connslowb hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ full switch width
xsdump hold connslow hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ full switch width
xsdumpn out park dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsdumpp out parkb dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* slow gate drive, edges of about 100 ns
xslown connslow connb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 1 uA
xslowp connslow connb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 1 uA
xslowbn connslowb conn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xslowbp connslowb conn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xcslow connslow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 34 fF
xcslowb connslowb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 34 fF

* dump buffer, a follower of hold
* Its offset sets the charge that the output node brings back to hold when it reconnects, so the pair
* is large and the mirror is a self-cascode, as in the transconductor.
xbtail btail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 50 nA, ten times the kick current
xb1 bload hold btail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for hold near VBL at ss_cold, area for 0.8 mV offset
xb2 dump dump btail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the device above
xbp1 bloadtop bload vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, area for matching
xbp2 dumptop bload vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the device above
xbq1 bload bload bloadtop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ self-cascode, 32 times the W/L of the upper device
xbq2 dump bload dumptop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the device above

* reconnection delay
* The delay node is held at vdd while rst is high and falls at one reference unit (1 nA) after rst
* falls. The first inverter on it is long, because its edge is slow, and two more square the edge so
* that the switches close as fast as they open.
xdpre delay rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so that it leaks well under the 1 nA sink at ff_hot
xdsink delay ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit current cell
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 34 fF, 30 us at tt
xdinvn delayb delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crossover current
xdinvp delayb delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, trip point near mid-supply
xdsq1n delaysq delayb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic, squares the edge
xdsq1p delaysq delayb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xdsq2n delayend delaysq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xdsq2p delayend delaysq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xnorp1 norstack rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xnorp2 connb delayend norstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xnorn1 connb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xnorn2 connb delayend vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xconnn conn connb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xconnp conn connb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic

* parking gate, break before make
* The output reaches the dump node only once rstd has fallen, after the slow switches to hold are open.
* While both paths conducted, the follower's offset of about 2 mV drove charge into hold through the
* closing switch and lifted the baseline by 0.3 mV at ff_hot.
xparkp1 parkstack1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xparkp2 parkstack2 rstd parkstack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xparkp3 park delayend parkstack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xparkn1 park rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xparkn2 park rstd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xparkn3 park delayend vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xparkbn parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xparkbp parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic

* integrator, split between the rails
* Half of the capacitance returns to vss so that the supply ramp leaves hold near mid-supply, close to
* its operating point. Referred to vdd alone, hold started at vdd with the injector off and had to slew
* about 0.9 V at 13 mV/us, which took longer than the reset.
* The pair delivers its whole tail current while a large pulse passes, and that charge leaves an
* undershoot after the pulse, largest at ss_cold, where the pulses are widest. Twice the first-cut
* capacitance halves it, and the slow time constant is then 140 us at ss_cold and 230 us at ff_hot.
xcint hold vdd sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9 $ about 1.6 pF, half of the integrator
xcinl hold vss sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9 $ about 1.6 pF, tau about 180 us at tt with the loop gain of the shaper

* injection into the summing node
* An NMOS pair steers a 27 nA tail between the summing node and vdd against a 14 nA source, so the
* correction spans about +-13 nA. Ten samples at 1.62 V needed from -10.6 to +9.3 nA. A single
* PMOS on hold, tried first, changed its gain exponentially with the correction and left the loop ten
* times slower in some mismatch samples.
* The source is two thirds of a PMOS unit, half of the tail that xitail actually carries, about 27 nA.
xis1 isrc1 pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS unit in series with two in parallel, 14 nA
xis2 blh pmir isrc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xis3 blh pmir isrc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
* Each side is six lvt devices in series, because the kit bins lvt no longer than 8 um.
* The dump side sits on blref, the unbuffered VBL level. On VBL itself the pair passed every VBL move
* to the summing node, and the 2 uA to 40 nA threshold step after calibration lifted the baseline by
* 2.2 mV at ss_cold while the integrator was cut off.
xninj1 blh hold inj1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ moderate inversion for a wide linear range and about 30 nS at balance
xninj2 inj1 hold inj2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xninj3 inj2 hold inj3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xninj4 inj3 hold inj4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xninj5 inj4 hold inj5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xninj6 inj5 hold itail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xndump1 vdd blref dump1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above, hold settles near blref
xndump2 dump1 blref dump2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xndump3 dump2 blref dump3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xndump4 dump3 blref dump4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xndump5 dump4 blref dump5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xndump6 dump5 blref itail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the device above
xitail itail sref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ five sink reference cells, 27 nA, as the wide device sits in another bin

* injector reference, apart from the transconductor's so that the mode switch does not disturb it
xpsr sref pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the PMOS unit, 21 nA
xds0 sref sref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit current cell, long for matching
xds1 sref sref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xds2 sref sref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xds3 sref sref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above
xds4 sref sref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the device above

.ends blh
