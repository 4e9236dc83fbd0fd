#!/usr/bin/env python3
"""Oscillator and divider tuning bench."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mastip import blocks, mash, measure, spice, tuning
from mastip.decks import CANCEL_RECORDED, COUNT_RECORDED, band_ceiling, count_deck

CONTROL_POINTS = (0.6, 1.2)
PLOT_POINTS = (0.6, 0.75, 0.9, 1.05, 1.2)

# Divider count: static ends of the range at the top of the fastest band, ratio 15 also at the
# slowest clk_fb, then MASH sequences that cross the 7/8 boundary
COUNT_CASES = (("static_4", 4, 0, 20), ("static_15", 15, 0, 12), ("static_15_slow", 15, 0, 12, 0, 0.6),
               ("mash_6p1", 6, 6554, 30), ("mash_7p2", 7, 13107, 30))

# Edges of a MASH run left out of the code fit: the dividers' start-up and the
# modulator's load after its reset
CODE_SKIP = 8
LAGS = (-1, 0, 1)
# One code step is a sixteenth of an output period
CODE_STEP = 1 / 16


def band_table(setup, points, bands=range(8)):
    """clk_out frequency of every band at each control voltage, each pair of bands as a deck of
    its own, all at once."""
    grid = [(band, vctrl, 0, band_ceiling(band)) for band in bands for vctrl in points]
    table = {}
    for (band, vctrl, _, _), point in zip(grid, blocks.band_points_in_decks(setup, "bands", grid)):
        table.setdefault(band, {})[vctrl] = point["f"] / 2
        print(f"band {band} vctrl {vctrl:.2f} V: f_out {point['f'] / 2e6:.1f} MHz", flush=True)
    return table


def count_case(setup, table, name, n_int, frac, cycles, band=7, vctrl=1.2):
    """(miscounts, edge errors and codes) of the multi-modulus divider against the ratio that the
    logic presented. The run's length comes from the band table's clk_out frequency at that band
    and control voltage. A MASH case also gives each edge's error and the code presented for it
    (code_lags), once from the transistor run and once from the ratio pins."""
    setup_case = setup.subfolder(name)
    f_clock = 0.95 * table[band][vctrl]
    # Step at 50 a cycle of the oscillator at this band, which the slowest band runs three times longer
    f_vco = 2 * table[band][vctrl]
    vectors = COUNT_RECORDED + (" " + CANCEL_RECORDED if frac else "")
    spice.run(setup_case, "count", count_deck(setup_case, band, vctrl, n_int, frac, cycles, f_clock=f_clock,
                                              f_vco=f_vco, vectors=vectors))
    table = measure.read_table(setup_case.folder / "count.txt", repeated_times="keep_last")
    time, level = table["time"], setup.vdd / 2
    clock = measure.crossings(time, table["v(clk_fb)"], level, "rise")
    divider = measure.crossings(time, table["v(div_out)"], level, "rise")
    counts = measure.divider_counts(clock, divider)
    if len(counts) < cycles - 2:
        raise measure.MeasureError(f"{name}: the divider made {len(counts)} cycles, {cycles} expected")

    # A ratio presented before div_out edge k sets the interval from edge k to k + 1; the first
    # two intervals are the dividers' start-up and are not judged
    expected = measure.presented_ratios(time, [table[f"v(ratio{bit})"] for bit in range(4)], divider[:-1], level)
    errors = measure.count_errors(counts[2:], expected[2:], latency_search=False)
    print(f"{name}: band {band} at {vctrl} V, {len(counts)} cycles, {errors} miscounts\n", end="", flush=True)
    if not frac:
        return errors, None
    return errors, code_lags(name, time, table, clock, divider, expected, n_int + frac / 65536, level)


def code_lags(name, time, table, clock, divider, expected, ratio, level):
    """{"run": (edge errors, codes), "ratios": (edge errors, codes)} for the edges after CODE_SKIP.

    The cancel cell takes a code at div_out's rising edge and spends it on that edge, so each edge
    pairs with the code on the pins just before it. The run's edge error is the measured edge time
    less the ideal at the mean ratio, in clk_fb periods; the ratio pins' own is the running sum of
    ratio - N of the intervals before the edge. Each is fitted jointly on the codes at lags -1, 0
    and +1 against c/16 periods, since neighbouring MASH 1-1 codes correlate about -0.5.
    """
    words = measure.presented_ratios(time, [table[f"v(cancel{bit})"] for bit in range(5)], divider, level)
    try:
        codes = np.array([mash.code_value(word) for word in words])
    except ValueError as error:
        raise measure.MeasureError(f"{name}: {error}") from error
    edges = divider[CODE_SKIP:]
    inside = clock[(clock >= edges[0]) & (clock <= edges[-1])]
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    run = tuning.edge_errors(edges, period, ratio)
    from_ratios = np.concatenate([[0.0], np.cumsum(np.asarray(expected, dtype=float) - ratio)])[CODE_SKIP:]
    sequences = {"run": (run, codes[CODE_SKIP:]), "ratios": (from_ratios, codes[CODE_SKIP:])}
    for source, (errors, kept) in sequences.items():
        fit = measure.lagged_code_fit(errors, kept, CODE_STEP, LAGS)
        values = ", ".join(f"{lag:+d}: {fit['weights'][lag]:.3f}" for lag in LAGS)
        print(f"{name}: edge error ({source}) on the codes, {fit['rows']} edges, weights at lags {values}",
              flush=True)
    print(f"{name}: codes {codes[CODE_SKIP:].min()} to {codes[CODE_SKIP:].max()}, edge error "
          f"{run.min():.3f} to {run.max():.3f} periods", flush=True)
    return sequences


# The logic counts div_out over this many reference cycles at the ratio in force
COUNT_WINDOW = 1024
COUNT_RATIO = 8


def record_bands(setup, folder):
    """Measure the band table that the calibration reads, print it as the logic counts it, and write it."""
    rows, _ = blocks.measure_band_runs(setup)
    for row in rows:
        counts = {key: round(row[key] * COUNT_WINDOW / (COUNT_RATIO * blocks.F_REF)) for key in blocks.BAND_KEYS[1:]}
        steps = [counts[f"f_{end}_cal_hz"] / counts[f"f_{end}_hz"] - 1 for end in ("lo", "hi")]
        print(f"band {row['band']}: f_out {row['f_lo_hz'] / 1e6:.2f} and {row['f_hi_hz'] / 1e6:.2f} MHz at 0.7 and 1.1 V, "
              f"counts {counts['f_lo_hz']} and {counts['f_hi_hz']} (cal on {counts['f_lo_cal_hz']} and "
              f"{counts['f_hi_cal_hz']}) at ratio {COUNT_RATIO} over {COUNT_WINDOW} reference cycles, "
              f"relative step with cal on {steps[0] * 100:.2f} and {steps[1] * 100:.2f} %", flush=True)
    path = Path(folder) / f"bands_{setup.corner}.csv"
    blocks.write_band_table(path, setup.corner, rows)
    print(f"band table written to {path}", flush=True)
    return 0


def code_figures(cases):
    """Weights of the joint fit of the edge error on the codes at each lag, over every MASH case's
    edges with an offset for each case, from the run and from the ratio pins; and the run's lag
    weights relative to lag 0's."""
    figures = {}
    for source, suffix in (("run", ""), ("ratios", "_ratios")):
        fit = measure.pooled_code_fit([(*case[source], CODE_STEP) for case in cases], LAGS)
        for lag in LAGS:
            figures[f"cancel_weight_{'m' if lag < 0 else 'p' if lag > 0 else ''}{abs(lag)}{suffix}"] = \
                fit["weights"][lag]
    gain = figures["cancel_weight_0"]
    if abs(gain) >= 0.5:
        figures["cancel_lag_m1_rel"] = figures["cancel_weight_m1"] / gain
        figures["cancel_lag_p1_rel"] = figures["cancel_weight_p1"] / gain
    else:
        print(f"note: no lag weights relative to lag 0: its weight {gain:.3f} is under 0.5", flush=True)
    return figures


