"""Tests of the programming table."""

import subprocess
import sys
from pathlib import Path

import pytest

from mastip import calibration
from tests.test_calibration import ladder, write_table

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "programming.py"


def test_settings_of_ratios():
    assert calibration.setting(10.08) == (10, 5243)
    assert calibration.setting(9.6) == (9, 39322)
    assert calibration.setting(12.0) == (12, 0)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--tables", str(folder)], capture_output=True, text=True)


def test_table_rows_from_synthetic_bands(tmp_path):
    for corner in ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89"):
        write_table(tmp_path / f"bands_{corner}.csv", ladder())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 + 8
    assert lines[7].startswith("| 504 | 10.08 | 10 | 0x147B (5243) | 1 |")
    assert lines[2].startswith("| 300 | 6 | 6 | 0x0000 (0) | 0 |")


def test_missing_table_fails(tmp_path):
    write_table(tmp_path / "bands_tt_27C_1v80.csv", ladder())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_garbled_table_fails(tmp_path):
    for corner in ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89"):
        write_table(tmp_path / f"bands_{corner}.csv", ladder(), header="band,f_lo,f_hi")
    assert run(tmp_path).returncode == 1
