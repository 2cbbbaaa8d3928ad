import math

import numpy as np
import pytest

from grove_edge import pulses, refloss

VDD = 1.8
STEP = 1e-12


def square(edges, stop, start_high=False):
    """Wave with 1 ps edges that toggles at each time in edges, sampled every STEP."""
    t = np.arange(0, stop, STEP)
    level = np.full(t.size, VDD if start_high else 0.0)
    for index, edge in enumerate(edges):
        high = (index % 2 == 0) != start_high
        level[t >= edge] = VDD if high else 0.0
    return t, level


def test_pulses_widths_and_kind():
    t, v = square([1e-9, 1.45e-9, 2e-9, 2.6e-9, 3e-9], 4e-9)
    found = pulses.pulses(t, v, VDD / 2)
    assert [pulse.high for pulse in found] == [True, False, True, False]
    assert [round(pulse.width * 1e12) for pulse in found] == [450, 550, 600, 400]


def test_shortest_high_pulse_first():
    # high 200 ps early, every other pulse at least 450 ps
    t, v = square([1e-9, 1.2e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9, 4e-9], 5e-9)
    pct, pulse = pulses.shortest_pulse_pct(pulses.pulses(t, v, VDD / 2), 1e-9)
    assert pct == pytest.approx(20, abs=0.2)
    assert pulse.high and pulse.start == pytest.approx(1e-9, abs=2e-12)


def test_shortest_low_pulse_last():
    t, v = square([1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 3.7e-9, 4e-9], 5e-9)
    pct, pulse = pulses.shortest_pulse_pct(pulses.pulses(t, v, VDD / 2), 1e-9)
    assert pct == pytest.approx(30, abs=0.2)
    assert not pulse.high and pulse.start == pytest.approx(3.7e-9, abs=2e-12)


def test_pulses_keep_only_the_span():
    t, v = square([1e-9, 1.1e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9, 4e-9], 5e-9)
    found = pulses.pulses(t, v, VDD / 2, start=1.9e-9, stop=5e-9)
    pct, _ = pulses.shortest_pulse_pct(found, 1e-9)
    assert pct == pytest.approx(50, abs=0.2)


def test_no_pulse_fails():
    t, v = square([1e-9], 2e-9)
    with pytest.raises(ValueError):
        pulses.shortest_pulse_pct(pulses.pulses(t, v, VDD / 2), 1e-9)


def test_garbled_wave_fails():
    t, v = square([1e-9, 1.5e-9, 2e-9], 3e-9)
    v = v.copy()
    v[100] = math.nan
    with pytest.raises(ValueError):
        pulses.pulses(t, v, VDD / 2)
    with pytest.raises(ValueError):
        pulses.pulses(t[::-1], v, VDD / 2)
    with pytest.raises(ValueError):
        pulses.pulses(t, v[:-1], VDD / 2)


def selects(sel_edges, selb_edges, stop):
    t, sel = square(sel_edges, stop, start_high=True)
    _, selb = square(selb_edges, stop)
    return t, sel, selb


def test_select_overlap_signs():
    # opening: SEL falls at 1 ns, SELB rises 30 ps later (both low, -30 ps);
    # close: SEL rises at 2 ns, SELB falls 25 ps later (both high, +25 ps)
    t, sel, selb = selects([1e-9, 2e-9], [1.03e-9, 2.025e-9], 3e-9)
    edges, overlaps, closes = pulses.select_overlaps(t, sel, selb, VDD / 2)
    assert list(closes) == [False, True]
    assert overlaps * 1e12 == pytest.approx([-30, 25], abs=1.5)


def test_select_overlap_other_order():
    # SELB leads at both changes: both high 40 ps at the opening, both low 15 ps at the close
    t, sel, selb = selects([1e-9, 2e-9], [0.96e-9, 1.985e-9], 3e-9)
    _, overlaps, closes = pulses.select_overlaps(t, sel, selb, VDD / 2)
    assert overlaps * 1e12 == pytest.approx([40, -15], abs=1.5)


def test_select_without_selb_fails():
    t, sel, _ = selects([1e-9, 2e-9], [], 3e-9)
    with pytest.raises(ValueError):
        pulses.select_overlaps(t, sel, np.zeros_like(sel), VDD / 2)


def test_windows_and_stop_cycles():
    t, sel, _ = selects([1e-9, 1.5e-9, 11e-9, 11.5e-9, 21e-9], [], 25e-9)
    spans = pulses.windows(t, sel, VDD / 2)
    assert len(spans) == 3 and math.isinf(spans[-1][1])
    opens = [start for start, _ in spans]
    # first missing edge at 12 ns: the window at 11 ns is cycle 1, the one at 21 ns cycle 2
    assert pulses.stop_cycles(opens, 12e-9, 10e-9) == 2
    assert pulses.stop_cycles(opens[:2], 12e-9, 10e-9) == 1
    assert pulses.stop_cycles(opens[:1], 12e-9, 10e-9) == 0
    with pytest.raises(ValueError):
        pulses.stop_cycles([], 12e-9, 10e-9)


def test_block_deviation_slow_block_first():
    # 50 cycles at 0.97 GHz, then 50 at 1.0 GHz
    periods = [1 / 0.97e9] * 50 + [1e-9] * 50
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    deviation, means = pulses.block_deviation_pct(rises, 1e9)
    assert deviation == pytest.approx(3.0, abs=1e-6)
    assert means / 1e9 == pytest.approx([0.97, 1.0])


def test_block_deviation_fast_block_last():
    periods = [1e-9] * 50 + [1 / 1.012e9] * 50 + [1 / 0.5e9] * 10
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    deviation, means = pulses.block_deviation_pct(rises, 1e9)
    assert len(means) == 2
    assert deviation == pytest.approx(1.2, abs=1e-6)


def test_block_deviation_needs_a_block():
    with pytest.raises(ValueError):
        pulses.block_deviation_pct(np.arange(50) * 1e-9, 1e9)
    with pytest.raises(ValueError):
        pulses.block_deviation_pct(np.arange(101)[::-1] * 1e-9, 1e9)
    rises = np.arange(101) * 1e-9
    rises[10] = math.nan
    with pytest.raises(ValueError):
        pulses.block_deviation_pct(rises, 1e9)


def test_steady_spread():
    rises = np.arange(101) * 1e-9
    assert refloss.steady_spread_pct(rises) == pytest.approx(0, abs=1e-9)
    # the last group of ten cycles 1 % slower
    rises[-10:] += np.arange(1, 11) * 1e-11
    assert refloss.steady_spread_pct(rises) == pytest.approx(1.0, rel=0.01)
    with pytest.raises(ValueError):
        refloss.steady_spread_pct(rises[:40])
