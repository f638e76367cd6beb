# Detector, pump and mid reference

The detector (`circuits/pfd.spice`) is a tri-state PFD of two kit flip-flops whose reset comes from a NAND of their outputs through one buffer cell (about 60 ps). The flop's reset path and the buffer keep both pulses on for the reset overlap (307 to 599 ps over the corners with this pump), long enough to turn the pump fully on. Without the buffer the loop stalled 60 to 115 ps off lock at tt. Complementary outputs (up, upb, dn, dnb) are aligned by an always-on transmission gate and weak cross-coupled inverters, and an inv_2 that loads the node ahead of each up and dn driver delays up and dn, so that they cross upb and dnb near the same moment. At the start of a pulse Q_N of the kit flop falls well before Q rises, and upb and dnb crossed half supply 27 ps before up and dn at slow. The NMOS of each always-on gate is therefore twice minimum length, which delays the fall of upb and dnb more than their rise and brings that early crossing to 18 ps.

The pump (`circuits/cp.spice`) has triode sources and cascodes that carry their current all the time. Transmission gates steer each cascode's current at its drain, either to vctrl or to a dump line, so the cascode sources never move between pulses. A two-stage follower holds the dump line at vctrl. The idle up and down currents cancel on that line, so the follower carries a net current only while one side pulses, and its output device runs at the current density of its first-stage load, which leaves it no built-in offset.

The down output is a copy of the DAC current. The up output is matched to it by a quarter-size replica of both outputs, whose switches are closed and whose up and down halves meet at a node tied to the dump line through 50 kohm. An amplifier moves the gate of the up sources until that node sits at the dump line, so up and down carry the same current at the actual vctrl. The amplifier's loads are 1/32 copies of the up source and its cascode, and its tail is a copy of the DAC current, so its two drains sit at one level at every code and corner. Both halves of the replica are exact quarters, and its up half carries a quarter of the pad on up_y described below, so the pad's junction leakage is matched as well.

The edges of up and upb couple charge onto the steering node of each side, and that charge leaves to vctrl or to the dump line depending on which gate is on at that moment. A skew between up and upb therefore moves net charge into vctrl. Each side has a pair of gates of 0.3 times the size of its steering gates on a spare node, wired the other way round, which moves charge of the opposite sign.

The PMOS half of each steering gate is twice as wide as its NMOS half, so the falling upb and dnb outweigh the rising up and dn, and the gates at vctrl draw about 5 fC from it at the start of each pulse and return it at the end. With vctrl held by a source that charge cancels. On the filter it holds vctrl about 2 mV low for the length of the pulse. up_y and dn_y, which sit near the dump line between pulses, follow vctrl down while they are steered to it, and the charge of that step moves from the dump line into vctrl in every cycle. Each side therefore has a 2 um PMOS with its drain and source on vctrl and its gate on up or dn, which couples the same charge the other way.

Near vmid neither half of a steering gate has much overdrive at 1.14 V, and each side conducts through the half whose source is its steering node. On the up side that is the PMOS, because up_y sits above vctrl, and on the down side the NMOS. The PMOS halves switch with upb and the NMOS halves with up and dn, so when up switches before upb, the two sides hand over at different moments, which acts like a longer up pulse. The hand-over also depends on how fast the steering node moves, and dn_y carries the drain of the wide down cascode. up_y therefore carries an off NMOS of the same drain size (drain and source on the node, so its channel never leaks), and the detector delays up and dn to meet their complements.

vmid, the reference of vtoi, is the mid-supply divider filtered by 1.4 Mohm of rppd and 19.5 pF of cap_cmim (about 27 us, 22 us at bcs). A step on vdd_cmos therefore reaches vtoi as a slow ramp. While force_en is high, vmid is tied to the mid tap of the force ladder, so it settles within the precharge and every forced level comes from the same ladder.

## Lock window

phase_ok is low in any reference cycle in which one input edge arrives more than the lock window after the other. Each flop samples one input two delay cells after the other input's edge, so the window applies to the phase difference alone and never to the reset overlap. Note that phase_ok changes once per cycle, about one window after the reference edge.

