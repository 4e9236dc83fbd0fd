"""Tests of the loop bench's verdicts"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mastip import decks, mash, spice
from mastip.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

F_REF = 50e6
CYCLES = 120


def integer_edges(errors, n_ratio=12, start=20e-9):
    """Reference, divider and clk_out edges with the divider `errors` behind each reference edge."""
    reference = start + np.arange(CYCLES) / F_REF
    divider = reference + np.broadcast_to(errors, reference.shape)
    output = np.arange(0.0, reference[-1] + 2 / F_REF, 1 / (n_ratio * F_REF)) + 0.1e-9
    return reference, divider, output


def fractional_edges(offset, skip_reset=True, start=20e-9):
    """Edges of an ideal fractional loop at N = 10.08: each divider interval is the presented
    ratio times the output period, and the first ratio is the register's reset value."""
    settings = loop.MODES["fractional"]
    n_ratio = loop.n_ratio_of("fractional")
    period = 1 / (n_ratio * F_REF)
    ratios = [mash.RESET_RATIO] + mash.mash_ratios(settings["n_int"], settings["frac"], True, True, CYCLES)
    reference = start + np.arange(CYCLES) / F_REF
    divider = np.empty(CYCLES)
    first = 1 if skip_reset else 0
    divider[first] = reference[first] + offset
    for k in range(first, CYCLES - 1):
        divider[k + 1] = divider[k] + ratios[k] * period
    if skip_reset:
        divider[0] = divider[1] - ratios[0] * period
    output = np.arange(0.0, reference[-1] + 2 / F_REF, period) + 0.1e-9
    return reference, divider, output, ratios[:CYCLES - 1]


# integer lock

@pytest.mark.parametrize("error, locked", [(0.4e-9, 1), (-0.4e-9, 1), (0.6e-9, 0), (-0.6e-9, 0)])
def test_integer_lock_window(error, locked):
    reference, divider, output = integer_edges(error)
    figures, _, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    assert figures["locked"] == locked
    assert figures["static_phase_error_ps"] == pytest.approx(abs(error) * 1e12, rel=1e-6)


def test_integer_lock_time_is_the_first_cycle_inside():
    errors = 2e-9 * 0.9 ** np.arange(CYCLES)
    reference, divider, output = integer_edges(errors)
    figures, _, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    first_inside = int(np.argmax(errors <= 0.5e-9))
    assert figures["locked"] == 1
    assert figures["lock_time_us"] == pytest.approx(reference[first_inside] * 1e6, rel=1e-9)
    assert figures["first_phase_error_ps"] == pytest.approx(2000, rel=1e-6)


def test_integer_wrong_frequency_is_not_locked():
    reference, divider, _ = integer_edges(0.1e-9)
    output = np.arange(0.0, reference[-1] + 2 / F_REF, 1 / (12.1 * F_REF))
    figures, _, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    assert figures["locked"] == 0


def test_drifting_run_gives_no_static_phase_error():
    reference, divider, output = integer_edges(0.1e-9 + 0.4e-12 * np.arange(CYCLES))
    figures, notes, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    assert "static_phase_error_ps" not in figures
    assert any("moved" in note for note in notes)


# fractional lock after the modulator's phase

def test_fractional_lock_after_subtracting_the_modulator():
    reference, divider, output, ratios = fractional_edges(0.2e-9)
    raw = divider - reference
    assert np.ptp(raw[1:]) > 2e-9
    figures, _, (_, residual, _, _) = loop.judge("fractional", reference, divider, output, ratios)
    assert figures["locked"] == 1
    assert residual[1:] == pytest.approx(0.2e-9, abs=1e-15)
    assert figures["static_phase_error_ps"] == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("offset", [4e-9, -4e-9, 0.6e-9])
def test_fractional_steady_offset_is_not_locked(offset):
    reference, divider, output, ratios = fractional_edges(offset)
    figures, _, _ = loop.judge("fractional", reference, divider, output, ratios)
    assert figures["locked"] == 0


def test_fractional_reset_interval_counts_against_lock():
    # Counting the reset ratio's short interval leaves a steady offset of 2.08 output periods
    reference, divider, output, ratios = fractional_edges(0.2e-9, skip_reset=False)
    figures, _, _ = loop.judge("fractional", reference, divider, output, ratios)
    assert figures["locked"] == 0


def test_fractional_garbled_ratios_fail():
    reference, divider, output, ratios = fractional_edges(0.2e-9)
    ratios = list(ratios)
    ratios[40] += 1
    with pytest.raises(MeasureError):
        loop.judge("fractional", reference, divider, output, ratios)


# two-run verdict

PUMP = {"up": 10e-6, "down": 10e-6}
C1 = 60e-12


def short_runs(scale=1.0, sign=1.0, miscounts=(0, 0)):
    """The two short runs of an ideal loop: phase errors that decay by 12 % a cycle from +-0.3 ns,
    and vctrl changes from the pump's charge, scaled."""
    errors = 0.3e-9 * 0.88 ** np.arange(10)
    runs = []
    for side, count in zip((1, -1), miscounts):
        charge = side * PUMP["up"] * np.sum(errors)
        runs.append((count, sign * scale * charge / C1, side * errors))
    return runs


def test_two_run_verdict_passes_an_ideal_pump():
    lead, lag = short_runs()
    figures, passed = loop.correction_verdict(lead, lag, PUMP, C1)
    assert passed
    assert figures["short_run_predicted_fc"] == pytest.approx(2 * 10e-6 * np.sum(0.3e-9 * 0.88 ** np.arange(10)) * 1e15)
    assert figures["short_run_charge_fc"] == pytest.approx(figures["short_run_predicted_fc"])


