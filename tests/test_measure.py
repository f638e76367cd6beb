# Measurement code tests

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, crossings, cycle_counts, duty, frequency,
                     period, phase_error, phase_spacing, read_raw,
                     worst_spacing_error)

DECK = Path(__file__).parent / "cases" / "rc_step.sp"

PS = 1e-12
RING = 2.2e9
RING_PERIOD = 1 / RING
REFERENCE_PERIOD = 10e-9


def uneven_time(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    return np.concatenate([[0.0], np.sort(rng.uniform(0, stop, points)), [stop]])


def square(time, high_fraction, cycle, edge=10 * PS, delay=0.0):
    """Trapezoid between 0 and 1 whose 0.5 crossings sit exactly at
    delay + k*cycle (rise) and high_fraction*cycle later (fall)."""
    phase = np.mod(time - delay, cycle)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high_fraction * cycle + edge / 2 - phase) / edge, 0, 1)
    wrap = np.clip((phase - cycle + edge / 2) / edge, 0, 1)
    return np.maximum(np.minimum(rise, fall), wrap)


def quadrature(cycles=20, shifts=(0, 0, 0, 0)):
    return [np.arange(cycles) * RING_PERIOD + index * RING_PERIOD / 4 + shift
            for index, shift in enumerate(shifts)]


# raw files from ngspice

@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    # Simulate the deck on every run because raw files are never committed.
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    files = {kind: folder / f"rc_step_{kind}.raw"
             for kind in ("binary", "ascii", "plots")}
    if result.returncode or not all(path.exists() for path in files.values()):
        pytest.fail(f"ngspice failed on {DECK.name}:\n{result.stdout}\n"
                    f"{result.stderr}")
    return files


@pytest.fixture
def binary_raw(raw_files):
    return raw_files["binary"]


@pytest.fixture
def ascii_raw(raw_files):
    return raw_files["ascii"]


@pytest.fixture
def plots_raw(raw_files):
    return raw_files["plots"]


# raw reader on ngspice output

@pytest.mark.parametrize("kind", ["binary", "ascii", "plots"])
def test_read_raw_rc_step(raw_files, kind):
    waves = read_raw(raw_files[kind])

    assert waves.plotname == "Transient Analysis"
    assert waves.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert len(waves.time) > 200
    assert waves.time[0] == 0 and waves.time[-1] == pytest.approx(25e-9)

    # reference pulse at 100 MHz and 30% duty
    assert frequency(waves.time, waves["in"], 0.6) == pytest.approx(100e6, rel=1e-6)
    assert duty(waves.time, waves["in"], 0.6) == pytest.approx(0.30, abs=1e-4)

    # RC delay to half swing is tau*ln2 after the input's own crossing
    delay = crossings(waves.time, waves["out"], 0.6)[0] - 1.05e-9
    assert delay == pytest.approx(1e-9 * math.log(2), abs=5 * PS)

    # source current flows out of the positive node while out charges
    assert waves["i(vin)"].min() == pytest.approx(-1.14e-3, rel=0.02)


def test_read_raw_binary_matches_ascii(binary_raw, ascii_raw):
    binary = read_raw(binary_raw)
    ascii_waves = read_raw(ascii_raw)
    for name in binary.names:
        np.testing.assert_allclose(binary[name], ascii_waves[name],
                                   rtol=1e-12, atol=1e-18)


def test_read_raw_names(binary_raw):
    waves = read_raw(binary_raw)
    out = waves["v(out)"]
    for key in ["out", "OUT", "V(Out)", " v(out) "]:
        np.testing.assert_array_equal(waves[key], out)
    np.testing.assert_array_equal(waves["vin#branch"], waves["I(VIN)"])
    assert "out" in waves and "v(nowhere)" not in waves

    with pytest.raises(MeasureError, match="no vector named 'o0p'"):
        waves["o0p"]


def test_read_raw_plot_choice(plots_raw):
    operating = read_raw(plots_raw, plot="operating point")
    assert operating.plotname == "Operating Point"
    assert operating.time is None
    assert operating["in"][0] == 0.0

    assert read_raw(plots_raw, plot="TRAN").plotname == "Transient Analysis"

    with pytest.raises(MeasureError, match="no plot named 'ac'"):
        read_raw(plots_raw, plot="ac")


def test_read_raw_no_transient(tmp_path, plots_raw):
    # keep the operating point plot alone
    content = plots_raw.read_bytes()
    second = content.index(b"Title:", 1)
    path = tmp_path / "op_only.raw"
    path.write_bytes(content[:second])

    assert read_raw(path, plot="operating").names == ["v(in)", "v(out)", "i(vin)"]
    with pytest.raises(MeasureError, match="no transient plot"):
        read_raw(path)


