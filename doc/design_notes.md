# Design notes

Each entry is a design failure met while the blocks and benches were built: what failed and where, the cause, the fix and its figure. Figures come from schematic runs at the corner named, unless an entry says otherwise.

## Whole loop

The blocks were brought up on their own testbenches and then assembled. Between the behavioural loop and the whole transistor deck, the settling run (transistor refbuf, pfd, cp, lpf and bias around the behavioural ring and divider) and the divider bench (cmlbuf, prescaler and counter) were run. A loop with one block at a time swapped in was not run.

- **Operating point of the whole deck.** Gmin and source stepping and the transient fallback failed, because the ring and the CML latches have no unique balanced point. A `.nodeset` on the eight ring outputs at vdd - 0.12 V, with the nodesets inside bias and prescaler, lets it converge, and a 100 ps current kick starts the ring.
- **Cost of the whole deck.** It runs at about 3.3 s of CPU a nanosecond at tt, nearly all in device evaluation, and half of its MOSFETs are the counter's kit flops and the pump's decoder, idle in lock. Settling from a 0.6 ns error would take about 50 minutes, so the lock bench uses two runs.
- **Ring slow in the whole deck.** At tt in band 11 the ring ran at 1.938 GHz against 2.000 GHz in the tuning bench, because the top level added a 4 fF wire on every ring node, and a ten-cycle run drifted by 2 ns. The route estimate is now part of the ring cell (10 fF), and the lock bench measures the ring in place and takes only the gain from the ring bench.
- **Settling run started short.** A 0.6 ns setting gave only 437 ps of initial error, because the reference path adds the refbuf delay. The setting became 0.75 ns, and the bench refuses a start under 0.5 ns.
- **NaN in the bias cell's core HBTs.** The loop's operating point failed at slow and fast, because the self-heating node of the two 50 uA core HBTs diverged during gmin stepping. Self-heating is off in those two devices, the bias cell's nodeset holds all four core nodes with a guess that follows vdd, and the decks use noopiter, so the operating point converges at tt, slow and fast for N = 20 and 24. KLU gave NaN at fast and is not used.
- **First correction read in the pump's kick.** The first transistor run reported a wrong-sign first correction, because vctrl was read 5 ns after the reference edge, where the pump's kick of about 4 mV after every reset swamped the 18 ps error. The bench compares vctrl just before the first and the second reference edges. The kick feeds the reference spur, which is not measured yet.
- **Start under uic.** Two starts under uic from the settled state, with the supplies ramped in 20 ns, lost the state they were given. The nodesets inside bias and prescaler act as initial values at full-supply levels while vdd is still zero, and a cap_cmim plate left at zero empties vctrl through its 55 mohm. The PSP and VBIC internal nodes start at zero and ignore `.ic`, so even with every plate set, at tt vctrl fell from 0.594 to 0.446 V in 4 ns and the ring's bias line from 1.05 to 0.49 V. The bias core then comes up from its trickle, and at slow the bias line was within 1% only after about 350 ns, a power-up of 1,375 s of CPU, more than a lock point. The deck therefore starts from an operating point with the lock state held (see the node shunt below). A guess of every node from the blocks' operating points made Newton diverge and is not used.
- **Settling run too short.** Cutting the run from 1.6 to 0.5 us (674 to 202 s of CPU at tt) raised the reading at fast with N = 20 from 41.5 to 73.4 ps. The zero at a fifth of the crossover leaves a tail that passes the settled error by about 14% of the starting error and decays over about 0.6 us. The run now starts 0.3 ns off at the source and lasts 1 us, where the model leaves about 6 ps.
- **Pump's cascode sources at their idle level.** The first correction on transistors had the wrong sign at tt, because dn_y and up_y started at vctrl (0.590 and 0.592 V) instead of 0.28 and 0.89 V as before a pulse in lock, so the first dn pulse only pulled dn_y down. The settling run now gives vctrl, vc1, dn_y and up_y 8 ns before a pulse, and the operating point holds them by `.ic`. The first correction then moved vctrl by -3.7 mV and the step error fell from 18.0 to 11.5%.
- **Settling error at fast with N = 20.** The settling run read 58.6 ps on the source-steered pump, 33.4 ps on the drain-steered one and 44.6 ps with the ring runs on the transistor run's step limit, against at most 4.4 ps in the pump bench. Probes found three parts. The model's 70 ps edge straight on fb was read about 10 ps late. The pump's output spikes (-84 and +150 uA for about 100 ps at each pulse edge) move vctrl by about 1.8 mV across C2 within the pulse, worth about 30 ps, which the pump bench cannot see because it holds vctrl. The rest is the loop's slow tail near R1 x C1 (470 ns). The settling run now drives fb through the counter's kit buffer (sg13g2_buf_2) with the top level's 15 fF wires, and reads 40.7 ps at this point, still moving. The spikes are open (see below).
- **chgtol in the settling run.** The run took 0.79 s of CPU a nanosecond at tt with chgtol=1e-18, taken over from the behavioural loop. The transistor detector does not need it, and without it the run takes 0.31 to 0.41 s a nanosecond, with errors moved by at most 5.7 ps over 300 ns.
- **Dummy load dropped.** The stage-3 buffer's dummy load was placed in the prescaler's file, which the sign-off netlist leaves out, so the deck failed on an unknown subcircuit. The dummy now lives in the top level.
- **Trim range against the revised ring.** The cold start ended in cal_fail at tt with N = 20 and at fast, because K_vco of 780 to 1260 MHz/V called for 13 to 22 uA at the first filter's 886 uA MHz/V, below the lowest code. The filter was scaled by 1.98 (R1 5.06 kohm, C1 116.6 pF, C2 4.87 pF) for 1754 uA MHz/V, a constant in `model/loop.py` that the logic, benches and tests share, and the model bench at tt with N = 20 then chose trim 5 and gave 1.97 MHz, 64.8 degrees and lock in 13.4 us.
- **Codes at their ends.** The model bench chose band 31 with trim 1 at fast with N = 20 and trim 14 of 15 at slow with N = 24, because the trim's 4:1 range had to cover a 3.5:1 spread of K_vco and the band map reached 2.0 GHz at fast only in its last band. A hand estimate put cal_fail at slow within 8 to 16 fF more on each ring node after extraction. The pump trim now has five bits (codes 0 to 20 at 15 uA x 1.097^k, codes above 20 saturate), the filter is designed for 1330 uA MHz/V, the bands are re-centred, and the rows band_margin and trim_margin hold each chosen code two or more from either end.
- **Logic in the lock bench's deck.** The deck holds the top level with the logic in d_cosim and writes BAND, TRIM and CTRL in manual mode. The Verilator model starts with every flop at zero and reset acts only at the first reference edge, so the operating point sees band 0, trim 0 and the pump off, and the pump's bias needs about 50 ns to recover from being off for 2 ns (vctrl moved 6 mV at tt). Bench conductances therefore hold the filter, the pump's bias and cascodes, its reference and the ring's bias line until 1 ns after the detector is cleared, and the configuration edges come 1 ns apart.
- **Holds released with the pump off.** The holds were first let go 1 ns after the first divider edge, which at tt with N = 24 came at 3.28 ns, between the configuration edges, and the ring then ran 2.5% slow. The release now waits for the detector's up flop to fall after the last configuration edge, and the bench checks that the detector is idle and en high at that moment.
- **Operating point at slow.** The whole deck's operating point failed at slow with N = 24 with NaN in the HBTs' temperature limiting, with or without `.ic`, holds, noopiter or the kick. A 1 Tohm shunt from every node to ground (rshunt=1e12) lets dynamic gmin stepping finish (56 s of CPU there) and draws under 1 pA from vctrl. Slow with N = 20 then needed 100 Gohm, so the bench tries 1 Tohm, 100 Gohm and 10 Gohm and logs the one used.
- **Band bit 4 released slowly.** At slow with N = 24 (band 7) the ring ran at 1.70 GHz while the lock state was held and 2.29 GHz after the release, against 2.42 GHz. Writing band 7 over the reset band 16 lets bit 4 fall through the level shifter's weak pull-up (0.3 by 5 um), which took 8.5 ns, so its slices took charge from the ring's bias filter after the release. A sixth reference edge 15 ns after the writes then delayed the release until the shifter had switched, and the ring held 2.394 GHz. The bench now keeps the holds on for 10 ns after the last write instead, with the sixth edge 3 ns after it. A manual band write below 16 at slow therefore settles about 10 ns later than one above.
- **Lock bench CPU.** The six lock points took 755 to 1,414 s of CPU each, most of it in the transistor run. ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, so the whole deck (logic in d_cosim) and the ring decks (none) integrated the ring differently. The transistor deck now sets xtrtol=7 and both decks take 40 steps a ring cycle, which brought tt with N = 24 from 799 to 681 s and slow with N = 24 from 776 to 660 s with phase_error_ps within 0.4 ps and step_error_pct within 0.4% (lock bench reruns before and after on the same machine). 32 steps a cycle raised the settling reading at fast with N = 20 to 50.6 ps and was dropped. On the present ring the clean-clone CI run's transistor run at tt with N = 20 then stopped on a time step too small at 62 ns at 40 steps a cycle, and reruns of its deck stopped at 14 ns with a 100 Gohm shunt, at 42 ps with 10 Gohm and at 28 ns without xtrtol, while 50 steps a cycle and reltol=2e-4 each ran through. The bench is back at 50 steps a cycle, with xtrtol=7 kept. A settling run started on the loop's fastest mode and cut to 0.5 us read 10 to 15 ps lower than the 1 us run, near the value of 3 us runs, but a start at 0.88 of that state sat near -41 ps for 0.6 us, so the reading depends on the path and the 1 us run from a plain start stays.
- **Early time-step stop at fast.** With N = 20 at fast the transistor run stopped 26 ps in with "Timestep too small" on a prescaler HBT at the 1 Tohm shunt. The same deck runs through at 100 Gohm, so the bench now steps the shunt on such an early stop as it does on a failed operating point.
- **Configuration edge lost in reset.** In a clean-clone CI run at slow with N = 20 a divider edge at 4.02 ns, just before the fourth configuration edge, left the detector in its 0.6 ns reset when the fifth edge came, so that edge was lost and the run stopped on a failed measure. The sixth edge now comes at every point, so the last edge always finds the detector out of reset.
- **Step edge after the prescaler change.** At slow with N = 24 the bench stopped with "measure step_edge out of interval", because with the prescaler's clock offset at 90 mV a divider edge fell inside the 6 ns wait after the release. Skipping that edge gave wrong_sign 1 and a 29% step error. The step is now placed at the first divider edge after the release.
- **Ring frequency in place.** The transistor run took the ring's frequency in the 8 ns before the first divider edge, while the ring still settled from its kick (2.0414 GHz at fast with N = 20), which gave a 171.6% step error. It is now taken over the two cycles after that edge, less K_vco times the loop's own change of vctrl, which gave 2.0112 and 2.0111 GHz in two windows.
- **Ring fast in the whole deck at fast.** At fast with N = 20 the ring ran 0.51% fast in place, and the transistor run's error was still 525 ps after twenty cycles. Under trap the ring speeds up with the time step (2.0113, 2.0001 and 1.9966 GHz at 10, 5 and 1.25 ps), and the ring runs behind the settling run capped it at 5 ps against the transistor run's 10 ps. The ring runs now take the transistor run's cap, so both decks carry the same error (about +0.75%), and the bench reads phases only. The point then halved its error in 8 cycles with a 4.5% step error, and the six points took 4,630 s of CPU against 6,010 s.

