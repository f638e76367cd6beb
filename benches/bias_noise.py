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
MAIN_TAILS = ("xmm", "xmm0", "xmm1", "xmm2", "xmm3", "xmm4")
LATCH_TAILS = ("xml0", "xml1", "xml2", "xml3", "xml4")
FINE_TAILS = ("xmf", "xmlf")
MODEL_FIGURES = ("band", "trim", "kvco_mhz_per_v", "detector_gain_ua", "vctrl_lock_v",
                 "r1_kohm", "c1_pf", "c2_pf", "delay_ps")

DECK = """* ring bias and fine-path noise
.include {header}
.include {netlist}
.param vctrl_offset=0

Vvdd vdd 0 {{vdd}}
Vvdd_cmos vdd_cmos 0 {{vdd_cmos}}
Vvmid vmid 0 {{vdd_cmos/2}}
Vvctrl vctrl vmid dc {{vctrl_offset}} ac 1
Iprobe vdd iref_ring 0
{bands}
Vprecharge precharge 0 0

xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias
Rbuf iref_buf 0 2.5k
Rpre iref_pre 0 5k
Rcp iref_cp 0 10k
{vtoi}
xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring
.nodeset {nodeset}

.control
set num_threads=1
set width=1000
set height=100000
option sparse
alterparam vctrl_offset = {offset}
reset
save all {saved}
op
print {op_vectors}
dc vvctrl {sweep_low} {sweep_high} {nudge}
print {dc_vectors}
dc iprobe 0 {probe} {probe}
print {probe_vectors}
noise v({vb}) vvctrl dec {points} 1e3 1e8
setplot previous
wrdata {work}/noise_vb onoise_spectrum
noise v({main}) vvctrl dec {points} 1e3 1e8
setplot previous
wrdata {work}/noise_main onoise_spectrum
noise v({latch}) vvctrl dec {points} 1e3 1e8
setplot previous
wrdata {work}/noise_latch onoise_spectrum
noise v({main},{latch}) vvctrl dec {points} 1e3 1e8
setplot previous
wrdata {work}/noise_diff onoise_spectrum
.endc
.end
"""


def say(text):
    print(f"bias_noise: {text}", flush=True)


def parse_args():
    parser = argparse.ArgumentParser(
        description="Estimate the ring's frequency noise from its bias line and fine lines, "
                    "and the jitter each leaves through the loop")
    parser.add_argument("--sensitivity", required=True, type=Path,
                        help="run folder of the sensitivity bench at the corner")
    parser.add_argument("--model", required=True, type=Path, action="append",
                        help="run folder of the model bench at the corner, once for each N")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "bias_noise")
    return parser.parse_args()


def bench_folder(run, bench):
    """The one point folder of a bench inside a signoff run folder."""
    folders = sorted((run / "spec" / bench).glob("*/command.log"))
    if len(folders) != 1:
        raise MeasureError(f"{run} holds {len(folders)} {bench} points, not one")
    return folders[0].parent


def figures(log_path):
    """The 'name = value' lines of a bench log."""
    values = {}
    for line in log_path.read_text().splitlines():
        found = re.match(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def read_model(run):
    """Codes, lock point and loop of one model bench run."""
    folder = bench_folder(run, "model")
    log = (folder / "command.log").read_text()
    values = figures(folder / "command.log")
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(missing)}")
    pump = re.search(r"pump vmid ([0-9.]+) V", log)
    ndiv = re.search(r"N = (\d+)", log)
    corner = re.search(r"model: corner (\S+),", log)
    if not (pump and ndiv and corner):
        raise MeasureError(f"{folder}: no pump vmid, N or corner in the log")
    values["offset"] = values["vctrl_lock_v"] - float(pump.group(1))
    values["ndiv"] = int(ndiv.group(1))
    values["corner"] = corner.group(1).rstrip(",")
    return values


def read_sensitivity(run):
    """Header, netlist and the end-band fits of a sensitivity bench run."""
    folder = bench_folder(run, "sensitivity")
    values = figures(folder / "command.log")
    fits = {}
    for band in BAND_ENDS:
        for name in ("dlnf_dlni", "dlnf_dx"):
            key = f"{name}_b{band}"
            if key not in values:
                raise MeasureError(f"{folder}: no {key}")
            fits[key] = values[key]
    return folder / "header.spice", folder / "cells.spice", fits


