"""Model bench: the ring core and its injection measured at the corner, the reference-cycle model,
and once that locks the ring's noise.

Run by signoff as bench model (with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set), or
at one corner with the kit's models and the project's circuits:
    .venv/bin/python -m grove_edge.model_bench --corner ss_hot
"""
import argparse
import dataclasses
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from grove_edge import bands, blocks, injection, loop, noise, spice, waves

F_REF = 100e6
N_NOMINAL = 10
F_TARGET = N_NOMINAL * F_REF

# Free-running runs, each fitted for the period it settles to. The drawn ring's lowest band runs
# at 0.40 GHz at ss_hot, and a run that creeps without settling needs 8 periods after the first.
RUN = 14e-9
LOW_BAND_RUN = 32e-9
FREQUENCY_STEP = 20e-12
BAND_POINTS = (0, 12, 31)
# the sequencer's band search aims 1.3 % fast (BAND_AIM_PPM)
BAND_AIM = 0.013
N_LOWEST = 8
MIN_FALLS = 8
# largest creep over a free run that is taken without a settling fit
CREEP = 0.03

# ISF run: kicks of KICK_CHARGE, KICKS_PER_NODE on each ring node, KICK_SPACING cycles apart
KICK_CHARGE = 3e-15
KICKS_PER_NODE = 7
KICK_SPACING = 2
LEAD_CYCLES = 2
JITTER_STEP_CYCLES = 200

# noise at BIAS_POINTS instants of one cycle, NOISE_PER_DECADE points a decade from 100 kHz to
# the ring frequency
BIAS_POINTS = 16
NOISE_FREQUENCIES = (1e5, 1e9)
NOISE_PER_DECADE = 10

# edge_gen, the gate's injection branch and out_buffer are not estimated from device noise here;
# the plan's allowance for them is carried instead
EDGE_PATH_JITTER = 0.6e-12

# The dither is taken over the last DITHER_CYCLES of the locked run, 20 us, so that its
# periodogram resolves the band's lower edge at 100 kHz.
MODEL_CYCLES_TRACK = 2600
DITHER_CYCLES = 2000


def report(line):
    print(f"# {line}", flush=True)


def core_deck(setup, band, fine, enabled=False):
    """Ring core at held codes, with the window latch started closed.

    The window latch and its REF_LOST latch are bistable with injection off, and the operating
    point left SEL low (the gate passing INJ, the ring stopped) in the core runs at tt, so the
    nodeset starts SEL high and SELB low. enabled holds the ring's EN high from the start, for
    .noise at a bias point.
    """
    text = blocks.core(setup, band, fine)
    if enabled:
        found = re.search(r"^ven_in en_in 0 pwl\(.*\)$", text, re.M)
        if not found:
            raise RuntimeError("ring core deck has no ven_in source to hold the ring enabled")
        text = text.replace(found.group(0), f"ven_in en_in 0 {setup.vdd:g}")
    return text + f".nodeset v(sel)={setup.vdd:g} v(selb)=0\n"


def run_deck(setup, name, text, may_fail=()):
    deck = setup.folder / f"{name}.sp"
    deck.write_text(text)
    return spice.run(deck, setup.folder, timeout=blocks.RUN_TIMEOUT, may_fail=may_fail)


# free-running frequencies

