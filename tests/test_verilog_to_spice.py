# ------------------------------------------------------------------------------------------
# test_verilog_to_spice.py  tests of the gate-level to SPICE converter
# ------------------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location(
    "verilog_to_spice", ROOT / "scripts" / "verilog_to_spice.py")
v2s = importlib.util.module_from_spec(spec)
spec.loader.exec_module(v2s)


def run(tmp_path, verilog, cells=CASES / "v2s_cells.spice"):
    output = tmp_path / "out.spice"
    status = v2s.main([str(verilog), "--cells", str(cells),
                       "--liberty", str(CASES / "v2s_cells.lib"), "-o", str(output)])
    return status, output


def test_small_netlist_matches_expected(tmp_path):
    status, output = run(tmp_path, CASES / "v2s_small.v")
    assert status == 0
    assert output.read_text() == (CASES / "v2s_small.spice").read_text()


def test_nodes_follow_the_library_port_order(tmp_path):
    cells = tmp_path / "cells.spice"
    text = (CASES / "v2s_cells.spice").read_text()
    cells.write_text(text.replace(".subckt nand_swapped VSS B Y VDD A",
                                  ".subckt nand_swapped A B Y VDD VSS"))
    status, output = run(tmp_path, CASES / "v2s_small.v", cells)
    assert status == 0
    assert "Xu1 a en n_0_ VDDD VSS nand_swapped" in output.read_text().splitlines()


def test_missing_netlist_fails(tmp_path):
    status, output = run(tmp_path, tmp_path / "absent.v")
    assert status == 1
    assert not output.exists()


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace(".A(_0_),", ".A(_0_) .B(a),"),
    lambda text: text.replace(".A(a),", ".Z(a),"),
    lambda text: text.replace(".A(_0_),\n    .Y(y[0])", ".Y(y[0])"),
    lambda text: text.replace("inv u2", "nor9 u2"),
    lambda text: text.replace(".B(en),", ".B(1'b1),"),
])
def test_garbled_netlist_fails(tmp_path, damage):
    verilog = tmp_path / "garbled.v"
    verilog.write_text(damage((CASES / "v2s_small.v").read_text()))
    status, output = run(tmp_path, verilog)
    assert status == 1
    assert not output.exists()
