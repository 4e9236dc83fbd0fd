"""Tests of the static phase error by charge balance and of the integral path"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mastip import decks, measure, spice
from mastip.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

PERIOD = 20e-9
CURRENT = 20e-6
C1 = 100e-12
VDD = 1.8
RESET_DELAY = 250e-12
EDGE = 1e-15


def pump_pulses(reference, divider, skew, up=CURRENT, down=CURRENT):
    """(start, stop, current) of every UP and DN pulse of a detector whose UP path is `skew` late,
    so that the pump's net charge vanishes at a phase error of `skew`."""
    pulses = []
    for ref, div in zip(reference, divider):
        reset = max(ref + skew, div) + RESET_DELAY
        pulses += [(ref + skew, reset, up), (div, reset, -down)]
    return pulses


def waveform(time, pulses):
    """The sum of rectangular pulses with EDGE-long ramps, on the given time points."""
    current = np.zeros_like(time)
    for start, stop, level in pulses:
        current += level * (np.clip((time - start) / EDGE, 0, 1) - np.clip((time - stop) / EDGE, 0, 1))
    return current


def time_grid(start, stop, pulses, step=100e-12):
    """A uniform grid with points at every pulse's ramps."""
    ramps = [edge + delta for start_, stop_, _ in pulses for edge in (start_, stop_) for delta in (0, EDGE)]
    return np.unique(np.concatenate([np.arange(start, stop + step / 2, step), ramps]))


def sampled_loop(offset, shift, drift, cycles=6, skew=-38e-12, gain_per_volt=0.5, proportional=0.13, pump=True):
    """Reference and divider edges, time and C1 current of a sampled loop that starts `shift` from
    its settled offset and whose free-running frequency drifts by `drift` (relative) over the run.
    Each cycle's charge moves vctrl, and a proportional path corrects a share of the error."""
    reference = 30e-9 + PERIOD * np.arange(cycles)
    errors = np.empty(cycles)
    errors[0] = offset + shift
    vctrl = 0.0
    for k in range(cycles - 1):
        charge = CURRENT * (errors[k] - skew) if pump else 0.0
        vctrl += charge / C1
        frequency_error = drift * (k + 1) / cycles + gain_per_volt * vctrl
        errors[k + 1] = errors[k] - PERIOD * frequency_error - proportional * (errors[k] - skew)
    divider = reference + errors
    pulses = pump_pulses(reference, divider, skew) if pump else []
    time = time_grid(0.0, reference[-1] + PERIOD, pulses)
    return reference, divider, time, waveform(time, pulses)


def balance_cycles(reference, divider, time, current, dropped=2):
    """Phase errors and C1 charges of the kept cycles, as the loop bench takes them."""
    stamps, errors = measure.phase_errors(reference, divider, PERIOD)
    kept = np.isin(stamps, reference[dropped:])
    return errors[kept], measure.period_charges(time, current, stamps[kept], PERIOD)


def three_runs(offset, drift, **options):
    parts = [balance_cycles(*sampled_loop(offset, shift, drift, **options)) for shift in (-100e-12, 0, 100e-12)]
    return np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts])


# cycle charges

def test_period_charges_of_a_pulse():
    pulses = [(10e-9, 10.2e-9, 20e-6), (29e-9, 29.1e-9, -10e-6)]
    time = time_grid(0, 60e-9, pulses)
    charges = measure.period_charges(time, waveform(time, pulses), [10e-9, 30e-9, 50e-9], PERIOD)
    assert charges == pytest.approx([4e-15, -1e-15, 0.0], abs=1e-21)


def test_period_charges_outside_the_record_fail():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        measure.period_charges(time, np.zeros_like(time), [5e-9], PERIOD)
    with pytest.raises(MeasureError):
        measure.period_charges(time, np.zeros_like(time), [35e-9], PERIOD)


@pytest.mark.parametrize("current", [np.full(10, np.nan), np.zeros(9), "garbled"])
def test_period_charges_garbled_current_fails(current):
    with pytest.raises(MeasureError):
        measure.period_charges(np.linspace(0, 40e-9, 10), current, [20e-9], PERIOD)


# charge balance fit

@pytest.mark.parametrize("offset", [-38e-12, 52e-12])
def test_known_offset_is_recovered(offset):
    errors = offset + np.linspace(-120e-12, 120e-12, 12)
    charges = CURRENT * (errors - offset)
    fit = measure.charge_balance(errors, charges, CURRENT)
    assert fit["offset"] == pytest.approx(offset, abs=1e-15)
    assert fit["gain"] == pytest.approx(CURRENT, rel=1e-9)


