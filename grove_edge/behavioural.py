"""Development deck: behavioural ring, divider, window and sampler around the logic in d_cosim."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from grove_edge import measure, spice, waves

ROOT = spice.ROOT
DECK = ROOT / "benches" / "behavioural" / "loop.sp"
SOURCES = [ROOT / "benches" / "behavioural" / "top.sv", ROOT / "benches" / "behavioural" / "blocks.sv",
           ROOT / "rtl" / "tracking_filter.sv", ROOT / "rtl" / "lock_detect.sv", ROOT / "rtl" / "loop_logic.sv"]
VDD = 1.8


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "behavioural"))
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    subprocess.run(["iverilog", "-g2012", "-s", "behavioural_top", "-o", str(folder / "behavioural_top.vvp")]
                   + [str(source) for source in SOURCES], check=True)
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
