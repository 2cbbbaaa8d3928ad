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
from typing import NamedTuple

import numpy as np

from grove_edge import measure, spice, waves

ROOT = spice.ROOT
CELLS = ["bias", "coarse_dac", "ring", "fine_loads", "edge_gen", "window", "divider", "sampler", "out_buffer"]
RTL = ["tracking_filter.sv", "lock_detect.sv", "loop_logic.sv"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__dfxtp_1",
             "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__mux2_1"]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

N = 10
F_REF = 100e6
F_TARGET = N * F_REF
PRESET_FAST_LSB = 8
PHASE_ERROR = 60e-12

# reference and run timing
REF_START = 5e-9
REF_EDGE = 100e-12
RESET_RELEASE = 60e-9
STEP_EDGE = 20  # first reference edge with the phase error, after the hand-over
LOOP_STOP = 3.0e-6
HOLD = 1e-6
FREE_RUN_SETTLE = 40e-9
FREE_RUN_PERIODS = 20
FREE_RUN_STOP = FREE_RUN_SETTLE + (FREE_RUN_PERIODS + 2) / 0.66e9
MAX_STEP = 20e-12


def corner_settings():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS.get(corner, spice.CORNERS["tt"])[1]))
    return corner, vdd


def netlists(folder, corner):
    """The header and leaf cells that signoff gives, or the project's own at this corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if header and cells:
        return Path(header), Path(cells)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    return header, cells


def kit_cells(folder):
    """The few kit cells that the decks use, copied out of the kit's library at run time.

    Parsing the whole library costs several seconds in every run.
    """
    text = STANDARD_CELLS.read_text()
    chosen = []
    for name in KIT_CELLS:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise RuntimeError(f"{STANDARD_CELLS} has no cell {name}")
        chosen.append(found.group(0))
    path = folder / "kit_cells.spice"
    path.write_text("\n\n".join(chosen) + "\n")
    return path


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def reference_pwl(vdd, stop, step_edge=None):
    """100 MHz reference with 100 ps edges, late by PHASE_ERROR from edge step_edge on."""
    points = [(0.0, 0.0)]
    edge = 0
    while True:
        start = REF_START + edge / F_REF
        if step_edge is not None and edge >= step_edge:
            start += PHASE_ERROR
        if start > stop:
            break
        fall = start + 0.5 / F_REF
        points += [(start, 0.0), (start + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
        edge += 1
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


class Setup(NamedTuple):
    folder: Path
    header: Path
    cells: Path
    kit: Path
    vdd: float


def deck_common(setup, band, nsel, stop, step_edge):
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
vref ref_source 0 pwl({reference_pwl(vdd, stop, step_edge)})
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


def free_run_deck(setup, band, fine):
    """The whole deck free running with injection off and the codes held."""
    vdd = setup.vdd
    fine_levels = "".join(f"vf{6 - i} F{6 - i} 0 {level * vdd:g}\n" for i, level in enumerate(bits(fine, 7)))
    return deck_common(setup, band, N - 8, FREE_RUN_STOP, None) + f"""
* codes held, injection off
{fine_levels}vinj_en INJ_EN 0 0
vloss_clr LOSS_CLR 0 0

.control
set num_threads=1
tran 5p {FREE_RUN_STOP:g} 0 {MAX_STEP:g}
meas tran period trig v(xge.p1) val={vdd / 2:g} td={FREE_RUN_SETTLE:g} rise=1 targ v(xge.p1) val={vdd / 2:g} td={FREE_RUN_SETTLE:g} rise={FREE_RUN_PERIODS + 1}
echo "period = $&period"
.endc
.end
"""


def loop_deck(setup, band, fine_init, nsel, vvp, stop):
    vdd = setup.vdd
    init_levels = "".join(f"vfi{6 - i} FI{6 - i} 0 {level * vdd:g}\n" for i, level in enumerate(bits(fine_init, 7)))
    return deck_common(setup, band, nsel, stop, STEP_EDGE) + f"""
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


def free_frequency(setup, band, fine):
    """Mean frequency of the whole deck running free, 0 where the ring has stopped."""
    log = ngspice(free_run_deck(setup, band, fine), setup.folder, f"free_b{band}_f{fine}", may_fail=["period"])
    if re.search(r"measure\s+period\s+trig.*out of interval", log):
        return 0.0
    found = re.findall(r"^period = ([-+0-9.eE]+)\s*$", log, re.M)
    if not found or float(found[-1]) <= 0:
        raise RuntimeError(f"no ring period at band {band}, fine {fine}")
    return FREE_RUN_PERIODS / float(found[-1])


