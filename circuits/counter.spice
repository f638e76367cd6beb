* Pulse-swallow counter
.subckt counter clk s0 s1 s2 mc fb cal gate q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 rst_n vdd_cmos vss

* reset for the TSPC flops
xrst rst rst_n vdd_cmos vss sg13g2_inv_1 ; four TSPC reset gates, no speed need

* program counter, five states 000 100 110 011 001 (p0 p1 p2)
xnext d0 p1 p2 vdd_cmos vss sg13g2_nor2_1 ; one gate in the loop, 1.2 ns budget
xprog0 d0 clk rst p0 vdd_cmos vss counter_tspc
xprog1 p0 clk rst p1 vdd_cmos vss counter_tspc
xprog2 p1 clk rst p2 vdd_cmos vss counter_tspc

* swallow enables from s2 s1 s0, all low in cal mode
xncal ncal cal vdd_cmos vss sg13g2_inv_1 ; static
xs12 s12 s1 s2 vdd_cmos vss sg13g2_or2_1 ; static
xka ka ncal s12 vdd_cmos vss sg13g2_and2_1 ; S = 2, 3, 4 use p2
xkb kb ncal s2 vdd_cmos vss sg13g2_and2_1 ; S = 4 adds p0
xkc kc ncal s0 vdd_cmos vss sg13g2_and2_1 ; S = 1, 3 add state 110

* modulus decode, mc next = p2 ka + p0 kb + p0 p1 kc
xdeca na p2 ka p0 kb vdd_cmos vss sg13g2_a22oi_1 ; two levels from the flops
xdecb nb p0 p1 kc vdd_cmos vss sg13g2_nand3_1
xdecc dmc na nb vdd_cmos vss sg13g2_nand2_1

* The prescaler wants mc within 200 ps of the clk edge, so mc is taken
* straight from a TSPC flop with no gate after it.
xmc dmc clk rst mc vdd_cmos vss counter_tspc wn2=2u wn3=1u wp3=2u wpo=4u wno=2u ; drives the 10u hv modulus switch gate

* feedback output, retimed by clk, runs on at /20 in cal mode
xfbreg fbq fbqn clk p1 rst_n vdd_cmos vss sg13g2_dfrbp_1 ; static, 100 MHz data
xfbbuf fb fbq vdd_cmos vss sg13g2_buf_2 ; drives the wire to the PFD

* gate synchroniser, clocked only in cal mode
xclkcal clkcal clk cal vdd_cmos vss sg13g2_and2_1 ; stops the cal clock tree in normal mode
xgatecal gatecal gate cal vdd_cmos vss sg13g2_and2_1
xsync1 sync1 sync1n clkcal gatecal rst_n vdd_cmos vss sg13g2_dfrbp_1 ; static pair for metastability
xsync2 sync2 sync2n clkcal sync1 rst_n vdd_cmos vss sg13g2_dfrbp_1

* Gate clk with the kit clock-gating cell. Its latch is open while clk is
* low, so sync2 changing after a rising edge never makes a short pulse.
xgclk gclk clkcal sync2 vdd_cmos vss sg13g2_lgcp_1 ; glitch-free gate

* ripple counter, never cleared except by rst_n
* Build it from static kit flops, because q must hold while the gated clock
* is stopped and the TSPC nodes would leak away at 125 C.
xbit0 q0 qn0 gclk qn0 rst_n vdd_cmos vss sg13g2_dfrbp_1 ; toggles at up to 400 MHz
xbit1 q1 qn1 qn0 qn1 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit2 q2 qn2 qn1 qn2 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit3 q3 qn3 qn2 qn3 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit4 q4 qn4 qn3 qn4 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit5 q5 qn5 qn4 qn5 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit6 q6 qn6 qn5 qn6 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit7 q7 qn7 qn6 qn7 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit8 q8 qn8 qn7 qn8 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit9 q9 qn9 qn8 qn9 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit10 q10 qn10 qn9 qn10 rst_n vdd_cmos vss sg13g2_dfrbp_1
xbit11 q11 qn11 qn10 qn11 rst_n vdd_cmos vss sg13g2_dfrbp_1

* estimated wire loads, clk and rst span the block
cw_clk clk vss 8f
cw_rst rst vss 4f
cw_d0 d0 vss 1f
cw_p0 p0 vss 3f
cw_p1 p1 vss 3f
cw_p2 p2 vss 3f
cw_ncal ncal vss 2f
cw_s12 s12 vss 1f
cw_ka ka vss 2f
cw_kb kb vss 2f
cw_kc kc vss 2f
cw_na na vss 1f
cw_nb nb vss 1f
cw_dmc dmc vss 1f
cw_fbq fbq vss 1f
cw_clkcal clkcal vss 3f
cw_gatecal gatecal vss 1f
cw_sync1 sync1 vss 1f
cw_sync2 sync2 vss 1f
cw_gclk gclk vss 1f
cw_qn0 qn0 vss 1f
cw_qn1 qn1 vss 1f
cw_qn2 qn2 vss 1f
cw_qn3 qn3 vss 1f
cw_qn4 qn4 vss 1f
cw_qn5 qn5 vss 1f
cw_qn6 qn6 vss 1f
cw_qn7 qn7 vss 1f
cw_qn8 qn8 vss 1f
cw_qn9 qn9 vss 1f
cw_qn10 qn10 vss 1f
cw_qn11 qn11 vss 1f
.ends

* TSPC flip-flop, rising edge, q cleared while rst is high
.subckt counter_tspc d clk rst q vdd vss wn2=1u wn3=0.5u wp3=1u wpo=2u wno=1u

* input p-latch, open while clk is low
xp1 a d vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; 2:1 over the nmos for balanced x
xp2 x clk a vdd sg13_lv_pmos w=1.0u l=0.13u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u

* precharged stage, y follows d on the rising edge
xp3 b rst vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; reset opens the precharge path
xp4 y clk b vdd sg13_lv_pmos w=1.0u l=0.13u ; precharge within half of 1.25 ns
xn2 y x c vss sg13_lv_nmos w={wn2} l=0.13u ; fast discharge of y limits the qb dip
xn3 c clk vss vss sg13_lv_nmos w={wn2} l=0.13u
xn4 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds y low in reset, no speed need

* output n-latch and static inverter
xp5 qb y vdd vdd sg13_lv_pmos w={wp3} l=0.13u
xn5 qb y e vss sg13_lv_nmos w={wn3} l=0.13u ; weaker than stage two to keep the dip small
xn6 e clk vss vss sg13_lv_nmos w={wn3} l=0.13u
xp6 q qb vdd vdd sg13_lv_pmos w={wpo} l=0.13u ; drives the mc wire and the decode
xn7 q qb vss vss sg13_lv_nmos w={wno} l=0.13u

* estimated wire loads inside the cell
cw_x x vss 0.5f
cw_y y vss 0.5f
cw_qb qb vss 0.5f
.ends
