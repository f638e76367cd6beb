* CML divide-by-4/5 prescaler

* Self-heating is off in every HBT of the prescaler. At 0.3 mA it warms a junction by about
* 3 K, and its thermal nodes went to NaN in the divider bench's operating point at 125 C.

* plain CML latch, transparent while ck is high
.subckt prescaler_latch d db q qb ck ckb nbias vdd vss
xq_trackp qb d track vss npn13G2 Nx=1 selft=0 ; 0.3 mA, one emitter
xq_trackn q db track vss npn13G2 Nx=1 selft=0
xq_holdp qb q hold vss npn13G2 Nx=1 selft=0
xq_holdn q qb hold vss npn13G2 Nx=1 selft=0
xq_ck track ck tail vss npn13G2 Nx=1 selft=0
xq_ckb hold ckb tail vss npn13G2 Nx=1 selft=0
xr_loadp vdd q vss rppd w=2u l=8.7u ; 1.17 kohm, 0.35 V at 0.3 mA
xr_loadn vdd qb vss rppd w=2u l=8.7u
xn_tail tail nbias vss vss sg13_hv_nmos w=120u l=1u ng=24 ; 0.3 mA, low overdrive for a 0.3 V tail node
cw_q q vss 4f
cw_qb qb vss 4f
cw_track track vss 1f
cw_hold hold vss 1f
cw_tail tail vss 1f
.ends prescaler_latch

* CML latch with a NOR of two single-ended inputs against vref, transparent while ck is high
.subckt prescaler_norlatch a b vref q qb ck ckb nbias vdd vss
xq_tracka q a track vss npn13G2 Nx=1 selft=0 ; 0.3 mA, one emitter
xq_trackb q b track vss npn13G2 Nx=1 selft=0
xq_trackref qb vref track vss npn13G2 Nx=1 selft=0
xq_holdp qb q hold vss npn13G2 Nx=1 selft=0
xq_holdn q qb hold vss npn13G2 Nx=1 selft=0
xq_ck track ck tail vss npn13G2 Nx=1 selft=0
xq_ckb hold ckb tail vss npn13G2 Nx=1 selft=0
xr_loadp vdd q vss rppd w=2u l=8.7u ; 1.17 kohm, 0.35 V at 0.3 mA
xr_loadn vdd qb vss rppd w=2u l=8.7u
xn_tail tail nbias vss vss sg13_hv_nmos w=120u l=1u ng=24 ; 0.3 mA, low overdrive for a 0.3 V tail node
cw_q q vss 4f
cw_qb qb vss 4f
cw_track track vss 1f
cw_hold hold vss 1f
cw_tail tail vss 1f
.ends prescaler_norlatch

.subckt prescaler inp inn mc out iref vdd vdd_cmos vss

* current reference, 12.5 uA a 5u/1u finger
xn_diode iref iref vss vss sg13_hv_nmos w=20u l=1u ng=4 ; terminates 50 uA from bias

* clock input, AC coupled onto a divider of vdd about 0.58 V below it
* The clock pair sits under the data pair, so its tail has vdd - d - VBE of headroom. A drop d that
* followed the VBE/R reference left 0.15 V at 1.71 V and -40 C. A fixed share of vdd keeps the tail
* above 0.2 V there and the clock pair's base-collector forward bias under 0.35 V at 125 C.
xr_cktop vdd ck_bias vss rppd w=0.5u l=22.8u ; 11.6 kohm, 0.58 V at 50 uA
xr_ckbottom ck_bias_low vss vss rppd w=0.5u l=44.4u ; 22.6 kohm

* Bias ckb 90 mV below ck, so that with no input the slaves track and the masters hold.
* With 30 mV the divider still ran by itself at 125 C (q1 at 1.7 GHz with no input at slow and
* fast_hot), and the operating point failed at slow. It stays still with 60 mV.
xr_ckoffset ck_bias ck_bias_low vss rppd w=1u l=6.9u ; 1.8 kohm, 90 mV at 50 uA
xc_ckbias vdd ck_bias cap_cmim w=15u l=15u ; 0.34 pF, ck_bias follows vdd like the latch levels
xc_inp inp ck cap_cmim w=10u l=10u ; 150 fF against about 40 fF of clock bases
xc_inn inn ckb cap_cmim w=10u l=10u
xr_ckp ck_bias ck vss rppd w=0.5u l=19u ; 10 kohm, high-pass corner near 80 MHz, settles in a few ns
xr_ckn ck_bias_low ckb vss rppd w=0.5u l=19u

* mid-level reference for the NOR inputs, half the latch swing below vdd
* vref comes from a replica of a latch's clock pair, because every latch tail dips with the
* higher clock base at each crossover and its large drain capacitance takes the tail current.
* The latch outputs then float up together, and at fast with 0.36 V of clock the low side of
* m3 passed a fixed vref. The replica starves in step and holds vref between the two levels.
xr_vref vdd vref vss rppd w=2u l=13.15u ; 1.75 kohm, 1.5 load resistors
xq_vrefck vref ck vref_tail vss npn13G2 Nx=1 selft=0 ; collectors joined, 100 uA
xq_vrefckb vref ckb vref_tail vss npn13G2 Nx=1 selft=0
xn_vref vref_tail iref vss vss sg13_hv_nmos w=40u l=1u ng=8 ; 100 uA, a third of a latch tail

