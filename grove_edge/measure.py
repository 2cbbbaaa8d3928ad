"""Loop figures from transistor waveforms. Times are in seconds."""
import math
from typing import NamedTuple

import numpy as np

from grove_edge.waves import crossings


class Corrections(NamedTuple):
    time: np.ndarray  # s, the injection that ends the reference cycle
    ps: np.ndarray  # reference period less N free ring periods, positive when the ring ran fast


class Residual(NamedTuple):
    mean_ps: float
    advanced: int
    retarded: int


def _tail(t, v, span):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[-1] - t[0] < span:
        raise ValueError(f"waveform is {(t[-1] - t[0]) * 1e9:.1f} ns long, {span * 1e9:.1f} ns needed")
    keep = t >= t[-1] - span
    return t[keep], v[keep]


def windows(t, sel, vdd):
    """(open, close) times of every complete interval with SEL low."""
    opens = crossings(t, sel, vdd / 2, "fall")
    closes = crossings(t, sel, vdd / 2, "rise")
    after = np.searchsorted(closes, opens, side="right")
    return [(start, closes[index]) for start, index in zip(opens, after) if index < closes.size]


def injections(t, inj, sel, vdd):
    """Times of the INJ rises that came while a window was open (SEL low)."""
    rises = crossings(t, inj, vdd / 2, "rise")
    spans = windows(t, sel, vdd)
    if not spans:
        raise ValueError("no injection window: SEL never goes low and back")
    return np.array([edge for start, stop in spans for edge in rises[(rises >= start) & (rises <= stop)][:1]])


def edge_lists(p1_falls, injected, least):
    """P1 falls and injections as arrays, each rising, with at least least injections."""
    falls = np.asarray(p1_falls, dtype=float)
    injected = np.asarray(injected, dtype=float)
    if injected.size < least:
        raise ValueError(f"{injected.size} injections, at least {least} needed")
    if np.any(np.diff(falls) <= 0) or np.any(np.diff(injected) <= 0):
        raise ValueError("edge times must rise")
    return falls, injected


def cycle_corrections(p1_falls, injected, n, t_ref, skip=2):
    """Correction of each reference cycle between two injections, in ps.

    The correction is the reference period less n times the mean period of the ring's free P1
    falls in that cycle, all but the first skip falls after the injection, which the injected
    edge disturbs. It is positive when the ring ran fast and the next injection retarded it.
    A cycle that is not one reference period long (a window that did not open) is NaN.
    """
    falls, injected = edge_lists(p1_falls, injected, 2)

    values = []
    for start, stop in zip(injected[:-1], injected[1:]):
        period = stop - start
        if abs(period - t_ref) > t_ref / 4:
            values.append(math.nan)
            continue
        free = falls[(falls > start) & (falls < stop)][skip:]
        if free.size < 3:
            raise ValueError(f"{free.size} free P1 falls in the cycle from {start * 1e9:.3f} ns, 3 needed")
        ring = (free[-1] - free[0]) / (free.size - 1)
        values.append((period - n * ring) * 1e12)
    return Corrections(injected[1:], np.array(values))


def corrections(t, inj, p1, sel, vdd, n, t_ref):
    """Cycle corrections of a run from its INJ, P1 and SEL waveforms."""
    return cycle_corrections(crossings(t, p1, vdd / 2, "fall"), injections(t, inj, sel, vdd), n, t_ref)


