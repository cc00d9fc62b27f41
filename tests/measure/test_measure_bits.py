import numpy as np
import pytest

from watlift.measure import MeasureError, bit_compare

US = 1e-6
VDD, VDD3, VH = 1.8, 5.4, 7.2
TIME = np.linspace(0, 10 * US, 10001)
SAMPLES = 0.25 * US + 0.5 * US * np.arange(20)
EDGE = 1e-9


def levels(intervals, low, high):
    """low, with linear 1 ns edges up to high inside each interval."""
    points_time, points_level = [0.0], [low]
    for start, stop in intervals:
        points_time += [start, start + EDGE, stop, stop + EDGE]
        points_level += [low, high, high, low]
    return np.interp(TIME, points_time + [TIME[-1]], points_level + [low])


CLOCK = levels([((k + 0.5) * US, (k + 1) * US) for k in range(10)], 0.0, VDD)
POWER_GOOD = levels([(1.2 * US, 6.2 * US), (7.2 * US, 10 * US)], 0.0, VDD)
DATA_HIGH = [(1.0 * US, 2.0 * US), (3.0 * US, 4.0 * US), (5.0 * US, 6.0 * US),
             (6.5 * US, 7.0 * US), (7.5 * US, 8.0 * US), (9.0 * US, 9.5 * US)]
RELEASED_HIGH = [DATA_HIGH[1], DATA_HIGH[2], DATA_HIGH[5]]
DATA = levels(DATA_HIGH, 0.0, VDD)


def gate_on(intervals):
    return VH - levels(intervals, 0.0, VH - VDD3)


def compare(gate):
    return bit_compare(TIME, SAMPLES, DATA, POWER_GOOD, CLOCK, gate, VDD, VDD3, VH)


def test_working_switch():
    result = compare(gate_on(RELEASED_HIGH))
    assert (result.errors, result.bits_on, result.bits_off) == (0, 5, 15)
    assert result.releases[0] == pytest.approx((2.5 * US + EDGE / 2, 6.2 * US + EDGE / 2))
    assert result.releases[1][0] == pytest.approx(8.5 * US + EDGE / 2)
    assert result.releases[1][1] is None


def test_never_released():
    result = compare(np.full_like(TIME, VH))
    assert (result.errors, result.bits_on, result.bits_off) == (5, 5, 15)


def test_gate_follows_input_without_sequencer():
    result = compare(gate_on(DATA_HIGH))
    assert (result.errors, result.bits_on) == (4, 5)
    assert result.sample_times[result.expected_on != result.measured_on] == pytest.approx(
        [1.25 * US, 1.75 * US, 6.75 * US, 7.75 * US]
    )


def test_samples_outside_run():
    with pytest.raises(MeasureError):
        bit_compare(TIME, [11 * US], DATA, POWER_GOOD, CLOCK, DATA, VDD, VDD3, VH)
