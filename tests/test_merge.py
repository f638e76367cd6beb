# Finger merge tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "merge_extracted.spice").read_text()
SCHEMATIC = (CASES / "merge_schematic.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line[:1] in "XCR" and line[:1]:
            words = line.split()
            found[words[0]] = (words[1:], dict(word.split("=") for word in words if "=" in word))
    return found


@pytest.fixture(scope="module")
def merged():
    return merge.merge(EXTRACTED, SCHEMATIC)


def test_fingers_in_both_orientations_sum_to_the_schematic_device(merged):
    nets, sizes = devices(merged[0])["X0_xt"]
    assert nets[:5] == ["x0_tail", "vb", "vss", "vss", "sg13_hv_nmos"]
    assert sizes["w"] == "2u" and sizes["ng"] == "2" and sizes["l"] == "1u"
    assert sizes["ad"] == "0.4p" and sizes["as"] == "0.6p"
    assert sizes["pd"] == "4.8u" and sizes["ps"] == "6.8u"
    assert devices(merged[0])["Xxm"][1]["w"] == "3u"
    assert devices(merged[0])["Xxm"][1]["ng"] == "3"


def test_devices_take_their_schematic_paths(merged):
    names = set(devices(merged[0]))
    assert {"X0_xt", "X1_xt", "X0_xp", "X1_xp", "Xxm", "X0_xq", "X1_xq", "X0_xr", "X1_xr", "Xxc"} <= names
    assert devices(merged[0])["X1_xr"][0][:2] == ["a", "vdd"]
    assert devices(merged[0])["Xxc"][0][:3] == ["vb", "vss", "cap_cmim"]


def test_dummies_merge_under_a_plain_name_and_other_lines_stay(merged):
    found = devices(merged[0])
    assert found["X7"][1]["w"] == "2u" and found["X7"][1]["ng"] == "2"
    assert "X8" not in found
    assert found["X13"][0][:4] == ["vdd", "vdd", "vss", "rppd"]
    for line in ("Cw0 a b 1.5e-16", "Cw1 vb vss 2.25e-15", "Rfloat0 net_3_7 0 1e15", ".ends pair"):
        assert line in merged[0].splitlines()


def test_counts_before_and_after(merged):
    _, before, after = merged
    assert before["sg13_hv_nmos"] == 9 and after["sg13_hv_nmos"] == 4
    assert before["sg13_hv_pmos"] == after["sg13_hv_pmos"] == 2
    assert before["rppd"] == after["rppd"] == 3
    assert before["C"] == after["C"] == 2 and after["R"] == 1


def test_a_garbled_line_fails():
    garbled = EXTRACTED.replace("w=1u l=0.5u pre_layout=0\nX6", "w=1u l=0.5 u pre_layout=0\nX6")
    with pytest.raises(merge.NetlistError, match="cannot read"):
        merge.merge(garbled, SCHEMATIC)
    with pytest.raises(merge.NetlistError, match="no number"):
        merge.merge(EXTRACTED.replace("w=1u l=0.5u", "w=1x l=0.5u", 1), SCHEMATIC)
    with pytest.raises(merge.NetlistError, match="cannot read the line"):
        merge.merge(EXTRACTED.replace("Cw0 a b 1.5e-16", "Cw0 a b"), SCHEMATIC)


def test_a_missing_device_fails():
    missing = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X9 "))
    with pytest.raises(merge.NetlistError, match=r"no x0\.xp"):
        merge.merge(missing, SCHEMATIC)
    missing = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X14 "))
    with pytest.raises(merge.NetlistError, match="no Xxc"):
        merge.merge(missing, SCHEMATIC)


def test_a_missing_finger_fails_on_width():
    short = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X5 "))
    with pytest.raises(merge.NetlistError, match=r"xm is 2 um wide in the extraction and 3 um"):
        merge.merge(short, SCHEMATIC)


def test_the_script_prints_the_counts_and_writes_the_netlist(tmp_path):
    out = tmp_path / "pair.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), "--extracted",
                             str(CASES / "merge_extracted.spice"), "--schematic",
                             str(CASES / "merge_schematic.spice"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "merge: before: 2 C, 1 R, 1 cap_cmim, 2 npn13g2, 3 rppd, 9 sg13_hv_nmos, 2 sg13_hv_pmos" in result.stdout
    assert "merge: after: 2 C, 1 R, 1 cap_cmim, 2 npn13g2, 3 rppd, 4 sg13_hv_nmos, 2 sg13_hv_pmos" in result.stdout
    assert out.read_text().startswith("* pair, extracted by Magic, parallel fingers merged\n.subckt pair ")
