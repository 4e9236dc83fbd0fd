"""Phase-domain loop model."""

import math
from dataclasses import dataclass, fields
from functools import lru_cache

import numpy as np
from scipy import interpolate, optimize, signal

from mastip import mash
from mastip.mash import (ACC_BITS, ACC_MASK, DITHER_SEED, LFSR_BITS, LFSR_MASK, LFSR_TAP, RATIO_MAX, RATIO_MIN,
                         mash_offsets)

FRAC_SCALE = 1 << ACC_BITS
SETTLE_TOLERANCE = 1e-3
AVERAGE_CYCLES = 8
RIPPLE_WINDOW = (3e-6, 6e-6)
MASH_CYCLES = 1 << 18
CANCEL_STEPS = 16
CANCEL_CODE_MAX = 15
LOCKED_CYCLES = (100, 250)
WELCH_SEGMENT = 1 << 14
PADE_ORDER = 4


class ModelError(ValueError):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be positive and finite, not {value}")
    return value


def _not_negative(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not (math.isfinite(value) and value >= 0):
        raise ModelError(f"{name} must be zero or positive and finite, not {value}")
    return value


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0:
        raise ModelError("frequencies must be a non-empty 1-D array")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequencies must be positive and finite")
    return f


def _setting(name, setting):
    try:
        n_int, frac = (int(part) for part in setting)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be (n_int, frac), not {setting!r}") from None
    if not (1 <= n_int <= 15 and 0 <= frac <= ACC_MASK):
        raise ModelError(f"{name} {setting!r} is outside n_int 1..15, frac 0..{ACC_MASK}")
    return n_int, frac


@dataclass(frozen=True)
class Loop:
    """Loop parameters. k_cco is in Hz of f_vco per A into the pole node, g_vi in A/V from vctrl
    to the pole node, i_cp and i_d are the pump and damping currents during a pulse. The cancel
    cell puts −cancel_gain · I_d · T_out · c/16 into the pole node at each divider edge, with its
    centroid cancel_centroid (s) after the edge; a gain of 0 leaves it out."""

    f_ref: float
    n_ratio: float
    k_cco: float
    g_vi: float
    i_cp: float
    c1: float
    i_d: float
    f_pole: float
    cancel_gain: float = 0.0
    cancel_centroid: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            check = _not_negative if field.name.startswith("cancel_") else _positive
            object.__setattr__(self, field.name, check(field.name, getattr(self, field.name)))

    @property
    def f_vco(self):
        return 2 * self.n_ratio * self.f_ref

    @property
    def f_out(self):
        return self.n_ratio * self.f_ref

    @property
    def crossover_hz(self):
        """Crossover set by the damping path alone, K_cco · I_d / (4π N)."""
        return self.k_cco * self.i_d / (4 * math.pi * self.n_ratio)

    @property
    def zero_hz(self):
        return self.g_vi * self.i_cp / (2 * math.pi * self.c1 * self.i_d)


@dataclass(frozen=True)
class NoiseSources:
    """Device noise. Pump and pole-node noise are current PSDs in A²/Hz (white + flicker / f), the
    pump's with UP and DN both on, and the ring's is L(Δf) = ring_white / Δf² + ring_flicker / Δf³ at
    f_vco. pump_duty is the reset overlap as a share of the reference period."""

    pump_white: float
    pump_flicker: float
    pump_duty: float
    pole_white: float
    pole_flicker: float
    ring_white: float
    ring_flicker: float

    def __post_init__(self):
        for field in fields(self):
            object.__setattr__(self, field.name, _not_negative(field.name, getattr(self, field.name)))
        if self.pump_duty > 1:
            raise ModelError(f"pump_duty is a share of the reference period, not {self.pump_duty}")


# s-domain loop

def _vco_path(loop, s):
    """Output phase (rad at clk_out) per A into the pole node."""
    return math.pi * loop.k_cco / (s * (1 + s / (2 * math.pi * loop.f_pole)))


def open_loop(loop, f):
    """L(s) = K_cco / (2N) · (I_d + g_vi · I_cp / (C1 s)) / (s (1 + s/ω_p)) · e^(−sT/2)."""
    s = 2j * math.pi * _frequencies(f)
    proportional = loop.i_d + loop.g_vi * loop.i_cp / (loop.c1 * s)
    pole = 1 + s / (2 * math.pi * loop.f_pole)
    delay = np.exp(-s / (2 * loop.f_ref))
    return loop.k_cco / (2 * loop.n_ratio) * proportional / (s * pole) * delay


def cancel_path(loop, f):
    """Output phase per unit of cancel code (in periods) over 1 + L: the proportional path's share
    of L, scaled by the cancel gain and delayed by its centroid. Zero with the gain at 0."""
    s = 2j * math.pi * _frequencies(f)
    pole = 1 + s / (2 * math.pi * loop.f_pole)
    delay = np.exp(-s / (2 * loop.f_ref) - s * loop.cancel_centroid)
    proportional = loop.k_cco / (2 * loop.n_ratio) * loop.i_d / (s * pole) * delay
    return loop.cancel_gain * proportional / (1 + open_loop(loop, f))


def closed_loop(loop, f):
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def _response_grid(loop):
    low = min(loop.zero_hz, loop.crossover_hz) / 100
    return np.geomspace(low, loop.f_ref / 2, 4000)


def peaking_db(loop):
    """Largest gain of |H| in dB over the band up to f_ref / 2."""
    grid = _response_grid(loop)
    magnitude = np.abs(closed_loop(loop, grid))
    top = int(np.argmax(magnitude))
    if top in (0, grid.size - 1):
        return float(20 * np.log10(magnitude[top]))

    # Refine the maximum between its grid neighbours
    result = optimize.minimize_scalar(
        lambda log_f: -abs(closed_loop(loop, [10 ** log_f])[0]),
        bounds=(math.log10(grid[top - 1]), math.log10(grid[top + 1])), method="bounded",
        options={"xatol": 1e-9})
    return float(20 * np.log10(max(-result.fun, magnitude[top])))


def bandwidth_hz(loop):
    """−3 dB point of |H|, the first fall through 1/√2 above the peak."""
    grid = _response_grid(loop)
    level = np.abs(closed_loop(loop, grid)) ** 2 - 0.5
    top = int(np.argmax(level))
    below = np.nonzero(level[top:] < 0)[0]
    if below.size == 0:
        raise ModelError("|H| stays above −3 dB up to f_ref / 2")

    # Refine the crossing on a log scale
    index = top + int(below[0])
    return float(10 ** optimize.brentq(
        lambda log_f: abs(closed_loop(loop, [10 ** log_f])[0]) ** 2 - 0.5,
        math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-12))


def unity_gain_hz(loop):
    """Frequency where |L| crosses 1."""
    grid = _response_grid(loop)
    level = np.abs(open_loop(loop, grid)) - 1
    below = np.nonzero(level < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("|L| has no unity crossing below f_ref / 2")
    index = int(below[0])
    return float(10 ** optimize.brentq(
        lambda log_f: abs(open_loop(loop, [10 ** log_f])[0]) - 1,
        math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-12))


# Noise

def edge_errors(ratios, n_int, words):
    """Each divider edge's error φ in output periods, positive when late, for the edge that ends
    each ratio's cycle: the running sum of ratio − n_int − word/2^16, where word is the
    modulator's input (frac plus the dither bit) of the cycle before, as the ratio takes it.

    The sum fixes φ up to a constant, and since the modulator's own error (e2[k−1] − e2[k])
    sums to a bounded value, its mean over the sequence is taken as zero.
    """
    ratios = np.asarray(ratios, dtype=float)
    words = np.asarray(words, dtype=float)
    earlier = np.concatenate((words[..., :1], words[..., :-1]), axis=-1)
    running = np.cumsum(ratios - n_int - earlier / FRAC_SCALE, axis=-1)
    return running - running.mean(axis=-1, keepdims=True)


def cancel_codes(phi):
    """c = round(16 φ) with ties towards minus, as the RTL rounds, clamped to ±15."""
    return np.clip(np.ceil(CANCEL_STEPS * np.asarray(phi) - 0.5), -CANCEL_CODE_MAX, CANCEL_CODE_MAX)


def _dither_words(frac, dither, cycles):
    """The modulator's input word of each cycle from reset, as mash_ratios takes it."""
    return frac + np.asarray(mash.dither_bits(cycles, dither), dtype=float)


@lru_cache(maxsize=32)
def _mash_spectrum(n_int, frac, dither, f_ref):
    """Welch grid, the PSD of the edge error, the PSD of the cancel code c/16 and their
    cross-spectrum E[conj(edge error) · code]."""
    offsets = np.array(mash_offsets(n_int, frac, dither_en=dither, cycles=MASH_CYCLES), dtype=float)

    # Divider edge error in output periods, one MASH step per period
    edge_error = np.cumsum(offsets - offsets.mean())
    options = dict(fs=f_ref, window="hann", nperseg=WELCH_SEGMENT, detrend="linear", scaling="density")
    f, density = signal.welch(edge_error, **options)

    # Round the modulator's own error to the cancel code, which leaves out the dither's slow walk
    code = cancel_codes(edge_errors(offsets + n_int, n_int, _dither_words(frac, dither, MASH_CYCLES))) / CANCEL_STEPS
    _, code_density = signal.welch(code, **options)
    _, cross = signal.csd(edge_error, code, **options)
    return f, density, code_density, cross


def _on_grid(f, grid, density):
    """Interpolate on the Welch grid, extended below its first bin as f²."""
    first = grid[1]
    result = np.interp(f, grid, density.real) + 1j * np.interp(f, grid, density.imag)
    low = f < first
    result[low] = density[1] * (f[low] / first) ** 2
    return result if np.iscomplexobj(density) else result.real


def mash_edge_psd(f, f_ref, n_int, frac, dither=False):
    """One-sided PSD (periods²/Hz) of the divider edge error from the bit-exact MASH sequence.

    Below the first Welch bin the density is extended as f², the first-difference law of the
    accumulated quantisation error.
    """
    f = _frequencies(f)
    f_ref = _positive("f_ref", f_ref)
    n_int, frac = _setting("mash setting", (n_int, frac))
    if np.any(f > f_ref / 2 * (1 + 1e-12)):
        raise ModelError("the MASH spectrum ends at f_ref / 2")
    grid, density, _, _ = _mash_spectrum(n_int, frac, bool(dither), f_ref)
    return _on_grid(f, grid, density)


def mash_output_psd(loop, f, n_int, frac, dither=False):
    """One-sided PSD (rad²/Hz) of clk_out's phase from the MASH, with the loop's cancellation.

    The integral path sees the edge error φ, the proportional path the residual φ − gain · c/16
    delayed by the cancel centroid.
    """
    f = _frequencies(f)
    n_int, frac = _setting("mash setting", (n_int, frac))
    if np.any(f > loop.f_ref / 2 * (1 + 1e-12)):
        raise ModelError("the MASH spectrum ends at f_ref / 2")
    grid, density, code_density, cross = _mash_spectrum(n_int, frac, bool(dither), loop.f_ref)
    through = closed_loop(loop, f)
    output = np.abs(through) ** 2 * _on_grid(f, grid, density)
    if loop.cancel_gain:
        cancel = cancel_path(loop, f)
        output = (output + np.abs(cancel) ** 2 * _on_grid(f, grid, code_density)
                  - 2 * np.real(np.conj(through) * cancel * _on_grid(f, grid, cross)))
    return (2 * math.pi) ** 2 * output


def pump_duty(overlap, phase_errors=None, f_ref=None):
    """(white, flicker) shares of the pump's on-state noise over a reference period.

    Each of UP and DN is on for the reset overlap plus its own pulse, and carries half of the
    on-state noise. White noise scales with the mean on-time, while flicker, being slow, scales
    with the square of each source's mean duty. Without phase errors both sources see the overlap
    alone.
    """
    overlap = _not_negative("overlap", overlap)
    if phase_errors is None:
        return overlap, overlap ** 2
    f_ref = _positive("f_ref", f_ref)
    errors = np.asarray(phase_errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("phase_errors must be a non-empty array of finite times")
    up = overlap + np.mean(np.maximum(errors, 0.0)) * f_ref
    down = overlap + np.mean(np.maximum(-errors, 0.0)) * f_ref
    return float((up + down) / 2), float((up ** 2 + down ** 2) / 2)


def noise_by_source(loop, f, sources, mash=None, phase_errors=None):
    """Phase noise at clk_out per source.

    Returns {"pump", "pole", "ring"[, "mash"]: S_φ(f)}, one-sided, in rad²/Hz at clk_out
    (f_out = f_vco / 2). The reference is taken as clean. Pump, pole-node and ring figures are
    estimates from simulated sensitivities and device noise, since the simulator's transient
    devices are silent and it has no periodic noise analysis. mash = (n_int, frac, dither) adds
    the quantisation of the bit-exact MASH 1-1 sequence with the loop's cancellation, and f must
    then end at f_ref / 2. phase_errors (t_div − t_ref, s) set the pump's duty beside its reset
    overlap; without them the pump is taken as on for the overlap alone.
    """
    f = _frequencies(f)
    if not isinstance(sources, NoiseSources):
        raise ModelError("sources must be a NoiseSources")
    s = 2j * math.pi * f
    error = 1 / (1 + open_loop(loop, f))
    to_output = _vco_path(loop, s) * error

    # Pump noise reaches the pole node through C1 and the V-I converter
    white_share, flicker_share = pump_duty(sources.pump_duty, phase_errors, loop.f_ref)
    pump = white_share * sources.pump_white + flicker_share * sources.pump_flicker / f
    pole = sources.pole_white + sources.pole_flicker / f
    spectra = {
        "pump": pump * np.abs(loop.g_vi / (loop.c1 * s) * to_output) ** 2,
        "pole": pole * np.abs(to_output) ** 2,
    }

    # Halve the ring's phase at the ÷2, a quarter in power
    ring = sources.ring_white / f ** 2 + sources.ring_flicker / f ** 3
    spectra["ring"] = 2 * ring / 4 * np.abs(error) ** 2

    # One MASH step is one output period
    if mash is not None:
        try:
            n_int, frac, dither = mash
        except (TypeError, ValueError):
            raise ModelError(f"mash must be (n_int, frac, dither), not {mash!r}") from None
        spectra["mash"] = mash_output_psd(loop, f, n_int, frac, dither)
    return spectra


def mash_closed_form(f, f_ref):
    """(2π)² / (6 f_ref) · |2 sin(π f / f_ref)|², the MASH 1-1 edge error in rad²/Hz before H."""
    f = _frequencies(f)
    f_ref = _positive("f_ref", f_ref)
    return (2 * math.pi) ** 2 / (6 * f_ref) * (2 * np.sin(math.pi * f / f_ref)) ** 2


def jitter_s(f, s_phi, f_out, f_low=100e3, f_high=25e6):
    """rms jitter in s of a one-sided S_φ (rad²/Hz) integrated from f_low to f_high.

    Each interval is integrated as a power law between its end points, which is exact for flat,
    1/f² and 1/f³ segments.
    """
    f = _frequencies(f)
    s_phi = np.asarray(s_phi, dtype=float)
    f_out = _positive("f_out", f_out)
    f_low = _positive("f_low", f_low)
    f_high = _positive("f_high", f_high)
    if s_phi.shape != f.shape:
        raise ModelError("s_phi must have the shape of f")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise ModelError("s_phi must be finite and not negative")
    if np.any(np.diff(f) <= 0):
        raise ModelError("frequencies must rise")
    if not f_low < f_high:
        raise ModelError(f"f_low {f_low} must lie below f_high {f_high}")
    if f_low < f[0] * (1 - 1e-12) or f_high > f[-1] * (1 + 1e-12):
        raise ModelError(f"the grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover {f_low:.4g} to {f_high:.4g} Hz")

    # Clip the grid to the band
    inside = (f > f_low) & (f < f_high)
    band_f = np.concatenate(([f_low], f[inside], [f_high]))
    band_s = np.concatenate(([_power_law_at(f, s_phi, f_low)], s_phi[inside], [_power_law_at(f, s_phi, f_high)]))

    # Integrate each interval as a power law
    start, stop = band_s[:-1], band_s[1:]
    ratio = band_f[1:] / band_f[:-1]
    total = 0.0
    for lower_f, step, lower_s, upper_s in zip(band_f[:-1], ratio, start, stop):
        if lower_s <= 0 or upper_s <= 0:
            total += (lower_s + upper_s) / 2 * lower_f * (step - 1)
            continue
        exponent = math.log(upper_s / lower_s) / math.log(step) + 1
        if abs(exponent) < 1e-9:
            total += lower_s * lower_f * math.log(step)
        else:
            total += lower_s * lower_f * (step ** exponent - 1) / exponent
    return math.sqrt(total) / (2 * math.pi * f_out)


def _power_law_at(f, s_phi, point):
    index = int(np.clip(np.searchsorted(f, point), 1, f.size - 1))
    if f.size == 1:
        return float(s_phi[0])
    f0, f1, s0, s1 = f[index - 1], f[index], s_phi[index - 1], s_phi[index]
    if s0 <= 0 or s1 <= 0:
        return float(np.interp(point, f, s_phi))
    exponent = math.log(s1 / s0) / math.log(f1 / f0)
    return float(s0 * (point / f0) ** exponent)


# Time-domain model

def _segment(pole_current, drive, slope, u, tau):
    """Pole-node current after u and its integral, for a drive current drive + slope · u."""
    decay = np.exp(-u / tau)
    excess = pole_current - drive + slope * tau
    current = drive + slope * (u - tau) + excess * decay
    area = drive * u + slope * (u * u / 2 - tau * u) - excess * tau * np.expm1(-u / tau)
    return current, area


def _solve_edge(phase, pole_current, drive, slope, f_base, loop, tau, target):
    """Time after the segment start at which the oscillator phase reaches target."""
    u = np.maximum((target - phase) / (f_base + loop.k_cco * pole_current), 0.0)
    for _ in range(5):
        current, area = _segment(pole_current, drive, slope, u, tau)
        u = u - (phase + f_base * u + loop.k_cco * area - target) / (f_base + loop.k_cco * current)

        # Stop at the segment start, where the other branch applies
        u = np.maximum(u, 0.0)
    return u


def simulate(loop, ratios, f_start, phase_step=0.0, control_offset=0.0, cancel=None):
    """Run the loop pulse by pulse, one reference cycle at a time.

    ratios holds the divider ratio of each cycle, shape (runs, cycles), in clk_out periods. The
    oscillator starts at f_start with the control and pole node at equilibrium plus
    control_offset (V, per run), and the first div edge comes phase_step after the first
    reference edge. cancel holds the charge (C) that the cancel cell puts into the pole node at
    each div edge, shape of ratios, with its centroid loop.cancel_centroid after the edge. Returns
    reference edge times, phase errors t_div − t_ref (runs, cycles) and the oscillator phase in
    cycles at t = 0 and at each reference edge (runs, cycles + 1).
    """
    ratios = np.atleast_2d(np.asarray(ratios, dtype=float))
    if ratios.size == 0 or ratios.ndim != 2 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ModelError("ratios must be a non-empty array of positive ratios")
    f_start = _positive("f_start", f_start)
    period = 1 / loop.f_ref
    if not (math.isfinite(phase_step) and abs(phase_step) < period / 2):
        raise ModelError(f"phase_step {phase_step} must lie within half a reference period")
    runs, cycles = ratios.shape
    tau = 1 / (2 * math.pi * loop.f_pole)
    ramp = loop.i_cp / loop.c1
    if cancel is not None:
        cancel = np.broadcast_to(np.asarray(cancel, dtype=float), ratios.shape)
        if not np.all(np.isfinite(cancel)):
            raise ModelError("cancel charges must be finite")
        centroid = loop.cancel_centroid
        if centroid >= period / 2:
            raise ModelError(f"cancel centroid {centroid} must lie within half a reference period")

    # Start at equilibrium, shifted by the control offset
    control = np.broadcast_to(np.asarray(control_offset, dtype=float), (runs,)).copy()
    if not np.all(np.isfinite(control)):
        raise ModelError("control_offset must be finite")
    pole_current = loop.g_vi * control
    phase = np.zeros(runs)
    time = np.zeros(runs)

    # Place the first div edge phase_step after the first reference edge
    current, area = _segment(pole_current, loop.g_vi * control, 0.0, period + phase_step, tau)
    target = f_start * (period + phase_step) + loop.k_cco * area

    reference = period * np.arange(1, cycles + 1)
    errors = np.empty((runs, cycles))
    phases = np.zeros((runs, cycles + 1))
    for k in range(cycles):
        edge = reference[k]
        drive = loop.g_vi * control

        # Run free up to the reference edge
        free_current, free_area = _segment(pole_current, drive, 0.0, edge - time, tau)
        free_phase = phase + f_start * (edge - time) + loop.k_cco * free_area
        early = free_phase >= target
        if np.any(early & (phase >= target)):
            raise ModelError(f"cycle slip at reference edge {k}: a div edge fell inside the previous pulse")

        # Divider first, a free run to its edge and a DN pulse up to the reference edge
        lead = _solve_edge(phase, pole_current, drive, 0.0, f_start, loop, tau, target)
        lead = np.clip(lead, 0.0, edge - time)
        lead_current, _ = _segment(pole_current, drive, 0.0, lead, tau)
        down_width = edge - time - lead
        if cancel is None:
            down_current, down_area = _segment(lead_current, drive - loop.i_d, -loop.g_vi * ramp, down_width, tau)
        else:
            # Split the DN pulse where the cancel charge lands, a step of the pole current
            inside = early & (centroid < down_width) & (cancel[:, k] != 0)
            before = np.where(inside, centroid, down_width)
            first_current, first_area = _segment(lead_current, drive - loop.i_d, -loop.g_vi * ramp, before, tau)
            first_current = first_current + np.where(inside, cancel[:, k] / tau, 0.0)
            down_current, second_area = _segment(first_current, drive - loop.i_d - loop.g_vi * ramp * before,
                                                 -loop.g_vi * ramp, down_width - before, tau)
            down_area = first_area + second_area
        down_phase = target + f_start * down_width + loop.k_cco * down_area

        # Reference first, an UP pulse until the div edge
        up_width = _solve_edge(free_phase, free_current, drive + loop.i_d, loop.g_vi * ramp,
                               f_start, loop, tau, target)
        up_width = np.maximum(up_width, 0.0)
        up_current, up_area = _segment(free_current, drive + loop.i_d, loop.g_vi * ramp, up_width, tau)

        # Keep the branch that happened
        division = np.where(early, time + lead, edge + up_width)
        errors[:, k] = np.where(early, lead - (edge - time), up_width)
        phases[:, k + 1] = np.where(early, down_phase, free_phase)
        pole_current = np.where(early, down_current, up_current)
        control = control + ramp * errors[:, k]
        phase = np.where(early, down_phase, target)
        time = np.where(early, edge, edge + up_width)
        if np.any(up_width >= period / 2):
            raise ModelError(f"cycle slip at reference edge {k}: the div edge lags by half a period")
        if k + 1 < cycles:
            target = target + 2 * ratios[:, k]

        # Run free to a cancel charge that lands after the pulse, and add it there
        if cancel is not None and k + 1 < cycles:
            pending = (cancel[:, k] != 0) & ~inside
            landing = division + centroid
            gap = np.where(pending, landing - time, 0.0)
            moved_current, moved_area = _segment(pole_current, loop.g_vi * control, 0.0, gap, tau)
            moved_phase = phase + f_start * gap + loop.k_cco * moved_area
            if np.any(pending & ((landing >= reference[k + 1]) | (moved_phase >= target))):
                raise ModelError(f"the cancel charge of div edge {k} lands after the next edge")
            pole_current = np.where(pending, moved_current + cancel[:, k] / tau, pole_current)
            phase = np.where(pending, moved_phase, phase)
            time = np.where(pending, landing, time)
    return reference, errors, phases


def _s_domain_error(loop, times, phase_step, freq_error):
    """Phase error of H's s-domain loop after a phase step and a relative frequency error, with
    the sampling delay as a Padé approximant. Times are scaled to µs to keep the polynomials sane."""
    scale = 1e6
    proportional = loop.k_cco * loop.i_d / (2 * loop.n_ratio) / scale
    integral = loop.k_cco * loop.g_vi * loop.i_cp / (2 * loop.n_ratio * loop.c1) / scale ** 2
    pole = 2 * math.pi * loop.f_pole / scale
    delay = scale / (2 * loop.f_ref)

    # Pade approximant of the sampling delay, scaled from e^(−x) to keep it well conditioned
    taylor = [(-1) ** k / math.factorial(k) for k in range(2 * PADE_ORDER + 1)]
    numerator, denominator = interpolate.pade(taylor, PADE_ORDER)
    delay_num = numerator.coeffs * delay ** np.arange(numerator.order, -1, -1)
    delay_den = denominator.coeffs * delay ** np.arange(denominator.order, -1, -1)

    # E(s) = ((e0 + δT) s − δ)(1 + s/ω_p) Q / (s² (1 + s/ω_p) Q + (a s + b) P)
    shaped = np.polymul([1 / pole, 1], delay_den)
    characteristic = np.polyadd(np.polymul([1, 0, 0], shaped), np.polymul([proportional, integral], delay_num))
    opening = (phase_step + freq_error / loop.f_ref) * scale
    response = np.polymul([opening, -freq_error], shaped)
    _, values = signal.impulse((response, characteristic), T=np.asarray(times) * scale)
    return np.asarray(values) / scale


def step_response_s(loop, times, phase_step=2e-9, freq_error=0.0):
    """The s-domain counterpart of step_response at the given times (s). Its frequency error
    ramp passes through phase_step at the first reference edge, as in the pulse model."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ModelError("times must be a non-empty 1-D array of times from zero")
    return _s_domain_error(loop, times, phase_step, freq_error)


def _control_offset(loop, freq_error, f_vco):
    if not (math.isfinite(freq_error) and abs(freq_error) < 0.05):
        raise ModelError(f"freq_error {freq_error} must be a relative error under 5 %")
    return freq_error * f_vco / (loop.k_cco * loop.g_vi)


def step_response(loop, t_stop, phase_step=2e-9, freq_error=0.0, ratios=None, f_lock=None):
    """Phase error at the detector after a phase step, pulse by pulse.

    The first div edge comes phase_step after the first reference edge when the oscillator runs
    free up to it (an UP pulse then takes a little off the first error), and the oscillator starts
    freq_error (relative, positive when fast) off its locked frequency, held by an offset of
    vctrl. ratios gives the divider ratio of each cycle (default n_ratio throughout). The locked
    oscillator frequency f_lock defaults to the mean ratio's. Returns (reference edge times,
    t_div − t_ref) in s.
    """
    t_stop = _positive("t_stop", t_stop)
    cycles = int(math.floor(t_stop * loop.f_ref + 1e-9))
    if cycles < 1:
        raise ModelError(f"t_stop {t_stop} is shorter than a reference period")
    if ratios is None:
        ratios = np.full(cycles, loop.n_ratio)
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < cycles:
        raise ModelError(f"ratios must give at least {cycles} cycles")
    f_lock = 2 * ratios[:cycles].mean() * loop.f_ref if f_lock is None else _positive("f_lock", f_lock)
    offset = _control_offset(loop, freq_error, f_lock)
    reference, errors, _ = simulate(loop, ratios[None, :cycles], f_lock, phase_step, offset)
    return reference, errors[0]


def mash_batch(settings, acc1, acc2, lfsr, dither, words=False):
    """Ratio sequences of many MASH 1-1 runs at once, bit for bit with mash_ratios.

    settings is a list of ((n_int, frac), cycles) applied one after another with the state
    carried across, as the RTL does at a hop. acc1, acc2 and lfsr are start states per run. With
    words, the modulator's input word of each cycle (frac plus the dither bit, 0 in the integer
    setting) comes back too, as (ratios, words).
    """
    acc1 = np.asarray(acc1, dtype=np.int64).copy()
    acc2 = np.asarray(acc2, dtype=np.int64).copy()
    lfsr = np.asarray(lfsr, dtype=np.int64).copy()
    if not (acc1.shape == acc2.shape == lfsr.shape and acc1.ndim == 1 and acc1.size):
        raise ModelError("start states must be 1-D arrays of one length")
    if np.any((acc1 < 0) | (acc1 > ACC_MASK) | (acc2 < 0) | (acc2 > ACC_MASK)):
        raise ModelError("accumulator start states must be 16-bit")
    if np.any((lfsr <= 0) | (lfsr > LFSR_MASK)):
        raise ModelError("lfsr start states must be non-zero 23-bit values")
    carry1_last = np.zeros_like(acc1)
    carry2_last = np.zeros_like(acc1)
    sequences, inputs = [], []
    for setting, cycles in settings:
        n_int, frac = _setting("setting", setting)
        block = np.empty((acc1.size, cycles), dtype=np.int64)
        taken = np.zeros((acc1.size, cycles), dtype=np.int64)
        for k in range(cycles):
            # Evaluate both stages, the second on the registered first, then clock every register
            bit = (lfsr >> (LFSR_BITS - 1)) & 1 if dither else 0
            sum1 = acc1 + frac + bit
            sum2 = acc2 + acc1
            carry = sum2 >> ACC_BITS
            if frac:
                feedback = ((lfsr >> (LFSR_BITS - 1)) ^ (lfsr >> (LFSR_TAP - 1))) & 1
                lfsr = ((lfsr << 1) | feedback) & LFSR_MASK
                block[:, k] = np.clip(n_int + carry1_last + carry - carry2_last, RATIO_MIN, RATIO_MAX)
                taken[:, k] = frac + bit
                acc1 = sum1 & ACC_MASK
                acc2 = sum2 & ACC_MASK
                carry1_last = sum1 >> ACC_BITS
                carry2_last = carry
            else:
                block[:, k] = max(n_int, RATIO_MIN)
                acc1[:] = 0
                acc2[:] = 0
                carry1_last[:] = 0
                carry2_last[:] = 0
        sequences.append(block)
        inputs.append(taken)
    if words:
        return np.concatenate(sequences, axis=1), np.concatenate(inputs, axis=1)
    return np.concatenate(sequences, axis=1)


def _mean_ratio(setting, dither):
    n_int, frac = setting
    if not frac:
        return float(n_int)
    return n_int + (frac + (0.5 if dither else 0.0)) / FRAC_SCALE


def _cancel_charges(loop, ratios, n_ints, words, periods):
    """Charge that the cancel cell puts into the pole node at each div edge, from the edge error
    of the cycle that the edge ends, at each cycle's n_int and output period."""
    phi = edge_errors(ratios, n_ints, words)
    charge = -loop.cancel_gain * loop.i_d * periods * cancel_codes(phi) / CANCEL_STEPS
    return np.concatenate((np.zeros((ratios.shape[0], 1)), charge[:, :-1]), axis=1)


def _start_states(seeds, seed):
    generator = np.random.default_rng(seed)
    return (generator.integers(0, FRAC_SCALE, seeds), generator.integers(0, FRAC_SCALE, seeds),
            generator.integers(1, LFSR_MASK + 1, seeds))


def locked_errors(loop, setting, dither=True, seeds=4, seed=1):
    """Phase errors t_div − t_ref (s) of the loop locked at a setting with the MASH running and the
    loop's cancellation, after the start from equilibrium has settled, shape (seeds, cycles)."""
    setting = _setting("setting", setting)
    settle, keep = LOCKED_CYCLES
    cycles = settle + keep
    ratios, words = mash_batch([(setting, cycles)], *_start_states(int(seeds), seed), dither, words=True)
    mean = _mean_ratio(setting, dither)
    cancel = None
    if loop.cancel_gain:
        cancel = _cancel_charges(loop, ratios.astype(float), setting[0], words, 1 / (mean * loop.f_ref))
    _, errors, _ = simulate(loop, ratios.astype(float), 2 * mean * loop.f_ref, cancel=cancel)
    return errors[:, settle:]


def hop(loop, start, stop, t_stop=6e-6, seeds=1, dither=True, mash=True, t_before=5e-6, seed=1):
    """Eight-cycle average output frequency after a change of N.

    The loop runs t_before at start, locked from equilibrium, and then at stop. With mash the
    divider follows the MASH from random accumulator and dither states (one run per seed), else
    the mean ratio. A setting with frac 0 is the integer setting. With the MASH the loop's
    cancellation runs too. The hop is timed at the div edge that starts the first cycle at stop's
    ratio. Returns (times after the hop, relative error of the average against stop's N · f_ref,
    shape (runs, samples)).
    """
    start = _setting("start", start)
    stop = _setting("stop", stop)
    t_stop = _positive("t_stop", t_stop)
    t_before = _positive("t_before", t_before)
    seeds = int(seeds)
    if seeds < 1:
        raise ModelError("seeds must be at least 1")
    before = int(round(t_before * loop.f_ref))
    after = int(round(t_stop * loop.f_ref))
    if before < AVERAGE_CYCLES:
        raise ModelError("t_before must cover the averaging window")

    # Draw the start states of the modulator
    cancel = None
    if mash:
        ratios, words = mash_batch([(start, before), (stop, after)], *_start_states(seeds, seed), dither, words=True)
        ratios = ratios.astype(float)
        if loop.cancel_gain:
            n_ints = np.repeat([start[0], stop[0]], [before, after])
            periods = 1 / (np.repeat([_mean_ratio(start, dither), _mean_ratio(stop, dither)], [before, after])
                           * loop.f_ref)
            cancel = _cancel_charges(loop, ratios, n_ints, words, periods)
    else:
        ratios = np.concatenate((np.full(before, _mean_ratio(start, dither)),
                                 np.full(after, _mean_ratio(stop, dither))))[None, :]

    # Eight-cycle average of the output frequency at each reference edge
    f_lock = 2 * _mean_ratio(start, dither) * loop.f_ref
    reference, _, phases = simulate(loop, ratios, f_lock, cancel=cancel)
    window = AVERAGE_CYCLES / loop.f_ref
    average = (phases[:, AVERAGE_CYCLES:] - phases[:, :-AVERAGE_CYCLES]) / (2 * window)
    target = (stop[0] + stop[1] / FRAC_SCALE) * loop.f_ref
    times = reference[AVERAGE_CYCLES - 1:] - reference[before]
    keep = times > 0
    return times[keep], average[:, keep] / target - 1


def last_exit(times, errors, tolerance=SETTLE_TOLERANCE):
    """Time after which |error| stays within tolerance, interpolated between samples; inf when
    the last sample is still outside."""
    times = np.asarray(times, dtype=float)
    errors = np.abs(np.asarray(errors, dtype=float))
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise ModelError("times and errors must be 1-D arrays of one length, two samples at least")
    if not np.all(np.isfinite(errors)):
        raise ModelError("errors must be finite")
    outside = np.nonzero(errors > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    index = int(outside[-1])
    if index == times.size - 1:
        return math.inf
    share = (errors[index] - tolerance) / (errors[index] - errors[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))


def ripple(times, errors, transient, window=RIPPLE_WINDOW):
    """Peak and rms of the ripple in % over the window, after each run's mean transient is taken
    off. transient is (runs, samples) or one path (samples) that every run shares."""
    times = np.asarray(times, dtype=float)
    errors = np.atleast_2d(np.asarray(errors, dtype=float))
    transient = np.asarray(transient, dtype=float)
    if errors.shape[-1] != times.size or transient.shape[-1] != times.size:
        raise ModelError("errors and transient must have one sample per time")
    stationary = (times >= window[0]) & (times <= window[1])
    if not np.any(stationary):
        raise ModelError(f"the run ends at {times[-1]:.3g} s, before the ripple window")
    rest = (errors - transient)[:, stationary]
    return float(np.max(np.abs(rest)) * 100), float(np.sqrt(np.mean(rest ** 2)) * 100)


def settling(loop, start=(9, 39322), stop=(10, 5243), seeds=100, t_stop=6e-6, dither=True, seed=1):
    """Settling of the eight-cycle average output frequency to ±0.1 % after a hop in one band.

    settle_us is the longest last exit over the seeds with the MASH and the loop's cancellation
    running. A last exit in the second half of the run is ripple rather than settling, so then
    settle_us reads inf and late_seeds counts the seeds that exit there (a seed still outside at
    t_stop among them). ripple_peak_pct and ripple_rms_pct describe the average from 3 to 6 µs
    after the hop less the mean-ratio transient, over every seed, and transient_settle_us is the
    settling of that transient alone.
    """
    times, errors = hop(loop, start, stop, t_stop, seeds, dither, mash=True, seed=seed)
    exits = np.array([last_exit(times, run) for run in errors])
    late = int(np.count_nonzero(exits > t_stop / 2))

    # Transient alone with the mean ratio, which every seed shares
    mean_times, mean_errors = hop(loop, start, stop, t_stop, 1, dither, mash=False)
    if not np.array_equal(mean_times, times):
        raise ModelError("the mean-ratio run has another time grid")
    transient = last_exit(mean_times, mean_errors[0])
    peak, rms = ripple(times, errors, mean_errors[0], (RIPPLE_WINDOW[0], min(RIPPLE_WINDOW[1], t_stop)))
    return {"settle_us": math.inf if late else float(exits.max()) * 1e6,
            "late_seeds": late,
            "seeds": int(seeds),
            "ripple_peak_pct": peak,
            "ripple_rms_pct": rms,
            "transient_settle_us": transient * 1e6}


@lru_cache(maxsize=64)
def _spur_lines(n_int, frac):
    """Edge error in output periods over one whole period of the dither-free sequence, and its
    lines above DC."""
    length = 1 << (ACC_BITS + 1)
    offsets = np.array(mash_offsets(n_int, frac, cycles=2 * length), dtype=float)[length:]
    edge_error = np.cumsum(offsets - frac / FRAC_SCALE)
    edge_error = edge_error - edge_error.mean()
    return edge_error, np.fft.rfft(edge_error)[1:]


def spur_dbc(loop, n_int, frac):
    """Worst fractional spur of clk_out in dBc, from the MASH sequence with dither off.

    Dither spreads the spurs into noise, so this is the worst case of the dither setting. The
    sequence repeats within 2^17 cycles, so one window of that length holds whole periods and
    every spur falls on a bin. The loop's cancellation acts on the proportional path.
    """
    n_int, frac = _setting("setting", (n_int, frac))
    if frac == 0:
        raise ModelError("an integer setting has no fractional spur")
    edge_error, lines = _spur_lines(n_int, frac)
    length = edge_error.size
    f = np.arange(1, lines.size + 1) * loop.f_ref / length
    output = np.abs(lines) * np.abs(closed_loop(loop, f))

    # Take off the cancel code's lines through the proportional path
    if loop.cancel_gain:
        codes = np.fft.rfft(cancel_codes(edge_error) / CANCEL_STEPS)[1:]
        output = np.abs(lines * closed_loop(loop, f) - codes * cancel_path(loop, f))
    amplitude = 2 * output / length
    amplitude[-1] /= 2

    # Each sideband carries half the phase deviation
    deviation = 2 * math.pi * amplitude
    return float(20 * np.log10(np.max(deviation) / 2))
