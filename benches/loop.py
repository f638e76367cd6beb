#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, crossings, cycle_counts, phase_error, read_raw  # noqa: E402

# Preset band, pump trim and vctrl for each corner and N, read off the tuning
# bench's table at that corner until the calibration logic exists. vctrl is
# set a little off its lock value so that the loop also pulls in frequency.
PRESETS = {
    "tt": {20: (4, 8, 0.60), 21: (5, 8, 0.60), 22: (6, 8, 0.60), 23: (7, 8, 0.60), 24: (8, 8, 0.60)},
    "slow": {20: (4, 8, 0.60), 21: (5, 8, 0.60), 22: (6, 8, 0.60), 23: (7, 8, 0.60), 24: (8, 8, 0.60)},
    "fast": {20: (4, 8, 0.60), 21: (5, 8, 0.60), 22: (6, 8, 0.60), 23: (7, 8, 0.60), 24: (8, 8, 0.60)},
}

REFERENCE_PERIOD = 10e-9
RESET_RELEASE = 20e-9
SETTLE_TIME = 2.0e-6
WINDOW_CYCLES = 10
STEPS_PER_CYCLE = 50

DECK = """* Smira closed loop on transistors
.include {header}
.include {netlist}
.include {root}/circuits/smira.spice

* supplies
Vvdd vdd 0 {{vdd}}
Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}

* reference from a 50 ohm source with real edges
Vref ref_source 0 pulse(0 {{vdd_cmos}} {ref_delay} 150p 150p 4.85n 10n)
Rref ref_source ref_in 50
Cpad ref_in 0 200f

* preset codes until the logic exists
{codes}
Vrst rst_n 0 pwl(0 0 {release} 0 {release_end} {{vdd_cmos}})

xsmira ref_in rst_n b0 b1 b2 b3 trim0 trim1 trim2 trim3 en force_en force_sel0 force_sel1
+ precharge cal gate s0 s1 s2 p0 p90 p180 p270 phase_ok
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vdd_cmos 0 smira

* serializer inputs
Cp0 p0 0 30f
Cp90 p90 0 30f
Cp180 p180 0 30f
Cp270 p270 0 30f

* preset filter state and a kick to start the ring
.ic v(xsmira.vctrl)={vctrl} v(xsmira.vc1)={vctrl} v(xsmira.o0p)={{vdd-0.1}} v(xsmira.o0n)={{vdd-0.4}}

.options method=trap
.save v(xsmira.ref) v(xsmira.fb) v(p0) v(p180) v(xsmira.vctrl) v(xsmira.up) v(xsmira.dn) i(vvdd) i(vvdd_cmos)
.tran {step} {stop} 0 {step}
.control
run
write {raw} v(xsmira.ref) v(xsmira.fb) v(p0) v(p180) v(xsmira.vctrl) v(xsmira.up) v(xsmira.dn) i(vvdd) i(vvdd_cmos)
.endc
.end
"""


def code_sources(ndiv, band, trim):
    """Bench sources for the logic's outputs: band, trim, pump and divider controls."""
    levels = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    levels |= {f"trim{bit}": trim >> bit & 1 for bit in range(4)}
    levels |= {f"s{bit}": (ndiv - 20) >> bit & 1 for bit in range(3)}
    levels |= {"en": 1, "force_en": 0, "force_sel0": 0, "force_sel1": 0, "precharge": 0, "cal": 0, "gate": 0}
    return "\n".join(f"V{name} {name} 0 {'{vdd_cmos}' if level else '0'}" for name, level in levels.items())


