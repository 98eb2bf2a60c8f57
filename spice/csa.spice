* Charge amplifier
.subckt csa in vcsa vgf vbn vbp rst vdd vss

* amplifier
xamp in vcsa vbn vbp settle settleb vdd vss csa_amp

* feedback
* Mf is an lvt device because a pfet_01v8 reset would need its gate below vss at ss_cold, where the
* input sits at 0.54 V. Its well is on the output, which follows the input at DC, so the well capacitance
* loads the output and not the input.
xcf in vcsa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cf 50 fF, the unit cell of Cz and C1
xmf vcsa vgf in vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf, 1.7 GOhm at tt, long for the least current at ff_hot

* reset
* The switch shorts Cf only for the first 75 us or so of every reset, while the settling pulse is high,
* so the charge that the supply ramp leaves on Cf is cleared in microseconds rather than through Mf.
* It opens at least 45 us before rst may fall, so the fast baseline holder absorbs the release step.
* With a slow supply ramp (1 ms) and rst high from the start the pulse never fires, and Mf, whose gate
* the bias cell precharges during the ramp, clears Cf instead. Three inverters square the slow edge
* of the pulse. The last two switch within a nanosecond, so the switch leaves about half of its
* channel charge on the input, and the half-width dummy, which turns on as the switch turns off,
* takes it back together with the overlap charge.
xrstinvn shortpre settleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xrstinvp shortpre settleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xrstpren shortb shortpre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xrstprep shortb shortpre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xrstbufn shortgate shortb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same edge as the dummy gate
xrstbufp shortgate shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same edge as the dummy gate
xmrst vcsa shortgate in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ short for little channel charge, twice the dummy width
xmdummy in shortb in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source and drain on the input, cancels within 0.3 mV of vcsa at tt

* settling pulse
* The load and cascode gate filters of the amplifier take tens of microseconds to settle after the
* supply ramp, and the input level drifts with them, nine times larger at vcsa once Cf is released.
* Their resistors are bypassed, and Cf stays shorted, for the first 72 to 75 us of every reset (until 77
* to 80 us after the start of the supply ramp at the three corners). By then the bias lines have
* settled, so Cf is released with little charge for Mf to bleed into the baseline afterwards. The
* cascode gate needs a transmission gate, because at ss_cold an NMOS alone barely conducts at 0.96 V.
xrstinv2n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xrstinv2p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xrdelay1 rst delayhalf vss sky130_fd_pr__res_xhigh_po_0p35 l=813 $ 6 MOhm
xrdelay2 delayhalf delayed vss sky130_fd_pr__res_xhigh_po_0p35 l=813 $ 6 MOhm
xcdelay vss delayed vss vss sky130_fd_pr__pfet_01v8 w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 9.3 pF, 110 us, accumulation so that it holds its value from 0 V
xnorp1 norstack rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, trip point near mid-supply
xnorp2 settle delayed norstack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up
xnorn1 settle rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak and long, little crossover current on the slow input
xnorn2 settle delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak and long
xsetinvn settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crossover current on the slow input
xsetinvp settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long

.ends csa

.subckt csa_amp in vcsa vbn vbp settle settleb vdd vss

* input device
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/ID 16.5 at 22 uA, Cgg 170 fF against the 200 fF detector

* folding node
* A poly resistor, not a mirror, sinks the fold current, so no bias noise is multiplied onto the input.
* The node sits low because at ss_cold the charge left on Cf after reset holds vcsa about 140 mV below
* the input for the whole event window, and the cascode must stay saturated there through a 2 fC step.
xrs fold vss vss sky130_fd_pr__res_high_po_1p41 l=22.5 $ 5.4 kOhm, 30 uA at 0.17 V
xm3 drive casgate fold vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8.5 uA, gm/ID 20

* degenerated cascode load
xrd vdd loadsrc vss sky130_fd_pr__res_high_po_0p35 l=30 $ 30 kOhm, 0.3 V
xm4 load loadgate loadsrc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 7.5, lvt for gate headroom at ss_cold
xm5 drive loadgate load vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ self-cascode, gm/ID 17, leaves 0.29 V across xm4

* load reference
* Ten copies of xrd in series, so the load reference follows xrd exactly over temperature and corner.
xrd2_0 vdd refsrc_1 vss sky130_fd_pr__res_high_po_0p35 l=30 $ xrd copy, 300 kOhm in all
xrd2_1 refsrc_1 refsrc_2 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_2 refsrc_2 refsrc_3 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_3 refsrc_3 refsrc_4 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_4 refsrc_4 refsrc_5 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_5 refsrc_5 refsrc_6 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_6 refsrc_6 refsrc_7 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_7 refsrc_7 refsrc_8 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_8 refsrc_8 refsrc_9 vss sky130_fd_pr__res_high_po_0p35 l=30
xrd2_9 refsrc_9 refsrc vss sky130_fd_pr__res_high_po_0p35 l=30
xm6 refgate refgate refsrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xm4 / 10
xm7 refgate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xr3 refgate loadgate vss sky130_fd_pr__res_high_po_0p35 l=2005.25 $ 2 MOhm, res_high_po so that the filter follows temperature
xc3 vdd loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 pF, 8 us
xs3 refgate settle loadgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass while settle is high

* cascode bias
xm9 casbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
xm8 casbias casbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ puts the folding node at 0.17 V
xr2 casbias casgate vss sky130_fd_pr__res_high_po_0p35 l=500.59 $ 500 kOhm, res_high_po as xr3
xc2a vss casgate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6 pF
xc2b vss casgate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6 pF, 6 us, the gate sees only 8 kOhm of degeneration
xs2 casbias settle casgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass while settle is high
xs2p casbias settleb casgate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ completes the bypass at ss_cold

* loop probe
* The loop benches open the loop at this zero-volt source and inject at its drive side, so the source
* must stay in series with the output.
vloop drive vcsa dc 0

.ends csa_amp
