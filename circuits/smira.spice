* Smira top level
.subckt smira ref_in rst_n b0 b1 b2 b3 b4 trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1
+ precharge cal gate s0 s1 s2 p0 p90 p180 p270 phase_ok
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vdd_cmos vss

* reference path and detector
xrefbuf ref_in ref vdd_cmos vss refbuf
xpfd ref fb up upb dn dnb phase_ok vdd_cmos vss pfd

* pump and filter
xcp up upb dn dnb trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref_cp vdd_cmos vss cp
xlpf vctrl vc1 vss lpf

* oscillator and its bias
xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd vss bias
xvtoi vctrl vmid iref_vtoi fine_main fine_latch vdd_cmos vss vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd vss ring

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
.ends smira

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