@pytest.mark.parametrize("skew", [-38e-12, 45e-12])
def test_sampled_loop_recovers_the_skew(skew):
    errors, charges = three_runs(skew, 0.0, skew=skew)
    fit = measure.charge_balance(errors, charges, CURRENT)
    assert fit["offset"] == pytest.approx(skew, abs=0.5e-12)
    assert fit["gain"] == pytest.approx(CURRENT, rel=0.01)


@pytest.mark.parametrize("drift", [3e-3, -3e-3])
def test_drifting_loop_gives_the_offset_within_5_ps(drift):
    errors, charges = three_runs(-38e-12, drift)
    # Check that the drift moves the kept phase errors well away from a still loop's
    still, _ = three_runs(-38e-12, 0.0)
    assert np.max(np.abs(errors - still)) > 50e-12
    assert measure.charge_balance(errors, charges, CURRENT)["offset"] == pytest.approx(-38e-12, abs=5e-12)


def test_fit_against_the_applied_shift_misses_the_offset():
    # What the fit would read against the shift alone, for contrast with the measured phase error
    shifts, charges = [], []
    for shift in (-100e-12, 0, 100e-12):
        _, q = balance_cycles(*sampled_loop(-38e-12, shift, 0.0))
        shifts += [shift] * q.size
        charges += q.tolist()
    slope, intercept = np.polyfit(shifts, charges, 1)
    assert abs(-intercept / slope) < 10e-12


def test_dead_pump_gives_no_figure():
    with pytest.raises(MeasureError, match="does not rise|noisy|off the pump"):
        measure.charge_balance(*three_runs(-38e-12, 0.0, pump=False), CURRENT)


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_noise_alone_gives_no_figure(seed):
    random = np.random.default_rng(seed)
    errors = -38e-12 + np.linspace(-150e-12, 150e-12, 12)
    with pytest.raises(MeasureError):
        measure.charge_balance(errors, random.normal(0, 1e-15, errors.size), CURRENT)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_scaled_or_reversed_phase_error_fails(scale):
    errors, charges = three_runs(-38e-12, 0.0)
    with pytest.raises(MeasureError):
        measure.charge_balance(scale * errors, charges, CURRENT)


def test_wrong_pump_current_fails():
    errors, charges = three_runs(-38e-12, 0.0)
    with pytest.raises(MeasureError, match="off the pump"):
        measure.charge_balance(errors, charges, 2 * CURRENT)


@pytest.mark.parametrize("errors, charges, current", [
    (np.zeros(12), np.zeros(12), CURRENT),
    (np.linspace(0, 2e-10, 12), np.zeros(11), CURRENT),
    (np.linspace(0, 2e-10, 5), np.linspace(0, 4e-15, 5), CURRENT),
    (np.append(np.linspace(0, 2e-10, 11), np.nan), np.linspace(0, 4e-15, 12), CURRENT),
    (np.linspace(0, 2e-10, 12), np.linspace(0, 4e-15, 12), 0.0),
    (np.linspace(0, 2e-10, 12), np.linspace(0, 4e-15, 12), float("nan")),
    (["a"] * 12, np.linspace(0, 4e-15, 12), CURRENT),
    (np.linspace(0, 2e-10, 12).reshape(3, 4), np.linspace(0, 4e-15, 12).reshape(3, 4), CURRENT),
])
def test_missing_or_garbled_input_fails(errors, charges, current):
    with pytest.raises(MeasureError):
        measure.charge_balance(errors, charges, current)


# integral path of the whole run

def square(time, edges, high=2e-9, ramp=20e-12):
    """A logic waveform that rises through VDD/2 at each edge."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += VDD * (np.clip((time - edge) / ramp + 0.5, 0, 1) - np.clip((time - edge - high) / ramp, 0, 1))
    return wave


def whole_table(pump=True, cycles=40, skew=0.0):
    """The table of a whole run: a 2 ns step that a sampled loop removes, and C1's probe current."""
    reference = 20e-9 + PERIOD * np.arange(cycles)
    errors = np.empty(cycles)
    errors[0], vctrl = 2e-9, 0.0
    for k in range(cycles - 1):
        vctrl += CURRENT * (errors[k] - skew) / C1
        errors[k + 1] = errors[k] - PERIOD * 0.5 * vctrl - 0.13 * (errors[k] - skew)
    divider = reference + errors
    pulses = pump_pulses(reference, divider, skew) if pump else []
    output = np.arange(1e-9, reference[-1] + PERIOD, PERIOD / 12)
    time = np.unique(np.concatenate([time_grid(0.0, reference[-1] + PERIOD, pulses, step=5e-12)]))
    return measure.Table({"time": time, "v(ref_in)": square(time, reference), "v(div_out)": square(time, divider),
                          "v(clk_out)": square(time, output, high=PERIOD / 24),
                          "i(v.xcore.vc1)": waveform(time, pulses), "v(xcore.vctrl)": np.full(time.size, 0.91),
                          "v(xcore.idamp)": np.full(time.size, 1.02), "v(xcore.xvco.nbias_filtered)": np.full(time.size, 0.85),
                          "v(xcore.xvco.nbias_mid)": np.full(time.size, 0.85)}, "synthetic")


