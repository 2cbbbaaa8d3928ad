"""Loop bench: reference edges, the decks it shares, the locating run and the held run's figures."""
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from grove_edge import blocks, loop


def rises_of(pwl, vdd=1.8):
    points = pwl.split()
    times = np.array([float(t) for t in points[0::2]])
    levels = np.array([float(v) for v in points[1::2]])
    return times[1:][(levels[:-1] == 0) & (levels[1:] == vdd)] - loop.decks.REF_EDGE


def test_phase_error_phase_step_and_frequency_step():
    edges = loop.reference_edges(2.0e-6)
    rises = rises_of(loop.decks.reference_pwl(1.8, edges))
    periods = np.diff(rises)
    assert loop.STEP_EDGE < loop.FREQUENCY_STEP_EDGE < loop.PHASE_STEP_EDGE
    assert periods[: loop.STEP_EDGE - 1] == pytest.approx(10e-9, abs=1e-15)
    assert periods[loop.STEP_EDGE - 1] == pytest.approx(10e-9 + loop.PHASE_ERROR, abs=1e-15)
    fast = 10e-9 / 1.005
    assert periods[loop.PHASE_STEP_EDGE - 1] == pytest.approx(fast + loop.PHASE_STEP, abs=1e-15)
    assert periods[loop.PHASE_STEP_EDGE] == pytest.approx(fast, abs=1e-15)
    # 0.5 % faster reference from the frequency step on
    assert periods[loop.FREQUENCY_STEP_EDGE] == pytest.approx(10e-9 / 1.005, abs=1e-15)
    assert periods[-1] == pytest.approx(10e-9 / 1.005, abs=1e-15)


def test_reference_is_high_half_a_period():
    edges = loop.reference_edges(200e-9)
    points = loop.decks.reference_pwl(1.8, edges).split()
    times = np.array([float(t) for t in points[0::2]])
    levels = np.array([float(v) for v in points[1::2]])
    falls = times[1:][(levels[:-1] == 1.8) & (levels[1:] == 0)]
    assert falls[0] - edges[0] == pytest.approx(5e-9 + loop.decks.REF_EDGE, abs=1e-15)


def test_lock_spans():
    t = np.arange(0, 10, 1.0)
    lock = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 1.8])
    assert loop.lock_spans(t, lock, 1.8) == [(1.0, 3.0), (5.0, 8.0), (9.0, 9.0)]
    assert loop.lock_spans(t, 1.8 - lock, 1.8) == [(0.0, 1.0), (3.0, 5.0), (8.0, 9.0)]


def test_balance_code_follows_the_sign_of_the_correction():
    # 0.1 % a fine LSB is 10 ps a reference cycle
    assert loop.balance_code(40, [0, 0, 50, 50, 50, 50, 50, 50, 50, 50], -0.001) == 45
    assert loop.balance_code(40, [-30.0] * 8, -0.001) == 37
    assert loop.balance_code(40, [-30.0] * 8, -0.002) == 38
    assert loop.balance_code(125, [80.0] * 8, -0.001) == 127


def test_balance_code_rejects_short_or_garbled_records():
    short = loop.LOCATE_CYCLES - 1
    with pytest.raises(ValueError):
        loop.balance_code(40, [10.0] * short, -0.001)
    with pytest.raises(ValueError):
        loop.balance_code(40, [10.0] * short + [float("nan")], -0.001)
    with pytest.raises(ValueError):
        loop.balance_code(40, [10.0] * 8, 0.001)


def test_deck_frequency_from_the_last_corrections():
    # 10 ring periods of 999 ps leave +10 ps a reference cycle
    assert loop.deck_frequency([500.0] * 4 + [10.0] * 8) == pytest.approx(10 / 9.99e-9, rel=1e-9)
    assert loop.deck_frequency([-10.0] * 8) < loop.F_TARGET < loop.deck_frequency([10.0] * 8)
    short = loop.LOCATE_CYCLES - 1
    with pytest.raises(ValueError):
        loop.deck_frequency([10.0] * short)
    with pytest.raises(ValueError):
        loop.deck_frequency([10.0] * short + [float("nan")])