## Ring and vtoi

- **Kit MOS widths.** The first ring bias sized w per finger and put 1.5 V on the reference diode, because the kit's w is the total width across ng. Widths were rescaled.
- **Emitter load.** hv tail slices at 4 um a unit put tens of fF on the latch emitters and cut the band range to 1.68 instead of about 1.9. Halving the unit width gave 1.82.
- **Floating bench source.** An unused current source left floating made ngspice 45 segfault in transient. The tuning bench has no stand-in sources.
- **Operating point with buffers.** Gmin and source stepping failed once cmlbuf was in the deck. A `.nodeset` on the eight ring outputs at vdd - 0.12 V fixes it.
- **Ring kick.** A transient under uic from zero failed at the HBTs, and `.ic` sent the bias cell to NaN. The ring is kicked with a 100 ps current pulse.
- **Top of the range at slow.** The slow corner's top (2.506 GHz) missed 2.52 GHz with the bias cell, though it passed with an ideal 100 uA, because iref falls at 125 C. The range was re-centred with the load capacitance and the latch-slice weight.
- **Band-slice steering.** Taking current from the switching pair as latch slices turn on (half weight) evened the swing but spread the band steps from 3.5% to 8.1% and cut the top overlap to 19%. The slices went back on the latch alone, so the swing rose with the band code (0.18 V in band 0 at slow, 0.47 V in band 15 at tt). The present slices steer between the pairs at a constant stage current (design review, finding L4).
- **Mirror ratio.** It crept to 1:4.3 when the latch slices grew. The master went from 9 to 10 units.
- **Slow switches.** The 2 um precharge switch and 1 um band switches settled the bias line and slice gates in tens of ns at their 1.1 V gate level. They are now 20 um and 10 um.
- **Band change with precharge low.** Switching band 0 to band 8 left the ring 4.9% slow at 60 ns and 0.6% at 360 ns, because a slice takes charge from the filtered bias line (about 170 ns). With precharge high it settles within 0.1% in 20 ns, so the sequencer holds precharge through search, choose and gain.
- **Tuning points read while settling.** The +-0.25 V points are reached by a 0.05 V step and read 0.4 ns later, while the fine currents settle with about 1.2 ns, so they lie up to 1.7% nearer vmid (band 31 at vmid - 0.25 V at tt: 1.418 against 1.398 GHz). An operating point for every point gave the settled value within 0.1% for 372 s of CPU at tt against 283 s, so the bench keeps the step, which errs towards a smaller range and overlap.
- **Drift curve read while settling.** The drift bench at slow read 0.213 V (band 8, calibrated at -40 C, run at 125 C and 1.71 V), over the 0.2 V row, because its vmid + 0.2 V point was reached by a step. Every curve point now starts from its own operating point, and the same case reads 0.171 V.
- **Ring bench CPU.** A ring deck (about 1,900 equations) costs about 13 ms a time point and 0.9 s for its operating point, which always needs dynamic gmin stepping, and a reset between runs 0.5 s more. The runs change their sources with alter in one parse. Classic gmin stepping hung at slow process and -40 C, a gmin factor of 100 took more iterations, and KLU saved 2%, so none is used.
- **Swing at slow_cold.** Band 0 swung 0.297 V at slow_cold, under the 0.3 V row, because a stage with little latch current switches only 86% of I x R, and the tails, at 0.64 to 0.71 V with VBE near 1 V, carry less current there. The upper switching-pair slice halves now have 9 and 18 fingers against 8 and 16 on the latch side (about 3% more current in bands 0 to 7), and band 0 reads 0.306 V with the largest swing still 0.395 V at fast. The steps at bands 7/8, 15/16 and 23/24 at slow_cold grow to 2.74, 3.70 and 4.78%, and the smallest overlap at slow falls from 76.1 to 69.7%. The vtoi tail's headroom at low vctrl is open.
- **Ring bias and fine-path noise.** A hand estimate at slow put about 6 ps of jitter on the ring's bias filter and fine path. The bias noise estimate (`benches/bias_noise.py`, run by hand on the sensitivity bench and model bench runs at slow) confirmed it on the former design: the filter's pole (1.4 pF, near 0.65 MHz) lay inside the loop band, and the 1:4 PMOS turn-around multiplied the vtoi's noise. The filter now has 19.5 pF (pole near 80 kHz). The vtoi is a PMOS pair on vdd whose drains feed the ring's fine diodes, mirrored 3:1 into each stage, with rppd degeneration, 2 um reference and tail mirrors and a 1 us filter on the tail gates, which holds the bias block's noise off both fine lines. The table gives the estimate, from the schematic, of rms jitter from 10 kHz to 50 MHz through the fitted loop's high-pass; the stages' own fine devices and the cascode bias are not in it.