def test_integral_path_matches_a_working_pump():
    figures, matched = loop.integral_path(whole_table(), "integer", VDD, {"up": CURRENT, "down": CURRENT}, 0.0)
    assert matched
    assert figures["integral_charge_fc"] == pytest.approx(figures["integral_predicted_fc"], rel=1e-3)
    assert figures["integral_predicted_fc"] > 50


def test_integral_path_takes_the_phase_errors_from_the_static_offset():
    table = whole_table(cycles=60, skew=-45e-12)
    pump = {"up": CURRENT, "down": CURRENT}
    figures, matched = loop.integral_path(table, "integer", VDD, pump, -45e-12)
    assert matched
    assert figures["integral_charge_fc"] == pytest.approx(figures["integral_predicted_fc"], rel=1e-3)
    # Check that the phase errors taken from zero would miss the settled loop's charge
    assert figures["integral_predicted_from_zero_fc"] < figures["integral_charge_fc"] - 50


def test_integral_path_fails_with_the_pump_charge_zeroed():
    figures, matched = loop.integral_path(whole_table(pump=False), "integer", VDD, {"up": CURRENT, "down": CURRENT}, 0.0)
    assert not matched
    assert figures["integral_charge_fc"] == pytest.approx(0, abs=1e-6)


def test_integral_path_fails_with_half_the_pump():
    figures, matched = loop.integral_path(whole_table(), "integer", VDD, {"up": 2 * CURRENT, "down": 2 * CURRENT}, 0.0)
    assert not matched


def test_integral_path_needs_the_probe():
    table = whole_table()
    del table["i(v.xcore.vc1)"]
    with pytest.raises(MeasureError):
        loop.integral_path(table, "integer", VDD, {"up": CURRENT, "down": CURRENT}, 0.0)


# the short runs' deck

def loop_setup(tmp_path):
    return spice.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt_27C_1v80", VDD, 27)


def test_deck_presets_the_bias_filter_and_records_the_probes(tmp_path):
    point = {"band": 3, "vctrl": 0.91, "pole": 1.02}
    preset = {"xvco.nbias_filtered": 0.611, "xvco.nbias_mid": 0.623}
    text = decks.LoopDeck(loop_setup(tmp_path), "integer", point, bias_filter=preset).text(5e-9, 100e-9, "run.txt")
    assert ".ic v(xcore.xvco.nbias_filtered)=0.611\n" in text and ".ic v(xcore.xvco.nbias_mid)=0.623\n" in text
    assert ".ic v(xcore.vctrl)=0.91\n" in text
    recorded = text.split("wrdata run.txt ")[1].split("\n")[0].split()
    for vector in ("i(v.xcore.vc1)", "i(v.xcore.vdamp)", "v(xcore.xvco.nbias_filtered)", "v(xcore.xvco.nbias_mid)"):
        assert vector in recorded


def test_deck_without_a_preset_leaves_the_bias_filter_free(tmp_path):
    text = decks.LoopDeck(loop_setup(tmp_path), "integer", {"band": 3, "vctrl": 0.91, "pole": 1.02}).text(
        5e-9, 100e-9, "run.txt")
    assert "nbias_filtered)=" not in text


def test_behavioural_deck_refuses_a_bias_filter(tmp_path):
    with pytest.raises(spice.SimulationError):
        decks.LoopDeck(loop_setup(tmp_path), "integer", {"band": 3, "vctrl": 0.91, "pole": 1.02},
                       models=[tmp_path / "vco_fitted.sp"], bias_filter={"xvco.nbias_filtered": 0.6})


# the bench's charge balance on synthetic runs

def synthetic_run(deck_text, first_edge, skew, pump=True, probe_sign=1.0):
    """The table of a balance run whose reference pulse is the deck's, for a sampled loop whose
    first div_out edge comes at first_edge."""
    delay = float(deck_text.split("pulse(0 {vdd} ")[1].split()[0])
    reference = delay + decks.LoopDeck.REFERENCE_EDGE_TO_MIDPOINT + PERIOD * np.arange(loop.BALANCE_CYCLES)
    errors = np.empty(reference.size)
    errors[0], vctrl = first_edge - reference[0], 0.0
    for k in range(reference.size - 1):
        vctrl += CURRENT * (errors[k] - skew) / C1
        errors[k + 1] = errors[k] - PERIOD * 0.5 * vctrl - 0.13 * (errors[k] - skew)
    divider = reference + errors
    pulses = pump_pulses(reference, divider, skew) if pump else []
    time = time_grid(0.0, reference[-1] + PERIOD / 2 + 1e-9, pulses, step=5e-12)
    output = np.concatenate([divider[k] + PERIOD / 12 * np.arange(-6, 6) for k in range(divider.size)])
    columns = {"time": time, "v(ref_in)": square(time, reference), "v(div_out)": square(time, divider),
               "v(clk_out)": square(time, output + 10e-12, high=PERIOD / 40),
               "i(v.xcore.vc1)": probe_sign * waveform(time, pulses), "i(v.xcore.vdamp)": 0.1 * waveform(time, pulses)}
    for bit, level in enumerate((0, 0, 1, 1)):
        columns[f"v(ratio{bit})"] = np.full(time.size, VDD * level)
    table = measure.Table(columns, "synthetic")
    table.log = "Total analysis time (seconds) = 12.5\n"
    return table


