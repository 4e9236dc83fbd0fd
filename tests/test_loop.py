"""Tests of the loop bench's verdicts"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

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


def test_integer_lock_time_is_the_first_cycle_inside():
    errors = 2e-9 * 0.9 ** np.arange(CYCLES)
    reference, divider, output = integer_edges(errors)
    figures, _, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    first_inside = int(np.argmax(errors <= 0.5e-9))
    assert figures["locked"] == 1
    assert figures["lock_time_us"] == pytest.approx(reference[first_inside] * 1e6, rel=1e-9)
    assert figures["first_phase_error_ps"] == pytest.approx(2000, rel=1e-6)
    assert figures["held_phase_error_ps"] == pytest.approx(errors[first_inside] * 1e12, rel=1e-9)


@pytest.mark.parametrize("late", [False, True])
def test_held_margins_are_the_worst_of_the_held_cycles(late):
    errors = np.full(CYCLES, 0.1e-9)
    errors[CYCLES - 10 if late else CYCLES - 30] = -0.3e-9
    errors[CYCLES - 30 if late else CYCLES - 10] = 0.2e-9
    reference, divider, output = integer_edges(errors)
    figures, _, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    assert figures["locked"] == 1
    assert figures["held_phase_error_ps"] == pytest.approx(300, rel=1e-6)
    assert figures["held_freq_error_pct"] < 0.1
    assert figures["last_hold_phase_error_ps"] == pytest.approx(300 if late else 200, rel=1e-6)


def test_integer_wrong_frequency_is_not_locked():
    reference, divider, _ = integer_edges(0.1e-9)
    output = np.arange(0.0, reference[-1] + 2 / F_REF, 1 / (12.1 * F_REF))
    figures, _, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    assert figures["locked"] == 0


def test_judge_leaves_the_static_phase_error_to_the_charge_balance():
    reference, divider, output = integer_edges(0.1e-9)
    figures, _, _ = loop.judge("integer", reference, divider, output, [12] * (CYCLES - 1))
    assert "static_phase_error_ps" not in figures


# fractional lock after the modulator's phase

def test_fractional_lock_after_subtracting_the_modulator():
    reference, divider, output, ratios = fractional_edges(0.2e-9)
    raw = divider - reference
    assert np.ptp(raw[1:]) > 2e-9
    figures, _, (_, residual, _, _) = loop.judge("fractional", reference, divider, output, ratios)
    assert figures["locked"] == 1
    assert residual[1:] == pytest.approx(0.2e-9, abs=1e-15)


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


def fake_blocks(monkeypatch):
    """Stand-ins for the model loop's block runs that record which ran."""
    ran = []
    monkeypatch.setattr(decks, "pump_current", lambda setup: ran.append("pump") or {"up": 40e-6, "down": 41e-6})
    monkeypatch.setattr(decks, "loop_capacitance", lambda setup: ran.append("c1") or 20e-12)
    monkeypatch.setattr(loop.agreement.damp, "measure_damp", lambda setup, code: ran.append("damp") or None)
    monkeypatch.setattr(loop.agreement.blocks, "pulse_per_code", lambda dac, code: 1e-6)
    model_loop = SimpleNamespace(crossover_hz=1e6, zero_hz=0.3e6, f_pole=5e6, i_cp=40e-6)
    monkeypatch.setattr(loop.agreement, "tuning_point_loop", lambda *values: model_loop)
    return ran


def test_fractional_blocks_leave_out_the_damping_dac(monkeypatch):
    ran = fake_blocks(monkeypatch)
    model_loop, pump, c1 = loop.agreement.measured_blocks(None, {"replica_a": 1e-6}, 10.08, with_model=False)
    assert (model_loop, c1, ran) == (None, 20e-12, ["pump", "c1"])
    assert pump["down"] == 41e-6


def test_integer_blocks_build_the_model_loop(monkeypatch):
    ran = fake_blocks(monkeypatch)
    model_loop, _, _ = loop.agreement.measured_blocks(None, {"replica_a": 1e-6}, 12)
    assert model_loop.crossover_hz == 1e6
    assert ran == ["pump", "c1", "damp"]


def test_both_benches_build_the_model_loop():
    assert set(loop.AGREEMENT_MODES) == {"integer", "fractional"}


def test_no_model_loop_gives_no_step_error():
    figures = {}
    loop.step_agreement(figures, None, "integer", np.zeros(3), np.zeros(3), [12, 12], 0.0)
    assert figures == {}


