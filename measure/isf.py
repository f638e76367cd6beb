# Impulse sensitivity from charge kicks

from dataclasses import dataclass

import numpy as np

from .edges import crossings
from .errors import MeasureError

TWO_PI = 2 * np.pi
MIN_SAMPLES = 8
# A gap between neighbouring kick phases may lie this far from the even spacing
GAP_TOLERANCE = 0.5
MIN_PRE_CROSSINGS = 4
MIN_POST_CROSSINGS = 3


@dataclass
class ISF:
    """Impulse sensitivity samples of one node, phase 0 at the reference crossing."""

    phases: np.ndarray
    values: np.ndarray
    rms: float
    mean: float
    q_max: float

    def at(self, phase):
        """Linear interpolation between the samples, periodic in 2 pi."""
        phase = np.mod(np.asarray(phase, dtype=float), TWO_PI)
        wrapped = np.concatenate((self.phases[-1:] - TWO_PI, self.phases, self.phases[:1] + TWO_PI))
        values = np.concatenate((self.values[-1:], self.values, self.values[:1]))
        return np.interp(phase, wrapped, values)


def _positive(name, value):
    if not (np.isscalar(value) and np.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def weights(phases):
    """Trapezoid weights of periodic samples at sorted phases, summing to 1."""
    after = np.diff(np.concatenate((phases, phases[:1] + TWO_PI)))
    before = np.roll(after, 1)
    return (before + after) / (2 * TWO_PI)


def extract(phases, shifts, charge, q_max, period, minimum=MIN_SAMPLES):
    """ISF samples, rms and mean from settled timing shifts of charge kicks.

    phases are the kick phases in radians against the node's reference
    crossing, shifts the settled change of the crossing times in seconds
    (positive when the edges come later), charge the kick's charge, q_max the
    node's charge swing and period the oscillation period. A kick that brings
    the edges earlier advances the phase, so Gamma = -2 pi shift / period x
    q_max / charge. The samples must cover the cycle evenly: every gap between
    neighbouring phases, the wrap included, within half the even spacing of
    its nominal size.
    """
    charge = _positive("charge", charge)
    q_max = _positive("q_max", q_max)
    period = _positive("period", period)
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.ndim != 1 or shifts.ndim != 1 or len(phases) != len(shifts):
        raise MeasureError(f"phases and shifts must be 1-D and equal in length, got shapes "
                           f"{phases.shape} and {shifts.shape}")
    if len(phases) < minimum:
        raise MeasureError(f"{len(phases)} kick(s), at least {minimum} needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise MeasureError("kick phases or shifts hold NaN or an infinite value")

    # Sort the kicks over one cycle and check their spacing
    phases = np.mod(phases, TWO_PI)
    order = np.argsort(phases)
    phases, shifts = phases[order], shifts[order]
    gaps = np.diff(np.concatenate((phases, phases[:1] + TWO_PI)))
    nominal = TWO_PI / len(phases)
    worst = int(np.argmax(np.abs(gaps - nominal)))
    if abs(gaps[worst] - nominal) > GAP_TOLERANCE * nominal:
        kind = "missing" if gaps[worst] > nominal else "crowded"
        raise MeasureError(f"kick phases are uneven ({kind}): a gap of {np.degrees(gaps[worst]):.1f} deg after "
                           f"{np.degrees(phases[worst]):.1f} deg against {np.degrees(nominal):.1f} deg")

    values = -TWO_PI * shifts / period * q_max / charge
    share = weights(phases)
    return ISF(phases, values, float(np.sqrt(np.sum(share * values ** 2))), float(np.sum(share * values)), q_max)


def crossing_train(time, signals):
    """Zero crossings of differential signals, both edges, with their class.

    Class 2k is the rising crossing of signals[k] and 2k + 1 its falling one.
    Returns (times, classes) sorted in time.
    """
    times, classes = [], []
    for index, signal in enumerate(signals):
        for edge, kind in (("rise", 0), ("fall", 1)):
            found = crossings(time, signal, 0.0, edge)
            times.append(found)
            classes.append(np.full(len(found), 2 * index + kind))
    times, classes = np.concatenate(times), np.concatenate(classes)
    order = np.argsort(times)
    return times[order], classes[order]


def class_offsets(times, classes, start, stop):
    """Static offset of each crossing class from a straight line through an
    undisturbed window, so that every class can share one line."""
    inside = (times >= start) & (times <= stop)
    count = int(classes.max()) + 1
    if np.count_nonzero(inside) < 2 * count:
        raise MeasureError(f"{np.count_nonzero(inside)} crossings in the quiet window, {2 * count} needed")
    index = np.arange(len(times))
    line = np.polyfit(index[inside], times[inside], 1)
    residual = times - np.polyval(line, index)
    offsets = np.zeros(count)
    for kind in range(count):
        chosen = inside & (classes == kind)
        if not np.any(chosen):
            raise MeasureError(f"crossing class {kind} is missing from the quiet window")
        offsets[kind] = residual[chosen].mean()
    return offsets


@dataclass
class Shift:
    time: float
    phase: float
    shift: float
    spread: float
    period: float


def settled_shifts(times, classes, offsets, kicks, settle, guard, before, after):
    """Settled timing shift of every kick, read against a straight line fitted to
    the crossings just before it.

    Each class's offset is taken off its crossings first, so that all classes
    lie on one line. The line is fitted to the crossings from `before` ahead
    of the kick, or from settle after the kick before, up to guard ahead of
    the kick. The shift is the mean departure from that line of the crossings
    from settle after the kick up to `after` past it or guard ahead of the
    next kick.
    The phase is the kick's time after the last rising crossing of class 0,
    over the line's period. spread is the range of the departures that were
    averaged.
    """
    times = np.asarray(times, dtype=float)
    classes = np.asarray(classes, dtype=int)
    kicks = np.asarray(kicks, dtype=float)
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times are not in increasing order")
    corrected = times - np.asarray(offsets)[classes]
    count = len(offsets)
    index = np.arange(len(times))
    result = []
    for number, kick in enumerate(kicks):
        earliest = kick - before if number == 0 else max(kick - before, kicks[number - 1] + settle)
        latest = kick + after if number == len(kicks) - 1 else min(kick + after, kicks[number + 1] - guard)
        fitted = (corrected > earliest) & (corrected < kick - guard)
        settled = (corrected > kick + settle) & (corrected < latest)
        if np.count_nonzero(fitted) < MIN_PRE_CROSSINGS or np.count_nonzero(settled) < MIN_POST_CROSSINGS:
            raise MeasureError(f"kick at {kick * 1e9:.4f} ns: {np.count_nonzero(fitted)} crossings before and "
                               f"{np.count_nonzero(settled)} after, at least {MIN_PRE_CROSSINGS} and "
                               f"{MIN_POST_CROSSINGS} needed")
        line = np.polyfit(index[fitted], corrected[fitted], 1)
        departure = corrected[settled] - np.polyval(line, index[settled])
        period = line[0] * count
        references = times[(classes == 0) & (times < kick - guard)]
        if not len(references) or kick - references[-1] > 1.5 * period:
            raise MeasureError(f"kick at {kick * 1e9:.4f} ns has no reference crossing within a cycle before it")
        phase = float(np.mod(TWO_PI * (kick - references[-1]) / period, TWO_PI))
        result.append(Shift(float(kick), phase, float(departure.mean()), float(np.ptp(departure)), float(period)))
    return result
