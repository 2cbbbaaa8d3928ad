"""Self-checking logic bench: the RTL in cocotb closed around the reference-cycle model."""
import argparse
import os
import sys
import traceback
from pathlib import Path

import numpy as np

from grove_edge import model

F_REF = 100e6

# Ring figures of the present design, from the clean-clone CI run of b4ed51f on the extracted ring.
# Bands at fine 64, GHz (model bench at tt)
BAND_HZ = 1e9 * np.array([
    0.4880, 0.5281, 0.5658, 0.6019, 0.6358, 0.6689, 0.7006, 0.7314, 0.7612, 0.7901, 0.8176, 0.8441,
    0.8694, 0.8954, 0.9214, 0.9469, 0.9717, 0.9941, 1.0140, 1.0323, 1.0496, 1.0665, 1.0824, 1.0976,
    1.1120, 1.1256, 1.1384, 1.1504, 1.1615, 1.1720, 1.1817, 1.1907, 1.2030, 1.2147, 1.2262, 1.2375,
    1.2485, 1.2594, 1.2702, 1.2808, 1.2912, 1.3015, 1.3116, 1.3216, 1.3313, 1.3410, 1.3505, 1.3599,
    1.3692, 1.3783, 1.3873, 1.3962, 1.4048, 1.4134, 1.4219, 1.4303, 1.4385, 1.4467, 1.4547, 1.4626,
    1.4704, 1.4781, 1.4857, 1.4932])

# Fine LSB, fraction of the frequency (model bench at tt)
FINE_GAIN = -0.0800914e-2

# Held code against temperature at a fixed supply: band 18, fine 71 ran at 1.0427 GHz at -40 C and
# 0.9857 GHz at 125 C, both at 1.89 V (bands bench at tt), the larger of the two supplies' slopes.
HELD_RATIO = 0.9857 / 1.0427
TEMP_COEFF = (HELD_RATIO - 1.0) / ((125.0 - 27.0) - (-40.0 - 27.0) * HELD_RATIO)

# Sampler zero and injection strength (model bench at tt, injection decks)
SAMPLER_OFFSET_PS = 6.423
INJECTION_STRENGTH = 1.209

LOCK_LIMIT_S = 20e-6
CONTROL, DEAD_ZONE, COMMAND, STATUS = 0, 4, 7, 8
BIAS, BAND, FINE, TRACK, LOCKED = 1, 2, 3, 4, 5
FINE_HIGH = 96
# the sequencer's fine counts: 100 CLK50 cycles of DIV at f_ref, aimed 0.8 % fast
FINE_COUNT_EDGES = 200
FINE_AIM = 0.008
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
LISTED_PREFIX = "logic-"


def params(n=10, band_scale=1.0, temp_coeff=TEMP_COEFF):
    return model.Params(f_ref=F_REF, n=n, band_hz=BAND_HZ * band_scale, fine_gain=FINE_GAIN,
                        injection_strength=INJECTION_STRENGTH, sampler_offset_ps=SAMPLER_OFFSET_PS,
                        temp_coeff=temp_coeff, supply_coeff=0.0)


def control_word(n, enable=True, override=False):
    return (n & 0xF) | (int(enable) << 4) | (int(override) << 5)


class Case:
    def __init__(self, name):
        self.name = name
        self.misses = []

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition


def lock_index(trace):
    high = np.flatnonzero(trace.lock == 1)
    return int(high[0]) if high.size else None


def check_lock(case, trace, after=0, limit_s=LOCK_LIMIT_S, origin_s=0.0):
    """LOCK rises within `limit_s` of `origin_s`, after cycle `after`, and holds to the end."""
    high = np.flatnonzero(trace.lock[after:] == 1)
    if not case.check(high.size > 0, "LOCK never rose"):
        return None
    first = after + int(high[0])
    rise_s = trace.time_s[first] - origin_s
    case.check(rise_s <= limit_s, f"LOCK after {rise_s * 1e6:.2f} us")
    case.check(np.all(trace.lock[first:] == 1), "LOCK fell after it rose")
    case.check(not np.any(trace.cal_fail), "CAL_FAIL raised")
    return first


def check_limit_cycle(case, trace):
    try:
        swing = model.limit_cycle_lsb(trace)
    except ValueError as error:
        case.check(False, f"no limit cycle: {error}")
        return None
    case.check(swing <= 1.0, f"limit cycle of +-{swing:g} LSB")
    return swing


