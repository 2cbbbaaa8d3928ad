"""Duty bench: out_buffer driven by the free-running ring at 1.0 GHz into the serializer load.

Run by signoff as bench duty (with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set), or
with `python -m grove_edge.duty` at the corner that SIGNOFF_CORNER names.
"""
import math
import os
import re
import sys
import time
from typing import NamedTuple

import numpy as np

from grove_edge import blocks, spice, waves

F_TARGET = 1.0e9

# a duty run within this share of the target ends the band search and is measured, and none
# within it fails the bench
TOLERANCE = 0.02

# Duty run: the ring is released at blocks.RELEASE and CLK_OUT is timed over CYCLES from SETTLE
# on. In runs on the drawn ring at tt outside CI, the duty was within 0.06 % of a period of its
# settled value 2 ns after the release, while the frequency this early reads 1 to 1.5 % above
# the settled one (the decoupled starve nodes are still moving).
SETTLE = 4e-9
CYCLES = 10
# long enough for CYCLES whole cycles of a ring at the tolerance's slow end
STOP = 17.3e-9
# At band 11, tt, the duty moved by 0.07 % of a period from a 5 ps step to this one, and the
# printed edge times by 4 ps.
MAX_STEP = 20e-12
TIMEOUT = blocks.RUN_TIMEOUT

# A duty run too slow to hold CYCLES whole cycles before STOP still guides the search, timed
# over the rises it has, at least this many.
SEARCH_RISES = 3
# a wave may end this much before its stop, which the deck writes to 6 digits
END_SLACK = 1e-12

# Probe run: the ring is released at PROBE_RELEASE, just after blocks.core's INJ pulse (which
# ends at 1.1 ns), and CLK_OUT is timed over its second cycle, as the first is slow while the
# ring starts. The duty cycles of a duty run at the same band read PROBE_FAST of that (tt:
# 0.9977 against 1.0013 GHz at band 17, 1.0506 against 1.0542 at band 20), and the search aims
# with it. A probe pauses after PROBE_PERIODS of the guessed frequency from its release and
# again every PROBE_STEP until it holds that cycle, and it ends at PROBE_LIMIT, which holds it
# at blocks.SLOWEST_HZ.
PROBE_RELEASE = 1.2e-9
PROBE_FAST = 0.9965
PROBE_PERIODS = 3.4
PROBE_STEP = 0.5e-9
PROBE_LIMIT = PROBE_RELEASE + PROBE_PERIODS / blocks.SLOWEST_HZ

# Slope of log frequency against the log of the DAC's current near 1.0 GHz at tt, used where
# only one band has run. It is steeper at ff_cold (about 1.2 between bands 7 and 9), where the
# first duty run can miss by two bands.
SLOPE = 0.5

# The seed and the search's line of DAC current come from copies of the DAC at these codes
# alone. Every copy adds about 60 ms of set-up, so blocks.dac_currents with all 64 (4.2 CPU s)
# would take about a fifth of the bench's time at tt.
SEED_CODES = (0, 21, 42, 63)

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


def edges(t, v, low, high, start=None, stop=None):
    """Mean 10 to 90 % rise and fall times between levels low and high, in ps.

    The edges are those that cross mid-level from start on and before stop.
    """
    t, v = _wave(t, v)
    if not low < high:
        raise ValueError(f"low level {low:g} is not below high level {high:g}")
    bottom, middle, top = low + 0.1 * (high - low), (low + high) / 2, low + 0.9 * (high - low)

    def times(first, second, direction):
        mids = waves.crossings(t, v, middle, direction)
        if start is not None:
            mids = mids[mids >= start]
        if stop is not None:
            mids = mids[mids < stop]
        begins = waves.crossings(t, v, first, direction)
        ends = waves.crossings(t, v, second, direction)
        spans = []
        for mid in mids:
            before, after = begins[begins <= mid], ends[ends >= mid]
            if before.size and after.size:
                spans.append(after[0] - before[-1])
        if not spans:
            raise ValueError(f"no {direction} from {first:g} V to {second:g} V")
        return float(np.mean(spans) * 1e12)

    return Edges(times(bottom, top, "rise"), times(top, bottom, "fall"))


