from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .waves import crossings

RELEASE_EDGES = 2


@dataclass(frozen=True)
class BitCompare:
    errors: int
    bits_on: int                # expected switch on, gate at VDD3
    bits_off: int               # expected switch off, gate at VH
    sample_times: np.ndarray
    expected_on: np.ndarray
    measured_on: np.ndarray
    releases: list              # (release, clear) times, clear is None while still released


def release_intervals(time, power_good, clock, logic_level):
    """When the input is released: from the second rising clock edge that finds power-good
    high, until power-good falls."""
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clock, logic_level, "rise")
    falls = crossings(time, power_good, logic_level, "fall")
    power_good_at_edges = np.interp(edges, time, np.asarray(power_good, dtype=float))

    # Clears go first at equal times, as the flops' clear overrides the clock.
    events = [(float(instant), 0, False) for instant in falls]
    for instant, level in zip(edges, power_good_at_edges):
        events.append((float(instant), 1, bool(level >= logic_level)))
    events.sort()

    intervals = []
    count = 0
    for instant, kind, high in events:
        if kind == 0:
            if intervals and intervals[-1][1] is None:
                intervals[-1] = (intervals[-1][0], instant)
            count = 0
        elif high:
            count += 1
            if count == RELEASE_EDGES:
                intervals.append((instant, None))
    return intervals


def bit_compare(time, sample_times, data, power_good, clock, gate, vdd, vdd3, vh):
    """Compare the switch state seen on gate at each sample time with the state expected
    from data, power-good and clock alone. Logic levels are judged at vdd/2, gate at
    (vdd3 + vh)/2."""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(sample_times, dtype=float)
    if samples.ndim != 1 or not len(samples):
        raise MeasureError("no sample times")
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasureError("sample times lie outside the run")
    if not vdd3 < vh:
        raise MeasureError(f"vdd3 {vdd3} is not below vh {vh}")

    logic_level = vdd / 2
    intervals = release_intervals(time, power_good, clock, logic_level)
    released = np.zeros(len(samples), dtype=bool)
    for start, stop in intervals:
        released |= (samples >= start) & (samples < (np.inf if stop is None else stop))

    data_high = np.interp(samples, time, np.asarray(data, dtype=float)) >= logic_level
    expected = released & data_high
    measured = np.interp(samples, time, np.asarray(gate, dtype=float)) < (vdd3 + vh) / 2
    return BitCompare(
        errors=int(np.count_nonzero(expected != measured)),
        bits_on=int(np.count_nonzero(expected)),
        bits_off=int(np.count_nonzero(~expected)),
        sample_times=samples,
        expected_on=expected,
        measured_on=measured,
        releases=intervals,
    )
