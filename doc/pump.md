# Detector, pump and mid reference

The detector (`circuits/pfd.spice`) is a tri-state PFD of two kit flip-flops whose reset comes from a NAND of their outputs through one buffer cell (about 60 ps). The flop's reset path and the buffer keep both pulses on for the reset overlap (307 to 601 ps over the corners with this pump), long enough to turn the pump fully on. Without the buffer the loop stalled 60 to 115 ps off lock at tt. Complementary outputs (up, upb, dn, dnb) are aligned by an always-on transmission gate and weak cross-coupled inverters, and an inv_2 that loads the node ahead of each up and dn driver delays up and dn, so that they cross upb and dnb near the same moment.

The pump (`circuits/cp.spice`) has triode sources and cascodes that carry their current all the time. Transmission gates steer each cascode's current at its drain, either to vctrl or to a dump line, so the cascode sources never move between pulses. A two-stage follower holds the dump line at vctrl. The idle up and down currents cancel on that line, so the follower carries a net current only while one side pulses, and its output device runs at the current density of its first-stage load, which leaves it no built-in offset.

The down output is a copy of the DAC current. The up output is matched to it by a quarter-size replica of both outputs, whose switches are closed and whose up and down halves meet at a node tied to the dump line through 50 kohm. An amplifier moves the gate of the up sources until that node sits at the dump line, so up and down carry the same current at the actual vctrl. The amplifier's loads are 1/32 copies of the up source and its cascode, and its tail is a copy of the DAC current, so its two drains sit at one level at every code and corner. Both halves of the replica are exact quarters, and its up half carries a quarter of the pad on up_y described below, so the pad's junction leakage is matched as well.

The edges of up and upb couple charge onto the steering node of each side, and that charge leaves to vctrl or to the dump line depending on which gate is on at that moment. A skew between up and upb therefore moves net charge into vctrl. Each side has a pair of gates of 0.3 times the size of its steering gates on a spare node, wired the other way round, which moves charge of the opposite sign.

Near vmid neither half of a steering gate has much overdrive at 1.14 V, and each side conducts through the half whose source is its steering node. On the up side that is the PMOS, because up_y sits above vctrl, and on the down side the NMOS. The PMOS halves switch with upb and the NMOS halves with up and dn, so when up switches before upb, the two sides hand over at different moments, which acts like a longer up pulse. The hand-over also depends on how fast the steering node moves, and dn_y carries the drain of the wide down cascode. up_y therefore carries an off NMOS of the same drain size (drain and source on the node, so its channel never leaks), and the detector delays up and dn to meet their complements.

vmid, the reference of vtoi, is the mid-supply divider filtered by 1.4 Mohm of rppd and 19.5 pF of cap_cmim (about 27 us, 22 us at bcs). A step on vdd_cmos therefore reaches vtoi as a slow ramp. While force_en is high, vmid is tied to the mid tap of the force ladder, so it settles within the precharge and every forced level comes from the same ladder.

## Lock window

phase_ok is low in any reference cycle in which one input edge arrives more than the lock window after the other. Each flop samples one input two delay cells after the other input's edge, so the window applies to the phase difference alone and never to the reset overlap. Note that phase_ok changes once per cycle, about one window after the reference edge.

## Pump and detector bench

`benches/pump.py` (bench `pump`, row `offset`) drives refbuf, pfd and cp on transistors from two 50 ohm sources, with the bias block and the top level's wire loads. vctrl is held by a source that meters the charge. Each run starts from the idle operating point and runs four reference cycles at zero offset. The pump's nodes start at their pulsed levels, so the fourth cycle is measured, and the bench fails when its net charge differs from the third by more than 1.5 ps of offset. At vmid two more cycles follow with fb 40 ps late, to take the pump's gain. The net charge of a cycle is integrated by the trapezoid rule from the written time points of the source current, from 3 ns before a reference edge to 3 ns before the next. The runs use chgtol=1e-17 and a 40 ps step limit, because the charges of interest lie far below ngspice's default chgtol of 10 fC. With the default chgtol and a 20 ps limit the net charge at tt and code 0 was 0.16 fC (7 ps) off a run with a 5 ps limit, and with chgtol=1e-17 it lay within 0.02 fC of it at 20, 40 and 100 ps. The static offset is the fb-minus-ref delay at the detector inputs at which that charge is zero, for trim codes 0 and 15 and vctrl at vmid and vmid plus or minus 0.2 V. `offset_abs_ps` is the largest magnitude. A pump whose net charge falls as fb lags has no stable lock point, and the bench then prints half a period.

The bench also prints the reset overlap (largest), the lock window (smallest) and phase_ok over the last two measured cycles (lowest).

