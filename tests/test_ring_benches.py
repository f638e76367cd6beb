# Ring bench measurement tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import ring_deck  # noqa: E402
import sensitivity  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.8
.param vdd_cmos=1.2
"""

NETLIST = """.subckt bias a b
.ends
.subckt cmlbuf a b
.ends
.subckt vtoi a b
.ends
.subckt ring o0p o0n
x0 a b c ring_stage
.ends
.subckt ring_stage a b c
xq1 a b c vss npn13G2 Nx=1
.ends
"""


def band_points(low, high):
    return [{"frequency": f} for f in (low, low * 1.01, high * 0.99, high)]


def write_raw(path, time, columns):
    """ASCII raw file of a transient plot."""
    names = list(columns)
    lines = ["Title: ring test", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(time):
        lines.append(f"{point}\t{value:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def ring_raw(path, band, before, after, amplitude=0.2):
    """Differential ring waveform that switches frequency when vctrl steps
    from vmid - 0.2 V to vmid - 0.25 V at 2 ns."""
    time = np.linspace(0.0, 5e-9, 20001)
    switch = 2e-9
    phase = np.where(time < switch, before * time,
                     before * switch + after * (time - switch))
    wave = amplitude * np.sin(2 * np.pi * phase)
    vctrl = np.where(time <= switch, 0.4, 0.35)
    columns = {"v(o0p)": 1.6 + wave / 2, "v(o0n)": 1.6 - wave / 2,
               "v(vctrl)": vctrl, "v(vmid)": np.full_like(time, 0.6),
               "i(vfine_main)": np.full_like(time, 20e-6),
               "i(vfine_latch)": np.full_like(time, 30e-6)}
    for k in range(ring_deck.BITS):
        columns[f"v(b{k})"] = np.full_like(time, 1.2 * ((band >> k) & 1))
    write_raw(path, time, columns)


# overlap of two bands

def test_overlap_known_answer():
    upper = band_points(2.0e9, 2.2e9)
    lower = band_points(1.9e9, 2.1e9)
    assert tuning.overlap(upper, lower, 0, 3) == pytest.approx(50.0)
    assert tuning.overlap(lower, upper, 0, 3) == pytest.approx(50.0)


def test_overlap_takes_the_narrower_band():
    wide = band_points(2.0e9, 2.4e9)
    narrow = band_points(2.2e9, 2.3e9)
    assert tuning.overlap(wide, narrow, 0, 3) == pytest.approx(25.0)
    assert tuning.overlap(narrow, wide, 0, 3) == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    assert tuning.overlap(band_points(2.0e9, 2.1e9), band_points(2.2e9, 2.3e9),
                          0, 3) == pytest.approx(-100.0)


# vctrl for a frequency

def curve(gain=500e6, centre=2.2e9):
    return [{"offset": v, "frequency": centre + gain * v}
            for v in (0.25, -0.2, 0.0, 0.2, -0.25)]


def test_offset_known_answer():
    assert drift.offset_for(curve(), 2.25e9) == pytest.approx(0.1)
    assert drift.offset_for(curve(), 2.15e9) == pytest.approx(-0.1)


def test_offset_extrapolates_both_ends():
    assert drift.offset_for(curve(), 2.4e9) == pytest.approx(0.4)
    assert drift.offset_for(curve(), 2.0e9) == pytest.approx(-0.4)


def test_offset_refuses_falling_curve():
    with pytest.raises(MeasureError, match="does not rise"):
        drift.offset_for(curve(gain=-500e6), 2.2e9)


# raw file of one run

def test_measure_run_both_windows(tmp_path):
    path = tmp_path / "run.raw"
    ring_raw(path, 5, 2.0e9, 1.9e9)
    before, after = ring_deck.measure_run(path, 5)
    assert before["frequency"] == pytest.approx(2.0e9, rel=1e-4)
    assert after["frequency"] == pytest.approx(1.9e9, rel=1e-4)
    assert before["offset"] == pytest.approx(-0.2)
    assert after["offset"] == pytest.approx(-0.25)
    assert before["swing"] == pytest.approx(0.2, rel=1e-3)
    assert before["fine_latch"] == pytest.approx(30e-6)


def test_measure_run_refuses_other_band(tmp_path):
    path = tmp_path / "run.raw"
    ring_raw(path, 5, 2.0e9, 1.9e9)
    with pytest.raises(MeasureError, match="not the bit of band 4"):
        ring_deck.measure_run(path, 4)


def test_measure_run_refuses_still_ring(tmp_path):
    path = tmp_path / "run.raw"
    ring_raw(path, 5, 2.0e9, 1.9e9, amplitude=0.02)
    with pytest.raises(MeasureError, match="no oscillation"):
        ring_deck.measure_run(path, 5)


def test_measure_run_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        ring_deck.measure_run(tmp_path / "none.raw", 0)


# headers and netlists

def test_corner_header_replaces_temperature_and_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    path = ring_deck.corner_header(header, tmp_path, "cold", -40,
                                   {"vdd": 1.89, "vdd_cmos": 1.26})
    text = path.read_text()
    assert ".temp -40" in text and ".temp 25" not in text
    assert ring_deck.header_supplies(path) == {"vdd": 1.89, "vdd_cmos": 1.26}
    assert "mos_tt" in text


def test_corner_header_refuses_missing_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 25\n", ""))
    with pytest.raises(MeasureError, match="0 .temp lines"):
        ring_deck.corner_header(header, tmp_path, "cold", -40)


def test_check_inputs(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    assert ring_deck.check_inputs(header, netlist) == 25.0

    header.write_text(HEADER.replace(".temp 25\n", ""))
    with pytest.raises(MeasureError, match="no .temp"):
        ring_deck.check_inputs(header, netlist)

    header.write_text(HEADER)
    netlist.write_text(NETLIST.replace("x0 a b c ring_stage", "r0 a b 1k"))
    with pytest.raises(MeasureError, match="no transistor stages"):
        ring_deck.check_inputs(header, netlist)


# sensitivity fit

STAGE = """* ring under test
.subckt ring a b iref fine_main vss
x0 a b c ring_stage
xmm iref iref vss vss sg13_hv_nmos w=20.25u l=0.9u ng=27 ; master
xnfm fine_main fine_main nfm vss sg13_hv_nmos w=180u l=1u ng=36
.ends
.subckt ring_stage inp inn outp outn vb g0 g1 g2 g3 g4 h0 h1 h2 h3 h4 vfm vfl vcas vdd vss
xq1 outn inp em vss npn13G2 Nx=1
xmm em vb vss vss sg13_hv_nmos w=27u l=0.9u ng=36
xmlx el vb vss vss sg13_hv_nmos w=3.75u l=0.9u ng=5
xmf df vfm sf vss sg13_hv_nmos w=60u l=1u ng=12
xmlf dlf vfl slf vss sg13_hv_nmos w=60u l=1u ng=12
{slices}
.ends
"""
SLICES = "\n".join(f"xml{bit} el g{bit} vss vss sg13_hv_nmos w={0.75 * 2 ** bit:g}u l=0.9u\n"
                    f"xmm{bit} em h{bit} vss vss sg13_hv_nmos w={0.75 * 2 ** bit:g}u l=0.9u" for bit in range(5))


def test_tail_widths_read_from_the_schematic(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(STAGE.format(slices=SLICES))
    widths = sensitivity.tail_widths(path)
    assert widths.fixed_main == 27 and widths.fixed_latch == 3.75 and widths.master == 20.25
    assert widths.latch_slices == widths.main_slices == [0.75, 1.5, 3.0, 6.0, 12.0]
    assert widths.fine == pytest.approx(1 / 3)


def test_tail_widths_refuse_a_missing_slice(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(STAGE.format(slices=SLICES.replace("xmm4 em h4", "xmm4 em vss")))
    with pytest.raises(MeasureError, match="tail group"):
        sensitivity.tail_widths(path)


def test_the_ring_schematic_has_every_tail_group():
    widths = sensitivity.tail_widths()
    assert widths.fixed_main > widths.fixed_latch > 0
    assert all(width > 0 for width in widths.main_slices + widths.latch_slices)


def test_stage_currents_follow_the_slices(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(STAGE.format(slices=SLICES))
    widths = sensitivity.tail_widths(path)
    top = sensitivity.stage_currents(widths, 0, 275e-6, 30e-6, 30e-6)
    bottom = sensitivity.stage_currents(widths, 31, 275e-6, 30e-6, 30e-6)
    assert top[1] == pytest.approx(275e-6 * 3.75 / 20.25 + 10e-6)
    assert top[0] == pytest.approx(275e-6 * (27 + 23.25) / 20.25 + 10e-6)
    assert bottom[0] == pytest.approx(275e-6 * 27 / 20.25 + 10e-6)
    assert bottom[1] - top[1] == pytest.approx(275e-6 * 23.25 / 20.25)


def test_slope_known_answer_and_sign():
    assert sensitivity.slope([0.0, 0.1, 0.2], [1.0, 0.86, 0.72]) == pytest.approx(-1.4)
    assert sensitivity.slope([0.2, 0.1, 0.0], [0.72, 0.86, 1.0]) == pytest.approx(-1.4)
    with pytest.raises(MeasureError, match="two distinct"):
        sensitivity.slope([0.1, 0.1], [1.0, 2.0])


# one-period windows, runs with one window, period hints

def chirp_raw(path, band, stepped=True):
    """Ring at 2.0 GHz up to 0.9 ns and 2.5 GHz after, with vctrl stepping
    at 2 ns when asked."""
    time = np.linspace(0.0, 4e-9, 40001)
    phase = np.where(time < 0.9e-9, 2.0e9 * time, 1.8 + 2.5e9 * (time - 0.9e-9))
    wave = 0.3 * np.sin(2 * np.pi * phase)
    vctrl = np.where(time <= 2e-9, 0.8, 0.85) if stepped else np.full_like(time, 0.8)
    columns = {"v(o0p)": 1.6 + wave / 2, "v(o0n)": 1.6 - wave / 2,
               "v(vctrl)": vctrl, "v(vmid)": np.full_like(time, 0.6)}
    for k in range(ring_deck.BITS):
        columns[f"v(b{k})"] = np.full_like(time, 1.2 * ((band >> k) & 1))
    write_raw(path, time, columns)


def test_measure_run_first_period_only(tmp_path):
    path = tmp_path / "run.raw"
    chirp_raw(path, 3)
    first, second = ring_deck.measure_run(path, 3, periods=1)
    print(f"first period {first['frequency'] / 1e9:.4f} GHz, every period "
          f"{ring_deck.measure_run(path, 3)[0]['frequency'] / 1e9:.4f} GHz")
    assert first["frequency"] == pytest.approx(2.0e9, rel=1e-4)
    assert second["frequency"] == pytest.approx(2.5e9, rel=1e-4)
    assert ring_deck.measure_run(path, 3)[0]["frequency"] > 2.1e9


def test_measure_run_one_window(tmp_path):
    path = tmp_path / "run.raw"
    chirp_raw(path, 3, stepped=False)
    (point,) = ring_deck.measure_run(path, 3, periods=1, windows=1)
    assert point["frequency"] == pytest.approx(2.0e9, rel=1e-4)
    assert point["offset"] == pytest.approx(0.2)
    with pytest.raises(MeasureError, match="never steps"):
        ring_deck.measure_run(path, 3)


def test_measure_run_one_window_refuses_step(tmp_path):
    path = tmp_path / "run.raw"
    chirp_raw(path, 3)
    with pytest.raises(MeasureError, match="steps in a run of one window"):
        ring_deck.measure_run(path, 3, windows=1)


def test_first_periods_needs_whole_periods():
    time = np.linspace(0.0, 1e-9, 1001)
    diff = np.sin(2 * np.pi * 2.0e9 * time + 0.3)
    assert ring_deck.first_periods(time, diff, 0.0, 1e-9, 1, "x") == \
        pytest.approx(2.0e9, rel=1e-4)
    with pytest.raises(ring_deck.ShortWindow, match="5 needed"):
        ring_deck.first_periods(time, diff, 0.0, 0.9e-9, 2, "x")


def test_period_hint_interpolates_and_extrapolates():
    known = {10: 2.0e9, 20: 1.6e9}
    assert ring_deck.period_hint(known, 15, 1.025) == pytest.approx(1 / np.sqrt(2.0e9 * 1.6e9))
    assert ring_deck.period_hint(known, 0, 1.025) == pytest.approx(1 / 2.5e9)
    assert ring_deck.period_hint(known, 30, 1.025) == pytest.approx(1 / 1.28e9)
    assert ring_deck.period_hint({10: 2.0e9}, 12, 1.025) == pytest.approx(1.025 ** 2 / 2.0e9)
    assert ring_deck.period_hint({}, 12, 1.025) is None


def test_deck_with_alter_and_hints(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    runs = [(4, (0.2, 0.25), ()), (12, (0.0, None), ())]
    deck = ring_deck.deck_text(header, tmp_path / "cells.spice", runs, tmp_path / "t",
                               hints=[None, 0.5e-9], alter=True, band_ratio=1.025)
    assert "\nreset" not in deck and "alterparam" not in deck
    assert "alter @vvctrl[pwl] = [ 0 0.2 $&switch 0.2 $&ramped 0.25 ]" in deck
    assert "alter vb2 dc=1.2" in deck and "alter vb3 dc=1.2" in deck
    assert deck.count("let stop = switch\n") == 1
    assert "let period = 5e-10" in deck
    with pytest.raises(MeasureError, match="2 period hints for 1 runs"):
        ring_deck.deck_text(header, tmp_path / "c", runs[:1], tmp_path / "t",
                            hints=[None, None])
    with pytest.raises(MeasureError, match="settings"):
        ring_deck.deck_text(header, tmp_path / "c", [(1, (0.0, 0.05), (("tail", 0.1),))],
                            tmp_path / "t", alter=True)


def test_deck_stretches_and_scales_the_estimate(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    runs = [(30, (0.2, 0.25), ()), (31, (0.2, 0.25), ()), (31, (-0.2, -0.25), ()),
            (20, (-0.2, -0.25), ())]
    deck = ring_deck.deck_text(header, tmp_path / "cells.spice", runs, tmp_path / "t",
                               alter=True, band_ratio=1.025, stretch={2: 1.45})
    assert deck.count("let period = period * 1.45") == 1
    assert f"let period = period * {1.025 ** -11:g}" in deck
    plain = ring_deck.deck_text(header, tmp_path / "cells.spice", runs, tmp_path / "t")
    assert plain.count(f"let period = {ring_deck.FIRST_PERIOD:g}") == 2


def test_only_the_estimate_measures_may_fail():
    import re
    log = ("Error: measure  third  when(WHEN) : out of interval\n"
           "Error: measure  fmax  when(WHEN) : out of interval\n"
           "Error: RHS \"third - first\" invalid\n")
    left = re.sub(ring_deck.ESTIMATE_ERROR, "", log, flags=re.M)
    assert "third  when" not in left
    assert "fmax" in left and "RHS" in left
