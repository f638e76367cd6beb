* Loop filter
.subckt lpf vctrl vc1 vss

* Recompute from the measured ring gain with f_c = 1.35 MHz:
*   C1 + C2 = 5*I_cp*K_vco/(N*(2*pi*f_c)^2), C1/C2 = 24, R1 = 5/(2*pi*f_c*C1)
* rppd is 260 ohm/sq at typical plus about 17 ohm a contact at w = 2u.
* cap_cmim gives 1.50 fF/um^2 including its edge, 3.76 pF at 50u x 50u.

* R1, 10 kohm
xr1 vctrl vc1 vss rppd w=2u l=77.2u ; 38.5 squares at 2u wide, narrow enough to keep area small, wide enough for 1.5% mismatch

* C1, 59 pF as 16 equal plates
xc1a vc1 vss cap_cmim w=49.5u l=49.5u ; 3.69 pF each, 16 plates make 59 pF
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

* C2, 2.5 pF
xc2 vctrl vss cap_cmim w=40.7u l=40.7u ; C1/24

.ends lpf
