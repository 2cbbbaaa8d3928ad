"""Pure parts of the reference-cycle model, and one short run through the RTL."""
from pathlib import Path

import numpy as np
import pytest

from grove_edge import model

CASES = Path(__file__).resolve().parent / "cases"


def params(**changes):
    values = dict(f_ref=100e6, n=10, band_hz=np.full(64, 1.0e9), fine_gain=-1e-3, injection_strength=0.8,
                  sampler_offset_ps=0.0, temp_coeff=2e-3, supply_coeff=0.5)
    values.update(changes)
    return model.Params(**values)


def trace(fine, lock):
    fine = np.asarray(fine)
    zeros = np.zeros(fine.size)
    return model.Trace(time_s=np.arange(fine.size) * 1e-8, band=zeros, fine=fine, correction_ps=zeros,
                       phase_ps=zeros, early=zeros, lock=np.asarray(lock), ref_lost=zeros, cal_fail=zeros,
                       inj_en=zeros, nsel=zeros, bias_en=zeros, loss_clr=zeros, state=zeros, window=zeros)


def test_ring_frequency_follows_codes_temperature_and_supply():
    p = params()
    assert model.ring_frequency(p, 5, 64) == pytest.approx(1.0e9)
    assert model.ring_frequency(p, 5, 74) == pytest.approx(0.99e9)
    assert model.ring_frequency(p, 5, 54) == pytest.approx(1.01e9)
    assert model.ring_frequency(p, 5, 64, temp_c=37.0) == pytest.approx(1.02e9)
    assert model.ring_frequency(p, 5, 64, vdd=1.9) == pytest.approx(1.05e9)


def test_injection_removes_its_share_of_the_error_in_both_directions():
    theta, error = model.inject(10.1, 0.8)
    assert error == pytest.approx(0.1)
    assert theta == pytest.approx(10.02)
    theta, error = model.inject(9.9, 0.8)
    assert error == pytest.approx(-0.1)
    assert theta == pytest.approx(9.98)
    theta, error = model.inject(7.25, 1.0)
    assert theta == pytest.approx(7.0)


def test_correction_is_positive_for_a_fast_ring():
    assert model.correction_ps(10e-9, 10, 1.01e9) == pytest.approx(99.0099, abs=1e-3)
    assert model.correction_ps(10e-9, 10, 0.99e9) == pytest.approx(-101.0101, abs=1e-3)
    assert model.correction_ps(10e-9, 8, 0.8e9) == pytest.approx(0.0, abs=1e-6)


def test_ramp_holds_its_ends():
    spec = (-40.0, 125.0, 100, 200)
    assert model.ramp(spec, 0, 27.0) == -40.0
    assert model.ramp(spec, 150, 27.0) == pytest.approx(42.5)
    assert model.ramp(spec, 300, 27.0) == 125.0
    assert model.ramp((), 150, 27.0) == 27.0


def test_limit_cycle_is_half_the_swing_in_lock():
    lock = np.ones(400)
    assert model.limit_cycle_lsb(trace(np.tile([72, 73], 200), lock)) == 0.5
    assert model.limit_cycle_lsb(trace(np.tile([71, 72, 73, 72], 100), lock)) == 1.0
    wide = np.concatenate([np.full(200, 60), np.tile([70, 74], 100)])
    assert model.limit_cycle_lsb(trace(wide, lock)) == 2.0
    assert model.limit_cycle_lsb(trace(wide[::-1], lock), window=400) == 7.0


def test_limit_cycle_needs_lock_over_its_window():
    lock = np.ones(400)
    lock[350] = 0
    with pytest.raises(ValueError):
        model.limit_cycle_lsb(trace(np.full(400, 72), lock))
    with pytest.raises(ValueError):
        model.limit_cycle_lsb(trace(np.full(100, 72), np.ones(100)))


def test_lock_held_from_a_cycle():
    lock = np.ones(100)
    lock[:10] = 0
    model.check_lock_held(trace(np.full(100, 72), lock), 10)
    with pytest.raises(ValueError, match="cycle 5"):
        model.check_lock_held(trace(np.full(100, 72), lock), 5)
    lock[99] = 0
    with pytest.raises(ValueError, match="cycle 99"):
        model.check_lock_held(trace(np.full(100, 72), lock), 10)
    with pytest.raises(ValueError):
        model.check_lock_held(trace(np.full(100, 72), np.ones(100)), 100)


def test_first_lock():
    assert model.first_lock_s(trace(np.full(10, 64), [0] * 5 + [1] * 5)) == pytest.approx(5e-8)
    assert model.first_lock_s(trace(np.full(10, 64), [0] * 10)) is None


def test_modulation_starts_at_its_cycle():
    spec = (1e-3, 1e6, 10)
    assert model.modulation((), 50, 100e6) == 0.0
    assert model.modulation(spec, 9, 100e6) == 0.0
    assert model.modulation(spec, 35, 100e6) == pytest.approx(1e-3)
    assert model.modulation(spec, 85, 100e6) == pytest.approx(-1e-3)
    assert model.modulation(spec, 60, 100e6) == pytest.approx(0.0, abs=1e-12)


