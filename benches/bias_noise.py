#!/usr/bin/env python3
# Ring bias and fine-path noise estimate

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "ring.spice"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from model.loop import Loop  # noqa: E402
import ring_deck  # noqa: E402

REFERENCE = 100e6
BAND_ENDS = (0, 31)
LOW, HIGH = 10e3, 50e6
POINTS_PER_DECADE = 40
NUDGE = 2e-3
MODEL_FIGURES = ("band", "trim", "kvco_mhz_per_v", "detector_gain_ua", "vctrl_lock_v",
                 "r1_kohm", "c1_pf", "c2_pf", "delay_ps")
SOURCES = ("bias line", "fine lines", "both")

DECK = """* ring bias and fine-path noise
.include {header}
.include {netlist}

Vvdd vdd 0 {{vdd}}
Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}
Vvmid vmid 0 {{vdd_cmos/2}}
Vvctrl vctrl vmid dc {offset} ac 1
{bands}
Vprecharge precharge 0 0

xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rbuf iref_buf 0 2.5k
Rpre iref_pre 0 5k
Rcp iref_cp 0 10k
xvtoi vctrl vmid iref_vtoi fine_main fine_latch {supply} 0 vtoi
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring
* top-level route from each ring node to its buffer, estimated
Croute_o0p o0p 0 10f
Croute_o0n o0n 0 10f
Croute_o1p o1p 0 10f
Croute_o1n o1n 0 10f
Croute_o2p o2p 0 10f
Croute_o2n o2n 0 10f
Croute_o3p o3p 0 10f
Croute_o3n o3n 0 10f
.nodeset {nodeset}

.control
set num_threads=1
set width=1000
set height=100000
option sparse
save all {saved}
op
print {op_vectors}
dc vvctrl {sweep_low} {sweep_high} {nudge}
print {dc_vectors}
{noise}
.endc
.end
"""

# Each noise run leaves an integrated plot current; the spectrum is the plot before it
NOISE = """noise v({output}) vvctrl dec {points} 1e3 1e8
setplot previous
wrdata {path} onoise_spectrum"""


def say(text):
    print(f"bias_noise: {text}", flush=True)


def parse_args():
    parser = argparse.ArgumentParser(
        description="Estimate the jitter that the ring's bias line and fine lines leave "
                    "through the loop, from .noise and the sensitivity fit (run by hand)")
    parser.add_argument("--sensitivity", required=True, type=Path,
                        help="signoff run folder of the sensitivity bench at the corner")
    parser.add_argument("--model", required=True, type=Path, action="append",
                        help="signoff run folder of the model bench at the same corner, once for each N")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "bias_noise")
    return parser.parse_args()


def bench_folder(run, bench):
    """The one point folder of a bench inside a signoff run folder."""
    logs = sorted((run / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"{run} holds {len(logs)} {bench} points, not one")
    return logs[0].parent


def figures(log_path):
    """The 'name = value' lines of a bench log."""
    values = {}
    for line in log_path.read_text().splitlines():
        found = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def read_model(run):
    """Codes, lock point and fitted loop of one model bench run."""
    folder = bench_folder(run, "model")
    log = (folder / "command.log").read_text()
    values = figures(folder / "command.log")
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(missing)}")
    pump = re.search(r"pump vmid ([0-9.]+) V", log)
    header = re.search(r"model: corner (\S+), N = (\d+),", log)
    if not (pump and header):
        raise MeasureError(f"{folder}: no pump vmid, corner or N in the log")

    # The lock point is kept as an offset from the pump's vmid, because the ring deck's
    # vmid is vdd_cmos / 2
    values["offset"] = values["vctrl_lock_v"] - float(pump.group(1))
    values["corner"], values["ndiv"] = header.group(1), int(header.group(2))
    return values


def read_sensitivity(run):
    """Header, netlist and end-band fits of one sensitivity bench run."""
    folder = bench_folder(run, "sensitivity")
    values = figures(folder / "command.log")
    fits = {}
    for band in BAND_ENDS:
        for name in ("dlnf_dlni", "dlnf_dx"):
            key = f"{name}_b{band}"
            if key not in values:
                raise MeasureError(f"{folder}: no {key}")
            fits[key] = values[key]
    corner = re.search(r"sensitivity: corner (\S+)", (folder / "command.log").read_text())
    return folder / "header.spice", folder / "cells.spice", fits, corner.group(1) if corner else "?"


