# Edge, period, duty and phase measurements

import numpy as np

from .errors import MeasureError

EDGES = ("rise", "fall", "both")


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(
            f"time and values must be 1-D arrays, got shapes {time.shape} "
            f"and {values.shape}")
    if len(time) != len(values):
        raise MeasureError(
            f"time and values differ in length ({len(time)} and "
            f"{len(values)} points)")
    if len(time) < 2:
        raise MeasureError(
            f"waveform holds {len(time)} point(s), at least 2 are needed")
    if np.isnan(time).any() or np.isnan(values).any():
        where = "time" if np.isnan(time).any() else "values"
        raise MeasureError(f"waveform {where} hold NaN")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("waveform holds an infinite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is not monotonic")
    return time, values


def _edge_train(edges, name="edges", minimum=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D array, got {edges.shape}")
    if len(edges) < minimum:
        raise MeasureError(
            f"{name} hold {len(edges)} edge(s), at least {minimum} needed")
    if not np.isfinite(edges).all():
        raise MeasureError(f"{name} hold NaN or infinite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not in increasing time order")
    return edges


def crossings(time, values, level, edge="rise"):
    """Times where values cross level, interpolated linearly.

    A signal that touches the level and turns back gives no crossing. Where
    it rests exactly on the level for several samples before going through,
    the crossing is placed midway along that run of samples.
    """
    if edge not in EDGES:
        raise MeasureError(
            f"unknown edge {edge!r}, expected one of {', '.join(EDGES)}")
    time, values = _waveform(time, values)
    if not np.isfinite(level):
        raise MeasureError(f"level {level!r} is not finite")

    # pair samples either side of each sign change
    sign = np.sign(values - level)
    off_level = np.flatnonzero(sign)
    before, after = off_level[:-1], off_level[1:]
    change = sign[before] != sign[after]
    before, after = before[change], after[change]

    # interpolate between neighbours, take the middle of a run on the level
    adjacent = after == before + 1
    slope_span = values[after] - values[before]
    interpolated = time[before] + (level - values[before]) * (
        time[after] - time[before]) / slope_span
    on_level = 0.5 * (time[np.minimum(before + 1, len(time) - 1)]
                      + time[np.maximum(after - 1, 0)])
    times = np.where(adjacent, interpolated, on_level)

    rising = sign[after] > 0
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def period(edges):
    """Mean period of an edge train."""
    return _mean_period(edges)


def _mean_period(edges):
    edges = _edge_train(edges, minimum=2)
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def frequency(time, values, level, skip=0.0, until=None, edge="rise"):
    """Frequency from the crossings at or after `skip` and, when `until` is
    given, at or before it.

    With edge="both" every crossing counts and the span is cut to a whole
    number of periods, so an uneven duty cycle does not bias the result.
    """
    if edge not in ("rise", "both"):
        raise MeasureError(f"unknown edge {edge!r}, expected rise or both")
    edges = crossings(time, values, level, edge)
    edges = edges[edges >= skip]
    if until is not None:
        if until <= skip:
            raise MeasureError(f"window {skip:g} to {until:g} s is empty")
        edges = edges[edges <= until]
    if edge == "both":
        edges = edges[:len(edges) - (len(edges) - 1) % 2]
    if len(edges) < 3:
        kind = "rising crossing(s)" if edge == "rise" else "crossing(s)"
        raise MeasureError(
            f"{len(edges)} {kind} of {level:g} after "
            f"{skip:g} s, at least 3 are needed for a frequency")
    spacing = period(edges)
    return 1.0 / (2 * spacing if edge == "both" else spacing)


def duty(time, values, level):
    """High time over period, over the whole cycles between the first and
    last rising crossings."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    cycles = len(rises) - 1
    if cycles < 2:
        raise MeasureError(
            f"{max(cycles, 0)} whole cycle(s) about {level:g}, at least 2 "
            f"are needed for a duty cycle")

    # crossings alternate, so each cycle holds exactly one fall
    first = np.searchsorted(falls, rises[0])
    high = falls[first:first + cycles] - rises[:-1]
    return float(high.sum() / (rises[-1] - rises[0]))


def phase_spacing(trains, period=None):
    """Spacing error of each adjacent pair of phases, in seconds.

    Entry k is the mean over common cycles of (train k+1 minus train k)
    minus period/len(trains), and the last entry closes the ring from the
    last train to the first train one period later. A positive entry means
    the pair is spaced wider than ideal.
    """
    if len(trains) < 2:
        raise MeasureError(
            f"{len(trains)} edge train(s) given, at least 2 are needed")
    trains = [_edge_train(train, f"train {index}")
              for index, train in enumerate(trains)]
    if period is None:
        if len(trains[0]) < 2:
            raise MeasureError(
                "train 0 holds one edge, so no period can be taken from it")
        period = _mean_period(trains[0])
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} must be positive")
    count = len(trains)
    ideal = period / count

    # reject trains with a missing or extra edge
    for index, train in enumerate(trains):
        steps = np.diff(train)
        bad = np.flatnonzero(np.abs(steps - period) > period / 3)
        if len(bad):
            raise MeasureError(
                f"train {index} cannot be paired: edges at "
                f"{train[bad[0]]:.6g} s and {train[bad[0] + 1]:.6g} s are "
                f"{steps[bad[0]] / period:.3f} periods apart (missing or "
                f"extra edge)")

    # number each edge by the cycle of train 0 it belongs to
    starts = [int(np.rint((train[0] - trains[0][0] - index * ideal) / period))
              for index, train in enumerate(trains)]
    first = max(starts)
    last = min(start + len(train) for start, train in zip(starts, trains))
    if last <= first:
        raise MeasureError("the trains share no common cycle")
    table = np.array([train[first - start:last - start]
                      for start, train in zip(starts, trains)])

    # adjacent spacings, closing the ring one period on
    spacing = np.diff(np.vstack([table, table[:1] + period]), axis=0)
    errors = spacing - ideal
    worst = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    if abs(errors[worst]) > period / 3:
        pair = worst[0]
        raise MeasureError(
            f"trains {pair} and {(pair + 1) % count} cannot be paired: "
            f"spacing {spacing[worst]:.6g} s against an ideal "
            f"{ideal:.6g} s")
    return errors.mean(axis=1)


def worst_spacing_error(trains, period=None):
    """Largest absolute spacing error of phase_spacing, in seconds."""
    return float(np.max(np.abs(phase_spacing(trains, period))))


def phase_error(ref_edges, fb_edges):
    """Feedback minus reference time for the nearest feedback edge of each
    reference edge, positive when feedback lags.

    Trim the reference train to the span of the feedback train first. A
    reference edge beyond either end shares its nearest feedback edge with
    a neighbour and the pairing fails as ambiguous.
    """
    ref = _edge_train(ref_edges, "reference edges")
    fb = _edge_train(fb_edges, "feedback edges")

    # nearest feedback edge on either side
    after = np.minimum(np.searchsorted(fb, ref), len(fb) - 1)
    before = np.maximum(after - 1, 0)
    use_after = np.abs(fb[after] - ref) < np.abs(ref - fb[before])
    nearest = np.where(use_after, after, before)

    shared = np.flatnonzero(np.diff(nearest) == 0)
    if len(shared):
        index = shared[0]
        raise MeasureError(
            f"ambiguous pairing: feedback edge at "
            f"{fb[nearest[index]]:.6g} s is nearest to reference edges at "
            f"{ref[index]:.6g} s and {ref[index + 1]:.6g} s")
    return fb[nearest] - ref


def cycle_counts(edges, windows):
    """Edges in each half-open window [w_k, w_k+1) of consecutive window
    edges."""
    edges = _edge_train(edges, "edges", minimum=0)
    windows = _edge_train(windows, "window edges", minimum=2)
    below = np.searchsorted(edges, windows, side="left")
    return np.diff(below).astype(int)
