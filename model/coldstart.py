#!/usr/bin/env python3
"""Smira cold start on the behavioural loop with the logic in d_cosim

run(params, folder) writes model/coldstart.sp into folder with the given
parameters, simulates it in ngspice with the logic's Verilator library
(build/logic/smira_bench.so) and returns what the logic chose and when the
loop locked. The reset is released at 20 ns and N is written into CTRL two
reference cycles later, inside the logic's idle time.

params (dict), SI units throughout:
    ndiv          N, 20 to 24 (written to CTRL; other values are written too,
                  so that a bench can check they are ignored)
    vdd_cmos      CMOS supply (V), also the logic and detector level
    vmid          vctrl at the force switches' middle tap (V)
    bands         32 lists of (vctrl, f) points, one list per band code, f in
                  Hz; band 0 is the fastest
    icp           21 pump currents (A), one per trim code at vmid, or 21 lists
                  of (vctrl, I) points
    r1, c1, c2    loop filter (ohm, F, F)
    reset_width   detector reset path delay (s)
    offset        static phase offset in lock, feedback minus reference (s)
optional:
    window        lock window of the detector (s), 0.8e-9
    auto_relock   set CTRL's auto_relock with N, False
    writes        extra register writes, list of (cycle, address, data); the
                  cycle counts reference cycles from reset release
    kick          (time, relative step) of the ring frequency, (0, 0) for none
    stop          end of the run (s), 22e-6
    hold          time the run goes on after lock rises (s), 2e-6; None runs
                  on to stop. Every run ends when cal_fail rises
    maxstep       largest time step (s), 1e-9
    max_points    time points after which the run ends early and fails,
                  500000 (the longest bench case takes about 230000)
    rforce        force switch resistance (ohm), 1e3
    tau_fast, tau_slow  ring bias time constants with precharge high and low
                  (s), 5e-9 and 170e-9
    library       d_cosim library, build/logic/smira_bench.so

The result (dict):
    band, trim        codes on the logic's outputs at the end of the run
    ndiv              divide ratio on the logic's outputs at the end of the run
    lock_time_us      reset release to the first rise of lock, None if never
    cal_fail          1 if cal_fail is high at the end of the run, else 0
    lock, lol         flags at the end of the run (0 or 1)
    phase_error_ps    mean feedback minus reference edge time over the last
                      ten reference cycles, None if the loop is not running
    events            rise and fall times of lock, lol and cal_fail (s), and
                      the times and new values of every change of band, trim
                      and ndiv
    holds             "band": (code, start, stop, lowest vctrl, highest vctrl)
                      of every stretch of HOLD or longer at one band code
                      from reset release, before which the bridges still hold
                      their initial state, and
                      "trim": (code, start, stop) of every such stretch at one
                      trim code while the pump is enabled
    cpu_s             ngspice CPU time
"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "model" / "coldstart.sp"
LIBRARY = ROOT / "build" / "logic" / "smira_bench.so"
sys.path.insert(0, str(ROOT))
from measure import MeasureError, crossings, phase_error, read_raw  # noqa: E402

FREF = 100e6
FIRST_EDGE = 2.5e-9
HOLD = 2e-9
RELEASE = 20e-9
BANDS = 32
TRIMS = 21
DEFAULTS = {
    "window": 0.8e-9,
    "auto_relock": False,
    "writes": [],
    "kick": (0.0, 0.0),
    "stop": 22e-6,
    "hold": 2e-6,
    "maxstep": 1e-9,
    "max_points": 500000,
    "rforce": 1e3,
    "tau_fast": 5e-9,
    "tau_slow": 170e-9,
}
FATAL = ("cannot open", "d_cosim failed", "no entry function")

# Stop at lock, then go on for the hold time. ngspice takes a stop time only as a literal.
# A run also ends at cal_fail, or at the point limit.
PLAIN_STOP = """stop after %(points)d
stop when v(cal_fail) > %(level)g
run"""
EARLY_STOP = """stop after %(points)d
stop when v(lock) > %(level)g
stop when v(cal_fail) > %(level)g
run
let last = length(time) - 1
if v(lock)[last] > %(level)g
  if time[last] < %(stop)g
    let hold_end = time[last] + %(hold)g
    set hold_text = "$&hold_end"
    delete all
    stop when time > $hold_text
    resume
  end
