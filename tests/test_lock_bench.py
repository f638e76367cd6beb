# Lock bench measurement tests

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NDIV = 20
RING_PERIOD = 1 / (NDIV * loop.REFERENCE)
KVCO = 800e6


class Wave(dict):
    def __init__(self, time, vectors):
        super().__init__(vectors)
        self.time = time


def square(time, edges, width):
    """1.2 V pulses of the given width starting at each edge, with 10 ps ramps."""
    level = np.zeros_like(time)
    for edge in edges:
        level = np.maximum(level, np.clip((time - edge) / (10 * PS) + 0.5, 0, 1)
                           * np.clip((edge + width - time) / (10 * PS) + 0.5, 0, 1))
    return 1.2 * level


def closed_loop(step=-600 * PS, cycles=12, drop=-1e-3, skip_ring=None, vdd_ma=10.0, cmos_ma=2.0, follow=0.0,
                configuration=loop.CONFIG_EDGES, band=7, trim=13):
    """Transistor-run waveforms: configuration edges, ring at N x 100 MHz, divider from it, and the
    reference placed step after the divider's second edge. With follow set, the ring's frequency moves
    by that many Hz/V with vctrl from the step on."""
    time = np.arange(0, 30e-9 + (cycles + 1) * 10e-9, 2 * PS)
    start = 1e-9 + NDIV * 3 * RING_PERIOD
    vctrl = 0.6 + drop * np.clip((time - start) / 1e-9, 0, 1)
    cycles_run = np.cumsum(np.gradient(time) / RING_PERIOD * (1 + follow * RING_PERIOD * (vctrl - 0.6)))
    cycles_run -= np.interp(1e-9, time, cycles_run)
    ring = np.interp(np.arange(0, cycles_run[-1] - 1), cycles_run, time)
    fb = ring[NDIV * 2::NDIV][:cycles + 2]
    ref = np.append(configuration, fb[1:] - step)
    if skip_ring is not None:
        ring = np.delete(ring, skip_ring)
    p0 = square(time, ring, RING_PERIOD / 2)
    waves = {
        "v(xsmira.ref)": square(time, ref, 0.4e-9), "v(xsmira.xcore.fb)": square(time, fb, 5e-9),
        "v(p0)": p0, "v(p180)": 1.2 - p0, "v(xsmira.xcore.vctrl)": vctrl, "v(xsmira.xcore.vc1)": vctrl,
        "v(xsmira.phase_ok)": np.full_like(time, 1.2), "v(lock)": np.zeros_like(time),
        "v(hold)": 1.0 - square(time, [fb[0] + 1.3e-9], 1.0) / 1.2, "v(xsmira.en)": np.full_like(time, 1.2),
        "v(xsmira.xcore.xpfd.qu)": np.zeros_like(time), "v(xsmira.xcore.xpfd.qd)": np.zeros_like(time),
        "i(vvdd)": np.full_like(time, -vdd_ma * 1e-3), "i(vvdd_cmos)": np.full_like(time, -cmos_ma * 1e-3)}
    waves |= {f"v(band{bit})": np.full_like(time, 1.2 * (band >> bit & 1)) for bit in range(5)}
    waves |= {f"v(cp_trim{bit})": np.full_like(time, 1.2 * (trim >> bit & 1)) for bit in range(5)}
    return Wave(time, waves)


OPTIONS = SimpleNamespace(ndiv=NDIV, vdd=1.8, vdd_cmos=1.2)


def test_transistor_run_known_answers():
    run = loop.judge_transistors(OPTIONS, closed_loop(), KVCO)
    print(f"step {run.errors[0] / PS:.1f} ps, power {run.power * 1e3:.2f} mW, ring {run.ring_frequency / 1e9:.4f} GHz")
    assert run.errors[0] == pytest.approx(-600 * PS, abs=2 * PS)
    assert run.power == pytest.approx(1.8 * 10e-3 + 1.2 * 2e-3, rel=1e-3)
    assert run.ring_frequency == pytest.approx(NDIV * loop.REFERENCE, rel=1e-3)
    assert run.count_errors == 0
    assert run.wrong_sign == 0
    assert np.all(run.phase_ok) and not np.any(run.lock)
    assert run.codes == (7, 13)
    assert len(run.errors) == 13 and len(run.configuration) == len(loop.CONFIG_EDGES)


