"""Band-table and divider-edge figures of the oscillator and dividers."""

import numpy as np


class TuningError(ValueError):
    pass


def band_spans(table):
    """{band: (f_low, f_high)} from {band: {vctrl: f}}, taking the lowest and highest vctrl measured."""
    spans = {}
    for band, points in table.items():
        if len(points) < 2:
            raise TuningError(f"band {band} has fewer than two control points")
        low, high = points[min(points)], points[max(points)]
        if high <= low:
            raise TuningError(f"band {band} does not tune upwards ({low:.4g} to {high:.4g})")
        spans[band] = (low, high)
    if sorted(spans) != list(range(len(spans))):
        raise TuningError(f"bands must be numbered 0 to {len(spans) - 1}, got {sorted(spans)}")
    return spans


def coverage(spans):
    """(lowest, highest) frequency the bands reach. Each band must start and end above the band
    below it, since the calibration searches the bands in that order."""
    for band in range(1, len(spans)):
        (low_below, high_below), (low, high) = spans[band - 1], spans[band]
        if not (low > low_below and high > high_below):
            raise TuningError(f"band {band} ({low:.4g} to {high:.4g}) is not above band {band - 1} "
                              f"({low_below:.4g} to {high_below:.4g})")
    return min(low for low, _ in spans.values()), max(high for _, high in spans.values())


def overlaps(spans):
    """Overlap of each adjacent pair, as a share of the narrower band's span (negative for a gap)."""
    shares = []
    for band in range(len(spans) - 1):
        (low_a, high_a), (low_b, high_b) = spans[band], spans[band + 1]
        common = min(high_a, high_b) - max(low_a, low_b)
        shares.append(common / min(high_a - low_a, high_b - low_b))
    return shares


def steps(spans):
    """Ratio of each band's centre (geometric mean of its ends) to the centre of the band below."""
    centres = [(spans[band][0] * spans[band][1]) ** 0.5 for band in range(len(spans))]
    return [upper / lower for lower, upper in zip(centres, centres[1:])]


def edge_errors(edges, period, ratio):
    """Error of each divider edge in output periods: its time from the first edge less ratio
    periods a cycle, with the mean taken out. Positive is a late edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.diff(edges) > 0):
        raise TuningError("edges must be three or more increasing times")
    if not period > 0:
        raise TuningError(f"output period must be positive, not {period}")
    errors = (edges - edges[0]) / period - ratio * np.arange(edges.size)
    return errors - errors.mean()