@pytest.fixture
def balance_bench(tmp_path, monkeypatch):
    """The loop bench with its ngspice runs replaced by a sampled loop with a -41 ps offset."""
    first_edge, options = 15e-9, {"skew": -41e-12}
    (tmp_path / "balance").mkdir()
    (tmp_path / "balance" / "first_edge.log").write_text("Total analysis time (seconds) = 3.5\n")
    monkeypatch.setattr(loop, "quiet_run", lambda setup, deck: (first_edge, 600e6))
    monkeypatch.setattr(loop, "run_table", lambda setup, name, text: synthetic_run(text, first_edge, **options))
    return loop_setup(tmp_path), options


def test_bench_recovers_the_offset(balance_bench):
    setup, _ = balance_bench
    figures, notes = {"locked": 1}, []
    state = {"band": 3, "vctrl": 0.91, "pole": 1.02, "offset": -30e-12}
    loop.static_phase_error(setup, "integer", state, {"xvco.nbias_filtered": 0.85}, {"up": CURRENT, "down": CURRENT},
                            figures, notes, "a synthetic run")
    assert figures["static_phase_offset_ps"] == pytest.approx(-41, abs=0.5)
    assert figures["static_phase_error_ps"] == pytest.approx(41, abs=0.5)
    assert figures["balance_gain_to_pump"] == pytest.approx(1, abs=0.01)
    assert np.isfinite(figures["damp_charge_per_cycle_fc"])
    assert not any(note.startswith("no static_phase_error_ps") for note in notes)


def test_bench_gives_no_figure_for_a_dead_pump(balance_bench):
    setup, options = balance_bench
    options["pump"] = False
    figures, notes = {"locked": 1}, []
    state = {"band": 3, "vctrl": 0.91, "pole": 1.02, "offset": -30e-12}
    loop.static_phase_error(setup, "integer", state, None, {"up": CURRENT, "down": CURRENT}, figures, notes, "x")
    assert "static_phase_error_ps" not in figures
    assert any(note.startswith("no static_phase_error_ps") for note in notes)


def test_bench_catches_a_reversed_probe(balance_bench):
    setup, options = balance_bench
    options["probe_sign"] = -1.0
    figures, notes = {"locked": 1}, []
    state = {"band": 3, "vctrl": 0.91, "pole": 1.02, "offset": -30e-12}
    loop.static_phase_error(setup, "integer", state, None, {"up": CURRENT, "down": CURRENT}, figures, notes, "x")
    assert "static_phase_error_ps" not in figures


@pytest.mark.parametrize("pump, locked", [(True, 1), (False, 0)])
def test_whole_run_locks_only_with_its_integral_path(balance_bench, pump, locked):
    setup, _ = balance_bench
    figures, notes = {"locked": 1}, []
    loop.whole_run_charges(setup, "integer", {"band": 3, "vctrl": 0.9, "pole": 1.0}, whole_table(pump=pump, cycles=60, skew=-41e-12),
                           {"up": CURRENT, "down": CURRENT}, figures, notes)
    assert figures["static_phase_offset_ps"] == pytest.approx(-41, abs=0.5)
    assert figures["locked"] == locked


def test_two_run_form_starts_from_the_settling_run(balance_bench):
    setup, _ = balance_bench
    table = whole_table(cycles=60, skew=-41e-12)
    names = ["time"] + [name for name in table if name != "time"]
    rows = np.column_stack([table[name] for name in names])
    (setup.folder / "settling.txt").write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")
    end = {"band": 3, "vctrl": 0.9, "pole": 1.0, "bias_filter": {"xvco.nbias_filtered": 0.85}}
    figures, notes = {"locked": 1}, []
    loop.two_run_charges(setup, "integer", end, {"up": CURRENT, "down": CURRENT}, figures, notes)
    assert figures["static_phase_offset_ps"] == pytest.approx(-41, abs=0.5)
    assert figures["locked"] == 1
