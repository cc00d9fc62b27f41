import numpy as np
import pytest

from watlift.measure import MeasureError, figure_line


def test_units_from_name():
    assert figure_line("delay_rise_ns", 0.8e-9) == "delay_rise_ns = 0.8"
    assert figure_line("follow_high_us", 2.58e-6) == "follow_high_us = 2.58"
    assert figure_line("vh_current_ua", 8.1e-6) == "vh_current_ua = 8.1"
    assert figure_line("stress_peak_v", 2.1) == "stress_peak_v = 2.1"
    assert figure_line("bit_errors", np.int64(3)) == "bit_errors = 3"
    assert figure_line("ratio", 0.5, scale=0.01) == "ratio = 50"


@pytest.mark.parametrize("name, value", [("delay_fall_ns", None), ("delay_fall_ns", float("nan")),
                                         ("false_toggles", 1.0), ("false_toggles", -1)])
def test_refused(name, value):
    with pytest.raises(MeasureError):
        figure_line(name, value)
