"""Window runs: the whole analog deck with the codes held at fine codes around balance.

For each fine code we print the sampler's decisions, the mean correction, the reference spur of
CLK_OUT, the injected P1 fall against the shadow's and the latch's decision time, and check that
EARLY flips within one fine LSB of the code of least spur. A reference-level run with injection
off prints the ring's period with REF_IN held high and held low. The band and the free-running
1.0 GHz fine code come from block runs. Outside CI: `make window-run CORNER=tt`.
"""
import argparse
import math
import os
import sys
import time
from typing import NamedTuple

import numpy as np

from grove_edge import blocks, decks, measure, spice, waves
from grove_edge.waves import crossings

WINDOW_STOP = 0.25e-6
SPUR_SPAN = 200e-9
LAST_CYCLES = 10
LOSS_CLR_PULSE = decks.LOSS_CLR_PULSE
# Reference held at one level from the start, then at the other; each period is timed over
# LEVEL_SPAN before the change and from LEVEL_SETTLE after it, because the decoupled starve
# nodes settle for about 60 ns. At ss_hot the operating point with the reference high and
# injection off did not converge in 11 minutes, so the run starts low by default.
LEVEL_FIRST = 100e-9
LEVEL_SECOND = 40e-9
LEVEL_SETTLE = 10e-9
LEVEL_SPAN = 30e-9
MAX_RUNS = 11

WAVES = ["v(xge.p1)", "v(xge.p2)", "v(xge.inj)", "v(xge.sel)", "v(xge.xsampler.s1)",
         "v(xge.xsampler.s2)", "v(xge.xsampler.c)", "v(xge.xsampler.d)", "v(xge.xsampler.ck)",
         "v(xge.xsampler.outp)", "v(xge.xsampler.outn)", "v(clk_out)", "v(early)", "v(ref_lost)"]


class CodeResult(NamedTuple):
    fine: int
    early: list  # EARLY read at each of the last window openings, 0 or 1
    correction_ps: float  # mean over the last reference cycles
    spur_dbc: float
    injected_fall_ps: float  # P1's injected fall less the shadow's, net of the free-cycle skew
    window_skew_ps: float  # P2 less S2 at the compared edge, net of the free-cycle skew
    least_input_ps: float  # smallest |D - C| that the latch saw in the run
    decide_ps: float  # latch clock to decision at that input
    p1_rise_ps: float = math.nan  # P1's first rise after the injection less the shadow's, net of the free-cycle skew
    compared_ps: float = math.nan  # D less C at the compared edge, mean over the last windows
    compared_free_ps: float = math.nan  # D less C in free cycles


def early_at_openings(t, early, sel, vdd):
    """EARLY (0 or 1) just before each window opens, that is the previous window's decision."""
    opens = crossings(t, sel, vdd / 2, "fall")
    if opens.size == 0:
        raise ValueError("no window opened: SEL never falls")
    index = np.searchsorted(np.asarray(t, dtype=float), opens) - 1
    return (np.asarray(early, dtype=float)[np.maximum(index, 0)] > vdd / 2).astype(int)


def edge_skew_ps(t, ring, shadow, inj, vdd, direction):
    """(first edge of ring after each INJ rise less the shadow's, mean of the same skew elsewhere).

    The free-cycle mean is the skew of the two paths without an injection, which is
    taken off the injected one.
    """
    t = np.asarray(t, dtype=float)
    mid = vdd / 2
    ring_edges = crossings(t, ring, mid, direction)
    shadow_edges = crossings(t, shadow, mid, direction)
    injections = crossings(t, inj, mid, "rise")
    if ring_edges.size < 4 or shadow_edges.size < 4 or injections.size == 0:
        raise ValueError("too few edges to compare the ring with its shadow")
    injected, free = [], []
    for edge in ring_edges:
        nearest = shadow_edges[np.argmin(np.abs(shadow_edges - edge))]
        before = injections[injections <= edge]
        # the injected edge is the first after an INJ rise; the next two are left alone
        after = ring_edges[(ring_edges > before[-1]) & (ring_edges <= edge)].size if before.size else 99
        if after == 1:
            injected.append((edge - nearest) * 1e12)
        elif after > 3:
            free.append((edge - nearest) * 1e12)
    if not injected or not free:
        raise ValueError("no injected or no free edge to compare")
    return np.array(injected), float(np.mean(free))


