"""Tests of the noise-source arithmetic"""

import math

import numpy as np
import pytest

from mastip import noise, spice

FREQUENCY = np.logspace(3, 8, 51)
F_OSC = 1e9
CHARGE = 5e-15
Q_MAX = 200e-15


def synthetic_shifts(phases, dc=0.2):
    """Edge advances of a ring whose ISF is dc + cos(2π τ)."""
    gamma = dc + np.cos(2 * math.pi * phases)
    return gamma * CHARGE / (2 * math.pi * F_OSC * Q_MAX)


def shuffled_phases(count=24):
    order = np.random.default_rng(7).permutation(count)
    return (np.arange(count)[order] + 0.25) / count


def test_fit_recovers_white_and_flicker():
    print("fitting 2e-23 + 3e-18 / f")
    white, flicker, deviation = noise.fit_spectrum(FREQUENCY, 2e-23 + 3e-18 / FREQUENCY)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)
    assert deviation < 1e-6


def test_fit_of_white_noise_has_no_flicker():
    white, flicker, _ = noise.fit_spectrum(FREQUENCY, np.full(FREQUENCY.size, 1.6e-23))
    assert white == pytest.approx(1.6e-23, rel=1e-9)
    assert flicker == pytest.approx(0, abs=1e-30)


def test_fit_keeps_to_its_band():
    # A roll-off above the band must not move the fit
    density = 1e-23 + 1e-18 / FREQUENCY
    density[FREQUENCY > 1e7] *= 0.1
    white, flicker, _ = noise.fit_spectrum(FREQUENCY, density, band=(1e3, 1e7))
    assert white == pytest.approx(1e-23, rel=1e-6)
    assert flicker == pytest.approx(1e-18, rel=1e-6)


def test_fit_reports_a_poor_fit():
    density = 1e-23 + 1e-18 / FREQUENCY
    density[-1] *= 3
    assert noise.fit_spectrum(FREQUENCY, density)[2] > 0.5


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY, -(1e-23 + 0 * FREQUENCY)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1e-23)),
    (FREQUENCY[:-1], 1e-23 + 0 * FREQUENCY),
    (FREQUENCY[::-1], 1e-23 + 0 * FREQUENCY),
    (np.array([1e9, 2e9, 3e9, 4e9, 5e9]), np.full(5, 1e-23)),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.fit_spectrum(frequency, density)


def test_missing_or_garbled_spectrum_file_fails(tmp_path):
    print("reading a missing and a garbled spectrum")
    with pytest.raises(spice.SimulationError):
        noise.fit_file(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 4e-12\n1e4 nope\n")
    with pytest.raises(spice.SimulationError):
        noise.fit_file(garbled)


def test_isf_of_a_known_gamma():
    phases = shuffled_phases()
    isf = noise.impulse_sensitivity(phases, synthetic_shifts(phases), CHARGE, F_OSC, Q_MAX)
    assert isf["gamma_dc"] == pytest.approx(0.2, rel=1e-6)
    assert isf["gamma_rms"] == pytest.approx(math.sqrt(0.2 ** 2 + 0.5), rel=1e-6)
    assert isf["gamma"][np.argmin(np.abs(phases - 0.0104))] == pytest.approx(1.2, rel=1e-2)


def test_isf_needs_a_charge():
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(shuffled_phases(), synthetic_shifts(shuffled_phases()), 0, F_OSC, Q_MAX)


def test_ring_noise_matches_the_closed_form():
    phases = shuffled_phases()
    white, flicker = 4e-23, 2e-17
    ring_white, ring_flicker = noise.ring_phase_noise(phases, synthetic_shifts(phases), CHARGE, F_OSC,
                                                      np.full(24, white), np.full(24, flicker))
    scale = noise.STAGES / (8 * math.pi ** 2 * Q_MAX ** 2)
    assert ring_white == pytest.approx(scale * (0.04 + 0.5) * white, rel=1e-6)
    assert ring_flicker == pytest.approx(scale * 0.04 * flicker, rel=1e-6)


def test_ring_white_noise_against_a_timing_random_walk():
    # Kick a timing error with white charge noise, sample by sample, and compare its growth with
    # the Lorentzian limit L(Δf) = f0² · c / Δf², where the timing variance grows as c · t
    print("simulating 2000 walks of 400 cycles")
    phases = (np.arange(24) + 0.5) / 24
    shifts = synthetic_shifts(phases)
    white = 4e-23
    period = 1 / F_OSC
    step = period / phases.size
    generator = np.random.default_rng(11)
    charges = generator.normal(0, math.sqrt(white / 2 * step), size=(2000, 400, phases.size))
    drift = (charges * (shifts / CHARGE)).sum(axis=(1, 2))
    ring_white, _ = noise.ring_phase_noise(phases, shifts, CHARGE, F_OSC, np.full(24, white),
                                           np.zeros(24), stages=1)
    expected = ring_white / F_OSC ** 2 * 400 * period
    assert drift.var() == pytest.approx(expected, rel=0.08)


def test_weighting_follows_the_noise_phase():
    # Noise only where Γ is large must count more than noise only where it is small
    phases = (np.arange(24) + 0.5) / 24
    shifts = synthetic_shifts(phases, dc=0)
    loud_at_peak = np.where(np.abs(np.cos(2 * math.pi * phases)) > 0.7, 1e-22, 0)
    loud_at_zero = np.where(np.abs(np.cos(2 * math.pi * phases)) < 0.7, 1e-22, 0)
    at_peak, _ = noise.ring_phase_noise(phases, shifts, CHARGE, F_OSC, loud_at_peak, np.zeros(24))
    at_zero, _ = noise.ring_phase_noise(phases, shifts, CHARGE, F_OSC, loud_at_zero, np.zeros(24))
    assert at_peak > 3 * at_zero


def test_kick_shifts_recover_known_steps():
    period = 1e-9
    reference = np.arange(3 * 60) * period / 3
    kicks = np.array([10.3, 14.6, 19.1, 23.8]) * period
    steps = np.array([1e-12, -0.5e-12, 2e-12, 0.25e-12])
    kicked = reference.copy()
    for when, step in zip(kicks, steps):
        kicked[reference > when + 0.2 * period] -= step
    print("recovering four kicks")
    found, before = noise.kick_shifts(reference, kicked, kicks, period)
    assert found == pytest.approx(steps, abs=1e-18)
    assert before == 0


def test_kick_shifts_fail_on_a_lost_edge():
    reference = np.arange(100) * 1e-10
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, reference[:-1], np.array([3e-9]), 1e-9)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, reference, np.array([3e-9, 3.5e-9]), 1e-9)


