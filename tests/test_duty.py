import re
from pathlib import Path

import numpy as np
import pytest

from grove_edge import blocks, duty, spice

CASES = Path(__file__).parent / "cases"

VDD = 1.8
NS = 1e-9


def square(highs, period=1 * NS, edge=40e-12, step=1e-12, invert=False):
    """Cycles of the given high shares with linear edges centred on the crossings."""
    rises = period * np.arange(len(highs))
    falls = rises + period * np.asarray(highs)
    t = np.arange(-0.5 * period, period * len(highs) + 0.2 * period, step)

    def ramps(times):
        return sum((np.clip((t - x) / edge + 0.5, 0, 1) for x in times), np.zeros_like(t))

    v = VDD * (ramps(rises) - ramps(falls))
    return t, VDD - v if invert else v


@pytest.mark.parametrize("share", [0.4, 0.6])
def test_known_duty(share):
    t, v = square([share] * 12)
    result = duty.duty_cycle(t, v, VDD / 2, cycles=10)
    assert result.mean_pct == pytest.approx(100 * share, abs=0.05)
    assert result.min_pct == pytest.approx(100 * share, abs=0.05)
    assert result.max_pct == pytest.approx(100 * share, abs=0.05)
    assert result.first == pytest.approx(0, abs=1e-13)
    assert result.last == pytest.approx(10 * NS, abs=1e-13)


def test_swapped_levels():
    t, v = square([0.4] * 12, invert=True)
    assert duty.duty_cycle(t, v, VDD / 2).mean_pct == pytest.approx(60, abs=0.05)


def test_only_the_cycles_asked_for():
    t, v = square([0.5] * 10 + [0.3] * 4)
    result = duty.duty_cycle(t, v, VDD / 2, cycles=10)
    assert result.mean_pct == pytest.approx(50, abs=0.05)
    assert result.min_pct == pytest.approx(50, abs=0.05)
    assert duty.duty_cycle(t, v, VDD / 2, cycles=12).min_pct == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("highs", [[0.45] + [0.5] * 11, [0.5] * 11 + [0.45]])
def test_short_cycle_in_either_place(highs):
    t, v = square(highs + [0.5])
    result = duty.duty_cycle(t, v, VDD / 2, cycles=12)
    assert result.min_pct == pytest.approx(45, abs=0.05)
    assert result.max_pct == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("highs", [[0.55] + [0.5] * 11, [0.5] * 11 + [0.55]])
def test_long_cycle_in_either_place(highs):
    t, v = square(highs + [0.5])
    result = duty.duty_cycle(t, v, VDD / 2, cycles=12)
    assert result.max_pct == pytest.approx(55, abs=0.05)
    assert result.min_pct == pytest.approx(50, abs=0.05)


def test_start_skips_early_cycles():
    t, v = square([0.3] * 3 + [0.5] * 12)
    result = duty.duty_cycle(t, v, VDD / 2, start=2.5 * NS)
    assert result.min_pct == pytest.approx(50, abs=0.05)
    assert result.first == pytest.approx(3 * NS, abs=1e-13)


def test_too_few_cycles():
    t, v = square([0.5] * 5)
    with pytest.raises(ValueError, match="whole cycles"):
        duty.duty_cycle(t, v, VDD / 2, cycles=10)


def test_stuck_wave():
    t = np.linspace(0, 20 * NS, 2001)
    with pytest.raises(ValueError, match="whole cycles"):
        duty.duty_cycle(t, np.full_like(t, VDD), VDD / 2)


def test_glitch_shows_as_a_short_cycle():
    t, v = square([0.5] * 12)
    v[(t > 5.2 * NS) & (t < 5.25 * NS)] = 0
    result = duty.duty_cycle(t, v, VDD / 2)
    assert result.min_pct < 40
    assert result.max_pct > 60


def test_garbled_input():
    t, v = square([0.5] * 12)
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(ValueError, match="finite"):
        duty.duty_cycle(t, bad, VDD / 2)
    with pytest.raises(ValueError, match="increase"):
        duty.duty_cycle(t[::-1], v, VDD / 2)
    with pytest.raises(ValueError, match="shape"):
        duty.duty_cycle(t[:-1], v, VDD / 2)


