* Loop filter
.subckt lpf vctrl vc1 vss

* Recompute from the measured ring gain with f_c = 1.35 MHz:
*   C1 + C2 = 5*I_cp*K_vco/(N*(2*pi*f_c)^2), C1/C2 = 24, R1 = 5/(2*pi*f_c*C1)
* The ring's gain of 440 to 1260 MHz/V over the corners sets I_cp x K_vco / N at
* 1697 uA MHz/V, which puts the pump current it needs (27 to 93 uA) in the middle of the trim.
* rppd is 260 ohm/sq at typical plus about 17 ohm a contact at w = 2u.
* cap_cmim gives 1.50 fF/um^2 including its edge, 3.76 pF at 50u x 50u.

* R1, 5.23 kohm
xr1 vctrl vc1 vss rppd w=2u l=39.9u ; 20 squares at 2u wide, wide enough for 1.5% mismatch

* C1, 112.8 pF as 30 equal plates
xc1a vc1 vss cap_cmim w=50u l=50u ; 3.76 pF each, 30 plates make 112.8 pF
xc1b vc1 vss cap_cmim w=50u l=50u
xc1c vc1 vss cap_cmim w=50u l=50u
xc1d vc1 vss cap_cmim w=50u l=50u
xc1e vc1 vss cap_cmim w=50u l=50u
xc1f vc1 vss cap_cmim w=50u l=50u
xc1g vc1 vss cap_cmim w=50u l=50u
xc1h vc1 vss cap_cmim w=50u l=50u
xc1i vc1 vss cap_cmim w=50u l=50u
xc1j vc1 vss cap_cmim w=50u l=50u
xc1k vc1 vss cap_cmim w=50u l=50u
xc1l vc1 vss cap_cmim w=50u l=50u
xc1m vc1 vss cap_cmim w=50u l=50u
xc1n vc1 vss cap_cmim w=50u l=50u
xc1o vc1 vss cap_cmim w=50u l=50u
xc1p vc1 vss cap_cmim w=50u l=50u
xc1q vc1 vss cap_cmim w=50u l=50u
xc1r vc1 vss cap_cmim w=50u l=50u
xc1s vc1 vss cap_cmim w=50u l=50u
xc1t vc1 vss cap_cmim w=50u l=50u
xc1u vc1 vss cap_cmim w=50u l=50u
xc1v vc1 vss cap_cmim w=50u l=50u
xc1w vc1 vss cap_cmim w=50u l=50u
xc1x vc1 vss cap_cmim w=50u l=50u
xc1y vc1 vss cap_cmim w=50u l=50u
xc1z vc1 vss cap_cmim w=50u l=50u
xc1aa vc1 vss cap_cmim w=50u l=50u
xc1ab vc1 vss cap_cmim w=50u l=50u
xc1ac vc1 vss cap_cmim w=50u l=50u
xc1ad vc1 vss cap_cmim w=50u l=50u

* C2, 4.70 pF
xc2 vctrl vss cap_cmim w=56u l=56u ; C1/24

.ends lpf
