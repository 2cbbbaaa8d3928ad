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

# a run within this share of the target ends the band search and is measured, and none within it
# fails the bench
TOLERANCE = 0.02

# Duty run: the ring is released at blocks.RELEASE and CLK_OUT is timed over CYCLES from SETTLE
# on. In runs on the drawn ring at tt outside CI, the duty was within 0.06 % of a period of its
# settled value 2 ns after the release, while the frequency this early reads 1 to 1.5 % above
# the settled one (the decoupled starve nodes are still moving).
SETTLE = 4e-9
CYCLES = 10
STOP = blocks.RELEASE + SETTLE + (CYCLES + 2) / F_TARGET
# At band 11, tt, the duty moved by 0.07 % of a period from a 5 ps step to this one, and the
# printed edge times by 4 ps.
MAX_STEP = 20e-12
TIMEOUT = 30 * 60

# A run too slow to hold CYCLES whole cycles before STOP (below 11/12 of F_TARGET) still guides
# the search, timed over the rises it has, at least this many.
SEARCH_RISES = 3
# a wave may end this much before STOP, which the deck writes to 6 digits
END_SLACK = 1e-12


class Duty(NamedTuple):
    mean_pct: float  # total high time over total time of the cycles
    min_pct: float
    max_pct: float
    first: float  # rises that bound the cycles, in s
    last: float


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


def duty_cycle(t, v, level, start=None, cycles=CYCLES):
    """Share that v spends above level in each of the first cycles whole cycles after start, rise to rise.

    A glitch splits its cycle in two, so it shows in the least and greatest shares.
    """
    t, v = _wave(t, v)
    rises = waves.crossings(t, v, level, "rise")
    falls = waves.crossings(t, v, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise ValueError(f"{max(rises.size - 1, 0)} whole cycles at {level:g} V, {cycles} needed")
    rises = rises[:cycles + 1]

    # crossings alternate, so the first fall after each rise comes before the next rise
    highs = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    periods = np.diff(rises)
    each = 100 * highs / periods
    return Duty(float(100 * highs.sum() / periods.sum()), float(each.min()), float(each.max()),
                float(rises[0]), float(rises[-1]))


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


def measure(data, vdd):
    """Every figure of a duty run over its CYCLES whole cycles of CLK_OUT after SETTLE."""
    t = data["time"]
    start = blocks.RELEASE + SETTLE
    output = duty_cycle(t, data["clk_out"], vdd / 2, start, CYCLES)
    ring = duty_cycle(t, data["p1"], vdd / 2, start, CYCLES)
    output_edges = edges(t, data["clk_out"], 0.0, vdd, start)

    # the same whole cycles, so the supply current's average is not biased by a part cycle
    inside = (t > output.first) & (t < output.last)
    time_span = np.concatenate(([output.first], t[inside], [output.last]))
    current = np.interp(time_span, t, data["i(vbuffer)"])
    power = -vdd * np.trapezoid(current, time_span) / (output.last - output.first)
    if power <= 0:
        raise ValueError("out_buffer's supply takes no power; check the sign of i(vbuffer)")
    return {
        "duty_pct": output.mean_pct,
        "duty_min_pct": output.min_pct,
        "duty_max_pct": output.max_pct,
        "p1_duty_pct": ring.mean_pct,
        "freq_ghz": float(CYCLES / (output.last - output.first) / 1e9),
        "rise_ps": output_edges.rise_ps,
        "fall_ps": output_edges.fall_ps,
        "buffer_power_mw": float(power * 1e3),
    }


def run_result(path, vdd, where):
    """CLK_OUT's frequency in Hz in a duty run, and the run's figures where it holds CYCLES cycles.

    The frequency is that of the cycles whose duty is measured. A ring too slow to hold them is
    timed over the rises it has, without figures, and a ring whose CLK_OUT stays at a rail after
    SETTLE reads 0. A run that swings but gives fewer than SEARCH_RISES rises raises.
    """
    data = waves.read_wrdata(path, ["clk_out", "p1", "i(vbuffer)"])
    t, clock = _wave(data["time"], data["clk_out"])
    start = blocks.RELEASE + SETTLE
    if t[-1] < STOP - END_SLACK:
        raise ValueError(f"{path}: the wave ends at {t[-1] * 1e9:.2f} ns, before the run's stop at {STOP * 1e9:.2f} ns")
    after = np.concatenate(([np.interp(start, t, clock)], clock[t > start]))
    if after.max() < 0.1 * vdd or after.min() > 0.9 * vdd:
        return 0.0, None

    rises = waves.crossings(t, clock, vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size >= CYCLES + 1:
        figures = measure(data, vdd)
        return figures["freq_ghz"] * 1e9, figures
    if rises.size < SEARCH_RISES:
        raise ValueError(f"{rises.size} rises of CLK_OUT after {start * 1e9:.2f} ns at {where}, {SEARCH_RISES} "
                         f"needed: CLK_OUT swings from {after.min():.2f} to {after.max():.2f} V but is not timed")
    return float((rises.size - 1) / (rises[-1] - rises[0])), None


def search_end(measured, band, f_target, tolerance=TOLERANCE):
    """Fail unless the band that ended the search {band: Hz} runs within tolerance of f_target."""
    if abs(measured[band] / f_target - 1) <= tolerance:
        return
    below = [b for b, hz in measured.items() if hz <= f_target]
    above = [b for b, hz in measured.items() if hz > f_target]
    near = []
    if below:
        near.append(f"band {max(below)} runs at {measured[max(below)] / 1e9:.4f} GHz")
    if above:
        near.append(f"band {min(above)} at {measured[min(above)] / 1e9:.4f} GHz")
    raise RuntimeError(f"no band within {100 * tolerance:g} % of {f_target / 1e9:g} GHz in {len(measured)} duty "
                       f"runs: {' and '.join(near)}")


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    started = time.process_time()

    def report(line):
        print(f"# {line}", flush=True)

    setup = blocks.setup()
    fine = blocks.FINE_MID

    # Every run of the band search is a duty run at mid fine code, and the duty is taken from the
    # run that ends it. The duty barely moves with the exact code, so there is no fine search.
    currents = blocks.current_line(blocks.dac_currents(setup))
    seed, _ = blocks.seed_band(setup, F_TARGET, report, currents)
    found = {}

    def frequency(band):
        name = f"duty_b{band}"
        deck = setup.folder / f"{name}.sp"
        deck.write_text(duty_deck(setup, band, fine, name))
        spice.run(deck, setup.folder, timeout=TIMEOUT, stepped_op=True)
        hz, figures = run_result(setup.folder / f"{name}.txt", setup.vdd, f"band {band}, fine {fine}")
        if figures is not None:
            found[band] = figures
        timed = f"{CYCLES} cycles" if figures is not None else "too slow for the duty cycles"
        report(f"duty run at band {band}, fine {fine}: CLK_OUT at {hz / 1e9:.4f} GHz ({timed})")
        return hz

    band, measured = blocks.band_search(frequency, F_TARGET, TOLERANCE, first=seed, currents=currents)
    search_end(measured, band, F_TARGET)
    if band not in found:
        raise RuntimeError(f"the duty run at band {band} holds fewer than {CYCLES} cycles of CLK_OUT")
    report(f"band for {F_TARGET / 1e9:g} GHz at {setup.corner}: {band}, fine {fine}")

    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    for name, value in found[band].items():
        print(f"{name} = {value:.4g}")
    print(f"runs = {len(measured)}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"# duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
