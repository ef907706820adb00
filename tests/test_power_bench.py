"""benches/power.py: a subcircuit that nothing defines fails with its name; the segments' cuts."""

import importlib.util

import pytest

from conftest import ROOT
from meas.segments import SegmentError

spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)


def test_undefined_cell_named(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    deck = "t\nX1 y a vdd vss sg13g2_inv_1\nX2 y a vdd vss sg13g2_buf_8\n.end\n"
    with pytest.raises(SegmentError, match=r"sg13g2_buf_8 \(instance X2 in benches/power.sp\)"
                                           r".*list it in the power bench's cell"):
        power.check_cells(deck, header, netlist)
    netlist.write_text(netlist.read_text() + ".subckt sg13g2_buf_8 X A VDD VSS\n.ends\n")
    power.check_cells(deck, header, netlist)


def test_measured_names_cover_the_checks():
    from meas.logic_check import LATCH, OUTPUTS
    assert set(OUTPUTS + LATCH + ["clk", "rst_sync"]) <= set(power.PROBES)
    names = power.measured_names()
    assert "i(vvddd)" in names and "v(xadc.eocq)" in names and len(names) == len(set(names))
