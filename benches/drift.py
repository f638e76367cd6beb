#!/usr/bin/env python3
# Ring drift bench

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
import ring_deck  # noqa: E402

TARGETS = (2.0e9, 2.4e9)
TEMPS = (-40.0, 125.0)
SUPPLIES = ({"vdd": 1.71, "vdd_cmos": 1.14}, {"vdd": 1.89, "vdd_cmos": 1.26})
COUNT = 0.006
COARSE = (31, 24, 16, 8, 0)
CURVE = (0.15, 0.2, -0.15, -0.2)

# Windows of two estimated periods hold one whole period while a run is up
# to a quarter faster than its estimate. Estimates come from measured
# centres, and across the coarse jumps from a band ratio of 1.025.
CYCLES = 2.0
STEPS_PER_CYCLE = 52


def parse_args():
    return ring_deck.bench_args("Hold ring codes across temperature")


# Every curve point starts from its own operating point. A point reached by
# a vctrl step would be read while the fine currents still settle, nearer
# vmid than it is.


def run(args, header, name, runs, hints=None):
    """Simulate runs of (band, offsets) and return their points in order.
    A run whose second offset is None has one window and no step."""
    work = Path(args.dir)
    stem = ring_deck.simulate(work, name, lambda guess: ring_deck.deck_text(
        header, args.netlist, [(band, pair, ()) for band, pair in runs],
        work / name, cycles=CYCLES, guess=guess, steps_per_cycle=STEPS_PER_CYCLE,
        hints=hints, alter=True, band_ratio=ring_deck.BAND_RATIO))
    return [ring_deck.measure_run(Path(f"{stem}_{index}.raw"), band, periods=1,
                                  windows=1 if pair[1] is None else 2)
            for index, (band, pair) in enumerate(runs)]


def centres(args, header, name, bands, known=None):
    """Frequency at vmid of each band, from one window at vmid."""
    hints = None
    if known:
        hints = [ring_deck.period_hint(known, band, ring_deck.BAND_RATIO) for band in bands]
    points = run(args, header, name, [(band, (0.0, None)) for band in bands], hints)
    return {band: point[0]["frequency"] for band, point in zip(bands, points)}


def choose_band(args, header, tag, target, known):
    """Band whose centre lies nearest the target, as the search keeps it,
    with both neighbours measured."""
    while True:
        bands = sorted(known)
        logs = [np.log(known[band]) for band in bands]

        # interpolate the band at the target between measured bands
        guess = float(np.interp(-np.log(target), [-value for value in logs], bands))
        nearest = int(np.clip(round(guess), 0, 31))
        wanted = {band for band in (nearest - 1, nearest, nearest + 1)
                  if 0 <= band <= 31} - set(known)
        if not wanted:
            chosen = min(known, key=lambda band: abs(np.log(known[band] / target)))
            wanted = {band for band in (chosen - 1, chosen + 1)
                      if 0 <= band <= 31} - set(known)
            if not wanted:
                return chosen
        known.update(centres(args, header, f"{tag}_b{min(wanted)}", sorted(wanted), known))


def offset_for(points, frequency):
    """vctrl offset from vmid that gives the frequency, extrapolated past the
    ends of the curve."""
    offsets = np.array([point["offset"] for point in points])
    freqs = np.array([point["frequency"] for point in points])
    order = np.argsort(offsets)
    offsets, freqs = offsets[order], freqs[order]
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequency does not rise with vctrl")
    if frequency < freqs[0]:
        slope = (freqs[1] - freqs[0]) / (offsets[1] - offsets[0])
        return offsets[0] + (frequency - freqs[0]) / slope
    if frequency > freqs[-1]:
        slope = (freqs[-1] - freqs[-2]) / (offsets[-1] - offsets[-2])
        return offsets[-1] + (frequency - freqs[-1]) / slope
    return float(np.interp(frequency, freqs, offsets))


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    ring_deck.ensure_spiceinit(work)
    started = sum(os.times()[:4])

    # refuse a header without a corner or a ring without transistors
    try:
        ring_deck.check_inputs(args.header, args.netlist)
        own = ring_deck.header_supplies(args.header)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"drift: corner {args.corner}, process and passives of the corner, "
          f"{TEMPS[0]:g} and {TEMPS[1]:g} C", flush=True)

    worst = 0.0
    try:
        for hot_first in (False, True):
            calibrate, operate = (TEMPS[1], TEMPS[0]) if hot_first else TEMPS
            tag = f"cal{calibrate:+.0f}".replace("+", "p").replace("-", "m")

            # Search the bands at the calibration temperature and own supply
            header = ring_deck.corner_header(args.header, work, tag, calibrate, own)
            known = centres(args, header, f"{tag}_coarse", COARSE)
            chosen = []
            for target in TARGETS:
                band = choose_band(args, header, tag, target, known)
                centre = known[band]
                faster = known.get(band - 1, None)
                slower = known.get(band + 1, None)
                step_up = (faster / centre - 1) if faster else (1 - slower / centre)
                step_down = (1 - slower / centre) if slower else (faster / centre - 1)
                placed = {"above": centre * (1 + step_up / 2 + COUNT),
                          "below": centre * (1 - step_down / 2 - COUNT)}
                chosen.append((band, placed))
                print(f"calibrate at {calibrate:g} C, {own['vdd']:g} V: "
                      f"{target / 1e9:.1f} GHz in band {band} "
                      f"(centre {centre / 1e9:.4f} GHz, steps "
                      f"{100 * step_up:.2f}% and {100 * step_down:.2f}%)", flush=True)

            # Hold both bands and find vctrl at the other extreme, one deck
            # for each supply
            for supplies in SUPPLIES:
                name = f"{tag}_op{supplies['vdd']:g}".replace(".", "p")
                header_op = ring_deck.corner_header(args.header, work, name,
                                                    operate, supplies)
                runs = [(band, (offset, None)) for band, _ in chosen for offset in CURVE]
                points = run(args, header_op, name, runs,
                             [1 / known[band] for band, _ in runs])
                for index, (band, placed) in enumerate(chosen):
                    curve = [point for run_points in
                             points[len(CURVE) * index:len(CURVE) * (index + 1)]
                             for point in run_points]
                    for side, frequency in placed.items():
                        offset = offset_for(curve, frequency)
                        worst = max(worst, abs(offset))
                        print(f"  band {band}, operate at {operate:g} C, "
                              f"{supplies['vdd']:g} V: target {side} centre "
                              f"{frequency / 1e9:.4f} GHz needs vctrl {offset:+.3f} V "
                              "from vmid", flush=True)
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    cpu = sum(os.times()[:4]) - started
    print(f"drift: {cpu:.0f} s of CPU")
    print(f"drift_excursion_v = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
