# Pump charge measurement tests

import numpy as np
import pytest

from measure import MeasureError
from measure.charge import charge_zero, parse_points, worst_offset, zero_at


def test_zero_of_known_line():
    # 50 uA pump with 0.5 fC of excess up charge settles 10 ps early
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = 50e-6 * (offsets + 10e-12)
    zero, slope = charge_zero(offsets, charges)
    print(f"zero {zero * 1e12:.3f} ps, slope {slope * 1e6:.2f} uA")
    assert zero == pytest.approx(-10e-12, abs=1e-15)
    assert slope == pytest.approx(50e-6, rel=1e-9)


def test_zero_scales_with_pump_current():
    # the same charge error at half the current doubles the offset
    offsets = [0.0, 40e-12]
    full, _ = charge_zero(offsets, [0.5e-15 + 50e-6 * x for x in offsets])
    half, _ = charge_zero(offsets, [0.5e-15 + 25e-6 * x for x in offsets])
    assert half == pytest.approx(2 * full, rel=1e-9)


def test_swapped_pump_gives_negative_slope():
    offsets = [-20e-12, 20e-12]
    _, slope = charge_zero(offsets, [-50e-6 * x for x in offsets])
    assert slope < 0


def test_zero_needs_two_offsets():
    with pytest.raises(MeasureError):
        charge_zero([10e-12, 10e-12], [1e-15, 2e-15])


def test_zero_rejects_nan():
    with pytest.raises(MeasureError):
        charge_zero([0.0, 20e-12], [1e-15, float("nan")])


def test_worst_offset_in_both_orders():
    assert worst_offset([3e-12, -12e-12]) == (pytest.approx(12e-12), 1)
    assert worst_offset([-12e-12, 3e-12]) == (pytest.approx(12e-12), 0)
    assert worst_offset([12e-12, -3e-12]) == (pytest.approx(12e-12), 0)


def test_worst_offset_rejects_empty():
    with pytest.raises(MeasureError):
        worst_offset([])


def test_zero_at_known_point():
    # 1 fC too much up at 5 ps with a 25 uA pump: zero 40 ps earlier
    assert zero_at(5e-12, 1e-15, 25e-6) == pytest.approx(-35e-12)
    assert zero_at(5e-12, -1e-15, 25e-6) == pytest.approx(45e-12)
    with pytest.raises(MeasureError):
        zero_at(0.0, 1e-15, 0.0)


def test_parse_points():
    text = ("noise\npoint -0.2 1e-12 1.5E-15 4.1e-11 2.5E-15 3.1E-10 7e-10 1\n"
            "point 0 0 1e-15 4e-11 2e-15 3e-10 7e-10 0\n")
    points = parse_points(text)
    assert len(points) == 2
    assert points[0]["span"] == -0.2
    assert points[0]["charge"] == pytest.approx(1.5e-15)
    assert points[0]["charge_last"] == pytest.approx(2.5e-15)
    assert points[1]["phase_ok"] == 0


@pytest.mark.parametrize("text", [
    "",
    "no points here\n",
    "point -0.2 2e-11 1.5E-15\n",
    "point -0.2 2e-11 1.5E-15 4e-11 1.6E-15 3.1E-10 7e-10 yes\n",
    "point -0.2 2e-11 nan 4e-11 1.6E-15 3.1E-10 7e-10 1\n",
])
def test_parse_rejects_garbled(text):
    with pytest.raises(MeasureError):
        parse_points(text)
