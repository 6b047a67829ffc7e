"""Gate-level netlist converter against small netlists with a known answer."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "scripts" / "verilog_to_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)
NetlistError = converter.NetlistError


def convert(name, **options):
    cells = converter.read_cell_ports(CASES / "cells_small.spice")
    return converter.convert((CASES / name).read_text(), cells, **options).splitlines()


# known netlist

def test_cells_follow_the_kit_port_order():
    lines = convert("gates_small.v")
    assert lines[0] == ".subckt small clk a y z vdd vss"
    assert "x_1_ _0_ a vdd vss sg13g2_inv_1 $ mapped by synthesis" in lines
    assert lines[-1] == ".ends"
    assert len(lines) == 5


def test_assigned_nets_take_the_port_name():
    lines = convert("gates_small.v")
    flop = next(line for line in lines if "sg13g2_dfrbpq_1" in line)
    nand = next(line for line in lines if "sg13g2_nand2_1" in line)
    assert flop.split()[:5] == ["xhold_0__reg", "z", "clk", "_0_", "a"]
    assert nand.split()[:4] == ["x_2_", "y", "z", "z"]


def test_port_order_is_the_one_asked_for():
    lines = convert("gates_small.v", order=["a", "clk", "z", "y"])
    assert lines[0] == ".subckt small a clk z y vdd vss"


# bad input

def test_wrong_port_list_fails():
    with pytest.raises(NetlistError, match="not the ports"):
        convert("gates_small.v", order=["a", "clk", "y"])


def test_unparsed_statement_fails():
    with pytest.raises(NetlistError, match="unparsed statement"):
        convert("gates_garbled.v")


def test_unknown_cell_fails():
    text = (CASES / "gates_small.v").read_text().replace("sg13g2_nand2_1", "sg13g2_nand2_4")
    cells = converter.read_cell_ports(CASES / "cells_small.spice")
    with pytest.raises(NetlistError, match="not in the cell library"):
        converter.convert(text, cells)


def test_open_input_fails_and_open_output_needs_the_liberty():
    text = (CASES / "gates_small.v").read_text()
    cells = converter.read_cell_ports(CASES / "cells_small.spice")
    with pytest.raises(NetlistError, match="pin B of _2_"):
        converter.convert(text.replace(".B(\\hold[0] ),", ""), cells)
    open_output = text.replace(".Y(_0_)", "").replace(".A(a),", ".A(a)")
    with pytest.raises(NetlistError, match="pin Y of _1_"):
        converter.convert(open_output, cells)
    outputs = converter.read_outputs(CASES / "cells_small.lib")
    assert outputs["sg13g2_inv_1"] == {"Y"}
    lines = converter.convert(open_output, cells, outputs).splitlines()
    assert "x_1_ open_x_1__Y a vdd vss sg13g2_inv_1 $ mapped by synthesis" in lines


def test_truncated_netlist_fails():
    text = (CASES / "gates_small.v").read_text().replace("endmodule", "")
    cells = converter.read_cell_ports(CASES / "cells_small.spice")
    with pytest.raises(NetlistError, match="no complete module"):
        converter.convert(text, cells)


def test_missing_cell_library_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such cell library"):
        converter.read_cell_ports(tmp_path / "absent.spice")
