import numpy as np
import pytest

from watlift.measure import MeasureError, read_raw
from watlift.post import CLOAD_EDGES, RAIL_SETTLE, Corner, rail_end, resting_windows, stack_cload, stack_edges

NS = 1e-9
US = 1e-6
VDD, VDD3, VH = 1.8, 5.4, 7.2
EDGE = 0.2 * NS
OUT_ON = VH - 0.1
END = 11.22 * US

STACK_INSTANCE = "xstack g3 g4 stack_bias"
STACK_SUBCIRCUIT = """.subckt stack_bias g3 g4
xmn g4 g3 g4 g4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stack_bias
"""

# Turn-on and turn-off instants: a long pulse, 20 ns, 200 ns and a second long pulse.
PULSES = [(2.0, 3.5), (5.0, 5.02), (6.52, 6.72), (8.22, 9.72)]

# Out's own edges, full swing: the first long rise is the slower one, the second fall.
FIRST_RISE, SECOND_RISE = 120 * NS, 30 * NS
FIRST_FALL, SECOND_FALL = 300 * NS, 350 * NS

# 10 to 90 % of VH on a straight ramp from 0 to OUT_ON
SHARE = 0.8 * VH / OUT_ON


def pwl(time, points):
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


def spike(time, instant, height):
    return pwl(time, [(0, 0), (instant - 0.5 * NS, 0), (instant, height), (instant + 0.5 * NS, 0), (END, 0)])


def out_points(pulses, first_rise=FIRST_RISE, second_top=OUT_ON):
    (on1, off1), (on2, off2), (on3, off3), (on4, off4) = [(on * US, off * US) for on, off in pulses]
    short_top = OUT_ON * (off2 - on2) / FIRST_RISE
    return [(0, 0), (on1, 0), (on1 + first_rise, OUT_ON), (off1, OUT_ON), (off1 + FIRST_FALL, 0),
            (on2, 0), (off2, short_top), (off2 + FIRST_FALL * short_top / OUT_ON, 0),
            (on3, 0), (on3 + 40 * NS, OUT_ON), (off3, OUT_ON), (off3 + FIRST_FALL, 0),
            (on4, 0), (on4 + SECOND_RISE * second_top / OUT_ON, second_top), (off4, second_top),
            (off4 + SECOND_FALL * second_top / OUT_ON, 0), (END, 0)]


def bench_waves(pulses=PULSES, **out_options):
    """The bench's nets as a blend of the off and on states by out's share of its on level,
    so every pair peaks at a state, plus spikes with known answers."""
    state_points = [(0, 0)]
    for on, off in pulses:
        state_points += [(on * US, 0), (on * US + EDGE, 1), (off * US, 1), (off * US + EDGE, 0)]
    state_points.append((END, 0))
    out = out_points(PULSES, **out_options)
    breaks = [instant for instant, _ in state_points + out]
    spikes = (0.5 * US, 2.08 * US, 3.65 * US, 4.5 * US)
    time = np.unique(np.concatenate([np.linspace(0, END, 11221), breaks, spikes]))

    vh = pwl(time, [(0, 0), (1 * US, VH), (END, VH)])
    vdd3 = pwl(time, [(0, 0), (1 * US, VDD3), (END, VDD3)])
    state = pwl(time, state_points)
    out = pwl(time, out)
    share = out / OUT_ON
    taps = {"tap1": 0.25 * vh, "tap2": 0.5 * vh, "tap3": 0.75 * vh}

    def blend(off, on):
        return off + (on - off) * share

    waves = {
        # P1 takes 2.0 V gate-drain with the switch off and out at rest
        "gate": vh - (vh - vdd3) * state + spike(time, 4.5 * US, 0.2),
        "vh": vh, "vh_load": vh, "vdd3": vdd3, "out": out,
        # P2 takes 3.9 V in the rail ramp, which no figure covers
        "g2": blend(taps["tap3"], vdd3) + spike(time, 0.5 * US, 3.0),
        # P3 takes 2.1667 V gate-source 80 ns into the first turn-on, out at two thirds
        "g3": blend(taps["tap2"], vdd3) - spike(time, 2.08 * US, 1.0),
        "g4": blend(taps["tap1"], vdd3),
        "n1": blend(taps["tap3"], vh - 0.025),
        "n2": blend(taps["tap2"], vh - 0.05),
        # P4 takes 2.4125 V drain-source 150 ns into the first turn-off, out half-way down
        "n3": blend(taps["tap1"], vh - 0.075) + spike(time, 3.65 * US, 1.5),
    }
    return time, {f"v({name})": wave for name, wave in waves.items()}


@pytest.fixture
def corner(tmp_path, stack_netlist):
    (tmp_path / "run.sp").write_text(stack_netlist("stack cload bench check", STACK_INSTANCE, STACK_SUBCIRCUIT))
    return Corner({"SIGNOFF_VDD": str(VDD), "SIGNOFF_VDD3": str(VDD3), "SIGNOFF_VH": str(VH),
                   "SIGNOFF_DIR": str(tmp_path)})


