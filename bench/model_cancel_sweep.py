#!/usr/bin/env python3
"""Model rows with cancel figures given by hand."""

import argparse
import importlib.util
import pickle
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mastip import spice

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
sys.modules["model_bench"] = model_bench
_spec.loader.exec_module(model_bench)

PLAN_GAIN = 1.0
PLAN_FLOP_DELAY_NS = 0.3
FIXED_CENTROIDS_NS = (1.3, 2.2, 3.0, 5.0)


def plan_figures():
    """The plan's cancel cell: gain 1 and a centroid T_out/2 plus the flop delay."""
    return {"gain_300": PLAN_GAIN, "gain_600": PLAN_GAIN,
            "centroid_300_ns": 1e9 / 300e6 / 2 + PLAN_FLOP_DELAY_NS,
            "centroid_600_ns": 1e9 / 600e6 / 2 + PLAN_FLOP_DELAY_NS}


def fixed_figures(centroid_ns):
    return {"gain_300": PLAN_GAIN, "gain_600": PLAN_GAIN, "centroid_300_ns": centroid_ns, "centroid_600_ns": centroid_ns}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_cancel", help="run folder")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--keep", default=None, help="file that keeps the measured blocks for another run")
    parser.add_argument("--centroids-ns", default=",".join(str(value) for value in FIXED_CENTROIDS_NS),
                        help="fixed centroids to run beside the plan's, comma separated")
    args = parser.parse_args()
    setup = spice.Setup.from_environment(Path(args.out).resolve(), args.corner)
    started = time.monotonic()

    # Measure the blocks once, or take those that an earlier run kept
    kept = Path(args.keep) if args.keep else None
    if kept and kept.is_file():
        corner, sources = pickle.loads(kept.read_bytes())
        print(f"blocks taken from {kept}", flush=True)
    else:
        corner, sources = model_bench.measure_blocks(setup, None)
        print(f"blocks measured in {time.monotonic() - started:.0f} s", flush=True)
        if kept:
            kept.write_bytes(pickle.dumps((corner, sources)))
    model_bench.scaling_rows(corner)

    # Run the model rows for each set of cancel figures
    cases = [("the plan's gain 1 and centroid T_out/2 + 0.3 ns", plan_figures())]
    centroids = [float(value) for value in args.centroids_ns.split(",") if value]
    cases += [(f"gain 1 and centroid {value:g} ns", fixed_figures(value)) for value in centroids]
    for name, figures in cases:
        print(f"case: {name}, given by hand, not measured", flush=True)
        corner.cancel = figures
        begun = time.monotonic()
        model_bench.settling_row(corner)
        model_bench.jitter_rows(corner, sources, None, setup.corner)
        print(f"case model time {time.monotonic() - begun:.1f} s", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
