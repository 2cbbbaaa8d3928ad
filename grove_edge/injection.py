"""Injection strength and sampler offset of the top cell at held codes, for the model."""
import math
from typing import NamedTuple

import numpy as np

from grove_edge import decks, waves
from grove_edge.decks import handover_onwards
from grove_edge.measure import edge_lists
from grove_edge.waves import crossings

# N = 8 keeps the decks short; the injection and the sampler see the same edges at any N
N = 8
MAX_STEP = 20e-12
LOSS_CLR = (0.5e-9, 1.5e-9)
# The first edge releases a ring that the window latch parked in the operating point, its fall
# arms the waiting window, and the next edge is the hand-over.
FIRST_EDGE = 2e-9
HANDOVER = 11e-9
SKIP = 2
# A ring parked in the waiting window lands tens of picoseconds off an injected one. Two ordinary
# injections at the caller's period follow the hand-over unmeasured and take most of that out, so
# that the sweep meets the errors it aims at whatever the hand-over's landing.
SETTLING = 2

# Errors aimed at in the first deck, ps. Its edges are placed from the caller's period, which
# can be off the whole deck's by half a percent, some 40 ps a cycle, so the sweep is wide; a
# larger error can reach the window's timeout. Later decks are aimed from what the first one
# measured.
COARSE_PS = (60.0, -60.0, 20.0, -20.0)
RETRY_LATE_PS = 60.0
FINE_POINTS = 5
MAX_DECKS = 3
# where one decision met every error, the next deck steps out by this much on both sides
OUTWARD_PS = 35.0
# Offsets of the reference from the ring's own edge that the window takes. At ss_hot a reference
# about 200 ps ahead raised INJ before the window opened, and at ff_cold one 280 ps late met a
# window that had timed out, so an outward step stays within these.
CAPTURE_PS = (-150.0, 150.0)
# a deck inside the bracket takes enough injections to end the search, up to this many
MAX_POINTS = 8
MIXED_PS = 5.0  # errors this close to the flip may be decided either way
SIGN_RANGE_PS = 90.0  # decisions beyond this error are left out of the flip
# a bracket of the flip this narrow ends the search
RESOLUTION_PS = 10.0
# the last ordinary injection is followed by this many ring periods, for its phase after it
TAIL_PERIODS = 6.5
# the sampler decides within a few ring periods of the injection
DECIDE_WAIT = 4e-9
WAVES = ["v(xge.p1)", "v(xge.inj)", "v(xge.sel)", "v(xge.xsampler.ck)", "v(early)", "v(ref_lost)"]


class Cycles(NamedTuple):
    handover: float  # s, INJ rise of the hand-over
    injected: np.ndarray  # s, INJ rise of each ordinary injection
    own: np.ndarray  # s, the ring's own P1 fall that each injection replaced
    offset_ps: np.ndarray  # INJ rise less that own fall
    moved_ps: np.ndarray  # phase of the ring's falls after the injection less their own phase before it
    period: np.ndarray  # s, ring period in the cycle before each injection


class Strength(NamedTuple):
    strength: float  # share of the error that one injection removes
    intercept_ps: float  # phase moved at zero offset
    residual_ps: float  # rms of the points about the line


class Flip(NamedTuple):
    offset_ps: float  # error at which EARLY flips, positive when the ring ran fast
    polarity: int  # +1 when EARLY = 1 above the offset (ring fast), -1 when below
    below_ps: float  # largest error on the lower side
    above_ps: float  # smallest error on the upper side

    @property
    def bracket_ps(self):
        return self.above_ps - self.below_ps


# measurement

def cycle_fit(falls):
    """Fall time against index over a cycle's free falls, quadratic because the period still drifts."""
    index, times = falls
    if len(index) < 4:
        raise ValueError(f"{len(index)} free P1 falls in a cycle, at least 4 needed")
    return np.polynomial.Polynomial.fit(index, times, 2)