# raw reader on bad files

def test_read_raw_missing(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_read_raw_empty(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("cut, lost, partial", [
    (8 * 4 * 100, 100, False),
    (3, 1, True),
], ids=["whole-points", "partial-point"])
def test_read_raw_truncated_binary(tmp_path, binary_raw, cut, lost, partial):
    points = len(read_raw(binary_raw).time)
    path = tmp_path / "cut.raw"
    path.write_bytes(binary_raw.read_bytes()[:-cut])
    message = (f"truncated data, {points - lost} of {points} points present"
               + (" and a partial point" if partial else "$"))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


@pytest.mark.parametrize("lines, partial", [(5, False), (2, True)],
                         ids=["whole-point", "partial-point"])
def test_read_raw_truncated_ascii(tmp_path, ascii_raw, lines, partial):
    points = len(read_raw(ascii_raw).time)
    path = tmp_path / "cut.raw"
    text = ascii_raw.read_text().splitlines(keepends=True)
    path.write_text("".join(text[:-lines]))
    message = (f"truncated data, {points - 1} of {points} points present"
               + (" and a partial point" if partial else "$"))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: ", "No. Points: many", "No. Points"),
    ("Flags: real\n", "", "lacks required field.* flags"),
    ("Title:", "Tilte:", "expected 'Title:'"),
    ("\t2\tv(out)\tvoltage", "\tv(out)", "garbled variable line 2"),
    ("Values:", "Valuez:", "expected 'Binary:' or 'Values:'"),
    (" 7\t", " 8\t", "point 7 is numbered '8'"),
    (" 9\t", " 9\t1.0x", "bad number in point 9"),
], ids=["points", "flags", "title", "variable", "marker", "numbering", "number"])
def test_read_raw_garbled_ascii(tmp_path, ascii_raw, old, new, message):
    text = ascii_raw.read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_read_raw_garbage_bytes(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(MeasureError, match="garbled header"):
        read_raw(path)


def binary_with_time(tmp_path, binary_raw, point, value):
    content = bytearray(binary_raw.read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    data = np.frombuffer(content, dtype="<f8", offset=start).copy()
    data[point * 4] = value
    content[start:] = data.tobytes()
    path = tmp_path / "time.raw"
    path.write_bytes(bytes(content))
    return path


def test_read_raw_time_not_monotonic(tmp_path, binary_raw):
    path = binary_with_time(tmp_path, binary_raw, 50, 1e-12)
    with pytest.raises(MeasureError, match="not monotonic, it falls at point 50"):
        read_raw(path)


def test_read_raw_time_not_finite(tmp_path, binary_raw):
    path = binary_with_time(tmp_path, binary_raw, 40, np.nan)
    with pytest.raises(MeasureError, match="non-finite time at point 40"):
        read_raw(path)


# crossings

def test_crossings_uneven_sine():
    time = uneven_time(10e-9, 20000)
    values = np.sin(2 * np.pi * RING * time)
    offset = math.asin(0.3) / (2 * np.pi * RING)

    rises = crossings(time, values, 0.3, "rise")
    falls = crossings(time, values, 0.3, "fall")
    both = crossings(time, values, 0.3, "both")

    cycles = np.arange(22)
    np.testing.assert_allclose(rises, cycles * RING_PERIOD + offset, atol=0.05 * PS)
    np.testing.assert_allclose(falls, (cycles + 0.5) * RING_PERIOD - offset,
                               atol=0.05 * PS)
    np.testing.assert_array_equal(both, np.sort(np.concatenate([rises, falls])))


def test_crossings_touch_and_rest():
    time = np.arange(7) * 1e-12
    touching = np.array([0.0, 0.5, 1.0, 0.5, 1.0, 0.5, 0.0])
    assert len(crossings(time, touching, 1.0, "both")) == 0

    # resting on the level for two samples before going through
    resting = np.array([0.0, 0.5, 0.5, 0.5, 1.0, 1.0, 1.0])
    np.testing.assert_allclose(crossings(time, resting, 0.5), [2e-12])
    assert len(crossings(time, resting, 0.5, "fall")) == 0


@pytest.mark.parametrize("time, values, edge, message", [
    ([0, 1, 2], [0, 1], "rise", "differ in length"),
    ([0], [0], "rise", "holds 1 point"),
    ([0, 1, 2], [0, np.nan, 1], "rise", "values hold NaN"),
    ([0, np.nan, 2], [0, 1, 0], "rise", "time hold NaN"),
    ([0, 2, 1], [0, 1, 0], "rise", "not monotonic"),
    ([0, 1, 2], [0, 1, 0], "up", "unknown edge 'up'"),
], ids=["length", "short", "nan-values", "nan-time", "order", "edge"])
def test_crossings_bad_input(time, values, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(np.array(time, float), np.array(values, float), 0.5, edge)


# period, frequency and duty

def test_period_and_frequency():
    time = uneven_time(10e-9, 20000, seed=2)
    values = np.sin(2 * np.pi * RING * time)

    rises = crossings(time, values, 0.0)
    assert period(rises) == pytest.approx(RING_PERIOD, rel=1e-6)
    assert frequency(time, values, 0.0) == pytest.approx(RING, rel=1e-6)
    assert frequency(time, values, 0.0, skip=8e-9) == pytest.approx(RING, rel=1e-5)

    with pytest.raises(MeasureError, match="2 rising crossing"):
        frequency(time, values, 0.0, skip=9.2e-9)
    with pytest.raises(MeasureError, match="at least 2 needed"):
        period(rises[:1])
    with pytest.raises(MeasureError, match="increasing time order"):
        period(rises[::-1])


def test_frequency_in_window():
    time = uneven_time(10e-9, 20000, seed=4)
    slow, fast = 0.5 * RING, RING
    phase = np.where(time < 5e-9, slow * time, slow * 5e-9 + fast * (time - 5e-9))
    values = np.sin(2 * np.pi * phase)

    assert frequency(time, values, 0.0, skip=0.0, until=5e-9) == pytest.approx(slow, rel=1e-4)
    assert frequency(time, values, 0.0, skip=5e-9, until=10e-9) == pytest.approx(fast, rel=1e-4)
    with pytest.raises(MeasureError, match="is empty"):
        frequency(time, values, 0.0, skip=5e-9, until=4e-9)
    with pytest.raises(MeasureError, match="rising crossing"):
        frequency(time, values, 0.0, skip=5e-9, until=5.3e-9)


@pytest.mark.parametrize("high", [0.3, 0.7])
def test_frequency_both_edges_uneven_duty(high):
    time = uneven_time(10e-9, 50000, seed=5)
    values = square(time, high, RING_PERIOD, delay=37 * PS)

    # four crossings span one and a half periods unevenly, three span one period
    start = 37 * PS
    assert frequency(time, values, 0.5, skip=start + 0.1 * RING_PERIOD,
                     until=start + 2.05 * RING_PERIOD, edge="both") == pytest.approx(RING, rel=1e-3)
    assert frequency(time, values, 0.5, edge="both") == pytest.approx(RING, rel=1e-4)
    with pytest.raises(MeasureError, match="unknown edge"):
        frequency(time, values, 0.5, edge="fall")


def test_duty_thirty_percent():
    time = uneven_time(10e-9, 50000, seed=3)
    values = square(time, 0.3, RING_PERIOD, delay=37 * PS)

    assert duty(time, values, 0.5) == pytest.approx(0.30, abs=1e-3)
    assert duty(time, 1 - values, 0.5) == pytest.approx(0.70, abs=1e-3)
    assert frequency(time, values, 0.5) == pytest.approx(RING, rel=1e-4)


def test_duty_needs_two_cycles():
    time = np.linspace(0, 1.9 * RING_PERIOD, 1000)
    values = square(time, 0.5, RING_PERIOD, delay=0.1 * RING_PERIOD)
    with pytest.raises(MeasureError, match="1 whole cycle"):
        duty(time, values, 0.5)


# phase spacing

@pytest.mark.parametrize("shift", [+2 * PS, -2 * PS], ids=["late", "early"])
def test_phase_spacing_one_phase_moved(shift):
    trains = quadrature(shifts=(0, shift, 0, 0))
    errors = phase_spacing(trains)
    np.testing.assert_allclose(errors, [shift, -shift, 0, 0], atol=1e-4 * PS)
    assert worst_spacing_error(trains) == pytest.approx(2 * PS, abs=1e-4 * PS)


def test_phase_spacing_from_waveforms():
    time = uneven_time(5e-9, 40000, seed=4)
    delays = [index * RING_PERIOD / 4 for index in range(4)]
    delays[2] += 2 * PS
    trains = [crossings(time, np.sin(2 * np.pi * RING * (time - delay)), 0.0)
              for delay in delays]
    np.testing.assert_allclose(phase_spacing(trains), [0, 2 * PS, -2 * PS, 0],
                               atol=0.05 * PS)


@pytest.mark.parametrize("first, second", [(+3 * PS, -5 * PS), (-5 * PS, +3 * PS)],
                         ids=["plus3-minus5", "minus5-plus3"])
def test_worst_spacing_either_order(first, second):
    # place phases 1 and 2 so that the first two pairs carry these errors
    trains = quadrature(shifts=(0, first, first + second, 0))
    errors = phase_spacing(trains)
    np.testing.assert_allclose(errors[:2], [first, second], atol=1e-4 * PS)
    assert worst_spacing_error(trains) == pytest.approx(5 * PS, abs=1e-4 * PS)


def test_phase_spacing_uneven_trains():
    # the 270 degree phase starts a cycle early and the 90 degree phase ends early
    trains = quadrature(cycles=12, shifts=(0, 1 * PS, 0, 0))
    trains[3] = np.concatenate([[trains[3][0] - RING_PERIOD], trains[3]])
    trains[1] = trains[1][:-3]
    np.testing.assert_allclose(phase_spacing(trains), [PS, -PS, 0, 0],
                               atol=1e-4 * PS)


def test_phase_spacing_given_period():
    trains = quadrature(shifts=(0, 0, 0, 0))
    errors = phase_spacing(trains, period=RING_PERIOD * 1.01)
    step = RING_PERIOD * 0.01 / 4
    np.testing.assert_allclose(errors, [-step, -step, -step, 3 * step],
                               atol=1e-4 * PS)


def test_phase_spacing_bad_trains():
    trains = quadrature()
    with pytest.raises(MeasureError, match="at least 2 are needed"):
        phase_spacing(trains[:1])
    with pytest.raises(MeasureError, match="train 2 hold 0 edge"):
        phase_spacing([trains[0], trains[1], np.array([]), trains[3]])

    gap = [train.copy() for train in trains]
    gap[2] = np.delete(gap[2], 7)
    with pytest.raises(MeasureError, match="train 2 cannot be paired.*missing"):
        phase_spacing(gap)
    with pytest.raises(MeasureError, match="train 2 cannot be paired"):
        worst_spacing_error(gap)

    # a phase half a quarter off pairs with the wrong neighbour
    skewed = quadrature(shifts=(0, 0, 0.4 * RING_PERIOD, 0))
    with pytest.raises(MeasureError, match="cannot be paired"):
        phase_spacing(skewed)


# phase error

@pytest.mark.parametrize("offset", [+37 * PS, -37 * PS], ids=["late", "early"])
def test_phase_error_sign(offset):
    reference = np.arange(10) * REFERENCE_PERIOD + 1e-9
    feedback = reference + offset
    np.testing.assert_allclose(phase_error(reference, feedback),
                               np.full(10, offset), atol=1e-6 * PS)


def test_phase_error_varying():
    reference = np.arange(5) * REFERENCE_PERIOD
    offsets = np.array([+3, -5, 40, -2000, 0]) * PS
    np.testing.assert_allclose(phase_error(reference, reference + offsets),
                               offsets, atol=1e-6 * PS)

    # a feedback train longer on both ends still pairs each reference edge
    feedback = np.arange(-2, 8) * REFERENCE_PERIOD + 37 * PS
    np.testing.assert_allclose(phase_error(reference, feedback),
                               np.full(5, 37 * PS), atol=1e-6 * PS)


def test_phase_error_bad_trains():
    reference = np.arange(5) * REFERENCE_PERIOD
    with pytest.raises(MeasureError, match="feedback edges hold 0 edge"):
        phase_error(reference, [])
    with pytest.raises(MeasureError, match="reference edges hold 0 edge"):
        phase_error([], reference)
    with pytest.raises(MeasureError, match="ambiguous pairing"):
        phase_error(reference, reference[[0, 2, 3, 4]] + 37 * PS)


# cycle counts

def test_cycle_counts():
    ring = np.arange(200) * RING_PERIOD
    windows = np.arange(5) * 22 * RING_PERIOD
    np.testing.assert_array_equal(cycle_counts(ring, windows), [22, 22, 22, 22])
    np.testing.assert_array_equal(cycle_counts(ring[::2], windows),
                                  [11, 11, 11, 11])

    # an edge on a window boundary belongs to the later window
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    np.testing.assert_array_equal(cycle_counts(edges, [1.0, 3.0, 4.0, 9.0]),
                                  [2, 1, 1])
    np.testing.assert_array_equal(cycle_counts(edges, [0.0, 0.5]), [0])

    assert cycle_counts(edges, [0.0, 5.0]).dtype.kind == "i"
    with pytest.raises(MeasureError, match="window edges hold 1 edge"):
        cycle_counts(edges, [1.0])
