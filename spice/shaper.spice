* Pole-zero network and CR-RC2 shaper
.subckt shaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd vss

* pole-zero network
xcz0 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz1 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz2 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz3 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz4 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz5 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz6 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz7 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz8 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz9 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz10 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz11 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz12 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz13 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz14 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz15 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz16 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz17 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz18 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz19 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xcz20 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cz unit
xmz0 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Mz, one of twenty-one copies of Mf, each its own mismatch draw
xmz1 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz2 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz3 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz4 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz5 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz6 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz7 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz8 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz9 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz10 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz11 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz12 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz13 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz14 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz15 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz16 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz17 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz18 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz19 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz20 vcsa vgf blh vcsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* differentiator
* R1 is shorter than the 0.5 us plan. A short tau_d against longer integrators makes the peak
* factor follow the MIM corner more closely, which cancels more of the 1/Cf spread. Every resistor
* of the shaper is res_high_po, because ngspice drops the temperature coefficient of res_xhigh_po.
xr1 blh s1 vss sky130_fd_pr__res_high_po_0p35 l=1503.7 $ R1 1.5 MOhm, tau_d 0.3 us
xc1a blh s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xc1b blh s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xc1c blh s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xc1d blh s1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ C1 unit
xamp1 vcsa_ref blh s1 vbp vdd vss shaper_amp1

* integrators, signal arm
* Two RC sections on grounded MOS capacitors. The second section has ten times the impedance of the
* first, so the two poles stay within a factor of two of each other.
xr2a s1 mid vss sky130_fd_pr__res_high_po_0p35 l=44.67 $ 45.5 kOhm
xca1 vdd mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.5 l=11.6 ad=7.4 as=7.4 pd=51.58 ps=51.58 $ 2.2 pF, lvt stays inverted at 0.52 V; the integrators on MOS capacitors, which do not follow the MIM corner, set most of the 1 us peaking
xca2 vdd mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.5 l=11.6 ad=7.4 as=7.4 pd=51.58 ps=51.58
xca3 vdd mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.5 l=11.6 ad=7.4 as=7.4 pd=51.58 ps=51.58
xca4 vdd mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.5 l=11.6 ad=7.4 as=7.4 pd=51.58 ps=51.58
xr2b mid plus vss sky130_fd_pr__res_high_po_0p35 l=454.95 $ 454.5 kOhm, R2 in all 500 kOhm
xcb vdd plus vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.75 l=9.77 ad=3.7 as=3.7 pd=26.08 ps=26.08 $ 0.87 pF
xr3a plus vbl vss sky130_fd_pr__res_high_po_0p35 l=4478 $ R3 4.47 MOhm, centres the held gain between ss_cold and ff_hot

* reference arm and feedback
* The reference arm carries signal current, so it returns to vcsa_ref2, a replica of its own.
xr2c vcsa_ref2 minus vss sky130_fd_pr__res_high_po_0p35 l=500.99 $ R2 500 kOhm
xr3b minus vsh vss sky130_fd_pr__res_high_po_0p35 l=4478 $ R3 4.47 MOhm
xc3 minus vsh sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43 $ half a unit cell, 0.12 us, ends the wideband gain on the noise of R2 and amp2; a larger MIM pole here follows the MIM corner the same way as 1/Cf
xamp2 plus minus vsh vbp vdd vss shaper_amp2

.ends shaper

.subckt shaper_amp1 inp inn out vbp vdd vss

* input pair
xm1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six vbp units
xm2 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 15, lvt for the 0.52 V input at ss_cold
xm3 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 15
xm4 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 9, large for low 1/f noise
xm5 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 9

* output stage
xm6 drive d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the load, no systematic offset
xm7 drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six vbp units
xcc d2 drive sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ unit cell, 50 fF, the stage 1 loop needs its crossover above the lag of Cz against R1 and C1

* loop probe
* The loop benches open the loop at this zero-volt source and inject at its drive side, so the source
* must stay in series with the output.
vloop drive out dc 0

.ends shaper_amp1

.subckt shaper_amp2 inp inn out vbp vdd vss

* input pair
xm1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four vbp units
xm2 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 15, lvt for the 0.55 V input at ss_cold
xm3 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 15
xm4 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 10, large for low 1/f noise
xm5 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 10

* output stage
xm6 drive d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times the load, no systematic offset
xm7 drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight vbp units
xcc d2 drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF

* loop probe
* The loop benches open the loop at this zero-volt source and inject at its drive side, so the source
* must stay in series with the output.
vloop drive out dc 0

.ends shaper_amp2
