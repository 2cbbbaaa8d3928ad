"""Waiting window's arming edge swept in 1 ps steps across the arming flop's aperture, outside CI."""
import argparse
import math
import os
import sys
import time
from typing import NamedTuple

import numpy as np

from grove_edge import blocks, handover, pulses, spice, waves
from grove_edge.waves import crossings

ROOT = spice.ROOT
F_REF = handover.F_REF
ARMING = 8e-9
BISECT_STOP = 3e-9
SWEEP_STOP = 0.5 / F_REF + 3e-9
SPAN = 5e-12
STEP = 1e-12
MAX_STEP = 5e-12
MIN_PULSE_PCT = 45.0

PROBES = ["v(clk_out)", "v(xge.p1)", "v(xge.sel)", "v(xge.selb)", "v(xge.inj)", "v(inj_en)",
          "v(xge.xwindow.arm)", "v(xge.xwindow.sync1)", "v(xge.xwindow.sync2)"]


class Arming(NamedTuple):
    inj_fall: float
    taken_by: float
    setup: float
    clock_to_q: float
    opened_after: float
    open_delay: float
    rises_to_open: int
    handover_taken: bool
    shortest_pct: float
    shortest_high: bool


def schedule(arming, vdd):
    """Reference, INJ_EN and LOSS_CLR of one waiting window armed by the falling edge at arming."""
    reference = handover.reference_points([(3e-9, arming), (arming + 0.5 / F_REF, arming + 1 / F_REF)], vdd)
    enable = handover.control_points([(arming - handover.ENABLE_LEAD, math.inf)], vdd)
    clear = handover.control_points([(arming - 3.5e-9, arming - 2.5e-9)], vdd)
    return reference, enable, clear


def flop_edge(t, w, vdd, arming):
    """The arming INJ fall after arming, the P1 fall on which the first arming flop took it, and its output's rise."""
    mid = vdd / 2
    inj_falls = crossings(t, w["v(xge.inj)"], mid, "fall")
    inj_falls = inj_falls[inj_falls > arming]
    if not inj_falls.size:
        raise ValueError(f"no INJ fall after the reference fell at {arming * 1e9:.3f} ns")
    sync_rises = crossings(t, w["v(xge.xwindow.sync1)"], mid, "rise")
    sync_rises = sync_rises[sync_rises > inj_falls[0]]
    if not sync_rises.size:
        raise ValueError("the arming flop never took the arming edge")
    p1_falls = crossings(t, w["v(xge.p1)"], mid, "fall")
    before = p1_falls[p1_falls < sync_rises[0]]
    if not before.size:
        raise ValueError("no P1 fall before the arming flop changed")
    return inj_falls[0], before[-1], sync_rises[0]


def arming_figures(t, w, vdd, arming, period):
    """Figures of one run whose reference source falls at arming; raises if the window was never armed."""
    mid = vdd / 2
    inj_fall, taken_by, sync_rise = flop_edge(t, w, vdd, arming)

    sel_falls = crossings(t, w["v(xge.sel)"], mid, "fall")
    sel_falls = sel_falls[sel_falls > inj_fall]
    if not sel_falls.size:
        raise ValueError("the waiting window never opened")
    p1_rises = crossings(t, w["v(xge.p1)"], mid, "rise")
    opening = sel_falls[0]
    earlier = p1_rises[p1_rises < opening]
    if not earlier.size:
        raise ValueError("no P1 rise before the waiting window opened")
    opened_after = earlier[-1]
    rises_to_open = int(np.count_nonzero((p1_rises > taken_by) & (p1_rises <= opened_after)))

    inj_rises = crossings(t, w["v(xge.inj)"], mid, "rise")
    inj_rises = inj_rises[inj_rises > opening]
    spans = pulses.windows(t, w["v(xge.sel)"], mid)
    handover_taken = bool(inj_rises.size) and any(start <= opening and inj_rises[0] < stop for start, stop in spans)

    found = pulses.pulses(t, w["v(clk_out)"], mid, start=inj_fall)
    pct, pulse = pulses.shortest_pulse_pct(found, period)
    return Arming(inj_fall, taken_by, taken_by - inj_fall, sync_rise - taken_by, opened_after,
                  opening - opened_after, rises_to_open, handover_taken, pct, pulse.high)


def run(setup, band, fine, arming, stop, name):
    vdd = setup.vdd
    reference, enable, clear = schedule(arming, vdd)
    deck = setup.folder / f"{name}.sp"
    deck.write_text(handover.top_deck(setup, band, fine, "grove-edge arming sweep", reference, enable, clear,
                                      arming + stop, f"{name}.txt", probes=PROBES, max_step=MAX_STEP))
    spice.run(deck, setup.folder, timeout=blocks.RUN_TIMEOUT)
    return waves.read_wrdata(setup.folder / f"{name}.txt", PROBES)


