import math

import pytest

from watlift.model import sweep


def parameters(off_k, on_k):
    return {"vh": 7.2, "switching": {"latch": 6.3, "latch_b": 6.2},
            "hold": {"off": {"k": off_k, "tau": 0.25e-9, "supply_tau": 0.0, "gate_transfer": 1e-3},
                     "on": {"k": on_k, "tau": 0.25e-9, "supply_tau": 0.0, "gate_transfer": 1e-4}}}


def row(rows, amplitude_mv, edge_ns):
    return next(r for r in rows if r["amplitude_mv"] == pytest.approx(amplitude_mv)
                and r["edge_ns"] == pytest.approx(edge_ns))


def test_sweep_point_by_hand():
    rows = sweep.sweep(parameters(0.8, 0.4))
    point = row(rows, 200, 0.25)
    assert point["latch_mv"] == pytest.approx(0.8 * 200 * (1 - math.exp(-1)))
    assert point["gate_mv"] == pytest.approx(point["latch_mv"] * 1e-3)
    # off state: 1.0 V of margin; on state: 0.9 V over half the coupling, so off is the worse
    assert point["toggle_mv"] == pytest.approx(1000 / (0.8 * (1 - math.exp(-1))))
    assert point["toggles"] == 0
    assert row(rows, 1000, 0.1)["toggles"] == 0
    assert len(rows) == len(sweep.AMPLITUDES) * len(sweep.EDGES)


def test_sweep_takes_worse_state_in_both_orders():
    first = row(sweep.sweep(parameters(0.8, 0.4)), 200, 0.25)["latch_mv"]
    second = row(sweep.sweep(parameters(0.4, 0.8)), 200, 0.25)["latch_mv"]
    assert first == pytest.approx(second)


def test_sweep_missing_parameter_raises():
    broken = parameters(0.8, 0.4)
    del broken["hold"]["on"]["tau"]
    with pytest.raises(KeyError):
        sweep.sweep(broken)


def test_sweep_filtered_drive_supply_lowers_the_disturbance():
    filtered = parameters(0.8, 0.4)
    for state in ("off", "on"):
        filtered["hold"][state]["supply_tau"] = 4e-9
    bare = row(sweep.sweep(parameters(0.8, 0.4)), 200, 1.0)
    slow = row(sweep.sweep(filtered), 200, 1.0)
    assert slow["latch_mv"] < bare["latch_mv"] / 3
    assert slow["toggle_mv"] > bare["toggle_mv"] * 3