## Pump and detector bench

`benches/pump.py` (bench `pump`, row `offset`) drives refbuf, pfd and cp on transistors from two 50 ohm sources, with the bias block, the filter and the top level's wire loads. A source in series with the pump's output meters its charge. Each run starts from the idle operating point and runs three reference cycles at zero offset. The pump's nodes start at their pulsed levels, so the third cycle is measured, and the bench fails when its net charge differs from the second by more than 1.5 ps of offset. At vmid one more cycle follows with fb 40 ps late, to take the pump's gain, which lay within about 2% of the gain from a second late cycle at every corner. The net charge of a cycle is integrated by the trapezoid rule from the written time points of the source current, from 3 ns before a reference edge to 3 ns before the next. The runs use chgtol=1e-17 and a 40 ps step limit, because the charges of interest lie far below ngspice's default chgtol of 10 fC. With the default chgtol and a 20 ps limit the net charge at tt and code 0 was 0.16 fC (7 ps) off a run with a 5 ps limit, and with chgtol=1e-17 it lay within 0.02 fC of it at 20, 40 and 100 ps. The static offset is the fb-minus-ref delay at the detector inputs at which that charge is zero. A pump whose net charge falls as fb lags has no stable lock point, and the bench then prints half a period.

Each of the trim codes 0 and 20 is run in two ways:

| Run | Held by the source | Offsets | Figure |
|---|---|---|---|
| Held | vctrl, at vmid and vmid plus or minus 0.2 V | three, one a level | `offset_abs_ps`, the largest magnitude |
| Free | vc1, at vmid, with vctrl on C2 behind R1 | one | `offset_loop_ps`, the larger magnitude, with its CPU time as `offset_loop_cpu_s` |

The free run is the loop's case. C1 is 24 times C2, so vc1 hardly moves within a cycle, while vctrl moves with the pump's own charge during each pulse. A held source hides any charge that depends on that movement. At fast and code 3, before the couplers on vctrl, the free run gave -24.6 ps and the held run 1.0 ps, and the settling run of the lock bench settled 20 to 26 ps off at that corner and code.

The bench also prints the reset overlap (largest), the lock window (smallest) and phase_ok over the last two measured cycles (lowest), all from the held runs.

The planted fault `tests/faults/pump_swapped.patch` swaps up and dn at the pump's ports. In a patched copy of an earlier version (held runs only, codes 0 and 15) the bench printed 5000 ps at tt (pump gain -29.0 uA at code 0 and -113.8 uA at code 15, 114 s of CPU), where the clean design gave 4.91 ps.

Run it with:

```
signoff sim signoff/smira.toml pump --corner tt
```

## Supply step bench

`benches/supply.py` (bench `supply`, rows `supply_step_error` and `supply_step_lol`) finds the band whose frequency at vmid lies nearest N x 100 MHz (N = 22) by a binary search, and the gain there over vmid +- 0.05 V, on the tuning bench's deck (ring, vtoi, bias and loaded buffers, each point from its own operating point). It then places vctrl for N x 100 MHz on the ring with its vtoi, bias, pump, filter and loaded buffers and steps vdd and, in a second run, vdd_cmos by 5% of nominal in 10 ns, towards nominal at the slow and fast corners. The pump is enabled and idle, so vctrl floats on the filter as it does between pulses. The ring's frequency shift is averaged over 2 ns windows until 32 ns after the ramp ends and then held at its mean over the last 6 ns. The shift is added to the control input of the behavioural loop (`model/loop.sp`), locked at the trim code nearest the design gain (1330 uA MHz/V) x N / K_vco, and the peak phase error and lol are taken from the model's run over the 1.5 us after the step. The bench refuses a peak in the last fifth of that run. lol is 1 when the error stays outside the lock window, measured on the transistor detector at the corner, for 4 reference cycles.

The row's limit of 250 ps is half the narrowest lock window (522 ps at fast), so that a step leaves as much margin again before phase_ok drops.

