* Front-end bias
.subckt bias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf vdd vss

* reference unit
* The baseline reference, its buffer and the replicas' cascode gate run on private copies of the
* biases (nbias and pbias). The shared lines vbn and vbp are separate diodes fed from these copies
* through drains, so charge that another block puts on a shared line does not reach VBL.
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

* charge amplifier replicas
* The input device of the charge amplifier carries the fold resistor's current less the load's, so its
* level moves with the resistor corner. Each reference is therefore a three-quarter-scale copy of
* csa_amp in unity feedback, with the same devices, current densities and resistors, and it balances
* where the charge amplifier's input does. The two copies share their cascode and load gate biases, so
* the noise of those lines is common to both references. The baseline holder must absorb the offset
* between the two copies at stage 1's output, about 1.6 mV sigma at tt.
xreplica1 vcsa_ref repcas repload vdd vss csa_replica
xreplica2 vcsa_ref2 repcas repload vdd vss csa_replica
xcref vdd vcsa_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF, sets the replica loop's dominant pole
xcref2 vdd vcsa_ref2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF

* replica cascode gate
xmrcas repbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xmrcasd repbias repbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the charge amplifier's xm8, folding node at 0.17 V
xrrcas repbias repcas vss sky130_fd_pr__res_high_po_0p35 l=500.59 $ 500 kOhm, res_high_po so that the filter follows temperature
xcrcas vss repcas vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6 pF, 3 us, the fold current moves by the gate noise over the fold resistor

* replica load gate
* The load reference repeats the charge amplifier's own, ten copies of its load resistor fed from the
* shared vbn line. The 300 kOhm string turns a 3% error of the unit current into 15 mV on the gate, and
* vbn's unit differs from nbias's by that much at tt, so the replica takes the same line as the charge
* amplifier.
xrrl_0 vdd reprs_1 vss sky130_fd_pr__res_high_po_0p35 l=30 $ copy of the load resistor, 300 kOhm in all
xrrl_1 reprs_1 reprs_2 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_2 reprs_2 reprs_3 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_3 reprs_3 reprs_4 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_4 reprs_4 reprs_5 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_5 reprs_5 reprs_6 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_6 reprs_6 reprs_7 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_7 reprs_7 reprs_8 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_8 reprs_8 reprs_9 vss sky130_fd_pr__res_high_po_0p35 l=30
xrrl_9 reprs_9 reprs vss sky130_fd_pr__res_high_po_0p35 l=30
xmrl repgate repgate reprs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the charge amplifier's xm6
xmrls repgate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xrrl repgate repload vss sky130_fd_pr__res_high_po_0p35 l=2005.25 $ 2 MOhm
xcrl vdd repload vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 pF, 4 us

* picoampere reference
xmp3 pico pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 43 nA, gm/ID 8
xmn3 pico pico vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ deep weak inversion, gm/ID 26, so xmn4 and xmn5 scale by W/L

* reset gate bias
* Mf and the twenty-one Mz copies share one gate line, set by fourteen copies of Mf fed with fourteen times
* the current that gives Mf 2 GOhm at zero drain voltage. The gate capacitor returns to vcsa_ref, so the
* supply ramp leaves Mf and Mz nearly off and the replicas pull the gate down over a few milliseconds. A
* weak Mz keeps the baseline within 2 mV from the end of the reset, while the reset switch in the charge
* amplifier clears Cf.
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

.subckt csa_replica out casgate loadgate vdd vss

* input device
xm1 fold out vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ three quarters of the charge amplifier's input device, about 7 kOhm at the output for stage 2's reference arm

* folding node
* Every device is three quarters of its original and every resistor four thirds, made of whole copies,
* so each width stays in the original's model bin and the end resistance of the poly scales exactly.
xrs_a0 fold folda_1 vss sky130_fd_pr__res_high_po_1p41 l=22.5 $ fold resistor copies, three strings of four, 4/3 of its value
xrs_a1 folda_1 folda_2 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_a2 folda_2 folda_3 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_a3 folda_3 vss vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_b0 fold foldb_1 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_b1 foldb_1 foldb_2 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_b2 foldb_2 foldb_3 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_b3 foldb_3 vss vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_c0 fold foldc_1 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_c1 foldc_1 foldc_2 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_c2 foldc_2 foldc_3 vss sky130_fd_pr__res_high_po_1p41 l=22.5
xrs_c3 foldc_3 vss vss sky130_fd_pr__res_high_po_1p41 l=22.5
xm3 drive casgate fold vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three quarters of the cascode

* degenerated cascode load
xrd_a0 vdd loada_1 vss sky130_fd_pr__res_high_po_0p35 l=30 $ load resistor copies, three strings of four, 4/3 of its value
xrd_a1 loada_1 loada_2 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_a2 loada_2 loada_3 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_a3 loada_3 loadsrc vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_b0 vdd loadb_1 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_b1 loadb_1 loadb_2 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_b2 loadb_2 loadb_3 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_b3 loadb_3 loadsrc vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_c0 vdd loadc_1 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_c1 loadc_1 loadc_2 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_c2 loadc_2 loadc_3 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd_c3 loadc_3 loadsrc vss sky130_fd_pr__res_high_po_0p35 l=30
xm4 load loadgate loadsrc vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ three quarters of xm4
xm5 drive loadgate load vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ three quarters of xm5

* loop probe
* The loop benches open the loop at this zero-volt source and inject at its drive side, so the source
* must stay in series with the output.
vloop drive out dc 0

.ends csa_replica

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