def restarts_after(trace, cycle):
    """Cycles after `cycle` in which the sequencer entered BIAS."""
    state = trace.state
    return [k for k in range(max(cycle, 1), state.size) if state[k] == BIAS and state[k - 1] != BIAS]


# Cases

def lock_at(n):
    def run(case, folder):
        trace = model.simulate(params(n), model.Scenario(n=n, cycles=2400), folder)
        first = check_lock(case, trace)
        case.check(np.all(trace.nsel == n - 8), "nsel is not N - 8")
        if first is None:
            return ""
        swing = check_limit_cycle(case, trace)
        worst = np.max(np.abs(trace.correction_ps[-100:]))
        case.check(worst < 30.0, f"corrections up to {worst:.1f} ps in lock")
        return (f"LOCK at {trace.time_s[first] * 1e6:.2f} us, band {trace.band[-1]}, fine {trace.fine[-1]}, "
                f"limit cycle +-{swing:g} LSB, corrections within {worst:.1f} ps")
    return run


def lock_on_bands(bands, expected_band):
    def run(case, folder):
        wide = model.Params(f_ref=F_REF, n=8, band_hz=bands, fine_gain=FINE_GAIN,
                            injection_strength=INJECTION_STRENGTH, sampler_offset_ps=SAMPLER_OFFSET_PS,
                            temp_coeff=0.0, supply_coeff=0.0)
        trace = model.simulate(wide, model.Scenario(n=8, cycles=2400), folder)
        first = check_lock(case, trace)
        case.check(trace.band[-1] == expected_band, f"band {trace.band[-1]}, not {expected_band}")
        if first is None:
            return ""
        return f"LOCK at {trace.time_s[first] * 1e6:.2f} us, band {trace.band[-1]}, fine {trace.fine[-1]}"
    return run


# Bands shaped by the DAC's current with steps near 0.8 GHz wider than the band tolerance. In the
# first, band 4 lands 0.4 % under the aim and band 5, the last trial, reads 5.7 % fast and is
# cleared. The second has the bottom step of the model bench's ff_cold run (0.744 to 0.816 GHz,
# schematic), where band 0 is never counted and band 1 reads 0.6 % fast.
WIDE_STEP_BANDS = 0.807e9 * ((8 + np.arange(64)) / 12) ** 0.75
BOTTOM_STEP_BANDS = 0.7443e9 * ((8 + np.arange(64)) / 8) ** 0.776


def calibration_fails(scale):
    def run(case, folder):
        trace = model.simulate(params(10, band_scale=scale), model.Scenario(n=10, cycles=1600), folder)
        case.check(trace.cal_fail[-1] == 1, "CAL_FAIL not raised")
        case.check(not np.any(trace.inj_en), "injection enabled")
        case.check(not np.any(trace.lock), "LOCK raised")
        raised = np.flatnonzero(trace.cal_fail == 1)
        return f"CAL_FAIL at {trace.time_s[raised[0]] * 1e6:.2f} us" if raised.size else ""
    return run


def reference_loss(gap):
    def run(case, folder):
        start = 1700
        trace = model.simulate(params(), model.Scenario(n=10, cycles=start + gap + 1700,
                                                         missing_edges=tuple(range(start, start + gap))), folder)
        case.check(np.all(trace.lock[1500:start] == 1), "not locked before the reference stopped")
        lost = trace.ref_lost == 1
        case.check(np.any(lost[start:start + gap + 2]), "REF_LOST never rose")
        case.check(not np.any(trace.lock[lost]), "LOCK high while REF_LOST was high")
        case.check(not np.any(trace.window[start:start + gap]), "a window opened while the reference was gone")
        held = slice(start, start + gap)
        case.check(np.all(trace.band[held] == trace.band[start]) and np.all(trace.fine[held] == trace.fine[start]),
                   "codes moved while the reference was gone")
        restarts = restarts_after(trace, start)
        case.check(len(restarts) == 1, f"{len(restarts)} restarts after the return")
        case.check(np.any(trace.loss_clr[start + gap:start + gap + 20]), "no loss_clr pulse after the return")
        band_entry = np.flatnonzero(trace.state[start:] == BAND)
        if case.check(band_entry.size > 0, "no calibration after the return"):
            running = slice(start, start + int(band_entry[0]))
            case.check(np.all(trace.bias_en[running] == 1), "bias_en fell before BAND")
            drift = ring_drift_pct(trace, running)
            case.check(drift <= 2.0, f"ring moved {drift:.2f} % before BAND")
        first = check_lock(case, trace, after=start + gap, origin_s=trace.time_s[start + gap])
        if not restarts or first is None:
            return ""
        return f"restart at cycle {restarts[0]}, LOCK {(trace.time_s[first] - trace.time_s[start + gap]) * 1e6:.2f} us after the return"
    return run


