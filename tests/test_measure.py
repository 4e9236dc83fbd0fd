"""Measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from mastip import measure
from mastip.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "measure"
HEADER = " time            v(ref)          i(vdd)         \n"


def near(expected, rel=1e-9, abs=0.0):
    """pytest.approx without its default 1e-12 absolute slack, which would pass any ps or fC figure."""
    return pytest.approx(expected, rel=rel, abs=abs)


def sine(freq, phase, stop, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, 0.9 + 0.9 * np.sin(2 * math.pi * freq * t + phase)


def square(freq, stop, edge=50e-12, high=1.8):
    """Clock starting low at t = 0, rising at each whole period, with linear edges."""
    period = 1 / freq
    corners, levels = [0.0], [0.0]
    for start in np.arange(0.0, stop, period):
        corners += [start + edge, start + period / 2, start + period / 2 + edge, start + period]
        levels += [high, high, 0.0, 0.0]
    t = np.arange(0.0, stop, 1e-12)
    return t, np.interp(t, corners, levels)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# ngspice wrdata file

def test_read_table_ngspice_file():
    table = measure.read_table(CASES / "rc_step.txt")
    assert list(table) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert all(table[name].size == table["time"].size for name in table)
    assert table["time"][0] == 0.0
    assert table["v(a)"].max() == near(1.8)


def test_ngspice_file_known_answers():
    table = measure.read_table(CASES / "rc_step.txt")
    t = table["time"]

    # check the pulse edges and period
    rise = measure.crossings(t, table["v(a)"], 0.9, "rise")
    fall = measure.crossings(t, table["v(a)"], 0.9, "fall")
    assert rise == near([1.05e-9, 6.05e-9, 11.05e-9], abs=1e-15)
    assert fall == near([3.55e-9, 8.55e-9], abs=1e-15)
    assert measure.frequency(t, table["v(a)"], 0.9) == near(200e6, rel=1e-9)

    # check the RC delay of a 100 ps ramp into 1 ns
    delay = 1e-9 * math.log(2 * 10 * (math.exp(0.1) - 1))
    assert measure.crossings(t, table["v(b)"], 0.9, "rise")[0] == near(1e-9 + delay, abs=2e-12)

    # check the supply sign and the charge into the capacitor
    assert np.interp(1.5e-9, t, table["i(v1)"]) < 0
    assert measure.mean_power(t, table["i(v1)"], table["v(a)"], 1e-9, 11e-9) > 0
    swing = np.interp(11e-9, t, table["v(b)"]) - np.interp(1e-9, t, table["v(b)"])
    charge = measure.net_charge_per_cycle(t, table["i(v1)"], 5e-9, 1e-9, 2)
    assert charge == near(-1e-12 * swing / 2, rel=1e-2)


def test_read_table_columns(tmp_path):
    path = write(tmp_path, HEADER + " 0 1.8 -1e-3\n 1e-9 1.7 -2e-3 \n\n 2e-9 1.6 -3e-3\n")
    table = measure.read_table(path)
    assert table["time"] == near([0, 1e-9, 2e-9])
    assert table["v(ref)"] == near([1.8, 1.7, 1.6])
    assert table["i(vdd)"] == near([-1e-3, -2e-3, -3e-3])


def test_read_table_unknown_vector(tmp_path):
    table = measure.read_table(write(tmp_path, HEADER + "0 1 2\n1 1 2\n"))
    with pytest.raises(MeasureError, match="v\\(div\\)"):
        table["v(div)"]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    HEADER,
    HEADER + "0 1 2\n",
    HEADER + "0 1 2\n1e-9 1\n",
    HEADER + "0 1 2\n1e-9 1 2 3\n",
    HEADER + "0 1 2\n1e-9 1.0x 2\n",
    HEADER + "0 1 2\n1e-9 nan 2\n",
    HEADER + "0 1 2\n1e-9 1 2\n time v(ref) i(vdd)\n2e-9 1 2\n",
    HEADER + "0 1 2\n1e-9 1 2\n1e-9 1 2\n",
    HEADER + "0 1 2\n2e-9 1 2\n1e-9 1 2\n",
    " time v(a) time v(b)\n0 1 0 2\n1 1 1 2\n",
], ids=["empty", "blank", "header only", "one row", "short row", "long row", "garbled number",
        "nan", "second header", "repeated time", "time goes back", "repeated names"])
def test_read_table_bad_file(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path, text))


# crossings

def test_crossings_sine_phase():
    freq, phase = 100e6, 0.3
    t, v = sine(freq, phase, 50e-9)
    offset = phase / (2 * math.pi * freq)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert rise == near(np.arange(1, 6) / freq - offset, abs=1e-13)
    assert fall == near((np.arange(0, 5) + 0.5) / freq - offset, abs=1e-13)


def test_crossings_square_edges():
    t, v = square(250e6, 20e-9)
    assert measure.crossings(t, v, 0.9, "rise") == near(np.arange(5) * 4e-9 + 25e-12, abs=1e-15)
    assert measure.crossings(t, v, 0.9, "fall") == near(np.arange(5) * 4e-9 + 2.025e-9, abs=1e-15)


def test_crossings_ramp_slope():
    t = np.linspace(0.0, 1e-9, 7)
    assert measure.crossings(t, 2e9 * t, 0.3, "rise") == near([0.15e-9], abs=1e-18)
    assert measure.crossings(t, 2e9 * t, 0.3, "fall").size == 0
    assert measure.crossings(t, 2.0 - 2e9 * t, 0.3, "fall") == near([0.85e-9], abs=1e-18)


def test_crossings_sample_on_level():
    t = np.arange(5) * 1e-9
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert measure.crossings(t, v, 0.9, "rise") == near([1e-9])
    assert measure.crossings(t, v, 0.9, "fall") == near([3e-9])


@pytest.mark.parametrize("edge", ["rising", "RISE", "both", None])
def test_crossings_bad_edge(edge):
    t, v = sine(100e6, 0.0, 20e-9)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.9, edge)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0], [1.0]),
], ids=["length", "time order", "nan", "one point"])
def test_crossings_bad_waveform(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, "rise")


# frequency

def test_frequency_sine():
    t, v = sine(100e6, 1.0, 200e-9)
    assert measure.frequency(t, v, 0.9) == near(100e6, rel=1e-6)
    assert measure.frequency(t, v, 0.9, start=50e-9, stop=120e-9) == near(100e6, rel=1e-6)


def test_frequency_half_rate_fails():
    t, v = square(300e6, 40e-9)
    measured = measure.frequency(t, v, 0.9)
    assert measured == near(300e6, rel=1e-6)
    assert measured != near(600e6, rel=0.01)


@pytest.mark.parametrize("start, stop", [(None, None), (5e-9, 20e-9), (30e-9, None)])
def test_frequency_too_few_edges(start, stop):
    t = np.linspace(0.0, 40e-9, 4001)
    v = np.where(t > 10e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.9, start, stop)


def test_frequency_flat():
    t = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.full(t.size, 0.9 - 1e-3), 0.9)


# windowed frequency

def test_windowed_frequency_constant():
    ref = np.arange(40) * 20e-9
    out = np.arange(0.3e-9, ref[-1], 1 / 600e6)
    times, freqs = measure.windowed_frequency(out, ref, cycles=8)
    assert times == near(ref[8:])
    assert freqs == near(np.full(32, 600e6), rel=1e-9)


def test_windowed_frequency_step():
    ref = np.arange(40) * 20e-9
    low = np.arange(0.1e-9, 400e-9, 1 / 500e6)
    high = low[-1] + np.arange(1, 500) / 600e6
    times, freqs = measure.windowed_frequency(np.concatenate((low, high)), ref, cycles=8)
    assert freqs[:12] == near(500e6, rel=1e-6)
    assert freqs[20:] == near(600e6, rel=1e-6)
    assert np.all((freqs[13:20] > 500e6) & (freqs[13:20] < 600e6))
    assert np.all(np.diff(freqs[12:21]) > 0)


def test_windowed_frequency_dead_output():
    ref = np.arange(30) * 20e-9
    out = np.arange(300e-9, ref[-1], 1 / 600e6)
    times, freqs = measure.windowed_frequency(out, ref, cycles=4)
    assert np.all(np.isnan(freqs[:10]))
    assert freqs[-1] == near(600e6, rel=1e-6)


@pytest.mark.parametrize("ref, cycles", [(np.arange(8) * 20e-9, 8), (np.arange(20) * 20e-9, 0),
                                         (np.arange(20) * 20e-9, 2.5), (np.arange(20)[::-1] * 20e-9, 8)])
def test_windowed_frequency_bad_input(ref, cycles):
    out = np.arange(0.0, 400e-9, 1 / 600e6)
    with pytest.raises(MeasureError):
        measure.windowed_frequency(out, ref, cycles)


# phase error

@pytest.mark.parametrize("shift", [2e-9, -2e-9])
def test_phase_error_sign(shift):
    ref = 5e-9 + np.arange(30) * 20e-9
    times, errors = measure.phase_errors(ref, ref + shift, 20e-9)
    assert times == near(ref)
    assert errors == near(np.full(30, shift), abs=1e-15)


@pytest.mark.parametrize("early, late, nearest", [(1e-9, 3e-9, -1e-9), (3e-9, 1e-9, 1e-9)])
def test_phase_error_nearest_edge(early, late, nearest):
    ref = 5e-9 + np.arange(10) * 20e-9
    div = np.sort(np.concatenate((ref - early, ref + late)))
    times, errors = measure.phase_errors(ref, div, 20e-9)
    assert errors == near(np.full(10, nearest), abs=1e-15)


def test_phase_error_unpaired_edge():
    ref = 5e-9 + np.arange(10) * 20e-9
    div = np.delete(ref + 1e-9, 4)
    times, errors = measure.phase_errors(ref, div, 20e-9)
    assert times == near(np.delete(ref, 4))
    assert errors == near(np.full(9, 1e-9), abs=1e-15)


@pytest.mark.parametrize("div, period", [(np.array([]), 20e-9), (np.array([500e-9]), 20e-9),
                                         (np.arange(10) * 20e-9, 0.0), (np.arange(10)[::-1] * 20e-9, 20e-9)])
def test_phase_error_bad_input(div, period):
    with pytest.raises(MeasureError):
        measure.phase_errors(np.arange(10) * 20e-9, div, period)


# static phase error

@pytest.mark.parametrize("value", [30e-12, -30e-12])
def test_static_phase_error_tail(value):
    errors = np.concatenate((np.full(50, 2e-9), np.full(20, value)))
    assert measure.static_phase_error(errors) == near(30e-12, rel=1e-9)


def test_static_phase_error_is_mean():
    errors = np.tile([40e-12, -20e-12], 10)
    assert measure.static_phase_error(errors, 20) == near(10e-12, rel=1e-9)


@pytest.mark.parametrize("errors, count", [(np.zeros(19), 20), (np.zeros(20), 0),
                                           (np.append(np.zeros(19), np.nan), 20)])
def test_static_phase_error_bad_input(errors, count):
    with pytest.raises(MeasureError):
        measure.static_phase_error(errors, count)


# lock

def lock_case(bad_phase=(), bad_freq=(), cycles=80):
    errors = np.full(cycles, 10e-12)
    freqs = np.full(cycles, 1e3)
    errors[list(bad_phase)] = -1e-9
    freqs[list(bad_freq)] = -600e3
    return errors, freqs


def test_lock_reached():
    errors, freqs = lock_case(bad_phase=range(30))
    assert measure.lock_index(errors, freqs, 100e-12, 300e3) == 30


def test_lock_reached_then_lost():
    errors, freqs = lock_case(bad_phase=range(30))
    errors[75:] = 1e-9
    assert measure.lock_index(errors, freqs, 100e-12, 300e3) is None


@pytest.mark.parametrize("held, index", [(19, None), (20, 60), (21, 59)])
def test_lock_hold(held, index):
    errors, freqs = lock_case(bad_freq=range(80 - held))
    assert measure.lock_index(errors, freqs, 100e-12, 300e3, hold=20) == index


@pytest.mark.parametrize("bad_phase, bad_freq", [([40], []), ([], [40]), ([35], [45]), ([45], [35])])
def test_lock_last_violation(bad_phase, bad_freq):
    errors, freqs = lock_case(bad_phase, bad_freq)
    expected = max(bad_phase + bad_freq) + 1
    assert measure.lock_index(errors, freqs, 100e-12, 300e3) == expected


def test_lock_limits_inclusive_and_signed():
    errors = np.full(30, -100e-12)
    freqs = np.full(30, 300e3)
    assert measure.lock_index(errors, freqs, 100e-12, 300e3) == 0
    assert measure.lock_index(errors, freqs, 99e-12, 300e3) is None
    assert measure.lock_index(errors, -freqs, 100e-12, 299e3) is None


def test_lock_nan_is_out_of_lock():
    errors, freqs = lock_case()
    freqs[:8] = np.nan
    assert measure.lock_index(errors, freqs, 100e-12, 300e3) == 8


@pytest.mark.parametrize("errors, freqs, limits, hold", [
    (np.zeros(30), np.zeros(29), (1e-10, 1e3), 20),
    (np.zeros(0), np.zeros(0), (1e-10, 1e3), 20),
    (np.zeros(30), np.zeros(30), (0.0, 1e3), 20),
    (np.zeros(30), np.zeros(30), (1e-10, -1e3), 20),
    (np.zeros(30), np.zeros(30), (1e-10, 1e3), 0),
], ids=["length", "empty", "zero limit", "negative limit", "zero hold"])
def test_lock_bad_input(errors, freqs, limits, hold):
    with pytest.raises(MeasureError):
        measure.lock_index(errors, freqs, *limits, hold=hold)


def loop_edges(out_freq):
    """Reference at 50 MHz, a divider settling from 3 ns late, an output at out_freq."""
    ref = 1e-9 + np.arange(100) * 20e-9
    div = ref + 3e-9 * np.exp(-np.arange(100) / 8.0)
    out = np.arange(0.2e-9, ref[-1], 1 / out_freq)
    return ref, div, out


@pytest.mark.parametrize("out_freq, locked", [(600e6, True), (300e6, False), (1200e6, False)])
def test_lock_from_edges(out_freq, locked):
    ref, div, out = loop_edges(out_freq)
    phase_times, errors = measure.phase_errors(ref, div, 20e-9)
    freq_times, freqs = measure.windowed_frequency(out, ref, cycles=8)
    phase = measure.on_reference(ref, phase_times, errors)
    freq_error = measure.on_reference(ref, freq_times, freqs - 600e6)
    index = measure.lock_index(phase, freq_error, 50e-12, 0.001 * 600e6)

    # 3 ns * exp(-k / 8) reaches 50 ps at k = 8 ln 60
    if locked:
        assert index == math.ceil(8 * math.log(3e-9 / 50e-12))
    else:
        assert index is None


def test_on_reference_places_values():
    ref = np.arange(6) * 20e-9
    placed = measure.on_reference(ref, ref[[1, 4]], [7.0, 9.0])
    assert np.isnan(placed[[0, 2, 3, 5]]).all()
    assert placed[[1, 4]] == near([7.0, 9.0])
    with pytest.raises(MeasureError):
        measure.on_reference(ref, [30e-9], [1.0])


# power and charge

@pytest.mark.parametrize("current, power", [(-1e-3, 1.8e-3), (1e-3, -1.8e-3)])
def test_mean_power_sign(current, power):
    t = np.linspace(0.0, 100e-9, 101)
    assert measure.mean_power(t, np.full(t.size, current), 1.8, 10e-9, 90e-9) == near(power, rel=1e-12)


def test_mean_power_ramp():
    t = np.linspace(0.0, 100e-9, 1001)
    slope = 1e5
    voltage = np.full(t.size, 1.8)
    start, stop = 12.34e-9, 87.65e-9
    expected = 1.8 * slope * (start + stop) / 2
    assert measure.mean_power(t, -slope * t, voltage, start, stop) == near(expected, rel=1e-9)


@pytest.mark.parametrize("start, stop, voltage", [(-1e-9, 50e-9, 1.8), (10e-9, 101e-9, 1.8),
                                                  (50e-9, 50e-9, 1.8), (10e-9, 50e-9, np.ones(5))])
def test_mean_power_bad_input(start, stop, voltage):
    t = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.full(t.size, -1e-3), voltage, start, stop)


@pytest.mark.parametrize("offset", [-2e-6, 2e-6])
def test_net_charge_per_cycle(offset):
    period = 20e-9
    t = np.arange(0.0, 200e-9, 10e-12)
    current = offset + 20e-6 * np.sin(2 * math.pi * t / period)
    charge = measure.net_charge_per_cycle(t, current, period, 3.7e-9, 5)
    assert charge == near(offset * period, rel=1e-6)


@pytest.mark.parametrize("period, start, cycles", [(20e-9, 3e-9, 10), (0.0, 3e-9, 5),
                                                   (20e-9, 3e-9, 0), (20e-9, -1e-9, 2)])
def test_net_charge_bad_input(period, start, cycles):
    t = np.arange(0.0, 200e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.net_charge_per_cycle(t, np.zeros(t.size), period, start, cycles)


# divider counts

RATIOS = [int(ratio) for ratio in np.random.default_rng(7).integers(4, 16, size=40)]


def divider_edges(ratios, delay=0.3e-9):
    clk = np.arange(sum(ratios) + 20) * 1e-9
    div = clk[np.cumsum([0] + ratios)] + delay
    return clk, div


def test_divider_counts():
    clk, div = divider_edges(RATIOS)
    assert measure.divider_counts(clk, div) == RATIOS


@pytest.mark.parametrize("clk, div", [(np.arange(10) * 1e-9, np.array([3e-9])),
                                      (np.array([]), np.array([1e-9, 5e-9]))])
def test_divider_counts_too_few_edges(clk, div):
    with pytest.raises(MeasureError):
        measure.divider_counts(clk, div)


def test_count_errors_exact_and_miscount():
    assert measure.count_errors(RATIOS, RATIOS) == 0
    assert measure.count_errors(RATIOS, RATIOS, latency_search=False) == 0
    counts = list(RATIOS)
    counts[20] += 1
    assert measure.count_errors(counts, RATIOS) == 1
    assert measure.count_errors(counts, RATIOS, latency_search=False) == 1


@pytest.mark.parametrize("latency", [2, -2, 3, -3])
def test_count_errors_latency(latency):
    expected = list(np.random.default_rng(11).integers(4, 16, size=60))
    counts = expected[10 + latency:50 + latency]
    expected = expected[10:60]
    assert measure.best_latency(counts, expected) == (latency, 0)
    assert measure.count_errors(counts, expected) == 0
    assert measure.count_errors(counts, expected, latency_search=False) > 0


def test_count_errors_latency_outside_span():
    expected = list(np.random.default_rng(11).integers(4, 16, size=60))
    assert measure.count_errors(expected[14:54], expected[10:60]) > 0


@pytest.mark.parametrize("counts, expected", [([], [6, 7]), ([6, 7, 6], [6, 7]),
                                              ([6.5] * 10, [6] * 10), ([6] * 6, [6] * 6)],
                         ids=["no counts", "short expected", "fractional", "too short to search"])
def test_count_errors_bad_input(counts, expected):
    with pytest.raises(MeasureError):
        measure.count_errors(counts, expected)


# presented_ratios

def _ratio_waves(values, period=10e-9, change=1e-9, points=2000):
    """Ratio bits that switch to values[k] at k*period + change, sampled finely."""
    t = np.linspace(0, period * len(values), points * len(values))
    index = np.clip(((t - change) // period).astype(int), 0, len(values) - 1)
    codes = np.asarray(values)[index]
    return t, [((codes >> bit) & 1) * 1.8 for bit in range(4)]


def test_presented_ratios_reads_the_value_before_each_edge():
    t, bits = _ratio_waves([12, 5, 9, 14])
    edges = [10e-9, 20e-9, 30e-9]
    assert measure.presented_ratios(t, bits, edges, 0.9) == [12, 5, 9]


def test_presented_ratios_bit_order_is_lsb_first():
    t, bits = _ratio_waves([1, 8])
    assert measure.presented_ratios(t, bits, [5e-9, 15e-9], 0.9) == [1, 8]
    assert measure.presented_ratios(t, bits[::-1], [5e-9, 15e-9], 0.9) == [8, 1]


def test_presented_ratios_bad_input_fails():
    t, bits = _ratio_waves([4, 15])
    with pytest.raises(measure.MeasureError):
        measure.presented_ratios(t, [], [5e-9], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.presented_ratios(t, [bit[:-1] for bit in bits], [5e-9], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.presented_ratios(t, bits, [-1e-9], 0.9)


# repeated times from XSPICE event iterations

def test_repeated_times_kept_last_when_asked(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 1e-9 0.1\n 2e-9 0.2\n 2e-9 0.3\n 3e-9 0.4\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)
    table = measure.read_table(path, repeated_times="keep_last")
    assert list(table["time"]) == [1e-9, 2e-9, 3e-9]
    assert list(table["v(a)"]) == [0.1, 0.3, 0.4]


def test_time_going_back_fails_even_when_repeats_are_allowed(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 1e-9 0.1\n 3e-9 0.2\n 2e-9 0.3\n 4e-9 0.4\n")
    with pytest.raises(MeasureError, match="does not increase"):
        measure.read_table(path, repeated_times="keep_last")


def test_unknown_repeat_rule_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "run.txt", repeated_times="merge")


# settled frequency and window means

def chirp(f_start, f_end, stop, step=2e-12):
    """Sine whose frequency moves linearly from f_start to f_end over the run."""
    t = np.arange(0.0, stop + 1e-9, step)
    phase = 2 * math.pi * (f_start * t + (f_end - f_start) * t ** 2 / (2 * stop))
    return t, 0.9 + 0.9 * np.sin(phase)


def test_settled_frequency_steady():
    t, v = sine(700e6, 0.2, 201e-9)
    assert measure.settled_frequency(t, v, 0.9, 100e-9, 200e-9) == near(700e6, rel=2e-6)


@pytest.mark.parametrize("f_end", [700.6e6, 699.4e6], ids=["rising", "falling"])
def test_settled_frequency_moving_fails(f_end):
    # 0.09 % over the run is 0.02 % between the halves of the late window
    t, v = chirp(700e6, f_end, 200e-9)
    with pytest.raises(MeasureError, match="moved"):
        measure.settled_frequency(t, v, 0.9, 100e-9, 200e-9)


def test_settled_frequency_slow_drift_passes():
    t, v = chirp(700e6, 700.02e6, 200e-9)
    assert measure.settled_frequency(t, v, 0.9, 100e-9, 200e-9) == near(700.015e6, rel=2e-5)


@pytest.mark.parametrize("start, stop, tolerance", [(100e-9, 300e-9, 1e-4), (150e-9, 100e-9, 1e-4),
                                                    (100e-9, 200e-9, 0.0)])
def test_settled_frequency_bad_input(start, stop, tolerance):
    t, v = sine(700e6, 0.2, 201e-9)
    with pytest.raises(MeasureError):
        measure.settled_frequency(t, v, 0.9, start, stop, tolerance)


def test_mean_of_a_ramp_window():
    t = np.linspace(0, 10e-9, 101)
    assert measure.mean(t, 2 * t / 10e-9, 5e-9, 10e-9) == near(1.5)
    with pytest.raises(MeasureError):
        measure.mean(t, t, 5e-9, 11e-9)


# edge delays

def test_edge_delay_pairs_each_cause_with_the_next_effect():
    causes = np.arange(10) * 1e-9
    effects = causes + 120e-12
    assert measure.edge_delay(causes, effects, 500e-12) == near(120e-12, abs=1e-18)
    assert measure.edge_delay(causes[::2], effects, 500e-12) == near(120e-12, abs=1e-18)


def test_edge_delay_skips_causes_without_a_near_effect():
    causes = np.arange(12) * 1e-9
    effects = np.array([3e-9 + 300e-12, 9e-9 + 310e-12])
    assert measure.edge_delay(causes, effects, 0.5e-9) == near(305e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        measure.edge_delay(causes, effects, 0.2e-9)


# modulator phase

def test_sequence_start_skips_the_reset_value():
    expected = [10, 11, 9, 10, 10, 11, 9, 10]
    assert measure.sequence_start([8, 10, 11, 9, 10, 10], expected) == 1
    assert measure.sequence_start([10, 11, 9, 10, 10], expected) == 0


def test_sequence_start_garbled_fails():
    with pytest.raises(MeasureError, match="do not follow"):
        measure.sequence_start([8, 10, 11, 10, 10, 10], [10, 11, 9, 10, 10, 11, 9])
    with pytest.raises(MeasureError):
        measure.sequence_start([8, 10], [10, 11])


def test_modulator_phase_is_the_accumulated_ratio_error():
    phase = measure.modulator_phase([8, 10, 11, 9, 10], 10.25, 2e-9, 1)
    assert np.isnan(phase[0]) and phase[1] == 0
    assert phase[2:] == near(np.cumsum([-0.25, 0.75, -1.25, -0.25]) * 2e-9)


@pytest.mark.parametrize("ratios, n_ratio, period, start", [([], 10, 2e-9, 0), ([10, 10], 0, 2e-9, 0),
                                                             ([10, 10], 10, 2e-9, 2), ([10, 10], 10, 2e-9, 0.5)])
def test_modulator_phase_bad_input(ratios, n_ratio, period, start):
    with pytest.raises(MeasureError):
        measure.modulator_phase(ratios, n_ratio, period, start)


# pump charge and the correction check

def test_pump_charge_uses_up_for_lag_and_down_for_lead():
    errors = np.array([0.3e-9, 0.2e-9, -0.1e-9])
    assert measure.pump_charge(errors, 20e-6, 10e-6) == near(20e-6 * 0.5e-9 - 10e-6 * 0.1e-9)
    assert measure.pump_charge(-errors, 20e-6, 10e-6) == near(20e-6 * 0.1e-9 - 10e-6 * 0.5e-9)


def test_pump_charge_bad_input():
    with pytest.raises(MeasureError):
        measure.pump_charge([], 20e-6, 20e-6)
    with pytest.raises(MeasureError):
        measure.pump_charge([1e-9, np.nan], 20e-6, 20e-6)
    with pytest.raises(MeasureError):
        measure.pump_charge([1e-9], 0.0, 20e-6)


@pytest.mark.parametrize("measured, passed", [(37e-15, True), (49e-15, True), (25e-15, True),
                                              (50e-15, False), (24e-15, False), (18.5e-15, False),
                                              (-37e-15, False)],
                         ids=["equal", "high edge", "low edge", "high", "low", "half current", "swapped sign"])
def test_correction_matches_band(measured, passed):
    # 37 fC predicted: 20 % is 7.4 fC, plus 5 fC
    assert measure.correction_matches(measured, 37e-15) is passed


def test_correction_matches_needs_a_positive_prediction():
    with pytest.raises(MeasureError):
        measure.correction_matches(-37e-15, -37e-15)
    with pytest.raises(MeasureError):
        measure.correction_matches(np.nan, 37e-15)


# presented_codes, lag_correlations and ripple
def test_presented_codes_reads_sign_and_magnitude():
    t = np.array([0, 4e-9, 6e-9, 14e-9, 16e-9, 20e-9])
    magnitude = [np.array([1.8, 1.8, 0, 0, 1.8, 1.8]), np.array([0, 0, 1.8, 1.8, 0, 0]),
                 np.zeros(6), np.array([0, 0, 0, 0, 1.8, 1.8])]
    sign = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert measure.presented_codes(t, magnitude + [sign], [5e-9, 15e-9, 19e-9], 0.9) == [1, -2, 9]


def test_lag_correlations_find_the_lag_of_a_delayed_copy():
    rng = np.random.default_rng(3)
    first = rng.normal(size=400)
    second = np.roll(-first, 1)
    result = measure.lag_correlations(first, second)
    assert result[1] == pytest.approx(-1, abs=1e-9)
    assert abs(result[0]) < 0.2 and abs(result[-1]) < 0.2


def test_lag_correlations_of_a_constant_series_fail():
    with pytest.raises(measure.MeasureError):
        measure.lag_correlations(np.ones(10), np.arange(10.0))


def test_ripple_keeps_the_windows_after_start():
    times = np.array([0.1, 0.5, 0.7, 0.9])
    errors = np.array([0.05, 0.01, -0.002, 0.001])
    peak, rms = measure.ripple(times, errors, 0.6)
    assert peak == pytest.approx(0.002)
    assert rms == pytest.approx(np.sqrt((0.002 ** 2 + 0.001 ** 2) / 2))
    with pytest.raises(measure.MeasureError):
        measure.ripple(times, np.array([0, 0, np.nan, 0]), 0.6)


def decaying_ripple(amplitude, tail=6e-4):
    """Eight-cycle averages from 0 to 1.2 us: a tail decaying with 0.5 us plus a ripple of the
    modulator's 12.5-cycle pattern."""
    times = np.arange(0.16e-6, 1.2e-6, 20e-9)
    return times, tail * np.exp(-times / 0.5e-6) + amplitude * np.sin(2 * np.pi * times / 250e-9 + 0.3)


