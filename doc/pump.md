# Detector, pump and mid reference

The detector (`circuits/pfd.spice`) is a tri-state PFD of two kit flip-flops whose reset comes from a NAND of their outputs through one buffer cell (about 60 ps). The flop's reset path and the buffer keep both pulses on for the reset overlap (296 to 574 ps over the corners), long enough to turn the pump fully on. Without the buffer the loop stalled 60 to 115 ps off lock at tt. Complementary outputs (up, upb, dn, dnb) are aligned by an always-on transmission gate and weak cross-coupled inverters.

The pump (`circuits/cp.spice`) has triode sources and cascodes, with the steering switches at the cascode sources and the idle current sent to ground or supply through matched dump cascodes. Each output switch has a half-size dummy on its cascode side, driven from the opposite phase, which takes back the channel charge that the switch releases at turn-off. The NMOS cascode bias runs at 40 uA, so that the gate line of the wide cascodes settles within a reference cycle after each pulse. The copy that feeds the down mirror is 7% narrow, which centres the net charge of the two pulses at the typical corner.

vmid, the reference of vtoi, is the mid-supply divider filtered by 1.4 Mohm of rppd and 19.5 pF of cap_cmim (about 27 us, 22 us at bcs). A step on vdd_cmos therefore reaches vtoi as a slow ramp. While force_en is high, vmid is tied to the mid tap of the force ladder, so it settles within the precharge and every forced level comes from the same ladder.

## Lock window

phase_ok is low in any reference cycle in which one input edge arrives more than the lock window after the other. Each flop samples one input two delay cells after the other input's edge, so the window applies to the phase difference alone and never to the reset overlap. Note that phase_ok changes once per cycle, about one window after the reference edge.

## Pump and detector bench

`benches/pump.py` (bench `pump`, row `offset`) drives refbuf, pfd and cp on transistors from two 50 ohm sources, with the bias block and the top level's wire loads. vctrl is held by a source that meters the charge. Each run starts from the idle operating point and runs eight reference cycles at zero offset. The idle cascode sources of the pump need about six cycles to reach their pulsed level, so the eighth cycle is measured, and the bench fails when its net charge differs from the seventh by more than 1.5 ps of offset. At vmid two more cycles follow with fb 40 ps late, to take the pump's gain. The net charge of a cycle is integrated by the trapezoid rule from the written time points of the source current, from 3 ns before a reference edge to 3 ns before the next. The runs use chgtol=1e-17 and a 40 ps step limit, because the charges of interest lie far below ngspice's default chgtol of 10 fC. With the default chgtol and a 20 ps limit the net charge at tt and code 0 was 0.16 fC (7 ps) off a run with a 5 ps limit, and with chgtol=1e-17 it lay within 0.02 fC of it at 20, 40 and 100 ps. The static offset is the fb-minus-ref delay at the detector inputs at which that charge is zero, for trim codes 0 and 15 and vctrl at vmid and vmid plus or minus 0.2 V. `offset_abs_ps` is the largest magnitude. A pump whose net charge falls as fb lags has no stable lock point, and the bench then prints half a period.

The bench also prints the reset overlap (largest), the lock window (smallest) and phase_ok over the last two measured cycles (lowest).

The planted fault `tests/faults/pump_swapped.patch` swaps up and dn at the pump's ports. In a patched copy the bench printed 5000 ps at tt (pump gain -26.3 uA at code 0 and -108.3 uA at code 15), where the clean design gives 20.2 ps.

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

Schematic runs of this version, `signoff sim` at each corner (the supply bench at N = 22). Offsets are fb minus ref at the detector inputs, and a positive offset means that fb lags in lock.

| Figure | tt | slow | fast |
|---|---|---|---|
| Static offset, worst of codes 0 and 15 at vmid and vmid plus or minus 0.2 V | 20.2 ps (code 0, vmid + 0.2 V) | 30.9 ps (code 0, vmid + 0.2 V) | 24.2 ps (code 0, vmid + 0.2 V) |
| Offset at vmid, code 0 and code 15 | 8.7 and -2.7 ps | 1.9 and 10.0 ps | 17.5 and -2.0 ps |
| Offset over vmid - 0.2 V to vmid + 0.2 V, code 0 | -3.3 to 20.2 ps | -29.3 to 30.9 ps | 9.1 to 24.2 ps |
| Offset over vmid - 0.2 V to vmid + 0.2 V, code 15 | -10.2 to 6.4 ps | -3.0 to 26.3 ps | -7.7 to 3.6 ps |
| Pump gain near lock, code 0 and code 15 | 21.7 and 101.2 uA | 19.6 and 91.0 uA | 24.8 and 112.5 uA |
| Reset overlap | 405 ps | 574 ps | 292 ps |
| Lock window | 708 ps | 1020 ps | 518 ps |
| phase_ok at zero offset | 1 | 1 | 1 |
| CPU of the pump bench | 586 s | 441 s | 606 s |
| Peak phase error after a 5% vdd step (model with the measured ring shift) | 126 ps | 422 ps | 345 ps |
| Peak phase error after a 5% vdd_cmos step | 118 ps | 17 ps | 22 ps |
| Largest ring shift after the vdd step, on transistors | -0.13% | +0.43% | +0.49% |
| lol after either step | 0 | 0 | 0 |
| CPU of the supply bench | 370 s | 361 s | 464 s |

