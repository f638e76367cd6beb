#!/usr/bin/env python3
# Loop model bench

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import coldstart, fit  # noqa: E402
from model.loop import DESIGN_GAIN, TRIM_STEP, TRIM_UNIT  # noqa: E402

LIBRARY = ROOT / "build" / "logic" / "smira_bench.so"
GAIN_SPREAD = 0.25
RETAKE = 0.05
COLDSTART_HOLD = 0.3e-6
NOMINAL_UNIT = TRIM_UNIT
VCTRL_SLACK = 5e-3


def say(text):
    print(f"model: {text}", flush=True)


def measure_blocks(corner, ndiv):
    """Filter, ring and pump from transistors at this corner. The pump is
    run at the trim the logic should choose and the codes either side."""
    started = time.monotonic()
    r1, c1, c2 = fit.filter_values(corner)
    say(f"filter R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")

    table, finals = fit.search_table(corner, ndiv, progress=say)
    _, trim, _ = ideal_codes({band: table[band] for band in finals}, corner.vmid, ndiv)
    codes = range(max(trim - 1, fit.CODES[0]), min(trim + 1, fit.CODES[-1]) + 1)
    pump = fit.pump_currents(corner, codes)
    currents = " ".join(f"{pump.current(code, pump.vmid) * 1e6:.1f}" for code in codes)
    say(f"pump vmid {pump.vmid:.4f} V, mean current of codes {codes[0]} to {codes[-1]} at vmid: {currents} uA")

    table = fit.shift_table(table, pump.vmid - corner.vmid)
    say(f"block measurements took {time.monotonic() - started:.0f} s")
    return table, finals, pump, (r1, c1, c2)


def measure_detector(corner, pump, trim, vctrl):
    """Detector and pump at a trim code and vctrl, checked against the pump's
    own current there."""
    detector = fit.detector_timing(corner, trim, vctrl)
    current = pump.current(trim, vctrl)
    say(f"detector at trim {trim} and vctrl {vctrl:.4f} V: gain {detector['gain'] * 1e6:.1f} uA "
        f"against {current * 1e6:.1f} uA of the pump, offset {detector['offset'] * 1e12:.1f} ps, "
        f"reset width {detector['reset_width'] * 1e12:.0f} ps, delay {detector['delay'] * 1e12:.0f} ps, "
        "net charge " + " ".join(f"{charge * 1e15:+.2f}" for charge in detector["charges"]) + " fC")
    if abs(detector["gain"] / current - 1) > GAIN_SPREAD:
        raise MeasureError(f"the detector's gain differs from the pump current by over "
                           f"{100 * GAIN_SPREAD:.0f}%")
    detector["trim"], detector["vctrl"] = trim, vctrl
    return detector


def ideal_codes(table, vmid, ndiv):
    """Band of table nearest the target at vmid, its lock point, and the trim
    that the logic should take there. The logic rounds the design loop gain
    over the gain count (vmid -/+ 0.2 V) to the nominal trim law, not to the
    measured currents."""
    target = ndiv * fit.REFERENCE
    band = min(table, key=lambda code: abs(fit.at_vmid(table[code], vmid) - target))
    vlock, _, _ = fit.oscillator_fit(table[band], target)
    vctrl, hz = np.array(table[band]).T
    chord = (np.interp(vmid + 0.2, vctrl, hz) - np.interp(vmid - 0.2, vctrl, hz)) / 0.4
    ideal = math.log(DESIGN_GAIN * ndiv / (NOMINAL_UNIT * chord)) / math.log(TRIM_STEP)
    trim = int(min(max(round(ideal), fit.CODES[0]), fit.CODES[-1]))
    return band, trim, vlock


def code_margin(code, codes):
    """Codes between a chosen code and the nearer end of its range."""
    if code not in codes:
        raise MeasureError(f"code {code} lies outside {codes[0]} to {codes[-1]}")
    return min(code - codes[0], codes[-1] - code)


def pump_stand_ins(pump):
    """(vctrl, current) lists of all 16 trim codes, the codes not run scaled
    from the nearest code run by the nominal trim step. The pump is off until
    the trim is chosen, so only the chosen code's entry reaches vctrl."""
    run = sorted(pump.up)
    entries = []
    for code in fit.CODES:
        nearest = min(run, key=lambda item: abs(item - code))
        scale = TRIM_STEP ** (code - nearest)
        entries.append(list(zip(pump.vctrl, scale * (pump.up[nearest] + pump.down[nearest]) / 2)))
    return entries


def check_holds(holds, table, finals, pump):
    """Fail when the logic held a band that was not run, held a band run near
    vmid alone away from vmid, or enabled the pump at a trim code not run."""
    for band, start, stop, low, high in holds["band"]:
        when = f"from {start * 1e6:.3f} to {stop * 1e6:.3f} us"
        if band not in table:
            raise MeasureError(f"the logic held band {band}, which was not run, {when}")
        if band in finals:
            continue
        vctrl = [point[0] for point in table[band]]
        if low < min(vctrl) - VCTRL_SLACK or high > max(vctrl) + VCTRL_SLACK:
            raise MeasureError(f"the logic held band {band}, run at {min(vctrl):.3f} to {max(vctrl):.3f} V "
                               f"alone, with vctrl from {low:.3f} to {high:.3f} V {when}")
    for trim, start, stop in holds["trim"]:
        if trim not in pump.up:
            raise MeasureError(f"the logic enabled the pump at trim {trim}, which was not run, "
                               f"from {start * 1e6:.3f} to {stop * 1e6:.3f} us")


