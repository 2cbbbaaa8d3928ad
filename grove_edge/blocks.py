"""Short block runs: the ring core (bias, coarse_dac, ring, fine_loads) with its real loads.

The divider, window, sampler and out_buffer with the serializer load hang on the ring nodes as in
the top cell, with injection off, so a run needs no logic and no reference. Benches use these runs
to find the band and fine code for a target frequency at their corner.
"""
import contextlib
import fcntl
import hashlib
import json
import math
import os
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from grove_edge import spice, waves

ROOT = spice.ROOT
CELLS = ["bias", "coarse_dac", "ring", "fine_loads", "edge_gen", "window", "divider", "sampler", "out_buffer"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_16",
             "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__mux2_1"]
STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

FINE_BITS = 7
BAND_BITS = 6
FINE_MID = 64
FINE_TOP = 127
BANDS = 64

# free-running run: the ring is released at RELEASE and timed over PERIODS after a settling time.
# The release kicks the decoupled starve nodes, which then take about 60 ns to settle and move
# the frequency by about 2 %. Band steps are chosen from short runs, the fine code from settled ones.
RELEASE = 2e-9
SETTLE_SHORT = 3e-9
SETTLE_LONG = 60e-9
PERIODS = 8
MAX_STEP = 20e-12
RUN_TIMEOUT = 3 * 3600  # s, longer than the minutes of every bench that makes these runs

# Fine run. The ring runs from the operating point, which spares it the release's kick. Its
# start still moves the frequency by up to 0.5 %, and after FINE_SETTLE the first code read
# within 0.01 % of its value after 60 ns at tt, ss_hot and ff_cold (tt needed 46.7 ns). Each
# further code is held for CODE_SETTLE before its periods are timed.
FINE_SETTLE = 48e-9
CODE_SETTLE = 3e-9
FINE_CODES = (FINE_MID, 0, FINE_TOP)

# a settled ring at fine 127 ran 7 % slower than the short run at mid code (tt, band 11)
SLOW_MARGIN = 1.15

# A free run lasts PERIODS + 2 periods of its guessed frequency slowed by GUESS_MARGIN. Where the
# guess was too fast, or there is none, it lasts as long as SLOWEST_HZ needs (below band 0 at
# ss_hot, 0.42 GHz at mid code).
GUESS_MARGIN = 1.3
SLOWEST_HZ = 0.3e9

# The ring's frequency goes about as the 0.6 power of the coarse DAC's current, which is about
# DAC_OFFSET + band LSB currents, in the low bands where 1.0 GHz lies (0.4 in the top ones), so
# the band search interpolates in those logs. A search that is not seeded starts at FIRST_BAND.
FIRST_BAND = 12
DAC_OFFSET = 8
BAND_EXPONENT = 0.6

# Seed of a search. In short runs at mid fine code the drawn ring reached 1.0 GHz on about 98.3,
# 141.5 and 86.5 uA of DAC supply current at tt, ss_hot and ff_cold (bands 17, 42 and 9), that
# is 0.351 uA a kelvin within 7 %. The current grows with temperature because the ring's
# switching devices, and not only its starve devices, set the current at the 1.0 GHz bands.
SEED_HZ = 1.0e9
SEED_AMPS_PER_KELVIN = 0.351e-6


class Setup(NamedTuple):
    folder: Path
    header: Path
    cells: Path
    kit: Path
    vdd: float
    corner: str


# Runs outside signoff take a drawn cell from the netlist that `make extract` writes from its
# layout, as signoff's own runs do.
DRAWN = {"ring": ROOT / "build" / "extracted" / "ring.spice"}

# the ring nodes' routes outside the drawn ring, as in the top cell
RING_ROUTES = "".join(f"cw_{node} {node} 0 3f\n" for node in ("p1", "p2", "p3"))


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
    return header, write_cells(folder)


def write_cells(folder):
    """The project's own leaf cells in one file of the run folder, drawn ones as extracted."""
    texts = []
    for cell in CELLS:
        path = DRAWN.get(cell, ROOT / "circuits" / f"{cell}.sp")
        if not path.exists():
            raise RuntimeError(f"{path} is missing: run make extract")
        texts.append(path.read_text() + "\n")
    cells = folder / "cells.spice"
    cells.write_text("".join(texts))
    return cells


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