def released(vdd, at=blocks.RELEASE):
    """Points of the ring enable's PWL source, as blocks.core writes them for a release at its RELEASE."""
    return f"0 0 {at:g} 0 {at + 100e-12:g} {vdd:g}"


def duty_deck(setup, band, fine):
    """The ring core at the codes, with out_buffer on its own supply so that its power is its own.

    The deck holds no analysis: each run sets the band and the ring's enable and runs its own
    transient.
    """
    core = blocks.core(setup, band, fine)
    shared = re.search(r"^xbuffer vdda ", core, re.M)
    if not shared:
        raise RuntimeError("the ring core has no out_buffer instance on vdda")
    core = core[:shared.start()] + "xbuffer vdd_buffer " + core[shared.end():]
    enable = f"ven_in en_in 0 pwl({released(setup.vdd)})"
    if enable not in core.splitlines():
        raise RuntimeError(f"the ring core has no enable source {enable!r}")
    return f"""grove-edge duty of CLK_OUT from the ring, band search from band {band}, fine {fine}
{core}vbuffer vdd_buffer 0 {setup.vdd}
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def seed_currents(setup):
    """The straight line through the DAC's current at SEED_CODES, at every band code, in A."""
    deck = setup.folder / "dac_seed.sp"
    deck.write_text(blocks.dac_deck(setup, codes=SEED_CODES))
    log = spice.run(deck, setup.folder, timeout=TIMEOUT, stepped_op=True)
    return blocks.current_line(blocks.read_currents(log, SEED_CODES), SEED_CODES)


def band_commands(band, vdd, release):
    """alter lines that set the band's bits and the time the ring is released."""
    # Every run starts from the stopped ring. With EN high from the start, the operating point
    # (the ring's balanced point) fell back to ngspice's transient op at ss_hot, and a duty run
    # read 49.01 to 49.03 % at tt, band 17, against 48.96 % from the release.
    lines = [f"alter vb{bit}_in dc={level * vdd:g}"
             for bit, level in zip(reversed(range(blocks.BAND_BITS)), blocks.bits(band, blocks.BAND_BITS))]
    lines.append(f"alter @ven_in[pwl] = [ {released(vdd, release)} ]")
    return lines


def record(name):
    return f"wrdata {name}.txt v(clk_out) v(p1) i(vbuffer)"


def duty_commands(band, vdd, name):
    """ngspice commands of a duty run, released from the stopped ring."""
    # Never pause a duty run. A pause changes the time steps that follow it, and a duty run
    # paused at 5.6 ns (tt, band 17) moved duty_pct by 0.007 % and duty_max_pct by 0.03 %.
    return "\n".join(["delete all", "destroy all", *band_commands(band, vdd, blocks.RELEASE),
                      f"tran 5p {STOP:g} 0 {MAX_STEP:g}", record(name)])


def probe_commands(band, vdd, pause, name):
    """ngspice commands that start a probe run and pause it after pause seconds."""
    return "\n".join(["delete all", "destroy all", *band_commands(band, vdd, PROBE_RELEASE),
                      f"stop when time > {pause:g}", f"tran 5p {PROBE_LIMIT:g} 0 {MAX_STEP:g}", record(name)])


def resume_commands(pause, name):
    """ngspice commands that carry a paused probe on, to the next pause or, with None, to its end."""
    stop = [] if pause is None else [f"stop when time > {pause:g}"]
    return "\n".join(["delete all", *stop, "resume", record(name)])


def measure(data, vdd):
    """Every figure of a duty run over its CYCLES whole cycles of CLK_OUT after SETTLE."""
    t = data["time"]
    start = blocks.RELEASE + SETTLE
    output = duty_cycle(t, data["clk_out"], vdd / 2, start, CYCLES)
    ring = duty_cycle(t, data["p1"], vdd / 2, start, CYCLES)
    output_edges = edges(t, data["clk_out"], 0.0, vdd, output.first, output.last)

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


