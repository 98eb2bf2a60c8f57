* locus-peak channel
.include bias.spice
.include csa.spice
.include shaper.spice
.include blh.spice
.include trimdac.spice
.include disc.spice
.include peakdet.spice

.subckt channel in iref ithr clk rst read pdo flag trim4 trim3 trim2 trim1 trim0 cal_done vdd vss

* analog blocks
xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd vss bias
xcsa in vcsa vgf vbn vbp rst vdd vss csa
xshaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd vss shaper
xblh vsh vbl blref rst blh vbn vbp vdd vss blh
xdisc vsh vbl ithr trim4 trim3 trim2 trim1 trim0 cal_done flag vbn vbp vdd vss disc
xpd vsh pdo pd_out pd_fb pd_cy pd_abvn pd_snk pd_trk pd_boost pd_ret pd_gsn pd_gsnb pd_con pd_conb pd_gvs pd_fbon pd_fbonb pd_rden pd_rdenb vbn pd_vnl pd_vpl vdd vss peakdet_core
xpdc flag cal_done read rst pd_out pd_fb pd_cy pd_abvn pd_snk pd_trk pd_boost pd_ret pd_gsn pd_gsnb pd_con pd_conb pd_gvs pd_fbon pd_fbonb pd_rden pd_rdenb pd_vnl pd_vpl vdd vss peakdet_ctrl

* wire loads, estimates for a 250 um pixel
cw_in in vss 30f $ wire load estimate, bump to CSA gate
cw_vcsa vcsa vss 15f $ wire load estimate
cw_blh blh vss 10f $ wire load estimate
cw_vsh vsh vss 40f $ wire load estimate, shaper to BLH, disc and PD
cw_vbl vbl vss 60f $ wire load estimate, VBL to every block
cw_flag flag vss 20f $ wire load estimate
cw_pdo pdo vss 20f $ wire load estimate

* calibration logic, cosimulated from rtl/cal.sv
abridge_in [clk rst flag] [logic_clk logic_rst logic_cmp] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [logic_clk logic_rst logic_cmp] [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_done] null cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal/cal_cosim.vvp"] delay=10n
abridge_out [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_done] [cell_trim4 cell_trim3 cell_trim2 cell_trim1 cell_trim0 cell_done] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* logic outputs through kit buffers
xbuf_trim4 cell_trim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 cell_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 cell_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 cell_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 cell_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_done cell_done vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2

.ends channel
