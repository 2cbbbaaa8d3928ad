import re
from pathlib import Path

import numpy as np
import pytest

from grove_edge import blocks, decks, handover, refloss

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EDGE = 5e-12


def rises_of(case):
    return np.array([rise for rise, _ in case.reference])


def test_cases_in_order_each_from_a_snapshot():
    schedule = refloss.Schedule(100)
    missing, high, low = schedule.cases
    assert [case.name for case in schedule.cases] == ["missing", "stop_high", "stop_low"]
    for case in schedule.cases:
        assert rises_of(case)[0] == pytest.approx(refloss.SNAPSHOT_LEAD)
        assert case.stop > case.until

    # take-up and locked cycles, the missing edge, then the reference goes on
    rises = rises_of(missing)
    assert np.count_nonzero(rises < missing.first_missing) == refloss.TAKE_UP + refloss.LOCKED_CYCLES + 1
    assert np.min(np.abs(rises - missing.first_missing)) > 5e-9
    assert np.min(np.abs(rises - missing.first_missing - 10e-9)) < 1e-12

    # the stop decks start from the missing deck's state at its snapshot, as many edges before their loss
    assert schedule.snapshot_at == pytest.approx(rises[refloss.TAKE_UP] - refloss.SNAPSHOT_LEAD)
    for case in (high, low):
        assert np.count_nonzero(rises_of(case) < case.first_missing) == refloss.LOCKED_CYCLES + 1
        assert case.first_missing == pytest.approx(missing.first_missing - schedule.snapshot_at)

    # stop_high stays high past the end of its run, stop_low has nothing after its last fall
    assert high.reference[-1][0] == pytest.approx(high.last_edge)
    assert high.reference[-1][1] > high.stop
    assert max(fall for _, fall in low.reference) == pytest.approx(low.last_edge)
    assert max(rises_of(low)) < low.last_edge
    for case in (high, low):
        assert case.until > case.last_edge + 100e-9


def fake_setup(tmp_path):
    return blocks.Setup(tmp_path, tmp_path / "header", tmp_path / "cells", tmp_path / "kit", VDD, "tt")


def test_case_deck_starts_in_lock_from_the_snapshot(tmp_path, monkeypatch):
    setup = fake_setup(tmp_path)
    missing, high, low = refloss.Schedule(100).cases
    snapshot = {"xge.p1": 0.0231, "xge.vsn": 0.612}
    monkeypatch.setattr(decks, "deck_nodes", lambda text, netlists: ["xge.p1", "xge.vsn"])
    text = refloss.case_deck(setup, 17, 58, [missing], snapshot, 40e-9)
    assert text.startswith("grove-edge loss-of-reference bench, missing\n")
    assert ".ic v(xge.p1)=0.0231\n.ic v(xge.vsn)=0.612\n" in text
    assert "started from a kick" not in text and ".ic v(xge.p1)=0\n" not in text
    assert re.search(r"^vinj_en INJ_EN 0 pwl\(0\.000000e\+00 1\.8 9\.4\d+e-08 1\.8\)$", text, re.M)
    assert re.search(r"^vloss_clr LOSS_CLR 0 pwl\(0\.000000e\+00 0 9\.4\d+e-08 0\)$", text, re.M)
    control = text.split(".control", 1)[1]
    assert control.index("wrdata refloss_missing.txt") < control.index(
        "meas tran snap1 find v(xge.vsn) at=4.0000000000e-08") < control.index(".endc")
    assert "alter" not in control

    # both stop cases in one ngspice process, the second with its own reference, neither with a snapshot
    text = refloss.case_deck(setup, 17, 58, [high, low], snapshot)
    assert "meas tran snap" not in text
    control = text.split(".control", 1)[1]
    steps = ["tran 5p 1.29868e-07 ", "wrdata refloss_stop_high.txt", "destroy all", "alter @vref[pwl] = [ 0.000000e+00 0 ",
             "tran 5p 1.34868e-07 ", "wrdata refloss_stop_low.txt", ".endc"]
    assert [control.index(step) for step in steps] == sorted(control.index(step) for step in steps)
    altered = re.search(r"alter @vref\[pwl\] = \[ (.*) \]", control).group(1).split()
    assert altered == handover.pwl(handover.reference_points(low.reference, VDD)).split()
    assert re.search(r"^vinj_en INJ_EN 0 pwl\(0\.000000e\+00 1\.8 1\.348\d+e-07 1\.8\)$", text, re.M)

    # the hand-over bench keeps its kick
    kicked = handover.top_deck(setup, 17, 58, "t", [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], 1e-9, "h.txt")
    assert "* The ring is enabled from the operating point, so it is started from a kick.\n.ic v(xge.p1)=0\n" in kicked


def test_snapshot_read_from_its_run(tmp_path):
    for suffix in ("sp", "log"):
        (tmp_path / f"refloss_missing.{suffix}").write_text((CASES / f"refloss_snapshot.{suffix}").read_text())
    assert decks.run_snapshot(tmp_path, "refloss_missing") == {
        "clk_out": 1.799872, "xge.p1": 0.02315904, "xge.vsn": 0.6120733}


