"""Tests of the bench helpers that build and read decks."""

import subprocess
import time

import pytest

from mastip import spice

NETLIST = """* The cells of bench loop
.subckt bias vdd vss en
XM1 a b c d sky130_fd_pr__nfet_01v8 l=1 w=1
.ends bias
.subckt vco vdd vss vctrl
XM2 a b c d sky130_fd_pr__nfet_01v8 l=1 w=1
.ends vco
.include "/somewhere/mmd.spice"
.include /somewhere/damp.spice
"""


def test_netlist_without_cells_drops_subckts_and_includes():
    kept = spice.netlist_without_cells(NETLIST, {"vco", "mmd"})
    assert ".subckt bias" in kept and "XM1" in kept and "damp.spice" in kept
    assert "vco" not in kept and "XM2" not in kept and "mmd.spice" not in kept


def test_netlist_without_cells_keeps_everything_else():
    assert spice.netlist_without_cells(NETLIST, set()).splitlines() == NETLIST.splitlines()


def test_unterminated_subckt_fails():
    with pytest.raises(spice.SimulationError, match="no .ends"):
        spice.netlist_without_cells(".subckt vco a b\nXM1 a b c d nfet\n", {"vco"})


def test_values_reads_printed_figures():
    log = "noise\nband7_f = 1.2345e+09\nother = 3\n"
    assert spice.values(log, ["band7_f"]) == {"band7_f": 1.2345e9}


def test_missing_or_garbled_value_fails():
    with pytest.raises(spice.SimulationError, match="no value for x"):
        spice.values("x = nan?\n", ["x"])
    with pytest.raises(spice.SimulationError):
        spice.values("", ["y"])


def test_bits_are_lsb_first_and_bounded():
    assert spice.bits(12, 4) == [0, 0, 1, 1]
    assert spice.bits(1, 3) == [1, 0, 0]
    with pytest.raises(ValueError):
        spice.bits(8, 3)


def test_cpu_seconds_needs_rusage():
    assert spice.cpu_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(spice.SimulationError):
        spice.cpu_seconds("no timing here")


# Core sharing

def test_block_run_waits_until_a_core_is_free(monkeypatch, tmp_path):
    counts = iter([8, 8, 7])
    sleeps = []
    monkeypatch.setattr(spice, "START_LOCK", tmp_path / "start.lock")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(spice, "running_simulations", lambda: next(counts))
    monkeypatch.setattr(spice.time, "sleep", sleeps.append)
    process = spice.start(["true"], tmp_path)
    process.communicate()
    assert len(sleeps) == 2 and process.returncode == 0


def test_loop_run_starts_at_once(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "WAITS_FOR_CORE", False)
    monkeypatch.setattr(spice, "running_simulations", lambda: pytest.fail("a loop run counted the cores"))
    process = spice.start(["true"], tmp_path)
    process.communicate()
    assert process.returncode == 0


def test_only_the_benches_own_runs_are_counted(monkeypatch, tmp_path):
    (tmp_path / "long.sp").write_text("long run\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n"
                                      ".control\ntran 1p 10u\n.endc\n.end\n")
    before = spice.running_simulations()
    monkeypatch.setattr(spice, "WAITS_FOR_CORE", False)
    ours = spice.start(["ngspice", "-b", "long.sp"], tmp_path)
    theirs = subprocess.Popen(["ngspice", "-b", "long.sp"], cwd=tmp_path, stdout=subprocess.DEVNULL,
                              stderr=subprocess.DEVNULL)
    try:
        time.sleep(0.5)
        assert spice.running_simulations() == before + 1
    finally:
        for process in (ours, theirs):
            process.kill()
            process.communicate()