def test_edges_known_times():
    # 40 ps from 0 to VDD is 32 ps from 10 to 90 %; falls twice as slow
    t, v = square([0.5] * 12, edge=40e-12)
    slow_t, slow_v = square([0.5] * 12, edge=80e-12)
    fast = duty.edges(t, v, 0, VDD)
    assert fast.rise_ps == pytest.approx(32, abs=1)
    assert fast.fall_ps == pytest.approx(32, abs=1)
    mixed = np.where(np.gradient(slow_v) < 0, slow_v, np.interp(slow_t, t, v))
    both = duty.edges(slow_t, mixed, 0, VDD)
    assert both.rise_ps == pytest.approx(32, abs=1)
    assert both.fall_ps == pytest.approx(64, abs=1)


def test_edges_fail_without_swing():
    t = np.linspace(0, 20 * NS, 2001)
    with pytest.raises(ValueError, match="no rise"):
        duty.edges(t, np.full_like(t, VDD / 2), 0, VDD)
    with pytest.raises(ValueError, match="not below"):
        duty.edges(t, np.full_like(t, VDD / 2), VDD, 0)


@pytest.mark.parametrize("inside, outside", [(40e-12, 80e-12), (80e-12, 40e-12)])
def test_edges_only_between_start_and_stop(inside, outside):
    # cycles 3 to 8 have their own edge speed; 32 or 64 ps from 10 to 90 %
    t, fast = square([0.5] * 12, edge=inside)
    _, slow = square([0.5] * 12, edge=outside)
    v = np.where((t > 2.75 * NS) & (t < 8.75 * NS), fast, slow)
    found = duty.edges(t, v, 0, VDD, start=3 * NS, stop=9 * NS)
    assert found.rise_ps == pytest.approx(0.8e12 * inside, abs=1)
    assert found.fall_ps == pytest.approx(0.8e12 * inside, abs=1)
    with pytest.raises(ValueError, match="no rise"):
        duty.edges(t, v, 0, VDD, start=3.2 * NS, stop=3.8 * NS)


def run_wave(path, clock, ring_share=None, rises=None, stop=duty.STOP, edge=40e-12, level=0.0,
             first=blocks.RELEASE + 0.3 * NS):
    """A run's wrdata file: CLK_OUT (and P1) at (Hz, high share) per cycle from the rise at first.

    clock is one (Hz, share) or a list, one for each cycle, whose last entry holds on. P1 has its
    own share where ring_share is given. Both stay at level before first, and after that many
    rises where rises is given. Only the corners of the linear edges are written.
    """
    clock = [clock] if isinstance(clock, tuple) else list(clock)
    out, ring = [(0.0, level)], [(0.0, level)]
    rise, index = first, 0
    while True:
        hz, share = clock[min(index, len(clock) - 1)]
        if rise + edge > stop or rises is not None and index >= rises:
            break
        for corners, high in ((out, share), (ring, share if ring_share is None else ring_share)):
            drop = rise + high / hz
            corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (drop - edge / 2, VDD), (drop + edge / 2, 0.0)]
        rise += 1 / hz
        index += 1
    t = np.unique(np.round([at for at, _ in out + ring if at <= stop] + [stop], 16))
    columns = [np.interp(t, *np.array(corners).T) for corners in (out, ring)]
    np.savetxt(path, np.column_stack([t, *columns, np.full_like(t, -1e-4)]), fmt="%.12g",
               header="time v(clk_out) v(p1) i(vbuffer)", comments="")
    return path


def probe_wave(path, hz, stop, share=0.48):
    """A probe's wave: the first rise 1.2 periods after the release, then a cycle 2 % slow, then hz."""
    return run_wave(path, [(0.98 * hz, share), (hz, share)], stop=stop, first=duty.PROBE_RELEASE + 1.2 / hz)


def test_run_holds_the_cycles_at_the_tolerance():
    # a ring 2 % slow whose first rise comes a whole period after the settling time
    assert duty.STOP - blocks.RELEASE - duty.SETTLE >= (duty.CYCLES + 1) / ((1 - duty.TOLERANCE) * duty.F_TARGET)


