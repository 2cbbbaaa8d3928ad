"""Loop bench: band and fine code for 1.0 GHz from short runs, then the loop at the corner.

The whole transistor loop with the logic (`--whole`, the run of `make loop`) takes over 30 CPU
minutes a corner on a loaded machine, so the bench runs the specification's two runs in its place:
a settling run of the behavioural deck with its ring fitted to this corner's ring core runs, and
a held run of the whole analog deck on transistors, started in lock, whose fine code follows the
codes that the model holds in lock at this corner and which steps the reference phase by 100 ps
after ten cycles in lock. Each figure names its run.

Run by signoff as bench loop (with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set),
or at one corner with the kit's models and the project's circuits.
"""
import argparse
import dataclasses
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from grove_edge import behavioural, blocks, decks, injection, measure, model, spice, waves
from grove_edge.decks import F_REF, F_TARGET, MAX_STEP, N, REF_START, RTL, child_cpu, deck_common, ngspice

ROOT = spice.ROOT

PRESET_FAST_LSB = 8
PHASE_ERROR = 60e-12

# reference and run timing: the frequency step while the code is still acquiring, then lock held for the
# last HOLD with the phase step in it
RESET_RELEASE = 20e-9
# Shorter than the RTL's 100 cycles, so that the settling run tracks within its 2.2 us; its ring
# is behavioural. The compensated bias is then still rising (within 1 % only after 1.0 to 1.7 us).
BIAS_CYCLES = 20
STEP_EDGE = 50  # first reference edge with the phase error, after the hand-over
PHASE_STEP_EDGE = 170
PHASE_STEP = 100e-12
FREQUENCY_STEP_EDGE = 60
FREQUENCY_STEP = 0.005
LOOP_STOP = 2.2e-6
HOLD = 1e-6
# The whole loop runs the bias from reset, so it keeps the RTL's own 2 us in BIAS, and its
# reference steps and stop come WHOLE_SHIFT edges later than the settling run's.
WHOLE_BIAS_CYCLES = 100
WHOLE_SHIFT = 2 * (WHOLE_BIAS_CYCLES - BIAS_CYCLES)
WHOLE_STOP = LOOP_STOP + WHOLE_SHIFT / F_REF
COMPARED_EDGES = 8
UPDATE_SETTLE = 3e-9  # the logic's outputs settle within this after CLK50 rises

# The held run starts from a snapshot of the locating run taken SNAPSHOT_LEAD before its reference
# edge SNAPSHOT_EDGE, so its own first edge comes SNAPSHOT_LEAD after its start. It drops
# HELD_SETTLE cycles while the ring takes up the model's codes, then has the ten cycles in lock
# before the phase step and COMPARED_EDGES after it, and ends once the last window has closed.
SNAPSHOT_LEAD = 2e-9
HELD_SETTLE = 2
HELD_LOCKED = 10
# the cycle that ends at the step's edge carries the step
HELD_STEP_EDGE = HELD_SETTLE + HELD_LOCKED + 1
HELD_SPAN = HELD_LOCKED / F_REF
HELD_TAIL = 1.5e-9
HELD_WAVES = ["v(xge.p1)", "v(xge.inj)", "v(xge.sel)", "v(clk_out)", "v(early)", "v(ref_lost)", "i(vdda)"]
DECISION_DELAY = 5e-9  # EARLY is read half a reference period after the injection it judged
LOCK_PS = 30.0  # a correction in lock is smaller than this
# The model runs from the held run's code until well past its lock (about 60 cycles from there
# at tt), and the held run takes its fine codes from the HELD_STEP_EDGE cycles before its step.
MODEL_STEP_CYCLE = 400
# The locating run's corrections settle within about 6 cycles of the hand-over (0.6 ps off their
# end at tt), so it averages the 4 after those; a spread wider than LOCATE_SPREAD_PS among them
# means the ring had not settled.
LOCATE_CYCLES = 4
LOCATE_SETTLE = 6
LOCATE_SPREAD_PS = 3.0
SNAPSHOT_EDGE = LOCATE_CYCLES + LOCATE_SETTLE
FIT_TOLERANCE = 0.002  # the behavioural ring's free run against its fit, about 2 fine LSB
CALIBRATION_LIMIT = 0.02  # the fitted ring's first free run may be off its fit by this much at most
CALIBRATION_START = 60e-9  # the behavioural ring's free run is timed from here
CALIBRATION_STOP = 300e-9  # to here, before the logic enables injection
# The settling run is cheap, so its frequency step comes after lock, as the specification has it,
# and lock must then hold for the last HOLD again.
SETTLING_STEP_EDGE = 130
SETTLING_STOP = 3.8e-6


def reference_edges(stop, phase_error=PHASE_ERROR, phase_step=PHASE_STEP, frequency_step=FREQUENCY_STEP,
                    phase_step_edge=PHASE_STEP_EDGE, frequency_step_edge=FREQUENCY_STEP_EDGE,
                    error_edge=STEP_EDGE):
    """Rising reference edges up to stop: the phase error from error_edge, the phase step from
    phase_step_edge, and the frequency step from frequency_step_edge on."""
    edges = []
    time_now = REF_START
    edge = 0
    while time_now <= stop:
        offset = (phase_error if edge >= error_edge else 0.0) + (phase_step if edge >= phase_step_edge else 0.0)
        edges.append(time_now + offset)
        period = 1 / F_REF / (1 + frequency_step) if edge >= frequency_step_edge else 1 / F_REF
        time_now += period
        edge += 1
    return np.array(edges)


LOGIC_INPUTS = ["CLK50", "RST_N", "EARLY", "DIV", "REF_LOST", "SCK", "CS_N", "SDI"]
LOGIC_OUTPUTS = (["B5", "B4", "B3", "B2", "B1", "B0", "F6", "F5", "F4", "F3", "F2", "F1", "F0", "NSEL1", "NSEL0",
                  "INJ_EN", "LOSS_CLR", "BIAS_EN", "LOCK", "CAL_FAIL", "SDO"])


