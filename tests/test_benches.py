import numpy as np
import pytest

from grove_edge import blocks, handover


def test_handover_phases_a_twelfth_apart():
    period = 1.013e-9
    schedule = handover.Schedule(period)
    assert len(schedule.arming) == handover.PHASES + 1
    rises = np.array([rise for rise, _ in schedule.reference])
    phases = []
    for arming in schedule.arming[1:]:
        last_injection = rises[rises < arming][-1]
        phases.append(((arming - last_injection) / period) % 1)
    assert phases == pytest.approx([index / 12 for index in range(12)], abs=1e-9)
    # INJ_EN rises before each arming edge and falls after the first ordinary edge
    for (start, stop), arming in zip(schedule.enable, schedule.arming):
        assert arming - start == pytest.approx(handover.ENABLE_LEAD)
        assert stop - arming == pytest.approx(15e-9 + handover.DISABLE)


def test_codes_period_from_neighbours(monkeypatch):
    measured = {(22, 64): 1.0076e9, (22, 73): 0.9995e9, (21, 64): 0.9895e9}
    monkeypatch.setattr(blocks, "find_codes", lambda setup, target, report: (22, 72, measured))
    band, fine, period = handover.codes(None, None, print)
    # between fine 64 (992.46 ps) and 73 (1000.50 ps), eight ninths of the way
    assert (band, fine) == (22, 72)
    assert period == pytest.approx(1 / 1.0076e9 + (1 / 0.9995e9 - 1 / 1.0076e9) * 8 / 9, rel=1e-9)


def test_codes_period_quadratic_through_the_fine_run(monkeypatch):
    def period(code):
        return 1e-9 * (0.95 + 0.0008 * code + 2e-6 * code ** 2)

    measured = {(22, code): 1 / period(code) for code in (64, 0, 127)}
    measured[21, 64] = 0.97e9
    monkeypatch.setattr(blocks, "find_codes", lambda setup, target, report: (22, 90, measured))
    assert handover.codes(None, None, print)[2] == pytest.approx(period(90), rel=1e-9)


def test_codes_need_two_fine_codes(monkeypatch):
    measured = {(22, 64): 1.0076e9, (21, 64): 0.9895e9}
    monkeypatch.setattr(blocks, "find_codes", lambda setup, target, report: (22, 70, measured))
    with pytest.raises(RuntimeError):
        handover.codes(None, None, print)


def test_handover_on_frequency_phases_a_sixth_apart():
    period = 0.9998e-9
    schedule = handover.Schedule(period, handover.ON_FREQUENCY_PHASES)
    assert len(schedule.arming) == 7
    rises = np.array([rise for rise, _ in schedule.reference])
    phases = [((arming - rises[rises < arming][-1]) / period) % 1 for arming in schedule.arming[1:]]
    assert phases == pytest.approx([index / 6 for index in range(6)], abs=1e-9)


def test_free_run_spans_after_each_code_settles():
    steps, spans, stop = handover.free_schedule(47, 63)
    change = handover.FREE_SETTLE + handover.FREE_SPAN
    assert steps == [(0.0, 47), (change, 63)]
    assert spans[0] == (handover.FREE_SETTLE, change)
    assert spans[1][0] - change == pytest.approx(handover.FREE_CODE_SETTLE)
    assert stop > spans[1][1]


def test_span_frequency_of_known_edges():
    rises = np.arange(0, 100e-9, 0.998e-9)
    assert handover.span_frequency(rises, 50e-9, 80e-9) == pytest.approx(1 / 0.998e-9, rel=1e-9)
    assert handover.span_frequency(rises[::2], 50e-9, 80e-9) == pytest.approx(0.5 / 0.998e-9, rel=1e-9)
    with pytest.raises(RuntimeError):
        handover.span_frequency(rises, 50e-9, 51e-9)


def test_on_frequency_code_from_two_free_runs():
    def frequency(code):
        return 1 / (0.98e-9 + 0.35e-12 * code)

    # 1.0 ns at code 57.14
    assert handover.on_frequency_code((47, 63), (frequency(47), frequency(63)))[0] == 57
    assert handover.on_frequency_code((63, 47), (frequency(63), frequency(47)))[0] == 57
    code, hz = handover.on_frequency_code((47, 63), (frequency(47), frequency(63)))
    assert hz == pytest.approx(frequency(57), rel=1e-9)
    # a ring that runs faster at the higher code, and one that needs a code beyond the range
    with pytest.raises(RuntimeError):
        handover.on_frequency_code((47, 63), (frequency(63), frequency(47)))
    with pytest.raises(RuntimeError):
        handover.on_frequency_code((47, 63), (frequency(47) * 1.05, frequency(63) * 1.05))
