* Charge pump
.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1 vctrl vc1 vmid iref vdd_cmos vss

* Mid-supply reference
* vmid is the divider filtered with a time constant of about 27 us (22 us at
* bcs), so a supply step reaches vtoi as a slow ramp that the loop tracks.
xmid_top vdd_cmos vmid_div vss rppd w=1u l=46u ; 12 kohm, 50 uA through the divider
xmid_bot vmid_div vss vss rppd w=1u l=46u
xmid_r1 vmid_div vmid_f1 vss rppd w=0.5u l=336u ; eight 175 kohm segments, 1.4 Mohm
xmid_r2 vmid_f1 vmid_f2 vss rppd w=0.5u l=336u
xmid_r3 vmid_f2 vmid_f3 vss rppd w=0.5u l=336u
xmid_r4 vmid_f3 vmid_f4 vss rppd w=0.5u l=336u
xmid_r5 vmid_f4 vmid_f5 vss rppd w=0.5u l=336u
xmid_r6 vmid_f5 vmid_f6 vss rppd w=0.5u l=336u
xmid_r7 vmid_f6 vmid_f7 vss rppd w=0.5u l=336u
xmid_r8 vmid_f7 vmid vss rppd w=0.5u l=336u
xmid_cap1 vmid vss cap_cmim w=57u l=57u ; 19.5 pF in all
xmid_cap2 vmid vss cap_cmim w=57u l=57u
xmid_cap3 vmid vss cap_cmim w=57u l=57u
xmid_cap4 vmid vss cap_cmim w=57u l=57u
cw_vmid_div vmid_div vss 2f ; estimated wires
cw_vmid_f vmid_f4 vss 5f

* Bypass the vmid filter while forcing
* Precharge forces vctrl, so vmid settles from the ladder's mid tap within the
* precharge, and every forced level is taken from the same ladder as vmid.
xmid_by_n vmid force_en tap_mid vss sg13_lv_nmos w=1u l=0.13u ; small, its junctions leak into the 1.4 Mohm node when hot
xmid_by_p vmid force_en_b tap_mid vdd_cmos sg13_lv_pmos w=2u l=0.13u

* Pump enable
xon pump_on force_en en vdd_cmos vss sg13g2_nor2b_1 ; en and not force_en
xoff pump_off pump_on vdd_cmos vss sg13g2_inv_1
cw_pump_on pump_on vss 3f ; estimated wire
cw_pump_off pump_off vss 3f

