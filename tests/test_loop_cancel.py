"""Tests of the in-loop cancellation bench's figures on synthetic runs"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mastip import mash, measure
from mastip.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_cancel_bench", ROOT / "bench" / "loop_cancel.py")
loop_cancel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_cancel)

VDD = 1.8
F_REF = 50e6
I_D = 12e-6
STEP = 5e-12
DELAY = 0.4e-9


def square(t, start, period):
    return np.where(((t - start) / period) % 1.0 < 0.5, VDD, 0.0) * (t >= start)


def synthetic_run(gain=1.0, lag=0, cycles=11, skip=20, delay=DELAY):
    """A run's table: clk_fb at N = 10.08, div_out edges after each presented ratio, the code
    presented before each edge, and a cancel current that puts gain * c * I_d / 16 into the pole
    node for one clk_fb period from `delay` after the div_out rise, c being the code `lag` edges
    away from the edge's own."""
    pairs = mash.mash_ratios(10, 5243, dither_en=True, cycles=cycles + skip + 2, codes=True)[skip:]
    ratios = [ratio for ratio, _ in pairs]
    codes = [code for _, code in pairs]
    period = 1 / (10.08 * F_REF)
    start = 20e-9 + 0.3 * STEP
    edges = start + np.concatenate([[0.0], np.cumsum(ratios[:cycles])]) * period
    t = np.arange(0, edges[-1] + 5e-9, STEP)
    table = measure.Table({"time": t}, "synthetic")
    clock = square(t, start - period / 2, period) + (t < start - period / 2) * 0.0
    table["v(xcore.clk_fb)"] = clock
    table["v(clk_out)"] = clock
    table["v(ref_in)"] = square(t, start, 1 / F_REF)
    divider = np.zeros_like(t)
    for edge in edges:
        divider[(t >= edge) & (t < edge + 2 * period)] = VDD
    table["v(div_out)"] = divider

    # Present ratio and code k before edge k, changing 1 ns after each edge
    presented = np.searchsorted(edges + 1e-9, t, side="right")
    presented = np.clip(presented, 0, len(ratios) - 1)
    ratio_now = np.array(ratios)[presented]
    words = np.array([mash.code_bits(code) for code in codes])[presented]
    for bit in range(4):
        table[f"v(ratio{bit})"] = ((ratio_now >> bit) & 1) * VDD
    for bit in range(5):
        table[f"v(cancel{bit})"] = ((words >> bit) & 1) * VDD

    # Inject each edge's charge through the probe, positive into the pole node
    current = np.zeros_like(t)
    for k, edge in enumerate(edges):
        source = k + lag
        if 0 <= source < len(codes):
            window = (t >= edge + delay) & (t < edge + delay + period)
            current[window] += gain * codes[source] * I_D / 16
    table["i(v.xcore.vcancel)"] = current
    table["i(v.xcore.vdamp)"] = np.zeros_like(t)
    return table, period


def test_working_cell_reads_gain_one_and_its_centroid():
    table, period = synthetic_run()
    figures, _ = loop_cancel.cancel_figures(table, VDD, I_D)
    assert figures["cancel_gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["cancel_sign"] == 1
    assert abs(figures["cancel_lag_m1_rel"]) < 0.01 and abs(figures["cancel_lag_p1_rel"]) < 0.01
    assert figures["centroid_ns"] == pytest.approx((DELAY + period / 2) * 1e9, abs=0.02)
    assert figures["tout_ns"] == pytest.approx(period * 1e9, rel=1e-3)


def test_gain_error_read():
    table, _ = synthetic_run(gain=0.85)
    figures, _ = loop_cancel.cancel_figures(table, VDD, I_D)
    assert figures["cancel_gain"] == pytest.approx(0.85, abs=0.01)
    # The same charge against twice the DAC current reads half the gain
    figures, _ = loop_cancel.cancel_figures(table, VDD, 2 * I_D)
    assert figures["cancel_gain"] == pytest.approx(0.425, abs=0.01)


def test_reversed_cell_reads_sign_minus_one_and_no_centroid():
    table, _ = synthetic_run(gain=-1.0)
    figures, notes = loop_cancel.cancel_figures(table, VDD, I_D)
    assert figures["cancel_gain"] == pytest.approx(-1.0, abs=0.01)
    assert figures["cancel_sign"] == -1
    assert "centroid_ns" not in figures
    assert any("no centroid" in note for note in notes)


def test_dead_cell_prints_failing_figures_without_a_crash():
    table, _ = synthetic_run(gain=0.0)
    figures, notes = loop_cancel.cancel_figures(table, VDD, I_D)
    assert abs(figures["cancel_gain"]) < 0.01
    assert figures["cancel_sign"] == 0
    assert "centroid_ns" not in figures and "cancel_lag_m1_rel" not in figures


def test_code_one_edge_late_reads_at_lag_minus_one():
    # The cell spends at edge k the code presented at edge k - 1
    table, _ = synthetic_run(lag=-1)
    figures, _ = loop_cancel.cancel_figures(table, VDD, I_D)
    assert figures["cancel_weight_m1"] == pytest.approx(1.0, abs=0.02)
    assert abs(figures["cancel_gain"]) < 0.02


def test_late_centroid_read():
    table, period = synthetic_run(delay=2.0e-9)
    figures, _ = loop_cancel.cancel_figures(table, VDD, I_D)
    assert figures["centroid_ns"] == pytest.approx((2.0e-9 + period / 2) * 1e9, abs=0.02)


def test_missing_probe_fails():
    table, _ = synthetic_run()
    del table["i(v.xcore.vcancel)"]
    with pytest.raises(MeasureError, match="vcancel"):
        loop_cancel.cancel_figures(table, VDD, I_D)


def test_short_run_fails():
    table, _ = synthetic_run(cycles=6)
    with pytest.raises(MeasureError):
        loop_cancel.cancel_figures(table, VDD, I_D)


def test_steady_current_from_the_cal_step():
    t = np.linspace(0, 120e-9, 12001)
    current = np.where(t < loop_cancel.CAL_STEP, 3e-6, 3e-6 - I_D)
    assert loop_cancel.steady_current(t, current, loop_cancel.CAL_STEP) == pytest.approx(I_D, rel=1e-3)
    with pytest.raises(MeasureError):
        loop_cancel.steady_current(t, -current, loop_cancel.CAL_STEP)
    with pytest.raises(MeasureError):
        loop_cancel.steady_current(t[:5000], current[:5000], loop_cancel.CAL_STEP)


def test_burst_clocks_the_modulator_before_the_first_edge():
    from mastip import spice
    setup = spice.Setup(Path("/tmp"), Path("h"), Path("n"), "tt_27C_1v80", VDD, 27)
    point = {"band": 6, "vctrl": 0.86, "pole": 0.94}
    text = loop_cancel.CancelDeck(setup, "fractional", point).ratio_logic()
    assert "abridge_in [mash_clock reset_a one_a 0]" in text and "[div_out reset_a" not in text
    assert "max(v(div_out), v(burst))" in text
    wave = loop_cancel.burst_wave(VDD)
    levels = [float(value) for value in wave[4:-1].split()[1::2]]
    times = [float(value) for value in wave[4:-1].split()[0::2]]
    rises = sum(1 for low, high in zip(levels, levels[1:]) if low < VDD / 2 <= high)
    assert rises == loop_cancel.BURST_PULSES
    assert times[-1] < 5e-9 and times[1] > 1.02e-9


def test_cancel_deck_records_each_vector_once():
    names = loop_cancel.CancelDeck.RECORDED.split()
    assert len(names) == len(set(names))
    assert "i(v.xcore.vcancel)" in names