def decisions(t, ck, c, d, outp, outn, vdd, start=0.0):
    """Input skew (D less C at mid-swing, ps) and decision time (ps) of each latch clock after start.

    The decision time runs from the clock's rise to the first point where the two outputs
    are VDD/2 apart; a latch that never decides before its clock falls raises.
    """
    t = np.asarray(t, dtype=float)
    mid = vdd / 2
    rises = crossings(t, ck, mid, "rise")
    rises = rises[rises > start]
    falls = crossings(t, ck, mid, "fall")
    c_rises = crossings(t, c, mid, "rise")
    d_rises = crossings(t, d, mid, "rise")
    if rises.size == 0:
        raise ValueError("the latch clock never rose")
    split = np.abs(np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)) > mid
    skews, times = [], []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else t[-1]
        inside = np.flatnonzero(split & (t > rise) & (t < end))
        if inside.size == 0:
            raise ValueError(f"no decision after the latch clock at {rise * 1e9:.3f} ns")
        if c_rises.size == 0 or d_rises.size == 0:
            raise ValueError("C or D never rose")
        near_c = c_rises[np.argmin(np.abs(c_rises - rise))]
        near_d = d_rises[np.argmin(np.abs(d_rises - rise))]
        skews.append((near_d - near_c) * 1e12)
        times.append((t[inside[0]] - rise) * 1e12)
    return np.array(skews), np.array(times)


def flip_code(results):
    """(last code with EARLY mostly 1, first code above it with EARLY mostly 0), or None."""
    ordered = sorted(results, key=lambda result: result.fine)
    for low, high in zip(ordered[:-1], ordered[1:]):
        if np.mean(low.early) > 0.5 and np.mean(high.early) <= 0.5:
            return low.fine, high.fine
    return None


def least_spur_code(results):
    if not results:
        raise ValueError("no window runs")
    return min(results, key=lambda result: result.spur_dbc).fine


def flips_near_least_spur(results):
    """True when EARLY flips between adjacent codes tried and one of them is within one LSB of least spur."""
    flip = flip_code(results)
    if flip is None or flip[1] - flip[0] > 1:
        return False
    least = least_spur_code(results)
    return min(abs(least - flip[0]), abs(least - flip[1])) <= 1


def held_codes(band, fine, vdd, inj_en):
    """Band, fine code, N = 10, bias and injection enable held where the logic would drive them."""
    return decks.held_codes(band, fine, vdd, inj_en=inj_en)


def window_deck(setup, band, fine, stop, edges=None, saved=WAVES, name="window", shunt=False):
    # edges past the stop, because the reference's last edge is drawn only with one after it
    if edges is None:
        edges = decks.reference_grid(stop + 2 / decks.F_REF)
    return decks.held_deck(setup, band, fine, stop, edges, saved, name, shunt)


def level_deck(setup, band, fine, first_high=False):
    """Injection off, REF_IN held at one level and then at the other, through the same kit buffer."""
    vdd = setup.vdd
    stop = LEVEL_FIRST + LEVEL_SECOND
    deck = decks.deck_common(setup, decks.reference_grid(stop))
    first, second = (vdd, 0) if first_high else (0, vdd)
    held = (f"vref ref_source 0 pwl(0 {first:g} {LEVEL_FIRST:g} {first:g} "
            f"{LEVEL_FIRST + decks.REF_EDGE:g} {second:g})")
    deck = "\n".join(held if line.startswith("vref ref_source") else line for line in deck.splitlines()) + "\n"
    return deck + f"""
{held_codes(band, fine, vdd, 0)}vloss_clr LOSS_CLR 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 {decks.MAX_STEP:g}
wrdata level.txt v(xge.p1)
.endc
.end
"""


def mean_period(t, p1, vdd, start, stop):
    t = np.asarray(t, dtype=float)
    keep = (t >= start) & (t <= stop)
    falls = crossings(t[keep], np.asarray(p1)[keep], vdd / 2, "fall")
    if falls.size < 3:
        raise ValueError(f"{falls.size} P1 falls between {start * 1e9:g} and {stop * 1e9:g} ns")
    return (falls[-1] - falls[0]) / (falls.size - 1)


