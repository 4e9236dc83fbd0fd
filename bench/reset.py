"""Reset test: unknown outputs of the control logic, with div_out stopped and running."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mastip import spice  # noqa: E402

SOURCES = [ROOT / "rtl" / "mastip_mash.sv", ROOT / "rtl" / "mastip_ctrl.sv",
           ROOT / "tests" / "cases" / "reset_tb.sv"]
RUNS = {"stopped": 0, "running": 1}


class ResetError(RuntimeError):
    pass


def unknown_outputs(log):
    """Names of the outputs reset_tb reported unknown; raise if the run did not finish."""
    lines = log.splitlines()
    if not any(line.startswith("reset_tb: done,") for line in lines):
        raise ResetError("reset_tb did not finish")
    names = []
    for line in lines:
        if line.startswith("unknown "):
            name = line.split()[1]
            if name not in names:
                names.append(name)
    return names


def main():
    spice.report_cpu_at_exit()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "reset")
    args = parser.parse_args()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"reset test could not run: {tool} is not on PATH")
            return 2
    args.out.mkdir(parents=True, exist_ok=True)
    image = args.out / "reset_tb.vvp"

    # Compile once
    print(f"compiling {', '.join(path.name for path in SOURCES)}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr)
        print("reset test could not run: compilation failed")
        return 2

    # Run with div_out stopped and running
    total = 0
    for label, running in RUNS.items():
        print(f"simulating with div_out {label}", flush=True)
        run = subprocess.run(["vvp", "-n", str(image), f"+div_running={running}"],
                             capture_output=True, text=True, timeout=300)
        (args.out / f"reset_{label}.log").write_text(run.stdout + run.stderr)
        try:
            names = unknown_outputs(run.stdout)
        except ResetError as error:
            print(f"reset test could not run: {error}")
            return 2
        for line in run.stdout.splitlines():
            if line.startswith("unknown "):
                print(f"  {line}")
                break
        print(f"div_out {label}: {len(names)} unknown outputs {', '.join(names)}".rstrip(), flush=True)
        total += len(names)

    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
