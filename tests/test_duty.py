from pathlib import Path

import numpy as np
import pytest

from grove_edge import blocks, duty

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


def run_wave(path, clock, ring_share=None, rises=None, stop=duty.STOP, edge=40e-12, level=0.0):
    """A duty run's wrdata file: CLK_OUT (and P1) from the release on, at (Hz, high share) per cycle.

    clock is one (Hz, share) or a list, one for each cycle, whose last entry holds on. P1 has its
    own share where ring_share is given. With rises, both stay at level after that many rises.
    Only the corners of the linear edges are written.
    """
    clock = [clock] if isinstance(clock, tuple) else list(clock)
    out, ring = [(0.0, level)], [(0.0, level)]
    rise, index = blocks.RELEASE + 0.3 * NS, 0
    while True:
        hz, share = clock[min(index, len(clock) - 1)]
        if rise + 1 / hz > stop or rises is not None and index >= rises:
            break
        for corners, high in ((out, share), (ring, share if ring_share is None else ring_share)):
            fall = rise + high / hz
            corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
        rise += 1 / hz
        index += 1
    t = np.unique([at for at, _ in out + ring] + [stop])
    columns = [np.interp(t, *np.array(corners).T) for corners in (out, ring)]
    np.savetxt(path, np.column_stack([t, *columns, np.full_like(t, -1e-4)]), fmt="%.10g",
               header="time v(clk_out) v(p1) i(vbuffer)", comments="")
    return path


def test_run_holds_the_cycles_at_the_tolerance():
    # a ring 2 % slow whose first rise comes a whole period after the settling time
    assert duty.STOP - blocks.RELEASE - duty.SETTLE >= (duty.CYCLES + 1) / ((1 - duty.TOLERANCE) * duty.F_TARGET)


def test_deck_feeds_the_buffer_apart(tmp_path):
    _, cells = blocks.netlists(tmp_path, "tt")
    setup = blocks.Setup(tmp_path, tmp_path / "header.spice", cells, tmp_path / "kit.spice", 1.8, "tt")
    deck = duty.duty_deck(setup, 17, 64, "duty_b17")
    assert deck.startswith("grove-edge duty of CLK_OUT from the ring at band 17, fine 64\n")
    # band 17 is 010001
    assert "vb4_in b4_in 0 1.8" in deck and "vb0_in b0_in 0 1.8" in deck and "vb1_in b1_in 0 0" in deck
    assert "xbuffer vdd_buffer " in deck and "vbuffer vdd_buffer 0 1.8" in deck
    assert f"tran 5p {duty.STOP:g} 0 " in deck
    assert "wrdata duty_b17.txt v(clk_out) v(p1) i(vbuffer)" in deck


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
    with pytest.raises(ValueError, match="before the run.s stop at 18.00 ns"):
        duty.run_result(path, VDD, "band 17")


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


# Bench runs on written waves: each duty run is answered by a wave file for its band.

def ring(band):
    """A ring at 1.0 GHz at band 17 that goes as the 0.6 power of the DAC's current."""
    return 1e9 * ((band + blocks.DAC_OFFSET) / (17 + blocks.DAC_OFFSET)) ** 0.6


def stub_bench(monkeypatch, tmp_path, wave, seed=17, currents=None):
    """Run the bench with wave(band, path) writing each run's file; returns the bands run."""
    _, cells = blocks.netlists(tmp_path, "tt")
    setup = blocks.Setup(tmp_path, tmp_path / "header.spice", cells, tmp_path / "kit.spice", 1.8, "tt")
    if currents is None:
        currents = 1e-6 * (np.arange(blocks.BANDS) + blocks.DAC_OFFSET)
    runs = []

    def run(deck, folder, timeout=None, may_fail=(), stepped_op=False):
        assert stepped_op
        band = int(Path(deck).read_text().splitlines()[0].split(" band ")[1].split(",")[0])
        runs.append(band)
        wave(band, Path(folder) / f"{Path(deck).stem}.txt")
        return ""

    def seed_band(setup, f_target, report=print, given=None):
        assert np.all(np.diff(given) > 0)
        return seed, ring(seed)

    monkeypatch.setattr(blocks, "setup", lambda folder=None: setup)
    monkeypatch.setattr(blocks, "dac_currents", lambda setup: currents)
    monkeypatch.setattr(blocks, "seed_band", seed_band)
    monkeypatch.setattr(duty.spice, "run", run)
    return runs


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_bench_measures_the_seed_within_the_tolerance(monkeypatch, tmp_path, capsys):
    runs = stub_bench(monkeypatch, tmp_path, lambda band, path: run_wave(path, (0.995e9, 0.47), ring_share=0.42))
    duty.main()
    printed = printed_figures(capsys)
    assert runs == [17]
    assert printed["band_code"] == "17"
    assert printed["fine_code"] == str(blocks.FINE_MID)
    assert printed["runs"] == "1"
    assert float(printed["duty_pct"]) == pytest.approx(47, abs=0.05)
    assert float(printed["p1_duty_pct"]) == pytest.approx(42, abs=0.05)
    assert float(printed["freq_ghz"]) == pytest.approx(0.995, abs=1e-4)
    assert float(printed["cpu_s"]) >= 0
    for name in ("duty_min_pct", "duty_max_pct", "rise_ps", "fall_ps", "buffer_power_mw"):
        assert name in printed