def test_kick_phases_follow_the_rising_edges():
    rising = np.array([0, 1.0, 2.1, 3.0]) * 1e-9
    phases = noise.kick_phases([1.55e-9, 0.25e-9], rising)
    assert phases == pytest.approx([0.5, 0.25])
    with pytest.raises(ValueError):
        noise.kick_phases([3.5e-9], rising)


def test_edges_are_interpolated_both_ways():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * math.pi * 1e9 * time + 0.3)
    edges = noise.edge_times(time, wave, 0)
    rising = noise.rising_edges(time, wave, 0)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 0.5e-9), abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 1e-9), abs=1e-15)
    assert rising[0] == pytest.approx((2 * math.pi - 0.3) / (2 * math.pi) * 1e-9, abs=1e-15)


def test_cycle_mean_rejects_bad_phases():
    with pytest.raises(ValueError):
        noise.cycle_mean([0.1, 0.5, 1.2], [1, 2, 3])
    with pytest.raises(ValueError):
        noise.cycle_mean([0.1, 0.5], [1, 2])


def three_phase(time, period, advance):
    """Ring-like node voltages, each shifted earlier by advance(time)."""
    moved = time + advance(time)
    columns = [0.55 + 0.55 * np.sin(2 * math.pi * (moved / period - node / 3)) for node in range(3)]
    return np.column_stack([time, *columns, np.full(time.size, 1.08)])


def test_kick_analysis_recovers_a_synthetic_ring():
    period = 1.25e-9
    kicks = noise.kick_times(period)
    steps = 1e-12 * (0.5 + np.cos(2 * math.pi * np.arange(kicks.size) / 7))

    # Each kick moves the edges earlier by its step, spread over a fifth of a cycle
    def advance(time):
        ramp = np.clip((time[:, None] - kicks[None, :]) / (0.2 * period), 0, 1)
        return (ramp * steps[None, :]).sum(axis=1)

    time = np.arange(0, kicks[-1] + noise.TAIL_CYCLES * period, period / 400)
    reference = three_phase(time, period, lambda t: 0 * t)
    kicked = three_phase(time, period, advance)
    print(f"analysing {kicks.size} synthetic kicks")
    found = noise.analyse_kicks(reference, kicked, kicks, period)
    assert found["shifts"] == pytest.approx(steps, abs=2e-15)
    assert found["edge_floor_s"] == pytest.approx(0, abs=1e-18)
    assert found["f_vco"] == pytest.approx(1 / period, rel=1e-6)
    assert np.diff(found["phases"]) % 1 == pytest.approx(np.full(kicks.size - 1, 1 / noise.KICKS), abs=1e-4)
    assert found["swing"] == pytest.approx(1.1, rel=1e-3)