def test_ripple_after_transient_returns_the_ripple_not_the_tail():
    times, errors = decaying_ripple(1e-4)
    assert measure.ripple(times, errors, 0.6e-6)[0] > 2e-4
    peak, rms = measure.ripple_after_transient(times, errors, 0.6e-6)
    # The quadratic path takes a little of the ripple's slowest part
    assert peak == pytest.approx(1e-4, rel=0.2)
    assert rms == pytest.approx(1e-4 / math.sqrt(2), rel=0.2)


def test_ripple_after_transient_scales_with_the_ripple():
    single = measure.ripple_after_transient(*decaying_ripple(1e-4), 0.6e-6)
    double = measure.ripple_after_transient(*decaying_ripple(2e-4), 0.6e-6)
    assert double[0] == pytest.approx(2 * single[0], rel=0.05)
    assert double[1] == pytest.approx(2 * single[1], rel=0.05)


def test_ripple_after_transient_of_a_tail_alone_is_near_zero():
    peak, rms = measure.ripple_after_transient(*decaying_ripple(0.0), 0.6e-6)
    assert peak < 2e-6 and rms < 1e-6


def test_ripple_after_transient_garbled_input_fails():
    times, errors = decaying_ripple(1e-4)
    errors[-3] = np.nan
    with pytest.raises(MeasureError):
        measure.ripple_after_transient(times, errors, 0.6e-6)
    with pytest.raises(MeasureError):
        measure.ripple_after_transient(times, errors[:-1], 0.6e-6)
    with pytest.raises(MeasureError):
        measure.ripple_after_transient(times, errors, 1.15e-6)
