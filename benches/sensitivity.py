#!/usr/bin/env python3
# Ring frequency sensitivity bench

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
import ring_deck  # noqa: E402

BANDS = (0, 31)
TAIL_STEPS = (-0.04, 0.0, 0.04)
SHARE_OFFSETS = (-0.05, 0.0, 0.05)

# Tail widths of one stage in um, as drawn in the ring cell, against the
# master's 20.25u, which takes the ring's iref; each stage takes a third of each fine pin.
FIXED_MAIN = 27.0
FIXED_LATCH = 3.75
LATCH_SLICES = (0.75, 1.5, 3.0, 6.0, 12.0)
MAIN_SLICES = (0.75, 1.5, 3.0, 6.75, 13.5)
MASTER = 20.25
FINE = 1 / 3


def parse_args():
    return ring_deck.bench_args("Fit the ring's frequency sensitivities")


def stage_currents(band, iref, fine_main, fine_latch):
    """Nominal switching-pair and latch-pair currents of one stage."""
    latch = FIXED_LATCH + sum(width for bit, width in enumerate(LATCH_SLICES) if (band >> bit) & 1)
    main = FIXED_MAIN + sum(width for bit, width in enumerate(MAIN_SLICES)
                            if not (band >> bit) & 1)
    scale = iref / MASTER
    return scale * main + FINE * fine_main, scale * latch + FINE * fine_latch


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if len(xs) < 2 or np.ptp(xs) == 0:
        raise MeasureError("a slope needs two distinct abscissae")
    return float(np.polyfit(xs, ys, 1)[0])


def main():
    args = parse_args()
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    ring_deck.ensure_spiceinit(work)
    try:
        ring_deck.check_inputs(args.header, args.netlist)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"sensitivity: corner {args.corner}", flush=True)

    # The ring's reference is scaled by a probe current beside the bias
    # cell's output, in parallel with its own iref, and read by an ammeter.
    extra = ["Vprobe_iref iref_ring iref_meter 0",
             "Iprobe vdd iref_ring {tail*iref_nominal}",
             ".param tail=0 iref_nominal=275u"]
    try:
        for band in BANDS:
            runs = [(band, (0.0, 0.05), (("tail", step),)) for step in TAIL_STEPS]
            runs += [(band, (offset, offset + 0.01), (("tail", 0.0),))
                     for offset in SHARE_OFFSETS if offset != 0.0]
            def make_deck(guess, band=band, runs=runs):
                deck = ring_deck.deck_text(args.header, args.netlist, runs,
                                           work / f"sensitivity_b{band}", extra,
                                           probes=["i(vprobe_iref)"], guess=guess)
                return deck.replace("precharge iref_ring vdd 0 ring",
                                    "precharge iref_meter vdd 0 ring")
            stem = ring_deck.simulate(work, f"sensitivity_b{band}", make_deck)
            points = [ring_deck.measure_run(Path(f"{stem}_{index}.raw"), band)[0]
                      for index in range(len(runs))]

            # Fit d ln f / d ln I over the master-derived tail current
            tail = points[:len(TAIL_STEPS)]
            log_current = [np.log(point["iref"]) for point in tail]
            log_freq = [np.log(point["frequency"]) for point in tail]
            tail_fit = slope(log_current, log_freq)

            # Fit d ln f / dx, x = I_L / I_M, from the fine steering at vmid
            share = [points[len(TAIL_STEPS) + index]
                     for index in range(len(SHARE_OFFSETS) - 1)]
            share.insert(1, points[1])
            # The vtoi sources the pin currents, so their ammeters read them negative
            ratios, log_freq = [], []
            for point in share:
                main, latch = stage_currents(band, point["iref"], abs(point["fine_main"]),
                                             abs(point["fine_latch"]))
                ratios.append(latch / main)
                log_freq.append(np.log(point["frequency"]))
            share_fit = slope(ratios, log_freq)
            print(f"band {band:2d}: f {points[1]['frequency'] / 1e9:.4f} GHz, "
                  f"x {ratios[1]:.3f}, swing {points[1]['swing']:.3f} V", flush=True)
            print(f"dlnf_dlni_b{band} = {tail_fit:.4f}")
            print(f"dlnf_dx_b{band} = {share_fit:.4f}")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
