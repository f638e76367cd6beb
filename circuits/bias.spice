* Bandgap-referenced bias
.subckt bias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd vss

* PTAT core, I = VT ln(8) / rp
* Self-heating is off in every core HBT: at these currents it is negligible, and its thermal
* node diverged (NaN) in the operating point of the whole loop at the slow and fast corners.
xqa na na vss vss npn13G2 Nx=1 selft=0 ; unit emitter, diode
xqb nb na ne vss npn13G2 Nx=8 selft=0 ; eight emitters, VT ln(8) = 54 mV at 25 C
xrp ne vss vss rppd w=1u l=8.2u ; 2.15 kohm, 25 uA at 25 C
xpa na nb vdd vdd sg13_hv_pmos w=40u l=1u ng=2 ; 1:1 into the diode
xpb nb nb vdd vdd sg13_hv_pmos w=40u l=1u ng=2 ; PTAT mirror master, 25 uA

* CTAT core, I = VBE(q1) / r1
* The NMOS turns the loop at the q1 collector, so no node stacks two VBE. A follower on q1
* put its PMOS in triode at 1.71 V and -40 C.
xq1 y base vss vss npn13G2 Nx=1 selft=0 ; one emitter, its VBE sets the current
xr1 base vss vss rppd w=1u l=59u ; 15 kohm, 50 uA at VBE 0.75 V
xp3 base gc vdd vdd sg13_hv_pmos w=80u l=1u ng=4 ; 50 uA into r1
xp4 y gc vdd vdd sg13_hv_pmos w=80u l=1u ng=4 ; 50 uA into q1
xn5 gc y vss vss sg13_hv_nmos w=8u l=2u ng=2 ; loop sink
xp5 gc gc vdd vdd sg13_hv_pmos w=80u l=1u ng=4 ; CTAT mirror master, 50 uA

* loop compensation
xc1 y base cap_cmim w=55u l=55u ; 4.5 pF Miller, splits the q1 poles
xcp nb vdd cap_cmim w=12u l=12u ; 0.2 pF, slows the PTAT loop

* output gate filters
xrfp nb gp vss rppd w=1u l=80u ; 21 kohm
xcfp vdd gp cap_cmim w=30u l=30u ; 1.35 pF, about 4 MHz with the mirror gates
xrfc gc gcf vss rppd w=1u l=80u
xcfc vdd gcf cap_cmim w=30u l=30u

* Trickle current into both cores. A weak always-on PMOS leaves no zero-current state, so the
* operating point converges in large decks without a switched start-up. The CTAT trickle is
* large because it must charge the Miller capacitor, and it moves that core's current by
* only about 1%. The bias is up within 0.35 us of the supply ramp at tt and 0.6 us at -40 C
* and 1.71 V.
xsa na vss vdd vdd sg13_hv_pmos w=0.5u l=5u ; about 1 uA
xsc y vss vdd vdd sg13_hv_pmos w=1u l=0.5u ; about 20 uA

* Sum the cores at each output, 6.25 uA a 10u/1u finger of either core at 25 C. Five PTAT
* fingers to eleven CTAT fingers hold I x R of an rppd resistor within 1% over temperature.
* The ring's share leans well to PTAT on purpose (34 to 12). It makes up for the fine
* currents, which fall, so the swing holds, and it speeds the upper bands when hot, where the
* HBTs slow them most. At 24 to 20, with the drawn ring's wiring estimated, a band at slow ran 2.3% slower
* at 125 C than at -40 C, beyond what the fine range holds with codes set at the other end.
xrp_ring iref_ring gp vdd vdd sg13_hv_pmos w=340u l=1u ng=34 ; 212 uA
xrc_ring iref_ring gcf vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ; 75 uA, the ring master takes 288 uA
xrp_buf iref_buf gp vdd vdd sg13_hv_pmos w=100u l=1u ng=10 ; 62 uA
xrc_buf iref_buf gcf vdd vdd sg13_hv_pmos w=220u l=1u ng=22 ; 138 uA
xrp_pre iref_pre gp vdd vdd sg13_hv_pmos w=30u l=1u ng=3 ; 19 uA
xrc_pre iref_pre gcf vdd vdd sg13_hv_pmos w=50u l=1u ng=5 ; 31 uA
xrp_cp iref_cp gp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 ; 6 uA
xrc_cp iref_cp gcf vdd vdd sg13_hv_pmos w=30u l=1u ng=3 ; 19 uA

* The vtoi share falls by half from -40 to 125 C on purpose: CTAT fingers less a PTAT sink.
* The fine currents at vmid fall with it, which lowers the latch share when hot and cancels
* most of the ring's slowdown with temperature.
xrc_vtoi iref_vtoi gcf vdd vdd sg13_hv_pmos w=80u l=1u ng=8 ; 50 uA
xrp_sink sink gp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 ; 6 uA
xn_sink sink sink vss vss sg13_hv_nmos w=2u l=2u ; PTAT sink diode
xn_vtoi iref_vtoi sink vss vss sg13_hv_nmos w=6u l=2u ng=3 ; takes 19 uA

* estimated wire load
cw_na na vss 2f
cw_nb nb vss 2f
cw_ne ne vss 1f
cw_y y vss 2f
cw_base base vss 2f
cw_gc gc vss 2f
cw_gp gp vss 10f ; runs to five output mirrors
cw_gcf gcf vss 10f ; runs to five output mirrors
cw_sink sink vss 2f

* Start both cores near their operating points. The guesses follow vdd because VBE rises
* with it across the corners (cold at 1.89 V, hot at 1.71 V).
.nodeset v(base)={0.77+0.95*(vdd-1.8)} v(y)=0.9 v(gc)={vdd-0.83} v(gcf)={vdd-0.83}
.nodeset v(na)={0.78+0.95*(vdd-1.8)} v(nb)={vdd-0.83} v(gp)={vdd-0.83} v(ne)=0.054
.ends bias
