"""Waveform measurements"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or an input that cannot give a valid figure."""


class Table(dict):
    """Vectors of one wrdata file by name, where a missing name raises MeasureError."""

    def __init__(self, columns, source):
        super().__init__(columns)
        self.source = source

    def __missing__(self, name):
        raise MeasureError(f"{self.source}: no vector {name!r} (has {', '.join(self)})")


def read_table(path, repeated_times="error"):
    """Return the vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name.

    With repeated_times="keep_last", rows whose time equals the row before are dropped but the
    last; XSPICE event iterations can print such rows. Time that goes back always fails.
    """
    if repeated_times not in ("error", "keep_last"):
        raise MeasureError(f"repeated_times must be 'error' or 'keep_last', not {repeated_times!r}")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    # split header and rows
    lines = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names (wr_singlescale not set?)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    # parse numbers
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    # check the scale
    if repeated_times == "keep_last":
        last = np.append(np.diff(data[:, 0]) != 0, True)
        data, lines = data[last], [lines[0]] + [line for line, keep in zip(lines[1:], last) if keep]
        if data.shape[0] < 2:
            raise MeasureError(f"{path}: fewer than two distinct times")
    rising = np.diff(data[:, 0]) > 0
    if not np.all(rising):
        number = lines[int(np.argmin(rising)) + 2][0]
        raise MeasureError(f"{path}:{number}: {names[0]} does not increase")

    return Table({name: data[:, column].copy() for column, name in enumerate(names)}, path)


