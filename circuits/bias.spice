* VBE-referenced bias
.subckt bias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd vss

* core, I = VBE(q1)/r1, 50 uA at tt
* Self-heating is off in the two core HBTs: at 50 uA it is negligible, and its thermal node
* diverged (NaN) in the operating point of the whole loop at the slow and fast corners.
xq1 sense base vss vss npn13G2 Nx=1 selft=0 ; one emitter, its VBE sets the reference
xr1 base vss vss rppd w=1u l=59u ; 15 kohm, 50 uA at VBE 0.75 V
xq2 gate sense base vss npn13G2 Nx=1 selft=0 ; follower, closes the local loop around q1
xp3 sense gate vdd vdd sg13_hv_pmos w=80u l=1u ng=4 ; 50 uA into q1
xp4 gate gate vdd vdd sg13_hv_pmos w=80u l=1u ng=4 ; mirror master, 50 uA

* loop compensation
xc1 sense vss cap_cmim w=12u l=12u ; 0.2 pF, dominant pole of the q1-q2 loop

* output gate filter
xr2 gate gate_out vss rppd w=1u l=80u ; 21 kohm
xc2 vdd gate_out cap_cmim w=30u l=30u ; 1.35 pF, about 4 MHz with the mirror gates

* start-up trickle into sense
* A weak always-on PMOS replaces a switched kick circuit: it leaves no zero-current state, so
* the operating point converges in large decks. It carries about 1 uA once the core runs.
xp6 sense vss vdd vdd sg13_hv_pmos w=0.5u l=5u ; about 1 uA, start-up within 0.5 us of the ramp at slow

* outputs, 12.5 uA a 20u/1u finger
xp_ring iref_ring gate_out vdd vdd sg13_hv_pmos w=160u l=1u ng=8 ; 100 uA
xp_buf iref_buf gate_out vdd vdd sg13_hv_pmos w=320u l=1u ng=16 ; 200 uA
xp_pre iref_pre gate_out vdd vdd sg13_hv_pmos w=80u l=1u ng=4 ; 50 uA
xp_cp iref_cp gate_out vdd vdd sg13_hv_pmos w=40u l=1u ng=2 ; 25 uA
xp_vtoi iref_vtoi gate_out vdd vdd sg13_hv_pmos w=80u l=1u ng=4 ; 50 uA

* estimated wire load
cw_sense sense vss 2f
cw_base base vss 2f
cw_gate gate vss 2f
cw_gate_out gate_out vss 10f ; runs to five output mirrors

* Start the core near its operating point. The guess follows vdd because VBE rises
* with it across the corners (cold at 1.89 V, hot at 1.71 V). Without sense in it, the
* operating point of the whole loop failed at the slow and fast corners.
.nodeset v(base)={0.77+0.95*(vdd-1.8)} v(sense)={1.55+1.9*(vdd-1.8)} v(gate)={vdd-0.83} v(gate_out)={vdd-0.83}
.ends bias