def at_band(fits, name, band):
    """A fit taken linearly in the band code between the two end bands."""
    low, high = fits[f"{name}_b{BAND_ENDS[0]}"], fits[f"{name}_b{BAND_ENDS[1]}"]
    return low + (high - low) * (band - BAND_ENDS[0]) / (BAND_ENDS[1] - BAND_ENDS[0])


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    start = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.I | re.M)
    if not start:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    body = text[start.end():]
    body = body[:re.search(r"^\s*\.ends", body, re.I | re.M).start()]
    lines = [line.split(";")[0].split() for line in body.splitlines()]
    return start.group(1).split(), [line for line in lines if line and not line[0].startswith("*")]


def model_name(line):
    return next(word for word in reversed(line) if "=" not in word).lower()


def flat_names(text, name="ring", path=()):
    """Schematic path of every device below a subcircuit, keyed by its name in
    the merged extraction: x0.xmm is x0_xmm, and the ring's own xnfm is xxnfm."""
    names = {}
    for line in subcircuit(text, name)[1]:
        inner = path + (line[0].lower(),)
        if re.search(rf"^\s*\.subckt\s+{model_name(line)}\s", text, re.I | re.M):
            names |= flat_names(text, model_name(line), inner)
        else:
            names["_".join(inner) if len(inner) > 1 else "x" + inner[0]] = inner
    return names


def ring_hierarchy(text):
    """Ports and body of the ring, ports and body of its stage, and the map of flat
    device names to schematic paths, which is None for a ring built of stages.

    An extracted ring is flat, so its subcircuits are read from the schematic, and
    every schematic device must be found in it under its merged name."""
    ports, body = subcircuit(text, "ring")
    if any(model_name(line) == "ring_stage" for line in body):
        return ports, body, *subcircuit(text, "ring_stage"), None
    schematic = SCHEMATIC.read_text()
    flat = flat_names(schematic)
    missing = sorted(set(flat) - {line[0].lower() for line in body})
    if missing:
        raise MeasureError(f"the flat ring holds no {', '.join(missing[:4])}"
                           f"{' and more' if len(missing) > 4 else ''}; is it merged by layout/merge.py?")
    return ports, subcircuit(schematic, "ring")[1], *subcircuit(schematic, "ring_stage"), flat


def ring_layout(netlist):
    """The ring's bias and fine gate lines as the deck names them, and the
    tail devices of one stage, as paths below the ring, by the pair they feed
    and the line they follow."""
    ports, body, stage_ports, stage_body, flat = ring_hierarchy(netlist.read_text())
    stage = next((line for line in body if line[0].lower() == "x0"), None)
    if not stage or model_name(stage) != "ring_stage":
        raise MeasureError("the ring holds no stage x0")

    # stage ports: inp inn outp outn vb g0..g4 h0..h4 vfm vfl vdd vss
    separator = "." if flat is None else "_"
    nets = dict(zip(stage_ports, stage[1:-1]))
    lines = {"vb": nets["vb"], "main": nets["vfm"], "latch": nets["vfl"]}
    lines = {key: net if net in ports else f"xring.{net}" for key, net in lines.items()}
    tails = {"main": [], "latch": [], "fine main": [], "fine latch": []}
    for device in stage_body:
        if len(device) < 6 or not device[5].startswith("sg13_hv_nmos"):
            continue
        name, drain, gate = device[0], device[1], device[2]
        path = f"x0{separator}{name}"
        if gate in ("vfm", "vfl"):
            tails["fine main" if gate == "vfm" else "fine latch"].append(path)
        elif drain in ("em", "el") and (gate == "vb" or re.fullmatch(r"[gh]\d", gate)):
            tails["main" if drain == "em" else "latch"].append(path)
    if not all(tails.values()):
        raise MeasureError(f"the ring stage lacks a tail group: {tails}")
    return lines, tails


def current(path, value="ids"):
    return f"@n.xring.{path}.nsg13_hv_nmos[{value}]"


