import numpy as np
import pytest

from grove_edge import bands

GHZ = 1e9


def test_overlap_with_a_gap_and_an_overlap():
    # band 0 spans 0.90..1.00, band 1 0.95..1.05 (half overlaps), band 2 1.10..1.20 (gap of 0.05)
    f_hi = np.array([1.00, 1.05, 1.20]) * GHZ
    f_lo = np.array([0.90, 0.95, 1.10]) * GHZ
    assert bands.overlaps(f_hi, f_lo) == pytest.approx([0.5, -0.5])
    assert bands.least_overlap(f_hi, f_lo) == pytest.approx((-50.0, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_picks_the_worst_pair_in_either_order(order):
    # overlaps of 40 % and 20 %, in both orders along the band code
    pairs = [(1.00, 0.90, 0.96), (1.00, 0.90, 0.98)][::order]
    f_hi, f_lo = [], []
    base = 1.0
    for top, bottom, next_bottom in pairs:
        f_hi.append(base * top)
        f_lo.append(base * bottom)
        base *= next_bottom / bottom
    f_hi.append(base * 1.00)
    f_lo.append(base * 0.90)
    f_hi, f_lo = np.array(f_hi) * GHZ, np.array(f_lo) * GHZ
    values = bands.overlaps(f_hi, f_lo)
    assert sorted(values) == pytest.approx([0.2, 0.4])
    least, band = bands.least_overlap(f_hi, f_lo)
    assert least == pytest.approx(20.0)
    assert band == (0 if order == -1 else 1)


@pytest.mark.parametrize("f_hi, f_lo", [
    ([1.0], [0.9]),                      # a single band has no neighbour
    ([1.0, 1.1], [0.9]),                 # lists of unequal length
    ([1.0, float("nan")], [0.9, 1.0]),   # a failed measure
    ([1.0, 1.1], [0.9, -1.0]),           # a negative frequency
    ([0.9, 1.1], [1.0, 1.0]),            # fine ends swapped
])
def test_garbled_band_ends_fail(f_hi, f_lo):
    with pytest.raises(ValueError):
        bands.overlaps(np.array(f_hi) * GHZ, np.array(f_lo) * GHZ)


def periods_of(codes, t0=900e-12, lsb=0.8e-12, extra=None):
    """Periods of a linear fine array, with an extra step in ps at one code."""
    extra = extra or {}
    return [t0 + lsb * code + sum(value for where, value in extra.items() if code >= where) for code in codes]


def test_fine_lsb_span_and_dnl_of_a_linear_array():
    t0, t127, t63, t64 = periods_of([0, 127, 63, 64])
    steps = bands.fine_steps(t0, t127, t63, t64)
    assert steps.lsb_pct == pytest.approx(100 * 0.8 / 951.2, rel=1e-6)
    assert steps.span_pct == pytest.approx(100 * (1 / 900 - 1 / 1001.6) * 951.2, rel=1e-6)
    assert steps.dnl_lsb == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("extra, dnl", [(0.4e-12, 0.5), (-0.4e-12, -0.5)])
def test_fine_dnl_sign_at_the_major_carry(extra, dnl):
    t0, t127, t63, t64 = periods_of([0, 127, 63, 64], extra={64: extra})
    steps = bands.fine_steps(t0, t127, t63, t64)
    lsb = (t127 - t0) / 127
    assert steps.dnl_lsb == pytest.approx((0.8e-12 + extra) / lsb - 1, rel=1e-9)
    assert steps.dnl_lsb == pytest.approx(dnl, abs=0.02)


def test_fine_lsb_doubles_with_the_step():
    single = bands.fine_steps(*periods_of([0, 127, 63, 64], lsb=0.8e-12))
    double = bands.fine_steps(*periods_of([0, 127, 63, 64], lsb=1.6e-12))
    assert double.lsb_pct / single.lsb_pct == pytest.approx(2 * 951.2 / 1002.4, rel=1e-6)


@pytest.mark.parametrize("periods", [
    (1000e-12, 900e-12, 950e-12, 951e-12),           # code 127 faster than code 0
    (900e-12, float("nan"), 950e-12, 951e-12),       # a failed measure
    (900e-12, 1000e-12, 0.0, 951e-12),               # a zero period
])
def test_garbled_fine_periods_fail(periods):
    with pytest.raises(ValueError):
        bands.fine_steps(*periods)


def fine_run(held, t0=900e-12, lsb=0.8e-12, shift=0.5e-12, drift=0.0, period=1.12e-9):
    """Periods of a fine run in fine_order on a linear array, the reference held high adding shift,
    and each reading drift (s a s) times the end of its window long."""
    segments = bands.schedule(bands.fine_order(held), period, running=True)
    found = []
    for code, segment in zip(bands.fine_order(held), segments):
        fine, reference = code if isinstance(code, tuple) else (code, "low")
        found.append(t0 + lsb * fine + shift * (reference == "high") + drift * segment.stop)
    return found


def test_fine_run_gives_each_code_and_reference_level():
    t0, t127, t63, t64, low, high = bands.fine_periods(fine_run(71))
    assert (t0, t127, t63, t64) == pytest.approx(periods_of([0, 127, 63, 64]), rel=1e-12)
    assert low == pytest.approx(900e-12 + 71 * 0.8e-12, rel=1e-12)
    assert high - low == pytest.approx(0.5e-12, rel=1e-9)


@pytest.mark.parametrize("drift", [0.08e-3, -0.08e-3])
def test_fine_run_cancels_a_linear_drift_at_the_major_carry(drift):
    # 0.08 ps a ns moves a reading by about 0.7 LSB between neighbouring windows
    t0, t127, t63, t64, low, high = bands.fine_periods(fine_run(71, drift=drift))
    assert bands.fine_steps(t0, t127, t63, t64).dnl_lsb == pytest.approx(0.0, abs=0.01)
    # read in the order 64, 63 the same drift shows as a DNL of over half an LSB
    found = fine_run(71, drift=drift)
    assert abs(bands.fine_steps(t0, t127, found[3], found[2]).dnl_lsb) > 0.5


def test_fine_run_holds_the_reference_level_until_it_settles():
    codes = bands.fine_order(71)
    segments = bands.schedule(codes, 1.12e-9, running=True)
    assert [segment.reference for segment in segments] == ["low"] * (len(codes) - 1) + ["high"]
    lengths = [segment.stop - segment.start for segment in segments]
    window = (bands.WINDOW_PERIODS + 0.5) * 1.12e-9
    assert lengths[-1] == pytest.approx(bands.REFERENCE_SETTLE + window)
    assert lengths[1:-1] == pytest.approx([bands.SETTLE_PERIODS * 1.12e-9 + window] * (len(codes) - 2))
    # and back low after a high segment
    back = bands.schedule([(71, "low"), (71, "high"), (71, "low"), (71, "low")], 1.12e-9, running=True)
    assert [segment.stop - segment.start for segment in back[1:]] == pytest.approx(
        [bands.REFERENCE_SETTLE + window, bands.REFERENCE_SETTLE + window, bands.SETTLE_PERIODS * 1.12e-9 + window])


@pytest.mark.parametrize("count", [0, 6, 9])
def test_fine_run_of_the_wrong_length_fails(count):
    with pytest.raises(ValueError):
        bands.fine_periods(fine_run(71)[:count] if count < 8 else fine_run(71) + [1e-9])


def test_running_fine_run_settles_first_and_keeps_the_enable_high(tmp_path):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    codes = bands.fine_order(71)
    running = bands.schedule(codes, 1.12e-9, running=True)
    kicked = bands.schedule(codes, 1.12e-9)
    assert running[0].stop - running[0].start == pytest.approx(bands.FINE_SETTLE + 4.5 * 1.12e-9)
    assert kicked[0].stop - kicked[0].start == pytest.approx(bands.KICK + bands.FIRST_SETTLE + 4.5 * 1.12e-9)
    assert [segment.stop - segment.start for segment in running[1:]] == pytest.approx(
        [segment.stop - segment.start for segment in kicked[1:]])
    # band ends and held-code drift keep the reference low and the short settling
    assert all(segment.reference == "low" for segment in bands.schedule([0, 127], 1.12e-9))
    deck = bands.ring_deck(setup, "fine18", 18, codes, 1e9, 1.12, running=True)
    assert "ven_in en_in 0 1.8\n" in deck and ".ic v(p1)=0.9 v(p2)=0.9 v(p3)=0.9" in deck
    assert f"tran 5p {running[-1].stop:g} " in deck
    assert "ven_in en_in 0 pwl(" in bands.ring_deck(setup, "band18", 18, [0, 127], 1e9, 1.12)


def test_segment_periods_of_a_known_clock():
    period = 1e-9
    t = np.arange(0, 40e-9, 2e-12)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * t / period)
    segments = [bands.Segment(0, "low", 0.0, 20e-9), bands.Segment(127, "low", 20e-9, 40e-9)]
    fast = 0.9 + 0.9 * np.sin(2 * np.pi * t / (period / 2))
    wave = np.where(t < 20e-9, fast, clock)
    found = bands.segment_periods(t, wave, 0.9, segments, 6e-9)
    assert found == pytest.approx([0.5e-9, 1e-9], rel=1e-4)


def test_segment_periods_fail_on_a_stopped_ring():
    t = np.arange(0, 20e-9, 2e-12)
    wave = np.where(t < 10e-9, 0.9 + 0.9 * np.sin(2 * np.pi * t / 1e-9), 1.8)
    with pytest.raises(RuntimeError):
        bands.segment_periods(t, wave, 0.9, [bands.Segment(0, "low", 0.0, 20e-9)], 6e-9)


def test_code_for_picks_the_band_nearest_mid_code():
    f_hi = np.array([0.95, 1.02, 1.08]) * GHZ
    f_lo = np.array([0.85, 0.91, 0.97]) * GHZ
    band, fine = bands.code_for(f_hi, f_lo, 1.0 * GHZ)
    # band 1 holds 1.0 GHz near code 28, band 2 near code 92; band 2 is nearer the middle
    assert band == 2
    expected = 127 * (1 / 1.0 - 1 / 1.08) / (1 / 0.97 - 1 / 1.08)
    assert fine == round(expected)
    with pytest.raises(RuntimeError):
        bands.code_for(f_hi, f_lo, 1.2 * GHZ)


def test_drift_is_peak_to_peak_of_the_nominal():
    assert bands.drift_pct([1.02e9, 0.99e9, 1.0e9], 1.0e9) == pytest.approx(3.0)
    assert bands.drift_pct([0.99e9, 1.02e9], 1.0e9) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        bands.drift_pct([1.0e9], 1.0e9)
    with pytest.raises(ValueError):
        bands.drift_pct([1.0e9, float("nan")], 1.0e9)


def test_interpolation_passes_through_its_knots_and_follows_a_power_law():
    currents = np.linspace(50e-6, 150e-6, 64)
    truth = 1e9 * (currents / 50e-6) ** 0.6
    known = {code: truth[code] for code in (0, 21, 42, 63)}
    table = bands.interpolate_bands(currents, known)
    assert table[[0, 21, 42, 63]] == pytest.approx(truth[[0, 21, 42, 63]], rel=1e-12)
    assert table == pytest.approx(truth, rel=2e-3)
    with pytest.raises(ValueError):
        bands.interpolate_bands(currents, {0: 1e9})


def test_interpolation_beyond_its_knots_follows_the_end_segments():
    currents = np.linspace(50e-6, 150e-6, 64)
    truth = 1e9 * (currents / 50e-6) ** 0.6
    # a flattening curve, whose cubic end turns down past the last knot
    known = {5: truth[5], 12: truth[12], 15: truth[15] * 1.02, 31: truth[31]}
    table = bands.interpolate_bands(currents, known)
    assert np.all(np.diff(table) > 0)
    slope = np.log(known[31] / known[15]) / np.log(currents[31] / currents[15])
    assert table[63] == pytest.approx(known[31] * (currents[63] / currents[31]) ** slope, rel=1e-9)
    slope = np.log(known[12] / known[5]) / np.log(currents[12] / currents[5])
    assert table[0] == pytest.approx(known[5] * (currents[0] / currents[5]) ** slope, rel=1e-9)


def test_tables_from_a_bench_log_and_a_log_without_currents():
    currents = " ".join(f"{50 + code:.2f}" for code in range(64))
    log = (f"# DAC supply current, uA: {currents}\n"
           "# band 63: 1.6000 GHz at fine 0, 1.4200 GHz at fine 127\n"
           "# band 0: 0.7000 GHz at fine 0, 0.6200 GHz at fine 127\n"
           "# band 10: periods 1000.00, 1120.00, 1059.00, 1060.00 ps at fine 0, 127, 63, 64\n")
    f_hi, f_lo, hi, lo = bands.tables_from_log(log)
    assert f_hi[63] == pytest.approx(1.6e9)
    assert f_lo[0] == pytest.approx(0.62e9)
    assert hi[10] == pytest.approx(1e9)
    assert lo[10] == pytest.approx(1e12 / 1120)
    with pytest.raises(ValueError):
        bands.tables_from_log(log.replace("# DAC supply current", "# DAC current"))


class RangeErrorBench(bands.Bench):
    """Bench whose first `failures` ngspice runs fail with message, as on an xhigh_po overflow."""

    def __init__(self, setup, message, failures=1, period=1e-9):
        super().__init__(setup, report=lambda line: None)
        self.message = message
        self.failures = failures
        self.period = period
        self.decks = []

    def ngspice(self, name, text):
        self.decks.append(text)
        if len(self.decks) <= self.failures:
            raise RuntimeError(self.message)
        segments = bands.schedule([56], 1.5 * self.period)
        t = np.arange(0, segments[-1].stop, self.period / 100)
        wave = 0.9 + 0.9 * np.sin(2 * np.pi * t / self.period)
        np.savetxt(self.setup.folder / f"{name}.txt", np.column_stack([t, wave]), header="time v(p1)",
                   comments="")
        return ""


RANGE = f"ngspice failed: ['Error: 4.3e+227, 2 {bands.RANGE_ERROR}']"


def option_line(deck):
    return next(line for line in deck.splitlines() if line.startswith(".option"))


def test_range_error_runs_again_from_each_start_in_turn(tmp_path):
    from grove_edge import blocks

    bench = RangeErrorBench(blocks.setup(tmp_path), RANGE, failures=2)
    period, = bench.periods("held", 9, [56], 1e9, 1.5, 125, 1.89)
    assert period == pytest.approx(1e-9, rel=1e-3)
    assert [option_line(deck) for deck in bench.decks] == [
        ".option method=trap klu noopiter", ".option method=trap klu", ".option method=trap klu noopiter gminsteps=0"]


def test_range_error_from_every_start_fails(tmp_path):
    from grove_edge import blocks

    bench = RangeErrorBench(blocks.setup(tmp_path), RANGE, failures=3)
    with pytest.raises(RuntimeError, match="out of range"):
        bench.periods("held", 9, [56], 1e9, 1.5, 125, 1.89)
    assert len(bench.decks) == 3


def test_other_run_errors_are_not_retried(tmp_path):
    from grove_edge import blocks

    bench = RangeErrorBench(blocks.setup(tmp_path), "ngspice failed: ['Timestep too small']")
    with pytest.raises(RuntimeError, match="Timestep"):
        bench.periods("held", 9, [56], 1e9, 1.5, 125, 1.89)
    assert len(bench.decks) == 1


class LawBench:
    """Bands that follow the DAC current to the 0.6 power, fine code 127 slowing the ring by 10 %."""

    def __init__(self, currents, scale):
        self.values = np.asarray(currents, dtype=float)
        self.scale = scale
        self.report = lambda line: None
        self.runs = 0

    def currents(self):
        return self.values

    def seed_guesses(self, currents):
        return 1.25 * np.array([self.frequency(band, 64) for band in range(64)])

    def frequency(self, band, code):
        return self.scale * self.values[band] ** 0.6 * (1 - 0.1 * code / 127)

    def band_ends(self, band, frequency, spread=None):
        return self.frequency(band, 0), self.frequency(band, 127)

    def periods(self, name, band, codes, frequency, spread=None, temp=None, vdd=None, running=False):
        return [1 / self.frequency(band, code[0] if isinstance(code, tuple) else code) for code in codes]

    def drift_periods(self, name, band, fine, frequency, spread, points):
        return [1 / self.frequency(band, fine) for _ in points]


def test_measure_gives_every_figure_where_a_band_holds_1_ghz():
    currents = 8.0 + np.arange(64)
    figures, _ = bands.measure(LawBench(currents, 1e9 / 30 ** 0.6 / 0.95))
    assert figures["overlap_pct"] > 10
    assert 0 < figures["band_code"] < 63 and "held_drift_pct" in figures


class FineRunBench(LawBench):
    """LawBench whose reference held high slows the ring by 0.1 %, with every run recorded."""

    def __init__(self, *args):
        super().__init__(*args)
        self.calls = []

    def periods(self, name, band, codes, frequency, spread=None, temp=None, vdd=None, running=False):
        self.calls.append((name, list(codes), running))
        found = super().periods(name, band, codes, frequency, spread, temp, vdd, running)
        return [value * (1.001 if isinstance(code, tuple) and code[1] == "high" else 1)
                for code, value in zip(codes, found)]


def test_measure_times_the_fine_steps_and_reference_on_a_running_ring():
    bench = FineRunBench(8.0 + np.arange(64), 1e9 / 30 ** 0.6 / 0.95)
    figures, _ = bands.measure(bench)
    (name, codes, running), = bench.calls
    held = figures["held_fine_code"]
    assert running and name == f"fine{figures['band_code']}" and codes == bands.fine_order(held)
    assert figures["reference_shift_pct"] == pytest.approx(100 * 0.001 / 1.0005, rel=1e-6)
    assert figures["period_ref_high_ps"] > figures["period_ref_low_ps"]
    assert figures["fine_dnl_lsb"] == pytest.approx(0.0, abs=0.05)
    assert figures["period_ref_low_ps"] == pytest.approx(1e12 / bench.frequency(figures["band_code"], held))


def test_measure_shows_a_gap_at_1_ghz_in_the_overlap():
    # the top bit at double weight, with 1.0 GHz between bands 31 and 32
    currents = 8.0 + np.arange(64) + 32.0 * (np.arange(64) >= 32)
    figures, _ = bands.measure(LawBench(currents, 1e9 / 10.3))
    assert figures["overlap_pct"] < 0 and figures["overlap_band"] == 31
    assert "held_drift_pct" not in figures and "band_code" not in figures
    assert figures["fmin_ghz"] == pytest.approx(1e9 / 10.3 * 8 ** 0.6 * 0.9 / 1e9)


class CountingBench(LawBench):
    def periods(self, *args, **kwargs):
        self.runs += 1
        return super().periods(*args, **kwargs)

    def drift_periods(self, *args, **kwargs):
        self.runs += 1
        return super().drift_periods(*args, **kwargs)


def test_measure_stops_at_a_gap_between_measured_bands():
    # the top bit at double weight, with 1.0 GHz inside band 20, far from the gap at 31 and 32
    currents = 8.0 + np.arange(64) + 32.0 * (np.arange(64) >= 32)
    bench = CountingBench(currents, 1e9 / 28 ** 0.6 / 0.95)
    figures, _ = bands.measure(bench)
    assert figures["overlap_pct"] < 0 and figures["overlap_band"] == 31
    assert bench.runs == 0 and "held_drift_pct" not in figures
    # the same law without the fault goes on to every figure
    bench = CountingBench(8.0 + np.arange(64), 1e9 / 28 ** 0.6 / 0.95)
    figures, _ = bands.measure(bench)
    assert figures["overlap_pct"] > 10 and bench.runs == 2 and "held_drift_pct" in figures


DRIFT_POINTS = [(temp, vdd) for vdd in bands.DRIFT_SUPPLIES for temp in bands.DRIFT_TEMPS]


def test_drift_deck_writes_every_level_as_the_supply_parameter(tmp_path):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    deck = bands.drift_deck(setup, "held", 41, 63, 1e9, bands.DRIFT_SPREAD, DRIFT_POINTS)
    assert ".temp -40\n.param vdd=1.71\n" in deck
    assert ".ic v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}" in deck
    assert "vdda vdda 0 {vdd}" in deck and "vb5_in b5_in 0 {vdd}" in deck and "vb4_in b4_in 0 0" in deck
    assert "1.71 " not in deck.split(".param vdd=1.71")[1].split(".control")[0]
    control = deck.split(".control")[1].splitlines()
    runs = [line for line in control if line.startswith(("tran", "wrdata", "option", "alterparam", "reset"))]
    tran = runs[0]
    assert runs == [tran, "wrdata held_0.txt v(p1)", "option temp=125", tran, "wrdata held_1.txt v(p1)",
                    "alterparam vdd=1.89", "reset", "option temp=-40", tran, "wrdata held_2.txt v(p1)",
                    "option temp=125", tran, "wrdata held_3.txt v(p1)"]
    # the same schedule and step as a run of each point alone
    alone = bands.ring_deck(setup, "held", 41, [63], 1e9, bands.DRIFT_SPREAD, 125, 1.89)
    assert tran in alone
    # node shunts as in a run alone, none on the bias or DAC
    shunts = [line for line in deck.splitlines() if line.startswith("rshunt")]
    assert shunts == [line for line in alone.splitlines() if line.startswith("rshunt")]
    assert "rshunt=" not in deck and not any(" vsn " in line or "xbias." in line for line in shunts)


class DriftBench(bands.Bench):
    """Bench whose one drift run gives each point's ring at frequencies[i]; periods() is recorded."""

    def __init__(self, setup, frequencies):
        super().__init__(setup, report=lambda line: None)
        self.frequencies = frequencies
        self.alone = []

    def ngspice(self, name, text):
        assert text.count("tran 5p") == len(self.frequencies)
        segments = bands.schedule([63], bands.DRIFT_SPREAD / 1e9)
        for index, ((temp, vdd), hz) in enumerate(zip(DRIFT_POINTS, self.frequencies)):
            t = np.arange(0, segments[-1].stop, 1 / hz / 200)
            wave = vdd / 2 + vdd / 2 * np.sin(2 * np.pi * hz * t)
            np.savetxt(self.setup.folder / f"{name}_{index}.txt", np.column_stack([t, wave]), header="time v(p1)",
                       comments="")
        return ""

    def periods(self, name, band, codes, frequency, spread=None, temp=None, vdd=None):
        self.alone.append((temp, vdd))
        return [1 / 1.25e9]


def test_drift_periods_of_each_point_in_their_order(tmp_path):
    from grove_edge import blocks

    frequencies = [1.02e9, 0.97e9, 1.21e9, 1.11e9]
    bench = DriftBench(blocks.setup(tmp_path), frequencies)
    found = bench.drift_periods("held", 41, 63, 1e9, bands.DRIFT_SPREAD, DRIFT_POINTS)
    assert [1 / period for period in found] == pytest.approx(frequencies, rel=1e-4)
    assert bench.alone == []


def test_drift_point_outside_the_spread_runs_alone(tmp_path):
    from grove_edge import blocks

    bench = DriftBench(blocks.setup(tmp_path), [1.02e9, 0.97e9, 1.6e9, 1.11e9])
    found = bench.drift_periods("held", 41, 63, 1e9, bands.DRIFT_SPREAD, DRIFT_POINTS)
    assert bench.alone == [DRIFT_POINTS[2]]
    assert 1 / found[2] == pytest.approx(1.25e9)
    assert 1 / found[3] == pytest.approx(1.11e9, rel=1e-4)


def test_top_band_starts_from_the_seed_law():
    calls = []
    bench = LawBench(8.0 + np.arange(64), 1e9 / 30 ** 0.6 / 0.95)
    band_ends = bench.band_ends
    bench.band_ends = lambda band, frequency, spread=None: (calls.append((band, frequency)), band_ends(band, frequency))[1]
    bands.measure(bench)
    assert calls[0] == (63, pytest.approx(1.25 * bench.frequency(63, 64)))


def test_seed_guesses_at_the_header_temperature(tmp_path):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    currents = blocks.SEED_AMPS_PER_KELVIN * (27 + 273.15) * np.ones(64)
    (tmp_path / "hot.spice").write_text(".temp 125\n")
    assert bands.Bench(setup._replace(header=tmp_path / "hot.spice")).seed_guesses(currents)[63] < 1e9
    (tmp_path / "typical.spice").write_text(".temp 27\n")
    assert bands.Bench(setup._replace(header=tmp_path / "typical.spice")).seed_guesses(currents)[63] == pytest.approx(1e9)


class RecordingPipe:
    """Stands in for spice.Pipe: records each command and how it was left."""

    def __init__(self, deck, folder, timeout=None, fail=None):
        self.deck = deck
        self.commands = []
        self.ended = None
        self.fail = fail

    def command(self, text):
        self.commands.append(text)
        if self.fail and self.fail in text:
            raise RuntimeError(f"ngspice failed: ['{self.fail}']")
        return ""

    def __exit__(self, kind, value, trace):
        self.ended = "quit" if kind is None else "stopped"


@pytest.fixture
def pipes(monkeypatch):
    started = []

    def pipe(deck, folder, timeout=None):
        started.append(RecordingPipe(deck, folder, timeout, fail="tran 5p 9e-08"))
        return started[-1]

    monkeypatch.setattr(bands.spice, "Pipe", pipe)
    return started


def test_deck_parts_of_a_ring_deck_and_of_the_drift_deck(tmp_path):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    circuit, sources, runs = bands.deck_parts(bands.ring_deck(setup, "band9", 9, [0, 127], 1e9))
    assert [line.split()[0] for line in runs] == ["tran", "wrdata"]
    assert sorted(sources) == sorted([f"vb{bit}_in" for bit in range(6)] + [f"vf{bit}_in" for bit in range(7)]
                                     + ["vref_in", "ven_in"])
    assert sources["vb0_in"] == "1.8" and sources["vb1_in"] == "0" and sources["ven_in"].startswith("pwl(")
    assert "save v(p1)" in circuit and "vnsel1_in nsel1_in 0 1.8" in circuit
    assert bands.deck_parts(bands.drift_deck(setup, "held", 9, 63, 1e9, bands.DRIFT_SPREAD, DRIFT_POINTS)) is None
    assert bands.deck_parts(blocks.dac_deck(setup)) is None


def test_shared_process_alters_only_the_changed_sources(tmp_path, pipes):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    first = bands.ring_deck(setup, "band63", 63, [0, 127], 1.4e9)
    shared = bands.SharedProcess(tmp_path, "band63", first)
    assert "tran 5p" not in (tmp_path / "band63_shared.sp").read_text()
    shared.run(bands.deck_parts(first))
    assert pipes[0].commands[0].splitlines() == bands.deck_parts(first)[2]

    # band 0 with the same codes: the band bits and the fine steps' times
    second = bands.deck_parts(bands.ring_deck(setup, "band0", 0, [0, 127], 0.5e9))
    assert shared.holds(second)
    shared.run(second)
    lines = pipes[0].commands[1].splitlines()
    assert lines[0] == "destroy all" and lines[-2:] == second[2]
    assert [line for line in lines if line.startswith("alter vb")] == [f"alter vb{bit}_in dc=0" for bit in range(5, -1, -1)]
    assert f"alter @vf6_in[pwl] = [ {second[1]['vf6_in'][4:-1]} ]" in lines
    assert not any("vref_in" in line or "ven_in" in line for line in lines)

    # a running ring: the enable's PWL is flattened, and a kicked run gives it back
    running = bands.deck_parts(bands.ring_deck(setup, "fine0", 0, [0, 127], 0.5e9, running=True))
    shared.run(running)
    assert "alter @ven_in[pwl] = [ 0 1.8 ]" in pipes[0].commands[2].splitlines()
    shared.run(second)
    assert f"alter @ven_in[pwl] = [ {second[1]['ven_in'][4:-1]} ]" in pipes[0].commands[3].splitlines()


def test_shared_process_holds_no_deck_of_another_circuit(tmp_path, pipes):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    shared = bands.SharedProcess(tmp_path, "band63", bands.ring_deck(setup, "band63", 63, [0, 127], 1.4e9))
    assert not shared.holds(bands.deck_parts(bands.ring_deck(setup, "band0", 0, [0, 127], 0.5e9, temp=125)))
    assert not shared.holds(bands.deck_parts(bands.ring_deck(setup, "band0", 0, [0, 127], 0.5e9, start="newton")))
    assert not shared.holds(bands.deck_parts(bands.ring_deck(setup, "band0", 0, [0, 127], 0.5e9, vdd=1.89)))


def test_bench_starts_a_shared_process_again_after_a_failed_run(tmp_path, pipes, monkeypatch):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    batch = []
    monkeypatch.setattr(bands.spice, "run", lambda deck, *args, **kwargs: batch.append(deck.name) or "")
    with bands.Bench(setup, report=lambda line: None) as bench:
        bench.ngspice("band63", bands.ring_deck(setup, "band63", 63, [0, 127], 1.4e9))
        bench.ngspice("band0", bands.ring_deck(setup, "band0", 0, [0, 127], 0.5e9))
        assert len(pipes) == 1
        # another circuit ends the shared process and starts its own
        bench.ngspice("hot", bands.ring_deck(setup, "hot", 0, [0, 127], 0.5e9, temp=125))
        assert len(pipes) == 2 and pipes[0].ended == "quit"
        # a run that fails leaves no shared process behind
        failing = bands.ring_deck(setup, "hot", 0, [0, 127], 0.5e9, temp=125)
        failing = failing.replace(bands.deck_parts(failing)[2][0], "tran 5p 9e-08 0 1e-11")
        with pytest.raises(RuntimeError, match="9e-08"):
            bench.ngspice("hot", failing)
        assert bench.shared is None
        bench.ngspice("band0", bands.ring_deck(setup, "band0", 0, [0, 127], 0.5e9))
        assert len(pipes) == 3 and bench.runs == 5
        # a deck of several runs goes to batch ngspice, after the shared process has quit
        bench.ngspice("held", bands.drift_deck(setup, "held", 0, 63, 0.5e9, bands.DRIFT_SPREAD, DRIFT_POINTS))
        assert pipes[2].ended == "quit" and bench.shared is None
        assert batch == ["held.sp"]


def test_bench_stops_its_shared_process_on_an_error(tmp_path, pipes):
    from grove_edge import blocks

    setup = blocks.setup(tmp_path)
    with pytest.raises(KeyError):
        with bands.Bench(setup, report=lambda line: None) as bench:
            bench.ngspice("band63", bands.ring_deck(setup, "band63", 63, [0, 127], 1.4e9))
            raise KeyError("band")
    assert pipes[0].ended == "stopped"
