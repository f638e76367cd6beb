* Smira top level
* The d_cosim model of the logic, smira_logic, is written by make logic with the path of
* its library.
.include ../build/logic/smira_logic.inc

.subckt smira ref_in rst_n reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ p0 p90 p180 p270 lock lol cal_fail band0 band1 band2 band3 band4
+ cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 vdd vdd_cmos vss

* calibration logic, vectors most significant bit first
asense [ref rst_n phase_ok q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 reg_we
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [ref_d rst_n_d phase_ok_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d reg_we_d
+ reg_addr3_d reg_addr2_d reg_addr1_d reg_addr0_d
+ reg_wdata7_d reg_wdata6_d reg_wdata5_d reg_wdata4_d reg_wdata3_d reg_wdata2_d reg_wdata1_d reg_wdata0_d]
+ logic_in
alogic [ref_d rst_n_d phase_ok_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d reg_we_d
+ reg_addr3_d reg_addr2_d reg_addr1_d reg_addr0_d
+ reg_wdata7_d reg_wdata6_d reg_wdata5_d reg_wdata4_d reg_wdata3_d reg_wdata2_d reg_wdata1_d reg_wdata0_d]
+ [band4_d band3_d band2_d band1_d band0_d cp_trim4_d cp_trim3_d cp_trim2_d cp_trim1_d cp_trim0_d
+ en_d force_en_d force_sel1_d force_sel0_d precharge_d cal_d gate_d s2_d s1_d s0_d
+ lock_d lol_d cal_fail_d reg_rdata7_d reg_rdata6_d reg_rdata5_d reg_rdata4_d
+ reg_rdata3_d reg_rdata2_d reg_rdata1_d reg_rdata0_d] smira_logic
adrive [band4_d band3_d band2_d band1_d band0_d cp_trim4_d cp_trim3_d cp_trim2_d cp_trim1_d cp_trim0_d
+ en_d force_en_d force_sel1_d force_sel0_d precharge_d cal_d gate_d s2_d s1_d s0_d
+ lock_d lol_d cal_fail_d reg_rdata7_d reg_rdata6_d reg_rdata5_d reg_rdata4_d
+ reg_rdata3_d reg_rdata2_d reg_rdata1_d reg_rdata0_d]
+ [band4 band3 band2 band1 band0 cp_trim4 cp_trim3 cp_trim2 cp_trim1 cp_trim0
+ en force_en force_sel1 force_sel0 precharge cal gate s2 s1 s0
+ lock lol cal_fail reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4
+ reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0] logic_out
.model logic_in adc_bridge in_low={0.45*vdd_cmos} in_high={0.55*vdd_cmos} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd_cmos} out_undef={vdd_cmos/2} t_rise=50p t_fall=50p


* analog core
xcore ref_in rst_n ref phase_ok q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ band0 band1 band2 band3 band4 cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4
+ en force_en force_sel0 force_sel1 precharge cal gate s0 s1 s2
+ p0 p90 p180 p270 vdd vdd_cmos vss smira_core
.ends smira

* Analog blocks of the top level, with the logic's pins as ports
.subckt smira_core ref_in rst_n ref phase_ok q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ band0 band1 band2 band3 band4 cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4
+ en force_en force_sel0 force_sel1 precharge cal gate s0 s1 s2
+ p0 p90 p180 p270 vdd vdd_cmos vss

* reference path and detector
xrefbuf ref_in ref vdd_cmos vss refbuf
xpfd ref fb up upb dn dnb phase_ok vdd_cmos vss pfd

* pump and filter
xcp up upb dn dnb cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref_cp vdd_cmos vss cp
xlpf vctrl vc1 vss lpf

* oscillator and its bias
xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd vss bias
xvtoi vctrl vmid iref_vtoi fine_main fine_latch vdd vss vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch band0 band1 band2 band3 band4 precharge iref_ring vdd vss ring
* route from each ring node to its buffer, outside the drawn ring, estimated
cw_route_o0p o0p vss 10f
cw_route_o0n o0n vss 10f
cw_route_o1p o1p vss 10f
cw_route_o1n o1n vss 10f
cw_route_o2p o2p vss 10f
cw_route_o2n o2n vss 10f
cw_route_o3p o3p vss 10f
cw_route_o3n o3n vss 10f

