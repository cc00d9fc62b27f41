import math

import pytest

from watlift.measure import MeasureError
from watlift.model import equations

PS = 1e-12


# COUPLING

def test_coupling_ratio_equal_capacitors():
    # 120 / (120 + 2 x 15 + 5 + 5 x 15 / 120)
    assert equations.coupling_ratio(120e-15, 120e-15, 5e-15, 15e-15) == pytest.approx(0.771084, rel=1e-5)


def test_coupling_ratio_keeps_ca_and_cb_apart():
    # 5000 / (5000 + 100 x 20 + 10 x 50 + 10 x 20 + 50 x 20), and with Ca and Cb swapped
    assert equations.coupling_ratio(100e-15, 50e-15, 10e-15, 20e-15) == pytest.approx(5000 / 8700)
    assert equations.coupling_ratio(50e-15, 100e-15, 10e-15, 20e-15) == pytest.approx(5000 / 9200)


@pytest.mark.parametrize("bad", [None, "many", -1e-15, 0.0, math.nan, math.inf])
def test_coupling_ratio_rejects_bad_capacitance(bad):
    with pytest.raises(MeasureError):
        equations.coupling_ratio(120e-15, 120e-15, bad, 15e-15)


def test_miller_load_counts_antiphase_twice():
    assert equations.miller_load(10e-15, 1e-15) == pytest.approx(12e-15)


# LATCH

def test_differential_step():
    assert equations.differential_step(0.75, 0.75, 1.8) == pytest.approx(0.9)
    assert equations.differential_step(0.75, 0.75, 1.8, amplitude=0.5) == pytest.approx(-0.45)


def test_regeneration_delay():
    # 10 ps + 100 ps x ln(1.8 / (1.1 - 0.2))
    delay = equations.regeneration_delay(10 * PS, 100 * PS, 0.2, 1.1, 1.8)
    assert delay == pytest.approx(10 * PS + 100 * PS * math.log(2))


def test_regeneration_delay_short_step_raises():
    with pytest.raises(MeasureError, match="short of the latch's trip point"):
        equations.regeneration_delay(10 * PS, 100 * PS, 0.5, 0.4, 1.8)


def test_fit_regeneration_recovers_known_latch():
    steps = [0.45, 0.6, 0.8, 1.1]
    delays = [equations.regeneration_delay(20 * PS, 80 * PS, 0.3, step, 1.8) for step in steps]
    offset, tau, trip = equations.fit_regeneration(steps, delays, 1.8, below=0.2, points=2000)
    assert trip == pytest.approx(0.3, abs=2e-3)
    assert tau == pytest.approx(80 * PS, rel=0.02)
    assert offset == pytest.approx(20 * PS, abs=1 * PS)


def test_fit_regeneration_needs_three_steps():
    with pytest.raises(MeasureError, match="three flipped steps"):
        equations.fit_regeneration([0.5, 0.9], [100 * PS, 50 * PS], 1.8)


def test_fit_regeneration_rejects_contradicting_bound():
    with pytest.raises(MeasureError, match="did not flip"):
        equations.fit_regeneration([0.5, 0.7, 0.9], [100 * PS, 70 * PS, 50 * PS], 1.8, below=0.6)


def test_fit_regeneration_rejects_missing_delay():
    with pytest.raises(MeasureError, match="missing"):
        equations.fit_regeneration([0.5, 0.7, 0.9], [100 * PS, math.nan, 50 * PS], 1.8)


# DELAY AND DISTORTION

def test_front_and_total_delay():
    assert equations.front_delay(50 * PS, 110 * PS) == pytest.approx(160 * PS)
    assert equations.delay(160 * PS, 190 * PS, 190 * PS) == pytest.approx(540 * PS)


def test_distortion_both_orders():
    assert equations.distortion(0.5e-9, 0.6e-9) == pytest.approx(0.1e-9)
    assert equations.distortion(0.6e-9, 0.5e-9) == pytest.approx(0.1e-9)


def test_delay_error_takes_worse_edge_in_both_orders():
    transistor = {"rise": 0.5e-9, "fall": 0.5e-9}
    assert equations.delay_error_pct({"rise": 0.6e-9, "fall": 0.52e-9}, transistor) == pytest.approx(20)
    assert equations.delay_error_pct({"rise": 0.52e-9, "fall": 0.6e-9}, transistor) == pytest.approx(20)


def test_delay_error_is_relative_to_transistor():
    # 0.25 against 0.5 is 50 %, not the 100 % of the other way round
    assert equations.delay_error_pct({"rise": 0.25e-9}, {"rise": 0.5e-9}) == pytest.approx(50)


def test_delay_error_rejects_missing_edge():
    with pytest.raises(MeasureError):
        equations.delay_error_pct({"rise": 0.5e-9}, {"rise": 0.5e-9, "fall": 0.5e-9})
    with pytest.raises(MeasureError):
        equations.delay_error_pct({"rise": 0.5e-9, "fall": None}, {"rise": 0.5e-9, "fall": 0.5e-9})


# BOUNCE