def loop_deck(setup, vvp, edges, stop):
    vdd = setup.vdd
    digital_in = " ".join(f"d_{name.lower()}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name.lower()}" for name in LOGIC_OUTPUTS)
    return deck_common(setup, edges) + f"""
* logic in d_cosim, started in TRACK on the preset codes; the register port is idle
vrst RST_N 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 100e-12:g} {vdd})
vsck SCK 0 0
vcs_n CS_N 0 {vdd}
vsdi SDI 0 0
alogic_in [{' '.join(LOGIC_INPUTS)}]
+ [{digital_in}] logic_in
.model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p
alogic [{digital_in}]
+ [{digital_out}] grove_edge_logic
.model grove_edge_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=100p
alogic_out [{digital_out}]
+ [{' '.join(LOGIC_OUTPUTS)}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p

.control
set num_threads=1
* XSPICE cuts trtol from 7 to 1 for the whole circuit, which doubles the run. The step is
* held to MAX_STEP anyway, so the analog default is kept.
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 {MAX_STEP:g}
wrdata loop.txt v(xge.p1) v(xge.p3) v(xge.inj) v(xge.sel) v(CLK_OUT) v(LOCK) v(EARLY) v(INJ_EN) v(REF_LOST)
+ v(CLK50) v(F6) v(F5) v(F4) v(F3) v(F2) v(F1) v(F0) i(vdda)
.endc
.end
"""


def compile_logic(folder, band, fine, nsel, bias_cycles):
    """The logic for d_cosim, its registers reset to the preset codes so that it starts in TRACK."""
    vvp = folder / "grove_edge_logic.vvp"
    settings = {"RESET_OVERRIDE": 1, "RESET_BAND": band, "RESET_FINE": fine, "RESET_N_SEL": nsel,
                "BIAS_CYCLES": bias_cycles}
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "grove_edge_logic"]
                   + [f"-Pgrove_edge_logic.{name}={value}" for name, value in settings.items()]
                   + [str(ROOT / name) for name in RTL], check=True)
    return vvp


WAVES = ["v(xge.p1)", "v(xge.p3)", "v(xge.inj)", "v(xge.sel)", "v(clk_out)", "v(lock)", "v(early)",
         "v(inj_en)", "v(ref_lost)", "v(clk50)", "i(vdda)"] + [f"v(f{bit})" for bit in range(7)]


def fine_code(w, vdd):
    return sum((w[f"v(f{bit})"] > vdd / 2).astype(int) << bit for bit in range(7))


def lock_spans(t, lock, vdd):
    """(start, stop) of every stretch with LOCK high."""
    high = np.asarray(lock) > vdd / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = list(t[edges[~high[edges]] + 1]) if edges.size else []
    stops = list(t[edges[high[edges]] + 1]) if edges.size else []
    if high[0]:
        starts.insert(0, t[0])
    if high[-1]:
        stops.append(t[-1])
    return list(zip(starts, stops))


def outside(spans, start, stop, least=5 / F_TARGET):
    """Parts of the (start, stop) spans that lie outside start to stop, each longer than least."""
    parts = []
    for first, last in spans:
        parts += [(first, min(last, start)), (max(first, stop), last)]
    return [(first, last) for first, last in parts if last - first > least]


def figures(w, vdd, edges, phase_step_edge=PHASE_STEP_EDGE):
    """Whole loop figures. Lock is judged over the last HOLD, which follows the frequency step and
    holds the phase step. The shortest pulse is taken over every span with LOCK high but the
    phase step's cycles, which go into step_min_pulse_pct.

    A loop that never reached 20 windows is not locked and has no residual.
    """
    t = w["time"]
    result = {}
    corrections = measure.corrections(t, w["v(xge.inj)"], w["v(xge.p1)"], w["v(xge.sel)"], vdd, N, 1 / F_REF)
    valid = corrections.ps[np.isfinite(corrections.ps)]
    freq = measure.mean_frequency(t, w["v(clk_out)"], 200e-9)
    f_ref = 1 / np.mean(np.diff(edges[-20:]))
    ppm = measure.frequency_error_ppm(freq, N, f_ref)
    result["locked"] = measure.locked(t, w["v(lock)"], corrections.ps, ppm, vdd, hold=HOLD)
    lock_rise = measure.lock_time(t, w["v(lock)"], vdd)
    # A reference spur, a power and pulses in lock mean nothing for a loop that is not locked.
    if result["locked"]:
        result["spur_dbc"] = measure.spur_dbc(t, w["v(clk_out)"], f0=N * f_ref, fref=f_ref)
        result["power_mw"] = measure.power_mw(t, w["i(vdda)"], vdd, t[-1] - HOLD, t[-1])
        step_start = edges[phase_step_edge] - 0.5 / F_REF
        step_stop = edges[min(phase_step_edge + COMPARED_EDGES, edges.size - 1)]
        spans = outside(lock_spans(t, w["v(lock)"], vdd), step_start, step_stop)
        result["min_pulse_pct"] = min(measure.min_pulse_pct(t, w["v(clk_out)"], vdd / 2, start, stop)
                                      for start, stop in spans)
        result["step_min_pulse_pct"] = measure.min_pulse_pct(t, w["v(clk_out)"], vdd / 2, step_start, step_stop)
    else:
        print("# not locked, so no spur_dbc, power_mw or min_pulse_pct in lock")
    if corrections.ps.size >= 20:
        residual = measure.residual_ps(corrections.ps)
        result["residual_ps"] = residual.mean_ps
        result["advanced"] = residual.advanced
        result["retarded"] = residual.retarded
    else:
        print(f"# {corrections.ps.size} windows in the run, 20 needed for the residual")
    result["advanced_all"] = int(np.sum(valid < 0))
    result["retarded_all"] = int(np.sum(valid > 0))
    result["windows"] = int(corrections.ps.size)
    result["freq_error_ppm"] = ppm
    if np.isfinite(lock_rise):
        result["lock_us"] = lock_rise * 1e6
    return result, corrections


