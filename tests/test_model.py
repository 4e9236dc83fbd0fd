"""Phase-domain loop model."""

import math

import numpy as np
import pytest

from mastip import model
from mastip.mash import mash_ratios

F_REF = 50e6


def typical_loop(n_ratio=10.08, f_ref=F_REF, f_c=1.05e6, zero_share=5, f_pole=2.75e6):
    """The plan's typical point: f_c 1.05 MHz, f_z = f_c / 5, I_cco 1 mA, 20 µA into 60 pF."""
    i_cco = 1e-3
    k_cco = 2 * n_ratio * f_ref / i_cco
    i_d = f_c * 4 * math.pi * n_ratio / k_cco
    i_cp, c1 = 20e-6, 60e-12
    g_vi = 2 * math.pi * f_c / zero_share * c1 * i_d / i_cp
    return model.Loop(f_ref, n_ratio, k_cco, g_vi, i_cp, c1, i_d, f_pole)


def second_order_loop(f_natural, damping):
    """A loop whose H is (2ζω_n s + ω_n²) / (s² + 2ζω_n s + ω_n²), with the pole and the sampling
    delay pushed out of reach."""
    omega = 2 * math.pi * f_natural
    n_ratio, k_cco, i_cp, c1 = 10.0, 1e12, 20e-6, 60e-12
    gain = k_cco / (2 * n_ratio)
    i_d = 2 * damping * omega / gain
    g_vi = omega ** 2 * c1 / (gain * i_cp)
    return model.Loop(1e14, n_ratio, k_cco, g_vi, i_cp, c1, i_d, 1e14)


# Loop parameters

def test_crossover_follows_the_current_ratio():
    loop = typical_loop()
    i_cco = loop.f_vco / loop.k_cco
    print(f"f_c {loop.crossover_hz / 1e6:.4f} MHz, f_z {loop.zero_hz / 1e6:.4f} MHz")
    assert loop.crossover_hz == pytest.approx(F_REF / (2 * math.pi) * loop.i_d / i_cco, rel=1e-12)
    assert loop.zero_hz == pytest.approx(1.05e6 / 5, rel=1e-12)
    assert loop.f_out == pytest.approx(504e6)
    assert loop.f_vco == pytest.approx(1008e6)


@pytest.mark.parametrize("name, value", [("i_cp", -20e-6), ("c1", 0.0), ("f_pole", math.nan),
                                         ("k_cco", math.inf), ("g_vi", "fast")])
def test_bad_loop_parameter_raises(name, value):
    values = dict(f_ref=F_REF, n_ratio=10.08, k_cco=1e12, g_vi=1e-4, i_cp=20e-6, c1=60e-12,
                  i_d=1e-4, f_pole=2.75e6)
    values[name] = value
    with pytest.raises(model.ModelError):
        model.Loop(**values)


@pytest.mark.parametrize("name, value", [("pump_white", -1e-24), ("pump_duty", 1.5), ("ring_flicker", math.nan)])
def test_bad_noise_source_raises(name, value):
    values = dict(pump_white=1e-24, pump_flicker=1e-18, pump_duty=0.02, pole_white=1e-24,
                  pole_flicker=1e-18, ring_white=1e-2, ring_flicker=1e3)
    values[name] = value
    with pytest.raises(model.ModelError):
        model.NoiseSources(**values)


# Frequency response

def test_bandwidth_of_a_second_order_loop():
    loop = second_order_loop(1e6, 1 / math.sqrt(2))
    bandwidth = model.bandwidth_hz(loop)
    print(f"bandwidth {bandwidth / 1e6:.5f} MHz against {math.sqrt(2 + math.sqrt(5)):.5f} MHz")
    assert bandwidth == pytest.approx(1e6 * math.sqrt(2 + math.sqrt(5)), rel=1e-4)
    assert bandwidth / 1e6 == pytest.approx(2.058, abs=5e-4)


def test_peaking_of_a_second_order_loop():
    peaking = model.peaking_db(second_order_loop(1e6, 1 / math.sqrt(2)))
    expected = 10 * math.log10((1 + math.sqrt(5)) / 2)
    print(f"peaking {peaking:.4f} dB against {expected:.4f} dB")
    assert peaking == pytest.approx(expected, abs=1e-3)