def test_a_lost_kicked_edge_fails():
    period = 1e-9
    reference = np.arange(20) * period / 2
    with pytest.raises(ValueError):
        noise.match_edges(reference, np.delete(reference, 7), period)
    with pytest.raises(ValueError):
        noise.match_edges(reference, reference + 0.3 * period, period)
    assert noise.match_edges(reference, reference - 1e-12, period) == pytest.approx(reference - 1e-12)


def test_flicker_of_separate_devices_adds_in_power():
    # One device noisy where Γ is positive, another where it is negative: no cancellation
    phases = (np.arange(24) + 0.5) / 24
    shifts = synthetic_shifts(phases, dc=0)
    positive = np.where(np.cos(2 * math.pi * phases) > 0, 1e-16, 0)
    negative = np.where(np.cos(2 * math.pi * phases) < 0, 1e-16, 0)
    _, apart = noise.ring_phase_noise(phases, shifts, CHARGE, F_OSC, np.zeros(24),
                                      np.column_stack([positive, negative]))
    _, alone = noise.ring_phase_noise(phases, shifts, CHARGE, F_OSC, np.zeros(24), positive)
    _, lumped = noise.ring_phase_noise(phases, shifts, CHARGE, F_OSC, np.zeros(24), positive + negative)
    assert apart == pytest.approx(2 * alone, rel=1e-9)
    assert lumped == pytest.approx(0, abs=1e-9 * alone)


RAW = """Title: ring noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 4
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xvco.xmpring1.msky130_fd_pr__pfet_01v8\tvoltage-density
\t3\tonoise.m.xvco.xmpring1.msky130_fd_pr__pfet_01v8.1overf\tvoltage-density
\t4\tonoise.m.xvco.xmnring1.msky130_fd_pr__nfet_01v8\tvoltage-density
Values:
"""


def raw_text(frequency, columns):
    rows = [f" {index}\t{f:.8e}\n" + "".join(f"\t{value:.8e}\n" for value in values)
            for index, (f, values) in enumerate(zip(frequency, zip(*columns)))]
    return RAW + "".join(rows)


def test_device_noise_is_read_and_fitted(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    pfet = 1e-22 + 4e-17 / frequency
    nfet = np.full(4, 3e-22)
    path = tmp_path / "ring_noise_0.raw"
    path.write_text(raw_text(frequency, [np.sqrt(pfet + nfet), np.sqrt(pfet), np.sqrt(4e-17 / frequency),
                                         np.sqrt(nfet)]))
    print("reading a two-device noise summary")
    white, flicker, _ = noise.fit_devices(path)
    assert white == pytest.approx(4e-22, rel=1e-6)
    assert sorted(flicker) == ["onoise.m.xvco.xmnring1.msky130_fd_pr__nfet_01v8",
                               "onoise.m.xvco.xmpring1.msky130_fd_pr__pfet_01v8"]
    assert flicker["onoise.m.xvco.xmpring1.msky130_fd_pr__pfet_01v8"] == pytest.approx(4e-17, rel=1e-6)
    assert flicker["onoise.m.xvco.xmnring1.msky130_fd_pr__nfet_01v8"] == pytest.approx(0, abs=1e-24)


def test_truncated_device_noise_fails(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    text = raw_text(frequency, [np.ones(4) * 1e-11] * 4)
    path = tmp_path / "ring_noise_0.raw"
    path.write_text(text[:-40])
    with pytest.raises(spice.SimulationError):
        noise.fit_devices(path)
    path.write_text(text.replace("No. Variables: 5", "No. Variables: 6"))
    with pytest.raises(spice.SimulationError):
        noise.fit_devices(path)


def test_failed_operating_point_runs_again_ramped(monkeypatch):
    decks_run = []

    def fake_run(setup, name, deck, outputs):
        decks_run.append((name, deck))
        if len(decks_run) == 1:
            raise spice.SimulationError("ngspice exited 1 on pole_noise")
        return "log"

    monkeypatch.setattr(noise, "fresh_run", fake_run)
    deck = f"title\n.control\n{noise.OPERATING_POINT}\nnoise v(meter) iprobe dec 10 1k 100meg\n.endc\n"
    assert noise.operating_point_run(None, "pole_noise", deck, []) == "log"
    assert decks_run[1][0] == "pole_noise_ramped"
    assert noise.RAMPED_OPERATING_POINT in decks_run[1][1] and noise.OPERATING_POINT not in decks_run[1][1]


def test_second_failure_of_operating_point_raises(monkeypatch):
    def fake_run(setup, name, deck, outputs):
        raise spice.SimulationError("ngspice exited 1")

    monkeypatch.setattr(noise, "fresh_run", fake_run)
    with pytest.raises(spice.SimulationError):
        noise.operating_point_run(None, "pole_noise", f"{noise.OPERATING_POINT}\n", [])
