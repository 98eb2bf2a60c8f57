* Front-end bias
.subckt bias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd vss

* reference unit
* The baseline reference, its buffer and the replicas run on private copies of the biases (nbias and
* pbias). The shared lines vbn and vbp are separate diodes fed from these copies through drains, so
* charge that another block puts on a shared line does not reach VBL.
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the vbn unit itself, gm/ID 17
xrbn iref nbias vss sky130_fd_pr__res_high_po_0p35 l=2005.25 $ 2 MOhm, carries no DC current, res_high_po so that the filter follows temperature
xcnbias vss nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.7 pF, 5 us, settles within the reset

* pbias unit
* Nine vbn units, three strings of three in series, act as one unit with nine times the gate area.
* Every pbias copy carries this device's 1/f noise, so the area is worth it.
xmn1a0 pbias nbias vbp_s0a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbn unit, gate area for 1/f noise
xmn1a1 vbp_s0a nbias vbp_s0b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmn1a2 vbp_s0b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmn1b0 pbias nbias vbp_s1a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmn1b1 vbp_s1a nbias vbp_s1b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmn1b2 vbp_s1b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmn1c0 pbias nbias vbp_s2a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmn1c1 vbp_s2a nbias vbp_s2b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmn1c2 vbp_s2b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the vbp unit itself, gm/ID 14
xcpbias vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.6 pF

* vbn line
* Each shared line is a diode with its own decoupling, so 100 fC moves it by about 18 mV for a few
* hundred nanoseconds and leaves the private copies alone.
xmnfeed feed nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two vbn units
xmpfeed feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same size as xmpvbn, so vbn gets exactly two units
xcfeed vdd feed vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.6 pF
xmpvbn vbn feed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two vbp units
xmnvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two vbn units, gm/ID 17
xcvbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5.4 pF, 0.15 us with the diode

* vbp line
* The line repeats the pbias string, so vbp and pbias sit at the same voltage.
xmnvbpa0 vbp nbias line_s0a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nine units as in the pbias string
xmnvbpa1 line_s0a nbias line_s0b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmnvbpa2 line_s0b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmnvbpb0 vbp nbias line_s1a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmnvbpb1 line_s1a nbias line_s1b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmnvbpb2 line_s1b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmnvbpc0 vbp nbias line_s2a vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmnvbpc1 line_s2a nbias line_s2b vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmnvbpc2 line_s2b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above
xmpvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one vbp unit, gm/ID 14
xcvbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5.6 pF, 0.4 us with the diode

* charge amplifier input replica
xmn2_0 vcsa_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of two vbn units, 8 uA in all
xmn2_1 vcsa_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_2 vcsa_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_3 vcsa_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_0 vcsa_ref vcsa_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38 $ input device density, gm/ID 16, four copies for matching to the second replica
xmp2_1 vcsa_ref vcsa_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38
xmp2_2 vcsa_ref vcsa_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38
xmp2_3 vcsa_ref vcsa_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38
xcref vdd vcsa_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF

* second replica for the shaper's stage 2
* The reference arm of stage 2 carries signal current, so it gets its own replica and leaves vcsa_ref,
* which is stage 1's reference and the level of the Mf and Mz gates, undisturbed. The baseline holder
* must absorb the offset between the two replicas at stage 1's output, and it can raise that output by
* only 4 nA times R1. Each replica is therefore four copies of the 2 uA unit, which halves the offset
* sigma to about 2.5 mV, and the copies keep the unit's exact size so that vcsa_ref still tracks the input.
xmn2b_0 vcsa_ref2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies of the first replica
xmn2b_1 vcsa_ref2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b_2 vcsa_ref2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b_3 vcsa_ref2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b_0 vcsa_ref2 vcsa_ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38 $ copies of the first replica
xmp2b_1 vcsa_ref2 vcsa_ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38
xmp2b_2 vcsa_ref2 vcsa_ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38
xmp2b_3 vcsa_ref2 vcsa_ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.5 ad=1.71 as=1.71 pd=12.38 ps=12.38
xcref2 vdd vcsa_ref2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF

* picoampere reference
xmp3 pico pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 43 nA, gm/ID 8
xmn3 pico pico vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ deep weak inversion, gm/ID 26, so xmn4 and xmn5 scale by W/L

* reset gate bias
* Mf and the twenty-one Mz copies share one gate line, set by fourteen copies of Mf fed with fourteen times
* the current that gives Mf 2 GOhm at zero drain voltage. The gate capacitor returns to vcsa_ref, so the
* line follows the supply through the reference. On their own the replicas settle the line over
* milliseconds, so the precharge below sets it while rst is high.
* The gate-to-well capacitance of Mz couples the output swing into the line. With a line of its own, Mz
* took that kick alone, conducted up to three times its share for tens of microseconds after a 20 fC
* event and left a 9 mV tail at ff_hot. On one line Mf takes the same kick, so the pair stays balanced.
xmn4 vgf pico vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 90 pA
xmn5 vgf pico vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 90 pA
xmr0 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf replica, gm/ID 23, fourteen separate copies
xmr1 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr5 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr6 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr7 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr8 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr9 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr10 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr11 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr12 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr13 vgf vgf vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcvg vgf vcsa_ref sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pF, keeps the kick of a 20 fC event near 30 mV

* reset gate precharge
* The supply ramp lifts the line with vcsa_ref, and with Mf off every event's charge would stay on Cf.
* While rst is high a follower copies a short replica onto the line, so the line is within about 20 mV
* of its level by 80 us into the reset whatever the supply ramp, and the long replicas take over when
* rst falls. The short replica keeps Mf's width, because at ss_cold a 0.84 um device reads 15 mV off.
xmrf vgfast vgfast vcsa_ref vcsa_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf density at seven times its current, settles in microseconds
xmnf vgfast pico vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of xmn4, 90 pA
xrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpt ptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a vbp unit, 0.5 uA slews the line at 0.1 V/us
xmpen ftail rstb ptail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ follower on while rst is high
xmpa fa vgfast ftail ftail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pair for inputs down to 0.09 V at ss_cold, 2 um2 for about 3 mV of offset
xmpb fb vgf ftail ftail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna fa fa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, so the output side stays saturated at 0.1 V
xmnb fb fa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsw vgf rst fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 um long, so its leakage at 85 C stays far below the line's 180 pA

* baseline reference
* VBL is one NMOS gate-source voltage at a low gm/ID, so it stays 0.2 V above the vbn unit's gate
* voltage at every corner, and every NMOS pair that sees VBL - 0.05 V keeps its tail in saturation.
* The unbuffered level also leaves the cell as blref for loads that draw no current. The buffer moves
* VBL by 0.25 to 0.7 kOhm times the threshold current that returns through Rth.
xmp6 blref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmn6 blref blref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 6
xcbl vss blref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 pF

* baseline buffer
xbuffer blref vbl vbl nbias vdd vss vbl_buffer

.ends bias

.subckt vbl_buffer inp inn out vbn vdd vss

* input stage
xmn7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two vbn units, 2 uA
xmn8 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 22, lvt for tail headroom at ss_cold
xmn9 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 22
xmp10 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit density
xmp11 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit density

* output stage
xmp12 drive d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ five loads, no systematic offset, gm/ID 13
xmn13 drive vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five vbn units, sinks 3 uA with margin
xrz d2 comp vss sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kOhm, moves the Miller zero into the left half-plane
xcc comp drive sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF Miller capacitor

* loop probe
* The loop benches open the loop at this zero-volt source and inject at its drive side, so the source
* must stay in series with the output.
vloop drive out dc 0

.ends vbl_buffer