def count_only(setup, cases):
    """Run some count cases alone, each after the last, with only the band points they use."""
    points = sorted({(case[5] if len(case) > 5 else 1.2) for case in cases})
    bands = sorted({(case[4] if len(case) > 4 else 7) for case in cases})
    table = band_table(setup, points, bands)
    results = [count_case(setup, table, *case) for case in cases]
    figures = {"count_error": sum(errors for errors, _ in results)}
    if any(lags for _, lags in results):
        figures.update(code_figures([lags for _, lags in results if lags]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def plot(path, table, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for band, points in sorted(table.items()):
        controls = sorted(points)
        axis.plot(controls, [points[v] / 1e6 for v in controls], "o-", markersize=3, label=f"band {band}")
    axis.axhspan(300, 600, color="green", alpha=0.08)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("f_out = f_vco / 2 (MHz)")
    axis.set_title(f"Mastip tuning curves, schematic, {corner}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main():
    spice.report_cpu_at_exit()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tuning", help="run folder outside sign-off")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--record", nargs="?", const="tests/cases", default=None,
                        help="measure and write only the band table that the calibration reads")
    parser.add_argument("--count", action="append", choices=[case[0] for case in COUNT_CASES],
                        help="run only this divider count case, one after another (repeatable)")
    args = parser.parse_args()
    setup = spice.Setup.from_environment(args.out, args.corner)
    if args.record:
        return record_bands(setup, args.record)
    if args.count:
        return count_only(setup, [case for case in COUNT_CASES if case[0] in args.count])

    # Measure every band at the control range ends
    table = band_table(setup, PLOT_POINTS if args.plot else CONTROL_POINTS)
    spans = tuning.band_spans(table)
    low, high = tuning.coverage(spans)
    figures = {"f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6,
               "overlap_pct": min(tuning.overlaps(spans)) * 100,
               "band_step_max": max(tuning.steps(spans))}

    # Count the divider, every case at once, each in its own folder
    with ThreadPoolExecutor(max_workers=len(COUNT_CASES)) as pool:
        results = list(pool.map(lambda case: count_case(setup, table, *case), COUNT_CASES))
    figures["count_error"] = sum(errors for errors, _ in results)
    figures.update(code_figures([lags for _, lags in results if lags]))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, table, setup.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