def clock_after(path, vdd, start, stop):
    """Data of a run's wave file, and CLK_OUT's rises after start, or None where it stays at a rail."""
    data = waves.read_wrdata(path, ["clk_out", "p1", "i(vbuffer)"])
    t, clock = _wave(data["time"], data["clk_out"])
    if t[-1] < stop - END_SLACK:
        raise ValueError(f"{path}: the wave ends at {t[-1] * 1e9:.2f} ns, before the run's stop at {stop * 1e9:.2f} ns")
    after = np.concatenate(([np.interp(start, t, clock)], clock[t > start]))
    if after.max() < 0.1 * vdd or after.min() > 0.9 * vdd:
        return data, None, after
    rises = waves.crossings(t, clock, vdd / 2, "rise")
    return data, rises[rises >= start], after


def run_result(path, vdd, where):
    """CLK_OUT's frequency in Hz in a duty run, and the run's figures where it holds CYCLES cycles.

    The frequency is that of the cycles whose duty is measured. A ring too slow to hold them is
    timed over the rises it has, without figures, and a ring whose CLK_OUT stays at a rail after
    SETTLE reads 0. A run that swings but gives fewer than SEARCH_RISES rises raises.
    """
    start = blocks.RELEASE + SETTLE
    data, rises, after = clock_after(path, vdd, start, STOP)
    if rises is None:
        return 0.0, None
    if rises.size >= CYCLES + 1:
        figures = measure(data, vdd)
        return figures["freq_ghz"] * 1e9, figures
    if rises.size < SEARCH_RISES:
        raise ValueError(f"{rises.size} rises of CLK_OUT after {start * 1e9:.2f} ns at {where}, {SEARCH_RISES} "
                         f"needed: CLK_OUT swings from {after.min():.2f} to {after.max():.2f} V but is not timed")
    return float((rises.size - 1) / (rises[-1] - rises[0])), None


def probe_result(path, vdd, final, where):
    """CLK_OUT's frequency in Hz over its second cycle after PROBE_RELEASE, or None before the wave holds it.

    In a probe that has run to PROBE_LIMIT (final), CLK_OUT at a rail over the second half
    reads 0, and too few rises otherwise raise.
    """
    data = waves.read_wrdata(path, ["clk_out"])
    t, clock = _wave(data["time"], data["clk_out"])
    if final and t[-1] < PROBE_LIMIT - END_SLACK:
        raise ValueError(f"{path}: the wave ends at {t[-1] * 1e9:.2f} ns, before the probe's end at "
                         f"{PROBE_LIMIT * 1e9:.2f} ns")
    rises = waves.crossings(t, clock, vdd / 2, "rise")
    rises = rises[rises > PROBE_RELEASE]
    if rises.size >= 3:
        return float(1 / (rises[2] - rises[1]))
    if not final:
        return None
    late = clock[t >= PROBE_LIMIT / 2]
    if late.max() < 0.1 * vdd or late.min() > 0.9 * vdd:
        return 0.0
    raise ValueError(f"{rises.size} rises of CLK_OUT after the release in the probe run at {where}, 3 needed: "
                     f"CLK_OUT swings from {late.min():.2f} to {late.max():.2f} V in the second half but is not timed")


def predicted(band, measured, currents):
    """Log of the frequency expected at band, from the running bands {band: Hz} and the DAC's current.

    Between measured bands it interpolates log frequency against log current, and beyond them
    it goes on from the nearest with SLOPE.
    """
    points = sorted((math.log(currents[b]), math.log(hz)) for b, hz in measured.items() if hz > 0)
    if not points:
        raise ValueError("no running band to predict from")
    at = math.log(currents[band])
    if at <= points[0][0]:
        return points[0][1] + SLOPE * (at - points[0][0])
    if at >= points[-1][0]:
        return points[-1][1] + SLOPE * (at - points[-1][0])
    return float(np.interp(at, *zip(*points)))