* Trim decoder, k to 20 + m units with m = round(20*1.097^k) - 20
xdec0 dec0 trim3 vdd_cmos vss sg13g2_inv_1
xdec1 dec1 trim0 trim1 trim2 vdd_cmos vss sg13g2_a21oi_1
xdec2 dec2 trim2 trim1 vdd_cmos vss sg13g2_nand2_1
xdec3 dec3 dec1 dec2 vdd_cmos vss sg13g2_nor2b_1
xdec4 dec4 trim0 trim1 trim3 vdd_cmos vss sg13g2_a21oi_1
xdec5 bit4 dec3 dec4 vdd_cmos vss sg13g2_nor2_1
xdec6 dec5 trim2 dec4 vdd_cmos vss sg13g2_nand2_1
xdec7 dec6 trim0 trim1 vdd_cmos vss sg13g2_xor2_1
xdec8 dec7 trim2 dec6 vdd_cmos vss sg13g2_nor2_1
xdec9 dec8 trim3 dec2 vdd_cmos vss sg13g2_nand2_1
xdec10 dec9 trim0 trim3 vdd_cmos vss sg13g2_nand2_1
xdec11 dec10 trim0 dec2 trim3 vdd_cmos vss sg13g2_o21ai_1
xdec12 bit3 dec7 dec10 dec5 vdd_cmos vss sg13g2_o21ai_1
xdec13 dec11 trim2 trim0 vdd_cmos vss sg13g2_nand2_1
xdec14 dec12 trim2 trim3 vdd_cmos vss sg13g2_nor2b_1
xdec15 dec13 trim1 dec12 dec9 vdd_cmos vss sg13g2_o21ai_1
xdec16 bit2 dec11 dec13 vdd_cmos vss sg13g2_xor2_1
xdec17 dec14 trim0 trim3 vdd_cmos vss sg13g2_nor2_1
xdec18 dec15 trim2 dec14 dec9 vdd_cmos vss sg13g2_o21ai_1
xdec19 bit1 dec0 dec15 dec2 vdd_cmos vss sg13g2_mux2_1
xdec20 bit5 dec0 dec1 vdd_cmos vss sg13g2_nor2_1
xdec21 bit0 trim0 dec8 dec1 vdd_cmos vss sg13g2_a21oi_1
cw_dec0 dec0 vss 1f ; estimated wires of the decoder
cw_dec1 dec1 vss 1f
cw_dec2 dec2 vss 1f
cw_dec3 dec3 vss 1f
cw_dec4 dec4 vss 1f
cw_dec5 dec5 vss 1f
cw_dec6 dec6 vss 1f
cw_dec7 dec7 vss 1f
cw_dec8 dec8 vss 1f
cw_dec9 dec9 vss 1f
cw_dec10 dec10 vss 1f
cw_dec11 dec11 vss 1f
cw_dec12 dec12 vss 1f
cw_dec13 dec13 vss 1f
cw_dec14 dec14 vss 1f
cw_dec15 dec15 vss 1f
cw_bit0 bit0 vss 2f
cw_bit1 bit1 vss 2f
cw_bit2 bit2 vss 2f
cw_bit3 bit3 vss 2f
cw_bit4 bit4 vss 2f
cw_bit5 bit5 vss 2f

* Reference input
* Pulling iref low turns the whole pump off, bias and cascodes included.
xref_cas iref iref nref vss sg13_lv_nmos w=10u l=1u ng=2 ; stacked diode, gives the DAC cascode its gate
xref_diode nref nref vss vss sg13_lv_nmos w=20u l=4u ng=40 ; 40 units of 0.625 uA take the 25 uA reference
cw_nref nref vss 5f ; estimated wire
xref_off iref pump_off vss vss sg13_lv_nmos w=1u l=0.13u ; static, size irrelevant
cw_iref iref vss 5f ; estimated wire

* Current DAC, 0.625 uA units summed into psum
xdac_fix dfix nref vss vss sg13_lv_nmos w=10u l=4u ng=20 ; 20 fixed units, 25 uA at the output
xdac_0 d0 nref vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ; binary units, same unit device as the reference
xdac_1 d1 nref vss vss sg13_lv_nmos w=1u l=4u ng=2
xdac_2 d2 nref vss vss sg13_lv_nmos w=2u l=4u ng=4
xdac_3 d3 nref vss vss sg13_lv_nmos w=4u l=4u ng=8
xdac_4 d4 nref vss vss sg13_lv_nmos w=8u l=4u ng=16
xdac_5 d5 nref vss vss sg13_lv_nmos w=16u l=4u ng=32
xsw_fix dac_sum pump_on dfix vss sg13_lv_nmos w=10u l=0.13u ng=20 ; one switch finger per unit, so every slice drops the same
xsw_0 dac_sum bit0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_1 dac_sum bit1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=2
xsw_2 dac_sum bit2 d2 vss sg13_lv_nmos w=2u l=0.13u ng=4
xsw_3 dac_sum bit3 d3 vss sg13_lv_nmos w=4u l=0.13u ng=8
xsw_4 dac_sum bit4 d4 vss sg13_lv_nmos w=8u l=0.13u ng=16
xsw_5 dac_sum bit5 d5 vss sg13_lv_nmos w=16u l=0.13u ng=32
cw_dfix dfix vss 1f ; estimated wires
cw_d0 d0 vss 1f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_d4 d4 vss 1f
cw_d5 d5 vss 1f
cw_psum psum vss 10f ; long, runs along the DAC