def test_balance_code_sits_where_the_sampler_flips():
    # a sampler that flips at +20 ps of correction holds the ring 2 LSB fast of zero correction
    assert loop.balance_code(40, [0.0] * 8, -0.001, offset_ps=20.0) == 38
    assert loop.balance_code(40, [0.0] * 8, -0.001, offset_ps=-20.0) == 42


def test_node_shunt_only_where_asked():
    setup = blocks.Setup(Path("/tmp"), Path("/tmp/h"), Path("/tmp/c"), Path("/tmp/k"), 1.8, "tt")
    edges = np.array([5e-9, 15e-9, 25e-9])
    assert "rshunt" not in loop.deck_common(setup, edges)
    assert ".option method=trap klu noopiter rshunt=1e9" in loop.deck_common(setup, edges, shunt=True).splitlines()


def corrections_of(values):
    values = np.asarray(values, dtype=float)
    return loop.measure.Corrections(np.arange(values.size) * 1e-8, values)


def test_locate_runs_again_where_the_first_run_lost_its_windows(monkeypatch):
    runs = []

    def run(setup, band, fine, name, shunt, snapshot=False, reuse=False):
        runs.append((fine, name, snapshot))
        # the first run keeps two corrections of +160 ps before REF_LOST, the second all of them
        return corrections_of([160.0, 160.0] if len(runs) == 1 else [5.0] * 12)

    monkeypatch.setattr(loop, "locate_run", run)
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    located, fine = loop.locate(None, 9, 12, -0.00087)
    # 0.087 % a fine LSB is 8.7 ps a reference cycle, so +160 ps is 18 LSB fast
    assert fine == 30
    assert runs == [(12, "locate", False), (30, "locate_again", False)]
    assert located.ps[-1] == 5.0
    # the snapshot for the held run is the kept run's
    runs.clear()
    assert loop.locate_named(None, 9, 12, -0.00087, snapshot=True)[1:] == (30, "locate_again")
    assert runs == [(12, "locate", True), (30, "locate_again", True)]


def test_locate_keeps_a_whole_first_run_and_fails_with_no_correction(monkeypatch):
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    monkeypatch.setattr(loop, "locate_run", lambda *run: corrections_of([-20.0] * 12))
    located, fine = loop.locate(None, 9, 12, -0.00087)
    assert fine == 12 and located.ps.size == 12
    assert loop.locate_named(None, 9, 12, -0.00087)[2] == "locate"
    monkeypatch.setattr(loop, "locate_run", lambda *run: corrections_of([math.nan] * 3))
    with pytest.raises(RuntimeError, match="no correction"):
        loop.locate(None, 9, 12, -0.00087)


def test_balance_code_from_fewer_corrections_where_allowed():
    assert loop.balance_code(40, [-30.0, -30.0], -0.001, least=1) == 37
    with pytest.raises(ValueError):
        loop.balance_code(40, [-30.0, -30.0], -0.001)


def test_locate_fails_where_the_deck_has_not_settled(monkeypatch):
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    creeping = [120.0, 110.0, 100.0, 96.0, 94.0, 92.0, 90.0, 88.0, 86.0, 84.0]
    monkeypatch.setattr(loop, "locate_run", lambda *run: corrections_of(creeping))
    with pytest.raises(RuntimeError, match="had not settled"):
        loop.locate(None, 9, 12, -0.00087)
    settled = [120.0, 110.0, 100.0, 96.0, 94.6, 94.3, 94.2, 94.1, 94.1, 94.1]
    monkeypatch.setattr(loop, "locate_run", lambda *run: corrections_of(settled))
    located, fine = loop.locate(None, 9, 12, -0.00087)
    assert fine == 12 and loop.deck_frequency(located.ps) == pytest.approx(10 / (10e-9 - 94.125e-12), rel=1e-9)


