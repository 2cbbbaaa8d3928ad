"""Loop figures from transistor waveforms. Times are in seconds."""
import math
from typing import NamedTuple

import numpy as np

from grove_edge.waves import crossings


class Corrections(NamedTuple):
    time: np.ndarray  # s, reference edge (window close if none came)
    ps: np.ndarray  # INJ edge minus P3 edge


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


def corrections(t, inj, p3, sel, vdd, reach=1e-9):
    """Correction of each injection window in ps, INJ rising minus the nearest P3 rising.

    Positive means P3 came first, so the injection retarded an early ring.
    NaN marks a window that timed out without a reference edge, and a waiting
    window that held the ring parked (P3 high since its last rise, before reach).
    """
    t = np.asarray(t, dtype=float)
    mid = vdd / 2
    inj_rises = crossings(t, inj, mid, "rise")
    p3_rises = crossings(t, p3, mid, "rise")
    p3_falls = crossings(t, p3, mid, "fall")

    spans = windows(t, sel, vdd)
    if not spans:
        raise ValueError("no injection window: SEL never goes low and back")

    times, values = [], []
    for start, stop in spans:
        edges = inj_rises[(inj_rises >= start) & (inj_rises <= stop)]
        if edges.size == 0:
            times.append(stop)
            values.append(math.nan)
            continue
        edge = edges[0]
        times.append(edge)

        near = p3_rises[np.abs(p3_rises - edge) <= reach]
        if near.size:
            ring = near[np.argmin(np.abs(near - edge))]
            values.append((edge - ring) * 1e12)
            continue

        # A waiting window parks the ring with P3 high for up to 8 ns before INJ, so it has no correction.
        before = p3_rises[p3_rises < edge]
        if before.size and before[-1] >= start and not np.any((p3_falls > before[-1]) & (p3_falls < edge)):
            values.append(math.nan)
            continue

        raise ValueError(f"no P3 rising edge within {reach * 1e9:g} ns of the INJ edge at {edge * 1e9:.3f} ns")
    return Corrections(np.array(times), np.array(values))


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
