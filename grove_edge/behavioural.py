"""Behavioural ring, divider, window and sampler around the logic in d_cosim.

`make behavioural` runs the development deck as drawn. The loop bench runs the same deck as its
settling run, with the ring fitted to the ring core runs at its corner and the loop bench's
reference.
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from grove_edge import decks, measure, spice, waves

ROOT = spice.ROOT
DECK = ROOT / "benches" / "behavioural" / "loop.sp"
SOURCES = [ROOT / "benches" / "behavioural" / "top.sv", ROOT / "benches" / "behavioural" / "blocks.sv"] + [
    ROOT / name for name in decks.RTL]
VDD = 1.8

# the deck's ring: 1.0 GHz at fine 64 with this stage current and 0.1 % of it a fine LSB (its
# free run at tt gave 1.0166 GHz at fine 23 with 97.63 uA and kfine 0.000946)
ISTAGE = 100.0e-6
KFINE = 0.001
MID = 64
# A free ring at held codes moved 7 ppm over its calibration span at tt; half a fine LSB is allowed.
CREEP = 0.0005
SAVED = ["v(p1)", "v(p3)", "v(inj)", "v(sel)", "v(lock)", "v(early)", "v(inj_en)", "v(clk50)",
         "v(f6)", "v(f5)", "v(f4)", "v(f3)", "v(f2)", "v(f1)", "v(f0)"]


def compile_top(folder, parameters=None):
    vvp = folder / "behavioural_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "behavioural_top", "-o", str(vvp)]
                   + [f"-Pbehavioural_top.{name}={value}" for name, value in (parameters or {}).items()]
                   + [str(source) for source in SOURCES], check=True)
    return vvp


def fitted_stage(code, hz, fine_gain, vdd):
    """Stage current and fine factor that give hz at code and the measured relative gain per LSB.

    The deck's nodes slew over the supply at the stage current, so its frequency goes as
    istage / (vdd (1 + kfine * code)); fine_gain is negative, because a higher code loads the
    ring more.
    """
    if not fine_gain < 0 or not hz > 0:
        raise ValueError(f"fitting needs a negative fine gain and a frequency, not {fine_gain} and {hz}")
    kfine = -fine_gain / (1 + fine_gain * code)
    istage = ISTAGE * (1 + kfine * code) / (1 + KFINE * MID) * hz / 1e9 * vdd / VDD
    return istage, kfine


def free_frequency(t, p1, vdd, start, stop, creep=CREEP):
    """Mean frequency of P1's rises between start and stop.

    The ring runs at held codes there, so a frequency that moves by more than creep (relative)
    between the two halves of the span means a ring that has not settled, and raises.
    """
    rises = waves.crossings(t, p1, vdd / 2, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size < 10:
        raise ValueError(f"{rises.size} P1 rises between {start * 1e9:g} and {stop * 1e9:g} ns, 10 needed")
    middle = rises.size // 2
    first = middle / (rises[middle] - rises[0])
    second = (rises.size - 1 - middle) / (rises[-1] - rises[middle])
    if abs(second / first - 1) > creep:
        raise ValueError(f"the ring crept {100 * (second / first - 1):+.3f} % between {start * 1e9:g} and "
                         f"{stop * 1e9:g} ns, {100 * creep:g} % allowed")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def fitted_deck(istage, kfine, vdd, edges, stop, release):
    """The development deck with its ring fitted, and the loop bench's reference, reset release
    and run length."""
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd:g}"
        elif line.startswith(".param istage="):
            line = f".param istage={istage:.6g}"
        elif line.startswith(".param kfine="):
            line = f".param kfine={kfine:.6g}"
        elif line.startswith("vref "):
            line = f"vref ref 0 pwl({decks.reference_pwl(vdd, edges)})"
        elif line.startswith("vrst "):
            line = f"vrst rst 0 pwl(0 0 {release:g} 0 {release + 100e-12:g} {vdd:g})"
        elif line.startswith("tran "):
            line = f"tran 5p {stop:g} 0 5p"
        elif line.startswith("wrdata "):
            line = f"wrdata loop.txt {' '.join(SAVED)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "behavioural"))
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    compile_top(folder)
    spice.run(DECK, folder)

    w = waves.read_wrdata(folder / "loop.txt")
    t = w["time"]
    corrections = measure.corrections(t, w["v(inj)"], w["v(p1)"], w["v(sel)"], VDD, 10, 10e-9)
    residual = measure.residual_ps(corrections.ps)
    freq = measure.mean_frequency(t, w["v(p1)"], 1e-6)
    print(f"lock_us = {measure.lock_time(t, w['v(lock)'], VDD) * 1e6:.3f}")
    print(f"residual_ps = {residual.mean_ps:.2f}")
    print(f"advanced = {residual.advanced}")
    print(f"retarded = {residual.retarded}")
    print(f"freq_error_ppm = {measure.frequency_error_ppm(freq, 10):.1f}")
    print(f"max_last20_ps = {np.nanmax(np.abs(corrections.ps[-20:])):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
