* Control voltage to fine tuning currents
.subckt vtoi vctrl vmid iref fine_main fine_latch vdd_cmos vss

* reference diode, 5 uA a finger
xmi iref iref vss vss sg13_lv_nmos w=20u l=1u ng=10 ; 36 uA from the bias block at 25 C

* split tails
xt1 sm iref vss vss sg13_lv_nmos w=16u l=1u ng=8 ; 28 uA at 25 C, 15 to 37 uA over the corners
xt2 sl iref vss vss sg13_lv_nmos w=16u l=1u ng=8

* degenerated pair, rising vctrl moves current to fine_main
xm1 fine_main vctrl sm vss sg13_lv_nmos w=20u l=1u ng=4 ; wide for low Vgs, the sources stay above the tails at vctrl = 0.32 V
xm2 fine_latch vmid sl vss sg13_lv_nmos w=20u l=1u ng=4
xrd sm sl vss rppd w=0.5u l=32u ; 16 kohm, about 50 uA/V with the pair's 2/gm

cw_sm sm vss 2f ; wire estimate
cw_sl sl vss 2f ; wire estimate
cw_iref iref vss 3f ; wire estimate
.ends
