"""Sweep benches/osc.sp over band and fine codes and print frequency and power."""
import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from grove_edge.spice import ROOT, run

DECK = ROOT / "benches" / "osc.sp"


def point(folder, corner, band, fine):
    """One free-running run; returns (freq_ghz, power_mw)."""
    text = DECK.read_text()
    text = text.replace("../build/models/tt.spice", f"../build/models/{corner}.spice")
    text = text.replace(".param band=32 fine=64", f".param band={band} fine={fine}")
    # absolute includes, because the copy lives in the run folder
    text = text.replace(".include ../", f".include {ROOT}/")
    deck = Path(folder) / f"osc_{corner}_b{band}_f{fine}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    log = run(deck, folder)
    values = {}
    for name in ("freq_ghz", "power_mw"):
        found = re.search(rf"^{name} = (\S+)", log, re.M)
        if not found:
            raise RuntimeError(f"{name} missing in the log of {deck.name}")
        values[name] = float(found.group(1))
    return values["freq_ghz"], values["power_mw"]


def sweep(folder, jobs, workers=2):
    with ThreadPoolExecutor(workers) as pool:
        results = pool.map(lambda job: point(folder, *job), jobs)
        return dict(zip(jobs, results))


def codes(text, top):
    """'all', or a comma list of codes and stepN items (every Nth code and the top one)."""
    if text == "all":
        return list(range(top + 1))
    chosen = set()
    for item in text.split(","):
        if item.startswith("step"):
            chosen |= set(range(0, top + 1, int(item[4:]))) | {top}
        else:
            chosen.add(int(item))
    return sorted(chosen)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/osc_sweep", help="run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default="step4", help="all, stepN or a list")
    parser.add_argument("--fines", default="0,127", help="all, stepN or a list")
    args = parser.parse_args()

    jobs = [(args.corner, band, fine)
            for band in codes(args.bands, 63) for fine in codes(args.fines, 127)]
    results = sweep(args.folder, jobs)
    print(f"{'corner':8} {'band':>4} {'fine':>4} {'freq_ghz':>9} {'power_mw':>9}")
    for (corner, band, fine), (freq, power) in results.items():
        print(f"{corner:8} {band:4d} {fine:4d} {freq:9.4f} {power:9.3f}")


if __name__ == "__main__":
    main()
