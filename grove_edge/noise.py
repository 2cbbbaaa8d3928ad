"""Phase noise and random jitter of the injection-locked ring, estimated from device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate: the ring's impulse sensitivity function (ISF) comes from small charge kicks
in one transient, set against the same transient without them, the noise currents from .noise
at bias points taken from one cycle of it, and the realignment by the reference from the
discrete-time analysis of edge injection that "A Fully Synthesizable All-Digital PLL With
Interpolative Phase Coupled Oscillator, Current-Output DAC, and Fine-Resolution Digital Varactor
Using Gated Edge Injection Technique" gives in Section II (equations (1) to (3), a full reset at
every injection), carried through here with the measured injection strength as a partial
realignment. The deterministic dither of the fine code comes from the noiseless model's trace.
"""
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

F_REF = 100e6
BAND = (100e3, 50e6)
REFERENCE_FLOOR_DBC = -150.0
NODES = ("p1", "p2", "p3")

# kicks: a trapezoid of current into one ring node
KICK_EDGE = 2e-12
KICK_FLAT = 6e-12


class Kick(NamedTuple):
    time: float
    node: str


class Isf(NamedTuple):
    node: np.ndarray  # node kicked
    phase: np.ndarray  # kick time after the last fall of the kicked node, in cycles (0 to 1)
    delay_per_charge: np.ndarray  # s/C, positive when the kick delayed the ring


class Spectrum(NamedTuple):
    frequency: np.ndarray  # offset, Hz
    coherent: np.ndarray  # (s/s)^2/Hz, one-sided, of the ring's time-deviation rate
    folded: np.ndarray  # the same, folded down from near the ring frequency


# kicks

