* Phase-frequency detector
.subckt pfd ref fb up upb dn dnb phase_ok vdd_cmos vss

* Detector flops
xflop_up qu qun ref vdd_cmos rstb vdd_cmos vss sg13g2_dfrbp_1 ; kit flop, D tied high
xflop_dn qd qdn fb vdd_cmos rstb vdd_cmos vss sg13g2_dfrbp_1
cw_qu qu vss 3f ; estimated wire
cw_qun qun vss 2f
cw_qd qd vss 3f
cw_qdn qdn vss 2f

* Delayed reset
* The delay keeps both outputs high long enough to turn the pump fully on.
* Without it the loop stalled 60 to 115 ps off lock for tens of cycles at tt.
xreset_nand both_b qu qd vdd_cmos vss sg13g2_nand2_1 ; minimum size, drives one delay cell
xreset_delay rstb both_b vdd_cmos vss sg13g2_buf_1 ; 60 ps on top of the flop's own reset path
cw_both_b both_b vss 1f ; estimated wire
cw_rstb rstb vss 3f ; estimated wire, runs to both flops

* Up drivers
* Q of the kit flop comes one gate after Q_N, so the upb path starts with an
* always-on transmission gate that stands in for that gate.
xup_a upa qu vdd_cmos vss sg13g2_inv_1 ; minimum load on Q
xup_b up upa vdd_cmos vss sg13g2_inv_4 ; drives the pump switch gates
xup_load up_load upa vdd_cmos vss sg13g2_inv_2 ; load only, delays up to meet upb
xupb_tn qun vdd_cmos upbt vss sg13_lv_nmos w=0.42u l=0.26u ; long, delays the fall of upb, which led the rise of up by 27 ps at slow
xupb_tp qun vss upbt vdd_cmos sg13_lv_pmos w=0.42u l=0.13u
xupb_a upba upbt vdd_cmos vss sg13g2_inv_1
xupb_b upb upba vdd_cmos vss sg13g2_inv_4
cw_upa upa vss 1f ; estimated wire
cw_upbt upbt vss 1f
cw_upba upba vss 1f

* Down drivers, a copy of the up drivers
xdn_a dna qd vdd_cmos vss sg13g2_inv_1
xdn_b dn dna vdd_cmos vss sg13g2_inv_4
xdn_load dn_load dna vdd_cmos vss sg13g2_inv_2
xdnb_tn qdn vdd_cmos dnbt vss sg13_lv_nmos w=0.42u l=0.26u
xdnb_tp qdn vss dnbt vdd_cmos sg13_lv_pmos w=0.42u l=0.13u
xdnb_a dnba dnbt vdd_cmos vss sg13g2_inv_1
xdnb_b dnb dnba vdd_cmos vss sg13g2_inv_4
cw_dna dna vss 1f ; estimated wire
cw_dnbt dnbt vss 1f
cw_dnba dnba vss 1f

* Align complementary outputs
* Weak cross-coupled inverters pull the crossings of up and upb (dn and dnb)
* together to trim what the transmission gates leave.
xalign_up upb up vdd_cmos vss sg13g2_inv_1 ; a quarter of the driver, aligns without slowing
xalign_upb up upb vdd_cmos vss sg13g2_inv_1
xalign_dn dnb dn vdd_cmos vss sg13g2_inv_1
xalign_dnb dn dnb vdd_cmos vss sg13g2_inv_1

* Lock window
* Each input is sampled a fixed delay after the other input's edge, so the
* window applies to the phase difference alone and never to the reset overlap.
xwin_ref1 refd1 ref vdd_cmos vss sg13g2_dlygate4sd3_1 ; two cells, about 0.7 ns at tt
xwin_ref2 refd refd1 vdd_cmos vss sg13g2_dlygate4sd3_1
xwin_fb1 fbd1 fb vdd_cmos vss sg13g2_dlygate4sd3_1
xwin_fb2 fbd fbd1 vdd_cmos vss sg13g2_dlygate4sd3_1
xseen_fb fb_seen wide_up refd fb vdd_cmos vdd_cmos vss sg13g2_dfrbp_1 ; fb still low means ref leads by more than the window
xseen_ref ref_seen wide_dn fbd ref vdd_cmos vdd_cmos vss sg13g2_dfrbp_1
xlock phase_ok wide_up wide_dn vdd_cmos vss sg13g2_nor2_1 ; low while either input was late
cw_refd1 refd1 vss 1f ; estimated wire
cw_refd refd vss 2f
cw_fbd1 fbd1 vss 1f
cw_fbd fbd vss 2f
cw_wide_up wide_up vss 2f
cw_wide_dn wide_dn vss 2f
cw_fb_seen fb_seen vss 1f
cw_ref_seen ref_seen vss 1f

.ends pfd