# divider count check

def divider_table(first_count, ratio=10, cycles=8, period=2e-9, vdd=1.8):
    """A recorded run's clk_fb, div_out and ratio pins at 25 ps steps: div_out rises 250 ps after
    the clk_fb edge that ends each count, the first count first_count, the pins static at ratio."""
    marks = [1] + [1 + first_count + k * ratio for k in range(cycles)]
    rises = 0.5e-9 + np.array(marks) * period + 250e-12
    time = np.arange(0.0, rises[-1] + 4e-9, 25e-12)
    clock = np.where((time % period) >= period / 4, vdd, 0.0)
    divider = np.zeros_like(time)
    for rise in rises:
        divider[(time >= rise) & (time < rise + 1e-9)] = vdd
    table = {"time": time, "v(xcore.clk_fb)": clock, "v(div_out)": divider}
    for bit in range(4):
        table[f"v(ratio{bit})"] = np.full_like(time, vdd if (ratio >> bit) & 1 else 0.0)
    return table


def counted(table, name="settling run"):
    from mastip import measure
    divider = measure.crossings(table["time"], table["v(div_out)"], 0.9, "rise")
    figures, notes = {"locked": 1, "lock_time_us": 0.5}, []
    loop.count_check(name, figures, notes, table, divider, 1.8)
    return figures, notes


def test_count_check_passes_a_divider_that_counts_what_is_presented():
    figures, notes = counted(divider_table(10))
    assert figures == {"locked": 1, "lock_time_us": 0.5, "settling_run_miscounts": 0}
    assert notes == []


def test_count_check_fails_a_first_cycle_of_12_where_10_is_presented():
    figures, notes = counted(divider_table(12))
    assert figures["locked"] == 0
    assert figures["settling_run_miscounts"] == 1
    assert "lock_time_us" not in figures
    assert "counted 12 where 10 was presented in cycle 0" in notes[0]


def test_count_check_fails_a_short_first_cycle_and_names_the_run():
    figures, notes = counted(divider_table(9), name="loop run")
    assert figures["locked"] == 0
    assert figures["loop_run_miscounts"] == 1
    assert notes[0].startswith("loop run")


def test_count_check_without_clk_fb_fails():
    table = divider_table(10)
    del table["v(xcore.clk_fb)"]
    with pytest.raises(KeyError):
        counted(table)


# model agreement from the step's first cycle

def fractional_model_run(late=0):
    """A run that is the model itself at N = 10.08: the pins show N_INT for eight cycles before
    the modulator's sequence, as the co-simulated logic does from reset."""
    from mastip import model
    settings = loop.MODES["fractional"]
    model_loop = model.Loop(f_ref=F_REF, n_ratio=loop.n_ratio_of("fractional"), k_cco=2e14, g_vi=5.9e-6,
                            i_cp=15e-6, c1=85e-12, i_d=0.79e-6, f_pole=2.8e6)
    ratios = [settings["n_int"]] * 8 + mash.mash_ratios(settings["n_int"], settings["frac"], True, True, 70)
    times, errors = model.step_response(model_loop, 1.2e-6, 2e-9, 1e-3, ratios=ratios, f_lock=model_loop.f_vco)
    reference = 40e-9 + times
    return model_loop, reference[late:], (reference + errors)[late:], ratios[late:]


def agreed(*values):
    figures = {}
    loop.step_agreement(figures, *values)
    return figures["step_error_pct"]


def test_step_error_counts_from_the_steps_first_cycle():
    model_loop, reference, divider, ratios = fractional_model_run()
    assert agreed(model_loop, "fractional", reference, divider, ratios, 1e-3) == pytest.approx(0, abs=1e-6)


def test_step_error_from_eight_cycles_late_is_far_off():
    model_loop, reference, divider, ratios = fractional_model_run(late=8)
    assert agreed(model_loop, "fractional", reference, divider, ratios, 1e-3) > 20


def test_step_error_takes_the_ratios_from_the_steps_divider_edge():
    model_loop, reference, divider, ratios = fractional_model_run()
    early = np.concatenate([[divider[0] - ratios[0] / (loop.n_ratio_of("fractional") * F_REF)], divider])
    figure = agreed(model_loop, "fractional", reference, early, [10] + list(ratios), 1e-3)
    assert figure == pytest.approx(0, abs=1e-6)
