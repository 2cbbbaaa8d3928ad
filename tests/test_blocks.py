"""Band search and fine interpolation from ring core runs."""
import numpy as np
import pytest

from grove_edge import blocks


def ring_model(band, fine):
    """A ring whose period is linear in the fine code, 3 % a band, 0.1 % a fine LSB."""
    period = 1 / (0.8e9 * 1.03 ** band)
    return 1 / (period * (1 + 0.001 * fine))


def stub(monkeypatch, short, settled=None):
    """Core runs from models: short(band, fine) at mid code, settled(band, fine) for the fine run."""
    settled = settled or short
    runs = []

    def free(setup, band, fine, settle):
        runs.append((band, fine, settle))
        return short(band, fine)

    def fine_run(setup, band, codes, frequency):
        runs.append((band, tuple(codes)))
        return [settled(band, code) for code in codes]

    monkeypatch.setattr(blocks, "free_frequency", free)
    monkeypatch.setattr(blocks, "settled_frequencies", fine_run)
    return runs


@pytest.fixture
def stub_ring(monkeypatch):
    return stub(monkeypatch, ring_model)


def test_codes_found_for_target(stub_ring):
    band, fine, _ = blocks.find_codes(None, 1e9, lambda line: None)
    assert ring_model(band, 64) == pytest.approx(1e9, rel=0.02)
    assert abs(ring_model(band, fine) / 1e9 - 1) < 0.0006
    # a slower fine code than found would land below the target, a faster one above
    assert ring_model(band, fine + 1) < 1e9 < ring_model(band, fine - 1)


def test_band_outside_fine_range_fails(monkeypatch):
    stub(monkeypatch, lambda band, fine: 0.5e9 * (1 + 0.001 * band) * (1 - 0.001 * fine))
    with pytest.raises(RuntimeError, match="fine range"):
        blocks.find_codes(None, 1e9, lambda line: None)


def test_bits_most_significant_first():
    assert blocks.bits(6, 3) == [1, 1, 0]
    assert blocks.bits(1, 7) == [0, 0, 0, 0, 0, 0, 1]


def test_bits_out_of_range_fail():
    with pytest.raises(ValueError):
        blocks.bits(128, 7)


def test_band_walk_with_few_runs(monkeypatch):
    runs = stub(monkeypatch, lambda band, fine: 0.0 if band < 4 else ring_model(band, fine))
    band, fine, measured = blocks.find_codes(None, 1e9, lambda line: None)
    # band 9 is the highest at or below 1 GHz at mid code, band 10 is the closer one
    assert ring_model(9, 64) < 1e9 < ring_model(10, 64)
    assert 1e9 - ring_model(9, 64) > ring_model(10, 64) - 1e9
    assert band == 10
    # short runs for the band, one settled run at the band chosen for the fine code
    assert len(runs) == len(set(runs)) <= 6
    assert runs[-1] == (10, blocks.FINE_CODES)


def test_band_above_target_side(monkeypatch):
    """A target between mid code and the slow end is found from the slow end."""
    stub(monkeypatch, lambda band, fine: ring_model(band, fine) * 1.01)
    band, fine, _ = blocks.find_codes(None, 1e9, lambda line: None)
    assert abs(ring_model(band, fine) * 1.01 / 1e9 - 1) < 0.0006


def test_fine_code_from_settled_runs(monkeypatch):
    """Settled runs are 2 % slower than short ones; the fine code must follow the settled ring."""
    stub(monkeypatch, ring_model, lambda band, fine: ring_model(band, fine) * 0.98)
    band, fine, measured = blocks.find_codes(None, 1e9, lambda line: None)
    assert abs(ring_model(band, fine) * 0.98 / 1e9 - 1) < 0.0006
    assert measured[band, 64] == pytest.approx(ring_model(band, 64) * 0.98)
    assert measured[band, 0] == pytest.approx(ring_model(band, 0) * 0.98)


def power_law_bands(exponent, scale=1.0):
    """Frequency at mid code as a power of the DAC's current, as the ring's bands go."""
    return lambda band: scale * 0.6e9 * ((band + blocks.DAC_OFFSET) / blocks.DAC_OFFSET) ** exponent


@pytest.mark.parametrize("exponent, scale", [(0.55, 1.0), (0.36, 1.0), (0.6, 0.7), (0.5, 1.4)])
def test_band_search_matches_a_walk(exponent, scale):
    frequency = power_law_bands(exponent, scale)
    target = 1e9
    band, measured = blocks.band_search(frequency, target)
    below = [b for b in range(64) if frequency(b) <= target]
    walked = max(below) if below else 0
    if below and walked < 63 and abs(frequency(walked + 1) - target) < abs(frequency(walked) - target):
        walked += 1
    assert band == walked
    assert len(measured) <= 5


