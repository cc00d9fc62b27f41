import math

import numpy as np

from ..measure import MeasureError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def _finite(name, value):
    if value is None or isinstance(value, bool):
        raise MeasureError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, not {value}")
    return value


# FRONT END

def front_delay(nand, buffer):
    """NAND2 and buf_8 in series, from the input to drive_off."""
    return _positive("NAND2 delay", nand) + _positive("buffer delay", buffer)


# COUPLING

def coupling_ratio(ca, cb, cm, cq):
    """Step on the latch node as a share of the drive step, through Ca, the middle node
    (Cm to ground) and Cb, onto the latch node (Cq to ground).

    With Ca = Cb = C this is C / (C + 2 Cq + Cm + Cm Cq / C).
    """
    ca, cb = _positive("Ca", ca), _positive("Cb", cb)
    cm, cq = _positive("Cm", cm), _positive("Cq", cq)
    return ca * cb / (ca * cb + ca * cq + cm * cb + cm * cq + cb * cq)


def miller_load(to_ground, antiphase):
    """Load of a node whose neighbours in antiphase swing as far the other way, so that
    each coupling to them counts twice."""
    return _positive("ground capacitance", to_ground) + 2 * _finite("antiphase coupling", antiphase)


# LATCH

def differential_step(k_q, k_qb, vdd, amplitude=1.0):
    """Latch differential after both drive edges, relative to the held state's -VDD."""
    return (_positive("k_q", k_q) + _positive("k_qb", k_qb)) * _positive("amplitude", amplitude) \
        * _positive("VDD", vdd) - vdd


def drive_amplitude(k_q, k_qb, vdd, step):
    """Drive amplitude, as a share of VDD, that gives the differential step."""
    vdd = _positive("VDD", vdd)
    return _positive("amplitude", (_finite("differential step", step) + vdd)
                     / ((_positive("k_q", k_q) + _positive("k_qb", k_qb)) * vdd))


def regeneration_delay(offset, tau, trip, step, vdd):
    """Drive edge to the latch node's mid level: a fixed part, and the time the latch takes
    to grow its differential from (step - trip) to VDD."""
    tau = _positive("latch time constant", tau)
    excess = _finite("differential step", step) - _finite("trip point", trip)
    if excess <= 0:
        raise MeasureError(f"the coupled step is {-excess:.3g} V short of the latch's trip point")
    return _finite("latch offset", offset) + tau * math.log(_positive("VDD", vdd) / excess)