def _series(t, *values):
    try:
        t = np.asarray(t, dtype=float)
        values = [np.asarray(value, dtype=float) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric ({error})") from error
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("waveform needs a 1-D time vector of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.diff(t) > 0):
        raise MeasureError("time vector is not finite and strictly increasing")
    arrays = []
    for value in values:
        if value.ndim == 0:
            value = np.full(t.size, float(value))
        if value.shape != t.shape:
            raise MeasureError(f"waveform has {value.size} points, time has {t.size}")
        if not np.all(np.isfinite(value)):
            raise MeasureError("waveform holds a non-finite value")
        arrays.append(value)
    return (t, *arrays)


def _edges(edges, name):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric ({error})") from error
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D array of times")
    if not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise MeasureError(f"{name} must be finite and strictly increasing")
    return edges


def _window(t, start, stop):
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside {t[0]:.4g} to {t[-1]:.4g} s")


def _integral(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def crossings(t, v, level, edge):
    """Return the times (s) at which v crosses level on the given edge ('rise' or 'fall')."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _series(t, v)

    # A sample exactly at the level counts as high, so it gives one crossing, never two.
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # interpolate between the samples
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Return the mean frequency (Hz) of the rising crossings between start and stop."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising crossings of {level} in the window, need 2")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def windowed_frequency(out_edges, ref_edges, cycles=8):
    """Return (window end times in s, mean output frequencies in Hz) over sliding reference windows.

    Window k runs from ref_edges[k] to ref_edges[k + cycles] and is reported at its end. A window
    with fewer than two output edges reads NaN, which every limit check treats as a failure.
    """
    out_edges = _edges(out_edges, "out_edges")
    ref_edges = _edges(ref_edges, "ref_edges")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles}")
    cycles = int(cycles)
    if ref_edges.size <= cycles:
        raise MeasureError(f"{ref_edges.size} reference edges, need more than {cycles}")

    # count output edges per window
    starts = ref_edges[:-cycles]
    stops = ref_edges[cycles:]
    first = np.searchsorted(out_edges, starts, side="left")
    last = np.searchsorted(out_edges, stops, side="right") - 1
    count = last - first + 1

    # average over the edges found
    freqs = np.full(starts.size, np.nan)
    valid = count >= 2
    span = out_edges[last[valid]] - out_edges[first[valid]]
    freqs[valid] = (count[valid] - 1) / span
    return stops.copy(), freqs


def phase_errors(ref_edges, div_edges, ref_period):
    """Return (reference edge times in s, t_div - t_ref in s), positive when div lags.

    Each reference edge is paired with the nearest divider edge within half a reference period.
    A reference edge without one is left out, so spread the result with on_reference before
    judging lock.
    """
    ref_edges = _edges(ref_edges, "ref_edges")
    div_edges = _edges(div_edges, "div_edges")
    if not ref_period > 0:
        raise MeasureError(f"ref_period must be positive, not {ref_period}")
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no reference or no divider edges")

    # find the nearest divider edge
    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    lead = div_edges[before] - ref_edges
    lag = div_edges[after] - ref_edges
    errors = np.where(np.abs(lead) < np.abs(lag), lead, lag)

    # drop unpaired edges
    paired = np.abs(errors) <= ref_period / 2
    if not np.any(paired):
        raise MeasureError("no divider edge within half a reference period of any reference edge")
    return ref_edges[paired], errors[paired]


def on_reference(ref_edges, times, values):
    """Return values placed on every reference edge (NaN where an edge has none).

    Use it to align phase_errors and windowed_frequency results cycle by cycle before
    lock_index. Every time must be one of the reference edges.
    """
    ref_edges = _edges(ref_edges, "ref_edges")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasureError("times and values must be 1-D arrays of one length")
    if ref_edges.size == 0:
        raise MeasureError("no reference edges")

    # match each time to its reference edge
    after = np.clip(np.searchsorted(ref_edges, times), 0, ref_edges.size - 1)
    before = np.clip(after - 1, 0, ref_edges.size - 1)
    index = np.where(np.abs(ref_edges[before] - times) <= np.abs(ref_edges[after] - times), before, after)
    spacing = np.min(np.diff(ref_edges)) if ref_edges.size > 1 else 1e-9
    if np.any(np.abs(ref_edges[index] - times) > 1e-6 * spacing):
        raise MeasureError("a time is not one of the reference edges")

    placed = np.full(ref_edges.size, np.nan)
    placed[index] = values
    return placed


def static_phase_error(errors, count=20):
    """Return abs(mean) of the last count phase errors (s)."""
    errors = np.asarray(errors, dtype=float)
    if int(count) != count or count < 1:
        raise MeasureError(f"count must be a positive integer, not {count}")
    if errors.ndim != 1 or errors.size < count:
        raise MeasureError(f"{errors.size} phase errors, need {count}")
    tail = errors[-int(count):]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("phase errors hold a non-finite value")
    return float(abs(np.mean(tail)))


def lock_index(errors, freq_errors, phase_limit, freq_limit, hold=20):
    """Return the first reference cycle from which lock holds to the end, or None.

    Both arrays hold one entry per reference edge (spread them with on_reference), so the index
    also points into ref_edges. A cycle is in lock when abs(phase error) <= phase_limit and
    abs(frequency error) <= freq_limit. NaN is out of lock. The lock must last hold cycles or more.
    """
    errors = np.asarray(errors, dtype=float)
    freq_errors = np.asarray(freq_errors, dtype=float)
    if errors.ndim != 1 or errors.shape != freq_errors.shape:
        raise MeasureError(f"phase and frequency errors differ in length ({errors.size}, {freq_errors.size})")
    if errors.size == 0:
        raise MeasureError("no cycles to judge")
    if not (phase_limit > 0 and freq_limit > 0):
        raise MeasureError("limits must be positive")
    if int(hold) != hold or hold < 1:
        raise MeasureError(f"hold must be a positive integer, not {hold}")

    # find the last cycle out of lock
    with np.errstate(invalid="ignore"):
        good = (np.abs(errors) <= phase_limit) & (np.abs(freq_errors) <= freq_limit)
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0

    if errors.size - first < hold:
        return None
    return first


def mean_power(t, current, voltage, start, stop):
    """Return the mean power (W) delivered by a supply source between start and stop.

    ngspice reports the current of a voltage source that delivers power as negative, so the
    sign of voltage*current is flipped and a delivering supply reads positive. voltage can be
    a vector or one number.
    """
    t, current, voltage = _series(t, current, voltage)
    _window(t, start, stop)
    return -_integral(t, voltage * current, start, stop) / (stop - start)


def net_charge_per_cycle(t, current, period, start, cycles):
    """Return the signed charge (C) per period over cycles whole periods from start."""
    t, current = _series(t, current)
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles}")
    stop = start + cycles * period
    _window(t, start, stop)
    return _integral(t, current, start, stop) / cycles


def divider_counts(clk_edges, div_edges):
    """Return the number of clock rising edges in each interval between successive divider rising edges."""
    clk_edges = _edges(clk_edges, "clk_edges")
    div_edges = _edges(div_edges, "div_edges")
    if div_edges.size < 2:
        raise MeasureError(f"{div_edges.size} divider edges, need 2")
    if clk_edges.size == 0:
        raise MeasureError("no clock edges")

    # count clock edges in [div k, div k+1)
    marks = np.searchsorted(clk_edges, div_edges, side="left")
    return [int(count) for count in np.diff(marks)]


def best_latency(counts, expected, span=3):
    """Return (latency, mismatches) for the shift of expected within +-span that matches counts best.

    counts[k] is compared with expected[k + latency] for k from span to len(counts) - span, so
    every latency is judged on the same cycles. Ties go to the smaller shift.
    """
    counts, expected = _count_sequences(counts, expected)
    if int(span) != span or span < 0:
        raise MeasureError(f"span must be a whole number of cycles, not {span}")
    span = int(span)
    if counts.size <= 2 * span:
        raise MeasureError(f"{counts.size} counts, need more than {2 * span} to search latency")

    # try each shift on the same cycles
    compared = np.arange(span, counts.size - span)
    best = None
    for latency in sorted(range(-span, span + 1), key=lambda shift: (abs(shift), shift)):
        mismatches = int(np.count_nonzero(counts[compared] != expected[compared + latency]))
        if best is None or mismatches < best[1]:
            best = (latency, mismatches)
    return best


def count_errors(counts, expected, latency_search=True):
    """Return the number of divider cycles whose count differs from the expected ratio.

    With latency_search the expected sequence is first shifted by the best latency within
    +-3 cycles (best_latency), and the first and last 3 counts are not judged. Only the counted
    cycles are compared, so check the number of counts against the run as well.
    """
    if latency_search:
        return best_latency(counts, expected, 3)[1]
    counts, expected = _count_sequences(counts, expected)
    return int(np.count_nonzero(counts != expected[:counts.size]))


def _count_sequences(counts, expected):
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.ndim != 1 or expected.ndim != 1 or counts.size == 0:
        raise MeasureError("counts and expected must be non-empty 1-D sequences")
    if expected.size < counts.size:
        raise MeasureError(f"expected sequence has {expected.size} entries for {counts.size} counts")
    for name, sequence in (("counts", counts), ("expected", expected)):
        if not np.issubdtype(sequence.dtype, np.integer):
            if not (np.issubdtype(sequence.dtype, np.floating) and np.all(sequence == np.round(sequence))):
                raise MeasureError(f"{name} must hold whole numbers")
    return counts.astype(np.int64), expected.astype(np.int64)


def presented_ratios(t, bits, edges, level):
    """Return the ratio that the bit waveforms (LSB first) present at the last sample before each edge."""
    if not bits:
        raise MeasureError("no ratio bits")
    t, *waves = _series(t, *bits)
    edges = _edges(edges, "edges")
    indices = np.searchsorted(t, edges, side="left") - 1
    if np.any(indices < 0):
        raise MeasureError("an edge comes before the first sample")
    return [sum(int(wave[index] > level) << bit for bit, wave in enumerate(waves)) for index in indices]


def presented_codes(t, bits, edges, level):
    """Return the signed cancellation code that sign-magnitude bits (magnitude LSB first, the
    sign last, set for a negative code) present at the last sample before each edge."""
    if len(bits) < 2:
        raise MeasureError("a code needs magnitude bits and a sign bit")
    magnitudes = presented_ratios(t, bits[:-1], edges, level)
    signs = presented_ratios(t, bits[-1:], edges, level)
    return [-magnitude if sign else magnitude for magnitude, sign in zip(magnitudes, signs)]


def lag_correlations(first, second, lags=(-1, 0, 1)):
    """Return {lag: Pearson correlation of first[k] with second[k + lag]} over the pairs that
    both hold. A constant series has no correlation and raises MeasureError."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise MeasureError(f"series of shapes {first.shape} and {second.shape} can't be paired")
    result = {}
    for lag in lags:
        if lag >= 0:
            a, b = first[:first.size - lag], second[lag:]
        else:
            a, b = first[-lag:], second[:second.size + lag]
        kept = np.isfinite(a) & np.isfinite(b)
        a, b = a[kept], b[kept]
        if a.size < 3 or np.std(a) == 0 or np.std(b) == 0:
            raise MeasureError(f"lag {lag}: {a.size} pairs, or a constant series, give no correlation")
        result[lag] = float(np.corrcoef(a, b)[0, 1])
    return result


def ripple_after_transient(times, frequency_errors, start, order=2):
    """Return (peak, rms) of the relative frequency errors timed at or after start, less their
    mean path: the least-squares polynomial of the given order in time over those samples."""
    times, frequency_errors = np.asarray(times, dtype=float), np.asarray(frequency_errors, dtype=float)
    if times.ndim != 1 or times.shape != frequency_errors.shape:
        raise MeasureError("times and frequency errors must be 1-D arrays of one length")
    if int(order) != order or order < 0:
        raise MeasureError(f"order must be a whole number, not {order}")
    kept = times >= start
    if np.count_nonzero(kept) < 2 * (order + 1) + 4:
        raise MeasureError(f"{np.count_nonzero(kept)} frequency windows end after {start * 1e6:.3f} us, "
                           f"too few to take off a path of order {order}")
    kept_times, kept_errors = times[kept], frequency_errors[kept]
    if not (np.all(np.isfinite(kept_errors)) and np.all(np.isfinite(kept_times))):
        raise MeasureError("a frequency window after the start holds too few edges")

    # Fit the mean path on a scaled time axis
    scaled = (kept_times - kept_times[0]) / max(kept_times[-1] - kept_times[0], 1e-30)
    path = np.polyval(np.polyfit(scaled, kept_errors, int(order)), scaled)
    rest = kept_errors - path
    return float(np.max(np.abs(rest))), float(np.sqrt(np.mean(rest ** 2)))


def ripple(times, frequency_errors, start):
    """Return (peak, rms) of the relative frequency errors timed at or after start."""
    times, frequency_errors = np.asarray(times, dtype=float), np.asarray(frequency_errors, dtype=float)
    kept = frequency_errors[times >= start]
    if kept.size == 0:
        raise MeasureError(f"no frequency window ends after {start * 1e6:.3f} us")
    if not np.all(np.isfinite(kept)):
        raise MeasureError("a frequency window after the start holds too few edges")
    return float(np.max(np.abs(kept))), float(np.sqrt(np.mean(kept ** 2)))


def mean(t, y, start, stop):
    """Return the time average of y between start and stop."""
    t, y = _series(t, y)
    _window(t, start, stop)
    return _integral(t, y, start, stop) / (stop - start)


def settled_frequency(t, v, level, start, stop, tolerance=1e-4):
    """Return the mean frequency (Hz) of the rising crossings between start and stop.

    The window's two halves are also measured on their own, and a difference between them of
    more than tolerance (relative) raises MeasureError, since the oscillator is still moving.
    """
    t, v = _series(t, v)
    _window(t, start, stop)
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    middle = (start + stop) / 2
    first = frequency(t, v, level, start, middle)
    second = frequency(t, v, level, middle, stop)
    if abs(second / first - 1) > tolerance:
        raise MeasureError(f"frequency moved by {(second / first - 1) * 100:+.4f} % between the halves of "
                           f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns, limit {tolerance * 100:.4f} %")
    return frequency(t, v, level, start, stop)


def edge_delay(cause_edges, effect_edges, limit):
    """Return the mean delay (s) from each cause edge to the first effect edge after it.

    Cause edges with no effect edge within limit are skipped; none paired raises MeasureError.
    """
    cause_edges = _edges(cause_edges, "cause_edges")
    effect_edges = _edges(effect_edges, "effect_edges")
    if not limit > 0:
        raise MeasureError(f"limit must be positive, not {limit}")
    index = np.searchsorted(effect_edges, cause_edges, side="right")
    inside = index < effect_edges.size
    delays = effect_edges[index[inside]] - cause_edges[inside]
    delays = delays[delays <= limit]
    if delays.size == 0:
        raise MeasureError(f"no effect edge within {limit * 1e12:.0f} ps of a cause edge")
    return float(np.mean(delays))



def sequence_start(presented, expected, tail=3):
    """Return the index of presented from which it follows expected from its start.

    presented must match expected from that index to its end. Edges before the start (a reset
    value, say) are allowed up to tail entries; no match raises MeasureError.
    """
    presented, expected = np.asarray(presented), np.asarray(expected)
    if presented.ndim != 1 or expected.ndim != 1 or presented.size <= tail:
        raise MeasureError(f"{presented.size} presented ratios, need more than {tail}")
    for start in range(tail + 1):
        length = presented.size - start
        if expected.size >= length and np.array_equal(presented[start:], expected[:length]):
            return start
    raise MeasureError(f"the presented ratios {list(presented[:12])} ... do not follow the modulator's "
                       f"sequence {list(expected[:12])} ... from any of the first {tail + 1} edges")


def modulator_phase(presented, n_ratio, period, start):
    """Return the modulator's own phase at each divider edge (s), NaN before start.

    presented[k] sets the interval from divider edge k to k + 1, so the phase at edge k is the
    sum of (presented - n_ratio) over the edges from start to k - 1, times the output period.
    """
    presented = np.asarray(presented, dtype=float)
    if presented.ndim != 1 or presented.size == 0:
        raise MeasureError("no presented ratios")
    if not (n_ratio > 0 and period > 0):
        raise MeasureError(f"ratio ({n_ratio}) and period ({period}) must be positive")
    if int(start) != start or not 0 <= start < presented.size:
        raise MeasureError(f"start {start} is not an edge of {presented.size}")
    start = int(start)
    phase = np.full(presented.size + 1, np.nan)
    phase[start] = 0.0
    phase[start + 1:] = np.cumsum(presented[start:] - n_ratio) * period
    return phase


def pump_charge(errors, up_current, down_current):
    """Return the net charge (C) that an ideal pump puts into C1 for the given phase errors.

    A positive error (the divider lags) turns UP on for that time, a negative one DOWN.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors must be a non-empty, finite 1-D array")
    if not (up_current > 0 and down_current > 0):
        raise MeasureError(f"pump currents must be positive (UP {up_current}, DOWN {down_current})")
    return float(up_current * np.sum(errors[errors > 0]) + down_current * np.sum(errors[errors < 0]))


def correction_matches(measured, predicted, relative=0.2, floor=5e-15):
    """Return True when the measured charge is within relative of the predicted one, plus floor.

    The prediction must be positive (the reference ahead corrects upwards), so a swapped sign fails.
    """
    if not (np.isfinite(measured) and np.isfinite(predicted)):
        raise MeasureError(f"charges must be finite (measured {measured}, predicted {predicted})")
    if not predicted > 0:
        raise MeasureError(f"the predicted correction {predicted * 1e15:.2f} fC is not positive")
    return bool(abs(measured - predicted) <= relative * predicted + floor)


# Cancellation code fitted jointly on its lags. MASH 1-1's edge error is a first difference, so
# neighbouring codes correlate about -0.5, and a fit at lag 0 alone reads a code one edge off as
# a weight of about -0.5, like a reversed sign. Every fit of the code is therefore the joint one.
CODE_LAGS = (-1, 0, 1)
CODE_FIT_ROWS = 6
# Belsley's condition index above which columns count as collinear
CODE_FIT_CONDITION = 30


def lagged_code_fit(values, codes, scale=1.0, lags=CODE_LAGS, min_rows=CODE_FIT_ROWS,
                    max_condition=CODE_FIT_CONDITION):
    """Least-squares fit of values[k] = sum of weight[lag] * codes[k + lag] * scale[k] + offset.

    Rows are the k below len(values) for which every lag holds a code; codes may run past the
    values. scale is one number or one per value. Returns {"weights": {lag: weight}, "errors":
    {lag: standard error}, "offset", "rows", "condition", "residual_rms"}. Too few rows, codes that
    are all zero, or columns whose condition index (each scaled to unit length) passes
    max_condition raise MeasureError, since such a fit can't tell gain from alignment.
    """
    fit = pooled_code_fit([(values, codes, scale)], lags, min_rows, max_condition)
    fit["offset"] = fit.pop("offsets")[0]
    return fit


def _lagged_rows(values, codes, scale, lags):
    """(code columns times scale, values) of one sequence's rows for lagged_code_fit."""
    values = np.asarray(values, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if values.ndim != 1 or codes.ndim != 1 or codes.size < values.size:
        raise MeasureError(f"{values.size} values need as many codes or more, as 1-D arrays (got {codes.size})")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(codes))):
        raise MeasureError("values and codes must be finite")
    if np.any(codes != np.round(codes)):
        raise MeasureError("codes must be whole numbers")
    scale = np.asarray(scale, dtype=float)
    scale = np.full(values.shape, float(scale)) if scale.ndim == 0 else scale
    if scale.shape != values.shape or not np.all(np.isfinite(scale)) or np.any(scale == 0):
        raise MeasureError("scale must be one finite, non-zero number or one per value")
    rows = np.arange(max(0, -min(lags)), min(values.size, codes.size - max(0, max(lags))))
    columns = np.column_stack([codes[rows + lag] * scale[rows] for lag in lags]) if rows.size \
        else np.zeros((0, len(lags)))
    return columns, values[rows]


def pooled_code_fit(cases, lags=CODE_LAGS, min_rows=CODE_FIT_ROWS, max_condition=CODE_FIT_CONDITION):
    """lagged_code_fit over several sequences, each a (values, codes, scale) with its own offset:
    one weight per lag over all their rows, and "offsets", one per sequence."""
    lags = tuple(lags)
    if not lags or len(set(lags)) != len(lags):
        raise MeasureError(f"lags {lags} must be distinct and at least one")
    if not cases:
        raise MeasureError("no sequence to fit")
    parts = [_lagged_rows(values, codes, scale, lags) for values, codes, scale in cases]
    rows = sum(columns.shape[0] for columns, _ in parts)
    needed = max(min_rows, len(lags) + len(cases) + 1)
    if rows < needed:
        raise MeasureError(f"{rows} cycles hold a code at every lag {lags}, {needed} needed")
    lagged = np.vstack([columns for columns, _ in parts])
    if not np.any(lagged):
        raise MeasureError("every code in the fit is zero")
    live = int(np.count_nonzero(lagged[:, lags.index(0) if 0 in lags else 0]))
    if live < min_rows:
        raise MeasureError(f"{live} of the {rows} cycles fitted have a code other than zero, {min_rows} needed")

    # One offset column for each sequence
    offsets = np.zeros((rows, len(cases)))
    first = 0
    for index, (columns, _) in enumerate(parts):
        offsets[first:first + columns.shape[0], index] = 1.0
        first += columns.shape[0]
    design = np.hstack([lagged, offsets])
    targets = np.concatenate([values for _, values in parts])

    # Refuse collinear columns before solving
    lengths = np.linalg.norm(design, axis=0)
    if np.any(lengths == 0):
        empty = int(np.argmin(lengths))
        what = f"the code at lag {lags[empty]} is zero" if empty < len(lags) else "a sequence has no row"
        raise MeasureError(f"{what} in every cycle fitted")
    normalised = design / lengths
    singular = np.linalg.svd(normalised, compute_uv=False)
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else float("inf")
    if not condition <= max_condition:
        raise MeasureError(f"the codes at lags {lags} and the offset are collinear over the {rows} "
                           f"cycles fitted (condition index {condition:.3g}, limit {max_condition})")

    # Solve on columns of unit length, since charges in coulombs sit 15 decades below the offset's
    solution, _, _, _ = np.linalg.lstsq(normalised, targets, rcond=None)
    residual = targets - normalised @ solution
    variance = float(residual @ residual) / (rows - design.shape[1])
    covariance = np.linalg.inv(normalised.T @ normalised) * variance / np.outer(lengths, lengths)
    solution = solution / lengths
    return {"weights": {lag: float(weight) for lag, weight in zip(lags, solution)},
            "errors": {lag: float(np.sqrt(covariance[index, index])) for index, lag in enumerate(lags)},
            "offsets": [float(value) for value in solution[len(lags):]], "rows": int(rows),
            "condition": condition, "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def cycle_charges(t, current, bounds, origins):
    """(charges, moments): the integral of current over each span from bounds[k] to bounds[k + 1],
    and of (t - origins[k]) times current over the same span, by trapezoid sums over the saved
    points. ngspice's meas integ weights the points as Simpson's rule does and misreads
    trapezoidal ringing by up to 3 %, so it is not used."""
    t, current = _series(t, current)
    bounds = _edges(bounds, "bounds")
    origins = np.asarray(origins, dtype=float)
    if bounds.size < 2:
        raise MeasureError(f"{bounds.size} bounds make no span")
    if origins.shape != (bounds.size - 1,) or not np.all(np.isfinite(origins)):
        raise MeasureError(f"{origins.size} origins for {bounds.size - 1} spans")
    _window(t, bounds[0], bounds[-1])
    charges = np.array([_integral(t, current, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])
    moments = np.array([_integral(t, (t - origin) * current, start, stop)
                        for start, stop, origin in zip(bounds[:-1], bounds[1:], origins)])
    return charges, moments


def code_centroid(charges, moments, designed, least=0.25):
    """(pooled, latest) centroid (s) of the charge after each cycle's origin, over the cycles with
    a designed charge: pooled is the sum of sign * moment over the sum of sign * charge, with the
    sign of each designed charge, and latest the largest of the cycles' own moment over charge.
    A cycle whose charge is not at least `least` of its designed charge, in its sign, has no
    centroid to speak of, and raises MeasureError."""
    charges, moments, designed = (np.asarray(values, dtype=float) for values in (charges, moments, designed))
    if not (charges.ndim == 1 and charges.shape == moments.shape == designed.shape):
        raise MeasureError("charges, moments and designed charges must be 1-D arrays of one length")
    if not np.all(np.isfinite(np.concatenate([charges, moments, designed]))):
        raise MeasureError("charges, moments and designed charges must be finite")
    kept = designed != 0
    if not np.any(kept):
        raise MeasureError("no cycle has a designed charge")
    sign = np.sign(designed[kept])
    share = charges[kept] * sign / np.abs(designed[kept])
    if np.any(share < least):
        worst = int(np.argmin(share))
        raise MeasureError(f"a cycle carries {share[worst] * 100:.1f} % of its designed charge, "
                           f"under the {least * 100:.0f} % that a centroid needs")
    pooled = float(np.sum(sign * moments[kept]) / np.sum(sign * charges[kept]))
    return pooled, float(np.max(moments[kept] / charges[kept]))


def charge(t, current, start, stop):
    """Return the charge (C) of a current from start to stop, by the trapezoid rule over the saved points."""
    t, current = _series(t, current)
    _window(t, start, stop)
    return _integral(t, current, start, stop)


def period_charges(t, current, centres, period):
    """Return the charge (C) of a current over one period centred on each of the given times,
    by the trapezoid rule over the saved points."""
    t, current = _series(t, current)
    centres = _edges(centres, "centres")
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    charges = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        _window(t, start, stop)
        charges.append(_integral(t, current, start, stop))
    return np.array(charges)


def charge_balance(errors, charges, pump_current, relative=0.2, precision=0.1, spread=50e-12, minimum=6):
    """Fit each cycle's charge into C1 to its phase error (div_out less ref_in), Q = G dt + Q0.

    Returns {"offset": -Q0/G (s), "gain": G (A), "intercept": Q0 (C), "gain_error": the standard
    error of G (A)}. The phase error at which the pump's net charge vanishes is the static phase
    error. A fit whose G is not within relative of pump_current, or is known to worse than
    precision of itself, raises: a dead pump, a scaled or reversed phase error, or too little
    spread in the phase errors gives no figure.
    """
    try:
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"phase errors and charges must be numeric ({error})") from error
    if errors.ndim != 1 or charges.shape != errors.shape:
        raise MeasureError(f"phase errors ({errors.shape}) and charges ({charges.shape}) must be 1-D and "
                           f"of one length")
    if errors.size < minimum:
        raise MeasureError(f"{errors.size} cycles, {minimum} needed for the charge balance")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a phase error or a charge is not finite")
    if not (np.isfinite(pump_current) and pump_current > 0):
        raise MeasureError(f"the pump current must be positive, not {pump_current}")
    if np.ptp(errors) < spread:
        raise MeasureError(f"the phase errors span {np.ptp(errors) * 1e12:.1f} ps, {spread * 1e12:.0f} ps needed")

    # Fit the line and the standard error of its slope
    design = np.column_stack([errors, np.ones_like(errors)])
    (gain, intercept), *_ = np.linalg.lstsq(design, charges, rcond=None)
    residual = charges - design @ np.array([gain, intercept])
    variance = float(residual @ residual) / (errors.size - 2)
    gain_error = float(np.sqrt(variance / np.sum((errors - errors.mean()) ** 2)))

    # Refuse a slope that the pump current cannot explain
    described = (f"G = {gain * 1e6:.3f} uA (standard error {gain_error * 1e6:.3f} uA) against a pump "
                 f"current of {pump_current * 1e6:.3f} uA")
    if not gain > 0:
        raise MeasureError(f"the charge into C1 does not rise with the phase error: {described}")
    if gain_error > precision * gain:
        raise MeasureError(f"the charge balance is too noisy: {described}")
    if abs(gain - pump_current) > relative * pump_current:
        raise MeasureError(f"the charge balance's slope is off the pump current: {described}")
    return {"offset": float(-intercept / gain), "gain": float(gain), "intercept": float(intercept),
            "gain_error": gain_error}