@pytest.mark.parametrize("seed", [10, 26])
def test_bench_searches_from_the_seed(monkeypatch, tmp_path, capsys, seed):
    # each band has its own duty, so the one printed shows which run was measured
    runs = stub_bench(monkeypatch, tmp_path, lambda band, path: run_wave(path, (ring(band), 0.3 + 0.01 * band)),
                      seed=seed)
    duty.main()
    printed = printed_figures(capsys)
    assert runs[0] == seed and runs[-1] == 17
    assert printed["band_code"] == "17"
    assert printed["runs"] == str(len(runs))
    assert float(printed["duty_pct"]) == pytest.approx(47, abs=0.05)
    assert float(printed["freq_ghz"]) == pytest.approx(1.0, abs=1e-4)


def test_bench_searches_along_the_line_of_a_crossed_table(monkeypatch, tmp_path, capsys):
    # a DAC copy far off at band 14 would pull a search that stepped by the table itself
    currents = 1e-6 * (np.arange(blocks.BANDS) + blocks.DAC_OFFSET)
    currents[14] = 1e-6 * (40 + blocks.DAC_OFFSET)
    runs = stub_bench(monkeypatch, tmp_path, lambda band, path: run_wave(path, (ring(band), 0.3 + 0.01 * band)),
                      seed=10, currents=currents)
    duty.main()
    out = capsys.readouterr().out
    assert runs[0] == 10 and runs[-1] == 17 and 14 not in runs[1:-1]
    assert "band_code = 17" in out


def test_bench_measures_the_first_run_within_the_tolerance(monkeypatch, tmp_path, capsys):
    # band 16 is 1.8 % slow and band 17 is on the target, but the search ends at the first
    def wave(band, path):
        return run_wave(path, ({16: 0.982e9, 17: 1.0e9}.get(band, ring(band)), 0.3 + 0.01 * band))

    runs = stub_bench(monkeypatch, tmp_path, wave, seed=16)
    duty.main()
    printed = printed_figures(capsys)
    assert runs == [16]
    assert printed["band_code"] == "16"
    assert float(printed["duty_pct"]) == pytest.approx(46, abs=0.05)


def test_bench_fails_off_the_target(monkeypatch, tmp_path):
    # 4.2 % a band about the target: band 17 at 0.979 GHz, band 18 at 1.021 GHz
    runs = stub_bench(monkeypatch, tmp_path, lambda band, path: run_wave(path, (0.979e9 * 1.0429 ** (band - 17), 0.5)),
                      seed=14)
    with pytest.raises(RuntimeError, match="no band within 2 % of 1 GHz in .* duty runs: band 17 runs at 0.9790 GHz "
                                           "and band 18 at 1.0210 GHz"):
        duty.main()
    assert 17 in runs and 18 in runs


def test_bench_fails_on_a_ring_that_stops(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, lambda band, path: run_wave(path, (1e9, 0.5), rises=0))
    with pytest.raises(RuntimeError, match="no band within 2 % of 1 GHz"):
        duty.main()


def test_bench_fails_on_too_few_edges(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, lambda band, path: path.write_text((CASES / "duty_stops.txt").read_text()))
    with pytest.raises(ValueError, match="2 rises of CLK_OUT after 6.00 ns at band 17, fine 64"):
        duty.main()


def test_bench_fails_on_a_garbled_wave(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, lambda band, path: path.write_text((CASES / "duty_garbled.txt").read_text()))
    with pytest.raises(ValueError, match="duty_b17.txt"):
        duty.main()