end"""

REQUIRED = ("ndiv", "vdd_cmos", "vmid", "bands", "icp", "r1", "c1", "c2", "reset_width", "offset")


class ColdStartError(RuntimeError):
    pass


def _points(entry, name):
    """Check one table entry: a list of (vctrl, value) pairs, vctrl rising."""
    points = np.asarray(entry, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise ColdStartError(f"{name} needs at least two (vctrl, value) points")
    if not np.isfinite(points).all():
        raise ColdStartError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ColdStartError(f"{name} has vctrl points out of order")
    return points


def _pwl(points, scale):
    """A pwl() of vctrl, held flat beyond the end points."""
    low, high = points[0], points[-1]
    padded = np.vstack([[low[0] - 10, low[1]], points, [high[0] + 10, high[1]]])
    pairs = ", ".join(f"{v:.6g}, {y * scale:.8g}" for v, y in padded)
    return f"pwl(v(vctrl), {pairs})"


def band_table(bands):
    if len(bands) != BANDS:
        raise ColdStartError(f"bands holds {len(bands)} entries, {BANDS} needed")
    terms = []
    for code, entry in enumerate(bands):
        points = _points(entry, f"band {code}")
        if np.any(points[:, 1] < 0):
            raise ColdStartError(f"band {code} has a negative frequency")
        terms.append(f"(abs(v(band) - {code}) < 0.5 ? {_pwl(points, 1e-9)} : 0)")
    return " +\n+ ".join(terms)


def pump_table(icp):
    if len(icp) != TRIMS:
        raise ColdStartError(f"icp holds {len(icp)} entries, {TRIMS} needed")
    terms = []
    for code, entry in enumerate(icp):
        if np.ndim(entry) == 0:
            value = float(entry)
            if not np.isfinite(value) or value <= 0:
                raise ColdStartError(f"icp of trim {code} must be a positive current")
            current = f"{value:.6g}"
        else:
            current = _pwl(_points(entry, f"icp of trim {code}"), 1.0)
        terms.append(f"(abs(v(trim) - {code}) < 0.5 ? {current} : 0)")
    return " +\n+ ".join(terms)


def stimulus(ndiv, writes, auto_relock=False):
    """d_source lines: rst_n, reg_we, reg_addr[3:0], reg_wdata[7:0]."""
    if not 0 <= ndiv - 20 <= 7:
        raise ColdStartError(f"ndiv {ndiv} does not fit the three-bit N field")
    # The first write lands on the third reference edge after release, behind the
    # logic's reset synchroniser.
    events = [(2, 0, (ndiv - 20) | (0x10 if auto_relock else 0))] + list(writes)
    events.sort(key=lambda event: event[0])
    lines = ["* time rst_n reg_we reg_addr[3:0] reg_wdata[7:0]"]

    def state(reset, we, address, data):
        bits = [reset, we] + [(address >> k) & 1 for k in (3, 2, 1, 0)]
        bits += [(data >> k) & 1 for k in range(7, -1, -1)]
        return " ".join(f"{bit}s" for bit in bits)

    lines.append(f"0 {state(0, 0, 0, 0)}")
    lines.append(f"{RELEASE:.6g} {state(1, 0, 0, 0)}")
    last = -1
    for cycle, address, data in events:
        if cycle <= last or cycle < 1:
            raise ColdStartError(f"register write at cycle {cycle} overlaps the one before")
        if not (0 <= address <= 15 and 0 <= data <= 255):
            raise ColdStartError(f"register write {address}, {data} is out of range")
        # change half a cycle after a reference edge, held for one cycle
        start = RELEASE + FIRST_EDGE + (cycle + 0.5) / FREF
        lines.append(f"{start:.6g} {state(1, 1, address, data)}")
        lines.append(f"{start + 1 / FREF:.6g} {state(1, 0, 0, 0)}")
        last = cycle
    return "\n".join(lines) + "\n"


def write_deck(params, folder):
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ColdStartError(f"params lack {', '.join(missing)}")
    values = dict(DEFAULTS)
    values.update(params)
    for name in ("vdd_cmos", "vmid", "r1", "c1", "c2", "window", "stop", "maxstep", "rforce"):
        value = float(values[name])
        if not np.isfinite(value) or value <= 0:
            raise ColdStartError(f"{name} must be positive, got {values[name]!r}")
    library = Path(values.get("library", LIBRARY)).resolve()
    if not library.is_file():
        raise ColdStartError(f"{library} is missing, run make logic first")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").write_text(
        stimulus(int(values["ndiv"]), values["writes"], bool(values["auto_relock"])))
    kick_time, kick = values["kick"]
    deck = TEMPLATE.read_text() % {
        "vdd_cmos": float(values["vdd_cmos"]),
        "vmid": float(values["vmid"]),
        "r1": float(values["r1"]),
        "c1": float(values["c1"]),
        "c2": float(values["c2"]),
        "rforce": float(values["rforce"]),
        "reset_width": float(values["reset_width"]),
        "offset": float(values["offset"]),
        "window": float(values["window"]),
        "tau_fast": float(values["tau_fast"]),
        "tau_slow": float(values["tau_slow"]),
        "kick_time": float(kick_time) if kick else 1.0,
        "kick": float(kick),
        "stimulus": "stimulus.txt",
        "library": str(library),
        "band_table": band_table(values["bands"]),
        "icp_table": pump_table(values["icp"]),
        "stop": float(values["stop"]),
        "maxstep": float(values["maxstep"]),
        "raw": "coldstart.raw",
        "early_stop": (PLAIN_STOP if values["hold"] is None else EARLY_STOP) % {
            "level": 0.5 * float(values["vdd_cmos"]), "stop": float(values["stop"]),
            "hold": float(values["hold"] or 0), "points": int(values["max_points"])},
        "count_bits": "\n".join(
            f"Bq{k} q{k} 0 V={{vdd_cmos*(floor(v(count)/{2 ** k}) - 2*floor(v(count)/{2 ** (k + 1)}))}}"
            for k in range(12)),
    }
    (folder / "coldstart.sp").write_text(deck)
    return folder / "coldstart.sp", values


def _edges(wave, name, level):
    rises = crossings(wave.time, wave[name], level, "rise")
    falls = crossings(wave.time, wave[name], level, "fall")
    return [float(t) for t in rises], [float(t) for t in falls]


def _final_code(wave, name):
    value = float(wave[name][-1])
    code = int(round(value))
    if abs(value - code) > 0.05:
        raise ColdStartError(f"{name} ends between codes ({value:.3f})")
    return code


def _holds(wave, name, enabled):
    """Stretches of at least HOLD over which a code sits at one value, among
    the samples where enabled is true. The logic's outputs change only at
    reference edges, and shorter stretches are the bits' own edges."""
    value = np.asarray(wave[name])
    code = np.round(value)
    steady = enabled & (np.abs(value - code) < 0.05)
    vctrl = np.asarray(wave["vctrl"])
    stretches = []
    start = None
    for index in range(len(value) + 1):
        same = index < len(value) and steady[index] and start is not None and code[index] == code[start]
        if same:
            continue
        if start is not None and wave.time[index - 1] - wave.time[start] >= HOLD:
            inside = slice(start, index)
            stretches.append((int(code[start]), float(wave.time[start]), float(wave.time[index - 1]),
                              float(vctrl[inside].min()), float(vctrl[inside].max())))
        start = index if index < len(value) and steady[index] else None
    return stretches


