"""ngspice runs for the Mastip benches."""

import atexit
import fcntl
import os
import re
import resource
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ["bias", "pfd_cp", "damp", "cancel", "lf", "vco", "div2", "mmd"]

# Cells with a layout, simulated from their extracted netlists as sign-off does
DRAWN = ["pfd_cp"]


def cell_netlist(cell):
    if cell in DRAWN:
        return ROOT / f"build/extracted/{cell}.spice"
    return ROOT / f"build/xschem/{cell}.spice"
STANDARD_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM_LIBRARY = ROOT / "build/cosim/mastip_mash_cosim.so"

# Corners of the specification, for runs outside sign-off
CORNERS = {
    "tt_27C_1v80": ("tt", 27, 1.80, "nom", "typical"),
    "ss_125C_1v71": ("ss", 125, 1.71, "high", "high"),
    "ff_m40C_1v89": ("ff", -40, 1.89, "low", "low"),
}

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|singular matrix|timestep too small",
                        re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where a bench runs and what it includes: sign-off's header and cells, or local ones."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, local_folder, corner="tt_27C_1v80"):
        if os.environ.get("SIGNOFF_HEADER"):
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        return cls.local(Path(local_folder), corner)

    @classmethod
    def local(cls, folder, corner):
        if corner not in CORNERS:
            raise SimulationError(f"unknown corner {corner}")
        process, temp, vdd, parameters, passives = CORNERS[corner]
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner_header(corner, process, temp, vdd, parameters, passives))
        # Run with the kit's own ngspice settings (HSPICE-compatible parsing), as sign-off does
        spinit = PDK_ROOT / "sky130A/libs.tech/combined/spinit"
        (folder / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\n")
        netlist = folder / "cells.spice"
        missing = [cell for cell in CELLS if not cell_netlist(cell).exists()]
        if missing:
            raise SimulationError(f"no netlist for {', '.join(missing)}: run make all")
        netlist.write_text("".join(f".include {cell_netlist(cell)}\n" for cell in CELLS))
        return cls(folder, header, netlist, corner, vdd, temp)

    def subfolder(self, name):
        """The same setup in a run folder of its own under this one, with the same ngspice settings."""
        child = Setup(self.folder / name, self.header, self.netlist, self.corner, self.vdd, self.temp)
        child.folder.mkdir(parents=True, exist_ok=True)
        settings = self.folder / ".spiceinit"
        if settings.exists():
            (child.folder / ".spiceinit").write_text(settings.read_text())
        return child

    def netlist_without(self, cells):
        path = self.folder / "cells_partial.spice"
        path.write_text(netlist_without_cells(self.netlist.read_text(), cells))
        return path

    def preamble(self, title, core=True, standard_cells=False, models=()):
        """The title line and includes that every deck of a bench starts with. A behavioural model
        (bench/behavioural/CELL.sp or a fitted copy CELL_fitted.sp) replaces its cell."""
        replaced = {Path(model).stem.removesuffix("_fitted") for model in models}
        cells = self.netlist_without(replaced) if replaced else self.netlist
        lines = [title, f".include {self.header}", *(f".include {model}" for model in models),
                 f".include {cells}"]
        if core:
            lines.append(f".include {ROOT}/spice/mastip_core.spice")
        if standard_cells:
            lines.append(f".include {STANDARD_CELLS}")
        return "\n".join(lines) + "\n"


def corner_header(corner, process, temp, vdd, parameters, passives):
    """Models of one corner with its resistor and capacitor spread, laid out as sign-off lays them."""
    combined = PDK_ROOT / "sky130A/libs.tech/combined"
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
                f"continuous/parameters_cap_{parameters}.spice",
                *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                 "capacitors")),
                f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    switches = "".join(f".param {name}={value}\n" for name, value in
                       (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                        ("process_mc_factor", 1), ("mismatch_factor", 1)))
    return (f"* {corner}\n{switches}" + "".join(f".include {combined / path}\n" for path in includes)
            + f".option seed=1 method=trap\n.temp {temp}\n.param vdd={vdd}\n")


