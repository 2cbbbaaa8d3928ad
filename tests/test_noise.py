import math
import sys
import types
from dataclasses import dataclass, field

from pathlib import Path

import numpy as np
import pytest

import grove_edge

from grove_edge import model_bench, noise

CASES = Path(__file__).parent / "cases"

NS = 1e-9
PERIOD = 1 * NS
CHARGE = 3e-15
# fall of each node after P1's, in cycles
OFFSETS = {"p1": 0.0, "p2": 0.5 + 1 / 6, "p3": 1 / 3}


def true_isf(phase):
    """A known delay per charge (s/C): large on one edge, of the other sign on the other."""
    return 400.0 * np.sin(2 * np.pi * phase) + 60.0


def drift(t):
    """The ring's period drift while its starve nodes settle: 50 ps a cycle at the start."""
    return -0.05 * 7 * NS * np.exp(-t / (7 * NS))


def ring_record(kicks, cycles=60, settle=0.3):
    """Crossings of a drifting ring with the kicks, and of the same ring without them.

    A kick moves the crossings at least settle cycles after it by the ISF at its phase (counted
    in the kicked node's own cycle) times the charge, as a ring's phase settles.
    """
    grid = np.arange(cycles) * PERIOD
    reference = {}
    for node, offset in OFFSETS.items():
        for direction, extra in (("fall", 0.0), ("rise", 0.5)):
            times = grid + (offset + extra) % 1.0 * PERIOD
            reference[node, direction] = times + drift(times)

    shifts = []

    def moved(times):
        return times + sum((np.where(times > t + settle * PERIOD, shift, 0.0) for t, shift in shifts),
                           np.zeros_like(times))

    for kick in kicks:
        own = moved(reference[kick.node, "fall"])
        index = np.searchsorted(own, kick.time) - 1
        phase = (kick.time - own[index]) / (own[index + 1] - own[index])
        shifts.append((kick.time, true_isf(phase) * CHARGE))
    kicked = {key: moved(times) for key, times in reference.items()}
    return kicked, reference


def isf_of(kicks, kicked, reference, **options):
    keys = sorted(kicked)
    falls = {node: kicked[node, "fall"] for node in OFFSETS}
    return noise.isf_from_crossings([kicked[key] for key in keys], [reference[key] for key in keys],
                                    falls, kicks, CHARGE, PERIOD, **options)


def test_isf_from_synthetic_record():
    kicks = noise.kick_schedule(3 * PERIOD + 0.05 * PERIOD, PERIOD, per_node=8, spacing=2)
    kicked, reference = ring_record(kicks)
    isf = isf_of(kicks, kicked, reference)
    assert isf.phase.size == 24
    np.testing.assert_allclose(isf.delay_per_charge, true_isf(isf.phase), rtol=0.01, atol=5)
    # phases are counted from the kicked node's own fall, so the nodes interleave
    assert np.ptp(isf.phase) > 0.9
    # the largest delay is at a quarter cycle after the fall, an advance at three quarters
    assert isf.delay_per_charge[np.argmin(np.abs(isf.phase - 0.25))] > 300
    assert isf.delay_per_charge[np.argmin(np.abs(isf.phase - 0.75))] < -200


def test_isf_needs_settled_kicks_and_covering_record():
    kicks = noise.kick_schedule(3 * PERIOD, PERIOD, per_node=4, spacing=2)
    kicked, reference = ring_record(kicks)
    close = noise.kick_schedule(3 * PERIOD, PERIOD, per_node=4, spacing=1)
    with pytest.raises(ValueError, match="settling"):
        isf_of(close, kicked, reference)
    short = {key: times[:20] for key, times in kicked.items()}
    with pytest.raises(ValueError, match="cover"):
        isf_of(kicks, short, reference)
    slipped = {key: times + 0.5 * PERIOD for key, times in kicked.items()}
    with pytest.raises(ValueError, match="same edges"):
        isf_of(kicks, slipped, reference)
    with pytest.raises(ValueError):
        noise.isf_from_crossings([kicked["p1", "fall"]], [], {"p1": kicked["p1", "fall"]}, kicks, CHARGE, PERIOD)
    with pytest.raises(ValueError, match="falls of kicked node"):
        noise.isf_from_crossings([kicked["p1", "fall"]], [reference["p1", "fall"]], {"p1": kicked["p1", "fall"]},
                                 kicks, CHARGE, PERIOD)


