# Logic, cold start and logic bench tests

import importlib.util
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import coldstart

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LIBRARY = ROOT / "build" / "logic" / "smira_cosim.so"
PS = 1e-12


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load_bench("logic")
reset_bench = load_bench("reset")


# raw files written here

def write_raw(path, time, waves):
    names = list(waves)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:",
              "\t0\ttime\ttime"]
    header += [f"\t{k + 1}\tv({name})\tvoltage" for k, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([time] + [waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def square(time, period, delay, level):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < 0.5, level, 0.0)


def loop_waves(lag=20 * PS, lock_at=10e-6, stop=12e-6, band=13, trim=7, ratio=22):
    time = np.arange(0.0, stop, 5 * PS)
    level = 1.2
    step = lambda at: np.where(time >= at, level, 0.0)  # noqa: E731
    waves = {
        "ref": square(time, 10e-9, 2.5e-9, level),
        "fb": square(time, 10e-9, 2.5e-9 + lag, level),
        "vctrl": np.full_like(time, 0.6),
        "lock": step(lock_at),
        "lol": np.zeros_like(time),
        "cal_fail": np.zeros_like(time),
        "band": np.full_like(time, float(band)),
        "trim": np.full_like(time, float(trim)),
        "ratio": np.full_like(time, float(ratio)),
        "en": step(5e-6),
        "cal": level - step(5e-6),
        "freq": np.full_like(time, 2.2),
    }
    return time, waves


VALUES = {"vdd_cmos": 1.2, "stop": 12e-6}


# cold start measurement

def test_measure_known_answer(tmp_path):
    time, waves = loop_waves(lag=20 * PS)
    write_raw(tmp_path / "a.raw", time, waves)
    result = coldstart.measure(tmp_path / "a.raw", VALUES)
    assert result["band"] == 13 and result["trim"] == 7 and result["ndiv"] == 22
    assert result["lock_time_us"] == pytest.approx(10 - 0.02, abs=1e-4)
    assert result["phase_error_ps"] == pytest.approx(20, abs=0.5)
    assert (result["cal_fail"], result["lock"], result["lol"]) == (0, 1, 0)


def test_measure_sign_of_phase_error(tmp_path):
    time, waves = loop_waves(lag=-35 * PS)
    write_raw(tmp_path / "a.raw", time, waves)
    assert coldstart.measure(tmp_path / "a.raw", VALUES)["phase_error_ps"] == pytest.approx(-35, abs=0.5)


def test_measure_no_lock(tmp_path):
    time, waves = loop_waves(lock_at=1.0)
    write_raw(tmp_path / "a.raw", time, waves)
    result = coldstart.measure(tmp_path / "a.raw", VALUES)
    assert result["lock_time_us"] is None and result["lock"] == 0


def test_measure_truncated_run(tmp_path):
    time, waves = loop_waves(stop=6e-6)
    write_raw(tmp_path / "a.raw", time, waves)
    with pytest.raises(coldstart.ColdStartError, match="ended"):
        coldstart.measure(tmp_path / "a.raw", VALUES)


def test_measure_run_ended_after_lock(tmp_path):
    values = {"vdd_cmos": 1.2, "stop": 22e-6, "hold": 1e-6}
    time, waves = loop_waves(lock_at=10e-6, stop=11.1e-6)
    write_raw(tmp_path / "a.raw", time, waves)
    assert coldstart.measure(tmp_path / "a.raw", values)["lock_time_us"] == pytest.approx(9.98, abs=1e-4)
    time, waves = loop_waves(lock_at=10e-6, stop=10.5e-6)
    write_raw(tmp_path / "b.raw", time, waves)
    with pytest.raises(coldstart.ColdStartError, match="ended"):
        coldstart.measure(tmp_path / "b.raw", values)


def test_measure_code_between_levels(tmp_path):
    time, waves = loop_waves()
    waves["band"] = np.full_like(time, 12.5)
    write_raw(tmp_path / "a.raw", time, waves)
    with pytest.raises(coldstart.ColdStartError, match="between codes"):
        coldstart.measure(tmp_path / "a.raw", VALUES)


def test_measure_missing_vector(tmp_path):
    time, waves = loop_waves()
    del waves["lock"]
    write_raw(tmp_path / "a.raw", time, waves)
    with pytest.raises((MeasureError, KeyError)):
        coldstart.measure(tmp_path / "a.raw", VALUES)


def test_measure_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        coldstart.measure(tmp_path / "absent.raw", VALUES)


# cold start deck

def ring_params():
    bands = [[[0.3, 3.0e9 / 1.025 ** k - 1e8], [0.9, 3.0e9 / 1.025 ** k + 1e8]] for k in range(32)]
    return {"ndiv": 22, "vdd_cmos": 1.2, "vmid": 0.6, "bands": bands,
            "icp": [15e-6 * 1.097 ** k for k in range(21)], "r1": 10e3, "c1": 59e-12,
            "c2": 2.5e-12, "reset_width": 100e-12, "offset": 0.0}


def test_stimulus_bit_order():
    lines = coldstart.stimulus(22, [(40, 1, 0x05)]).splitlines()
    # rst_n, reg_we, reg_addr[3:0], reg_wdata[7:0], most significant bit first
    assert lines[1].split()[1:] == ["0s"] + ["0s"] * 13
    assert lines[3].split()[1:] == ["1s", "1s"] + ["0s"] * 4 + ["0s"] * 6 + ["1s", "0s"]
    assert lines[5].split()[1:] == ["1s", "1s", "0s", "0s", "0s", "1s"] + ["0s"] * 5 + ["1s", "0s", "1s"]


def test_stimulus_write_time():
    lines = coldstart.stimulus(24, []).splitlines()
    when = float(lines[3].split()[0])
    assert when == pytest.approx(coldstart.RELEASE + coldstart.FIRST_EDGE + 2.5e-8)


def test_stimulus_rejects_overlap():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.stimulus(22, [(2, 1, 3)])


def test_deck_tables(tmp_path):
    coldstart.write_deck(ring_params(), tmp_path)
    deck = (tmp_path / "coldstart.sp").read_text()
    assert deck.count("abs(v(band) -") == 32 and deck.count("abs(v(trim) -") == 21
    assert "pwl(v(vctrl), -9.7, 2.9, 0.3, 2.9, 0.9, 3.1, 10.9, 3.1)" in deck
    assert "%(" not in deck


def test_deck_rejects_missing_parameter(tmp_path):
    params = ring_params()
    del params["c1"]
    with pytest.raises(coldstart.ColdStartError, match="c1"):
        coldstart.write_deck(params, tmp_path)


def test_deck_rejects_short_band_table(tmp_path):
    params = ring_params()
    params["bands"] = params["bands"][:31]
    with pytest.raises(coldstart.ColdStartError, match="32"):
        coldstart.write_deck(params, tmp_path)


def test_deck_rejects_garbled_band(tmp_path):
    params = ring_params()
    params["bands"][4] = [[0.9, 2e9], [0.3, 2.1e9]]
    with pytest.raises(coldstart.ColdStartError, match="band 4"):
        coldstart.write_deck(params, tmp_path)


def test_deck_rejects_bad_pump(tmp_path):
    params = ring_params()
    params["icp"][3] = -1e-6
    with pytest.raises(coldstart.ColdStartError, match="trim 3"):
        coldstart.write_deck(params, tmp_path)


# logic bench functions

def test_ideal_trim_known_answer():
    # 1330 uA MHz/V x 22 / 800 MHz/V = 36.6 uA, which is 15 uA x 1.097^9.63
    assert logic_bench.ideal_trim(800e6, 22) == pytest.approx(9.63, abs=0.01)
    assert logic_bench.ideal_trim(400e6, 22) == pytest.approx(9.63 + np.log(2) / np.log(1.097), abs=0.01)


def test_acceptable_bands_either_order():
    # one count at N = 22 is 0.57%, so a neighbour 0.23% further off is kept
    figures = [(2.30e9, 4e8), (2.205e9, 4e8), (2.19e9, 4e8)]
    figures += [(1e9, 4e8)] * 29
    assert logic_bench.acceptable_bands(figures, 22) == {1, 2}
    figures[1], figures[2] = (2.21e9, 4e8), (2.195e9, 4e8)
    assert logic_bench.acceptable_bands(figures, 22) == {1, 2}
    figures[1] = (2.25e9, 4e8)
    assert logic_bench.acceptable_bands(figures, 22) == {2}
    figures[1] = (2.22e9, 4e8)
    assert logic_bench.acceptable_bands(figures, 22) == {2}


def test_band_figures_known_answer():
    ring = {"vmid": 0.6, "bands": [[[0.2, 2.0e9], [1.0, 2.4e9]]] * 32}
    freq, gain = logic_bench.band_figures(ring)[0]
    assert freq == pytest.approx(2.2e9) and gain == pytest.approx(0.5e9)


def test_reset_bench_needs_iverilog(monkeypatch):
    monkeypatch.setattr(reset_bench.shutil, "which", lambda tool: None)
    assert reset_bench.main() != 0


def test_logic_bench_needs_iverilog(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    with pytest.raises(RuntimeError, match="missing"):
        logic_bench.run_testbench(tmp_path)


def test_logic_bench_skips_loop_after_testbench_failure(monkeypatch, tmp_path, capsys):
    failed = logic_bench.Case("sequence")
    failed.detail = "planted"

    def refuse(folder):
        raise AssertionError("closed-loop cases ran after a testbench failure")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "run_testbench", lambda folder: [failed])
    monkeypatch.setattr(logic_bench, "run_closed_loop", refuse)
    assert logic_bench.main() == 0
    output = capsys.readouterr().out
    planned = len(logic_bench.closed_loop_cases())
    assert re.search(rf"^failures = {planned + 1}$", output, re.M)
    skipped = re.findall(r"^case \S+: FAIL \(not run, because the testbench failed\)$", output, re.M)
    assert len(skipped) == planned
    assert re.search(r"^logic: \d+ s of CPU$", output, re.M)


# controls straight from flip-flops after synthesis

CONTROLS = ["band", "trim", "en", "force_en", "force_sel", "precharge", "cal", "gate", "s"]


def test_controls_leave_flip_flops(tmp_path):
    assert shutil.which("yosys"), "yosys is missing"
    netlist = tmp_path / "logic.json"
    script = (f"read_slang {ROOT / 'logic' / 'smira_logic.sv'}; synth -top smira_logic -flatten; "
              f"write_json {netlist}")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and netlist.is_file(), (run.stdout + run.stderr)[-3000:]
    module = json.loads(netlist.read_text())["modules"]["smira_logic"]

    # Map every net bit to the cell output that drives it
    drivers = {}
    for cell in module["cells"].values():
        for port, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][port]:
                    drivers[bit] = (cell["type"], port)
    for name in CONTROLS:
        for index, bit in enumerate(module["ports"][name]["bits"]):
            kind, port = drivers.get(bit, (f"constant {bit}", ""))
            assert kind.startswith("$_DFF") and port == "Q", f"{name}[{index}] comes from {kind} {port}"


# top level with stand-in blocks, through the real d_cosim library

STUB_NAMES = ["refbuf", "pfd", "cp", "lpf", "vtoi", "bias", "ring", "cmlbuf", "prescaler", "counter"]


def stubs():
    """Every block as resistors from each port to its last, the ground port."""
    lines = [".subckt cap_cmim a b w=1u l=1u", "c1 a b 1f", ".ends",
             ".subckt rppd a b sub w=1u l=1u", "r1 a b 1k", ".ends"]
    for name in STUB_NAMES:
        text = (CIRCUITS / f"{name}.spice").read_text()
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text)
        ports = match.group(1).replace("\n+", " ").split()
        ports = [port for port in ports if "=" not in port]
        lines.append(f".subckt {name} {' '.join(ports)}")
        for k, port in enumerate(ports[:-1]):
            # the reference passes through, phase_ok is held high, the rest is pulled to ground
            if name == "refbuf" and k == 0:
                lines.append(f"r{k} {port} {ports[1]} 1k")
            elif port == "phase_ok":
                lines.append(f"r{k} {port} {ports[-2]} 1k")
            else:
                lines.append(f"r{k} {port} {ports[-1]} 1meg")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def pins():
    text = (CIRCUITS / "smira.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+smira\s+(.*?)(?=^[^+])", text)
    return match.group(1).replace("\n+", " ").split()


