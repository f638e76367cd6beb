# Differential clock phases

import numpy as np

from .edges import _waveform, crossings, duty
from .errors import MeasureError


def _window(time, values, skip):
    time, values = _waveform(time, values)
    inside = time >= skip
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples at or after {skip:g} s")
    return time[inside], values[inside]


def _difference(positive, negative):
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape:
        raise MeasureError(f"the pair's outputs differ in shape, {positive.shape} "
                           f"and {negative.shape}")
    return positive - negative


def pair_edges(time, positive, negative, skip=0.0):
    """Rising and falling crossings of positive against negative, at or
    after skip."""
    time, difference = _window(time, _difference(positive, negative), skip)
    return (crossings(time, difference, 0.0, "rise"),
            crossings(time, difference, 0.0, "fall"))


def quadrature_edges(time, phases, skip=0.0):
    """Edge trains of the phases at 0, 90, 180 and 270 degrees, in that order.

    The phases are taken as two pairs, 0 against 180 and 90 against 270, so
    the 0 and 90 degree edges are the pairs' rising crossings and the 180
    and 270 degree edges their falling ones.
    """
    if len(phases) != 4:
        raise MeasureError(f"{len(phases)} phases given, four are needed")
    first_rise, first_fall = pair_edges(time, phases[0], phases[2], skip)
    second_rise, second_fall = pair_edges(time, phases[1], phases[3], skip)
    return [first_rise, second_rise, first_fall, second_fall]


def pair_duty(time, positive, negative, skip=0.0):
    """Share of each whole cycle in which positive lies above negative."""
    time, difference = _window(time, _difference(positive, negative), skip)
    return duty(time, difference, 0.0)


def midlevel_edges(time, values, skip=0.0):
    """Rising crossings of one output at the middle of its own swing."""
    time, values = _window(time, values, skip)
    swing = values.max() - values.min()
    if swing <= 0:
        raise MeasureError("the output does not move")
    level = 0.5 * (values.max() + values.min())
    return crossings(time, values, level, "rise"), level


def worst_duty(duties):
    """Name and duty cycle of the entry furthest from one half; the first
    one met wins a tie."""
    if not duties:
        raise MeasureError("no duty cycles given")
    worst = None
    for name, value in duties.items():
        if not np.isfinite(value) or not 0 < value < 1:
            raise MeasureError(f"duty cycle of {name} is {value!r}, not a share")
        if worst is None or abs(value - 0.5) > abs(duties[worst] - 0.5):
            worst = name
    return worst, duties[worst]
