# Supply step measurements

import numpy as np

from .edges import _edge_train
from .errors import MeasureError

TRIM_BASE = 15e-6
TRIM_RATIO = 1.097
TRIM_CODES = 21


def window_average(edges, width, start=0.0):
    """Mean frequency in consecutive windows of the given width.

    edges are the rising edges of the oscillator. Each window counts whole
    cycles between its first and last edge. Returns the window centres and
    the frequencies. A window with fewer than two edges is an error, as is
    a train that fills no window.
    """
    edges = _edge_train(edges, "edges", minimum=3)
    if not width > 0:
        raise MeasureError(f"window width {width!r} must be positive")
    edges = edges[edges >= start]
    count = int((edges[-1] - edges[0]) // width) if len(edges) > 1 else 0
    if count < 1:
        raise MeasureError("the edges fill no averaging window")
    times = []
    frequencies = []
    for index in range(count):
        low = edges[0] + index * width
        inside = edges[(edges >= low) & (edges < low + width)]
        if len(inside) < 2:
            raise MeasureError(f"window at {low:.4g} s holds {len(inside)} edge(s)")
        times.append(0.5 * (inside[0] + inside[-1]))
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(times), np.array(frequencies)


def disturbance_table(times, values):
    """PWL points for a disturbance that is zero before the first sample.

    The first point is at time zero with value zero, the samples follow in
    order, and the last value holds to the end of any run.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) == 0:
        raise MeasureError("times and values must be 1-D arrays of one nonzero length")
    if not (np.isfinite(times).all() and np.isfinite(values).all()):
        raise MeasureError("times or values hold NaN or infinite values")
    if times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise MeasureError("times must be positive and increasing")
    return [(0.0, 0.0)] + list(zip(times.tolist(), values.tolist()))


def loss_of_lock(errors, window, cycles):
    """1 when at least `cycles` consecutive errors lie outside the window."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise MeasureError("no phase errors to judge")
    if not np.isfinite(errors).all():
        raise MeasureError("phase errors hold NaN or infinite values")
    if not window > 0 or cycles < 1:
        raise MeasureError("window must be positive and cycles at least 1")
    run = 0
    for error in np.abs(errors):
        run = run + 1 if error > window else 0
        if run >= cycles:
            return 1
    return 0


def trim_code(current):
    """Trim code whose pump current lies nearest the wanted one, and that current."""
    if not current > 0:
        raise MeasureError(f"wanted pump current {current!r} must be positive")
    currents = TRIM_BASE * TRIM_RATIO ** np.arange(TRIM_CODES)
    code = int(np.argmin(np.abs(np.log(currents / current))))
    return code, float(currents[code])