def test_transistor_run_fails_when_a_configuration_edge_comes_late():
    with pytest.raises(MeasureError):
        loop.judge_transistors(OPTIONS, closed_loop(configuration=loop.CONFIG_EDGES[:4]), KVCO)


def test_ring_frequency_is_taken_at_the_start_vctrl():
    # The ring slows by 8 MHz as vctrl falls 10 mV, which the estimate must take back out
    wave = closed_loop(drop=-10e-3, follow=KVCO)
    run = loop.judge_transistors(OPTIONS, wave, KVCO)
    assert run.ring_frequency == pytest.approx(NDIV * loop.REFERENCE, rel=1e-4)
    flipped = loop.judge_transistors(OPTIONS, wave, -KVCO)
    assert abs(flipped.ring_frequency / (NDIV * loop.REFERENCE) - 1) > 2e-3


def test_transistor_run_catches_wrong_sign():
    # fb early must pull vctrl down, and fb late must push it up
    assert loop.judge_transistors(OPTIONS, closed_loop(drop=+1e-3), KVCO).wrong_sign == 1
    assert loop.judge_transistors(OPTIONS, closed_loop(step=600 * PS, drop=+1e-3), KVCO).wrong_sign == 0
    assert loop.judge_transistors(OPTIONS, closed_loop(step=600 * PS, drop=-1e-3), KVCO).wrong_sign == 1


def test_transistor_run_counts_a_missing_ring_cycle():
    run = loop.judge_transistors(OPTIONS, closed_loop(skip_ring=NDIV * 5 + 3), KVCO)
    assert run.count_errors == 1


def test_transistor_run_power_is_both_supplies():
    low = loop.judge_transistors(OPTIONS, closed_loop(vdd_ma=10.0, cmos_ma=2.0), KVCO).power
    high = loop.judge_transistors(OPTIONS, closed_loop(vdd_ma=20.0, cmos_ma=2.0), KVCO).power
    assert high - low == pytest.approx(1.8 * 10e-3, rel=1e-3)


def test_transistor_run_too_short_fails():
    with pytest.raises(MeasureError):
        loop.judge_transistors(OPTIONS, closed_loop(cycles=4), KVCO)


def test_transistor_run_missing_vector_fails():
    wave = closed_loop()
    del wave["v(xsmira.xcore.vctrl)"]
    with pytest.raises(KeyError):
        loop.judge_transistors(OPTIONS, wave, KVCO)


def test_step_error_known_answer_and_worst_in_both_orders():
    transistors = np.array([-600, -500, -300, -100]) * PS
    early = transistors + np.array([0, 60, 0, 0]) * PS
    late = transistors + np.array([0, 0, 0, -60]) * PS
    assert loop.step_error(transistors, early) == pytest.approx(0.1)
    assert loop.step_error(transistors, late) == pytest.approx(0.1)
    assert loop.step_error(transistors, np.append(early, 5e-9)) == pytest.approx(0.1)


def test_step_error_fails_on_short_or_garbled_model():
    transistors = np.array([-600, -500, -300]) * PS
    with pytest.raises(MeasureError):
        loop.step_error(transistors, transistors[:2])
    with pytest.raises(MeasureError):
        loop.step_error(transistors, np.array([-600, np.nan, -300]) * PS)
    with pytest.raises(MeasureError):
        loop.step_error(np.zeros(3), transistors)


def test_cycles_to_half():
    assert loop.cycles_to_half(np.array([-600, -400, -301, -299, -100]) * PS) == 3
    assert loop.cycles_to_half(np.array([600, 400, 300, 100]) * PS) == 2
    assert loop.cycles_to_half(np.array([600, 500, 400]) * PS) is None


def test_trim_restores_design_loop_gain():
    # 1330 uA MHz/V x 20 / 800 MHz/V = 33.25 uA, code 9 gives 15 x 1.097^9 = 34.5 uA
    assert loop.choose_trim(800e6, 20) == (9, pytest.approx(33.25e-6, rel=1e-3))
    assert loop.choose_trim(400e6, 20)[0] == 16
    assert loop.choose_trim(800e6, 24)[0] == 11
    assert loop.choose_trim(5e9, 20)[0] == 0
    assert loop.choose_trim(50e6, 24)[0] == 20