Note that the held shift leaves out whatever moves the ring more slowly than the run. At the slow corner the ring, started from its operating point at the stepped supply, runs 11.0 MHz from its nominal frequency, against 9.4 MHz at the end of the run. At tt the same comparison gives 57 MHz against 3.2 MHz, and the shift at 1.83, 1.86 and 1.89 V is flat, so the operating point at 1.8 V and the one above 1.83 V are different states of the ring or its bias rather than a slow settling. That difference is not explained yet.

The shift is also taken against the ring's mean frequency from 1.5 to 8 ns after its operating point, while the ring still settles from it. At tt the ring moved from -0.82 to +0.53 MHz over 3 to 7 ns before the step, so part of the shift read after the step (0.5 to 1.4 MHz) is that settling and not the step. A run without a step, subtracted from each stepped run, would separate the two and is not built.

## Results

Schematic runs of this version, `signoff sim signoff/smira.toml pump --corner C` at each corner. Offsets are fb minus ref at the detector inputs, and a positive offset means that fb lags in lock.

| Figure | tt | slow | fast |
|---|---|---|---|
| Static offset with vctrl held, worst of codes 0 and 20 at vmid and vmid plus or minus 0.2 V | 7.48 ps (code 0, vmid + 0.2 V) | 10.02 ps (code 0, vmid + 0.2 V) | 3.23 ps (code 0, vmid - 0.2 V) |
| Offset with vctrl held at vmid - 0.2 V, vmid and vmid + 0.2 V, code 0 | 2.9, 2.8 and 7.5 ps | 4.5, 1.2 and 10.0 ps | -3.2, 0.4 and 1.4 ps |
| The same, code 20 | -1.5, 3.1 and 0.9 ps | -2.1, 2.4 and 1.1 ps | -2.1, 1.2 and 0.1 ps |
| Offset with vctrl free (offset_loop_ps), code 0 and code 20 | 1.06 and 2.85 ps | -0.88 and 1.89 ps | -1.06 and 0.97 ps |
| Pump gain near lock, vctrl held, code 0 and code 20 | 17.7 and 109.2 uA | 16.1 and 95.8 uA | 19.3 and 121.4 uA |
| Pump gain near lock, vctrl free, code 0 and code 20 | 15.6 and 96.7 uA | 14.2 and 85.7 uA | 16.9 and 105.2 uA |
| Largest drift of the measured cycle from the one before | 0.24 ps | 0.23 ps | 0.36 ps |
| Reset overlap | 425 ps | 599 ps | 307 ps |
| Lock window | 708 ps | 1020 ps | 518 ps |
| phase_ok at zero offset | 1 | 1 | 1 |
| CPU of the pump bench, of it the free runs | 127 s, 37 s | 122 s, 36 s | 126 s, 38 s |

The pump gain near lock is the charge per picosecond of extra pulse width. With vctrl free it lies 11 to 13% below the held gain, because vctrl moves with the extra charge within the pulse. Each run takes its gain from its own step.

