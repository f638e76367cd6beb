# Smira datasheet

Smira is an integer-N charge-pump PLL for IHP SG13G2 that multiplies a 100 MHz reference by N = 20 to 24 and drives four quadrature CML phases at 2.0 to 2.4 GHz. Its oscillator is a four-stage differential HBT ring tuned by the latch share of each stage's tail current.

Every figure below is from schematic simulation with estimated wire loads, at the run named beside it. Nothing is drawn yet, so no figure comes from an extraction, and the area is not stated. Figures that the specification asks for and that are not yet measured are listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 100 MHz reference, from a 50 ohm source |
| rst_n | in | reset, active low, released on the reference clock |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register writes, one reference cycle each |
| reg_rdata[7:0] | out | register read data, following reg_addr |
| p0, p90, p180, p270 | out | CML phases, each into 30 fF |
| lock, lol, cal_fail | out | lock, sticky loss of lock, calibration failure |
| band[4:0], cp_trim[3:0] | out | band code (0 is the fastest band) and pump trim (I_cp = 25 uA x 1.097^k) |
| vdd, vdd_cmos, vss | supply | 1.8 V HBT supply, 1.2 V CMOS supply, ground |

The digital pins switch at vdd_cmos levels. The registers and the start-up sequence are described in the logic guide (`doc/logic.md`).

## Operating conditions

| Corner | Process | vdd | vdd_cmos | Temperature |
|---|---|---|---|---|
| tt | typical | 1.8 V | 1.2 V | 25 C |
| slow | ss, resistors, capacitors and HBTs worst case | 1.71 V | 1.14 V | 125 C |
| fast | ff, resistors, capacitors and HBTs best case | 1.89 V | 1.26 V | -40 C |

## Figures

| Parameter | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency over all bands | 1.43 GHz | 1.24 GHz | 1.65 GHz | at most 2.0 GHz | tuning bench |
| Highest frequency over all bands | 3.48 GHz | 2.78 GHz | 4.30 GHz | at least 2.4 GHz | tuning bench |
| Smallest overlap of adjacent bands | 82.6% | 76.3% | 86.3% | at least 10% | tuning bench |
| K_vco over the bands | 675 to 900 MHz/V | 407 to 533 MHz/V | 1079 to 1366 MHz/V | | tuning bench |
| Phase error in lock, N = 20 / 24 | 28.8 / 29.6 ps | 4.8 / 18.0 ps | 52.9 / 45.1 ps | at most 50 ps | lock bench, settling run (model ring and divider) |
| Divider periods with a wrong ring count, N = 20 / 24 | 0 / 0 | 0 / 10 | 0 / 0 | 0 | lock bench, ten-cycle transistor run |
| Power, N = 24 | 21.0 mW | 14.1 mW | 28.8 mW | at most 30 mW (tt) | lock bench, ten-cycle transistor run |

The rows that miss their limit (phase error at fast with N = 20, the count at slow with N = 24) are open and described in the design notes. Jitter, reference spur, loop bandwidth, phase margin, quadrature spacing, duty cycle and lock time are not measured yet.

## Blocks

| Block | Supply | Figures at tt (block testbench) |
|---|---|---|
| refbuf | vdd_cmos | two kit inverters, 45/39 ps edges into 20 fF, 100 ps delay |
| pfd | vdd_cmos | kit flip-flops with a delayed reset, 426 ps minimum pulse, no dead zone at 0, 10 and 50 ps offsets, lock window 0.77 to 0.87 ns of pulse width |
| cp | vdd_cmos | 25 to 100 uA in 16 codes within 1.3% of 25 uA x 1.097^k, up/dn mismatch 1.7% at most, held within 2.5% over vmid plus or minus 0.25 V at 1.14 V |
| lpf | none | R1 10 kohm (rppd), C1 58.9 pF and C2 2.5 pF (cap_cmim) |
| vtoi | vdd_cmos | rppd-degenerated pair, about 50 uA/V into each fine pin, 28 uA a pin at vmid from a reference that falls by half from -40 to 125 C |
| bias | vdd | bandgap reference (PTAT and VBE/R cores), I x R of rppd within 1% over temperature at the buffer, prescaler and pump outputs, 275 uA into the ring master, 1.5 mW |
| ring | vdd | 32 steered bands, 1.43 to 3.48 GHz, 1.3 to 3.1% apart, 0.33 to 0.39 V single-ended swing, 7.4 mW |
| cmlbuf | vdd | 0.34 V single-ended swing into 30 fF at 2.4 GHz, 50.1% duty, 1.09 mA |
| prescaler | vdd, vdd_cmos | alternates /4 and /5 from 1 GHz (lowest tested) to 4 GHz at slow, 4.4 mW at tt (divider bench, 2.48 GHz, S = 4) |
| counter | vdd_cmos | pulse-swallow program and swallow counts, 12-bit calibration counter, 61 uW at 600 MHz |

![Tuning curves](tuning.png)

![Lock transient](lock.png)

The plots are made by `doc/plots.py` from the runs named in their captions.
