# Calibration logic

The calibration logic (`logic/smira_logic.sv`) starts the loop, chooses the ring's band and the pump's trim, and watches lock. It runs on the reference clock alone. Every flip-flop is reset asynchronously by `rst_n`, and the release is synchronised by two flip-flops, so register writes count from the third reference edge after `rst_n` rises. In ngspice the logic is co-simulated through d_cosim with a Verilator library that `make logic` builds into `build/logic/`.

## Start-up sequence

After reset release the logic waits, then calibrates and acquires. The counts come from the counter's 12-bit ripple stage on the /4 prescaler output. The logic keeps the count at the cycle before the gate opens, reads it three cycles after the gate closes and subtracts modulo 4096. A count of zero is treated as too slow. The counter passes the gate through two flip-flops on the prescaler clock and a clock gate. Its window therefore lags the logic's by a few nanoseconds at both ends and keeps its length, and its ripple has settled long before the read. The cold start model counts with no lag.

Every analog control (band, trim, en, force_en, force_sel, precharge, cal, gate and s) is driven straight from a flip-flop, to keep decode glitches away from the counter's gate and the ring's switches. The controls are decoded from the next state and registered. Each one therefore changes on the reference edge that starts its state, as it would from a decode of the present state.

| State | Cycles | Outputs | Action |
|---|---|---|---|
| idle | 16 | pump off, nothing forced, cal low, codes from BAND and TRIM | lets the bias settle |
| precharge | 100 | precharge, cal, vctrl forced to vmid, band 16 | settles the ring at the first trial band |
| search | 5 x 51 | precharge, cal, vmid | each step settles 16, counts 32 against 8 x N, waits 3; a count above target keeps the bit |
| choose | 1, or 51 | precharge, cal, vmid | keeps the nearer of c and c + 1, counting band 0 first when the search ended there |
| end band | 51, only after band 31 counted fast or band 0 slow | precharge, cal, vmid - 0.2 V for band 31, vmid + 0.2 V for band 0 | counts the end band again as a search step; the band is kept unless the count is still on the wrong side |
| gain | 2 x 291 | precharge, cal, vmid - 0.2 V, then vmid + 0.2 V | settles 32, counts 256, waits 3 |
| trim | 23 | precharge, cal | compares one code a cycle and chooses cp_trim |
| acquire | 300 | vmid forced for 50 cycles, then the pump on | |
| track | | pump on | lock after 64 consecutive cycles with phase_ok |

From reset release to lock the sequence takes 1,343 reference cycles (13.4 us), or 1,393 when band 0 is counted. The end band's count adds 51 cycles. A lock in band 31 that needs vctrl below vmid takes 1,394 cycles, and one in band 0 that needs vctrl above vmid takes 1,444.

The trim makes I_cp x K_vco / N nearest 1330 uA MHz/V, the loop filter's design gain. K_vco is the gain count difference x 100 MHz / (64 x 0.4 V), and I_cp is 15 uA x 1.097^k for codes 0 to 20, so the logic takes the code k whose value of difference x 1.097^k lies nearest 22.70 x N on a logarithmic scale. The thresholds sit at the geometric midpoints of adjacent codes. The pump decodes codes 21 to 31 as code 20, and the logic never chooses them.

An end band is judged by its fine range. When the search ends at band 31 still counting fast, the ring may still reach the target with vctrl below vmid, and band 31 is counted again with vctrl forced to vmid - 0.2 V. When band 0 counts slow, it is counted again at vmid + 0.2 V. cal_fail is raised only if that count is still on the wrong side of the target.

## Failures and restarts

cal_fail is raised, and the logic holds vctrl at vmid with the pump off, in each of these cases:

- the search ends at band 31 counting fast, and band 31 still counts fast at vmid - 0.2 V;
- band 0 counts slow, and still counts slow at vmid + 0.2 V;
- the gain difference is zero, negative, or needs a code outside 0 to 20;
- no lock 2,000 cycles after reset release or a restart (watchdog).

A change of N, the restart bit, leaving manual mode, or a loss of lock with auto_relock set, starts the sequence again from precharge and clears cal_fail. Loss of lock is 4 consecutive cycles without phase_ok while locked. It sets lol, which stays high until 1 is written to its bit. Without auto_relock the logic keeps the pump on and can lock again.