def kick_schedule(start, period, per_node, spacing=2, nodes=NODES):
    """Kicks spaced by spacing cycles, each node in turn, phases spread evenly over the cycle.

    The phase of the k-th kick on a node is (k + 0.5) / per_node of a cycle after start.
    """
    kicks = []
    count = per_node * len(nodes)
    for index in range(count):
        node = nodes[index % len(nodes)]
        phase = (index // len(nodes) + 0.5) / per_node
        kicks.append(Kick(start + (index * spacing + phase) * period, node))
    return kicks


def kick_sources(kicks, charge):
    """Per node, a PWL shape of trapezoids and a VCCS that turns it into kicks of the given charge.

    The reference run sets each gain to zero and keeps the same breakpoints, so the two runs take
    nearly the same time steps.
    """
    peak = charge / (KICK_EDGE + KICK_FLAT)
    lines = []
    for node in sorted({kick.node for kick in kicks}):
        points = ["0 0"]
        for kick in (k for k in kicks if k.node == node):
            t0 = kick.time
            points += [f"{t0:.6e} 0", f"{t0 + KICK_EDGE:.6e} 1", f"{t0 + KICK_EDGE + KICK_FLAT:.6e} 1",
                       f"{t0 + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
        lines.append(f"vkick_{node} kick_{node} 0 pwl({' '.join(points)})")
        lines.append(f"gkick_{node} 0 {node} kick_{node} 0 {peak:.6e}")
    return "\n".join(lines) + "\n"


def settled_period(falls, skip=1):
    """Period that a ring settles to, from its falls while the starve nodes still settle.

    The starve nodes move when the ring starts and settle with a time constant of several
    nanoseconds, so the period is fitted as P_inf - A exp(-t / tau) over the falls after the
    first skip and P_inf returned. A ring that has already settled within 0.1 % gives the mean of
    its later periods.
    """
    from scipy.optimize import curve_fit

    falls = np.asarray(falls, dtype=float)
    if falls.size < skip + 6:
        raise ValueError(f"{falls.size} falls, at least {skip + 6} needed to fit the settling period")
    periods = np.diff(falls)[skip:]
    if np.any(periods <= 0):
        raise ValueError("falls must rise")
    if abs(periods[-1] / periods[0] - 1) < 1e-3:
        return float(np.mean(periods[periods.size // 2:]))
    middle = 0.5 * (falls[skip:-1] + falls[skip + 1:]) - falls[skip]
    span = middle[-1]

    def settling(t, final, step, tau):
        return final - step * np.exp(-t / tau)

    guess = (periods[-1], periods[-1] - periods[0], span / 2)
    try:
        (final, step, tau), _ = curve_fit(settling, middle, periods, p0=guess, maxfev=2000)
    except RuntimeError as error:
        raise ValueError(f"settling fit failed: {error}") from None
    if not (np.isfinite(final) and final > 0 and 0 < tau < 20 * span):
        raise ValueError(f"settling fit out of range (P {final:g}, tau {tau:g})")
    if abs(final / periods[-1] - 1) > 0.05:
        raise ValueError(f"settled period {final:g} s is over 5 % from the last one, {periods[-1]:g} s")
    return float(final)


def isf_from_crossings(kicked, reference, falls, kicks, charge, period, settle=0.7):
    """Delay per unit charge of each kick, from a transient with kicks and the same without.

    kicked and reference hold the threshold crossings of each ring node and edge in the two
    runs, in the same order; falls holds the falls of each kicked node in the kicked run. Both
    runs start alike, so their difference is free of the drift of the ring's period while its
    starve nodes settle. A kick's shift is the change in the mean difference between the last
    crossings before the kick and the last ones before the next kick, which must come at least
    settle cycles later. Its phase is counted from the last fall of the node that it hit, in
    that node's own cycle, so that the ring's three stages, which are alike, fill one curve between them.
    """
    if charge <= 0 or period <= 0:
        raise ValueError("charge and period must be positive")
    if len(kicks) < 2:
        raise ValueError(f"{len(kicks)} kicks, at least 2 needed")
    times = [kick.time for kick in kicks]
    if np.any(np.diff(times) < (1 + settle) * period):
        raise ValueError("kicks closer than the settling time")
    if len(kicked) != len(reference) or not kicked:
        raise ValueError("kicked and reference runs need the same crossing sequences")
    last = times[-1] + (1 + settle) * period
    differences = []
    for with_kicks, without in zip(kicked, reference):
        with_kicks = np.asarray(with_kicks, dtype=float)
        without = np.asarray(without, dtype=float)
        count = min(with_kicks.size, without.size)
        if count < 3 or with_kicks[0] >= times[0] or with_kicks[count - 1] < last:
            raise ValueError("crossings do not cover the kicks")
        difference = with_kicks[:count] - without[:count]
        if np.any(np.abs(difference) > 0.25 * period):
            raise ValueError("kicked and reference crossings are not the same edges")
        differences.append((with_kicks[:count], difference))

    def shift_at(t):
        return float(np.mean([difference[np.searchsorted(times_, t) - 1] for times_, difference in differences]))

    ends = times[1:] + [last]
    nodes, phases, shifts = [], [], []
    for kick, end in zip(kicks, ends):
        if kick.node not in falls:
            raise ValueError(f"no falls of kicked node {kick.node}")
        own = np.asarray(falls[kick.node], dtype=float)
        index = np.searchsorted(own, kick.time) - 1
        if index < 0 or index + 1 >= own.size or kick.time - own[index] > 1.2 * period:
            raise ValueError(f"no fall of {kick.node} within a cycle before the kick at {kick.time:.4e} s")
        nodes.append(kick.node)
        phases.append((kick.time - own[index]) / (own[index + 1] - own[index]))
        shifts.append(shift_at(end) - shift_at(kick.time))
    return Isf(np.array(nodes), np.array(phases), np.array(shifts) / charge)


def periodic_interp(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapping at the ends."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)


# noise at bias points

def read_noise_table(path):
    """Frequencies and noise densities of a wrdata file of the noise1 plot (wr_vecnames set)."""
    path = Path(path)
    with open(path) as file:
        header = file.readline().split()
    if len(header) < 3 or header[0].lower() != "frequency":
        raise ValueError(f"{path}: no header line starting with 'frequency'")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or data.shape[0] < 1 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled noise table")
    table = {name.lower(): data[:, index] for index, name in enumerate(header) if index > 0}
    if not any(name.startswith("onoise.") for name in table):
        raise ValueError(f"{path}: no device noise (onoise.*) in the table")
    return data[:, 0], table


def check_sweep(frequency, span, per_decade):
    """Raises ValueError unless a .noise sweep covers span at per_decade points a decade or more."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = span
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise sweep frequencies must rise")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"noise sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    widest = float(np.max(np.diff(np.log10(frequency))))
    if widest > 1 / per_decade * (1 + 1e-3):
        raise ValueError(f"noise sweep has a gap of {widest:.3g} decades, {per_decade} points a decade needed")


def device_noise(table):
    """Per device: white and flicker densities ((s/s)^2/Hz) at each frequency of the table.

    The flicker part is the device's 1/f generator; the white part is the rest of that device's
    noise, its other generators together.
    """
    devices = {}
    for name, value in table.items():
        if not name.startswith("onoise.") or name.count(".") < 2:
            continue
        body = name[len("onoise."):]
        if body.endswith(".1overf"):
            devices.setdefault(body[: -len(".1overf")], {})["flicker"] = value ** 2
        elif not re.search(r"\.(id|ig[bsd]|rb\w*|r[dgs]|thermal|shot)$", body):
            devices.setdefault(body, {})["total"] = value ** 2
    result = {}
    for device, parts in devices.items():
        if "total" not in parts:
            raise ValueError(f"device {device} has a 1/f part but no total")
        flicker = parts.get("flicker", np.zeros_like(parts["total"]))
        result[device] = (np.maximum(parts["total"] - flicker, 0.0), flicker)
    if not result:
        raise ValueError("no device noise in the table")
    return result


def block_of(device):
    """Source group of a device from its instance path (m.xring.xs2.xna.m... is the ring's own)."""
    parts = device.split(".")
    top = parts[1] if parts[0] in ("m", "r", "c", "d", "q") and len(parts) > 1 else parts[0]
    groups = {"xring": "own devices", "xfine": "fine_loads", "xbias": "bias and DAC", "xdac": "bias and DAC"}
    return groups.get(top, "next stages")


def cycle_spectrum(per_point, frequency, f0):
    """Ring time-deviation rate spectrum by source group, from noise at bias points over a cycle.

    per_point is a list (one entry a bias point, evenly spaced in time) of {device: (white,
    flicker)} densities with the ISF already applied, at the given frequencies, one of which must
    be near the ring frequency f0. A device's noise at an offset f well below f0 reaches the phase
    through the mean of its gain over the cycle, so it adds in amplitude over the bias points: the
    square of the mean of the root densities. That takes each device's effect as one sign over
    the cycle, which holds for a device that conducts on one edge only and bounds the rest from
    above. Its noise near f0 and its harmonics folds down through the rest of the gain, the mean
    of the densities less that square, taken at f0 and as flat in f. Thermal noise of the ring's
    own devices is flat up to f0, so it adds in power, while noise behind the filtering of the
    bias nodes adds only through the mean gain.
    """
    if not per_point:
        raise ValueError("no bias points")
    frequency = np.asarray(frequency, dtype=float)
    high = int(np.argmin(np.abs(np.log(frequency / f0))))
    if abs(math.log(frequency[high] / f0)) > math.log(2):
        raise ValueError(f"noise table does not reach the ring frequency {f0:g} Hz")
    low = frequency < f0 / 2
    if not np.any(low):
        raise ValueError("noise table has no offsets below half the ring frequency")
    zero = (np.zeros_like(frequency), np.zeros_like(frequency))
    devices = set().union(*per_point)
    groups = {}
    for device in devices:
        density = np.array([sum(point.get(device, zero)) for point in per_point])
        coherent = np.mean(np.sqrt(density), axis=0) ** 2
        folded = max(float(np.mean(density[:, high]) - coherent[high]), 0.0)
        group = block_of(device)
        total = groups.get(group, Spectrum(frequency[low], np.zeros(low.sum()), np.zeros(low.sum())))
        groups[group] = Spectrum(frequency[low], total.coherent + coherent[low], total.folded + folded)
    return groups


def loglog_interp(x, xp, fp):
    """Interpolation on log scales, extended beyond the ends along the end slopes."""
    lx, lxp = np.log(np.asarray(x, dtype=float)), np.log(np.asarray(xp, dtype=float))
    lfp = np.log(np.maximum(np.asarray(fp, dtype=float), 1e-300))
    inside = np.interp(lx, lxp, lfp)
    if lxp.size > 1:
        low = lfp[0] + (lx - lxp[0]) * (lfp[1] - lfp[0]) / (lxp[1] - lxp[0])
        high = lfp[-1] + (lx - lxp[-1]) * (lfp[-1] - lfp[-2]) / (lxp[-1] - lxp[-2])
        inside = np.where(lx < lxp[0], low, np.where(lx > lxp[-1], high, inside))
    return np.exp(inside)


def free_running_dbc(spectrum, f, f0):
    """SSB phase noise L(f) (linear, 1/Hz) of the free ring from its time-deviation rate.

    The time deviation x has S_x = S_xdot / (2 pi f)^2, the phase 2 pi f0 x, and L = S_phi / 2.
    """
    f = np.asarray(f, dtype=float)
    rate = loglog_interp(f, spectrum.frequency, spectrum.coherent + spectrum.folded)
    return (2 * math.pi * f0) ** 2 * rate / (2 * math.pi * f) ** 2 / 2


# realignment by the reference

def realignment_gain(f, strength, f_ref=F_REF):
    """Transfer from the reference edge's time to the injected ring edge's, at offset f.

    An injection moves the ring's edge by strength times the error that it met, so the edge
    keeps 1 - strength of its error from one reference cycle to the next. Above one the residual
    changes sign every cycle and the gain peaks at f_ref / 2.
    """
    if not 0 < strength < 2:
        raise ValueError(f"injection strength {strength} is outside (0, 2), where the realignment settles")
    f = np.asarray(f, dtype=float)
    return strength / (1 - (1 - strength) * np.exp(-2j * np.pi * f / f_ref))


def realignment_terms(f, n, strength, f_ref=F_REF):
    """Weights of the ring's own noise at offset f and at its images f - p f_ref, p = 0 to N - 1.

    The ring adds a time error in every one of its cycles and each injection takes strength
    times the error that it met back out, which we follow through the N ring cycles of a
    reference cycle as in the discrete-time analysis of a realigned oscillator. A ring cycle r
    cycles before the next injection reaches the output through 1 - G exp(-j 2 pi f r / (N f_ref))
    with G from realignment_gain, and the output's noise averaged over the N cycles takes the
    ring's noise at f - p f_ref through the p-th Fourier coefficient of that over the cycles.
    Returns an array (f, p) of |coefficient|^2.
    """
    if n < 2:
        raise ValueError("multiplication factor must be at least 2")
    f = np.atleast_1d(np.asarray(f, dtype=float))
    gain = realignment_gain(f, strength, f_ref)
    index = np.arange(n)
    before = (-index) % n
    theta = 2 * np.pi * f / (n * f_ref)
    response = 1 - gain[:, None] * np.exp(-1j * theta[:, None] * before[None, :])
    return np.abs(np.fft.fft(response, axis=1) / n) ** 2


def realignment_shaping(f, n, strength, f_ref=F_REF):
    """Output phase noise over the free ring's for white ring noise, at offset f.

    That is the sum of realignment_terms, 1 + |G|^2 - 2 Re(G M) with M the mean of
    exp(-j 2 pi f r / (N f_ref)) over r = 0 to N - 1. At strength 1 it is 2 - 2 Re(M), whose
    level well below f_ref is equation (1)'s and whose level between the ring's harmonics well
    above it is (2N - 1) / N, equation (3).
    """
    return realignment_terms(f, n, strength, f_ref).sum(axis=1)


def locked_dbc(spectrum, f, f0, n, strength, f_ref=F_REF):
    """L(f) (linear, 1/Hz) at the locked output from one source's ring time-deviation rate.

    The ring's noise at each image f - p f_ref, folded about the ring frequency, passes with its
    weight from realignment_terms. Offsets must stay below f_ref / 2, where no image lands on
    the carrier.
    """
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(f >= f_ref / 2 * (1 + 1e-9)):
        raise ValueError(f"locked output offsets must lie in (0, {f_ref / 2:g}] Hz")
    weights = realignment_terms(f, n, strength, f_ref)
    images = f[:, None] - np.arange(n)[None, :] * f_ref
    images = np.abs(images - f0 * np.round(images / f0))
    rate = loglog_interp(images.ravel(), spectrum.frequency, spectrum.coherent + spectrum.folded).reshape(images.shape)
    return (2 * math.pi * f0) ** 2 * (weights * rate).sum(axis=1) / (2 * math.pi * f) ** 2 / 2


def reference_dbc(f, n, strength, floor_dbc=REFERENCE_FLOOR_DBC, f_ref=F_REF):
    """The reference's white floor at the output, up by N squared and through realignment_gain."""
    f = np.asarray(f, dtype=float)
    return 10 ** (floor_dbc / 10) * n ** 2 * np.abs(realignment_gain(f, strength, f_ref)) ** 2


def allowance_dbc(f, sigma, f0, band=BAND):
    """A flat L(f) whose integral over band is jitter sigma (s rms), for a term carried at its budget."""
    f = np.asarray(f, dtype=float)
    phase = (2 * math.pi * f0 * sigma) ** 2
    return np.full_like(f, phase / (2 * (band[1] - band[0])))


# dither of the noiseless model

def edge_deviation(correction_ps, phase_ps, n, f_ref=F_REF):
    """Time error (s, late positive) of every ring edge between the injections of a locked model trace.

    correction_ps[k] is the reference period less N ring periods at cycle k's codes, positive
    for a fast ring, and phase_ps[k] the ring's lateness just after the k-th injection. The codes
    of cycle k + 1 take effect half a reference period after injection k, so the ring runs at
    cycle k's rate up to then and at the next cycle's after. The error is taken on the ideal grid
    of N edges a reference period from each injection, N (K - 1) values for K cycles.
    """
    correction = np.asarray(correction_ps, dtype=float) * 1e-12
    phase = np.asarray(phase_ps, dtype=float) * 1e-12
    if correction.ndim != 1 or correction.shape != phase.shape or correction.size < 2:
        raise ValueError("corrections and phases must be matching records of at least two cycles")
    if not (np.all(np.isfinite(correction)) and np.all(np.isfinite(phase))):
        raise ValueError("garbled corrections or phases")
    period = 1 / f_ref
    if np.any(np.abs(correction) >= period / 2):
        raise ValueError("a correction of half a reference period or more is not a locked ring")
    tau = np.arange(n) * period / n
    first = np.minimum(tau, period / 2)
    second = np.maximum(tau - period / 2, 0.0)
    drift = correction / (period - correction)
    deviation = phase[:-1, None] - drift[:-1, None] * first[None, :] - drift[1:, None] * second[None, :]
    return deviation.ravel()


def band_rms(x, rate, band=BAND):
    """rms of a record sampled at rate, over band with both edges included, from its periodogram.

    The record is taken as it is, without a window, so it should hold whole reference cycles:
    the ring's ramp in every cycle then sits exactly on the reference harmonics, outside the band.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 4 or not np.all(np.isfinite(x)):
        raise ValueError("garbled record")
    low, high = band
    if rate / x.size > low * (1 + 1e-9):
        raise ValueError(f"a record of {x.size / rate:g} s does not resolve {low:g} Hz")
    if high > rate / 2 * (1 + 1e-9):
        raise ValueError(f"a record sampled at {rate:g} Hz does not reach {high:g} Hz")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2 / x.size ** 2
    power[1:(x.size + 1) // 2] *= 2
    f = np.fft.rfftfreq(x.size, 1 / rate)
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    return math.sqrt(float(power[inside].sum()))


# integration

def integrated_jitter(f, dbc, f0, band=BAND):
    """rms jitter (s) of L(f) (linear, 1/Hz) over band, integrating power laws between points.

    sigma_phi^2 = 2 * integral of L, sigma_t = sigma_phi / (2 pi f0).
    """
    f = np.asarray(f, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if f.shape != dbc.shape or f.size < 2:
        raise ValueError("need matching frequency and density arrays of at least two points")
    if not (np.all(np.isfinite(dbc)) and np.all(dbc > 0)):
        raise ValueError("phase noise must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"phase noise from {f[0]:g} to {f[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate([[low, high], f[(f > low) & (f < high)]]))
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(dbc)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], density[:-1], density[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * f0)


def frequencies(low=10e3, high=500e6, per_decade=40):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)
