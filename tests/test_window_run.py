import numpy as np
import pytest

from grove_edge import window_run
from grove_edge.window_run import CodeResult

VDD = 1.8
NS = 1e-9
PS = 1e-12


def logic(t, rises, falls, edge=40e-12, start=0.0):
    def ramps(times):
        return sum((np.clip((t - x) / edge + 0.5, 0, 1) for x in times), np.zeros_like(t))
    return VDD * (start + ramps(rises) - ramps(falls))


def ring_waves(periods, n=10, delay=50 * PS, shadow_skew=0.0, injected_skew=0.0):
    """P1 and its shadow S1 with one injection every 10 ns and the ring's own period in each cycle."""
    t = np.arange(0, 10 * NS * (len(periods) + 1), 1e-12)
    refs = 10 * NS * np.arange(1, len(periods) + 1)
    inj = logic(t, refs, refs + 5 * NS)
    falls, shadow = [], []
    for ref, period in zip(refs, periods):
        cycle = [ref + delay + k * period for k in range(n)]
        falls += cycle
        shadow += [cycle[0] - injected_skew - shadow_skew] + [x - shadow_skew for x in cycle[1:]]
    falls, shadow = np.array(falls), np.array(shadow)
    p1 = logic(t, falls - 0.5 * NS, falls, start=0)
    s1 = logic(t, shadow - 0.5 * NS, shadow, start=0)
    return t, p1, s1, inj


def test_injected_edge_skew_net_of_free_skew():
    t, p1, s1, inj = ring_waves([1000 * PS] * 3, shadow_skew=4 * PS, injected_skew=-15 * PS)
    injected, free = window_run.edge_skew_ps(t, p1, s1, inj, VDD, "fall")
    assert free == pytest.approx(4.0, abs=0.05)
    assert injected - free == pytest.approx([-15.0] * 3, abs=0.05)


def test_injected_edge_skew_other_sign():
    t, p1, s1, inj = ring_waves([1000 * PS] * 3, shadow_skew=-3 * PS, injected_skew=12 * PS)
    injected, free = window_run.edge_skew_ps(t, p1, s1, inj, VDD, "fall")
    assert free == pytest.approx(-3.0, abs=0.05)
    assert injected - free == pytest.approx([12.0] * 3, abs=0.05)


def test_injected_rise_skew_net_of_free_skew():
    t, p1, s1, inj = ring_waves([1000 * PS] * 3, delay=600 * PS, shadow_skew=-2 * PS, injected_skew=9 * PS)
    injected, free = window_run.edge_skew_ps(t, p1, s1, inj, VDD, "rise")
    assert free == pytest.approx(-2.0, abs=0.05)
    assert injected - free == pytest.approx([9.0] * 3, abs=0.05)


def test_reread_without_waveforms_fails(tmp_path):
    setup = window_run.blocks.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                    tmp_path / "kit.spice", VDD, "tt")
    with pytest.raises(OSError):
        window_run.run_code(setup, 11, 37, window_run.WINDOW_STOP, reread=True)


def test_edge_skew_without_edges_fails():
    t, p1, _, inj = ring_waves([1000 * PS] * 2)
    with pytest.raises(ValueError):
        window_run.edge_skew_ps(t, p1, np.zeros_like(t), inj, VDD, "fall")


def test_early_read_before_each_opening():
    t = np.arange(0, 40 * NS, 1e-12)
    opens = np.array([10, 20, 30]) * NS
    sel = logic(t, opens + 0.4 * NS, opens, start=1)
    early = logic(t, [5 * NS, 25 * NS], [15 * NS])
    assert list(window_run.early_at_openings(t, early, sel, VDD)) == [1, 0, 1]


def test_early_without_windows_fails():
    t = np.arange(0, 10 * NS, 1e-12)
    with pytest.raises(ValueError, match="no window"):
        window_run.early_at_openings(t, np.zeros_like(t), np.full_like(t, VDD), VDD)


def result(fine, early, spur):
    return CodeResult(fine, [early] * 10, 0.0, spur, 0.0, 0.0, 0.0, 0.0)


def test_flip_found_between_adjacent_codes():
    results = [result(60, 1, -25), result(61, 1, -33), result(62, 0, -31), result(64, 0, -22)]
    assert window_run.flip_code(results) == (61, 62)
    assert window_run.least_spur_code(results) == 61
    assert window_run.flips_near_least_spur(results)