def fine_gain_of(measured, band):
    """Relative frequency change a fine LSB at the band, from mid code and the farthest code run.

    A code that read 0 Hz (a stopped ring or a failed measure) raises.
    """
    codes = {fine: hz for (b, fine), hz in measured.items() if b == band}
    stopped = sorted(fine for fine, hz in codes.items() if not hz > 0)
    if stopped:
        raise RuntimeError(f"the ring core at band {band} gave no frequency at fine {stopped}")
    ends = [(fine, hz) for fine, hz in codes.items() if fine != blocks.FINE_MID]
    if blocks.FINE_MID not in codes or not ends:
        raise RuntimeError(f"no second fine code measured at band {band}")
    fine, hz = max(ends, key=lambda item: abs(item[0] - blocks.FINE_MID))
    return (hz / codes[blocks.FINE_MID] - 1) / (fine - blocks.FINE_MID)


def model_params(setup, measured, band, strength, flip):
    """Model parameters from this bench's own ring core runs at its corner.

    The loop runs at one temperature and supply, so their coefficients do not enter. A band that
    read 0 Hz at mid code would leave a hole in the band table, so it raises.
    """
    at_mid = sorted((b, hz) for (b, fine), hz in measured.items() if fine == blocks.FINE_MID)
    stopped = [b for b, hz in at_mid if not hz > 0]
    if stopped or not at_mid:
        raise RuntimeError(f"the ring core gave no frequency at mid code in band {stopped or 'any'}")
    bands, hz = zip(*at_mid)
    band_hz = np.interp(np.arange(64), bands, hz)
    corner = spice.CORNERS[setup.corner]
    return model.Params(f_ref=F_REF, n=N, band_hz=band_hz, fine_gain=fine_gain_of(measured, band),
                        injection_strength=strength,
                        sampler_offset_ps=flip.offset_ps, sampler_polarity=flip.polarity, temp_coeff=0.0,
                        supply_coeff=0.0, temp_c=corner[2], vdd=setup.vdd)


def transistor_responses(w, vdd, edges):
    """Per reference edge: correction (cycle ending there) and output phase against that edge
    (cycle starting there)."""
    t = w["time"]
    falls = waves.crossings(t, w["v(xge.p1)"], vdd / 2, "fall")
    injected = measure.injections(t, w["v(xge.inj)"], w["v(xge.sel)"], vdd)
    correction = measure.cycle_corrections(falls, injected, N, 1 / F_REF)
    phase_times, phase = measure.output_phase_ps(falls, injected, edges, N)

    def by_edge(times, values):
        index = np.argmin(np.abs(edges[:, None] - times[None, :]), axis=0)
        table = np.full(edges.size, np.nan)
        table[index] = values
        return table

    return by_edge(correction.time, correction.ps), by_edge(phase_times, phase)


def updates(w, vdd):
    """Fine code just after each rising edge of CLK50, when the filter updates."""
    t = w["time"]
    rises = waves.crossings(t, w["v(clk50)"], vdd / 2, "rise")
    code = fine_code(w, vdd)
    index = np.searchsorted(t, rises + UPDATE_SETTLE)
    keep = index < t.size
    return rises[keep], code[index[keep]].astype(float)


def phase_step_agreement(w, vdd, edges, params, band, fine, step_edge, folder):
    """step_agreement_pct of a whole loop run against the model over the edges after the phase step."""
    correction, phase = transistor_responses(w, vdd, edges)
    scenario = model.Scenario(n=N, start="track", band=band, fine=fine, cycles=edges.size,
                              phase_step_ps=PHASE_STEP * 1e12, phase_step_cycle=step_edge)
    trace = model.simulate(params, scenario, folder)
    return step_agreement(phase, correction, trace, edges.size, step_edge)


def step_agreement(phase, correction, trace, count, step_edge, first=0):
    """step_agreement_pct of per-edge transistor responses against the model's trace, whose cycle
    first meets the run's edge 0."""
    # The model's phase_ps is taken against the nominal period, so both sides are taken against
    # their own level before the step.
    before = slice(step_edge - COMPARED_EDGES, step_edge)
    after = slice(step_edge, step_edge + COMPARED_EDGES)
    if len(trace.phase_ps) < first + step_edge + COMPARED_EDGES:
        raise ValueError(f"the model's trace of {len(trace.phase_ps)} cycles ends before the compared edges")
    cycle = np.arange(len(trace.phase_ps))
    nominal_ps = 1e12 / F_REF
    model_phase = (np.asarray(trace.phase_ps, dtype=float)
                   - (np.asarray(trace.time_s) * 1e12 - (cycle + 1.5) * nominal_ps))[first:first + count]
    model_correction = np.asarray(trace.correction_ps, dtype=float)[first:first + count]
    stepped = PHASE_STEP * 1e12 * (np.arange(count) >= step_edge)
    phase = phase + stepped
    model_phase = model_phase + stepped[:model_phase.size]
    return measure.step_agreement_pct(phase[after] - np.mean(phase[before]), correction[after],
                                      model_phase[after] - np.mean(model_phase[before]),
                                      model_correction[after], PHASE_STEP * 1e12)


