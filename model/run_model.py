#!/usr/bin/env python3
"""Smira behavioural loop run"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "model" / "loop.sp"
LOCK_WINDOW = 50e-12
FINAL_CYCLES = 10
THRESHOLD = 0.6

sys.path.insert(0, str(ROOT))
from measure import MeasureError, crossings, phase_error, read_raw  # noqa: E402
from model.loop import Loop  # noqa: E402


def edge_errors(waves, threshold, period):
    """Return the ref rising edges and the fb minus ref time at each of them."""
    ref_edges = crossings(waves.time, waves["ref"], threshold, "rise")
    fb_edges = crossings(waves.time, waves["fb"], threshold, "rise")
    if len(fb_edges) < 2:
        raise MeasureError("fb has fewer than two rising edges")

    # keep ref edges that have an fb edge within half a period
    inside = (ref_edges > fb_edges[0] - period / 2) & (ref_edges < fb_edges[-1] + period / 2)
    ref_edges = ref_edges[inside]
    return ref_edges, phase_error(ref_edges, fb_edges)


def write_deck(folder, values, stop, maxstep, osdi):
    deck = TEMPLATE.read_text()
    for name, value in values.items():
        deck, found = re.subn(rf"(?m)(^\.param\b.*?\b{name}=)(\S+)", rf"\g<1>{value:.10g}", deck)
        if found != 1:
            raise ValueError(f"no .param {name} in {TEMPLATE}")
    deck = re.sub(r"(?m)^\.tran .*$", f".tran 10p {stop:.6g} 0 {maxstep:.6g} uic", deck)
    deck = re.sub(r"(?m)^pre_osdi .*$", f"pre_osdi {osdi}", deck)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.sp").write_text(deck)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ndiv", type=int, default=22)
    parser.add_argument("--kvco", type=float, default=800e6, help="Hz/V")
    parser.add_argument("--f0", type=float, help="Hz at vmid, N times fref if left out")
    parser.add_argument("--icp", type=float, default=36.6e-6)
    parser.add_argument("--r1", type=float, default=6.67e3)
    parser.add_argument("--c1", type=float, default=88.2e-12)
    parser.add_argument("--c2", type=float, default=3.68e-12)
    parser.add_argument("--phase-error-ns", type=float, default=0.5)
    parser.add_argument("--stop-us", type=float, default=5.0)
    parser.add_argument("--maxstep-ps", type=float, default=50.0)
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "vco.osdi"))
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()

    fref = 100e6
    f0 = args.f0 if args.f0 is not None else args.ndiv * fref
    folder = Path(args.dir or ROOT / "build" / "model" / f"n{args.ndiv}")
    osdi = Path(args.osdi).resolve()
    if not osdi.is_file():
        sys.exit(f"error: {osdi} is missing, compile model/vco.va first")

    # linear loop at these values
    try:
        linear = Loop(args.icp, args.kvco, args.ndiv, args.r1, args.c1, args.c2, fref=fref)
        print(f"linear loop: crossover {linear.crossover() / 1e6:.3f} MHz, "
              f"phase margin {linear.phase_margin():.1f} deg, "
              f"bandwidth {linear.bandwidth() / 1e6:.3f} MHz", flush=True)
    except ValueError as error:
        print(f"linear loop: none ({error})", flush=True)

    # write and run the deck
    values = {"ndiv": args.ndiv, "f0": f0, "kvco": args.kvco, "icp": args.icp,
              "r1": args.r1, "c1": args.c1, "c2": args.c2,
              "perr": args.phase_error_ns * 1e-9}
    write_deck(folder, values, args.stop_us * 1e-6, args.maxstep_ps * 1e-12, osdi)
    print(f"running model, N = {args.ndiv}, in {folder}", flush=True)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder,
                            capture_output=True, text=True)
    elapsed = time.monotonic() - started
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "loop.raw").is_file():
        sys.exit(f"error: ngspice failed, see {folder / 'ngspice.log'}")
    print(f"ngspice took {elapsed:.1f} s", flush=True)

    # read the waveforms and pair the edges
    waves = read_raw(folder / "loop.raw")
    time_axis = waves.time
    if time_axis[-1] < 0.999 * args.stop_us * 1e-6:
        sys.exit(f"error: run stopped at {time_axis[-1]:.3g} s")
    try:
        edges, errors = edge_errors(waves, THRESHOLD, 1 / fref)
    except MeasureError as error:
        fb_edges = crossings(time_axis, waves["fb"], THRESHOLD, "rise")
        if len(fb_edges) > FINAL_CYCLES:
            print(f"fb_frequency_mhz = {FINAL_CYCLES / np.ptp(fb_edges[-FINAL_CYCLES - 1:]) / 1e6:.3f}")
        print(f"N = {args.ndiv} did not lock: {error}", flush=True)
        return 1
    if len(errors) < 2 * FINAL_CYCLES or edges[-1] < time_axis[-1] - 2 / fref:
        sys.exit("error: fb edges are missing from the end of the run")

    # figures
    final_error = np.max(np.abs(errors[-FINAL_CYCLES:]))
    outside = np.nonzero(np.abs(errors) >= LOCK_WINDOW)[0]
    if len(outside) == 0:
        lock_time = edges[0]
    elif outside[-1] + 1 < len(edges):
        lock_time = edges[outside[-1] + 1]
    else:
        lock_time = float("nan")
    last_cycle = time_axis >= time_axis[-1] - 1 / fref
    print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
    print(f"phase_error_ps = {final_error * 1e12:.3f}")
    print(f"lock_time_us = {lock_time * 1e6:.3f}")
    print(f"vctrl_final_v = {np.mean(waves['vctrl'][last_cycle]):.4f}")

    if not final_error <= LOCK_WINDOW:
        print(f"N = {args.ndiv} did not lock", flush=True)
        return 1
    print(f"N = {args.ndiv} locked", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