def test_state_lines_cover_every_node():
    state = {f"n{index}": index / 10 for index in range(8)}
    lines = loop.state_lines(".ic", state).splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    assert "v(n7)=0.7" in lines[1] and "v(n0)=0" in lines[0]


def ring_table(top=3.2e9, ratio=1.025):
    """Band frequencies at vmid falling by a constant ratio from band 0."""
    return {band: top / ratio ** band for band in range(loop.BANDS)}


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_band_nearest_the_target_from_either_side(monkeypatch, share):
    table = ring_table()
    runs = []

    def fake_run(options, band, levels):
        runs.append(band)
        return np.array([table[band]]), {}

    monkeypatch.setattr(loop, "ring_run", fake_run)

    # Put N x 100 MHz between bands 12 and 13, nearer 12 for a share under a half
    ndiv = 22
    scale = ndiv * loop.REFERENCE / (table[12] + share * (table[13] - table[12]))
    table = {band: value * scale for band, value in table.items()}
    band, frequency = loop.choose_band(SimpleNamespace(ndiv=ndiv, vdd_cmos=1.2))
    print(f"share {share}: band {band} after {len(runs)} ring runs")
    assert band == (12 if share < 0.5 else 13)
    assert frequency == table[band]
    assert len(runs) <= 5


def test_band_clips_at_the_ends(monkeypatch):
    table = ring_table()
    monkeypatch.setattr(loop, "ring_run", lambda options, band, levels: (np.array([table[band]]), {}))
    assert loop.choose_band(SimpleNamespace(ndiv=40, vdd_cmos=1.2))[0] == 0
    assert loop.choose_band(SimpleNamespace(ndiv=5, vdd_cmos=1.2))[0] == loop.BANDS - 1


def test_band_nearest_when_the_steps_are_not_even(monkeypatch):
    # Frequency falling linearly in the code, so the logarithmic guess is off by a few bands
    table = {band: 3.2e9 - 50e6 * band for band in range(loop.BANDS)}
    runs = []

    def fake_run(options, band, levels):
        runs.append(band)
        return np.array([table[band]]), {}

    monkeypatch.setattr(loop, "ring_run", fake_run)
    band, _ = loop.choose_band(SimpleNamespace(ndiv=22, vdd_cmos=1.2))
    print(f"band {band} after {len(runs)} ring runs: {runs}")
    assert band == 20
    assert len(runs) <= 8



def spice_seconds(text):
    """A SPICE time such as 10.000p or 1e-11, in seconds."""
    return float(text[:-1]) * 1e-12 if text.endswith("p") else float(text)


@pytest.mark.parametrize("ndiv", [20, 24])
def test_ring_runs_and_transistor_run_share_the_step_cap(monkeypatch, tmp_path, ndiv):
    # Capture the ring run's deck instead of simulating it
    decks = []

    def capture(folder, name, text, account, stepping=False):
        decks.append(text)
        raise loop.SimulationError("captured")

    monkeypatch.setattr(loop, "ngspice", capture)
    options = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path,
                              ndiv=ndiv, vdd_cmos=1.2)
    with pytest.raises(loop.SimulationError):
        loop.ring_run(options, 31, [0.55, 0.65])
    ring_caps = re.findall(r"(?m)^tran \S+ \S+ 0 (\S+)$", decks[0])

    # Build the transistor deck from a made-up lock state
    settled = SimpleNamespace(vctrl=0.64, vc1=0.64, pump={node: 0.5 for node in loop.PUMP_NODES},
                              guess={"xcore.iref_cp": 0.74, "xcore.xring.vb": 0.97})
    deck = loop.transistor_deck(options, SimpleNamespace(band=31), 0, settled, "transistors")
    transistor_cap = re.search(r"(?m)^tran \S+ \S+ 0 (\S+)$", deck).group(1)
    print(f"N = {ndiv}: ring runs {ring_caps}, transistor run {transistor_cap}")
    assert len(ring_caps) == 2
    expected = 1 / (ndiv * loop.REFERENCE * loop.STEPS_PER_CYCLE)
    for cap in ring_caps + [transistor_cap]:
        assert spice_seconds(cap) == pytest.approx(expected, rel=1e-3)

    # The ring deck has no XSPICE device, so its trtol stays 7, and the transistor deck keeps 7 too
    assert not re.search(r"(?im)^a", decks[0][:decks[0].index(".control")])
    control = deck[deck.index(".control"):]
    assert re.search(r"(?m)^set xtrtol=7$", control)
    assert control.index("set xtrtol=7") < control.index("\ntran ")

