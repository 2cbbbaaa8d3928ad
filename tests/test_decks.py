"""Snapshots of a run and the decks that start from them."""
import re
from pathlib import Path

import pytest

from grove_edge import blocks, decks, spice

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "decks_cells.spice"


def walker_deck(extra=""):
    return f"""walker deck
.include {CELLS}
vdd vdd 0 1.8
vin in 0 pwl(0 0 1n 1.8)
xp in out
+ vdd 0 pair
c9 out 0 0.5p
{extra}
.control
tran 10p 4n 0 10p
.endc
.end
"""


def test_deck_nodes_walk_every_level():
    # in and vdd are a source's, half's ports are its parent's nets, and ground is left out
    assert decks.deck_nodes(walker_deck(), [CELLS]) == ["out", "xp.n1", "xp.xa.mid", "xp.xb.mid"]


def test_deck_nodes_fail_on_a_cell_that_no_netlist_holds():
    with pytest.raises(RuntimeError, match="pair"):
        decks.deck_nodes(walker_deck(), [CASES / "shunt_cells.spice"])
    with pytest.raises(RuntimeError, match="not read"):
        decks.deck_nodes(walker_deck("e1 out 0 in 0 2"), [CELLS])


def test_snapshot_read_back_by_its_own_names():
    nodes = ["out", "xp.xa.mid", "xp.xb.mid"]
    deck = walker_deck().replace(".endc", decks.snapshot_measures(nodes, 2e-9) + ".endc")
    assert "meas tran snap1 find v(xp.xa.mid) at=2.0000000000e-09" in deck
    snapshot = decks.read_snapshot(deck, (CASES / "decks_snapshot.log").read_text())
    assert snapshot == {"out": 1.799999, "xp.xa.mid": 0.6839269, "xp.xb.mid": 0.5035599}
    assert decks.initial_conditions(snapshot).splitlines() == [
        ".ic v(out)=1.799999", ".ic v(xp.xa.mid)=0.6839269", ".ic v(xp.xb.mid)=0.5035599"]


@pytest.mark.parametrize("log, message", [("decks_snapshot_missing.log", "xp.xa.mid"),
                                          ("decks_snapshot_garbled.log", "not a number")])
def test_snapshot_with_a_missing_or_garbled_measure_fails(log, message):
    deck = walker_deck().replace(".endc", decks.snapshot_measures(["out", "xp.xa.mid", "xp.xb.mid"], 2e-9) + ".endc")
    with pytest.raises(ValueError, match=message):
        decks.read_snapshot(deck, (CASES / log).read_text())
    with pytest.raises(ValueError, match="no snapshot"):
        decks.read_snapshot(walker_deck(), (CASES / "decks_snapshot.log").read_text())
    with pytest.raises(ValueError, match="empty"):
        decks.initial_conditions({})


def test_a_deck_started_from_a_snapshot_continues_the_run(tmp_path):
    # the first run measures at 3 ns what the second, started from its state at 2 ns, gives at 1 ns
    later = "meas tran later find v(out) at=3e-9\n"
    first = walker_deck()
    nodes = decks.deck_nodes(first, [CELLS])
    first = first.replace(".endc", decks.snapshot_measures(nodes, 2e-9) + later + ".endc")
    (tmp_path / "first.sp").write_text(first)
    log = spice.run(tmp_path / "first.sp", tmp_path)
    snapshot = decks.read_snapshot(first, log)
    expected = float(re.search(r"^later\s*=\s*(\S+)", log, re.M).group(1))
    assert 0.05 < snapshot["out"] < expected < 1.7

    def restarted(initial):
        deck = walker_deck(initial).replace("pwl(0 0 1n 1.8)", "1.8").replace(".endc", later.replace("3e-9", "1e-9")
                                                                             + ".endc")
        (tmp_path / "second.sp").write_text(deck)
        return float(re.search(r"^later\s*=\s*(\S+)", spice.run(tmp_path / "second.sp", tmp_path), re.M).group(1))

    assert restarted(decks.initial_conditions(snapshot)) == pytest.approx(expected, abs=2e-4)
    # from the operating point instead, the chain has already settled at 1.8 V
    assert abs(restarted("") - expected) > 0.05


def test_held_deck_from_a_snapshot_holds_loss_clr_low(tmp_path, monkeypatch):
    setup = blocks.Setup(tmp_path, tmp_path / "header", tmp_path / "cells", tmp_path / "kit", 1.8, "tt")
    edges = decks.reference_grid(40e-9, start=2e-9)
    pulsed = decks.held_deck(setup, 17, 57, 40e-9, edges, ["v(xge.p1)"], "held")
    assert re.search(r"^vloss_clr LOSS_CLR 0 pwl\(0 0 1e-09 0", pulsed, re.M)
    monkeypatch.setattr(decks, "deck_nodes", lambda text, netlists: ["xge.p1", "xge.p2"])
    started = decks.held_deck(setup, 17, 57, 40e-9, edges, ["v(xge.p1)"], "held", clear=None,
                              initial=".ic v(xge.p1)=0.9\n", snapshot_at=12e-9)
    assert re.search(r"^vloss_clr LOSS_CLR 0 0$", started, re.M)
    assert ".ic v(xge.p1)=0.9\n" in started
    control = started.split(".control", 1)[1]
    assert control.index("meas tran snap1 find v(xge.p2) at=1.2000000000e-08") < control.index(".endc")