def test_top_level_port_order():
    expected = (["ref_in", "rst_n", "reg_we"] + [f"reg_addr{k}" for k in range(4)]
                + [f"reg_wdata{k}" for k in range(8)] + [f"reg_rdata{k}" for k in range(8)]
                + ["p0", "p90", "p180", "p270", "lock", "lol", "cal_fail"]
                + [f"band{k}" for k in range(5)] + [f"cp_trim{k}" for k in range(5)]
                + ["vdd", "vdd_cmos", "vss"])
    assert pins() == expected


def test_top_level_bit_order(tmp_path):
    assert LIBRARY.is_file(), "build/logic/smira_cosim.so is missing, run make logic"
    assert (ROOT / "build" / "logic" / "smira_logic.inc").is_file()
    ports = pins()
    half = 5e-9
    cycle = 10e-9

    def pwl(edges):
        points = " ".join(f"{t:.4g} {v}" for t, v in edges)
        return f"pwl({points})"

    # reset held for 3 cycles, then BAND = 5 and CTRL = manual written from the 5th edge
    writes = [(5, 1, 0x05), (7, 0, 0x20)]
    sources = {"ref_in": "pulse(0 1.2 2n 50p 50p 4.95n 10n)",
               "rst_n": pwl([(0, 0), (32e-9, 0), (32.05e-9, 1.2)]),
               "vdd": "1.8", "vdd_cmos": "1.2"}
    we = [(0, 0)]
    bits = {name: [(0, 0)] for name in [f"reg_addr{k}" for k in range(4)] + [f"reg_wdata{k}" for k in range(8)]}
    for edge, address, data in writes:
        start = 2e-9 + edge * cycle + half
        we += [(start, 0), (start + 50e-12, 1.2), (start + cycle, 1.2), (start + cycle + 50e-12, 0)]
        for k in range(4):
            level = 1.2 * (address >> k & 1)
            bits[f"reg_addr{k}"] += [(start, bits[f"reg_addr{k}"][-1][1]), (start + 50e-12, level)]
        for k in range(8):
            level = 1.2 * (data >> k & 1)
            bits[f"reg_wdata{k}"] += [(start, bits[f"reg_wdata{k}"][-1][1]), (start + 50e-12, level)]
    # read address 1 after the writes
    read_at = 2e-9 + 10 * cycle + half
    for k in range(4):
        bits[f"reg_addr{k}"] += [(read_at, bits[f"reg_addr{k}"][-1][1]), (read_at + 50e-12, 1.2 * (k == 0))]
    sources["reg_we"] = pwl(we)
    sources.update({name: pwl(edges) for name, edges in bits.items()})

    deck = ["Smira top level bit order", ".param vdd_cmos=1.2",
            f".include {CIRCUITS / 'smira.spice'}", stubs()]
    for name, value in sources.items():
        deck.append(f"v{name} {name} 0 {value}")
    deck.append("xsmira " + " ".join(ports[:-1]) + " 0 smira")
    probes = [f"reg_rdata{k}" for k in range(8)] + [f"band{k}" for k in range(5)] + [f"cp_trim{k}" for k in range(5)]
    deck += [".tran 50p 130n", ".control", "set num_threads=1", "run"]
    deck += [f"meas tran in_reset_{name} find v({name}) at=25n" for name in probes]
    deck += [f"meas tran written_{name} find v({name}) at=125n" for name in probes]
    deck += ["quit", ".endc", ".end"]
    (tmp_path / "order.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "order.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}

    def word(prefix, name, width):
        return sum((values[f"{prefix}_{name}{k}"] > 0.6) << k for k in range(width))

    # in reset: BAND at address 0 reads CTRL = 0, band pins 16, trim pins 10
    assert word("in_reset", "band", 5) == 16
    assert word("in_reset", "cp_trim", 5) == 10
    assert word("in_reset", "reg_rdata", 8) == 0x00
    # after the writes: manual mode puts BAND = 5 on the pins, and address 1 reads it back
    assert word("written", "band", 5) == 5
    assert word("written", "reg_rdata", 8) == 0x05
