"""Port levels bench: the nets behind the top cell's buffers, its measures and its worst level."""
from pathlib import Path

import pytest

from grove_edge import blocks, ports

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def log_of(levels):
    return "".join(f"{port.lower()}_{index} = {volts:.6e}\n"
                   for port, read in levels.items() for index, volts in enumerate(read))


def rail_levels(**changed):
    levels = {port: (0.0, VDD, 0.0) for port in ports.INPUTS}
    levels.update(changed)
    return levels


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return blocks.kit_cells(tmp_path_factory.mktemp("kit"))


def test_nets_of_their_own_are_inside_the_cell(kit):
    nets = ports.buffered_nets(CASES / "ports_top_split.sp", kit)
    assert list(nets) == ports.INPUTS
    assert nets["B5"] == "xge.b5_in"
    assert nets["BIAS_EN"] == "xge.bias_en_in"


def test_folded_net_is_the_port_outside(kit):
    nets = ports.buffered_nets(CASES / "ports_top_folded.sp", kit)
    assert nets["B5"] == "b5"
    assert nets["LOSS_CLR"] == "loss_clr"


def test_input_without_buffer_fails(kit):
    with pytest.raises(RuntimeError, match="LOSS_CLR"):
        ports.buffered_nets(CASES / "ports_top_missing.sp", kit)


def test_deck_drives_every_input_and_reads_each_net(kit, tmp_path):
    setup = blocks.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", kit, VDD, "tt")
    nets = ports.buffered_nets(CASES / "ports_top_split.sp", kit)
    text = ports.deck(setup, nets)
    for port in ports.INPUTS:
        assert f"vddd vddd {port} {ports.DRIVER}" in text
        assert f"find v({nets[port]}) at=" in text
    assert text.count("meas tran") == 3 * len(ports.INPUTS)


def test_rails_read_full():
    assert ports.level_pct(rail_levels(), VDD)[0] == pytest.approx(100)


def test_known_levels():
    pct, port, which = ports.level_pct(rail_levels(F3=(0.1, 1.62, 0.05)), VDD)
    assert (pct, port, which) == (pytest.approx(90), "F3", "high")
    pct, port, which = ports.level_pct(rail_levels(NSEL0=(0.0, 1.8, 0.36)), VDD)
    assert (pct, port, which) == (pytest.approx(80), "NSEL0", "low")


def test_half_swing_fails_the_limit():
    assert ports.level_pct(rail_levels(B5=(0.0, VDD / 2, 0.0)), VDD)[0] == pytest.approx(50)


def test_swapped_levels_read_near_zero():
    assert ports.level_pct(rail_levels(INJ_EN=(VDD, 0.0, VDD)), VDD)[0] == pytest.approx(0)


@pytest.mark.parametrize("first, second", [("B0", "F6"), ("F6", "B0")])
def test_worst_in_both_orders(first, second):
    levels = {first: (0.0, 1.70, 0.0), second: (0.0, 1.44, 0.0)}
    assert ports.level_pct(levels, VDD)[1] == second
    levels = {first: (0.0, 1.44, 0.0), second: (0.0, 1.70, 0.0)}
    assert ports.level_pct(levels, VDD)[1] == first


def test_log_read_back():
    levels = rail_levels(B1=(0.01, 1.7, 0.02))
    assert ports.read_levels(log_of(levels)) == pytest.approx(levels)


def test_missing_measure_fails():
    text = log_of(rail_levels()).replace("bias_en_1 =", "bias_en_x =")
    with pytest.raises(ValueError, match="bias_en_1"):
        ports.read_levels(text)


def test_garbled_measure_fails():
    text = log_of(rail_levels()).replace("f2_0 = 0.000000e+00", "f2_0 = failed")
    with pytest.raises(ValueError, match="f2_0"):
        ports.read_levels(text)


def test_no_levels_fail():
    with pytest.raises(ValueError):
        ports.level_pct({}, VDD)