def ring_drift_pct(trace, cycles):
    """Largest move of the model's ring over `cycles` from its frequency at their start, in %."""
    p = params()
    rate = np.array([model.ring_frequency(p, band, fine) if bias else 0.0
                     for band, fine, bias in zip(trace.band[cycles], trace.fine[cycles], trace.bias_en[cycles])])
    return float(np.max(np.abs(rate / rate[0] - 1.0)) * 100)


def calibrated_fine(trace):
    """Fine code that calibration hands to TRACK, or None."""
    entry = np.flatnonzero((trace.state[:-1] == FINE) & (trace.state[1:] == TRACK))
    if entry.size == 0:
        return None
    on = np.flatnonzero(trace.inj_en[entry[0]:] == 1)
    return None if on.size == 0 else int(trace.fine[entry[0] + on[0]])


def gap_in_fine(gap):
    # a gap in the middle of the second FINE count, whose code is FINE_HIGH
    def run(case, folder):
        clean = model.simulate(params(), model.Scenario(n=10, cycles=1600), Path(folder) / "clean")
        counting = np.flatnonzero((clean.state == FINE) & (clean.fine == FINE_HIGH))
        if not case.check(counting.size > 0, "no second FINE count in the clean run"):
            return ""
        start = int(counting[counting.size // 2])
        trace = model.simulate(params(), model.Scenario(n=10, cycles=2800,
                                                         missing_edges=tuple(range(start, start + gap))), folder)
        case.check(trace.state[start - 1] == FINE and trace.fine[start - 1] == FINE_HIGH,
                   "not in the second FINE count when the reference stopped")
        restarts = restarts_after(trace, start)
        case.check(not restarts, f"{len(restarts)} restarts after the gap")
        clean_code = calibrated_fine(clean)
        found = calibrated_fine(trace)
        if not case.check(clean_code is not None and found is not None, "calibration never reached TRACK"):
            return ""
        p = params()
        band = int(trace.band[-1])
        aim = 64 + ((1 + FINE_AIM) * p.n * p.f_ref / p.band_hz[band] - 1) / p.fine_gain
        # one DIV edge in a count moves the code this far, so a count taken again may land anywhere
        # within it, while a gap that went into the count moves the code by one step a missing cycle
        resolution = 1 / (FINE_COUNT_EDGES * abs(p.fine_gain))
        case.check(abs(found - aim) <= resolution,
                   f"fine code {found} against {aim:.1f} aimed (within {resolution:.1f} LSB)")
        check_lock(case, trace, after=start + gap, origin_s=0.0)
        return (f"gap at cycle {start}, fine code {found} against {aim:.1f} aimed "
                f"and {clean_code} without the gap")
    return run


def waiting_sign_discarded(case, folder):
    # With no dead zone and every injection's sign 0, the code may only fall. The waiting window's
    # sign is 1 in the model, so counting it would lift the code at the first update.
    band, fine = model.balance_codes(params())
    scenario = model.Scenario(n=10, start="track", band=band, fine=fine, cycles=200, sign_pattern="0",
                              logic_parameters={"RESET_DEAD_ZONE": 0})
    trace = model.simulate(params(), scenario, folder)
    on = np.flatnonzero(trace.inj_en == 1)
    if not case.check(on.size > 0, "injection never enabled"):
        return ""
    highest = int(trace.fine[on[0]:].max())
    case.check(highest <= fine, f"code rose to {highest} from {fine}")
    case.check(trace.fine[-1] < fine, "code did not fall on signs of 0")
    return f"code {fine} to {trace.fine[-1]}, never above {highest}"


def gap_in_calibration(case, folder):
    gap = tuple(range(400, 460))
    trace = model.simulate(params(), model.Scenario(n=10, cycles=2600, missing_edges=gap), folder)
    case.check(np.all(trace.state[380:400] == 2), "not in BAND when the reference stopped")
    restarts = restarts_after(trace, 400)
    case.check(len(restarts) == 1, f"{len(restarts)} restarts after the gap")
    check_lock(case, trace, after=460, origin_s=trace.time_s[460])
    clean = model.simulate(params(), model.Scenario(n=10, cycles=1400), Path(folder) / "clean")
    case.check(trace.band[-1] == clean.band[-1], f"band {trace.band[-1]} against {clean.band[-1]} without the gap")
    return f"band {trace.band[-1]}"


def write_n_locked(case, folder):
    # a frame takes 3.6 us (360 reference cycles) at 5 MHz
    write_at, restart_at = 1700, 2100
    scenario = model.Scenario(n=10, cycles=restart_at + 2000, writes=((write_at, CONTROL, control_word(9)),
                                                                      (restart_at, COMMAND, 1)))
    trace = model.simulate(params(), scenario, folder)
    restarts = restarts_after(trace, write_at)
    if not case.check(len(restarts) == 1, f"{len(restarts)} restarts after the writes"):
        return ""
    applied = restarts[0]
    case.check(np.all(trace.lock[1500:applied] == 1), "LOCK fell before the restart")
    case.check(np.all(trace.nsel[:applied] == 2), "N changed before the restart")
    case.check(trace.nsel[-1] == 1, "N did not change through the restart")
    changed = np.flatnonzero(np.diff(trace.nsel) != 0)
    case.check(changed.size == 1, f"nsel changed {changed.size} times")
    if changed.size:
        case.check(not np.any(trace.inj_en[changed[0]:changed[0] + 2]), "nsel changed with injection on")
    case.check(trace.select_changes_in_window == 0, "nsel changed with a window armed")
    first = check_lock(case, trace, after=applied + 20, origin_s=trace.time_s[applied])
    if first is None:
        return ""
    return (f"N 10 to 9 at the restart in cycle {applied}, "
            f"LOCK {(trace.time_s[first] - trace.time_s[applied]) * 1e6:.2f} us later")


def write_refused(case, folder):
    # each refused write, then CONTROL and STATUS read back and the error bit cleared
    refused = ((CONTROL, control_word(11)), (CONTROL, control_word(7)), (CONTROL, control_word(0)),
               (CONTROL, control_word(15)), (DEAD_ZONE, 2), (DEAD_ZONE, 3))
    frame = 400
    first = 1700
    writes, reads = [], []
    for index, (address, value) in enumerate(refused):
        at = first + 4 * frame * index
        writes += [(at, address, value), (at + 3 * frame, COMMAND, 2)]
        reads += [(at + frame, address), (at + 2 * frame, STATUS)]
    restart_at = first + 4 * frame * len(refused)
    writes.append((restart_at, COMMAND, 1))
    scenario = model.Scenario(n=10, cycles=restart_at + 2000, writes=tuple(writes), reads=tuple(reads))
    trace = model.simulate(params(), scenario, folder)
    if not case.check(len(trace.reads) == len(reads), f"{len(trace.reads)} of {len(reads)} reads returned"):
        return ""
    for index, (address, value) in enumerate(refused):
        (_, _, kept), (_, _, status) = trace.reads[2 * index:2 * index + 2]
        expected = 10 if address == CONTROL else 1
        case.check((kept & 0xF if address == CONTROL else kept) == expected,
                   f"register {address} reads {kept} after a write of {value}")
        case.check(status & 0x40, f"error bit not set by a write of {value} to register {address}")
    restarts = restarts_after(trace, first)
    if not case.check(len(restarts) == 1, f"{len(restarts)} restarts after the writes"):
        return ""
    applied = restarts[0]
    case.check(np.all(trace.nsel == 2), "N changed")
    case.check(np.all(trace.lock[1500:applied] == 1), "LOCK fell before the restart")
    check_lock(case, trace, after=applied + 20, origin_s=trace.time_s[applied])
    return f"{len(refused)} writes refused, restart at cycle {applied}"


def reference_late(case, folder):
    trace = model.simulate(params(), model.Scenario(n=10, cycles=2000, reference_from=300), folder)
    case.check(trace.unknown_at_reset == 0, f"{trace.unknown_at_reset} unknown outputs in reset")
    case.check(not np.any(trace.bias_en[:300]), "bias on before the reference arrived")
    case.check(not np.any(trace.inj_en[:300]), "injection on before the reference arrived")
    first = check_lock(case, trace, after=300, origin_s=trace.time_s[300])
    if first is None:
        return ""
    return f"LOCK {(trace.time_s[first] - trace.time_s[300]) * 1e6:.2f} us after the reference arrived"


def alternating_signs(case, folder):
    start = 400
    band, fine = model.balance_codes(params())
    scenario = model.Scenario(n=10, start="track", band=band, fine=fine, cycles=1200, sign_pattern="10",
                              sign_from=start)
    trace = model.simulate(params(), scenario, folder)
    held = trace.fine[start + 10:]
    case.check(int(held.max()) - int(held.min()) <= 1, f"code moved from {held.min()} to {held.max()}")
    return f"code {held.min()} to {held.max()}"


def injection_off(case, folder):
    trace = model.simulate(params(), model.Scenario(n=10, cycles=2400, injection=False), folder)
    case.check(np.any(trace.inj_en), "the sequencer never reached TRACK")
    case.check(not np.any(trace.lock), "LOCK rose with no window")
    case.check(not np.any(trace.window), "a window opened")
    return f"inj_en high for {int(np.sum(trace.inj_en))} cycles without a window"


def temperature_ramp(case, folder):
    # 165 K in 240 us: a drift of a third of the filter's slew, far faster than any die heats
    scenario = model.Scenario(n=10, cycles=26000, temperature=(-40.0, 125.0, 2000, 26000))
    trace = model.simulate(params(), scenario, folder)
    first = lock_index(trace)
    case.check(first is not None and first < 2000, "not locked before the ramp")
    if first is not None:
        dropped = np.flatnonzero(trace.lock[first:] == 0)
        if dropped.size:
            k = first + int(dropped[0])
            temp_c = model.ramp(scenario.temperature, k, 27.0)
            case.check(False, f"LOCK fell at {temp_c:.0f} C with fine at {trace.fine[k]}")
    return f"fine {trace.fine.min()} to {trace.fine.max()}"


def frequency_step(case, folder):
    # the -3 dB frequency of the code's answer to a 1 LSB peak reference modulation in lock
    try:
        response = model.tracking_response(params(), folder)
        bandwidth = model.corner_frequency_hz(*zip(*response)) / 1e6
    except ValueError as error:
        case.check(False, f"no bandwidth in lock: {error}")
        return ""
    case.check(bandwidth <= 1.0, f"tracking bandwidth {bandwidth:.2f} MHz in lock")
    points = ", ".join(f"{20 * np.log10(abs(gain)):.1f} dB at {rate / 1e6:g}" for rate, gain in response)
    return f"bandwidth {bandwidth:.2f} MHz in lock ({points} MHz)"


def small_step_held(case, folder):
    # a reference step of one fine LSB must not drop LOCK, and the code must follow it
    at = 700
    p = params()
    band, fine = model.balance_codes(p)
    scenario = model.Scenario(n=10, start="track", band=band, fine=fine, cycles=at + 700,
                              freq_step=abs(p.fine_gain), freq_step_cycle=at)
    trace = model.simulate(p, scenario, folder)
    case.check(np.all(trace.lock[at - 100:] == 1), "LOCK fell")
    before = trace.fine[at - 200:at].mean()
    after = trace.fine[-200:].mean()
    case.check(-1.5 <= after - before <= -0.5, f"code moved {after - before:+.2f} LSB on average")
    return f"LOCK held, code moved {after - before:+.2f} LSB on average"


def acquisition_from_preset(case, folder):
    # the loop bench's start: TRACK from a fine code 8 LSB fast of balance
    band, balance = model.balance_codes(params())
    trace = model.simulate(params(), model.Scenario(n=10, start="track", band=band, fine=balance - 8, cycles=600),
                           folder)
    on = np.flatnonzero(trace.inj_en == 1)
    if not case.check(on.size > 0, "injection never enabled"):
        return ""
    start = int(on[0])
    near = np.flatnonzero(np.abs(trace.fine[start:].astype(int) - balance) <= 1)
    if not case.check(near.size > 0, "code never came within 1 LSB of balance"):
        return ""
    updates = int(near[0]) // 2
    case.check(updates <= 12, f"{updates} updates to come within 1 LSB of balance")
    # the acquisition gear steps 1 LSB an update with the reset gains
    largest = int(np.max(np.abs(np.diff(trace.fine[start:].astype(int)))))
    case.check(largest <= 1, f"code stepped {largest} LSB in one update")
    first = check_lock(case, trace, after=start, limit_s=1e-6, origin_s=trace.time_s[start])
    if first is None:
        return ""
    return (f"within 1 LSB of balance after {updates} updates, "
            f"LOCK {(trace.time_s[first] - trace.time_s[start]) * 1e6:.2f} us after injection began")


def relock_after_frequency_step(step):
    # the loop bench's 0.5 % step: a run of equal signs drops LOCK and the acquisition gear
    # must bring it back well inside the bench's 2.2 us
    def run(case, folder):
        at = 700
        band, fine = model.balance_codes(params())
        scenario = model.Scenario(n=10, start="track", band=band, fine=fine, cycles=at + 700, freq_step=step,
                                  freq_step_cycle=at)
        trace = model.simulate(params(), scenario, folder)
        case.check(np.all(trace.lock[at - 100:at] == 1), "not locked before the step")
        low = np.flatnonzero(trace.lock[at:] == 0)
        fell = at + int(low[0]) if low.size else at
        first = check_lock(case, trace, after=fell, limit_s=1e-6, origin_s=trace.time_s[at])
        if first is None:
            return ""
        swing = check_limit_cycle(case, trace)
        if low.size:
            lock = (f"LOCK fell {fell - at} cycles after the step and rose "
                    f"{(trace.time_s[first] - trace.time_s[at]) * 1e6:.2f} us after it")
        else:
            lock = "LOCK held through the step"
        return f"fine {trace.fine[at]} to {trace.fine[-1]}, {lock}, limit cycle +-{swing:g} LSB"
    return run


CASES = [
    ("lock_n8", lock_at(8)),
    ("lock_n9", lock_at(9)),
    ("lock_n10", lock_at(10)),
    ("lock_n8_wide_band_step", lock_on_bands(WIDE_STEP_BANDS, 4)),
    ("lock_n8_bottom_band_step", lock_on_bands(BOTTOM_STEP_BANDS, 1)),
    ("cal_fail_too_fast", calibration_fails(3.0)),
    ("cal_fail_too_slow", calibration_fails(0.5)),
    ("reference_loss_and_return", reference_loss(300)),
    ("single_missing_edge", reference_loss(1)),
    ("gap_during_calibration", gap_in_calibration),
    ("gap_2_in_fine", gap_in_fine(2)),
    ("gap_4_in_fine", gap_in_fine(4)),
    ("gap_6_in_fine", gap_in_fine(6)),
    ("write_n_while_locked", write_n_locked),
    ("write_n_out_of_range", write_refused),
    ("reference_absent_at_reset", reference_late),
    ("alternating_signs", alternating_signs),
    ("waiting_sign_discarded", waiting_sign_discarded),
    ("injection_off", injection_off),
    ("temperature_ramp", temperature_ramp),
    ("frequency_step", frequency_step),
    ("small_step_held", small_step_held),
    ("acquisition_from_preset", acquisition_from_preset),
    ("relock_after_step_up", relock_after_frequency_step(0.005)),
    ("relock_after_step_down", relock_after_frequency_step(-0.005)),
]


def listed_cases(path=PENDING):
    """Cases that signoff/pending lists as known misses, under keys logic-NAME."""
    listed = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith(LISTED_PREFIX):
            if not reason.strip():
                raise ValueError(f"{key} in {path} gives no reason")
            listed[key[len(LISTED_PREFIX):]] = reason.strip()
    unknown = set(listed) - {name for name, _ in CASES}
    if unknown:
        raise ValueError(f"{path} lists cases that the bench does not have: {', '.join(sorted(unknown))}")
    return listed


def verdict(name, misses, listed):
    """Line to print and whether the case counts as a failure. A listed case that misses is printed
    but does not count; one that passes counts, because its listing must then go."""
    if name in listed:
        if misses:
            return f"MISS (listed) {name}: {'; '.join(misses)}", False
        return f"pass {name}, listed in signoff/pending as a miss", True
    if misses:
        return f"MISS {name}: {'; '.join(misses)}", True
    return None, False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--only", nargs="*", help="case names")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()

    listed = listed_cases()
    failures = 0
    listed_misses = 0
    cases = 0
    unknown = 0
    crashed = False
    for name, run in CASES:
        if args.only and name not in args.only:
            continue
        case = Case(name)
        cases += 1
        try:
            note = run(case, folder / name)
        except Exception:
            traceback.print_exc()
            crashed = True
            case.misses.append("simulation failed")
            note = ""
        for trace_file in (folder / name).rglob("trace.json"):
            unknown += model.read_trace(trace_file).unknown_outputs
        line, failed = verdict(name, case.misses, listed)
        failures += failed
        listed_misses += bool(case.misses) and not failed
        print(line or f"pass {name}: {note}", flush=True)

    print(f"failures = {failures}")
    print(f"listed_misses = {listed_misses}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
