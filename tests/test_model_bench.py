"""Model bench's cancel figures and settling lines."""

import importlib.util
import math
from pathlib import Path

import pytest

from mastip import blocks, calibration, model

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

TABLE = calibration.read_table(ROOT / "tests" / "cases" / "bands_tt_27C_1v80.csv")
PLAN = {"gain_300": 1.0, "gain_600": 1.0, "centroid_300_ns": 1e9 / 600e6 + 0.3, "centroid_600_ns": 1e9 / 1200e6 + 0.3}


def synthetic_corner(cancel=None):
    """The recorded typical bands with round gains: K_cco 1e12 Hz/A, a 3.2 MHz pole, 1 mA replica."""
    holds = {}
    for row in TABLE:
        for vctrl, key in ((0.7, "f_lo_hz"), (1.1, "f_hi_hz")):
            holds[(row["band"], vctrl)] = {"f_vco": 2 * row[key], "k_cco": 1e12, "pole_conductance": 5e-3,
                                           "pole_capacitance": 250e-12, "replica": 1e-3}
    return model_bench.Corner(TABLE, holds, 20e-6, 106e-12, 0.0165, cancel)


def test_cancel_figures_follow_the_output_period():
    for f_out in (300e6, 360e6, 504e6, 600e6):
        gain, centroid = model_bench.cancel_at(PLAN, f_out)
        assert gain == pytest.approx(1.0)
        assert centroid == pytest.approx(1 / f_out / 2 + 0.3e-9, rel=1e-12)
    uneven = {"gain_300": 0.9, "gain_600": 1.1, "centroid_300_ns": 2.2, "centroid_600_ns": 1.3}
    gain, centroid = model_bench.cancel_at(uneven, 400e6)
    share = (1 / 400e6 - 1 / 300e6) / (1 / 600e6 - 1 / 300e6)
    assert share == pytest.approx(0.5)
    assert gain == pytest.approx(1.0)
    assert centroid == pytest.approx(1.75e-9)


def test_missing_cancel_deck_fails_plainly(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "CANCEL_DECK", tmp_path / "bench" / "decks" / "cancel.sp")
    monkeypatch.setattr(model_bench.spice, "ROOT", tmp_path)
    with pytest.raises(blocks.BlockError, match="cancel.sp is missing"):
        model_bench.cancel_figures(None)


def test_cancel_deck_takes_the_bench_preamble(tmp_path):
    setup = model_bench.spice.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt_27C_1v80",
                                    1.8, 27)
    text = "mastip cancel bench\n.lib /somewhere/sky130.lib.spice tt\n.include cells.spice\nxcancel a b cancel\n" \
           ".control\nset num_threads=1\n.endc\n.end\n"
    deck = model_bench.cancel_deck_text(setup, text)
    assert deck.splitlines()[0] == "mastip cancel bench"
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert "/somewhere" not in deck and "\n.include cells.spice" not in deck
    assert "xcancel a b cancel" in deck and deck.rstrip().endswith(".end")


def test_corner_applies_the_cancellation_in_fractional_settings_only():
    corner = synthetic_corner(PLAN)
    band, code = corner.choose(10, 5243)
    _, loop = corner.loop(10, 5243, band, code)
    assert loop.cancel_gain == pytest.approx(1.0)
    assert loop.cancel_centroid == pytest.approx(1 / loop.f_out / 2 + 0.3e-9)
    band, code = corner.choose(10, 0)
    _, integer = corner.loop(10, 0, band, code)
    assert integer.cancel_gain == 0
    _, plain = synthetic_corner().loop(10, 5243, *synthetic_corner().choose(10, 5243))
    assert plain.cancel_gain == 0


def test_late_exit_prints_not_settled():
    figures = {"settle_us": math.inf, "late_seeds": 37, "seeds": 100, "ripple_peak_pct": 0.13,
               "ripple_rms_pct": 0.04, "transient_settle_us": 2.2}
    lines = model_bench.settling_lines(figures, "_off", 9e-6)
    print("\n".join(lines))
    assert lines[0].startswith("settle_us_off not printed: not settled, 37 of 100 seeds")
    assert "9 us run" in lines[0]
    assert not any(line.startswith("settle_us_off =") for line in lines)
    assert "ripple_peak_pct_off = 0.13" in lines


@pytest.mark.parametrize("t_stop", [6e-6, 9e-6, 12e-6])
def test_rippling_loop_prints_not_settled_at_any_length(t_stop):
    corner = synthetic_corner()
    band, code = corner.choose(10, 5243)
    _, loop = corner.loop(10, 5243, band, code)
    rippling = model.Loop(**{**loop.__dict__, "i_d": loop.i_d * 1.4, "f_pole": 4.5e6})
    lines = model_bench.settling_lines(model.settling(rippling, seeds=10, t_stop=t_stop), "", t_stop)
    print("\n".join(lines))
    assert "not settled" in lines[0]
    assert not any(line.startswith("settle_us =") for line in lines)