def test_settled_period():
    falls = np.cumsum(1.034 * NS - 0.05 * NS * np.exp(-np.arange(14) * NS / (7 * NS)))
    assert noise.settled_period(falls) == pytest.approx(1.034 * NS, rel=1e-4)
    settled = np.cumsum(np.full(14, 1.034 * NS))
    assert noise.settled_period(settled) == pytest.approx(1.034 * NS, rel=1e-9)
    with pytest.raises(ValueError):
        noise.settled_period(falls[:5])
    with pytest.raises(ValueError):
        noise.settled_period(falls[::-1])


def test_periodic_interp_wraps():
    assert noise.periodic_interp([0.1, 0.9], [1.0, 3.0], [0.0])[0] == pytest.approx(2.0)
    assert noise.periodic_interp([0.9, 0.1], [3.0, 1.0], [0.5])[0] == pytest.approx(2.0)


def test_integrated_jitter_of_flat_floor():
    # -130 dBc/Hz over 100 kHz to 50 MHz at 1 GHz: sqrt(2 * 1e-13 * 49.9e6) / (2 pi 1e9) = 0.5028 ps
    f = noise.frequencies()
    flat = np.full_like(f, 1e-13)
    assert noise.integrated_jitter(f, flat, 1e9) == pytest.approx(0.50276e-12, rel=1e-3)


def test_integrated_jitter_of_power_laws():
    f = noise.frequencies(per_decade=5)
    # 1/f^2: 2 A (1/f1 - 1/f2) in rad^2
    a = 1e-3
    expected = math.sqrt(2 * a * (1 / 100e3 - 1 / 50e6)) / (2 * math.pi * 1e9)
    assert noise.integrated_jitter(f, a / f ** 2, 1e9) == pytest.approx(expected, rel=1e-6)
    # 1/f: 2 A ln(f2 / f1)
    expected = math.sqrt(2 * 1e-9 * math.log(500)) / (2 * math.pi * 1e9)
    assert noise.integrated_jitter(f, 1e-9 / f, 1e9) == pytest.approx(expected, rel=1e-6)


def test_integrated_jitter_rejects_bad_input():
    f = noise.frequencies()
    good = np.full_like(f, 1e-13)
    bad = good.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, bad, 1e9)
    with pytest.raises(ValueError, match="cover"):
        noise.integrated_jitter(f[f > 1e6], good[f > 1e6], 1e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f[::-1], good, 1e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, good[:-1], 1e9)


def full_reset_equation(f, n, f_ref=100e6):
    """Equation (1) of the gated edge injection paper: a full reset at every injection."""
    f_inj = f_ref / math.pi * math.sqrt(1.5 / (1 - 1 / n))
    return 2 * math.pi ** 2 * (n - 1) * (2 * n - 1) / (3 * f_ref ** 2 * n ** 2) * f ** 2 / (1 + (f / f_inj) ** 2)


def test_full_reset_is_equation_one():
    # in band: 2 pi^2 * 9 * 19 / (3 * 1e16 * 100) * (1e5)^2 = 1.1251e-5, at N = 10 and N = 8
    for n, f in ((10, 1e5), (10, 1e6), (8, 1e5)):
        assert noise.realignment_shaping(f, n, 1.0)[0] == pytest.approx(full_reset_equation(f, n), rel=1e-3)
    assert noise.realignment_shaping(1e5, 10, 1.0)[0] == pytest.approx(1.1251e-5, rel=1e-4)
    # far above f_ref it swings about (2N - 1) / N, equation (3), and is that where
    # sin((N - 1/2) 2 pi f / f0) is zero, at f0 / 19 * 5
    assert noise.realignment_shaping(5e9 / 19, 10, 1.0)[0] == pytest.approx(1.9, rel=1e-9)
    high = np.linspace(150e6, 450e6, 3001)
    assert np.mean(noise.realignment_shaping(high, 10, 1.0)) == pytest.approx(1.9, rel=0.01)
    # at f_ref / 2: 2 - 1/N - sin(0.95 pi) / (N sin(pi / 20)) = 1.8
    assert noise.realignment_shaping(50e6, 10, 1.0)[0] == pytest.approx(1.8, rel=1e-9)
    assert abs(noise.realignment_gain(50e6, 1.0)) == pytest.approx(1.0)