def frequency_step_agreement(w, vdd, edges, params, band, preset, folder, bias_cycles,
                             step_edge=FREQUENCY_STEP_EDGE, phase_step=PHASE_STEP, phase_step_edge=PHASE_STEP_EDGE):
    """fstep_agreement_pct of a loop run (with its logic) against the model, None where no
    settling time is found, so that the row fails. The model's logic waits as many cycles in
    BIAS as the run's, so that both meet the step at the same point of acquisition."""
    scenario = model.Scenario(n=N, start="track", band=band, fine=preset, cycles=edges.size,
                              phase_step_ps=phase_step * 1e12, phase_step_cycle=phase_step_edge,
                              freq_step=FREQUENCY_STEP, freq_step_cycle=step_edge,
                              logic_parameters={"BIAS_CYCLES": bias_cycles})
    trace = model.simulate(params, scenario, folder)
    update_times, codes = updates(w, vdd)
    model_times = np.asarray(trace.time_s)[step_edge % 2::2]
    model_codes = np.asarray(trace.fine, dtype=float)[step_edge % 2::2]
    try:
        run_settling = measure.settling_time_s(update_times, codes, edges[step_edge])
        model_settling = measure.settling_time_s(model_times, model_codes, trace.time_s[step_edge])
        if not model_settling > 0:
            raise ValueError("the model's code did not move after the step")
    except ValueError as error:
        report_line(f"no settling time after the frequency step: {error}")
        return None, trace
    report_line(f"fine code settled {run_settling * 1e9:.0f} ns after the frequency step in the run, "
                f"{model_settling * 1e9:.0f} ns in the model")
    return 100 * abs(run_settling - model_settling) / model_settling, trace


def report_line(line):
    print(f"# {line}", flush=True)


def measured_terms(setup, band, fine):
    """Injection strength and the sampler's flip from short decks of the top cell at the codes.

    injection.measure raises where the flip stays bracketed wider than injection.RESOLUTION_PS.
    """
    strength, flip = injection.measure(setup, band, fine, 1 / F_TARGET, report_line, shunt=True)
    report_line(f"injection decks: strength {strength.strength:.3f}; sampler flips at {flip.offset_ps:+.2f} ps, "
                f"polarity {flip.polarity:+d}, between {flip.below_ps:+.2f} and {flip.above_ps:+.2f} ps")
    return strength.strength, flip


def whole_loop(setup, band, fine, measured, preset, stop, plot):
    """The whole transistor deck with the logic in d_cosim.

    Once it has locked, its phase and frequency steps are compared with the model, whose injection
    strength and sampler flip come from the injection decks at the code where a short run of the
    whole deck needs no correction, as in the held run, and whose bands are scaled so that its
    ring balances at the loop's own mean code over the last HOLD, after the frequency step.
    """
    vvp = compile_logic(setup.folder, band, preset, N - 8, WHOLE_BIAS_CYCLES)
    phase_step_edge = PHASE_STEP_EDGE + WHOLE_SHIFT
    frequency_step_edge = FREQUENCY_STEP_EDGE + WHOLE_SHIFT
    # edges past the stop, because the reference's last edge is drawn only with one after it
    edges = reference_edges(stop + 2 / F_REF, phase_step_edge=phase_step_edge, frequency_step_edge=frequency_step_edge,
                            error_edge=STEP_EDGE + WHOLE_SHIFT)
    ngspice(loop_deck(setup, vvp, edges, stop), setup.folder, "loop")
    w = waves.read_wrdata(setup.folder / "loop.txt", WAVES)
    edges = edges[edges <= w["time"][-1]]
    result, corrections = figures(w, setup.vdd, edges, phase_step_edge)
    if plot:
        from grove_edge import plots
        code = fine_code(w, setup.vdd)[np.searchsorted(w["time"], corrections.time) - 1]
        plots.lock_plot(corrections.time * 1e6, code, corrections.ps, result.get("lock_us", math.nan), plot)
    if not result["locked"]:
        report_line("not locked, so no comparison with the model")
        return result

    gain = fine_gain_of(measured, band)
    located, located_fine, _ = locate_named(setup, band, fine, gain)
    params = model_params(setup, measured, band, *measured_terms(setup, band, balance_code(located_fine, located.ps, gain)))
    t = w["time"]
    held = float(np.mean(fine_code(w, setup.vdd)[t >= t[-1] - HOLD]))
    scale = N * F_REF * (1 + FREQUENCY_STEP) / model.ring_frequency(params, band, held)
    params = dataclasses.replace(params, band_hz=np.asarray(params.band_hz) * scale)
    report_line(f"whole loop's mean code over its last {HOLD * 1e6:g} us: {held:.2f}, so the model's bands are "
                f"scaled by {scale:.5f}")
    result["step_agreement_pct"] = phase_step_agreement(w, setup.vdd, edges, params, band, preset,
                                                        phase_step_edge, setup.folder / "model")
    fstep, _ = frequency_step_agreement(w, setup.vdd, edges, params, band, preset, setup.folder / "model",
                                        WHOLE_BIAS_CYCLES, frequency_step_edge, PHASE_STEP, phase_step_edge)
    if fstep is not None:
        result["fstep_agreement_pct"] = fstep
    return result


