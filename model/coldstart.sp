Smira cold start with the logic

.param vdd_cmos=%(vdd_cmos)g vmid=%(vmid)g fref=100e6 tfirst=2.5n
.param r1=%(r1)g c1=%(c1)g c2=%(c2)g rforce=%(rforce)g
.param treset=%(reset_width)g toffset=%(offset)g window=%(window)g
.param tset=100p tlatch=20p sharp=10
.param tau_fast=%(tau_fast)g tau_slow=%(tau_slow)g
.param tkick=%(kick_time)g kick=%(kick)g
.param twopi=6.283185307179586

.func step(x) {0.5*(1 + tanh(40*(x - 0.5)))}
.func hi(x) {step(x/vdd_cmos)}

* Reference, and the detector's copy, which carries its offset. Smooth edges without
* breakpoints keep the time step long between edges. The detector's inputs are held
* low in cal mode, when the pump is off, so that its edges do not set the time step.
Bref ref 0 V={vdd_cmos*(0.5 + 0.5*tanh(sharp*sin(twopi*fref*(time - tfirst))))}
Brefp refp 0 V={vdd_cmos*(1 - hi(v(cal)))*(0.5 + 0.5*tanh(sharp*sin(twopi*fref*(time - tfirst - toffset))))}

* reset and register writes, changed half a cycle after a reference edge
astim [rst_d we_d a3_d a2_d a1_d a0_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] stimulus
.model stimulus d_source input_file="%(stimulus)s"

