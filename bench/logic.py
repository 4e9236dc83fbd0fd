"""Logic bench: the control logic in Icarus, closed around a plant model."""

import argparse
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench" / "logic")]

SOURCES = [ROOT / "rtl" / "mastip_mash.sv", ROOT / "rtl" / "mastip_ctrl.sv",
           ROOT / "bench" / "logic" / "logic_top.sv"]


class BenchError(RuntimeError):
    pass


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


def failed_tests(path):
    """Names of cocotb tests that failed outside their own cases."""
    if not path.is_file():
        raise BenchError(f"{path}: cocotb wrote no results")
    failed = []
    for testcase in ElementTree.parse(path).getroot().iter("testcase"):
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(testcase.get("name"))
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--test", action="append", help="run only this cocotb test (repeatable)")
    args = parser.parse_args()

    from cocotb_tools.runner import get_runner

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "cases.txt"
    results.unlink(missing_ok=True)
    (out / "results.xml").unlink(missing_ok=True)
    began = time.monotonic()

    # Build and run the cases
    print(f"building {', '.join(path.name for path in SOURCES)} in Icarus", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="logic_top", build_dir=out / "sim_build",
                     timescale=("1ns", "1ps"), always=True)
        runner.test(test_module="logic_cases", hdl_toplevel="logic_top", build_dir=out / "sim_build",
                    test_dir=out, testcase=args.test, results_xml="results.xml",
                    extra_env={"LOGIC_RESULTS": str(results)})
    except (SystemExit, Exception) as error:
        print(f"logic bench could not run: {error}", flush=True)
        return 2

    # Count the failures
    try:
        cases = parse_cases(results)
        broken = failed_tests(out / "results.xml")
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
