"""Loss-of-reference bench: every block of the top cell but the logic, locked, then the reference fails.

Run by signoff as bench refloss, or by `python -m grove_edge.refloss --corner tt` outside it.
The codes come from short ring-core runs (blocks.find_codes), and a short locating run of the
whole deck (loop.locate) finds the fine code where the deck needs no correction, which is then
held. Each case runs in lock from a snapshot, the missing case in a deck of its own and the
stop cases in one more deck, one after the other in the same ngspice process:

| Case | Reference | Started from |
|---|---|---|
| missing | one rising edge left out, the reference then goes on | the locating run, TAKE_UP cycles to take up the held code |
| stop_high | stays high after a rising edge for FREE_CYCLES output cycles | the missing deck, after its TAKE_UP cycles |
| stop_low | stays low after a falling edge for FREE_CYCLES output cycles | the missing deck, after its TAKE_UP cycles |

A start of the ring or a hand-over kicks the starve nodes, which then take 30 to 60 ns to
settle, so we start every case from a snapshot in lock instead. The step from the locating run's
code to the held one disturbs the first corrections of the missing deck, and its TAKE_UP cycles
wait that out. Every case takes LOCKED_CYCLES + 1 reference edges in lock before its loss, and
the corrections of the cycles between them (in the missing deck also the one that holds the stop
decks' snapshot) must agree within loop.LOCATE_SPREAD_PS.

The frequency figure wants 1000 cycles after the last reference edge. Once REF_LOST has closed
the window for good, only the ring, its loads and the held codes act, with ideal supplies and a
fixed temperature, so the circuit settles to a periodic state that repeats every N output cycles.
Each stop case therefore runs FREE_CYCLES (two blocks of 50) after its last edge, and the bench
checks that the last 50 cycles are periodic (the mean period of each group of N cycles within
STEADY_PCT of the others). Blocks 3 to 20 are not simulated, and equal block 2 by that argument.

Note that in stop_low the window that opens for the missing edge parks the ring until REF_LOST
closes it (one P1 cycle of 1.67 ns at tt), which alone makes the first block about 1.3 % slow.
"""
import argparse
import os
import sys
import time

import numpy as np

from grove_edge import blocks, decks, handover, loop, measure, pulses, spice, waves
from grove_edge.waves import crossings

ROOT = spice.ROOT
N = handover.N
F_REF = handover.F_REF
F_TARGET = handover.F_TARGET
T_REF = 1 / F_REF
HALF = T_REF / 2

FREE_CYCLES = 100
BLOCK_CYCLES = 50
STEADY_PCT = 0.05
LOCKED_CYCLES = 2
# At tt the step from the locating run's code to the held one (11 LSB) had settled to within
# 0.2 ps of correction three cycles after the start.
TAKE_UP = 4
SNAPSHOT_LEAD = loop.SNAPSHOT_LEAD

WAVES = handover.WAVES


class Case:
    """One case deck: its reference pulses (rise, fall), the first missing edge, the run's end and
    how many corrections before the loss must agree."""

    def __init__(self, name, reference, first_missing, last_edge, until, checked=LOCKED_CYCLES):
        self.name = name
        self.checked = checked
        self.reference = reference
        self.first_missing = first_missing
        self.last_edge = last_edge
        self.until = until
        self.stop = until + 0.5e-9


def edges_from(first, count):
    return [(rise, rise + HALF) for rise in first + T_REF * np.arange(count)]


class Schedule:
    """The three case decks, each with its first reference edge SNAPSHOT_LEAD after its start."""

    def __init__(self, free_cycles=FREE_CYCLES, take_up=TAKE_UP):
        # room for a ring up to 5 % slow and two cycles spare, so that the last block is whole
        free = (free_cycles + 2) / (0.95 * F_TARGET)
        before = LOCKED_CYCLES + 1

        # take-up, cycles in lock, one rising edge missing, two more edges
        locked = edges_from(SNAPSHOT_LEAD, take_up + before)
        first_missing = SNAPSHOT_LEAD + (take_up + before) * T_REF
        missing = Case("missing", locked + edges_from(first_missing + T_REF, 2), first_missing, None,
                       first_missing + 2 * T_REF + 1.5e-9, LOCKED_CYCLES + 1)
        self.snapshot_at = take_up * T_REF

        # stop high after the last rising edge, stop low after the last falling one
        first_missing = SNAPSHOT_LEAD + before * T_REF
        locked = edges_from(SNAPSHOT_LEAD, before)
        last = first_missing - T_REF
        high = Case("stop_high", locked[:-1], first_missing, last, last + free)
        high.reference.append((last, high.stop + 1e-9))
        low = Case("stop_low", locked, first_missing, first_missing - HALF, first_missing - HALF + free)
        self.cases = [missing, high, low]