def test_locate_fails_where_the_second_run_loses_windows_too(monkeypatch):
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    monkeypatch.setattr(loop, "locate_run", lambda *run: corrections_of([160.0, 160.0]))
    with pytest.raises(RuntimeError, match="whole ones needed"):
        loop.locate(None, 9, 12, -0.00087)


def test_fine_gain_from_the_farthest_code_and_no_stopped_ring():
    measured = {(17, 64): 1.0e9, (17, 0): 1.06e9, (17, 127): 0.94e9, (16, 64): 0.98e9}
    # fine 0 lies one code farther from mid than fine 127
    assert loop.fine_gain_of(measured, 17) == pytest.approx(0.06 / -64)
    with pytest.raises(RuntimeError, match="no frequency at fine"):
        loop.fine_gain_of({**measured, (17, 127): 0.0}, 17)
    with pytest.raises(RuntimeError, match="no second fine code"):
        loop.fine_gain_of({(17, 64): 1.0e9}, 17)


def test_model_band_table_has_no_hole():
    setup = blocks.Setup(Path("/tmp"), Path("/tmp/h"), Path("/tmp/c"), Path("/tmp/k"), 1.8, "tt")
    flip = loop.injection.Flip(2.0, 1, 0.0, 4.0)
    measured = {(12, 64): 0.89e9, (16, 64): 0.98e9, (17, 64): 1.0e9, (17, 0): 1.06e9, (17, 127): 0.94e9}
    params = loop.model_params(setup, measured, 17, 1.2, flip)
    assert params.band_hz[14] == pytest.approx(0.935e9)
    with pytest.raises(RuntimeError, match="mid code in band"):
        loop.model_params(setup, {**measured, (16, 64): 0.0}, 17, 1.2, flip)


def test_outside_cuts_the_step_out_of_the_lock_spans():
    spans = [(0.0, 100e-9), (150e-9, 400e-9)]
    assert loop.outside(spans, 200e-9, 300e-9) == [(0.0, 100e-9), (150e-9, 200e-9), (300e-9, 400e-9)]
    # a piece shorter than five ring periods is left out
    assert loop.outside([(0.0, 203e-9)], 200e-9, 300e-9) == [(0.0, 200e-9)]


def test_reference_grid_and_its_falls():
    edges = loop.decks.reference_grid(40e-9)
    assert edges == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9], abs=1e-18)
    assert loop.decks.reference_falls([5e-9, 15e-9, 25.1e-9]) == pytest.approx([10e-9, 20.05e-9], abs=1e-18)


def test_code_steps_take_over_at_the_falling_edge_before_their_own():
    edges = [5e-9, 15e-9, 25.1e-9]
    steps = loop.decks.code_steps(edges, [57, 56, 58])
    assert [code for _, code in steps] == [57, 56, 58]
    assert [at for at, _ in steps] == pytest.approx([0.0, 10.5e-9, 20.55e-9], abs=1e-18)
    with pytest.raises(ValueError):
        loop.decks.code_steps(edges, [57, 56, 58, 59])


def test_stepped_sources_switch_only_the_bits_that_change():
    text = loop.decks.stepped_sources("F", [(0.0, 5), (1e-9, 4), (2e-9, 6)], 3, 1.8)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vF2"] == "vF2 F2 0 pwl(0 1.8)"
    assert lines["vF1"] == "vF1 F1 0 pwl(0 0 2.0000000000e-09 0 2.0500000000e-09 1.8)"
    assert lines["vF0"] == "vF0 F0 0 pwl(0 1.8 1.0000000000e-09 1.8 1.0500000000e-09 0)"
    with pytest.raises(ValueError):
        loop.decks.stepped_sources("F", [(1e-9, 5)], 3, 1.8)
    with pytest.raises(ValueError):
        loop.decks.stepped_sources("F", [(0.0, 5), (2e-9, 4), (1e-9, 6)], 3, 1.8)
    with pytest.raises(ValueError):
        loop.decks.stepped_sources("F", [(0.0, 5), (1e-9, 8)], 3, 1.8)