def run_lock(header, netlist, folder, corner, ndiv, vdd, vdd_cmos):
    band, trim, vctrl = PRESETS[corner][ndiv]
    frequency = ndiv / REFERENCE_PERIOD
    step = 1 / (frequency * STEPS_PER_CYCLE)
    stop = RESET_RELEASE + SETTLE_TIME
    raw = folder / "lock.raw"
    deck = folder / "lock.sp"

    # Place the first reference edge well away from the divider's first edge
    ref_delay = RESET_RELEASE + ndiv / frequency + 1.0e-9
    deck.write_text(DECK.format(
        header=header, netlist=netlist, root=ROOT, codes=code_sources(ndiv, band, trim),
        ref_delay=f"{ref_delay * 1e9:.4f}n", release=f"{RESET_RELEASE * 1e9:.3f}n",
        release_end=f"{RESET_RELEASE * 1e9 + 0.1:.3f}n", vctrl=vctrl,
        step=f"{step * 1e12:.3f}p", stop=f"{stop * 1e9:.1f}n", raw=raw))

    print(f"lock: corner {corner}, N = {ndiv}, band {band}, trim {trim}, vctrl preset {vctrl} V", flush=True)
    started = time.process_time()
    wall = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "lock.log").write_text(done.stdout + done.stderr)
    cpu = time.process_time() - started
    children = os.times()
    cpu = children.children_user + children.children_system
    if done.returncode != 0 or not raw.exists():
        sys.exit(f"lock: ngspice failed (exit {done.returncode}); see {folder / 'lock.log'}")
    print(f"lock: transistor run took {cpu:.0f} s of CPU, {time.time() - wall:.0f} s wall", flush=True)
    return read_raw(raw), cpu, ref_delay


def judge(wave, ndiv, vdd, vdd_cmos, ref_delay):
    """Figures over the last ten reference cycles, and the sign of the first correction."""
    time_axis = wave.time
    ref = crossings(time_axis, wave["v(xsmira.ref)"], vdd_cmos / 2, "rise")
    fb = crossings(time_axis, wave["v(xsmira.fb)"], vdd_cmos / 2, "rise")
    ring = crossings(time_axis, wave["v(p0)"] - wave["v(p180)"], 0.0, "rise")
    if len(ref) < WINDOW_CYCLES + 2 or len(fb) < WINDOW_CYCLES + 2:
        raise MeasureError(f"only {len(ref)} reference and {len(fb)} divider edges in the run")

    # Initial error from the first pair of edges
    initial = phase_error(ref[:1], fb[:3])[0]

    # Settled phase error over the last ten reference cycles
    last_ref = ref[-WINDOW_CYCLES:]
    errors = phase_error(last_ref, fb)
    phase_error_ps = float(np.max(np.abs(errors)) * 1e12)

    # Ring cycles in each of the last ten divider periods
    windows = fb[-(WINDOW_CYCLES + 1):]
    counts = cycle_counts(ring, windows)
    count_errors = int(np.sum(counts != ndiv))

    # First correction: a late divider edge must pull vctrl up
    first_ref = ref[0]
    vctrl = wave["v(xsmira.vctrl)"]
    before = np.interp(first_ref - 0.5e-9, time_axis, vctrl)
    after = np.interp(first_ref + REFERENCE_PERIOD - 0.5e-9, time_axis, vctrl)
    wrong_sign = int(np.sign(after - before) != np.sign(initial)) if initial != 0 else 1

    # Power from both supplies over the same window
    window = (time_axis >= last_ref[0]) & (time_axis <= last_ref[-1])
    supply = -(wave["i(vvdd)"] * vdd + wave["i(vvdd_cmos)"] * vdd_cmos)
    power_mw = float(np.trapezoid(supply[window], time_axis[window]) / (last_ref[-1] - last_ref[0]) * 1e3)

    return {
        "initial_error_ps": initial * 1e12,
        "phase_error_ps": phase_error_ps,
        "count_errors": count_errors,
        "wrong_sign": wrong_sign,
        "power_mw": power_mw,
        "vctrl_final_v": float(np.mean(vctrl[window])),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lock"])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--ndiv", type=int, default=os.environ.get("SIGNOFF_NDIV"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vdd-cmos", type=float, default=os.environ.get("SIGNOFF_VDD_CMOS"))
    options = parser.parse_args()
    missing = [name for name, value in vars(options).items() if value is None]
    if missing:
        sys.exit(f"loop: missing {', '.join(missing)} (set the SIGNOFF_ variables or give the options)")

    folder = Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wave, cpu, ref_delay = run_lock(Path(options.header).resolve(), Path(options.netlist).resolve(), folder,
                                    options.corner, options.ndiv, options.vdd, options.vdd_cmos)
    try:
        figures = judge(wave, options.ndiv, options.vdd, options.vdd_cmos, ref_delay)
    except MeasureError as error:
        sys.exit(f"lock: {error}")
    if abs(figures["initial_error_ps"]) < 500:
        sys.exit(f"lock: initial phase error {figures['initial_error_ps']:.0f} ps is under 0.5 ns")

    # Report, each figure from the transistor run
    print(f"lock: figures from the transistor run at {options.corner}, N = {options.ndiv}")
    figures["transistor_cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
