"""Tests of the model's agreement with the transistor loop."""

import math

import numpy as np
import pytest

from mastip import agreement, model
from mastip.agreement import AgreementError

PERIOD = 20e-9
STEP = 2e-9
DECAY = 0.4e-6


def decaying(t_stop, phase_step=STEP, freq_error=0.0):
    """A stand-in model: the step decays with one time constant."""
    times = np.arange(0.0, t_stop, PERIOD)
    return times, phase_step * np.exp(-times / DECAY)


@pytest.fixture
def simple_model(monkeypatch):
    calls = []

    def step_response(loop, t_stop, phase_step=STEP, freq_error=0.0):
        calls.append({"t_stop": t_stop, "phase_step": phase_step, "freq_error": freq_error})
        return decaying(t_stop, phase_step, freq_error)

    monkeypatch.setattr(model, "step_response", step_response)
    return calls


def loop():
    """About the plan's loop: f_c 1.05 MHz, f_z 0.21 MHz, f_p 2.8 MHz."""
    return model.Loop(f_ref=50e6, n_ratio=12, k_cco=2e14, g_vi=5.9e-6, i_cp=15e-6, c1=85e-12,
                      i_d=0.79e-6, f_pole=2.8e6)


def transistor_run(start=1e-6, cycles=100, step=STEP):
    stamps = start + np.arange(cycles) * PERIOD
    return stamps, step * np.exp(-(stamps - start) / DECAY)