def test_partial_realignment_hand_worked():
    # strength 0.5 at f_ref / 4: G = 0.5 / (1 + 0.5j) = 0.4 - 0.2j, |G|^2 = 0.2, and
    # M = (1 + j) / 10 * (0.5 - 0.5j cot(pi / 40)) = 0.68531 - 0.58531j, so
    # 1 + 0.2 - 2 Re(G M) = 1.2 - 2 * 0.157062 = 0.885876; |1 - G M|^2 = 0.848323
    assert noise.realignment_shaping(25e6, 10, 0.5)[0] == pytest.approx(0.885876, rel=1e-5)
    assert noise.realignment_terms(25e6, 10, 0.5)[0, 0] == pytest.approx(0.848323, rel=1e-5)
    # at f_ref / 2: G = 1/3 and Re(M) = 0.1, so 1 + 1/9 - 0.2/3 = 1.044444
    assert noise.realignment_shaping(50e6, 10, 0.5)[0] == pytest.approx(1.044444, rel=1e-5)
    # in band, (N - 1)(2N - 1) + 6 (a/b) N (N - 1) + 6 (a/b)^2 N^2 with a = 1 - b: 1311 against 171
    assert noise.realignment_shaping(1e5, 10, 0.5)[0] == pytest.approx(1.1251e-5 * 1311 / 171, rel=1e-3)
    assert abs(noise.realignment_gain(25e6, 0.5)) ** 2 == pytest.approx(0.2)


def test_partial_realignment_catches_a_factor_of_two_and_a_swapped_sign():
    right = noise.realignment_shaping(25e6, 10, 0.5)[0]
    # twice the strength is a full reset, 0.629 at f_ref / 4
    assert noise.realignment_shaping(25e6, 10, 1.0)[0] == pytest.approx(0.629380, rel=1e-5)
    assert abs(noise.realignment_shaping(25e6, 10, 1.0)[0] - right) > 0.2
    # a residual of 1 + strength, or the gain's conjugate, would give other values
    gain = 0.5 / (1 - 0.5 * np.exp(2j * np.pi * 0.25))
    mean = np.mean(np.exp(-2j * np.pi * 25e6 * np.arange(10) / 1e9))
    conjugate = 1 + abs(gain) ** 2 - 2 * np.real(gain * mean)
    assert conjugate == pytest.approx(0.4176, abs=1e-3)
    assert abs(conjugate - right) > 0.4
    with pytest.raises(ValueError):
        noise.realignment_gain(1e6, 2.0)
    with pytest.raises(ValueError):
        noise.realignment_gain(1e6, 0.0)


def realigned_ring(strength, resonance=None, n=10, cycles=2048, runs=48, seed=5):
    """Averaged periodogram of the edge-to-edge increments of a simulated realigned ring.

    The ring adds a unit white error each cycle, or the same through a resonance at resonance
    (Hz, sampled at the ring's 1 GHz); an injection keeps 1 - strength of the error it met.
    Returns the frequencies, that periodogram and the density of the ring's own increments.
    """
    from scipy.signal import lfilter

    rate = n * 100e6
    generator = np.random.default_rng(seed)
    white = generator.standard_normal((runs, n * cycles))
    poles = [1.0]
    if resonance is not None:
        radius, angle = 0.9, 2 * np.pi * resonance / rate
        poles = [1.0, -2 * radius * math.cos(angle), radius ** 2]
    own = lfilter([1.0], poles, white, axis=1)
    time = np.empty_like(own)
    last = np.zeros(runs)
    for k in range(cycles):
        block = own[:, k * n:(k + 1) * n]
        start = (1 - strength) * (last + block[:, 0])
        time[:, k * n:(k + 1) * n] = start[:, None] + np.concatenate(
            (np.zeros((runs, 1)), np.cumsum(block[:, 1:], axis=1)), axis=1)
        last = time[:, (k + 1) * n - 1]
    steps = np.diff(time, axis=1, prepend=0.0)
    f = np.fft.rfftfreq(steps.shape[1], 1 / rate)
    density = np.mean(np.abs(np.fft.rfft(steps, axis=1)) ** 2, axis=0) / steps.shape[1]
    omega = 2 * np.pi * f / rate
    own_density = 1 / np.abs(np.polyval(poles[::-1], np.exp(-1j * omega))) ** 2
    return f, density, poles


