# Margin table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import margins  # noqa: E402


def test_margin_to_the_nearer_limit():
    both = {"name": "bandwidth", "min": 1.4, "max": 2.6}
    assert margins.margin(both, 2.36) == pytest.approx(0.24)
    assert margins.margin(both, 1.5) == pytest.approx(0.1)
    assert margins.margin({"name": "lock", "max": 50}, 51.0) == pytest.approx(-1.0)
    assert margins.relative({"name": "lock", "max": 50}, 40.0) == pytest.approx(0.2)
    assert margins.relative({"name": "lock_count", "max": 0}, 0) is None


def test_a_value_that_is_no_number_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlock,tt ndiv=20,,ps,schematic\n")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "margins.py"), str(values), "--run", "test",
                           "--out", str(tmp_path / "margins.md")], capture_output=True, text=True)
    assert done.returncode != 0 and "no number" in done.stderr
