"""Tests of the leaf-cell netlist check."""

from pathlib import Path

import pytest

from mastip import netcheck

CASES = Path(__file__).parent / "cases" / "netcheck"


def test_good_cell_counts_its_devices():
    assert netcheck.check(CASES / "good.spice") == 2


@pytest.mark.parametrize("case, words", [
    ("auto_net", "unnamed net net1"),
    ("ideal_source", "ideal element"),
    ("plain_cap", "not a wire load"),
    ("wrong_kit", "not a kit device"),
    ("misnamed", "named misnamed"),
])
def test_faulty_cells_fail(case, words):
    with pytest.raises(netcheck.NetlistError, match=words):
        netcheck.check(CASES / f"{case}.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netcheck.NetlistError, match="does not exist"):
        netcheck.check(tmp_path / "vco.spice")


def test_command_exit_status(tmp_path, capsys):
    assert netcheck.main([str(CASES / "good.spice")]) == 0
    assert netcheck.main([str(CASES / "good.spice"), str(CASES / "auto_net.spice")]) == 1
    assert netcheck.main([]) == 2