def test_missing_or_garbled_snapshot_fails(tmp_path):
    (tmp_path / "refloss_missing.sp").write_text((CASES / "refloss_snapshot.sp").read_text())
    with pytest.raises(RuntimeError, match="refloss_missing.log is missing"):
        decks.run_snapshot(tmp_path, "refloss_missing")
    (tmp_path / "refloss_missing.log").write_text((CASES / "refloss_snapshot_garbled.log").read_text())
    with pytest.raises(ValueError, match="xge.p1 reads '2.3159#4e-02', not a number"):
        decks.run_snapshot(tmp_path, "refloss_missing")
    (tmp_path / "refloss_missing.log").write_text("No. of Data Rows : 5702\n")
    with pytest.raises(ValueError, match="3 of the 3 snapshot measures"):
        decks.run_snapshot(tmp_path, "refloss_missing")


def wave(transitions, start_level, grid):
    """Levels on the grid of a signal that steps between 0 and VDD at each transition time."""
    points, levels, level = [0.0], [start_level], start_level
    for at in transitions:
        points += [at - EDGE, at + EDGE]
        levels += [level, VDD - level]
        level = VDD - level
    points.append(grid[-1])
    levels.append(level)
    return np.interp(grid, points, levels)


def stop_low_waves(case, corrections_ps=(2.0, 2.0), first_block_hz=0.99e9, last_block_hz=1.0e9, creep=0.0):
    """A ring locked over the case's edges with these corrections, then free in two blocks of 50 cycles."""
    edges = rises_of(case)
    rises, periods = [], []
    for index, edge in enumerate(edges):
        correction = corrections_ps[min(index, len(corrections_ps) - 1)] * 1e-12
        period = (refloss.T_REF - correction) / refloss.N
        count = refloss.N if index < len(edges) - 1 else 5
        rises += list(edge + period * np.arange(count))
        periods += [period] * count
    at = case.last_edge + 0.1e-9
    for cycle in range(2 * refloss.BLOCK_CYCLES + 4):
        hz = first_block_hz if cycle < refloss.BLOCK_CYCLES else last_block_hz * (1 + creep * cycle)
        rises.append(at)
        periods.append(1 / hz)
        at += 1 / hz
    clock = np.sort(np.concatenate([rises, np.array(rises) + np.array(periods) / 2]))

    # windows around the case's edges and one more for the first missing edge, which takes nothing
    opens = list(edges - 0.2e-9) + [case.first_missing - 0.2e-9]
    sel = np.sort(np.concatenate([opens, np.array(opens) + 0.6e-9]))
    inj = np.sort(np.concatenate([edges + 20e-12, edges + 120e-12]))
    lost = [case.first_missing + 1.01e-9]
    transitions = [clock, sel, inj, lost]
    grid = np.unique(np.concatenate([np.concatenate([times - EDGE, times + EDGE]) for times in map(np.asarray, transitions)]
                                    + [[0.0, case.stop]]))
    return {"time": grid, "v(clk_out)": wave(clock, 0.0, grid), "v(xge.p1)": wave(clock, 0.0, grid),
            "v(xge.sel)": wave(sel, VDD, grid), "v(xge.inj)": wave(inj, 0.0, grid), "v(ref_lost)": wave(lost, 0.0, grid)}


def test_stop_case_figures_from_known_waves():
    case = refloss.Schedule(100).cases[2]
    lines = []
    cycles, pct, deviation = refloss.case_figures(stop_low_waves(case), VDD, case, lines.append)
    assert cycles == 1
    assert pct == pytest.approx(50.0, abs=0.1)
    assert deviation == pytest.approx(1.0, rel=1e-3)
    assert "corrections +2.0 +2.0 ps before the loss" in lines[0]
    assert "REF_LOST +1.01 ns" in lines[0]
    assert "blocks of 50 cycles at 0.9900 1.0000 GHz" in lines[0]

    # a faster first block is as far off
    fast = stop_low_waves(case, first_block_hz=1.01e9)
    assert refloss.case_figures(fast, VDD, case, lines.append)[2] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("corrections", [(2.0, 6.0), (6.0, 2.0)])
def test_ring_still_taking_up_its_code_fails(corrections):
    case = refloss.Schedule(100).cases[2]
    with pytest.raises(RuntimeError, match="had not taken up the held code"):
        refloss.case_figures(stop_low_waves(case, corrections), VDD, case, print)


def test_ring_still_moving_at_the_end_fails():
    case = refloss.Schedule(100).cases[2]
    with pytest.raises(RuntimeError, match="has not settled"):
        refloss.case_figures(stop_low_waves(case, creep=-2e-5), VDD, case, print)


def test_too_few_corrections_before_the_loss_fail():
    case = refloss.Schedule(100).cases[2]
    with pytest.raises(RuntimeError, match="2 whole ones needed"):
        refloss.settled_corrections(case, [12e-9], [2.0])
    with pytest.raises(RuntimeError, match="2 whole ones needed"):
        refloss.settled_corrections(case, [12e-9, 22e-9], [2.0, np.nan])
    # corrections after the loss are left out
    assert list(refloss.settled_corrections(case, [12e-9, 22e-9, 32e-9], [2.0, 2.5, 40.0])) == [2.0, 2.5]
