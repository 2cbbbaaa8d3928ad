"""Band plan of the ring on transistors: band ends, overlap, fine steps and held-code drift.

Every figure comes from ngspice runs of the schematic at the corner that signoff names (or
--corner), nothing from a model. The coarse DAC's current is found at all 64 codes from one
operating point of 64 DAC copies on one bias (blocks.dac_deck). The ring core (bias, coarse_dac,
ring, fine_loads, with edge_gen, window, divider, sampler and out_buffer into the serializer load
on its nodes) is run in transient at four knot bands with fine codes 0 and 127, and the band
ends in between are interpolated against the DAC's current (monotone cubic in log-log). Further
transient runs measure the band ends of the neighbouring pair with the least predicted overlap,
the settled fine steps at the 1.0 GHz band and the ring's settled period at the 1.0 GHz code with
the reference held low and held high (one run), and the drift of that code over -40 to 125 C
and 1.71 to 1.89 V (four runs in one ngspice). The band-end and fine runs share one ngspice in
pipe mode, which loads the circuit once. A failed run, a ring that does not oscillate or
an interpolation that misses a measured band by over 1 % stops the bench.
"""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from grove_edge import blocks, spice, waves

F_TARGET = 1.0e9
FINE_TOP = (1 << blocks.FINE_BITS) - 1
FINE_MID = 1 << (blocks.FINE_BITS - 1)
BANDS = 1 << blocks.BAND_BITS
KNOTS = (63, 0, 31, 12)
DRIFT_TEMPS = (-40, 125)
DRIFT_SUPPLIES = (1.71, 1.89)
INTERPOLATION_LIMIT_PCT = 1.0
MARGIN_PCT = 1.0

# transient timing: the ring settles for FIRST_SETTLE after it starts, and for SETTLE_PERIODS
# after each change of the fine code, then WINDOW_PERIODS are measured
REFERENCE_FALL = 0.2e-9
KICK = 0.4e-9
FIRST_SETTLE = 6e-9
SETTLE_PERIODS = 2
WINDOW_PERIODS = 4
STEPS_A_PERIOD = 50
GUESS_SPREAD = 1.3
FIRST_SPREAD = 1.45
GOOD_SPREAD = 1.12
DRIFT_SPREAD = 1.5
MIN_PERIODS = 3
RUN_TIMEOUT = 3600  # s, not shorter than the bench's own minutes in the signoff configuration

# The fine run times differences under 1 ps, so its ring runs from the operating point and is
# first timed after FINE_SETTLE, once the starve nodes have recovered from the start. Read 7 to
# 48 ns after a kicked start, fine_dnl_lsb was 0.74 against about -0.1 settled (tt, band 18).
# Code 64 is read before and after 63 to cancel the drift that is left.
# A step of the reference level kicks VSN and VSP by 0.1 to 0.2 mV. At tt the period's shift
# fell from 0.5 ps just after the step to about 0.22 ps over 35 ns, so a change of level
# settles for REFERENCE_SETTLE.
FINE_SETTLE = blocks.FINE_SETTLE
REFERENCE_SETTLE = 40e-9

# Gmin stepping can drive the voltage coefficient of the kit's xhigh_po model out of range (seen
# at 125 C, 1.89 V), and so can a plain Newton step (seen at ss_hot). A run that prints the
# overflow is run again from the next start; source stepping converged clean where both others
# overflowed.
RANGE_ERROR = "out of range for ^"
OP_STARTS = {"gmin": " noopiter", "newton": "", "source": " noopiter gminsteps=0"}

class Segment(NamedTuple):
    fine: int
    reference: str
    start: float
    stop: float


class FineSteps(NamedTuple):
    lsb_pct: float
    span_pct: float
    dnl_lsb: float


# measurement

def schedule(codes, period, running=False):
    """Segments of a run that holds each fine code (or fine code and reference level) in turn.

    The ring starts at KICK, or at the operating point if running. period is the longest period
    expected, which sets the settling and measuring times. The reference is held low unless a
    code says otherwise. A change of the reference level settles for REFERENCE_SETTLE.
    """
    first = FINE_SETTLE if running else KICK + FIRST_SETTLE
    segments = []
    start = 0.0
    for index, code in enumerate(codes):
        fine, reference = (code, "low") if isinstance(code, (int, np.integer)) else code
        if not 0 <= fine <= FINE_TOP:
            raise ValueError(f"fine code {fine} out of range")
        if reference not in ("high", "low"):
            raise ValueError(f"reference level must be 'high' or 'low', not {reference!r}")
        if index == 0:
            settle = first
        elif reference != segments[-1].reference:
            settle = REFERENCE_SETTLE
        else:
            settle = SETTLE_PERIODS * period
        length = settle + (WINDOW_PERIODS + 0.5) * period
        segments.append(Segment(int(fine), reference, start, start + length))
        start += length
    return segments