* output buffers, one on every stage so that each node sees the same load
xbuf0 o0p o0n p0 p180 iref_buf vdd vss cmlbuf
xbuf1 o1p o1n pre_p pre_n iref_buf vdd vss cmlbuf
xbuf2 o2p o2n p90 p270 iref_buf vdd vss cmlbuf
xbuf3 o3p o3n dummy_p dummy_n iref_buf vdd vss cmlbuf

* divider
xprescaler pre_p pre_n mc pre_out iref_pre vdd vdd_cmos vss prescaler
xdummy dummy_p dummy_n vdd vss smira_dummy
xcounter pre_out s0 s1 s2 mc fb cal gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 rst_n vdd_cmos vss counter

* wire estimates between blocks
cw_ref ref vss 15f ; refbuf to pfd, about 100 um
cw_fb fb vss 15f ; counter to pfd, about 100 um
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_vctrl vctrl vss 20f ; pump, filter and vtoi
cw_vc1 vc1 vss 10f
cw_vmid vmid vss 10f
cw_fine_main fine_main vss 15f ; vtoi to ring mirrors
cw_fine_latch fine_latch vss 15f
cw_p0 p0 vss 10f ; buffer to output pin
cw_p90 p90 vss 10f
cw_p180 p180 vss 10f
cw_p270 p270 vss 10f
cw_pre_p pre_p vss 8f ; buffer to prescaler
cw_pre_n pre_n vss 8f
cw_dummy_p dummy_p vss 8f
cw_dummy_n dummy_n vss 8f
cw_mc mc vss 5f
cw_pre_out pre_out vss 8f
cw_iref_ring iref_ring vss 20f
cw_iref_buf iref_buf vss 40f ; shared by the four buffers
cw_iref_pre iref_pre vss 20f
cw_iref_cp iref_cp vss 20f
cw_iref_vtoi iref_vtoi vss 20f
cw_phase_ok phase_ok vss 10f ; detector and counter to logic, about 60 um
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
cw_q2 q2 vss 10f
cw_q3 q3 vss 10f
cw_q4 q4 vss 10f
cw_q5 q5 vss 10f
cw_q6 q6 vss 10f
cw_q7 q7 vss 10f
cw_q8 q8 vss 10f
cw_q9 q9 vss 10f
cw_q10 q10 vss 10f
cw_q11 q11 vss 10f
cw_band0 band0 vss 15f ; logic to ring switches and pin
cw_band1 band1 vss 15f
cw_band2 band2 vss 15f
cw_band3 band3 vss 15f
cw_band4 band4 vss 15f
cw_cp_trim0 cp_trim0 vss 10f ; logic to pump and pin
cw_cp_trim1 cp_trim1 vss 10f
cw_cp_trim2 cp_trim2 vss 10f
cw_cp_trim3 cp_trim3 vss 10f
cw_cp_trim4 cp_trim4 vss 10f
cw_en en vss 5f
cw_force_en force_en vss 5f
cw_force_sel0 force_sel0 vss 5f
cw_force_sel1 force_sel1 vss 5f
cw_precharge precharge vss 10f
cw_cal cal vss 10f
cw_gate gate vss 10f
cw_s0 s0 vss 5f
cw_s1 s1 vss 5f
cw_s2 s2 vss 5f
.ends smira_core

* Load on the stage-3 buffer: the prescaler's clock input network, with the
* clock bases replaced by a cap_cmim of their capacitance so that it draws no current
.subckt smira_dummy inp inn vdd vss
xc_inp inp ck cap_cmim w=10u l=10u ; as the prescaler's coupling caps
xc_inn inn ckb cap_cmim w=10u l=10u
xc_basep ck vss cap_cmim w=5.2u l=5.2u ; about 40 fF, six clock bases
xc_basen ckb vss cap_cmim w=5.2u l=5.2u
xr_ckp vdd ck vss rppd w=0.5u l=19u ; 10 kohm bias path, as in the prescaler
xr_ckn vdd ckb vss rppd w=0.5u l=19u
cw_ck ck vss 8f ; wire estimate
cw_ckb ckb vss 8f
.ends smira_dummy