def netlist_without_cells(text, cells):
    """The cells' netlist with the subcircuits (or includes) of the named cells taken out."""
    kept, skipping = [], None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if skipping:
            if head == ".ends":
                skipping = None
            continue
        if head == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = words[1]
            continue
        if head == ".include" and len(words) > 1 and Path(words[1].strip('"')).stem in cells:
            continue
        kept.append(line)
    if skipping:
        raise SimulationError(f"subckt {skipping} has no .ends")
    return "\n".join(kept) + "\n"


# Sign-off runs eight benches at once, and the block benches run several decks each, so that
# up to 17 simulations shared eight cores and every run slowed down. The loop benches set the
# sign-off's length, so their runs start at once, and every other run waits for a free core.
# Only the benches' own runs are counted, since sign-off's deck samples, dispatched after the
# block benches, would otherwise hold a block bench's remaining runs back one at a time.
WAITS_FOR_CORE = True
START_LOCK = Path(tempfile.gettempdir()) / "mastip-ngspice-start.lock"
CORE_POLL = 0.5
RUN_MARK = "MASTIP_BENCH_RUN=1"


def running_simulations():
    """ngspice processes of these benches running on this machine."""
    count = 0
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)
            name = fields[0].split("(", 1)[1]
            state = fields[1].split()[0]
            if name != "ngspice" or state in ("Z", "X"):
                continue
            with open(f"/proc/{entry}/environ", "rb") as handle:
                marked = RUN_MARK.encode() in handle.read().split(b"\0")
        except (OSError, IndexError):
            continue
        if marked:
            count += 1
    return count


def start(command, folder):
    """Start ngspice, once a core is free unless the run is a loop bench's."""
    def launch():
        name, _, value = RUN_MARK.partition("=")
        return subprocess.Popen(command, cwd=folder, env=dict(os.environ, **{name: value}),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    if not WAITS_FOR_CORE:
        return launch()
    cores = os.cpu_count() or 1
    # Check and start under one lock, so that two waiting runs never take the same core
    with open(START_LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            while running_simulations() >= cores:
                time.sleep(CORE_POLL)
            return launch()
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def run(setup, name, deck):
    """Run one deck in the bench's folder and return its log; any ngspice error raises."""
    path = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    path.write_text(deck)
    # One write, so that the line stays whole when runs of one bench go on at once
    print(f"running {name}\n", end="", flush=True)
    process = start(["ngspice", "-b", path.name], setup.folder)
    output, _ = process.communicate()
    log.write_text(output)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {name}; see {log}")
    if match := ERROR_LINE.search(output):
        raise SimulationError(f"ngspice reported '{match.group(0).strip()}' on {name}; see {log}")
    return output


def values(log, names):
    """Read 'name = number' lines that a deck printed; a missing or unparsed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"the run printed no value for {name}")
        found[name] = float(match.group(1))
    return found


def bits(value, count):
    """The bits of value, LSB first, as supply levels 0 or 1."""
    if not 0 <= value < 2 ** count:
        raise ValueError(f"{value} does not fit in {count} bits")
    return [(value >> bit) & 1 for bit in range(count)]


def control(*lines):
    """A .control block that runs on one thread. With any XSPICE 'A' device in a deck (the
    modulator's d_cosim, its bridges, the behavioural oscillator and dividers) ngspice lowers
    trtol from 7 to 1 for the whole circuit unless xtrtol is set, which cut the time steps of
    those decks to about 5 ps where the transistor decks take 12 to 17 ps; every deck keeps
    ngspice's usual trtol of 7 (design note on the XSPICE time step)."""
    return ".control\nset num_threads=1\nset xtrtol=7\n" + "\n".join(lines) + "\n.endc\n.end\n"


def cpu_seconds(log):
    """The analysis time that ngspice reports with rusage."""
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise SimulationError("the run printed no analysis time (rusage missing)")
    return float(match.group(1))


def report_cpu_at_exit():
    """Print the CPU time of every simulation that this process ran, as simulation_cpu_s, when it
    exits, for the CI table; a failed bench prints it too."""
    def report():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}", flush=True)

    atexit.register(report)
