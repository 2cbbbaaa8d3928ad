"""Band search and fine interpolation from ring core runs."""
import re
from pathlib import Path

import numpy as np
import pytest

from grove_edge import blocks


def ring_model(band, fine):
    """A ring whose period is linear in the fine code, 3 % a band, 0.1 % a fine LSB."""
    period = 1 / (0.8e9 * 1.03 ** band)
    return 1 / (period * (1 + 0.001 * fine))


# DAC supply current of every code, 8 + code units of 3.5 uA
UNIT_CURRENTS = 3.5e-6 * (blocks.DAC_OFFSET + np.arange(blocks.BANDS))


def stub(monkeypatch, short, settled=None, currents=UNIT_CURRENTS):
    """Core runs from models: short(band, fine) at mid code, settled(band, fine) for the fine run."""
    settled = settled or short
    runs = []

    def free(setup, band, fine, settle, expected=None):
        runs.append((band, fine, settle))
        return short(band, fine)

    def fine_run(setup, band, codes, frequency):
        runs.append((band, tuple(codes)))
        return [settled(band, code) for code in codes]

    monkeypatch.setattr(blocks, "free_frequency", free)
    monkeypatch.setattr(blocks, "settled_frequencies", fine_run)
    monkeypatch.setattr(blocks, "dac_currents", lambda setup: currents)
    monkeypatch.setattr(blocks, "deck_temperature", lambda header: 27.0)
    return runs


SETUP = blocks.Setup(None, None, None, None, 1.8, "tt")


@pytest.fixture
def stub_ring(monkeypatch):
    return stub(monkeypatch, ring_model)


def test_codes_found_for_target(stub_ring):
    band, fine, _ = blocks.find_codes(SETUP, 1e9, lambda line: None)
    assert ring_model(band, 64) == pytest.approx(1e9, rel=0.02)
    assert abs(ring_model(band, fine) / 1e9 - 1) < 0.0006
    # a slower fine code than found would land below the target, a faster one above
    assert ring_model(band, fine + 1) < 1e9 < ring_model(band, fine - 1)


def test_band_outside_fine_range_fails(monkeypatch):
    stub(monkeypatch, lambda band, fine: 0.5e9 * (1 + 0.001 * band) * (1 - 0.001 * fine))
    with pytest.raises(RuntimeError, match="fine range"):
        blocks.find_codes(SETUP, 1e9, lambda line: None)


def test_bits_most_significant_first():
    assert blocks.bits(6, 3) == [1, 1, 0]
    assert blocks.bits(1, 7) == [0, 0, 0, 0, 0, 0, 1]


def test_bits_out_of_range_fail():
    with pytest.raises(ValueError):
        blocks.bits(128, 7)


def test_band_walk_with_few_runs(monkeypatch):
    runs = stub(monkeypatch, lambda band, fine: 0.0 if band < 4 else ring_model(band, fine))
    band, fine, measured = blocks.find_codes(SETUP, 1e9, lambda line: None)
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
    band, fine, _ = blocks.find_codes(SETUP, 1e9, lambda line: None)
    assert abs(ring_model(band, fine) * 1.01 / 1e9 - 1) < 0.0006


def test_fine_code_from_settled_runs(monkeypatch):
    """Settled runs are 2 % slower than short ones; the fine code must follow the settled ring."""
    stub(monkeypatch, ring_model, lambda band, fine: ring_model(band, fine) * 0.98)
    band, fine, measured = blocks.find_codes(SETUP, 1e9, lambda line: None)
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
    assert spans[0][0] == pytest.approx(blocks.FINE_SETTLE)
    # each later code is stepped in CODE_SETTLE before its span
    for (_, stop), (start, _) in zip(spans, spans[1:]):
        assert start - stop == pytest.approx(blocks.CODE_SETTLE)
    for start, stop in spans:
        assert stop - start == pytest.approx(10 * 1.25e-9)
    assert float(re.search(r"^tran 5p (\S+)", deck, re.M).group(1)) == pytest.approx(spans[-1][1], rel=1e-5)
    assert "vf6_in f6_in 0 pwl(0 1.8 " in deck
    assert "vb3_in b3_in 0 1.8" in deck and "vb2_in b2_in 0 1.8" in deck


