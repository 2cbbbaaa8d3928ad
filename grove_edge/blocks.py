"""Short block runs: the ring core (bias, coarse_dac, ring, fine_loads) with its real loads.

The divider, window, sampler and out_buffer with the serializer load hang on the ring nodes as in
the top cell, with injection off, so a run needs no logic and no reference. Benches use these runs
to find the band and fine code for a target frequency at their corner.
"""
import os
import re
from pathlib import Path
from typing import NamedTuple

from grove_edge import spice

ROOT = spice.ROOT
CELLS = ["bias", "coarse_dac", "ring", "fine_loads", "edge_gen", "window", "divider", "sampler", "out_buffer"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__dfxtp_1",
             "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__mux2_1"]
STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

FINE_BITS = 7
BAND_BITS = 6
FINE_MID = 64

# free-running run: the ring is released at RELEASE and timed over PERIODS after a settling time.
# The decoupled starve nodes take about 60 ns to settle once the ring runs, which moves its
# frequency by about 2 %; band steps are chosen from short runs, the fine code from settled ones.
RELEASE = 2e-9
SETTLE_SHORT = 3e-9
SETTLE_LONG = 60e-9
PERIODS = 8
MAX_STEP = 20e-12


class Setup(NamedTuple):
    folder: Path
    header: Path
    cells: Path
    kit: Path
    vdd: float
    corner: str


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


def core(setup, band, fine, nsel=2):
    """Ring core at held codes with every next stage, injection off; the ring starts at RELEASE.

    The bias is on from the operating point, so a run does not wait for its start-up. The ring's
    enable is held low until RELEASE so that every run starts from the same stopped state.
    """
    vdd = setup.vdd
    cells = setup.cells
    nsel1, nsel0 = bits(nsel, 2)
    return f""".include {setup.header}
.include {cells}
.include {setup.kit}
.param vdd={vdd}
.option method=trap noopiter

* supplies: analog blocks, and the kit cells that stand for the logic and the serializer
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* codes, divide ratio and controls through kit buffers
{held_levels('b', band, BAND_BITS, vdd)}{held_levels('f', fine, FINE_BITS, vdd)}{held_levels('nsel', nsel, 2, vdd)}{held_levels('ctl', 0, 2, vdd)}vbias_en bias_en 0 {vdd}

* One INJ pulse before the release closes the window latch, which can settle either way in
* the operating point.
vinj_in inj_in 0 pwl(0 0 {RELEASE / 10:g} 0 {RELEASE / 10 + 100e-12:g} {vdd} {RELEASE / 2:g} {vdd} {RELEASE / 2 + 100e-12:g} 0)
xinj inj_in 0 0 vddd vddd inj sky130_fd_sc_hd__buf_4
cw_inj inj 0 5f
ven_in en_in 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {vdd})
xen en_in 0 0 vddd vddd ring_en sky130_fd_sc_hd__buf_1

* ring core
{instance(cells, 'xbias', 'bias', {'VDD': 'vdda', 'VSS': '0', 'EN': 'bias_en'})}
{instance(cells, 'xdac', 'coarse_dac', {'VDD': 'vdda', 'VSS': '0', 'B5': 'b5', 'B4': 'b4', 'B3': 'b3', 'B2': 'b2', 'B1': 'b1', 'B0': 'b0'})}
{instance(cells, 'xring', 'ring', {'VDD': 'vdda', 'VSS': '0', 'EN': 'ring_en'})}
{instance(cells, 'xfine', 'fine_loads', {'VDD': 'vdda', 'VSS': '0'})}

* next stages: window with injection off, divider, sampler and out_buffer into the serializer
{instance(cells, 'xwindow', 'window', {'VDD': 'vdda', 'VSS': '0', 'INJ_EN': 'ctl1', 'LOSS_CLR': 'ctl0', 'REF_LOST': 'ref_lost'})}
{instance(cells, 'xdivider', 'divider', {'VDD': 'vdda', 'VSS': '0', 'CLK': 'p1', 'NSEL1': 'nsel1', 'NSEL0': 'nsel0'})}
{instance(cells, 'xsampler', 'sampler', sampler_nets())}
{instance(cells, 'xbuffer', 'out_buffer', {'VDD': 'vdda', 'VSS': '0', 'IN': 'p1', 'OUT': 'clk_out'})}
{serializer_load('clk_out')}"""


def sampler_nets():
    """The sampler's inputs as the top cell joins them."""
    return {"VDD": "vdda", "VSS": "0"}