def main():
    parser = argparse.ArgumentParser(description="Fit the loop model at the corner and run its cold start")
    parser.add_argument("--ndiv", type=lambda text: int(float(text)), default=os.environ.get("SIGNOFF_NDIV"))
    options = parser.parse_args()
    if options.ndiv is None:
        sys.exit("model: SIGNOFF_NDIV or --ndiv is required")
    if not LIBRARY.is_file():
        sys.exit(f"model: {LIBRARY} is missing, run make logic first")

    try:
        corner = fit.Corner.from_environment()
        fit.check_corner(corner)
        say(f"corner {corner.name}, N = {options.ndiv}, vdd {corner.vdd} V, vdd_cmos {corner.vdd_cmos} V")
        table, finals, pump, (r1, c1, c2) = measure_blocks(corner, options.ndiv)

        # Take the detector at the codes the logic should choose, because the cold start needs its offset
        expected = ideal_codes({band: table[band] for band in finals}, pump.vmid, options.ndiv)
        say(f"band nearest the target at vmid {expected[0]}, lock point {expected[2]:.4f} V, "
            f"trim by the nominal law {expected[1]}")
        detector = measure_detector(corner, pump, expected[1], expected[2])
    except MeasureError as error:
        sys.exit(f"model: {error}")

    # Cold start from reset release with the logic in d_cosim
    others = sorted(set(table) - set(finals))
    say(f"bands {', '.join(map(str, finals))} were run over vmid +- 0.25 V, bands "
        f"{', '.join(map(str, others)) or 'none'} at vmid and vmid + 0.05 V alone, and the cold start "
        "fails if the logic holds a band outside those runs")
    params = {
        "ndiv": options.ndiv, "vdd_cmos": corner.vdd_cmos, "vmid": pump.vmid,
        "bands": [entry for _, entry in sorted(fit.stand_ins(table, pump.vmid).items())],
        "icp": pump_stand_ins(pump),
        "r1": r1, "c1": c1, "c2": c2,
        "reset_width": detector["reset_width"], "offset": detector["offset"],
        "hold": COLDSTART_HOLD,
    }
    say("cold start with the logic")
    try:
        start = coldstart.run(params, corner.folder / "coldstart")
        corner.cpu["coldstart"] = start["cpu_s"]
        check_holds(start["holds"], table, finals, pump)
    except (coldstart.ColdStartError, MeasureError) as error:
        sys.exit(f"model: cold start failed: {error}")
    band, trim = start["band"], start["trim"]
    say(f"cold start chose band {band} and trim {trim}, cal_fail {start['cal_fail']}, "
        f"lock {start['lock']}, phase error {start['phase_error_ps']} ps")

    # Linear loop at the logic's codes, with the detector retaken there if they differ
    if band not in finals:
        sys.exit(f"model: the logic chose band {band}, which was run near vmid alone")
    if trim not in pump.up:
        sys.exit(f"model: the logic chose trim {trim}, which was not run")
    try:
        vlock, kvco, _ = fit.oscillator_fit(table[band], options.ndiv * fit.REFERENCE)
        if trim != detector["trim"] or abs(vlock - detector["vctrl"]) > RETAKE:
            say("the logic's codes differ from those of the detector run, so it is taken again")
            detector = measure_detector(corner, pump, trim, vlock)
    except MeasureError as error:
        sys.exit(f"model: band {band} and trim {trim} chosen by the logic: {error}")
    icp = pump.current(trim, vlock)
    gain = detector["gain"]
    bandwidth, margin, crossover = fit.loop_figures(gain, kvco, options.ndiv, r1, c1, c2, detector["delay"])
    say(f"lock point vctrl {vlock:.4f} V ({1e3 * (vlock - pump.vmid):+.0f} mV from vmid), K_vco "
        f"{kvco / 1e6:.1f} MHz/V, pump current {icp * 1e6:.2f} uA, detector gain {gain * 1e6:.2f} uA, "
        f"crossover {crossover / 1e6:.3f} MHz")

    # Report, each figure from the model fitted at this corner
    cpu = " ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items())
    say(f"CPU: {cpu}, total {sum(corner.cpu.values()):.0f} s")
    say("figures below come from the behavioural model fitted to transistor runs at this corner")
    figures = {
        "band": band, "trim": trim, "cal_fail": start["cal_fail"],
        "band_margin": code_margin(band, fit.BANDS), "trim_margin": code_margin(trim, fit.CODES),
        "kvco_mhz_per_v": kvco / 1e6, "icp_ua": icp * 1e6, "detector_gain_ua": gain * 1e6,
        "vctrl_lock_v": vlock,
        "r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "reset_width_ps": detector["reset_width"] * 1e12, "offset_ps": detector["offset"] * 1e12,
        "delay_ps": detector["delay"] * 1e12,
        "bandwidth_mhz": bandwidth / 1e6, "phase_margin_deg": margin,
        "cpu_s": sum(corner.cpu.values()),
    }
    if start["lock_time_us"] is not None:
        figures["lock_time_us"] = start["lock_time_us"]
    else:
        say("the cold start never raised lock, so no lock_time_us is given")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