def test_fine_run_starts_running_and_free_runs_from_a_release(tmp_path):
    _, cells = blocks.netlists(tmp_path, "tt")
    setup = blocks.Setup(tmp_path, tmp_path / "header.spice", cells, tmp_path / "kit.spice", 1.8, "tt")
    deck, spans = blocks.fine_run_deck(setup, 12, [64, 0, 127], 1.25e-9)
    # EN high and the ring nodes held for the operating point
    assert re.search(r"^ven_in en_in 0 1\.8$", deck, re.M)
    assert re.search(r"^\.ic v\(p1\)=0\.9 v\(p2\)=0\.9 v\(p3\)=0\.9$", deck, re.M)
    assert blocks.CODE_SETTLE < blocks.FINE_SETTLE < blocks.SETTLE_LONG
    longer, spans_longer = blocks.fine_run_deck(setup, 12, [64, 0, 127], 1.25e-9, settle=blocks.SETTLE_LONG)
    assert spans_longer[0][0] == pytest.approx(blocks.SETTLE_LONG)
    assert spans_longer[2][1] - spans[2][1] == pytest.approx(blocks.SETTLE_LONG - blocks.FINE_SETTLE)
    # the short runs that pick the band still release a stopped ring
    free = blocks.free_run_deck(setup, 12, 64, blocks.SETTLE_SHORT, 20e-9)
    assert f"ven_in en_in 0 pwl(0 0 {blocks.RELEASE:g} 0 " in free
    assert f"td={blocks.RELEASE + blocks.SETTLE_SHORT:g}" in free
    assert ".ic " not in free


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


CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_free_run_of_a_timed_ring():
    hz = blocks.free_run_result(case("free_run_timed.log"), 1.89, "band 9")
    assert hz == pytest.approx(8 / (1.33329e-8 - 5.38217e-9))
    assert hz == pytest.approx(1.0062e9, rel=1e-4)


@pytest.mark.parametrize("name", ["free_run_stopped_high.log", "free_run_stopped_low.log"])
def test_a_ring_stopped_at_either_rail_reads_zero(name):
    assert blocks.free_run_result(case(name), 1.71, "band 0") == 0.0


def test_too_few_falls_of_a_running_ring_fail():
    with pytest.raises(blocks.SlowRing, match="fewer than 9 falls"):
        blocks.free_run_result(case("free_run_too_few_falls.log"), 1.8, "band 0")


def test_a_ring_stuck_between_the_rails_fails():
    with pytest.raises(RuntimeError, match="neither runs nor stops") as error:
        blocks.free_run_result(case("free_run_stuck_mid.log"), 1.8, "band 0")
    assert not isinstance(error.value, blocks.SlowRing)


def test_a_run_without_the_swing_of_p1_fails():
    with pytest.raises(RuntimeError, match="no swing"):
        blocks.free_run_result(case("free_run_garbled.log"), 1.8, "band 0")
    with pytest.raises(RuntimeError, match="no swing"):
        blocks.free_run_result("", 1.8, "band 0")


def fake_runs(monkeypatch, tmp_path, logs):
    """spice.run that answers each deck with the next of logs, keeping every stop time."""
    stops = []

    def run(deck, folder, timeout=None, may_fail=(), stepped_op=False):
        assert stepped_op and set(may_fail) == {"first", "last"}
        stops.append(float(re.search(r"^tran 5p (\S+)", Path(deck).read_text(), re.M).group(1)))
        return logs[len(stops) - 1]

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks, "core", lambda setup, band, fine: "* core\n")
    return blocks.Setup(tmp_path, tmp_path / "header.spice", None, None, 1.8, "tt"), stops


def test_a_slow_ring_runs_again_at_the_slowest_length(monkeypatch, tmp_path):
    setup, stops = fake_runs(monkeypatch, tmp_path, [case("free_run_too_few_falls.log"), case("free_run_timed.log")])
    hz = blocks.free_frequency(setup, 9, 64, blocks.SETTLE_SHORT, expected=1.0e9)
    assert hz == pytest.approx(1.0062e9, rel=1e-4)
    assert stops[0] == pytest.approx(blocks.RELEASE + blocks.SETTLE_SHORT + 10 * blocks.GUESS_MARGIN / 1e9)
    assert stops[1] == pytest.approx(blocks.run_length(blocks.SLOWEST_HZ, blocks.SETTLE_SHORT))