def test_flip_in_either_order_of_runs():
    results = [result(64, 0, -22), result(62, 0, -31), result(60, 1, -25), result(61, 1, -33)]
    assert window_run.flip_code(results) == (61, 62)
    assert window_run.flips_near_least_spur(results)


def test_flip_far_from_least_spur_fails():
    results = [result(60, 1, -40), result(61, 1, -33), result(62, 0, -31), result(63, 0, -30)]
    assert window_run.least_spur_code(results) == 60
    assert window_run.flips_near_least_spur([*results, result(58, 1, -20)])
    results = [result(58, 1, -40), result(61, 1, -33), result(62, 0, -31), result(63, 0, -30)]
    assert not window_run.flips_near_least_spur(results)


def test_flip_with_a_gap_is_not_within_one_lsb():
    results = [result(60, 1, -33), result(64, 0, -31)]
    assert window_run.flip_code(results) == (60, 64)
    assert not window_run.flips_near_least_spur(results)
    assert window_run.next_code(results) == 62


def test_no_flip_extends_the_sweep():
    assert window_run.next_code([result(60, 1, -25), result(64, 1, -30)]) == 68
    assert window_run.next_code([result(60, 0, -25), result(64, 0, -30)]) == 56
    assert window_run.flip_code([result(60, 0, -25), result(64, 1, -30)]) is None


def test_neighbours_of_least_spur_come_last():
    results = [result(60, 1, -25), result(61, 1, -30), result(62, 0, -35)]
    assert window_run.next_code(results) == 63


def test_no_results_fail():
    with pytest.raises(ValueError):
        window_run.least_spur_code([])


def test_mean_period():
    t = np.arange(0, 20 * NS, 1e-12)
    falls = np.arange(1, 19) * 1.013 * NS
    p1 = logic(t, falls - 0.5 * NS, falls)
    assert window_run.mean_period(t, p1, VDD, 2 * NS, 18 * NS) == pytest.approx(1.013 * NS, rel=1e-5)
    with pytest.raises(ValueError):
        window_run.mean_period(t, np.zeros_like(t), VDD, 2 * NS, 18 * NS)


def latch_waves(skews_ps, delays_ps):
    """Clock every 10 ns, C rising at the clock, D skewed, outputs splitting after a delay."""
    t = np.arange(0, 10 * NS * (len(skews_ps) + 1), 1e-12)
    clocks = 10 * NS * np.arange(1, len(skews_ps) + 1)
    ck = logic(t, clocks, clocks + 0.5 * NS, edge=10e-12)
    c = logic(t, clocks, clocks + 0.5 * NS)
    d = logic(t, clocks + np.array(skews_ps) * PS, clocks + 0.5 * NS)
    decided = clocks + np.array(delays_ps) * PS
    outp = VDD - logic(t, decided, clocks + 0.5 * NS, edge=2e-12)
    return t, ck, c, d, outp, np.full_like(t, VDD)


def test_decisions_give_skew_and_time():
    t, ck, c, d, outp, outn = latch_waves([3.0, -1.5], [120.0, 250.0])
    skews, times = window_run.decisions(t, ck, c, d, outp, outn, VDD)
    assert skews == pytest.approx([3.0, -1.5], abs=0.05)
    assert times == pytest.approx([120.0, 250.0], abs=2.0)


def test_undecided_latch_fails():
    t, ck, c, d, outp, outn = latch_waves([1.0], [120.0])
    with pytest.raises(ValueError, match="no decision"):
        window_run.decisions(t, ck, c, d, np.full_like(t, VDD), outn, VDD)


def test_decisions_without_clock_fail():
    t, _, c, d, outp, outn = latch_waves([1.0], [120.0])
    with pytest.raises(ValueError, match="never rose"):
        window_run.decisions(t, np.zeros_like(t), c, d, outp, outn, VDD)


def test_held_codes_name_every_bit_once():
    lines = window_run.held_codes(26, 43, VDD, 1).splitlines()
    levels = {line.split()[1]: float(line.split()[3]) for line in lines}
    assert [levels[f"B{bit}"] for bit in reversed(range(6))] == [0, VDD, VDD, 0, VDD, 0]
    assert [levels[f"F{bit}"] for bit in reversed(range(7))] == [0, VDD, 0, VDD, 0, VDD, VDD]
    assert (levels["NSEL1"], levels["NSEL0"]) == (VDD, 0)
    assert levels["INJ_EN"] == VDD and levels["BIAS_EN"] == VDD
    assert len(levels) == len(lines) == 17
