# ISF extractor and kick bench tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import isf  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.isf import class_offsets, crossing_train, extract, settled_shifts  # noqa: E402

PERIOD = 416.7e-12
CHARGE = 1.5e-15
Q_MAX = 50e-15


def shifts_for(gamma, charge=CHARGE, q_max=Q_MAX, period=PERIOD):
    """Timing shifts that an ISF gives for kicks of a charge."""
    return -np.asarray(gamma) * charge / q_max * period / (2 * math.pi)


def test_unit_cosine_gives_one_over_root_two():
    phases = 2 * math.pi * np.arange(20) / 20
    result = extract(phases, shifts_for(np.cos(phases)), CHARGE, Q_MAX, PERIOD)
    assert result.rms == pytest.approx(1 / math.sqrt(2), abs=1e-12)
    assert result.mean == pytest.approx(0.0, abs=1e-12)


def test_known_answer_catches_a_factor_of_two_in_charge_or_period():
    phases = 2 * math.pi * (np.arange(24) + 0.3) / 24
    gamma = 0.8 * np.sin(phases) + 0.1
    shifts = shifts_for(gamma)
    result = extract(phases, shifts, CHARGE, Q_MAX, PERIOD)
    assert result.rms == pytest.approx(math.sqrt(0.32 + 0.01), rel=1e-9)
    assert result.mean == pytest.approx(0.1, rel=1e-9)
    assert extract(phases, shifts, 2 * CHARGE, Q_MAX, PERIOD).rms == pytest.approx(result.rms / 2, rel=1e-9)
    assert extract(phases, shifts, CHARGE, Q_MAX, 2 * PERIOD).rms == pytest.approx(result.rms / 2, rel=1e-9)


def test_a_later_edge_is_a_negative_isf():
    phases = 2 * math.pi * np.arange(8) / 8
    result = extract(phases, np.full(8, 1e-12), CHARGE, Q_MAX, PERIOD)
    assert np.all(result.values < 0)
    assert result.mean == pytest.approx(-2 * math.pi * 1e-12 / PERIOD * Q_MAX / CHARGE)


def test_unsorted_and_slightly_uneven_phases_are_weighted():
    phases = 2 * math.pi * np.arange(16) / 16 + 0.05 * np.sin(np.arange(16))
    order = np.random.default_rng(1).permutation(16)
    result = extract(phases[order], shifts_for(np.cos(phases))[order], CHARGE, Q_MAX, PERIOD)
    assert result.rms == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert np.all(np.diff(result.phases) > 0)


@pytest.mark.parametrize("phases", [
    2 * math.pi * np.delete(np.arange(20), 7) / 20,
    2 * math.pi * np.concatenate((np.arange(19), [18.3])) / 20,
])
def test_missing_or_crowded_phases_raise(phases):
    with pytest.raises(MeasureError, match="uneven"):
        extract(phases, shifts_for(np.cos(phases)), CHARGE, Q_MAX, PERIOD)


def test_nan_too_few_and_bad_inputs_raise():
    phases = 2 * math.pi * np.arange(20) / 20
    shifts = shifts_for(np.cos(phases))
    broken = shifts.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        extract(phases, broken, CHARGE, Q_MAX, PERIOD)
    with pytest.raises(MeasureError, match="at least"):
        extract(phases[::4], shifts[::4], CHARGE, Q_MAX, PERIOD)
    with pytest.raises(MeasureError, match="equal in length"):
        extract(phases, shifts[:-1], CHARGE, Q_MAX, PERIOD)
    for charge, q_max, period in ((0.0, Q_MAX, PERIOD), (CHARGE, -1.0, PERIOD), (CHARGE, Q_MAX, math.nan)):
        with pytest.raises(MeasureError, match="positive"):
            extract(phases, shifts, charge, q_max, period)


def test_interpolation_wraps_around_the_cycle():
    phases = 2 * math.pi * np.arange(8) / 8
    result = extract(phases, shifts_for(np.arange(8.0)), CHARGE, Q_MAX, PERIOD)
    assert result.at(2 * math.pi * 7.5 / 8) == pytest.approx(3.5)
    assert result.at(2 * math.pi * 8.25 / 8) == pytest.approx(0.25)
    assert result.at(-2 * math.pi * 1.5 / 8) == pytest.approx(6.5)


def crossing_times(period, count, offsets, kicks, shifts, settle=0.2):
    """Crossings of eight classes on a line, each kick moving every later crossing by its shift with
    a ring-down of settle cycles."""
    index = np.arange(count)
    times = index * period / 8 + 1e-9
    times = times + np.asarray(offsets)[index % 8]
    for kick, shift in zip(kicks, shifts):
        after = times > kick
        elapsed = (times[after] - kick) / period
        times[after] += shift * (1 - np.exp(-elapsed / settle) * np.cos(8 * elapsed))
    return times, index % 8