@pytest.mark.parametrize("strength", [0.76, 1.39])
def test_partial_realignment_against_a_simulated_ring(strength):
    f, density, _ = realigned_ring(strength)
    for offset in (5e6, 20e6, 45e6):
        near = (f > offset - 1e6) & (f < offset + 1e6)
        expected = np.mean(noise.realignment_shaping(f[near], 10, strength))
        assert np.mean(density[near]) == pytest.approx(expected, rel=0.06)


def test_images_pass_with_their_own_weights():
    # ring noise peaked at 80 MHz reaches 20 MHz at the output as the image f - f_ref
    f_grid = np.logspace(5, math.log10(5e8), 800)
    _, _, poles = realigned_ring(1.0, resonance=80e6, cycles=8)
    rate = np.exp(-2j * np.pi * f_grid / 1e9)
    own = 1 / np.abs(np.polyval(poles[::-1], rate)) ** 2
    spectrum = noise.Spectrum(f_grid, own, np.zeros_like(own))
    f, density, _ = realigned_ring(0.76, resonance=80e6)
    for offset in (10e6, 20e6, 40e6):
        near = (f > offset - 1e6) & (f < offset + 1e6)
        locked = noise.locked_dbc(spectrum, f[near], 1e9, 10, 0.76)
        free = noise.free_running_dbc(spectrum, f[near], 1e9)
        own_near = 1 / np.abs(np.polyval(poles[::-1], np.exp(-2j * np.pi * f[near] / 1e9))) ** 2
        assert np.mean(density[near]) == pytest.approx(np.mean(locked / free * own_near), rel=0.08)
    with pytest.raises(ValueError):
        noise.locked_dbc(spectrum, np.array([1e6, 60e6]), 1e9, 10, 0.76)


def test_reference_at_output():
    # -150 dBc/Hz up by 20 dB at N = 10, through |G|^2: 1 in band, 1/9 at f_ref / 2 at strength 0.5
    assert noise.reference_dbc(1e3, 10, 0.5) == pytest.approx(1e-13, rel=1e-6)
    assert noise.reference_dbc(50e6, 10, 0.5) == pytest.approx(1e-13 / 9, rel=1e-9)
    assert noise.reference_dbc(50e6, 10, 1.0) == pytest.approx(1e-13, rel=1e-9)


def test_allowance_integrates_to_its_budget():
    f = noise.frequencies()
    assert noise.integrated_jitter(f, noise.allowance_dbc(f, 0.6e-12, 1e9), 1e9) == pytest.approx(0.6e-12, rel=1e-6)


def test_free_running_from_rate():
    # L = f0^2 W / (2 f^2)
    frequency = np.array([1e5, 1e6, 1e7])
    spectrum = noise.Spectrum(frequency, np.full(3, 1e-20), np.zeros(3))
    assert noise.free_running_dbc(spectrum, 1e6, 1e9) == pytest.approx(5e-15, rel=1e-9)
    # a flicker density of 1e-20 at 1 MHz falls as 1/f, so L falls as 1/f^3, and beyond the table too
    spectrum = noise.Spectrum(frequency, np.zeros(3), 1e-14 / frequency)
    assert noise.free_running_dbc(spectrum, 1e6, 1e9) == pytest.approx(5e-15, rel=1e-9)
    assert noise.free_running_dbc(spectrum, 1e4, 1e9) == pytest.approx(5e-15 * 1e6, rel=1e-6)


def test_cycle_spectrum_coherent_offsets_folded_ring_frequency():
    frequency = np.array([1e6, 1e9])
    ring, dac = "m.xring.a.m1", "m.xdac.b.m2"
    # the ring device is as noisy at 1 GHz as at 1 MHz, the DAC device only at 1 MHz
    points = [{ring: (np.array([1e-20, 1e-20]), np.zeros(2)), dac: (np.array([1e-20, 0.0]), np.zeros(2))},
              {ring: (np.array([5e-20, 9e-20]), np.array([4e-20, 0.0])), dac: (np.array([9e-20, 0.0]), np.zeros(2))}]
    spectrum = noise.cycle_spectrum(points, frequency, 1e9)
    own = spectrum["own devices"]
    np.testing.assert_allclose(own.frequency, [1e6])
    # flat source: the mean of the densities, 5e-20, at every offset
    assert own.coherent[0] + own.folded[0] == pytest.approx(5e-20)
    assert own.folded[0] == pytest.approx(5e-20 - 4e-20)
    # filtered source: the square of the mean root, ((1 + 3) / 2)^2 1e-20
    bias = spectrum["bias and DAC"]
    assert bias.coherent[0] == pytest.approx(4e-20) and bias.folded[0] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        noise.cycle_spectrum([], frequency, 1e9)
    with pytest.raises(ValueError, match="ring frequency"):
        noise.cycle_spectrum(points, np.array([1e6, 1e8]), 1e9)


