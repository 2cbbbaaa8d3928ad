"""Duty bench: out_buffer driven by the free-running ring at 1.0 GHz into the serializer load.

Run by signoff as bench duty (with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set), or
with `python -m grove_edge.duty` at the corner that SIGNOFF_CORNER names.
"""
import os
import re
import sys
import time
from typing import NamedTuple

import numpy as np

from grove_edge import blocks, spice, waves

F_TARGET = 1.0e9

# duty run: the ring is released at blocks.RELEASE, CLK_OUT is timed from SETTLE on
SETTLE = 4e-9
CYCLES = 10
STOP = blocks.RELEASE + SETTLE + (CYCLES + 2) / F_TARGET
# At band 11, tt, the duty moved by 0.07 % of a period from a 5 ps step to this one, and the
# printed edge times by 4 ps.
MAX_STEP = 20e-12
TIMEOUT = 30 * 60

# a run within this share of the target ends the band search
TOLERANCE = 0.02


class Duty(NamedTuple):
    mean_pct: float  # total high time over total time of the whole cycles
    min_pct: float
    max_pct: float
    cycles: int


class Edges(NamedTuple):
    rise_ps: float  # mean 10 to 90 % of the swing
    fall_ps: float


def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time has shape {t.shape}, wave {v.shape}")
    if t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("wave is empty or not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def duty_cycle(t, v, level, start=None, cycles=10):
    """Share of each whole cycle after start that v spends above level, rise to rise.

    A glitch splits its cycle in two, so it shows in the least and greatest shares.
    """
    t, v = _wave(t, v)
    rises = waves.crossings(t, v, level, "rise")
    falls = waves.crossings(t, v, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise ValueError(f"{max(rises.size - 1, 0)} whole cycles at {level:g} V, {cycles} needed")

    # crossings alternate, so the first fall after each rise comes before the next rise
    highs = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    periods = np.diff(rises)
    each = 100 * highs / periods
    return Duty(float(100 * highs.sum() / periods.sum()), float(each.min()), float(each.max()), int(each.size))


def edges(t, v, low, high, start=None):
    """Mean 10 to 90 % rise and fall times between levels low and high, in ps."""
    t, v = _wave(t, v)
    if not low < high:
        raise ValueError(f"low level {low:g} is not below high level {high:g}")
    bottom, top = low + 0.1 * (high - low), low + 0.9 * (high - low)

    def times(first, second, direction):
        starts = waves.crossings(t, v, first, direction)
        ends = waves.crossings(t, v, second, direction)
        if start is not None:
            starts = starts[starts >= start]
        spans = []
        for begin in starts:
            later = ends[ends > begin]
            if later.size:
                spans.append(later[0] - begin)
        if not spans:
            raise ValueError(f"no {direction} from {first:g} V to {second:g} V")
        return float(np.mean(spans) * 1e12)

    return Edges(times(bottom, top, "rise"), times(top, bottom, "fall"))


def duty_deck(setup, band, fine, name="duty"):
    """The ring core at the codes, with out_buffer on its own supply so that its power is its own."""
    core = blocks.core(setup, band, fine)
    shared = re.search(r"^xbuffer vdda ", core, re.M)
    if not shared:
        raise RuntimeError("the ring core has no out_buffer instance on vdda")
    core = core[:shared.start()] + "xbuffer vdd_buffer " + core[shared.end():]
    return f"""grove-edge duty of CLK_OUT from the ring at band {band}, fine {fine}
{core}vbuffer vdd_buffer 0 {setup.vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {STOP:g} 0 {MAX_STEP:g}
wrdata {name}.txt v(clk_out) v(p1) i(vbuffer)
.endc
.end
"""


def measure(path, vdd):
    data = waves.read_wrdata(path, ["clk_out", "p1", "i(vbuffer)"])
    t = data["time"]
    start = blocks.RELEASE + SETTLE
    output = duty_cycle(t, data["clk_out"], vdd / 2, start, CYCLES)
    ring = duty_cycle(t, data["p1"], vdd / 2, start, CYCLES)
    rises = waves.crossings(t, data["clk_out"], vdd / 2, "rise")
    rises = rises[rises >= start][:CYCLES + 1]
    output_edges = edges(t, data["clk_out"], 0.0, vdd, start)

    # whole cycles only, so the supply current's average is not biased by a part cycle
    inside = (t > rises[0]) & (t < rises[-1])
    time_span = np.concatenate(([rises[0]], t[inside], [rises[-1]]))
    current = np.interp(time_span, t, data["i(vbuffer)"])
    power = -vdd * np.trapezoid(current, time_span) / (rises[-1] - rises[0])
    if power <= 0:
        raise ValueError("out_buffer's supply takes no power; check the sign of i(vbuffer)")
    return {
        "duty_pct": output.mean_pct,
        "duty_min_pct": output.min_pct,
        "duty_max_pct": output.max_pct,
        "p1_duty_pct": ring.mean_pct,
        "freq_ghz": float(CYCLES / (rises[-1] - rises[0]) / 1e9),
        "rise_ps": output_edges.rise_ps,
        "fall_ps": output_edges.fall_ps,
        "buffer_power_mw": float(power * 1e3),
    }


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def run_frequency(path, vdd):
    """Mean frequency of CLK_OUT over the rises after SETTLE, 0 with fewer than three."""
    data = waves.read_wrdata(path, ["clk_out"])
    rises = waves.crossings(data["time"], data["clk_out"], vdd / 2, "rise")
    rises = rises[rises >= blocks.RELEASE + SETTLE]
    if rises.size < 3:
        return 0.0
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def main():
    started = time.process_time()

    def report(line):
        print(f"# {line}", flush=True)

    setup = blocks.setup()
    fine = blocks.FINE_MID

    # Each run of the band search is a duty run at mid fine code, and the duty is taken from the
    # run that ends it. The duty barely moves with the exact code, so there is no fine search.
    def frequency(band):
        deck = setup.folder / f"duty_b{band}.sp"
        deck.write_text(duty_deck(setup, band, fine, f"duty_b{band}"))
        spice.run(deck, setup.folder, timeout=TIMEOUT)
        hz = run_frequency(setup.folder / f"duty_b{band}.txt", setup.vdd)
        report(f"duty run at band {band}, fine {fine}: CLK_OUT at {hz / 1e9:.4f} GHz")
        return hz

    band, _ = blocks.band_search(frequency, F_TARGET, TOLERANCE)
    report(f"band for {F_TARGET / 1e9:g} GHz at {setup.corner}: {band}, fine {fine}")
    figures = measure(setup.folder / f"duty_b{band}.txt", setup.vdd)

    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"# duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
