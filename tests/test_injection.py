import numpy as np
import pytest

from grove_edge import injection

NS = 1e-9
PS = 1e-12
VDD = 1.8


def ring(offsets_ps, strength, intercept_ps=80.0, period=1.0 * NS, drift=0.2 * PS, n=injection.N, tail=7):
    """P1 falls and INJ rises of a ring that an injection moves by strength * offset + intercept.

    The first injection is the hand-over. The period grows by drift every fall, as while the
    starve nodes settle. The first two falls after an injection are pulled towards it.
    """
    falls, injected = [], [5 * NS]
    own = 5 * NS + 60 * PS
    count = 0
    for number in range(len(offsets_ps) + 1):
        start = own
        cycle = []
        for index in range(n if number < len(offsets_ps) else tail):
            cycle.append(start + sum(period + drift * (count + k) for k in range(index)))
        cycle[0] -= 10 * PS
        cycle[1] -= 3 * PS
        falls += cycle
        own_next = start + sum(period + drift * (count + k) for k in range(n))
        count += n
        if number < len(offsets_ps):
            offset = offsets_ps[number] * PS
            injected.append(own_next + offset)
            own = own_next + strength * offset + intercept_ps * PS
    return np.array(falls), np.array(injected)


def test_cycles_give_back_offsets_and_moves():
    offsets = [40.0, -40.0, 20.0, -20.0, 5.0]
    falls, injected = ring(offsets, 0.9)
    cycles = injection.injection_cycles(falls, injected)
    assert cycles.offset_ps == pytest.approx(offsets, abs=0.05)
    assert cycles.moved_ps == pytest.approx([0.9 * x + 80 for x in offsets], abs=0.1)
    assert cycles.period[0] == pytest.approx(1 * NS, rel=0.01)


@pytest.mark.parametrize("strength", [0.45, 0.97])
def test_strength_is_the_slope_not_a_factor_two_off(strength):
    offsets = [48.0, -48.0, 24.0, -24.0, 8.0, -8.0]
    falls, injected = ring(offsets, strength)
    cycles = injection.injection_cycles(falls, injected)
    fit = injection.strength_fit(cycles.offset_ps, cycles.moved_ps)
    assert fit.strength == pytest.approx(strength, abs=0.01)
    assert fit.intercept_ps == pytest.approx(80, abs=0.5)
    errors = injection.errors_ps(cycles.offset_ps, fit)
    assert errors == pytest.approx(np.array(offsets) + 80 / strength, abs=0.5)


def test_a_cycle_with_a_missing_fall_fails():
    falls, injected = ring([40.0, -40.0, 20.0], 0.9)
    with pytest.raises(ValueError, match="P1 falls between injections"):
        injection.injection_cycles(np.delete(falls, 14), injected)
    with pytest.raises(ValueError, match="injections"):
        injection.injection_cycles(falls, injected[:2])


