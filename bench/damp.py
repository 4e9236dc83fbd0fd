#!/usr/bin/env python3
"""Damping DAC bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mastip import blocks, damp, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/damp", help="run folder outside sign-off")
    parser.add_argument("--corner", default="tt_27C_1v80")
    args = parser.parse_args()
    setup = spice.Setup.from_environment(args.out, args.corner)

    # Measure the DAC at the code that the calibration probes with
    print(f"damp bench at {setup.corner} (schematic)", flush=True)
    damp.print_figures(damp.measure_damp(setup, code=blocks.CAL_CODE))
    return 0


if __name__ == "__main__":
    sys.exit(main())