def sine_code(gain, rate_hz, follow_lsb=-1.0, count=1000, offset=200):
    cycle = offset + np.arange(count)
    phase = 2 * np.pi * rate_hz * cycle / 100e6
    return 72.0 + abs(gain) * follow_lsb * np.sin(phase + np.angle(gain))


@pytest.mark.parametrize("rate_hz", [0.5e6, 0.3e6])
def test_modulation_gain_of_a_known_response(rate_hz):
    gain = 0.5 * np.exp(-1j * np.radians(30))
    found = model.modulation_gain(sine_code(gain, rate_hz), 200, rate_hz, 100e6, -1.0)
    assert abs(found) == pytest.approx(0.5, rel=0.02)
    assert np.degrees(np.angle(found)) == pytest.approx(-30.0, abs=2.0)


def test_modulation_gain_sees_a_code_that_moves_the_wrong_way():
    found = model.modulation_gain(sine_code(1.0, 0.5e6, follow_lsb=1.0), 200, 0.5e6, 100e6, -1.0)
    assert found.real == pytest.approx(-1.0, abs=0.02)
    found = model.modulation_gain(sine_code(1.0, 0.5e6, follow_lsb=1.0), 200, 0.5e6, 100e6, 1.0)
    assert found.real == pytest.approx(1.0, abs=0.02)


def test_modulation_gain_rejects_garbled_or_short_codes():
    code = sine_code(1.0, 0.5e6)
    code[10] = np.nan
    with pytest.raises(ValueError):
        model.modulation_gain(code, 200, 0.5e6, 100e6, -1.0)
    with pytest.raises(ValueError):
        model.modulation_gain(sine_code(1.0, 0.1e6)[:500], 200, 0.1e6, 100e6, -1.0)
    with pytest.raises(ValueError):
        model.modulation_gain(sine_code(1.0, 0.5e6), 200, 0.5e6, 100e6, 0.0)


def first_order(corner_hz, rates_hz=model.BANDWIDTH_RATES_HZ):
    rates_hz = np.asarray(rates_hz)
    return rates_hz, 1.0 / (1.0 + 1j * rates_hz / corner_hz)


@pytest.mark.parametrize("corner_hz", [0.6e6, 1.2e6])
def test_corner_of_a_first_order_response(corner_hz):
    assert model.corner_frequency_hz(*first_order(corner_hz)) == pytest.approx(corner_hz, rel=0.05)


def test_corner_takes_the_first_crossing():
    rates, gains = first_order(0.6e6)
    late = gains.copy()
    late[:7] = 1.0
    assert model.corner_frequency_hz(rates, late) > 1.0e6
    early = gains.copy()
    early[6:] = 1.0
    assert model.corner_frequency_hz(rates, early) == pytest.approx(0.6e6, rel=0.05)


def test_corner_rejects_bad_sweeps():
    rates, gains = first_order(0.6e6)
    with pytest.raises(ValueError, match="not followed"):
        model.corner_frequency_hz(rates, -gains)
    with pytest.raises(ValueError, match="above -3 dB"):
        model.corner_frequency_hz(*first_order(5e6))
    with pytest.raises(ValueError):
        model.corner_frequency_hz(rates[::-1], gains[::-1])
    with pytest.raises(ValueError):
        model.corner_frequency_hz(rates[:-1], gains)
    broken = gains.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        model.corner_frequency_hz(rates, broken)


def test_balance_codes_put_the_ring_on_n_f_ref():
    p = params(band_hz=np.linspace(0.8e9, 1.2e9, 64))
    band, fine = model.balance_codes(p)
    assert abs(model.ring_frequency(p, band, fine) - 1.0e9) <= 0.5e-3 * 1.0e9


def test_garbled_trace_fails():
    with pytest.raises(ValueError):
        model.read_trace(CASES / "model_trace_ragged.json")


def test_unknown_start_fails():
    with pytest.raises(ValueError):
        model.logic_parameters(model.Scenario(start="warm"))


def test_short_run_through_the_rtl(tmp_path):
    p = params(band_hz=1.37e9 * (24 + np.arange(64)) / 87, fine_gain=-0.12 / 128, temp_coeff=0.0, supply_coeff=0.0)
    scenario = model.Scenario(n=10, start="track", band=40, fine=72, cycles=300)
    result = model.simulate(p, scenario, tmp_path)
    assert result.unknown_outputs == 0
    assert result.nsel[-1] == 2
    assert np.all(result.inj_en[-200:] == 1)
    assert np.all(result.window[-200:] == 1)
    assert np.max(np.abs(result.correction_ps[-100:])) < 20.0
    assert abs(int(result.fine[-1]) - 72) <= 2


def test_sampler_decision_follows_the_measured_sign_and_offset():
    right = params(sampler_offset_ps=-4.0)
    assert model.sampler_decision(right, -3.0) == 1
    assert model.sampler_decision(right, -5.0) == 0
    swapped = params(sampler_offset_ps=-4.0, sampler_polarity=-1)
    assert model.sampler_decision(swapped, -3.0) == 0
    assert model.sampler_decision(swapped, -5.0) == 1
    with pytest.raises(ValueError):
        model.sampler_decision(params(sampler_polarity=0), 1.0)
