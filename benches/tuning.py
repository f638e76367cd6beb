#!/usr/bin/env python3
# Ring tuning bench

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
import ring_deck  # noqa: E402

BANDS = range(32)
OFFSETS = (-0.25, -0.2, 0.2, 0.25)

# Every +-0.2 V point starts from its own operating point, and the +-0.25 V
# point follows by a 0.05 V step. That point is read while the fine currents
# still settle (time constant about 1.2 ns), so it lies up to 1.7% nearer
# vmid than settled, which makes the range and the wide overlap read small.

# Windows of 1.6 estimated periods hold one whole period while a run is up
# to 6% slower than its estimate. The estimate is stretched where the runs
# turn from above vmid to below it, and the first one is long, so that
# band 0 at slow still gets its whole period.
CYCLES = 1.6
STEPS_PER_CYCLE = 52
FIRST_PERIOD = 0.4e-9
TURN_STRETCH = 1.45
RETRY_PERIOD = 1.0e-9


def parse_args():
    def bands(parser):
        parser.add_argument("--bands", default=None,
                            help="comma-separated subset of bands, for development")
    return ring_deck.bench_args("Sweep ring bands and vctrl", bands)


def overlap(band_a, band_b, low, high):
    """Shared range of two bands over offsets low..high, as the smaller
    share of either band's own range."""
    range_a = (band_a[low]["frequency"], band_a[high]["frequency"])
    range_b = (band_b[low]["frequency"], band_b[high]["frequency"])
    shared = min(range_a[1], range_b[1]) - max(range_a[0], range_b[0])
    return 100.0 * min(shared / (range_a[1] - range_a[0]),
                       shared / (range_b[1] - range_b[0]))


def sweep(args, bands):
    work = Path(args.dir)

    # Go up the bands above vmid and back down below it, so that each run
    # takes its period estimate from the neighbouring band
    runs = [(band, (0.2, 0.25), ()) for band in bands]
    runs += [(band, (-0.2, -0.25), ()) for band in reversed(bands)]
    stem = ring_deck.simulate(work, "tuning", lambda guess: ring_deck.deck_text(
        args.header, args.netlist, runs, work / "tuning", guess=guess,
        cycles=CYCLES, steps_per_cycle=STEPS_PER_CYCLE, first_period=FIRST_PERIOD,
        alter=True, stretch={len(bands): TURN_STRETCH}))
    table = {band: [None] * len(OFFSETS) for band in bands}
    short = []
    for index, (band, pair, _) in enumerate(runs):
        try:
            points = ring_deck.measure_run(Path(f"{stem}_{index}.raw"), band, periods=1)
        except ring_deck.ShortWindow as error:
            print(f"tuning: {error}", flush=True)
            short.append((band, pair))
            continue
        for offset, point in zip(pair, points):
            table[band][OFFSETS.index(offset)] = point

    # Rerun alone, with a long first estimate, a run that broke the order
    # of the bands so far that its window ended early
    for number, (band, pair) in enumerate(short):
        name = f"tuning_rerun{number}"
        print(f"tuning: band {band} from {pair[0]:+g} V rerun alone", flush=True)
        stem = ring_deck.simulate(work, name, lambda guess: ring_deck.deck_text(
            args.header, args.netlist, [(band, pair, ())], work / name, guess=guess,
            cycles=CYCLES, steps_per_cycle=STEPS_PER_CYCLE, first_period=RETRY_PERIOD,
            alter=True))
        points = ring_deck.measure_run(Path(f"{stem}_0.raw"), band, periods=1)
        for offset, point in zip(pair, points):
            table[band][OFFSETS.index(offset)] = point
    return table


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    ring_deck.ensure_spiceinit(work)

    # refuse a header without a corner or a ring without transistors
    try:
        temp = ring_deck.check_inputs(args.header, args.netlist)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"tuning: corner {args.corner} at {temp:g} C", flush=True)

    bands = sorted({int(b) for b in args.bands.split(",")}) if args.bands else list(BANDS)
    started = sum(os.times()[:4])
    try:
        table = sweep(args, bands)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    cpu = sum(os.times()[:4]) - started
    for band in bands:
        text = " ".join(f"{point['frequency'] / 1e9:.3f}" for point in table[band])
        swing = min(point["swing"] for point in table[band])
        print(f"band {band:2d}: {text} GHz, swing {swing:.3f} V", flush=True)

    # write the table
    with open(work / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "offset_v", "frequency_hz", "swing_v"])
        for band in bands:
            for point in table[band]:
                writer.writerow([band, f"{point['offset']:.4f}",
                                 f"{point['frequency']:.6e}",
                                 f"{point['swing']:.4f}"])

    # check monotonic rise with vctrl
    failed = False
    for band in bands:
        freqs = [point["frequency"] for point in table[band]]
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            print(f"error: band {band} is not monotonic in vctrl")
            failed = True

    # Take the gain over vmid +- 0.2 V, the two points the gain count uses
    gains = {}
    low, high = OFFSETS.index(-0.2), OFFSETS.index(0.2)
    for band in bands:
        first, last = table[band][low], table[band][high]
        gains[band] = (last["frequency"] - first["frequency"]) / (
            last["offset"] - first["offset"]) / 1e6
        centre = 0.5 * (first["frequency"] + last["frequency"])
        print(f"band {band:2d}: kvco {gains[band]:.0f} MHz/V, "
              f"fine range +-{50 * (last['frequency'] - first['frequency']) / centre:.2f}% "
              f"over vmid +- 0.2 V")

    # overlap of neighbours over both windows
    overlaps, overlaps_narrow = [], []
    for band in bands:
        if band + 1 not in table:
            continue
        wide = overlap(table[band], table[band + 1], 0, len(OFFSETS) - 1)
        narrow = overlap(table[band], table[band + 1], low, high)
        overlaps.append(wide)
        overlaps_narrow.append(narrow)
        step = table[band][low]["frequency"] / table[band + 1][low]["frequency"] - 1
        print(f"bands {band:2d}/{band + 1:2d}: overlap {wide:.0f}% "
              f"(+-0.2 V: {narrow:.0f}%), step {100 * step:.2f}%")

    freqs = [point["frequency"] for band in bands for point in table[band]]
    swings = [point["swing"] for band in bands for point in table[band]]
    steps = min(point["steps"] for band in bands for point in table[band])
    print(f"tuning: {len(bands)} bands in {cpu:.0f} s of CPU, "
          f"at least {steps:.0f} time points a cycle")
    print(f"f_low_ghz = {min(freqs) / 1e9:.4f}")
    print(f"f_high_ghz = {max(freqs) / 1e9:.4f}")
    if overlaps:
        print(f"overlap_pct = {min(overlaps):.2f}")
        print(f"overlap_0p2_pct = {min(overlaps_narrow):.2f}")
    print(f"swing_min_v = {min(swings):.4f}")
    print(f"swing_max_v = {max(swings):.4f}")
    print(f"kvco_min_mhz_per_v = {min(gains.values()):.1f}")
    print(f"kvco_max_mhz_per_v = {max(gains.values()):.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
