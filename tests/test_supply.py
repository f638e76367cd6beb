# Supply step measurement tests

import numpy as np
import pytest

from measure import MeasureError
from measure.supply import disturbance_table, loss_of_lock, trim_code, window_average


def test_window_average_of_known_step():
    # 2.0 GHz for 20 ns, then 2.01 GHz
    first = np.arange(0, 20e-9, 0.5e-9)
    second = first[-1] + np.arange(1, 4001) / 2.01e9
    times, frequency = window_average(np.concatenate([first, second]), 2e-9)
    print(f"first window {frequency[0] / 1e9:.6f} GHz, last {frequency[-1] / 1e9:.6f} GHz")
    assert frequency[0] == pytest.approx(2.0e9, rel=1e-9)
    assert frequency[-1] == pytest.approx(2.01e9, rel=1e-9)
    assert np.all(np.diff(times) > 0)


def test_window_average_skips_start():
    edges = np.arange(0, 40e-9, 0.5e-9)
    times, _ = window_average(edges, 2e-9, start=10e-9)
    assert times[0] > 10e-9


def test_window_average_rejects_short_train():
    with pytest.raises(MeasureError):
        window_average([0.0, 0.5e-9, 1e-9], 2e-9)


def test_window_average_rejects_unordered_edges():
    with pytest.raises(MeasureError):
        window_average([0.0, 1e-9, 0.5e-9, 2e-9, 3e-9], 1e-9)


def test_disturbance_table_starts_at_zero():
    points = disturbance_table([1e-9, 2e-9], [0.1, -0.2])
    assert points == [(0.0, 0.0), (1e-9, 0.1), (2e-9, -0.2)]


@pytest.mark.parametrize("times, values", [([], []), ([0.0, 1e-9], [0, 0]), ([2e-9, 1e-9], [0, 0]),
                                           ([1e-9], [float("nan")])])
def test_disturbance_table_rejects_bad_input(times, values):
    with pytest.raises(MeasureError):
        disturbance_table(times, values)


def test_loss_of_lock_needs_consecutive_cycles():
    window = 500e-12
    three = [0, 600e-12, -700e-12, 800e-12, 100e-12, 600e-12]
    four = [0, 600e-12, -700e-12, 800e-12, 510e-12, 0]
    assert loss_of_lock(three, window, 4) == 0
    assert loss_of_lock(four, window, 4) == 1
    assert loss_of_lock(four[::-1], window, 4) == 1


def test_loss_of_lock_rejects_empty():
    with pytest.raises(MeasureError):
        loss_of_lock([], 500e-12, 4)


def test_trim_code_picks_nearest():
    assert trim_code(15e-6) == (0, pytest.approx(15e-6))
    code, current = trim_code(30e-6)
    assert code == 7
    assert current == pytest.approx(15e-6 * 1.097 ** 7)
    assert trim_code(1e-3)[0] == 20
    assert trim_code(1e-6)[0] == 0
    with pytest.raises(MeasureError):
        trim_code(-1e-6)