def setup_at(tmp_path, vdd=1.8):
    _, cells = blocks.netlists(tmp_path, "tt")
    return blocks.Setup(tmp_path, tmp_path / "header.spice", cells, tmp_path / "kit.spice", vdd, "tt")


def test_deck_feeds_the_buffer_apart(tmp_path):
    deck = duty.duty_deck(setup_at(tmp_path), 17, 64)
    assert deck.startswith("grove-edge duty of CLK_OUT from the ring, band search from band 17, fine 64\n")
    # band 17 is 010001
    assert "vb4_in b4_in 0 1.8" in deck and "vb0_in b0_in 0 1.8" in deck and "vb1_in b1_in 0 0" in deck
    assert "xbuffer vdd_buffer " in deck and "vbuffer vdd_buffer 0 1.8" in deck
    assert "ven_in en_in 0 pwl(0 0 2e-09 0 2.1e-09 1.8)" in deck
    assert ".options klu" in deck
    assert "tran" not in deck


def test_deck_needs_the_enable_it_alters(tmp_path, monkeypatch):
    real = blocks.core
    moved = "ven_in en_in 0 pwl(0 0 "
    monkeypatch.setattr(blocks, "core", lambda *args: real(*args).replace("ven_in en_in 0 pwl(", moved))
    with pytest.raises(RuntimeError, match="no enable source"):
        duty.duty_deck(setup_at(tmp_path), 17, 64)


def test_duty_commands_set_the_band_and_release():
    lines = duty.duty_commands(17, 1.8, "duty_b17").splitlines()
    assert lines[:2] == ["delete all", "destroy all"]
    assert [line for line in lines if line.startswith("alter vb")] == [
        "alter vb5_in dc=0", "alter vb4_in dc=1.8", "alter vb3_in dc=0", "alter vb2_in dc=0", "alter vb1_in dc=0",
        "alter vb0_in dc=1.8"]
    assert "alter @ven_in[pwl] = [ 0 0 2e-09 0 2.1e-09 1.8 ]" in lines
    assert lines[-2:] == [f"tran 5p {duty.STOP:g} 0 2e-11", "wrdata duty_b17.txt v(clk_out) v(p1) i(vbuffer)"]


def test_probe_commands_release_early_and_pause():
    lines = duty.probe_commands(40, 1.71, 4.6e-9, "probe_b40").splitlines()
    assert "alter vb5_in dc=1.71" in lines and "alter vb3_in dc=1.71" in lines and "alter vb4_in dc=0" in lines
    assert "alter @ven_in[pwl] = [ 0 0 1.2e-09 0 1.3e-09 1.71 ]" in lines
    assert lines[-3:] == ["stop when time > 4.6e-09", f"tran 5p {duty.PROBE_LIMIT:g} 0 2e-11",
                          "wrdata probe_b40.txt v(clk_out) v(p1) i(vbuffer)"]
    assert duty.resume_commands(5.1e-9, "probe_b40").splitlines() == [
        "delete all", "stop when time > 5.1e-09", "resume", "wrdata probe_b40.txt v(clk_out) v(p1) i(vbuffer)"]
    assert "stop" not in duty.resume_commands(None, "probe_b40")