def setup(folder=None):
    """Run folder (signoff's own where it runs the bench), netlists and supply at the corner."""
    corner, vdd = corner_settings()
    folder = Path(os.environ.get("SIGNOFF_DIR") or folder or ROOT / "build" / "blocks" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = netlists(folder, corner)
    return Setup(folder, header, cells, kit_cells(folder), vdd, corner)


def bits(value, width):
    """Bits of value, most significant first."""
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def ports(cells_path, cell):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    text = Path(cells_path).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not found:
        raise RuntimeError(f"{cells_path} has no subcircuit {cell}")
    words = found.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def instance(cells_path, name, cell, nets=None):
    """An instance line that joins each port to the net of its own name unless nets says otherwise."""
    nets = {key.upper(): value for key, value in (nets or {}).items()}
    return f"{name} " + " ".join(nets.get(port.upper(), port.lower()) for port in ports(cells_path, cell)) + f" {cell}"


def held_levels(prefix, value, width, vdd, supply="vddd"):
    """Code bits held by kit buffers, as the logic's buffers drive them in the top cell."""
    lines = []
    for bit, level in zip(reversed(range(width)), bits(value, width)):
        lines.append(f"v{prefix}{bit}_in {prefix}{bit}_in 0 {level * vdd:g}")
        lines.append(f"x{prefix}{bit} {prefix}{bit}_in 0 0 {supply} {supply} {prefix}{bit} sky130_fd_sc_hd__buf_1")
        lines.append(f"cw_{prefix}{bit} {prefix}{bit} 0 5f")
    return "\n".join(lines) + "\n"


def serializer_load(clock, supply="vddd"):
    """Clock pins of two flops, two latches and a mux select of the kit, and 30 fF of wire."""
    return f"""xs_flop1 {clock} s_d1 0 0 {supply} {supply} s_q1 sky130_fd_sc_hd__dfxtp_1
xs_flop2 {clock} s_d2 0 0 {supply} {supply} s_q2 sky130_fd_sc_hd__dfxtp_1
xs_latch1 s_d1 {clock} 0 0 {supply} {supply} s_l1 sky130_fd_sc_hd__dlxtp_1
xs_latch2 s_d2 {clock} 0 0 {supply} {supply} s_l2 sky130_fd_sc_hd__dlxtp_1
xs_mux s_l1 s_l2 {clock} 0 0 {supply} {supply} s_out sky130_fd_sc_hd__mux2_1
vs_d1 s_d1 0 0
vs_d2 s_d2 0 {{vdd}}
cw_out {clock} 0 30f
"""


def stepped_levels(prefix, steps, width, vdd, supply="vddd", edge=50e-12):
    """Code bits through kit buffers that take each (time, code) of steps in turn."""
    lines = []
    for bit in reversed(range(width)):
        points = []
        level = None
        for at, code in steps:
            value = bits(code, width)[width - 1 - bit]
            if level is None:
                points.append(f"0 {value * vdd:g}")
            elif value != level:
                points.append(f"{at:g} {level * vdd:g} {at + edge:g} {value * vdd:g}")
            level = value
        lines.append(f"v{prefix}{bit}_in {prefix}{bit}_in 0 pwl({' '.join(points)})")
        lines.append(f"x{prefix}{bit} {prefix}{bit}_in 0 0 {supply} {supply} {prefix}{bit} sky130_fd_sc_hd__buf_1")
        lines.append(f"cw_{prefix}{bit} {prefix}{bit} 0 5f")
    return "\n".join(lines) + "\n"


# At ss_hot and ff_cold gmin and source stepping failed on the window's node wrc (singular
# matrix), and ngspice fell back to its transient operating point (a short run at ss_hot took
# 79 CPU s, against 26 s converged). A 1 GOhm shunt on every node lets gmin stepping converge,
# but as rshunt it also loads the bias's PBIAS filter, whose 1.5 mV drop raised the DAC's
# current by 1.3 % (ss_hot and tt). The shunts therefore go on every node of the ring and its
# next stages and none of the bias and DAC; 1e11 and 1e12 as rshunt did not converge.
# The free and fine runs add KLU, which took 15 % less CPU than the default solver for the same
# period to six digits (ss_hot). It is left out of core itself, which .noise decks also use.
CORE_OPTIONS = "method=trap noopiter"
NODE_SHUNT = 1e9
QUIET_CELLS = ("bias", "coarse_dac")
SUPPLIES = ("0", "vdda", "vddd")


def subcircuits(*paths):
    """{name: (ports, element lines)} of every subcircuit in the netlists, all in lower case."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text().lower())
        for name, header, body in re.findall(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
            ports = [word for word in header.split() if "=" not in word]
            lines = [re.sub(r"\s[$;].*", "", line) for line in body.splitlines()]
            found[name] = (ports, [line for line in lines if line.strip() and line[0] not in "*.$"])
    return found


def element_nodes(line, where):
    """Nodes of an element line, and the subcircuit that an instance calls (None for a device)."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0]
    if kind == "x":
        return words[1:-1], words[-1]
    if kind == "m":
        return words[1:5], None
    if kind in "rcldvi":
        return words[1:3], None
    raise RuntimeError(f"element {words[0]} of {where} is not read for its nodes")


def node_shunts(netlists, instances):
    """A NODE_SHUNT resistor to ground from every node of the instance lines, their insides included.

    netlists is the path of the subcircuits' netlist, or a list of them. The bias and the DAC
    (QUIET_CELLS), the nets that reach them and the supplies get none.
    """
    circuits = subcircuits(*([netlists] if isinstance(netlists, (str, Path)) else netlists))
    shunted, quiet = set(), set(SUPPLIES)

    def walk(cell, prefix, nets):
        ports, lines = circuits[cell]
        for line in lines:
            connected, child = element_nodes(line, cell)
            flat = [nets.get(node, node if node == "0" else prefix + node) for node in connected]
            if child in QUIET_CELLS:
                quiet.update(flat)
                continue
            shunted.update(flat)
            if child in circuits:
                walk(child, f"{prefix}{line.split()[0].lower()}.", dict(zip(circuits[child][0], flat)))

    for line in instances:
        connected, cell = element_nodes(line.lower(), "the deck")
        if cell in QUIET_CELLS:
            quiet.update(connected)
            continue
        shunted.update(connected)
        walk(cell, f"{line.split()[0].lower()}.", dict(zip(circuits[cell][0], connected)))
    return "".join(f"rshunt{index} {node} 0 {NODE_SHUNT:g}\n"
                   for index, node in enumerate(sorted(shunted - quiet)))


def core(setup, band, fine, nsel=2, fine_steps=None, band_steps=None, running=False):
    """Ring core at held codes with every next stage, injection off; the ring starts at RELEASE.

    The bias is on from the operating point, so a run does not wait for its start-up. The ring's
    enable is held low until RELEASE so that every run starts from the same stopped state. With
    running it is high from the operating point instead, whose ring nodes are held at mid-supply
    and let go at the start.
    fine_steps and band_steps, lists of (time, code), step the fine and band codes instead of
    holding them.
    """
    vdd = setup.vdd
    cells = setup.cells
    fine_levels = (held_levels('f', fine, FINE_BITS, vdd) if fine_steps is None
                   else stepped_levels('f', fine_steps, FINE_BITS, vdd))
    band_levels = (held_levels('b', band, BAND_BITS, vdd) if band_steps is None
                   else stepped_levels('b', band_steps, BAND_BITS, vdd))
    core_cells = [instance(cells, 'xbias', 'bias', {'VDD': 'vdda', 'VSS': '0', 'EN': 'bias_en'}),
                  instance(cells, 'xdac', 'coarse_dac', {'VDD': 'vdda', 'VSS': '0', 'B5': 'b5', 'B4': 'b4', 'B3': 'b3',
                                                         'B2': 'b2', 'B1': 'b1', 'B0': 'b0'})]
    ring = [instance(cells, 'xring', 'ring', {'VDD': 'vdda', 'VSS': '0', 'EN': 'ring_en'}),
            instance(cells, 'xfine', 'fine_loads', {'VDD': 'vdda', 'VSS': '0'})]
    stages = [instance(cells, 'xwindow', 'window', {'VDD': 'vdda', 'VSS': '0', 'INJ_EN': 'ctl1', 'LOSS_CLR': 'ctl0',
                                                    'REF_LOST': 'ref_lost'}),
              instance(cells, 'xdivider', 'divider', {'VDD': 'vdda', 'VSS': '0', 'CLK': 'p1', 'NSEL1': 'nsel1',
                                                      'NSEL0': 'nsel0'}),
              instance(cells, 'xsampler', 'sampler', sampler_nets()),
              instance(cells, 'xbuffer', 'out_buffer', {'VDD': 'vdda', 'VSS': '0', 'IN': 'p1', 'OUT': 'clk_out'})]
    return f""".include {setup.header}
.include {cells}
.include {setup.kit}
.param vdd={vdd}
.option {CORE_OPTIONS}

* supplies: analog blocks, and the kit cells that stand for the logic and the serializer
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* codes, divide ratio and controls through kit buffers
{band_levels}{fine_levels}{held_levels('nsel', nsel, 2, vdd)}{held_levels('ctl', 0, 2, vdd)}vbias_en bias_en 0 {vdd}

* One INJ pulse before the release closes the window latch, which can settle either way in
* the operating point.
vinj_in inj_in 0 pwl(0 0 {RELEASE / 10:g} 0 {RELEASE / 10 + 100e-12:g} {vdd} {RELEASE / 2:g} {vdd} {RELEASE / 2 + 100e-12:g} 0)
xinj inj_in 0 0 vddd vddd inj sky130_fd_sc_hd__buf_4
cw_inj inj 0 5f
{f"ven_in en_in 0 {vdd}" if running else f"ven_in en_in 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {vdd})"}
xen en_in 0 0 vddd vddd ring_en sky130_fd_sc_hd__buf_1

* ring core
{chr(10).join(core_cells)}
{ring[0]}
{RING_ROUTES}{ring[1]}

* next stages: window with injection off, divider, sampler and out_buffer into the serializer
{chr(10).join(stages)}
{serializer_load('clk_out')}
* node shunts for the operating point
{node_shunts(cells, core_cells + ring + stages)}{ring_start(vdd) if running else ""}"""


def ring_start(vdd):
    """Ring nodes held at mid-supply for the operating point of a running ring, let go at the start.

    The running ring's operating point failed gmin and source stepping at ss_hot (band 42), and
    with its nodes held true gmin stepping converged.
    """
    return f".ic v(p1)={vdd / 2:g} v(p2)={vdd / 2:g} v(p3)={vdd / 2:g}\n"


def sampler_nets():
    """The sampler's inputs as the top cell joins them."""
    return {"VDD": "vdda", "VSS": "0"}


def run_length(frequency, settle):
    """Stop time of a free run that holds PERIODS + 2 periods at frequency after settle."""
    return RELEASE + settle + (PERIODS + 2) / frequency


def free_run_deck(setup, band, fine, settle, stop):
    half = setup.vdd / 2
    after = RELEASE + settle
    return f"""grove-edge ring core free running at band {band}, fine {fine}
{core(setup, band, fine)}.options klu
.control
set num_threads=1
tran 5p {stop:g} 0 {MAX_STEP:g}
meas tran top max v(p1) from={after:g} to={stop:g}
meas tran bottom min v(p1) from={after:g} to={stop:g}
meas tran first when v(p1)={half:g} fall=1 td={after:g}
meas tran last when v(p1)={half:g} fall={PERIODS + 1} td={after:g}
echo "p1 swing = $&top $&bottom"
echo "period = $&last $&first"
.endc
.end
"""


class SlowRing(RuntimeError):
    """The ring ran, but gave too few falls of P1 in the run to be timed."""


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def free_run_result(log, vdd, where):
    """Frequency in Hz from a free run's log, 0 where P1 stays at a rail after the release.

    A ring that runs but gives too few falls raises SlowRing, and a log without P1's swing or
    with a garbled one raises RuntimeError.
    """
    swing = re.findall(rf"^p1 swing = {NUMBER} {NUMBER}\s*$", log, re.M)
    if not swing:
        raise RuntimeError(f"no swing of P1 in the run at {where}")
    top, bottom = map(float, swing[-1])
    if top < 0.1 * vdd or bottom > 0.9 * vdd:
        return 0.0
    found = re.findall(rf"^period = {NUMBER} {NUMBER}\s*$", log, re.M)
    failed = re.search(r"measure\s+(first|last)\s.*(out of interval|failed)", log, re.I)
    if failed or not found:
        if top - bottom > 0.5 * vdd:
            raise SlowRing(f"P1 swings {bottom:.2f} to {top:.2f} V at {where}, but the run holds fewer "
                           f"than {PERIODS + 1} falls after the settling time")
        raise RuntimeError(f"the ring neither runs nor stops at {where}: P1 from {bottom:.2f} to {top:.2f} V "
                           "and no period measured")
    last, first = map(float, found[-1])
    if last <= first:
        raise RuntimeError(f"ring period at {where} is not positive")
    return PERIODS / (last - first)


def free_frequency(setup, band, fine, settle=SETTLE_LONG, expected=None):
    """Free-running frequency in Hz at held codes, 0 where the ring stops (P1 at a rail).

    expected, a guess of the frequency, sets the run's length; a ring slower than that guess is
    run once more at the length for SLOWEST_HZ. A run that can't be timed raises.
    """
    deck = setup.folder / f"core_b{band}_f{fine}_s{settle * 1e9:.0f}.sp"
    where = f"band {band}, fine {fine} (log {deck.with_suffix('.log')})"
    lengths = [run_length(SLOWEST_HZ, settle)]
    if expected is not None and run_length(expected / GUESS_MARGIN, settle) < lengths[0]:
        lengths.insert(0, run_length(expected / GUESS_MARGIN, settle))
    for stop in lengths:
        deck.write_text(free_run_deck(setup, band, fine, settle, stop))
        log = spice.run(deck, setup.folder, timeout=RUN_TIMEOUT, may_fail=["first", "last"], stepped_op=True)
        try:
            return free_run_result(log, setup.vdd, where)
        except SlowRing:
            if stop == lengths[-1]:
                raise


# DAC current at every band code

def dac_deck(setup, temp=None, vdd=None, codes=range(BANDS)):
    """One bias and a DAC copy at each of codes (every code unless given), each on its own supply source."""
    vdd = setup.vdd if vdd is None else vdd
    cells = setup.cells
    copies = []
    for code in codes:
        nets = {"VDD": f"vdac{code}_net", "VSS": "0", "VSN": f"vsn{code}", "VSP": f"vsp{code}",
                "VSNE": f"vsne{code}", "VSPE": f"vspe{code}"}
        for bit, level in zip(reversed(range(BAND_BITS)), bits(code, BAND_BITS)):
            nets[f"B{bit}"] = "code_high" if level else "code_low"
        copies.append(f"vdac{code} vdac{code}_net 0 {vdd:g}")
        copies.append(instance(cells, f"xdac{code}", "coarse_dac", nets))
    prints = "\n".join(f"print i(vdac{code})" for code in codes)
    temperature = "" if temp is None else f".temp {temp:g}\n"
    return f"""grove-edge coarse DAC current at each code
.include {setup.header}
.include {cells}
.include {setup.kit}
{temperature}.param vdd={vdd:g}
.option noopiter

vdda vdda 0 {vdd:g}
vddd vddd 0 {vdd:g}
vbias_en bias_en 0 {vdd:g}

* code levels from kit buffers; no current flows at the operating point
vcode_high code_high_in 0 {vdd:g}
xcode_high code_high_in 0 0 vddd vddd code_high sky130_fd_sc_hd__buf_1
vcode_low code_low_in 0 0
xcode_low code_low_in 0 0 vddd vddd code_low sky130_fd_sc_hd__buf_1

{instance(cells, 'xbias', 'bias', {'VDD': 'vdda', 'VSS': '0', 'EN': 'bias_en'})}
{chr(10).join(copies)}

.control
set num_threads=1
op
{prints}
.endc
.end
"""


def read_currents(log, codes=range(BANDS)):
    """Supply current of the DAC copy at each of codes from the operating point's printout, in A."""
    found = dict(re.findall(r"^i\(vdac(\d+)\)\s*=\s*(\S+)\s*$", log, re.M | re.I))
    currents = []
    for code in codes:
        if str(code) not in found:
            raise RuntimeError(f"no current for DAC code {code}")
        try:
            value = -float(found[str(code)])
        except ValueError:
            raise RuntimeError(f"DAC code {code} draws {found[str(code)]!r}") from None
        if not value > 0:
            raise RuntimeError(f"DAC code {code} draws {value:g} A")
        currents.append(value)
    return np.array(currents)


def dac_currents(setup):
    """DAC supply current at every band code, in A, from one operating point at the corner."""
    deck = setup.folder / "dac_currents.sp"
    deck.write_text(dac_deck(setup))
    return read_currents(spice.run(deck, setup.folder, timeout=RUN_TIMEOUT, stepped_op=True))


def current_line(currents, codes=range(BANDS)):
    """The straight line through the DAC's current at codes (every code unless given), at every code, in A.

    Each of the table's DAC copies draws its own mismatch in a sample, so its currents can
    cross from one code to the next while the ring's own DAC stays monotonic. The searches use
    the line, whose slope is the LSB current.
    """
    currents = np.asarray(currents, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or currents.shape != codes.shape or not np.all(np.isfinite(currents)):
        raise ValueError(f"{codes.size} finite DAC currents needed")
    slope, offset = np.polyfit(codes, currents, 1)
    if not (slope > 0 and offset > 0):
        raise ValueError(f"DAC currents do not rise from a positive offset ({offset:g} A + {slope:g} A a code)")
    return offset + slope * np.arange(BANDS)


def deck_temperature(header):
    """Temperature in C that a header sets, from its last .temp line."""
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", Path(header).read_text(), re.M | re.I)
    if not found:
        raise RuntimeError(f"{header} sets no temperature")
    return float(found[-1])


def seed_frequencies(currents, temp):
    """Guessed mid-code frequency of every band in Hz, from the DAC currents and temperature in C."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (BANDS,) or not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise ValueError(f"{BANDS} positive DAC currents needed")
    kelvin = temp + 273.15
    if not kelvin > 0:
        raise ValueError(f"{temp} C is below absolute zero")
    return SEED_HZ * (currents / (SEED_AMPS_PER_KELVIN * kelvin)) ** BAND_EXPONENT


def seed_choice(guesses, f_target):
    """Band whose guessed frequency is nearest f_target in log terms, and that guess."""
    band = int(np.argmin(np.abs(np.log(np.asarray(guesses) / f_target))))
    return band, float(guesses[band])


def seed_band(setup, f_target, report=print, currents=None):
    """Band to start a search for f_target at the setup's corner, and its guessed frequency in Hz.

    The guess comes from the DAC's current at every code (one operating point, or currents in A
    where the caller has them) and the corner's temperature.
    """
    if currents is None:
        currents = dac_currents(setup)
    guesses = seed_frequencies(currents, deck_temperature(setup.header))
    band, guess = seed_choice(guesses, f_target)
    report(f"seed for {f_target / 1e9:g} GHz: band {band} at {currents[band] * 1e6:.2f} uA, "
           f"guessed {guess / 1e9:.4f} GHz at fine {FINE_MID}")
    return band, guess


def fine_run_deck(setup, band, codes, period, settle=FINE_SETTLE):
    """Ring core at one band stepping through fine codes, running from the operating point, with v(p1) written out.

    period is the longest period expected, settle the first code's time before its span.
    Returns the deck and the (start, stop) of the span timed at each code.
    """
    window = (PERIODS + 2) * period
    steps, spans = [], []
    at = 0.0
    for index, code in enumerate(codes):
        hold = settle if index == 0 else CODE_SETTLE
        steps.append((at, code))
        spans.append((at + hold, at + hold + window))
        at += hold + window
    deck = f"""grove-edge ring core at band {band}, fine codes {' '.join(str(code) for code in codes)}
{core(setup, band, codes[0], fine_steps=steps, running=True)}.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {at:g} 0 {MAX_STEP:g}
wrdata fine_b{band}.txt v(p1)
.endc
.end
"""
    return deck, spans


def span_frequencies(t, v, level, spans):
    """Mean frequency over the first PERIODS falls of v through level in each (start, stop) span."""
    falls = waves.crossings(t, v, level, "fall")
    result = []
    for start, stop in spans:
        inside = falls[(falls >= start) & (falls <= stop)]
        if inside.size < PERIODS + 1:
            raise RuntimeError(f"{inside.size} falls of P1 from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                               f"{PERIODS + 1} needed: the ring stopped or ran far slower than expected")
        result.append(PERIODS / (inside[PERIODS] - inside[0]))
    return result


def settled_frequencies(setup, band, codes, frequency):
    """Settled free-running frequency at each fine code, in one run; frequency is a first guess."""
    deck_text, spans = fine_run_deck(setup, band, codes, SLOW_MARGIN / frequency)
    deck = setup.folder / f"fine_b{band}.sp"
    deck.write_text(deck_text)
    spice.run(deck, setup.folder, timeout=RUN_TIMEOUT, stepped_op=True)
    w = waves.read_wrdata(setup.folder / f"fine_b{band}.txt", ["v(p1)"])
    return span_frequencies(w["time"], w["v(p1)"], setup.vdd / 2, spans)


def band_search(frequency, f_target, tolerance=None, first=FIRST_BAND, currents=None):
    """Highest band at or below f_target, or the one above where that is closer, from frequency(band).

    The search starts at band first. Each guess interpolates log frequency against the log of
    the DAC's current (currents in A at every code, or DAC_OFFSET + band units where none are
    given) between the measured bands nearest the target (with BAND_EXPONENT where only one has
    run) and stays strictly inside the bracket found so far, so the search ends. A ring that
    stops reads 0. With a tolerance, the first band within that share of f_target ends the
    search instead. Returns the band and the frequencies measured {band: Hz}.
    """
    measured = {}

    def position(band):
        return math.log(band + DAC_OFFSET if currents is None else currents[band])

    band = first
    while True:
        measured[band] = frequency(band)
        order = sorted(measured)
        for lower, upper in zip(order, order[1:]):
            if 0 < measured[lower] and measured[upper] <= measured[lower]:
                raise RuntimeError(f"band {upper} runs at {measured[upper] / 1e9:.4f} GHz, "
                                   f"not above band {lower} at {measured[lower] / 1e9:.4f} GHz")
        if tolerance is not None and abs(measured[band] / f_target - 1) <= tolerance:
            return band, measured
        low = max((b for b, hz in measured.items() if hz <= f_target), default=-1)
        high = min((b for b, hz in measured.items() if hz > f_target), default=BANDS)
        if high == low + 1:
            break

        running = sorted((abs(math.log(hz / f_target)), b) for b, hz in measured.items() if hz > 0)
        if not running:
            band = (low + high) // 2
            continue
        nearest = running[0][1]
        if low >= 0 and measured[low] > 0 and high < BANDS:
            other = low if nearest == high else high
        else:
            other = running[1][1] if len(running) > 1 else None
        slope = BAND_EXPONENT
        if other is not None:
            slope = (math.log(measured[other] / measured[nearest])) / (position(other) - position(nearest))
        if not slope > 0:
            band = (low + high) // 2
            continue
        aim = position(nearest) + math.log(f_target / measured[nearest]) / slope
        if currents is None:
            guess = math.exp(aim) - DAC_OFFSET
        else:
            guess = float(np.interp(aim, np.log(currents), np.arange(len(currents))))
        band = min(max(int(round(guess)), low + 1), high - 1)

    if low < 0:
        return 0, measured
    if high >= BANDS:
        return BANDS - 1, measured
    return (high if abs(measured[high] - f_target) < abs(measured[low] - f_target) else low), measured


def band_guess(guesses, measured, band):
    """Frequency expected at band: the seed's guess, scaled by how the nearest run band met its own."""
    running = [b for b, hz in measured.items() if hz > 0]
    if not running:
        return float(guesses[band])
    nearest = min(running, key=lambda b: abs(b - band))
    return float(guesses[band] * measured[nearest] / guesses[nearest])