def test_noise_table():
    frequency, table = noise.read_noise_table(CASES / "noise_table_good.txt")
    np.testing.assert_allclose(frequency, [1e5, 1e6])
    devices = noise.device_noise(table)
    white, flicker = devices["m.xring.xs2.xna.msky130_fd_pr__nfet_01v8_lvt"]
    # total 4e-10 of which 1/f 3.464e-10: white 16e-20 less 12e-20
    np.testing.assert_allclose(white, [4e-20, 3e-20], rtol=1e-6)
    np.testing.assert_allclose(flicker, [12e-20, 1e-20], rtol=1e-6)
    np.testing.assert_allclose(devices["m.xbias.xn1.msky130_fd_pr__nfet_01v8"][0], [9e-20, 9e-20], rtol=1e-6)
    assert noise.block_of("m.xring.xs2.xna.msky130_fd_pr__nfet_01v8_lvt") == "own devices"
    assert noise.block_of("m.xbias.xn1.msky130_fd_pr__nfet_01v8") == "bias and DAC"
    assert noise.block_of("m.xwindow.xp1.xp.msky130_fd_pr__pfet_01v8") == "next stages"


@pytest.mark.parametrize("name", ["noise_table_garbled.txt", "noise_table_no_devices.txt", "wrdata_good.txt",
                                  "missing.txt"])
def test_noise_table_garbled_or_missing(name):
    with pytest.raises((ValueError, OSError)):
        noise.read_noise_table(CASES / name)


def test_band_fit():
    # a DAC of 8 + code units with a wider odd step, and a ring as the 0.6 power of its current
    currents = 1e-6 * (8 + np.arange(64) + 0.4 * (np.arange(64) % 2))
    truth = 1e9 * (currents / currents[20]) ** 0.6
    bands = [0, 20, 31]
    fitted = model_bench.fit_bands(bands, truth[bands], currents)
    np.testing.assert_allclose(fitted, truth, rtol=1e-9)
    with pytest.raises(RuntimeError):
        model_bench.fit_bands(bands, [0.47e9, 0, 0], currents)
    with pytest.raises(RuntimeError):
        model_bench.fit_bands(bands, [0.47e9, 0.9e9, 0.8e9], currents)
    with pytest.raises(ValueError):
        model_bench.fit_bands(bands, truth[bands], currents[:-1] * np.nan)


# dither of the noiseless model

def square_trace(amplitude_ps, strength=1.0, half=50, cycles=2001, n=10):
    """Corrections of a ring whose code swings between +amplitude and -amplitude every half cycles,
    and the lateness after each injection of strength, cycle by cycle."""
    period = 10e3
    correction = amplitude_ps * np.where((np.arange(cycles) // half) % 2 == 0, 1.0, -1.0)
    drift = correction / (period - correction)
    phase = np.zeros(cycles)
    phase[0] = -(1 - strength) / strength * drift[0] * period
    for k in range(1, cycles):
        met = phase[k - 1] - (drift[k - 1] + drift[k]) * period / 2
        phase[k] = (1 - strength) * met
    return correction, phase


def test_band_rms_of_known_records():
    rate = 1e9
    t = np.arange(20000) / rate
    tone = 3e-12 * np.sin(2 * np.pi * 10e6 * t)
    assert noise.band_rms(tone, rate) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-6)
    # a ramp every reference cycle, a 200 MHz tone and a 50 kHz wander stay out of the band
    outside = (1e-12 * ((t * 100e6) % 1.0) + 5e-12 * np.sin(2 * np.pi * 200e6 * t)
               + 8e-12 * np.sin(2 * np.pi * 50e3 * t))
    assert noise.band_rms(tone + outside, rate) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-6)
    # the band's edges count
    edge = 2e-12 * np.cos(2 * np.pi * 50e6 * t) + 2e-12 * np.sin(2 * np.pi * 100e3 * t)
    assert noise.band_rms(edge, rate) == pytest.approx(2e-12, rel=1e-6)


