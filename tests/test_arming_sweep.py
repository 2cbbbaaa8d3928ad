import numpy as np
import pytest

from grove_edge import arming_sweep
from test_pulses import square as pulse_square

VDD = 1.8
STEP = 1e-12
STOP_NS = 12
STOP = STOP_NS * 1e-9
PERIOD = 1e-9
ARMING = 2e-9


def square(edges, start_high=False):
    return pulse_square(edges, STOP, start_high)


def waves(inj_fall=2.3e-9, sync_rise=3.8e-9, opening=4.65e-9, inj_rise=7.3e-9, close=7.6e-9, short_high=None):
    """P1 rises at whole ns and falls 450 ps later; the window stays open from opening to close."""
    p1_edges = [edge for n in range(STOP_NS) for edge in (n * 1e-9, n * 1e-9 + 0.45e-9)]
    t, p1 = square(p1_edges)
    clk_edges = [edge + 0.3e-9 for edge in p1_edges]
    if short_high is not None:
        clk_edges = [edge for edge in clk_edges if not 5.3e-9 <= edge < 6.3e-9] + [5.3e-9, 5.3e-9 + short_high]
        clk_edges.sort()
    _, clk = square(clk_edges)
    _, inj = square([inj_fall, inj_rise], start_high=True)
    _, sync1 = square([sync_rise])
    _, sel = square([opening, close], start_high=True)
    return t, {"v(xge.p1)": p1, "v(clk_out)": clk, "v(xge.inj)": inj, "v(xge.xwindow.sync1)": sync1,
               "v(xge.sel)": sel}



def test_known_timing():
    t, w = waves()
    figures = arming_sweep.arming_figures(t, w, VDD, ARMING, PERIOD)
    assert figures.inj_fall == pytest.approx(2.3e-9, abs=2e-12)
    # the flop took the edge on the P1 fall at 3.45 ns, 1150 ps after INJ fell
    assert figures.taken_by == pytest.approx(3.45e-9, abs=2e-12)
    assert figures.setup == pytest.approx(1.15e-9, abs=2e-12)
    assert figures.clock_to_q == pytest.approx(350e-12, abs=2e-12)
    assert figures.opened_after == pytest.approx(4e-9, abs=2e-12)
    assert figures.open_delay == pytest.approx(650e-12, abs=2e-12)
    assert figures.rises_to_open == 1
    assert figures.handover_taken
    assert figures.shortest_pct == pytest.approx(45, abs=0.2)


def test_flop_taking_the_next_fall_counts_one_rise_more():
    t, w = waves(sync_rise=2.8e-9, opening=4.1e-9)
    figures = arming_sweep.arming_figures(t, w, VDD, ARMING, PERIOD)
    assert figures.taken_by == pytest.approx(2.45e-9, abs=2e-12)
    assert figures.setup == pytest.approx(150e-12, abs=2e-12)
    assert figures.rises_to_open == 2
    assert figures.open_delay == pytest.approx(100e-12, abs=2e-12)


def test_short_pulse_after_arming_is_found():
    t, w = waves(short_high=0.2e-9)
    figures = arming_sweep.arming_figures(t, w, VDD, ARMING, PERIOD)
    assert figures.shortest_pct == pytest.approx(20, abs=0.2)
    assert figures.shortest_high


def test_window_closed_before_the_reference_edge():
    t, w = waves(close=6.9e-9)
    assert not arming_sweep.arming_figures(t, w, VDD, ARMING, PERIOD).handover_taken


def test_flop_never_set_fails():
    t, w = waves()
    w["v(xge.xwindow.sync1)"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="never took"):
        arming_sweep.arming_figures(t, w, VDD, ARMING, PERIOD)


def test_no_arming_edge_fails():
    t, w = waves()
    w["v(xge.inj)"] = np.full_like(t, VDD)
    with pytest.raises(ValueError, match="no INJ fall"):
        arming_sweep.arming_figures(t, w, VDD, ARMING, PERIOD)


def test_missing_wave_fails():
    t, w = waves()
    del w["v(xge.sel)"]
    with pytest.raises(KeyError):
        arming_sweep.arming_figures(t, w, VDD, ARMING, PERIOD)


def test_schedule_arms_on_the_falling_reference_edge():
    reference, enable, clear = arming_sweep.schedule(8e-9, VDD)
    falls = [time for (time, level), (_, after) in zip(reference, reference[1:]) if level == VDD and after == 0.0]
    assert falls[0] == pytest.approx(8e-9)
    assert enable[1][0] == pytest.approx(8e-9 - 1.5e-9)
    assert clear[1][0] < enable[1][0]
