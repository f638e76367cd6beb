# Differential phase measurement tests

import math

import numpy as np
import pytest

from measure import MeasureError, phase_spacing, worst_spacing_error
from measure.phases import (midlevel_edges, pair_duty, pair_edges, quadrature_edges,
                            worst_duty)

PS = 1e-12
RING = 2.2e9
PERIOD = 1 / RING
COMMON = 1.6
SWING = 0.35


def uneven_time(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    return np.concatenate([[0.0], np.sort(rng.uniform(0, stop, points)), [stop]])


def pair(time, delay=0.0, high=0.5):
    """CML-like pair whose difference rises through zero at delay + k*PERIOD
    and stays positive for high of each period."""
    angle = 2 * np.pi * RING * (time - delay)
    lead = np.pi * (high - 0.5)
    difference = np.sin(angle - lead) + math.sin(lead)
    half = 0.5 * SWING * np.tanh(3 * difference) / math.tanh(3 * (1 + abs(math.sin(lead))))
    return COMMON + half, COMMON - half


def phases(time, shift=0.0, high=0.5):
    """p0, p90, p180 and p270, with the 90 degree pair moved by shift and the
    0 degree pair high for that share of a period."""
    p0, p180 = pair(time, high=high)
    p90, p270 = pair(time, delay=PERIOD / 4 + shift)
    return [p0, p90, p180, p270]


# pair edges and duty

def test_pair_edges_known_times():
    time = uneven_time(5e-9, 40000)
    rises, falls = pair_edges(time, *pair(time, delay=37 * PS))
    assert rises[0] == pytest.approx(37 * PS, abs=0.05 * PS)
    np.testing.assert_allclose(np.diff(rises), PERIOD, atol=0.05 * PS)
    np.testing.assert_allclose(falls[:len(rises)] - rises[:len(falls)], PERIOD / 2,
                               atol=0.05 * PS)


@pytest.mark.parametrize("high", [0.48, 0.53])
def test_pair_duty_known_answer(high):
    time = uneven_time(5e-9, 40000, seed=2)
    positive, negative = pair(time, delay=37 * PS, high=high)
    assert pair_duty(time, positive, negative) == pytest.approx(high, abs=2e-4)
    assert pair_duty(time, negative, positive) == pytest.approx(1 - high, abs=2e-4)


def test_pair_duty_after_skip():
    time = uneven_time(5e-9, 40000, seed=3)
    positive, negative = pair(time, high=0.52)
    late = time > 2e-9
    positive[~late] = COMMON + 0.1
    assert pair_duty(time, positive, negative, skip=2e-9) == pytest.approx(0.52, abs=2e-4)


def test_pair_bad_input():
    time = uneven_time(5e-9, 4000)
    positive, negative = pair(time)
    with pytest.raises(MeasureError, match="differ in shape"):
        pair_edges(time, positive, negative[:-1])
    with pytest.raises(MeasureError, match="no samples"):
        pair_duty(time, positive, negative, skip=6e-9)
    with pytest.raises(MeasureError, match="NaN"):
        pair_duty(time, np.where(time > 1e-9, np.nan, positive), negative)

    # a waveform cut after one and a half periods
    short = time < 1.5 * PERIOD
    with pytest.raises(MeasureError, match="whole cycle"):
        pair_duty(time[short], positive[short], negative[short])


# quadrature edges

@pytest.mark.parametrize("shift", [+2 * PS, -2 * PS], ids=["late", "early"])
def test_quadrature_edges_one_pair_moved(shift):
    time = uneven_time(5e-9, 40000, seed=4)
    trains = quadrature_edges(time, phases(time, shift=shift))
    np.testing.assert_allclose(phase_spacing(trains), [shift, -shift, shift, -shift],
                               atol=0.05 * PS)
    assert worst_spacing_error(trains) == pytest.approx(2 * PS, abs=0.05 * PS)


def test_quadrature_edges_uneven_duty():
    # a 52% pair moves its own 180 degree edge 2% of a period late
    time = uneven_time(5e-9, 40000, seed=5)
    trains = quadrature_edges(time, phases(time, high=0.52))
    step = 0.02 * PERIOD
    np.testing.assert_allclose(phase_spacing(trains), [0, step, -step, 0],
                               atol=0.05 * PS)


def test_quadrature_edges_swapped_pair():
    time = uneven_time(5e-9, 40000, seed=6)
    p0, p90, p180, p270 = phases(time)
    with pytest.raises(MeasureError, match="cannot be paired"):
        worst_spacing_error(quadrature_edges(time, [p0, p270, p180, p90]))
    with pytest.raises(MeasureError, match="four are needed"):
        quadrature_edges(time, [p0, p90, p180])


def test_quadrature_edges_truncated():
    time = uneven_time(5e-9, 40000, seed=7)
    waves = phases(time)
    with pytest.raises(MeasureError, match="hold 0 edge"):
        worst_spacing_error(quadrature_edges(time, waves, skip=5e-9 - 0.1 * PERIOD))


# single-ended edges

def test_midlevel_edges_own_level():
    time = uneven_time(5e-9, 40000, seed=8)
    positive, _ = pair(time, delay=37 * PS)
    rises, level = midlevel_edges(time, positive + 0.05)
    assert level == pytest.approx(COMMON + 0.05, abs=1e-4)
    assert rises[0] == pytest.approx(37 * PS, abs=0.05 * PS)
    with pytest.raises(MeasureError, match="does not move"):
        midlevel_edges(time, np.full_like(time, COMMON))


# worst duty

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_duty_either_order(order):
    values = {"a": 0.51, "b": 0.485}
    assert worst_duty({name: values[name] for name in order}) == ("b", 0.485)
    high = {"a": 0.49, "b": 0.515}
    assert worst_duty({name: high[name] for name in order}) == ("b", 0.515)


def test_worst_duty_tie_and_bad_input():
    assert worst_duty({"p0": 0.52, "p180": 0.48}) == ("p0", 0.52)
    with pytest.raises(MeasureError, match="no duty"):
        worst_duty({})
    with pytest.raises(MeasureError, match="not a share"):
        worst_duty({"p0": 0.5, "p90": float("nan")})
    with pytest.raises(MeasureError, match="not a share"):
        worst_duty({"p0": 1.02})