def test_a_ring_too_slow_for_the_longest_run_fails(monkeypatch, tmp_path):
    setup, stops = fake_runs(monkeypatch, tmp_path, [case("free_run_too_few_falls.log")] * 2)
    with pytest.raises(blocks.SlowRing):
        blocks.free_frequency(setup, 0, 64, blocks.SETTLE_SHORT, expected=1.0e9)
    assert len(stops) == 2


def test_a_stopped_ring_is_not_run_again(monkeypatch, tmp_path):
    setup, stops = fake_runs(monkeypatch, tmp_path, [case("free_run_stopped_high.log")])
    assert blocks.free_frequency(setup, 0, 64, blocks.SETTLE_SHORT, expected=1.0e9) == 0.0
    assert len(stops) == 1


def test_free_run_without_a_guess_lasts_for_the_slowest_ring(monkeypatch, tmp_path):
    setup, stops = fake_runs(monkeypatch, tmp_path, [case("free_run_timed.log")])
    blocks.free_frequency(setup, 9, 64)
    assert stops == [pytest.approx(blocks.RELEASE + blocks.SETTLE_LONG + 10 / blocks.SLOWEST_HZ)]


def kelvin_currents(temp):
    """Currents for which the seed law puts 1.0 GHz exactly at band 20."""
    kelvin = temp + 273.15
    return blocks.SEED_AMPS_PER_KELVIN * kelvin * (blocks.DAC_OFFSET + np.arange(blocks.BANDS)) / (blocks.DAC_OFFSET + 20)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_seed_of_a_known_law(temp):
    guesses = blocks.seed_frequencies(kelvin_currents(temp), temp)
    assert guesses[20] == pytest.approx(1e9)
    assert guesses[63] / guesses[0] == pytest.approx(((63 + 8) / 8) ** blocks.BAND_EXPONENT)
    assert blocks.seed_choice(guesses, 1e9) == (20, pytest.approx(1e9))
    # a hotter die needs more current, so the same currents seed a higher band
    hotter = blocks.seed_frequencies(kelvin_currents(temp), temp + 50)
    assert blocks.seed_choice(hotter, 1e9)[0] > 20


def test_seed_picks_the_nearest_band_in_either_order():
    guesses = np.linspace(0.5e9, 1.5e9, blocks.BANDS)
    band, hz = blocks.seed_choice(guesses, 1.0e9)
    assert abs(hz - 1e9) == np.min(np.abs(guesses - 1e9))
    band, hz = blocks.seed_choice(guesses[::-1], 1.0e9)
    assert abs(hz - 1e9) == np.min(np.abs(guesses - 1e9))


def test_seed_fails_on_garbled_currents():
    with pytest.raises(ValueError):
        blocks.seed_frequencies(np.ones(10) * 1e-4, 27)
    currents = kelvin_currents(27)
    currents[5] = -1e-6
    with pytest.raises(ValueError):
        blocks.seed_frequencies(currents, 27)
    with pytest.raises(ValueError):
        blocks.seed_frequencies(kelvin_currents(27), -300)


def test_current_line_through_a_mismatched_table():
    line = blocks.SEED_AMPS_PER_KELVIN * 300 * (blocks.DAC_OFFSET + np.arange(blocks.BANDS)) / 28
    rng = np.random.default_rng(1)
    drawn = line * (1 + 0.03 * rng.standard_normal(blocks.BANDS))
    assert np.any(np.diff(drawn) < 0)
    fitted = blocks.current_line(drawn)
    assert np.all(np.diff(fitted) > 0)
    assert np.max(np.abs(fitted / line - 1)) < 0.02
    assert blocks.current_line(line) == pytest.approx(line, rel=1e-9)


def test_current_line_fails_on_garbled_tables():
    line = 1e-6 * (8 + np.arange(blocks.BANDS))
    with pytest.raises(ValueError):
        blocks.current_line(line[:10])
    with pytest.raises(ValueError):
        blocks.current_line(line[::-1])
    garbled = line.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        blocks.current_line(garbled)