def frequency_run(setup, name, points):
    """Settled free-running frequency of each point, in one ngspice run.

    points: dicts with band, fine, run (s after the release) and optionally vdd or temp.
    Returns the frequencies in Hz, 0 where the ring stopped.
    """
    vdd = setup.vdd
    first = points[0]
    lines = [f"grove-edge model bench: {name}", core_deck(setup, first["band"], first["fine"]),
             ".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(points):
        for prefix, value, width in (("b", point["band"], blocks.BAND_BITS), ("f", point["fine"], blocks.FINE_BITS)):
            for bit, level in zip(reversed(range(width)), blocks.bits(value, width)):
                lines.append(f"alter v{prefix}{bit}_in dc={level * vdd:g}")
        supply = point.get("vdd", vdd)
        lines.append(f"alter vdda dc={supply:g}")
        lines.append(f"alter vddd dc={supply:g}")
        if "temp" in point:
            lines.append(f"option temp={point['temp']:g}")
        lines += [f"tran 5p {blocks.RELEASE + point['run']:g} 0 {FREQUENCY_STEP:g}",
                  f"wrdata {name}{index}.txt v(p1)", "destroy all"]
    lines += [".endc", ".end", ""]
    run_deck(setup, name, "\n".join(lines))

    result = []
    for index, point in enumerate(points):
        where = f"band {point['band']}, fine {point['fine']} ({name})"
        falls = free_run_falls(setup.folder / f"{name}{index}.txt", point.get("vdd", vdd),
                               blocks.RELEASE + point["run"], where)
        if falls is None:
            report(f"ring stopped at {where}")
            result.append(0.0)
            continue
        result.append(1 / free_period(falls, where))
    return result


def free_run_falls(path, supply, end, where):
    """P1's falls after the release in a free run, or None where the ring stopped.

    A ring has stopped when P1 has not crossed mid-supply for a quarter of the run and for
    twice its longest swing before that. Fewer than MIN_FALLS falls from a ring that still runs
    are a failed measurement (a run too short for a slow ring), which raises.
    """
    w = waves.read_wrdata(path, ["p1"])
    t, p1 = w["time"], w["p1"]
    if t[-1] < end * (1 - 1e-6):
        raise RuntimeError(f"{where}: the record ends at {t[-1]:.4g} s, before the run's end at {end:.4g} s")
    falls = waves.crossings(t, p1, supply / 2, "fall")
    falls = falls[falls > blocks.RELEASE]
    if falls.size >= MIN_FALLS:
        return falls

    rises = waves.crossings(t, p1, supply / 2, "rise")
    edges = np.sort(np.concatenate([falls, rises[rises > blocks.RELEASE]]))
    if edges.size == 0:
        return None
    swings = np.diff(np.concatenate([[blocks.RELEASE], edges]))
    quiet = end - edges[-1]
    if quiet > max(2 * swings.max(), (end - blocks.RELEASE) / 4):
        return None
    raise RuntimeError(f"{where}: the ring still runs but gave {falls.size} falls, {MIN_FALLS} needed")


def free_period(falls, where):
    """Settled period of a free run, or the mean of its last periods where it still creeps.

    At some bands the period creeps by a few tenths of a percent over the whole run with no
    settling in sight, and the fit then finds no time constant. Such a run gives the mean of its
    last quarter, which is reported.
    """
    try:
        return noise.settled_period(falls)
    except ValueError as error:
        periods = np.diff(np.asarray(falls, dtype=float))[1:]
        if periods.size < 8 or abs(periods[-1] / periods[0] - 1) > CREEP:
            raise
        report(f"{where}: no settling fit ({error}); the period crept {(periods[-1] / periods[0] - 1) * 100:+.2f} % "
               "over the run, so its last quarter is taken")
        return float(np.mean(periods[-(periods.size // 4):]))


def fit_bands(codes, hz, currents):
    """Frequency of all 64 bands at fine 64 from the measured bands and the DAC's current at each code.

    The coarse steps are uneven in the low bands (7 to 11 % of current at ff_cold), which a
    curve through a few codes misses, so the curve runs through log current.
    """
    codes = np.asarray(codes, dtype=int)
    hz = np.asarray(hz, dtype=float)
    keep = hz > 0
    if keep.sum() < 2:
        raise RuntimeError(f"only {keep.sum()} bands ran, 2 needed for the band curve")
    if np.any(np.diff(hz[keep]) <= 0):
        raise RuntimeError("measured bands do not rise with the code")
    fitted = bands.interpolate_bands(currents, dict(zip(codes[keep].tolist(), hz[keep])))
    if np.any(np.diff(fitted) <= 0):
        raise RuntimeError("band curve is not monotonic")
    return fitted


def measure_blocks(setup):
    """Band frequencies at mid fine code, the fine gain and the codes for 1.0 GHz."""
    vdd = setup.vdd
    corner_temp = spice.CORNERS.get(setup.corner, spice.CORNERS["tt"])[2]
    temp = float(os.environ.get("SIGNOFF_TEMP", corner_temp))

    currents = bands.Bench(setup, report).currents()
    measured = frequency_run(setup, "bands", [
        {"band": band, "fine": blocks.FINE_MID, "run": LOW_BAND_RUN if band < 16 else RUN} for band in BAND_POINTS])
    for band, hz in zip(BAND_POINTS, measured):
        report(f"band {band}, fine {blocks.FINE_MID}: {hz / 1e9:.4f} GHz")
    band_fit = fit_bands(BAND_POINTS, measured, currents)
    band = int(np.argmin(np.abs(band_fit - F_TARGET)))

    # The band search at N = 8 ends on the highest band at or below its aim and checks that band's
    # count against a tolerance which the wide coarse steps there nearly fill (band 3 at ff_cold
    # was 5.0 % below the aim against 5.5 % allowed), so the curve is measured at that band too.
    aim = N_LOWEST * F_REF * (1 + BAND_AIM)
    low = int(np.flatnonzero(band_fit <= aim)[-1]) if band_fit[0] <= aim else 0
    extra = [] if low in BAND_POINTS or low == band else [low]

    # The period is close to linear in the fine code (at tt, band 13, fine 64 ran within 0.1 ps
    # of the line through fine 0 and 127), so the ends alone give the code and mid code.
    found = frequency_run(setup, "fine", [{"band": band, "fine": fine, "run": RUN} for fine in (0, 127)]
                          + [{"band": b, "fine": blocks.FINE_MID, "run": LOW_BAND_RUN} for b in extra])
    f_zero, f_top = found[:2]
    known = dict(zip(BAND_POINTS, measured))
    for b, hz in zip(extra, found[2:]):
        report(f"band {b}, fine {blocks.FINE_MID}: {hz / 1e9:.4f} GHz (N = {N_LOWEST})")
        known[b] = hz
    if min(f_zero, f_top) <= 0:
        raise RuntimeError(f"the ring stops at band {band} within the fine range")
    f_mid = 1 / (1 / f_zero + (1 / f_top - 1 / f_zero) * blocks.FINE_MID / 127)
    report(f"band {band}: fine 0 {f_zero / 1e9:.4f}, fine 127 {f_top / 1e9:.4f} GHz, "
           f"so fine 64 {f_mid / 1e9:.4f} GHz")
    fine = int(round(127 * (1 / F_TARGET - 1 / f_zero) / (1 / f_top - 1 / f_zero)))
    if not 0 <= fine <= 127:
        raise RuntimeError(f"band {band} does not reach {F_TARGET / 1e9:g} GHz within the fine range")
    fine_gain = (f_top / f_zero - 1) / 127
    known[band] = f_mid
    points = sorted(known)
    band_hz = fit_bands(points, [known[b] for b in points], currents)
    report("bands at fine 64, GHz: " + " ".join(f"{value / 1e9:.4f}" for value in band_hz))

    return dict(band=band, fine=fine, f_mid=f_mid, band_hz=band_hz, fine_gain=fine_gain, temp=temp)


# ISF

def isf_run(setup, band, fine, period):
    """Kicks on the ring nodes in one transient and the same transient without them.

    Returns the ISF, the settled period, and the ring nodes' levels and each node's phase at
    BIAS_POINTS instants of the last cycle of the reference run.
    """
    vdd = setup.vdd
    start = blocks.RELEASE + LEAD_CYCLES * period
    kicks = noise.kick_schedule(start, period, KICKS_PER_NODE, KICK_SPACING)
    stop = kicks[-1].time + (KICK_SPACING + 1) * period
    step = period / JITTER_STEP_CYCLES
    gains_off = "\n".join(f"alter gkick_{node} gain=0" for node in noise.NODES)
    text = f"""grove-edge model bench: ISF kicks
{core_deck(setup, band, fine)}
.options klu
* charge kicks of {KICK_CHARGE:g} C
{noise.kick_sources(kicks, KICK_CHARGE)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step / 4:g} {stop:g} 0 {step:g}
wrdata isf_kicked.txt v(p1) v(p2) v(p3)
destroy all
{gains_off}
tran {step / 4:g} {stop:g} 0 {step:g}
wrdata isf_reference.txt v(p1) v(p2) v(p3)
.endc
.end
"""
    run_deck(setup, "isf", text)
    half = vdd / 2
    runs = []
    for name in ("isf_kicked", "isf_reference"):
        w = waves.read_wrdata(setup.folder / f"{name}.txt", list(noise.NODES))
        edges = {}
        for node in noise.NODES:
            for direction in ("fall", "rise"):
                found = waves.crossings(w["time"], w[node], half, direction)
                edges[node, direction] = found[found > blocks.RELEASE]
        runs.append((w, edges))
    (_, kicked), (reference_wave, reference) = runs
    keys = sorted(kicked)
    falls = {node: kicked[node, "fall"] for node in noise.NODES}

    settled = free_period(reference["p1", "fall"], "ISF reference run")
    isf = noise.isf_from_crossings([kicked[key] for key in keys], [reference[key] for key in keys],
                                   falls, kicks, KICK_CHARGE, settled)

    # bias points over the last whole cycle of the reference run, from a P1 fall
    t = reference_wave["time"]
    origin = reference["p1", "fall"][-2]
    instants = origin + settled * np.arange(BIAS_POINTS) / BIAS_POINTS
    levels = {node: np.interp(instants, t, reference_wave[node]) for node in noise.NODES}
    phases = {}
    for node in noise.NODES:
        own = reference[node, "fall"]
        phases[node] = ((instants - own[np.searchsorted(own, instants) - 1]) / settled) % 1.0
    return isf, settled, levels, phases


# noise at bias points

def noise_run(setup, band, fine, levels, gains):
    """.noise of the ring core with P1 to P3 held at each bias point, weighted by the ISF.

    Each ring node is held by a source whose current, times the node's ISF at that instant,
    sums into v(ox), so v(ox) is the ring's time-deviation rate (s/s) from every device.
    """
    lines = [f"grove-edge model bench: noise at {BIAS_POINTS} bias points of one cycle",
             core_deck(setup, band, fine, enabled=True),
             # At ss_hot the operating point of one bias point (P1 at mid-supply) failed gmin
             # and source stepping, and the transient op then ran for over ten minutes. A
             # 1 GOhm shunt on every node, far above any node's own impedance, lets gmin
             # stepping find it in seconds.
             ".options sparse rshunt=1e9"]
    for index, node in enumerate(noise.NODES, start=1):
        lines.append(f"vhold{index} {node} 0 dc {levels[node][0]:.6g} ac {1 if index == 1 else 0}")
        lines.append(f"fisf{index} 0 ox vhold{index} {gains[node][0]:.6g}")
    lines += ["rox ox 0 1 noisy=0", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in range(BIAS_POINTS):
        for index, node in enumerate(noise.NODES, start=1):
            lines.append(f"alter vhold{index} dc={levels[node][point]:.6g}")
            lines.append(f"alter fisf{index} gain={gains[node][point]:.6g}")
        lines += [f"noise v(ox) vhold1 dec {NOISE_PER_DECADE} {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g} 1",
                  "setplot noise1", f"wrdata noise{point}.txt all", "destroy all"]
    lines += [".endc", ".end", ""]
    log = run_deck(setup, "noise", "\n".join(lines))

    per_point = []
    first = None
    for point in range(BIAS_POINTS):
        frequency, table = noise.read_noise_table(setup.folder / f"noise{point}.txt")
        noise.check_sweep(frequency, NOISE_FREQUENCIES, NOISE_PER_DECADE)
        if first is not None and not np.array_equal(frequency, first):
            raise ValueError(f"noise{point}.txt has other frequencies than noise0.txt")
        first = frequency
        per_point.append(noise.device_noise(table))
    return per_point, first


def phase_noise(per_point, frequency, f0, n, strength):
    """L(f) by source at the locked output and the integrated jitter of each, all estimates.

    Every ring source passes the injection at its measured strength. The free ring's L(f), on a
    wider grid of its own, and the ring's jitter through a full reset are returned too.
    """
    f = noise.frequencies(high=noise.F_REF / 2)
    blocks_spectrum = noise.cycle_spectrum(per_point, frequency, f0)
    sources = {}
    for block, spectrum in sorted(blocks_spectrum.items()):
        sources[f"ring, {block}"] = noise.locked_dbc(spectrum, f, f0, n, strength)
    sources["reference (-150 dBc/Hz floor)"] = noise.reference_dbc(f, n, strength)
    sources["edge_gen, gate, buffer (budget, not estimated)"] = noise.allowance_dbc(f, EDGE_PATH_JITTER, f0)
    free_f = noise.frequencies()
    free = sum(noise.free_running_dbc(s, free_f, f0) for s in blocks_spectrum.values())
    full_reset = sum(noise.locked_dbc(s, f, f0, n, 1.0) for s in blocks_spectrum.values())
    jitter = {name: noise.integrated_jitter(f, dbc, f0) for name, dbc in sources.items()}
    return f, (free_f, free), sources, jitter, noise.integrated_jitter(f, full_reset, f0)


def model_params(measured):
    from grove_edge import model

    fields = {field.name for field in dataclasses.fields(model.Params)}
    values = dict(f_ref=F_REF, n=N_NOMINAL, band_hz=np.asarray(measured["band_hz"]),
                  fine_gain=measured["fine_gain"], injection_strength=measured["strength"],
                  sampler_offset_ps=measured["offset_ps"], sampler_polarity=measured["polarity"],
                  temp_coeff=0.0, supply_coeff=0.0)
    if "temp_c" in fields:
        values["temp_c"] = measured["temp"]
    if "vdd" in fields:
        values["vdd"] = measured["vdd"]
    return model.Params(**values)


def lock_times(params, folder):
    """LOCK after reset at N = 8, 9 and 10 in us, ending at the first ratio that never locks (inf)."""
    from grove_edge import model

    lock = {}
    for n in (8, 9, 10):
        lock[n] = model.lock_time_us(dataclasses.replace(params, n=n), n, folder=folder)
        if not math.isfinite(lock[n]):
            report(f"model: no LOCK within 30 us of reset at N = {n}")
            break
        report(f"model: LOCK {lock[n]:.3f} us after reset at N = {n}")
    return lock


def locked_figures(params, measured, folder):
    """track_bw_mhz, the limit cycle and the fine code's dither (s rms) from the locked model at N = 10."""
    from grove_edge import model

    bandwidth = model.track_bandwidth_mhz(params, folder=folder)
    trace = model.simulate(params, model.Scenario(n=N_NOMINAL, start="track", band=measured["band"],
                                                  fine=measured["zero_fine"], cycles=MODEL_CYCLES_TRACK),
                           folder=folder)
    limit_cycle = model.limit_cycle_lsb(trace)
    return bandwidth, limit_cycle, dither_jitter(trace)


def dither_jitter(trace, cycles=DITHER_CYCLES):
    """Jitter (s rms, 100 kHz to 50 MHz) of the noiseless model's locked run, the fine code's dither.

    The edges between the last cycles + 1 injections are taken, an even number of reference
    cycles, so that a code that alternates every cycle lies on the band's upper edge.
    """
    lock = np.asarray(trace.lock)[-(cycles + 1):]
    injected = np.asarray(trace.window)[-(cycles + 1):]
    if lock.size < cycles + 1 or not np.all(lock == 1) or not np.all(injected == 1):
        raise RuntimeError(f"the model's run is not locked with an injection in each of its last {cycles + 1} cycles")
    deviation = noise.edge_deviation(np.asarray(trace.correction_ps)[-(cycles + 1):],
                                     np.asarray(trace.phase_ps)[-(cycles + 1):], N_NOMINAL)
    return noise.band_rms(deviation, N_NOMINAL * F_REF)


def phase_noise_plot(f, free, sources, jitter, random, dither, strength, corner, path):
    """L(f) of the free ring and of each source at the locked output, with the integration band."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(10.5, 4.8), dpi=100)
    total = sum(sources.values())
    axes.semilogx(f, 10 * np.log10(total), color="black", linewidth=4, alpha=0.3,
                  label=f"locked output, random (estimate from device noise): {random * 1e12:.2f} ps")
    axes.semilogx(free[0], 10 * np.log10(free[1]), color="grey", linestyle="--", label="free-running ring")
    for name, dbc in sources.items():
        axes.semilogx(f, 10 * np.log10(dbc), label=f"{name}: {jitter[name] * 1e12:.2f} ps")
    if dither is not None:
        axes.plot([], [], " ", label=f"fine-code dither (model, deterministic): {dither * 1e12:.2f} ps")
        axes.plot([], [], " ", label=f"jitter_ps, both in power: {math.hypot(random, dither) * 1e12:.2f} ps")
    axes.axvspan(*noise.BAND, color="tab:green", alpha=0.07)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -40)
    axes.set_title(f"Model bench at {corner}, drawn ring extracted: ring terms are estimates from device noise\n"
                   f"locked output at 1.0 GHz, N = 10, injection strength {strength:.3f}, "
                   "jitter from 100 kHz to 50 MHz", fontsize="medium")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="x-small", loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def block_figures(measured):
    print(f"band_code = {measured['band']}")
    print(f"fine_code = {measured['fine']}")
    print(f"fine_gain_pct = {measured['fine_gain'] * 100:.6g}")
    print(f"injection_fine_code = {measured['zero_fine']}")
    print(f"injection_strength = {measured['strength']:.4g}")
    print(f"sampler_offset_ps = {measured['offset_ps']:.4g}")
    print(f"sampler_polarity = {measured['polarity']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--plot", help="PNG of the phase noise by source (default phase_noise.png in the run folder)")
    parser.add_argument("--no-model", action="store_true",
                        help="measurement and noise only, for development (signoff always runs the model)")
    args = parser.parse_args(argv)
    if args.no_model and os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("--no-model is for development runs only")
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir
                  or spice.ROOT / "build" / "model" / os.environ.get("SIGNOFF_CORNER", "tt")).resolve()
    setup = blocks.setup(folder)
    started = time.process_time()

    def cpu():
        return time.process_time() - started + child_cpu()

    measured = measure_blocks(setup)
    measured["vdd"] = setup.vdd
    report(f"fine gain {measured['fine_gain'] * 100:.4f} % a LSB")
    report(f"block runs done at {cpu():.0f} CPU s")

    # The whole deck runs 5 to 11 LSB off the core runs at the same code, and at ss_hot the
    # injection decks there aimed outside the window's capture, so they run where the held whole
    # deck needs no correction, as the loop bench's do. The model's bands follow the deck.
    located, held = loop.locate(setup, measured["band"], measured["fine"], measured["fine_gain"], shunt=True)
    deck_hz = loop.deck_frequency(located.ps)
    zero = loop.balance_code(held, located.ps, measured["fine_gain"])
    measured["zero_fine"] = zero
    core_hz = measured["band_hz"][measured["band"]] * (1 + measured["fine_gain"] * (held - blocks.FINE_MID))
    measured["band_hz"] = measured["band_hz"] * deck_hz / core_hz
    report(f"whole deck at fine {held}: {deck_hz / 1e9:.4f} GHz against {core_hz / 1e9:.4f} GHz "
           f"in the core runs, so the injection decks run at fine {zero} and the model's bands are scaled "
           f"by {deck_hz / core_hz:.5f}")
    report(f"locate run done at {cpu():.0f} CPU s")
    strength, flip = injection.measure(setup, measured["band"], zero, 1 / F_TARGET, report, shunt=True)
    measured.update(strength=strength.strength, offset_ps=flip.offset_ps, polarity=flip.polarity)
    side = "fast" if flip.polarity > 0 else "slow"
    report(f"injection strength {strength.strength:.3f} (line through {strength.intercept_ps:+.1f} ps at zero offset, "
           f"{strength.residual_ps:.2f} ps rms about it)")
    report(f"sampler: EARLY = 1 when the ring ran {side}er than {flip.offset_ps:+.2f} ps "
           f"(decisions at {flip.below_ps:+.2f} and {flip.above_ps:+.2f} ps)")
    report(f"injection runs done at {cpu():.0f} CPU s")

    # The model runs before the ISF and .noise runs: a loop that never locks has decided row
    # lock_time (lock_us = inf, as the model reads it), and the bench stops there with what it
    # measured.
    dither = None
    if not args.no_model:
        params = model_params(measured)
        lock = lock_times(params, setup.folder / "model")
        if not all(math.isfinite(value) for value in lock.values()):
            block_figures(measured)
            never = [n for n, value in lock.items() if not math.isfinite(value)]
            report(f"the model never locked at N = {never[0]}, so no ISF, .noise, jitter or tracking "
                   "figures were made")
            print("lock_us = inf")
            print(f"cpu_s = {cpu():.1f}")
            return 0
        bandwidth, limit_cycle, dither = locked_figures(params, measured, setup.folder / "model")
        report(f"model runs done at {cpu():.0f} CPU s")

    isf, period, levels, phases = isf_run(setup, measured["band"], measured["fine"], 1 / F_TARGET)
    f0 = 1 / period
    report(f"ISF runs done at {cpu():.0f} CPU s; settled period {period * 1e12:.2f} ps")
    for node in noise.NODES:
        mine = isf.node == node
        report(f"ISF {node}: " + " ".join(f"{p:.2f}:{h:.0f}" for p, h in
                                          sorted(zip(isf.phase[mine], isf.delay_per_charge[mine]))) + " (cycle:s/C)")
    gains = {node: noise.periodic_interp(isf.phase, isf.delay_per_charge, phases[node]) for node in noise.NODES}
    per_point, frequency = noise_run(setup, measured["band"], measured["fine"], levels, gains)
    report(f"noise runs done at {cpu():.0f} CPU s")

    f, free, sources, jitter, full_reset = phase_noise(per_point, frequency, f0, N_NOMINAL, strength.strength)
    for offset in (1e5, 1e6, 1e7):
        value = np.interp(math.log(offset), np.log(free[0]), 10 * np.log10(free[1]))
        report(f"free-running ring at {offset / 1e6:g} MHz: {value:.1f} dBc/Hz (estimate from device noise)")
    for name, value in jitter.items():
        basis = "estimate from device noise" if name.startswith("ring") else "stated, not simulated"
        report(f"jitter from {name}: {value * 1e12:.3f} ps rms, 100 kHz to 50 MHz, through an injection of "
               f"strength {strength.strength:.3f} ({basis})")
    ring = math.sqrt(sum(value ** 2 for name, value in jitter.items() if name.startswith("ring")))
    random = math.sqrt(sum(value ** 2 for value in jitter.values()))
    report(f"ring through a full reset (strength 1) for comparison: {full_reset * 1e12:.3f} ps rms "
           "(estimate from device noise)")

    block_figures(measured)
    print(f"f_code_ghz = {f0 / 1e9:.6g}")
    print(f"ring_jitter_ps = {ring * 1e12:.4g}")
    report("jitter_random_ps: the ring's device noise (an estimate from the ISF and .noise, never simulated as "
           "jitter) with the reference floor and the edge path's budget, summed in power")
    print(f"jitter_random_ps = {random * 1e12:.4g}")
    phase_noise_plot(f, free, sources, jitter, random, dither, strength.strength, setup.corner,
                     args.plot or setup.folder / "phase_noise.png")
    if dither is None:
        report("model not run (--no-model): no jitter_dither_ps, jitter_ps, lock_us, track_bw_mhz or limit cycle")
    else:
        report("jitter_dither_ps: the fine code's deterministic dither in the noiseless model's locked run")
        print(f"jitter_dither_ps = {dither * 1e12:.4g}")
        report("jitter_ps: jitter_random_ps and jitter_dither_ps summed in power")
        print(f"jitter_ps = {math.hypot(random, dither) * 1e12:.4g}")
        print(f"lock_us = {max(lock.values()):.4g}")
        print(f"track_bw_mhz = {bandwidth:.4g}")
        print(f"limit_cycle_lsb = {limit_cycle:.4g}")
    print(f"cpu_s = {cpu():.1f}")
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