def at_band(fits, name, band):
    """A fit taken linearly in the band code between the two end bands."""
    low, high = fits[f"{name}_b{BAND_ENDS[0]}"], fits[f"{name}_b{BAND_ENDS[1]}"]
    return low + (high - low) * (band - BAND_ENDS[0]) / (BAND_ENDS[1] - BAND_ENDS[0])


def ring_lines(netlist):
    """The nets of the ring that carry the bias and the two fine gate lines,
    named as the deck sees them."""
    text = netlist.read_text()
    start = re.search(r"^\s*\.subckt\s+ring\s+(.*)$", text, re.I | re.M)
    ports = start.group(1).split()
    body = text[start.end():]
    body = body[:re.search(r"^\s*\.ends", body, re.I | re.M).start()]
    stage = re.search(r"^\s*x0\s+(.*\bring_stage\b)", body, re.I | re.M)
    if not stage:
        raise MeasureError("the ring holds no stage x0")
    nets = stage.group(1).split()

    # stage ports: inp inn outp outn vb g0..g4 h0..h4 vfm vfl vdd vss
    names = {"vb": nets[4], "main": nets[15], "latch": nets[16]}
    return {key: net if net in ports else f"xring.{net}" for key, net in names.items()}


def deck_text(header, netlist, vtoi_supply, band, offset, lines, work):
    """The noise deck at one band and vctrl offset."""
    bits = "\n".join(f"Vb{k} b{k} 0 {{{(band >> k) & 1}*vdd_cmos}}" for k in range(5))
    nodeset = " ".join(f"v(o{k}{side})={{vdd-0.2}}" for k in range(4) for side in "pn")
    devices = [f"@n.xring.x0.{name}.nsg13_hv_nmos" for name in MAIN_TAILS + LATCH_TAILS + FINE_TAILS]
    op = [f"{device}[ids]" for device in devices] + \
         ["@n.xring.x0.xmm.nsg13_hv_nmos[gm]", f"v({lines['vb']})"]
    fine = [f"@n.xring.x0.{name}.nsg13_hv_nmos[ids]" for name in FINE_TAILS]
    return DECK.format(
        header=header, netlist=netlist, bands=bits, nodeset=nodeset,
        vtoi=f"xvtoi vctrl vmid iref_vtoi fine_main fine_latch {vtoi_supply} 0 vtoi",
        offset=f"{offset:.6f}", op_vectors=" ".join(op),
        sweep_low=f"{offset - NUDGE:.6f}", sweep_high=f"{offset + NUDGE:.6f}", nudge=f"{NUDGE:g}",
        dc_vectors=" ".join(fine + [f"v({lines['main']})", f"v({lines['latch']})"]),
        probe="2u", probe_vectors=f"@n.xring.x0.xmm.nsg13_hv_nmos[ids] v({lines['vb']})",
        vb=lines["vb"], main=lines["main"], latch=lines["latch"],
        saved=" ".join(op + fine + [f"v({lines['main']})", f"v({lines['latch']})"]),
        points=POINTS_PER_DECADE, work=work)


def printed(log, vectors):
    """Values of each vector from ngspice's print output, in order of
    appearance, one list per vector."""
    values = {vector: [] for vector in vectors}
    for vector in vectors:
        name = re.escape(vector.lower())
        values[vector] = [float(found) for found in re.findall(
            rf"^{name} = ([-+0-9.eE]+)\s*$", log.lower(), re.M)]
    return values


