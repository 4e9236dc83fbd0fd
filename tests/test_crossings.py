"""Crossing-corner table."""

import importlib.util
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("crossings_bench", ROOT / "bench" / "crossings.py")
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)

ROW = {"name": "range_high", "figure": "tuning.f_high_mhz", "min": 600, "unit": "MHz", "source": "specification"}
BAND = {"name": "damp_mismatch", "figure": "damp.damp_mismatch_pct", "min": -2, "max": 2}


def job(figures, exit_code=0):
    return {"bench": "tuning", "corner": "ss_m40C_1v71", "exit": exit_code, "figures": figures}


def write_log(folder, bench, corner, text):
    run = folder / f"{bench}_{corner}" / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_rows_take_single_run_rows_of_the_benches_and_the_damp_budget():
    names = [row["name"] for row in crossings.rows()]
    assert {"range_low", "range_high", "band_overlap", "divider_count", "pump_mismatch", "duty"} <= set(names)
    assert "pump_mismatch_mc" not in names and "duty_mc" not in names
    assert names[-1] == "damp_mismatch"


def test_figures_come_from_the_log_in_full(tmp_path):
    write_log(tmp_path, "tuning", "ss_m40C_1v71", "band 7 vctrl 1.20 V: f_out 530.9 MHz\nf_high_mhz = 530.9\n"
                                                   "count_error = 0\n")
    summary = "tuning ss_m40C_1v71: f_high_mhz=531, overlap_pct=76.23"
    figures = crossings.parse_figures(summary, "tuning", "ss_m40C_1v71", tmp_path)
    assert figures["f_high_mhz"] == [530.9]
    assert figures["overlap_pct"] == [76.23]
    assert figures["count_error"] == [0.0]


def test_met_and_missed():
    assert crossings.judge(ROW, job({"f_high_mhz": [645.9]})) == (645.9, "met")
    assert crossings.judge(ROW, job({"f_high_mhz": [530.9]})) == (530.9, "missed")


def test_worst_of_a_two_sided_budget_and_a_miss_on_either_side():
    assert crossings.judge(BAND, job({"damp_mismatch_pct": [-111.1]})) == (-111.1, "missed")
    assert crossings.judge(BAND, job({"damp_mismatch_pct": [2.5]})) == (2.5, "missed")
    assert crossings.judge(BAND, job({"damp_mismatch_pct": [1.5]}))[1] == "met"


def test_a_run_with_no_figure_or_a_failed_exit_is_never_met():
    assert crossings.judge(ROW, job({})) == (None, "no figure (exit 0)")
    assert crossings.judge(ROW, job({"f_high_mhz": [700.0]}, exit_code=1)) == (None, "no figure (exit 1)")
    value, status = crossings.judge(ROW, job({"f_high_mhz": [math.nan]}))
    assert status == "missed"


def test_limit_text():
    assert crossings.limit_text(ROW) == "≥ 600"
    assert crossings.limit_text(BAND) == "-2 to 2"
    assert crossings.limit_text({"max": 0}) == "≤ 0"
