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

In manual mode the logic drives N, BAND and TRIM from the registers and keeps the pump on, with no precharge, search or acquire. A write of N in manual mode does not restart, and lock detection runs as in track. A transistor deck that starts in manual mode writes BAND and TRIM first and then CTRL with manual set, within the 16 idle cycles, so the preset codes reach the ring at once. The pump stays off until the CTRL write and the loop loses phase while the pump comes on, so a deck that must start in lock also holds the filter and the pump's nodes at their lock values, as the lock bench does (Bench guide, Closed-loop bench).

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

## Layout flow

`flow/flow.py` takes the logic through the stock OpenROAD flow scripts (`$FLOW_HOME`) on the ihp-sg13g2 platform and then checks the routed block itself. Yosys reads the SystemVerilog with read_slang and synthesises for area. OpenROAD floorplans, places, builds the clock tree, repairs timing, routes and places filler. The script then extracts the routed layout with the platform's OpenRCX rules and times it at the slow and at the fast standard-cell corner, one corner to an OpenROAD run, with the constraints of `flow/constraint.sdc`. It reads the detailed router's violation report and runs the antenna check on the final layout. It prints its progress and CPU time after every step, and the three figures that the rows setup_slack, hold_slack and route_violations read:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack of the two corners |
| hold_slack_ns | worst hold or removal slack of the two corners |
| violations | the router's remaining violations plus the nets that break the antenna rule |

A failed step, a missing report, a figure it cannot read, or an unconstrained path that check_setup reports ends the script with an error, so a figure is never printed for something that was not read.

### Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs at both corners (1.08 V, 125 C and 1.32 V, -40 C libraries) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.2 ns, 0.1 ns | margin for the difference between the flow's estimated parasitics and the extraction |
| ABC_AREA | 1 | 100 MHz leaves ample slack |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.55 | a square core, with room for the router |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 1 | spreads the cells, so that the router finds access to their pins on Metal2 more easily |
| IO_CONSTRAINTS | `flow/pins.tcl` | register interface, reset and flags on the left edge, analog status and controls on the right |
| MAKE_TRACKS | `flow/tracks.tcl` | Metal1 to Metal5 on a 0.48 um pitch in x and 0.42 um in y, the cells' grid, which the platform's tracks miss |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the library's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the constraints are read again once the tree is built, so that port delays count from the mean clock arrival before timing repair |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL | sg13g2_fill_1 and sg13g2_fill_2, `flow/fill.tcl` | no decap cells, and placed before detailed routing, so that the router's check covers them |

The timing runs scale the extracted resistance and capacitance up by 11% at the slow corner and down by 11% at the fast one, because the platform has one set of extraction rules. The kit's libraries at 1.08 V and 1.32 V lie outside the 1.14 to 1.26 V range of vdd_cmos, so both corners are pessimistic.

### Constraints

The reference clock has a 10 ns period, with 0.2 ns of setup and 0.05 ns of hold uncertainty and a 5% derate, early and late, on cells and nets. Port delays count from the mean clock arrival at the registers once the tree is built (`at_mean_arrival` of signoff's `sdc.tcl`).

| Ports | Delay, max and min | Driver or load | Reason |
|---|---|---|---|
| reg_we, reg_addr, reg_wdata | 3.5 ns, 0 | sg13g2_buf_2 | launched by flip-flops on the reference outside the block |
| reg_rdata, lock, lol, cal_fail | 3.5 ns, 0 | 10 fF | captured by flip-flops on the reference, which leaves 3 ns for reg_addr through the read mux |
| phase_ok, q | 4 ns, 0 | sg13g2_buf_1 | phase_ok settles within about 2 ns of the reference edge, and q is read three cycles after the gate closes |
| band, trim, en, force_en, force_sel, precharge, cal, gate, s | 5 ns, 0 | 15 fF | static for many cycles, so half a period bounds the skew across each bus |
| rst_n | 2 ns maximum delay, no hold check | sg13g2_buf_2 | asserted at any time, released through the two-stage synchroniser |

### Results

In the run of this version (`signoff sim signoff/smira.toml flow --out build/flow/sim3`, routed layout extracted at each corner):

| Figure | Value | Path |
|---|---|---|
| setup slack | 0.500 ns at slow | q[1] through the count comparison to force_sel[0] |
| hold slack | 0.115 ns at fast | the en and force_sel flip-flops to their output ports |
| setup slack at fast, hold slack at slow | 1.579 ns, 0.342 ns | |
| routing violations | 0 | |
| antenna violations | 0 | |
| cells, fillers aside | 2,734, of which 162 flip-flops and 53 clock buffers | |
| cell area | 31,861 um2, 49% of the core | |
| die | 291.6 x 291.6 um | |
| CPU time | 346 s, 213 s of wall time on 2 threads | |

Two more runs of these settings, one from a clean clone with an empty environment and HOME (`make flow`), gave the same figures in 286 and 295 s of CPU. The routing step takes about three quarters of the CPU time, and its share grows when the machine is loaded.

### Running the flow

```
make flow                                   # run folder build/flow/run
signoff sim signoff/smira.toml flow         # the bench, in signoff's run folder
python3 flow/flow.py --out build/flow/run --time-only
```

The last line times an earlier run's layout again, for example after you change the constraints. Each run starts from an empty `orfs/` folder inside its run folder, which holds the flow's results (`6_final.odb`, `6_final.gds`, the netlist `1_2_yosys.v`), its logs and reports, and the timing runs' paths in `timing/slow/` and `timing/fast/`. None of these are committed. The script needs `$FLOW_HOME`, openroad, yosys, klayout, GNU time and a Python 3 with PyYAML for the flow's own utility scripts, which `.ci/run` checks or installs.