def find_codes(setup, report):
    """Band for F_TARGET at mid fine code, then the fine code, with as few runs as the ring allows.

    The band is interpolated between bands 16 and 32 and then walked to the highest band at or
    below F_TARGET, or the one above it where that is closer. The fine code is interpolated
    between mid code and the end on the target's side and refined once with a secant.
    """
    measured = {}

    def frequency(band, fine):
        if (band, fine) not in measured:
            measured[band, fine] = free_frequency(setup, band, fine)
            report(f"free-running ring at band {band}, fine {fine}: {measured[band, fine] / 1e9:.4f} GHz")
        return measured[band, fine]

    low, high = frequency(16, 64), frequency(32, 64)
    if high <= low:
        raise RuntimeError(f"band 32 runs at {high / 1e9:.4f} GHz, not above band 16 at {low / 1e9:.4f} GHz")
    band = min(max(int(round(16 + 16 * (F_TARGET - low) / (high - low))), 0), 63)
    while band > 0 and frequency(band, 64) > F_TARGET:
        band -= 1
    while band < 63 and frequency(band + 1, 64) <= F_TARGET:
        band += 1
    if band < 63 and abs(frequency(band + 1, 64) - F_TARGET) < abs(frequency(band, 64) - F_TARGET):
        band += 1

    # The period is nearly linear in the fine code; a higher code slows the ring.
    end = 127 if frequency(band, 64) > F_TARGET else 0
    if frequency(band, end) <= 0:
        raise RuntimeError(f"the ring stops at band {band}, fine {end}")

    def secant(a, b):
        pa, pb = 1 / frequency(band, a), 1 / frequency(band, b)
        return int(round(a + (b - a) * (1 / F_TARGET - pa) / (pb - pa)))

    fine = secant(64, end)
    if not 0 <= fine <= 127:
        raise RuntimeError(f"band {band} does not reach {F_TARGET / 1e9:g} GHz within the fine range")
    if fine not in (64, end):
        near = 64 if abs(fine - 64) < abs(fine - end) else end
        fine = min(max(secant(near, fine), 0), 127)
    return band, fine, measured


def compile_logic(folder):
    vvp = folder / "loop_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "loop_logic"]
                   + [str(ROOT / "rtl" / name) for name in RTL], check=True)
    return vvp


WAVES = ["v(xge.p1)", "v(xge.p3)", "v(xge.inj)", "v(xge.sel)", "v(clk_out)", "v(lock)", "v(early)",
         "v(inj_en)", "v(ref_lost)", "i(vdda)"] + [f"v(f{bit})" for bit in range(7)]


def fine_code(w, vdd):
    return sum((w[f"v(f{bit})"] > vdd / 2).astype(int) << bit for bit in range(7))


def figures(w, vdd):
    """Loop figures; a loop that never reached 20 windows is not locked and has no residual."""
    t = w["time"]
    result = {}
    try:
        corrections = measure.corrections(t, w["v(xge.inj)"], w["v(xge.p3)"], w["v(xge.sel)"], vdd)
    except ValueError as error:
        print(f"# no corrections: {error}")
        corrections = measure.Corrections(np.array([]), np.array([]))
    valid = corrections.ps[np.isfinite(corrections.ps)]
    freq = measure.mean_frequency(t, w["v(clk_out)"], HOLD)
    ppm = measure.frequency_error_ppm(freq, N, F_REF)
    result["locked"] = measure.locked(t, w["v(lock)"], corrections.ps, ppm, vdd, hold=HOLD)
    # A reference spur and a power in lock mean nothing for a loop that is not locked.
    if result["locked"]:
        result["spur_dbc"] = measure.spur_dbc(t, w["v(clk_out)"], f0=F_TARGET, fref=F_REF)
        result["power_mw"] = measure.power_mw(t, w["i(vdda)"], vdd, t[-1] - HOLD, t[-1])
    else:
        print("# not locked, so no spur_dbc and no power_mw in lock")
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
    lock_rise = measure.lock_time(t, w["v(lock)"], vdd)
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
    corner, vdd = corner_settings()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "loop" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = netlists(folder, corner)
    setup = Setup(folder, header, cells, kit_cells(folder), vdd)
    started = time.process_time()

    def report(line):
        print(f"# {line}", flush=True)

    band, fine, _ = find_codes(setup, report)
    preset = fine - args.fast_lsb
    if preset < 0:
        raise RuntimeError(f"fine code {fine} leaves no room for a preset {args.fast_lsb} LSB fast")
    report(f"band {band}, fine {fine} for {F_TARGET / 1e9:g} GHz; preset {preset}")

    vvp = compile_logic(folder)
    ngspice(loop_deck(setup, band, preset, N - 8, vvp, args.stop), folder, "loop")
    w = waves.read_wrdata(folder / "loop.txt", WAVES)
    result, corrections = figures(w, vdd)

    if args.plot:
        from grove_edge import plots
        code = fine_code(w, vdd)[np.searchsorted(w["time"], corrections.time) - 1]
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
