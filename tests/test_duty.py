import numpy as np
import pytest

from grove_edge import duty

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
    assert result.cycles == 11


def test_swapped_levels():
    t, v = square([0.4] * 12, invert=True)
    assert duty.duty_cycle(t, v, VDD / 2).mean_pct == pytest.approx(60, abs=0.05)


@pytest.mark.parametrize("highs", [[0.45] + [0.5] * 11, [0.5] * 11 + [0.45]])
def test_short_cycle_in_either_place(highs):
    t, v = square(highs + [0.5])
    result = duty.duty_cycle(t, v, VDD / 2)
    assert result.min_pct == pytest.approx(45, abs=0.05)
    assert result.max_pct == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("highs", [[0.55] + [0.5] * 11, [0.5] * 11 + [0.55]])
def test_long_cycle_in_either_place(highs):
    t, v = square(highs + [0.5])
    result = duty.duty_cycle(t, v, VDD / 2)
    assert result.max_pct == pytest.approx(55, abs=0.05)
    assert result.min_pct == pytest.approx(50, abs=0.05)


def test_start_skips_early_cycles():
    t, v = square([0.3] * 3 + [0.5] * 12)
    assert duty.duty_cycle(t, v, VDD / 2, start=2.5 * NS).min_pct == pytest.approx(50, abs=0.05)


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


def test_bench_reads_its_waves(tmp_path):
    t, v = square([0.47] * 30, step=2e-12)
    t = t + 7 * NS
    t = np.concatenate(([0.0], t))
    v = np.concatenate(([v[0]], v))
    current = np.full_like(t, -1e-4)
    path = tmp_path / "duty.txt"
    np.savetxt(path, np.column_stack([t, v, v, current]), header="time v(clk_out) v(p1) i(vbuffer)", comments="")
    figures = duty.measure(path, VDD)
    assert figures["duty_pct"] == pytest.approx(47, abs=0.05)
    assert figures["freq_ghz"] == pytest.approx(1.0, abs=1e-3)
    assert figures["buffer_power_mw"] == pytest.approx(0.18, abs=1e-3)


def test_bench_fails_on_a_missing_wave(tmp_path):
    path = tmp_path / "duty.txt"
    np.savetxt(path, np.zeros((4, 3)), header="time v(clk_out) i(vbuffer)", comments="")
    with pytest.raises(KeyError):
        duty.measure(path, VDD)


def test_run_frequency_after_the_settling_time(tmp_path):
    # 1.25 GHz before the settling time ends, 0.96 GHz after it
    early = np.arange(0, duty.blocks.RELEASE + duty.SETTLE, 0.8 * NS)
    late = early[-1] + 0.2 * NS + np.arange(14) / 0.96e9
    rises = np.concatenate((early, late))
    t = np.arange(0, rises[-1] + 1.2 * NS, 2e-12)
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + 0.4 * NS)] = VDD
    path = tmp_path / "duty_b12.txt"
    np.savetxt(path, np.column_stack([t, v]), header="time v(clk_out)", comments="")
    assert duty.run_frequency(path, VDD) == pytest.approx(0.96e9, rel=1e-3)


def test_run_frequency_of_a_stopped_ring(tmp_path):
    t = np.linspace(0, 20 * NS, 2001)
    path = tmp_path / "duty_b12.txt"
    np.savetxt(path, np.column_stack([t, np.full_like(t, VDD)]), header="time v(clk_out)", comments="")
    assert duty.run_frequency(path, VDD) == 0.0
    np.savetxt(path, np.column_stack([t, t]), header="time v(p1)", comments="")
    with pytest.raises(KeyError):
        duty.run_frequency(path, VDD)


def test_stop_holds_the_cycles_of_a_ring_at_the_tolerance():
    assert duty.STOP - duty.blocks.RELEASE - duty.SETTLE >= (duty.CYCLES + 1) / ((1 - duty.TOLERANCE) * duty.F_TARGET)