def free_run_deck(setup, band, fine, settle):
    stop = RELEASE + settle + (PERIODS + 2) / 0.5e9
    half = setup.vdd / 2
    return f"""grove-edge ring core free running at band {band}, fine {fine}
{core(setup, band, fine)}
.control
set num_threads=1
tran 5p {stop:g} 0 {MAX_STEP:g}
meas tran first when v(p1)={half:g} fall=1 td={RELEASE + settle:g}
meas tran last when v(p1)={half:g} fall={PERIODS + 1} td={RELEASE + settle:g}
echo "period = $&last $&first"
.endc
.end
"""


def free_frequency(setup, band, fine, settle=SETTLE_LONG):
    """Free-running frequency in Hz at held codes, 0 where the ring does not oscillate."""
    deck = setup.folder / f"core_b{band}_f{fine}_s{settle * 1e9:.0f}.sp"
    deck.write_text(free_run_deck(setup, band, fine, settle))
    log = spice.run(deck, setup.folder, may_fail=["first", "last"])
    if re.search(r"measure\s+(first|last)\s+when.*(out of interval|failed)", log, re.I) or \
            re.search(r"^period = \$&", log, re.M):
        return 0.0
    found = re.findall(r"^period = ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise RuntimeError(f"no ring period at band {band}, fine {fine} (log {deck.with_suffix('.log')})")
    last, first = map(float, found[-1])
    if last <= first:
        raise RuntimeError(f"ring period at band {band}, fine {fine} is not positive")
    return PERIODS / (last - first)


def find_codes(setup, f_target, report=print):
    """Band and fine code whose free-running frequency is nearest f_target, in few core runs.

    The band is interpolated between bands 16 and 48 at mid fine code, refined by one secant and
    walked to the highest band at or below the target, or the one above where that is closer, on
    short runs. The
    period is nearly linear in the fine code (a higher code slows the ring), so the fine code
    comes from a secant between mid code and the end on the target's side, on settled runs. At
    the three corners a refining run moved the code by one LSB at most, which every bench that
    uses it can take.
    Returns band, fine and the frequencies measured {(band, fine): Hz}, settled ones at the band
    chosen and short ones elsewhere.
    """
    short, settled = {}, {}

    def frequency(band, fine, runs=short, settle=SETTLE_SHORT):
        if (band, fine) not in runs:
            runs[band, fine] = free_frequency(setup, band, fine, settle)
            report(f"ring core at band {band}, fine {fine}, {settle * 1e9:.0f} ns settled: "
                   f"{runs[band, fine] / 1e9:.4f} GHz")
        return runs[band, fine]

    low, high = frequency(16, FINE_MID), frequency(48, FINE_MID)
    if high <= low:
        raise RuntimeError(f"band 48 runs at {high / 1e9:.4f} GHz, not above band 16 at {low / 1e9:.4f} GHz")
    band = min(max(int(round(16 + 32 * (f_target - low) / (high - low))), 0), 63)

    # The frequency bends with the band, so one secant through the nearest band measured on the
    # target's other side saves most of the walk.
    guess = frequency(band, FINE_MID)
    across = [b for (b, fine) in short if fine == FINE_MID and (short[b, fine] - f_target) * (guess - f_target) < 0]
    if across:
        near = min(across, key=lambda b: abs(b - band))
        slope = (short[near, FINE_MID] - guess) / (near - band)
        band = min(max(int(round(band + (f_target - guess) / slope)), 0), 63)
    while band > 0 and frequency(band, FINE_MID) > f_target:
        band -= 1
    while band < 63 and frequency(band + 1, FINE_MID) <= f_target:
        band += 1
    if band < 63 and abs(frequency(band + 1, FINE_MID) - f_target) < abs(frequency(band, FINE_MID) - f_target):
        band += 1

    def steady(fine):
        return frequency(band, fine, settled, SETTLE_LONG)

    end = 127 if steady(FINE_MID) > f_target else 0
    if steady(end) <= 0:
        raise RuntimeError(f"the ring stops at band {band}, fine {end}")

    def secant(a, b):
        pa, pb = 1 / steady(a), 1 / steady(b)
        return int(round(a + (b - a) * (1 / f_target - pa) / (pb - pa)))

    fine = secant(FINE_MID, end)
    if not 0 <= fine <= 127:
        raise RuntimeError(f"band {band} does not reach {f_target / 1e9:g} GHz within the fine range")
    measured = dict(short)
    measured.update({(band, code): hz for (_, code), hz in settled.items()})
    return band, fine, measured