def injection_cycles(p1_falls, injected, n=N, skip=SKIP):
    """Offset met and phase moved by each ordinary injection, from the P1 falls around it.

    injected holds every INJ rise inside a window, the hand-over first. Between two injections
    the ring makes exactly n falls, the injected one first; all but the first skip are its own.
    For the last injection the falls up to the end of the run serve as its following cycle.
    """
    # a hand-over and at least two more
    falls, injected = edge_lists(p1_falls, injected, 3)

    fits, periods = [], []
    bounds = list(injected) + [math.inf]
    for number, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        cycle = falls[(falls > start) & (falls < stop)]
        last = number == len(bounds) - 2
        if (cycle.size != n and not last) or cycle.size > n:
            raise ValueError(f"{cycle.size} P1 falls between injections at {start * 1e9:.3f} ns, {n} expected")
        index = np.arange(cycle.size)
        fit = cycle_fit((index[skip:], cycle[skip:]))
        fits.append(fit)
        periods.append(float(fit.deriv()(n - 0.5)))

    own = np.array([fits[number - 1](n) for number in range(1, len(fits))])
    after = np.array([fits[number](0) for number in range(1, len(fits))])
    return Cycles(float(injected[0]), injected[1:], own, (injected[1:] - own) * 1e12, (after - own) * 1e12,
                  np.array(periods[:-1]))


def after_settling(cycles, settling=SETTLING):
    """The cycles of the aimed injections, without the first settling ones."""
    return Cycles(cycles.handover, *(values[settling:] for values in cycles[1:]))


def strength_fit(offset_ps, moved_ps, least_span_ps=20.0):
    """Slope of the phase moved against the offset met, by least squares."""
    x = np.asarray(offset_ps, dtype=float)
    y = np.asarray(moved_ps, dtype=float)
    if x.shape != y.shape or x.size < 3 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("garbled or too few injections for the strength")
    if np.ptp(x) < least_span_ps:
        raise ValueError(f"offsets span only {np.ptp(x):.1f} ps, {least_span_ps:g} needed")
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.sqrt(np.mean((y - slope * x - intercept) ** 2)))
    # above 2 an injection would leave a larger error of the other sign than it met
    if not 0.05 < slope < 2.0:
        raise ValueError(f"injection strength {slope:.3f} is outside any working injection")
    return Strength(float(slope), float(intercept), residual)


def errors_ps(offset_ps, strength):
    """Error of each injection as the model counts it: the phase it would move at full strength."""
    return np.asarray(offset_ps, dtype=float) + strength.intercept_ps / strength.strength


def decisions(t, early, ck, injected, vdd, wait=DECIDE_WAIT):
    """EARLY (0 or 1) held after each injection; the latch clock must have fired in between."""
    t = np.asarray(t, dtype=float)
    clocks = crossings(t, ck, vdd / 2, "rise")
    result = []
    for edge in np.asarray(injected, dtype=float):
        if not np.any((clocks > edge) & (clocks < edge + wait)):
            raise ValueError(f"the sampler's latch never fired after the injection at {edge * 1e9:.3f} ns")
        index = np.searchsorted(t, edge + wait)
        if index >= t.size:
            raise ValueError(f"the run ends before the decision after {edge * 1e9:.3f} ns")
        level = float(np.asarray(early, dtype=float)[index])
        if vdd * 0.2 < level < vdd * 0.8:
            raise ValueError(f"EARLY at {level:.2f} V after the injection at {edge * 1e9:.3f} ns")
        result.append(int(level > vdd / 2))
    return np.array(result)


def find_flip(error_ps, early):
    """Error at which the decisions change, and on which side EARLY is 1.

    Every decision above the flip must be the same and differ from every one below it, except
    within MIXED_PS of the flip, where noise in the latch may leave either decision; the flip is
    then the middle of that mixed span. Wider mixing means the sampler is not a sign detector
    there, and a ValueError is raised; so is a sweep that never crosses the flip.
    """
    error = np.asarray(error_ps, dtype=float)
    early = np.asarray(early)
    if error.shape != early.shape or error.size < 2 or not np.all(np.isfinite(error)):
        raise ValueError("garbled decisions")
    if not np.all((early == 0) | (early == 1)):
        raise ValueError("decisions must be 0 or 1")
    # Decisions far out on the slow side are not the sampler's sign: at tt a ring 100 ps slow
    # read EARLY = 1, while the flip lies within a few tens of picoseconds of zero.
    near = np.abs(error) <= SIGN_RANGE_PS
    error, early = error[near], early[near]
    if error.size < 2:
        raise ValueError(f"fewer than two decisions within {SIGN_RANGE_PS:g} ps")
    order = np.argsort(error)
    error, early = error[order], early[order]
    changes = np.flatnonzero(early[1:] != early[:-1])
    if changes.size == 0:
        raise ValueError(f"EARLY is {int(early[0])} at every error from {error[0]:.1f} to {error[-1]:.1f} ps")
    if changes.size > 1:
        low, high = error[changes[0] + 1], error[changes[-1]]
        if high - low > MIXED_PS or early[0] == early[-1]:
            pairs = ", ".join(f"{e:.1f}:{d}" for e, d in zip(error, early))
            raise ValueError(f"EARLY changes more than once along the errors ({pairs} ps:EARLY)")
        return Flip(float((low + high) / 2), 1 if early[-1] == 1 else -1, float(low), float(high))
    below, above = error[changes[0]], error[changes[0] + 1]
    return Flip(float((below + above) / 2), 1 if early[-1] == 1 else -1, float(below), float(above))


