#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import read_raw  # noqa: E402
from model.run_model import edge_errors  # noqa: E402


def tuning_plot(table, output, caption):
    """Frequency against vctrl for every band."""
    bands = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((float(row["offset_v"]), float(row["frequency_hz"])))
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(bands)))
    for colour, (band, points) in zip(colours, sorted(bands.items())):
        offset, frequency = np.array(points).T
        axes.plot(offset, frequency / 1e9, marker=".", linewidth=1, color=colour, label=str(band))
    for limit in (2.0, 2.4):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl - vmid (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(caption, fontsize=9)
    axes.legend(title="band", fontsize=6, ncol=4, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def lock_plot(settling, steps, output, caption):
    """Phase error of settling runs at each reference edge, and transistor step responses against the model."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), dpi=100)
    for label, raw in settling:
        wave = read_raw(raw)
        level = float(np.max(wave["v(ref)"])) / 2
        ref, errors = edge_errors(wave, level, 10e-9)
        upper.plot(ref * 1e6, errors * 1e12, marker=".", linewidth=1, label=label)
    for limit in (-50, 50):
        upper.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    upper.set_xlabel("time (us)")
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title(caption, fontsize=9)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    for label, table in steps:
        with open(table) as handle:
            rows = list(csv.DictReader(handle))
        cycle = [int(row["cycle"]) for row in rows]
        line, = lower.plot(cycle, [float(row["transistors_ps"]) for row in rows], marker="o", linewidth=1,
                           label=f"{label} transistors")
        lower.plot(cycle, [float(row["model_ps"]) for row in rows], linestyle="--", color=line.get_color(),
                   label=f"{label} model")
    lower.set_xlabel("reference cycle after the step")
    lower.set_ylabel("fb - ref (ps)")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", help="tuning.csv of a tuning bench run")
    parser.add_argument("--tuning-caption", default="tuning bench")
    parser.add_argument("--lock", nargs="*", default=[], help="LABEL=settle.raw of lock bench settling runs")
    parser.add_argument("--step", nargs="*", default=[], help="LABEL=step.csv of lock bench transistor runs")
    parser.add_argument("--lock-caption", default="lock bench: settling runs, and transistor runs against the model")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()
    folder = Path(options.out)
    if options.tuning:
        tuning_plot(options.tuning, folder / "tuning.png", options.tuning_caption)
    if options.lock or options.step:
        lock_plot([item.rsplit("=", 1) for item in options.lock], [item.rsplit("=", 1) for item in options.step],
                  folder / "lock.png", options.lock_caption)


if __name__ == "__main__":
    main()
