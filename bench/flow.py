"""Flow bench: the control logic through the stock flow, timed at two corners, with its power in lock."""

import argparse
import contextlib
import fcntl
import hashlib
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench" / "logic")]

from mastip import flow, spice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "mastip_ctrl.sdc"
FASTROUTE = ROOT / "flow" / "fastroute.tcl"
REPORT = ROOT / "flow" / "report.tcl"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": KIT_LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
SOURCES = [ROOT / "rtl" / "mastip_mash.sv", ROOT / "rtl" / "mastip_ctrl.sv",
           ROOT / "bench" / "logic" / "logic_top.sv", ROOT / "bench" / "logic" / "activity_dump.sv"]
REF_PERIOD = 20e-9
WINDOW_NS = 100000
STAGE = "sky130hd/mastip_ctrl/base"


def run(command, log, env=None, timeout=None):
    """Run a command with its output in log; FlowError if it fails."""
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise flow.FlowError(f"{command[0]} exited {result.returncode}; see {log}\n{tail}")


def run_flow(work):
    """The stock flow from RTL to the routed database, in work.

    A finished run is taken as it is while its RTL, SDC and configuration are unchanged, and
    started afresh otherwise, since the flow's make rules do not follow the configuration. The
    whole sequence holds a lock beside work, so a second caller waits for a run in progress and
    then takes it.
    """
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise flow.FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise flow.FlowError(f"{tool} is not on PATH")
    final = work / "results" / STAGE / "6_final.odb"
    spef = work / "results" / STAGE / "6_final.spef"
    with work_lock(work):
        stamp, stamp_file = input_stamp(home), work / "inputs.txt"
        if stamp_file.is_file() and stamp_file.read_text() == stamp and final.is_file() and spef.is_file():
            print(f"taking the finished flow run in {work}", flush=True)
            return final, spef

        # Build afresh
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        env = dict(os.environ, TMPDIR="/tmp")
        run(["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"], work / "flow.log", env)
        for path in (final, spef):
            if not path.is_file():
                raise flow.FlowError(f"the flow wrote no {path}")
        stamp_file.write_text(stamp)
    return final, spef


@contextlib.contextmanager
def work_lock(work):
    """An exclusive lock on the file beside work, waiting while another run holds it."""
    work.parent.mkdir(parents=True, exist_ok=True)
    path = work.parent / f"{work.name}.lock"
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"waiting for the flow run that holds {path}", flush=True)
            began = time.monotonic()
            fcntl.flock(handle, fcntl.LOCK_EX)
            print(f"lock taken after {(time.monotonic() - began) / 60:.1f} min", flush=True)
        yield


def input_stamp(home):
    """Digests of the flow's inputs, one line each."""
    inputs = [CONFIG, SDC, FASTROUTE] + [ROOT / "rtl" / name for name in ("mastip_mash.sv", "mastip_ctrl.sv")]
    lines = [f"flow {home}"] + [f"{path.relative_to(ROOT)} {hashlib.sha256(path.read_bytes()).hexdigest()}"
                                for path in inputs]
    return "\n".join(lines) + "\n"


def dumping_icarus():
    """cocotb's Icarus runner, letting activity_dump write its VCD.

    The runner ends vvp's command line with -none when it writes no waves of its own, which
    would silence every $dumpfile; -vcd is put in its place.
    """
    from cocotb_tools.runner import get_runner

    class Runner(type(get_runner("icarus"))):
        def _test_command(self):
            return [["-vcd" if word == "-none" else word for word in command]
                    for command in super()._test_command()]

    return Runner()


