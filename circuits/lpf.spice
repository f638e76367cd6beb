* Loop filter
.subckt lpf vctrl vc1 vss

* Recompute from the measured ring gain with f_c = 1.35 MHz:
*   C1 + C2 = 5*I_cp*K_vco/(N*(2*pi*f_c)^2), C1/C2 = 24, R1 = 5/(2*pi*f_c*C1)
* The design gain I_cp x K_vco / N = 1330 uA MHz/V puts the pump currents the
* ring's gain needs over the corners near the middle of the trim's 15 to 95 uA.
* rppd is 260 ohm/sq at typical plus about 17 ohm a contact at w = 2u.
* cap_cmim gives 1.50 fF/um^2 including its edge, 3.68 pF at 49.5u x 49.5u.

* R1, 6.67 kohm
xr1 vctrl vc1 vss rppd w=2u l=51u ; 25.5 squares at 2u wide, wide enough for 1.5% mismatch

* C1, 88.2 pF as 24 equal plates
xc1a vc1 vss cap_cmim w=49.5u l=49.5u ; 3.68 pF each, 24 plates make 88.2 pF
xc1b vc1 vss cap_cmim w=49.5u l=49.5u
xc1c vc1 vss cap_cmim w=49.5u l=49.5u
xc1d vc1 vss cap_cmim w=49.5u l=49.5u
xc1e vc1 vss cap_cmim w=49.5u l=49.5u
xc1f vc1 vss cap_cmim w=49.5u l=49.5u
xc1g vc1 vss cap_cmim w=49.5u l=49.5u
xc1h vc1 vss cap_cmim w=49.5u l=49.5u
xc1i vc1 vss cap_cmim w=49.5u l=49.5u
xc1j vc1 vss cap_cmim w=49.5u l=49.5u
xc1k vc1 vss cap_cmim w=49.5u l=49.5u
xc1l vc1 vss cap_cmim w=49.5u l=49.5u
xc1m vc1 vss cap_cmim w=49.5u l=49.5u
xc1n vc1 vss cap_cmim w=49.5u l=49.5u
xc1o vc1 vss cap_cmim w=49.5u l=49.5u
xc1p vc1 vss cap_cmim w=49.5u l=49.5u
xc1q vc1 vss cap_cmim w=49.5u l=49.5u
xc1r vc1 vss cap_cmim w=49.5u l=49.5u
xc1s vc1 vss cap_cmim w=49.5u l=49.5u
xc1t vc1 vss cap_cmim w=49.5u l=49.5u
xc1u vc1 vss cap_cmim w=49.5u l=49.5u
xc1v vc1 vss cap_cmim w=49.5u l=49.5u
xc1w vc1 vss cap_cmim w=49.5u l=49.5u
xc1x vc1 vss cap_cmim w=49.5u l=49.5u

* C2, 3.68 pF
xc2 vctrl vss cap_cmim w=49.5u l=49.5u ; C1/24, one plate of C1's size

.ends lpf