def measure(raw, values):
    """Read the codes, flags and phase error from the raw file of one run."""
    wave = read_raw(raw)
    level = 0.5 * float(values["vdd_cmos"])
    stop = float(wave.time[-1])

    events = {}
    for flag in ("lock", "lol", "cal_fail"):
        rises, falls = _edges(wave, flag, level)
        events[flag] = {"rise": rises, "fall": falls}
    lock_rises = events["lock"]["rise"]

    # a run ends at its stop time, the hold time after lock, or at cal_fail
    planned = float(values["stop"])
    if values.get("hold") is not None and lock_rises:
        planned = min(planned, lock_rises[0] + float(values["hold"]))
    if events["cal_fail"]["rise"]:
        planned = min(planned, events["cal_fail"]["rise"][0])
    if stop < planned - 0.01 * float(values["stop"]):
        raise ColdStartError(f"run ended at {stop * 1e6:.3f} us, before {planned * 1e6:.3f} us")
    for code in ("band", "trim", "ratio"):
        steps = np.round(wave[code])
        moves = np.flatnonzero(np.diff(steps) != 0)
        settled = [int(k) + 1 for k in moves if abs(wave[code][k + 1] - steps[k + 1]) < 0.05]
        events["ndiv" if code == "ratio" else code] = [
            (float(wave.time[k]), int(steps[k])) for k in settled]

    result = {
        "band": _final_code(wave, "band"),
        "trim": _final_code(wave, "trim"),
        "ndiv": _final_code(wave, "ratio"),
        "lock_time_us": (lock_rises[0] - RELEASE) * 1e6 if lock_rises else None,
        "cal_fail": int(wave["cal_fail"][-1] > level),
        "lock": int(wave["lock"][-1] > level),
        "lol": int(wave["lol"][-1] > level),
        "phase_error_ps": None,
        "events": events,
        "holds": {
            "band": _holds(wave, "band", wave.time >= RELEASE),
            "trim": [stretch[:3] for stretch in _holds(wave, "trim", np.asarray(wave["en"]) > level)],
        },
    }

    # phase error over the last ten reference cycles
    ref = crossings(wave.time, wave["ref"], level, "rise")
    fb = crossings(wave.time, wave["fb"], level, "rise")
    ref = ref[ref > stop - 10.5 / FREF]
    fb = fb[fb > stop - 11.5 / FREF]
    if len(ref) >= 5 and len(fb) >= len(ref):
        try:
            ref = ref[(ref > fb[0]) & (ref < fb[-1])]
            result["phase_error_ps"] = float(np.mean(phase_error(ref, fb))) * 1e12
        except MeasureError:
            result["phase_error_ps"] = None
    return result