* DAC cascode
* Holds the unit drains near the reference diode voltage, so the ratio does not
* drift with temperature through the drain bias.
xdac_cas psum iref dac_sum vss sg13_lv_nmos w=14u l=1u ng=4 ; 1.4 times the stacked diode, matches it near code 8
cw_dac_sum dac_sum vss 5f ; estimated wire

* Cascode bias, fixed from the reference
* Each bias stack is a 1/20 replica of a 100 uA output cascode on a triode
* device, so the output source keeps about 0.1 V at code 15 and more below.
xpb_sink pcas nref vss vss sg13_lv_nmos w=4u l=4u ng=8 ; 5 uA
xpb_top pb_mid pcas vdd_cmos vdd_cmos sg13_lv_pmos w=4u l=1u ng=1 ; triode, sets the source headroom
xpb_cas pcas pcas pb_mid vdd_cmos sg13_lv_pmos w=2.4u l=0.5u ng=1 ; 1/20 of the output cascode
xpm_sink pm nref vss vss sg13_lv_nmos w=32u l=4u ng=64 ; 40 uA for the NMOS stack
xpm_diode pm pm vdd_cmos vdd_cmos sg13_lv_pmos w=16u l=1u ng=8
xnb_source ncas pm vdd_cmos vdd_cmos sg13_lv_pmos w=16u l=1u ng=8
xnb_cas ncas ncas nb_mid vss sg13_lv_nmos w=102.4u l=2u ng=16 ; 1/2.5 of the output cascode
xnb_bot nb_mid ncas vss vss sg13_lv_nmos w=16u l=1u ng=8 ; triode, sets the source headroom
xpcas_off pcas pump_on vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u ; holds pcas high when off
cw_pcas pcas vss 10f ; estimated wires
cw_ncas ncas vss 10f
cw_pb_mid pb_mid vss 1f
cw_nb_mid nb_mid vss 1f
cw_pm pm vss 2f

* PMOS mirror, DAC sum to the down copy
xpd_src pd_x psum vdd_cmos vdd_cmos sg13_lv_pmos w=48u l=0.5u ng=12 ; 50 uA at code 15
xpd_cas psum pcas pd_x vdd_cmos sg13_lv_pmos w=24u l=0.5u ng=6
xcp_src cp_x psum vdd_cmos vdd_cmos sg13_lv_pmos w=48u l=0.5u ng=12 ; copy for the down side
xcp_cas nsum pcas cp_x vdd_cmos sg13_lv_pmos w=24u l=0.5u ng=6
xpsum_off psum pump_on vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u ; holds the mirror off
cw_pd_x pd_x vss 2f ; estimated wires
cw_cp_x cp_x vss 2f

* NMOS mirror, down copy to the down source
xnd_cas nsum ncas nd_x vss sg13_lv_nmos w=128u l=2u ng=16
xnd_src nd_x nsum vss vss sg13_lv_nmos w=32u l=2u ng=8 ; 50 uA at code 15
xnsum_off nsum pump_off vss vss sg13_lv_nmos w=1u l=0.13u ; holds the mirror off
cw_nsum nsum vss 10f ; estimated wires
cw_nd_x nd_x vss 2f

