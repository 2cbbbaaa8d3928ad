import math

import numpy as np
import pytest
from scipy.special import jv

from grove_edge import measure

VDD = 1.8
NS = 1e-9


def logic(t, rises, falls, edge=40e-12, start=0.0):
    """Logic wave with linear edges centred on the given times."""
    def ramps(times):
        return sum((np.clip((t - x) / edge + 0.5, 0, 1) for x in times), np.zeros_like(t))
    return VDD * (start + ramps(rises) - ramps(falls))


def ring_falls(periods, n=10, t_ref=10 * NS, injected_ps=90.0):
    """P1 falls of a ring realigned at every reference edge, free period periods[k] in cycle k.

    The injected cycle (first two falls) is disturbed by injected_ps, which the measure must drop.
    """
    falls = []
    for k, period in enumerate(periods):
        start = (k + 1) * t_ref
        for m in range(n):
            disturbed = injected_ps * 1e-12 if m < 2 else 0.0
            falls.append(start + 0.2 * NS + m * period - disturbed)
    injected = t_ref * np.arange(1, len(periods) + 2)
    return np.array(falls), injected


def test_cycle_corrections_of_both_signs():
    # 1000.5 ps free period: the ring is slow, the injection advances it by 5 ps
    # 998 ps: fast, retarded by 20 ps
    periods = [1000.5e-12, 998e-12, 1001e-12, 999.7e-12]
    falls, injected = ring_falls(periods)
    result = measure.cycle_corrections(falls, injected, 10, 10 * NS)
    assert result.ps == pytest.approx([-5.0, 20.0, -10.0, 3.0], abs=1e-6)
    assert result.time == pytest.approx(injected[1:], abs=1e-15)


def test_cycle_corrections_follow_n():
    falls, injected = ring_falls([1250e-12, 1249e-12], n=8)
    result = measure.cycle_corrections(falls, injected, 8, 10 * NS)
    assert result.ps == pytest.approx([0.0, 8.0], abs=1e-6)


def test_missed_window_is_nan():
    falls, injected = ring_falls([1000e-12, 999e-12, 999e-12])
    result = measure.cycle_corrections(falls, np.delete(injected, 2), 10, 10 * NS)
    assert result.ps[0] == pytest.approx(0.0, abs=1e-6)
    assert np.isnan(result.ps[1])


def test_corrections_from_waveforms():
    t = np.arange(0, 40 * NS, 1e-12)
    falls, injected = ring_falls([999e-12, 1001e-12], injected_ps=0.0)
    p1 = logic(t, falls - 0.5 * NS, falls)
    inj = logic(t, injected - 0.15 * NS, injected + 5 * NS)
    sel = logic(t, injected + 0.3 * NS, injected - 0.5 * NS, start=1)
    result = measure.corrections(t, inj, p1, sel, VDD, 10, 10 * NS)
    assert result.ps == pytest.approx([10.0, -10.0], abs=0.05)


def test_corrections_without_window_raise():
    t = np.arange(0, 30 * NS, 1e-12)
    with pytest.raises(ValueError, match="window"):
        measure.corrections(t, np.zeros_like(t), np.zeros_like(t), np.full_like(t, VDD), VDD, 10, 10 * NS)


def test_corrections_without_ring_edges_raise():
    _, injected = ring_falls([1000e-12, 1000e-12])
    with pytest.raises(ValueError, match="free P1 falls"):
        measure.cycle_corrections(np.array([1e-9, 2e-9]), injected, 10, 10 * NS)


def test_garbled_edge_lists_raise():
    falls, injected = ring_falls([1000e-12, 1000e-12])
    with pytest.raises(ValueError, match="rise"):
        measure.cycle_corrections(falls[::-1], injected, 10, 10 * NS)
    with pytest.raises(ValueError, match="injections"):
        measure.cycle_corrections(falls, injected[:1], 10, 10 * NS)


def clock_pulses(highs_ps, lows_ps):
    """Clock of alternating high and low times, starting low."""
    t = np.arange(0, (sum(highs_ps) + sum(lows_ps) + 2000) * 1e-12, 0.5e-12)
    edge = 1000e-12
    rises, falls = [], []
    for high, low in zip(highs_ps, lows_ps):
        rises.append(edge)
        falls.append(edge + high * 1e-12)
        edge += (high + low) * 1e-12
    return t, logic(t, rises, falls, edge=20e-12)


def test_min_pulse_picks_the_shortest_in_either_order():
    t, clk = clock_pulses([500, 500, 300, 500, 500], [500, 500, 700, 500, 500])
    assert measure.min_pulse_pct(t, clk, VDD / 2) == pytest.approx(30.0, abs=0.2)
    t, clk = clock_pulses([500, 500, 700, 500, 500], [500, 500, 300, 500, 500])
    assert measure.min_pulse_pct(t, clk, VDD / 2) == pytest.approx(30.0, abs=0.2)