def test_strength_needs_spread_and_clean_numbers():
    with pytest.raises(ValueError, match="span"):
        injection.strength_fit([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="garbled"):
        injection.strength_fit([1.0, np.nan, 30.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="outside"):
        injection.strength_fit([-30.0, 0.0, 30.0], [-75.0, 0.0, 75.0])


def test_flip_of_a_sampler_early_when_fast():
    errors = [48, -48, 24, -24, 8, -8, 2.0, 5.0]
    early = [1, 0, 1, 0, 1, 0, 0, 1]
    flip = injection.find_flip(errors, early)
    assert flip.polarity == 1
    assert (flip.below_ps, flip.above_ps) == (2.0, 5.0)
    assert flip.offset_ps == pytest.approx(3.5)


def test_flip_of_a_swapped_sampler_has_the_other_sign():
    errors = [48, -48, 24, -24, 8, -8, -12.0, -10.0]
    early = [0, 1, 0, 1, 0, 0, 1, 0]
    flip = injection.find_flip(errors, early)
    assert flip.polarity == -1
    assert flip.offset_ps == pytest.approx(-11.0)


def test_flip_fails_without_a_clean_sign():
    with pytest.raises(ValueError, match="every error"):
        injection.find_flip([10.0, 20.0, 30.0], [1, 1, 1])
    with pytest.raises(ValueError, match="more than once"):
        injection.find_flip([-20.0, -10.0, 10.0, 20.0], [0, 1, 0, 1])
    with pytest.raises(ValueError, match="0 or 1"):
        injection.find_flip([-20.0, 20.0], [0, 2])
    with pytest.raises(ValueError, match="garbled"):
        injection.find_flip([-20.0, np.nan], [0, 1])


def test_fine_targets_fill_the_bracket():
    inside = injection.fine_targets(injection.Flip(0.0, 1, -8.0, 8.0), points=3)
    assert inside == pytest.approx([-4.0, 0.0, 4.0])


def test_fine_targets_take_enough_points_to_end_the_search():
    inside = injection.fine_targets(injection.Flip(0.0, 1, -35.0, 35.0), points=5, resolution=10.0)
    assert len(inside) == 6
    assert np.max(np.diff([-35.0] + inside + [35.0])) <= 10.0
    wide = injection.fine_targets(injection.Flip(0.0, 1, -200.0, 200.0), points=5, resolution=10.0, most=8)
    assert len(wide) == 8


def test_aimed_edges_meet_their_errors():
    settling = injection.SETTLING
    offsets = [30.0, -10.0][:settling] + [48.0, -48.0, 24.0, -24.0, 8.0, -8.0]
    period = 1.0 * NS
    falls, injected = ring(offsets, 0.8, drift=0.0)
    cycles = injection.after_settling(injection.injection_cycles(falls, injected))
    fit = injection.strength_fit(cycles.offset_ps, cycles.moved_ps)
    # INJ rises 150 ps after its reference edge
    edges = np.concatenate(([injected[0] - 10 * NS], injected)) - 150 * PS
    targets = [3.0, -1.0, 7.0]
    aimed = injection.aimed_edges(targets, edges, cycles, fit)
    # the arming edge, the hand-over and the settling edges are the deck's own
    assert aimed[:2 + settling] == pytest.approx(edges[:2 + settling], abs=1e-15)

    own = cycles.own[0]
    met = []
    for edge in aimed[2 + settling:]:
        offset = edge + 150 * PS - own
        met.append(offset / PS + fit.intercept_ps / fit.strength)
        own += 0.8 * offset + 80 * PS + injection.N * period
    assert met == pytest.approx(targets, abs=0.05)


def test_decisions_read_early_after_each_latch_clock():
    t = np.arange(0, 40 * NS, 5 * PS)
    injected = np.array([10 * NS, 20 * NS, 30 * NS])
    ck = np.zeros_like(t)
    early = np.zeros_like(t)
    for edge, level in zip(injected, (1, 0, 1)):
        ck[(t > edge + 1 * NS) & (t < edge + 1.3 * NS)] = VDD
        early[t > edge + 1.2 * NS] = level * VDD
    assert list(injection.decisions(t, early, ck, injected, VDD)) == [1, 0, 1]
    with pytest.raises(ValueError, match="never fired"):
        injection.decisions(t, early, np.zeros_like(t), injected, VDD)
    with pytest.raises(ValueError, match="EARLY at"):
        injection.decisions(t, np.full_like(t, VDD / 2), ck, injected, VDD)


def fake_decks(monkeypatch, offset_ps, polarity, period=1.007 * NS, strength=1.2, intercept_ps=5.0):
    """A ring and sampler behind injection.run, at a period the caller does not know."""
    calls = []

    def run(setup, band, fine, edges, count, name, report, shunt=False):
        calls.append(name)
        # the hand-over lands 70 ps late, and the settling injections are left out as in the deck
        assert edges.size == 2 + injection.SETTLING + count
        injected = edges[2:] + 150 * PS
        own = edges[1] + 150 * PS + 70 * PS + injection.N * period
        owns, offsets, moved = [], [], []
        for inject in injected:
            x = inject - own
            owns.append(own)
            offsets.append(x / PS)
            moved.append(strength * x / PS + intercept_ps)
            own += moved[-1] * PS + injection.N * period
        every = injection.Cycles(edges[1] + 150 * PS, injected, np.array(owns), np.array(offsets), np.array(moved),
                                 np.full(injected.size, period))
        cycles = injection.after_settling(every)
        errors = cycles.offset_ps + intercept_ps / strength
        early = (polarity * (errors - offset_ps) > 0).astype(int)
        return cycles, early

    monkeypatch.setattr(injection, "run", run)
    return calls


def test_coarse_edges_settle_at_the_period_then_aim():
    period = 1.0 * NS
    edges = injection.coarse_edges((60.0, -20.0), period)
    assert edges[:2] == pytest.approx([injection.FIRST_EDGE, injection.HANDOVER])
    steps = (np.diff(edges[1:]) - injection.N * period) / PS
    assert steps == pytest.approx([0.0] * injection.SETTLING + [60.0, -20.0], abs=1e-6)


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset_ps", [-23.0, 4.0])
def test_measure_brackets_the_flip_of_either_sign(monkeypatch, offset_ps, polarity):
    calls = fake_decks(monkeypatch, offset_ps, polarity)
    strength, flip = injection.measure(None, 13, 109, 1.0 * NS, print)
    assert strength.strength == pytest.approx(1.2, rel=1e-6)
    assert flip.polarity == polarity
    assert flip.below_ps < offset_ps < flip.above_ps
    assert flip.above_ps - flip.below_ps <= injection.RESOLUTION_PS
    assert len(calls) <= injection.MAX_DECKS


def test_measure_fails_when_the_sampler_never_flips(monkeypatch):
    fake_decks(monkeypatch, 500.0, 1)
    with pytest.raises(ValueError, match="every error|no room"):
        injection.measure(None, 13, 109, 1.0 * NS, print)


def test_outward_targets_step_past_both_ends():
    assert injection.outward_targets([-9.0, 99.0], points=5, step=35) == pytest.approx([134, -44, 169, -79, 204])


def test_outward_targets_stay_within_the_capture():
    # at ss_hot every decision from -75 to +14 ps was the same and the early side had no room
    upward = injection.outward_targets([-75.0, 14.0], points=5, step=35, room=(-65.0, 235.0))
    assert upward == pytest.approx([49, 84, 119, 154, 189])
    downward = injection.outward_targets([-75.0, 14.0], points=3, step=35, room=(-200.0, 20.0))
    assert downward == pytest.approx([-110, -145, -180])
    assert injection.outward_targets([-9.0, 99.0], points=4, step=35, room=(-50.0, 140.0)) == pytest.approx([134, -44])
    with pytest.raises(ValueError, match="no room"):
        injection.outward_targets([-75.0, 14.0], points=5, step=35, room=(-80.0, 30.0))


def test_measure_keeps_its_outward_decks_within_the_capture(monkeypatch):
    # a sampler that never flips, and a window that takes no reference more than 60 ps ahead
    fake_decks(monkeypatch, 1000.0, 1, period=1.0 * NS)
    monkeypatch.setattr(injection, "CAPTURE_PS", (-60.0, 150.0))
    aimed = []
    original = injection.aimed_edges

    def spy(targets, edges, cycles, strength):
        aimed.append((list(targets), strength.intercept_ps / strength.strength))
        return original(targets, edges, cycles, strength)

    monkeypatch.setattr(injection, "aimed_edges", spy)
    with pytest.raises(ValueError):
        injection.measure(None, 13, 109, 1.0 * NS, print)
    assert aimed
    for targets, shift in aimed:
        assert all(-60.0 <= target - shift <= 150.0 for target in targets)
    # every point of the first outward deck goes to the late side, two of them within the capture
    assert len(aimed[0][0]) == 2 and min(aimed[0][0]) > 0


def test_flip_inside_a_narrow_mixed_span():
    errors = [-33.6, -17.0, 1.1, 2.5, 3.2, 14.3]
    flip = injection.find_flip(errors, [0, 0, 1, 0, 1, 1])
    assert flip.offset_ps == pytest.approx(1.8)
    assert flip.polarity == 1
    flip = injection.find_flip(errors, [1, 1, 0, 1, 0, 0])
    assert flip.offset_ps == pytest.approx(1.8)
    assert flip.polarity == -1
    with pytest.raises(ValueError):
        injection.find_flip([-20.0, -3.0, 3.0, 20.0], [0, 1, 0, 1])


def test_flip_leaves_out_decisions_beyond_the_sign_range():
    flip = injection.find_flip([-99.7, -80.2, -30.0, -4.4, 3.7], [1, 0, 0, 1, 1])
    assert flip.polarity == 1
    assert -30.0 < flip.offset_ps < -4.4
    with pytest.raises(ValueError):
        injection.find_flip([-120.0, 95.0, 10.0], [0, 1, 1])


def select_and_inj(windows, rises, stop=50 * NS, step=10 * PS):
    """SEL low in each (open, close) span and INJ pulses of 2 ns rising at the given times."""
    t = np.arange(0, stop, step)
    sel = np.full(t.size, VDD)
    for start, close in windows:
        sel[(t >= start) & (t < close)] = 0.0
    inj = np.zeros(t.size)
    for rise in rises:
        inj[(t >= rise) & (t < rise + 2 * NS)] = VDD
    return t, sel, inj


def test_handover_skips_a_window_parked_from_the_operating_point():
    # the latch settled open at 1.6 ns and parked the ring until INJ, then the waiting window
    t, sel, inj = select_and_inj([(1.6 * NS, 5.8 * NS), (13.3 * NS, 15.8 * NS), (25.3 * NS, 25.8 * NS),
                                  (35.3 * NS, 35.8 * NS)], [5.5 * NS, 15.5 * NS, 25.5 * NS, 35.5 * NS])
    found = injection.handover_onwards(t, inj, sel, VDD)
    assert found == pytest.approx([15.5 * NS, 25.5 * NS, 35.5 * NS], abs=20 * PS)


def test_handover_needs_a_waiting_window():
    t, sel, inj = select_and_inj([(25.3 * NS, 25.8 * NS), (35.3 * NS, 35.8 * NS)], [25.5 * NS, 35.5 * NS])
    with pytest.raises(ValueError, match="no waiting window"):
        injection.handover_onwards(t, inj, sel, VDD)


def test_measure_runs_its_first_sweep_again_later_where_it_lost_windows(monkeypatch):
    calls = fake_decks(monkeypatch, 4.0, 1)
    fake = injection.run
    swept = []

    def losing(setup, band, fine, edges, count, name, report, shunt=False):
        swept.append((name, np.diff(edges[1:]) - injection.N * 1.0 * NS))
        if name == "inject_1":
            calls.append(name)
            raise RuntimeError("3 injections in the inject_1 deck, 5 expected")
        return fake(setup, band, fine, edges, count, name, report, shunt)

    monkeypatch.setattr(injection, "run", losing)
    strength, flip = injection.measure(None, 13, 109, 1.0 * NS, print)
    assert flip.below_ps < 4.0 < flip.above_ps
    assert [name for name, _ in swept[:2]] == ["inject_1", "inject_1_again"]
    later = (swept[1][1] - swept[0][1]) / PS
    assert later == pytest.approx([0.0] * injection.SETTLING + [injection.RETRY_LATE_PS] * len(injection.COARSE_PS))


def test_measure_fails_where_the_second_sweep_loses_windows_too(monkeypatch):
    def losing(setup, band, fine, edges, count, name, report, shunt=False):
        raise RuntimeError(f"2 injections in the {name} deck, 5 expected")

    monkeypatch.setattr(injection, "run", losing)
    with pytest.raises(RuntimeError, match="inject_1_again"):
        injection.measure(None, 13, 109, 1.0 * NS, print)


def test_flip_bracket_is_the_gap_between_its_two_sides():
    assert injection.Flip(3.5, 1, 2.0, 5.0).bracket_ps == pytest.approx(3.0)
    assert injection.find_flip([48, -48, 24, -24, -12.0, -10.0], [0, 1, 0, 1, 1, 0]).bracket_ps == pytest.approx(2.0)


def test_measure_fails_where_the_flip_stays_wide(monkeypatch):
    # one deck after the coarse sweep, aimed nowhere near the flip, leaves it bracketed to 40 ps
    fake_decks(monkeypatch, 4.0, 1)
    monkeypatch.setattr(injection, "MAX_DECKS", 2)
    monkeypatch.setattr(injection, "fine_targets", lambda flip: [-45.0, -30.0, 30.0, 45.0])
    with pytest.raises(ValueError, match="bracketed only to"):
        injection.measure(None, 13, 109, 1.0 * NS, print)


def test_measure_fails_after_the_coarse_sweep_alone(monkeypatch):
    # the fake ring meets the coarse errors from about -73 to -15 ps, 20 ps or more apart
    fake_decks(monkeypatch, -30.0, 1)
    monkeypatch.setattr(injection, "MAX_DECKS", 1)
    with pytest.raises(ValueError, match="bracketed only to"):
        injection.measure(None, 13, 109, 1.0 * NS, print)
