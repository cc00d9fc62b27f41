import numpy as np
import pytest

from watlift.measure import MeasureError, read_raw
from watlift.post import Corner, stack, stack_edges, switch_drop

NS = 1e-9
US = 1e-6
VDD, VDD3, VH = 1.8, 5.4, 7.2
EDGE = 0.2 * NS

STACK_INSTANCE = "xstack vdd3 g2 stack_bias"
STACK_SUBCIRCUIT = """.subckt stack_bias vdd3 g2
xmn g2 vdd3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stack_bias
"""

# Turn-on and turn-off instants of the fast edges: one pair, the burst, 1 MHz.
PULSES = [(2.0, 3.0), (4.0, 4.05), (4.13, 4.15), (4.23, 4.33), (4.41, 4.42),
          (5.0, 5.5), (6.0, 6.5), (7.0, 7.5), (8.0, 8.5)]


def pwl(time, points):
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


def plateau(time, start, stop, height):
    return pwl(time, [(0, 0), (start - 0.5 * NS, 0), (start, height), (stop, height),
                      (stop + 0.5 * NS, 0), (12 * US, 0)])


def bench_waves(pulses=PULSES, slow_low=VDD3):
    """The block bench's nets, built so that every figure has a known answer."""
    state_points = [(0, 0)]
    for on, off in pulses:
        state_points += [(on * US, 0), (on * US + EDGE, 1), (off * US, 1), (off * US + EDGE, 0)]
    state_points += [(10 * US, 0), (10.2 * US, 1), (11 * US, 1), (11.2 * US, 0), (12 * US, 0)]
    breaks = [instant for instant, _ in state_points]
    time = np.unique(np.concatenate([np.linspace(0, 12 * US, 12001), breaks]))
    state = pwl(time, state_points)

    vh = pwl(time, [(0, 0), (1 * US, VH), (12 * US, VH)])
    vdd3 = pwl(time, [(0, 0), (1 * US, VDD3), (12 * US, VDD3)])
    gate = vh - (vh - vdd3) * state
    slow = (time > 9.9 * US) & (time < 11.2 * US)
    gate[slow] = np.maximum(gate[slow], slow_low)

    # tap2 moves 40 mV during the burst, tap3 60 mV while on at 1 MHz
    toggling = (time > 4.9 * US) & (time < 9.5 * US)
    taps = {
        "tap1": 0.25 * vh,
        "tap2": 0.5 * vh + pwl(time, [(0, 0), (4.2 * US, 0), (4.21 * US, 0.04), (12 * US, 0.04)]),
        "tap3": 0.75 * vh + 0.06 * state * toggling,
    }
    out = (vh - 0.3) * state
    waves = {
        "gate": gate, "vh": vh, "vh_load": vh, "vdd3": vdd3, "out": out, **taps,
        "g2": taps["tap3"] + (vdd3 - taps["tap3"]) * state,
        "g3": taps["tap2"] + (vdd3 - taps["tap2"]) * state,
        "g4": taps["tap1"] + (vdd3 - taps["tap1"]) * state,
        # P2 takes 1.6 V 5 ns into a burst pulse and 2.1 V 30 ns after the first turn-on
        "n1": taps["tap3"] + (vh - 0.1 - taps["tap3"]) * state + plateau(time, 4.4205 * US, 4.6 * US, 0.05),
        "n2": (taps["tap2"] + (vh - 0.2 - taps["tap2"]) * state
               + plateau(time, 4.135 * US, 4.14 * US, -1.5) + plateau(time, 2.03 * US, 2.04 * US, -2.0)),
        "n3": taps["tap1"] + (vh - 0.25 - taps["tap1"]) * state + plateau(time, 3.001 * US, 3.1 * US, 0.08),
    }
    columns = {f"v({name})": wave for name, wave in waves.items()}
    columns["i(vvdd3)"] = -(4e-6 + 2e-6 * state)
    columns["i(vprobe)"] = 2e-6 * state - 9e-6 * (1 - state) + plateau(time, 2.001 * US, 2.04 * US, 1e-3)
    return time, columns


@pytest.fixture
def corner(tmp_path, stack_netlist):
    (tmp_path / "run.sp").write_text(stack_netlist("stack bench check", STACK_INSTANCE, STACK_SUBCIRCUIT))
    return Corner({"SIGNOFF_VDD": str(VDD), "SIGNOFF_VDD3": str(VDD3), "SIGNOFF_VH": str(VH),
                   "SIGNOFF_DIR": str(tmp_path)})


def bench_raw(write_raw, **options):
    time, columns = bench_waves(**options)
    return read_raw(write_raw(["time", *columns], [time, *columns.values()]))


