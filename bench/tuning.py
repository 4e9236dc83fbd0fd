#!/usr/bin/env python3
"""Oscillator and divider tuning bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mastip import measure, spice, tuning
from mastip.decks import count_deck, measure_points

CONTROL_POINTS = (0.6, 1.2)
PLOT_POINTS = (0.6, 0.75, 0.9, 1.05, 1.2)

# Divider count: static ends of the range, then MASH sequences that cross the 7/8 boundary
COUNT_CASES = (("static_4", 4, 0, 20), ("static_15", 15, 0, 12),
               ("mash_6p1", 6, 6554, 30), ("mash_7p2", 7, 13107, 30))


def band_table(setup, points):
    table = {}
    grid = [(band, vctrl) for band in range(8) for vctrl in points]
    for (band, vctrl), point in zip(grid, measure_points(setup, "bands", grid)):
        table.setdefault(band, {})[vctrl] = point["f"] / 2
        print(f"band {band} vctrl {vctrl:.2f} V: f_out {point['f'] / 2e6:.1f} MHz", flush=True)
    return table


def count_case(setup, name, n_int, frac, cycles, band=7, vctrl=1.2):
    """Miscounts of the multi-modulus divider against the ratio that the logic presented."""
    setup_case = spice.Setup(setup.folder / name, setup.header, setup.netlist, setup.corner, setup.vdd, setup.temp)
    setup_case.folder.mkdir(parents=True, exist_ok=True)
    spice.run(setup_case, "count", count_deck(setup_case, band, vctrl, n_int, frac, cycles))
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
    print(f"{name}: {len(counts)} cycles, {errors} miscounts", flush=True)
    return errors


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tuning", help="run folder outside sign-off")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--plot", default=None)
    args = parser.parse_args()
    setup = spice.Setup.from_environment(args.out, args.corner)

    # Measure every band at the control range ends
    table = band_table(setup, PLOT_POINTS if args.plot else CONTROL_POINTS)
    spans = tuning.band_spans(table)
    low, high = tuning.coverage(spans)
    figures = {"f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6,
               "overlap_pct": min(tuning.overlaps(spans)) * 100,
               "band_step_max": max(tuning.steps(spans))}

    # Count the divider at the top of the fastest band
    figures["count_error"] = sum(count_case(setup, *case) for case in COUNT_CASES)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, table, setup.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
