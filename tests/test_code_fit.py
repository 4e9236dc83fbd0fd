"""Tests of the joint fit of the cancellation code on its lags, and of the charge per cycle"""

import numpy as np
import pytest

from mastip import mash, measure
from mastip.measure import MeasureError

N_INT, FRAC = 10, 5243


def mash_codes(count=40, skip=8):
    """Codes that the modulator presents at N = 10.08 with dither, after its start."""
    pairs = mash.mash_ratios(N_INT, FRAC, dither_en=True, cycles=count + skip, codes=True)
    return np.array([code for _, code in pairs[skip:]], dtype=float)


def test_known_gain_and_lag_recovered():
    codes = mash_codes()
    values = 0.93 * codes + 0.04 * np.roll(codes, 1) + 0.2
    # values[k] holds codes[k] at lag 0 and codes[k - 1] at lag -1
    fit = measure.lagged_code_fit(values, codes)
    assert fit["weights"][0] == pytest.approx(0.93, abs=1e-9)
    assert fit["weights"][-1] == pytest.approx(0.04, abs=1e-9)
    assert fit["weights"][1] == pytest.approx(0.0, abs=1e-9)
    assert fit["offset"] == pytest.approx(0.2, abs=1e-9)


def test_scale_per_cycle_divides_out():
    codes = mash_codes()
    scale = -1e-15 * (1 + 0.01 * np.sin(np.arange(codes.size)))
    values = 1.05 * codes * scale
    fit = measure.lagged_code_fit(values, codes, scale)
    assert fit["weights"][0] == pytest.approx(1.05, rel=1e-9)
    assert abs(fit["weights"][-1]) < 1e-9 and abs(fit["weights"][1]) < 1e-9


def test_code_one_edge_late_reads_at_lag_plus_one():
    # The code meant for edge k is presented at edge k + 1
    codes = mash_codes()
    late = np.concatenate([[0.0], codes[:-1]])
    fit = measure.lagged_code_fit(codes, late)
    assert fit["weights"][1] == pytest.approx(1.0, abs=1e-9)
    assert abs(fit["weights"][0]) < 1e-9
    # A fit at lag 0 alone reads about -0.5, like a reversed sign
    alone = measure.lagged_code_fit(codes, late, lags=(0,))
    assert -0.7 < alone["weights"][0] < -0.3


def test_code_one_edge_early_reads_at_lag_minus_one():
    codes = mash_codes()
    early = np.concatenate([codes[1:], [0.0]])
    fit = measure.lagged_code_fit(codes, early)
    assert fit["weights"][-1] == pytest.approx(1.0, abs=1e-9)
    assert abs(fit["weights"][0]) < 1e-9


def test_reversed_sign_reads_minus_one():
    codes = mash_codes()
    fit = measure.lagged_code_fit(-codes, codes)
    assert fit["weights"][0] == pytest.approx(-1.0, abs=1e-9)


def test_half_gain_is_not_read_as_one():
    codes = mash_codes()
    assert measure.lagged_code_fit(0.5 * codes, codes)["weights"][0] == pytest.approx(0.5, abs=1e-9)
    assert measure.lagged_code_fit(2.0 * codes, codes)["weights"][0] == pytest.approx(2.0, abs=1e-9)


def test_noise_gives_standard_errors():
    rng = np.random.default_rng(3)
    codes = mash_codes(200)
    values = codes + rng.normal(0, 0.3, codes.size)
    fit = measure.lagged_code_fit(values, codes)
    assert fit["weights"][0] == pytest.approx(1.0, abs=5 * fit["errors"][0])
    assert 0 < fit["errors"][0] < 0.05


def test_all_zero_codes_refused():
    with pytest.raises(MeasureError, match="zero"):
        measure.lagged_code_fit(np.arange(12.0), np.zeros(12))


def test_ramp_codes_refused_as_collinear():
    # Lag -1 plus lag +1 equals twice lag 0 on a ramp
    codes = np.arange(-6.0, 6.0)
    with pytest.raises(MeasureError, match="collinear"):
        measure.lagged_code_fit(codes, codes)


def test_constant_code_refused_as_collinear_with_offset():
    with pytest.raises(MeasureError, match="collinear"):
        measure.lagged_code_fit(np.full(12, 3.0), np.full(12, 3.0))


def test_too_few_cycles_refused():
    codes = mash_codes(7)
    with pytest.raises(MeasureError, match="needed"):
        measure.lagged_code_fit(codes, codes)


def test_garbled_inputs_refused():
    codes = mash_codes()
    with pytest.raises(MeasureError):
        measure.lagged_code_fit(codes, codes[:-3])
    with pytest.raises(MeasureError):
        measure.lagged_code_fit(codes, codes + 0.5)
    with pytest.raises(MeasureError):
        measure.lagged_code_fit(np.where(codes == codes[3], np.nan, codes), codes)
    with pytest.raises(MeasureError):
        measure.lagged_code_fit(codes, codes, np.zeros(codes.size))