def test_min_pulse_of_a_square_wave():
    t, clk = clock_pulses([450] * 6, [550] * 6)
    assert measure.min_pulse_pct(t, clk, VDD / 2) == pytest.approx(45.0, abs=0.2)


def test_min_pulse_needs_cycles():
    t = np.arange(0, 10 * NS, 1e-12)
    with pytest.raises(ValueError, match="needed"):
        measure.min_pulse_pct(t, np.zeros_like(t), VDD / 2)


def test_residual_of_last_twenty():
    values = [400.0, -300.0] + [5.0] * 12 + [-10.0] * 8
    assert measure.residual_ps(values) == (pytest.approx(-1.0), 8, 12)
    with pytest.raises(ValueError):
        measure.residual_ps(values[:19])


def modulated_clock(beta, am):
    """Trapezoid clock at 1 GHz, phase-modulated by beta and amplitude-modulated by am at 100 MHz."""
    steps = np.random.default_rng(1).uniform(2e-12, 8e-12, 60000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * 1e9 * t + beta * np.sin(2 * np.pi * 100e6 * t)
    envelope = 1 + am * np.cos(2 * np.pi * 100e6 * t)
    return t, VDD / 2 * (1 + envelope * np.clip(3 * np.sin(phase), -1, 1))


def test_spur_of_phase_modulation():
    beta = 0.063
    t, clk = modulated_clock(beta, 0.0)
    assert measure.spur_dbc(t, clk) == pytest.approx(20 * math.log10(jv(1, beta) / jv(0, beta)), abs=0.1)


@pytest.mark.parametrize("am", [0.02, -0.02])
def test_spur_picks_larger_sideband(am):
    beta = 0.063
    t, clk = modulated_clock(beta, am)
    upper = jv(1, beta) + am / 2 * (jv(0, beta) + jv(2, beta))
    lower = -jv(1, beta) + am / 2 * (jv(0, beta) + jv(2, beta))
    worst = 20 * math.log10(max(abs(upper), abs(lower)) / jv(0, beta))
    assert worst > 20 * math.log10(beta / 2) + 2
    assert measure.spur_dbc(t, clk) == pytest.approx(worst, abs=0.1)


def test_spur_needs_whole_span():
    t, clk = modulated_clock(0.063, 0.0)
    with pytest.raises(ValueError):
        measure.spur_dbc(t[t < 150 * NS], clk[t < 150 * NS])


def test_mean_frequency_and_error():
    t = np.arange(0, 400 * NS, 3e-12)
    clk = VDD / 2 * (1 + np.clip(3 * np.sin(2 * np.pi * 1.0001e9 * t), -1, 1))
    frequency = measure.mean_frequency(t, clk, 200 * NS)
    assert frequency == pytest.approx(1.0001e9, rel=1e-7)
    assert measure.frequency_error_ppm(frequency, 10) == pytest.approx(100, abs=0.1)
    assert measure.frequency_error_ppm(0.999e9, 10) == pytest.approx(-1000)


def test_power_weighs_time_and_sign():
    dense = np.linspace(0, 5 * NS, 400, endpoint=False)
    sparse = np.linspace(5 * NS, 10 * NS, 20, endpoint=False)
    t = np.concatenate([half + k * 10 * NS for k in range(4) for half in (dense, sparse)])
    t = np.append(t, 40 * NS)
    i_vdd = -(2e-3 + 1e-3 * np.sin(2 * np.pi * t / (10 * NS)))
    assert measure.power_mw(t, i_vdd, VDD, 10 * NS, 30 * NS) == pytest.approx(3.6, rel=1e-3)
    with pytest.raises(ValueError, match="sign"):
        measure.power_mw(t, -i_vdd, VDD, 10 * NS, 30 * NS)


def lock_wave(rises, falls):
    t = np.arange(0, 8e-6, 1e-9)
    return t, logic(t, rises, falls, edge=2e-9)


@pytest.mark.parametrize("lock, last_correction, ppm, expected", [
    ((5e-6,), 20.0, 50, 1),
    ((5e-6,), -31.0, 50, 0),
    ((5e-6,), 20.0, -150, 0),
    ((7.5e-6,), 20.0, 50, 0),
    ((), 20.0, 50, 0),
])
def test_locked(lock, last_correction, ppm, expected):
    t, wave = lock_wave(lock, [])
    values = [500.0] + [-10.0] * 19 + [last_correction]
    assert measure.locked(t, wave, values, ppm, VDD) == expected


def test_locked_needs_lock_held_to_the_end():
    t, wave = lock_wave([5e-6, 7.6e-6], [7.5e-6])
    assert measure.locked(t, wave, [0.0] * 20, 0, VDD) == 0


def test_lock_time_is_last_rise():
    t, wave = lock_wave([2e-6, 5e-6], [3e-6])
    assert measure.lock_time(t, wave, VDD) == pytest.approx(5e-6)
    t, wave = lock_wave([], [])
    assert math.isnan(measure.lock_time(t, wave, VDD))


def test_output_phase_follows_a_late_reference():
    # ring realigned to edges that move 100 ps late from the third edge on
    grid = 10 * NS * np.arange(1, 7)
    moved = grid + np.where(np.arange(6) >= 2, 100e-12, 0.0)
    falls = np.concatenate([edge + 0.2 * NS + np.arange(10) * 1 * NS for edge in moved[:-1]])
    times, phase = measure.output_phase_ps(falls, moved, grid, 10)
    assert phase - phase[0] == pytest.approx([0, 0, 100, 100, 100], abs=1e-6)
    assert times == pytest.approx(moved[:-1], abs=1e-15)


def test_output_phase_of_a_slow_ring_is_late():
    grid = 10 * NS * np.arange(1, 4)
    falls = np.concatenate([edge + 50e-12 + np.arange(10) * 1.001 * NS for edge in grid[:-1]])
    _, phase = measure.output_phase_ps(falls, grid, grid, 10)
    # free falls 2 to 9 are late by 2 to 9 ps on top of the 50 ps after the injection
    assert phase == pytest.approx([55.5, 55.5], abs=1e-6)


def test_step_agreement_in_both_orders():
    model = ([100.0, 100.0, 100.0], [100.0, 0.0, 0.0])
    transistor = ([100.0, 95.0, 100.0], [88.0, 3.0, 0.0])
    assert measure.step_agreement_pct(*transistor, *model, 100.0) == pytest.approx(12.0)
    assert measure.step_agreement_pct(*model, *transistor, 100.0) == pytest.approx(12.0)
    assert measure.step_agreement_pct(*transistor, *model, 50.0) == pytest.approx(24.0)


def test_step_agreement_rejects_garbled_responses():
    with pytest.raises(ValueError):
        measure.step_agreement_pct([1.0, 2.0], [1.0], [1.0, 2.0], [1.0, 2.0], 100.0)
    with pytest.raises(ValueError):
        measure.step_agreement_pct([math.nan], [1.0], [1.0], [1.0], 100.0)


def test_settling_time_of_a_ramp():
    # the code ramps by 5 LSB over 20 updates after the step at update 50, then holds
    times = 20e-9 * np.arange(200)
    codes = np.concatenate([np.full(50, 60.0), 60 + np.arange(1, 21) * 0.25, np.full(130, 65.0)])
    settled = measure.settling_time_s(times, codes, times[50])
    # the 20-update average first stays within 1 LSB of 65 at update 76: its 13 ramp updates
    # still lack 19.5 LSB in all
    assert settled == pytest.approx(20e-9 * 26, abs=1e-12)
    slower = np.concatenate([np.full(50, 60.0), 60 + np.arange(1, 41) * 0.125, np.full(110, 65.0)])
    assert measure.settling_time_s(times, slower, times[50]) > settled


def test_settling_time_needs_a_tail():
    times = 20e-9 * np.arange(50)
    with pytest.raises(ValueError, match="averaged updates"):
        measure.settling_time_s(times, np.zeros(50), times[30])


def test_falls_per_cycle_counts_each_cycle():
    falls, injected = ring_falls([1.0 * NS] * 3)
    assert list(measure.falls_per_cycle(falls, injected)) == [10, 10, 10]
    short = np.delete(falls, 13)
    assert list(measure.falls_per_cycle(short, injected)) == [10, 9, 10]
    extra, _ = ring_falls([0.9 * NS, 0.9 * NS], n=11)
    assert list(measure.falls_per_cycle(extra, injected[:3])) == [11, 11]


def test_falls_per_cycle_rejects_garbled_edges():
    falls, injected = ring_falls([1.0 * NS] * 2)
    with pytest.raises(ValueError):
        measure.falls_per_cycle(falls, injected[:1])
    with pytest.raises(ValueError):
        measure.falls_per_cycle(falls[::-1], injected)


def test_levels_at_reads_high_and_low():
    t = np.linspace(0, 10 * NS, 1001)
    wave = logic(t, rises=[2 * NS], falls=[6 * NS])
    assert list(measure.levels_at(t, wave, [1 * NS, 4 * NS, 8 * NS], VDD)) == [0, 1, 0]
    assert list(measure.levels_at(t, VDD - wave, [1 * NS, 4 * NS], VDD)) == [1, 0]
    with pytest.raises(ValueError):
        measure.levels_at(t, wave, [11 * NS], VDD)
    with pytest.raises(ValueError):
        measure.levels_at(t, wave, [], VDD)
