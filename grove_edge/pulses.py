"""Pulse, select and frequency figures of the hand-over and loss-of-reference benches. Times in seconds."""
import math
from typing import NamedTuple

import numpy as np

from grove_edge.waves import crossings


class Pulse(NamedTuple):
    start: float
    width: float
    high: bool


def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"time has shape {t.shape}, wave {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def pulses(t, v, level, start=-math.inf, stop=math.inf):
    """Every complete high and low time of v about level that overlaps start to stop."""
    t, v = _samples(t, v)
    edges = sorted([(time, True) for time in crossings(t, v, level, "rise")]
                   + [(time, False) for time in crossings(t, v, level, "fall")])
    found = []
    for (begin, rising), (end, next_rising) in zip(edges, edges[1:]):
        if rising == next_rising:
            raise ValueError(f"two {'rising' if rising else 'falling'} crossings in a row at {begin:g} s")
        if end > start and begin < stop:
            found.append(Pulse(begin, end - begin, rising))
    return found


def shortest_pulse_pct(found, period):
    """Shortest high or low time in percent of period, and the pulse itself."""
    if period <= 0:
        raise ValueError(f"period {period:g} s is not positive")
    if not found:
        raise ValueError("no complete pulse to judge")
    pulse = min(found, key=lambda item: item.width)
    return 100 * pulse.width / period, pulse


def select_overlaps(t, sel, selb, level):
    """Time with SEL and SELB both above level at each change of SEL, in s; negative is a gap.

    At a rise of SEL, SELB must fall after it; at a fall of SEL, SELB must rise before it. Each
    SEL edge is paired with the nearest SELB edge of the other direction. Returns the SEL edge
    times, the overlaps and whether each edge is a rise (a close of the window).
    """
    t, sel = _samples(t, sel)
    _, selb = _samples(t, selb)
    sel_rises, sel_falls = crossings(t, sel, level, "rise"), crossings(t, sel, level, "fall")
    selb_rises, selb_falls = crossings(t, selb, level, "rise"), crossings(t, selb, level, "fall")
    changes = []
    for edge, partners, rising in [(edge, selb_falls, True) for edge in sel_rises] + \
                                  [(edge, selb_rises, False) for edge in sel_falls]:
        if partners.size == 0:
            raise ValueError(f"SEL changes at {edge:g} s but SELB never does")
        partner = partners[np.argmin(np.abs(partners - edge))]
        changes.append((edge, (partner - edge) if rising else (edge - partner), rising))
    changes.sort()
    return (np.array([change[0] for change in changes]), np.array([change[1] for change in changes]),
            np.array([change[2] for change in changes], dtype=bool))


def windows(t, sel, level):
    """(open, close) times of every interval with SEL low; close is inf for one still open."""
    t, sel = _samples(t, sel)
    opens = crossings(t, sel, level, "fall")
    closes = crossings(t, sel, level, "rise")
    spans = []
    for start in opens:
        later = closes[closes > start]
        spans.append((float(start), float(later[0]) if later.size else math.inf))
    return spans


def stop_cycles(opens, first_missing, ref_period):
    """Reference cycles from the first missing edge to the last window that opens.

    The window opened for the missing edge itself counts as cycle 1, one opened for the next
    expected edge as cycle 2; 0 means no window opened for a missing edge.
    """
    if ref_period <= 0:
        raise ValueError(f"reference period {ref_period:g} s is not positive")
    opens = np.asarray(opens, dtype=float)
    if opens.size == 0:
        raise ValueError("no window opened at all, so the bench never locked")
    last = float(np.max(opens))
    return max(0, 1 + math.floor((last - first_missing + ref_period / 2) / ref_period))


def block_deviation_pct(rises, f_locked, cycles=50):
    """Largest deviation of the mean frequency over each whole block of cycles, in % of f_locked.

    rises are the output's rising edges in time order; the first starts the first block.
    Returns the deviation and the mean frequency of every block.
    """
    rises = np.asarray(rises, dtype=float)
    if f_locked <= 0:
        raise ValueError(f"locked frequency {f_locked:g} Hz is not positive")
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise ValueError("rising edges must be finite and in time order")
    blocks = (rises.size - 1) // cycles
    if blocks < 1:
        raise ValueError(f"{rises.size} rising edges, {cycles + 1} needed for one block of {cycles} cycles")
    starts = rises[0:blocks * cycles:cycles]
    ends = rises[cycles:blocks * cycles + 1:cycles]
    means = cycles / (ends - starts)
    return float(100 * np.max(np.abs(means / f_locked - 1))), means