def test_band_rms_rejects_short_or_garbled_records():
    rate = 1e9
    record = np.sin(np.arange(20000) * 0.1)
    with pytest.raises(ValueError, match="resolve"):
        noise.band_rms(record[:5000], rate)
    with pytest.raises(ValueError, match="reach"):
        noise.band_rms(record, 80e6)
    broken = record.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        noise.band_rms(broken, rate)


def test_dither_of_a_static_code_is_zero():
    # a ring 20 ps fast in every cycle only ramps at the reference frequency
    correction = np.full(2001, 20.0)
    assert noise.band_rms(noise.edge_deviation(correction, np.zeros(2001), 10), 1e9) < 1e-16
    correction, phase = square_trace(20.0, strength=0.5, half=10 ** 6)
    assert noise.band_rms(noise.edge_deviation(correction, phase, 10), 1e9) < 1e-15


def test_dither_of_a_swinging_code():
    # At a full reset the edges of a cycle lag by 0 to 9/10 of its correction, 0.45 c on average,
    # and a square wave of 1 MHz keeps 99.6 % of its power below 50 MHz.
    correction, phase = square_trace(10.0)
    found = noise.band_rms(noise.edge_deviation(correction, phase, 10), 1e9)
    assert found == pytest.approx(0.45 * 10e-12 * math.sqrt(0.9959), rel=0.02)
    # At strength 0.5 the ring leaves each injection one correction ahead, 1.45 c on average;
    # a phase of the wrong sign would give 0.55 c.
    correction, phase = square_trace(10.0, strength=0.5)
    found = noise.band_rms(noise.edge_deviation(correction, phase, 10), 1e9)
    assert found == pytest.approx(1.45 * 10e-12 * math.sqrt(0.9959), rel=0.03)


def test_edge_deviation_rejects_garbled_traces():
    correction, phase = square_trace(10.0, cycles=20)
    with pytest.raises(ValueError):
        noise.edge_deviation(correction, phase[:-1], 10)
    broken = correction.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        noise.edge_deviation(broken, phase, 10)
    with pytest.raises(ValueError, match="locked"):
        noise.edge_deviation(np.full(20, 6000.0), phase, 10)


def test_noise_sweep_of_ten_points_a_decade():
    frequency, _ = noise.read_noise_table(CASES / "noise_sweep_ten_a_decade.txt")
    noise.check_sweep(frequency, (1e5, 1e9), 10)


@pytest.mark.parametrize("name", ["noise_sweep_one_a_decade.txt", "noise_sweep_short.txt", "noise_sweep_gap.txt"])
def test_noise_sweep_too_sparse_or_short(name):
    frequency, _ = noise.read_noise_table(CASES / name)
    with pytest.raises(ValueError):
        noise.check_sweep(frequency, (1e5, 1e9), 10)


# model figures against a stand-in of the model's interface

@dataclass
class StandInTrace:
    correction_ps: np.ndarray = field(default_factory=lambda: square_trace(10.0, cycles=2600)[0])
    phase_ps: np.ndarray = field(default_factory=lambda: square_trace(10.0, cycles=2600)[1])
    fine: np.ndarray = field(default_factory=lambda: np.tile([63, 64], 1300))
    lock: np.ndarray = field(default_factory=lambda: np.ones(2600, dtype=int))
    window: np.ndarray = field(default_factory=lambda: np.ones(2600, dtype=int))


def stand_in_model(lock_by_n, asked=None):
    module = types.ModuleType("grove_edge.model")

    @dataclass
    class Params:
        f_ref: float
        n: int
        band_hz: np.ndarray
        fine_gain: float
        injection_strength: float
        sampler_offset_ps: float
        sampler_polarity: int
        temp_coeff: float
        supply_coeff: float

    @dataclass
    class Scenario:
        n: int = 10
        start: str = "reset"
        band: int = 32
        fine: int = 64
        cycles: int = 2000

    def lock_time_us(params, n, folder=None):
        if asked is not None:
            asked.append(n)
        return lock_by_n[n]

    module.Params, module.Scenario = Params, Scenario
    module.lock_time_us = lock_time_us
    module.track_bandwidth_mhz = lambda params, folder=None: 0.5
    module.simulate = lambda params, scenario, folder=None: StandInTrace()
    module.limit_cycle_lsb = lambda trace: 0.5
    return module