def test_held_codes_with_a_stepped_fine_code_hold_everything_else():
    steps = [(0.0, 57), (10.5e-9, 56)]
    lines = loop.decks.held_codes(17, 57, 1.8, fine_steps=steps).splitlines()
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names)) == 17
    assert all("pwl" in line for line in lines if line.startswith("vF"))
    assert not any("pwl" in line for line in lines if not line.startswith("vF"))
    assert "vNSEL1 NSEL1 0 1.8" in lines


def test_logic_level_refuses_an_undecided_output():
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t < 5e-9, 0.0, 1.8)
    assert loop.decks.logic_level(t, v, 2e-9, 1.8, "EARLY") == 0
    assert loop.decks.logic_level(t, v, 8e-9, 1.8, "EARLY") == 1
    with pytest.raises(ValueError, match="neither low nor high"):
        loop.decks.logic_level(t, np.full_like(t, 0.9), 8e-9, 1.8, "EARLY")
    with pytest.raises(ValueError, match="outside the run"):
        loop.decks.logic_level(t, v, 12e-9, 1.8, "EARLY")


# held run waveforms

VDD = 1.8
STEP = 1e-12


def ramps(t, times, edge=20e-12):
    return sum((np.clip((t - x) / edge + 0.5, 0, 1) for x in times), np.zeros_like(t))


def held_waves(corrections_ps=None, early_after=VDD, short=(), ref_lost_at=None):
    """Held run with one ring fall 100 ps after each injection and even periods in between.

    corrections_ps gives each cycle's correction (5 ps by default). short maps a CLK_OUT
    rise's index to a high time, in ps, that replaces its own.
    """
    step, cycles = loop.HELD_STEP_EDGE, loop.HELD_STEP_EDGE + loop.COMPARED_EDGES
    edges = loop.SNAPSHOT_LEAD + np.arange(cycles + 3) / loop.F_REF + loop.PHASE_STEP * (np.arange(cycles + 3) >= step)
    edges = edges[: cycles + 1]
    t = np.arange(0, edges[-1] + loop.HELD_TAIL, 5 * STEP)
    corrections_ps = list(corrections_ps or [5.0] * cycles)

    # started in lock, so INJ at every edge in short windows
    injected = edges
    inj = VDD * (ramps(t, injected) - ramps(t, injected + 5e-9))
    opens = injected - 0.2e-9
    sel = VDD * (1 - ramps(t, opens) + ramps(t, injected + 0.2e-9))

    falls = []
    for number, (start, stop) in enumerate(zip(injected[:-1], injected[1:])):
        period = (1 / loop.F_REF - corrections_ps[number] * STEP) / loop.N
        falls += [start + 100e-12 + k * period for k in range(loop.N)]
    falls = np.array(falls + [injected[-1] + 100e-12 + k * 1e-9 for k in range(2)])
    rises = falls[:-1] + np.diff(falls) / 2
    p1 = VDD * (1 - ramps(t, falls) + ramps(t, rises))

    # CLK_OUT high from each P1 rise to the next fall
    clock_rises = rises
    clock_falls = falls[1:].copy()
    for index, high_ps in dict(short).items():
        clock_falls[index] = clock_rises[index] + high_ps * STEP
    clk = VDD * (ramps(t, clock_rises) - ramps(t, clock_falls))

    step_time = edges[step]
    early = np.where(t > step_time + 2e-9, early_after, 0.0)
    ref_lost = np.where(t > (ref_lost_at or 1.0), VDD, 0.0)
    waves_held = {"time": t, "v(xge.p1)": p1, "v(xge.inj)": inj, "v(xge.sel)": sel, "v(clk_out)": clk,
                  "v(early)": early, "v(ref_lost)": ref_lost, "i(vdda)": np.full_like(t, -1e-3)}
    return waves_held, edges, clock_rises