In manual mode the logic drives N, BAND and TRIM from the registers and keeps the pump on, with no precharge, search or acquire. A write of N in manual mode does not restart, and lock detection runs as in track. To start a transistor deck in lock, write BAND and TRIM first and then CTRL with manual set, within the 16 idle cycles. The band and trim outputs follow the registers during idle, so the preset codes reach the ring at once.

## Registers

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | n_minus_20[2:0], restart[3], auto_relock[4], manual[5] | read and write, restart reads 0 | 0x00 |
| 1 | BAND | band[4:0] | write sets the manual band, read gives the band in use | 0x10 |
| 2 | TRIM | cp_trim[4:0] | write sets the manual trim, read gives the trim in use | 0x0a |
| 3 | STATUS | lock[0], lol[1], cal_fail[2], busy[3] | read, write 1 to bit 1 clears lol | 0x08 |
| 4 | GAIN_LOW | difference[7:0] | read | 0x00 |
| 5 | GAIN_HIGH | difference[15:8] | read | 0x00 |

A write of CTRL with n_minus_20 above 4 keeps the previous N and applies the other fields. Writes take one reference cycle with `reg_we` high, and `reg_rdata` follows `reg_addr` without a clock.

## Ports of the top level

`circuits/smira.spice` holds the logic through d_cosim. Its subcircuit ports are, in order:

```
ref_in rst_n reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
reg_wdata0 .. reg_wdata7 reg_rdata0 .. reg_rdata7
p0 p90 p180 p270 lock lol cal_fail band0 .. band4 cp_trim0 .. cp_trim3 vdd vdd_cmos vss
```

The d_cosim model `smira_logic` is defined in `build/logic/smira_logic.inc`, which `make logic` writes with the library's absolute path and `circuits/smira.spice` includes. The bridges have explicit delays (10 ps in, 50 ps edges out) and switch at the corner's vdd_cmos.

## Co-simulation vectors

Verilator reorders ports, so each wrapper has one input and one output vector. The first node of a d_cosim vector is the wrapper's most significant bit.

| Wrapper | Input vector, first node first | Output vector, first node first |
|---|---|---|
| `logic/smira_cosim.v` (top level) | ref, rst_n, phase_ok, q11..q0, reg_we, reg_addr3..0, reg_wdata7..0 | band4..0, cp_trim3..0, en, force_en, force_sel1, force_sel0, precharge, cal, gate, s2..0, lock, lol, cal_fail, reg_rdata7..0 |
| `logic/smira_bench.v` (cold start) | ref, rst_n, wide, q11..q0, reg_we, reg_addr3..0, reg_wdata7..0 | as above |

`tests/test_logic.py` checks this order on the top level with every block replaced by resistors.

## Cold start on the behavioural loop

`model/coldstart.py` runs the cold start from reset release on a behavioural loop around the logic (deck `model/coldstart.sp`). Its docstring lists the parameters and results. The ring is a table of frequency against vctrl for each band, followed with a 5 ns time constant while precharge is high and 170 ns while it is low. The prescaler and ripple counter are an integrator of f/4 while gate is high, whose integer part drives q. The detector is the behavioural tri-state detector of the model deck, with a reset delay, a static offset and a lock window (0.8 ns) whose overrun is counted beside the logic in `logic/smira_bench.v`. The pump's output fades within 0.15 V of either rail. In cal mode the detector's inputs are held low, because the pump is off and their edges would otherwise set the time step. The time step then grows to 1 ns, and since the bridge samples the reference at time points, the logic's clock edges carry up to 1 ns of jitter, about half a count in a 32-cycle window.

A run ends 2 us after lock rises (the hold time, so that the phase error has settled), when cal_fail rises, or at its stop time. A run that needs more than 500,000 time points ends there and is reported as failed.

```
python3 model/coldstart.py params.json build/coldstart
```

## Logic bench

`benches/logic.py` (bench `logic`) prints `failures`, the number of failed cases, and lists every case. The testbench `benches/logic_tb.sv` runs in Icarus against a behavioural ring with counts computed per reference cycle. The closed-loop cases run the cold start deck in ngspice on each corner's ring table in `tests/cases/`, which `tests/cases/make_ring_tables.py` generates.