def test_bounce_disturbance_single_pole():
    # edge equal to tau: k A (1 - 1/e)
    assert equations.bounce_disturbance(0.8, 0.2, 300 * PS, 300 * PS) == pytest.approx(0.8 * 0.2 * (1 - math.exp(-1)))
    # a fast edge passes the whole coupled step, and the sign of the bounce is dropped
    assert equations.bounce_disturbance(0.8, -0.2, 1 * PS, 1e6 * PS) == pytest.approx(0.16, rel=1e-3)


def test_bounce_disturbance_falls_with_slower_edge():
    fast = equations.bounce_disturbance(0.8, 0.2, 100 * PS, 300 * PS)
    slow = equations.bounce_disturbance(0.8, 0.2, 1000 * PS, 300 * PS)
    assert slow < fast / 2


def _euler_latch_peak(amplitude, edge, tau, supply_tau, k=1.0, steps=200000):
    """Independent forward-Euler run of the bounce trapezoid through the supply low-pass and
    the hold's high-pass; returns the largest latch-node excursion."""
    end = 4 * edge + 20 * max(tau, supply_tau)
    dt = end / steps
    drive = latch = peak = 0.0
    previous = 0.0
    for step in range(steps + 1):
        t = step * dt
        if t < edge:
            supply = amplitude * t / edge
        elif t < 3 * edge:
            supply = amplitude
        elif t < 4 * edge:
            supply = amplitude * (4 * edge - t) / edge
        else:
            supply = 0.0
        drive += dt * (supply - drive) / supply_tau
        latch += k * (drive - previous) - dt * latch / tau
        previous = drive
        peak = max(peak, abs(latch))
    return peak


def test_bounce_disturbance_through_supply_low_pass_matches_euler():
    model = equations.bounce_disturbance(1.0, 0.1, 1000 * PS, 300 * PS, supply_tau=4000 * PS)
    assert model == pytest.approx(_euler_latch_peak(0.1, 1000 * PS, 300 * PS, 4000 * PS), rel=2e-3)


def test_bounce_disturbance_tiny_supply_time_constant_is_closed_form():
    closed = equations.bounce_disturbance(0.8, 0.2, 300 * PS, 300 * PS)
    assert equations.bounce_disturbance(0.8, 0.2, 300 * PS, 300 * PS, supply_tau=1e-3 * PS) == pytest.approx(closed, rel=1e-3)


def test_bounce_disturbance_falls_with_supply_filter():
    bare = equations.bounce_disturbance(0.8, 0.2, 1000 * PS, 300 * PS)
    filtered = equations.bounce_disturbance(0.8, 0.2, 1000 * PS, 300 * PS, supply_tau=4000 * PS)
    assert filtered < bare / 3


def test_bounce_disturbance_rejects_negative_supply_time_constant():
    with pytest.raises(MeasureError):
        equations.bounce_disturbance(0.8, 0.2, 300 * PS, 300 * PS, supply_tau=-1 * PS)
    with pytest.raises(MeasureError):
        equations.bounce_disturbance(0.8, 0.2, 300 * PS, 300 * PS, supply_tau=float("nan"))


def test_low_pass_time_constant_known_answer():
    # first-order low-pass at its corner: |H| = 1/sqrt(2), tau = 1 / (2 pi f)
    tau = 1e-9
    f = 1 / (2 * math.pi * tau)
    response = 1 / complex(1, 2 * math.pi * f * tau)
    assert equations.low_pass_time_constant(response, f) == pytest.approx(tau)
    f = 30e6
    assert equations.low_pass_time_constant(1 / complex(1, 2 * math.pi * f * 4e-9), f) == pytest.approx(4e-9)


@pytest.mark.parametrize("gain", [0.0, 1.0, 1.2, float("nan")])
def test_low_pass_time_constant_rejects_gain_outside_zero_one(gain):
    with pytest.raises(MeasureError):
        equations.low_pass_time_constant(gain, 30e6)


def test_toggle_amplitude():
    assert equations.toggle_amplitude(0.8, 300 * PS, 300 * PS, 1.0) == pytest.approx(1 / (0.8 * (1 - math.exp(-1))))


def test_hold_time_constant():
    assert equations.hold_time_constant(80e-15, 0.2e-3) == pytest.approx(400 * PS)
    with pytest.raises(MeasureError):
        equations.hold_time_constant(80e-15, -0.2e-3)


# JITTER

def test_stage_jitter():
    # 1 mV over 1 V per 100 ps
    assert equations.stage_jitter(1e-3, 1e10) == pytest.approx(0.1 * PS)
    assert equations.stage_jitter(1e-3, -1e10) == pytest.approx(0.1 * PS)
    with pytest.raises(MeasureError):
        equations.stage_jitter(1e-3, 0.0)
    with pytest.raises(MeasureError):
        equations.stage_jitter(-1e-3, 1e10)


def test_total_jitter_adds_in_quadrature():
    assert equations.total_jitter([3 * PS, 4 * PS]) == pytest.approx(5 * PS)
    with pytest.raises(MeasureError):
        equations.total_jitter([])
    with pytest.raises(MeasureError):
        equations.total_jitter([3 * PS, math.nan])


def test_thermal_noise_density():
    # 4 k T R at 27 C and 1 kOhm
    assert equations.thermal_noise_density(1e3, 27) == pytest.approx(1.6576e-17, rel=1e-4)
    with pytest.raises(MeasureError):
        equations.thermal_noise_density(1e3, -300)