def reference_level(setup, band, fine, report, first_high=False):
    folder = setup.folder / "level"
    folder.mkdir(exist_ok=True)
    decks.ngspice(level_deck(setup._replace(folder=folder), band, fine, first_high), folder, "level")
    w = waves.read_wrdata(folder / "level.txt", ["v(xge.p1)"])
    first = mean_period(w["time"], w["v(xge.p1)"], setup.vdd, LEVEL_FIRST - LEVEL_SPAN, LEVEL_FIRST)
    second = mean_period(w["time"], w["v(xge.p1)"], setup.vdd, LEVEL_FIRST + LEVEL_SETTLE,
                         LEVEL_FIRST + LEVEL_SETTLE + LEVEL_SPAN)
    high, low = (first, second) if first_high else (second, first)
    change = (low - high) / high * 100
    report(f"reference held high: period {high * 1e12:.2f} ps; held low: {low * 1e12:.2f} ps; "
           f"change {change:+.4f} %")
    return high, low, change


def run_code(setup, band, fine, stop, reread=False):
    """One window run at a held fine code; with reread, the waveforms of an earlier run are read again."""
    folder = setup.folder / f"fine{fine}"
    folder.mkdir(exist_ok=True)
    if not reread:
        decks.ngspice(window_deck(setup._replace(folder=folder), band, fine, stop), folder, "window")
    return code_result(waves.read_wrdata(folder / "window.txt", WAVES), setup.vdd, fine)


def code_result(w, vdd, fine):
    t = w["time"]
    corrections = measure.corrections(t, w["v(xge.inj)"], w["v(xge.p1)"], w["v(xge.sel)"], vdd, decks.N, 1 / decks.F_REF).ps
    early = early_at_openings(t, w["v(early)"], w["v(xge.sel)"], vdd)

    # Skews over the last SPUR_SPAN only: the first cycles after the operating point and the
    # waiting window moved the free-cycle mean of P1's rise by up to 20 ps at ss_hot.
    recent = t >= t[-1] - SPUR_SPAN

    def skew(ring, shadow, direction):
        return edge_skew_ps(t[recent], w[ring][recent], w[shadow][recent], w["v(xge.inj)"][recent], vdd, direction)

    fall, fall_free = skew("v(xge.p1)", "v(xge.xsampler.s1)", "fall")
    rise, rise_free = skew("v(xge.p2)", "v(xge.xsampler.s2)", "rise")
    # P1's next rise waits for the window to close, which the compared edge comes too early to see
    p1_rise, p1_rise_free = skew("v(xge.p1)", "v(xge.xsampler.s1)", "rise")
    compared, compared_free = skew("v(xge.xsampler.d)", "v(xge.xsampler.c)", "rise")
    skews, decide = decisions(t, w["v(xge.xsampler.ck)"], w["v(xge.xsampler.c)"], w["v(xge.xsampler.d)"],
                              w["v(xge.xsampler.outp)"], w["v(xge.xsampler.outn)"], vdd,
                              start=crossings(t, w["v(xge.sel)"], vdd / 2, "fall")[0])
    closest = int(np.argmin(np.abs(skews)))
    if np.any(w["v(ref_lost)"][t > LOSS_CLR_PULSE[1] + 1e-9] > vdd / 2):
        raise RuntimeError(f"REF_LOST rose in the window run at fine {fine}")
    last = min(LAST_CYCLES, corrections.size, early.size)
    if last < LAST_CYCLES:
        raise RuntimeError(f"only {last} reference cycles at fine {fine}, {LAST_CYCLES} needed")
    if not np.all(np.isfinite(corrections[-last:])):
        raise RuntimeError(f"a window did not open in the last {last} reference cycles at fine {fine}")
    return CodeResult(
        fine=fine,
        early=[int(value) for value in early[-last:]],
        correction_ps=float(np.mean(corrections[-last:])),
        spur_dbc=measure.spur_dbc(t, w["v(clk_out)"], f0=decks.F_TARGET, fref=decks.F_REF, span=SPUR_SPAN),
        injected_fall_ps=float(np.mean(fall[-last:]) - fall_free),
        window_skew_ps=float(np.mean(rise[-last:]) - rise_free),
        least_input_ps=float(skews[closest]),
        decide_ps=float(decide[closest]),
        p1_rise_ps=float(np.mean(p1_rise[-last:]) - p1_rise_free),
        compared_ps=float(np.mean(compared[-last:])),
        compared_free_ps=compared_free,
    )