def deck_text(header, netlist, supply, band, offset, lines, tails, folder):
    """The operating point, the fine lines' transfer and the four noise runs
    at one band and lock point."""
    devices = [name for group in tails.values() for name in group]
    reference = tails["main"][0]
    op = [current(name) for name in devices] + [current(reference, "gm")]
    sweep = [current(name) for name in tails["fine main"] + tails["fine latch"]] + \
            [f"v({lines['main']})", f"v({lines['latch']})"]
    outputs = (("vb", lines["vb"]), ("main", lines["main"]), ("latch", lines["latch"]),
               ("diff", f"{lines['main']},{lines['latch']}"))
    noise = "\n".join(NOISE.format(output=output, points=POINTS_PER_DECADE,
                                   path=folder / f"noise_{name}") for name, output in outputs)
    return DECK.format(
        header=header, netlist=netlist, supply=supply, offset=f"{offset:.6f}",
        bands="\n".join(f"Vb{k} b{k} 0 {{{(band >> k) & 1}*vdd_cmos}}" for k in range(5)),
        nodeset=" ".join(f"v(o{k}{side})={{vdd-0.2}}" for k in range(4) for side in "pn"),
        saved=" ".join(op + sweep), op_vectors=" ".join(op), dc_vectors=" ".join(sweep),
        sweep_low=f"{offset - NUDGE:.6f}", sweep_high=f"{offset + NUDGE:.6f}",
        nudge=f"{NUDGE:g}", noise=noise)


def printed(log, vector):
    """The value that ngspice printed for a vector at the operating point."""
    found = re.search(rf"^{re.escape(vector.lower())} = ([-+0-9.eE]+)\s*$", log.lower(), re.M)
    if not found:
        raise MeasureError(f"ngspice printed no {vector}")
    return float(found.group(1))


def sweep_table(log):
    """Rows of the DC sweep's print table: sweep value, then each vector."""
    start = log.index("DC transfer characteristic")
    rows = []
    for line in log[start:].splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].isdigit():
            rows.append([float(field) for field in fields[1:]])
        elif rows:
            break
    if len(rows) < 2:
        raise MeasureError("the fine lines' sweep printed fewer than two rows")
    return np.array(rows)


def read_spectrum(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def estimate(header, netlist, supply, lines, tails, fits, model, work):
    """Frequency noise of the bias and fine lines at one lock point, and the
    rms jitter each leaves through the loop's high-pass."""
    ndiv, band, offset = model["ndiv"], int(model["band"]), model["offset"]
    folder = work / f"n{ndiv}"
    folder.mkdir(parents=True, exist_ok=True)
    ring_deck.ensure_spiceinit(folder)
    say(f"N = {ndiv}: band {band}, trim {model['trim']:.0f}, lock point {1e3 * offset:+.1f} mV "
        f"from vmid, K_vco {model['kvco_mhz_per_v']:.1f} MHz/V")

    # Simulate the operating point, the fine lines' transfer and the noise
    path = folder / "noise.sp"
    path.write_text(deck_text(header, netlist, supply, band, offset, lines, tails, folder))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "noise.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|doAnalyses:)", log, re.M):
        raise MeasureError(f"ngspice failed, see {folder / 'noise.log'}")

    # Sum the stage currents at the lock point
    total = {group: sum(printed(log, current(name)) for name in names)
             for group, names in tails.items()}
    main_master, latch_master = total["main"], total["latch"]
    main = main_master + total["fine main"]
    latch = latch_master + total["fine latch"]
    share = latch / main
    reference = tails["main"][0]
    gm_per_id = printed(log, current(reference, "gm")) / \
        printed(log, current(reference))

    # Take each line's transfer to its stage current from the 2 mV sweep
    rows = sweep_table(log)
    count = len(tails["fine main"])
    rise = rows[-1] - rows[0]
    fine_main, fine_latch = rise[1:1 + count].sum(), rise[1 + count:1 + 2 * count].sum()
    to_main, to_latch = fine_main / rise[-2], fine_latch / rise[-1]
    slope_main, slope_latch = fine_main / rise[0], fine_latch / rise[0]

    # Split the two fits into partial sensitivities of ln f to each pair's current:
    # scaling the master-derived currents gives d ln f / d ln I, and the fine
    # steering, along the measured chords, gives d ln f / dx
    s_current = at_band(fits, "dlnf_dlni", band)
    s_share = at_band(fits, "dlnf_dx", band)
    along = s_share * (slope_latch - share * slope_main) / main
    partial_latch = (s_current - along * main_master / slope_main) / (
        latch_master - main_master * slope_latch / slope_main)
    partial_main = (along - partial_latch * slope_latch) / slope_main
    weight_main, weight_latch = partial_main * to_main, partial_latch * to_latch
    say(f"N = {ndiv}: stage currents {1e6 * main:.1f} uA main and {1e6 * latch:.1f} uA latch "
        f"(x {share:.3f}), fine {1e6 * total['fine main']:.1f} and {1e6 * total['fine latch']:.1f} uA, "
        f"fine slopes {1e6 * slope_main:.1f} and {1e6 * slope_latch:.1f} uA/V")
    say(f"N = {ndiv}: d ln f / d ln I {s_current:.4f} and d ln f / dx {s_share:.4f} (end-band fits "
        f"taken linearly to band {band}), tail gm/Id {gm_per_id:.2f} /V, d ln f per volt on the "
        f"fine lines {weight_main:.4f} and {weight_latch:.4f}")

    # One-sided spectra of ln f from each source; the main and latch lines are
    # correlated, and their difference run gives the cross term
    frequency, vb = read_spectrum(folder / "noise_vb")
    _, line_main = read_spectrum(folder / "noise_main")
    _, line_latch = read_spectrum(folder / "noise_latch")
    _, line_diff = read_spectrum(folder / "noise_diff")
    cross = 0.5 * (line_main ** 2 + line_latch ** 2 - line_diff ** 2)
    fine = np.sqrt(np.maximum(weight_main ** 2 * line_main ** 2 + weight_latch ** 2 * line_latch ** 2
                              + 2 * weight_main * weight_latch * cross, 0.0))
    bias = abs(s_current * gm_per_id) * vb
    f0 = ndiv * REFERENCE
    spot = int(np.argmin(abs(frequency - 1e6)))
    kvco = model["kvco_mhz_per_v"] * 1e6
    say(f"N = {ndiv}: at 1 MHz, vb {1e9 * vb[spot]:.1f} nV/rtHz and fine lines "
        f"{1e12 * line_main[spot] * to_main:.2f} and {1e12 * line_latch[spot] * to_latch:.2f} pA/rtHz "
        f"a stage; frequency noise {f0 * bias[spot]:.1f} Hz/rtHz from vb and {f0 * fine[spot]:.1f} "
        f"Hz/rtHz from the fine lines ({1e9 * f0 * fine[spot] / kvco:.1f} nV/rtHz referred to vctrl)")

    # Integrate the phase noise through 1 - H(s) of the fitted loop
    loop = Loop(model["detector_gain_ua"] * 1e-6, kvco, ndiv, model["r1_kohm"] * 1e3,
                model["c1_pf"] * 1e-12, model["c2_pf"] * 1e-12, fref=REFERENCE,
                delay=model["delay_ps"] * 1e-12)
    inside = (frequency >= LOW) & (frequency <= HIGH)
    grid = frequency[inside]
    high_pass = np.abs(1.0 / (1.0 + loop.open_loop(grid))) ** 2
    jitter = {}
    for source, spectrum in zip(SOURCES, (bias, fine, np.hypot(bias, fine))):
        phase = (f0 * spectrum[inside]) ** 2 / grid ** 2 * high_pass
        jitter[source] = math.sqrt(float(np.trapezoid(phase, grid))) / (2 * math.pi * f0)
    say(f"N = {ndiv}: loop bandwidth {loop.bandwidth() / 1e6:.3f} MHz, phase margin "
        f"{loop.phase_margin():.1f} deg; " +
        ", ".join(f"{source} {value * 1e12:.2f} ps" for source, value in jitter.items()))
    return {"ndiv": ndiv, "jitter": jitter}