def test_unity_gain_of_a_second_order_loop():
    crossing = model.unity_gain_hz(second_order_loop(1e6, 1 / math.sqrt(2)))
    assert crossing == pytest.approx(1e6 * math.sqrt(1 + math.sqrt(2)), rel=1e-4)


def test_bandwidth_scales_with_the_natural_frequency():
    low = model.bandwidth_hz(second_order_loop(0.5e6, 1 / math.sqrt(2)))
    high = model.bandwidth_hz(second_order_loop(1e6, 1 / math.sqrt(2)))
    assert high / low == pytest.approx(2, rel=1e-4)


def test_pole_and_delay_add_peaking():
    slow_pole = model.peaking_db(typical_loop(f_pole=2.5e6))
    fast_pole = model.peaking_db(typical_loop(f_pole=3.0e6))
    no_delay = model.peaking_db(typical_loop(f_ref=1e12))
    print(f"peaking {slow_pole:.3f} dB at 2.5 MHz, {fast_pole:.3f} dB at 3 MHz, {no_delay:.3f} dB without delay")
    assert slow_pole > fast_pole
    assert model.peaking_db(typical_loop()) > no_delay


def test_typical_point_is_near_the_plan():
    loop = typical_loop()
    bandwidth, peaking = model.bandwidth_hz(loop), model.peaking_db(loop)
    print(f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB")
    assert 1.6e6 < bandwidth < 1.8e6
    assert 1.4 < peaking < 1.8


@pytest.mark.parametrize("f", [[], [1e6, -1e6], [math.nan], [[1e6]]])
def test_bad_frequencies_raise(f):
    with pytest.raises(model.ModelError):
        model.closed_loop(typical_loop(), f)


# Jitter integral

def test_jitter_of_flat_noise():
    f = np.geomspace(10e3, 40e6, 60)
    level = 1e-12
    expected = math.sqrt(level * (25e6 - 100e3)) / (2 * math.pi * 504e6)
    result = model.jitter_s(f, np.full(f.size, level), 504e6)
    print(f"flat: {result * 1e15:.4f} fs against {expected * 1e15:.4f} fs")
    assert result == pytest.approx(expected, rel=1e-9)


def test_jitter_of_one_over_f_squared_noise():
    f = np.geomspace(10e3, 40e6, 37)
    scale = 1e-2
    expected = math.sqrt(scale * (1 / 100e3 - 1 / 25e6)) / (2 * math.pi * 300e6)
    result = model.jitter_s(f, scale / f ** 2, 300e6)
    print(f"1/f²: {result * 1e12:.5f} ps against {expected * 1e12:.5f} ps")
    assert result == pytest.approx(expected, rel=1e-9)


def test_jitter_scales_with_the_output_period():
    f = np.geomspace(10e3, 40e6, 40)
    s_phi = 1e-10 / f
    assert model.jitter_s(f, s_phi, 300e6) / model.jitter_s(f, s_phi, 600e6) == pytest.approx(2)


@pytest.mark.parametrize("f, s_phi", [
    ([], []),
    ([1e5, 1e6, 3e7], [1e-12, math.nan, 1e-12]),
    ([1e5, 1e6, 3e7], [1e-12, -1e-12, 1e-12]),
    ([1e5, 3e7, 1e6], [1e-12, 1e-12, 1e-12]),
    ([2e5, 1e6, 3e7], [1e-12, 1e-12, 1e-12]),
    ([1e5, 1e6, 2e7], [1e-12, 1e-12, 1e-12]),
    ([1e5, 1e6, 3e7], [1e-12, 1e-12]),
])
def test_bad_jitter_input_raises(f, s_phi):
    with pytest.raises(model.ModelError):
        model.jitter_s(f, s_phi, 504e6)


# MASH quantisation

def test_mash_spectrum_matches_closed_form():
    edges = np.geomspace(0.2e6, 25e6, 8)
    for low, high in zip(edges[:-1], edges[1:]):
        f = np.linspace(low, high, 400)
        sequence = (2 * math.pi) ** 2 * model.mash_edge_psd(f, F_REF, 10, 5243, dither=True)
        closed = model.mash_closed_form(f, F_REF)
        ratio_db = 10 * math.log10(np.trapezoid(sequence, f) / np.trapezoid(closed, f))
        print(f"{low / 1e6:6.2f} to {high / 1e6:6.2f} MHz: {ratio_db:+.2f} dB")
        assert abs(ratio_db) < 0.5


def test_mash_jitter_matches_closed_form():
    loop = typical_loop()
    f = np.geomspace(1e3, 25e6, 2000)
    silent = model.NoiseSources(0, 0, 0, 0, 0, 0, 0)
    spectra = model.noise_by_source(loop, f, silent, mash=(10, 5243, True))
    sequence = model.jitter_s(f, spectra["mash"], loop.f_out)
    closed = model.jitter_s(f, model.mash_closed_form(f, F_REF) * np.abs(model.closed_loop(loop, f)) ** 2, loop.f_out)
    print(f"MASH jitter {sequence * 1e12:.2f} ps, closed form {closed * 1e12:.2f} ps")
    assert sequence == pytest.approx(closed, rel=0.03)
    assert 30e-12 < sequence < 36e-12


def test_mash_spectrum_stops_at_half_the_reference():
    with pytest.raises(model.ModelError):
        model.mash_edge_psd([1e6, 30e6], F_REF, 10, 5243)


@pytest.mark.parametrize("dither", [False, True])
@pytest.mark.parametrize("setting", [(10, 5243), (9, 39322), (6, 65535), (14, 60000), (4, 32768)])
def test_batch_modulator_matches_mash_ratios(setting, dither):
    generator = np.random.default_rng(7)
    acc1 = generator.integers(0, 1 << 16, 5)
    acc2 = generator.integers(0, 1 << 16, 5)
    lfsr = generator.integers(1, 1 << 23, 5)
    batch = model.mash_batch([(setting, 700)], acc1, acc2, lfsr, dither)
    for run in range(5):
        single = mash_ratios(*setting, dither_en=dither, cycles=700, acc1=int(acc1[run]),
                             acc2=int(acc2[run]), lfsr=int(lfsr[run]))
        assert batch[run].tolist() == single


def test_batch_modulator_integer_setting():
    batch = model.mash_batch([((11, 0), 50)], [123], [456], [789], True)
    assert batch[0].tolist() == mash_ratios(11, 0, frac_en=False, dither_en=True, cycles=50)


def test_batch_modulator_from_reset_matches_default_start():
    batch = model.mash_batch([((10, 5243), 300)], [0], [0], [0x2AAAAA], True)
    assert batch[0].tolist() == mash_ratios(10, 5243, dither_en=True, cycles=300)


def test_bad_modulator_state_raises():
    with pytest.raises(model.ModelError):
        model.mash_batch([((10, 5243), 10)], [0], [0], [0], False)
    with pytest.raises(model.ModelError):
        model.mash_batch([((10, 5243), 10)], [70000], [0], [1], False)
    with pytest.raises(model.ModelError):
        model.mash_batch([((10, 5243), 10)], [], [], [], False)


def test_spur_is_below_carrier_and_needs_a_fraction():
    loop = typical_loop()
    spur = model.spur_dbc(loop, 10, 5243)
    print(f"worst fractional spur {spur:.1f} dBc")
    assert -90 < spur < -20
    with pytest.raises(model.ModelError):
        model.spur_dbc(loop, 10, 0)


# Noise by source

def test_noise_sources_take_their_own_transfers():
    loop = typical_loop()
    f = np.geomspace(1e3, 25e6, 400)
    unit = model.NoiseSources(pump_white=1e-24, pump_flicker=0, pump_duty=0.5, pole_white=1e-24,
                              pole_flicker=0, ring_white=1e2, ring_flicker=0)
    spectra = model.noise_by_source(loop, f, unit)
    assert set(spectra) == {"pump", "pole", "ring"}

    # Check the ring far outside the loop, halved at the ÷2
    assert spectra["ring"][-1] == pytest.approx(1e2 / f[-1] ** 2 / 2, rel=0.05)

    # Check the pole node far inside the loop, where the loop gain takes over
    s = 2j * math.pi * f[0]
    inside = math.pi * loop.k_cco / s / model.open_loop(loop, [f[0]])[0]
    assert spectra["pole"][0] == pytest.approx(1e-24 * abs(inside) ** 2, rel=0.01)

    # Check the pump duty and the C1 integration
    ratio = spectra["pump"] / spectra["pole"]
    expected = 0.5 * (loop.g_vi / (loop.c1 * 2 * math.pi * f)) ** 2
    assert np.allclose(ratio, expected, rtol=1e-9)


def test_noise_with_bad_sources_raises():
    with pytest.raises(model.ModelError):
        model.noise_by_source(typical_loop(), [1e6], {"pump_white": 1e-24})
    with pytest.raises(model.ModelError):
        model.noise_by_source(typical_loop(), [1e6], model.NoiseSources(0, 0, 0, 0, 0, 0, 0), mash=(10,))


# Time-domain model

@pytest.mark.parametrize("step", [0.3e-9, -0.3e-9])
def test_pulse_model_of_a_first_order_loop(step):
    """With no pole and no integral path the damping current acts only while its pulse lasts. An
    UP pulse speeds up the oscillator before its own div edge and shrinks the lag by f / (f + K_cco I_d),
    while a DN pulse starts at the div edge and shrinks the next lead by 1 − K_cco I_d / f."""
    loop = model.Loop(F_REF, 10.0, 1e12, 1e-12, 20e-6, 60e-12, 2e-5, 1e15)
    times, errors = model.step_response(loop, 0.4e-6, phase_step=step)
    share = loop.k_cco * loop.i_d / loop.f_vco
    if step > 0:
        expected = step / (1 + share) ** np.arange(1, errors.size + 1)
    else:
        expected = step * (1 - share) ** np.arange(errors.size)
    print(f"step {step * 1e9:+.1f} ns: last error {errors[-1] * 1e12:.2f} ps, expected {expected[-1] * 1e12:.2f} ps")
    assert times[0] == pytest.approx(1 / F_REF)
    assert np.allclose(errors, expected, rtol=1e-6, atol=1e-16)


def test_pulse_model_follows_the_s_domain_loop():
    loop = typical_loop()
    times, errors = model.step_response(loop, 3e-6, phase_step=0.1e-9)
    predicted = model.step_response_s(loop, times, phase_step=0.1e-9)
    gap = np.max(np.abs(errors - predicted)) / 0.1e-9
    print(f"largest gap {gap * 100:.2f} % of the step, overshoot {-errors.min() / 0.1e-9 * 100:.1f} %")
    assert gap < 0.05
    assert errors[0] == pytest.approx(0.1e-9, rel=0.01)
    assert -errors.min() / 0.1e-9 == pytest.approx(-predicted.min() / 0.1e-9, abs=0.03)


def test_pulse_model_converges_on_the_s_domain_loop():
    """The gap comes from sampling, so it must shrink in proportion to the reference period."""
    gaps = []
    for f_ref in (50e6, 200e6):
        loop = typical_loop(f_ref=f_ref)
        times, errors = model.step_response(loop, 3e-6, phase_step=0.1e-9)
        gaps.append(np.max(np.abs(errors - model.step_response_s(loop, times, phase_step=0.1e-9))) / 0.1e-9)
    print(f"gap {gaps[0] * 100:.2f} % at 50 MHz, {gaps[1] * 100:.2f} % at 200 MHz")
    assert gaps[1] < gaps[0] / 3


def test_frequency_error_follows_the_s_domain_loop():
    loop = typical_loop()
    times, errors = model.step_response(loop, 4e-6, phase_step=0.0, freq_error=1e-4)
    predicted = model.step_response_s(loop, times, phase_step=0.0, freq_error=1e-4)
    swing = np.max(np.abs(predicted))
    gap = np.max(np.abs(errors - predicted)) / swing
    print(f"frequency error: swing {swing * 1e12:.1f} ps, largest gap {gap * 100:.2f} %")
    assert errors[2] < 0
    assert gap < 0.06


def test_step_response_with_bad_input_raises():
    loop = typical_loop()
    with pytest.raises(model.ModelError):
        model.step_response(loop, -1e-6)
    with pytest.raises(model.ModelError):
        model.step_response(loop, 1e-6, phase_step=math.nan)
    with pytest.raises(model.ModelError):
        model.step_response(loop, 1e-6, freq_error=0.2)
    with pytest.raises(model.ModelError):
        model.step_response(loop, 1e-6, ratios=[])


# Hop and settling

def test_hop_with_mean_ratio_reaches_the_target():
    times, errors = model.hop(typical_loop(), (9, 39322), (10, 5243), t_stop=6e-6, mash=False, dither=False)
    start = (9 + 39322 / 65536) / (10 + 5243 / 65536) - 1
    print(f"first error {errors[0, 0] * 100:.3f} %, last {errors[0, -1] * 100:.6f} %")

    # The first window ends one cycle after the hop, before the oscillator has moved
    assert errors[0, 0] == pytest.approx(start, rel=1e-3)
    assert abs(errors[0, -1]) < 1e-5
    assert times[0] == pytest.approx(1 / F_REF, rel=1e-6)


def test_last_exit_of_a_known_trace():
    times = np.arange(1, 301) * 20e-9
    errors = 0.01 * np.exp(-times / 0.5e-6)
    expected = 0.5e-6 * math.log(10)
    assert model.last_exit(times, errors) == pytest.approx(expected, abs=20e-9)

    # Check a late excursion and one still outside at the end
    late = errors.copy()
    late[200] = -0.002
    assert model.last_exit(times, late) == pytest.approx(times[200], abs=20e-9)
    late[-1] = 0.002
    assert model.last_exit(times, late) == math.inf


def test_last_exit_with_bad_input_raises():
    with pytest.raises(model.ModelError):
        model.last_exit([], [])
    with pytest.raises(model.ModelError):
        model.last_exit([1e-8, 2e-8], [0.0, math.nan])


def test_settling_takes_the_longest_seed():
    loop = typical_loop()
    times, errors = model.hop(loop, (9, 39322), (10, 5243), seeds=6)
    exits = [model.last_exit(times, run) for run in errors]
    figures = model.settling(loop, seeds=6)
    print(f"settling per seed {[round(value * 1e6, 3) for value in exits]} µs, figures {figures}")
    assert figures["settle_us"] == pytest.approx(max(exits) * 1e6)
    assert len(set(exits)) > 1
    assert figures["transient_settle_us"] < figures["settle_us"]
    assert 0 < figures["ripple_peak_pct"] < 1


def test_settling_with_bad_setting_raises():
    with pytest.raises(model.ModelError):
        model.settling(typical_loop(), start=(9, 70000), seeds=2)
    with pytest.raises(model.ModelError):
        model.settling(typical_loop(), seeds=0)


# Settling and ripple metrics

@pytest.mark.parametrize("t_stop", [6e-6, 9e-6, 12e-6])
def test_ripple_above_the_tolerance_is_not_settled_at_any_length(t_stop):
    loop = typical_loop(f_c=1.4e6, f_pole=4.5e6)
    figures = model.settling(loop, seeds=10, t_stop=t_stop)
    print(f"{t_stop * 1e6:.0f} us: {figures}")
    assert figures["ripple_peak_pct"] > 0.1
    assert figures["settle_us"] == math.inf
    assert 0 < figures["late_seeds"] <= 10
    assert figures["transient_settle_us"] < t_stop / 2 * 1e6


def test_ripple_metric_takes_off_each_transient():
    times = np.arange(1, 301) * 20e-9
    transient = 0.004 * np.exp(-times / 1e-6)
    amplitude = np.array([[0.0005], [0.0008]])
    wave = amplitude * np.sin(2 * math.pi * times / 0.4e-6)
    peak, rms = model.ripple(times, transient + wave, transient)
    print(f"ripple peak {peak:.5f} %, rms {rms:.5f} %")
    assert peak == pytest.approx(0.08, rel=1e-3)
    assert rms == pytest.approx(100 * math.sqrt((0.0005 ** 2 + 0.0008 ** 2) / 4), rel=0.02)

    # Check that each run's own transient is taken off
    shifted = np.vstack((transient, 2 * transient))
    peak, _ = model.ripple(times, shifted + wave, shifted)
    assert peak == pytest.approx(0.08, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.ripple(times[:100], (transient + wave)[:, :100], transient[:100])


# Pump noise scaling

def test_pump_duty_from_the_phase_errors():
    assert model.pump_duty(0.02) == pytest.approx((0.02, 0.02 ** 2))

    # One nanosecond late on every cycle puts UP on for 5 % more of the period
    white, flicker = model.pump_duty(0.02, np.full(50, 1e-9), F_REF)
    assert white == pytest.approx((0.07 + 0.02) / 2)
    assert flicker == pytest.approx((0.07 ** 2 + 0.02 ** 2) / 2)

    # Alternating errors share the pulses between UP and DN
    white, flicker = model.pump_duty(0.0, np.tile([1e-9, -1e-9], 25), F_REF)
    assert white == pytest.approx(0.025)
    assert flicker == pytest.approx(0.025 ** 2)
    with pytest.raises(model.ModelError):
        model.pump_duty(0.02, [], F_REF)


def test_pump_flicker_scales_with_the_duty_squared():
    loop = typical_loop()
    f = np.geomspace(1e3, 25e6, 50)
    spectra = {}
    for duty in (0.02, 0.04):
        white = model.NoiseSources(1e-24, 0, duty, 0, 0, 0, 0)
        flicker = model.NoiseSources(0, 1e-18, duty, 0, 0, 0, 0)
        spectra[duty] = (model.noise_by_source(loop, f, white)["pump"], model.noise_by_source(loop, f, flicker)["pump"])
    assert np.allclose(spectra[0.04][0] / spectra[0.02][0], 2, rtol=1e-12)
    assert np.allclose(spectra[0.04][1] / spectra[0.02][1], 4, rtol=1e-12)

    # Phase errors raise the duty beside the overlap
    errors = np.full(20, 1e-9)
    late = model.noise_by_source(loop, f, model.NoiseSources(0, 1e-18, 0.02, 0, 0, 0, 0), phase_errors=errors)["pump"]
    assert np.allclose(late / spectra[0.02][1], (0.07 ** 2 + 0.02 ** 2) / 2 / 0.02 ** 2, rtol=1e-12)


# Cancellation of the modulator's phase error

def cancelled(loop, gain=1.0, centroid=0.0):
    return model.Loop(**{**loop.__dict__, "cancel_gain": gain, "cancel_centroid": centroid})


def test_edge_error_is_the_modulator_state_across_a_hop():
    generator = np.random.default_rng(3)
    states = [generator.integers(0, 1 << 16, 8), generator.integers(0, 1 << 16, 8), generator.integers(1, 1 << 23, 8)]
    ratios, words = model.mash_batch([((9, 39322), 300), ((10, 5243), 300)], *states, True, words=True)
    n_ints = np.repeat([9, 10], 300)
    phi = model.edge_errors(ratios, n_ints, words)
    print(f"edge error from {phi.min():.4f} to {phi.max():.4f} periods")
    assert np.all(np.abs(phi) < 1)
    assert np.all(np.abs(phi.mean(axis=1)) < 1e-12)
    codes = model.cancel_codes(phi)
    assert np.all(np.abs(codes) <= 15)
    inside = np.abs(phi) < 15.5 / 16
    assert np.all(np.abs(codes / 16 - phi)[inside] <= 1 / 32 + 1e-12)
    assert np.all(np.abs(codes[~inside]) == 15)


def test_cancel_code_rounds_ties_towards_minus():
    phi = np.array([2048, -2048, 2047, 2049, -6144, 63488, -65535]) / 65536
    assert model.cancel_codes(phi).tolist() == [0, -1, 0, 1, -2, 15, -15]


def test_cancellation_cuts_the_ripple_five_times():
    loop = typical_loop()
    off = model.settling(loop, seeds=100)
    on = model.settling(cancelled(loop), seeds=100)
    print(f"ripple peak {off['ripple_peak_pct']:.4f} % off, {on['ripple_peak_pct']:.4f} % on; "
          f"settling {off['settle_us']:.3f} and {on['settle_us']:.3f} us")
    assert on["ripple_peak_pct"] * 5 <= off["ripple_peak_pct"]
    assert on["ripple_rms_pct"] * 5 <= off["ripple_rms_pct"]
    assert on["settle_us"] < off["settle_us"]
    assert on["transient_settle_us"] == off["transient_settle_us"]


def test_cancel_code_one_edge_off_leaves_the_ripple():
    """The code must meet its own edge: the charges moved one edge either way lose most of the gain."""
    loop = cancelled(typical_loop(), centroid=1.3e-9)
    times, errors = model.hop(loop, (9, 39322), (10, 5243), seeds=30)
    peaks = {0: np.max(np.abs(errors[:, times >= 3e-6]))}
    original = model._cancel_charges
    try:
        for shift in (-1, 1):
            model._cancel_charges = lambda *parts, shift=shift: np.roll(original(*parts), shift, axis=1)
            times, errors = model.hop(loop, (9, 39322), (10, 5243), seeds=30)
            peaks[shift] = np.max(np.abs(errors[:, times >= 3e-6]))
    finally:
        model._cancel_charges = original
    print(f"ripple peak by shift {({shift: round(peak * 100, 4) for shift, peak in peaks.items()})} %")
    assert peaks[0] * 2.5 < min(peaks[-1], peaks[1])


def test_gain_zero_gives_the_uncancelled_figures():
    """Figures of the model before the cancellation was added, with the typical loop."""
    loop = typical_loop()
    silent = cancelled(loop, gain=0.0, centroid=3e-9)
    figures = model.settling(silent, seeds=100)
    assert figures["settle_us"] == pytest.approx(2.7042797789875728, rel=1e-12)
    assert figures["transient_settle_us"] == pytest.approx(1.823067951640066, rel=1e-12)
    assert model.spur_dbc(silent, 10, 5243) == pytest.approx(-53.33089227881614, rel=1e-12)
    f = np.geomspace(1e4, 25e6, 400)
    spectra = model.noise_by_source(silent, f, model.NoiseSources(0, 0, 0, 0, 0, 0, 0), mash=(10, 5243, True))
    assert model.jitter_s(f, spectra["mash"], loop.f_out) * 1e12 == pytest.approx(32.42195526858118, rel=1e-9)


def test_cancellation_lowers_the_mash_jitter_and_delay_costs_some():
    loop = typical_loop()
    f = np.geomspace(1e4, 25e6, 400)
    silent = model.NoiseSources(0, 0, 0, 0, 0, 0, 0)
    jitter = {}
    for centroid in (0.0, 5e-9):
        spectra = model.noise_by_source(cancelled(loop, centroid=centroid), f, silent, mash=(10, 5243, True))
        jitter[centroid] = model.jitter_s(f, spectra["mash"], loop.f_out)
    off = model.jitter_s(f, model.noise_by_source(loop, f, silent, mash=(10, 5243, True))["mash"], loop.f_out)
    print(f"MASH jitter {off * 1e12:.2f} ps off, {jitter[0.0] * 1e12:.2f} ps at 0 ns, {jitter[5e-9] * 1e12:.2f} ps at 5 ns")
    assert jitter[0.0] * 4 < off
    assert jitter[0.0] < jitter[5e-9] < off


def test_cancel_parameters_are_checked():
    with pytest.raises(model.ModelError):
        cancelled(typical_loop(), gain=-1.0)
    with pytest.raises(model.ModelError):
        cancelled(typical_loop(), centroid=math.nan)
    with pytest.raises(model.ModelError):
        model.hop(cancelled(typical_loop(), centroid=12e-9), (9, 39322), (10, 5243), seeds=2)
