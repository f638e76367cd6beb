# Detector, pump and mid reference

The detector (`circuits/pfd.spice`) is a tri-state PFD of two kit flip-flops whose reset comes straight from a NAND of their outputs. The flop's own reset path keeps both pulses on for the reset overlap, long enough to turn the pump fully on, and no delay cell is added. Complementary outputs (up, upb, dn, dnb) are aligned by an always-on transmission gate and weak cross-coupled inverters.

The pump (`circuits/cp.spice`) has triode sources and cascodes, with the steering switches at the cascode sources and the idle current sent to ground or supply through matched dump cascodes. Each output switch has a half-size dummy on its cascode side, driven from the opposite phase, which takes back the channel charge that the switch releases at turn-off. The NMOS cascode bias runs at 40 uA, so that the gate line of the wide cascodes settles within a reference cycle after each pulse. The copy that feeds the down mirror is 7% narrow, which centres the net charge of the two pulses at the typical corner.

vmid, the reference of vtoi, is the mid-supply divider filtered by 1.4 Mohm of rppd and 19.5 pF of cap_cmim (about 27 us, 22 us at bcs). A step on vdd_cmos therefore reaches vtoi as a slow ramp. While force_en is high, vmid is tied to the mid tap of the force ladder, so it settles within the precharge and every forced level comes from the same ladder.

## Lock window

phase_ok is low in any reference cycle in which one input edge arrives more than the lock window after the other. Each flop samples one input two delay cells after the other input's edge, so the window applies to the phase difference alone and never to the reset overlap. Note that phase_ok changes once per cycle, about one window after the reference edge.

## Pump and detector bench

`benches/pump.py` (bench `pump`, row `offset`) drives refbuf, pfd and cp on transistors from two 50 ohm sources, with the bias block and the top level's wire loads. vctrl is held by a source that meters the charge. The bench runs five reference cycles at zero offset to reach a steady state, then two more with fb 40 ps late at vmid to take the pump's gain. The static offset is the fb-minus-ref delay at the detector inputs at which the net charge per cycle is zero, for trim codes 0 and 15 and vctrl at vmid and vmid plus or minus 0.2 V. `offset_abs_ps` is the largest magnitude. A pump whose net charge falls as fb lags has no stable lock point, and the bench then prints half a period.

The planted fault `tests/faults/pump_swapped.patch` swaps up and dn at the pump's ports. In a patched copy the bench printed 5000 ps at tt, where the clean design gives 13.4 ps.

Run it with:

```
signoff sim signoff/smira.toml pump --corner tt
```

## Supply step bench

`benches/supply.py` (bench `supply`, rows `supply_step_error` and `supply_step_lol`) finds the band whose frequency at vmid lies nearest N x 100 MHz (N = 22) by a binary search, and the gain there over vmid +- 0.05 V, on the tuning bench's deck (ring, vtoi, bias and loaded buffers, each point from its own operating point). It then places vctrl for N x 100 MHz on the ring with its vtoi, bias, pump, filter and loaded buffers and steps vdd and, in a second run, vdd_cmos by 5% of nominal in 10 ns, towards nominal at the slow and fast corners. The pump is enabled and idle, so vctrl floats on the filter as it does between pulses. The ring's frequency shift is averaged over 2 ns windows until 32 ns after the ramp ends and then held at its mean over the last 6 ns. The shift is added to the control input of the behavioural loop (`model/loop.sp`), locked at the trim code nearest 1754 uA MHz/V x N / K_vco, and the peak phase error and lol are taken from the model's run over the 1.5 us after the step. The bench refuses a peak in the last fifth of that run. lol is 1 when the error stays outside the lock window, measured on the transistor detector at the corner, for 4 reference cycles.

The row's limit of 250 ps is half the narrowest lock window (522 ps at fast), so that a step leaves as much margin again before phase_ok drops.

Note that the held shift leaves out whatever moves the ring more slowly than the run. At the slow corner the ring, started from its operating point at the stepped supply, runs 11.0 MHz from its nominal frequency, against 9.4 MHz at the end of the run. At tt the same comparison gives 57 MHz against 3.2 MHz, and the shift at 1.83, 1.86 and 1.89 V is flat, so the operating point at 1.8 V and the one above 1.83 V are different states of the ring or its bias rather than a slow settling. That difference is not explained yet.

