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

Each figure is from a run of `signoff sim signoff/smira.toml BENCH` on this version, one bench at one corner, except the lock bench's, which come from the clean-clone CI run (`signoff run signoff/smira.toml` in `bash .ci/run`).

| Parameter | tt | slow | fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency over all bands | 1.42 GHz | 1.24 GHz | 1.64 GHz | at most 2.0 GHz | tuning bench | schematic |
| Highest frequency over all bands | 3.45 GHz | 2.78 GHz | 4.28 GHz | at least 2.4 GHz | tuning bench | schematic |
| Smallest overlap of adjacent bands, vmid +- 0.25 V / +- 0.2 V | 83.1 / 81.9% | 77.3 / 76.1% | 86.0 / 84.9% | at least 10% | tuning bench | schematic |
| Smallest single-ended ring swing | 0.327 V | 0.318 V | 0.341 V | at least 0.3 V | tuning bench | schematic |
| K_vco over vmid +- 0.2 V over the bands | 692 to 900 MHz/V | 409 to 530 MHz/V | 1073 to 1348 MHz/V | | tuning bench | schematic |
| vctrl excursion that holds codes over -40 to 125 C | 0.104 V | 0.171 V | 0.088 V | at most 0.2 V | drift bench | schematic |
| Peak phase error after a 5% supply step | 77.0 ps | 240.1 ps | 123.3 ps | at most 250 ps, lol low | supply bench | ring, vtoi, bias, pump and filter on transistors, loop in the model |
| Static phase offset, codes 0 and 15, vmid and vmid +- 0.2 V | 10.8 ps | 12.8 ps | 6.7 ps | at most 15 ps | pump bench | schematic |
| Closed-loop bandwidth, N = 20 / 24 | 2.05 / 2.00 MHz | 2.00 / 2.09 MHz | 2.23 / 2.10 MHz | 1.4 to 2.6 MHz | model bench | model fitted to schematic runs |
| Phase margin, N = 20 / 24 | 64.7 / 64.7 deg | 64.5 / 64.2 deg | 64.3 / 64.3 deg | at least 55 deg | model bench | model fitted to schematic runs |
| Lock time from reset release, N = 20 / 24 | 13.4 / 13.4 us | 13.4 / 13.4 us | 13.4 / 13.4 us | at most 20 us (slow) | model bench | model with the logic in d_cosim |
| Phase error in lock, N = 20 / 24 | 30.2 / 29.4 ps | 24.0 / 24.6 ps | 33.4 / 30.6 ps | at most 50 ps | lock bench, settling run, CI run | model ring and divider, transistor detector, pump, filter and bias |
| Divider periods with a wrong ring count, N = 20 / 24 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | lock bench, transistor run, CI run | schematic with the logic in d_cosim |
| First correction of the wrong sign, N = 20 / 24 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | lock bench, transistor run, CI run | schematic with the logic in d_cosim |
| Power, N = 20 / 24 | 22.5 / 22.5 mW | 19.1 / 19.2 mW | 26.7 / 26.7 mW | at most 30 mW (tt) | lock bench, transistor run, CI run | schematic |
| Step response against the model, N = 20 / 24 | 4.0 / 3.7% | 4.5 / 3.9% | 6.1 / 4.0% | at most 20% | lock bench, CI run | schematic and model |

At fast with N = 20 the transistor run ended after 20 cycles before its error had fallen to half of the step, so its step response is compared over the start of the response only. The rows that miss their limit, and the items not yet built, are listed in `signoff/pending` and described in the design notes. Jitter, reference spur, quadrature spacing and duty cycle are not measured yet.

## Blocks

| Block | Supply | Figures at tt (block testbench) |
|---|---|---|
| refbuf | vdd_cmos | two kit inverters, 45/39 ps edges into 20 fF, 100 ps delay |
| pfd | vdd_cmos | kit flip-flops with a 60 ps reset delay; phase_ok compares the reference and divider edges directly, with a lock window of 710 ps at tt (522 ps at fast, 1021 ps at slow) |
| cp | vdd_cmos | 25 to 100 uA in 16 codes spaced by 1.097, cascodes steered at their drains to vctrl or to a dump line held at vctrl by a follower, up matched to down at the actual vctrl by a replica and amplifier, vmid filtered at about 27 us and tied to the force ladder while forcing |
| lpf | none | R1 5.06 kohm (rppd), C1 116.6 pF and C2 4.87 pF (cap_cmim), designed for I_cp x K_vco / N = 1754 uA MHz/V |
| vtoi | vdd_cmos | rppd-degenerated pair, about 50 uA/V into each fine pin, 28 uA a pin at vmid from a reference that falls by half from -40 to 125 C |
| bias | vdd | bandgap reference (PTAT and VBE/R cores), I x R of rppd within 1% over temperature at the buffer, prescaler and pump outputs, 275 uA into the ring master, 1.5 mW |
| ring | vdd | 32 steered bands, 1.43 to 3.48 GHz, 1.3 to 3.1% apart, 0.33 to 0.39 V single-ended swing, 7.4 mW |
| cmlbuf | vdd | 0.34 V single-ended swing into 30 fF at 2.4 GHz, 50.1% duty, 1.09 mA |
| prescaler | vdd, vdd_cmos | alternates /4 and /5 from 1 GHz (lowest tested) to 4 GHz at slow, 4.4 mW at tt (divider bench, 2.48 GHz, S = 4) |
| counter | vdd_cmos | pulse-swallow program and swallow counts, 12-bit calibration counter, 61 uW at 600 MHz |

![Tuning curves](tuning.png)

![Lock transient](lock.png)

The plots are made by `doc/plots.py` from the runs named in their captions.