def test_band_search_stops_within_its_tolerance():
    frequency = power_law_bands(0.55)
    runs = []
    band, measured = blocks.band_search(lambda b: (runs.append(b), frequency(b))[1], 1e9, 0.02)
    assert abs(frequency(band) / 1e9 - 1) <= 0.02
    # it stops at the first band within the tolerance
    assert runs[-1] == band and all(abs(frequency(b) / 1e9 - 1) > 0.02 for b in runs[:-1])
    assert len(runs) <= len(blocks.band_search(frequency, 1e9)[1])
    # a tolerance finer than the band step needs the bracket
    assert blocks.band_search(frequency, 1e9, 1e-6)[0] == blocks.band_search(frequency, 1e9)[0]


def test_band_search_at_the_ends():
    assert blocks.band_search(lambda band: 2e9 + 1e6 * band, 1e9)[0] == 0
    assert blocks.band_search(lambda band: 0.5e9 + 1e6 * band, 1e9)[0] == 63


def test_band_search_fails_on_a_falling_band():
    with pytest.raises(RuntimeError, match="not above"):
        blocks.band_search(lambda band: 1.5e9 - 1e7 * band, 1e9)


def test_band_search_fails_on_a_ring_that_stops_above_a_running_band():
    with pytest.raises(RuntimeError, match="not above"):
        blocks.band_search(lambda band: 0.0 if band > 16 else 0.7e9 + 1e6 * band, 1e9)


def test_fine_code_from_a_quadratic_period():
    period = lambda code: 1e-9 * (0.95 + 0.0008 * code + 2e-6 * code ** 2)
    codes = [64, 0, 127]
    fine = blocks.fine_code(codes, [1 / period(code) for code in codes], 1 / period(90))
    assert fine == 90
    # a target beyond either end of the fine range
    assert blocks.fine_code(codes, [1 / period(code) for code in codes], 1 / period(140)) is None
    assert blocks.fine_code(codes, [1 / period(code) for code in codes], 1 / period(-10)) is None


def test_fine_code_fails_on_a_stopped_ring():
    with pytest.raises(ValueError):
        blocks.fine_code([64, 0, 127], [1e9, 0.0, 0.9e9], 1e9)
    with pytest.raises(ValueError):
        blocks.fine_code([64], [1e9], 1e9)


def test_span_frequencies_of_a_known_clock():
    t = np.linspace(0, 40e-9, 40001)
    # 1.0 GHz until 20 ns, 0.8 GHz after
    phase = np.where(t < 20e-9, t * 1e9, 20 + (t - 20e-9) * 0.8e9)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    found = blocks.span_frequencies(t, v, 0.9, [(2e-9, 12e-9), (22e-9, 38e-9)])
    assert found == pytest.approx([1e9, 0.8e9], rel=1e-4)
    with pytest.raises(RuntimeError, match="falls"):
        blocks.span_frequencies(t, v, 0.9, [(2e-9, 6e-9)])


def test_fine_run_deck_spans_follow_the_codes(tmp_path):
    _, cells = blocks.netlists(tmp_path, "tt")
    setup = blocks.Setup(tmp_path, tmp_path / "header.spice", cells, tmp_path / "kit.spice", 1.8, "tt")
    deck, spans = blocks.fine_run_deck(setup, 12, [64, 0, 127], 1.25e-9)
    assert len(spans) == 3
    assert spans[0][0] == pytest.approx(blocks.RELEASE + blocks.SETTLE_LONG)
    # each later code is stepped in CODE_SETTLE before its span
    for (_, stop), (start, _) in zip(spans, spans[1:]):
        assert start - stop == pytest.approx(blocks.CODE_SETTLE)
    assert "vf6_in f6_in 0 pwl(0 1.8 " in deck
    assert "vb3_in b3_in 0 1.8" in deck and "vb2_in b2_in 0 1.8" in deck


def test_cells_take_the_drawn_ring_from_its_extraction(tmp_path, monkeypatch):
    extracted = tmp_path / "ring.spice"
    extracted.write_text(".subckt ring VDD VSS VSN VSP SEL SELB INJ EN P1 P2 P3\n.ends\n")
    monkeypatch.setattr(blocks, "DRAWN", {"ring": extracted})
    text = blocks.write_cells(tmp_path).read_text()
    assert text.count(".subckt ring ") == 1
    assert "ring_gate" not in text
    assert ".subckt bias " in text


def test_cells_fail_without_the_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DRAWN", {"ring": tmp_path / "missing.spice"})
    with pytest.raises(RuntimeError, match="make extract"):
        blocks.write_cells(tmp_path)
