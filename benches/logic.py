#!/usr/bin/env python3
"""Smira logic bench: testbench cases in Icarus and closed-loop cases in ngspice"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from model import coldstart  # noqa: E402
from model.loop import DESIGN_GAIN, TRIM_CODES, TRIM_STEP, TRIM_UNIT  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LOGIC_SOURCES = [ROOT / "logic" / "smira_logic.sv", ROOT / "logic" / "smira_bench.v"]
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
TESTBENCH_CASES = 32
FREF = 100e6
LOOP_GAIN = DESIGN_GAIN
I0 = TRIM_UNIT
STEP = TRIM_STEP
PUMP = [I0 * STEP ** k for k in TRIM_CODES]
FILTER = {"r1": 6.67e3, "c1": 88.2e-12, "c2": 3.68e-12}
PHASE_LIMIT_PS = 50.0
LOCK_LIMIT_US = 20.0
# A plain cold start locks 13.42 us after release. Band 0 is counted once at vmid and
# once more at its force tap, band 31 only at its tap, and each count takes 51 cycles.
# cal_fail from the band search comes 4.74 us after release at the latest.
END_BAND_LOCK_US = {31: 13.93, 0: 14.43}
FAIL_LIMIT_US = 5.0
WORKERS = 2


class Case:
    def __init__(self, name):
        self.name = name
        self.ok = False
        self.detail = ""

    def line(self):
        return f"case {self.name}: {'pass' if self.ok else 'FAIL'} ({self.detail})"


def load_ring(corner):
    data = json.loads((ROOT / "tests" / "cases" / f"ring_{corner}.json").read_text())
    if len(data.get("bands", [])) != 32:
        raise ValueError(f"ring_{corner}.json does not hold 32 bands")
    return data


def band_figures(ring):
    """Frequency at vmid and gain over vmid -/+ 0.2 V of each band."""
    vmid = ring["vmid"]
    figures = []
    for points in ring["bands"]:
        vctrl, freq = np.asarray(points, dtype=float).T
        at = lambda v: float(np.interp(v, vctrl, freq))  # noqa: E731
        figures.append((at(vmid), (at(vmid + 0.2) - at(vmid - 0.2)) / 0.4))
    return figures


def ideal_trim(kvco, ndiv):
    return math.log(LOOP_GAIN * ndiv / (I0 * kvco)) / math.log(STEP)


def acceptable_bands(figures, ndiv):
    """The band nearest the target at vmid, and a neighbour within one count of it."""
    target = ndiv * FREF
    distance = [abs(freq - target) / target for freq, _ in figures]
    best = int(np.argmin(distance))
    return {code for code in (best - 1, best, best + 1)
            if 0 <= code < 32 and distance[code] <= distance[best] + 1.0 / (8 * ndiv)}


# Testbench cases

def run_testbench(folder):
    """Compile and run the SystemVerilog testbench, once plain and once per corner ring."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is missing")
    program = folder / "logic_tb.vvp"
    print("compiling the logic testbench in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH),
                               str(ROOT / "logic" / "smira_logic.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    cases = []
    runs = [("general", [])]
    for corner in CORNERS:
        table = folder / f"ring_{corner}.txt"
        table.write_text("".join(f"{freq:.6e} {gain:.6e}\n"
                                 for freq, gain in band_figures(load_ring(corner))))
        runs.append((corner, [f"+ring={table}", f"+corner={corner}"]))
    for name, arguments in runs:
        print(f"running the testbench ({name})", flush=True)
        result = subprocess.run(["vvp", "-n", str(program)] + arguments,
                                capture_output=True, text=True, timeout=600)
        found = re.findall(r"^case (\S+): (pass|FAIL) \((.*)\)$", result.stdout, re.M)
        for line in result.stdout.splitlines():
            if line.startswith("  "):
                print(line)
        closing = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
        if result.returncode != 0 or len(closing) != 1:
            raise RuntimeError(f"the testbench ({name}) did not finish:\n{result.stdout[-2000:]}"
                               f"{result.stderr[-2000:]}")
        if int(closing[0]) != sum(1 for _, verdict, _ in found if verdict == "FAIL"):
            raise RuntimeError(f"the testbench ({name}) miscounted its failures")
        for case_name, verdict, detail in found:
            case = Case(case_name if name == "general" else f"{case_name}_{name}")
            case.ok = verdict == "pass"
            case.detail = detail
            print(case.line(), flush=True)
            cases.append(case)
    # Cases that a hung testbench never reached count as one failure
    expected = TESTBENCH_CASES + 5 * len(CORNERS)
    reported = sum(1 for case in cases if case.name != "timeout" and not case.name.startswith("timeout_"))
    if reported != expected:
        case = Case("testbench_complete")
        case.detail = f"{reported} of {expected} testbench cases reported"
        print(case.line(), flush=True)
        cases.append(case)
    return cases


# Closed-loop cases

def loop_params(corner, ndiv, **extra):
    ring = load_ring(corner)
    params = {"ndiv": ndiv, "vdd_cmos": ring["vdd_cmos"], "vmid": ring["vmid"],
              "bands": ring["bands"], "icp": PUMP, "reset_width": 100e-12, "offset": 0.0}
    params.update(FILTER)
    params.update(extra)
    return params


def scaled(bands, factor):
    return [[[v, f * factor] for v, f in points] for points in bands]


def check_cold_start(case, result, ring, ndiv):
    figures = band_figures(ring)
    allowed = acceptable_bands(figures, ndiv)
    ideal = ideal_trim(figures[result["band"]][1], ndiv)
    error = result["phase_error_ps"]
    lock_time = result["lock_time_us"]
    case.ok = (result["lock"] == 1 and result["cal_fail"] == 0 and result["ndiv"] == ndiv
               and lock_time is not None and lock_time < LOCK_LIMIT_US
               and result["band"] in allowed and abs(result["trim"] - ideal) <= 0.6
               and error is not None and abs(error) < PHASE_LIMIT_PS)
    lock_text = f"{lock_time:.2f} us" if lock_time is not None else "never"
    error_text = f"{error:.1f} ps" if error is not None else "none"
    case.detail = (f"band {result['band']} (allowed {sorted(allowed)}), trim {result['trim']} "
                   f"(ideal {ideal:.2f}), lock {lock_text}, phase error {error_text}")


def check_end_band(case, result, ring, ndiv, band):
    """Lock in the end band, with the lock time showing its count at the force tap."""
    check_cold_start(case, result, ring, ndiv)
    lock_time = result["lock_time_us"]
    expected = END_BAND_LOCK_US[band]
    on_time = lock_time is not None and abs(lock_time - expected) < 0.015
    case.ok = case.ok and result["band"] == band and on_time
    case.detail += f", end band {band} with lock expected at {expected:.2f} us"


def check_failure(case, result, latest_us):
    rises = result["events"]["cal_fail"]["rise"]
    when = (rises[0] - coldstart.RELEASE) * 1e6 if rises else None
    case.ok = result["cal_fail"] == 1 and result["lock"] == 0 and when is not None and when <= latest_us
    case.detail = (f"cal_fail {result['cal_fail']} at "
                   f"{f'{when:.2f} us' if when is not None else 'never'}, lock {result['lock']}")


def check_relock(case, result, expect_lol, final_ndiv):
    rises = result["events"]["lock"]["rise"]
    falls = result["events"]["lock"]["fall"]
    ratio = result["events"]["ndiv"]
    case.ok = (len(rises) == 2 and len(falls) == 1 and result["lock"] == 1
               and result["lol"] == int(expect_lol) and result["ndiv"] == final_ndiv
               and result["cal_fail"] == 0)
    times = ", ".join(f"{t * 1e6:.2f}" for t in rises)
    rose = f"lock rose at {times} us" if rises else "lock never rose"
    case.detail = (f"{rose}, fell {len(falls)} time(s), lol {result['lol']}, "
                   f"N {result['ndiv']} (changes {[value for _, value in ratio]})")
    return case


def closed_loop_cases():
    """Name, params, checker for every closed-loop case."""
    cases = []
    for corner in CORNERS:
        ring = load_ring(corner)
        for ndiv in (20, 24):
            cases.append((f"cold_start_{corner}_n{ndiv}", loop_params(corner, ndiv),
                          lambda case, result, r=ring, n=ndiv: check_cold_start(case, result, r, n)))

    # End bands beyond the target at vmid. The tt ring is scaled so that band 31 runs
    # 3.4% fast at vmid for N = 20 and band 0 2.1% slow for N = 24, both inside the
    # fine range of vmid -/+ 0.2 V, and then so that each misses by 3% at its force tap.
    tt = load_ring("tt")
    for name, ndiv, band, factor in (("end_band_31_inside_fine_range", 20, 31, 1.249),
                                     ("end_band_0_inside_fine_range", 24, 0, 0.71)):
        ring = dict(tt, bands=scaled(tt["bands"], factor))
        cases.append((name, loop_params("tt", ndiv, bands=ring["bands"]),
                      lambda case, result, r=ring, n=ndiv, b=band: check_end_band(case, result, r, n, b)))
    cases.append(("end_band_31_beyond_fine_range", loop_params("tt", 20, bands=scaled(tt["bands"], 1.397)),
                  lambda case, result: check_failure(case, result, FAIL_LIMIT_US)))
    cases.append(("end_band_0_beyond_fine_range", loop_params("tt", 24, bands=scaled(tt["bands"], 0.676)),
                  lambda case, result: check_failure(case, result, FAIL_LIMIT_US)))

    # ring far too slow for the target, far too fast, and still
    cases.append(("range_misses_above_band_0", loop_params("tt", 24, bands=scaled(tt["bands"], 0.65)),
                  lambda case, result: check_failure(case, result, FAIL_LIMIT_US)))
    cases.append(("range_misses_below_top_band", loop_params("tt", 20, bands=scaled(tt["bands"], 1.6)),
                  lambda case, result: check_failure(case, result, FAIL_LIMIT_US)))
    cases.append(("still_ring", loop_params("tt", 22, bands=scaled(tt["bands"], 0.0)),
                  lambda case, result: check_failure(case, result, FAIL_LIMIT_US)))

    # a detector whose window no pulse fits, so that phase_ok never rises
    cases.append(("no_phase_ok_watchdog", loop_params("tt", 22, window=20e-12),
                  lambda case, result: check_failure(case, result, 20.1)))

    # N written outside 20 to 24 while locked, then a valid change
    cases.append(("n_writes_while_locked",
                  loop_params("tt", 22, stop=28.5e-6, hold=None, writes=[(1380, 0, 0x07), (1420, 0, 0x04)]),
                  lambda case, result: check_relock(case, result, False, 24)))

    # a ring frequency step that breaks lock, with auto_relock
    cases.append(("loss_of_lock_auto_relock",
                  loop_params("tt", 22, stop=28.5e-6, hold=None, auto_relock=True, kick=(14e-6, 0.05)),
                  lambda case, result: check_relock(case, result, True, 22)))
    return cases


def skip_closed_loop(failures):
    """Count every closed-loop case as a failure without running it."""
    planned = closed_loop_cases()
    print(f"the testbench reported {failures} failure(s), so the {len(planned)} closed-loop cases "
          f"were not run; each is counted as a failure", flush=True)
    cases = []
    for name, _, _ in planned:
        case = Case(name)
        case.detail = "not run, because the testbench failed"
        print(case.line(), flush=True)
        cases.append(case)
    return cases


def run_closed_loop(folder):
    library = ROOT / "build" / "logic" / "smira_bench.so"
    if not library.is_file():
        raise RuntimeError(f"{library} is missing, run make logic first")
    newest = max(source.stat().st_mtime for source in LOGIC_SOURCES)
    if library.stat().st_mtime < newest:
        raise RuntimeError(f"{library} is older than the logic sources, run make logic first")

    planned = closed_loop_cases()
    print(f"running {len(planned)} closed-loop cases in ngspice, {WORKERS} at a time", flush=True)

    def one(entry):
        name, params, check = entry
        case = Case(name)
        try:
            result = coldstart.run(params, folder / name)
            check(case, result)
            case.detail += f", {result['cpu_s']:.0f} s CPU"
        except (coldstart.ColdStartError, MeasureError) as error:
            case.ok = False
            case.detail = f"run failed: {str(error).splitlines()[0]}"
        print(case.line(), flush=True)
        return case

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, planned))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases = run_testbench(folder)
        # A logic that fails its testbench is not run around the loop, to save the CPU
        testbench_failures = sum(1 for case in cases if not case.ok)
        if testbench_failures:
            cases += skip_closed_loop(testbench_failures)
        else:
            cases += run_closed_loop(folder)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"logic: {usage.ru_utime + usage.ru_stime:.0f} s of CPU", flush=True)

    failed = [case for case in cases if not case.ok]
    print(f"{len(cases)} cases, {len(failed)} failed")
    for case in failed:
        print(f"miss: {case.line()}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
