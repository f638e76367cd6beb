# Design notes

Each entry is a design failure met while the blocks and benches were built, with its cause and its fix. Figures come from schematic runs at the corner named.

## Whole loop

The blocks were brought up on their own testbenches and then assembled. The steps between the behavioural loop and the whole transistor deck that were run are the settling run (transistor refbuf, pfd, cp, lpf and bias around the behavioural ring and divider) and the divider bench (cmlbuf, prescaler and counter). A loop with one block at a time swapped in was not run.

- The whole transistor deck did not reach an operating point (gmin and source stepping failed, then the transient fallback failed). The ring and the CML latches have no unique balanced point. A `.nodeset` on the eight ring outputs at vdd - 0.12 V, together with the `.nodeset` lines inside bias and prescaler, lets it converge, and a 100 ps current kick starts the ring.
- The whole transistor deck runs at about 3.3 s of CPU for each nanosecond at tt, with about 4 Newton iterations a time point, almost all of it in device evaluation. The counter's kit flip-flops and the pump's decoder, idle in lock, account for about half of the MOSFETs. Settling from a 0.6 ns phase error would take about 50 minutes, so the lock bench uses the two-run form.
- The ring ran about 3% slower in the whole deck than in the tuning bench at the same vctrl (1.938 against 2.000 GHz in band 11 at tt), because the top level added a 4 fF wire estimate on every ring node that the tuning bench did not have. The ten-cycle transistor run, started at the vctrl fitted in the tuning bench, drifted by 2 ns. The route from each ring node to its buffer is now part of the ring cell's own estimate (10 fF), so both decks see it, and the lock bench measures the ring's frequency in the whole deck with the reference held off and takes only the gain from the ring bench.
- The first settling run reached only 437 ps of initial error for a 0.6 ns setting, because the reference path adds the refbuf delay. The setting is now 0.75 ns, and the bench refuses to report when the measured initial error is under 0.5 ns.
- The operating point of the whole loop failed at the slow and fast corners with "the temperature limiting function received NaN" at the bias cell's core HBT, followed by a failed transient fallback. The self-heating node of the two 50 uA core HBTs diverged during gmin stepping. Self-heating is now off in those two devices (selft=0), where it is negligible. The operating point then still failed at the fast corner and in some bands at the slow corner. The bias cell's .nodeset now holds all four core nodes with a guess that follows vdd across the corners, and the transistor decks use noopiter, which goes straight to gmin stepping. With both, the operating point converges at tt, slow and fast for N = 20 and 24. KLU, which was about 15% faster, gave NaN in the operating point at the fast corner and is not used.
- The first ten-cycle transistor run reported the wrong sign for the first correction. vctrl was read 5 ns after the first reference edge, but the pump kicks vctrl by about 4 mV after every reset (charge on C2 that the filter spreads over the cycle, also seen at lock in the settling run), and that kick swamped the 18 ps error. The bench now starts 150 ps off lock and compares vctrl just before the first and the second reference edges. The kick itself feeds the reference spur and is not yet measured (the spur bench is pending).
- The whole deck was started under uic from the settled state, with the supplies ramped in 20 ns, so that no operating point was needed. It failed in four ways. The .nodeset lines inside bias and prescaler act as initial values under uic, at full-supply levels while vdd is still zero, and the first time point stopped with NaN in the HBTs, so those nodes had to start at zero. The kit's cap_cmim puts 55 mohm in series with its plate, and a plate left at zero emptied vctrl at the first step, so every plate needs the value of its net. The PSP devices start from zero charge under uic, and vctrl still moved 25 mV at the first time step. The bias core then stays off (its trickle start-up takes about 0.5 us), and once a current kick starts it, the output filter (21 kohm, 1.35 pF) and the ring's bias filter (100 kohm, 1.4 pF) need about 100 ns more, which costs 330 s of CPU before the loop can be placed in lock. The whole deck now starts from its operating point with vctrl and vc1 held by .ic and the ring's outputs guessed, which needs gmin stepping. A guess of every node from the blocks' own operating points made the direct Newton iteration diverge to NaN, and gmin and source stepping failed from it too, so that guess is not used.
- The start under uic was tried again on the revised blocks at tt (N = 24, band 17), with the supplies ramped in 20 ns, .ic on vctrl, vc1 and every plate of the filter, on the vmid filter, on the ring's bias filter (xring.vb) and on the pump's bias nodes, and the bias cell's and prescaler's nodesets set to zero by .ic. The deck ran, but not from the state it was given. The PSP and VBIC internal nodes start at zero under uic and take their charge from the node they hang on (an .ic on an internal node is ignored, which a one-HBT, one-MOSFET deck showed), so vctrl fell from 0.594 to 0.446 V in 4 ns and xring.vb from 1.05 to 0.49 V, the ring's tail gates taking their charge from its 1.4 pF. With the bias filters set relative to vdd, the bias outputs were still 0.1 to 0.4 V off at 80 ns (iref_cp 0.38 V against 0.78 V), vc1 had lost 6 mV and vmid 1.7 mV, and the ring had not started. A power-up with a 100 ps step limit stopped at 110 ns, when the ring started by itself. With the supplies on at t = 0 and every known node set from the blocks' operating points, the first time point failed (time step too small at the bias cell's xqa, and at a ring level shifter when the HBT nodes started at zero). At slow (N = 20, band 16) with a 20 ps step limit the ramped deck ran 400 ns without a numerical failure, but the ring started by itself only at about 80 ns, xring.vb came within 1% of its 1.173 V after about 350 ns (with precharge high, so its filter was bypassed), vc1 had fallen 4.5 mV and vmid 2 mV by then, and the power-up alone took 1,375 s of CPU on a loaded machine. The bias cell comes up from its trickle in that time, which is more than a lock point's whole budget. The deck therefore still starts from its operating point.
- The settling run was shortened from 1.6 us (from 0.59 ns at the detector) to 0.5 us (from about 0.2 ns), which took its CPU at tt from 674 to 202 s. At fast with N = 20 it then read 73.4 ps against 41.5 ps before. The loop's zero at a fifth of the crossover leaves a tail that passes beyond the settled error by about 14% of the starting error and decays over about 0.6 us, and the model of that loop at fast, started 246 ps off, is still 30 to 38 ps beyond it from 300 to 500 ns. The run now starts 0.3 ns off at the source (0.12 to 0.16 ns at the detector) and lasts 1 us, where the same model leaves about 6 ps.
- The first correction on transistors had the wrong sign at tt because the transistor run started with the pump's cascode sources where an idle pump leaves them. With no pulses in the operating point, dn_y and up_y sit at vctrl (0.590 and 0.592 V), while in the settling run's lock they are 0.28 and 0.89 V just before a pulse and 0.20 and 1.06 V just after it. The first 0.68 ns dn pulse then only pulled dn_y down (vctrl moved +0.05 mV over the cycle, where the next pulse moved it -4.5 mV), and the responses lagged the model by about two cycles. The settling run now gives vctrl, vc1, dn_y and up_y at the point of the cycle that lies as far before a pulse as the transistor run's first pulse lies after its start (8 ns), and the operating point holds them by .ic. In the same tt run the first correction moved vctrl by -3.7 mV, the right sign, and the step error fell from 18.0 to 11.5%.
- Settling error at fast with N = 20: the settling run read 58.6 ps on the pump that steered at its cascode sources. Its error stood at -60.0 ps (mean of cycles 70 to 89, within 0.5 ps) from 700 to 900 ns, so the loop's tail from the 0.3 ns start was under 1 ps by then and the reading was the static error of detector and pump at trim 0 (vctrl 0.648 V), not the bench's start. Over the last six cycles it moved 8 ps towards zero, which was not explained. On the drain-steered pump the same point read 33.4 ps, with the error still moving from -45 ps at 500 ns to about -30 ps at 1 us, so the run no longer ends settled there. With the lock bench's ring runs on the transistor run's step limit and the pump's balanced steering nodes, the same point (band 31, trim 0, vctrl 0.633 V) read 44.6 ps (-45 ps in every tenth cycle from 700 ns to 1 us), within the 50 ps of the lock row with 5.4 ps to spare (rerun of the lock bench at fast, N = 20). The pump bench gives at most 4.4 ps at fast for codes 0 and 15, with vctrl held by a source and both edges through a refbuf, while the settling run has the real filter, whose vctrl moves during each pulse, and the behavioural divider's edge on fb. Short settling runs at that point (500 ns from an error near the settled one, with the pump's output current metered) traced the difference to three parts. With vctrl held by a source and the model's edge on fb, detector and pump delivered zero net charge at about -9 ps (80 ns runs at -4, -53 and -94 ps, and a 500 ns run at -44 ps whose charge stayed at -0.85 fC a cycle within 0.05 fC, so the pump has no slow drift). The model's edge (about 70 ps from 10 to 90%) straight on the detector's fb pin is therefore read about 10 ps later by the flops than a buffer's edge, which the chip does not do. On the real filter the pump's output carries spikes of up to -84 and +150 uA for about 100 ps at the start and end of each pulse, which move vctrl by about 1.8 mV across C2 within the pulse, and the same skew then gave 0.87 fC a cycle more than with vctrl held (+0.12 fC at -36 ps against about -0.75 fC), which is about 30 ps at the pump's gain of 27.5 uA. That part belongs to the circuit, and the pump bench cannot show it because it holds vctrl. Where in the pump the spikes arise was not traced. The rest is the loop's slow tail, whose time constant is near R1 x C1 (470 ns), so the run does not end settled, although its last 300 ns looked flat. From -55 ps the old deck read -36 ps after 500 ns and was still moving towards the -44 ps of the 1 us run from +155 ps.

  The settling run now drives fb from the model through the counter's kit buffer (sg13g2_buf_2, 77 to 107 ps from the model's crossing) and loads ref and fb with the top level's 15 fF wires, so the detector sees the chip's edges and the error is read at the detector's pins, where the transistor run reads it. A 500 ns run of that deck from -21 ps held -19 ps (mean of the last ten cycles), and one without the ref wire from -12 ps settled at -26 ps. With vc1 held by a source and vctrl free on R1 and C2, 80 ns runs with the model's edge on fb gave zero net charge near -40 ps, against -9 ps with vctrl held, so the offset appears without the loop once vctrl can move within the pulse. On the mended bench the lock bench read 40.7 ps at fast with N = 20 (band 31, trim 0, schematic, mean -37.8 ps, moving from -50 ps at 700 ns to -41 ps at 1 us) and 24.7 ps at tt with N = 24 (band 18, trim 7, -30 ps to -25 ps over the last 300 ns). Both readings still carry part of the slow tail and lie above the settled error.
- The settling run took 0.79 s of CPU a nanosecond at tt with chgtol=1e-18, an option taken over from the behavioural loop, whose edge detectors hold little charge. The transistor detector does not need it. Without it the run takes 0.31 to 0.41 s a nanosecond, and the phase errors of a 300 ns run moved by at most 5.7 ps. The settling run now starts from its own operating point, guessed from the idle blocks with vctrl held. It converges there by direct Newton iteration at tt and fast, and at slow with N = 20 it needs gmin stepping.
- The top level's dummy load for the stage-3 buffer was placed in the prescaler's file, and the sign-off netlist keeps only subcircuits that a listed cell uses, so the deck failed with an unknown subcircuit. The dummy now lives in the top level.

- Trim range against the revised ring: the model bench at tt with N = 20 and at fast found the cold start ending in cal_fail, because the revised ring's K_vco (780 to 1260 MHz/V at the lock points, 407 to 1366 MHz/V over all bands) called for 13 to 22 uA of pump current at the first filter's design gain of 886 uA MHz/V, below the lowest trim code. The spread of the pump current needed over the corners (3.4 to 3.75 times) still fits the trim's 4.0 times, so the loop filter was scaled by 1.98 (R1 5.06 kohm, C1 116.6 pF, C2 4.87 pF) and the design gain moved to 1754 uA MHz/V, the geometric centre of the span in 25 to 100 uA. The logic's trim goal, the benches and the tests take that gain from one constant (`model/loop.py`). The model bench at tt with N = 20 then chose trim 5 and gave 1.97 MHz, 64.8 degrees and lock in 13.4 us.
- Logic in the lock bench's deck: the top level holds the logic through d_cosim, whose clock is the reference, and the lock bench first drove the analog core (`smira_core`) with bench sources on the logic's pins. The deck now instantiates `smira` and writes BAND, TRIM and CTRL in manual mode. Two things stood in the way of a start in lock. The Verilator model starts with every flop at zero, and an asynchronous reset does nothing until the first reference edge, because the reset synchroniser already reads zero, so the operating point sees band 0, trim 0 and the pump off. The pump's bias also comes back slowly from off: with the pump off for only 2 ns at tt (trim 5), pcas rose 0.56 V at once and needed about 50 ns to return, and vctrl had moved 6 mV after 55 ns. The deck therefore holds the filter, the pump's bias and cascode nodes, its reference current and the ring's filtered bias line with bench conductances from the operating point until 1 ns after the detector is cleared, and clocks the five configuration edges 1 ns apart.
- Holds released with the pump off: in the first form of that deck the holds were released 1 ns after the first divider edge. At tt with N = 24 the counter, released at 0.2 ns, gave its first edge at 3.28 ns, between the configuration edges, so the holds let go before the pump was on, and the ring then ran 2.5% slow (divider period 10.25 ns). The release now waits for the fall of the detector's up flop after the last configuration edge, which only a divider edge can cause, and the bench checks that the detector is idle and en high at the release.
- The whole transistor deck's operating point failed at slow with N = 24 (band 7, trim 13), in the form with bench sources on the core and again with the logic in d_cosim: gmin and source stepping and the transient fallback all failed after NaN in the HBTs' temperature limiting. With noopiter, with no .ic at all, with no holds at all, and with the ring's kick already on in the operating point it failed the same way. A 1 Tohm shunt from every node to ground (rshunt=1e12) lets dynamic gmin stepping finish (56 s of CPU for the operating point there), and it draws under 1 pA from vctrl, against tens of microamperes of pump current. With the drain-steered pump merged, the operating point at slow with N = 20 failed the same way with 1 Tohm and converged with 100 Gohm, so the bench tries 1 Tohm, 100 Gohm and 10 Gohm in turn and logs the one used.
- Band bit 4 released slowly at slow: at slow with N = 24 (band 7) the ring ran at 1.70 GHz while the lock state was held, against 2.42 GHz for band 7, and at 2.29 GHz once the holds let go 13 ns into the run. The logic's first edge sets its reset band 16, and the write of band 7 two edges later makes bit 4 fall. The ring's band level shifter pulls its input node up through a weak PMOS (0.3 um by 5 um), which at slow took 8.5 ns (its output fell at 11.6 ns for a write at 3.2 ns), so the bit-4 slices were still on while the writes looked done, and the slice gates then took charge from the ring's bias filter after the release. Where a band bit of the reset band must fall, the bench now adds a sixth reference edge 15 ns after the writes, so that the detector is cleared, and the holds released, only after the shifter has switched. The same point then held the ring at 2.394 GHz from 18 ns on and measured 2.395 GHz in place after the release. A write of a band below 16 in manual mode at slow therefore settles tens of nanoseconds later than one above.
- Configuration edge lost in reset: in a clean-clone CI run at slow with N = 20 (band 17, which keeps bit 4, so there was no sixth edge) the divider's first edge came at 4.02 ns, just before the fourth configuration edge at 4.16 ns. Both of the detector's flops were then high, and its reset, about 0.6 ns at slow, still held them when the fifth edge arrived at 5.16 ns, so that edge was lost and the up flop stayed low. The bench waited for the up flop to fall after the last edge, which never came, the next divider edge at 13.5 ns started a down pulse with no reference edge to end it, and the run stopped with a failed measure. The sixth edge, 15 ns after the writes, now comes at every point, so the last edge always finds the detector out of reset and the release waits for a divider edge after it.
- Step edge after the prescaler change: at slow with N = 24 the lock bench stopped with "measure step_edge out of interval". The deck waited 6 ns after the detector was cleared before it looked for the step's divider edge, and with the prescaler's clock offset at 90 mV a divider edge fell inside that wait (25.8 ns, with the release at 22.1 ns). A first mend that waited for fb to fall skipped that edge, so the detector saw it with no reference edge for 10 ns, vctrl fell 110 mV before the step, and the run read wrong_sign 1 and a step error of 29%. The step is now placed at the first divider edge after the holds' release, the edge that the bench's own judgement already takes.
- Ring frequency in place: the transistor run first took the ring's frequency in the 8 ns before the divider's first edge, while the ring was still settling from its kick (2.0414 GHz at fast with N = 20), which gave the model a frequency error that the transistors did not have and a step error of 171.6%. It is now taken over the two cycles after that edge, less K_vco times the loop's own change of vctrl, which gave 2.0112 and 2.0111 GHz in two windows of the same run.
- Ring fast in the whole deck at fast: at fast with N = 20 (band 31) the ring in the whole deck ran 0.51% fast at the settled vctrl (2.0102 GHz for 2.00), so the transistor run's error grew from 660 to 718 ps before the loop turned it and had only fallen to 525 ps after twenty cycles. The cause was the time step and not the circuit. The ring runs that the settling run is fitted to capped the step at 5 ps, the transistor run at 10 ps (50 steps a cycle at N x 100 MHz), and with trap integration the ring runs faster as the step grows. With vctrl held at 0.6483 V by a source and the reference off after the writes, the ring deck ran at 2.0113, 2.0001, 1.9973 and 1.9966 GHz with caps of 10, 5, 2.5 and 1.25 ps, and the whole deck at 2.0105 GHz with 10 ps and 1.9994 GHz with 5 ps. The bias, vtoi and ring bias nodes of the two decks agreed within 0.2 mV. The same two caps gave +0.12% at tt (band 24 at vmid) and -0.07% at slow (band 16 at 0.57 V), close to the 0.1% and -0.05% that the transistor runs had shown there. The lock bench's ring runs now take the transistor run's cap, so the settling run holds the ring that the whole deck simulates. A 5 ps cap in the transistor run was not taken, because it cost 8.5 s of CPU a nanosecond against 5.8 s at 10 ps in a 20 ns probe of the whole deck and would still leave the ring 0.15% fast. Both decks therefore carry the same integration error (about +0.75% at fast against the 1.9964 GHz that the four caps extrapolate to), and no lock figure depends on it, because the bench reads phases and the model takes the ring's frequency measured in place. At fast with N = 20 the ring then ran at 1.9991 GHz in place at the step's vctrl, the error fell to half in 8 cycles and the step error was 4.5% over 11 cycles, for 802 s of CPU against 1,355 s. The settling error there read 39.0 ps against 33.4 ps, with the run's start moved from 0.648 to 0.640 V of vctrl. At the other five points the ring ran within 0.12% of N x 100 MHz in place, every transistor run reached half in 7 to 9 cycles and ended after 11, with step errors of 3.7 to 4.6%, and the six points took 4,630 s of CPU against 6,010 s. Slow with N = 20 now converges with the 1 Tohm shunt.

## Ring and vtoi

- Kit MOS widths: the first ring bias sized w per finger and put 1.5 V on the reference diode, because the kit's w is the total width across ng. Widths were rescaled.
- Emitter load: hv tail slices at 4 um per unit put tens of fF on the latch emitters and cut the band range (1.68 instead of about 1.9). Halving the unit width gave 1.82.
- Floating bench source: an unused current source left floating made ngspice 45 segfault in transient. The tuning bench now has no stand-in sources at all.
- Operating point with buffers: it failed (gmin and source stepping) once cmlbuf was in the deck. A .nodeset on the eight ring outputs at vdd - 0.12 V fixes it.
- Ring kick: a transient with uic from all-zero node voltages failed at the HBTs, and .ic sent the bias cell to NaN. The ring is kicked with a 100 ps current pulse from the bench.
- Slow-corner top: the slow corner's top frequency (2.506 GHz) missed 2.52 GHz with the bias cell, though it passed with an ideal 100 uA, because iref falls at 125 C. The range was recentred with the load cap and the latch-slice weight.
- Band-slice steering: taking current from the switching pair as latch slices turn on (half weight) evened the swing, but spread the band steps from 3.5% to 8.1% and cut the top overlap to 19%. The slices were put back on the latch alone, so swing rises with the band code (0.18 V single-ended in band 0 at slow, 0.47 V in band 15 at tt).
- Mirror ratio: it crept to 1:4.3 when the latch slices grew. The master went from 9 to 10 units.
- Slow switches: the 2 um precharge switch and 1 um band switches settled the bias line and slice gates in tens of ns, because their overdrive is small at a 1.1 V gate level. They are now 20 um and 10 um.
- Band change with precharge low: switching band 0 to band 8 leaves the ring 4.9% slow at 60 ns and 0.6% at 360 ns, because turning a slice on takes charge from the filtered bias line (time constant about 170 ns). With precharge high it settles within 0.1% in 20 ns, so the sequencer must hold precharge high through search, choose and gain.
- Tuning points read while settling: the +-0.25 V points are reached by a 0.05 V step from the +-0.2 V operating points and read 0.4 ns later, while the fine currents still settle with a time constant of about 1.2 ns. They lie up to 1.7% nearer vmid than the settled value (band 31 at vmid - 0.25 V at tt: 1.418 GHz against 1.398 GHz), and moved by up to 0.8% when the window took one period instead of two. An operating point for every point gave the settled value within 0.1% (1.399 GHz), but needs twice the operating points (372 s of CPU at tt and 482 s at slow, against 283 s at tt). The bench keeps the step, whose reading errs towards a smaller range and overlap.
- Drift curve read while settling: with windows of one period, the drift bench at slow read 0.213 V (band 8, calibrated at -40 C, operated at 125 C and 1.71 V), over the 0.2 V row, because its vmid + 0.2 V point was reached by a step from vmid + 0.15 V and read 0.4 ns later, and the target lay beyond that point. Every curve point now starts from its own operating point, and the same case reads 0.171 V.
- Ring bench CPU: a run of the ring deck (about 1,900 equations) costs about 13 ms a time point, mostly in device evaluation, and 0.9 s for its operating point, which always goes through dynamic gmin stepping (about 370 Newton iterations). A reset between runs cost 0.5 s more. The runs now change their sources with alter and share one parse. Classic gmin stepping with three steps cut the iterations to about 60 but hung at slow process and -40 C, a gmin factor of 100 took more iterations, and KLU saved 2%, so none is used.
- Swing at ss, -40 C and 1.71 V: tuning_ends at slow_cold read 0.297 V in band 0, under the 0.3 V row, while band 31 read 0.395 V at fast and 0.396 V at fast_slow_passives, just under the 0.4 V limit. Stage probes in bands 0 and 31 at vmid +- 0.2 V (schematic) split that spread in two. First, a stage with almost no latch current does not switch fully, so band 0 swings 86% of I x R at every corner and band 31 swings 97 to 99%. Second, I x R in band 0 at vmid - 0.2 V is 0.345 V at slow_cold against 0.392 V at fast_slow_passives on the same 437 ohm load, although the master current differs by less than 2% (244 and 248 uA). The tails carry 2.59 times the master's current instead of 2.69, because they sit at 0.64 to 0.71 V against the master's 1.04 V at 1.71 V with VBE near 1 V. The fine currents add 155 uA a stage instead of 231 uA, because vtoi's main tail is in triode at vctrl = vmid - 0.2 V (its source at 39 mV), so the pin currents sum to 41 uA there and 55 uA at vmid + 0.2 V.
- Graded slices: the two upper switching-pair slice halves now have 9 and 18 fingers against 8 and 16 on the latch side. Bands 0 to 7 therefore get three fingers (about 3%) more stage current, bands 8 to 23 two or one, and bands 24 to 31 none, so the largest swing is unchanged. Band 0 at slow_cold reads 0.306 V (tuning_ends, schematic), and the largest swing reads 0.395 V at fast and 0.396 V at fast_slow_passives. The extra current also widens the steps where it changes. At slow_cold the steps at bands 7/8, 15/16 and 23/24 grow from 2.26, 2.84 and 3.48% to 2.74, 3.70 and 4.78%, and the smallest overlap over vmid +- 0.2 V at slow falls from 76.1% to 69.7%. The vtoi tail's headroom at low vctrl is left open.

## Bias, CML buffer and prescaler

- bias: the VBE/R loop with an NMOS on the mirror gate oscillated (phase margin -138 degrees at 36 MHz, then relaxation against the start-up). An npn follower closing a local loop around q1 gives about 90 degrees.
- bias: an NMOS follower with body effect put the sense node at 1.74 V, leaving the PMOS in triode. An npn follower and doubled PMOS widths give about 0.2 V on the follower's VCE.
- bias: a switched start-up through a saturated HBT stopped transients (VBIC NaN), and with a zero-current state the operating point failed. An always-on 1 uA PMOS trickle into the core fixes both.
- cmlbuf: a tail of 40u/1u could not reach 1 mA, so the error amplifier railed (replica 1.64 V against 1.46 V). The tail is now 100u/1u.
- prescaler: a stacked clock pair at -40 C and 1.89 V has only vdd - 2 VBE (about 0.2 V) of tail headroom. The clock is now AC-coupled onto vdd - VBE.
- prescaler: a balanced clock bias let the divider free-run at DC, so the operating point failed. ckb is now biased 30 mV low. A plain mc switch left a node floating, so the sink current is now steered to vdd while mc is low. The latch state is set by .nodeset.
- prescaler: with mc gated at the third master and out inverted, the window boundary fell 0 to 250 ps after out rose, inside the counter's delay. Gating moved to the third slave and out is in phase with q1.
- prescaler: the converter delays the rising edge of out 55 to 85 ps more than the falling one, so /5 duty was 35%. A skewed inverter chain brings it to 41%.
- prescaler bench: edge thresholds fixed at 0.12/1.08 V made slow-corner edges read 100 ps. They are now measured at 10% and 90% of vdd_cmos.
- prescaler modulus at slow: with N = 24 the ten-cycle transistor run at the slow corner counted 20 ring cycles in every divider period. The hv NMOS pair that steered the modulus current had its gates at vdd_cmos (1.14 V) and too little overdrive at 125 C, so its common source fell to 10 mV, the sink went into triode, and mcb fell only 30 mV below vref instead of half a swing. The gated NOR latch of the third flip-flop then sat near balance and never passed the fifth state. The pair is now two npn13G2 driven straight from mc and its inverse, and mcb falls 211 mV below vref at slow (mc_margin_mv, divider bench, 2.48 GHz with S = 4).
- prescaler clock bias at 1.71 V and -40 C: the clock pair sits under the data pair, and its bias was one VBE-like drop (the bias reference current through a copy of its resistor) below vdd. At the slow_cold crossing the tail node was 0.15 V with the bias block and below 0 V with an ideal 50 uA reference, and with the latter the prescaler did not toggle. The clock bias is now a fixed share of vdd (0.58 V below it at 1.8 V), which gave 0.33 V of tail headroom at slow_cold and no longer depends on the temperature law of the bias block.
- Self-heating in the operating point: with the new clock bias the divider bench's operating point failed at slow and at fast_hot, with "the temperature limiting function received NaN" at the buffer's HBTs, then NaN everywhere. Self-heating is now off in every prescaler and cmlbuf HBT (about 3 K at 0.3 mA, about 10 K in the buffer's 1 mA pair, whose swing the replica loop sets anyway), and the prescaler, cmlbuf and divider benches use noopiter. The operating point then converges at tt, slow, fast and the four crossings.
- Bias block in short transients: a prescaler bench transient at 0.5 GHz stopped at 0.13 ns with a time step too small at the bias block's core HBT, with trap and with gear integration alike. A 10 ps step limit runs, so the prescaler and divider benches never step more than 10 ps, and the sweep starts at 1 GHz, below the lowest band of the ring.
- Divider bench operating point in cal mode: with cal and s2 high from the start, the operating point of the cal-mode run failed at slow (gmin and source stepping, then the transient fallback, at the bias block's core HBT), while the eight count cases had converged. s2 and cal now rise at 1 ns, so that every case starts from the same operating point.
- Bias block at the slow_cold crossing: one divider bench transient (2.32 GHz, S = 0) stopped with a time step too small at the earlier bias block's core HBT (xq2) within a step of its end, after both divider periods had been counted. With the bandgap-referenced bias block the whole bench runs through at slow_cold, cal-mode gates included.
- Prescaler sweep at slow: with mc toggled by the bench's kit flip-flop the prescaler alternates /4 and /5 from 1 to 4 GHz, fails at 4.5 and 5 GHz, and works again from 5.5 to 7 GHz. A gap that closes again at a higher frequency points to the flip-flop's delay, in input cycles, crossing the modulus window, rather than to the latches' speed. The ring tops out at 2.53 GHz at slow, so it was not pursued.
- Operating point at fast: the prescaler and divider benches failed at fast (dynamic and true gmin stepping, source stepping, then the transient fallback), with NaN at every node by the end. The bias block alone converged, and so did the counter alone, but the bias block with open outputs, the buffer with the bias block and the whole bench needed more than gmin stepping. A .nodeset on the buffer's replica and swing reference mended the prescaler bench but not the divider bench, so such hints only move the luck. Both benches now put 1 Tohm from every node to ground (rshunt=1e12, about 1 pA, far below the devices' own leakage), and dynamic gmin stepping then converges at fast. Without it the operating point still fails at fast and fast_slow_passives after the clock offset change below.
- prescaler free-running at 125 C: with ckb only 30 mV below ck and no input (ring stand-in held still), the divider ran by itself, q1 toggling at 1.66 GHz at slow and 1.72 GHz at fast_hot. Its operating point is therefore an unstable balance, and the divider bench's operating point failed at slow_fast_passives even with the node shunt, and at slow as soon as any start hint was moved. A stopped ring would also give a count, which the logic reads as a running one. With 60 mV and with 90 mV it stayed still at both corners. ckb now sits 90 mV below ck (offset resistor 1.8 kohm, bottom resistor 22.6 kohm so that ck keeps its level), and the divider bench's operating point converges by dynamic gmin stepping at tt, slow, fast and the four crossings.
- Buffer reference in the divider and prescaler benches: the buffer took its reference from the bias block's vtoi output, which stood in for its 50 uA share of iref_buf before the bias block was revised. That output now falls by half from -40 to 125 C, so in the divider bench the buffer drew 0.36 mA at slow and 0.69 mA at tt instead of about 1 mA, and its swing fell with it. With that small clock and ckb 90 mV low, the divider bench at slow counted 20 input cycles in every S = 4 period at 1.93 and 2.07 GHz. At fast_hot and slow_fast_passives the same bench counted 10 input cycles in every S = 0 period and 12 with S = 4, so the prescaler divided by 2 and 2.5. The benches now split iref_buf between the buffer and three copies of its reference diode, as the top level does, and the slow case counts 24 with the buffer at 0.99 mA. The 90 mV clock offset therefore costs input sensitivity, and the prescaler needs most of the buffer's swing at 125 C. With 90 mV it needs 128 to 149 mV single-ended at tt, fast and the four crossings and 40 mV at slow, at most 0.45 of the buffer's swing at the worse of 2.4 and 2.5 GHz (prescaler swing bench, schematic). With 60 mV it is not measured.
- Divider bench CPU: at tt the bench took 1,610 s of CPU for 390 ns of simulated time (about 4 s a nanosecond), most of it in the counter's 15 static kit flip-flops, which evaluate at every time point even while they idle in normal mode. With the node shunt its operating points take 3 to 8 s by dynamic gmin stepping, and a corner took 802 to 946 s. Two divider periods a case and two 40 ns gates are the least that checks every case. Each case spends 7 to 10 ns before its first counted edge (reset until 3.35 ns, then up to one divider period), about a sixth of the total. Running S = 0 and S = 4 in one transient would trade that start for a period in which the modulus change settles, so it saves only the operating points. Continuing the 2.48 GHz run into cal mode saves one operating point and about 15 ns, near 5% of the CPU. The bench therefore does not fit a 300 s CI share and stays a make target.
- Prescaler swing bench, sine source: a first form of the bench drove the clock inputs with an ideal sine. At tt and 2.4 GHz a 0.48 V single-ended sine gave /4 in every period with mc toggling, and at 2.5 GHz its transients stopped with a time step too small in the clock pairs. The 90 mV clock offset moves the switching point along the sine's slow edge, so the clock pair was high for 65% of the cycle against 54% with the buffer. /4 with mc toggling is also the symptom of the large swings at fast below. The bench now drives trapezoids whose ramps are as slow as the buffer's slower edge at that corner (67 to 90 ps), through the buffer's 350 ohm.
- Prescaler swing bench, start-up: counted from 3 ns, a source at the buffer's own swing gave /4 in the first two periods at fast and fast_slow_passives and alternated right after them. Both the buffer and the source start with a full step on the AC-coupled clock inputs, whose 10 kohm and 190 fF settle in about 2 ns. The bench counts from 8 ns.
- Prescaler swing bench, stopped transients: some source runs stopped with a time step too small, at 0.48 ns in the buffer's replica HBT at 2.4 GHz and 125 C (slow and slow_fast_passives), and once at 15 ns in the prescaler's modulus HBT (xq_mcdump) at fast_slow_passives. A run by hand at slow with the ramp 0.04 ps shorter ran through. The bench rounds the ramp to whole picoseconds and retries a stopped run once with a step 20% shorter, and every retry has run through. It prints the number of stops. With the replica vref of the entry below, 8 source runs at fast_hot and 2.4 GHz stopped at 0.075 ns in the same HBT, and 2 at slow and at slow_fast_passives at 0.48 ns, and every retry ran through. The sign-off tool still reports the bench as failed at those three corners, because a transient stopped. Switching the buffer and the ring stand-in off during source runs did not help. The stops then moved into the prescaler's own latch HBTs at the same instants (0.075 ns at fast_hot, where the source's ramp ends, and 0.48 ns at slow and slow_fast_passives), so they follow the time grid and not the buffer, and the bench was left as it is.
- Prescaler swing bench, upper swing: the bench tried a fixed 0.5 V as its large swing, which is less than 1.5 times the buffer's 0.344 V at fast, and it searched for the largest right swing only when the large swing failed. The large swing is now 1.5 times the buffer's swing, rounded up to 10 mV, and at least 0.5 V. When it divides right the bench also steps up from the buffer's swing in 50 mV steps, and if every step divides right, max_swing_mv and upper_ratio give the large swing itself, a bound and not a limit.
- Prescaler at large clock swings at fast: at fast and fast_slow_passives (1.89 V, -40 C) the prescaler divided right with the buffer's clock of 0.344 V single-ended, but a source of 0.363 V gave /4 in 6 or 7 of 8 periods with mc toggling, and with mc held high runs by hand at fast and 2.4 GHz gave /4 at 0.36 and 0.5 V. The cause is the clock pair's shared tail. Its node follows the higher clock base, so at every crossover it falls by about half the clock swing at the bases (0.58 to 0.36 V at 0.5 V), and the 55 fF on the drain of the 120 um tail NMOS takes most of the 0.3 mA while it falls. Every latch then starves for about 50 ps and both its outputs float up. The differential latches keep their sign, but the NOR latches compare one input with a fixed vref. At the end of the third slave's track phase the low side m3b rose from 1.52 to 1.81 V, 114 mV above vref, so q3 was lost, and q3's low side reached vref at the first master's sampling edge. With ideal 0.3 mA tails the same runs divided by 5 at 0.5 and 0.7 V, and with 20 fF across the ideal tails they divided by 4 at 0.55 V, so a smaller NMOS does not cure it. vref now comes from a replica of a latch's clock pair (two HBTs on the clock with their collectors joined, a 100 uA tail of a third of the size and 1.75 kohm to vdd), which starves at the same crossovers and keeps vref between the latch levels. By hand the prescaler then divided by 5 with mc held high at 0.5 and 0.7 V and by 4 with mc low at 0.7 V at fast, alternated right with mc toggling at 0.3, 0.55 and 0.8 V at fast and at 0.6 V at tt, slow and the four crossings, and stayed still with no input at slow, fast_hot and slow_fast_passives. The replica takes 50 uA more than the old reference, and the prescaler draws 4.79 mW at tt, 2.48 GHz with S = 4 (divider bench, schematic). The prescaler_swing bench then found every swing right from 39.6 mV at slow and from 89 to 149 mV at tt, fast and the four crossings up to its large swing of 0.50 to 0.52 V, at least 1.52 times the buffer's swing at every corner (schematic).
- Prescaler bench sweep with the replica vref: sweep runs stopped half an input cycle after the start with a time step too small in the first master's clock HBT, at 9 GHz at fast and at 4.5 to 9 GHz at slow_cold, where the old prescaler ran through at fast and up to 7 GHz at slow_cold. The sweep now takes 64 steps an input cycle instead of 50, and the runs at fast and slow_cold go through.

## Reference buffer, detector and pump

- Kit MOS width: in the kit MOS subcircuits w is the total width, split by ng. The first pump was sized as if w were per finger and its currents came out far too low. Every w is now the total.
- Flop output skew: Q of sg13g2_dfrbp_1 is one gate after Q_N, which gave 32 ps of up/upb skew. An always-on transmission gate in the Q_N path plus weak cross-coupled inverters bring it under 6 ps.
- phase_ok at zero offset: sampling the pulse 0.7 ns after ref raced the 270 ps flop reset path, so phase_ok was low at zero offset. Three 350 ps delay cells fixed it.
- ngspice step failure: "timestep too small" at a pulse breakpoint with a 4 ps step limit. A 5 ps limit runs.
- Pump headroom: at 1.14 V and 125 C there is not room for both a saturated source and a saturated cascode plus a switch. The fix steers at the cascode source, runs the source in triode, and biases the cascodes from 1/20 replica stacks.
- NMOS mirror mismatch: the NMOS source was so wide that its Vgs (0.18 V hot) dropped below Vds plus Vdsat. The diode-side cascode went into triode and mismatch reached 7.5%. A narrower source, a lower cascode bias and 2u-long devices fixed it.
- DAC ratio: units in weak inversion gave +20% from drain-bias effects, and moderate-inversion units still left +6% at cold. A cascode on the DAC, gated from a stacked reference diode, brings every corner within 1.8%.
- Leakage: junction leakage at 125 C of the wide PMOS cascode and the force switches was 27 nA. Narrowing them gives 9 nA at vmid (11.2 nA at vmid - 0.25 V, above the 10 nA aim).
- Force settling: a 500-ohm-unit ladder with small switches took 408 ns for 60 pF. 250-ohm units and doubled tap switches give 254 ns at slow. After the loop filter was scaled to C1 = 116.6 pF the same cp bench at slow gives 461 ns from the high to the low tap (0.4 V) to within 5 mV on vc1, beyond the gain state's 32 settling cycles. The count is not moved much by it, because the force drives vctrl and vc1 together. If the settling is taken as one exponential (about 105 ns from 461 ns to 5 mV of 0.4 V, an estimate, not a separate run), about 19 mV is left at the start of the 256-cycle count and its mean over the count is under 1 mV, about 0.2% of the 0.4 V span of the gain count and well under the trim's 9.7% step. At the end of acquire's 50 forced cycles about 2 mV of the last 0.2 V step is left when the pump turns on.

- Reset delay removed, then put back: the 60 ps delay in the detector's reset path was taken out to shorten the reset overlap for the static offset. In the lock bench's settling run at tt the loop then stalled at -91 ps for 60 cycles and settled at -57.7 ps (N = 24) and -57.8 ps (N = 20), over the 50 ps of the lock rows, although the pump bench gave 13.7 ps there. Rerun on the same deck: with the delay back the error stalled at -115 ps for 40 cycles and then settled at -14 to -15 ps; with the down copy at 1.5% narrow instead of 7% it still crept at -33 to -46 ps after 1.6 us. The delay is back and the 7% copy is kept. The stalls mean the pump gives almost no net charge over a band of errors, and the pump bench's offset, measured with vctrl held by a source, does not see it. Its cause is open.

- Pump bench integral: the bench took each cycle's net charge from ngspice's .meas integ, which differed from the trapezoid rule on the same time points (and from ngspice's own integ function) by +0.09 fC a cycle at code 0 and +0.25 fC at code 15 at tt. At 20 uA of pump gain that is 4.5 ps of offset. The bench now writes the source current and integrates it in Python (measure/charge.py, window_charge).
- Pump bench settling: the bench measured the fifth cycle after the idle operating point, but the idle cascode sources (the down one above all, 0.44 V at the operating point against 0.29 V pulsed at tt) settle over about six cycles, and at tt and code 0 the fifth cycle still carried about 0.09 fC. The bench now measures the eighth cycle and fails when it differs from the seventh by more than 1.5 ps of offset. The seventh cycle was not enough at fast, where code 0 still moved by 1.9 ps a cycle.
- Pump bench time step: the pump's charges of a fraction of a fC lie far below ngspice's default chgtol (10 fC), so time-step control ignored them and only the step limit bounded the error. At tt and code 0 the net charge a cycle was +0.45 fC with a 40 ps limit, -0.01 fC with 20 ps and -0.17 fC with 5 ps. With chgtol=1e-17 it was -0.15 to -0.17 fC at 20, 40 and 100 ps, so the bench uses chgtol=1e-17 with a 40 ps limit. The correction moved the tt figure from 13.2 to 20.2 ps, so the row that looked met at tt is missed. The model bench's detector run uses the default chgtol and a 40 ps limit.
- Pump bench at slow: the bench stopped at code 15, vmid - 0.2 V, because the 5th rise of dn was not found. That operating point needed source stepping, and the count of dn rises no longer matched the reference edges, since the kit flops' starting state is not fixed. Edges are now found in time windows around each reference edge, and a missing pulse is an error.

- Pump offset against vctrl: the pump steered its current at the cascode sources, so the idle cascode source of each side sagged towards vctrl between pulses and its recharge from the triode source drew a vctrl-dependent charge, and its triode sources let the static up and down currents move by 2.4 and 2.6 uA over vmid plus or minus 0.2 V at slow. The offset read 20.2, 30.9 and 24.2 ps at tt, slow and fast. The cascodes now conduct all the time and transmission gates steer their drains to vctrl or to a dump line that a follower holds at vctrl, and a quarter-size replica with an amplifier sets the up current to the down current at the actual vctrl. The static currents then agree within 0.16% over vmid plus or minus 0.2 V at every corner, and the net charge settles within two cycles of the operating point.
- Replica amplifier gain: with plain PMOS diode loads the replica amplifier had a gain of only about 20, and its output swing of 0.1 V over the trim codes left 2 to 4 mV between its inputs, which through the 50 kohm to the dump line gave 0.7% of mismatch at code 0 at slow. Its loads are now 1/32 copies of the up source and cascode and its tail a copy of the DAC current, so its drains sit at one level at every code, and the mismatch fell to under 0.16%.
- Follower headroom: with a 40 um by 1 um input pair the dump line follower's pair ran at 0.05 V drain to source at vctrl = 0.77 V at slow and its offset grew to 1 mV. A 10 um by 1 um pair raises the gate voltage by about 60 mV, which leaves the tail 0.2 V at the bottom of the range and the pair 0.1 V at the top.
- Steering gate charge: with drain steering the first pump read 28 ps at vmid and up to 111 ps at vmid + 0.2 V (tt, code 0), with about -0.8 to -3 fC a cycle at every code. The edges of up and upb couple charge onto the steering node, and it leaves to vctrl or to the dump line depending on which gate is on, so the 5 ps (rising) and 15 ps (falling) skew between up and upb moved net charge into vctrl. With ideal aligned drive the same pump gave under 0.1 fC. Wider gates made it worse, NMOS-only gates with dummies failed at vmid + 0.2 V, and stronger alignment inverters or a wider transmission gate in the detector's upb path changed it by under 0.3 fC. A pair of gates on a spare node, wired the other way round, moves charge of the opposite sign. At full size it overcompensated by about 2 fC, and at half size the charge part fell to about zero.
- Static pump sweep at fast: the model bench's sweep of the down current (every code, vctrl from vmid - 0.25 V) stopped at code 6 and vmid - 0.25 V, where gmin and source stepping and the transient fallback failed at the bias block's HBT. The dump line follower then sank only 60 uA, so from about code 9 the up current sent to the dump line drove that line to the supply, and the sweep stepped between far-apart states. The follower now runs at 150 uA, the line stays at vctrl in every static test, and the same sweep runs without a stepping failure.
- Switch timing at vmid: the half-size pairs left a timing asymmetry that acts like the up pulse being longer, largest at vmid (-12 ps at tt, -20 ps at slow, -8 ps at fast, alike at codes 0 and 15) and small at vmid plus or minus 0.2 V. For a while the replica's up half was 1.2% wide to centre it, which held tt, slow and fast within 15 ps but left 36.4 ps at slow_cold (code 0 at vmid).
- Cause of that asymmetry: near vmid neither half of a steering gate has much overdrive, and each side conducts through the half whose source is its steering node, the PMOS on the up side (up_y sits 75 mV above vctrl at slow_cold and code 0) and the NMOS on the down side (dn_y 61 mV below). The PMOS halves follow upb and the NMOS halves follow up and dn, and up led upb by 9 ps at the rising edge and 28 ps at the falling edge at slow_cold. So the up side kept sending to vctrl longer than the down side at both edges. On top of that dn_y carries the drain of the 256 um down cascode, about five times the load of up_y, so up_y swung 42 mV in the hand-over where dn_y moved 3 mV, and its PMOS turned on early. Scratch runs at slow_cold (net charge of the fourth cycle at vmid, 0.96 fC at code 0 and 2.37 fC at code 15 as committed): 250 fF on up_y gave 0.09 fC at code 0 but left code 15 at 2.9 fC, and 6 fF on the detector nodes ahead of the up and dn drivers (up now 21 ps late at the rise and 7 ps at the fall) gave 0.35 fC and -1.17 fC.
- Mend: an off NMOS on up_y, w=128u with drain and source both on the node (the drain capacitance of the down cascode), a quarter of it in the replica's up half, an inv_2 as a load on each of the detector's upa and dna, the mirrored pairs cut from half to 0.3 of the steering gates, and the replica back to equal halves. A first pad with its source and gate on vss leaked 74 nA out of up_y at slow (125 C) and read 44.1 ps there, so its channel was removed. With the 1.2% replica kept, tt read 13.8 ps with every point positive. With one inv_1 load and the half-size pairs the offset was 13.47 ps at slow_cold and 11.35 ps at fast_slow_passives (code 0 at vmid + 0.2 V), and more delay helped the first and hurt the second, because the half-size pairs now overcompensated the skew charge. The mend gives 4.91, 6.55 and 4.40 ps at tt, slow and fast and 7.83, 12.74, 7.15 and 5.03 ps at slow_cold, fast_hot, slow_fast_passives and fast_slow_passives. fast_hot moved from 5.41 to 12.74 ps (code 0 at vmid - 0.2 V), the price of the smaller pairs.
- pfd bench operating point: with the final mend the pfd bench's operating point failed at slow_cold under every stepping method, at every offset. A 1 Tohm shunt on every node (.options rshunt) lets source stepping finish, and at fast_slow_passives it changed no figure by more than 0.0001 fC. In one run of an intermediate version at fast_hot the detector's flops started with dn high, so fb 0.9 ns late was read as fb 9.1 ns early (dn 9.5 ns wide). The kit flops' starting state is not fixed, so the bench's up and dn widths at plus or minus 0.9 ns can come from either reading, while phase_ok is low in both.

## Behavioural model

- Model phase offset: the expression was rejected with "Undefined parameter [pi]", because ngspice .param has no pi. Fixed by defining twopi as a parameter.
- Model residual phase error: it sat near 1 ps, drifted, and moved when an unrelated resistor was removed. The PFD latch and edge-detector capacitors hold less charge than ngspice's default chgtol (1e-14 C), so time-step control ignored their edges. Fixed with chgtol=1e-18.
- Model crash on a cycle slip: with a swapped pump, the phase-error pairing raised an error and the model script stopped with a traceback. It now reports the divider frequency, says that the loop did not lock, and exits 1.
- Ring cost in the model bench: every ring point starts from its own operating point, and that operating point takes about 700 Newton iterations of gmin stepping at tt and 1,100 at the slow corner, where the direct Newton step gives NaN in the HBTs' temperature limiting whatever the guess. A nodeset shared by two bands cut it to about 50 iterations at tt but did nothing at slow. At fast the operating point is about 3.4 s of CPU and the transient of a run about 7 to 8 s, so the transient is most of the cost. The bench first ran every band at vmid and vmid + 0.05 V and added vmid plus or minus 0.2 and 0.25 V for the three bands nearest the target, where the logic ends. KLU cut the ring decks' CPU by 8% at fast and 13% at slow with the same frequencies to 1e-7, but with it the operating point of band 31 at slow failed (timestep too small in the bias cell's HBT xqa) in both runs, so the decks keep the default solver. KLU did not help the pump or detector decks either.
- Model bench CPU: the model bench and its C1 fault took about 6,200 s of CPU in CI, over half of it in the 38 ring runs of each run, of which the logic uses five to seven. The bench now runs only the bands that the logic's search visits, one deck for each search step, following both ways where a count lies within 2 of the boundary, and runs the pump at the predicted trim and the codes either side. The ring decks also change their sources with alter, as the ring benches do. At fast with N = 20 a run fell from 193 to 81 s (ring 126 to 28 s, pump 23 to 9 s) on the same machine, with band, trim and lock time unchanged and the bandwidth moved from 1.717 to 1.728 MHz, because the reading of band 31 at vmid moved by 0.07% with the time step of its run.
- Cold start band check: the first run of the check failed on band 0 held from 0 to 3 ns. The d_cosim bridges hold their initial low state until the logic's first evaluation, which reads as band 0 before reset release. The check starts at reset release.
- Ring windows: with windows of one and a half cycles in the ring bench's deck, its own measure of the third zero crossing fell outside the run, ngspice stopped the deck, and the bench failed at tt and fast. At fast, windows of 1.8 cycles against 2.3 moved the first point of bands 20 to 22 by up to 0.09% and the point after the 0.05 V step by up to 0.27% (band 21), and 1.2 cycles found too few crossings in band 21. The model bench keeps the deck's 2.3 cycles.
- Detector gain at fast: the bench stopped because the charge slope of its detector run (95 uA) differed from the pump's 61 uA at trim 8 by over 25%. Two causes added up. The charge came from the third reference cycle after the operating point, which at fast still carried up to 4 fC of the pump's settling (it settles by the fifth to seventh cycle, later at low trim codes). And the kit cells' inner nodes hold a few fC, below the default chgtol of 10 fC, so the time step ignored their edges: between a 5 ps and a 40 ps step limit the pulse widths moved by about 28 ps, the settled slope from 58 to 78 uA and the offset from +2 to -22 ps. The detector run now settles for six cycles, then steps the feedback edge 30 ps either side of the centre and back, checks that the two centre cycles agree within 4 ps and that the charge is straight, and runs at chgtol=1e-16 with a 100 ps limit, which agreed with a 10 ps run at chgtol=1e-17 within 2% in gain and 0.1 ps in offset at tt. The linear loop takes the detector's gain as its pump current. It lies between 1% above (slow) and 21% below (fast, trims 1 and 3) the pump's current, because at fast the up current has not settled by the end of the 300 ps pulses.
- Detector trim: the bench first took the detector at the trim nearest the design gain in measured currents, one code below the logic's choice at fast, so the run was repeated there. The logic rounds to the nominal law (25 uA x 1.097^k) over the gain count's chord, and the bench now predicts the trim the same way.
- Pump sweeps: every dc sweep started with gmin stepping (about 400 iterations), and a nested sweep with the trim code as the outer variable does the same at every code (35 starts in all, about 1.7 s of CPU each at fast). A nodeset from the operating point of one code stopped the operating point of others, because the decoder's nodes differ. A larger itl2 (400), rshunt=1e12, gmin=1e-10, KLU, and a trim code swept in quarter steps with the bits ramped between codes each left the starts in place or cost more, and a transient with the code stepped every 40 ns had not settled to 1% by the end of each step. The current moves by under 0.6% over vmid plus or minus 0.25 V, so the bench keeps one gmin start a code and side on a 0.125 V grid (58 s of CPU at fast against 63 s on the 0.05 V grid).
- Script name: a bench script named model.py in benches/ shadowed the model package for every bench that puts benches/ on its path (the lock bench imports from it), and the first run stopped with a circular import. The script is benches/model_bench.py.

## Counter

- mc delay at the slow corner: with the first TSPC sizing, clk to mc was 205 ps into the prescaler's 10 um hv modulus-switch gate, over the 200 ps aim, because that gate is much larger than a logic input. The mc flip-flop now has twice the stage-two and stage-three devices and a 4u/2u output inverter, giving 178 to 188 ps at slow. The state flip-flops keep the small sizing to hold the clk load near 30 fF.
- Divider bench operating point: with ideal 50 uA iref sources, gmin and source stepping both failed in the prescaler's latches. A .nodeset of one valid latch state fixes it.
- Static ripple counter: the q bits must hold while the gated clock is stopped, for hundreds of ns at 125 C, and TSPC nodes are dynamic. The ripple counter, its synchroniser and the fb flip-flop are therefore static kit flip-flops, and only the 600 MHz state and mc flip-flops are TSPC.
- ngspice .control blocks: .param values are not vectors there, and $&(expression) is not evaluated. Every figure is computed with let first and then echoed.
- Raw files: writing the raw file of the 360 ns divider run gave 740 MB. The block benches print figures and write no raw file.

## Calibration logic and cold start

- Cold start speed: the first cold start deck took about 13 s of CPU for each microsecond of loop. XSPICE cuts trtol to 1 whenever A devices are present, and the detector's edges and a 550 MHz prescaler clock into d_cosim set the time step throughout the calibration. The deck now sets xtrtol=7, holds the detector's inputs low in cal mode (the pump is off then) and counts with an integrator of f/4 whose integer part drives q, so that the time step need not follow each prescaler edge. A cold start to 1 us past lock then took 39 to 44 s of CPU in the logic bench.
- Undersampled prescaler: with a 1 ns step limit the first band-search step counted band 16 slow at tt, N = 22, because a 550 MHz square wave sampled every nanosecond loses edges. The integrator above removes the dependence on the step.
- Large phase nodes: the ring and divider phases, integrated in cycles, reached thousands of volts, and ngspice scales its tolerances with the node's value. The divider phase is now integrated as an error against the reference, so the node stays within a few cycles.
- Detector accuracy: sharper edges (tanh slope 50) with a 1 ns step limit, slower latches (50 ps) or reltol=1e-3 each left the loop 0.5 to 5 ns off at lock or kept it from locking. The deck keeps reltol=1e-4, 20 ps latches and edges with a tanh slope of 10.
- Slow tail after lock: 1 us after lock the behavioural loop was still 34 to 40 ps off at slow and fast, close to the 50 ps that the bench allows, because the zero at a fifth of the crossover leaves a slow tail. The cold start now runs 2 us past lock.
- Runaway vctrl: with the planted wrong-way search the loop never acquired, the behavioural pump drove vctrl far past the rails while the detector slipped cycles, and each cold start took about 230 s of CPU. The pump now fades within 0.15 V of either rail and a run ends when cal_fail rises, which brings such a run to about 100 s and the whole faulty bench to 709 s.
- Logic size: the first trim compared the gain difference with all 17 thresholds at once, and generic synthesis in Yosys gave 4,801 cells, most of them in 17 constant multipliers. One shared product a cycle over 18 cycles gives 1,810 cells, and the sequence grows by 17 cycles to 1,338.
- Writes lost after reset: register writes in the first two cycles after rst_n rose were dropped, because the release passes a two-flop synchroniser. The testbench and the cold start write from the third reference edge, and the logic guide says so.
- Loss-of-lock timing: the testbench first expected lock to fall three cycles after phase_ok dropped. The logic counts 4 sampled cycles without phase_ok, which the testbench now checks from the falling edge of phase_ok.

## Open failures

These were met in the lock bench and are not fixed yet. Each stands in the pending list.

- The whole transistor deck starts from an operating point and not under uic, for the reasons given under "Whole loop", so finding L2 is not closed. A start under uic needs a bias cell that comes up within a few nanoseconds of the supply, or a way to set the devices' internal nodes.