def test_stack_figures(corner, write_raw, capsys, parse_figures):
    stack(bench_raw(write_raw), corner)
    printed = capsys.readouterr().out
    found = parse_figures(printed)

    assert found["switch_stress_peak_v"] == pytest.approx(2.1)
    assert found["switch_fast_peak_v"] == pytest.approx(2.1)
    assert found["switch_steady_margin_v"] == pytest.approx(VDD + 0.1 - 1.88)
    assert found["stack_bias_peak_v"] == pytest.approx(5.4)
    assert found["stack_bias_steady_margin_v"] == pytest.approx(VDD + 0.1 - 5.4)
    assert "worst of switch_stress_peak_v: xload.xp2 ds" in printed
    assert "worst of switch_steady_margin_v: xload.xp4 ds" in printed
    assert sum(line.startswith("pair ") for line in printed.splitlines()) == 20

    # At mid-swing of a turn-on P4 holds half of tap1 plus half of its 50 mV on-drop.
    assert found["p2_ds_fast_v"] == pytest.approx(1.6)
    assert found["p4_ds_fast_v"] == pytest.approx(0.925)
    on_share = 0.02 * VH / (VH - 0.3)
    assert found["p2_ds_100ua_v"] == pytest.approx(1.76 - 1.66 * on_share, abs=1e-5)
    assert found["p4_ds_100ua_v"] == pytest.approx(1.8 - 1.75 * on_share, abs=1e-5)

    assert found["node_tap_error_v"] == pytest.approx(0.08)
    assert "n3 against tap1 at 3050.100 ns" in printed
    assert found["tap_drift_burst_v"] == pytest.approx(0.04)
    assert found["tap_drift_1mhz_v"] == pytest.approx(0.03, abs=1e-5)
    assert "worst of tap_drift_1mhz_v: tap3" in printed

    assert found["stack_vdd3_current_ua"] == pytest.approx(6.0)
    assert found["stack_out_current_ua"] == pytest.approx(9.0)
    assert found["switch_drop_v"] == pytest.approx(0.3)


def test_fast_peak_leaves_out_the_slow_turn_on(corner, write_raw, capsys, parse_figures):
    time, columns = bench_waves()
    columns["v(n1)"] = columns["v(n1)"] + plateau(time, 10.05 * US, 10.08 * US, 3.0)
    stack(read_raw(write_raw(["time", *columns], [time, *columns.values()])), corner)
    printed = capsys.readouterr().out
    found = parse_figures(printed)
    assert found["switch_stress_peak_v"] > 2.5
    assert found["switch_fast_peak_v"] == pytest.approx(2.1)
    assert "worst of switch_fast_peak_v: xload.xp2 ds" in printed


def test_stack_edges_by_group(corner, write_raw):
    raw = bench_raw(write_raw)
    groups, spans = stack_edges(raw.time, raw.node("gate"), corner, 1 * US)
    assert groups["fast"] == pytest.approx([2.0001 * US, 3.0001 * US], abs=1e-15)
    assert groups["burst"][0] == pytest.approx(4.0001 * US, abs=1e-15)
    assert groups["toggle"][-1] == pytest.approx(8.5001 * US, abs=1e-15)
    assert groups["slow"] == pytest.approx([10.1 * US, 11.1 * US], abs=1e-15)
    assert spans[-2] == pytest.approx((10.02 * US, 10.18 * US), abs=1e-15)


def test_a_missing_burst_pulse_fails(corner, write_raw):
    raw = bench_raw(write_raw, pulses=PULSES[:3] + PULSES[4:])
    with pytest.raises(MeasureError, match="turn-on"):
        stack(raw, corner)


def test_a_slow_edge_short_of_its_rail_fails(corner, write_raw):
    raw = bench_raw(write_raw, slow_low=5.9)
    with pytest.raises(MeasureError, match="rail-to-rail"):
        stack(raw, corner)


def test_a_missing_current_fails(corner, write_raw):
    time, columns = bench_waves()
    del columns["i(vprobe)"]
    raw = read_raw(write_raw(["time", *columns], [time, *columns.values()]))
    with pytest.raises(MeasureError, match="vprobe"):
        stack(raw, corner)


# SWITCH DROP

def drop_raw(write_raw, turn_on):
    time = np.linspace(0, 5 * US, 5001)
    gate = pwl(time, [(0, VH), (turn_on, VH), (turn_on + 1 * NS, VDD3), (5 * US, VDD3)])
    out = pwl(time, [(0, 0), (turn_on, 0), (turn_on + 1 * NS, VH - 0.35), (4.95 * US, VH - 0.35),
                     (5 * US, VH - 0.25)])
    names = ["time", "v(xhigh.gate)", "v(xhigh.vh_load)", "v(xhigh.out)"]
    return read_raw(write_raw(names, [time, gate, np.full_like(time, VH), out]))


def test_switch_drop_after_a_microsecond_on(corner, write_raw, capsys, parse_figures):
    raw = drop_raw(write_raw, 3.8 * US)
    switch_drop(raw, corner, "xhigh", 4.9 * US, 5 * US, 1 * US)
    assert parse_figures(capsys.readouterr().out)["switch_drop_v"] == pytest.approx(0.325)


def test_switch_drop_too_soon_after_turn_on_fails(corner, write_raw):
    raw = drop_raw(write_raw, 3.95 * US)
    with pytest.raises(MeasureError, match="not on"):
        switch_drop(raw, corner, "xhigh", 4.9 * US, 5 * US, 1 * US)