def find_codes(setup, f_target, report=print):
    """Band and fine code whose free-running frequency is nearest f_target, in few core runs.

    The band comes from short runs at mid fine code (band_search), seeded at the corner's own
    band from the DAC's current at every code, each run as long as its guessed frequency needs.
    The fine code comes from one settled run at that band through fine codes 64, 0 and 127,
    with the period quadratic in the code (the fine loads add capacitance, so it is nearly
    linear). Returns band, fine and the frequencies measured {(band, fine): Hz}, settled ones at
    the band chosen and short ones elsewhere.
    """
    currents = current_line(dac_currents(setup))
    guesses = seed_frequencies(currents, deck_temperature(setup.header))
    first, _ = seed_band(setup, f_target, report, currents)
    ran = {}

    def short(band):
        hz = free_frequency(setup, band, FINE_MID, SETTLE_SHORT, band_guess(guesses, ran, band))
        ran[band] = hz
        report(f"ring core at band {band}, fine {FINE_MID}, {SETTLE_SHORT * 1e9:.0f} ns settled: {hz / 1e9:.4f} GHz")
        return hz

    band, at_mid = band_search(short, f_target, first=first, currents=currents)
    if not at_mid[band] > 0:
        raise RuntimeError(f"the ring does not run at band {band}, fine {FINE_MID}")
    settled = settled_frequencies(setup, band, FINE_CODES, at_mid[band])
    for code, hz in zip(FINE_CODES, settled):
        report(f"ring core at band {band}, fine {code}, settled: {hz / 1e9:.4f} GHz")
    fine = fine_code(FINE_CODES, settled, f_target)
    if fine is None:
        raise RuntimeError(f"band {band} does not reach {f_target / 1e9:g} GHz within the fine range")

    measured = {(b, FINE_MID): hz for b, hz in at_mid.items()}
    measured.update({(band, code): hz for code, hz in zip(FINE_CODES, settled)})
    return band, fine, measured