def test_seed_band_reports_its_guess(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    setup = blocks.Setup(tmp_path, header, None, None, 1.8, "tt")
    lines = []
    assert blocks.seed_band(setup, 1e9, lines.append, kelvin_currents(27)) == (20, pytest.approx(1e9))
    assert "band 20" in lines[0]


def test_deck_temperature_takes_the_last_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.71\n.TEMP -40\n")
    assert blocks.deck_temperature(header) == -40.0
    header.write_text("* none\n.param vdd=1.71\n")
    with pytest.raises(RuntimeError, match="no temperature"):
        blocks.deck_temperature(header)


def test_read_currents_of_every_code_and_a_missing_or_garbled_one():
    log = "\n".join(f"i(vdac{code}) = {-(50 + code) * 1e-6:e}" for code in range(64))
    currents = blocks.read_currents(log)
    assert currents[0] == pytest.approx(50e-6)
    assert currents[63] == pytest.approx(113e-6)
    with pytest.raises(RuntimeError):
        blocks.read_currents(log.replace("i(vdac17) =", "i(vdac17) :"))
    with pytest.raises(RuntimeError):
        blocks.read_currents(log.replace(f"i(vdac5) = {-55e-6:e}", f"i(vdac5) = {55e-6:e}"))
    with pytest.raises(RuntimeError):
        blocks.read_currents(log.replace(f"i(vdac9) = {-59e-6:e}", "i(vdac9) = nan"))


def test_search_seeded_at_the_corner_takes_few_runs(monkeypatch):
    """A ring at the seed law's 1.0 GHz band, 3 bands from the seed, is found in four short runs."""
    currents = kelvin_currents(27)
    law = blocks.seed_frequencies(currents, 27)
    short = lambda band, fine: law[band] * (law[20] / law[23]) * (1 + 0.001 * (64 - fine))
    runs = stub(monkeypatch, short, currents=currents)
    band, fine, _ = blocks.find_codes(SETUP, 1e9, lambda line: None)
    assert band == 23
    assert runs[0][0] == 20
    assert len(runs) <= 4 + 1


def test_band_guess_follows_the_nearest_run():
    guesses = np.linspace(0.5e9, 1.5e9, blocks.BANDS)
    assert blocks.band_guess(guesses, {}, 10) == guesses[10]
    assert blocks.band_guess(guesses, {30: 0.0}, 10) == guesses[10]
    assert blocks.band_guess(guesses, {8: guesses[8] * 0.9, 40: guesses[40] * 1.2}, 10) == pytest.approx(guesses[10] * 0.9)


def test_core_steps_the_band_bits(tmp_path):
    _, cells = blocks.netlists(tmp_path, "tt")
    setup = blocks.Setup(tmp_path, tmp_path / "header.spice", cells, tmp_path / "kit.spice", 1.8, "tt")
    deck = blocks.core(setup, 40, 64, band_steps=[(0.0, 40), (20e-9, 41)])
    # 40 = 101000 to 41 = 101001: only bit 0 moves
    assert "vb0_in b0_in 0 pwl(0 0 2e-08 0 2.005e-08 1.8)" in deck
    assert "vb5_in b5_in 0 pwl(0 1.8)" in deck and "vb4_in b4_in 0 pwl(0 0)" in deck
    held = blocks.core(setup, 40, 64)
    assert "vb5_in b5_in 0 1.8" in held and "vb0_in b0_in 0 0" in held
    # shunts on the ring and its next stages, none on the bias, the DAC or their nets
    assert f".option {blocks.CORE_OPTIONS}" in held and "rshunt=" not in held
    shunted = {line.split()[1] for line in held.splitlines() if line.startswith("rshunt")}
    assert {"p1", "sel", "xwindow.wrc", "xdivider.t1"} <= shunted
    assert not shunted & {"vsn", "vsp", "nbias", "pbias", "vdda", "vddd", "0"}
    assert not any(node.startswith(("xbias.", "xdac.")) for node in shunted)


def test_node_shunts_reach_every_node_but_the_bias_and_supplies():
    lines = ["xbias vdda 0 bias_en nbias pbias bias", "xchain vdda 0 nbias p1 out chain"]
    shunts = blocks.node_shunts(CASES / "shunt_cells.spice", lines)
    nodes = sorted(line.split()[1] for line in shunts.splitlines())
    assert nodes == ["out", "p1", "xchain.mid", "xchain.starve"]
    assert all(line.endswith(" 0 1e+09") for line in shunts.splitlines())


def test_node_shunts_of_a_cell_without_its_bias():
    shunts = blocks.node_shunts([CASES / "shunt_cells.spice"], ["xchain vdda 0 vsn p1 out chain"])
    nodes = sorted(line.split()[1] for line in shunts.splitlines())
    # no bias instance, so the starve net is shunted too
    assert nodes == ["out", "p1", "vsn", "xchain.mid", "xchain.starve"]


def test_subcircuits_join_continuations_and_drop_comments():
    circuits = blocks.subcircuits(CASES / "shunt_cells.spice")
    assert circuits["inv"][0] == ["a", "y", "vdd", "vss"]
    assert circuits["inv"][1][1].split()[-1] == "l=0.15"
    assert "pull-down" not in circuits["inv"][1][0]
    assert circuits["chain"][1][0] == "x1 in mid vdd vss inv wn=0.84"


def test_node_shunts_fail_on_an_unread_element(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt odd A B\nq1 A B 0 npn\n.ends\n")
    with pytest.raises(RuntimeError, match="q1"):
        blocks.node_shunts(cells, ["xodd p1 p2 odd"])


# code search shared by the benches of one signoff run

def shared_setup(tmp_path, cells="cells"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    files = []
    for name, text in (("header.spice", "header"), ("cells.spice", cells), ("kit.spice", "kit")):
        files.append(tmp_path / name)
        files[-1].write_text(text)
    return blocks.Setup(tmp_path, *files, 1.8, "tt")


def test_shared_codes_run_once_for_two_benches(tmp_path, monkeypatch):
    calls = []

    def search(setup, target, report):
        calls.append(setup.folder)
        report("searched")
        return 17, 47, {(17, 64): 0.9858e9, (17, 0): 1.0422e9}

    monkeypatch.setattr(blocks, "find_codes", search)
    setup = shared_setup(tmp_path)
    results, lines = [], []
    for bench in ("loop", "handover"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / bench / "tt"))
        results.append(blocks.shared_codes(setup, 1e9, lines.append))
    assert len(calls) == 1 and calls[0].parent == tmp_path / "spec" / "shared"
    assert results[0] == results[1] == (17, 47, {(17, 64): 0.9858e9, (17, 0): 1.0422e9})
    assert lines.count("searched") == 2


def test_shared_codes_for_netlists_that_differ_in_comments(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "find_codes", lambda setup, target, report: calls.append(setup) or (17, 47, {}))
    for bench in ("loop", "handover"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / bench / "tt"))
        blocks.shared_codes(shared_setup(tmp_path / bench, f"* The cells of bench {bench}\nxring a b ring"), 1e9, print)
    assert len(calls) == 1


def test_shared_codes_apart_for_other_netlists_and_outside_signoff(tmp_path, monkeypatch):
    calls = []

    def search(setup, target, report):
        calls.append(setup.folder)
        return 17, 47 + len(calls), {}

    monkeypatch.setattr(blocks, "find_codes", search)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "loop" / "tt"))
    first = blocks.shared_codes(shared_setup(tmp_path / "a", "cells"), 1e9, print)
    other = blocks.shared_codes(shared_setup(tmp_path / "b", "patched cells"), 1e9, print)
    assert (first[1], other[1]) == (48, 49)
    monkeypatch.delenv("SIGNOFF_DIR")
    assert blocks.shared_codes(shared_setup(tmp_path / "a"), 1e9, print)[1] == 50
    assert calls[2] == tmp_path / "a"


def test_shared_codes_run_again_after_a_failed_search(tmp_path, monkeypatch):
    outcomes = [RuntimeError("the ring does not run"), (17, 47, {})]

    def search(setup, target, report):
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(blocks, "find_codes", search)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "loop" / "tt"))
    setup = shared_setup(tmp_path)
    with pytest.raises(RuntimeError):
        blocks.shared_codes(setup, 1e9, print)
    assert blocks.shared_codes(setup, 1e9, print)[:2] == (17, 47)


def test_shared_codes_garbled_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "find_codes", lambda setup, target, report: (17, 47, {}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "loop" / "tt"))
    setup = shared_setup(tmp_path)
    blocks.shared_codes(setup, 1e9, print)
    result = next((tmp_path / "spec" / "shared").glob("codes_1ghz_tt_*/codes.json"))
    result.write_text('{"band": 17, "fine"')
    with pytest.raises(ValueError):
        blocks.shared_codes(setup, 1e9, print)
