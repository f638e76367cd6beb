* Loop filter
.subckt lpf vctrl vc1 vss

* Recompute from the measured ring gain with f_c = 1.35 MHz:
*   C1 + C2 = 5*I_cp*K_vco/(N*(2*pi*f_c)^2), C1/C2 = 24, R1 = 5/(2*pi*f_c*C1)
* The ring's gain of 410 to 1370 MHz/V over the corners sets I_cp x K_vco / N at
* 1754 uA MHz/V, which centres the pump current it needs (26 to 96 uA) in the trim.
* rppd is 260 ohm/sq at typical plus about 17 ohm a contact at w = 2u.
* cap_cmim gives 1.50 fF/um^2 including its edge, 3.76 pF at 50u x 50u.

* R1, 5.06 kohm
xr1 vctrl vc1 vss rppd w=2u l=38.6u ; 19.3 squares at 2u wide, wide enough for 1.5% mismatch

* C1, 116.6 pF as 31 equal plates
xc1a vc1 vss cap_cmim w=50u l=50u ; 3.76 pF each, 31 plates make 116.6 pF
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
xc1ae vc1 vss cap_cmim w=50u l=50u

* C2, 4.87 pF
xc2 vctrl vss cap_cmim w=57u l=57u ; C1/24

.ends lpf
