#!/usr/bin/env python3
"""Block benches at the crossing corners."""

import argparse
import csv
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
LIMITS = ROOT / "signoff/mastip.limits.toml"

# Longest first, so that the tuning runs do not start last
BENCHES = ("tuning", "pump", "divider", "damp")

# The damping DAC has no row of its own; its UP and DN charge per 300 ps pulse are held to the
# plan's 2 % budget.
BUDGETS = [{"name": "damp_mismatch", "figure": "damp.damp_mismatch_pct", "min": -2, "max": 2, "unit": "%",
            "source": "plan budget"}]

NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"


def rows():
    """The specification's single-run rows on these benches, then the plan's budgets."""
    specification = tomllib.loads(LIMITS.read_text())
    chosen = []
    for row in specification.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench in BENCHES and not row.get("stretch") and not row.get("samples") and "corners" not in row:
            chosen.append({**row, "source": "specification"})
    return chosen + BUDGETS


def corners():
    return tomllib.loads((ROOT / CONFIG).read_text())["corner"]


def parse_figures(output, bench, corner, folder):
    """Every figure of one bench at one corner. The run's own log gives each 'name = value' line in
    full; signoff sim's summary line shortens long lists, so it only adds names that the log lacks."""
    figures = {}
    run = folder / f"{bench}_{corner}" / "spec" / bench / corner
    for log in (run / "run.log", run / "command.log"):
        if log.exists():
            for name, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", log.read_text(), re.MULTILINE):
                figures.setdefault(name, []).append(float(value))
    summary = {}
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            for name, value in re.findall(rf"(\w+)=({NUMBER})(?:,|$)", line[len(bench) + len(corner) + 2:]):
                summary.setdefault(name, []).append(float(value))
    return {**summary, **figures}


def run_job(bench, corner, folder):
    """One bench at one corner through signoff sim, with its own output folder and one core."""
    out = folder / f"{bench}_{corner}"
    log = folder / f"{bench}_{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    print(f"start {bench} at {corner}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    log.write_text(result.stdout)
    figures = parse_figures(result.stdout, bench, corner, folder)
    print(f"done {bench} at {corner} in {seconds / 60:.1f} min, exit {result.returncode}, "
          f"{len(figures)} figures", flush=True)
    return {"bench": bench, "corner": corner, "seconds": seconds, "exit": result.returncode,
            "figures": figures, "log": log}


def judge(row, job):
    """Worst value of a row's figure in one run, and met, missed or 'no figure'."""
    name = row["figure"].split(".", 1)[1]
    values = job["figures"].get(name)
    if job["exit"] != 0 or not values:
        return None, f"no figure (exit {job['exit']})"
    low, high = row.get("min"), row.get("max")
    failing = [value for value in values
               if value != value or (low is not None and value < low) or (high is not None and value > high)]
    if failing:
        return failing[0], "missed"
    worst = max(values) if high is not None else min(values)
    return worst, "met"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≤ {high:g}" if high is not None else f"≥ {low:g}"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_results(jobs, folder, summary):
    table = []
    for row in rows():
        bench = row["figure"].split(".")[0]
        for job in jobs:
            if job["bench"] == bench:
                value, status = judge(row, job)
                table.append({"row": row["name"], "figure": row["figure"], "corner": job["corner"],
                              "value": "" if value is None else f"{value:.4g}", "limit": limit_text(row),
                              "unit": row.get("unit", ""), "source": row["source"], "status": status})
    with open(folder / "results.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)

    # Write the summary, results first and run times after
    sweeps = {}
    for job in jobs:
        sweeps.setdefault((job["command"], job["revision"]), []).append(job["bench"])
    made = "; ".join(f"`{command}` at commit {revision} ({', '.join(dict.fromkeys(benches))})"
                     for (command, revision), benches in sweeps.items())
    lines = ["# Block benches at the crossing corners", "",
             f"Generated by bench/crossings.py from these runs: {made}. The pump bench holds the extracted "
             "pfd_cp, and every other block is simulated from its schematic. A row that is not met, or whose "
             "run printed no figure, stays in the table, and its cause is traced in a note under doc/notes.", "",
             "| Corner | Process | Temperature (°C) | Supply (V) | Resistors and capacitors |", "|---|---|---|---|---|"]
    lines += [f"| {corner['name']} | {corner['process']} | {corner['temp']} | {corner['vdd']} | {corner['res']} |"
              for corner in corners()]
    lines += ["", "| Row | Figure | Corner | Value | Limit | Unit | Limit from | Status |",
              "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {entry['row']} | {entry['figure']} | {entry['corner']} | {entry['value']} | {entry['limit']} | "
              f"{entry['unit']} | {entry['source']} | {entry['status']} |" for entry in table]
    lines += ["", "The named figures that each run printed, with its run time:", "",
              "| Bench | Corner | Run time (min) | Exit | Figures |", "|---|---|---|---|---|"]
    for job in jobs:
        # Leave out ngspice's raw measures, whose names carry no underscore
        printed = ", ".join(f"{name} {' '.join(f'{value:.4g}' for value in values)}"
                            for name, values in job["figures"].items() if "_" in name)
        lines.append(f"| {job['bench']} | {job['corner']} | {job['seconds'] / 60:.1f} | {job['exit']} | {printed} |")
    summary.write_text("\n".join(lines) + "\n")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--summary", default="doc/crossings.md")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--bench", nargs="*", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--corner", nargs="*", default=None, help="crossing corners to run again (default: all)")
    parser.add_argument("--tables-only", action="store_true", help="judge the recorded runs' logs again")
    args = parser.parse_args()
    folder = (ROOT / args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    revision = commit()
    whole = args.bench == list(BENCHES) and args.corner is None
    command = "make crossings" if whole else " ".join(["python3 bench/crossings.py", *sys.argv[1:]])

    record = folder / "runs.json"
    saved = json.loads(record.read_text())["runs"] if record.exists() else []
    if args.tables_only:
        results = saved
    else:
        # Run the chosen benches at every crossing corner
        unknown = set(args.corner or ()) - {corner["name"] for corner in corners()}
        if unknown:
            parser.error(f"no crossing corner named {', '.join(sorted(unknown))}")
        names = [corner["name"] for corner in corners() if args.corner is None or corner["name"] in args.corner]
        jobs = [(bench, name) for bench in args.bench for name in names]
        print(f"{len(jobs)} runs at commit {revision}, {args.workers} at once", flush=True)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            fresh = list(pool.map(lambda job: run_job(*job, folder), jobs))

        # Keep the earlier runs of the other benches, and record every run with its commit
        for job in fresh:
            job.update(log=str(job["log"]), revision=revision, command=command)
        results = [job for job in saved if (job["bench"], job["corner"]) not in jobs] + fresh
        record.write_text(json.dumps({"runs": [{key: value for key, value in job.items() if key != "figures"}
                                               for job in results]}, indent=1))
    names = [corner["name"] for corner in corners()]
    results.sort(key=lambda job: (BENCHES.index(job["bench"]), names.index(job["corner"])))
    for job in results:
        job["figures"] = parse_figures(Path(job["log"]).read_text(), job["bench"], job["corner"], folder)

    # Judge and write the tables
    table = write_results(results, folder, ROOT / args.summary)
    for entry in table:
        print(f"{entry['row']} {entry['corner']}: {entry['value'] or '-'} ({entry['limit']} {entry['unit']}) "
              f"{entry['status']}", flush=True)
    missed = sum(entry["status"] != "met" for entry in table)
    print(f"{len(table) - missed} of {len(table)} met; results in {folder / 'results.csv'}", flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
