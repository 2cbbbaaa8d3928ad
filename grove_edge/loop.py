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
RTL = ["tracking_filter.sv", "lock_detect.sv", "loop_logic.sv"]

N = 10
F_REF = 100e6
F_TARGET = N * F_REF
PRESET_FAST_LSB = 8
PHASE_ERROR = 60e-12

# reference and run timing; the steps come after lock, and the last HOLD has LOCK held through both
REF_START = 5e-9
REF_EDGE = 100e-12
RESET_RELEASE = 60e-9
STEP_EDGE = 20  # first reference edge with the phase error, after the hand-over
PHASE_STEP_EDGE = 60
PHASE_STEP = 100e-12
FREQUENCY_STEP_EDGE = 80
FREQUENCY_STEP = 0.005
LOOP_STOP = 2.2e-6
HOLD = 1e-6
MAX_STEP = 20e-12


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


def deck_common(setup, band, nsel, edges):
    vdd = setup.vdd
    band_levels = " ".join(f"vb{5 - i} B{5 - i} 0 {level * vdd:g}\n" for i, level in enumerate(bits(band, 6)))
    nsel1, nsel0 = bits(nsel, 2)
    return f"""grove-edge loop bench
.include {setup.header}
.include {setup.cells}
.include {ROOT / 'circuits' / 'grove_edge.sp'}
.include {setup.kit}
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

* band, divide ratio and enable
{band_levels}vnsel1 NSEL1 0 {nsel1 * vdd:g}
vnsel0 NSEL0 0 {nsel0 * vdd:g}
vbias_en BIAS_EN 0 {vdd}

xge vdda vddd 0 REF_IN CLK_OUT B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0
+ INJ_EN LOSS_CLR BIAS_EN EARLY DIV CLK50 REF_LOST grove_edge

* serializer load: clock pins of two flops, two latches and a mux select, and 30 fF of wire
xs_flop1 CLK_OUT s_d1 0 0 vddd vddd s_q1 sky130_fd_sc_hd__dfxtp_1
xs_flop2 CLK_OUT s_d2 0 0 vddd vddd s_q2 sky130_fd_sc_hd__dfxtp_1
xs_latch1 s_d1 CLK_OUT 0 0 vddd vddd s_l1 sky130_fd_sc_hd__dlxtp_1
xs_latch2 s_d2 CLK_OUT 0 0 vddd vddd s_l2 sky130_fd_sc_hd__dlxtp_1
xs_mux s_l1 s_l2 CLK_OUT 0 0 vddd vddd s_out sky130_fd_sc_hd__mux2_1
vs_d1 s_d1 0 0
vs_d2 s_d2 0 {vdd}
cw_out CLK_OUT 0 30f
"""


def loop_deck(setup, band, fine_init, nsel, vvp, edges, stop):
    vdd = setup.vdd
    init_levels = "".join(f"vfi{6 - i} FI{6 - i} 0 {level * vdd:g}\n" for i, level in enumerate(bits(fine_init, 7)))
    return deck_common(setup, band, nsel, edges) + f"""
* logic in d_cosim: reset, fine preset, tracking filter and lock detector
vrst RST_N 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 100e-12:g} {vdd})
{init_levels}alogic_in [CLK50 RST_N EARLY FI6 FI5 FI4 FI3 FI2 FI1 FI0]
+ [d_clk50 d_rst_n d_early d_init6 d_init5 d_init4 d_init3 d_init2 d_init1 d_init0] logic_in
.model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p
alogic [d_clk50 d_rst_n d_early d_init6 d_init5 d_init4 d_init3 d_init2 d_init1 d_init0]
+ [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_inj_en d_lock d_loss_clr] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=100p
alogic_out [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_inj_en d_lock d_loss_clr]
+ [F6 F5 F4 F3 F2 F1 F0 INJ_EN LOCK LOSS_CLR] logic_out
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
+ v(F6) v(F5) v(F4) v(F3) v(F2) v(F1) v(F0) i(vdda)
.endc
.end
"""


def ngspice(deck_text, folder, name, may_fail=()):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    return spice.run(deck, folder, may_fail=may_fail)


def compile_logic(folder):
    vvp = folder / "loop_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "loop_logic"]
                   + [str(ROOT / "rtl" / name) for name in RTL], check=True)
    return vvp


WAVES = ["v(xge.p1)", "v(xge.p3)", "v(xge.inj)", "v(xge.sel)", "v(clk_out)", "v(lock)", "v(early)",
         "v(inj_en)", "v(ref_lost)", "i(vdda)"] + [f"v(f{bit})" for bit in range(7)]


def fine_code(w, vdd):
    return sum((w[f"v(f{bit})"] > vdd / 2).astype(int) << bit for bit in range(7))


def figures(w, vdd, edges):
    """Loop figures over the last HOLD, which has the phase and frequency steps in it.

    A loop that never reached 20 windows is not locked and has no residual.
    """
    t = w["time"]
    result = {}
    f_ref = 1 / np.mean(np.diff(edges[-20:]))
    try:
        corrections = measure.corrections(t, w["v(xge.inj)"], w["v(xge.p1)"], w["v(xge.sel)"], vdd, N, 1 / F_REF)
    except ValueError as error:
        print(f"# no corrections: {error}")
        corrections = measure.Corrections(np.array([]), np.array([]))
    valid = corrections.ps[np.isfinite(corrections.ps)]
    freq = measure.mean_frequency(t, w["v(clk_out)"], 200e-9)
    ppm = measure.frequency_error_ppm(freq, N, f_ref)
    result["locked"] = measure.locked(t, w["v(lock)"], corrections.ps, ppm, vdd, hold=HOLD)
    lock_rise = measure.lock_time(t, w["v(lock)"], vdd)
    # A reference spur, a power and pulses in lock mean nothing for a loop that is not locked.
    if result["locked"]:
        result["spur_dbc"] = measure.spur_dbc(t, w["v(clk_out)"], f0=N * f_ref, fref=f_ref)
        result["power_mw"] = measure.power_mw(t, w["i(vdda)"], vdd, t[-1] - HOLD, t[-1])
        result["min_pulse_pct"] = measure.min_pulse_pct(t, w["v(clk_out)"], vdd / 2, start=lock_rise)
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

    band, fine, _ = blocks.find_codes(setup, F_TARGET, report)
    preset = fine - args.fast_lsb
    if preset < 0:
        raise RuntimeError(f"fine code {fine} leaves no room for a preset {args.fast_lsb} LSB fast")
    report(f"band {band}, fine {fine} for {F_TARGET / 1e9:g} GHz; preset {preset}")

    vvp = compile_logic(setup.folder)
    edges = reference_edges(args.stop)
    ngspice(loop_deck(setup, band, preset, N - 8, vvp, edges, args.stop), setup.folder, "loop")
    w = waves.read_wrdata(setup.folder / "loop.txt", WAVES)
    result, corrections = figures(w, setup.vdd, edges)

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
