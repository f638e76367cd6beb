* Four-stage HBT ring oscillator
.subckt ring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref vdd vss

* stages, stage 3 fed back crossed
x0 o3n o3p o0p o0n vb g0 g1 g2 g3 g4 h0 h1 h2 h3 h4 fine_main fine_latch vcas vdd vss ring_stage
x1 o0p o0n o1p o1n vb g0 g1 g2 g3 g4 h0 h1 h2 h3 h4 fine_main fine_latch vcas vdd vss ring_stage
x2 o1p o1n o2p o2n vb g0 g1 g2 g3 g4 h0 h1 h2 h3 h4 fine_main fine_latch vcas vdd vss ring_stage
x3 o2p o2n o3p o3n vb g0 g1 g2 g3 g4 h0 h1 h2 h3 h4 fine_main fine_latch vcas vdd vss ring_stage

* master, fed straight from the bias cell
xmm iref iref vss vss sg13_hv_nmos w=20.25u l=0.9u ng=27 ; 27 fingers of 0.75u like every tail slice, a stage tail is 1:2.9 of it

* bias filter
* The corner lies near 80 kHz, far below the loop zero, where the loop removes little of
* the resistor's and the master's noise.
xrf iref vb vss rppd w=0.5u l=20u b=9 ; about 100 kohm
xcf1 vb vss cap_cmim w=57u l=57u ; 19.5 pF in all
xcf2 vb vss cap_cmim w=57u l=57u
xcf3 vb vss cap_cmim w=57u l=57u
xcf4 vb vss cap_cmim w=57u l=57u

* Bypass the filter resistor while precharge is high. The switch needs
* full 1.8 V gate levels because it passes the 0.9 V mirror gate.
xlp precharge pc pcb vdd vss ring_shift
* The switches are wide, and the PMOS sits in its own well, because both see little
* overdrive at the 1 V bias level and must charge 19.5 pF while the bias cell comes up:
* with 20 um switches and the well at vdd, vb was still 0.17 V short when precharge fell
* 600 ns after the supply ramp at ss, -40 C and 1.71 V.
xsn iref pc vb vss sg13_hv_nmos w=80u l=0.45u ng=16 ; precharge bypass
xsp iref pcb vb iref sg13_hv_pmos w=80u l=0.45u ng=16 ; own well at iref, so the threshold does not rise

* band switches, each bit steers its slice to the latch (g) or the switching pair (h)
xl0 b0 s0 s0b vdd vss ring_shift
xl1 b1 s1 s1b vdd vss ring_shift
xl2 b2 s2 s2b vdd vss ring_shift
xl3 b3 s3 s3b vdd vss ring_shift
xl4 b4 s4 s4b vdd vss ring_shift
xw0 vb s0 s0b g0 vdd vss ring_gate
xw1 vb s1 s1b g1 vdd vss ring_gate
xw2 vb s2 s2b g2 vdd vss ring_gate
xw3 vb s3 s3b g3 vdd vss ring_gate
xw4 vb s4 s4b g4 vdd vss ring_gate
xv0 vb s0b s0 h0 vdd vss ring_gate
xv1 vb s1b s1 h1 vdd vss ring_gate
xv2 vb s2b s2 h2 vdd vss ring_gate
xv3 vb s3b s3 h3 vdd vss ring_gate
xv4 vb s4b s4 h4 vdd vss ring_gate

* Fine current diodes, mirrored 3:1 into each stage. The vtoi pair runs at three times the
* stage current, so its noise and the diodes' fall by the square root of 3 against the
* signal; at 1:1 the fine lines' jitter estimate at slow was 1.2 ps. The mirror is 1 um
* long, not 2 um: at 2 um its gates loaded the lines with about 4 pF, the fine current
* settled in 2.5 ns at slow, and the ring benches' stepped points read no rise.
xnfm fine_main fine_main nfm vss sg13_hv_nmos w=180u l=1u ng=36
xrfm nfm vss vss rppd w=9u l=2.5u ; 75 ohm, 25 mV at 25 C
xnfl fine_latch fine_latch nfl vss sg13_hv_nmos w=180u l=1u ng=36
xrfl nfl vss vss rppd w=9u l=2.5u

* Cascode gate bias, a drop below vdd from one master finger's current through rppd, so
* that the cascodes follow the emitters, with the fine devices' drains near 0.4 V. The
* cascodes keep the wide fine devices' drain capacitance off the emitters, where it made
* band 31 at fast 30% faster. The weak PMOS makes vcas move about 1.15 times a vdd step at
* fast: the cascodes' capacitance on the emitters then offsets the ring's own rise in
* frequency when vdd falls, which a 20 pF bias filter no longer masks (0.31% at 50 ns
* after a 5% step at fast without it, 0.09% with it).
xrcb vdd vcas vss rppd w=0.5u l=80u ; 41 kohm
xcb vcas vb vss vss sg13_hv_nmos w=0.75u l=0.9u ng=1 ; 10 uA at 25 C
xpk vcas vb vdd vdd sg13_hv_pmos w=1.5u l=2u
xccas vcas vdd cap_cmim w=12u l=12u ; 0.2 pF, to vdd, so vcas follows a supply step
.ends