def segment_periods(t, v, level, segments, window):
    """Mean period of the falls of v through level in the last window of each segment."""
    falls = waves.crossings(t, v, level, "fall")
    periods = []
    for segment in segments:
        inside = falls[(falls >= segment.stop - window) & (falls <= segment.stop)]
        if inside.size < MIN_PERIODS + 1:
            raise RuntimeError(f"{inside.size} falls at fine code {segment.fine} in {window * 1e9:.2f} ns: "
                               "the ring does not oscillate, or far slower than expected")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return periods


def _bands(f_hi, f_lo):
    f_hi = np.asarray(f_hi, dtype=float)
    f_lo = np.asarray(f_lo, dtype=float)
    if f_hi.ndim != 1 or f_hi.shape != f_lo.shape or f_hi.size < 2:
        raise ValueError(f"band ends must be two equal lists of at least two bands, not {f_hi.shape} and {f_lo.shape}")
    if not (np.all(np.isfinite(f_hi)) and np.all(np.isfinite(f_lo)) and np.all(f_lo > 0)):
        raise ValueError("band ends must be finite and positive")
    if np.any(f_hi <= f_lo):
        raise ValueError(f"fine code 0 is not faster than 127 at band {int(np.argmax(f_hi <= f_lo))}")
    return f_hi, f_lo


def overlaps(f_hi, f_lo):
    """(f_hi(k) - f_lo(k+1)) / (f_hi(k) - f_lo(k)) for each neighbouring pair k, k+1."""
    f_hi, f_lo = _bands(f_hi, f_lo)
    return (f_hi[:-1] - f_lo[1:]) / (f_hi[:-1] - f_lo[:-1])


def least_overlap(f_hi, f_lo):
    """Least overlap in percent of the lower band, and the lower band of that pair."""
    values = overlaps(f_hi, f_lo)
    band = int(np.argmin(values))
    return 100 * float(values[band]), band


def fine_steps(t0, t127, t63, t64):
    """LSB and span in percent of f at code 64, and the step from 63 to 64 less one LSB.

    Arguments are periods. The fine loads add capacitance, so the period is close to linear
    in the code and the LSB is taken as a period step.
    """
    periods = np.array([t0, t127, t63, t64], dtype=float)
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise ValueError("fine periods must be finite and positive")
    if t127 <= t0:
        raise ValueError("fine code 127 is not slower than code 0")
    lsb = (t127 - t0) / FINE_TOP
    return FineSteps(100 * lsb / t64, 100 * (1 / t0 - 1 / t127) * t64, (t64 - t63) / lsb - 1)


def fine_order(held):
    """Codes of the fine run: 0, 127, 64, 63, 64 again, then the held code with the reference low and high."""
    return [0, FINE_TOP, FINE_MID, FINE_MID - 1, FINE_MID, (held, "low"), (held, "high")]


def fine_periods(found):
    """t0, t127, t63, t64 and the held code's periods with the reference low and high, from a run in fine_order.

    The two readings of code 64 are averaged.
    """
    if len(found) != len(fine_order(0)):
        raise ValueError(f"{len(found)} periods from a fine run of {len(fine_order(0))} codes")
    t0, t127, mid, below, mid_again, low, high = found
    return t0, t127, below, (mid + mid_again) / 2, low, high


