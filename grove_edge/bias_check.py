"""Bias and coarse DAC from every operating-point start, and their start-up from EN, outside signoff.

Every start that ngspice offers must land on the same state, and the DAC current must settle
within the sequencer's BIAS state after EN rises.
"""
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from grove_edge import blocks, spice, waves

ROOT = spice.ROOT
CODES = (0, 16, 18, 20, 31, 32, 48, 63)
AGREEMENT = 0.01
SETTLE_SHARE = 0.01
CLK50 = 50e6
RTL = ROOT / "rtl" / "sequencer.sv"

# the three corners, the project's crossings and the other ends of the supply at ss and ff
EXTRA = {
    "ss_cold_high_supply": ("ss_cold", 1.89),
    "ss_hot_high_supply": ("ss_hot", 1.89),
    "ff_cold_low_supply": ("ff_cold", 1.71),
    "ff_hot_high_supply": ("ff_hot_low", 1.89),
}
CONDITIONS = list(spice.CORNERS) + list(EXTRA)
STARTUP_CONDITIONS = ("tt", "ss_hot", "ff_cold")

# The op of a deck starts with a plain Newton step, then gmin stepping, then source stepping, and
# falls back on a 10 us transient when all of them fail. Each start below enters that chain at its
# own place, and the others begin from a guess near full current, near none, or stuck.
HIGH = "v(pbias)={low} v(xbias.pf)={low} v(xbias.d)={top} v(xbias.g)=1.0 v(nbias)=0.9 v(xbias.kick)=0"
ZERO = "v(pbias)={vdd} v(xbias.pf)={vdd} v(xbias.d)=0 v(xbias.g)=0.3 v(nbias)=0 v(xbias.kick)={vdd}"
# where the first start-up, which sensed D, held the bias at a few nanoamperes
STUCK = "v(pbias)={near} v(xbias.pf)={near} v(xbias.d)=0.6 v(xbias.g)=0.37 v(nbias)=0.35 v(xbias.kick)=0.4"
STARTS = {
    "decks": (".option noopiter", None),
    "gmin": (".option noopiter srcsteps=0", None),
    "source": (".option noopiter gminsteps=0", None),
    "newton": (".option gminsteps=0 srcsteps=0", None),
    "transient": (".option noopiter gminsteps=0 srcsteps=0", None),
    "high": (".option noopiter", HIGH),
    "high_newton": (".option gminsteps=0 srcsteps=0", HIGH),
    "zero": (".option noopiter", ZERO),
    "zero_newton": (".option gminsteps=0 srcsteps=0", ZERO),
    "stuck": (".option noopiter", STUCK),
    "stuck_newton": (".option gminsteps=0 srcsteps=0", STUCK),
}

NODES = ["nbias", "pbias", "xbias.pf", "xbias.d", "xbias.g"]
XN1 = "@m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]"
DIODE = "@m.xdac{code}.xdp.msky130_fd_pr__pfet_01v8_lvt[id]"
VALUE = re.compile(r"^([vi]\([^)]+\)|@\S+)\s*=\s*(\S+)\s*$", re.M)


def header(condition):
    """Kit header of a condition, a named corner or one of EXTRA at another supply."""
    corner, vdd = EXTRA.get(condition, (condition, None))
    text = spice.header(corner)
    if vdd is not None:
        text = re.sub(r"^\.param vdd=\S+$", f".param vdd={vdd:g}", text, flags=re.M)
    return text


def supply(condition):
    corner, vdd = EXTRA.get(condition, (condition, None))
    return spice.CORNERS[corner][1] if vdd is None else vdd


def prepare(folder, condition):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(condition))
    return blocks.Setup(folder, folder / "header.spice", blocks.write_cells(folder), blocks.kit_cells(folder),
                        supply(condition), condition)


