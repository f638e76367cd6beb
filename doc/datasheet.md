# Smira datasheet

Smira is an integer-N charge-pump PLL for IHP SG13G2 that multiplies a 100 MHz reference by N = 20 to 24 and drives four quadrature CML phases at 2.0 to 2.4 GHz. Its oscillator is a four-stage differential HBT ring tuned by the latch share of each stage's tail current.

The ring with its bias filter is drawn. Every bench that runs the ring simulates its extraction (capacitance only, parallel fingers merged by `layout/merge.py`), with a 10 fF route estimate on each ring pin, and every other block runs from its schematic with estimated wire loads, at the run named beside each figure. The Source column says which. Figures that the specification asks for and that are not yet met are listed in `signoff/pending`.

## Area

The drawn ring cell, with its four stages, band switches, fine mirrors and its rppd and cap_cmim bias filter, measures 232.3 by 179.3 um, 41,661 um² (ring.area_um2 from `signoff run signoff/ring.toml`). The other blocks are not drawn, so the area of the whole IP is not stated.

![Ring layout](layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 100 MHz reference, from a 50 ohm source |
| rst_n | in | reset, active low, released on the reference clock |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register writes, one reference cycle each |
| reg_rdata[7:0] | out | register read data, following reg_addr |
| p0, p90, p180, p270 | out | CML phases, each into 30 fF |
| lock, lol, cal_fail | out | lock, sticky loss of lock, calibration failure |
| band[4:0], cp_trim[4:0] | out | band code (0 is the fastest band) and pump trim (I_cp = 15 uA x 1.097^k, codes 0 to 20) |
| vdd, vdd_cmos, vss | supply | 1.8 V HBT supply, 1.2 V CMOS supply, ground |

The digital pins switch at vdd_cmos levels. The registers and the start-up sequence are described in the logic guide, Calibration logic.

## Operating conditions

| Corner | Process | vdd | vdd_cmos | Temperature |
|---|---|---|---|---|
| tt | typical | 1.8 V | 1.2 V | 25 C |
| slow | ss, resistors, capacitors and HBTs worst case | 1.71 V | 1.14 V | 125 C |
| fast | ff, resistors, capacitors and HBTs best case | 1.89 V | 1.26 V | -40 C |

## Figures

Each figure is from the clean-clone CI run of commit 5d2b043 (`signoff run signoff/smira.toml` and `signoff run signoff/ring.toml` in `bash .ci/run`).

| Parameter | tt | slow | fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Highest frequency of the ring alone | 3.21 GHz | 2.59 GHz | 3.98 GHz | at least 2.4 GHz | ring bench (signoff/ring.toml) | extracted ring, schematic vtoi, bias and buffers |
| Lowest frequency over all bands | 1.16 GHz | 1.02 GHz | 1.34 GHz | at most 2.0 GHz | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| Highest frequency over all bands | 3.21 GHz | 2.59 GHz | 3.97 GHz | at least 2.4 GHz | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| Smallest overlap of adjacent bands, vmid +- 0.25 V / +- 0.2 V | 80.4 / 77.2% | 70.3 / 67.5% | 84.4 / 81.8% | at least 10% | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| Smallest single-ended ring swing | 0.352 V | 0.376 V | 0.342 V | at least 0.3 V | tuning bench | extracted ring, schematic vtoi, bias and buffers |
| vctrl excursion that holds codes over -40 to 125 C | 0.127 V | 0.156 V | 0.128 V | at most 0.2 V | drift bench | extracted ring, schematic vtoi, bias and buffers |
| Peak phase error after a 5% supply step | 156.4 ps | 219.6 ps | 242.4 ps | at most 250 ps, lol low | supply bench | extracted ring, schematic vtoi, bias, pump and filter, loop in the model |
| Static phase offset, codes 0 and 20, vmid and vmid +- 0.2 V | 7.5 ps | 9.8 ps | 3.2 ps | at most 15 ps | pump bench, vctrl held by a source | schematic |
| Static phase offset, codes 0 and 20, vctrl free on the filter | 2.85 ps | 1.98 ps | 1.02 ps | at most 5 ps | pump bench, vc1 held by a source | schematic |
| Band and trim margins, N = 20 / 24 | 10, 7 / 13, 10 | 13, 6 / 3, 2 | 4, 2 / 10, 5 | two codes or more from either end | model bench | model with the logic in d_cosim |
| Closed-loop bandwidth, N = 20 / 24 | 2.27 / 2.27 MHz | 2.22 / 2.26 MHz | 2.16 / 2.31 MHz | 1.4 to 2.6 MHz | model bench | model fitted to runs of the extracted ring and schematic blocks |
| Phase margin, N = 20 / 24 | 64.4 / 64.4 deg | 63.9 / 63.8 deg | 64.3 / 64.3 deg | at least 55 deg | model bench | as above |
| Lock time from reset release, N = 20 / 24 | 13.4 / 13.4 us | 13.4 / 13.4 us | 13.4 / 13.4 us | at most 20 us (slow) | model bench | model with the logic in d_cosim |
| Phase error in lock, N = 20 / 24 | 21.6 / 24.9 ps | 29.7 / 26.7 ps | 29.4 / 27.9 ps | at most 50 ps | lock bench, settling run | model ring and divider around schematic refbuf, detector, pump, filter and bias |
| Divider periods with a wrong ring count, N = 20 / 24 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | lock bench, transistor run | extracted ring, schematic blocks, logic in d_cosim |
| First correction of the wrong sign, N = 20 / 24 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | lock bench, transistor run | as above |
| Power, N = 24 | 23.7 mW | | | at most 30 mW (tt) | lock bench, transistor run | as above |
| Step response against the model, N = 20 / 24 | 8.8 / 7.7% | 7.0 / 7.0% | 26.3 / 19.2% | at most 20% (missed at fast, N = 20) | lock bench | transistor run against the model |
| Integrated jitter, 10 kHz to 50 MHz, N = 20 / 24 | | 4.55 / 3.98 ps | | at most 8 ps (stretch 6 ps), slow | jitter bench | estimate from the ISF, .noise device spectra and the fitted loop, extracted ring |
| Reference spur at 100 MHz, N = 24, largest gain | -80.4 dBc | -86.2 dBc | -79.8 dBc | at most -35 dBc | spur bench | schematic detector, pump, filter and bias around the model ring, gain from the extracted ring |
| Quadrature spacing error, 10 samples, N = 20 / 24 | 1.92 to 5.89 / 1.89 to 5.10 ps | | | at most 3 ps (missed) | quadrature bench | extracted ring, schematic buffers, fixed-seed mismatch |
| Duty cycle, 10 samples, N = 20 / 24 | 48.78 to 51.28 / 48.80 to 51.48% | | | 48 to 52% | duty bench | extracted ring, schematic buffers, fixed-seed mismatch |
| Logic setup and hold slack, 5% derate | 0.500 ns at slow, 0.115 ns at fast, 0 violations | | | at least 0 ns | flow bench | routed logic |

The quadrature row misses under the kit's HBT area mismatch, and three recorded attempts in the design notes show it out of reach for this ring, so it is printed as unmet with its best figure. Every row that misses its limit and every item not yet built stands in `signoff/pending`, and the design notes describe each failure. The [margin table](margins.md) lists every row's smallest margin over the corners, weakest first, and the bench guide gives the method of each bench and the runs behind its figures.

## Blocks

| Block | Supply | Figures at tt (block testbench) |
|---|---|---|
| refbuf | vdd_cmos | two kit inverters, 45/39 ps edges into 20 fF, 100 ps delay |
| pfd | vdd_cmos | kit flip-flops with a 60 ps reset delay; phase_ok compares the reference and divider edges directly, with a lock window of 710 ps at tt (522 ps at fast, 1021 ps at slow) |
| cp | vdd_cmos | 15 to 95 uA in 21 codes spaced by 1.097 (codes 21 to 31 give code 20), cascodes steered at their drains to vctrl or to a dump line held at vctrl by a follower, up matched to down at the actual vctrl by a replica and amplifier, vmid filtered at about 27 us and tied to the force ladder while forcing |
| lpf | none | R1 6.67 kohm (rppd), C1 88.2 pF and C2 3.68 pF (cap_cmim), designed for I_cp x K_vco / N = 1330 uA MHz/V |
| vtoi | vdd | rppd-degenerated hv PMOS pair from vdd, tails of about 300 uA each at 25 C behind a 1 us gate filter, drains straight into the ring's fine diodes; each stage takes a third of each pin, about 100 uA a stage at vmid and 163 uA/V over vmid +- 0.2 V at tt (122 and 198 uA/V at slow and fast), from a reference that falls by half from -40 to 125 C |
| bias | vdd | bandgap reference (PTAT and VBE/R cores), I x R of rppd within 1% over temperature at the buffer, prescaler and pump outputs, 288 uA into the ring master (34 PTAT to 12 VBE/R fingers), 1.5 mW |
| ring | vdd | 32 steered bands, 1.23 to 3.41 GHz at tt, 0.34 to 0.39 V single-ended swing, fine devices cascoded off the emitters, bias line filtered by 100 kohm and 19.5 pF (pole near 80 kHz) with a precharge bypass |
| cmlbuf | vdd | 0.34 V single-ended swing into 30 fF at 2.4 GHz, 50.1% duty, 1.09 mA |
| prescaler | vdd, vdd_cmos | alternates /4 and /5 from 1 GHz (lowest tested) to 4 GHz at slow, 4.4 mW at tt (divider bench, 2.48 GHz, S = 4) |
| counter | vdd_cmos | pulse-swallow program and swallow counts, 12-bit calibration counter, 61 uW at 600 MHz |

![Tuning curves](tuning.png)

![Lock transient](lock.png)

![Phase noise by source](phase_noise.png)

The tuning and lock plots are made by `doc/plots.py` from the runs named in their captions, which were made on the schematic ring before it was drawn and were not remade. The phase noise plot is made by `doc/phase_noise.py` from a jitter bench run, and the layout picture by `layout/plot.py` from `build/gds/ring.gds`.
