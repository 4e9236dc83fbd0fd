"""Device area of schematic cells."""

import argparse
import re
import sys
from pathlib import Path

# Source and drain of a MOSFET, both sides together, with their contacts
DIFFUSION_UM = 1.0
RESISTOR_WIDTH_UM = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p35": 0.35}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_([12])$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class AreaError(ValueError):
    pass


def _number(name, text, line):
    try:
        return float(text)
    except ValueError as error:
        raise AreaError(f"{name}={text} in: {line}") from error


def _parameters(fields, line):
    values = {}
    for field in fields:
        found = PARAMETER.match(field)
        if found:
            values[found.group(1).lower()] = _number(found.group(1), found.group(2), line)
    return values


def device_area(line):
    """(kind, area in um2) of one netlist line of a kit device, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    values = _parameters(fields, line)
    count = values.get("mult", 1) * values.get("m", 1) * values.get("mf", 1)

    # Gate plus diffusion for MOSFETs, plate for MIM, body for resistors
    if MOS.match(model):
        if "w" not in values or "l" not in values:
            raise AreaError(f"MOSFET without W or L: {line}")
        return "mos", values["w"] * (values["l"] + DIFFUSION_UM) * count
    found = MIM.match(model)
    if found:
        if "w" not in values or "l" not in values:
            raise AreaError(f"MIM capacitor without W or L: {line}")
        return f"mim{found.group(1)}", values["w"] * values["l"] * count
    if model in RESISTOR_WIDTH_UM:
        if "l" not in values:
            raise AreaError(f"resistor without L: {line}")
        return "resistor", RESISTOR_WIDTH_UM[model] * values["l"] * count
    raise AreaError(f"no area rule for {model}: {line}")


def cell_area(path):
    """Device areas of a netlist by kind, with the stacked MIM counted once (its larger layer)."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: missing")
    areas = {"mos": 0.0, "mim1": 0.0, "mim2": 0.0, "resistor": 0.0}
    devices = 0
    for line in path.read_text().splitlines():
        found = device_area(line)
        if found:
            areas[found[0]] += found[1]
            devices += 1
    if devices == 0:
        raise AreaError(f"{path}: no kit device")
    mim = max(areas["mim1"], areas["mim2"])
    return {"devices": devices, "mos_um2": areas["mos"], "mim_um2": mim, "resistor_um2": areas["resistor"],
            "total_um2": areas["mos"] + mim + areas["resistor"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args()
    print("| Cell | Devices | MOSFET (um2) | MIM footprint (um2) | Resistors (um2) | Total (um2) |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for path in args.netlists:
        area = cell_area(path)
        total += area["total_um2"]
        print(f"| {path.stem} | {area['devices']} | {area['mos_um2']:.0f} | {area['mim_um2']:.0f} | "
              f"{area['resistor_um2']:.0f} | {area['total_um2']:.0f} |")
    print(f"| sum | | | | | {total:.0f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AreaError as error:
        print(f"area failed: {error}", file=sys.stderr)
        sys.exit(1)