def circuit(setup, codes, enable):
    """The bias and one DAC copy a code, each copy on its own supply and loaded as in the ring core
    decks (a stopped ring with its fine loads, and edge_gen on the second starve pair)."""
    vdd = setup.vdd
    cells = setup.cells
    inst = blocks.instance
    copies = []
    for code in codes:
        nets = {"VDD": f"vdac{code}_net", "VSS": "0", "VSN": f"vsn{code}", "VSP": f"vsp{code}",
                "VSNE": f"vsne{code}", "VSPE": f"vspe{code}"}
        for bit, level in zip(reversed(range(blocks.BAND_BITS)), blocks.bits(code, blocks.BAND_BITS)):
            nets[f"B{bit}"] = "code_high" if level else "code_low"
        ring = {"VDD": "vdda", "VSS": "0", "EN": "ring_en", "VSN": f"vsn{code}", "VSP": f"vsp{code}",
                "P1": f"p1_{code}", "P2": f"p2_{code}", "P3": f"p3_{code}", "SEL": "0", "SELB": "vdda", "INJ": "0"}
        fine = {"VDD": "vdda", "VSS": "0", "P1": f"p1_{code}", "P2": f"p2_{code}", "P3": f"p3_{code}"}
        fine.update({f"F{bit}": "code_high" if bit == blocks.FINE_BITS - 1 else "code_low" for bit in range(blocks.FINE_BITS)})
        edge = {"VDD": "vdda", "VSS": "0", "VSN": f"vsne{code}", "VSP": f"vspe{code}", "REF_IN": "0", "RELOAD": "0",
                "INJ": f"inj{code}", "CLK50": f"clk50_{code}"}
        copies += [f"vdac{code} vdac{code}_net 0 {vdd:g}",
                   inst(cells, f"xdac{code}", "coarse_dac", nets),
                   inst(cells, f"xring{code}", "ring", ring),
                   inst(cells, f"xfine{code}", "fine_loads", fine),
                   inst(cells, f"xedge{code}", "edge_gen", edge)]
    return f""".include {setup.header}
.include {cells}
.include {setup.kit}
vdda vdda 0 {vdd:g}
vddd vddd 0 {vdd:g}
vring_en ring_en 0 0

* code levels and BIAS_EN through kit buffers, as the logic drives them
vcode_high code_high_in 0 {vdd:g}
xcode_high code_high_in 0 0 vddd vddd code_high sky130_fd_sc_hd__buf_1
vcode_low code_low_in 0 0
xcode_low code_low_in 0 0 vddd vddd code_low sky130_fd_sc_hd__buf_1
{enable}
xbbe bias_en_in 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_1
cw_bias_en bias_en 0 5f

{inst(cells, 'xbias', 'bias', {'VDD': 'vdda', 'VSS': '0', 'EN': 'bias_en'})}
{chr(10).join(copies)}
"""


def op_deck(setup, start):
    options, guess = STARTS[start]
    vdd = setup.vdd
    nodeset = "" if guess is None else ".nodeset " + guess.format(low=vdd - 0.9, top=vdd - 0.1, vdd=vdd, near=vdd - 0.2) + "\n"
    # Source currents after the transient fallback carry the trapezoidal rule's capacitor
    # currents, so the DAC is compared by its diode's own current.
    prints = " ".join([f"v({node})" for node in NODES] + [XN1, "v(xbias.kick)"]
                      + [f"{DIODE.format(code=code)} v(vsp{code}) v(vsn{code})" for code in CODES])
    return f"""grove-edge bias and coarse DAC operating point, {start} start
{circuit(setup, CODES, f"vbias_en_in bias_en_in 0 {vdd:g}")}
{options}
{nodeset}.control
set num_threads=1
op
print {prints}
.endc
.end
"""


def startup_deck(setup, code, rise, stop):
    vdd = setup.vdd
    enable = f"vbias_en_in bias_en_in 0 pwl(0 0 {rise:g} 0 {rise + 100e-12:g} {vdd:g})"
    return f"""grove-edge bias and coarse DAC start-up from EN at code {code}
{circuit(setup, [code], enable)}
.option noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n {stop:g} 0 5n
wrdata startup_{code}.txt i(vdac{code}) v(pbias) v(xbias.pf) v(xbias.fastb)
.endc
.end
"""


def method(log):
    """How ngspice reached the operating point, from the notes in its log."""
    if "Transient op finished successfully" in log:
        return "transient"
    if "Transient op started" in log:
        return "failed"
    for note, name in (("True gmin stepping completed", "gmin"), ("Dynamic gmin stepping completed", "gmin"),
                       ("gmin stepping completed", "gmin"), ("source stepping completed", "source")):
        if note in log:
            return name
    if "Starting source stepping" in log and "source stepping failed" not in log:
        return "source"
    if "Starting" in log:
        return "failed"
    return "newton"


def values(log, expected):
    """The printed values of a log, every one of expected present and finite."""
    found = {name: float(value) for name, value in VALUE.findall(log)}
    missing = [name for name in expected if name not in found or not np.isfinite(found[name])]
    if missing:
        raise RuntimeError(f"no value of {', '.join(missing[:3])} in the log")
    return {name: found[name] for name in expected}


def expected_names():
    return ([f"v({node})" for node in NODES] + [XN1]
            + [name for code in CODES for name in (DIODE.format(code=code), f"v(vsp{code})", f"v(vsn{code})")])


