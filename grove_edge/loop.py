"""Loop bench: band and fine code for 1.0 GHz from short runs, then the whole transistor loop.

Run by signoff as bench loop (with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set),
or by `make loop` at one corner with the kit's models and the project's circuits.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from grove_edge import blocks, measure, spice, waves
from grove_edge.blocks import bits

ROOT = spice.ROOT
RTL = ["rtl/grove_edge_logic.sv", "rtl/sequencer.sv", "rtl/track_filter.sv", "rtl/lock_monitor.sv",
       "rtl/register_port.sv", "rtl/div_monitor.sv"]

N = 10
F_REF = 100e6
F_TARGET = N * F_REF
PRESET_FAST_LSB = 8
PHASE_ERROR = 60e-12

# reference and run timing: the frequency step while the code is still acquiring, then lock held for the
# last HOLD with the phase step in it
REF_START = 5e-9
REF_EDGE = 100e-12
RESET_RELEASE = 20e-9
BIAS_CYCLES = 20  # the bias starts from zero at reset and settles in about 300 ns
STEP_EDGE = 50  # first reference edge with the phase error, after the hand-over
PHASE_STEP_EDGE = 170
PHASE_STEP = 100e-12
FREQUENCY_STEP_EDGE = 60
FREQUENCY_STEP = 0.005
LOOP_STOP = 2.2e-6
HOLD = 1e-6
MAX_STEP = 20e-12
COMPARED_EDGES = 8
UPDATE_SETTLE = 3e-9  # the logic's outputs settle within this after CLK50 rises


def reference_edges(stop, phase_error=PHASE_ERROR, phase_step=PHASE_STEP, frequency_step=FREQUENCY_STEP):
    """Rising reference edges up to stop: the phase error from STEP_EDGE, the phase step from
    PHASE_STEP_EDGE, and the frequency step from FREQUENCY_STEP_EDGE on."""
    edges = []
    time_now = REF_START
    edge = 0
    while time_now <= stop:
        offset = (phase_error if edge >= STEP_EDGE else 0.0) + (phase_step if edge >= PHASE_STEP_EDGE else 0.0)
        edges.append(time_now + offset)
        period = 1 / F_REF / (1 + frequency_step) if edge >= FREQUENCY_STEP_EDGE else 1 / F_REF
        time_now += period
        edge += 1
    return np.array(edges)


def reference_pwl(vdd, edges):
    """Reference with 100 ps edges, high for half of each period."""
    points = [(0.0, 0.0)]
    for rise, next_rise in zip(edges[:-1], edges[1:]):
        fall = rise + (next_rise - rise) / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.10e} {v:g}" for t, v in points)


def deck_common(setup, edges):
    vdd = setup.vdd
    return f"""grove-edge loop bench
.include {setup.header}
.include {setup.cells}
.include {ROOT / 'circuits' / 'grove_edge.sp'}
.include {setup.kit}
.param vdd={vdd}
* noopiter: at ss_hot the first plain Newton step of the operating point overflowed the kit's
* xhigh_po resistor model (an error line, though gmin stepping then converged)
.option method=trap klu noopiter

* supplies: analog blocks, and the kit cells of the logic interface
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference from a kit buffer
vref ref_source 0 pwl({reference_pwl(vdd, edges)})
xref ref_source 0 0 vddd vddd REF_IN sky130_fd_sc_hd__buf_4
cw_ref REF_IN 0 20f

xge vdda vddd 0 REF_IN CLK_OUT B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0
+ INJ_EN LOSS_CLR BIAS_EN EARLY DIV CLK50 REF_LOST grove_edge