def run_lock_case(out):
    """The logic bench's fractional lock at 504 MHz in Icarus, with a VCD of the locked window."""
    from cocotb_tools.runner import get_results

    vcd = out / "lock.vcd"
    vcd.unlink(missing_ok=True)
    runner = dumping_icarus()
    runner.build(sources=SOURCES, hdl_toplevel="logic_top", build_dir=out / "sim_build",
                 build_args=["-s", "activity_dump"], timescale=("1ns", "1ps"), always=True)
    results = runner.test(test_module="lock_case", hdl_toplevel="logic_top", build_dir=out / "sim_build",
                          test_dir=out, results_xml="lock_results.xml",
                          plusargs=[f"+vcd={vcd}", f"+window_ns={WINDOW_NS}"],
                          extra_env={"ACTIVITY_WINDOW_NS": str(WINDOW_NS),
                                     "LOGIC_RESULTS": str(out / "lock_cases.txt")})
    tests, failures = get_results(results)
    if tests != 1 or failures:
        raise flow.FlowError(f"the lock case failed ({failures} of {tests}); see {out / 'lock_results.xml'}")
    if not vcd.is_file():
        raise flow.FlowError(f"the lock case wrote no {vcd}")
    return vcd


def write_activity(vcd, path):
    """Transitions per reference cycle and duty of every bit in the window; the div_out period."""
    start, end, bits = flow.read_vcd(vcd, "logic_top.controller")
    edges = sum(1 for when, value in bits.get("div_out", []) if value == "1" and start < when <= end)
    if edges < 2:
        raise flow.FlowError(f"{vcd}: div_out has {edges} rising edges in the window")
    lines = []
    for name, changes in sorted(bits.items()):
        toggles, duty = flow.activity(changes, start, end, REF_PERIOD)
        lines.append(f"{name} {toggles:.6g} {duty:.6g}")
    path.write_text("\n".join(lines) + "\n")
    print(f"activity of {len(bits)} bits over {(end - start) * 1e6:.1f} us written to {path}", flush=True)
    return (end - start) / edges


def report(corner, final, spef, out, extra=None):
    """One openroad session at a corner, running flow/report.tcl; its output."""
    env = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=str(CORNERS[corner]), FLOW_ODB=str(final),
               FLOW_SPEF=str(spef), FLOW_SDC=str(SDC), **(extra or {}))
    log = out / f"report_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", "2", str(REPORT)], log, env, timeout=1800)
    return log.read_text()


def main():
    spice.report_cpu_at_exit()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--flow-only", action="store_true",
                        help="build the routed database in OUT/orfs and stop, printing no figures")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        # Run the stock flow
        print(f"running the stock flow on {CONFIG.relative_to(ROOT)} in {out / 'orfs'}", flush=True)
        began, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        final, spef = run_flow(out / "orfs")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
        print(f"flow done in {(time.monotonic() - began) / 60:.1f} wall min, {cpu / 60:.1f} CPU min", flush=True)
        if args.flow_only:
            print(f"routed database: {final}", flush=True)
            return 0
        violations = flow.read_route_violations((out / "orfs" / "logs" / STAGE / "5_2_route.log").read_text())

        # Dump the lock case and derive its activity
        print("simulating the fractional lock at 504 MHz for its activity", flush=True)
        activity = out / "activity.txt"
        div_period = write_activity(run_lock_case(out), activity)
        print(f"div_out in lock: {div_period * 1e9:.3f} ns", flush=True)

        # Time both corners and estimate power at typical
        timing = {}
        for corner in ("slow", "fast"):
            print(f"timing the routed logic at the {corner} corner", flush=True)
            timing[corner] = flow.read_timing(report(corner, final, spef, out))
        print("estimating power at the typical corner", flush=True)
        text = report("typical", final, spef, out, {"FLOW_ACTIVITY": str(activity),
                                                     "FLOW_DIV_PERIOD": f"{div_period * 1e9:.4f}"})
        power = flow.read_power(text)
        figures = flow.read_figures(text, ("area_um2", "die_area_um2", "unannotated_registers"))
    except (flow.FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench could not run: {error}", flush=True)
        return 2

    if figures["unannotated_registers"]:
        print(f"flow bench could not run: {figures['unannotated_registers']:.0f} registers have no activity "
              f"from the lock case; see {out / 'report_typical.log'}", flush=True)
        return 2
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.3f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    print(f"area_um2 = {figures['area_um2']:.0f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