def min_pulse_pct(t, clk, level, start=None, stop=None):
    """Shortest high or low time of any whole cycle between start and stop, in percent of the mean period.

    The mean period is that of the same span, so a cycle that is short as a whole counts too.
    """
    t = np.asarray(t, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    rises = crossings(t, clk, level, "rise")
    falls = crossings(t, clk, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if rises.size < 3 or falls.size < 3:
        raise ValueError(f"{rises.size} rises and {falls.size} falls between {start:g} and {stop:g} s, 3 of each needed")
    edges = np.sort(np.concatenate((rises, falls)))
    kinds = np.isin(edges, rises)
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rises and falls do not alternate")
    pulses = np.diff(edges)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(100 * np.min(pulses) / period)


def residual_ps(corrections, last=20):
    """Mean of the last corrections, and how many of them advanced (< 0) and retarded (> 0) the ring."""
    values = np.asarray(corrections, dtype=float)
    if values.size < last:
        raise ValueError(f"{values.size} corrections, {last} needed")
    recent = values[-last:]
    return Residual(float(np.mean(recent)), int(np.sum(recent < 0)), int(np.sum(recent > 0)))


def spur_dbc(t, clk, f0=1e9, fref=100e6, span=200e-9, step=1e-12):
    """Larger reference sideband of clk against its carrier, over the last span, in dBc."""
    t, clk = _tail(t, clk, span)
    grid = step * np.arange(round(span / step))
    x = np.interp(t[-1] - span + grid, t, clk)
    x = x - np.mean(x)
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(x.size) / x.size)

    def amplitude(f):
        return abs(np.sum(hann * x * np.exp(-2j * np.pi * f * grid)))

    carrier = amplitude(f0)
    sideband = max(amplitude(f0 - fref), amplitude(f0 + fref))
    return 20 * math.log10(sideband / carrier)


def mean_frequency(t, clk, span, level=None):
    """Mean frequency over the last span from rising edges (level: mid-swing unless given)."""
    t, clk = _tail(t, clk, span)
    if level is None:
        level = (np.min(clk) + np.max(clk)) / 2
    edges = crossings(t, clk, level, "rise")
    if edges.size < 2:
        raise ValueError("fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_error_ppm(frequency, n, fref=100e6):
    return (frequency / (n * fref) - 1) * 1e6


def power_mw(t, i_vdd, vdd, start, stop):
    """Mean power the supply delivers between start and stop, in mW.

    i_vdd is ngspice's branch current of the supply source, which flows from its
    + node through the source, so it is negative while the source delivers power.
    """
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"span {start:g} to {stop:g} s is not inside the waveform")
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    current = np.interp(time, t, i_vdd)

    drawn = -np.trapezoid(current, time) / (stop - start)
    if drawn < 0:
        raise ValueError("supply absorbs power on average; check the sign of i_vdd")
    return vdd * drawn * 1e3


def locked(t, lock, corrections, freq_ppm, vdd, hold=1e-6, last=20, max_ps=30, max_ppm=100):
    """1 when LOCK is high over the last hold, the last corrections are all small and the frequency is right."""
    t = np.asarray(t, dtype=float)
    lock = np.asarray(lock, dtype=float)
    values = np.asarray(corrections, dtype=float)

    held = t[-1] - t[0] >= hold and bool(np.all(lock[t >= t[-1] - hold] > vdd / 2))
    settled = values.size >= last and bool(np.all(np.abs(values[-last:]) < max_ps))
    on_frequency = abs(freq_ppm) < max_ppm
    return int(held and settled and on_frequency)


def lock_time(t, lock, vdd):
    """Time of the last rise of LOCK, NaN if it never rose."""
    rises = crossings(t, lock, vdd / 2, "rise")
    return float(rises[-1]) if rises.size else math.nan


def output_phase_ps(p1_falls, injected, grid, n, skip=2):
    """Output phase of each reference cycle against the undisturbed reference grid, in ps.

    For the cycle that starts at injection k, the mean over its free P1 falls (all but the first
    skip) of the fall's offset from the grid edge k plus its own share of the grid period. A late
    ring is positive. Cycles are those of cycle_corrections, stamped with their first injection.
    """
    falls = np.asarray(p1_falls, dtype=float)
    injected = np.asarray(injected, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if injected.size < 2 or grid.size < 2:
        raise ValueError("at least two injections and two grid edges needed")
    times, values = [], []
    for start, stop in zip(injected[:-1], injected[1:]):
        index = int(np.argmin(np.abs(grid - start)))
        if index + 1 >= grid.size:
            break
        period = grid[index + 1] - grid[index]
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size < skip + 1:
            raise ValueError(f"{inside.size} P1 falls in the cycle from {start * 1e9:.3f} ns")
        count = np.arange(inside.size)[skip:]
        times.append(start)
        values.append(float(np.mean(inside[skip:] - grid[index] - count * period / n)) * 1e12)
    return np.array(times), np.array(values)


def step_agreement_pct(transistor_phase, transistor_correction, model_phase, model_correction, step_ps):
    """Largest difference of output phase and of correction over the edges given, in percent of the step.

    Phases are taken against their own level before the step, so each side brings its arrays
    already aligned edge by edge, starting with the first edge after the step.
    """
    arrays = [np.asarray(values, dtype=float) for values in
              (transistor_phase, transistor_correction, model_phase, model_correction)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size == 0:
        raise ValueError("the four responses must have the same number of edges")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a response holds NaN")
    phase = np.max(np.abs(arrays[0] - arrays[2]))
    correction = np.max(np.abs(arrays[1] - arrays[3]))
    return float(100 * max(phase, correction) / abs(step_ps))


def settling_time_s(times, codes, start, average=20, tail=40, tolerance=1.0):
    """Time from start until the code, averaged over `average` updates, stays within `tolerance`
    LSB of its mean over the last `tail` updates."""
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if times.shape != codes.shape or not np.all(np.isfinite(codes)) or np.any(np.diff(times) <= 0):
        raise ValueError("garbled code record")
    smooth = np.convolve(codes, np.ones(average) / average, mode="valid")
    smooth_times = times[average - 1:]
    if smooth.size < tail or smooth_times[-tail] <= start:
        raise ValueError(f"fewer than {tail} averaged updates after the step")
    final = np.mean(smooth[-tail:])
    outside = np.flatnonzero((np.abs(smooth - final) > tolerance) & (smooth_times >= start))
    settled = smooth_times[outside[-1] + 1] if outside.size else smooth_times[smooth_times >= start][0]
    return float(settled - start)


def falls_per_cycle(p1_falls, injected):
    """Number of P1 falls in each reference cycle between two injections (the divider's count)."""
    falls, injected = edge_lists(p1_falls, injected, 2)
    return np.array([np.count_nonzero((falls > start) & (falls <= stop))
                     for start, stop in zip(injected[:-1], injected[1:])])


def levels_at(t, v, times, vdd):
    """Logic level (0 or 1) of v at each of times."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times outside the waveform")
    return (np.interp(times, t, np.asarray(v, dtype=float)) > vdd / 2).astype(int)