def bench_raw(write_raw, drop=(), **options):
    time, columns = bench_waves(**options)
    for name in drop:
        del columns[name]
    return read_raw(write_raw(["time", *columns], [time, *columns.values()]))


def near(value):
    """A printed figure, which carries six significant digits."""
    return pytest.approx(value, rel=1e-5)


# FIGURES

def test_stack_cload_figures(corner, write_raw, capsys, parse_figures):
    stack_cload(bench_raw(write_raw), corner)
    printed = capsys.readouterr().out
    found = parse_figures(printed)

    assert found["p1_peak_v"] == near(2.0)
    assert found["p2_peak_v"] == near(1.8)
    assert found["p3_peak_v"] == near(1.75 * 2 / 3 + 1.0)
    assert found["p4_peak_v"] == near(2.4125)
    assert found["switch_stress_peak_v"] == near(2.4125)
    assert "worst of switch_stress_peak_v: xload.xp4 ds at 3650.000 ns" in printed

    # The P3 and P4 spikes come after 50 ns but before out is at rest, so only P1's counts.
    assert found["switch_steady_margin_v"] == near(VDD + 0.1 - 2.0)
    assert "worst of switch_steady_margin_v: xload.xp1 gd at 4500.000 ns" in printed
    assert found["stack_bias_peak_v"] == near(1.8)
    assert found["stack_bias_steady_margin_v"] == near(0.1)
    assert sum(line.startswith("pair ") for line in printed.splitlines()) == 20
    p4_line = next(line for line in printed.splitlines() if line.startswith("pair xload.xp4 ds:"))
    assert p4_line.startswith("pair xload.xp4 ds: peak 2.41") and "steady 1.800 V" in p4_line

    assert found["out_rise_ns"] == near(SHARE * FIRST_RISE / NS)
    assert found["out_fall_ns"] == near(SHARE * SECOND_FALL / NS)


def test_worst_edge_of_out_in_either_pulse(corner, write_raw, capsys, parse_figures):
    stack_cload(bench_raw(write_raw, first_rise=10 * NS), corner)
    found = parse_figures(capsys.readouterr().out)
    assert found["out_rise_ns"] == near(SHARE * SECOND_RISE / NS)
    assert found["out_fall_ns"] == near(SHARE * SECOND_FALL / NS)


def test_resting_windows_wait_for_out(corner, write_raw):
    raw = bench_raw(write_raw)
    start = rail_end(raw, corner, "")
    groups, spans = stack_edges(raw.time, raw.node("gate"), corner, start, CLOAD_EDGES)
    windows = resting_windows(raw, corner, spans, start + RAIL_SETTLE)
    on1, off1 = groups["first"]
    on2 = groups["short"][0]

    # Out reaches VH - 0.18 V at 118.65 ns on its 120 ns ramp, and 0.18 V at 292.39 ns of 300 ns.
    assert windows[0] == pytest.approx((start + RAIL_SETTLE, 2 * US + 0.02 * NS - 5 * NS), abs=1e-13)
    assert windows[1][0] == pytest.approx(2 * US + FIRST_RISE * (VH - 0.18) / OUT_ON, abs=1e-12)
    after_off = (3.5 * US + FIRST_FALL * (1 - 0.18 / OUT_ON), 5 * US + 0.02 * NS - 5 * NS)
    assert windows[2] == pytest.approx(after_off, abs=1e-12)
    assert on1 < windows[1][0] < off1 < windows[2][0] < on2


# FAILURES

def test_out_never_at_rest_fails(corner, write_raw):
    time, columns = bench_waves()
    columns["v(out)"] = np.minimum(columns["v(vh)"], 3.0)
    raw = read_raw(write_raw(["time", *columns], [time, *columns.values()]))
    with pytest.raises(MeasureError, match="0.1 x VDD"):
        stack_cload(raw, corner)


def test_out_short_of_ninety_percent_fails(corner, write_raw):
    raw = bench_raw(write_raw, second_top=0.85 * VH)
    with pytest.raises(MeasureError, match="expected one rise"):
        stack_cload(raw, corner)


def test_a_missing_pulse_fails(corner, write_raw):
    raw = bench_raw(write_raw, pulses=PULSES[:2] + PULSES[3:])
    with pytest.raises(MeasureError, match="turn-on"):
        stack_cload(raw, corner)


def test_a_missing_rail_fails(corner, write_raw):
    raw = bench_raw(write_raw, drop=["v(vh_load)"])
    with pytest.raises(MeasureError, match="vh_load"):
        stack_cload(raw, corner)


def test_a_missing_switch_device_fails(corner, write_raw, tmp_path, stack_netlist):
    netlist = stack_netlist("stack cload bench check", STACK_INSTANCE, STACK_SUBCIRCUIT)
    (tmp_path / "run.sp").write_text(netlist.replace("xp4 out g4 n3 n3", "xq4 out g4 n3 n3"))
    with pytest.raises(MeasureError, match="xp4"):
        stack_cload(bench_raw(write_raw), corner)
