"""Band search and fine interpolation from ring core runs."""
import numpy as np
import pytest

from grove_edge import blocks


def ring_model(band, fine):
    """A ring whose period is linear in the fine code, 3 % a band, 0.1 % a fine LSB."""
    period = 1 / (0.8e9 * 1.03 ** band)
    return 1 / (period * (1 + 0.001 * fine))


@pytest.fixture
def stub_ring(monkeypatch):
    monkeypatch.setattr(blocks, "free_frequency", lambda setup, band, fine: ring_model(band, fine))


def test_codes_found_for_target(stub_ring):
    band, fine, _ = blocks.find_codes(None, 1e9, lambda line: None)
    assert ring_model(band, 64) == pytest.approx(1e9, rel=0.02)
    assert abs(ring_model(band, fine) / 1e9 - 1) < 0.0006
    # a slower fine code than found would land below the target, a faster one above
    assert ring_model(band, fine + 1) < 1e9 < ring_model(band, fine - 1)


def test_band_outside_fine_range_fails(monkeypatch):
    monkeypatch.setattr(blocks, "free_frequency", lambda setup, band, fine: 0.5e9 * (1 - 0.001 * fine))
    with pytest.raises(RuntimeError):
        blocks.find_codes(None, 1e9, lambda line: None)


def test_bits_most_significant_first():
    assert blocks.bits(6, 3) == [1, 1, 0]
    assert blocks.bits(1, 7) == [0, 0, 0, 0, 0, 0, 1]


def test_bits_out_of_range_fail():
    with pytest.raises(ValueError):
        blocks.bits(128, 7)


def test_band_walk_with_few_runs(monkeypatch):
    runs = []

    def ring(setup, band, fine):
        runs.append((band, fine))
        return 0.0 if band < 4 else ring_model(band, fine)

    monkeypatch.setattr(blocks, "free_frequency", ring)
    band, fine, measured = blocks.find_codes(None, 1e9, lambda line: None)
    # band 9 is the highest at or below 1 GHz at mid code, band 10 is the closer one
    assert ring_model(9, 64) < 1e9 < ring_model(10, 64)
    assert 1e9 - ring_model(9, 64) > ring_model(10, 64) - 1e9
    assert band == 10
    assert len(runs) == len(set(runs)) <= 9


def test_band_above_target_side(monkeypatch):
    """A target between mid code and the slow end is found from the slow end."""
    monkeypatch.setattr(blocks, "free_frequency", lambda setup, band, fine: ring_model(band, fine) * 1.01)
    band, fine, _ = blocks.find_codes(None, 1e9, lambda line: None)
    assert abs(ring_model(band, fine) * 1.01 / 1e9 - 1) < 0.0006
