"""Power split: the top cell's supply split by block, the split deck and the power of each ammeter."""
from pathlib import Path

import numpy as np
import pytest

from grove_edge import power_split

CASES = Path(__file__).parent / "cases"
TOP = (CASES / "power_top.spice").read_text()
DECK = (CASES / "power_deck.spice").read_text()
BLOCKS = ("bias", "ring", "out_buffer")


def test_split_top_puts_each_block_on_its_own_port():
    text, nodes = power_split.split_top(TOP, BLOCKS, cell="top")
    assert nodes == ["vdda_bias", "vdda_ring", "vdda_out_buffer"]
    assert text.splitlines() == [
        "* three blocks on the analog supply and a kit buffer on the digital one",
        "",
        ".subckt other VDDA VSS A",
        "r1 VDDA A 1k",
        ".ends other",
        "",
        ".subckt top VDDA VDDD VSS IN",
        "+ OUT",
        "+ VDDA_BIAS VDDA_RING VDDA_OUT_BUFFER",
        "xbuf IN VSS VSS VDDD VDDD in_b sky130_fd_sc_hd__buf_1",
        "cw_in in_b VSS 5f",
        "* bias first",
        "xbias VDDA_BIAS VSS nbias bias",
        "xring VDDA_RING VSS nbias",
        "+ in_b p1 ring wn=0.42",
        "xload p1 VSS VDDA_OUT_BUFFER out_buffer",
        ".ends top",
    ]


def test_split_deck_has_one_ammeter_per_block():
    _, nodes = power_split.split_top(TOP, BLOCKS, cell="top")
    text = power_split.split_deck(DECK, "/project/top.spice", "/run/top_split.spice", nodes, cell="top")
    lines = text.splitlines()
    assert ".include /run/top_split.spice" in lines
    assert ".include /project/top.spice" not in lines
    assert lines[lines.index("vdda vdda 0 1.8") + 1:lines.index("vddd vddd 0 1.8")] == [
        "* an ammeter on each block's supply",
        "vsupply_bias vdda vdda_bias 0",
        "vsupply_ring vdda vdda_ring 0",
        "vsupply_out_buffer vdda vdda_out_buffer 0",
    ]
    assert sum(line.startswith("vsupply_") for line in lines) == len(BLOCKS)
    assert "+ out vdda_bias vdda_ring vdda_out_buffer top" in lines
    assert lines[lines.index(".endc") - 2:lines.index(".endc")] == [
        "wrdata held.txt v(out) i(vdda)",
        "wrdata supplies.txt i(vdda) i(vsupply_bias) i(vsupply_ring) i(vsupply_out_buffer)",
    ]


def test_split_top_fails_on_a_missing_top_cell_or_instance():
    with pytest.raises(ValueError, match="no subcircuit grove_edge"):
        power_split.split_top(TOP, BLOCKS)
    with pytest.raises(ValueError, match="no instance of divider"):
        power_split.split_top(TOP, BLOCKS + ("divider",), cell="top")
    with pytest.raises(ValueError, match="no .ends"):
        power_split.split_top(TOP.replace(".ends top", ""), BLOCKS, cell="top")


def test_split_top_fails_where_current_would_be_missed_or_counted_twice():
    leak = (CASES / "power_top_leak.spice").read_text()
    with pytest.raises(ValueError, match="rleak .* none of the blocks"):
        power_split.split_top(leak, BLOCKS, cell="top")
    twice = TOP.replace(".ends top", "xbias2 VDDA VSS nbias bias\n.ends top")
    with pytest.raises(ValueError, match="bias is instanced twice"):
        power_split.split_top(twice, BLOCKS, cell="top")
    with pytest.raises(ValueError, match="xbuf of sky130_fd_sc_hd__buf_1 is not on vdda"):
        power_split.split_top(TOP, BLOCKS + ("sky130_fd_sc_hd__buf_1",), cell="top")


def test_split_deck_fails_without_its_include_or_instance():
    nodes = ["vdda_bias"]
    with pytest.raises(ValueError, match="exactly once"):
        power_split.split_deck(DECK, "/project/other.spice", "/run/split.spice", nodes, cell="top")
    with pytest.raises(ValueError, match="0 instances of grove_edge"):
        power_split.split_deck(DECK, "/project/top.spice", "/run/split.spice", nodes)
    with pytest.raises(ValueError, match="0 sources from vdda"):
        power_split.split_deck(DECK.replace("vdda vdda 0", "vdda vdda 1"), "/project/top.spice", "/run/split.spice",
                               nodes, cell="top")


def test_block_powers_from_known_currents():
    t = np.linspace(0, 10e-9, 1001)
    ring = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    w = {"time": t, "i(vsupply_bias)": np.full(t.size, 0.25e-3), "i(vsupply_ring)": ring,
         "i(vdda)": -(0.25e-3 + ring)}
    powers, total = power_split.block_powers(w, ["vdda_bias", "vdda_ring"], 1.8, 2e-9, 7e-9)
    assert list(powers) == ["bias", "ring"]
    assert powers["bias"] == pytest.approx(0.45, rel=1e-9)
    assert powers["ring"] == pytest.approx(1.8, rel=1e-4)
    assert total == pytest.approx(2.25, rel=1e-4)

    # an ammeter turned round reads as a block that gives power back
    w["i(vsupply_bias)"] = -w["i(vsupply_bias)"]
    with pytest.raises(ValueError, match="sign"):
        power_split.block_powers(w, ["vdda_bias", "vdda_ring"], 1.8, 2e-9, 7e-9)
    with pytest.raises(KeyError):
        power_split.block_powers(w, ["vdda_sampler"], 1.8, 2e-9, 7e-9)
