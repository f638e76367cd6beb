# Spur bench measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 10e-9


def uneven_time(stop, count=4000, seed=3):
    """Sorted time points with uneven spacing, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def test_harmonics_find_each_amplitude_under_a_trend():
    time = uneven_time(12 * PERIOD)
    values = 0.6 + 2e-3 * time / PERIOD + 50e-6 * np.sin(2 * np.pi * time / PERIOD + 0.4) \
        + 20e-6 * np.cos(4 * np.pi * time / PERIOD)
    amplitudes = spur.harmonics(time, values, PERIOD, PERIOD, 3)
    assert amplitudes[0] == pytest.approx(50e-6, rel=0.02)
    assert amplitudes[1] == pytest.approx(20e-6, rel=0.05)
    assert amplitudes[2] < 1e-6


def test_harmonics_refuse_a_truncated_waveform():
    time = uneven_time(8 * PERIOD)
    with pytest.raises(MeasureError, match="spans"):
        spur.harmonics(time, np.sin(time), PERIOD, PERIOD, 1)


def test_spur_of_a_known_ripple():
    # 1 GHz/V and 100 uV at 100 MHz give a peak deviation of 100 kHz, beta 1e-3, -66.0 dBc
    assert spur.spur_dbc(1e9, 100e-6, 100e6) == pytest.approx(20 * np.log10(0.5e-3), abs=0.01)
    assert spur.spur_dbc(1e9, 200e-6, 100e6) - spur.spur_dbc(1e9, 100e-6, 100e6) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(1e9, 100e-6, 200e6) < spur.spur_dbc(1e9, 100e-6, 100e6)
    with pytest.raises(MeasureError):
        spur.spur_dbc(1e9, 0.0, 100e6)