The planted fault `tests/faults/pump_swapped.patch` swaps up and dn at the pump's ports. In a patched copy of this version the bench printed 5000 ps at tt (pump gain -29.0 uA at code 0 and -113.8 uA at code 15, 114 s of CPU), where the clean design gives 4.91 ps.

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
| Static offset, worst of codes 0 and 15 at vmid and vmid plus or minus 0.2 V | 4.91 ps (code 15, vmid) | 6.55 ps (code 15, vmid) | 4.40 ps (code 0, vmid - 0.2 V) |
| Offset at vmid - 0.2 V, vmid and vmid + 0.2 V, code 0 | -0.6, 3.7 and 2.8 ps | 0.1, 4.7 and 4.0 ps | -4.4, 0.9 and -0.9 ps |
| Offset at vmid - 0.2 V, vmid and vmid + 0.2 V, code 15 | -1.9, 4.9 and 0.3 ps | -2.9, 6.6 and 0.2 ps | -2.5, 2.0 and -0.3 ps |
| Pump gain near lock, code 0 and code 15 | 29.4 and 116.8 uA | 25.9 and 98.7 uA | 32.3 and 130.9 uA |
| Largest drift of the measured cycle from the one before | 0.17 ps | 0.33 ps | 0.10 ps |
| Reset overlap | 426 ps | 601 ps | 307 ps |
| Lock window | 708 ps | 1020 ps | 518 ps |
| phase_ok at zero offset | 1 | 1 | 1 |
| CPU of the pump bench | 115 s | 105 s | 110 s |

The pump gain near lock is the charge per picosecond of extra pulse width. At fast it lies 7 to 8% above the static current of the code (30.2 and 121.7 uA in the model bench's sweep). Before the steering mend it lay 2 to 4% above, and 1.2% of the rise is the replica's return to equal halves. The rest was not traced, and the offset takes the gain from the same run.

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

This pump was run by hand at the four crossings of `benches/crossings.toml` (`signoff sim benches/crossings.toml pump --corner NAME`), schematic. No row reads these runs, and the offset row's 15 ps is the aim.

| Crossing | Offset, worst | Offset at vmid - 0.2 V, vmid and vmid + 0.2 V, code 0 | The same, code 15 | Pump gain near lock, code 0 and code 15 | Reset overlap | Lock window | CPU |
|---|---|---|---|---|---|---|---|
| slow_cold | 7.83 ps (code 0, vmid - 0.2 V) | 7.8, 5.5 and 6.2 ps | 3.4, 4.3 and -4.6 ps | 28.1 and 106.2 uA | 584 ps | 794 ps | 137 s |
| fast_hot | 12.74 ps (code 0, vmid - 0.2 V) | -12.7, -2.9 and -10.6 ps | -5.6, 0.4 and -3.0 ps | 31.6 and 119.9 uA | 390 ps | 783 ps | 102 s |
| slow_fast_passives | 7.15 ps (code 15, vmid) | 1.0, 4.6 and 3.7 ps | -3.1, 7.2 and -0.2 ps | 31.6 and 121.4 uA | 601 ps | 1020 ps | 108 s |
| fast_slow_passives | 5.03 ps (code 0, vmid - 0.2 V) | -5.0, 1.4 and -1.2 ps | -2.7, 1.8 and -0.3 ps | 26.6 and 107.5 uA | 307 ps | 518 ps | 115 s |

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

The offset row is met at every corner, with the least margin at slow (6.55 ps, code 15 at vmid). Of the crossings, fast_hot has the least margin (12.74 ps, code 0 at vmid - 0.2 V), where the smaller mirrored pairs leave the charge of the skew between up and upb less well cancelled. Larger pairs bring fast_slow_passives back up at vmid + 0.2 V, and a longer delay of up and dn moves slow_cold and fast_slow_passives in opposite directions once the pairs are small, so these three crossings bound the choice. Every offset depends on the skew between the detector's complementary outputs, so a change to the detector's drivers or to the pump's switch sizes needs the pump bench at every corner and crossing.

In the block testbench at slow (`signoff sim signoff/smira.toml cp --corner slow`, 25 uA reference, schematic) the up current lies within 0.02 to 0.09% of the down current over all codes, and the two move alike with vctrl (at code 15 by -1.93 and +1.82% for up and -1.84 and +1.78% for down over vmid plus or minus 0.25 V). Idle, the pump leaks 6.1 nA into vctrl at vmid and at most 8.5 nA over that span, about 2.5 ps at code 0, against 7.1 and 10.1 nA for the version with the 1.2% replica and without the pad in the same bench. The same bench gives 461 ns for the forced step to settle within 5 mV at slow, on this version and on the one before it (461.3 ns).

The dump line follower runs at 150 uA, so it can sink the whole up current of code 15 at fast in a static test with the down output on, and the dump line stays at vctrl in every static test. The follower, the replica and its amplifier raise the pump's idle supply current at code 8 from 309 to 437 uA (block testbench at slow).

The lock and supply benches were not rerun on this pump.