def drift_pct(frequencies, nominal):
    """Peak-to-peak spread of a held code's frequencies in percent of the nominal one."""
    values = np.asarray(list(frequencies), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not nominal > 0:
        raise ValueError("drift needs at least two finite frequencies and a positive nominal")
    return 100 * float(values.max() - values.min()) / nominal


def interpolate_bands(currents, known):
    """Frequency at every code from the frequencies known at a few codes, against the current.

    A monotone cubic (PCHIP) through the known points in log current and log frequency, and
    straight lines along the end segments beyond them, where the cubic's ends can turn over.
    known is {code: Hz}; currents holds every code's current.
    """
    from scipy.interpolate import PchipInterpolator

    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise ValueError("currents must be finite and positive")
    codes = sorted(known)
    if len(codes) < 2:
        raise ValueError("two known codes at least")
    x = np.log(currents[codes])
    y = np.log([known[code] for code in codes])
    order = np.argsort(x)
    if np.any(np.diff(x[order]) <= 0):
        raise ValueError("known codes must have distinct currents")
    x, y = x[order], y[order]
    at = np.log(currents)
    values = PchipInterpolator(x, y, extrapolate=False)(at)
    below, above = at < x[0], at > x[-1]
    values[below] = y[0] + (at[below] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    values[above] = y[-1] + (at[above] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(values)


def code_for(f_hi, f_lo, target):
    """Band whose fine range holds target nearest its middle, in period terms, and its fine code."""
    f_hi, f_lo = _bands(f_hi, f_lo)
    best = None
    for band in range(f_hi.size):
        if not f_lo[band] <= target <= f_hi[band]:
            continue
        fine = FINE_TOP * (1 / target - 1 / f_hi[band]) / (1 / f_lo[band] - 1 / f_hi[band])
        if best is None or abs(fine - FINE_MID) < abs(best[1] - FINE_MID):
            best = (band, fine)
    if best is None:
        raise RuntimeError(f"no band reaches {target / 1e9:g} GHz")
    return best[0], int(round(best[1]))


# decks

def fine_sources(segments, vdd, edge=50e-12):
    """Fine bits from stepped sources through kit buffers, one level per segment."""
    return blocks.stepped_levels("f", [(segment.start, segment.fine) for segment in segments], blocks.FINE_BITS,
                                 vdd, edge=edge)


def reference_source(segments, vdd, edge=100e-12):
    """REF_IN from a kit buffer, high at the operating point so that INJ closes the window.

    It then follows the level of each segment, the first one's from REFERENCE_FALL.
    """
    points = [f"0 {vdd:g}"]
    level = 1
    for segment in segments:
        value = int(segment.reference == "high")
        if value != level:
            at = max(segment.start, REFERENCE_FALL)
            points.append(f"{at:g} {level * vdd:g} {at + edge:g} {value * vdd:g}")
            level = value
    return f"""vref_in ref_source 0 pwl({' '.join(points)})
xref ref_source 0 0 vddd vddd ref_in sky130_fd_sc_hd__buf_4
cw_ref ref_in 0 20f
"""


def temperature(temp):
    return "" if temp is None else f".temp {temp:g}\n"


def ring_deck(setup, name, band, codes, frequency, spread=GUESS_SPREAD, temp=None, vdd=None, start="gmin",
              running=False):
    """Ring core with edge_gen and every next stage at a held band, holding each fine code in turn.

    The operating point holds the ring's nodes at mid-supply, so that its starve devices already
    carry about their running current, and EN pulses low once to start it. Released from a stopped
    ring, the starve nodes took over 20 ns to settle to 0.1 % of the period. Without the held
    nodes the operating point of the running ring did not converge in 10 minutes. With running,
    EN stays high and the ring starts from the held nodes alone, with a smaller kick.

    start names how the operating point begins, one of OP_STARTS (see RANGE_ERROR). The node
    shunts are those of blocks.core, on every node but the bias's and DAC's.
    """
    vdd = setup.vdd if vdd is None else vdd
    cells = setup.cells
    segments = schedule(codes, spread / frequency, running)
    options = OP_STARTS[start]
    enable = (f"{vdd:g}" if running else
              f"pwl(0 {vdd:g} {KICK:g} {vdd:g} {KICK + 50e-12:g} 0 {KICK + 200e-12:g} 0 {KICK + 250e-12:g} {vdd:g})")
    step = 1 / (spread * frequency * STEPS_A_PERIOD)
    inst = blocks.instance
    core_cells = [inst(cells, 'xbias', 'bias', {'VDD': 'vdda', 'VSS': '0', 'EN': 'bias_en'}),
                  inst(cells, 'xdac', 'coarse_dac', {'VDD': 'vdda', 'VSS': '0'})]
    ring = [inst(cells, 'xring', 'ring', {'VDD': 'vdda', 'VSS': '0', 'EN': 'ring_en'}),
            inst(cells, 'xfine', 'fine_loads', {'VDD': 'vdda', 'VSS': '0'}),
            inst(cells, 'xedge', 'edge_gen', {'VDD': 'vdda', 'VSS': '0', 'VSN': 'vsne', 'VSP': 'vspe'})]
    stages = [inst(cells, 'xwindow', 'window', {'VDD': 'vdda', 'VSS': '0', 'INJ_EN': 'ctl1', 'LOSS_CLR': 'ctl0'}),
              inst(cells, 'xdivider', 'divider', {'VDD': 'vdda', 'VSS': '0', 'CLK': 'p1'}),
              inst(cells, 'xsampler', 'sampler', {'VDD': 'vdda', 'VSS': '0', 'INP': 'p3', 'INN': 'vth'}),
              inst(cells, 'xbuffer', 'out_buffer', {'VDD': 'vdda', 'VSS': '0', 'IN': 'p1', 'OUT': 'clk_out'})]
    return f"""grove-edge ring core at band {band}, fine codes {' '.join(str(segment.fine) for segment in segments)}
.include {setup.header}
.include {cells}
.include {setup.kit}
{temperature(temp)}.param vdd={vdd:g}
.option method=trap klu{options}
{blocks.ring_start(vdd)}
* supplies
vdda vdda 0 {vdd:g}
vddd vddd 0 {vdd:g}

* codes and controls through kit buffers
{blocks.held_levels('b', band, blocks.BAND_BITS, vdd)}{fine_sources(segments, vdd)}{blocks.held_levels('nsel', 2, 2, vdd)}{blocks.held_levels('ctl', 0, 2, vdd)}vbias_en bias_en 0 {vdd:g}
ven_in en_in 0 {enable}
xen en_in 0 0 vddd vddd ring_en sky130_fd_sc_hd__buf_1
{reference_source(segments, vdd)}
* ring core, and edge_gen on the DAC's second starve pair
{chr(10).join(core_cells)}
{ring[0]}
{blocks.RING_ROUTES}{ring[1]}
{ring[2]}

* next stages: window with injection off, divider, sampler and out_buffer into the serializer
{chr(10).join(stages)}
{blocks.serializer_load('clk_out')}
* node shunts for the operating point
{blocks.node_shunts(cells, core_cells + ring + stages)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1)
tran 5p {segments[-1].stop:g} 0 {step:g}
wrdata {name}.txt v(p1)
.endc
.end
"""


# Stand-in supply of a drift deck's first pass. Every level that it gives is then written as the
# deck's parameter vdd, so that alterparam and reset can move the supply of the whole deck.
SUPPLY_MARK = 1.23456789


def drift_deck(setup, name, band, fine, frequency, spread, points, start="gmin"):
    """Ring core at a held code, run once at each (temperature, supply) of points in one ngspice.

    The temperature changes by option temp, which sets the analysis temperature as a .temp line
    does, and the supply by alterparam and reset, which reload the deck at the new vdd. Run i
    writes v(p1) to {name}_{i}.txt.
    """
    temp, vdd = points[0]
    text = ring_deck(setup, name, band, [fine], frequency, spread, temp, SUPPLY_MARK, start)
    text = text.replace(f".param vdd={SUPPLY_MARK:g}", f".param vdd={vdd:g}")
    for value, expression in ((SUPPLY_MARK, "{vdd}"), (SUPPLY_MARK / 2, "{vdd/2}")):
        text = re.sub(rf"(?<![\w.]){re.escape(f'{value:g}')}(?![\w.])", expression, text)
    if re.search(r"1\.2345|0\.61728", text):
        raise RuntimeError("a level of the drift deck is not written as the parameter vdd")
    found = re.search(r"^(tran .*)\nwrdata \S+ v\(p1\)$", text, re.M)
    if not found:
        raise RuntimeError("ring deck has no transient run to repeat")
    runs = []
    for index, (temp, supply) in enumerate(points):
        # reset drops the list of saved vectors, so it is given again
        if index and supply != points[index - 1][1]:
            runs += [f"alterparam vdd={supply:g}", "reset", "save v(p1)"]
        if index:
            runs.append(f"option temp={temp:g}")
        runs += [found.group(1), f"wrdata {name}_{index}.txt v(p1)"]
    return text.replace(found.group(0), "\n".join(runs))


# runs

# sources that the shared process sets by alter: code bits, REF_IN and the ring's enable
SOURCE = re.compile(r"^(v(?:[bf]\d+|ref|en)_in) (\S+) 0 (.+)$")


def deck_parts(text):
    """Circuit lines, {source: value} of the SOURCE lines and the tran and wrdata lines of a deck.

    None for a deck that is not one transient run written out, such as the drift deck.
    """
    circuit, sources, runs = [], {}, []
    for line in text.splitlines()[1:]:
        found = SOURCE.match(line)
        if found:
            sources[found.group(1)] = found.group(3)
            circuit.append(f"{found.group(1)} {found.group(2)} 0")
        elif line.startswith(("tran ", "wrdata ")):
            runs.append(line)
        else:
            circuit.append(line)
    if [line.split()[0] for line in runs] != ["tran", "wrdata"]:
        return None
    return circuit, sources, runs


class SharedProcess:
    """ngspice in pipe mode on a ring deck, which runs each later deck of the same circuit by alter.

    Such decks differ only in the values of their SOURCE lines, so each pays the circuit's set-up
    once. A source that has held a PWL keeps it in the transient whatever its dc value, so a DC
    value is then written as a flat PWL.
    """

    def __init__(self, folder, name, text, timeout=RUN_TIMEOUT):
        self.circuit, self.values, runs = deck_parts(text)
        self.pwl = {source: value.startswith("pwl(") for source, value in self.values.items()}
        deck = Path(folder) / f"{name}_shared.sp"
        deck.write_text("\n".join(line for line in text.splitlines() if line not in runs) + "\n")
        self.pipe = spice.Pipe(deck, folder, timeout)
        self.count = 0

    def holds(self, parts):
        return parts is not None and parts[0] == self.circuit

    def run(self, parts):
        _, sources, runs = parts
        commands = ["destroy all"] if self.count else []
        for source, value in sources.items():
            if value == self.values[source]:
                continue
            if value.startswith("pwl("):
                commands.append(f"alter @{source}[pwl] = [ {value[4:-1]} ]")
                self.pwl[source] = True
            elif self.pwl[source]:
                commands.append(f"alter @{source}[pwl] = [ 0 {value} ]")
            else:
                commands.append(f"alter {source} dc={value}")
            self.values[source] = value
        self.count += 1
        return self.pipe.command("\n".join(commands + runs))


class Bench:
    def __init__(self, setup, report=print):
        self.setup = setup
        self.report = report
        self.runs = 0
        self.shared = None

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        shared, self.shared = self.shared, None
        if shared is not None:
            shared.pipe.__exit__(kind, value, trace)

    def ngspice(self, name, text):
        deck = self.setup.folder / f"{name}.sp"
        deck.write_text(text)
        self.runs += 1
        parts = deck_parts(text)
        if self.shared is not None and not self.shared.holds(parts):
            self.__exit__(None, None, None)
        if parts is None:
            return spice.run(deck, self.setup.folder, timeout=RUN_TIMEOUT, stepped_op=True)
        if self.shared is None:
            self.shared = SharedProcess(self.setup.folder, name, text)
        try:
            return self.shared.run(parts)
        except RuntimeError:
            # the pipe has stopped its ngspice
            self.shared = None
            raise

    def currents(self):
        return blocks.read_currents(self.ngspice("dac_currents", blocks.dac_deck(self.setup)))

    def seed_guesses(self, currents):
        """Mid-code frequency of every band in Hz from the seed law of the code searches.

        A blind 1.7 GHz for band 63 left three falls in the last window at ss_hot, and its run
        again at twice the spread took 135 s of the bench's 400.
        """
        return blocks.seed_frequencies(currents, blocks.deck_temperature(self.setup.header))

    def periods(self, name, band, codes, frequency, spread=GUESS_SPREAD, temp=None, vdd=None, running=False):
        """Period at each code of schedule() in turn, in s, for a ring expected within spread of frequency.

        A run whose ring comes out beyond that spread, which its step or its settling time would
        not suit, is run once more with the frequency found.
        """
        level = (self.setup.vdd if vdd is None else vdd) / 2
        for attempt in range(2):
            for start in OP_STARTS:
                try:
                    self.ngspice(name, ring_deck(self.setup, name, band, codes, frequency, spread, temp, vdd, start,
                                                 running))
                    break
                except RuntimeError as error:
                    if RANGE_ERROR not in str(error) or start == list(OP_STARTS)[-1]:
                        raise
                    self.report(f"{name}: the operating point overflowed a kit model from its {start} start; "
                                "run again from the next one")
            wave = waves.read_wrdata(self.setup.folder / f"{name}.txt", ["v(p1)"])
            period = spread / frequency
            try:
                found = segment_periods(wave["time"], wave["v(p1)"], level, schedule(codes, period, running),
                                        WINDOW_PERIODS * period)
            except RuntimeError as error:
                if attempt:
                    raise
                self.report(f"{name}: {error}; run again with twice the spread")
                spread *= 2
                continue
            fastest, slowest = 1 / min(found), 1 / max(found)
            if fastest <= spread * frequency and slowest >= frequency / spread:
                return found
            if attempt:
                break
            self.report(f"{name}: {slowest / 1e9:.3f} to {fastest / 1e9:.3f} GHz against "
                        f"{frequency / 1e9:.3f} GHz expected; run again")
            frequency, spread = math.sqrt(fastest * slowest), GUESS_SPREAD
        raise RuntimeError(f"{name}: the ring ran at {slowest / 1e9:.3f} to {fastest / 1e9:.3f} GHz, "
                           f"beyond the expected {frequency / 1e9:.3f} GHz")

    def drift_periods(self, name, band, fine, frequency, spread, points):
        """Period at a held code at each (temperature, supply) of points, in s, from one ngspice run.

        A point whose ring comes out beyond spread of frequency, or a run that a kit model's
        overflow stopped, is measured again alone by periods().
        """
        for index in range(len(points)):
            (self.setup.folder / f"{name}_{index}.txt").unlink(missing_ok=True)
        try:
            self.ngspice(name, drift_deck(self.setup, name, band, fine, frequency, spread, points))
        except RuntimeError as error:
            if RANGE_ERROR not in str(error):
                raise
            self.report(f"{name}: the operating point overflowed a kit model; each point is run alone")
            return [self.periods(f"{name}_{temp:+g}C_{vdd:g}V", band, [fine], frequency, spread, temp, vdd)[0]
                    for temp, vdd in points]
        period = spread / frequency
        segments = schedule([fine], period)
        found = []
        for index, (temp, vdd) in enumerate(points):
            wave = waves.read_wrdata(self.setup.folder / f"{name}_{index}.txt", ["v(p1)"])
            try:
                held, = segment_periods(wave["time"], wave["v(p1)"], vdd / 2, segments, WINDOW_PERIODS * period)
            except RuntimeError as error:
                held = None
                self.report(f"{name} at {temp:g} C, {vdd:g} V: {error}; run alone")
            if held is None or not frequency / spread <= 1 / held <= spread * frequency:
                held, = self.periods(f"{name}_{temp:+g}C_{vdd:g}V", band, [fine], frequency, spread, temp, vdd)
            found.append(held)
        return found

    def band_ends(self, band, frequency, spread=GUESS_SPREAD):
        t0, t127 = self.periods(f"band{band}", band, [0, FINE_TOP], frequency, spread)
        self.report(f"band {band}: {1e-9 / t0:.4f} GHz at fine 0, {1e-9 / t127:.4f} GHz at fine {FINE_TOP}")
        return 1 / t0, 1 / t127


def measure(bench):
    """Every figure of the bench at the setup's corner, as {name: value}, and the band tables."""
    report = bench.report
    currents = bench.currents()
    report("DAC supply current, uA: " + " ".join(f"{value * 1e6:.2f}" for value in currents))
    steps = np.diff(currents) / currents[:-1]
    figures = {"dac_i0_lsb": currents[0] / float(np.mean(np.diff(currents))),
               "dac_step_min_pct": 100 * float(steps.min()), "dac_step_max_pct": 100 * float(steps.max())}
    if np.any(steps <= 0):
        report(f"coarse DAC not monotonic at code {int(np.argmin(steps))}")

    hi, lo = {}, {}

    def table():
        return interpolate_bands(currents, hi), interpolate_bands(currents, lo)

    # knot bands: the seed law for the top one, then a power law, then the interpolation
    hi[KNOTS[0]], lo[KNOTS[0]] = bench.band_ends(KNOTS[0], bench.seed_guesses(currents)[KNOTS[0]], FIRST_SPREAD)
    hi[KNOTS[1]], lo[KNOTS[1]] = bench.band_ends(KNOTS[1], 0.94 * hi[KNOTS[0]] * (currents[KNOTS[1]] / currents[KNOTS[0]]) ** 0.5,
                                                FIRST_SPREAD)
    for band in KNOTS[2:]:
        hi[band], lo[band] = bench.band_ends(band, float(np.sqrt(table()[0][band] * table()[1][band])))

    # the pair with the least predicted overlap, measured
    f_hi, f_lo = table()
    _, pair = least_overlap(f_hi, f_lo)
    errors = []
    for band in (pair, pair + 1):
        if band in hi:
            continue
        predicted = f_hi[band], f_lo[band]
        hi[band], lo[band] = bench.band_ends(band, math.sqrt(predicted[0] * predicted[1]), GOOD_SPREAD)
        errors += [100 * (predicted[0] / hi[band] - 1), 100 * (predicted[1] / lo[band] - 1)]

    # A gap between measured neighbours decides band_overlap, so the runs at the 1.0 GHz band,
    # which only the other figures need, are left out.
    f_hi, f_lo = table()
    gap, pair = least_overlap(f_hi, f_lo)
    if gap < 0 and pair in hi and pair + 1 in hi:
        report(f"bands {pair} and {pair + 1} leave a gap, so the fine steps, the held code and its drift are not measured")
        check_interpolation(figures, errors)
        band_figures(figures, hi, lo, f_hi, f_lo)
        return figures, (f_hi, f_lo, hi, lo)

    # 1.0 GHz band, settled: fine steps, and the predicted 1.0 GHz code with the reference held low and high
    try:
        band, held = code_for(f_hi, f_lo, F_TARGET)
    except RuntimeError as error:
        # A gap at 1.0 GHz is a fault of the bands themselves, which the overlap shows, so the
        # band figures are given and the runs at the 1.0 GHz band are left out.
        report(f"{error}, so the fine steps, the held code and its drift are not measured")
        check_interpolation(figures, errors)
        band_figures(figures, hi, lo, f_hi, f_lo)
        return figures, (f_hi, f_lo, hi, lo)
    predicted = f_hi[band], f_lo[band]
    t0, t127, t63, t64, low, high = fine_periods(bench.periods(
        f"fine{band}", band, fine_order(held), math.sqrt(predicted[0] * predicted[1]), GOOD_SPREAD, running=True))
    report(f"band {band}: periods {t0 * 1e12:.2f}, {t127 * 1e12:.2f}, {t63 * 1e12:.2f}, {t64 * 1e12:.2f} ps "
           f"at fine 0, {FINE_TOP}, {FINE_MID - 1}, {FINE_MID}")
    if band not in hi:
        errors += [100 * (predicted[0] * t0 - 1), 100 * (predicted[1] * t127 - 1)]
    hi[band], lo[band] = 1 / t0, 1 / t127
    fine = fine_steps(t0, t127, t63, t64)
    figures.update(fine_lsb_pct=fine.lsb_pct, fine_span_pct=fine.span_pct, fine_dnl_lsb=fine.dnl_lsb)

    check_interpolation(figures, errors)

    # band table with every measured band as a knot
    f_hi, f_lo = table()
    band_figures(figures, hi, lo, f_hi, f_lo)

    # 1.0 GHz code: period quadratic in the fine code through 0, 64 and 127
    fit = np.polyfit([0, FINE_MID, FINE_TOP], [t0, t64, t127], 2)
    codes = np.arange(FINE_TOP + 1)
    figures["band_code"] = band
    figures["fine_code"] = int(codes[np.argmin(np.abs(np.polyval(fit, codes) - 1 / F_TARGET))])
    figures["held_fine_code"] = held

    # reference held low and high at the held code
    figures["period_ref_low_ps"], figures["period_ref_high_ps"] = low * 1e12, high * 1e12
    figures["reference_shift_pct"] = 100 * abs(high - low) / ((high + low) / 2)

    # held code over temperature and supply
    nominal = 1 / low
    frequencies = [nominal]
    points = [(temp, vdd) for vdd in DRIFT_SUPPLIES for temp in DRIFT_TEMPS]
    for (temp, vdd), period in zip(points, bench.drift_periods("held", band, held, nominal, DRIFT_SPREAD, points)):
        frequencies.append(1 / period)
        report(f"band {band}, fine {held} at {temp} C, {vdd:g} V: {1e-9 / period:.4f} GHz")
    neighbour = band + 1 if band + 1 < BANDS else band - 1
    step = 100 * abs(f_hi[neighbour] / f_hi[band] - 1)
    room = 100 * min(1 / t0 - nominal, nominal - 1 / t127) / nominal
    figures["held_ghz_min"], figures["held_ghz_max"] = min(frequencies) / 1e9, max(frequencies) / 1e9
    figures["held_drift_pct"] = drift_pct(frequencies, nominal)
    figures["half_band_step_pct"] = step / 2
    figures["fine_room_pct"] = room
    figures["drift_margin_pct"] = room - figures["held_drift_pct"] - step / 2 - MARGIN_PCT
    return figures, (f_hi, f_lo, hi, lo)


def check_interpolation(figures, errors):
    if errors:
        figures["interpolation_error_pct"] = max(errors, key=abs)
        if max(abs(error) for error in errors) > INTERPOLATION_LIMIT_PCT:
            raise RuntimeError(f"band ends interpolated {figures['interpolation_error_pct']:+.2f} % off the "
                               f"measured ones, over {INTERPOLATION_LIMIT_PCT} %")


def band_figures(figures, hi, lo, f_hi, f_lo):
    figures["fmin_ghz"] = lo[0] / 1e9
    figures["fmax_ghz"] = hi[BANDS - 1] / 1e9
    figures["overlap_pct"], figures["overlap_band"] = least_overlap(f_hi, f_lo)
    figures["frequency_ratio"] = hi[BANDS - 1] / lo[0]


def tuning_plot(f_hi, f_lo, hi, lo, corner, path):
    """Band ends against the band code, measured bands marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(len(f_hi))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.fill_between(codes, np.asarray(f_lo) / 1e9, np.asarray(f_hi) / 1e9, step=None, color="tab:blue",
                      alpha=0.25, label="fine code 127 to 0")
    axes.plot(codes, np.asarray(f_hi) / 1e9, color="tab:blue", linewidth=1)
    axes.plot(codes, np.asarray(f_lo) / 1e9, color="tab:blue", linewidth=1, linestyle="--")
    measured = sorted(hi)
    axes.plot(measured, [hi[band] / 1e9 for band in measured], "o", color="tab:red", markersize=4,
              label="transient runs")
    axes.plot(measured, [lo[band] / 1e9 for band in measured], "o", color="tab:red", markersize=4)
    axes.axhline(F_TARGET / 1e9, color="grey", linewidth=0.5)
    axes.set_xlabel("band code")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_title(f"ring bands, drawn ring extracted, {corner}, bands bench")
    axes.legend(loc="upper left", fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tables_from_log(text):
    """DAC currents and measured band ends printed by a bench run, and the band tables they give."""
    found = re.search(r"^# DAC supply current, uA: (.*)$", text, re.M)
    if not found:
        raise ValueError("no DAC currents in the log")
    currents = np.array([float(value) for value in found.group(1).split()]) * 1e-6
    hi, lo = {}, {}
    for band, fast, slow in re.findall(r"^# band (\d+): ([0-9.]+) GHz at fine 0, ([0-9.]+) GHz at fine", text, re.M):
        hi[int(band)], lo[int(band)] = float(fast) * 1e9, float(slow) * 1e9
    for band, fast, slow in re.findall(r"^# band (\d+): periods ([0-9.]+), ([0-9.]+),", text, re.M):
        hi[int(band)], lo[int(band)] = 1e12 / float(fast), 1e12 / float(slow)
    if currents.size != BANDS or len(hi) < 2:
        raise ValueError(f"{currents.size} DAC currents and {len(hi)} measured bands in the log")
    return interpolate_bands(currents, hi), interpolate_bands(currents, lo), hi, lo


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--plot", help="PNG of the tuning curves")
    parser.add_argument("--from-log", help="only plot the tables printed in this log of a bench run")
    args = parser.parse_args(argv)

    if args.from_log:
        if not args.plot:
            parser.error("--from-log needs --plot")
        tuning_plot(*tables_from_log(Path(args.from_log).read_text()), args.corner or "tt", args.plot)
        return 0

    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if folder is None:
        folder = spice.ROOT / "build" / "bands" / (args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    setup = blocks.setup(Path(folder))
    started = time.process_time()

    def report(line):
        print(f"# {line}", flush=True)

    with Bench(setup, report) as bench:
        figures, (f_hi, f_lo, hi, lo) = measure(bench)
    if args.plot:
        tuning_plot(f_hi, f_lo, hi, lo, setup.corner, args.plot)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"runs = {bench.runs}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