The filtered vmid was compared with the plain divider (6 kohm and 10 pF) in the same bench at tt. With the divider, vctrl - vmid moved 13.8 mV within 42 ns of the vdd_cmos step and was still heading for 30 mV. In the model, a 30 mV step at 417 MHz/V (12.5 MHz, with the divider's 60 ns) gives a peak phase error of 474 ps, against 118 ps with the filtered vmid, where vctrl - vmid moves 0.67 mV.

The pump gain near lock is the charge per picosecond of extra pulse width. At code 0 it is 10 to 20% below the static current (23 to 30 uA), because the current of a newly switched side builds up while its cascode source recharges.

## Crossings

The pump bench was run by hand at the crossings of `benches/crossings.toml` (`signoff sim benches/crossings.toml pump --corner NAME`). No row reads these runs. They were made on the detector without its reset delay and with the earlier form of the bench (fifth cycle, charge from .meas), and have not been repeated.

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

The offset row is missed at every corner. At tt and code 0 the net charge at vmid is -0.19 fC (8.7 ps) and the offset moves by 11.7 ps each way over the span, while code 15 sits at -2.7 ps and moves by 8.4 ps. The down copy shifts both codes alike (about 4.6 ps at code 0 and 4.0 ps at code 15 for each percent), while code 0 needs its centre moved by about 8 ps and code 15 by none, so the best ratio still leaves about 15 ps.

At slow the offset moves with vctrl by about 30 ps each way at code 0 and over 29 ps of span at code 15, where it also sits at 10.0 ps at vmid. At code 15 the static currents explain it: over vmid plus or minus 0.2 V the up current falls by 2.4 uA and the down current rises by 2.6 uA (operating points at slow), because the triode sources run at only 62 mV (up) and 140 mV (down) and the cascodes let those nodes move by 3 and 13 mV. At code 0 the static change is a fifth of what is measured. There the idle cascode source of each side sags through the cycle while its switch is off, towards vctrl at the edges of the span, and the next pulse recharges it from the triode source, whose current rises with the dip. In scratch runs with one side's switches held idle, the down side alone gave two thirds of the change at slow and the up side one third. Cascodes of twice the width over length (down 256 um by 1 um, up 96 um by 0.5 um, replicas scaled) did not reduce it (1.34 against 1.17 fC over the span).

At fast the net charge at vmid is -0.43 fC at code 0 (17.5 ps). The 7% narrow down copy offsets the down side's larger recharge charge through a current, which acts over the reset overlap (292 ps at fast against 405 ps at tt), while that extra recharge charge is larger at fast.

Steering at the cascode drains into a dump node held at vctrl by a buffer, with the cascodes always on, would remove the sag. At 1.14 V a buffer must take an input from 0.37 to 0.77 V, and a 150 fF drain node needs the dump node within about 1 mV of vctrl over that range. It is not built, and the row stands in `signoff/pending`.

### Charge timing of the down side

The runs of this section are scratch runs of the bench's deck with the default chgtol and a 20 ps step limit, which is accurate to a few tenths of a fC, small against the charges compared here.

The down cascode (256 um by 2 um) puts about 0.48 pF on its source node. With fb 680 ps early at tt and code 7, the down switch spent the whole 1.09 ns pulse discharging that node (it fell from 0.283 to 0.172 V), the pump's output carried only +1.1 fC during the pulse, and the down charge reached vctrl afterwards, -13.4 fC within 0.8 to 2 ns after the reference edge and -14.4 fC within 2 to 6.9 ns. The total, -29.6 fC, matches the gain. In the loop this lag lets the reset kick act first, which is the likely cause of the wrong sign of the first correction in the lock bench, and it delays every correction by about 2 ns. The lock bench was not rerun to confirm it.

A down cascode of 128 um by 1 um (bias and mirror cascodes scaled with it) moved 81% of the same charge within the pulse (-23.1 of -28.5 fC). It also removed 1.0 to 1.7 fC of down charge a cycle at code 0 and 4 to 6.6 fC at code 15, so the down copy would have to change from 7% narrow to about 5% wide, and the centring that gives at fast (about -16 ps at code 0) is worse than today's. The change to vctrl was the same (1.19 fC over the span at slow and code 0). It is not taken into the design, because it moves the offset at fast the wrong way and its effect on the lock bench was not run.
