* Control voltage to fine tuning currents
.subckt vtoi vctrl vmid iref fine_main fine_latch vdd vss

* Reference diode and its 1:1 copy. Both are lv, like the bias block's sink, so that
* iref sits near 0.3 V as before; the copy's drain stays below 1.1 V.
xmi iref iref vss vss sg13_lv_nmos w=40u l=2u ng=10 ; 34 uA from the bias block at 25 C
xmc pc iref vss vss sg13_lv_nmos w=40u l=2u ng=10

* PMOS copy diode, mirrored 1:7.5 into each tail
xpc pc pc rpc vdd sg13_hv_pmos w=160u l=2u ng=16
xrpc vdd rpc vss rppd w=0.8u l=4u ; 1.3 kohm, the tails' degeneration scaled by width

* Filter the tail gates with a time constant of 1 us. Noise from the bias block and the
* reference reaches both fine lines alike, and would otherwise set the fine path's jitter.
xrg pc pg vss rppd w=1u l=95u ; 25 kohm
xcg1 pg vdd cap_cmim w=115u l=115u ; 20 pF
xcg2 pg vdd cap_cmim w=115u l=115u ; 20 pF

* split tails, 300 uA each at 25 C, three times the fine current of a stage
xt1 sl pg rt1 vdd sg13_hv_pmos w=1200u l=2u ng=120
xrt1 vdd rt1 vss rppd w=6u l=4u ; 170 ohm
xt2 sm pg rt2 vdd sg13_hv_pmos w=1200u l=2u ng=120
xrt2 vdd rt2 vss rppd w=6u l=4u

* Degenerated PMOS pair, each device in its own well. Rising vctrl moves current to
* fine_main. The pair is short for a low Vsg, because at ss, -40 C and 1.71 V the tails
* reach the edge of saturation at vmid + 0.25 V. It is no wider, because its drain overlap
* couples a vctrl step into fine_latch faster than the fine lines settle: at 600 um the
* first response to a step below vmid ran the wrong way.
xm1 fine_latch vctrl sl sl sg13_hv_pmos w=300u l=0.4u ng=30
xm2 fine_main vmid sm sm sg13_hv_pmos w=300u l=0.4u ng=30
* The degeneration sets K_vco. At 1.3 kohm the drawn ring's lower K_vco at slow left the
* pump trim one code from the top of its range with N = 24.
xrd sl sm vss rppd w=2u l=7.8u ; 1.04 kohm

cw_sm sm vss 5f ; wire estimate
cw_sl sl vss 5f ; wire estimate
cw_pc pc vss 3f ; wire estimate
cw_pg pg vss 5f ; wire estimate, to both tails
cw_iref iref vss 3f ; wire estimate
.ends
