* pair, extracted by Magic
.subckt pair a b vdd vss
X0 x0_tail vb vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.4u w=1u l=1u pre_layout=0
X1 vss vb x0_tail vss sg13_hv_nmos ad=0.3p pd=3.4u as=0.2p ps=2.4u w=1u l=1u pre_layout=0
X2 x1_tail vb vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.4u w=1u l=1u pre_layout=0
X3 x1_tail vb vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.4u w=1u l=1u pre_layout=0
X4 vb vb vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X5 vss vb vb vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X6 vb vb vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X7 vss vss vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X8 vss vss vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X9 b a vdd vdd sg13_hv_pmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X10 vdd b a vdd sg13_hv_pmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X11 vdd b vss rppd l=2u w=1u b=0
X12 a vdd vss rppd l=2u w=1u b=0
X13 vdd vdd vss rppd l=2u w=1u b=0
X14 vb vss cap_cmim l=5u w=5u
X0_xq b a x0_tail vss npn13g2 nx=1
X1_xq a b x1_tail vss npn13g2 nx=1
Cw0 a b 1.5e-16
Cw1 vb vss 2.25e-15
Rfloat0 net_3_7 0 1e15
.ends pair