def test_settling_run_drives_the_detector_as_the_top_level_does(tmp_path):
    options = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", ndiv=NDIV,
                              vdd_cmos=1.2, blocks=SimpleNamespace(idle={"xcp.nref": 0.4, "fb": 0.0}))
    fit = SimpleNamespace(band=31, f0=2.0e9, kvco=KVCO, vmid=0.6)
    deck = loop.settling_deck(options, fit, 0, 0.6)

    # Find the top level's fb driver and wire loads
    root = Path(loop.ROOT)
    counter = (root / "circuits" / "counter.spice").read_text()
    top = (root / "circuits" / "smira.spice").read_text()
    driver = re.search(r"(?m)^xfbbuf fb \S+ vdd_cmos vss (\S+)", counter).group(1)
    wires = {node: re.search(rf"(?m)^cw_{node} {node} vss (\S+)", top).group(1) for node in ("ref", "fb")}
    print(f"fb driver {driver}, wires {wires}")

    # Check the deck against them
    assert re.search(rf"(?m)^xfbbuf fb divided vdd_cmos 0 {driver}$", deck)
    assert re.search(r"(?m)^Nring vctrl ring_p ring_n divided phase ring_model$", deck)
    for node, value in wires.items():
        assert re.search(rf"(?m)^cw_{node} {node} 0 {value}$", deck)
    assert "v(divided)" in deck
    assert "v(fb)=" not in deck


def test_core_guess_names_and_sources():
    ring = {"vdd": 1.8, "vctrl": 0.6, "o0p": 1.6, "xbias.gp": 0.96, "iref_cp": 0.26, "xring.vb": 1.06,
            "xbias.xqa.t": 0.0, "p0": 1.6, "xload1.ck": 1.8, "pre_p": 1.6, "b3": 1.2, "xring.g3": 1.06,
            "xring.s2b": 0.0, "xring.xl4.nb": 1.8}
    idle = {"xcp.dn_y": 0.59, "ref": 0.0, "phase_ok": 0.0, "xbias.gp": 0.9, "vmid": 0.6, "iref_cp": 0.78,
            "vctrl": 0.6, "trim0": 1.2, "xcp.bit3": 1.2, "xcp.dec12": 0.0, "xcp.pump_on": 1.2, "xcp.d5": 0.36}
    guess = loop.core_guess(ring, idle)
    assert guess == {"xcore.xbias.gp": 0.96, "xcore.xring.vb": 1.06, "ref": 0.0,
                     "phase_ok": 0.0, "xcore.vmid": 0.6, "xcore.iref_cp": 0.78}


def test_core_guess_of_a_flat_ring():
    ring = {"xring.vb": 1.06, "xring.x0_em": 0.72, "xring.x0_xq1.t": 0.0, "xring.xl4_nb": 1.8, "xring.g3": 1.06,
            "xring.net_n112_74": 0.4}
    assert loop.core_guess(ring, {}) == {"xcore.xring.vb": 1.06, "xcore.xring.x0_em": 0.72,
                                         "xcore.xring.net_n112_74": 0.4}


def test_one_edge_after_the_writes():
    edges = loop.config_edges()
    assert edges[:-1] == loop.CONFIG_EDGES
    assert edges[-1] == pytest.approx(loop.CONFIG_EDGES[-1] + loop.LAST_EDGE_GAP)


