"""Reference-cycle z-domain model of the loop, with the RTL in cocotb on Icarus."""
import dataclasses
import hashlib
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("grove_edge_logic.sv", "sequencer.sv", "track_filter.sv",
                                         "lock_monitor.sv", "register_port.sv", "div_monitor.sv")]
TOP = "grove_edge_logic"
RUN_FILE = "GROVE_EDGE_MODEL_RUN"
OUTPUTS = ("band", "fine", "nsel", "inj_en", "loss_clr", "bias_en", "lock", "cal_fail", "sdo")
TRACE_FIELDS = ("time_s", "band", "fine", "correction_ps", "phase_ps", "early", "lock", "ref_lost",
                "cal_fail", "inj_en", "nsel", "bias_en", "loss_clr", "state", "window")


@dataclass
class Params:
    f_ref: float
    n: int
    band_hz: np.ndarray
    fine_gain: float
    injection_strength: float
    sampler_offset_ps: float
    temp_coeff: float
    supply_coeff: float
    temp_c: float = 27.0
    vdd: float = 1.8
    capture: float = 0.2
    # +1 when EARLY is 1 for an error above the offset (the ring ran fast), -1 when below
    sampler_polarity: int = 1

    def to_json(self):
        values = dataclasses.asdict(self)
        values["band_hz"] = [float(f) for f in np.asarray(self.band_hz)]
        return values


@dataclass
class Scenario:
    n: int = 10
    start: str = "reset"
    band: int = 32
    fine: int = 64
    cycles: int = 2000
    phase_step_ps: float = 0.0
    phase_step_cycle: int = -1
    freq_step: float = 0.0
    freq_step_cycle: int = -1
    freq_modulation: tuple = ()
    temperature: tuple = ()
    supply: tuple = ()
    missing_edges: tuple = ()
    reference_from: int = 0
    writes: tuple = ()
    reads: tuple = ()
    sign_pattern: str = ""
    sign_from: int = 0
    injection: bool = True
    ref_lost_at_reset: bool = True
    logic_parameters: dict = field(default_factory=dict)


@dataclass
class Trace:
    time_s: np.ndarray
    band: np.ndarray
    fine: np.ndarray
    correction_ps: np.ndarray
    phase_ps: np.ndarray
    early: np.ndarray
    lock: np.ndarray
    ref_lost: np.ndarray
    cal_fail: np.ndarray
    inj_en: np.ndarray
    nsel: np.ndarray
    bias_en: np.ndarray
    loss_clr: np.ndarray
    state: np.ndarray
    window: np.ndarray
    unknown_outputs: int = 0
    unknown_at_reset: int = 0
    select_changes_in_window: int = 0
    reads: list = field(default_factory=list)


# Ring and injection

def ring_frequency(params, band, fine, temp_c=None, vdd=None, freq_scale=1.0):
    """Free-running frequency at the codes, temperature and supply."""
    temp_c = params.temp_c if temp_c is None else temp_c
    vdd = params.vdd if vdd is None else vdd
    return (float(params.band_hz[band]) * (1.0 + params.fine_gain * (fine - 64))
            * (1.0 + params.temp_coeff * (temp_c - params.temp_c))
            * (1.0 + params.supply_coeff * (vdd - params.vdd)) * freq_scale)


def phase_error(theta):
    """Cycles by which the ring's nearest fall came before the reference edge."""
    return theta - math.floor(theta + 0.5)


def inject(theta, strength):
    """Ring phase after an injection at a reference edge, and the error it saw."""
    error = phase_error(theta)
    return theta - strength * error, error


def sampler_decision(params, error_ps):
    """EARLY for an injection that met error_ps, positive when the ring ran fast."""
    if params.sampler_polarity not in (1, -1):
        raise ValueError(f"sampler polarity must be +1 or -1, not {params.sampler_polarity!r}")
    return int(params.sampler_polarity * (error_ps - params.sampler_offset_ps) > 0)


def correction_ps(reference_period_s, n, f_ring):
    """Reference period less N free ring periods, positive for a fast ring."""
    return (reference_period_s - n / f_ring) * 1e12


def modulation(spec, cycle, f_ref):
    """Fractional reference frequency offset of a sinusoidal modulation (deviation, rate, first cycle)."""
    if not spec:
        return 0.0
    deviation, rate_hz, first = spec
    if cycle < first:
        return 0.0
    return deviation * math.sin(2 * math.pi * rate_hz * (cycle - first) / f_ref)


