"""No instance in circuits/ joins an input to an output, names compared without case."""
from pathlib import Path

import pytest

from grove_edge import blocks, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_circuits_join_no_input_to_an_output(tmp_path):
    paths = sorted((ROOT / "circuits").glob("*.sp"))
    circuits = blocks.subcircuits(*paths, blocks.kit_cells(tmp_path))
    cells = [cell for path in paths for cell in blocks.subcircuits(path)]
    assert "grove_edge" in cells
    assert netlist.inputs_on_outputs(circuits, cells) == []


def test_joined_by_case_found_once():
    circuits = blocks.subcircuits(CASES / "netlist_joined.sp")
    assert netlist.inputs_on_outputs(circuits, ["case_top"]) == [
        "case_top: x1 joins input a and output y on net in"]


def test_port_directions():
    roles = netlist.net_roles(blocks.subcircuits(CASES / "netlist_joined.sp"), "case_inv")
    assert roles["a"] == {"gate"}
    assert roles["y"] == {"channel"}
    assert roles["vss"] == {"channel", "body"}


def test_kit_buffer_directions(tmp_path):
    roles = netlist.net_roles(blocks.subcircuits(blocks.kit_cells(tmp_path)), "sky130_fd_sc_hd__buf_1")
    assert roles["a"] == {"gate"}
    assert roles["x"] == {"channel"}


def test_unknown_cell_fails():
    with pytest.raises(RuntimeError, match="case_missing"):
        netlist.inputs_on_outputs(blocks.subcircuits(CASES / "netlist_unknown.sp"), ["case_lost"])
