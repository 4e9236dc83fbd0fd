"""Logic bench: the control logic in Icarus, closed around a plant model."""

import argparse
import ast
import os
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench" / "logic")]

from mastip import spice  # noqa: E402

SOURCES = [ROOT / "rtl" / "mastip_mash.sv", ROOT / "rtl" / "mastip_ctrl.sv",
           ROOT / "bench" / "logic" / "logic_top.sv"]
CASES_MODULE = ROOT / "bench" / "logic" / "logic_cases.py"
JOBS = 4

# Seconds of each test, all in one Icarus process (python3 bench/logic.py --jobs 1)
WEIGHTS = {
    "cold_start_at_scaling_points": 32,
    "target_sweep_tt": 40,
    "target_sweep_ss": 35,
    "target_sweep_ff": 35,
    "unreachable_target": 1,
    "hops": 13,
    "hops_in_other_states": 6,
    "band_margins": 29,
    "manual_band_margins": 5,
    "loss_of_lock": 4,
    "reset_during_search": 1,
    "bad_settings": 2,
    "damping_spread": 36,
    "div_out_timing": 6,
    "cancel_codes_305": 6,
    "cancel_codes_480": 6,
    "cancel_codes_504": 7,
    "cancel_code_integer": 2,
}

# A test missing from the table is counted as long as the longest, to avoid stacking new tests
UNKNOWN_WEIGHT = max(WEIGHTS.values())


class BenchError(RuntimeError):
    pass


def cocotb_tests(path=CASES_MODULE):
    """Names of the cocotb tests of a module, in the order cocotb runs them."""
    names = []
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def split(tests, jobs):
    """Groups of tests, each in module order; the heaviest test goes first onto the lightest group."""
    loads = [0] * jobs
    groups = [[] for _ in range(jobs)]
    known = sorted((test for test in tests if test in WEIGHTS), key=lambda test: (-WEIGHTS[test], test))
    unknown = [test for test in tests if test not in WEIGHTS]
    for test in known + unknown:
        lightest = min(range(jobs), key=lambda index: (loads[index], index))
        groups[lightest].append(test)
        loads[lightest] += WEIGHTS.get(test, UNKNOWN_WEIGHT)
    return [[test for test in tests if test in group] for group in groups if group]


def parse_cases(path):
    """(name, passed, detail) of every case line the simulation wrote."""
    if not path.is_file():
        raise BenchError(f"{path}: the simulation wrote no results")
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        head, _, rest = line.partition(": ")
        verdict, _, detail = rest.partition(" ")
        if not head.startswith("case ") or verdict not in ("pass", "fail"):
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        cases.append((head[5:], verdict == "pass", detail))
    if not cases:
        raise BenchError(f"{path}: no cases")
    return cases


def failed_tests(path, expected=None):
    """Names of cocotb tests that failed outside their own cases.

    With expected, a test that cocotb did not report is an error.
    """
    if not path.is_file():
        raise BenchError(f"{path}: cocotb wrote no results")
    failed, seen = [], set()
    for testcase in ElementTree.parse(path).getroot().iter("testcase"):
        seen.add(testcase.get("name"))
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(testcase.get("name"))
    missing = [test for test in expected or () if test not in seen]
    if missing:
        raise BenchError(f"{path}: no result for {', '.join(missing)}")
    return failed


def merge(runs):
    """Cases and failed tests of every group, from (tests, folder) pairs; any group's fault raises."""
    cases, broken = [], []
    for tests, folder in runs:
        cases += parse_cases(folder / "cases.txt")
        broken += failed_tests(folder / "results.xml", tests)
    return cases, broken


def run_group(number, tests, build, folder):
    """Run one group's tests in its own Icarus process, its log in the group's folder."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("cases.txt", "results.xml", "sim.log"):
        (folder / name).unlink(missing_ok=True)
    began = time.monotonic()

    # Select the tests by their whole names, since cocotb's testcase option also takes suffixes
    selection = rf"^logic_cases\.({'|'.join(re.escape(test) for test in tests)})$"
    try:
        get_runner("icarus").test(test_module="logic_cases", hdl_toplevel="logic_top", hdl_toplevel_lang="verilog",
                                  build_dir=build, test_dir=folder, test_filter=selection, results_xml="results.xml",
                                  log_file=folder / "sim.log",
                                  extra_env={"LOGIC_RESULTS": str(folder / "cases.txt")})
    except (SystemExit, Exception) as error:
        log = folder / "sim.log"
        tail = log.read_text(errors="replace").splitlines()[-20:] if log.is_file() else ["(no log)"]
        print("\n".join([f"group {number} log ends:"] + tail), flush=True)
        return f"group {number} stopped ({type(error).__name__}: {error}); see {log}"
    print(f"group {number} done in {time.monotonic() - began:.0f} s", flush=True)
    return None


def main():
    spice.report_cpu_at_exit()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--test", action="append", help="run only this cocotb test (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="Icarus processes at once")
    args = parser.parse_args()

    from cocotb_tools.runner import get_runner

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    # Group the tests
    tests = cocotb_tests()
    unknown = [test for test in args.test or () if test not in tests]
    if unknown:
        print(f"logic bench could not run: no test {', '.join(unknown)} in {CASES_MODULE.name}", flush=True)
        return 2
    if args.test:
        tests = [test for test in tests if test in args.test]
    jobs = max(1, min(args.jobs, os.cpu_count() or 1))
    groups = split(tests, jobs)
    for test in tests:
        if test not in WEIGHTS:
            print(f"test {test} has no weight in the table and counts as {UNKNOWN_WEIGHT} s", flush=True)
    for number, group in enumerate(groups, start=1):
        print(f"group {number}: {', '.join(group)}", flush=True)
    folders = [out / f"group{number}" for number in range(1, len(groups) + 1)]

    # Build once for every group
    print(f"building {', '.join(path.name for path in SOURCES)} in Icarus", flush=True)
    build = out / "sim_build"
    try:
        get_runner("icarus").build(sources=SOURCES, hdl_toplevel="logic_top", build_dir=build,
                                   timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    except (SystemExit, Exception) as error:
        print(f"logic bench could not run: {error}; see {out / 'build.log'}", flush=True)
        return 2

    # Run the groups side by side
    print(f"running {len(tests)} tests in {len(groups)} Icarus processes", flush=True)
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        stops = list(pool.map(run_group, range(1, len(groups) + 1), groups, [build] * len(groups), folders))

    # Print every case, then count the failures
    for folder in folders:
        cases_file = folder / "cases.txt"
        if cases_file.is_file():
            print(cases_file.read_text(), end="", flush=True)
    stopped = [stop for stop in stops if stop]
    if stopped:
        for stop in stopped:
            print(f"logic bench could not run: {stop}", flush=True)
        return 2
    try:
        cases, broken = merge(zip(groups, folders))
    except BenchError as error:
        print(f"logic bench could not run: {error}", flush=True)
        return 2
    failures = [name for name, passed, _ in cases if not passed] + [f"test {name}" for name in broken]
    print(f"cases = {len(cases)}")
    for name in failures:
        print(f"failed: {name}")
    print(f"run time {time.monotonic() - began:.0f} s")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