The shift is also taken against the ring's mean frequency from 1.5 to 8 ns after its operating point, while the ring still settles from it. At tt the ring moved from -0.82 to +0.53 MHz over 3 to 7 ns before the step, so part of the shift read after the step (0.5 to 1.4 MHz) is that settling and not the step. A run without a step, subtracted from each stepped run, would separate the two and is not built.

## Results

Schematic runs of this version, `signoff sim` at each corner (the supply bench at N = 22). Offsets are fb minus ref at the detector inputs.

| Figure | tt | slow | fast |
|---|---|---|---|
| Static offset, worst of codes 0 and 15 at vmid and vmid plus or minus 0.2 V | 13.4 ps | 36.0 ps | 13.1 ps |
| Offset at vmid, code 0 and code 15 | 0.0 and -6.6 ps | -6.8 and -1.8 ps | -1.1 and 1.4 ps |
| Pump gain near lock, code 0 and code 15 | 16.7 and 106 uA | 14.8 and 88 uA | 18.9 and 129 uA |
| Reset overlap | 378 ps | 533 ps | 277 ps |
| Lock window | 710 ps | 1021 ps | 522 ps |
| phase_ok at zero offset | 1 | 1 | 1 |
| CPU of the pump bench | 240 s | 232 s | 249 s |
| Peak phase error after a 5% vdd step (model with the measured ring shift) | 126 ps | 422 ps | 345 ps |
| Peak phase error after a 5% vdd_cmos step | 118 ps | 17 ps | 22 ps |
| Largest ring shift after the vdd step, on transistors | -0.13% | +0.43% | +0.49% |
| lol after either step | 0 | 0 | 0 |
| CPU of the supply bench | 370 s | 361 s | 464 s |

The filtered vmid was compared with the plain divider (6 kohm and 10 pF) in the same bench at tt. With the divider, vctrl - vmid moved 13.8 mV within 42 ns of the vdd_cmos step and was still heading for 30 mV. In the model, a 30 mV step at 417 MHz/V (12.5 MHz, with the divider's 60 ns) gives a peak phase error of 474 ps, against 118 ps with the filtered vmid, where vctrl - vmid moves 0.67 mV.

The pump gain near lock is the charge per picosecond of extra pulse width. At code 0 it is a third below the static current, because the current of a newly switched side builds up while its cascode source recharges.

## Crossings

The pump bench was run by hand at the crossings of `benches/crossings.toml` (`signoff sim benches/crossings.toml pump --corner NAME`). No row reads these runs.

| Crossing | Offset, worst | Pump gain near lock, code 0 | Reset overlap | Lock window |
|---|---|---|---|---|
| slow_cold | 39.3 ps (code 15, vmid - 0.2 V) | 18.3 uA | 520 ps | 795 ps |
| fast_hot | 46.4 ps (code 0, vmid + 0.2 V) | 16.3 uA | 353 ps | 785 ps |
| slow_fast_passives | 31.3 ps (code 0, vmid - 0.2 V) | 21.3 uA | 533 ps | 1021 ps |
| fast_slow_passives | no zero near lock at code 0 | 0.1 uA | 277 ps | 522 ps |

The block testbenches ran at the same crossings (`signoff sim benches/crossings.toml cp` and `pfd`). The pfd bench holds vctrl at vmid at code 8.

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

The offset row is met at tt and fast and missed at slow and at three crossings. The charge that misses it depends on vctrl, temperature and trim code. The cascode source of each side sags through the cycle while its switch is off, and the next pulse recharges it from the triode source, whose current rises with the dip. The recharge also slows the turn-on, which is why the pump's gain near lock is below its static current at code 0 and vanishes at fast_slow_passives. The 7% narrow down copy centres the net charge at tt only. Steering at the cascode drains into a dump node held at vctrl by a buffer, with the cascodes always on, would remove the sag. It is not built, and the row stands in `signoff/pending`.