def test_cycle_charges_by_trapezoid():
    # A 2 uA pulse of 1 ns starting 0.5 ns after each origin, sampled coarsely at its ends
    t = np.linspace(0, 30e-9, 30001)
    origins = np.array([5e-9, 15e-9])
    current = np.zeros_like(t)
    for origin, amplitude in zip(origins, (2e-6, -1e-6)):
        current[(t >= origin + 0.5e-9) & (t < origin + 1.5e-9)] = amplitude
    charges, moments = measure.cycle_charges(t, current, [4.7e-9, 14.7e-9, 24.7e-9], origins)
    assert charges == pytest.approx([2e-15, -1e-15], rel=2e-3)
    assert moments / charges == pytest.approx([1e-9, 1e-9], rel=2e-3)


def test_cycle_charges_trapezoid_not_simpson():
    # Alternating samples: the trapezoid sum of a sawtooth of points is exact for its lines
    t = np.arange(0, 11) * 1e-9
    current = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]) * 1e-6
    charges, _ = measure.cycle_charges(t, current, [0, 10e-9], [0])
    assert charges[0] == pytest.approx(5e-15)


def test_cycle_charges_refuse_bad_spans():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, np.zeros_like(t), [1e-9, 20e-9], [1e-9])
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, np.zeros_like(t), [1e-9, 5e-9], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, np.zeros_like(t), [5e-9, 1e-9], [1e-9])


def test_code_centroid_pools_by_sign():
    designed = np.array([2e-15, -1e-15, 0.0, 3e-15])
    charges = designed * 1.02
    delays = np.array([1.0e-9, 1.4e-9, 0.0, 1.2e-9])
    moments = charges * delays
    pooled, latest = measure.code_centroid(charges, moments, designed)
    assert pooled == pytest.approx((2 * 1.0 + 1 * 1.4 + 3 * 1.2) / 6 * 1e-9)
    assert latest == pytest.approx(1.4e-9)
    # Unequal delays in the other order give the same latest
    _, latest = measure.code_centroid(charges[::-1], moments[::-1], designed[::-1])
    assert latest == pytest.approx(1.4e-9)


def test_code_centroid_refuses_dead_or_reversed_charge():
    designed = np.array([2e-15, -1e-15, 3e-15])
    with pytest.raises(MeasureError, match="designed charge"):
        measure.code_centroid(np.zeros(3), np.zeros(3), designed)
    with pytest.raises(MeasureError, match="designed charge"):
        measure.code_centroid(-designed, -designed * 1e-9, designed)
    with pytest.raises(MeasureError, match="no cycle"):
        measure.code_centroid(np.ones(3), np.ones(3), np.zeros(3))


def modulator_edges(n_int, frac, count=40, skip=8):
    """(edge error in output periods, code presented for that edge) of the modulator model."""
    pairs = mash.mash_ratios(n_int, frac, dither_en=True, cycles=count + skip, codes=True)
    ratios = [ratio for ratio, _ in pairs]
    dithers = mash.dither_bits(len(ratios))
    errors = np.array(mash.edge_errors(ratios, n_int, frac, dithers))
    # The code beside ratio t + 1 belongs to the edge that ratio t ends
    codes = np.array([code for _, code in pairs[1:]] + [0], dtype=float)
    return errors[skip:-1], codes[skip:-1]


@pytest.mark.parametrize("n_int, frac", [(6, 6554), (7, 13107), (10, 5243)])
def test_modulator_edge_error_reads_full_weight_at_lag_zero(n_int, frac):
    errors, codes = modulator_edges(n_int, frac)
    fit = measure.lagged_code_fit(errors, codes, 1 / 16)
    # The rounding to sixteenths reads N = 7.2's steps of 0.2 as 3/16, so lag 0 reads 1.067 there
    assert fit["weights"][0] == pytest.approx(1.0, abs=0.07)
    assert abs(fit["weights"][-1]) < 0.03 and abs(fit["weights"][1]) < 0.03


def test_pooled_fit_gives_each_sequence_its_offset():
    first, first_codes = modulator_edges(6, 6554)
    second, second_codes = modulator_edges(7, 13107)
    fit = measure.pooled_code_fit([(first + 0.3, first_codes, 1 / 16), (second - 0.2, second_codes, 1 / 16)])
    assert fit["weights"][0] == pytest.approx(1.0, abs=0.05)
    assert fit["offsets"][0] - fit["offsets"][1] == pytest.approx(0.5, abs=0.02)
    # The late code of one sequence moves the pooled weight to lag +1
    late = np.concatenate([[0.0], first_codes[:-1]])
    late_second = np.concatenate([[0.0], second_codes[:-1]])
    fit = measure.pooled_code_fit([(first, late, 1 / 16), (second, late_second, 1 / 16)])
    assert fit["weights"][1] == pytest.approx(1.0, abs=0.05) and abs(fit["weights"][0]) < 0.05


def test_pooled_fit_refuses_no_sequence():
    with pytest.raises(MeasureError):
        measure.pooled_code_fit([])


def test_mostly_zero_codes_refused():
    # The modulator's start presents zeros for eight edges; two live codes can't make a fit
    codes = np.array([0, 0, 0, 0, 0, 0, 0, 0, -1, -3, -4], dtype=float)
    values = np.concatenate([np.zeros(8), [0.8, 2.5]])
    with pytest.raises(MeasureError, match="other than zero"):
        measure.lagged_code_fit(values, codes)
