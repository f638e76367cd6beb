* Two-stage cell for the finger merge tests
.subckt pair a b vdd vss
x0 a b vb vdd vss half
x1 b a vb vdd vss half
xm vb vb vss vss sg13_hv_nmos w=3u l=0.5u ng=3
xc vb vss cap_cmim w=5u l=5u
.ends

.subckt half in out vb vdd vss
xr vdd out vss rppd w=1u l=2u
xq out in tail vss npn13G2 Nx=1
xt tail vb vss vss sg13_hv_nmos w=2u
+ l=1u ng=2
xp out in vdd vdd sg13_hv_pmos w=1u l=0.5u ; one finger
.ends
