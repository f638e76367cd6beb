#!/usr/bin/env python3
# Duty-cycle bench

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, duty  # noqa: E402
from measure.phases import midlevel_edges, pair_duty, pair_edges, worst_duty  # noqa: E402
import quadrature  # noqa: E402
import ring_deck  # noqa: E402

SETTLE = 1e-9
PERIODS = 4
RETRY_STEPS = 1.5


def nearest_band(bench):
    """Band expected nearest the target at vmid, from one run at the middle
    band and the nominal ratio from one band to the next, with that run's
    frequency."""
    runs = [(quadrature.START_BAND, 0.0)]
    raws = bench.run("start", runs, [1 / bench.target])
    at_start = bench.frequencies(raws, runs)[0]
    steps = math.log(at_start / bench.target) / math.log(ring_deck.BAND_RATIO)
    band = min(max(round(quadrature.START_BAND + steps), 0), quadrature.BANDS - 1)
    print(f"duty: band {quadrature.START_BAND} at vmid {at_start / 1e9:.4f} GHz, "
          f"band {band} expected nearest", flush=True)
    return band, at_start


def settled(bench, band, label="final"):
    waves, skip = quadrature.settled_run(bench, label, band, 0.0, SETTLE, PERIODS)
    return waves, skip, measure(waves, skip)


def measure(waves, skip):
    """Duty cycle of every phase against its complement and of every phase
    at the middle of its own swing, with the frequency."""
    time = waves.time
    phases = dict(zip(quadrature.PHASES, quadrature.phase_waves(waves)))
    rises, _ = pair_edges(time, phases["p0"], phases["p180"], skip)
    if len(rises) - 1 < PERIODS - 1:
        raise MeasureError(f"{len(rises) - 1} whole cycles in the settled window, "
                           f"{PERIODS - 1} needed")
    paired = {}
    for first, second in (("p0", "p180"), ("p90", "p270")):
        value = pair_duty(time, phases[first], phases[second], skip)
        paired[first], paired[second] = value, 1 - value
    single = {}
    inside = time >= skip
    for name, wave in phases.items():
        _, level = midlevel_edges(time, wave, skip)
        single[name] = duty(time[inside], wave[inside], level)
    return {"frequency": (len(rises) - 1) / (rises[-1] - rises[0]),
            "cycles": len(rises) - 1, "paired": paired, "single": single}


def main():
    started = quadrature.children_cpu()
    args = ring_deck.bench_args("Duty cycle of the four phases near N x 100 MHz",
                                quadrature.add_options)
    try:
        bench = quadrature.RingBench("duty", args)
        band, at_start = nearest_band(bench)
        waves, skip, result = settled(bench, band)

        # Run a better band once where the nominal ratio missed by more than
        # a step and a half, as it does at fast, whose upper bands step wider
        off = abs(math.log(result["frequency"] / bench.target))
        if off > RETRY_STEPS * math.log(ring_deck.BAND_RATIO):
            known = {quadrature.START_BAND: at_start, band: result["frequency"]}
            estimate = quadrature.estimate_band(known, bench.target)
            better = min(max(round(estimate), 0), quadrature.BANDS - 1)
            if better != band:
                print(f"duty: band {band} at {result['frequency'] / 1e9:.4f} GHz, "
                      f"running band {better}", flush=True)
                band = better
                waves, skip, result = settled(bench, band, "retry")
        # Take one phase of each pair, since its complement lies as far off
        worst, value = worst_duty({name: result["paired"][name] for name in ("p0", "p90")})
        _, single = worst_duty(result["single"])
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    paired = " ".join(f"{name} {100 * share:.3f}" for name, share in result["paired"].items())
    alone = " ".join(f"{name} {100 * share:.3f}" for name, share in result["single"].items())
    print(f"duty: band {band} at vmid, {result['frequency'] / 1e9:.4f} GHz over "
          f"{result['cycles']} cycles from {skip * 1e9:.1f} ns")
    print(f"duty: against the complement (%) {paired}, worst {worst}")
    print(f"duty: at the middle of the own swing (%) {alone}")
    print(f"duty: {bench.decks} decks in {quadrature.children_cpu() - started:.1f} s of CPU")
    print(f"band = {band}")
    print(f"frequency_ghz = {result['frequency'] / 1e9:.4f}")
    print(f"single_ended_duty_pct = {100 * single:.3f}")
    print(f"duty_pct = {100 * value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
