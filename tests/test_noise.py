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


def test_injection_bandwidth_hand_worked():
    # N = 10: 100 MHz / pi * sqrt(1.5 / 0.9) = 41.09 MHz
    assert noise.injection_bandwidth(10) == pytest.approx(41.094e6, rel=1e-4)
    # N = 8: 100 MHz / pi * sqrt(1.5 / 0.875) = 41.68 MHz
    assert noise.injection_bandwidth(8) == pytest.approx(41.675e6, rel=1e-4)
    with pytest.raises(ValueError):
        noise.injection_bandwidth(1)


def test_injection_shaping_hand_worked():
    # 2 pi^2 * 9 * 19 / (3 * 1e16 * 100) * (1e5)^2 = 1.1251e-5 well below the corner
    assert noise.injection_shaping(1e5, 10) == pytest.approx(1.1251e-5, rel=1e-4)
    # at the corner, half the high-offset value (2N - 1) / N = 1.9
    f_inj = noise.injection_bandwidth(10)
    assert noise.injection_shaping(f_inj, 10) == pytest.approx(0.95, rel=1e-9)
    assert noise.injection_shaping(1e12, 10) == pytest.approx(1.9, rel=1e-6)


def test_reference_at_output():
    # -150 dBc/Hz up by 20 dB at N = 10, and half that at the injection bandwidth
    assert noise.reference_dbc(1e3, 10) == pytest.approx(1e-13, rel=1e-6)
    assert noise.reference_dbc(noise.injection_bandwidth(10), 10) == pytest.approx(0.5e-13, rel=1e-9)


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


# model figures against a stand-in of the model's interface

def stand_in_model(lock_by_n):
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

    @dataclass
    class Trace:
        correction_ps: np.ndarray = field(default_factory=lambda: np.tile([12.0, 8.0], 200))
        fine: np.ndarray = field(default_factory=lambda: np.tile([63, 64], 200))

    module.Params, module.Scenario = Params, Scenario
    module.lock_time_us = lambda params, n, folder=None: lock_by_n[n]
    module.track_bandwidth_mhz = lambda params, folder=None: 0.5
    module.simulate = lambda params, scenario, folder=None: Trace()
    module.limit_cycle_lsb = lambda trace: 0.5
    return module


MEASURED = dict(band=21, fine=60, zero_fine=66, band_hz=np.linspace(0.5e9, 1.5e9, 64), fine_gain=-8e-4,
                temp_coeff=2e-3, supply_coeff=0.7, temp=27.0, vdd=1.8, strength=1.2, offset_ps=-3.0, polarity=1)


@pytest.mark.parametrize("lock_by_n", [{8: 12.0, 9: 15.5, 10: 13.0}, {8: 15.5, 9: 12.0, 10: 13.0},
                                       {8: 12.0, 9: 13.0, 10: 15.5}])
def test_model_figures_take_the_worst_lock(monkeypatch, lock_by_n):
    stand_in = stand_in_model(lock_by_n)
    monkeypatch.setitem(sys.modules, "grove_edge.model", stand_in)
    # an earlier test may have imported the real model as an attribute of the package
    monkeypatch.setattr(grove_edge, "model", stand_in, raising=False)
    lock_us, bandwidth, limit_cycle, dither = model_bench.model_figures(MEASURED, None)
    assert lock_us == 15.5
    assert bandwidth == 0.5 and limit_cycle == 0.5
    # corrections of 12 and 8 ps: cycle means of 6 and 4 ps, 1 ps rms about their mean
    assert dither == pytest.approx(1e-12)


def test_model_figures_stop_at_a_loop_that_never_locks(monkeypatch):
    stand_in = stand_in_model({8: 12.0, 9: 13.0, 10: math.inf})
    monkeypatch.setitem(sys.modules, "grove_edge.model", stand_in)
    monkeypatch.setattr(grove_edge, "model", stand_in, raising=False)
    lock_us, bandwidth, limit_cycle, dither = model_bench.model_figures(MEASURED, None)
    assert lock_us == math.inf
    assert bandwidth is None and limit_cycle is None and dither is None


def test_model_figures_keep_the_nominal_ratio_when_another_never_locks(monkeypatch):
    stand_in = stand_in_model({8: math.inf, 9: 13.0, 10: 12.0})
    monkeypatch.setitem(sys.modules, "grove_edge.model", stand_in)
    monkeypatch.setattr(grove_edge, "model", stand_in, raising=False)
    lock_us, bandwidth, limit_cycle, dither = model_bench.model_figures(MEASURED, None)
    assert lock_us == math.inf
    assert bandwidth == 0.5 and dither == pytest.approx(1e-12)


def test_free_period_takes_a_creeping_run_but_not_a_wandering_one():
    periods = 1.0 * NS * (1 + 0.002 * np.linspace(0, 1, 20))
    falls = np.concatenate(([0.0], np.cumsum(periods)))
    assert model_bench.free_period(falls, "test") == pytest.approx(np.mean(periods[-5:]), rel=1e-9)
    wandering = 1.0 * NS * (1 + 0.2 * np.linspace(0, 1, 20))
    with pytest.raises(ValueError):
        model_bench.free_period(np.concatenate(([0.0], np.cumsum(wandering))), "test")


def test_model_figures_fail_without_the_model(monkeypatch):
    monkeypatch.setitem(sys.modules, "grove_edge.model", None)
    monkeypatch.delattr(grove_edge, "model", raising=False)
    with pytest.raises(ImportError):
        model_bench.model_figures(MEASURED, None)