def test_identical_trajectories_agree(simple_model):
    stamps, errors = transistor_run()
    assert agreement.step_error_pct(loop(), stamps, errors, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_largest_difference_is_a_share_of_the_step(simple_model):
    stamps, errors = transistor_run()
    errors[30] += 0.3e-9
    errors[60] -= 0.1e-9
    assert agreement.step_error_pct(loop(), stamps, errors, 0.0) == pytest.approx(15.0, rel=1e-9)


def test_largest_difference_in_both_orders(simple_model):
    stamps, errors = transistor_run()
    errors[30] -= 0.1e-9
    errors[60] += 0.3e-9
    assert agreement.step_error_pct(loop(), stamps, errors, 0.0) == pytest.approx(15.0, rel=1e-9)


def test_model_starts_from_the_same_step_and_frequency_error(simple_model):
    stamps, errors = transistor_run(step=1.8e-9)
    agreement.step_error_pct(loop(), stamps, errors, 2e-5, phase_step=1.8e-9)
    assert simple_model[0]["phase_step"] == 1.8e-9
    assert simple_model[0]["freq_error"] == 2e-5
    assert simple_model[0]["t_stop"] >= stamps[-1] - stamps[0]


def test_swapped_sign_is_far_off(simple_model):
    stamps, errors = transistor_run()
    flipped = errors.copy()
    flipped[1:] = -flipped[1:]
    assert agreement.step_error_pct(loop(), stamps, flipped, 0.0) > 150


def test_share_is_of_the_step_not_of_the_first_error(simple_model):
    stamps, errors = transistor_run(step=1.0e-9)
    errors[10] += 0.2e-9
    assert agreement.step_error_pct(loop(), stamps, errors, 0.0, phase_step=1.0e-9) == pytest.approx(20.0)


def test_real_model_against_its_own_trajectory():
    real = loop()
    times, errors = model.step_response(real, 3e-6, phase_step=2e-9, freq_error=1e-4)
    assert agreement.step_error_pct(real, times + 0.7e-6, errors, 1e-4) == pytest.approx(0.0, abs=1e-6)


def test_real_model_catches_a_wrong_frequency_error_sign():
    real = loop()
    times, errors = model.step_response(real, 3e-6, phase_step=2e-9, freq_error=3e-3)
    assert agreement.step_error_pct(real, times, errors, -3e-3) > 30


def test_real_model_catches_half_the_damping_current():
    real = loop()
    weak = model.Loop(**{**real.__dict__, "i_d": real.i_d / 2})
    times, errors = model.step_response(weak, 3e-6)
    assert agreement.step_error_pct(real, times, errors, 0.0) > 20


def test_model_slower_by_a_factor_of_two_is_caught(monkeypatch):
    monkeypatch.setattr(model, "step_response",
                        lambda loop, t_stop, phase_step=STEP, freq_error=0.0:
                        (np.arange(0.0, t_stop, PERIOD), phase_step * np.exp(-np.arange(0.0, t_stop, PERIOD) / (2 * DECAY))))
    stamps, errors = transistor_run()
    expected = max(abs(math.exp(-t / (2 * DECAY)) - math.exp(-t / DECAY)) for t in stamps - stamps[0]) * 100
    assert agreement.step_error_pct(loop(), stamps, errors, 0.0) == pytest.approx(expected, rel=1e-6)
    assert expected > 20


@pytest.mark.parametrize("change", ["short", "length", "nan", "order", "zero_step", "percent"])
def test_garbled_inputs_fail(simple_model, change):
    stamps, errors = transistor_run()
    freq_error, step = 0.0, STEP
    if change == "short":
        stamps, errors = stamps[:5], errors[:5]
    elif change == "length":
        errors = errors[:-1]
    elif change == "nan":
        errors[7] = math.nan
    elif change == "order":
        stamps[[3, 4]] = stamps[[4, 3]]
    elif change == "zero_step":
        step = 0.0
    elif change == "percent":
        freq_error = 2.0
    with pytest.raises(AgreementError):
        agreement.step_error_pct(loop(), stamps, errors, freq_error, phase_step=step)


def test_model_that_stops_early_fails(monkeypatch):
    monkeypatch.setattr(model, "step_response", lambda loop, t_stop, phase_step=STEP, freq_error=0.0:
                        decaying(t_stop / 2, phase_step))
    stamps, errors = transistor_run()
    with pytest.raises(AgreementError, match="ran"):
        agreement.step_error_pct(loop(), stamps, errors, 0.0)


def tuning_point():
    return {"band": 5, "vctrl": 0.93, "slope_hz_per_v": 6e8, "node_gain_hz_per_a": 2e13,
            "pole_conductance_s": 2.5e-4, "pole_capacitance_f": 12e-12}


def test_tuning_point_loop_known_answer():
    built = agreement.tuning_point_loop(tuning_point(), 12, i_cp=15e-6, c1=85e-12, i_d=1.1e-6)
    assert built.k_cco == 2e13
    assert built.g_vi == pytest.approx(3e-5, rel=1e-12)
    assert built.f_pole == pytest.approx(2.5e-4 / (2 * math.pi * 12e-12), rel=1e-12)
    assert built.n_ratio == 12 and built.i_d == 1.1e-6 and built.c1 == 85e-12


@pytest.mark.parametrize("name, value", [("slope_hz_per_v", -6e8), ("node_gain_hz_per_a", None),
                                         ("pole_conductance_s", math.nan), ("pole_capacitance_f", "12p")])
def test_tuning_point_loop_garbled_point_fails(name, value):
    point = tuning_point()
    if value is None:
        del point[name]
    else:
        point[name] = value
    with pytest.raises(AgreementError):
        agreement.tuning_point_loop(point, 12, i_cp=15e-6, c1=85e-12, i_d=1.1e-6)


def test_tuning_point_loop_needs_positive_parts():
    with pytest.raises(AgreementError, match="c1"):
        agreement.tuning_point_loop(tuning_point(), 12, i_cp=15e-6, c1=0.0, i_d=1.1e-6)


def test_measured_loop_takes_the_dac_pulse_current_at_the_point(monkeypatch, tmp_path):
    from mastip import damp, decks
    monkeypatch.setattr(decks, "pump_current", lambda setup: {"up": 16e-6, "down": 14e-6})
    monkeypatch.setattr(decks, "loop_capacitance", lambda setup: 85e-12)
    monkeypatch.setattr(damp, "measure_damp", lambda setup, code: {
        "up_current_a": 6.4e-6, "dn_current_a": 5.6e-6, "replica_a": 12e-6})
    point = {**tuning_point(), "replica_a": 15e-6}
    built = agreement.measured_loop(None, point, 12, code=8)

    # The DAC carries 6 uA at code 8 on a 12 uA replica, so 7.5 uA on this point's 15 uA
    assert built.i_d == pytest.approx(7.5e-6, rel=1e-12)
    assert built.i_cp == pytest.approx(15e-6, rel=1e-12)
    assert built.c1 == 85e-12