def shared_folder(setup, name):
    """Folder beside the benches' own for a run that the benches of one signoff run share, or None
    outside signoff.

    Its name carries the corner and a digest of the netlists, models, kit cells and the benches'
    code, so that runs on other inputs never meet. Comment lines are left out of the netlists'
    digest, because signoff heads each bench's netlist with the bench's name.
    """
    if not os.environ.get("SIGNOFF_DIR"):
        return None
    digest = hashlib.sha256()
    for path in (setup.header, setup.cells, setup.kit):
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.lstrip().startswith("*")).encode() + b"\0")
    for path in sorted(Path(__file__).parent.glob("*.py")):
        digest.update(path.read_bytes() + b"\0")
    folder = (Path(os.environ["SIGNOFF_DIR"]).resolve().parent.parent / "shared"
              / f"{name}_{setup.corner}_{digest.hexdigest()[:16]}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@contextlib.contextmanager
def shared_lock(folder):
    """Held while one bench runs or reads a shared run, so the others wait for it."""
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def shared_codes(setup, f_target, report=print):
    """find_codes, run once for all the benches of one signoff run at a corner.

    Under signoff the first bench to ask runs the search in a shared folder and keeps its result,
    and the others wait for it and read it, with its report lines. Outside signoff every bench
    runs its own.
    """
    folder = shared_folder(setup, f"codes_{f_target / 1e9:g}ghz")
    if folder is None:
        return find_codes(setup, f_target, report)
    result = folder / "codes.json"
    with shared_lock(folder):
        if not result.is_file():
            lines = []

            def keep(line):
                lines.append(line)
                report(line)

            band, fine, measured = find_codes(setup._replace(folder=folder), f_target, keep)
            result.write_text(json.dumps({"band": band, "fine": fine, "lines": lines,
                                          "measured": [[b, f, hz] for (b, f), hz in measured.items()]}))
            return band, fine, measured
    found = json.loads(result.read_text())
    report(f"code search read from {folder}, where another bench ran it")
    for line in found["lines"]:
        report(line)
    return found["band"], found["fine"], {(b, f): hz for b, f, hz in found["measured"]}


def period_fit(codes, frequencies):
    """Period against fine code, a polynomial through the points given (quadratic at most)."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.shape != frequencies.shape or np.unique(codes).size != codes.size:
        raise ValueError("two distinct fine codes at least, each with a frequency")
    if not np.all(frequencies > 0):
        raise ValueError("the ring does not run at every fine code given")
    return np.polyfit(codes, 1 / frequencies, min(codes.size - 1, 2))


def fine_code(codes, frequencies, f_target):
    """Fine code whose fitted period is nearest 1 / f_target, or None outside the codes' range."""
    fit = period_fit(codes, frequencies)
    periods = np.polyval(fit, np.arange(FINE_TOP + 1))
    if not periods.min() <= 1 / f_target <= periods.max():
        return None
    return int(np.argmin(np.abs(periods - 1 / f_target)))