def ramp(spec, cycle, default):
    if not spec:
        return default
    start, stop, first, last = spec
    if cycle <= first:
        return start
    if cycle >= last:
        return stop
    return start + (stop - start) * (cycle - first) / (last - first)


# Trace checks

def first_lock_s(trace):
    """Time of the first LOCK, or None if it never rose."""
    high = np.flatnonzero(np.asarray(trace.lock) == 1)
    return float(trace.time_s[high[0]]) if high.size else None


def limit_cycle_lsb(trace, window=200):
    """Half the fine code's swing over the last `window` cycles, all of them in lock."""
    lock = np.asarray(trace.lock)
    fine = np.asarray(trace.fine)
    if lock.shape != fine.shape or lock.size < window:
        raise ValueError("trace is shorter than the limit-cycle window")
    if not np.all(lock[-window:] == 1):
        raise ValueError("LOCK was not held over the limit-cycle window")
    tail = fine[-window:]
    return (float(tail.max()) - float(tail.min())) / 2.0


def modulation_gain(fine, offset, rate_hz, f_ref, follow_lsb):
    """Complex gain of the fine code's fundamental at `rate_hz`.

    `fine` holds the code of each reference cycle from `offset` cycles after the modulation
    began, and `follow_lsb` is the signed amplitude of a code that would track the modulation
    exactly. Only whole periods are used, and the code's mean is taken out first.
    """
    fine = np.asarray(fine, dtype=float)
    period = f_ref / rate_hz
    if fine.ndim != 1 or not np.all(np.isfinite(fine)):
        raise ValueError("garbled modulation response")
    if fine.size < period or follow_lsb == 0:
        raise ValueError("modulation response shorter than one period")
    count = int(round(int(fine.size // period) * period))
    fine = fine[:count] - fine[:count].mean()
    phase = 2 * math.pi * rate_hz * (offset + np.arange(count)) / f_ref
    fundamental = 2 * np.mean(fine * np.exp(-1j * phase))
    # a sine has the complex amplitude -j
    return complex(fundamental / (-1j * follow_lsb))


def corner_frequency_hz(rates_hz, gains):
    """-3 dB frequency of a swept response, interpolated on log scales.

    The lowest rate must be followed (gain within 3 dB of one and phase within 45 degrees),
    and the gain must fall below -3 dB within the sweep.
    """
    rates_hz = np.asarray(rates_hz, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if rates_hz.shape != gains.shape or rates_hz.size < 2 or not np.all(np.isfinite(gains)):
        raise ValueError("garbled frequency response")
    if np.any(np.diff(rates_hz) <= 0) or rates_hz[0] <= 0:
        raise ValueError("rates must rise")
    level_db = 20 * np.log10(np.maximum(np.abs(gains), 1e-9))
    if abs(level_db[0]) > 3.0 or abs(np.angle(gains[0], deg=True)) > 45.0:
        raise ValueError(f"the lowest rate is not followed (gain {gains[0]:.2f})")
    below = np.flatnonzero(level_db < -3.0)
    if below.size == 0:
        raise ValueError("the response stays above -3 dB over the sweep")
    k = int(below[0])
    share = (-3.0 - level_db[k - 1]) / (level_db[k] - level_db[k - 1])
    return float(np.exp(np.log(rates_hz[k - 1]) + share * np.log(rates_hz[k] / rates_hz[k - 1])))


# Runs

def logic_parameters(scenario):
    parameters = {"RESET_N_SEL": scenario.n - 8}
    if scenario.start == "track":
        parameters.update(RESET_OVERRIDE=1, RESET_BAND=scenario.band, RESET_FINE=scenario.fine, BIAS_CYCLES=6)
    elif scenario.start != "reset":
        raise ValueError(f"unknown start {scenario.start!r}")
    parameters.update(scenario.logic_parameters)
    return parameters


def simulate(params, scenario, folder=None):
    """Runs the scenario through the RTL in cocotb and returns its trace."""
    from cocotb_tools.runner import get_results, get_runner

    if not 8 <= scenario.n <= 10:
        raise ValueError("N must be 8, 9 or 10")
    if len(params.band_hz) != 64:
        raise ValueError("band_hz needs 64 entries")
    folder = Path(folder or ROOT / "build" / "model").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters = logic_parameters(scenario)
    key = hashlib.sha1(json.dumps(parameters, sort_keys=True).encode()).hexdigest()[:10]
    build_dir = folder / f"logic_{key}"
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, parameters=parameters,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")

    run = dataclasses.asdict(scenario)
    run["params"] = params.to_json()
    run["trace"] = str(folder / "trace.json")
    Path(run["trace"]).unlink(missing_ok=True)
    (folder / "run.json").write_text(json.dumps(run))

    # the runner sets the simulator's PYTHONPATH from our own sys.path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {RUN_FILE: str(folder / "run.json")}
    results = runner.test(test_module="grove_edge.model", hdl_toplevel=TOP, build_dir=build_dir,
                          test_dir=folder, extra_env=environment, results_xml=str(folder / "results.xml"),
                          log_file=folder / "sim.log")
    tests, failed = get_results(results)
    if tests != 1 or failed != 0:
        raise RuntimeError(f"cocotb run in {folder} failed, see sim.log")
    return read_trace(folder / "trace.json")


def read_trace(path):
    values = json.loads(Path(path).read_text())
    arrays = {name: np.asarray(values[name]) for name in TRACE_FIELDS}
    lengths = {array.shape for array in arrays.values()}
    if len(lengths) != 1 or not arrays["time_s"].size:
        raise ValueError(f"garbled trace in {path}")
    return Trace(**arrays, unknown_outputs=int(values["unknown_outputs"]),
                 unknown_at_reset=int(values["unknown_at_reset"]),
                 select_changes_in_window=int(values["select_changes_in_window"]),
                 reads=[tuple(read) for read in values["reads"]])


def lock_time_us(params, n, folder=None):
    """Time from reset to LOCK in us, inf if it never rose in 30 us."""
    cycles = int(30e-6 * params.f_ref)
    trace = simulate(params, Scenario(n=n, cycles=cycles), folder)
    lock = first_lock_s(trace)
    return math.inf if lock is None else lock * 1e6


def check_lock_held(trace, first):
    """Raises ValueError unless LOCK is high from cycle `first` to the end of the trace."""
    lock = np.asarray(trace.lock)
    if not 0 <= first < lock.size:
        raise ValueError("trace ends before the cycle to check from")
    low = np.flatnonzero(lock[first:] != 1)
    if low.size:
        raise ValueError(f"LOCK fell at cycle {first + int(low[0])}")


# Modulation rates with a whole number of reference cycles a period at 100 MHz
BANDWIDTH_RATES_HZ = (0.1e6, 0.2e6, 0.4e6, 0.5e6, 0.625e6, 0.8e6, 1.0e6, 1.25e6, 2.0e6)


def balance_codes(params):
    """Band nearest N f_ref and the fine code that puts the ring there."""
    f_ring = params.n * params.f_ref
    band = int(np.argmin(np.abs(np.asarray(params.band_hz) - f_ring)))
    fine = int(round(64 + (f_ring / params.band_hz[band] - 1.0) / params.fine_gain))
    return band, min(max(fine, 8), 119)


def tracking_response(params, folder=None, deviation_lsb=1.0, rates_hz=BANDWIDTH_RATES_HZ):
    """Gain of the fine code in lock against a sinusoidal reference frequency modulation.

    Each rate is one run from TRACK at the balance code. LOCK rises, and from cycle 800 the
    reference frequency swings by `deviation_lsb` fine LSB peak. After one period (at least
    200 cycles) the code's fundamental is taken over whole periods, at least 1000 cycles.
    A ValueError is raised if LOCK is low anywhere from 100 cycles before the modulation.
    """
    folder = Path(folder or ROOT / "build" / "model")
    band, fine = balance_codes(params)
    deviation = deviation_lsb * abs(params.fine_gain)
    follow_lsb = deviation_lsb * math.copysign(1.0, params.fine_gain)
    start = 800
    gains = []
    for index, rate_hz in enumerate(rates_hz):
        period = params.f_ref / rate_hz
        settle = int(math.ceil(max(period, 200)))
        count = int(math.ceil(max(1000, period) / period) * period)
        # The run-length test is off so that the tracking gear answers at every rate. Near the
        # corner a 1 LSB swing slews the code for up to half a period, which at some balance
        # points passes LOSS_RUN and would hand the answer to the acquisition gear.
        scenario = Scenario(n=params.n, start="track", band=band, fine=fine, cycles=start + settle + count + 1,
                            freq_modulation=(deviation, rate_hz, start), logic_parameters={"RESET_LOSS_RUN": 0})
        trace = simulate(params, scenario, folder / f"rate_{index}")
        try:
            check_lock_held(trace, start - 100)
        except ValueError as error:
            raise ValueError(f"at {rate_hz / 1e6:g} MHz: {error}") from None
        first = start + settle
        gains.append(modulation_gain(trace.fine[first:first + count], settle, rate_hz, params.f_ref, follow_lsb))
    return list(zip(rates_hz, gains))


def track_bandwidth_mhz(params, folder=None, deviation_lsb=1.0):
    """-3 dB bandwidth of the fine tracking loop in lock, in MHz, from tracking_response.

    A sign loop's bandwidth falls as the swing grows, because the code then slews at its
    fixed step. Below one LSB peak only the duty of a two-code dither can answer, so the
    figure is taken at one LSB, the smallest swing that the code itself resolves.
    """
    rates, gains = zip(*tracking_response(params, folder, deviation_lsb))
    return corner_frequency_hz(rates, gains) / 1e6


# cocotb side

def sample(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


try:
    import cocotb
    from cocotb.triggers import Timer
    from cocotb.utils import get_sim_time
except ImportError:
    cocotb = None


async def serial_frame(dut, write, address, data):
    """One 16-bit frame at 5 MHz; returns the byte read on SDO."""
    word = (int(write) << 15) | ((address & 0xF) << 8) | (data & 0xFF)
    read = 0
    dut.cs_n.value = 0
    await Timer(100, "ns")
    for index in range(15, -1, -1):
        dut.sdi.value = (word >> index) & 1
        await Timer(100, "ns")
        dut.sck.value = 1
        if index < 8:
            read = (read << 1) | (sample(dut.sdo) or 0)
        await Timer(100, "ns")
        dut.sck.value = 0
    await Timer(100, "ns")
    dut.cs_n.value = 1
    await Timer(200, "ns")
    return read


async def serial_traffic(dut, run, period_ps, reads_out):
    events = [(cycle, True, address, data) for cycle, address, data in run["writes"]]
    events += [(cycle, False, address, 0) for cycle, address in run["reads"]]
    now_ps = int(get_sim_time("ps"))
    for cycle, write, address, data in sorted(events):
        start_ps = int(cycle * period_ps)
        if start_ps > now_ps:
            await Timer(start_ps - now_ps, "ps")
        value = await serial_frame(dut, write, address, data)
        if not write:
            reads_out.append((cycle, address, value))
        now_ps = int(get_sim_time("ps"))


class Window:
    """Window block: waiting window, injection, timeout and REF_LOST."""

    def __init__(self, ref_lost):
        self.mode = "closed"
        self.ref_lost = ref_lost


if cocotb is not None:

    @cocotb.test()
    async def reference_cycles(dut):
        run = json.loads(Path(os.environ[RUN_FILE]).read_text())
        params = Params(**{**run["params"], "band_hz": np.asarray(run["params"]["band_hz"])})
        period_ps = 1e12 / params.f_ref
        cycles = run["cycles"]
        missing = set(run["missing_edges"]) | set(range(run["reference_from"]))
        trace = {name: [] for name in TRACE_FIELDS}
        reads = []
        unknown = 0

        # Reset with no clock
        for name, level in (("clk50", 0), ("rst_n", 0), ("early", 0), ("div", 0), ("sck", 0), ("cs_n", 1), ("sdi", 0)):
            getattr(dut, name).value = level
        dut.ref_lost.value = int(run["ref_lost_at_reset"])
        await Timer(1, "ns")
        unknown_at_reset = sum(sample(getattr(dut, name)) is None for name in OUTPUTS)
        await Timer(int(period_ps // 2) - 1000, "ps")
        dut.rst_n.value = 1
        now = period_ps / 2
        cocotb.start_soon(serial_traffic(dut, run, period_ps, reads))

        window = Window(run["ref_lost_at_reset"])
        clk50 = 0
        early = 0
        theta = 0.0
        divider_base = 0.0
        divider_half = 0
        rate = 0.0
        divide_by = 10
        reference_time = period_ps
        nominal_period_ps = period_ps
        previous_rise_ps = period_ps / 2
        select_changes = 0
        last_nsel = None
        pattern = run["sign_pattern"]
        offset = 0.0

        async def wait_until(time_ps):
            nonlocal now
            step = int(round(time_ps)) - int(round(now))
            if step > 0:
                await Timer(step, "ps")
            now = time_ps

        async def advance(until_ps):
            """Time and free ring phase up to `until_ps`, with DIV edges on the way."""
            nonlocal theta, divider_half
            while rate > 0:
                edge_theta = divider_base + (divider_half + 1) * divide_by / 2.0
                edge_ps = now + max(edge_theta - theta, 0.0) / rate
                if edge_ps >= until_ps:
                    break
                theta = edge_theta
                await wait_until(edge_ps)
                divider_half += 1
                dut.div.value = int(divider_half % 2 == 0)
            theta += (until_ps - now) * rate
            await wait_until(until_ps)

        for cycle in range(cycles):
            present = cycle not in missing
            if cycle == run["freq_step_cycle"]:
                offset = run["freq_step"]
            swing = modulation(run["freq_modulation"], cycle, params.f_ref)
            period_ps = 1e12 / (params.f_ref * (1.0 + offset + swing))
            if cycle == run["phase_step_cycle"]:
                reference_time += run["phase_step_ps"]
            fall_ps = reference_time
            rise_ps = fall_ps + period_ps / 2
            reference_time = fall_ps + period_ps
            this_period = rise_ps - previous_rise_ps
            previous_rise_ps = rise_ps

            # Falling reference edge: CLK50 and the codes
            await advance(fall_ps - 1)
            if present:
                clk50 ^= 1
                dut.clk50.value = clk50
            await advance(fall_ps)
            outputs = {name: sample(getattr(dut, name)) for name in OUTPUTS}
            ref_lost_pin = window.ref_lost
            if any(value is None for value in outputs.values()):
                unknown += 1
            values = {name: value or 0 for name, value in outputs.items()}
            n = 8 + min(values["nsel"], 2)
            if last_nsel is not None and values["nsel"] != last_nsel and window.mode != "closed":
                select_changes += 1
            last_nsel = values["nsel"]
            if values["loss_clr"]:
                window.ref_lost = 0
            if not values["inj_en"] or window.ref_lost:
                window.mode = "closed"
            elif window.mode == "closed" and present and run["injection"]:
                window.mode = "waiting"
            dut.ref_lost.value = window.ref_lost

            temp_c = ramp(run["temperature"], cycle, params.temp_c)
            vdd = ramp(run["supply"], cycle, params.vdd)
            f_ring = ring_frequency(params, values["band"], values["fine"], temp_c, vdd) if values["bias_en"] else 0.0
            rate = f_ring * 1e-12
            divide_by = n

            # Rising reference edge: window, injection and sampler
            await advance(rise_ps)
            error = phase_error(theta)
            injected = False
            if window.mode == "waiting":
                if present:
                    theta = math.ceil(theta)
                    divider_base = theta
                    divider_half = 0
                    window.mode = "open"
                    early = 1
                else:
                    window.ref_lost = 1
                    window.mode = "closed"
            elif window.mode == "open":
                if present and f_ring > 0 and abs(error) <= params.capture:
                    theta, error = inject(theta, params.injection_strength)
                    injected = True
                    early = sampler_decision(params, error / f_ring * 1e12)
                    if pattern and cycle >= run["sign_from"]:
                        early = int(pattern[(cycle - run["sign_from"]) % len(pattern)])
                else:
                    window.ref_lost = 1
                    window.mode = "closed"

            trace["time_s"].append(rise_ps * 1e-12)
            trace["band"].append(values["band"])
            trace["fine"].append(values["fine"])
            trace["correction_ps"].append(correction_ps(this_period * 1e-12, n, f_ring) if f_ring else 0.0)
            # output phase against the undisturbed reference, positive when the ring's fall is late
            lead_ps = phase_error(theta) / f_ring * 1e12 if f_ring else 0.0
            trace["phase_ps"].append(rise_ps - (cycle + 1.5) * nominal_period_ps - lead_ps)
            trace["early"].append(early)
            trace["lock"].append(values["lock"])
            trace["ref_lost"].append(ref_lost_pin)
            trace["cal_fail"].append(values["cal_fail"])
            trace["inj_en"].append(values["inj_en"])
            trace["nsel"].append(values["nsel"])
            trace["bias_en"].append(values["bias_en"])
            trace["loss_clr"].append(values["loss_clr"])
            trace["state"].append(sample(dut.control.state) or 0)
            trace["window"].append(int(injected))

            # Sampler decision and timeout land a gate delay after the edge
            await advance(rise_ps + 1000)
            dut.early.value = early
            dut.ref_lost.value = window.ref_lost

        trace.update(unknown_outputs=unknown + unknown_at_reset, unknown_at_reset=unknown_at_reset,
                     select_changes_in_window=select_changes, reads=reads)
        Path(run["trace"]).write_text(json.dumps(trace))