MEASURED = dict(band=21, fine=60, zero_fine=66, band_hz=np.linspace(0.5e9, 1.5e9, 64), fine_gain=-8e-4,
                temp_coeff=2e-3, supply_coeff=0.7, temp=27.0, vdd=1.8, strength=1.2, offset_ps=-3.0, polarity=1)


def use_stand_in(monkeypatch, stand_in):
    monkeypatch.setitem(sys.modules, "grove_edge.model", stand_in)
    # an earlier test may have imported the real model as an attribute of the package
    monkeypatch.setattr(grove_edge, "model", stand_in, raising=False)


@pytest.mark.parametrize("lock_by_n", [{8: 12.0, 9: 15.5, 10: 13.0}, {8: 15.5, 9: 12.0, 10: 13.0},
                                       {8: 12.0, 9: 13.0, 10: 15.5}])
def test_lock_times_at_every_ratio(monkeypatch, lock_by_n):
    use_stand_in(monkeypatch, stand_in_model(lock_by_n))
    lock = model_bench.lock_times(model_bench.model_params(MEASURED), None)
    assert lock == lock_by_n
    assert max(lock.values()) == 15.5


def test_lock_times_end_at_the_first_ratio_that_never_locks(monkeypatch):
    asked = []
    use_stand_in(monkeypatch, stand_in_model({8: 12.0, 9: math.inf, 10: 13.0}, asked))
    lock = model_bench.lock_times(model_bench.model_params(MEASURED), None)
    assert asked == [8, 9]
    assert lock[9] == math.inf


def test_locked_figures(monkeypatch):
    use_stand_in(monkeypatch, stand_in_model({8: 12.0, 9: 13.0, 10: 12.0}))
    params = model_bench.model_params(MEASURED)
    bandwidth, limit_cycle, dither = model_bench.locked_figures(params, MEASURED, None)
    assert bandwidth == 0.5 and limit_cycle == 0.5
    assert dither == pytest.approx(0.45 * 10e-12 * math.sqrt(0.9959), rel=0.02)


@pytest.mark.parametrize("field_name", ["lock", "window"])
def test_dither_needs_a_locked_run(field_name):
    trace = StandInTrace()
    getattr(trace, field_name)[-300] = 0
    with pytest.raises(RuntimeError):
        model_bench.dither_jitter(trace)
    short = StandInTrace(lock=np.ones(1500, dtype=int))
    with pytest.raises(RuntimeError):
        model_bench.dither_jitter(short)


def test_bench_stops_where_the_model_never_locks(monkeypatch, tmp_path, capsys):
    use_stand_in(monkeypatch, stand_in_model({8: math.inf, 9: 13.0, 10: 12.0}))
    setup = types.SimpleNamespace(folder=tmp_path, vdd=1.8, corner="tt")
    measured = {key: value for key, value in MEASURED.items() if key not in ("zero_fine", "strength", "offset_ps",
                                                                               "polarity", "vdd")}
    strength = types.SimpleNamespace(strength=1.2, intercept_ps=0.5, residual_ps=0.4)
    flip = types.SimpleNamespace(offset_ps=-0.5, polarity=-1, below_ps=-4.0, above_ps=3.0)

    def never(*args, **kwargs):
        raise AssertionError("the ISF and noise runs come after the model has locked")

    monkeypatch.setattr(model_bench.blocks, "setup", lambda folder: setup)
    monkeypatch.setattr(model_bench, "measure_blocks", lambda setup: dict(measured))
    monkeypatch.setattr(model_bench.loop, "locate",
                        lambda *args, **kwargs: (types.SimpleNamespace(ps=np.zeros(12)), 60))
    monkeypatch.setattr(model_bench.loop, "deck_frequency", lambda ps: 1.0e9)
    monkeypatch.setattr(model_bench.loop, "balance_code", lambda *args, **kwargs: 66)
    monkeypatch.setattr(model_bench.injection, "measure", lambda *args, **kwargs: (strength, flip))
    monkeypatch.setattr(model_bench, "isf_run", never)
    monkeypatch.setattr(model_bench, "noise_run", never)
    assert model_bench.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "never locked at N = 8" in out
    assert "sampler_polarity = -1" in out and "injection_strength = 1.2" in out
    assert "\nlock_us = inf\n" in out
    for figure in ("jitter_ps", "jitter_random_ps", "track_bw_mhz"):
        assert f"\n{figure} =" not in out
    assert "cpu_s = " in out


