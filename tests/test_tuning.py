"""Tests of the band-table figures."""

import numpy as np
import pytest

from mastip import tuning


def table(*spans):
    return {band: {0.6: low, 1.2: high} for band, (low, high) in enumerate(spans)}


def test_coverage_takes_the_extremes_of_every_band():
    spans = tuning.band_spans(table((500, 700), (600, 850), (750, 1000)))
    assert tuning.coverage(spans) == (500, 1000)


def test_overlap_is_a_share_of_the_narrower_band():
    # 600..700 shared; narrower span is 200 (band 0), not 250
    spans = tuning.band_spans(table((500, 700), (600, 850)))
    assert tuning.overlaps(spans) == pytest.approx([0.5])


def test_overlap_worst_pair_in_both_orders():
    wide_then_narrow = tuning.overlaps(tuning.band_spans(table((500, 700), (650, 900), (880, 1000))))
    narrow_then_wide = tuning.overlaps(tuning.band_spans(table((500, 700), (520, 900), (880, 1000))))
    assert min(wide_then_narrow) == pytest.approx(20 / 120)
    assert min(narrow_then_wide) == pytest.approx(20 / 120)
    assert wide_then_narrow[0] == pytest.approx(50 / 200)
    assert narrow_then_wide[0] == pytest.approx(180 / 200)


def test_gap_gives_negative_overlap():
    assert tuning.overlaps(tuning.band_spans(table((500, 600), (650, 800))))[0] == pytest.approx(-0.5)


def test_steps_between_centres():
    spans = tuning.band_spans(table((400, 900), (600, 1350)))
    assert tuning.steps(spans) == pytest.approx([1.5])


def test_band_that_tunes_downwards_fails():
    with pytest.raises(tuning.TuningError, match="does not tune upwards"):
        tuning.band_spans(table((700, 500)))


def test_missing_band_fails():
    spans = table((500, 700), (600, 850))
    spans[2] = spans.pop(1)
    with pytest.raises(tuning.TuningError, match="numbered"):
        tuning.band_spans(spans)


def test_single_point_band_fails():
    with pytest.raises(tuning.TuningError, match="fewer than two"):
        tuning.band_spans({0: {0.9: 700}})


@pytest.mark.parametrize("spans", [((500, 700), (450, 650), (750, 1000)), ((500, 700), (750, 1000), (600, 850)),
                                   ((500, 900), (600, 850), (750, 1000))],
                         ids=["lower start", "swapped pair", "lower end"])
def test_bands_out_of_order_fail_coverage(spans):
    with pytest.raises(tuning.TuningError, match="not above"):
        tuning.coverage(tuning.band_spans(table(*spans)))


def test_edge_errors_of_a_sequence_read_back():
    period = 1.6e-9
    ratios = [6, 7, 6, 6, 7, 6, 7, 6]
    offsets = [0.0] + list(np.cumsum(np.array(ratios) - 6.375))
    edges = 10e-9 + period * (6.375 * np.arange(len(offsets)) + np.array(offsets))
    errors = tuning.edge_errors(edges, period, 6.375)
    assert errors == pytest.approx(np.array(offsets) - np.mean(offsets))


def test_edge_errors_refuse_a_bad_period():
    with pytest.raises(tuning.TuningError):
        tuning.edge_errors([0.0, 1.0, 2.0], 0.0, 6.0)
