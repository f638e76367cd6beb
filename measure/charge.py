# Pump charge measurements

import math

import numpy as np

from .errors import MeasureError


def window_charge(time, current, start, stop):
    """Charge (C) that current (A) carries between start and stop (s).

    The trapezoid rule is used on the simulator's own time points, with
    both ends interpolated. The window must lie inside the waveform.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasureError("time and current must be 1-D arrays of one length")
    if not (np.isfinite(time).all() and np.isfinite(current).all()):
        raise MeasureError("time or current holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the run "
                           f"({time[0]:.4e} to {time[-1]:.4e} s)")

    # clip to the window, with interpolated ends
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def pulse_overlap(up_rises, up_falls, dn_rises, dn_falls, start, stop):
    """Time (s) in which the up and dn pulses that start in a window are both high.

    Each pulse is its first rise in [start, stop) and the first fall after
    it. A missing pulse is an error, so that a wrong pulse count never
    passes for a short overlap.
    """
    ends = []
    for name, rises, falls in (("up", up_rises, up_falls), ("dn", dn_rises, dn_falls)):
        rises = np.asarray(rises, dtype=float)
        falls = np.asarray(falls, dtype=float)
        rise = rises[(rises >= start) & (rises < stop)]
        if len(rise) == 0:
            raise MeasureError(f"no {name} pulse starts between {start:.4e} and {stop:.4e} s")
        fall = falls[falls > rise[0]]
        if len(fall) == 0:
            raise MeasureError(f"the {name} pulse at {rise[0]:.4e} s never ends")
        ends.append((rise[0], fall[0]))
    return min(ends[0][1], ends[1][1]) - max(ends[0][0], ends[1][0])


def charge_zero(offsets, charges):
    """Phase offset at which the net charge per cycle is zero.

    offsets are fb minus ref edge times (s) and charges the net charge into
    the filter over one reference cycle (C). A straight line is fitted, and
    its slope is the mean pump current (A). Returns (offset, slope). The zero
    is a stable lock point only where the slope is positive, because a later
    fb edge must push more charge up. Raises MeasureError when fewer than two
    distinct offsets are given or the data are not finite.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise MeasureError("offsets and charges must be 1-D arrays of one length")
    if not (np.isfinite(offsets).all() and np.isfinite(charges).all()):
        raise MeasureError("offsets or charges hold NaN or infinite values")
    if len(np.unique(offsets)) < 2:
        raise MeasureError("at least two distinct offsets are needed")

    # fit charge = slope * (offset - zero)
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope == 0:
        raise MeasureError("net charge does not change with offset")
    return -intercept / slope, slope


def zero_at(offset, charge, slope):
    """Offset at which a line of the given slope through (offset, charge) is zero."""
    values = (offset, charge, slope)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("offset, charge or slope is not finite")
    if slope == 0:
        raise MeasureError("a zero slope has no zero")
    return offset - charge / slope


def worst_offset(offsets):
    """Largest absolute value of a list of offsets, with its index."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0:
        raise MeasureError("no offsets to compare")
    if not np.isfinite(offsets).all():
        raise MeasureError("offsets hold NaN or infinite values")
    index = int(np.argmax(np.abs(offsets)))
    return abs(float(offsets[index])), index