* Up output
* The cascodes carry their current all the time and the switches steer it at
* the cascode drain, to vctrl or to the dump line, so the cascode source never
* moves. Each switch is a transmission gate, because a single device has too
* little overdrive at one end of the vctrl range at 1.14 V.
* The edges couple charge onto the steering node, and it leaves to vctrl or to
* the dump line depending on which switch is on at that moment, so any skew
* between up and upb moves net charge into vctrl (about -0.8 fC at vmid and -3
* fC at vmid + 0.2 V at tt). A pair of 0.3 size on a spare node, wired the
* other way round, moves charge of the opposite sign and cancels most of it.
xup_src up_x pgate vdd_cmos vdd_cmos sg13_lv_pmos w=192u l=0.5u ng=48 ; wide, so pgate sits high enough for the amplifier at slow
xup_cas up_y pcas up_x vdd_cmos sg13_lv_pmos w=48u l=0.5u ng=12
xup_out_p vctrl upb up_y vdd_cmos sg13_lv_pmos w=16u l=0.13u ng=2 ; about 0.5 kohm with the NMOS half at vmid, 58 mV at 107 uA
xup_out_n vctrl up up_y vss sg13_lv_nmos w=8u l=0.13u ng=2
xup_dump_p dump up up_y vdd_cmos sg13_lv_pmos w=16u l=0.13u ng=2 ; same gate load on up and upb
xup_dump_n dump upb up_y vss sg13_lv_nmos w=8u l=0.13u ng=2
xup_mir_vp up_z up vctrl vdd_cmos sg13_lv_pmos w=4.8u l=0.13u ng=1 ; half size overcompensates once up meets upb
xup_mir_vn up_z upb vctrl vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xup_mir_dp up_z upb dump vdd_cmos sg13_lv_pmos w=4.8u l=0.13u ng=1
xup_mir_dn up_z up dump vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xpgate_off pgate pump_on vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u ; holds the up source off
* Near vmid each side conducts mostly through the half whose source is its
* steering node, the PMOS here and the NMOS on the down side. The gates hand
* over at different moments on the two sides, so up_y gets the same load as
* dn_y from an off device, and the detector lines up its complementary edges.
xup_pad up_y vss up_y vss sg13_lv_nmos w=128u l=2u ng=16 ; drain and source both on up_y, so no channel leakage when hot
cw_up_x up_x vss 3f ; estimated wires
cw_up_y up_y vss 3f
cw_pgate pgate vss 5f

* Down output, mirror image of the up output
xdn_src dn_x nsum vss vss sg13_lv_nmos w=64u l=2u ng=16 ; twice the diode, 100 uA at code 15
xdn_cas dn_y ncas dn_x vss sg13_lv_nmos w=256u l=2u ng=32 ; wide, near weak inversion for headroom at 1.14 V
xdn_out_n vctrl dn dn_y vss sg13_lv_nmos w=8u l=0.13u ng=2
xdn_out_p vctrl dnb dn_y vdd_cmos sg13_lv_pmos w=16u l=0.13u ng=2
xdn_dump_n dump dnb dn_y vss sg13_lv_nmos w=8u l=0.13u ng=2
xdn_dump_p dump dn dn_y vdd_cmos sg13_lv_pmos w=16u l=0.13u ng=2
xdn_mir_vn dn_z dnb vctrl vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xdn_mir_vp dn_z dn vctrl vdd_cmos sg13_lv_pmos w=4.8u l=0.13u ng=1
xdn_mir_dn dn_z dn dump vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xdn_mir_dp dn_z dnb dump vdd_cmos sg13_lv_pmos w=4.8u l=0.13u ng=1
cw_dn_x dn_x vss 3f ; estimated wires
cw_dn_y dn_y vss 3f
cw_vctrl vctrl vss 10f ; runs to the filter

* Dump line buffer
* A two-stage follower holds the dump line at vctrl. The idle up and down
* currents cancel there, so it carries a net current only while one side
* pulses. The output device runs at the current density of the first-stage
* load, so the two nodes of the mirror sit at one level and the follower has
* no built-in offset.
xbf_tail bf_s nref vss vss sg13_lv_nmos w=4u l=4u ng=8 ; 5 uA
xbf_in_a bf_d dump bf_s vss sg13_lv_nmos w=10u l=1u ng=2 ; leaves the tail 0.2 V at 0.37 V and the pair 0.1 V at 0.77 V (slow)
xbf_in_b bf_o vctrl bf_s vss sg13_lv_nmos w=10u l=1u ng=2
xbf_load_a bf_d bf_d vdd_cmos vdd_cmos sg13_lv_pmos w=4u l=0.5u ng=1
xbf_load_b bf_o bf_d vdd_cmos vdd_cmos sg13_lv_pmos w=4u l=0.5u ng=1
xbf_out dump bf_o vdd_cmos vdd_cmos sg13_lv_pmos w=240u l=0.5u ng=60 ; 60 loads, 150 uA
xbf_sink dump nref vss vss sg13_lv_nmos w=120u l=4u ng=240 ; 150 uA, sinks the whole up current of code 15 at fast in a static test
xbf_comp bf_o dump cap_cmim w=18u l=18u ; 0.5 pF Miller capacitor
xbf_off bf_o pump_on vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u ; holds the output device off
xdump_cap dump vss cap_cmim w=36u l=36u ; 2 pF, takes the current of the skew between pulses
cw_bf_s bf_s vss 2f ; estimated wires
cw_bf_d bf_d vss 2f
cw_bf_o bf_o vss 2f
cw_dump dump vss 10f