The same bench was run by hand at the trim codes that the model bench chooses at N = 20 and 24 (`python3 benches/pump.py --codes A,B` on the run's netlist). Before is the pump and detector without the couplers and the long NMOS, on this bench.

| Corner and code | Free, before | Free, this version | Held at vmid, this version |
|---|---|---|---|
| fast, 3 | -24.80 ps | -0.73 ps | 0.45 ps |
| fast, 6 | -19.02 ps | -0.57 ps | 0.40 ps |
| tt, 8 | -10.55 ps | 1.60 ps | 2.55 ps |
| tt, 10 | -8.25 ps | 1.72 ps | 2.54 ps |
| slow, 13 | -2.26 ps | 1.90 ps | 2.73 ps |
| slow, 16 | 0.25 ps | 2.04 ps | 2.66 ps |

At slow the free run read near zero before only because the coupled charge (about +0.4 fC a cycle) and the detector's early crossing of upb (+5.7 and +6.1 ps held at vmid) cancelled.

The lock bench at fast with N = 20 (`signoff sim signoff/smira.toml lock --corner fast --at ndiv=20`) reads 27.9 ps on this version (51.0 ps before). Its settling run gave an error every tenth cycle of 224, 73, -17, -40, -41, -39, -31, -31, -30 and -27 ps, 184 s of CPU, and the point took 795 s of CPU.

The supply bench was not rerun on this pump. Its figures below come from the previous pump, which steered at the cascode sources, with the supply bench at N = 22.

| Figure | tt | slow | fast |
|---|---|---|---|
| Peak phase error after a 5% vdd step (model with the measured ring shift) | 126 ps | 422 ps | 345 ps |
| Peak phase error after a 5% vdd_cmos step | 118 ps | 17 ps | 22 ps |
| Largest ring shift after the vdd step, on transistors | -0.13% | +0.43% | +0.49% |
| lol after either step | 0 | 0 | 0 |
| CPU of the supply bench | 370 s | 361 s | 464 s |

The filtered vmid was compared with the plain divider (6 kohm and 10 pF) in the same bench at tt. With the divider, vctrl - vmid moved 13.8 mV within 42 ns of the vdd_cmos step and was still heading for 30 mV. In the model, a 30 mV step at 417 MHz/V (12.5 MHz, with the divider's 60 ns) gives a peak phase error of 474 ps, against 118 ps with the filtered vmid, where vctrl - vmid moves 0.67 mV.

## Crossings

This version was run by hand at the four crossings of `benches/crossings.toml` (`signoff sim benches/crossings.toml pump --corner NAME`), schematic. No row reads these runs, and the offset row's 15 ps is the aim. At slow_cold the bench's operating point fails in the bias cell's HBTs (time step too small at the first point) on this version and on the one before it, so that row comes from a copy of the run's deck with a 1 Tohm shunt on every node (`.options rshunt=1e12`).

| Crossing | Held, worst | Held at vmid - 0.2 V, vmid and vmid + 0.2 V, code 0 | The same, code 20 | Free, code 0 and code 20 | Held gain, code 0 and code 20 | Reset overlap | Lock window | CPU |
|---|---|---|---|---|---|---|---|---|
| slow_cold (shunt) | 15.14 ps (code 0, vmid - 0.2 V) | 15.1, 7.2 and 11.1 ps | 2.9, 3.1 and -3.8 ps | 7.15 and 3.23 ps | 16.7 and 99.0 uA | 584 ps | 794 ps | 139 s |
| fast_hot | 10.44 ps (code 0, vmid - 0.2 V) | -10.4, -4.5 and -4.8 ps | -4.1, -0.8 and -0.9 ps | -6.58 and -1.23 ps | 19.9 and 113.2 uA | 389 ps | 783 ps | 117 s |
| slow_fast_passives | 8.30 ps (code 0, vmid + 0.2 V) | 5.9, 1.1 and 8.3 ps | -2.5, 2.1 and 0.5 ps | -0.79 and 1.71 ps | 19.4 and 115.6 uA | 599 ps | 1020 ps | 125 s |
| fast_slow_passives | 3.36 ps (code 0, vmid - 0.2 V) | -3.4, 1.2 and 2.4 ps | -2.2, 1.1 and 0.4 ps | -0.36 and 0.85 ps | 16.0 and 100.1 uA | 307 ps | 518 ps | 129 s |

Before the couplers and the long NMOS, the same crossings gave 15.08 ps held and -0.88 and 2.89 ps free at slow_cold (shunt, this bench), 18.03 ps held and -34.18 and -5.20 ps free at fast_hot, 7.03 ps held and -22.34 and 3.63 ps free at slow_fast_passives, and 6.93 ps held and -30.72 and -3.66 ps free at fast_slow_passives (the last three with the bench's earlier fourth cycle and two late cycles). At slow_cold the coupled charge used to cancel the detector's early crossing of upb at code 0, and free code 0 moves from -0.88 to 7.15 ps.

The figures below come from earlier versions with codes 0 and 15 of the four-bit trim.

Before the steering mend (pad on up_y, load on the detector's up and dn nodes, smaller mirrored pairs, replica halves equal) the same runs gave 36.38 ps at slow_cold (code 0 at vmid, -36.4 ps, and code 15 at vmid -23.0 ps), 5.41 ps at fast_hot, 13.64 ps at slow_fast_passives and 7.84 ps at fast_slow_passives. The mend trades fast_hot, which moves from 5.41 to 12.74 ps, for the 28.6 ps gained at slow_cold. Every other corner and crossing improves. The steps that led to it are listed below. Scratch runs took the net charge of the fourth cycle at zero offset, which was 0.96 fC at code 0 and 2.37 fC at code 15 at slow_cold and vmid as committed before.

| Step | Run | Result |
|---|---|---|
| 250 fF on up_y | scratch, slow_cold | 0.09 fC at code 0, while code 15 (replica halves equal) moved only from 3.05 to 2.91 fC |
| 6 fF on the detector's upa and dna | scratch, slow_cold | 0.35 fC at code 0 and -1.17 fC at code 15, with up now 21 ps after upb at the rising edge |
| Pad on up_y with gate and source on vss, one inv_1 load, replica 1.2% wide | pump bench | slow_cold code 0 within 3.3 ps, code 15 stopped on an operating point that failed at the bias block's HBT; tt 13.81 ps with every point positive |
| The same with equal replica halves | pump bench | slow_cold 13.85 ps, slow 44.09 ps, because the pad's channel drew 74 nA from up_y at 125 C |
| Pad with drain and source on up_y, a quarter of it in the replica | pump bench | 7.68, 6.49 and 8.97 ps at tt, slow and fast, 13.47, 8.75, 5.29 and 11.35 ps at slow_cold, fast_hot, slow_fast_passives and fast_slow_passives |
| A second inv_1 load | scratch | slow_cold code 15 at vmid from -13.5 to about +7 ps, fast_slow_passives code 0 at vmid + 0.2 V from 11.4 to about 48 ps |
| Mirrored pairs at 0.75 and 0.5 of half size, one inv_1 load | scratch | fast_slow_passives code 0 at vmid + 0.2 V from -0.31 to -0.13 and +0.02 fC, slow_cold code 15 at vmid unchanged at 1.38 to 1.41 fC |
| Mirrored pairs at 0.5 of half size, two inv_1 loads | scratch | slow_cold code 15 at vmid -0.70 fC (about +7 ps), fast_slow_passives code 0 at vmid + 0.2 V +0.39 fC (about -14 ps) |
| Mirrored pairs at 0.6 of half size (0.3 of the steering gates), one inv_2 load | pump bench | taken, figures above and under "Results" |

An earlier trial, a transmission gate twice as wide in the detector's upb and dnb paths, moved slow_cold from -36.4 to -30.3 ps (code 0, scratch run) and was not taken.

The pfd bench (`signoff sim benches/crossings.toml pfd --corner NAME`, code 8, vctrl at vmid) ran on this version at the four crossings. Its deck carries a 1 Tohm shunt on every node, without which the operating point failed at slow_cold. At fast_slow_passives the figures with and without the shunt agree within 0.0001 fC.

| Crossing | Pulse width at zero offset, up and dn | Net charge at zero offset | phase_ok at +0.5 and -0.5 ns | phase_ok at +0.9 and -0.9 ns |
|---|---|---|---|---|
| slow_cold | 584 and 584 ps | -0.25 fC | 1 and 1 | 0 and 0 |
| fast_hot | 392 and 391 ps | +0.19 fC | 1 and 1 | 0 and 0 |
| slow_fast_passives | 599 and 598 ps | -0.30 fC | 1 and 1 | 0 and 0 |
| fast_slow_passives | 309 and 309 ps | -0.03 fC | 0 and 0 | 0 and 0 |

At fast_slow_passives the lock window is 518 ps, so an input 0.5 ns late reaches the window's flop within its setup time and phase_ok stays low, as it did before this change.

Earlier runs at all four crossings were made on the previous pump, on the detector without its reset delay and with the earlier form of the bench (fifth cycle, charge from .meas), and have not been repeated.

| Crossing | Offset, worst | Pump gain near lock, code 0 | Reset overlap | Lock window |
|---|---|---|---|---|
| slow_cold | 39.3 ps (code 15, vmid - 0.2 V) | 18.3 uA | 520 ps | 795 ps |
| fast_hot | 46.4 ps (code 0, vmid + 0.2 V) | 16.3 uA | 353 ps | 785 ps |
| slow_fast_passives | 31.3 ps (code 0, vmid - 0.2 V) | 21.3 uA | 533 ps | 1021 ps |
| fast_slow_passives | no zero near lock at code 0 | 0.1 uA | 277 ps | 522 ps |

The block testbenches ran at the same crossings (`signoff sim benches/crossings.toml cp` and `pfd`), also on the previous pump. The pfd bench holds vctrl at vmid at code 8.

| Crossing | Pump force step settling to 5 mV | Leakage into vctrl at vmid, idle | Pulse width at zero offset | phase_ok at 0.5 and 0.9 ns |
|---|---|---|---|---|
| slow_cold | 311 ns | 0.001 nA | 535 ps | 1 and 0 |
| fast_hot | 146 ns | 41.7 nA | 366 ps | 1 and 0 |
| slow_fast_passives | 192 ns | 9.7 nA | 551 ps | 1 and 0 |
| fast_slow_passives | 193 ns | 0.015 nA | 286 ps | 0 and 0 |

At slow_cold the forced levels settle in 311 ns, close to the 320 ns that the sequencer allows before a gain count. At fast_hot the idle leakage into vctrl adds 0.42 fC a cycle, which alone moves the offset by about 20 ps at code 0.

At fast_slow_passives the net charge at code 0 is the same with fb on time and 40 ps late, in the bench and in a 12-cycle run, so the pump has a dead zone there. A 60 ps delay cell in the reset path did not remove it (gain -4 uA in the same bench). Code 15 gives 104 uA and an offset within 8 ps at that crossing.

## Known limits

The supply step row is missed at slow and fast through the vdd step, because the ring with its bias moves 0.43 to 0.49% within 40 ns of a 5% step on vdd. That sensitivity lies in the ring and bias blocks, and the row stands in `signoff/pending`.

The offset row is met at every corner, with the least margin at slow (10.02 ps, code 0 at vmid + 0.2 V), where the net charge of -0.16 fC does not scale with the code (1.1 ps at code 20). It rose from 5.9 ps with the long NMOS, which leaves the mirrored pairs less skew charge to cancel. Pairs of 0.25 size balanced that point at tt and slow but gave 15.15 ps at fast (code 0, vmid - 0.2 V) and were not taken. The free run checks vctrl at vmid only, and in the loop the held figure at the loop's vctrl plus the small coupled remainder is the better guide. Of the crossings, slow_cold misses the offset aim (15.14 ps held at code 0 and vmid - 0.2 V, 7.15 ps free at code 0), much as before this change, and its operating point needs the node shunt. Every offset depends on the skew between the detector's complementary outputs, so a change to the detector's drivers or to the pump's switch sizes needs the pump bench at every corner and crossing.

The lock bench at fast with N = 20 still settles about 10 ps off (-10.3 ps over cycles 290 to 299 of a 3 us copy of its settling run), where the pump bench gives -0.7 ps free at code 3. That part is not traced. The bench drives both detector inputs through refbuf, while in the loop fb comes through the counter's kit buffer.

In the block testbench at slow (`signoff sim signoff/smira.toml cp --corner slow`, 25 uA reference, schematic) the up current lies within 0.02 to 0.09% of the down current over all codes, and the two move alike with vctrl (at code 15 by -1.93 and +1.82% for up and -1.84 and +1.78% for down over vmid plus or minus 0.25 V). Idle, the pump leaks 6.1 nA into vctrl at vmid and at most 8.5 nA over that span, about 2.5 ps at code 0, against 7.1 and 10.1 nA for the version with the 1.2% replica and without the pad in the same bench. The same bench gives 461 ns for the forced step to settle within 5 mV at slow, on this version and on the one before it (461.3 ns).

The dump line follower runs at 150 uA, so it can sink the whole up current of code 15 at fast in a static test with the down output on, and the dump line stays at vctrl in every static test. The follower, the replica and its amplifier raise the pump's idle supply current at code 8 from 309 to 437 uA (block testbench at slow).

The supply bench, the cp and pfd block testbenches and the planted fault were not rerun on this version.
