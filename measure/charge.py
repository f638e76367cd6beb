# Pump charge measurements

import math
import re

import numpy as np

from .errors import MeasureError

POINT_FIELDS = ("span", "skew", "charge", "skew_last", "charge_last", "overlap", "window", "phase_ok")


def parse_points(text):
    """Read the bench's "point" lines into dicts of floats.

    A point line holds the fields of POINT_FIELDS in order. A line that
    starts with "point" but holds the wrong count or a value that is not a
    finite number is an error, as is a text with no point line at all.
    """
    points = []
    for line in text.splitlines():
        if not re.match(r"^\s*point\b", line):
            continue
        values = line.split()[1:]
        if len(values) != len(POINT_FIELDS):
            raise MeasureError(f"point line holds {len(values)} values, expected "
                               f"{len(POINT_FIELDS)}: {line.strip()!r}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"point line holds a value that is not a number: {line.strip()!r}")
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"point line holds a value that is not finite: {line.strip()!r}")
        points.append(dict(zip(POINT_FIELDS, numbers)))
    if not points:
        raise MeasureError("no point lines found")
    return points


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