* logic, with the detector's window flop beside it
aref [ref] [ref_d] sample
acount [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] sample
awide [width] [wide_d] window_edge
.model sample adc_bridge in_low={0.45*vdd_cmos} in_high={0.55*vdd_cmos} rise_delay=10p fall_delay=10p
.model window_edge adc_bridge in_low={window/1n - 0.01} in_high={window/1n} rise_delay=10p fall_delay=10p
alogic [ref_d rst_d wide_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d we_d a3_d a2_d a1_d a0_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [b4_d b3_d b2_d b1_d b0_d t4_d t3_d t2_d t1_d t0_d en_d fen_d fs1_d fs0_d pc_d cal_d gate_d
+ s2_d s1_d s0_d lock_d lol_d fail_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] logic
.model logic d_cosim simulation="%(library)s" delay=10p
adrive [b4_d b3_d b2_d b1_d b0_d t4_d t3_d t2_d t1_d t0_d en_d fen_d fs1_d fs0_d pc_d cal_d
+ gate_d s2_d s1_d s0_d lock_d lol_d fail_d]
+ [b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 en fen fs1 fs0 pc cal gate s2 s1 s0 lock lol cal_fail] drive
.model drive dac_bridge out_low=0 out_high={vdd_cmos} out_undef={vdd_cmos/2} t_rise=50p t_fall=50p

* band and trim codes
Bband band 0 V={hi(v(b0)) + 2*hi(v(b1)) + 4*hi(v(b2)) + 8*hi(v(b3)) + 16*hi(v(b4))}
Btrim trim 0 V={hi(v(t0)) + 2*hi(v(t1)) + 4*hi(v(t2)) + 8*hi(v(t3)) + 16*hi(v(t4))}
Bratio ratio 0 V={20 + hi(v(s0)) + 2*hi(v(s1)) + 4*hi(v(s2))}

* ring frequency in GHz from the band table, following the bias line
Bftable ftable 0 V={(%(band_table)s)*(1 + kick*step((time - tkick)/1n + 0.5))}
Cfreq freq 0 1p
Bfreq 0 freq I={1p*(v(ftable) - v(freq))*(hi(v(pc))/tau_fast + (1 - hi(v(pc)))/tau_slow)}

* Divider phase against the reference, in cycles. Integrating the difference keeps
* the node small, so that its time-step tolerance stays tight. It starts when cal mode
* ends, a third of a cycle from the reference, and the divider's output is held low in
* cal mode, when the pump is off.
Cdiv div_error 0 1p
Bdiv 0 div_error I={1p*(1e9*v(freq)/v(ratio) - fref)*(1 - hi(v(cal)))}
Bfb fb 0 V={vdd_cmos*(1 - hi(v(cal)))*(0.5 + 0.5*tanh(sharp*sin(twopi*(v(div_error) + fref*(time - tfirst) + 0.3))))}

* Prescaler at /4 and ripple counter, counting while gate is high. The count is a
* continuous phase whose integer part drives q, so that the time step need not
* follow every prescaler edge. It keeps its fraction between windows, as the
* prescaler keeps its phase.
Ccount count 0 1p
Bcount 0 count I={1p*1e9*v(freq)/4*hi(v(gate))}
%(count_bits)s
* detector: rising-edge detectors, reset-dominant latches and a delayed reset
Rrefd refp refd 1k
Crefd refd 0 {tset/1k}
Bsetup setup 0 V={hi(v(refp))*(1 - hi(v(refd)))}
Rfbd fb fbd 1k
Cfbd fbd 0 {tset/1k}
Bsetdn setdn 0 V={hi(v(fb))*(1 - hi(v(fbd)))}
Bup 0 up I={1m*(step(v(setup))*(1 - step(v(reset)))*(vdd_cmos - v(up)) - step(v(reset))*v(up))}
Cup up 0 {tlatch*1m}
Bdn 0 dn I={1m*(step(v(setdn))*(1 - step(v(reset)))*(vdd_cmos - v(dn)) - step(v(reset))*v(dn))}
Cdn dn 0 {tlatch*1m}
Bboth both 0 V={hi(v(up))*hi(v(dn))}
Rreset both reset 1k
Creset reset 0 {treset/1k}

* lock window: pulse width in ns as a voltage, cleared between pulses and held below 20
Cwidth width 0 1p
Bwidth 0 width I={1m*(hi(v(up)) + hi(v(dn)) - hi(v(up))*hi(v(dn)))*min(1, 20 - v(width)) - 10m*v(width)*(1 - hi(v(up)))*(1 - hi(v(dn)))}

* pump with its trim and the force switches
Bicp icp 0 V={%(icp_table)s}
* The pump's outputs fade within 0.15 V of either rail, as a cascoded pump does.
Bcp 0 vctrl I={hi(v(en))*v(icp)*(hi(v(up))*0.5*(1 + tanh((vdd_cmos - 0.15 - v(vctrl))/0.03))
+ - hi(v(dn))*0.5*(1 + tanh((v(vctrl) - 0.15)/0.03)))}
Bforce target 0 V={vmid - 0.2*hi(v(fs0)) + 0.2*hi(v(fs1))}
Bhold 0 vctrl I={hi(v(fen))*(v(target) - v(vctrl))/rforce}
Bhold1 0 vc1 I={hi(v(fen))*(v(target) - v(vc1))/rforce}

* loop filter
R1 vctrl vc1 {r1}
C1 vc1 0 {c1}
C2 vctrl 0 {c2}

* The integrators have no DC solution, so the operating point is skipped with uic.
.ic v(vctrl)={vmid} v(vc1)={vmid} v(div_error)=0 v(freq)=0 v(count)=0.3
* The detector's latch capacitors hold less charge than the default chgtol.
.options method=trap reltol=1e-4 chgtol=1e-18
.tran 10p %(stop)g 0 %(maxstep)g uic

.control
set num_threads=1
set filetype=binary
* XSPICE cuts trtol to 1 when A devices are present. The default of 7 is kept, because
* the loop's capacitors set the step and the bridges only sample.
set xtrtol=7
%(early_stop)s
write %(raw)s v(ref) v(fb) v(vctrl) v(lock) v(lol) v(cal_fail) v(band) v(trim) v(ratio) v(en) v(cal) v(freq)
quit
.endc

.end
