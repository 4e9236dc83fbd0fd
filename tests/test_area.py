"""Tests of the device area sum."""

import pytest

from mastip import area
from mastip.area import AreaError

NETLIST = """** sch_path: test
.subckt cell a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XM2 a b a a sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=3 m=1
XC1a a b sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1
XC1b b a sky130_fd_pr__cap_mim_m3_2 W=10 L=10 MF=1 m=1
XR1 a b b sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=2 m=1
C1 a b 1f
.ends
"""


def test_known_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    found = area.cell_area(path)
    assert found["devices"] == 5
    assert found["mos_um2"] == pytest.approx(2 * 1.15 + 3 * 4 * 2.0)
    # The stacked MIM counts its larger layer once
    assert found["mim_um2"] == pytest.approx(200)
    assert found["resistor_um2"] == pytest.approx(2 * 0.35 * 10)
    assert found["total_um2"] == pytest.approx(26.3 + 200 + 7)


def test_larger_top_layer_wins(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("W=10 L=10", "W=20 L=20"))
    assert area.cell_area(path)["mim_um2"] == pytest.approx(400)


def test_plain_lines_are_not_devices():
    assert area.device_area("C1 a b 1f") is None
    assert area.device_area(".subckt cell a b") is None


def test_garbled_width_fails():
    with pytest.raises(AreaError):
        area.device_area("XM1 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=two nf=1")


def test_missing_length_fails():
    with pytest.raises(AreaError):
        area.device_area("XM1 a b b b sky130_fd_pr__nfet_01v8 W=2 nf=1")


def test_unknown_device_fails():
    with pytest.raises(AreaError):
        area.device_area("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1")


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(AreaError):
        area.cell_area(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\n.ends\n")
    with pytest.raises(AreaError):
        area.cell_area(empty)
