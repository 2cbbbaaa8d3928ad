"""Reference edges of the loop bench."""
import math
from pathlib import Path

import numpy as np
import pytest

from grove_edge import blocks, loop


def rises_of(pwl, vdd=1.8):
    points = pwl.split()
    times = np.array([float(t) for t in points[0::2]])
    levels = np.array([float(v) for v in points[1::2]])
    return times[1:][(levels[:-1] == 0) & (levels[1:] == vdd)] - loop.REF_EDGE


def test_phase_error_phase_step_and_frequency_step():
    edges = loop.reference_edges(2.0e-6)
    rises = rises_of(loop.reference_pwl(1.8, edges))
    periods = np.diff(rises)
    assert loop.STEP_EDGE < loop.FREQUENCY_STEP_EDGE < loop.PHASE_STEP_EDGE
    assert periods[: loop.STEP_EDGE - 1] == pytest.approx(10e-9, abs=1e-15)
    assert periods[loop.STEP_EDGE - 1] == pytest.approx(10e-9 + loop.PHASE_ERROR, abs=1e-15)
    fast = 10e-9 / 1.005
    assert periods[loop.PHASE_STEP_EDGE - 1] == pytest.approx(fast + loop.PHASE_STEP, abs=1e-15)
    assert periods[loop.PHASE_STEP_EDGE] == pytest.approx(fast, abs=1e-15)
    # 0.5 % faster reference from the frequency step on
    assert periods[loop.FREQUENCY_STEP_EDGE] == pytest.approx(10e-9 / 1.005, abs=1e-15)
    assert periods[-1] == pytest.approx(10e-9 / 1.005, abs=1e-15)


def test_reference_is_high_half_a_period():
    edges = loop.reference_edges(200e-9)
    points = loop.reference_pwl(1.8, edges).split()
    times = np.array([float(t) for t in points[0::2]])
    levels = np.array([float(v) for v in points[1::2]])
    falls = times[1:][(levels[:-1] == 1.8) & (levels[1:] == 0)]
    assert falls[0] - edges[0] == pytest.approx(5e-9 + loop.REF_EDGE, abs=1e-15)


def test_lock_spans():
    t = np.arange(0, 10, 1.0)
    lock = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 1.8])
    assert loop.lock_spans(t, lock, 1.8) == [(1.0, 3.0), (5.0, 8.0), (9.0, 9.0)]
    assert loop.lock_spans(t, 1.8 - lock, 1.8) == [(0.0, 1.0), (3.0, 5.0), (8.0, 9.0)]


def test_balance_code_follows_the_sign_of_the_correction():
    # 0.1 % a fine LSB is 10 ps a reference cycle
    assert loop.balance_code(40, [0, 0, 50, 50, 50, 50, 50, 50, 50, 50], -0.001) == 45
    assert loop.balance_code(40, [-30.0] * 8, -0.001) == 37
    assert loop.balance_code(40, [-30.0] * 8, -0.002) == 38
    assert loop.balance_code(125, [80.0] * 8, -0.001) == 127


def test_balance_code_rejects_short_or_garbled_records():
    with pytest.raises(ValueError):
        loop.balance_code(40, [10.0] * 7, -0.001)
    with pytest.raises(ValueError):
        loop.balance_code(40, [10.0] * 7 + [float("nan")], -0.001)
    with pytest.raises(ValueError):
        loop.balance_code(40, [10.0] * 8, 0.001)


def test_deck_frequency_from_the_last_corrections():
    # 10 ring periods of 999 ps leave +10 ps a reference cycle
    assert loop.deck_frequency([500.0] * 4 + [10.0] * 8) == pytest.approx(10 / 9.99e-9, rel=1e-9)
    assert loop.deck_frequency([-10.0] * 8) < loop.F_TARGET < loop.deck_frequency([10.0] * 8)
    with pytest.raises(ValueError):
        loop.deck_frequency([10.0] * 7)
    with pytest.raises(ValueError):
        loop.deck_frequency([10.0] * 7 + [float("nan")])


def test_balance_code_sits_where_the_sampler_flips():
    # a sampler that flips at +20 ps of correction holds the ring 2 LSB fast of zero correction
    assert loop.balance_code(40, [0.0] * 8, -0.001, offset_ps=20.0) == 38
    assert loop.balance_code(40, [0.0] * 8, -0.001, offset_ps=-20.0) == 42


def test_node_shunt_only_where_asked():
    setup = blocks.Setup(Path("/tmp"), Path("/tmp/h"), Path("/tmp/c"), Path("/tmp/k"), 1.8, "tt")
    edges = np.array([5e-9, 15e-9, 25e-9])
    assert "rshunt" not in loop.deck_common(setup, edges)
    assert ".option method=trap klu noopiter rshunt=1e9" in loop.deck_common(setup, edges, shunt=True).splitlines()


def corrections_of(values):
    values = np.asarray(values, dtype=float)
    return loop.measure.Corrections(np.arange(values.size) * 1e-8, values)


def test_locate_runs_again_where_the_first_run_lost_its_windows(monkeypatch):
    runs = []

    def run(setup, band, fine, name, shunt):
        runs.append((fine, name))
        # the first run keeps two corrections of +160 ps before REF_LOST, the second all of them
        return corrections_of([160.0, 160.0] if len(runs) == 1 else [5.0] * 12)

    monkeypatch.setattr(loop, "locate_run", run)
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    located, fine = loop.locate(None, 9, 12, -0.00087)
    # 0.087 % a fine LSB is 8.7 ps a reference cycle, so +160 ps is 18 LSB fast
    assert fine == 30
    assert runs == [(12, "locate"), (30, "locate_again")]
    assert located.ps[-1] == 5.0


def test_locate_keeps_a_whole_first_run_and_fails_with_no_correction(monkeypatch):
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    monkeypatch.setattr(loop, "locate_run", lambda setup, band, fine, name, shunt: corrections_of([-20.0] * 12))
    located, fine = loop.locate(None, 9, 12, -0.00087)
    assert fine == 12 and located.ps.size == 12
    monkeypatch.setattr(loop, "locate_run", lambda setup, band, fine, name, shunt: corrections_of([math.nan] * 3))
    with pytest.raises(RuntimeError, match="no correction"):
        loop.locate(None, 9, 12, -0.00087)


def test_balance_code_from_fewer_corrections_where_allowed():
    assert loop.balance_code(40, [-30.0, -30.0], -0.001, least=1) == 37
    with pytest.raises(ValueError):
        loop.balance_code(40, [-30.0, -30.0], -0.001)