def test_free_period_takes_a_creeping_run_but_not_a_wandering_one():
    periods = 1.0 * NS * (1 + 0.002 * np.linspace(0, 1, 20))
    falls = np.concatenate(([0.0], np.cumsum(periods)))
    assert model_bench.free_period(falls, "test") == pytest.approx(np.mean(periods[-5:]), rel=1e-9)
    wandering = 1.0 * NS * (1 + 0.2 * np.linspace(0, 1, 20))
    with pytest.raises(ValueError):
        model_bench.free_period(np.concatenate(([0.0], np.cumsum(wandering))), "test")


def test_model_runs_fail_without_the_model(monkeypatch):
    monkeypatch.setitem(sys.modules, "grove_edge.model", None)
    monkeypatch.delattr(grove_edge, "model", raising=False)
    with pytest.raises(ImportError):
        model_bench.lock_times(model_bench.model_params(MEASURED), None)


def free_run_record(path, frequency, run, stop_after=None, level=0.0, step=20e-12, vdd=1.8):
    """wrdata file of P1 released at RELEASE, optionally stopping at a level after stop_after s."""
    release = model_bench.blocks.RELEASE
    t = np.arange(0, release + run + step / 2, step)
    p1 = vdd / 2 * (1 + np.cos(2 * np.pi * frequency * (t - release)))
    p1[t < release] = vdd
    if stop_after is not None:
        p1[t > release + stop_after] = level
    np.savetxt(path, np.column_stack([t, p1]), header="time v(p1)", comments="")
    return path


def test_free_run_falls_of_a_running_ring(tmp_path):
    path = free_run_record(tmp_path / "run.txt", 0.5e9, 32 * NS)
    falls = model_bench.free_run_falls(path, 1.8, model_bench.blocks.RELEASE + 32 * NS, "test")
    assert falls.size == 16
    assert 1 / model_bench.free_period(falls, "test") == pytest.approx(0.5e9, rel=1e-4)


@pytest.mark.parametrize("stop_after, level", [(5 * NS, 0.0), (5 * NS, 1.8), (0.0, 1.8)])
def test_free_run_falls_of_a_stopped_ring(tmp_path, stop_after, level):
    path = free_run_record(tmp_path / "stopped.txt", 0.5e9, 32 * NS, stop_after, level)
    assert model_bench.free_run_falls(path, 1.8, model_bench.blocks.RELEASE + 32 * NS, "test") is None


def test_free_run_falls_fail_for_a_slow_ring_or_a_bad_record(tmp_path):
    end = model_bench.blocks.RELEASE + 14 * NS
    slow = free_run_record(tmp_path / "slow.txt", 0.4e9, 14 * NS)
    with pytest.raises(RuntimeError, match="still runs"):
        model_bench.free_run_falls(slow, 1.8, end, "test")
    short = free_run_record(tmp_path / "short.txt", 1.0e9, 10 * NS)
    with pytest.raises(RuntimeError, match="before the run's end"):
        model_bench.free_run_falls(short, 1.8, end, "test")
    with pytest.raises(ValueError):
        model_bench.free_run_falls(CASES / "model_free_run_garbled.txt", 1.8, end, "test")


def test_frequency_run_tells_a_stopped_ring_from_a_failed_run(monkeypatch, tmp_path, capsys):
    setup = types.SimpleNamespace(folder=tmp_path, vdd=1.8, corner="tt")
    records = {"run0.txt": dict(frequency=1.0e9), "run1.txt": dict(frequency=0.8e9, stop_after=4 * NS)}

    def fake_run(setup, name, text, may_fail=()):
        for file, shape in records.items():
            free_run_record(tmp_path / file, run=14 * NS, **shape)

    monkeypatch.setattr(model_bench, "core_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    points = [{"band": 18, "fine": 64, "run": 14 * NS}, {"band": 0, "fine": 64, "run": 14 * NS}]
    hz = model_bench.frequency_run(setup, "run", points)
    assert hz[0] == pytest.approx(1.0e9, rel=1e-4) and hz[1] == 0.0
    assert "ring stopped at band 0" in capsys.readouterr().out
    records["run1.txt"] = dict(frequency=0.4e9)
    with pytest.raises(RuntimeError, match="still runs"):
        model_bench.frequency_run(setup, "run", points)