def band_choice(measured, done, currents, f_target=F_TARGET):
    """Band for the next duty run, or None where every band between the measured ones is done.

    measured holds every band's frequency {band: Hz} as the duty cycles would read it, done the
    bands that had a duty run. The band is taken from the bracket of bands that run at or
    below and above f_target (both ends included, as a probe's band may be the one), and is the
    one whose predicted frequency is nearest f_target in log terms. A ring that stops reads 0.
    """
    order = sorted(measured)
    for lower, upper in zip(order, order[1:]):
        if 0 < measured[lower] and measured[upper] <= measured[lower]:
            raise RuntimeError(f"band {upper} runs at {measured[upper] / 1e9:.4f} GHz, "
                               f"not above band {lower} at {measured[lower] / 1e9:.4f} GHz")
    low = max((b for b, hz in measured.items() if hz <= f_target), default=0)
    high = min((b for b, hz in measured.items() if hz > f_target), default=blocks.BANDS - 1)
    candidates = [b for b in range(low, high + 1) if b not in done and measured.get(b) != 0]
    if not candidates:
        return None
    if not any(hz > 0 for hz in measured.values()):
        return candidates[len(candidates) // 2]
    return min(candidates, key=lambda b: abs(predicted(b, measured, currents) - math.log(f_target)))


def search(probe, duty_run, seed, currents, f_target=F_TARGET, tolerance=TOLERANCE):
    """Band and figures of the first duty run within tolerance of f_target.

    probe(band) gives a probe run's frequency in Hz, duty_run(band) a duty run's frequency and
    its figures (None where it holds too few cycles). One probe at the seed band guides the
    first duty run, and each duty run's frequency guides the next. Returns the band, its
    figures and the duty runs' frequencies {band: Hz}; raises where no band is within
    tolerance.
    """
    measured = {seed: probe(seed) * PROBE_FAST}
    ran = {}
    while True:
        band = band_choice(measured, ran, currents, f_target)
        if band is None and not ran:
            raise RuntimeError(f"no band left to run after the probe at band {seed} "
                               f"({measured[seed] / 1e9:.4f} GHz over the duty cycles)")
        if band is None:
            nearest = min(ran, key=lambda b: abs(math.log(max(ran[b], 1.0) / f_target)))
            search_end(ran, nearest, f_target, tolerance)
        hz, figures = duty_run(band)
        measured[band] = ran[band] = hz
        if abs(hz / f_target - 1) <= tolerance:
            if figures is None:
                raise RuntimeError(f"the duty run at band {band} holds fewer than {CYCLES} cycles of CLK_OUT")
            return band, figures, ran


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

    # Every run is at mid fine code. The duty barely moves with the exact code, so there is no
    # fine search.
    currents = seed_currents(setup)
    seed, guess = blocks.seed_band(setup, F_TARGET, report, currents)
    deck = setup.folder / "duty.sp"
    deck.write_text(duty_deck(setup, seed, fine))
    runs = []

    with spice.Pipe(deck, setup.folder, TIMEOUT) as pipe:
        def probe(band):
            where, name = f"band {band}, fine {fine}", f"probe_b{band}"
            pause = min(PROBE_RELEASE + PROBE_PERIODS / guess, PROBE_LIMIT)
            pipe.command(probe_commands(band, setup.vdd, pause, name))
            runs.append(name)
            while True:
                hz = probe_result(setup.folder / f"{name}.txt", setup.vdd, pause >= PROBE_LIMIT, where)
                if hz is not None:
                    break
                pause = min(pause + PROBE_STEP, PROBE_LIMIT)
                pipe.command(resume_commands(pause if pause < PROBE_LIMIT else None, name))
            report(f"probe run at {where}: CLK_OUT at {hz / 1e9:.4f} GHz in its second cycle, by {pause * 1e9:.2f} ns")
            return hz

        def duty_run(band):
            name = f"duty_b{band}"
            pipe.command(duty_commands(band, setup.vdd, name))
            runs.append(name)
            hz, figures = run_result(setup.folder / f"{name}.txt", setup.vdd, f"band {band}, fine {fine}")
            timed = f"{CYCLES} cycles" if figures is not None else "too slow for the duty cycles"
            report(f"duty run at band {band}, fine {fine}: CLK_OUT at {hz / 1e9:.4f} GHz ({timed})")
            return hz, figures

        band, figures, _ = search(probe, duty_run, seed, currents)
    report(f"band for {F_TARGET / 1e9:g} GHz at {setup.corner}: {band}, fine {fine}")

    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"runs = {len(runs)}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"# duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
