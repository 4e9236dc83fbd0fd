#!/usr/bin/env python3
"""CPU time of sign-off's runs by bench."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# A deck prints its ngspice process's time, a command bench its children's
CPU_LINES = ("simulation_cpu_s", "ngspice_cpu_s")
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_[^_]+_\dv\d+")


class Unread(ValueError):
    pass


def run_log(folder):
    """The log of one run: run.log for a deck, command.log for a command bench."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    return folder / "run.log"


def run_seconds(log):
    """CPU seconds that a run's log reports: the last simulation_cpu_s line of a command bench,
    else the last ngspice_cpu_s line of a deck."""
    if not log.is_file():
        raise Unread("no run.log or command.log")
    text = log.read_text(errors="replace")
    for name in CPU_LINES:
        lines = re.findall(rf"^{name}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
        if not lines:
            continue
        try:
            seconds = float(lines[-1])
        except ValueError:
            raise Unread(f"{name} is not a number: {lines[-1]!r}") from None
        if not seconds >= 0:
            raise Unread(f"{name} is {lines[-1]}")
        return seconds
    raise Unread(f"no {' or '.join(CPU_LINES)} line")


def corner_of(point):
    match = CORNER.match(point)
    return match.group(0) if match else point


def run_folders(root):
    """(section, bench, point folder) of every run under one sign-off output folder: its own
    spec runs, and those of each fault's and clean check's run."""
    root = Path(root)
    for folder in sorted((root / "spec").glob("*/*")):
        if folder.is_dir():
            yield "spec", folder.parent.name, folder
    for folder in sorted((root / "faults").glob("*/run/spec/*/*")):
        if folder.is_dir():
            yield f"fault {folder.parents[3].name}", folder.parent.name, folder


def collect(roots):
    """{(configuration, section, bench, corner): [runs, seconds]} and the unread runs."""
    rows, unread = defaultdict(lambda: [0, 0.0]), []
    for root in roots:
        name = Path(root).name
        for section, bench, folder in run_folders(root):
            try:
                seconds = run_seconds(run_log(folder))
            except Unread as reason:
                unread.append((name, section, bench, folder, str(reason)))
                continue
            row = rows[(name, section, bench, corner_of(folder.name))]
            row[0] += 1
            row[1] += seconds
    return rows, unread


def table(rows, unread):
    lines = [f"{'configuration':<14}{'part':<28}{'bench':<14}{'corner':<16}{'runs':>5}{'CPU min':>10}"]
    for (name, section, bench, corner), (count, seconds) in sorted(rows.items()):
        lines.append(f"{name:<14}{section:<28}{bench:<14}{corner:<16}{count:>5}{seconds / 60:>10.1f}")
    total = sum(seconds for _, seconds in rows.values())
    runs = sum(count for count, _ in rows.values())
    lines.append(f"total {total / 60:.1f} CPU min in {runs} runs read")
    for name, section, bench, folder, reason in unread:
        lines.append(f"unread: {name} {section} {bench} {folder.name} ({reason}), not counted")
    if unread:
        lines.append(f"{len(unread)} runs unread, so the total is short by their time")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="*", default=["build/signoff/mastip", "build/signoff/pfd_cp"])
    args = parser.parse_args()
    missing = [root for root in args.roots if not Path(root).is_dir()]
    for root in missing:
        print(f"unread: {root} is not a folder")
    rows, unread = collect([root for root in args.roots if root not in missing])
    print(table(rows, unread))
    return 1 if unread or missing or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