def held_figures(w, vdd, edges, step_edge):
    """Figures of the held run: the count of every cycle, the last HELD_LOCKED corrections before
    the phase step in lock, and EARLY at the step.

    Spur and power come from the HELD_SPAN before the step, the frequency from the cycles in lock,
    and the shortest pulse in lock from the injection that starts the first of those cycles to
    halfway into the step's reference cycle; the step's own cycles to the end of the run give
    step_min_pulse_pct.
    """
    t = w["time"]
    if np.any(w["v(ref_lost)"] > vdd / 2):
        raise RuntimeError("REF_LOST rose in the held run")

    falls = waves.crossings(t, w["v(xge.p1)"], vdd / 2, "fall")
    injected = measure.injections(t, w["v(xge.inj)"], w["v(xge.sel)"], vdd)
    corrections = measure.cycle_corrections(falls, injected, N, 1 / F_REF)
    step_time = edges[step_edge]
    at_step = int(np.argmin(np.abs(corrections.time - step_time)))
    if abs(corrections.time[at_step] - step_time) > 2e-9:
        raise RuntimeError(f"no injection within 2 ns of the phase step at {step_time * 1e9:.1f} ns")
    if at_step < HELD_LOCKED:
        raise RuntimeError(f"{at_step} cycles from the start to the phase step, {HELD_LOCKED} needed")
    locked = corrections.ps[at_step - HELD_LOCKED:at_step]

    result = {}
    counts = measure.falls_per_cycle(falls, injected)
    result["held_count_ok"] = int(bool(np.all(counts == N)))
    early = decks.logic_level(t, w["v(early)"], corrections.time[at_step] + DECISION_DELAY, vdd, "EARLY")
    result["held_step_correction_ps"] = float(corrections.ps[at_step])
    result["held_step_early"] = early
    # the phase step itself sets the correction's sign, so only EARLY's is checked
    result["held_sign_ok"] = int(early == 1)

    span = (t >= step_time - HELD_SPAN) & (t <= step_time)
    ts = t[span]
    freq = whole_cycles_frequency(t, w["v(clk_out)"], vdd, injected[at_step - HELD_LOCKED], injected[at_step])
    ppm = measure.frequency_error_ppm(freq, N, F_REF)
    result["held_freq_error_ppm"] = ppm
    finite = bool(np.all(np.isfinite(locked)))
    result["held_in_lock"] = int(finite and bool(np.all(np.abs(locked) < LOCK_PS)) and abs(ppm) < 100)
    if finite:
        residual = measure.residual_ps(locked, last=HELD_LOCKED)
        result["residual_ps"] = residual.mean_ps
        result["advanced"] = residual.advanced
        result["retarded"] = residual.retarded
    else:
        report_line(f"held run: {int(np.sum(~np.isfinite(locked)))} of the {HELD_LOCKED} cycles before the "
                    "phase step had no window, so there is no residual")
    result["spur_dbc"] = measure.spur_dbc(ts, w["v(clk_out)"][span], f0=F_TARGET, fref=F_REF, span=HELD_SPAN * 0.999)
    result["power_mw"] = measure.power_mw(t, w["i(vdda)"], vdd, step_time - HELD_SPAN, step_time)
    split = step_time - 0.5 / F_REF
    result["min_pulse_pct"] = measure.min_pulse_pct(t, w["v(clk_out)"], vdd / 2, injected[at_step - HELD_LOCKED], split)
    result["step_min_pulse_pct"] = measure.min_pulse_pct(t, w["v(clk_out)"], vdd / 2, split, t[-1])
    return result, corrections