def outward_targets(error_ps, points=FINE_POINTS, step=OUTWARD_PS, room=(-math.inf, math.inf)):
    """Errors beyond both ends of those tried, for a sweep that met one decision everywhere.

    Only errors within room are aimed at; where one side has none left, every point goes to the other.
    """
    low, high = float(np.min(error_ps)), float(np.max(error_ps))
    steps = step * np.arange(1, points + 1)
    upward = [value for value in high + steps if value <= room[1]]
    downward = [value for value in low - steps if value >= room[0]]
    targets = []
    while len(targets) < points and (upward or downward):
        for side in (upward, downward):
            if side and len(targets) < points:
                targets.append(float(side.pop(0)))
    if not targets:
        raise ValueError(f"no room beyond the errors tried ({low:.1f} to {high:.1f} ps) "
                         f"within the window's capture ({room[0]:.1f} to {room[1]:.1f} ps)")
    return targets


def fine_targets(flip, points=FINE_POINTS, resolution=RESOLUTION_PS, most=MAX_POINTS):
    """Errors to aim at next: evenly inside the bracket of the flip, close enough to end the search."""
    needed = math.ceil((flip.above_ps - flip.below_ps) / resolution) - 1
    count = min(max(points, needed), most)
    share = np.arange(1, count + 1) / (count + 1)
    return list(flip.below_ps + share * (flip.above_ps - flip.below_ps))


# deck

def coarse_edges(targets_ps, period):
    """Rising reference edges: one to arm, the hand-over, SETTLING at the caller's period, then one
    for each aimed error.

    Each ordinary edge comes n ring periods after the one before, plus the error aimed at. The
    first aimed edge meets what the settling injections left of the hand-over's offset as well,
    which is measured like any other.
    """
    edges = [FIRST_EDGE, HANDOVER]
    for target in (0.0,) * SETTLING + tuple(targets_ps):
        edges.append(edges[-1] + N * period + target * 1e-12)
    return np.array(edges)


def aimed_edges(targets_ps, edges, cycles, strength):
    """Reference edges that meet the aimed errors, from a deck that shares the same hand-over and
    settling edges.

    The ring's own edge after the settling injections is the one that deck saw, and each
    injection moves the ring by the fitted line, so the next own edge follows from it and the
    periods measured.
    """
    first = 2 + SETTLING
    delay = float(np.median(cycles.injected - edges[first:first + cycles.injected.size]))
    own = float(cycles.own[0])
    aimed = list(edges[:first])
    for number, target in enumerate(targets_ps):
        offset = (target - strength.intercept_ps / strength.strength) * 1e-12
        aimed.append(own + offset - delay)
        moved = strength.strength * offset + strength.intercept_ps * 1e-12
        own += moved + N * float(cycles.period[min(number + 1, cycles.period.size - 1)])
    return np.array(aimed)


def deck(setup, band, fine, edges, stop, name, shunt=False):
    return decks.held_deck(setup, band, fine, stop, edges, WAVES, name, shunt, clear=LOSS_CLR,
                           title=f"grove-edge injection strength and sampler offset: {name}",
                           initial=".ic v(xge.p1)=0\n", n=N)