def main():
    args = parse_args()
    work = args.dir.resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = sum(os.times()[:4])
    say("every figure below is an estimate from .noise at the lock point on the ring that the sensitivity "
        "bench ran, the sensitivity fit and the fitted loop; the stages' own tail devices are left out")

    try:
        header, netlist, fits, corner = read_sensitivity(args.sensitivity.resolve())
        models = [read_model(run.resolve()) for run in args.model]
        for model in models:
            if model["corner"] != corner:
                raise MeasureError(f"the model ran at {model['corner']}, the sensitivity at {corner}")
        lines, tails = ring_layout(netlist)
        vtoi, _ = subcircuit(netlist.read_text(), "vtoi")
        say(f"corner {corner}, vtoi on {vtoi[5]}, bias line {lines['vb']}, fine lines "
            f"{lines['main']} and {lines['latch']}")
        results = [estimate(header, netlist, vtoi[5], lines, tails, fits, model, work)
                   for model in models]
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1

    # rms jitter by source, 10 kHz to 50 MHz
    print("| source | " + " | ".join(f"N = {result['ndiv']}" for result in results) + " |")
    print("|---|" + "---|" * len(results))
    for source in SOURCES:
        print(f"| {source} | " + " | ".join(f"{result['jitter'][source] * 1e12:.2f} ps"
                                           for result in results) + " |")
    for result in results:
        for source, key in zip(SOURCES, ("bias", "fine", "both")):
            print(f"jitter_{key}_ps_n{result['ndiv']} = {result['jitter'][source] * 1e12:.4f}")
    say(f"{sum(os.times()[:4]) - started:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
