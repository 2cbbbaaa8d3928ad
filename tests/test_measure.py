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


def loop_waves(shifts_ps):
    """INJ, P3 and SEL around reference edges every 10 ns, P3 leading INJ by shifts_ps."""
    t = np.arange(0, 10 * NS * (len(shifts_ps) + 1), 1e-12)
    refs = 10 * NS * np.arange(1, len(shifts_ps) + 1)
    inj = logic(t, refs, refs + 5 * NS)
    sel = logic(t, refs + 0.35 * NS, refs - 0.4 * NS, start=1)
    p3_rises = [r - s * 1e-12 + k * NS for r, s in zip(refs, shifts_ps) for k in range(-3, 4)]
    p3 = logic(t, p3_rises, np.array(p3_rises) + 0.5 * NS)
    return t, inj, p3, sel


def test_corrections_of_both_signs():
    shifts = [12.0, -7.0, 25.0, -30.0, 3.0]
    t, inj, p3, sel = loop_waves(shifts)
    result = measure.corrections(t, inj, p3, sel, VDD)
    assert result.ps == pytest.approx(shifts, abs=0.01)
    assert result.time == pytest.approx(10 * NS * np.arange(1, 6), abs=1e-13)


def test_waiting_and_timed_out_windows_are_nan():
    t = np.arange(0, 40 * NS, 1e-12)
    inj = logic(t, [10 * NS], [15 * NS])
    sel = logic(t, [10.35 * NS, 24 * NS], [7.2 * NS, 20 * NS], start=1)
    p3 = logic(t, [7.5 * NS], [10.5 * NS])
    result = measure.corrections(t, inj, p3, sel, VDD)
    assert np.isnan(result.ps).all()
    assert result.time == pytest.approx([10 * NS, 24 * NS], abs=1e-13)


def test_corrections_without_window_raise():
    t, inj, p3, _ = loop_waves([5.0])
    with pytest.raises(ValueError, match="window"):
        measure.corrections(t, inj, p3, np.full_like(t, VDD), VDD)


def test_corrections_without_ring_edge_raise():
    t, inj, _, sel = loop_waves([5.0])
    with pytest.raises(ValueError, match="P3"):
        measure.corrections(t, inj, np.zeros_like(t), sel, VDD)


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