* modulus input to CML, mcb pulled one swing below vdd while mc is high
* The pair is HBT, driven straight from CMOS levels. An hv NMOS pair with its gate at
* vdd_cmos ran out of overdrive at 125 C and 1.14 V, so mcb stopped 30 mV short of vref.
xn_mcinv_n mc_n mc vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_mcinv_p mc_n mc vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u
xr_mc vdd mcb vss rppd w=2u l=8.7u ; same as a latch load
xq_mcswitch mcb mc mc_source vss npn13G2 Nx=1 selft=0 ; 0.3 mA, base at CMOS level
xq_mcdump vdd mc_n mc_source vss npn13G2 Nx=1 selft=0 ; takes the sink current while mc is low
xn_mcsink mc_source iref vss vss sg13_hv_nmos w=120u l=1u ng=24 ; 0.3 mA, a latch tail

* first flip-flop, d = nor(q2, q3)
xm1 q2 q3 vref m1 m1b ckb ck iref vdd vss prescaler_norlatch
xs1 m1 m1b q1 q1b ck ckb iref vdd vss prescaler_latch

* second flip-flop, d = q1
xm2 q1 q1b m2 m2b ckb ck iref vdd vss prescaler_latch
xs2 m2 m2b q2 q2b ck ckb iref vdd vss prescaler_latch

* third flip-flop, d = q2, gated by mc in its slave (q3 = m3 and mc)
* Gating the slave lets mc arrive up to three and a half input cycles after q1 rises,
* instead of one and a half with the gate at the master.
xm3 q2 q2b m3 m3b ckb ck iref vdd vss prescaler_latch
xs3 m3b mcb vref q3 q3b ck ckb iref vdd vss prescaler_norlatch

* output level shift, followers on q1 and q1b
xq_followp vdd q1 follow_p vss npn13G2 Nx=1 selft=0 ; 100 uA, one emitter
xq_follown vdd q1b follow_n vss npn13G2 Nx=1 selft=0
xn_followp follow_p iref vss vss sg13_hv_nmos w=40u l=1u ng=8 ; 100 uA
xn_follown follow_n iref vss vss sg13_hv_nmos w=40u l=1u ng=8 ; 100 uA

* CML to CMOS, differential pair with mirror load on vdd_cmos
* The pair inputs are crossed so that out rises with q1. The modulus is then decided three
* and a half input cycles after out rises, well clear of the counter's mc delay.
xn_convp conv_mirror follow_n conv_tail vss sg13_lv_nmos w=4u l=0.13u ; 100 uA each, slews conv_out fast enough at slow
xn_convn conv_out follow_p conv_tail vss sg13_lv_nmos w=4u l=0.13u
xp_convmirror conv_mirror conv_mirror vdd_cmos vdd_cmos sg13_lv_pmos w=8u l=0.13u
xp_convout conv_out conv_mirror vdd_cmos vdd_cmos sg13_lv_pmos w=8u l=0.13u
xn_convtail conv_tail iref vss vss sg13_hv_nmos w=80u l=1u ng=16 ; 200 uA

* output inverters, skewed to speed the rising edge of out
* The converter delays the rising edge of out more than the falling one, which cut the duty
* below 37% at /5. The rising path (p, n, p) is sized up to recover about 30 ps.
xn_inv1 inv1 conv_out vss vss sg13_lv_nmos w=1u l=0.13u ; light load on conv_out
xp_inv1 inv1 conv_out vdd_cmos vdd_cmos sg13_lv_pmos w=3u l=0.13u
xn_inv2 inv2 inv1 vss vss sg13_lv_nmos w=4u l=0.13u
xp_inv2 inv2 inv1 vdd_cmos vdd_cmos sg13_lv_pmos w=4u l=0.13u
xn_inv3 out inv2 vss vss sg13_lv_nmos w=6u l=0.13u ; edges under 80 ps into the counter clock at slow
xp_inv3 out inv2 vdd_cmos vdd_cmos sg13_lv_pmos w=20u l=0.13u

* estimated wire load
cw_ck ck vss 8f ; runs to seven clock pairs
cw_ckb ckb vss 8f
cw_ck_bias ck_bias vss 2f
cw_ck_bias_low ck_bias_low vss 1f
cw_vref vref vss 4f
cw_vref_tail vref_tail vss 1f
cw_mcb mcb vss 4f
cw_mc_n mc_n vss 1f
cw_mc_source mc_source vss 1f
cw_q2 q2 vss 4f ; three loads
cw_q2b q2b vss 4f
cw_q1 q1 vss 3f
cw_q1b q1b vss 3f
cw_follow_p follow_p vss 2f
cw_follow_n follow_n vss 2f
cw_conv_out conv_out vss 2f
cw_conv_mirror conv_mirror vss 2f
cw_inv1 inv1 vss 2f
cw_inv2 inv2 vss 2f
cw_out out vss 5f

* start the divider in state 000 with 100 at the masters
* The hint lets the operating point settle on one legal state instead of the balanced one.
.nodeset v(m1)={vdd} v(m1b)={vdd-0.35} v(m2)={vdd-0.35} v(m2b)={vdd} v(m3)={vdd-0.35} v(m3b)={vdd}
.nodeset v(q1)={vdd-0.35} v(q1b)={vdd} v(q2)={vdd-0.35} v(q2b)={vdd} v(q3)={vdd-0.35} v(q3b)={vdd}
.ends prescaler