def spread(results):
    """Largest relative distance of any value from its median over the starts, and its name."""
    if len(results) < 2:
        raise ValueError("two starts at least")
    names = set(results[0])
    if any(set(result) != names for result in results):
        raise ValueError("every start must give the same values")
    worst, where = 0.0, None
    for name in sorted(names):
        column = np.array([result[name] for result in results])
        middle = float(np.median(column))
        if middle == 0:
            raise ValueError(f"{name} is zero")
        distance = float(np.max(np.abs(column / middle - 1)))
        if distance > worst:
            worst, where = distance, name
    return worst, where


def settle_time(t, current, since, share=SETTLE_SHARE):
    """Time after since at which current last came within share of its final value.

    A wave that comes within share only in the last fifth of the run has not shown that it stays,
    and reads infinite.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 2 or t.shape != current.shape or not since < t[-1]:
        raise ValueError("a wave that runs past since")
    final = current[-1]
    if final == 0:
        raise ValueError("no final current")
    outside = np.nonzero((np.abs(current / final - 1) > share) & (t >= since))[0]
    if outside.size == 0:
        return 0.0
    settled = t[outside[-1] + 1]
    if settled - since > 0.8 * (t[-1] - since):
        return np.inf
    return float(settled - since)


def bias_cycles(path=RTL):
    found = re.search(r"parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)", Path(path).read_text())
    if not found:
        raise RuntimeError(f"no BIAS_CYCLES in {path}")
    return int(found.group(1))


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return spice.run(deck, folder, timeout=3600)


def operating_point(folder, condition, start):
    setup = prepare(folder / condition / start, condition)
    log = ngspice(setup.folder, "op", op_deck(setup, start))
    kick = values(log, ["v(xbias.kick)"])["v(xbias.kick)"]
    return condition, start, method(log), values(log, expected_names()), kick


def startup(folder, condition, code, rise=100e-9, stop=8e-6):
    setup = prepare(folder / condition / "startup", condition)
    ngspice(setup.folder, f"startup_{code}", startup_deck(setup, code, rise, stop))
    name = f"i(vdac{code})"
    wave = waves.read_wrdata(setup.folder / f"startup_{code}.txt", [name, "v(xbias.fastb)"])
    t = wave["time"]
    opens = waves.crossings(t, wave["v(xbias.fastb)"], setup.vdd / 2, "rise")
    return {"condition": condition, "code": code, "final": -float(wave[name][-1]),
            "settle": settle_time(t, wave[name], rise), "settle_fine": settle_time(t, wave[name], rise, 0.001),
            "bypass": float(opens[0] - rise) if opens.size else np.inf}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "bias_check")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--conditions", default=",".join(CONDITIONS))
    parser.add_argument("--starts", default=",".join(STARTS))
    args = parser.parse_args(argv)
    args.dir = args.dir.resolve()
    conditions = args.conditions.split(",")
    starts = args.starts.split(",")
    unknown = [name for name in conditions if name not in CONDITIONS] + [name for name in starts if name not in STARTS]
    if unknown:
        parser.error(f"unknown condition or start {', '.join(unknown)}")

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        points = list(pool.map(lambda pair: operating_point(args.dir, *pair),
                               [(condition, start) for condition in conditions for start in starts]))
        ends = [condition for condition in STARTUP_CONDITIONS if condition in conditions]
        codes = {"tt": 10, "ss_hot": 22, "ff_cold": 4}
        startups = list(pool.map(lambda condition: startup(args.dir, condition, codes[condition]), ends))

    failed = False
    print("| condition | starts | reached by | worst spread | at | XN1 current | kick at most |")
    print("|---|---|---|---|---|---|---|")
    for condition in conditions:
        rows = [row for row in points if row[0] == condition]
        reached = sorted({row[2] for row in rows})
        worst, where = spread([row[3] for row in rows])
        failed |= worst > AGREEMENT or "failed" in reached
        current = np.median([row[3][XN1] for row in rows])
        kick = max(row[4] for row in rows)
        print(f"| {condition} | {len(rows)} | {', '.join(reached)} | {100 * worst:.3f} % | {where} | "
              f"{current * 1e6:.2f} uA | {kick * 1e3:.1f} mV |")

    limit = bias_cycles() / CLK50
    print()
    print("| corner | code | DAC supply current | bypass opens | within 1 % | within 0.1 % |")
    print("|---|---|---|---|---|---|")
    for row in startups:
        failed |= not row["settle"] <= limit
        print(f"| {row['condition']} | {row['code']} | {row['final'] * 1e6:.2f} uA | {row['bypass'] * 1e9:.0f} ns | "
              f"{row['settle'] * 1e9:.0f} ns | {row['settle_fine'] * 1e9:.0f} ns |")
    print(f"\nBIAS state {bias_cycles()} cycles, {limit * 1e9:.0f} ns; every start within {100 * AGREEMENT:g} %: "
          + ("missed" if failed else "met"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