def next_code(results, low=0, high=127):
    """The next fine code to try: close the gap at the flip, then the neighbours of least spur."""
    tried = {result.fine for result in results}
    flip = flip_code(results)
    if flip is not None and flip[1] - flip[0] > 1:
        return (flip[0] + flip[1]) // 2
    if flip is None:
        ordered = sorted(results, key=lambda result: result.fine)
        if all(np.mean(result.early) > 0.5 for result in ordered):
            step = ordered[-1].fine + 4
        else:
            step = ordered[0].fine - 4
        return step if low <= step <= high and step not in tried else None
    least = least_spur_code(results)
    for code in (least - 1, least + 1):
        if low <= code <= high and code not in tried:
            return code
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/window_run/CORNER)")
    parser.add_argument("--band", type=int, help="band code; found by block runs when left out")
    parser.add_argument("--fine", type=int, help="free-running 1.0 GHz fine code; found when left out")
    parser.add_argument("--codes", help="fine codes to run first, comma separated (default fine-3,fine,fine+3)")
    parser.add_argument("--stop", type=float, default=WINDOW_STOP, help="length of each window run in s")
    parser.add_argument("--runs", type=int, default=MAX_RUNS, help="most window runs in all")
    parser.add_argument("--no-level", action="store_true", help="skip the reference-level run")
    parser.add_argument("--high-first", action="store_true", help="reference-level run starts high")
    parser.add_argument("--reread", action="store_true", help="read the waveforms of earlier runs instead of running ngspice")
    args = parser.parse_args(argv)

    os.environ["SIGNOFF_CORNER"] = args.corner
    setup = blocks.setup(args.dir or spice.ROOT / "build" / "window_run" / args.corner)
    corner = setup.corner
    started = time.process_time()

    def report(line):
        print(f"# {line}", flush=True)

    if args.band is None or args.fine is None:
        band, fine, _ = blocks.find_codes(setup, decks.F_TARGET, report)
    else:
        band, fine = args.band, args.fine
    report(f"corner {corner}, band {band}, free-running 1.0 GHz fine code {fine}")

    if not args.no_level and not args.reread:
        reference_level(setup, band, fine, report, args.high_first)

    codes = [int(code) for code in args.codes.split(",")] if args.codes else [fine - 3, fine, fine + 3]
    results = []
    print(f"{'fine':>5} {'early (last windows)':>22} {'correction_ps':>14} {'spur_dbc':>9} "
          f"{'p1_fall_ps':>11} {'p2_skew_ps':>11} {'input_ps':>9} {'decide_ps':>10} {'p1_rise_ps':>11} "
          f"{'compared_ps':>12} {'free_dc_ps':>11}", flush=True)
    while len(results) < args.runs:
        code = codes.pop(0) if codes else next_code(results)
        if code is None:
            break
        if any(result.fine == code for result in results) or not 0 <= code <= 127:
            continue
        result = run_code(setup, band, code, args.stop, args.reread)
        results.append(result)
        print(f"{code:5d} {''.join(map(str, result.early)):>22} {result.correction_ps:14.2f} "
              f"{result.spur_dbc:9.2f} {result.injected_fall_ps:11.2f} {result.window_skew_ps:11.2f} "
              f"{result.least_input_ps:9.2f} {result.decide_ps:10.1f} {result.p1_rise_ps:11.2f} "
              f"{result.compared_ps:12.2f} {result.compared_free_ps:11.2f}", flush=True)

    flip = flip_code(results)
    least = least_spur_code(results)
    print(f"least_spur_code = {least}")
    print(f"flip = {flip[0]}..{flip[1]}" if flip else "flip = none")
    ok = flips_near_least_spur(results)
    print(f"flips_near_least_spur = {int(ok)}")
    print(f"cpu_s = {time.process_time() - started + decks.child_cpu():.1f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