{blocks.serializer_load('CLK_OUT')}"""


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


def ngspice(deck_text, folder, name, may_fail=()):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    return spice.run(deck, folder, may_fail=may_fail)


def compile_logic(folder, band, fine, nsel):
    """The logic for d_cosim, its registers reset to the preset codes so that it starts in TRACK."""
    vvp = folder / "grove_edge_logic.vvp"
    settings = {"RESET_OVERRIDE": 1, "RESET_BAND": band, "RESET_FINE": fine, "RESET_N_SEL": nsel,
                "BIAS_CYCLES": BIAS_CYCLES}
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


def figures(w, vdd, edges):
    """Loop figures. Lock is judged over the last HOLD, which follows the frequency step and holds
    the phase step; the shortest pulse over every cycle with LOCK high, both steps included.

    A loop that never reached 20 windows is not locked and has no residual.
    """
    t = w["time"]
    hold_end = t[-1]
    held = t <= hold_end
    held_waves = {name: values[held] for name, values in w.items()}
    th = held_waves["time"]
    result = {}
    try:
        corrections = measure.corrections(t, w["v(xge.inj)"], w["v(xge.p1)"], w["v(xge.sel)"], vdd, N, 1 / F_REF)
    except ValueError as error:
        print(f"# no corrections: {error}")
        corrections = measure.Corrections(np.array([]), np.array([]))
    before = corrections.ps[corrections.time <= hold_end]
    valid = before[np.isfinite(before)]
    freq = measure.mean_frequency(th, held_waves["v(clk_out)"], 200e-9)
    f_ref = 1 / np.mean(np.diff(edges[-20:]))
    ppm = measure.frequency_error_ppm(freq, N, f_ref)
    result["locked"] = measure.locked(th, held_waves["v(lock)"], before, ppm, vdd, hold=HOLD)
    lock_rise = measure.lock_time(th, held_waves["v(lock)"], vdd)
    # A reference spur, a power and pulses in lock mean nothing for a loop that is not locked.
    if result["locked"]:
        result["spur_dbc"] = measure.spur_dbc(th, held_waves["v(clk_out)"], f0=N * f_ref, fref=f_ref)
        result["power_mw"] = measure.power_mw(th, held_waves["i(vdda)"], vdd, hold_end - HOLD, hold_end)
        result["min_pulse_pct"] = min(measure.min_pulse_pct(t, w["v(clk_out)"], vdd / 2, start, stop)
                                      for start, stop in lock_spans(t, w["v(lock)"], vdd)
                                      if stop - start > 5 / F_TARGET)
    else:
        print("# not locked, so no spur_dbc, power_mw or min_pulse_pct in lock")
    if before.size >= 20:
        residual = measure.residual_ps(before)
        result["residual_ps"] = residual.mean_ps
        result["advanced"] = residual.advanced
        result["retarded"] = residual.retarded
    else:
        print(f"# {before.size} windows in the run, 20 needed for the residual")
    result["advanced_all"] = int(np.sum(valid < 0))
    result["retarded_all"] = int(np.sum(valid > 0))
    result["windows"] = int(before.size)
    result["freq_error_ppm"] = ppm
    if np.isfinite(lock_rise):
        result["lock_us"] = lock_rise * 1e6
    return result, corrections


def model_params(setup, measured, band, strength, flip):
    """Model parameters from this bench's own ring core runs at its corner.

    The loop runs at one temperature and supply, so their coefficients do not enter.
    """
    from grove_edge import model

    at_mid = sorted((b, hz) for (b, fine), hz in measured.items() if fine == blocks.FINE_MID and hz > 0)
    bands, hz = zip(*at_mid)
    band_hz = np.interp(np.arange(64), bands, hz)
    ends = [(fine, hz) for (b, fine), hz in measured.items() if b == band and fine != blocks.FINE_MID and hz > 0]
    if not ends:
        raise RuntimeError(f"no second fine code measured at band {band}")
    fine, hz = max(ends, key=lambda item: abs(item[0] - blocks.FINE_MID))
    fine_gain = (hz / measured[band, blocks.FINE_MID] - 1) / (fine - blocks.FINE_MID)
    corner = spice.CORNERS[setup.corner]
    return model.Params(f_ref=F_REF, n=N, band_hz=band_hz, fine_gain=fine_gain, injection_strength=strength,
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


def compare_with_model(w, vdd, edges, params, band, preset, folder):
    """step_agreement_pct and fstep_agreement_pct of the transistor run against the model."""
    from grove_edge import model

    correction, phase = transistor_responses(w, vdd, edges)
    scenario = model.Scenario(n=N, start="track", band=band, fine=preset, cycles=edges.size,
                              phase_step_ps=PHASE_STEP * 1e12, phase_step_cycle=PHASE_STEP_EDGE,
                              freq_step=FREQUENCY_STEP, freq_step_cycle=FREQUENCY_STEP_EDGE)
    trace = model.simulate(params, scenario, folder)

    # Output phases against the reference without the phase step: the model's phase_ps is taken
    # against the nominal period, which the frequency step has left, so both sides are first
    # taken against their own reference edges.
    before = slice(PHASE_STEP_EDGE - COMPARED_EDGES, PHASE_STEP_EDGE)
    after = slice(PHASE_STEP_EDGE, PHASE_STEP_EDGE + COMPARED_EDGES)
    cycle = np.arange(len(trace.phase_ps))
    nominal_ps = 1e12 / F_REF
    model_phase = (np.asarray(trace.phase_ps, dtype=float)
                   - (np.asarray(trace.time_s) * 1e12 - (cycle + 1.5) * nominal_ps))
    stepped = PHASE_STEP * 1e12 * (np.arange(edges.size) >= PHASE_STEP_EDGE)
    phase = phase + stepped
    model_phase = model_phase + stepped[:model_phase.size]
    step = measure.step_agreement_pct(phase[after] - np.mean(phase[before]), correction[after],
                                      model_phase[after] - np.mean(model_phase[before]),
                                      np.asarray(trace.correction_ps, dtype=float)[after], PHASE_STEP * 1e12)

    # A settling time that can't be found leaves fstep_agreement_pct unprinted, so its row fails.
    update_times, codes = updates(w, vdd)
    model_times = np.asarray(trace.time_s)[FREQUENCY_STEP_EDGE % 2::2]
    model_codes = np.asarray(trace.fine, dtype=float)[FREQUENCY_STEP_EDGE % 2::2]
    try:
        transistor_settling = measure.settling_time_s(update_times, codes, edges[FREQUENCY_STEP_EDGE])
        model_settling = measure.settling_time_s(model_times, model_codes, trace.time_s[FREQUENCY_STEP_EDGE])
    except ValueError as error:
        report_line(f"no settling time after the frequency step: {error}")
        return step, None
    report_line(f"fine code settled {transistor_settling * 1e9:.0f} ns after the frequency step on transistors, "
                f"{model_settling * 1e9:.0f} ns in the model")
    return step, 100 * abs(transistor_settling - model_settling) / model_settling


def report_line(line):
    print(f"# {line}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--plot", help="PNG of the fine code and corrections")
    parser.add_argument("--stop", type=float, default=LOOP_STOP, help="loop run length in s")
    parser.add_argument("--fast-lsb", type=int, default=PRESET_FAST_LSB,
                        help="preset this many fine LSB fast of the 1.0 GHz code (the bench's own is 8)")
    args = parser.parse_args(argv)

    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    setup = blocks.setup(args.dir or ROOT / "build" / "loop" / os.environ.get("SIGNOFF_CORNER", "tt"))
    started = time.process_time()

    def report(line):
        print(f"# {line}", flush=True)

    band, fine, measured = blocks.find_codes(setup, F_TARGET, report)
    preset = fine - args.fast_lsb
    if preset < 0:
        raise RuntimeError(f"fine code {fine} leaves no room for a preset {args.fast_lsb} LSB fast")
    report(f"band {band}, fine {fine} for {F_TARGET / 1e9:g} GHz; preset {preset}")

    vvp = compile_logic(setup.folder, band, preset, N - 8)
    edges = reference_edges(args.stop)
    ngspice(loop_deck(setup, vvp, edges, args.stop), setup.folder, "loop")
    w = waves.read_wrdata(setup.folder / "loop.txt", WAVES)
    result, corrections = figures(w, setup.vdd, edges)
    if result["locked"]:
        from grove_edge import injection
        strength, flip = injection.measure(setup, band, fine, 1 / F_TARGET, report)
        report(f"injection strength {strength.strength:.3f}; sampler flips at {flip.offset_ps:+.2f} ps, "
               f"polarity {flip.polarity:+d}")
        params = model_params(setup, measured, band, strength.strength, flip)
        step, fstep = compare_with_model(w, setup.vdd, edges, params, band, preset, setup.folder / "model")
        result["step_agreement_pct"] = step
        if fstep is not None:
            result["fstep_agreement_pct"] = fstep
    else:
        print("# not locked, so no comparison with the model")

    if args.plot:
        from grove_edge import plots
        code = fine_code(w, setup.vdd)[np.searchsorted(w["time"], corrections.time) - 1]
        plots.lock_plot(corrections.time * 1e6, code, corrections.ps, result.get("lock_us", math.nan), args.plot)

    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"fine_preset = {preset}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