def fit_regeneration(steps, delays, vdd, below=None, points=400):
    """Offset, time constant and trip point that fit delay = offset + tau ln(VDD / (step - trip)).

    steps are differential steps that flipped the latch, with their delays; below is the
    largest step that did not flip it, a lower bound for the trip point.
    """
    steps = np.asarray(steps, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if steps.shape != delays.shape or len(steps) < 3:
        raise MeasureError(f"the latch fit needs three flipped steps, not {len(steps)}")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(delays))):
        raise MeasureError("the latch fit has a missing step or delay")
    if len(np.unique(steps)) < 3:
        raise MeasureError(f"the latch fit needs three flipped steps, not {len(np.unique(steps))} distinct ones")
    vdd = _positive("VDD", vdd)
    lowest = steps.min()
    floor = lowest - vdd if below is None else _finite("largest unflipped step", below)
    if floor >= lowest:
        raise MeasureError(f"a step of {floor:.3g} V did not flip the latch but {lowest:.3g} V did")

    best = None
    for trip in np.linspace(floor, lowest, points + 1, endpoint=False)[1:]:
        regressor = np.log(vdd / (steps - trip))
        design = np.column_stack([np.ones_like(regressor), regressor])
        (offset, tau), *_ = np.linalg.lstsq(design, delays, rcond=None)
        if tau <= 0:
            continue
        residual = float(np.sum((design @ [offset, tau] - delays) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(offset), float(tau), float(trip))
    if best is None:
        raise MeasureError("no trip point gives a delay that grows as the step shrinks")
    return best[1:]


# DELAY AND DISTORTION

def delay(front, latch, output):
    return _positive("front-end delay", front) + _positive("latch delay", latch) \
        + _positive("output buffer delay", output)


def distortion(rise, fall):
    return abs(_positive("rise delay", rise) - _positive("fall delay", fall))


def delay_error_pct(model, transistor):
    """Worst of |model - transistor| / transistor over the edges, in percent. Both are dicts
    keyed by edge."""
    if set(model) != set(transistor) or not model:
        raise MeasureError(f"model edges {sorted(model)} do not match transistor edges {sorted(transistor)}")
    return max(abs(_positive(f"model {edge}", model[edge]) - _positive(f"transistor {edge}", transistor[edge]))
               / transistor[edge] * 100 for edge in sorted(model))


# BOUNCE

def hold_time_constant(capacitance, conductance):
    return _positive("hold capacitance", capacitance) / _positive("hold conductance", conductance)


def low_pass_time_constant(response, frequency):
    """Time constant of a first-order low-pass from its complex response at one frequency."""
    frequency = _positive("frequency", frequency)
    gain = abs(response)
    if not math.isfinite(gain) or not 0 < gain < 1:
        raise MeasureError(f"low-pass gain {gain} at {frequency:g} Hz is not between 0 and 1")
    return math.sqrt(1 / gain**2 - 1) / (2 * math.pi * frequency)


def _ramp_response(t, tau, supply_tau):
    """Latch-node response to a unit-slope ramp from t = 0 that reaches the drive node through
    a low-pass of supply_tau and the latch node through the hold's high-pass of tau."""
    t = np.maximum(t, 0.0)
    if math.isclose(supply_tau, tau, rel_tol=1e-6):
        supply_tau = tau * (1 + 1e-6)
    return tau * (1 - (supply_tau * np.exp(-t / supply_tau) - tau * np.exp(-t / tau)) / (supply_tau - tau))


def bounce_disturbance(k, amplitude, edge, tau, supply_tau=0.0):
    """Peak latch-node excursion for a bounce of the given amplitude whose edges take edge and
    whose top lasts two edges, coupled with ratio k and pulled back by the holding device with
    time constant tau. The drive node follows the supply through a first-order low-pass of
    supply_tau, or at once when supply_tau is 0, where the peak is at the end of the first
    edge."""
    k, tau = _positive("k", k), _positive("hold time constant", tau)
    edge = _positive("edge time", edge)
    amplitude = _finite("bounce amplitude", amplitude)
    supply_tau = _finite("supply time constant", supply_tau)
    if supply_tau < 0:
        raise MeasureError(f"supply time constant {supply_tau} is negative")
    if supply_tau == 0:
        return k * abs(amplitude) * tau / edge * (1 - math.exp(-edge / tau))
    times = np.linspace(0.0, 4 * edge + 20 * max(tau, supply_tau), 20001)
    response = sum(sign * _ramp_response(times - start * edge, tau, supply_tau)
                   for sign, start in ((1, 0), (-1, 1), (-1, 3), (1, 4)))
    return k * abs(amplitude) / edge * float(np.abs(response).max())


def toggle_amplitude(k, edge, tau, margin, supply_tau=0.0):
    """Bounce amplitude whose latch-node excursion reaches the margin to the trip point."""
    margin = _positive("trip margin", margin)
    return margin / bounce_disturbance(k, 1.0, edge, tau, supply_tau)


def worst_bounce(holds, vh, switching, amplitude, edge):
    """Latch-node and gate disturbance of the worse output state, and the lowest toggle amplitude.

    A falling VDD pushes q down from VH when off, and qb when on. The latch toggles once the
    pushed node passes the switching point of the half that it drives.
    """
    worst = {"latch": 0.0, "gate": 0.0, "toggle": None}
    for state, driven in (("off", "latch_b"), ("on", "latch")):
        hold = holds[state]
        supply_tau = hold["supply_tau"]
        disturbance = bounce_disturbance(hold["k"], amplitude, edge, hold["tau"], supply_tau)
        toggle = toggle_amplitude(hold["k"], edge, hold["tau"], vh - switching[driven], supply_tau)
        worst["latch"] = max(worst["latch"], disturbance)
        worst["gate"] = max(worst["gate"], disturbance * hold["gate_transfer"])
        worst["toggle"] = toggle if worst["toggle"] is None else min(worst["toggle"], toggle)
    return worst


# JITTER

def stage_jitter(noise_rms, slew):
    """Timing jitter of one stage: its output noise over its output slew at the crossing."""
    slew = abs(_finite("stage slew", slew))
    return _positive("stage noise", noise_rms) / _positive("stage slew", slew)


def total_jitter(stages):
    if not stages:
        raise MeasureError("no stages to add")
    return math.sqrt(sum(_positive("stage jitter", value) ** 2 for value in stages))


def thermal_noise_density(resistance, celsius):
    """One-sided voltage noise density squared of a resistor, 4kTR, in V^2/Hz."""
    kelvin = _finite("temperature", celsius) + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasureError(f"temperature {celsius} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin * _positive("resistance", resistance)