def test_two_run_verdict_fails_a_pump_at_half_current():
    lead, lag = short_runs(scale=0.5)
    assert not loop.correction_verdict(lead, lag, PUMP, C1)[1]


def test_two_run_verdict_fails_a_swapped_sign():
    lead, lag = short_runs(sign=-1)
    assert not loop.correction_verdict(lead, lag, PUMP, C1)[1]


def test_two_run_verdict_with_lead_and_lag_swapped_fails():
    lead, lag = short_runs()
    with pytest.raises(MeasureError):
        loop.correction_verdict(lag, lead, PUMP, C1)


def test_two_run_verdict_fails_a_miscount():
    lead, lag = short_runs(miscounts=(0, 1))
    figures, passed = loop.correction_verdict(lead, lag, PUMP, C1)
    assert not passed
    assert figures["short_run_miscounts"] == 1


# fitted behavioural models

def tuning_point(**changes):
    point = {"band": 3, "vctrl": 0.95, "pole": 0.94, "slope_hz_per_v": 300e6, "f_preset": 1.2e9,
             "initial_freq_error": 1e-4, "replica_a": 20e-6, "node_gain_hz_per_a": 2e13,
             "pole_conductance_s": 0.3e-3, "pole_capacitance_f": 19.8e-12}
    point.update(changes)
    return point


DELAYS = {"div2": 120e-12, "mmd": 250e-12}


def test_fitted_values_take_this_corners_pole_capacitance_and_delays():
    values = decks.fitted_values(tuning_point(), DELAYS, 1.71)
    assert values["vco_cp"] == 19.8e-12
    assert values["vco_f0_b3"] == pytest.approx(1.2e9 + 300e6 * (0.9 - 0.95))
    assert values["div2_tclk2q"] == pytest.approx(120e-12 - decks.DIV2_FIXED_DELAY)
    assert values["mmd_tclk2q"] == pytest.approx(250e-12 - decks.MMD_FIXED_DELAY)
    assert values["vco_vdd"] == 1.71


@pytest.mark.parametrize("name, value", [("pole_capacitance_f", None), ("node_gain_hz_per_a", -2e13),
                                         ("pole_conductance_s", float("nan")), ("slope_hz_per_v", 0.0)])
def test_fitted_values_garbled_point_fails(name, value):
    with pytest.raises(spice.SimulationError):
        decks.fitted_values(tuning_point(**{name: value}), DELAYS, 1.8)


def test_fitted_values_delay_below_the_fixed_part_fails():
    with pytest.raises(spice.SimulationError):
        decks.fitted_values(tuning_point(), {"div2": 20e-12, "mmd": 250e-12}, 1.8)


def test_every_fitted_name_is_in_the_models():
    texts = {cell: (ROOT / f"bench/behavioural/{cell}.sp").read_text() for cell in ("vco", "div2", "mmd")}
    values = decks.fitted_values(tuning_point(), DELAYS, 1.8)
    fitted = decks.apply_values(texts, values)
    assert "vco_cp=1.98e-11" in fitted["vco"]
    assert f"div2_tclk2q={values['div2_tclk2q']:.6g}" in fitted["div2"]


def test_unmatched_fitted_name_fails():
    texts = {"vco": "+ params: vco_cp=20p vco_gp=0.3m\n"}
    with pytest.raises(spice.SimulationError, match="vco_cpole"):
        decks.apply_values(texts, {"vco_cpole": 1e-12})
    with pytest.raises(spice.SimulationError, match="2 times"):
        decks.apply_values({"vco": texts["vco"], "copy": texts["vco"]}, {"vco_cp": 1e-12})
    assert decks.apply_values(texts, {"vco_cp": 1e-12})["vco"] == "+ params: vco_cp=1e-12 vco_gp=0.3m\n"


# tuning point

def synthetic_oscillator(centres, gain=2e13, conductance=0.3e-3):
    """measure_points on an oscillator whose bands centre on `centres` at 0.9 V, tune 40 % a volt
    and rise by `gain` for the current drawn from the pole node."""
    calls = []

    def measure_points(setup, name, points, quick=False, f_max=None):
        calls.append(name)
        found = []
        for band, vctrl, *probe in points:
            drawn = probe[0] if probe else 0.0
            found.append({"f": centres[band] * (1 + 0.4 * (vctrl - 0.9)) + gain * drawn,
                          "pole": 0.9 - drawn / conductance, "irep": 20e-6, "cpole": 18e-12,
                          "bias_filter": {"xvco.nbias_filtered": 0.61, "xvco.nbias_mid": 0.62}})
        return found
    return measure_points, calls


CENTRES = [800e6 * 1.1 ** band for band in range(8)]


@pytest.mark.parametrize("target, band", [(1.2e9, 4), (1.1e9, 3), (0.8e9, 0), (1.55e9, 7)])
def test_tuning_point_known_answer(monkeypatch, target, band):
    fake, _ = synthetic_oscillator(CENTRES)
    monkeypatch.setattr(decks, "measure_points", fake)
    point = decks.tuning_point(None, target)
    assert point["band"] == band
    assert point["f_preset"] == pytest.approx(target, rel=1e-9)
    assert point["vctrl"] == pytest.approx(0.9 + (target / CENTRES[band] - 1) / 0.4, rel=1e-9)
    assert point["node_gain_hz_per_a"] == pytest.approx(2e13, rel=1e-6)
    assert point["pole_conductance_s"] == pytest.approx(0.3e-3, rel=1e-6)
    assert point["pole_capacitance_f"] == 18e-12


def test_tuning_point_out_of_range_fails(monkeypatch):
    fake, _ = synthetic_oscillator(CENTRES)
    monkeypatch.setattr(decks, "measure_points", fake)
    with pytest.raises(spice.SimulationError, match="needs vctrl"):
        decks.tuning_point(None, 2.5e9)
