#!/usr/bin/env python3
# Ring tuning bench

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, frequency, read_raw  # noqa: E402

BANDS = range(32)
OFFSETS = (-0.25, -0.125, 0.0, 0.125, 0.25)
STOP = 5e-9
SKIP = 2e-9
MAXSTEP = 5e-12
MIN_SWING = 0.1

ROOT = Path(__file__).resolve().parent.parent


def parse_args():
    parser = argparse.ArgumentParser(description="Sweep ring bands and vctrl")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "?"))
    parser.add_argument("--bands", default=None,
                        help="comma-separated subset of bands, for development")
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or SIGNOFF_{name.upper()} is required")
        setattr(args, name, str(Path(getattr(args, name)).resolve()))
    return args


def has_cell(netlist_text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist_text,
                     re.IGNORECASE | re.MULTILINE) is not None


def deck_text(header, netlist, band, raw_stem):
    bits = [(band >> k) & 1 for k in range(5)]
    lines = [f"* tuning band {band}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits' / 'smira.spice'}",
             ".param offset=0",
             "",
             "Vvdd vdd 0 {vdd}",
             "Vvdd_cmos vdd_cmos 0 {vdd_cmos}",
             "Vvmid vmid 0 {vdd_cmos/2}",
             "Vvctrl vctrl 0 {vdd_cmos/2+offset}",
             "Vprecharge precharge 0 0"]
    for k, bit in enumerate(bits):
        lines.append(f"Vb{k} b{k} 0 {{{bit}*vdd_cmos}}")
    lines.append("")

    # bias cell, vtoi and ring
    lines += ["xbias iref_ring iref_buf iref_pre iref_cp iref_vtoi vdd 0 bias",
              "Rpre iref_pre 0 5k",
              "Rcp iref_cp 0 10k",
              "xvtoi vctrl vmid iref_vtoi fine_main fine_latch vdd_cmos 0 vtoi",
              "xring o0p o0n o1p o1n o2p o2n o3p o3n fine_main fine_latch "
              "b0 b1 b2 b3 b4 precharge iref_ring vdd 0 ring"]

    # One buffer on every stage, loaded as in the top level. Stages 1 and 3
    # both drive the top level's prescaler-input dummy.
    for k in range(4):
        lines.append(f"xbuf{k} o{k}p o{k}n q{k}p q{k}n iref_buf vdd 0 cmlbuf")
    for k in (0, 2):
        lines += [f"Cload{k}p q{k}p 0 40f", f"Cload{k}n q{k}n 0 40f"]
    for k in (1, 3):
        lines.append(f"xload{k} q{k}p q{k}n vdd 0 smira_dummy")

    # Guess the balanced point, the operating point does not converge
    # without it once the buffers are on. Kick one node pair to start.
    nodes = " ".join(f"v(o{k}{side})={{vdd-0.12}}" for k in range(4)
                     for side in "pn")
    lines += ["", f".nodeset {nodes}",
              "Ikick o0n 0 pwl(0 0 10p 0.5m 100p 0.5m 110p 0)",
              ".option method=trap", ".control"]
    for index, offset in enumerate(OFFSETS):
        lines += [f"alterparam offset={offset:g}",
                  "reset",
                  f"tran 2p {STOP:g} 0 {MAXSTEP:g}",
                  f"write {raw_stem}_{index}.raw v(o0p) v(o0n) v(vctrl) v(vmid)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_point(raw_path):
    waves = read_raw(raw_path)
    time = waves.time
    diff = np.asarray(waves["v(o0p)"]) - np.asarray(waves["v(o0n)"])
    late = time >= SKIP
    swing = float(diff[late].max() - diff[late].min()) if late.any() else 0.0
    if swing < MIN_SWING:
        raise MeasureError(f"{raw_path}: differential swing {swing:.3f} V, "
                           "no oscillation")
    vctrl = float(np.asarray(waves["v(vctrl)"])[-1])
    vmid = float(np.asarray(waves["v(vmid)"])[-1])
    return vctrl, vmid, frequency(time, diff, 0.0, skip=SKIP), swing


def ensure_spiceinit(work):
    """Load the kit's OSDI models in a work folder that lacks a .spiceinit."""
    path = work / ".spiceinit"
    if path.exists():
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
        "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    path.write_text("\n".join(lines) + "\n")


def run_band(args, band):
    work = Path(args.dir)
    stem = work / f"tuning_b{band:02d}"
    deck = stem.with_suffix(".sp")
    deck.write_text(deck_text(args.header, args.netlist, band, stem))
    for old in work.glob(f"{stem.name}_*.raw"):
        old.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work,
                            capture_output=True, text=True)
    stem.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on band {band}, see "
                           f"{stem.with_suffix('.log')}")
    points = []
    for index in range(len(OFFSETS)):
        points.append(measure_point(Path(f"{stem}_{index}.raw")))
    return points


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    ensure_spiceinit(work)
    netlist_text = Path(args.netlist).read_text()
    cells = {name: has_cell(netlist_text, name)
             for name in ("bias", "cmlbuf", "vtoi", "ring")}
    missing = [name for name, present in cells.items() if not present]
    if missing:
        print(f"error: netlist holds no subcircuit {', '.join(missing)}")
        return 1

    # refuse a header without a corner or a ring without transistors
    header_text = Path(args.header).read_text()
    temp = re.search(r"^\s*\.temp\s+(\S+)", header_text, re.I | re.M)
    if not temp or not re.search(r"^\s*\.lib\s", header_text, re.I | re.M):
        print("error: header sets no .temp or loads no corner library")
        return 1
    ring_text = netlist_text[re.search(r"^\s*\.subckt\s+ring\s", netlist_text,
                                       re.I | re.M).start():]
    ring_text = ring_text[:re.search(r"^\s*\.ends", ring_text, re.I | re.M).start()]
    if "npn13g2" not in netlist_text.lower() or not re.search(
            r"^\s*x\S+\s.*\bring_stage\b", ring_text, re.I | re.M):
        print("error: ring subcircuit holds no transistor stages")
        return 1
    print(f"tuning: corner {args.corner} at {temp.group(1)} C", flush=True)

    bands = [int(b) for b in args.bands.split(",")] if args.bands else list(BANDS)
    table = {}
    try:
        for band in bands:
            points = run_band(args, band)
            table[band] = points
            text = " ".join(f"{f / 1e9:.3f}" for _, _, f, _ in points)
            print(f"band {band:2d}: {text} GHz, swing {points[2][3]:.2f} V",
                  flush=True)
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    # write the table
    with open(work / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "frequency_hz"])
        for band in bands:
            for vctrl, _, freq, _ in table[band]:
                writer.writerow([band, f"{vctrl:.4f}", f"{freq:.6e}"])

    # check monotonic rise with vctrl
    failed = False
    for band in bands:
        freqs = [f for _, _, f, _ in table[band]]
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            print(f"error: band {band} is not monotonic in vctrl")
            failed = True

    # gain at vmid from the two neighbouring points
    gains = {}
    for band in bands:
        (v1, _, f1, _), (v2, _, f2, _) = table[band][1], table[band][3]
        gains[band] = (f2 - f1) / (v2 - v1) / 1e6
        print(f"band {band:2d}: kvco {gains[band]:.0f} MHz/V at vmid")

    # overlap of neighbours as a share of each band's range
    overlaps = []
    for band in bands:
        if band + 1 not in table:
            continue
        low_a, high_a = table[band][0][2], table[band][-1][2]
        low_b, high_b = table[band + 1][0][2], table[band + 1][-1][2]
        shared = min(high_a, high_b) - max(low_a, low_b)
        share = min(shared / (high_a - low_a), shared / (high_b - low_b))
        overlaps.append(100.0 * share)
        print(f"bands {band:2d}/{band + 1:2d}: overlap {100.0 * share:.0f}%, "
              f"step {100.0 * (low_a / low_b - 1):.1f}%")

    freqs = [f for band in bands for _, _, f, _ in table[band]]
    print(f"f_low_ghz = {min(freqs) / 1e9:.4f}")
    print(f"f_high_ghz = {max(freqs) / 1e9:.4f}")
    if overlaps:
        print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"kvco_min_mhz_per_v = {min(gains.values()):.1f}")
    print(f"kvco_max_mhz_per_v = {max(gains.values()):.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
