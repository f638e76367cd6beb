* CML output buffer
.subckt cmlbuf inp inn outp outn iref vdd vss

* reference current and swing reference
xn_diode iref iref vss vss sg13_hv_nmos w=4u l=2u ng=2 ; terminates 50 uA from bias
xn_ref swing_ref iref vss vss sg13_hv_nmos w=4u l=2u ng=2 ; 50 uA copy
xr_ref vdd swing_ref vss rppd w=1u l=26u ; 7 kohm, 0.35 V drop sets the swing

* Self-heating is off in the three HBTs. Their thermal nodes went to NaN in the operating
* point of the divider bench at 125 C, and the replica loop sets the swing either way.

* replica half circuit, one twentieth of the output stage
xr_rep vdd replica vss rppd w=1u l=26u ; 7 kohm, 20 times the load
xq_rep replica vdd replica_tail vss npn13G2 Nx=1 selft=0 ; base at vdd like the on input device
xn_rep replica_tail bias vss vss sg13_hv_nmos w=5u l=1u ; 50 uA, one tail slice

* error amplifier, drives the tail bias until the replica drop matches swing_ref
xn_amp_tail amp_tail iref vss vss sg13_hv_nmos w=2u l=2u ng=1 ; 25 uA
xn_amp_rep amp_mirror replica amp_tail vss sg13_hv_nmos w=4u l=1u ; senses the replica
xn_amp_ref bias swing_ref amp_tail vss sg13_hv_nmos w=4u l=1u ; senses the reference
xp_amp_diode amp_mirror amp_mirror vdd vdd sg13_hv_pmos w=4u l=1u ; mirror load
xp_amp_out bias amp_mirror vdd vdd sg13_hv_pmos w=4u l=1u ; mirror load, output side
xc_bias bias vss cap_cmim w=12u l=12u ; 0.2 pF, dominant pole of the swing loop

* output stage
* Each input device is two Nx=1 units, because the kit's area mismatch is drawn once for
* each instance. Units in a row, xq_inpa xq_inna xq_innb xq_inpb.
xq_inpa outn inp tail vss npn13G2 Nx=1 selft=0
xq_inpb outn inp tail vss npn13G2 Nx=1 selft=0
xq_inna outp inn tail vss npn13G2 Nx=1 selft=0
xq_innb outp inn tail vss npn13G2 Nx=1 selft=0
xr_loadp vdd outp vss rppd w=4u l=4.9u ; 350 ohm, 0.35 V at 1 mA
xr_loadn vdd outn vss rppd w=4u l=4.9u ; 350 ohm, 0.35 V at 1 mA
xn_tail tail bias vss vss sg13_hv_nmos w=100u l=1u ng=20 ; 1 mA, twenty replica slices

* estimated wire load
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_tail tail vss 2f
cw_bias bias vss 3f
cw_replica replica vss 1f
cw_swing_ref swing_ref vss 1f
.ends cmlbuf