def whole_cycles_frequency(t, clk, vdd, start, stop):
    """Mean frequency of clk from its first rise after start to its first rise after stop.

    start and stop are injections, so both rises come at the same point of a reference cycle and
    the corrections in between do not bias the figure, as they would over a span of any length.
    """
    rises = waves.crossings(t, clk, vdd / 2, "rise")
    first, last = rises[rises > start], rises[rises > stop]
    if first.size == 0 or last.size == 0 or not stop > start:
        raise ValueError(f"no rise of the clock after {start * 1e9:.3f} or after {stop * 1e9:.3f} ns")
    count = np.count_nonzero((rises >= first[0]) & (rises < last[0]))
    if count < 2:
        raise ValueError(f"{count} rises of the clock from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return count / (last[0] - first[0])


def held_deck_run(setup, band, fine, step_edge, cycles, name, shunt=True, snapshot_edge=None, snapshot=None,
                  reuse=False):
    """Whole analog deck with the codes held, the reference stepped by PHASE_STEP at step_edge.

    fine is a code, or a sequence of codes with one for each reference edge from the first,
    each taking over at the falling reference edge before its own rising one. The run ends
    HELD_TAIL after the rising edge `cycles`. With snapshot_edge it measures every node
    SNAPSHOT_LEAD before that edge. With snapshot, {node: volts}, it starts from those
    voltages with LOSS_CLR low and its first edge SNAPSHOT_LEAD after its start. With reuse, the
    same deck with its waves already in the run's folder is read, not run again.
    """
    folder = setup.folder / name
    folder.mkdir(exist_ok=True)
    # edges past the stop, because the reference's last edge is drawn only with one after it
    count = cycles + 3
    first = REF_START if snapshot is None else SNAPSHOT_LEAD
    edges = first + np.arange(count) / F_REF + PHASE_STEP * (np.arange(count) >= step_edge)
    stop = edges[cycles] + HELD_TAIL
    steps = None
    if not np.isscalar(fine):
        codes = [int(code) for code in fine]
        if len(codes) < cycles + 1:
            raise ValueError(f"{len(codes)} fine codes for a held run of {cycles + 1} reference edges")
        steps = decks.code_steps(edges, codes[:count])
        fine = codes[0]
    start = {} if snapshot is None else {"clear": None, "initial": decks.initial_conditions(snapshot)}
    at = None if snapshot_edge is None else edges[snapshot_edge] - SNAPSHOT_LEAD
    text = decks.held_deck(setup._replace(folder=folder), band, int(fine), stop, edges, HELD_WAVES, name, shunt,
                           fine_steps=steps, snapshot_at=at, **start)
    deck = folder / f"{name}.sp"
    if not (reuse and deck.is_file() and deck.read_text() == text and (folder / f"{name}.txt").is_file()):
        ngspice(text, folder, name)
    w = waves.read_wrdata(folder / f"{name}.txt", HELD_WAVES)
    return w, edges[edges <= w["time"][-1]], folder


def balance_code(fine, corrections_ps, fine_gain, offset_ps=0.0, least=LOCATE_CYCLES):
    """Fine code at which a ring held at fine would need a correction of offset_ps (where the
    sampler flips), from the mean of its last LOCATE_CYCLES corrections, least of them at
    least. A positive correction means a fast ring, and a higher code slows it (fine_gain < 0)."""
    last = np.asarray(corrections_ps, dtype=float)[-LOCATE_CYCLES:]
    if last.size < least or not np.all(np.isfinite(last)):
        raise ValueError(f"{last.size} corrections to locate the balance code, {least} needed")
    if not fine_gain < 0:
        raise ValueError(f"fine gain {fine_gain} must be negative")
    lsb_ps = -fine_gain * 1e12 / F_REF
    return min(max(fine + int(round((float(np.mean(last)) - offset_ps) / lsb_ps)), 0), 127)


def locate(setup, band, fine, fine_gain, shunt=True):
    """Corrections of a short run of the whole analog deck with the codes held, no phase step,
    and the code that it held."""
    located, fine, _ = locate_named(setup, band, fine, fine_gain, shunt)
    return located, fine


def locate_named(setup, band, fine, fine_gain, shunt=True, snapshot=False, reuse=False):
    """locate, and the name of the run that it kept. With snapshot its runs also measure the
    snapshot that the held run starts from. With reuse, a run whose deck and waves are already in
    the folder is read, not run again.

    At ff_cold the whole deck ran 1.6 % faster than the core runs at their code, and its windows
    waited so long that the timeout set REF_LOST after two corrections. A run that ends with too
    few corrections is run once more at the code that its first corrections point to. The last
    LOCATE_CYCLES corrections must have settled, within LOCATE_SPREAD_PS of each other.
    """
    located, name = locate_run(setup, band, fine, "locate", shunt, snapshot, reuse), "locate"
    last = located.ps[-LOCATE_CYCLES:]
    if not (last.size == LOCATE_CYCLES and np.all(np.isfinite(last))):
        first = located.ps[np.isfinite(located.ps)][:LOCATE_CYCLES]
        if first.size == 0:
            raise RuntimeError(f"the whole deck at band {band}, fine {fine} gave no correction")
        moved = balance_code(fine, first, fine_gain, least=1)
        report_line(f"whole deck at fine {fine}: {located.ps.size} corrections, {np.mean(first):+.1f} ps in the "
                    f"first {first.size}, so it is located again at fine {moved}")
        located, fine, name = (locate_run(setup, band, moved, "locate_again", shunt, snapshot, reuse), moved,
                               "locate_again")
        last = located.ps[-LOCATE_CYCLES:]
        if not (last.size == LOCATE_CYCLES and np.all(np.isfinite(last))):
            raise RuntimeError(f"the whole deck at band {band}, fine {fine} gave {located.ps.size} corrections "
                               f"ending in {np.round(last, 1)} ps, {LOCATE_CYCLES} whole ones needed")
    spread = float(np.ptp(last))
    if spread > LOCATE_SPREAD_PS:
        raise RuntimeError(f"the whole deck at band {band}, fine {fine} had not settled: its last {LOCATE_CYCLES} "
                           f"corrections spread over {spread:.1f} ps ({np.round(last, 1)} ps), "
                           f"{LOCATE_SPREAD_PS:g} ps allowed")
    return located, fine, name


def locate_run(setup, band, fine, name, shunt, snapshot=False, reuse=False):
    w, _, _ = held_deck_run(setup, band, fine, SNAPSHOT_EDGE + 10, SNAPSHOT_EDGE, name, shunt,
                            snapshot_edge=SNAPSHOT_EDGE if snapshot else None, reuse=reuse)
    return measure.corrections(w["time"], w["v(xge.inj)"], w["v(xge.p1)"], w["v(xge.sel)"], setup.vdd, N, 1 / F_REF)


def shared_locate(setup, band, fine, fine_gain):
    """locate_named with its snapshot, run once for the loop and refloss benches of one signoff run
    at a corner (blocks.shared_folder). Returns the corrections, the code and the folder of the
    run that it kept.
    """
    folder = blocks.shared_folder(setup, f"locate_b{band}_f{fine}_g{fine_gain:.9g}")
    if folder is None:
        located, fine, name = locate_named(setup, band, fine, fine_gain, snapshot=True)
        return located, fine, setup.folder / name
    with blocks.shared_lock(folder):
        finished = folder / "finished"
        if finished.is_file():
            report_line(f"locating run read from {folder}, where another bench ran it")
        located, fine, name = locate_named(setup._replace(folder=folder), band, fine, fine_gain, snapshot=True,
                                           reuse=finished.is_file())
        finished.write_text("finished\n")
    return located, fine, folder / name


def deck_frequency(corrections_ps):
    """Free ring frequency of the whole deck from the mean of its last LOCATE_CYCLES corrections."""
    last = np.asarray(corrections_ps, dtype=float)[-LOCATE_CYCLES:]
    if last.size < LOCATE_CYCLES or not np.all(np.isfinite(last)):
        raise ValueError(f"{last.size} corrections for the deck's frequency, {LOCATE_CYCLES} needed")
    return N / (1 / F_REF - float(np.mean(last)) * 1e-12)


def model_locked(params, band, fine, folder):
    """The model from the held run's codes, past its lock, with the phase step at MODEL_STEP_CYCLE.

    Returns its trace and the cycle that meets the held run's first reference edge. The model
    must hold lock and its band over the HELD_STEP_EDGE cycles before the step.
    """
    first = MODEL_STEP_CYCLE - HELD_STEP_EDGE
    cycles = MODEL_STEP_CYCLE + COMPARED_EDGES + 4
    scenario = model.Scenario(n=N, start="track", band=band, fine=fine, cycles=cycles,
                              phase_step_ps=PHASE_STEP * 1e12, phase_step_cycle=MODEL_STEP_CYCLE)
    trace = model.simulate(params, scenario, folder)
    if len(trace.fine) < cycles:
        raise RuntimeError(f"the model's trace has {len(trace.fine)} cycles, {cycles} expected")
    lock = np.asarray(trace.lock)[first:MODEL_STEP_CYCLE]
    bands = np.asarray(trace.band)[first:]
    if not np.all(lock == 1):
        raise RuntimeError(f"the model did not hold lock from its cycle {first} to its phase step at {MODEL_STEP_CYCLE}")
    if not np.all(bands == band):
        raise RuntimeError(f"the model left band {band} after its cycle {first}")
    return trace, first


def held_run(setup, band, fine, measured, started):
    """Whole analog deck on transistors started in lock, its fine code following the model's
    locked codes at this corner.

    A short run at the core runs' code finds the whole deck's frequency, which the core runs miss
    by several LSB, and the code where the sampler flips. The model, scaled to that frequency,
    runs from there until past its lock. The held run proper starts from the short run's
    snapshot and replays the model's fine codes over HELD_LOCKED cycles in lock before the phase
    step and COMPARED_EDGES after it, so that its spur and pulses include the limit cycle. The
    model's own response to the step is the one that the held run is compared with. Where the
    sampler's flip can't be resolved or the model does not hold lock, the figures measured so far
    are returned without params.
    """
    gain = fine_gain_of(measured, band)
    located, fine, run = shared_locate(setup, band, fine, gain)
    snapshot = decks.run_snapshot(run, run.name)
    mean_ps = float(np.mean(located.ps[-LOCATE_CYCLES:]))
    stage("locating run", started)

    # The sampler's flip is measured at zero correction, where the injection decks' sweep stays
    # inside the window's capture; at the core runs' code it ran up to 12 LSB off and lost edges.
    zero = balance_code(fine, located.ps, gain)
    result = {"locate_fine_code": fine, "locate_correction_ps": mean_ps}
    try:
        strength, flip = measured_terms(setup, band, zero)
    except (RuntimeError, ValueError) as error:
        report_line(f"no injection strength or sampler flip at fine {zero}: {error}")
        return result, None
    stage("injection decks", started)
    result["flip_bracket_ps"] = flip.bracket_ps
    balance = balance_code(fine, located.ps, gain, flip.offset_ps)
    result["held_fine_code"] = balance
    report_line(f"held ring at fine {fine}: mean correction {mean_ps:+.1f} ps, so the sampler flips at "
                f"{flip.offset_ps:+.1f} ps of correction near fine {balance}")

    # The model takes the ring's frequency as the whole deck shows it, which the core runs miss.
    params = model_params(setup, measured, band, strength, flip)
    scale = deck_frequency(located.ps) / model.ring_frequency(params, band, fine)
    params = dataclasses.replace(params, band_hz=np.asarray(params.band_hz) * scale)
    report_line(f"model's bands scaled by {scale:.5f} to the whole deck's ring")
    try:
        trace, first = model_locked(params, band, balance, setup.folder / "model")
    except RuntimeError as error:
        report_line(f"no locked codes from the model: {error}")
        return result, None
    codes = np.asarray(trace.fine)[first:first + HELD_STEP_EDGE + COMPARED_EDGES + 3]
    locked_codes = codes[:HELD_STEP_EDGE]
    result["held_fine_low"] = int(locked_codes.min())
    result["held_fine_high"] = int(locked_codes.max())
    report_line(f"model locked from {model.first_lock_s(trace) * 1e6:.2f} us; the held run follows its fine codes "
                f"from its cycle {first}: {' '.join(str(code) for code in codes)}")
    stage("model run", started)

    w, edges, _ = held_deck_run(setup, band, codes, HELD_STEP_EDGE, HELD_STEP_EDGE + COMPARED_EDGES, "held",
                                snapshot=snapshot)
    figures_held, corrections = held_figures(w, setup.vdd, edges, HELD_STEP_EDGE)
    report_line(f"held run from the snapshot of {run.name} at fine {fine}: corrections "
                f"{' '.join(f'{value:+.1f}' for value in corrections.ps[:HELD_STEP_EDGE - 1])} ps before the phase "
                f"step, the first {HELD_SETTLE} dropped")
    result.update(figures_held)
    correction, phase = transistor_responses(w, setup.vdd, edges)
    result["step_agreement_pct"] = step_agreement(phase, correction, trace, edges.size, HELD_STEP_EDGE, first)
    stage("held run", started)
    return result, params


def stage(name, started):
    report_line(f"{name} done at {time.process_time() - started + child_cpu():.0f} CPU s")


def settling_run(setup, band, fine, preset, params, plot):
    """Behavioural deck with its ring fitted to this corner as the model has it: lock from the
    preset, and the fine code's settling after the frequency step against the model. It waits
    in BIAS as the whole loop does, so that the step meets the same point of acquisition."""
    folder = setup.folder / "settling"
    folder.mkdir(exist_ok=True)
    hz = model.ring_frequency(params, band, fine)
    fitted = hz * (1 - params.fine_gain * (fine - preset))
    istage, kfine = behavioural.fitted_stage(fine, hz, params.fine_gain, setup.vdd)
    report_line(f"behavioural ring fitted to {hz / 1e9:.4f} GHz at fine {fine}, {params.fine_gain * 100:+.4f} % a fine LSB")
    behavioural.compile_top(folder, {"N": N, "FINE_INIT": preset, "BIAS_CYCLES": BIAS_CYCLES})
    edges = reference_edges(SETTLING_STOP + 2 / F_REF, phase_step=0.0, frequency_step_edge=SETTLING_STEP_EDGE)

    # The deck's ring departs from its ideal slew by a fraction of a percent at the supply
    # extremes, so a free run before the logic acts sets its stage current first.
    ngspice(behavioural.fitted_deck(istage, kfine, setup.vdd, edges, CALIBRATION_STOP, RESET_RELEASE), folder, "calibration")
    raw = waves.read_wrdata(folder / "loop.txt", behavioural.SAVED)
    free = behavioural.free_frequency(raw["time"], raw["v(p1)"], setup.vdd, CALIBRATION_START, CALIBRATION_STOP)
    report_line(f"behavioural ring free at fine {preset}: {free / 1e9:.4f} GHz against {fitted / 1e9:.4f} GHz, stage current scaled")
    if abs(free / fitted - 1) > CALIBRATION_LIMIT:
        raise RuntimeError(f"the behavioural ring runs {100 * (free / fitted - 1):+.2f} % off its fit before "
                           f"calibration, more than the {100 * CALIBRATION_LIMIT:g} % that its slew explains")
    istage *= fitted / free

    ngspice(behavioural.fitted_deck(istage, kfine, setup.vdd, edges, SETTLING_STOP, RESET_RELEASE), folder, "settling")
    raw = waves.read_wrdata(folder / "loop.txt", behavioural.SAVED)
    names = {"v(p1)": "v(xge.p1)", "v(p3)": "v(xge.p3)", "v(inj)": "v(xge.inj)", "v(sel)": "v(xge.sel)"}
    w = {names.get(key, key): value for key, value in raw.items()}
    vdd = setup.vdd
    t = w["time"]
    # The fit must hold, or the settling run's codes mean nothing. free_frequency also raises
    # where the ring crept over the span, which the scaled current would otherwise hide.
    free = behavioural.free_frequency(t, w["v(xge.p1)"], vdd, CALIBRATION_START, CALIBRATION_STOP)
    report_line(f"behavioural ring free at fine {preset}: {free / 1e9:.4f} GHz against {fitted / 1e9:.4f} GHz fitted")
    if abs(free / fitted - 1) > FIT_TOLERANCE:
        raise RuntimeError(f"the behavioural ring runs {100 * (free / fitted - 1):+.2f} % off its fit")
    corrections = measure.corrections(t, w["v(xge.inj)"], w["v(xge.p1)"], w["v(xge.sel)"], vdd, N, 1 / F_REF)
    freq = measure.mean_frequency(t, w["v(xge.p1)"], 200e-9)
    ppm = measure.frequency_error_ppm(freq, N, 1 / np.mean(np.diff(edges[edges <= t[-1]][-20:])))
    result = {"settling_locked": measure.locked(t, w["v(lock)"], corrections.ps, ppm, vdd, hold=HOLD),
              "settling_freq_error_ppm": ppm}
    lock_rise = measure.lock_time(t, w["v(lock)"], vdd)
    if np.isfinite(lock_rise):
        result["lock_us"] = lock_rise * 1e6
    fstep, _ = frequency_step_agreement(w, vdd, edges[edges <= t[-1]], params, band, preset, folder / "model",
                                        BIAS_CYCLES, SETTLING_STEP_EDGE, 0.0)
    if fstep is not None:
        result["fstep_agreement_pct"] = fstep
    if plot:
        settling_plot(folder, vdd, plot)
    return result


def settling_plot(folder, vdd, path):
    """Fine code and corrections of a settling run's or a whole loop's waves in folder, with
    LOCK shaded."""
    from grove_edge import plots

    text = (Path(folder) / "loop.txt").read_text()[:2000]
    if "v(xge.p1)" in text:
        raw = waves.read_wrdata(Path(folder) / "loop.txt", WAVES)
        raw.update({"v(p1)": raw["v(xge.p1)"], "v(inj)": raw["v(xge.inj)"], "v(sel)": raw["v(xge.sel)"]})
    else:
        raw = waves.read_wrdata(Path(folder) / "loop.txt", behavioural.SAVED)
    t = raw["time"]
    corrections = measure.corrections(t, raw["v(inj)"], raw["v(p1)"], raw["v(sel)"], vdd, N, 1 / F_REF)
    index = np.searchsorted(t, corrections.time) - 1
    lock = (raw["v(lock)"][index] > vdd / 2).astype(int)
    plots.lock_plot(corrections.time * 1e6, fine_code(raw, vdd)[index], corrections.ps, lock, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--plot", help="PNG of the fine code and corrections")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop with the logic")
    parser.add_argument("--replot", help="plot the settling run or whole loop kept in this folder and stop")
    parser.add_argument("--stop", type=float, default=WHOLE_STOP, help="whole loop run length in s")
    parser.add_argument("--fast-lsb", type=int, default=PRESET_FAST_LSB,
                        help="preset this many fine LSB fast of the 1.0 GHz code (the bench's own is 8)")
    args = parser.parse_args(argv)

    if args.replot:
        corner = spice.CORNERS[args.corner or "tt"]
        settling_plot(args.replot, corner[1], args.plot)
        return 0
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    setup = blocks.setup(args.dir or ROOT / "build" / "loop" / os.environ.get("SIGNOFF_CORNER", "tt"))
    started = time.process_time()

    band, fine, measured = blocks.shared_codes(setup, F_TARGET, report_line)
    stage("ring core runs", started)
    preset = fine - args.fast_lsb
    if preset < 0:
        raise RuntimeError(f"fine code {fine} leaves no room for a preset {args.fast_lsb} LSB fast")
    report_line(f"band {band}, fine {fine} for {F_TARGET / 1e9:g} GHz; preset {preset}")

    if args.whole:
        result = whole_loop(setup, band, fine, measured, preset, args.stop, args.plot)
    else:
        result, params = held_run(setup, band, fine, measured, started)
        if params is None:
            raise SystemExit(print_result(band, fine, preset, result, started) or 1)
        report_line(f"held run on transistors, its fine code following the model's locked codes: spur_dbc, "
                    f"power_mw and residual_ps over its {HELD_LOCKED} cycles in lock before the phase step, "
                    f"min_pulse_pct over the same cycles, step_min_pulse_pct over the phase step's cycles, "
                    f"step_agreement_pct over the {COMPARED_EDGES} edges after it; flip_bracket_ps from the "
                    f"injection decks; lock_us and fstep_agreement_pct from the behavioural settling run")
        balance = result["held_fine_code"]
        preset = max(balance - args.fast_lsb, 0)
        report_line(f"settling run preset at fine {preset}, {args.fast_lsb} LSB fast of the held run's {balance}")
        result.update(settling_run(setup, band, balance, preset, params, args.plot))
        stage("settling run", started)
        result["locked"] = int(result["settling_locked"] and result["held_in_lock"]
                               and result["held_count_ok"] and result["held_sign_ok"])

    print_result(band, fine, preset, result, started)
    return 0


def print_result(band, fine, preset, result, started):
    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"fine_preset = {preset}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")


if __name__ == "__main__":
    sys.exit(main())