| Source, slow | Before, N = 20 / 24 | After, N = 20 / 24 |
|---|---|---|
| bias line (vb) | 1.94 / 2.76 ps | 0.44 / 0.61 ps |
| fine lines | 4.00 / 3.87 ps | 0.87 / 0.75 ps |
| both | 4.44 / 4.75 ps | 0.98 / 0.97 ps |

- **Fine path headroom and settling.** With the pair's drains on the NMOS diodes, each diode must sit below vctrl plus the PMOS threshold, which at vmid - 0.25 V holds only with wide diodes. At 2 um length they loaded each fine line with about 4 pF, the fine current settled in about 2.5 ns at slow, and the model bench at slow stopped on "band 4 does not rise with vctrl", because its stepped points read no change. A 600 um pair also coupled a vctrl step into fine_latch through its overlap faster than the line settled, so the first response ran the wrong way. The ring's fine mirror is now 1 um long and settles in about 1 ns, the pair is 300 um, and the mirror's degeneration drop is about 25 mV. Below vmid - 0.2 V the pair's vctrl side still nears triode at the hot corners, where the fine gain falls to about three quarters.
- **Fine devices on the emitters.** Fine devices of 80 by 2 um put their drain capacitance on the stage emitters, and at fast band 31 ran at 2.29 instead of 1.77 GHz (hand run at vmid, schematic), which lifted the lowest frequency at fast above 2.0 GHz. Each fine device now sits under a 16 um cascode, whose gate bias vcas is a drop below vdd from one master finger's current.
- **Supply step and the slow bias filter.** With 19.5 pF on vb the supply bench at fast read a 0.31% ring shift 50 ns after the 5% vdd step and a 394.6 ps peak error, over its 250 ps row. The small filter had let a vdd step reach vb within nanoseconds through the band switches' wells, and the lower tail current then offset the ring's own rise in frequency; the large filter holds vb for microseconds. A weak PMOS from vdd into vcas now makes vcas follow about 1.15 times a vdd step at fast, where the cascodes' capacitance on the emitters offsets that rise. The supply bench (schematic) reads 123.3 ps for the vdd step and 152.0 ps for the vdd_cmos step at fast (143.6 and 16.2 ps before), and 109.1 ps at slow. The rise of the vdd_cmos figure is not explained yet.
- **Band map.** The model bench chose band 31 at fast with N = 20 (band margin 0) and band 8 at slow with N = 24. The band steps are about 3.7% near band 30 and 1.8% near band 6, so a larger load moved the slow corner two codes for every code it moved the fast one. Five fingers of the fixed tail now feed the latch pair, which moves every band by whole codes, and the loads are 90 fF (94 fF before). The model bench (schematic) now chooses band 28 with trim 3 at fast and band 28 with trim 8 at fast_hot with N = 20, and band 5 with trim 16 at slow and band 7 with trim 9 at slow_cold with N = 24. The shift raised K_vco at the lock points by 4 to 10% for the same fine current, so the vtoi's gain was set for K_vco: it is 1308 and 462 MHz/V at fast with N = 20 and slow with N = 24 (1306 and 443 before), while the fine gain a stage over vmid +- 0.2 V (122 to 198 uA/V) is 7, 4 and 10% under its former value at tt, slow and fast.
- **Drift margin.** On the quiet fine path the drift bench (schematic) reads 0.149, 0.1945 and 0.131 V at tt, slow and fast, against 0.108, 0.168 and 0.086 V on the former fine path, so the slow corner holds the 0.2 V row by 5 mV. The fine gain a stage at slow is 4% lower, which accounts for only part of it, and the rest is not traced. The extraction will lower K_vco at slow, so this row is the ring's tightest going into the layout.
- **Jitter budget.** The jitter bench failed three times on its way. Kicks of 1.5 and 3 fC agreed within only 4.2% of the peak, because a kick on the ISF's steep flank moves its own sampling point, so the kicks are now 1 and 2 fC (2.7 to 2.8%). Kicks ordered in pairs of opposite phases left neighbouring phases 7 degrees apart instead of 18, as the period drifted and the shifts added up, so the phases now rise in order. At slow with N = 20 the operating point of one frozen point put the bias cell's core HBT at NaN, so the frozen decks set each point afresh and take the bias cell's output currents from the ISF run. The budget (schematic, estimate, slow, jitter bench runs of the bench guide) is below. The band switches' channel noise reaches the slice gate lines without passing the 19.5 pF on vb, and at N = 20 it is the largest close-in source.

