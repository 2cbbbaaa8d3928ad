"""Loss-of-reference bench: every block of the top cell but the logic, locked, then the reference fails.

Run by signoff as bench refloss, or by `python -m grove_edge.refloss --corner tt` outside it.
The codes are held at the free-running code for 1.0 GHz from short ring-core runs
(blocks.find_codes), and injection is taken up through a waiting window, so a window opens in
every reference cycle. One deck then holds three cases in a row:

| Case | Reference | After it |
|---|---|---|
| missing | one rising edge left out, the reference then goes on | LOSS_CLR, waiting window, lock again |
| stop_high | stays high after a rising edge for FREE_CYCLES output cycles | returns with a falling edge, LOSS_CLR before it, lock again |
| stop_low | stays low after a falling edge for FREE_CYCLES output cycles | end of the run |

The frequency figure wants 1000 cycles after the last reference edge, that is 1 us of the whole
deck or about 10 CPU minutes a case. Once REF_LOST has closed the window for good, only the
ring, its loads and the held codes act, with ideal supplies and a fixed temperature, so the
circuit settles to a periodic state that repeats every N output cycles. The deck therefore runs
FREE_CYCLES (two blocks of 50) after the last edge of each stop case, which holds the transient
of the last injection and the timeout, and the bench checks that the last 50 cycles are periodic
(the mean period of each group of N cycles within STEADY_PCT of the others); it fails otherwise.
Blocks 3 to 20 are not simulated, and equal block 2 by that argument.
"""
import argparse
import os
import sys
import time

import numpy as np

from grove_edge import blocks, handover, loop, pulses, spice, waves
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

WAVES = handover.WAVES


class Case:
    def __init__(self, name, first_missing, last_edge=None):
        self.name = name
        self.first_missing = first_missing
        self.last_edge = last_edge
        self.until = None


class Schedule:
    """Reference pulses, LOSS_CLR pulses and the cases, in time order."""

    def __init__(self, free_cycles=FREE_CYCLES):
        self.reference = [(3e-9, 8e-9)]
        self.clear = [(4.5e-9, 5.5e-9)]
        self.enable = [(6.5e-9, np.inf)]
        self.cases = []
        # room for a ring up to 5 % slow and two cycles spare, so that the last block is whole
        free = (free_cycles + 2) / (0.95 * F_TARGET)

        # hand-over at 13 ns, then LOCKED_CYCLES ordinary windows
        rise = 13e-9
        rise = self._pulses(rise, 1 + LOCKED_CYCLES)

        # one rising edge missing, two more edges, then a restart
        missing = Case("missing", rise)
        rise = self._pulses(rise + T_REF, 2)
        missing.until = rise - T_REF + 1.5e-9
        self.clear.append((missing.until, missing.until + 1e-9))
        self.cases.append(missing)
        rise = self._pulses(rise, 1 + LOCKED_CYCLES)

        # stop high after the last rising edge, return with a falling edge
        last = rise - T_REF
        high = Case("stop_high", rise, last)
        self.reference[-1] = (last, last + free + 3.5e-9)
        back = self.reference[-1][1]
        high.until = back - 3.5e-9
        self.clear.append((high.until, high.until + 1e-9))
        self.cases.append(high)
        rise = self._pulses(back + HALF, 1 + LOCKED_CYCLES)

        # stop low after the last falling edge
        low = Case("stop_low", rise, rise - HALF)
        low.until = low.last_edge + free
        self.cases.append(low)
        self.stop = low.until + 0.5e-9

    def _pulses(self, rise, count):
        for _ in range(count):
            self.reference.append((rise, rise + HALF))
            rise += T_REF
        return rise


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


def refloss_figures(w, vdd, schedule, report):
    t = w["time"]
    mid = vdd / 2
    clk = pulses.pulses(t, w["v(clk_out)"], mid)
    clk_rises = crossings(t, w["v(clk_out)"], mid, "rise")
    spans = pulses.windows(t, w["v(xge.sel)"], mid)
    opens = np.array([start for start, _ in spans])
    inj_rises = crossings(t, w["v(xge.inj)"], mid, "rise")
    lost_rises = crossings(t, w["v(ref_lost)"], mid, "rise")

    result = {"stop_cycles": 0, "min_pulse_pct": np.inf, "freq_dev_pct": 0.0}
    start = 0.0
    for case in schedule.cases:
        if not locked_before(case, spans, inj_rises):
            raise RuntimeError(f"case {case.name}: the loop did not take the last {LOCKED_CYCLES} reference edges, "
                               "so it was not locked when the reference failed")
        inside = opens[(opens > start) & (opens < case.until)]
        cycles = pulses.stop_cycles(inside, case.first_missing, T_REF)
        lost = lost_rises[(lost_rises > case.first_missing - T_REF) & (lost_rises < case.until)]

        near = [pulse for pulse in clk if pulse.start + pulse.width > case.first_missing - T_REF
                and pulse.start < case.first_missing + 3 * T_REF]
        pct, pulse = pulses.shortest_pulse_pct(near, 1 / F_TARGET)
        line = (f"{case.name}: last window in reference cycle {cycles} of the loss, REF_LOST "
                + (f"{(lost[0] - case.first_missing) * 1e9:+.2f} ns from the first missing edge" if lost.size else "never set")
                + f", shortest CLK_OUT {'high' if pulse.high else 'low'} {pct:.1f} % at {pulse.start * 1e9:.3f} ns")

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
            result["freq_dev_pct"] = max(result["freq_dev_pct"], deviation)
        report(line)
        result["stop_cycles"] = max(result["stop_cycles"], cycles)
        result["min_pulse_pct"] = min(result["min_pulse_pct"], pct)
        start = case.until
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BAND", "FINE"),
                        help="design runs only: skip the code search and time the ring core at these codes")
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
    else:
        band, fine, measured = blocks.find_codes(setup, F_TARGET, report)
        gain = loop.fine_gain_of(measured, band)
        located, fine = loop.locate(setup, band, fine, gain)
        held = loop.balance_code(fine, located.ps, gain)
        report(f"whole deck at band {band}, fine {fine}: mean correction "
               f"{np.mean(located.ps[-loop.LOCATE_CYCLES:]):+.1f} ps, so the codes are held at fine {held}")
        fine = held

    schedule = Schedule(args.free_cycles)
    vdd = setup.vdd
    deck = setup.folder / "refloss.sp"
    deck.write_text(handover.top_deck(setup, band, fine, "grove-edge loss-of-reference bench",
                                      handover.reference_points(schedule.reference, vdd),
                                      handover.control_points(schedule.enable, vdd),
                                      handover.control_points(schedule.clear, vdd), schedule.stop, "refloss.txt"))
    spice.run(deck, setup.folder, timeout=blocks.RUN_TIMEOUT, stepped_op=True)
    w = waves.read_wrdata(setup.folder / "refloss.txt", WAVES)
    result = refloss_figures(w, vdd, schedule, report)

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