def boundary(setup, band, fine, period, report):
    """Reference fall times 1 ps apart on either side of the change of the arming flop's P1 fall."""
    def taken(arming):
        w = run(setup, band, fine, arming, BISECT_STOP, f"bisect_{round(arming * 1e15)}")
        inj_fall, taken_by, _ = flop_edge(w["time"], w, setup.vdd, arming)
        report(f"reference falls at {arming * 1e9:.4f} ns: INJ falls {(taken_by - inj_fall) * 1e12:.1f} ps before "
               f"the P1 fall at {taken_by * 1e9:.4f} ns that the flop takes")
        return inj_fall, taken_by

    early = ARMING
    inj_fall, first = taken(early)
    late = early + first - inj_fall + 0.1 * period
    if abs(taken(late)[1] - first) < period / 2:
        raise RuntimeError(f"moving the edge by {(late - early) * 1e12:.0f} ps did not move the flop to the next P1 fall")
    while late - early > STEP:
        middle = round((early + late) / 2 / STEP) * STEP
        if middle in (early, late):
            break
        if abs(taken(middle)[1] - first) < period / 2:
            early = middle
        else:
            late = middle
    return early, late


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/arming_sweep/CORNER)")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BAND", "FINE"),
                        help="skip the code search and time the ring core at these codes")
    parser.add_argument("--span-ps", type=float, default=SPAN * 1e12,
                        help="steps swept on either side of the change, in ps")
    args = parser.parse_args(argv)
    os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    started = time.process_time()
    setup = blocks.setup(args.dir or ROOT / "build" / "arming_sweep" / args.corner)

    def report(line):
        print(f"# {line}", flush=True)

    band, fine, period = handover.codes(setup, args.codes, report)
    report(f"band {band}, fine {fine}: ring core at {1e-9 / period:.4f} GHz")
    early, late = boundary(setup, band, fine, period, report)
    report(f"the arming flop changes P1 fall between reference falls at {early * 1e9:.4f} and {late * 1e9:.4f} ns")

    span = args.span_ps * 1e-12
    steps = np.arange(round((early - span) / STEP), round((late + span) / STEP) + 1) * STEP
    rows = []
    for arming in steps:
        w = run(setup, band, fine, arming, SWEEP_STOP, f"sweep_{round(arming * 1e15)}")
        figures = arming_figures(w["time"], w, setup.vdd, arming, period)
        rows.append((arming, figures))
        report(f"{(arming - early) * 1e12:+5.0f} ps: setup {figures.setup * 1e12:7.1f} ps, flop clock to Q "
               f"{figures.clock_to_q * 1e12:6.1f} ps, opened {figures.open_delay * 1e12:6.1f} ps after the "
               f"{figures.rises_to_open}. P1 rise, hand-over {'taken' if figures.handover_taken else 'missed'}, "
               f"shortest CLK_OUT {'high' if figures.shortest_high else 'low'} {figures.shortest_pct:.1f} %")

    table = setup.folder / "arming_sweep.csv"
    table.write_text("reference_fall_ps,setup_ps,clock_to_q_ps,open_delay_ps,rises_to_open,handover_taken,"
                     "shortest_pct\n" + "".join(
                         f"{arming * 1e12:.0f},{f.setup * 1e12:.2f},{f.clock_to_q * 1e12:.2f},"
                         f"{f.open_delay * 1e12:.2f},{f.rises_to_open},{int(f.handover_taken)},{f.shortest_pct:.3f}\n"
                         for arming, f in rows))
    figures = [f for _, f in rows]
    worst = min(f.shortest_pct for f in figures)
    missed = sum(not f.handover_taken for f in figures)
    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"runs = {len(figures)}")
    print(f"setup_min_ps = {min(f.setup for f in figures) * 1e12:.2f}")
    print(f"setup_max_ps = {max(f.setup for f in figures) * 1e12:.2f}")
    print(f"clock_to_q_max_ps = {max(f.clock_to_q for f in figures) * 1e12:.2f}")
    print(f"open_delay_max_ps = {max(f.open_delay for f in figures) * 1e12:.2f}")
    print(f"handovers_missed = {missed}")
    print(f"min_pulse_pct = {worst:.3f}")
    usage = os.times()
    print(f"cpu_s = {time.process_time() - started + usage.children_user + usage.children_system:.1f}")
    return 0 if worst >= MIN_PULSE_PCT and not missed else 1


if __name__ == "__main__":
    sys.exit(main())