def test_holds_release_before_the_step_edge():
    # The holds let go at the later of 1 ns after the divider edge that clears the extra edge and the
    # band settling time, and the step comes at the next divider edge, a period after the clearing one
    earliest = loop.CONFIG_EDGES[-1] + loop.BAND_SETTLE
    extra = loop.config_edges()[-1]
    period = 1 / loop.REFERENCE
    for clear in extra + np.linspace(0.1, 1.0, 10) * period:
        release = max(clear + loop.HOLD_RELEASE, earliest)
        print(f"clearing edge {clear * 1e9:.1f} ns, release {release * 1e9:.1f} ns, step edge {(clear + period) * 1e9:.1f} ns")
        assert release < clear + period

    # A band bit of the reset band falls about 8.5 ns after the band write at slow
    assert earliest - loop.CONFIG_EDGES[2] > 8.5e-9


def test_register_writes_follow_the_logic_guide():
    # BAND, TRIM and CTRL with manual set and N = 24, one a cycle from the third edge
    writes = loop.config_writes(24, 7, 13)
    assert writes == [(1, 7), (2, 13), (0, 0x24)]
    lines = loop.register_sources(writes, loop.CONFIG_EDGES, level="1.2").splitlines()
    sources = {line.split()[1]: line for line in lines}
    assert sources["reg_we"] == "Vwe reg_we 0 pwl(0.0000n 0 2.5000n 0 2.5500n 1.2 5.5000n 1.2 5.5500n 0)"
    assert sources["reg_wdata2"].endswith("pwl(0.0000n 0 2.5000n 0 2.5500n 1.2 5.5000n 1.2 5.5500n 0)")
    assert sources["reg_wdata5"].endswith("pwl(0.0000n 0 4.5000n 0 4.5500n 1.2 5.5000n 1.2 5.5500n 0)")
    assert sources["reg_addr3"] == "Vaddr3 reg_addr3 0 0"
    with pytest.raises(MeasureError):
        loop.register_sources(writes, loop.CONFIG_EDGES[:4])


def test_lock_state_is_taken_before_the_last_edge():
    # dn_y rises 1 mV a nanosecond, so its value names the sample time
    time = np.arange(0, 100e-9, 10 * PS)
    wave = Wave(time, {"v(vctrl)": np.full_like(time, 0.6), "v(xcp.dn_y)": 0.2 + 1e6 * time})
    ref = np.array([70e-9, 80e-9, 90e-9])
    state = loop.lock_state(wave, ref, ("vctrl", "xcp.dn_y"))
    assert state["vctrl"] == pytest.approx(0.6)
    assert state["xcp.dn_y"] == pytest.approx(0.2 + 1e6 * (90e-9 - loop.FIRST_PULSE), abs=1e-6)


def test_lock_state_fails_on_a_missing_node_or_short_run():
    time = np.arange(0, 100e-9, 10 * PS)
    wave = Wave(time, {"v(vctrl)": np.full_like(time, 0.6)})
    with pytest.raises(MeasureError):
        loop.lock_state(wave, np.array([80e-9, 90e-9]), ("vctrl", "xcp.dn_y"))
    with pytest.raises(MeasureError):
        loop.lock_state(wave, np.array([5e-9]), ("vctrl",))


def test_each_run_logs_its_cpu(monkeypatch, tmp_path, capsys):
    def finished(command, cwd, capture_output, text):
        return SimpleNamespace(returncode=0, stdout="done\n", stderr="")

    monkeypatch.setattr(loop.subprocess, "run", finished)
    monkeypatch.setitem(loop.CPU, "model", 1.5)
    loop.ngspice(tmp_path, "probe", "* probe\n.end\n", "model")
    assert re.search(r"(?m)^lock: probe\.sp took \d+\.\d s of CPU$", capsys.readouterr().out)
    assert loop.CPU["model"] >= 1.5


def test_early_failures_step_the_shunt():
    configured = loop.config_edges()[-1]
    early = ("ngspice failed on transistors (doAnalyses: TRAN:  Timestep too small; time = 2.63467e-11, "
             "timestep = 1.25e-23: trouble with q.xsmira.xcore.xprescaler.xm1.xq_ckb.qnpn13g2)")
    late = early.replace("2.63467e-11", "4.51e-08")
    assert loop.early_failure(early, configured)
    assert not loop.early_failure(late, configured)
    assert loop.early_failure("ngspice failed on transistors (Error: op failed)", configured)
    assert not loop.early_failure("ngspice failed on transistors (exit 1)", configured)