def test_settled_shifts_read_each_kick_against_its_own_line():
    offsets = np.array([3, -2, 5, 0, -4, 1, 2, -5]) * 1e-15
    kicks = 1e-9 + PERIOD * np.array([4.03, 6.21, 8.47, 10.9])
    shifts = np.array([1.2e-12, -0.8e-12, 0.05e-12, 2.0e-12])
    times, classes = crossing_times(PERIOD, 8 * 14, offsets, kicks, shifts)
    found = class_offsets(times, classes, 1e-9, kicks[0] - 20e-12)
    assert found - found.mean() == pytest.approx(offsets - offsets.mean(), abs=3e-16)
    read = settled_shifts(times, classes, found, kicks, 0.75 * PERIOD, 12e-12, PERIOD, 1.75 * PERIOD)
    assert [item.shift for item in read] == pytest.approx(list(shifts), abs=5e-15)
    moved = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    expected = [2 * math.pi * ((kick - 1e-9 - offsets[0] - before) / PERIOD % 1) for kick, before in zip(kicks, moved)]
    assert [item.phase for item in read] == pytest.approx(expected, abs=1e-3)
    assert read[0].period == pytest.approx(PERIOD, rel=1e-6)


def test_settled_shifts_need_crossings_on_both_sides():
    offsets = np.zeros(8)
    kicks = 1e-9 + PERIOD * np.array([4.0, 4.5])
    times, classes = crossing_times(PERIOD, 8 * 8, offsets, kicks, [1e-12, 1e-12])
    with pytest.raises(MeasureError, match="needed"):
        settled_shifts(times, classes, offsets, kicks, 0.75 * PERIOD, 12e-12, PERIOD, 1.75 * PERIOD)


def test_crossing_train_classes_follow_each_signal_and_edge():
    time = np.linspace(0, 4 * PERIOD, 4001)
    signals = [np.sin(2 * math.pi * time / PERIOD - stage * math.pi / 4) for stage in range(4)]
    times, classes = crossing_train(time, signals)
    first = times[classes == 2][0]
    assert first == pytest.approx(PERIOD / 8, rel=1e-4)
    assert np.all(np.diff(times) > 0)
    assert set(classes) == set(range(8))


def test_kick_plan_spreads_the_phases_evenly_and_keeps_the_spacing():
    plan = isf.kick_plan(PERIOD)
    assert len(plan) == 2 * isf.PHASES
    times = np.array([time for time, _, _ in plan])
    assert np.min(np.diff(times)) >= isf.SPACING * PERIOD * (1 - 1e-12)
    for charge in isf.CHARGES:
        phases = sorted(((time - isf.FIRST_KICK) / PERIOD) % 1 for time, _, size in plan if size == charge)
        assert np.diff(phases) == pytest.approx(np.full(isf.PHASES - 1, 1 / isf.PHASES))


def test_kick_sizes_that_disagree_are_caught():
    phases = 2 * math.pi * np.arange(20) / 20
    small = extract(phases, shifts_for(np.cos(phases)), CHARGE, 1.0, PERIOD)
    large = extract(phases, shifts_for(1.08 * np.cos(phases), 2 * CHARGE), 2 * CHARGE, 1.0, PERIOD)
    worst, rms = isf.agreement(small, large)
    assert worst == pytest.approx(0.08 / 1.08, rel=1e-6)
    assert rms == pytest.approx(1 - 1 / 1.08, rel=1e-6)
    result = type("Result", (), {"worst": worst, "rms_difference": rms})
    with pytest.raises(MeasureError, match="disagree"):
        isf.check_agreement(result)


def test_node_delays_follow_the_ring():
    assert isf.node_delay("o0p") == 0
    assert isf.node_delay("o1p") == pytest.approx(1 / 8)
    assert isf.node_delay("o2n") == pytest.approx(2 / 8 + 1 / 2)
    with pytest.raises(MeasureError):
        isf.node_delay("vb")


def test_a_changed_time_step_is_refused():
    time = np.arange(0, 1000) * 1e-12
    isf.check_steps(time, 1e-12, 100e-12)
    uneven = np.concatenate((time[:500], time[500:] + 0.3e-12))
    uneven = np.insert(uneven, 500, 499.6e-12)
    with pytest.raises(MeasureError, match="fixed step"):
        isf.check_steps(np.sort(uneven), 1e-12, 100e-12)
