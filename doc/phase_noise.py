#!/usr/bin/env python3
"""Generates doc/phase_noise.png, the output phase noise by source, from the table phase_noise.csv that
the jitter bench writes in its run folder."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Sources drawn on their own; the rest are summed into one line
SHOWN = 6


def read_table(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "frequency_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"phase_noise: {path} is not a jitter bench table")
    columns = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    return columns.pop("frequency_hz"), columns


def plot(tables, output, caption):
    figure, panels = plt.subplots(1, len(tables), figsize=(5.2 * len(tables), 4.2), dpi=72, squeeze=False)
    for axes, (label, path) in zip(panels[0], tables):
        frequency, columns = read_table(path)
        total = columns.pop("total")
        power = {name: np.sum(10 ** (values / 10)) for name, values in columns.items()}
        ranked = sorted(columns, key=power.get, reverse=True)
        for name in ranked[:SHOWN]:
            axes.semilogx(frequency, columns[name], linewidth=1, label=name)
        rest = 10 * np.log10(sum(10 ** (columns[name] / 10) for name in ranked[SHOWN:]))
        axes.semilogx(frequency, rest, linewidth=1, color="grey", linestyle=":", label="the other sources")
        axes.semilogx(frequency, total, linewidth=2, color="black", label="total")
        for edge in (10e3, 50e6):
            axes.axvline(edge, color="grey", linestyle="--", linewidth=0.6)
        axes.set_xlabel("offset (Hz)")
        axes.set_ylabel("L(f) (dBc/Hz)")
        axes.set_ylim(max(np.min(total) - 40, -180), np.max(total) + 10)
        axes.set_title(label, fontsize=8)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=5.5, loc="lower left")
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"phase_noise: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="LABEL=phase_noise.csv of a jitter bench run")
    parser.add_argument("--caption", default="jitter bench, estimate")
    parser.add_argument("--output", default=str(ROOT / "doc" / "phase_noise.png"))
    options = parser.parse_args()
    tables = []
    for item in options.tables:
        label, _, path = item.rpartition("=")
        if not path:
            sys.exit(f"phase_noise: give LABEL=PATH, not {item!r}")
        tables.append((label, path))
    plot(tables, options.output, options.caption)


if __name__ == "__main__":
    main()
