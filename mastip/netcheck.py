"""Check a leaf cell's netlist: kit devices and wire loads only, every pin on a named net."""

import re
import sys
from pathlib import Path

AUTO_NET = re.compile(r"^net\d+$", re.IGNORECASE)
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def check(path):
    """Return the cell's device count; raise NetlistError on the first fault."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    lines = logical_lines(path.read_text())
    subckts = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1 or subckts[0][1] != path.stem:
        raise NetlistError(f"{path} must define exactly one subckt named {path.stem}")
    devices = 0
    for line in lines:
        if line.startswith("."):
            continue
        words = line.split()
        name = words[0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if auto := [node for node in nodes if AUTO_NET.match(node)]:
            raise NetlistError(f"{words[0]} has a pin on the unnamed net {auto[0]}")
        if name.startswith("x"):
            if not KIT_DEVICE.match(nodes[-1]):
                raise NetlistError(f"{words[0]} is not a kit device ({nodes[-1]})")
            devices += 1
        elif name.startswith("c"):
            if not name.startswith("cw_"):
                raise NetlistError(f"{words[0]} is a plain capacitor but not a wire load (cw_*)")
        else:
            raise NetlistError(f"{words[0]} is an ideal element, not allowed in a leaf cell")
    if devices == 0:
        raise NetlistError(f"{path} has no kit device")
    return devices


def main(argv):
    status = 0
    for name in argv:
        try:
            print(f"{name}: {check(name)} kit devices")
        except NetlistError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
    if not argv:
        print("usage: python3 -m mastip.netcheck NETLIST...", file=sys.stderr)
        status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