def run(params, folder):
    """Run the cold start in folder and return the result described above."""
    deck, values = write_deck(params, folder)
    folder = deck.parent
    raw = folder / "coldstart.raw"
    if raw.exists():
        raw.unlink()
    # Wait on the child itself, so that its CPU time is its own when runs share a process
    with open(folder / "ngspice.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
        _, code, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(code)
    status = child.returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    if status != 0 or not raw.is_file():
        tail = "\n".join(text.splitlines()[-15:])
        raise ColdStartError(f"ngspice failed in {folder} (exit {status}):\n{tail}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(word in lowered for word in FATAL):
            raise ColdStartError(f"ngspice reported '{line.strip()}' in {folder}")
    result = measure(raw, values)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    raw.unlink()
    return result


def main():
    parser = argparse.ArgumentParser(description="Smira cold start with the logic")
    parser.add_argument("params", help="JSON file with the parameters of run()")
    parser.add_argument("folder", help="folder for the deck and its log")
    args = parser.parse_args()
    params = json.loads(Path(args.params).read_text())
    print(f"cold start: N = {params.get('ndiv')}, running ngspice in {args.folder}", flush=True)
    try:
        result = run(params, args.folder)
    except (ColdStartError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("band", "trim", "ndiv", "lock_time_us", "cal_fail", "lock", "lol",
                 "phase_error_ps", "cpu_s"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
