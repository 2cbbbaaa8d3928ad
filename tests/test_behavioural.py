import pytest

from grove_edge import behavioural


def test_fitted_stage_gives_the_deck_its_own_ring_back():
    gain = -behavioural.KFINE / (1 + behavioural.KFINE * behavioural.MID)
    istage, kfine = behavioural.fitted_stage(behavioural.MID, 1e9, gain, behavioural.VDD)
    assert istage == pytest.approx(behavioural.ISTAGE)
    assert kfine == pytest.approx(behavioural.KFINE)


def test_fitted_stage_scales_with_frequency_and_supply():
    gain = -0.001
    base, _ = behavioural.fitted_stage(30, 1e9, gain, 1.8)
    assert behavioural.fitted_stage(30, 2e9, gain, 1.8)[0] == pytest.approx(2 * base)
    assert behavioural.fitted_stage(30, 1e9, gain, 0.9)[0] == pytest.approx(base / 2)
    # a higher code at the same frequency needs more current
    assert behavioural.fitted_stage(60, 1e9, gain, 1.8)[0] > base


def test_fitted_stage_rejects_a_rising_fine_gain():
    with pytest.raises(ValueError):
        behavioural.fitted_stage(30, 1e9, 0.001, 1.8)
    with pytest.raises(ValueError):
        behavioural.fitted_stage(30, 0.0, -0.001, 1.8)


def test_free_frequency_between_times():
    import numpy as np
    t = np.arange(0, 300e-9, 5e-12)
    p1 = 0.9 + 0.9 * np.sin(2 * np.pi * 1.01e9 * t)
    assert behavioural.free_frequency(t, p1, 1.8, 60e-9, 200e-9) == pytest.approx(1.01e9, rel=1e-4)
    slow = 0.9 + 0.9 * np.sin(2 * np.pi * 0.5e9 * t)
    assert behavioural.free_frequency(t, slow, 1.8, 60e-9, 200e-9) == pytest.approx(0.5e9, rel=1e-4)
    with pytest.raises(ValueError):
        behavioural.free_frequency(t, p1, 1.8, 60e-9, 65e-9)
    with pytest.raises(ValueError):
        behavioural.free_frequency(t, np.zeros_like(t), 1.8, 0, 300e-9)


def test_free_frequency_fails_on_a_ring_that_crept():
    import numpy as np
    t = np.arange(0, 300e-9, 5e-12)
    # 1.0 GHz at 60 ns rising to 1.03 GHz at 300 ns
    frequency = 1e9 * (1 + 0.03 * np.clip((t - 60e-9) / 240e-9, 0, 1))
    phase = 2 * np.pi * np.cumsum(frequency) * 5e-12
    crept = 0.9 + 0.9 * np.sin(phase)
    with pytest.raises(ValueError, match="crept"):
        behavioural.free_frequency(t, crept, 1.8, 60e-9, 300e-9)
    # a ring that crept only before the span is settled in it
    settling = 1e9 * (1 + 0.03 * np.clip((t - 20e-9) / 40e-9, 0, 1))
    settled = 0.9 + 0.9 * np.sin(2 * np.pi * np.cumsum(settling) * 5e-12)
    assert behavioural.free_frequency(t, settled, 1.8, 60e-9, 300e-9) == pytest.approx(1.03e9, rel=1e-5)