def locked_before(case, spans, inj_rises):
    """Every one of the last reference edges before the case was taken by a window."""
    for cycle in range(1, LOCKED_CYCLES + 1):
        expected = case.first_missing - cycle * T_REF
        edges = inj_rises[np.abs(inj_rises - expected) < 1.5e-9]
        if not edges.size or not any(start < edges[0] < close for start, close in spans):
            return False
    return True


def steady_spread_pct(rises, n=N, groups=5):
    """Spread of the mean period over the last groups of n cycles, in % of their mean."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < n * groups + 1:
        raise ValueError(f"{rises.size} rising edges, {n * groups + 1} needed")
    tail = rises[-(n * groups + 1):]
    periods = (tail[n::n] - tail[:-n:n]) / n
    return float(100 * (periods.max() - periods.min()) / periods.mean())


def settled_corrections(case, corrections_time, corrections_ps):
    """Corrections of the cycles that end in the reference edges before the case, the last
    case.checked of which must be whole and agree within loop.LOCATE_SPREAD_PS."""
    count = case.checked
    times = np.asarray(corrections_time, dtype=float)
    values = np.asarray(corrections_ps, dtype=float)[times < case.first_missing - HALF]
    last = values[-count:]
    if last.size < count or not np.all(np.isfinite(last)):
        raise RuntimeError(f"case {case.name}: corrections {np.round(values, 1)} ps before the loss, "
                           f"{count} whole ones needed")
    if np.ptp(last) > loop.LOCATE_SPREAD_PS:
        raise RuntimeError(f"case {case.name}: the ring had not taken up the held code, its last {count} "
                           f"corrections before the loss spread over {np.ptp(last):.1f} ps ({np.round(last, 1)} ps), "
                           f"{loop.LOCATE_SPREAD_PS:g} ps allowed")
    return values


def case_figures(w, vdd, case, report):
    """stop_cycles, shortest pulse in % and, for a stop case, the largest block deviation in %."""
    t = w["time"]
    mid = vdd / 2
    clk = pulses.pulses(t, w["v(clk_out)"], mid)
    clk_rises = crossings(t, w["v(clk_out)"], mid, "rise")
    spans = pulses.windows(t, w["v(xge.sel)"], mid)
    opens = np.array([start for start, _ in spans])
    inj_rises = crossings(t, w["v(xge.inj)"], mid, "rise")
    lost_rises = crossings(t, w["v(ref_lost)"], mid, "rise")

    if not locked_before(case, spans, inj_rises):
        raise RuntimeError(f"case {case.name}: the loop did not take the last {LOCKED_CYCLES} reference edges, "
                           "so it was not locked when the reference failed")
    corrections = measure.corrections(t, w["v(xge.inj)"], w["v(xge.p1)"], w["v(xge.sel)"], vdd, N, T_REF)
    settled = settled_corrections(case, corrections.time, corrections.ps)
    cycles = pulses.stop_cycles(opens[opens < case.until], case.first_missing, T_REF)
    lost = lost_rises[(lost_rises > case.first_missing - T_REF) & (lost_rises < case.until)]

    near = [pulse for pulse in clk if pulse.start + pulse.width > case.first_missing - T_REF
            and pulse.start < case.first_missing + 3 * T_REF]
    pct, pulse = pulses.shortest_pulse_pct(near, 1 / F_TARGET)
    line = (f"{case.name}: corrections {' '.join(f'{value:+.1f}' for value in settled)} ps before the loss, "
            f"last window in reference cycle {cycles} of the loss, REF_LOST "
            + (f"{(lost[0] - case.first_missing) * 1e9:+.2f} ns from the first missing edge" if lost.size else "never set")
            + f", shortest CLK_OUT {'high' if pulse.high else 'low'} {pct:.1f} % at {pulse.start * 1e9:.3f} ns")

    deviation = None
    if case.last_edge is not None:
        free = clk_rises[(clk_rises > case.last_edge) & (clk_rises < case.until)]
        deviation, means = pulses.block_deviation_pct(free, F_TARGET, BLOCK_CYCLES)
        spread = steady_spread_pct(free)
        line += (f", blocks of {BLOCK_CYCLES} cycles at "
                 + " ".join(f"{mean / 1e9:.4f}" for mean in means)
                 + f" GHz, last {5 * N} cycles periodic within {spread:.4f} %")
        if spread > STEADY_PCT:
            raise RuntimeError(f"case {case.name}: the ring has not settled {FREE_CYCLES} cycles after the "
                               f"last edge (spread {spread:.3f} % against {STEADY_PCT} %), so the blocks "
                               "that are not simulated cannot be taken as equal to the last one")
    report(line)
    return cycles, pct, deviation


def case_deck(setup, band, fine, cases, snapshot, snapshot_at=None):
    """The top cell from a snapshot with injection on and LOSS_CLR low, one run a case.

    Every later case alters the reference and runs again from the same .ic lines, which saves
    ngspice's set-up of the circuit. With snapshot_at the first run also measures a snapshot.
    """
    vdd = setup.vdd
    first = cases[0]
    stop = max(case.stop for case in cases)
    text = handover.top_deck(setup, band, fine,
                             f"grove-edge loss-of-reference bench, {' and '.join(case.name for case in cases)}",
                             handover.reference_points(first.reference, vdd), [(0.0, vdd), (stop, vdd)],
                             [(0.0, 0.0), (stop, 0.0)], first.stop, f"refloss_{first.name}.txt",
                             conditions=decks.initial_conditions(snapshot))
    added = ""
    for case in cases[1:]:
        added += (f"destroy all\nalter @vref[pwl] = [ {handover.pwl(handover.reference_points(case.reference, vdd))} ]\n"
                  f"tran 5p {case.stop:g} 0 {decks.MAX_STEP:g}\nwrdata refloss_{case.name}.txt {' '.join(WAVES)}\n")
    if snapshot_at is not None:
        return decks.with_snapshot(text, setup, snapshot_at, added)
    return text.replace("\n.endc\n", "\n" + added + ".endc\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BAND", "FINE"),
                        help="design runs only: skip the code search and hold these codes")
    parser.add_argument("--free-cycles", type=int, default=FREE_CYCLES,
                        help="output cycles simulated after each stop (1000 for the whole span)")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    started = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "refloss" / os.environ.get("SIGNOFF_CORNER", "tt")
    setup = blocks.setup(folder)

    def report(line):
        print(f"# {line}", flush=True)

    # The free ring after a loss runs at the code that the loop held, where the whole deck needs
    # no correction. The ring core runs miss that code by up to 2 % of f at ff_cold.
    if args.codes:
        band, fine = args.codes
        run = setup.folder / "locate"
        loop.locate_run(setup, band, fine, run.name, True, snapshot=True)
    else:
        band, fine, measured = blocks.shared_codes(setup, F_TARGET, report)
        gain = loop.fine_gain_of(measured, band)
        located, located_fine, run = loop.shared_locate(setup, band, fine, gain)
        fine = loop.balance_code(located_fine, located.ps, gain)
        report(f"whole deck at band {band}, fine {located_fine}: mean correction "
               f"{np.mean(located.ps[-loop.LOCATE_CYCLES:]):+.1f} ps, so the codes are held at fine {fine}")
    snapshot = decks.run_snapshot(run, run.name)

    # The missing deck takes up the held code and measures the snapshot that the stop decks start from.
    schedule = Schedule(args.free_cycles)
    missing, high, low = schedule.cases
    vdd = setup.vdd
    result = {"stop_cycles": 0, "min_pulse_pct": np.inf, "freq_dev_pct": 0.0}
    for deck_name, cases, snapshot_at in (("refloss_missing", [missing], schedule.snapshot_at),
                                          ("refloss_stop", [high, low], None)):
        deck = setup.folder / f"{deck_name}.sp"
        deck.write_text(case_deck(setup, band, fine, cases, snapshot, snapshot_at))
        spice.run(deck, setup.folder, timeout=blocks.RUN_TIMEOUT, stepped_op=True)
        for case in cases:
            w = waves.read_wrdata(setup.folder / f"refloss_{case.name}.txt", WAVES)
            cycles, pct, deviation = case_figures(w, vdd, case, report)
            result["stop_cycles"] = max(result["stop_cycles"], cycles)
            result["min_pulse_pct"] = min(result["min_pulse_pct"], pct)
            if deviation is not None:
                result["freq_dev_pct"] = max(result["freq_dev_pct"], deviation)
        if snapshot_at is not None:
            snapshot = decks.run_snapshot(setup.folder, deck_name)

    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"stop_cycles = {result['stop_cycles']}")
    print(f"min_pulse_pct = {result['min_pulse_pct']:.3f}")
    print(f"freq_dev_pct = {result['freq_dev_pct']:.4f}")
    usage = os.times()
    print(f"cpu_s = {time.process_time() - started + usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