| Case | Where | Checks |
|---|---|---|
| reset_values, restart_bit, gain_register, n_out_of_range | testbench | register reset values, self-clearing restart, GAIN bytes, N outside 20 to 24 ignored while locked |
| idle_before_precharge, sequence | testbench | 16 idle cycles with nothing driven, precharge held through search, choose and gain, gate lengths, force codes, 50 forced cycles in acquire |
| target_nearer_faster_band, target_nearer_slower_band, target_just_below_band_edge, target_just_above_band_edge, band_0_kept, band_1_after_band_0 | testbench | band choice on both sides of a band edge and at band 0 |
| band_31_inside_fine_range, band_0_inside_fine_range | testbench | end band 48 MHz beyond the target at vmid, 0.3 of the 160 MHz by which its force tap moves it, locks in that band after 1,394 or 1,444 cycles, with the gate windows and force taps of the end band's count |
| band_31_beyond_fine_range, band_0_beyond_fine_range | testbench | end band 192 MHz beyond the target at vmid ends in cal_fail after the end band's count |
| every_n_20 to every_n_24, also on the tt, slow and fast tables | testbench | band nearest the target (or a neighbour within one count), trim within 0.6 code of the ideal, lock |
| range_above_top_band, range_below_band_0, still_ring, watchdog, gain_above_trim_range, gain_below_trim_range | testbench | cal_fail without a hang |
| trim_against_ideal | testbench | trim within 0.6 code of the ideal for K_vco from 420 to 1,300 MHz/V at N = 20, 22 and 24 |
| loss_of_lock_sticky, auto_relock, n_change_while_locked, manual_mode | testbench | lock and lol timing, restarts, manual mode |
| cold_start_CORNER_n20, cold_start_CORNER_n24 | ngspice | band, trim, lock within 20 us, phase error within 50 ps |
| end_band_31_inside_fine_range, end_band_0_inside_fine_range | ngspice | the tt ring scaled so that band 31 runs 3.4% fast at vmid (N = 20) or band 0 2.1% slow (N = 24): lock in that band at 13.93 or 14.43 us, with band, trim and phase error checked as in a cold start |
| end_band_31_beyond_fine_range, end_band_0_beyond_fine_range | ngspice | the same end band still 3.0% fast or 2.9% slow at its force tap: cal_fail within 5 us and no lock |
| range_misses_above_band_0, range_misses_below_top_band, still_ring | ngspice | cal_fail within 5 us and no lock |
| no_phase_ok_watchdog | ngspice | cal_fail at 20.0 us from a lock window no pulse fits |
| n_writes_while_locked | ngspice | N = 27 written while locked is ignored, N = 24 restarts and relocks |
| loss_of_lock_auto_relock | ngspice | a 5% ring step breaks lock, lol stays, the logic recalibrates and relocks |

The testbench runs first. When it reports a failure, the closed-loop cases are not run, and the bench lists each of them as a failure that was not run. The bench prints its CPU time (its child processes, user and system). In the run of this version (`signoff sim signoff/smira.toml logic`, Icarus testbench and behavioural loop, two ngspice runs at a time on a loaded machine) 0 of 63 cases failed and the bench took 320 s of CPU with the five-bit trim (291 s with the four-bit trim). A rerun on a copy with the planted wrong-way search (`tests/faults/logic_search_wrong_way.patch`) failed 39 testbench cases, counted 55 failures and took 3 s of CPU. The ring tables are not yet the five-bit ring's own. They spread the 16-band schematic ring's range and gain at each corner over 32 bands at a constant ratio.

`tests/test_logic.py` synthesises the logic in Yosys and checks that every bit of the analog controls is the output of a flip-flop.

## Reset test

`benches/reset.py` (bench `reset`) runs `benches/reset_tb.sv` on the co-simulated wrapper in Icarus and prints `unknown_outputs`, the number of output bits that were X or Z at any of four checks (in reset, 4 cycles after release, in precharge and in the search), reading every register address at each. It prints its CPU time, 0.1 s in the run of this version.
