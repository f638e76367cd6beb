# Phase noise budget

import math
from dataclasses import dataclass

import numpy as np

# Integration band of the specification's jitter row
BAND = (10e3, 50e6)
POINTS_PER_DECADE = 200
FLOOR = 1e-300

# How a source enters the loop:
#   ring phase       free-running phase noise of the ring, rad^2/Hz, high-passed by the loop
#   ring frequency   PSD of ln f of the ring, 1/Hz, turned into phase by f0^2 / f^2 and high-passed
#   reference phase  phase noise at the detector's reference input, rad^2/Hz, low-passed and times N^2
#   pump current     current noise into vctrl, A^2/Hz, referred to the reference by 2 pi / I_cp
KINDS = ("ring phase", "ring frequency", "reference phase", "pump current")


@dataclass
class Source:
    name: str
    kind: str
    frequency: np.ndarray
    psd: np.ndarray


def check_spectrum(name, frequency, psd, band=BAND):
    """Frequencies and PSD as arrays, refused when garbled or short of the band."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape or len(frequency) < 2:
        raise ValueError(f"{name}: frequencies and PSD must be 1-D, equal in length and at least 2 long, "
                         f"got {frequency.shape} and {psd.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError(f"{name}: the spectrum holds NaN or an infinite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and rising")
    if np.any(psd < 0):
        raise ValueError(f"{name}: the PSD is negative somewhere")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"{name}: the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"short of {band[0]:g} to {band[1]:g} Hz")
    return frequency, psd


def grid(low=BAND[0], high=BAND[1], per_decade=POINTS_PER_DECADE):
    count = max(int(math.ceil(math.log10(high / low) * per_decade)), 1) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def resample(frequency, psd, points):
    """PSD at new frequencies, interpolated straight in log-log."""
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(psd, FLOOR))))
    return np.where(values > 1e3 * FLOOR, values, 0.0)


def integrate(frequency, psd, low=BAND[0], high=BAND[1]):
    """Integral of a PSD from low to high, with the PSD taken straight in log-log between its points."""
    frequency, psd = check_spectrum("spectrum", frequency, psd, (low, high))
    points = grid(low, high)
    return float(np.trapezoid(resample(frequency, psd, points), points))


def transfer(loop, kind, frequency, f0):
    """Factor from a source's PSD to the output phase PSD, rad^2/Hz, at each frequency."""
    if kind not in KINDS:
        raise ValueError(f"unknown source kind {kind!r}, expected one of {', '.join(KINDS)}")
    gain = loop.open_loop(frequency)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    if kind == "ring phase":
        return high_pass
    if kind == "ring frequency":
        return (f0 / frequency) ** 2 * high_pass
    if kind == "reference phase":
        return loop.ndiv ** 2 * low_pass
    return (2 * math.pi * loop.ndiv / loop.icp) ** 2 * low_pass


def jitter(frequency, phase_psd, f0, band=BAND):
    """rms time jitter in seconds of an output phase PSD over the band."""
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be a positive number, got {f0!r}")
    return math.sqrt(integrate(frequency, phase_psd, *band)) / (2 * math.pi * f0)


@dataclass
class Share:
    name: str
    jitter: float
    share: float


def budget(loop, f0, sources, band=BAND):
    """rms jitter of each source and of all together through the loop, with each source's share of
    the variance. Returns (shares, total in seconds, output phase PSD of each source on a grid)."""
    if not sources:
        raise ValueError("the budget has no source")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise ValueError(f"source names repeat: {names}")
    points = grid(*band)
    outputs = {}
    for source in sources:
        frequency, psd = check_spectrum(source.name, source.frequency, source.psd, band)
        outputs[source.name] = resample(frequency, psd, points) * transfer(loop, source.kind, points, f0)
    variances = {name: float(np.trapezoid(psd, points)) for name, psd in outputs.items()}
    total = sum(variances.values())
    if not total > 0:
        raise ValueError("the sources carry no noise in the band")
    shares = [Share(name, math.sqrt(variance) / (2 * math.pi * f0), variance / total)
              for name, variance in variances.items()]
    return shares, math.sqrt(total) / (2 * math.pi * f0), (points, outputs)


def table(loop, f0, sources, low, high, per_decade=10):
    """Output phase noise of each source and their sum as L(f) in dBc/Hz, one row a frequency."""
    points = grid(low, high, per_decade)
    rows = []
    columns = {}
    for source in sources:
        frequency, psd = check_spectrum(source.name, source.frequency, source.psd, (low, high))
        columns[source.name] = resample(frequency, psd, points) * transfer(loop, source.kind, points, f0)
    total = sum(columns.values())
    for index, frequency in enumerate(points):
        row = {"frequency_hz": frequency}
        row |= {name: 10 * math.log10(max(values[index], FLOOR) / 2) for name, values in columns.items()}
        row["total"] = 10 * math.log10(max(total[index], FLOOR) / 2)
        rows.append(row)
    return rows