def rise_before(clock_rises, time):
    return int(np.flatnonzero(clock_rises < time)[-1])


def test_held_figures_of_a_clean_held_run():
    w, edges, _ = held_waves()
    result, corrections = loop.held_figures(w, VDD, edges, loop.HELD_STEP_EDGE)
    assert result["held_count_ok"] == 1
    assert result["held_sign_ok"] == 1 and result["held_step_early"] == 1
    assert result["held_in_lock"] == 1
    assert result["residual_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["held_step_correction_ps"] == pytest.approx(105.0, abs=0.05)
    assert result["held_freq_error_ppm"] == pytest.approx(0.0, abs=1.0)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert result["min_pulse_pct"] == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("before_ps, step_ps", [(440.0, 470.0), (470.0, 440.0)])
def test_shortest_pulse_in_lock_and_at_the_step_are_apart(before_ps, step_ps):
    w, edges, clock_rises = held_waves()
    step_time = edges[loop.HELD_STEP_EDGE]
    planted = {rise_before(clock_rises, step_time - 30e-9): before_ps, rise_before(clock_rises, step_time + 3e-9): step_ps}
    w, edges, _ = held_waves(short=planted)
    result, _ = loop.held_figures(w, VDD, edges, loop.HELD_STEP_EDGE)
    assert result["min_pulse_pct"] == pytest.approx(before_ps / 10, abs=0.3)
    assert result["step_min_pulse_pct"] == pytest.approx(step_ps / 10, abs=0.3)


def test_a_pulse_before_the_cycles_in_lock_is_not_judged():
    w, edges, clock_rises = held_waves()
    # the first cycle judged in lock starts at the injection of edge HELD_STEP_EDGE - HELD_LOCKED - 1
    first = edges[loop.HELD_STEP_EDGE - loop.HELD_LOCKED - 1] - 2e-9
    w, edges, _ = held_waves(short={rise_before(clock_rises, first): 400.0})
    result, _ = loop.held_figures(w, VDD, edges, loop.HELD_STEP_EDGE)
    assert result["min_pulse_pct"] == pytest.approx(50.0, abs=0.5)


def test_held_run_out_of_lock_and_wrong_sign():
    corrections = [5.0] * (loop.HELD_STEP_EDGE + loop.COMPARED_EDGES)
    corrections[loop.HELD_STEP_EDGE - 3] = 40.0
    w, edges, _ = held_waves(corrections)
    result, _ = loop.held_figures(w, VDD, edges, loop.HELD_STEP_EDGE)
    assert result["held_in_lock"] == 0
    w, edges, _ = held_waves(early_after=0.0)
    result, _ = loop.held_figures(w, VDD, edges, loop.HELD_STEP_EDGE)
    assert result["held_sign_ok"] == 0 and result["held_step_early"] == 0


def test_held_run_with_a_failed_reading_raises():
    w, edges, _ = held_waves(early_after=VDD / 2)
    with pytest.raises(ValueError, match="EARLY"):
        loop.held_figures(w, VDD, edges, loop.HELD_STEP_EDGE)
    w, edges, _ = held_waves(ref_lost_at=100e-9)
    with pytest.raises(RuntimeError, match="REF_LOST"):
        loop.held_figures(w, VDD, edges, loop.HELD_STEP_EDGE)
    w, edges, _ = held_waves()
    with pytest.raises(RuntimeError, match="cycles from the start"):
        loop.held_figures(w, VDD, edges, loop.HELD_LOCKED - 2)


def test_whole_cycles_frequency_is_blind_to_the_corrections():
    w, edges, _ = held_waves([30.0] * (loop.HELD_STEP_EDGE + loop.COMPARED_EDGES))
    t, clk = w["time"], w["v(clk_out)"]
    # ten cycles that end before the phase step
    last = loop.HELD_STEP_EDGE - 2
    first = last - 10
    frequency = loop.whole_cycles_frequency(t, clk, VDD, edges[first] + 0.5e-9, edges[last] + 0.5e-9)
    assert frequency == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(ValueError):
        loop.whole_cycles_frequency(t, clk, VDD, edges[last], edges[first])
    with pytest.raises(ValueError):
        loop.whole_cycles_frequency(t, np.zeros_like(t), VDD, edges[first], edges[last])


def trace_of(phase_ps, correction_ps, first=0):
    """A model trace whose cycle `first` lands on edge 0, with the phases and corrections given from there."""
    count = first + len(phase_ps)
    time_s = (np.arange(count) + 1.5) * 10e-9
    lead = np.concatenate((np.zeros(first), -np.asarray(phase_ps, dtype=float)))
    phase = time_s * 1e12 - (np.arange(count) + 1.5) * 1e4 - lead
    correction = np.concatenate((np.zeros(first), np.asarray(correction_ps, dtype=float)))
    return SimpleNamespace(time_s=time_s, phase_ps=phase, correction_ps=correction)


def test_step_agreement_against_the_model_at_its_own_cycle():
    count, step = 30, loop.HELD_STEP_EDGE
    phase = np.where(np.arange(count) >= step, -100.0 * 0.8 ** (np.arange(count) - step), 0.0)
    correction = np.where(np.arange(count) >= step, 100.0 * 0.8 ** (np.arange(count) - step), 5.0)
    assert loop.step_agreement(phase, correction, trace_of(phase, correction, 200), count, step, 200) == \
        pytest.approx(0.0, abs=1e-9)
    off = correction.copy()
    off[step + 2] += 10.0
    assert loop.step_agreement(phase, correction, trace_of(phase, off, 200), count, step, 200) == \
        pytest.approx(10.0, abs=1e-9)
    # read from the wrong cycle, the model's step lands eight edges early
    shifted = trace_of(np.roll(phase, -8), np.roll(correction, -8), 200)
    assert loop.step_agreement(phase, correction, shifted, count, step, 200) > 20.0
    with pytest.raises(ValueError, match="ends before"):
        loop.step_agreement(phase, correction, trace_of(phase[:20], correction[:20], 0), count, step, 0)


def test_model_locked_needs_lock_and_the_band_held(monkeypatch):
    cycles = loop.MODEL_STEP_CYCLE + loop.COMPARED_EDGES + 4

    def fake(lock_from=100, band_from=None):
        lock = (np.arange(cycles) >= lock_from).astype(int)
        band = np.full(cycles, 17)
        if band_from is not None:
            band[band_from:] = 18
        return SimpleNamespace(lock=lock, band=band, fine=np.full(cycles, 57))

    monkeypatch.setattr(loop.model, "simulate", lambda params, scenario, folder: fake())
    trace, first = loop.model_locked(None, 17, 57, None)
    assert first == loop.MODEL_STEP_CYCLE - loop.HELD_STEP_EDGE
    monkeypatch.setattr(loop.model, "simulate", lambda params, scenario, folder: fake(lock_from=first + 3))
    with pytest.raises(RuntimeError, match="did not hold lock"):
        loop.model_locked(None, 17, 57, None)
    monkeypatch.setattr(loop.model, "simulate", lambda params, scenario, folder: fake(band_from=first + 5))
    with pytest.raises(RuntimeError, match="left band"):
        loop.model_locked(None, 17, 57, None)


def fake_settling(monkeypatch, tmp_path, frequency):
    """A settling run whose behavioural ring runs at frequency(t) in every deck."""
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    monkeypatch.setattr(loop.behavioural, "compile_top", lambda folder, parameters=None: None)
    monkeypatch.setattr(loop, "ngspice", lambda text, folder, name, may_fail=(): "")

    def read(path, names=None):
        t = np.arange(0, loop.CALIBRATION_STOP + 20e-9, 5e-12)
        p1 = 0.9 + 0.9 * np.sin(2 * np.pi * np.cumsum(frequency(t)) * 5e-12)
        return {"time": t, **{name: p1 if name == "v(p1)" else np.zeros_like(t) for name in loop.behavioural.SAVED}}

    monkeypatch.setattr(loop.waves, "read_wrdata", read)
    setup = blocks.Setup(tmp_path, tmp_path / "h", tmp_path / "c", tmp_path / "k", 1.8, "tt")
    params = loop.model.Params(f_ref=loop.F_REF, n=loop.N, band_hz=np.full(64, 1e9), fine_gain=-0.0009,
                               injection_strength=1.2, sampler_offset_ps=2.0, temp_coeff=0.0, supply_coeff=0.0)
    return setup, params


def test_settling_run_fails_where_the_fit_is_far_off(monkeypatch, tmp_path):
    setup, params = fake_settling(monkeypatch, tmp_path, lambda t: np.full_like(t, 1.03e9))
    with pytest.raises(RuntimeError, match="before calibration"):
        loop.settling_run(setup, 17, 64, 56, params, None)


def test_settling_run_fails_where_the_ring_crept(monkeypatch, tmp_path):
    # 3 % over the calibration span, which scaling the stage current to its mean would hide
    fitted = 1e9 * (1 + 0.0009 * 8)
    creep = lambda t: fitted * (1 - 0.015 + 0.03 * np.clip((t - 60e-9) / 240e-9, 0, 1))  # noqa: E731
    setup, params = fake_settling(monkeypatch, tmp_path, creep)
    with pytest.raises(ValueError, match="crept"):
        loop.settling_run(setup, 17, 64, 56, params, None)


def test_shared_locate_runs_once_for_two_benches(tmp_path, monkeypatch):
    calls = []

    def located(setup, band, fine, gain, snapshot=False, reuse=False):
        calls.append((setup.folder, reuse))
        return corrections_of([-2.0] * 12), fine + 1, "locate"

    monkeypatch.setattr(loop, "locate_named", located)
    monkeypatch.setattr(loop, "report_line", lambda line: None)
    files = [tmp_path / name for name in ("header.spice", "cells.spice", "kit.spice")]
    for path in files:
        path.write_text(path.name)
    setup = blocks.Setup(tmp_path / "own", *files, 1.8, "tt")
    runs = []
    for bench in ("loop", "refloss"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / bench / "tt"))
        runs.append(loop.shared_locate(setup, 17, 52, -0.00086))
    shared = calls[0][0]
    assert shared.parent == tmp_path / "spec" / "shared"
    assert calls == [(shared, False), (shared, True)]
    assert [run[2] for run in runs] == [shared / "locate"] * 2 and runs[1][1] == 53
    monkeypatch.delenv("SIGNOFF_DIR")
    assert loop.shared_locate(setup, 17, 52, -0.00086)[2] == tmp_path / "own" / "locate"
    assert calls[-1] == (tmp_path / "own", False)


def test_held_deck_run_reads_a_reused_run_only_for_the_same_deck(tmp_path, monkeypatch):
    texts = iter(["deck one", "deck one", "deck two"])
    runs = []

    def run(text, folder, name):
        runs.append(text)
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.txt").write_text("waves")

    monkeypatch.setattr(loop.decks, "held_deck", lambda *args, **kwargs: next(texts))
    monkeypatch.setattr(loop, "ngspice", run)
    monkeypatch.setattr(loop.waves, "read_wrdata", lambda path, names: {"time": np.array([0.0, 1e-6])})
    setup = blocks.Setup(tmp_path, None, None, None, 1.8, "tt")
    for _ in range(3):
        loop.held_deck_run(setup, 17, 52, 30, 20, "locate", reuse=True)
    assert runs == ["deck one", "deck two"]