* Matching replica
* A quarter-size copy of both outputs, switches closed, meets at rep. The
* amplifier moves the up source gate until rep sits at vctrl, so up and down
* carry the same current at the actual vctrl. The 50 kohm to the dump line
* lowers the impedance of rep, which keeps the loop stable with the large gate
* capacitance of the up source as its dominant pole.
xrep_up_src rep_ux pgate vdd_cmos vdd_cmos sg13_lv_pmos w=48u l=0.5u ng=12 ; a quarter of the up output
xrep_up_cas rep_uy pcas rep_ux vdd_cmos sg13_lv_pmos w=12u l=0.5u ng=3
xrep_up_p rep vss rep_uy vdd_cmos sg13_lv_pmos w=4u l=0.13u ng=1
xrep_up_n rep vdd_cmos rep_uy vss sg13_lv_nmos w=2u l=0.13u ng=1
xrep_up_pad rep_uy vss rep_uy vss sg13_lv_nmos w=32u l=2u ng=4 ; a quarter of the pad, so its junction leakage is matched too
xrep_dn_src rep_nx nsum vss vss sg13_lv_nmos w=16u l=2u ng=4
xrep_dn_cas rep_ny ncas rep_nx vss sg13_lv_nmos w=64u l=2u ng=8
xrep_dn_n rep vdd_cmos rep_ny vss sg13_lv_nmos w=2u l=0.13u ng=1
xrep_dn_p rep vss rep_ny vdd_cmos sg13_lv_pmos w=4u l=0.13u ng=1
xrep_r rep dump vss rppd w=0.5u l=96u ; 50 kohm
xra_tail ra_s nsum vss vss sg13_lv_nmos w=4u l=2u ng=1 ; 1/16 of the output current
xra_in_a ra_d rep ra_s vss sg13_lv_nmos w=20u l=2u ng=4
xra_in_b pgate dump ra_s vss sg13_lv_nmos w=20u l=2u ng=4
xra_src_a ra_pa ra_d vdd_cmos vdd_cmos sg13_lv_pmos w=6u l=0.5u ng=2 ; loads are 1/32 copies of the up source and cascode, so ra_d sits at pgate
xra_cas_a ra_d pcas ra_pa vdd_cmos sg13_lv_pmos w=1.5u l=0.5u ng=1
xra_src_b ra_pb ra_d vdd_cmos vdd_cmos sg13_lv_pmos w=6u l=0.5u ng=2
xra_cas_b pgate pcas ra_pb vdd_cmos sg13_lv_pmos w=1.5u l=0.5u ng=1
xra_comp pgate vdd_cmos cap_cmim w=36u l=36u ; 2 pF beside the source gates, dominant pole
cw_rep_ux rep_ux vss 2f ; estimated wires
cw_rep_uy rep_uy vss 2f
cw_rep_nx rep_nx vss 2f
cw_rep_ny rep_ny vss 2f
cw_rep rep vss 3f
cw_ra_s ra_s vss 2f
cw_ra_d ra_d vss 2f
cw_ra_pa ra_pa vss 1f
cw_ra_pb ra_pb vss 1f

