"""Gate netlist to SPICE tests"""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TINY = CASES / "gates_tiny.v"
REORDERED = CASES / "cells_reordered.spice"

spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "scripts" / "gates_to_spice.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's cell library cannot be read"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    assert path.is_file(), f"kit cell library missing at {path}"
    return gates.read_cell_ports(path)


def convert(text, library):
    return gates.convert(gates.parse_netlist(text), library)


def test_tiny_netlist_maps_to_kit_order():
    print("converting the small netlist against the kit's library")
    header, lines, used = convert(TINY.read_text(), kit_cells())
    assert header == ["clk", "rst_n", "a", "q1", "q0", "y", "vdd", "vss"]
    assert lines == [
        "x_1_ _0_ a vdd vss sg13g2_inv_1",
        "x_2_ q1 clk _0_ rst_n vdd vss sg13g2_dfrbpq_1",
        "x_3_ y a q1 vdd vss sg13g2_nand2_1",
        "x_4_ q0 y vdd vss sg13g2_buf_1",
    ]
    assert used["sg13g2_dfrbpq_1"] == 1


def test_pin_order_follows_library():
    print("converting the small netlist against a reordered library")
    _, lines, _ = convert(TINY.read_text(), gates.read_cell_ports(REORDERED))
    assert lines == [
        "x_1_ vss vdd a _0_ sg13g2_inv_1",
        "x_2_ _0_ clk rst_n q1 vdd vss sg13g2_dfrbpq_1",
        "x_3_ q1 a y vdd vss sg13g2_nand2_1",
        "x_4_ y q0 vdd vss sg13g2_buf_1",
    ]


def test_wrong_pin_name_fails():
    print("checking a pin that the cell does not have")
    text = TINY.read_text().replace(".Y(_0_)", ".Z(_0_)")
    with pytest.raises(gates.NetlistError, match="pin Z of _1_ is not a port of sg13g2_inv_1"):
        convert(text, kit_cells())


def test_unconnected_pin_fails():
    print("checking a pin left out")
    text = TINY.read_text().replace(".RESET_B(rst_n),", "")
    with pytest.raises(gates.NetlistError, match="pin RESET_B of _2_"):
        convert(text, kit_cells())


def test_unknown_cell_fails():
    print("checking a cell of another library")
    text = TINY.read_text().replace("sg13g2_buf_1 _4_", "nokit_buf_1 _4_")
    with pytest.raises(gates.NetlistError, match="nokit_buf_1"):
        convert(text, kit_cells())


def test_constant_on_pin_fails():
    print("checking a constant on a cell pin")
    text = TINY.read_text().replace(".A(a)\n  );\n  sg13g2_dfrbpq_1", ".A(1'b0)\n  );\n  sg13g2_dfrbpq_1")
    assert "1'b0" in text
    with pytest.raises(gates.NetlistError, match="constant"):
        convert(text, kit_cells())


def test_shorted_ports_fail():
    print("checking two ports joined by an assign")
    text = TINY.read_text().replace("assign y = _5_;", "assign y = _5_;\n  assign q[0] = y;")
    with pytest.raises(gates.NetlistError, match="shorted"):
        convert(text, kit_cells())


def test_garbled_netlist_fails():
    print("checking a cut-off instance")
    text = TINY.read_text().replace("    .A(y)\n  );\n", "    .A(y\n")
    with pytest.raises(gates.NetlistError):
        convert(text, kit_cells())


def test_missing_files_fail(tmp_path, capsys):
    print("checking missing inputs")
    output = tmp_path / "out.spice"
    assert gates.main([str(tmp_path / "none.v"), str(REORDERED), str(output)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert gates.main([str(TINY), str(tmp_path / "none.spice"), str(output)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not output.exists()


def test_library_without_cells_fails(tmp_path):
    print("checking a library with no subcircuit")
    library = tmp_path / "empty.spice"
    library.write_text("* nothing here\n")
    with pytest.raises(gates.NetlistError, match="no .subckt"):
        gates.read_cell_ports(library)


def test_command_writes_subcircuit(tmp_path):
    print("writing the subcircuit from the command line")
    output = tmp_path / "tiny.spice"
    assert gates.main([str(TINY), str(REORDERED), str(output), "--subckt", "tiny_gates"]) == 0
    text = output.read_text()
    assert ".subckt tiny_gates clk rst_n a q1 q0 y vdd vss\n" in text
    assert "x_2_ _0_ clk rst_n q1 vdd vss sg13g2_dfrbpq_1\n" in text
    assert text.rstrip().endswith(".ends tiny_gates")