def test_figures_of_a_known_run(tmp_path):
    path = run_wave(tmp_path / "duty_b17.txt", (1.0e9, 0.47), ring_share=0.42)
    figures = duty.measure(duty.waves.read_wrdata(path, ["clk_out", "p1", "i(vbuffer)"]), VDD)
    assert figures["duty_pct"] == pytest.approx(47, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(47, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(47, abs=0.05)
    assert figures["p1_duty_pct"] == pytest.approx(42, abs=0.05)
    assert figures["freq_ghz"] == pytest.approx(1.0, abs=1e-4)
    assert figures["rise_ps"] == pytest.approx(32, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(32, abs=0.5)
    assert figures["buffer_power_mw"] == pytest.approx(0.18, abs=1e-3)


@pytest.mark.parametrize("early, late", [((0.985e9, 0.46), (1.05e9, 0.52)), ((1.015e9, 0.52), (0.95e9, 0.46))])
def test_figures_come_from_the_timed_cycles_alone(tmp_path, early, late):
    # the cycles before SETTLE and after the CYCLES timed ones run at another rate and duty
    before = int(np.ceil((duty.SETTLE - 0.3 * NS) * late[0]))
    clock = [late] * before + [early] * duty.CYCLES + [late]
    path = run_wave(tmp_path / "duty_b17.txt", clock, stop=duty.STOP + 3 * NS)
    figures = duty.measure(duty.waves.read_wrdata(path, ["clk_out", "p1", "i(vbuffer)"]), VDD)
    assert figures["freq_ghz"] == pytest.approx(early[0] / 1e9, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(100 * early[1], abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(100 * early[1], abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(100 * early[1], abs=0.05)


@pytest.mark.parametrize("inside, outside", [(40e-12, 80e-12), (80e-12, 40e-12)])
def test_edges_come_from_the_timed_cycles_alone(inside, outside):
    # the timed cycles run from the rise at 6 ns to the one at 16 ns; only their edges change speed
    t, fast = square([0.5] * 20, edge=inside)
    _, slow = square([0.5] * 20, edge=outside)
    clock = np.where((t > 5.75 * NS) & (t < 15.75 * NS), fast, slow)
    data = {"time": t, "clk_out": clock, "p1": clock, "i(vbuffer)": np.full_like(t, -1e-4)}
    figures = duty.measure(data, VDD)
    assert figures["rise_ps"] == pytest.approx(0.8e12 * inside, abs=1)
    assert figures["fall_ps"] == pytest.approx(0.8e12 * inside, abs=1)


@pytest.mark.parametrize("hz", [0.97e9, 1.03e9])
def test_run_frequency_is_that_of_the_measured_cycles(tmp_path, hz):
    path = run_wave(tmp_path / "duty_b17.txt", (hz, 0.48))
    found, figures = duty.run_result(path, VDD, "band 17")
    assert found == pytest.approx(hz, rel=1e-4)
    assert figures["freq_ghz"] * 1e9 == found
    assert figures["duty_pct"] == pytest.approx(48, abs=0.05)


def test_slow_run_guides_the_search_without_figures(tmp_path):
    path = run_wave(tmp_path / "duty_b12.txt", (0.85e9, 0.48))
    found, figures = duty.run_result(path, VDD, "band 12")
    assert found == pytest.approx(0.85e9, rel=1e-4)
    assert figures is None


@pytest.mark.parametrize("level", [0.0, VDD])
def test_stopped_ring_reads_zero(tmp_path, level):
    path = run_wave(tmp_path / "duty_b0.txt", (1e9, 0.5), rises=0, level=level)
    assert duty.run_result(path, VDD, "band 0") == (0.0, None)


def test_run_with_too_few_edges_fails():
    # two rises after the settling time, then CLK_OUT stays low
    with pytest.raises(ValueError, match="2 rises of CLK_OUT after 6.00 ns at band 17, 3 needed"):
        duty.run_result(CASES / "duty_stops.txt", VDD, "band 17")


def test_garbled_run_fails():
    with pytest.raises(ValueError, match="duty_garbled.txt"):
        duty.run_result(CASES / "duty_garbled.txt", VDD, "band 17")


def test_run_without_a_wave_fails(tmp_path):
    path = tmp_path / "duty_b17.txt"
    np.savetxt(path, np.zeros((4, 3)), header="time v(clk_out) i(vbuffer)", comments="")
    with pytest.raises(KeyError, match="p1"):
        duty.run_result(path, VDD, "band 17")


def test_run_that_ends_early_fails(tmp_path):
    path = run_wave(tmp_path / "duty_b17.txt", (1e9, 0.5), stop=blocks.RELEASE + 0.5 * duty.SETTLE)
    with pytest.raises(ValueError, match="before the run.s stop at 17.30 ns"):
        duty.run_result(path, VDD, "band 17")


# Probe runs

@pytest.mark.parametrize("hz", [0.93e9, 1.12e9])
def test_probe_reads_the_second_cycle(tmp_path, hz):
    path = probe_wave(tmp_path / "probe_b20.txt", hz, stop=duty.PROBE_RELEASE + 3.5 / hz)
    assert duty.probe_result(path, VDD, False, "band 20") == pytest.approx(hz, rel=1e-4)


def test_probe_skips_what_comes_before_the_release(tmp_path):
    # a rise before the release would make the start-up cycle the timed one
    path = run_wave(tmp_path / "probe_b20.txt", [(1.0e9, 0.5), (0.5e9, 0.5), (1.0e9, 0.5)], stop=6 * NS,
                    first=duty.PROBE_RELEASE - 0.6 * NS)
    assert duty.probe_result(path, VDD, False, "band 20") == pytest.approx(1.0e9, rel=1e-4)


def test_short_probe_asks_for_more(tmp_path):
    path = probe_wave(tmp_path / "probe_b20.txt", 1e9, stop=duty.PROBE_RELEASE + 3.0 * NS)
    assert duty.probe_result(path, VDD, False, "band 20") is None


@pytest.mark.parametrize("level", [0.0, VDD])
def test_probe_of_a_stopped_ring_reads_zero_at_its_end(tmp_path, level):
    path = run_wave(tmp_path / "probe_b0.txt", (1e9, 0.5), rises=0, level=level, stop=duty.PROBE_LIMIT)
    assert duty.probe_result(path, VDD, False, "band 0") is None
    assert duty.probe_result(path, VDD, True, "band 0") == 0.0


def test_probe_that_swings_untimed_fails(tmp_path):
    path = probe_wave(tmp_path / "probe_b20.txt", 0.25e9, stop=duty.PROBE_LIMIT)
    with pytest.raises(ValueError, match="2 rises of CLK_OUT after the release in the probe run at band 20, 3 needed"):
        duty.probe_result(path, VDD, True, "band 20")


def test_probe_that_ends_early_fails(tmp_path):
    path = probe_wave(tmp_path / "probe_b20.txt", 0.25e9, stop=8 * NS)
    with pytest.raises(ValueError, match="before the probe.s end"):
        duty.probe_result(path, VDD, True, "band 20")


def test_garbled_probe_fails():
    with pytest.raises(ValueError, match="duty_garbled.txt"):
        duty.probe_result(CASES / "duty_garbled.txt", VDD, False, "band 17")


# Seed

def test_seed_deck_keeps_the_seed_codes(tmp_path):
    deck = blocks.dac_deck(setup_at(tmp_path), codes=duty.SEED_CODES)
    assert re.findall(r"^xdac(\d+) ", deck, re.M) == [str(code) for code in duty.SEED_CODES]
    assert re.findall(r"^vdac(\d+) ", deck, re.M) == [str(code) for code in duty.SEED_CODES]
    assert re.findall(r"^print i\(vdac(\d+)\)$", deck, re.M) == [str(code) for code in duty.SEED_CODES]
    assert re.search(r"^xbias ", deck, re.M) and "\nop\n" in deck
    # code 63 is 111111 and code 0 000000
    assert re.search(r"^xdac63 (\S+ )*code_high .* coarse_dac$", deck, re.M)
    assert "code_high" not in re.search(r"^xdac0 .*$", deck, re.M).group(0)


def seed_log(amps):
    return "".join(f"i(vdac{code}) = {-value:.6e}\n" for code, value in zip(duty.SEED_CODES, amps))


def seed_line(log):
    return blocks.current_line(blocks.read_currents(log, duty.SEED_CODES), duty.SEED_CODES)


def test_seed_line_goes_through_the_codes():
    line = seed_line(seed_log([40e-6, 61e-6, 82e-6, 103e-6]))
    assert line.shape == (blocks.BANDS,)
    assert line[0] == pytest.approx(40e-6) and line[17] == pytest.approx(57e-6) and line[63] == pytest.approx(103e-6)


@pytest.mark.parametrize("log, kind, sign", [
    (seed_log([40e-6, 61e-6, 82e-6]), RuntimeError, "no current for DAC code 63"),
    (seed_log([40e-6, 61e-6, 82e-6, 103e-6]).replace("-8.2", "x8.2"), RuntimeError, "code 42 .*x8.2"),
    (seed_log([103e-6, 82e-6, 61e-6, 40e-6]), ValueError, "do not rise"),
    (seed_log([-4e-6, 20e-6, 44e-6, 68e-6]), RuntimeError, "code 0 draws"),
])
def test_seed_line_fails_on_a_bad_log(log, kind, sign):
    with pytest.raises(kind, match=sign):
        seed_line(log)


# Band choice and search

LINE = 1e-6 * (np.arange(blocks.BANDS) + blocks.DAC_OFFSET)


def test_prediction_from_one_band_goes_with_the_slope():
    at_25 = duty.predicted(25, {17: 1e9}, LINE)
    assert at_25 == pytest.approx(np.log(1e9) + duty.SLOPE * np.log(33 / 25))
    assert duty.predicted(9, {17: 1e9}, LINE) == pytest.approx(np.log(1e9) + duty.SLOPE * np.log(17 / 25))


def test_prediction_interpolates_between_bands():
    measured = {10: 0.8e9, 20: 1.2e9}
    middle = np.log(0.8e9) + np.log(1.5) * np.log(23 / 18) / np.log(28 / 18)
    assert duty.predicted(15, measured, LINE) == pytest.approx(middle)
    assert duty.predicted(15, dict(reversed(measured.items())), LINE) == pytest.approx(middle)


# 1.5 % a band where frequency goes with SLOPE
GEOMETRIC = 1e-6 * np.exp(np.arange(blocks.BANDS) * np.log(1.015) / duty.SLOPE)


@pytest.mark.parametrize("measured, band", [({20: 1.045e9}, 17), ({17: 1.005e9}, 17), ({14: 0.97e9}, 16)])
def test_band_choice_from_one_band(measured, band):
    assert duty.band_choice(measured, set(), GEOMETRIC) == band


@pytest.mark.parametrize("measured", [{14: 0.95e9, 17: 1.03e9}, {17: 1.03e9, 14: 0.95e9}])
def test_band_choice_skips_the_bands_done(measured):
    # band 17 is nearest the target but has had its duty run
    assert duty.band_choice(measured, {17}, LINE) == 16


def test_band_choice_stays_in_the_bracket():
    # the slope guess from band 30 would land below band 12, which already runs slow
    assert duty.band_choice({12: 0.97e9, 30: 1.3e9}, {12}, LINE) == 13


def test_band_choice_ends_when_the_bracket_is_done():
    assert duty.band_choice({16: 0.97e9, 17: 1.03e9}, {16, 17}, LINE) is None


def test_band_choice_halves_where_no_band_runs():
    assert duty.band_choice({20: 0.0}, set(), LINE) == 42


def test_band_choice_fails_on_a_falling_band():
    with pytest.raises(RuntimeError, match="band 18 runs at 0.9000 GHz, not above band 16 at 0.9500 GHz"):
        duty.band_choice({16: 0.95e9, 18: 0.9e9}, set(), LINE)


def ring(band):
    """A ring at 1.0 GHz at band 17 over its duty cycles that goes as the 0.6 power of the DAC's current."""
    return 1e9 * ((band + blocks.DAC_OFFSET) / (17 + blocks.DAC_OFFSET)) ** 0.6


def searched(seed, hz=ring, figures=lambda band: {"band": band}):
    probes, runs = [], []

    def probe(band):
        probes.append(band)
        return hz(band) / duty.PROBE_FAST

    def duty_run(band):
        runs.append(band)
        return hz(band), figures(band)

    return duty.search(probe, duty_run, seed, LINE), probes, runs


@pytest.mark.parametrize("seed", [8, 17, 26])
def test_search_probes_the_seed_and_ends_at_the_target(seed):
    (band, figures, ran), probes, runs = searched(seed)
    assert probes == [seed]
    assert band == 17 and figures == {"band": 17} and runs[-1] == 17
    assert len(runs) <= 2 and set(ran) == set(runs)


def test_search_measures_the_first_duty_run_within_the_tolerance():
    # band 16 is 1.8 % slow and band 17 on the target, but band 16 is predicted nearer and ends it
    (band, _, _), _, runs = searched(20, hz=lambda band: {16: 0.982e9, 17: 1.0e9, 20: 0.9995e9}.get(band, ring(band)))
    assert band == runs[0] == 20


def test_search_fails_off_the_target():
    # 4.2 % a band about the target: band 17 at 0.979 GHz, band 18 at 1.021 GHz
    with pytest.raises(RuntimeError, match="no band within 2 % of 1 GHz in .* duty runs: band 17 runs at 0.9790 GHz "
                                           "and band 18 at 1.0210 GHz"):
        searched(14, hz=lambda band: 0.979e9 * 1.0429 ** (band - 17))


def test_search_fails_on_a_ring_that_stops():
    with pytest.raises(RuntimeError, match="no band within 2 % of 1 GHz in .* duty runs: band 63 runs at 0.0000 GHz$"):
        searched(17, hz=lambda band: 0.0)


def test_search_fails_where_the_run_within_the_tolerance_holds_too_few_cycles():
    with pytest.raises(RuntimeError, match="duty run at band 17 holds fewer than 10 cycles"):
        searched(17, figures=lambda band: None)


@pytest.mark.parametrize("measured", [{16: 0.95e9, 17: 0.985e9}, {18: 1.05e9, 17: 1.019e9}])
def test_search_end_within_the_tolerance(measured):
    duty.search_end(measured, 17, 1e9)


@pytest.mark.parametrize("measured, band", [({16: 0.95e9, 17: 0.979e9, 18: 1.021e9}, 17),
                                            ({18: 1.021e9, 17: 0.979e9, 16: 0.95e9}, 18)])
def test_search_end_fails_off_the_target(measured, band):
    with pytest.raises(RuntimeError, match="no band within 2 % of 1 GHz in 3 duty runs: band 17 runs at 0.9790 GHz "
                                           "and band 18 at 1.0210 GHz"):
        duty.search_end(measured, band, 1e9)


def test_search_end_fails_at_the_last_band():
    with pytest.raises(RuntimeError, match="band 63 runs at 0.9200 GHz$"):
        duty.search_end({62: 0.91e9, 63: 0.92e9}, 63, 1e9)


# Bench runs on written waves: each run is answered by a wave file for its band.

class FakePipe:
    """Answers the bench's ngspice commands with waves of hz(band) Hz and a duty of 30 + band %."""

    def __init__(self, hz, folder):
        self.hz, self.folder = hz, Path(folder)
        self.levels, self.runs, self.pauses = {}, [], []
        self.pause = self.end = self.probing = None

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def band(self):
        return sum(1 << bit for bit, level in self.levels.items() if level > 0)

    def command(self, text):
        for line in text.splitlines():
            words = line.split()
            if line.startswith("alter vb"):
                self.levels[int(words[1][2:-3])] = float(words[2].split("=")[1])
            elif line.startswith("alter @ven_in[pwl]"):
                self.probing = float(words[6]) < blocks.RELEASE
            elif words[0] == "delete":
                self.pause = None
            elif words[0] == "stop":
                self.pause = float(words[-1])
                self.pauses.append(self.pause)
            elif words[0] == "tran":
                self.end = float(words[2])
                self.runs.append(("probe" if self.probing else "duty", self.band()))
            elif words[0] == "wrdata":
                self.write(self.folder / words[1], min(self.end, self.pause or self.end))
        return ""

    def write(self, path, stop):
        band = self.band()
        share = (30 + band) / 100
        if self.probing:
            probe_wave(path, self.hz(band) / duty.PROBE_FAST, stop, share)
        else:
            run_wave(path, (self.hz(band), share), ring_share=0.42, stop=stop)


def stub_bench(monkeypatch, tmp_path, hz=ring, seed=17, currents=None, guess=1e9, wave=None):
    """Run the bench on FakePipe; returns it, with each run's (kind, band) in runs."""
    setup = setup_at(tmp_path)
    if currents is None:
        currents = LINE
    fake = FakePipe(hz, tmp_path)
    if wave is not None:
        fake.write = lambda path, stop: wave(fake.band(), path) if not fake.probing else probe_wave(
            path, hz(fake.band()) / duty.PROBE_FAST, stop)

    def seed_band(setup, f_target, report=print, given=None):
        assert given is currents
        return seed, guess

    monkeypatch.setattr(blocks, "setup", lambda folder=None: setup)
    monkeypatch.setattr(duty, "seed_currents", lambda setup: currents)
    monkeypatch.setattr(blocks, "seed_band", seed_band)
    monkeypatch.setattr(spice, "Pipe", lambda deck, folder, timeout: fake)
    return fake


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_bench_measures_the_seed_within_the_tolerance(monkeypatch, tmp_path, capsys):
    fake = stub_bench(monkeypatch, tmp_path, hz=lambda band: 0.995e9 * 1.03 ** (band - 17))
    duty.main()
    printed = printed_figures(capsys)
    assert fake.runs == [("probe", 17), ("duty", 17)]
    assert printed["band_code"] == "17"
    assert printed["fine_code"] == str(blocks.FINE_MID)
    assert printed["runs"] == "2"
    assert float(printed["duty_pct"]) == pytest.approx(47, abs=0.05)
    assert float(printed["p1_duty_pct"]) == pytest.approx(42, abs=0.05)
    assert float(printed["freq_ghz"]) == pytest.approx(0.995, abs=1e-4)
    assert float(printed["cpu_s"]) >= 0
    for name in ("duty_min_pct", "duty_max_pct", "rise_ps", "fall_ps", "buffer_power_mw"):
        assert name in printed


@pytest.mark.parametrize("seed", [10, 26])
def test_bench_searches_from_the_seed(monkeypatch, tmp_path, capsys, seed):
    # each band has its own duty, so the one printed shows which run was measured
    fake = stub_bench(monkeypatch, tmp_path, seed=seed)
    duty.main()
    printed = printed_figures(capsys)
    assert fake.runs[0] == ("probe", seed) and fake.runs[-1] == ("duty", 17)
    assert printed["band_code"] == "17"
    assert printed["runs"] == str(len(fake.runs))
    assert float(printed["duty_pct"]) == pytest.approx(47, abs=0.05)
    assert float(printed["freq_ghz"]) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("guess, pauses", [(1.0e9, 1), (1.3e9, 3)])
def test_bench_carries_a_slow_probe_on(monkeypatch, tmp_path, capsys, guess, pauses):
    # the ring runs at 1.0 GHz at band 17 but was guessed faster; each pause adds PROBE_STEP
    fake = stub_bench(monkeypatch, tmp_path, guess=guess)
    duty.main()
    assert len(fake.pauses) == pauses
    assert fake.pauses[0] == pytest.approx(duty.PROBE_RELEASE + duty.PROBE_PERIODS / guess)
    assert np.all(np.diff(fake.pauses) == pytest.approx(duty.PROBE_STEP))
    assert "band_code = 17" in capsys.readouterr().out


def test_bench_fails_off_the_target(monkeypatch, tmp_path):
    fake = stub_bench(monkeypatch, tmp_path, hz=lambda band: 0.979e9 * 1.0429 ** (band - 17), seed=14)
    with pytest.raises(RuntimeError, match="no band within 2 % of 1 GHz in .* duty runs: band 17 runs at 0.9790 GHz "
                                           "and band 18 at 1.0210 GHz"):
        duty.main()
    assert ("duty", 17) in fake.runs and ("duty", 18) in fake.runs


def test_bench_fails_on_a_ring_that_stops(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, hz=ring, wave=lambda band, path: run_wave(path, (1e9, 0.5), rises=0))
    with pytest.raises(RuntimeError, match="no band within 2 % of 1 GHz"):
        duty.main()


def test_bench_fails_on_too_few_edges(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, wave=lambda band, path: path.write_text((CASES / "duty_stops.txt").read_text()))
    with pytest.raises(ValueError, match="2 rises of CLK_OUT after 6.00 ns at band 17, fine 64"):
        duty.main()


def test_bench_fails_on_a_garbled_wave(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, wave=lambda band, path: path.write_text((CASES / "duty_garbled.txt").read_text()))
    with pytest.raises(ValueError, match="duty_b17.txt"):
        duty.main()