* Force ladder, powered only while forcing
xfl_top fl_top force_en_b vdd_cmos vdd_cmos sg13_lv_pmos w=80u l=0.13u ng=8 ; about 10 ohm, small against the 1.5 kohm ladder
xfl_bot fl_bot force_en vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xfl_r1 fl_bot fl_1 vss rppd w=8u l=7.4u ; 250 ohm units, taps at 1/3, 1/2, 2/3 of the supply, 330 ohm source at each tap
xfl_r2 fl_1 tap_lo vss rppd w=8u l=7.4u
xfl_r3 tap_lo tap_mid vss rppd w=8u l=7.4u
xfl_r4 tap_mid tap_hi vss rppd w=8u l=7.4u
xfl_r5 tap_hi fl_2 vss rppd w=8u l=7.4u
xfl_r6 fl_2 fl_top vss rppd w=8u l=7.4u
cw_fl_top fl_top vss 2f ; estimated wires
cw_fl_bot fl_bot vss 2f
cw_fl_1 fl_1 vss 2f
cw_fl_2 fl_2 vss 2f
cw_tap_lo tap_lo vss 3f
cw_tap_mid tap_mid vss 3f
cw_tap_hi tap_hi vss 3f

* Force level select, 11 falls back to vmid
xsel_lo sel_lo force_sel1 force_sel0 vdd_cmos vss sg13g2_nor2b_1 ; sel0 and not sel1
xsel_hi sel_hi force_sel0 force_sel1 vdd_cmos vss sg13g2_nor2b_1 ; sel1 and not sel0
xsel_mid sel_mid sel_lo sel_hi vdd_cmos vss sg13g2_nor2_1
xsel_lo_b sel_lo_b sel_lo vdd_cmos vss sg13g2_inv_1
xsel_hi_b sel_hi_b sel_hi vdd_cmos vss sg13g2_inv_1
xsel_mid_b sel_mid_b sel_mid vdd_cmos vss sg13g2_inv_1
xforce_b force_en_b force_en vdd_cmos vss sg13g2_inv_1
cw_sel_lo sel_lo vss 2f ; estimated wires
cw_sel_hi sel_hi vss 2f
cw_sel_mid sel_mid vss 2f
cw_sel_lo_b sel_lo_b vss 2f
cw_sel_hi_b sel_hi_b vss 2f
cw_sel_mid_b sel_mid_b vss 2f
cw_force_en_b force_en_b vss 3f

* Tap switches
xtg_lo_n force_node sel_lo tap_lo vss sg13_lv_nmos w=20u l=0.13u ng=4 ; about 150 ohm mid-rail at 1.14 V, two in series with the tap source settle 60 pF in 300 ns
xtg_lo_p force_node sel_lo_b tap_lo vdd_cmos sg13_lv_pmos w=40u l=0.13u ng=8
xtg_mid_n force_node sel_mid tap_mid vss sg13_lv_nmos w=20u l=0.13u ng=4
xtg_mid_p force_node sel_mid_b tap_mid vdd_cmos sg13_lv_pmos w=40u l=0.13u ng=8
xtg_hi_n force_node sel_hi tap_hi vss sg13_lv_nmos w=20u l=0.13u ng=4
xtg_hi_p force_node sel_hi_b tap_hi vdd_cmos sg13_lv_pmos w=40u l=0.13u ng=8
cw_force_node force_node vss 5f ; estimated wire

* Output switches
xtg_vctrl_n vctrl force_en force_node vss sg13_lv_nmos w=10u l=0.13u ng=2 ; half the tap switch, because its junctions leak into vctrl when hot
xtg_vctrl_p vctrl force_en_b force_node vdd_cmos sg13_lv_pmos w=20u l=0.13u ng=4
xtg_vc1_n vc1 force_en force_node vss sg13_lv_nmos w=10u l=0.13u ng=2
xtg_vc1_p vc1 force_en_b force_node vdd_cmos sg13_lv_pmos w=20u l=0.13u ng=4

.ends cp
