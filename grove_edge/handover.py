"""Hand-over bench: injection enabled at 12 ring phases, every block of the top cell but the logic.

Run by signoff as bench handover, or by `python -m grove_edge.handover --corner tt` outside it.
The band and fine code for 1.0 GHz come from short ring-core runs (blocks.shared_codes). One deck
then holds 13 hand-overs in a row. Each one drops INJ_EN 2 ns after an injection for about 3 ns,
pulses LOSS_CLR, raises INJ_EN 1.5 ns before a falling reference edge and keeps it through the
waiting window and the first ordinary window. While INJ_EN is low the ring runs free from the phase of its
last injection, and the next falling edge comes 6 + j/12 ring periods after it, so hand-overs 1
to 12 arm at 12 phases a twelfth of a ring period apart (hand-over 0 starts from the free ring).
INJ_EN rises at the same offset from that edge, so it sweeps the ring cycle too.

The whole deck runs faster than the ring core at the same code, so its ring reaches the first
ordinary window early. A free run of the deck at that code and 16 codes up gives the code where
the deck runs at 1.0 GHz, and a second deck takes up injection 7 times there, at 6 phases.
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from grove_edge import blocks, decks, pulses, spice, waves
from grove_edge.decks import F_REF, F_TARGET, MAX_STEP, N
from grove_edge.waves import crossings

ROOT = spice.ROOT
EDGE = 100e-12

# schedule, from each injection that ends a hand-over
DISABLE = 2e-9
CLEAR = (2.5e-9, 3.5e-9)
ENABLE_LEAD = 1.5e-9
FREE_PERIODS = 6
PHASES = 12
FIRST_ARMING = 8e-9

# free runs of the whole deck, and the hand-overs at the code where it runs at 1.0 GHz
FREE_SETTLE = 40e-9
FREE_SPAN = 20e-9
FREE_CODE_SETTLE = 10e-9
FREE_STEP = 16
ON_FREQUENCY_PHASES = 6

WAVES = ["v(clk_out)", "v(xge.p1)", "v(xge.sel)", "v(xge.selb)", "v(xge.inj)", "v(ref_lost)", "v(inj_en)"]


def pwl(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def reference_points(pairs, vdd):
    """Reference with 100 ps edges, high over each (rise, fall) pair."""
    points = [(0.0, 0.0)]
    for rise, fall in pairs:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def control_points(spans, vdd):
    """A control input, high over each (start, stop) span, with 100 ps edges."""
    points = [(0.0, 0.0)]
    for start, stop in spans:
        points += [(start, 0.0), (start + EDGE, vdd)]
        if np.isfinite(stop):
            points += [(stop, vdd), (stop + EDGE, 0.0)]
    return points


def top_deck(setup, band, fine, title, reference, inj_en, loss_clr, stop, waves_file, initial="v(xge.p1)=0",
             probes=WAVES, max_step=MAX_STEP, conditions=None, fine_steps=None):
    """The top cell with the reference through a kit buffer and the logic's outputs held.

    conditions, whole .ic lines (a snapshot's), replace the kick that initial sets. With
    fine_steps, a list of (time, code), the fine code follows it instead of fine.
    """
    vdd = setup.vdd
    if conditions is None:
        conditions = f"* The ring is enabled from the operating point, so it is started from a kick.\n.ic {initial}\n"
    levels = "".join(f"vb{bit} B{bit} 0 {level * vdd:g}\n"
                     for bit, level in zip(reversed(range(blocks.BAND_BITS)), blocks.bits(band, blocks.BAND_BITS)))
    if fine_steps is None:
        levels += "".join(f"vf{bit} F{bit} 0 {level * vdd:g}\n"
                          for bit, level in zip(reversed(range(blocks.FINE_BITS)), blocks.bits(fine, blocks.FINE_BITS)))
    else:
        levels += decks.stepped_sources("F", fine_steps, blocks.FINE_BITS, vdd)
    nsel1, nsel0 = blocks.bits(N - 8, 2)
    return f"""{title}
.include {setup.header}
.include {setup.cells}
.include {ROOT / 'circuits' / 'grove_edge.sp'}
.include {setup.kit}
.param vdd={vdd}
.option method=trap klu noopiter rshunt=1e9

* supplies: analog blocks, and the kit cells of the logic interface
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference from a kit buffer
vref ref_source 0 pwl({pwl(reference)})
xref ref_source 0 0 vddd vddd REF_IN sky130_fd_sc_hd__buf_4
cw_ref REF_IN 0 20f

* logic outputs, through the top cell's kit buffers
{levels}vnsel1 NSEL1 0 {nsel1 * vdd:g}
vnsel0 NSEL0 0 {nsel0 * vdd:g}
vbias_en BIAS_EN 0 {vdd}
vinj_en INJ_EN 0 pwl({pwl(inj_en)})
vloss_clr LOSS_CLR 0 pwl({pwl(loss_clr)})

xge vdda vddd 0 REF_IN CLK_OUT B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0
+ INJ_EN LOSS_CLR BIAS_EN EARLY DIV CLK50 REF_LOST grove_edge

* logic inputs, about 50 um of wire each
cw_early EARLY 0 5f
cw_div DIV 0 5f
cw_clk50 CLK50 0 20f
cw_ref_lost REF_LOST 0 5f

* serializer load
{blocks.serializer_load('CLK_OUT')}
{conditions}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 {max_step:g}
wrdata {waves_file} {' '.join(probes)}
.endc
.end
"""


class Schedule:
    """Reference edges and control spans of the hand-overs, at phases steps a ring period apart."""

    def __init__(self, ring_period, phases=PHASES):
        self.arming = []
        self.enable = []
        self.phase_target = []
        reference = [(3e-9, FIRST_ARMING)]
        clear = [(FIRST_ARMING - 3.5e-9, FIRST_ARMING - 2.5e-9)]
        arming = FIRST_ARMING
        for index in range(phases + 1):
            handover = arming + 0.5 / F_REF
            ordinary = handover + 1 / F_REF
            self.arming.append(arming)
            self.enable.append((arming - ENABLE_LEAD, ordinary + DISABLE))
            self.phase_target.append(None if index == 0 else (index - 1) / phases)
            if index == phases:
                reference += [(handover, handover + 0.5 / F_REF), (ordinary, ordinary + 0.5 / F_REF)]
                self.stop = ordinary + DISABLE + 1e-9
                break
            arming = ordinary + (FREE_PERIODS + index / phases) * ring_period
            reference += [(handover, handover + 0.5 / F_REF), (ordinary, arming)]
            clear.append((ordinary + CLEAR[0], ordinary + CLEAR[1]))
        self.reference = reference
        self.clear = clear


def free_schedule(first, second):
    """Fine code steps of the free run, the span timed at each code and the run's end."""
    change = FREE_SETTLE + FREE_SPAN
    spans = [(FREE_SETTLE, change), (change + FREE_CODE_SETTLE, change + FREE_CODE_SETTLE + FREE_SPAN)]
    return [(0.0, first), (change, second)], spans, spans[-1][1] + 0.5e-9


def span_frequency(rises, start, stop):
    """Mean frequency of the rising edges from start to stop, over whole cycles."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 3:
        raise RuntimeError(f"{inside.size} P1 rises from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: the free ring stopped")
    return (inside.size - 1) / (inside[-1] - inside[0])


def on_frequency_code(codes, frequencies, target=F_TARGET):
    """Fine code nearest target, with the period linear in the code through two free runs."""
    (first, second), (f_first, f_second) = codes, frequencies
    slope = (1 / f_second - 1 / f_first) / (second - first)
    if not slope > 0:
        raise RuntimeError(f"the free ring ran at {f_first / 1e9:.4f} GHz at fine {first} and "
                           f"{f_second / 1e9:.4f} GHz at fine {second}: no slower at the higher code")
    code = int(round(first + (1 / target - 1 / f_first) / slope))
    if not 0 <= code <= blocks.FINE_TOP:
        raise RuntimeError(f"the whole deck's free ring reaches {target / 1e9:g} GHz at fine {code}, "
                           "outside the fine range")
    return code, 1 / (1 / f_first + slope * (code - first))


def deck_free_frequencies(setup, band, codes, report):
    """Free-running frequency of the whole deck at two fine codes, in one run with the reference on."""
    steps, spans, stop = free_schedule(*codes)
    vdd = setup.vdd
    reference = [(rise, rise + 0.5 / F_REF) for rise in np.arange(2e-9, stop, 1 / F_REF)]
    deck = setup.folder / "handover_free.sp"
    deck.write_text(top_deck(setup, band, codes[0], "grove-edge hand-over bench, free runs of the whole deck",
                             reference_points(reference, vdd), [(0.0, 0.0)], [(0.0, 0.0)], stop,
                             "handover_free.txt", probes=["v(xge.p1)"], fine_steps=steps))
    spice.run(deck, setup.folder, timeout=blocks.RUN_TIMEOUT, stepped_op=True)
    w = waves.read_wrdata(setup.folder / "handover_free.txt", ["v(xge.p1)"])
    rises = crossings(w["time"], w["v(xge.p1)"], vdd / 2, "rise")
    frequencies = [span_frequency(rises, start, end) for start, end in spans]
    for code, hz in zip(codes, frequencies):
        report(f"whole deck free at band {band}, fine {code}: {hz / 1e9:.4f} GHz")
    return frequencies


def handover_figures(w, vdd, schedule, ring_period, report, label="hand-over"):
    t = w["time"]
    mid = vdd / 2
    clk = pulses.pulses(t, w["v(clk_out)"], mid)
    spans = pulses.windows(t, w["v(xge.sel)"], mid)
    inj_rises = crossings(t, w["v(xge.inj)"], mid, "rise")
    inj_falls = crossings(t, w["v(xge.inj)"], mid, "fall")
    p1_rises = crossings(t, w["v(xge.p1)"], mid, "rise")
    changes, overlaps, closes = pulses.select_overlaps(t, w["v(xge.sel)"], w["v(xge.selb)"], mid)

    worst = np.inf
    missed = []
    for index, ((start, stop), arming) in enumerate(zip(schedule.enable, schedule.arming)):
        armed = inj_falls[np.abs(inj_falls - arming) < 1e-9]
        before = p1_rises[p1_rises < armed[0]] if armed.size else np.array([])
        if not before.size:
            raise RuntimeError(f"{label} {index}: no INJ fall or no P1 rise before it near {arming * 1e9:.2f} ns")
        phase = (armed[0] - before[-1]) / ring_period

        taken = [edge for edge in inj_rises if start < edge < stop
                 and any(open_ < edge < close for open_, close in spans)]
        if len(taken) < 2:
            missed.append(f"{label} {index} took {len(taken)}")

        inside = [pulse for pulse in clk if pulse.start + pulse.width > start and pulse.start < stop]
        pct, pulse = pulses.shortest_pulse_pct(inside, 1 / F_TARGET)
        inside_block = (changes > start) & (changes < stop)
        opening, closing = overlaps[inside_block & ~closes], overlaps[inside_block & closes]
        worst = min(worst, pct)
        target = schedule.phase_target[index]
        report(f"{label} {index}: arming INJ fall {100 * phase:.1f} % of the ring cycle after a P1 rise"
               + (f" (step {100 * target:.1f} %)" if target is not None else " (free ring)")
               + f", shortest CLK_OUT {'high' if pulse.high else 'low'} {pct:.1f} % at {pulse.start * 1e9:.3f} ns"
               + (f", SEL and SELB both high {opening.min() * 1e12:.1f} to {opening.max() * 1e12:.1f} ps at openings"
                  if opening.size else "")
               + (f", {closing.min() * 1e12:.1f} to {closing.max() * 1e12:.1f} ps at closes" if closing.size else ""))
    if missed:
        raise RuntimeError(f"{', '.join(missed)} reference edges inside a window while INJ_EN was high; "
                           "the waiting window and the first ordinary window must both take one")
    return worst, overlaps, closes


def handover_run(setup, band, fine, schedule, ring_period, name, title, report, label="hand-over"):
    """One deck of hand-overs on the schedule; returns handover_figures."""
    vdd = setup.vdd
    deck = setup.folder / f"{name}.sp"
    deck.write_text(top_deck(setup, band, fine, title, reference_points(schedule.reference, vdd),
                             control_points(schedule.enable, vdd), control_points(schedule.clear, vdd),
                             schedule.stop, f"{name}.txt"))
    spice.run(deck, setup.folder, timeout=blocks.RUN_TIMEOUT, stepped_op=True)
    w = waves.read_wrdata(setup.folder / f"{name}.txt", WAVES)
    return handover_figures(w, vdd, schedule, ring_period, report, label)


def codes(setup, given, report):
    """Band, fine code for 1.0 GHz and the ring core's period there, searched unless a design run names the codes.

    The search need not have run its last fine code, so the period is then taken from the fine
    codes that it ran in the same band (blocks.period_fit, at most the three nearest).
    """
    if given:
        band, fine = given
        return band, fine, 1 / blocks.free_frequency(setup, band, fine)
    band, fine, measured = blocks.shared_codes(setup, F_TARGET, report)
    if (band, fine) in measured:
        return band, fine, 1 / measured[band, fine]
    ran = sorted((abs(code - fine), code) for (at, code), frequency in measured.items() if at == band and frequency > 0)
    if len(ran) < 2:
        raise RuntimeError(f"the code search ran fewer than two fine codes in band {band}")
    nearest = [code for _, code in ran[:3]]
    fit = blocks.period_fit(nearest, [measured[band, code] for code in nearest])
    return band, fine, float(np.polyval(fit, fine))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BAND", "FINE"),
                        help="design runs only: skip the code search and time the ring core at these codes")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    started = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "handover" / os.environ.get("SIGNOFF_CORNER", "tt")
    setup = blocks.setup(folder)

    def report(line):
        print(f"# {line}", flush=True)

    band, fine, ring_period = codes(setup, args.codes, report)
    report(f"band {band}, fine {fine}: ring core at {1e-9 / ring_period:.4f} GHz")

    worst, overlaps, closes = handover_run(setup, band, fine, Schedule(ring_period), ring_period, "handover",
                                           "grove-edge hand-over bench", report)
    if not closes.any() or closes.all():
        raise RuntimeError("the run has no window that both opened and closed")

    # hand-overs with the whole deck's free ring on frequency
    free_codes = (fine, fine + FREE_STEP if fine + FREE_STEP <= blocks.FINE_TOP else fine - FREE_STEP)
    on_fine, on_hz = on_frequency_code(free_codes, deck_free_frequencies(setup, band, free_codes, report))
    report(f"band {band}, fine {on_fine}: whole deck free at {on_hz / 1e9:.4f} GHz between the two runs")
    on_worst, _, _ = handover_run(setup, band, on_fine, Schedule(1 / on_hz, ON_FREQUENCY_PHASES), 1 / on_hz,
                                  "handover_on_frequency", "grove-edge hand-over bench, whole deck's free ring on frequency",
                                  report, "on frequency, hand-over")

    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"min_pulse_pct = {worst:.3f}")
    print(f"on_frequency_fine_code = {on_fine}")
    print(f"on_frequency_min_pulse_pct = {on_worst:.3f}")
    # negative: both low for that long
    print(f"sel_overlap_open_min_ps = {overlaps[~closes].min() * 1e12:.2f}")
    print(f"sel_overlap_open_max_ps = {overlaps[~closes].max() * 1e12:.2f}")
    print(f"sel_overlap_close_min_ps = {overlaps[closes].min() * 1e12:.2f}")
    print(f"sel_overlap_close_max_ps = {overlaps[closes].max() * 1e12:.2f}")
    usage = os.times()
    print(f"cpu_s = {time.process_time() - started + usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