def read_spectrum(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def main():
    args = parse_args()
    work = args.dir.resolve()
    work.mkdir(parents=True, exist_ok=True)
    ring_deck.ensure_spiceinit(work)
    started = sum(os.times()[:4])
    say("every figure below is an estimate: .noise at the lock point on the schematic, "
        "taken through the sensitivity fit and the fitted loop")

    try:
        header, netlist, fits = read_sensitivity(args.sensitivity.resolve())
        models = [read_model(run.resolve()) for run in args.model]
        lines = ring_lines(netlist)
        text = netlist.read_text()
        vtoi = re.search(r"^\s*\.subckt\s+vtoi\s+(.*)$", text, re.I | re.M).group(1).split()
        supply = vtoi[5]
        say(f"header {header}, vtoi on {supply}, bias line {lines['vb']}, "
            f"fine lines {lines['main']} and {lines['latch']}")
        results = []
        for model in models:
            results.append(estimate(header, netlist, supply, lines, fits, model, work))
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1

    # table of rms jitter by source
    say("rms jitter from 10 kHz to 50 MHz through 1 - H(s), estimate")
    print("| source | " + " | ".join(f"N = {result['ndiv']}" for result in results) + " |")
    print("|---|" + "---|" * len(results))
    for source in ("bias line", "fine lines", "both"):
        print(f"| {source} | " + " | ".join(f"{result['jitter'][source] * 1e12:.2f} ps"
                                           for result in results) + " |")
    for result in results:
        tag = f"n{result['ndiv']}"
        print(f"jitter_bias_ps_{tag} = {result['jitter']['bias line'] * 1e12:.4f}")
        print(f"jitter_fine_ps_{tag} = {result['jitter']['fine lines'] * 1e12:.4f}")
        print(f"jitter_both_ps_{tag} = {result['jitter']['both'] * 1e12:.4f}")
    say(f"{sum(os.times()[:4]) - started:.0f} s of CPU")
    return 0


def estimate(header, netlist, supply, lines, fits, model, work):
    """Frequency-noise spectra of the bias and fine lines at one lock point,
    and the jitter each leaves through the loop."""
    ndiv, band, offset = model["ndiv"], int(model["band"]), model["offset"]
    folder = work / f"n{ndiv}"
    folder.mkdir(exist_ok=True)
    ring_deck.ensure_spiceinit(folder)
    say(f"N = {ndiv}: band {band}, trim {model['trim']:.0f}, lock point {1e3 * offset:+.1f} mV "
        f"from vmid, K_vco {model['kvco_mhz_per_v']:.1f} MHz/V")

    # Run the operating point, the two transfers and the four noise runs
    deck = deck_text(header, netlist, supply, band, offset, lines, folder)
    path = folder / "noise.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "noise.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|doAnalyses:)", log, re.M):
        raise MeasureError(f"ngspice failed, see {folder / 'noise.log'}")

    # stage currents at the lock point
    names = MAIN_TAILS + LATCH_TAILS + FINE_TAILS
    vectors = [f"@n.xring.x0.{name}.nsg13_hv_nmos[ids]" for name in names]
    values = printed(log, vectors + ["@n.xring.x0.xmm.nsg13_hv_nmos[gm]"])
    current = {name: values[vector][0] for name, vector in zip(names, vectors)}
    main_master = sum(current[name] for name in MAIN_TAILS)
    latch_master = sum(current[name] for name in LATCH_TAILS)
    main = main_master + current["xmf"]
    latch = latch_master + current["xmlf"]
    share = latch / main
    gm_per_id = values["@n.xring.x0.xmm.nsg13_hv_nmos[gm]"][0] / current["xmm"]

    # Transfer from each gate line to its stage current, from a 2 mV vctrl sweep
    blocks = parse_tables(log)
    fine_rows, probe_rows = blocks[0], blocks[1]
    d_main = (fine_rows[-1][1] - fine_rows[0][1])
    d_latch = (fine_rows[-1][2] - fine_rows[0][2])
    d_vmain = (fine_rows[-1][3] - fine_rows[0][3])
    d_vlatch = (fine_rows[-1][4] - fine_rows[0][4])
    span = fine_rows[-1][0] - fine_rows[0][0]
    to_main, to_latch = d_main / d_vmain, d_latch / d_vlatch
    slope_main, slope_latch = d_main / span, d_latch / span

    # Partial sensitivities of ln f to each pair's current, from the two fits
    s_current = at_band(fits, "dlnf_dlni", band)
    s_share = at_band(fits, "dlnf_dx", band)
    along = s_share * (slope_latch - share * slope_main) / main
    partial_latch = (s_current - along * main_master / slope_main) / (
        latch_master - main_master * slope_latch / slope_main)
    partial_main = (along - partial_latch * slope_latch) / slope_main
    say(f"N = {ndiv}: stage currents {1e6 * main:.1f} uA main, {1e6 * latch:.1f} uA latch, "
        f"x {share:.3f}, fine {1e6 * current['xmf']:.1f} and {1e6 * current['xmlf']:.1f} uA, "
        f"fine chords {1e6 * slope_main:.1f} and {1e6 * slope_latch:.1f} uA/V a stage")
    say(f"N = {ndiv}: d ln f / d ln I {s_current:.4f}, d ln f / dx {s_share:.4f} (end-band fits "
        f"taken linearly to band {band}), tail gm/Id {gm_per_id:.2f} /V, line transfers "
        f"{1e3 * to_main:.3f} and {1e3 * to_latch:.3f} mA/V")

    # Frequency noise of each source, as one-sided spectra of ln f
    frequency, vb = read_spectrum(folder / "noise_vb")
    _, line_main = read_spectrum(folder / "noise_main")
    _, line_latch = read_spectrum(folder / "noise_latch")
    _, line_diff = read_spectrum(folder / "noise_diff")
    weight_main, weight_latch = partial_main * to_main, partial_latch * to_latch
    say(f"N = {ndiv}: d ln f per volt on the fine lines {weight_main:.4f} and {weight_latch:.4f}, "
        f"per ampere a stage {partial_main:.1f} and {partial_latch:.1f}")
    cross = 0.5 * (line_main ** 2 + line_latch ** 2 - line_diff ** 2)
    fine = np.sqrt(np.maximum(weight_main ** 2 * line_main ** 2 + weight_latch ** 2 * line_latch ** 2
                              + 2 * weight_main * weight_latch * cross, 0.0))
    bias = abs(s_current * gm_per_id) * vb
    f0 = ndiv * REFERENCE
    spot = np.argmin(abs(frequency - 1e6))
    gain = abs(slope_latch - slope_main) / 2
    say(f"N = {ndiv}: at 1 MHz vb {1e9 * vb[spot]:.1f} nV/rtHz, fine lines "
        f"{1e9 * line_main[spot]:.1f} and {1e9 * line_latch[spot]:.1f} nV/rtHz, "
        f"{1e12 * line_main[spot] * to_main:.2f} and {1e12 * line_latch[spot] * to_latch:.2f} pA/rtHz "
        f"a stage; frequency noise {f0 * bias[spot]:.1f} Hz/rtHz from vb, {f0 * fine[spot]:.1f} "
        f"Hz/rtHz from the fine lines ({1e9 * fine[spot] * f0 / (1e6 * model['kvco_mhz_per_v']):.1f} "
        f"nV/rtHz referred to vctrl, differential chord {1e6 * gain:.1f} uA/V a stage)")

    # Phase noise through the loop's high-pass, integrated from 10 kHz to 50 MHz
    loop = Loop(model["detector_gain_ua"] * 1e-6, model["kvco_mhz_per_v"] * 1e6, ndiv,
                model["r1_kohm"] * 1e3, model["c1_pf"] * 1e-12, model["c2_pf"] * 1e-12,
                fref=REFERENCE, delay=model["delay_ps"] * 1e-12)
    inside = (frequency >= LOW) & (frequency <= HIGH)
    grid = frequency[inside]
    high_pass = np.abs(1.0 / (1.0 + loop.open_loop(grid))) ** 2
    say(f"N = {ndiv}: loop bandwidth {loop.bandwidth() / 1e6:.3f} MHz, phase margin "
        f"{loop.phase_margin():.1f} deg")
    jitter = {}
    for source, spectrum in (("bias line", bias), ("fine lines", fine),
                             ("both", np.sqrt(bias ** 2 + fine ** 2))):
        phase = (f0 * spectrum[inside]) ** 2 / grid ** 2 * high_pass
        variance = float(np.trapezoid(phase, grid)) if hasattr(np, "trapezoid") else \
            float(np.trapezoid(phase, grid))
        jitter[source] = math.sqrt(variance) / (2 * math.pi * f0)
    say(f"N = {ndiv}: " + ", ".join(f"{source} {value * 1e12:.2f} ps" for source, value in jitter.items()))
    return {"ndiv": ndiv, "jitter": jitter}


def parse_tables(log):
    """The numeric rows of each DC print table in the log, in order, with
    the columns of a split table joined."""
    blocks, current, index_seen = [], None, {}
    for line in log.splitlines():
        if "DC transfer characteristic" in line:
            if current is not None and current.get("rows"):
                blocks.append(current)
            current = {"rows": {}}
            continue
        if current is None:
            continue
        fields = line.split()
        if len(fields) >= 2 and fields[0].isdigit():
            try:
                numbers = [float(field) for field in fields[1:]]
            except ValueError:
                continue
            row = current["rows"].setdefault(int(fields[0]), [])
            row.extend(numbers[1:] if row else numbers[:1] + numbers[1:])
    if current is not None and current.get("rows"):
        blocks.append(current)
    return [[rows for _, rows in sorted(block["rows"].items())] for block in blocks]


if __name__ == "__main__":
    sys.exit(main())
