"""Sweep benches/edge_sampler.sp over the P3 skew and find where EARLY changes sign."""
import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from grove_edge.spice import ROOT, run

DECK = ROOT / "benches" / "edge_sampler.sp"
FIGURES = ("skew_ps", "early", "early_hold", "inn_v", "inj_delay_ps", "inj_edge_ps",
           "p3_edge_ps", "ref_edge_ps", "sclk_lag_ps", "decide_ps", "clk50_ok",
           "edge_gen_uw", "sampler_uw")


def point(folder, corner, shift_ps):
    """One run with the P3 source moved by shift_ps; returns the printed figures."""
    text = DECK.read_text()
    text = text.replace("../build/models/tt.spice", f"../build/models/{corner}.spice")
    text = re.sub(r"^\.param skew_ps=\S+", f".param skew_ps={shift_ps:.4f}", text, flags=re.M)
    # absolute includes, because the copy lives in the run folder
    text = text.replace(".include ../", f".include {ROOT}/")
    deck = Path(folder) / f"edge_sampler_{corner}_{shift_ps:+.4f}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    log = run(deck, folder)
    values = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)", log, re.M)
        if not found:
            raise RuntimeError(f"{name} missing in the log of {deck.name}")
        values[name] = float(found.group(1))
    return values


def zero(folder, corner, low, high, resolution):
    """Bisect the source shift between an EARLY=1 and an EARLY=0 run."""
    while high["shift"] - low["shift"] > resolution:
        middle = (low["shift"] + high["shift"]) / 2
        figures = point(folder, corner, middle)
        figures["shift"] = middle
        if figures["early"] > 0.5:
            low = figures
        else:
            high = figures
    return (low["skew_ps"] + high["skew_ps"]) / 2, low, high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/edge_sampler", help="run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--skews", default="-20,-10,-5,-2,0,2,5,10,20", help="source shifts in ps")
    parser.add_argument("--resolution", type=float, default=0.25, help="bisection step in ps")
    args = parser.parse_args()

    shifts = [float(value) for value in args.skews.split(",")]
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda shift: point(args.folder, args.corner, shift), shifts))
    print(f"{'shift_ps':>9} {'skew_ps':>9} {'early':>6}")
    for shift, figures in zip(shifts, runs):
        figures["shift"] = shift
        print(f"{shift:9.2f} {figures['skew_ps']:9.2f} {figures['early']:6.0f}")

    ones = [figures for figures in runs if figures["early"] > 0.5]
    zeros = [figures for figures in runs if figures["early"] < 0.5]
    if not ones or not zeros:
        raise SystemExit("EARLY does not change sign over the sweep")
    low = max(ones, key=lambda figures: figures["shift"])
    high = min(zeros, key=lambda figures: figures["shift"])
    if low["shift"] > high["shift"]:
        raise SystemExit("EARLY is not monotonic in the skew")
    crossing, low, high = zero(args.folder, args.corner, low, high, args.resolution)

    nominal = min(runs, key=lambda figures: abs(figures["shift"]))
    for name in FIGURES[2:]:
        print(f"{name} = {nominal[name]:.4g}")
    print(f"sampler_zero_ps = {crossing:.2f}")
    print(f"sampler_zero_window_ps = {high['skew_ps'] - low['skew_ps']:.2f}")


if __name__ == "__main__":
    main()