| Source, slow | N = 20 | N = 24 |
|---|---|---|
| ring devices, white (ISF rms) | 4.78 ps | 4.15 ps |
| ring devices, flicker (ISF mean, pairs and buffers a bound) | 0.60 ps | 0.54 ps |
| stage tails and stage fine devices, flicker | 1.03 ps | 0.68 ps |
| bias line vb (filter, master, bias cell) | 0.71 ps | 0.72 ps |
| band switches | 1.08 ps | 0.62 ps |
| fine path (fine mirrors and vtoi) | 0.85 ps | 0.68 ps |
| vcas | 0.08 ps | 0.04 ps |
| detector, pump and R1 | 1.03 ps | 0.84 ps |
| reference | 0.005 ps | 0.005 ps |
| all | 5.27 ps | 4.48 ps |

- **Quadrature under HBT mismatch.** The quadrature bench read 5.80 ps at N = 20 and 5.26 ps at N = 24 at tt over 10 samples (under 0.05 ps with no mismatch), on the schematic. The kit draws one emitter-area factor of 10% sigma for each npn13G2 instance whatever its Nx, so only separate units average. HBT mismatch kept in one group at a time gave an rms worst error of 1.99 ps from the ring's switching pairs, 1.57 ps from its latch pairs and 1.75 ps from the buffers' input pairs, and the rppd loads gave 1.18 ps alone. Three attempts are recorded:
  1. Two units for each ring and buffer device, stage MIM loads cut from 90 to 68 fF: 0.95 to 4.02 ps at N = 20 and 0.55 to 2.95 ps at N = 24. Four units: 1.42 to 4.70 ps, with the slow bands moved 3 to 6%.
  2. Loads of four times the area (0.56 ps rms alone) with two units a device in the ring and the buffers: in the drift bench at slow (schematic with the drawn cell's wiring estimated) a band fell 4.7% from -40 to 125 C, against 2.3% with one HBT a device, and the drift row read 0.30 V against 0.2 V. The units' junction and diffusion capacitance, which grows when hot, then holds most of the node capacitance. The ring therefore keeps one HBT a device.
  3. Loads of four times the area, two units in each buffer input device and one HBT a device in the ring: 0.98 to 4.31 ps at N = 20 and 0.55 to 4.10 ps at N = 24 (3 of 20 samples over 3 ps), schematic with the drawn cell's wiring estimated, tt.
  The ring's own pairs are then the limit. Halving their part needs four units a device, which the drift row does not allow with this stage, so the row is out of reach for this ring and stays open with its best figure.
- **Slowest band in the lock bench.** On the extraction the lock bench's ring run of band 31 at slow read two crossings after its 1.5 ns skip in 4 ns, because that band runs near 1.02 GHz, and the bench stopped at slow with N = 20 and 24. The lower half of the bands now runs for 6 ns, and the slow points read 29.7 and 26.7 ps.
- **Drift on the drawn ring.** On the first drawing the drift bench read 0.45 V at slow, from the wiring on the stage emitter nodes (Ring layout, Long emitter lines). Copies of that extracted netlist with groups of capacitors removed showed that the emitter wiring made a band run 12% fast at -40 C and 7% fast at 125 C, and that a quarter of it would give a fall of 2.9% instead of 6.0%. Besides the shorter emitter lines, the ring's bias share now leans further to PTAT (34 to 12 fingers, was 24 to 20). On the schematic with the drawn cell's wiring estimated this took the drift bench at slow from 0.217 to 0.144 V, with the smallest swing at ss, -40 C and 1.71 V at 0.305 V (crossing bench tuning_ends). On the redrawn ring's extraction the drift bench reads 0.178 V at slow (`signoff sim signoff/smira.toml drift --corner slow`). The K_vco at slow fell with the PTAT share (352 to 475 MHz/V over the bands on the extraction), so the pump trims higher there.

## Ring layout

The ring cell is drawn by `layout/ring.py` (`make layout`) into `build/gds/ring.gds`, and `doc/layout.png` shows it. It is 232.3 by 179.3 um, and sign-off gives ring.area_um2 = 41,661 um². The width is the 19.5 pF filter's, four 57 um MIMs side by side over the bias circuits.

Each stage is one cell, its core (HBT quad, loads and load capacitors) with its tail drawn over the core's top edge, and the block below the bias section holds four of them two by two: stage 0 top left, 1 top right, 2 bottom right and 3 bottom left. The bottom two are turned half round, so every tail lies on the block's outer edge and all four stages are the same drawing. In each core the p half mirrors the n half about the core's axis, the two units of each column share their substrate ring on the axis, and each load has a dummy of its own size beside it. The load capacitors lie over the loads; the script reads their size from the xcp line of the ring schematic and leaves room for 7.7 um.

The emitter columns leave the core's top edge straight into the tail. There the slices and fixed tails stand in pairs of rows whose drains meet on a Metal1 comb between the rows: two pairs for em, then the row of xcm, xmf and xrsf, the pair for el, and the row of xcl, xmlf and xrslf. Every tail device is a multi-finger nmosHV PCell with shared source and drain diffusion, the fixed tail as two of 18 fingers. The gate straps are poly, contacted at one end, so the sources cross them to substrate strips shared by neighbouring pairs and neither em nor el runs a rail over the channels.

A core takes inn on the lane above its axis and inp below it, so the hops 0-1 and 2-3 across the central gap and the turn 1-2 round the right end cross their lanes, and the crossed feedback 3-0 round the left end is nested. Lanes run along x on Metal4 and along y on Metal3, and in a crossed hop one lane takes the middle track, so both are equally long. Every ring node leaves by a stub to a pin on the bottom edge, and the short ones meander below the bottom tails, so that all eight lanes run 88.08 um from core edge to pin.

The bias lines run along x over each tail's strips to both of its ends, and two bundles beside the block take them up to the bias bus. They cross the emitter lines only inside the tails, at right angles, and cross the stubs of o1 and o3 where they enter the bottom tails. vdd reaches each load column on TopMetal2.

Extracted wiring capacitance, the sum of every capacitor on the net in `build/extracted/ring.spice` from `signoff extract signoff/ring.toml ring`:

| Node | o0p | o0n | o1p | o1n | o2p | o2n | o3p | o3n |
|---|---|---|---|---|---|---|---|---|
| Capacitance (fF) | 13.48 | 13.52 | 14.01 | 13.84 | 13.43 | 13.25 | 13.95 | 13.90 |
| of which to its partner (fF) | 1.88 | 1.88 | 1.98 | 1.98 | 1.55 | 1.55 | 1.98 | 1.98 |

The spread is 0.76 fF. The layout gives no capacitance on the route from the pins to the buffers; the ring bench adds 10 fF on each pin for it.

| Stage | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| em (fF) | 14.70 | 14.70 | 14.70 | 14.70 |
| el (fF) | 11.73 | 11.74 | 11.74 | 11.74 |
| em to el (fF) | 0.21 | 0.21 | 0.21 | 0.21 |

Of em's 14.7 fF, 2.4 fF lie in the core (the units' emitter pads and the Metal2 column), 9.7 fF in the 70 fingers of slices and fixed tail (their drain metal and the combs, 0.14 fF a finger, about half of it from the PCell's drain stripes to their gates), and 2.6 fF in the spine up to the combs and xcm. el's 11.7 fF splits the same way, 2.5 fF in the core and 9.2 fF in the tail. The fingers set this floor, so em stays well above 6 fF as long as the slices keep the master's 0.75 um fingers.

The tails take their ground from the master's source strip through four separate TopMetal1 straps, each 182.1 um long and 1.64 um wide, down the sides of the block to a TopMetal1 bar over each tail; the upper tails' straps run down beside the lower ones and back up, so all four are as long. The script adds sheet resistance times squares, the cut arrays at both ends and the tail's two vss columns: 5.12 ohm to every tail, about 5 mV at 1 mA, the same for every stage.

Top of the range, band 0 at vmid + 0.25 V, from the ring bench in `signoff run signoff/ring.toml` (extraction, with Magic's netlist and with the merged one that sign-off simulates, see below) and from the same bench on the schematic (`signoff sim signoff/ring.toml ring --schematic`); both have the 10 fF route on every pin:

| Ring | tt | slow | fast |
|---|---|---|---|
| extraction, fingers merged, as signed off (GHz) | 3.192 | 2.578 | 3.950 |
| extraction, Magic's fingers (GHz) | 3.216 | 2.596 | 3.983 |
| schematic (GHz) | 3.545 | 2.837 | 4.417 |
| bench CPU, extraction (s) | 19.9 | 23.0 | 28.9 |

- **Ring nodes too heavy.** The first drawn block put 14.3 to 14.7 fF on each ring node, 4.5 to 4.9 fF of it between p and n, and a hand run of the ring bench on the extracted cores and lanes with the schematic's tails read 2.427 GHz at slow, too close to the 2.4 GHz row. The p and n lanes ran 0.6 um from the axis, the two loads' inner heads faced each other 0.36 um apart, and the emitter columns ran beside the base lines. The lanes were moved 2 um from the axis and later to the collector strips, 4.01 um from it, and the loads' inner heads sit under the lanes.
- **Stubs beside the tails.** With the tails on the block's outer edges the central stubs first passed 0.4 um from the bottom tails' vss columns and o2 carried 2 fF more than the other nodes. The tails now overhang their cores equally on both sides and the central gap is 21 um, which keeps every stub 2.4 um or more from a vss column.
- **Long emitter lines.** The first drawing put the tails beside the ring block, with emitter lines of 56.5 to 70.3 um for em and 32.4 to 42.6 um for el and a rail over every row of fingers. em carried 28.2 to 31.5 fF of wiring and el 21.9 to 24.0 fF, and at slow in band 7 at vmid the extracted ring fell 6.0% from -40 to 125 C against 2.7% on the schematic, so the drift row missed (0.45 V against 0.2 V). Emitter capacitance peaks the pair's switching, and that peaking depends strongly on temperature. Each tail now sits on its own core with the emitter columns running straight into it, and the fingers' drains meet on combs between rows, which brings em to 14.7 fF and el to 11.7 fF. Hand runs of that case with the present bias give a fall of 3.1% for the first drawing, 1.4% for this one and 0.7% for the schematic.

## Open failures

These were met in the lock bench and are not fixed yet. Each stands in `signoff/pending`.

- **Start from a known state.** The whole transistor deck starts from an operating point and not under uic (see "Start under uic"), so the start from a known state is not met. It needs a bias cell that comes up within a few nanoseconds of the supply, or a way to set the devices' internal nodes.
- **Pump in the loop.** The couplers on vctrl (see "Reference buffer, detector and pump") bring the pump bench's free-vctrl offset to 2.85 ps or less, but a 3 us copy of the settling run at fast with N = 20 still settles at -10.3 ps, against -0.7 ps from the pump bench at that code. The rest is not traced.
- **Model against transistors at fast.** With the drawn ring's extraction in the lock bench, the ring bias's larger PTAT share and the vtoi's 1.04 kohm degeneration, the transistor run's step response differs from the model's by 26.3% at fast with N = 20 and 19.2% with N = 24, against 20% (6.2% before), while tt and slow read 7.0 to 8.8% (clean-clone CI run of commit 5d2b043). The fast lock points sit at K_vco 1479 MHz/V with pump trim 2. The cause is not traced.