def run(setup, band, fine, edges, count, name, report, shunt=False):
    """One deck with the given reference edges; returns the cycles of its count aimed injections,
    after the settling ones, and the decision after each."""
    period = (edges[-1] - edges[1]) / max(edges.size - 2, 1) / N
    # two more edges only draw the last one's half period
    drawn = np.concatenate((edges, edges[-1] + N * period * np.arange(1, 3)))
    stop = edges[-1] + TAIL_PERIODS * period
    decks.ngspice(deck(setup, band, fine, drawn, stop, name, shunt), setup.folder, name)
    w = waves.read_wrdata(setup.folder / f"{name}.txt", WAVES)
    t, vdd = w["time"], setup.vdd
    if np.any(w["v(ref_lost)"][t > LOSS_CLR[1] + 1e-9] > vdd / 2):
        raise RuntimeError(f"REF_LOST rose in the {name} deck")
    injected = handover_onwards(t, w["v(xge.inj)"], w["v(xge.sel)"], vdd)
    if injected.size != count + SETTLING + 1:
        raise RuntimeError(f"{injected.size} injections in the {name} deck, {count + SETTLING + 1} expected")
    every = injection_cycles(crossings(t, w["v(xge.p1)"], vdd / 2, "fall"), injected)
    for offset in every.offset_ps[:SETTLING]:
        report(f"{name}: settling injection {offset:+.2f} ps from the ring's own edge")
    cycles = after_settling(every)
    early = decisions(t, w["v(early)"], w["v(xge.xsampler.ck)"], cycles.injected, vdd)
    for offset, moved, decision in zip(cycles.offset_ps, cycles.moved_ps, early):
        report(f"{name}: reference {offset:+.2f} ps from the ring's own edge, ring moved {moved:+.2f} ps, EARLY {decision}")
    return cycles, early


def measure(setup, band, fine, period, report, shunt=False):
    """Strength and flip from up to MAX_DECKS decks at the held codes; a flip that they leave
    bracketed wider than RESOLUTION_PS raises.

    Each deck takes a hand-over, SETTLING ordinary injections at the caller's period and then ordinary
    injections at chosen offsets from the ring's own edge. The strength is the slope of the phase
    that an injection moves the ring by against the offset it met, and the sampler's offset is the
    error at which EARLY flips. period is the ring's free period at the codes from the caller's own
    runs. The first deck sweeps the error widely. Each later one is aimed with what the first
    measured (the whole deck's periods, the ring's phase after the settling injections) and the
    strength line of all so far: inside the bracket of the flip, or, where every decision was the
    same, out beyond both ends.
    """
    first_edges = coarse_edges(COARSE_PS, period)
    try:
        first, early = run(setup, band, fine, first_edges, len(COARSE_PS), "inject_1", report, shunt)
    except RuntimeError as error:
        # At ss_hot a ring slower than period put the sweep's early end before the window opened.
        report(f"inject_1 lost windows ({error}), so its sweep is run again {RETRY_LATE_PS:g} ps later")
        first_edges = coarse_edges(tuple(target + RETRY_LATE_PS for target in COARSE_PS), period)
        first, early = run(setup, band, fine, first_edges, len(COARSE_PS), "inject_1_again", report, shunt)
    offsets, moved, decisions_so_far = first.offset_ps, first.moved_ps, early
    for deck in range(2, MAX_DECKS + 2):
        strength = strength_fit(offsets, moved)
        errors = errors_ps(offsets, strength)
        if np.all(decisions_so_far == decisions_so_far[0]):
            room = tuple(np.asarray(CAPTURE_PS) + strength.intercept_ps / strength.strength)
            targets = outward_targets(errors, room=room)
        else:
            flip = find_flip(errors, decisions_so_far)
            if flip.bracket_ps <= RESOLUTION_PS:
                return strength, flip
            targets = fine_targets(flip)
        if deck > MAX_DECKS:
            break
        edges = aimed_edges(targets, first_edges, first, strength)
        cycles, early = run(setup, band, fine, edges, len(targets), f"inject_{deck}", report, shunt)
        offsets = np.concatenate((offsets, cycles.offset_ps))
        moved = np.concatenate((moved, cycles.moved_ps))
        decisions_so_far = np.concatenate((decisions_so_far, early))
    flip = find_flip(errors, decisions_so_far)
    raise ValueError(f"the sampler's flip is bracketed only to {flip.bracket_ps:.1f} ps ({flip.below_ps:+.1f} to "
                     f"{flip.above_ps:+.1f} ps) after {MAX_DECKS} decks, {RESOLUTION_PS:g} ps needed")