* ring stage
.subckt ring_stage inp inn outp outn vb g0 g1 g2 g3 g4 h0 h1 h2 h3 h4 vfm vfl vcas vdd vss

* Loads of four times the area for matching. At w = 4 um the heads add less,
* so l is 5.93 um, not 5.68 um, for the same 402 ohm at 27 C.
xrp vdd outp vss rppd w=4u l=5.93u ; 400 ohm, I x R is 0.35 to 0.41 V over the corners
xrn vdd outn vss rppd w=4u l=5.93u
xcp outp vss cap_cmim w=7.2u l=7.2u ; about 79 fF, with about 12 fF of wiring in the cell
xcn outn vss cap_cmim w=7.2u l=7.2u

* Switching and latch pairs, one unit each. Two Nx=1 units a device halve the area
* mismatch, but their junctions doubled the fall of frequency from -40 to 125 C in the
* upper bands at slow (4.7% against 2.3%), which the fine range can't hold.
xq1 outn inp em vss npn13G2 Nx=1 ; one emitter, 0.55 to 0.9 mA
xq2 outp inn em vss npn13G2 Nx=1
xq3 outn outp el vss npn13G2 Nx=1 ; latch, 0.12 to 0.44 mA
xq4 outp outn el vss npn13G2 Nx=1

* Fixed tails. Five fingers of the fixed tail feed the latch pair, which, with the
* cascodes' drains on the emitters, moves every band three codes slower at each corner, so
* that 2.0 GHz at fast and 2.4 GHz at slow lie three codes or more from the ends. A change
* of load moves the fast corner's upper bands, whose steps are twice as large, by too few
* codes.
xmm em vb vss vss sg13_hv_nmos w=27u l=0.9u ng=36 ; 0.37 mA
xmlx el vb vss vss sg13_hv_nmos w=3.75u l=0.9u ng=5
xcm em vcas df vss sg13_hv_nmos w=16u l=0.45u ng=4 ; cascode
xmf df vfm sf vss sg13_hv_nmos w=60u l=1u ng=12 ; fine main, a third of the pin current
xrsf sf vss vss rppd w=3u l=2.5u

* Band slices, one half to each pair, of equal 0.75u fingers like the master, so the tail
* tracks the master at every corner. The LSB is 1% of the stage current. The two upper
* switching-pair halves get one finger in eight more, so the low bands, whose stages switch
* only 86% of I x R with little latch current, keep 0.3 V of swing at ss, -40 C and 1.71 V.
xml0 el g0 vss vss sg13_hv_nmos w=0.75u l=0.9u ng=1
xmm0 em h0 vss vss sg13_hv_nmos w=0.75u l=0.9u ng=1
xml1 el g1 vss vss sg13_hv_nmos w=1.5u l=0.9u ng=2
xmm1 em h1 vss vss sg13_hv_nmos w=1.5u l=0.9u ng=2
xml2 el g2 vss vss sg13_hv_nmos w=3u l=0.9u ng=4
xmm2 em h2 vss vss sg13_hv_nmos w=3u l=0.9u ng=4
xml3 el g3 vss vss sg13_hv_nmos w=6u l=0.9u ng=8
xmm3 em h3 vss vss sg13_hv_nmos w=6.75u l=0.9u ng=9
xml4 el g4 vss vss sg13_hv_nmos w=12u l=0.9u ng=16
xmm4 em h4 vss vss sg13_hv_nmos w=13.5u l=0.9u ng=18
xcl el vcas dlf vss sg13_hv_nmos w=16u l=0.45u ng=4 ; cascode
xmlf dlf vfl slf vss sg13_hv_nmos w=60u l=1u ng=12 ; fine latch, a third of the pin current
xrslf slf vss vss rppd w=3u l=2.5u
.ends

* band slice gate switch
.subckt ring_gate vb s sb g vdd vss
xtn vb s g vss sg13_hv_nmos w=10u l=0.45u ng=2 ; wide, settles the slice gates in a few ns
xtp vb sb g vdd sg13_hv_pmos w=10u l=0.45u ng=2
xpd g sb vss vss sg13_hv_nmos w=2u l=0.45u ; holds the slices off
.ends

* CMOS to 1.8 V level shifter
.subckt ring_shift in out outb vdd vss
xmn nb in vss vss sg13_hv_nmos w=1u l=0.45u ; pulls down from a 1.14 V input
xmp nb vss vdd vdd sg13_hv_pmos w=0.3u l=5u ; weak pull-up, a few uA while in is high
xp1 out nb vdd vdd sg13_hv_pmos w=1u l=0.45u
xn1 out nb vss vss sg13_hv_nmos w=0.5u l=0.45u
xp2 outb out vdd vdd sg13_hv_pmos w=1u l=0.45u
xn2 outb out vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends
