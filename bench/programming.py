#!/usr/bin/env python3
"""Programming table of the scaling points."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mastip import calibration
from mastip.blocks import F_REF, SCALING_RATIOS

CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89")
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def choice(table, n_int, frac):
    """(band, code) that the calibration would choose, or None where no band holds the target."""
    f_out = (n_int + frac / 65536) * F_REF
    band, _ = calibration.choose_band(table, f_out)
    if band is None:
        return None
    return band, calibration.damping_code(table[band], f_out, frac != 0)


def rows(tables):
    """One row a scaling point: the register values and each corner's band and code."""
    for ratio in SCALING_RATIOS:
        n_int, frac = calibration.setting(ratio)
        yield ratio, n_int, frac, [choice(table, n_int, frac) for table in tables]


def markdown(tables, names):
    head = "| f_out (MHz) | N | N_INT | FRAC | CTRL frac_en | " + " | ".join(
        f"band, code at {name}" for name in names) + " |"
    lines = [head, "|" + "---|" * (5 + len(names))]
    for ratio, n_int, frac, choices in rows(tables):
        cells = ["none" if each is None else f"{each[0]}, {each[1]}" for each in choices]
        lines.append(f"| {ratio * F_REF / 1e6:.0f} | {ratio:g} | {n_int} | 0x{frac:04X} ({frac}) | "
                     f"{1 if frac else 0} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=CASES, help="folder of bands_CORNER.csv")
    args = parser.parse_args()

    # Read each corner's band table
    tables = []
    for corner in CORNERS:
        path = args.tables / f"bands_{corner}.csv"
        print(f"reading {path}", file=sys.stderr)
        tables.append(calibration.read_table(path))

    print(markdown(tables, CORNERS))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except calibration.CalibrationError as error:
        print(f"programming table failed: {error}", file=sys.stderr)
        sys.exit(1)
