import numpy as np
import pytest

from conftest import SWITCH_SUBCIRCUIT
from watlift import post
from watlift.measure import MeasureError, read_raw
from watlift.post import LIGHT_LOAD_COPIES, LIGHT_LOAD_WIDTHS, PULSE_WIDTHS, Corner, light_load, pulses

NS = 1e-9
US = 1e-6
VDD, VDD3, VH = 1.8, 5.4, 7.2
EDGE = 0.1 * NS
RELEASE = 2.5 * US
GATE = 0.3

# Pulses of the pulses check 1 us apart, off the clock edges, which come every 0.5 us
PULSE_RISES = [(3.1 + index) * US for index in range(len(PULSE_WIDTHS))]
PULSE_END = PULSE_RISES[-1] + 1 * US

# The light-load bench's own input instants
LIGHT_LOAD_RISES = [instant * US for instant in (2.6, 2.75, 2.85, 3.15, 3.6, 4.6, 5.6, 6.6, 7.6)]
LIGHT_LOAD_END = 32 * US

NODES = ("in", "pg", "clk", "ready", "vh", "gate", "vh_load", "out", "g2", "g3", "g4",
         "n1", "n2", "n3", "xdut.xstack.kick", "xdut.xstack.hold")
NODES5 = NODES + ("g5", "n4")

RUN_SP = """* pulses check
.include cells.spice
{instances}
.end
"""

DUT = """.subckt rig vdd_src vh_src in_src load_current=5e-3
xdut in pg clk ready vh gate g2 n1 dut
xload {load_nets} {switch}
.ends rig
.subckt dut in pg clk ready vh gate g2 n1
{stack}
.ends dut
.subckt stack_bias gate
xmn kick gate hold hold sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmp hold kick 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends stack_bias
"""


SWITCH5 = """.subckt load_switch5 gate g2 g3 g4 g5 vh_load out n1 n2 n3 n4
xp1 n1 gate vh_load vh_load sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 n2 g2 n1 n1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp3 n3 g3 n2 n2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp4 n4 g4 n3 n3 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp5 out g5 n4 n4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends load_switch5
"""


def write_netlist(folder, copies, five=False, stack=True, drop=""):
    """run.sp and cells.spice of a bench with one rig per copy, each with a switch and a
    two-device stack bias under xdut.xstack."""
    if five:
        load_nets, switch, body = "gate g2 g3 g4 g5 vh_load out n1 n2 n3 n4", "load_switch5", SWITCH5
    else:
        load_nets, switch, body = "gate g2 g3 g4 vh_load out n1 n2 n3", "load_switch", SWITCH_SUBCIRCUIT
    cells = DUT.format(load_nets=load_nets, switch=switch,
                       stack="xstack gate stack_bias" if stack else "* no stack bias") + body
    if drop:
        cells = "\n".join(line for line in cells.splitlines() if not line.startswith(drop)) + "\n"
    instances = "\n".join(f"{copy} vdd vh in rig load_current={0.05e-3 * (index + 1):g}"
                          for index, copy in enumerate(copies))
    (folder / "run.sp").write_text(RUN_SP.format(instances=instances))
    (folder / "cells.spice").write_text(cells)


def spike(instant, height, half=0.5 * NS):
    return [(instant - half, 0), (instant, height), (instant + half, 0)]


def plateau(start, stop, height, edge=10 * NS):
    return [(start, 0), (start + edge, height), (stop - edge, height), (stop, 0)]


def input_points(rises, widths):
    points = [(0, 0)]
    for rise, width in zip(rises, widths):
        points += [(rise, 0), (rise + EDGE, VDD), (rise + width, VDD), (rise + width + EDGE, 0)]
    return points


def clock_points(end):
    points = [(0, 0)]
    for instant in np.arange(1.5 * US, end, 0.5 * US):
        high = round(instant / US * 2) % 2 == 1
        points += [(instant, 0 if high else VDD), (instant + EDGE, VDD if high else 0)]
    return points


def bench_raw(write_raw, copies, end, rises, widths, plants=None, release=RELEASE, rail=VH,
              nodes=NODES, drop=()):
    """A raw file with every net of each copy at zero but its logic, its rails, a steady
    switch gate and the planted (node, pwl points) offsets, which give every figure."""
    logic = {
        "in": input_points(rises, widths),
        "pg": [(0, 0), (1.2 * US, 0), (1.2 * US + EDGE, VDD)],
        "clk": clock_points(end),
        "ready": [(0, 0)] + ([(release, 0), (release + EDGE, VDD)] if release else []),
        "vh": [(0, 0), (1 * US, rail)],
        "gate": [(0, GATE)],
    }
    offsets = {copy: {node: [] for node in nodes} for copy in copies}
    for copy, node, points in plants or []:
        offsets[copy][node].append(points)
    instants = [instant for points in logic.values() for instant, _ in points]
    instants += [instant for copy in offsets.values() for lists in copy.values()
                 for points in lists for instant, _ in points]
    time = np.unique(np.concatenate([np.linspace(0, end, int(round(end / (5 * NS))) + 1), instants]))

    def wave(points):
        instants, levels = zip(*points, (end, points[-1][1]))
        return np.interp(time, instants, levels)

    columns = {}
    for copy in copies:
        for node in nodes:
            level = wave(logic[node]) if node in logic else np.zeros_like(time)
            for points in offsets[copy][node]:
                level = level + wave([(0, 0), *points])
            name = f"v({copy}.{node})"
            if name not in drop:
                columns[name] = level
    return read_raw(write_raw(["time", *columns], [time, *columns.values()]))


def corner_in(folder, five=False):
    low = {"SIGNOFF_VDD4": str(4 * VDD)} if five else {"SIGNOFF_VDD3": str(VDD3)}
    return Corner({"SIGNOFF_VDD": str(VDD), "SIGNOFF_VH": str(VH), "SIGNOFF_DIR": str(folder), **low})


def lines_starting(printed, start):
    return [line for line in printed.splitlines() if line.startswith(start)]


# PULSES

def pulse_plants(peaks=(2.3, 2.5), steadies=(2.0, 1.95)):
    """Planted stress after each pulse, on xa. The switch spikes come within 50 ns of an input
    edge, so only the plateaus are settled."""
    first, third = peaks
    second, fifth = steadies
    rise = PULSE_RISES
    return [
        # 3 V on P2 and P3 in the rail ramp, which no figure covers
        ("xa", "n2", spike(0.5 * US, 3.0)),
        # 4 ns: P4 gate-drain, 5 ns after the pulse
        ("xa", "g4", spike(rise[0] + 5 * NS, first)), ("xa", "n3", spike(rise[0] + 5 * NS, 0.2)),
        # 3 ns: P4 drain-source settled
        ("xa", "out", plateau(rise[1] + 100 * NS, rise[1] + 600 * NS, second)),
        ("xa", "g4", plateau(rise[1] + 100 * NS, rise[1] + 600 * NS, 0.5)),
        # 2 ns: P3 gate-drain, 10 ns after the pulse
        ("xa", "g3", spike(rise[2] + 10 * NS, third)), ("xa", "n2", spike(rise[2] + 10 * NS, 0.3)),
        # 1.5 ns: the stack bias's PMOS drain-source settled at 2.1 V
        ("xa", "xdut.xstack.hold", plateau(rise[3] + 200 * NS, rise[3] + 350 * NS, 2.1)),
        ("xa", "xdut.xstack.kick", plateau(rise[3] + 200 * NS, rise[3] + 350 * NS, 0.2)),
        # 1 ns: P2 gate-source settled
        ("xa", "g2", plateau(rise[4] + 100 * NS, rise[4] + 600 * NS, fifth)),
        ("xa", "n2", plateau(rise[4] + 100 * NS, rise[4] + 600 * NS, 0.1)),
        # 0.7 ns: the stack bias's PMOS gate-source at 2.6 V, 20 ns after the pulse
        ("xa", "xdut.xstack.kick", spike(rise[5] + 20 * NS, 2.6)),
        ("xa", "xdut.xstack.hold", spike(rise[5] + 20 * NS, 0.4)),
    ]


@pytest.fixture
def folder(tmp_path):
    write_netlist(tmp_path, ["xa"])
    return tmp_path


def pulses_raw(write_raw, plants=None, widths=PULSE_WIDTHS, rises=PULSE_RISES, **options):
    plants = pulse_plants() if plants is None else plants
    return bench_raw(write_raw, ["xa"], PULSE_END, rises, widths, plants, **options)


def test_pulses_figures(folder, write_raw, capsys, parse_figures):
    pulses(pulses_raw(write_raw), corner_in(folder))
    printed = capsys.readouterr().out
    found = parse_figures(printed)

    assert found["switch_stress_peak_v"] == pytest.approx(2.5)
    assert "worst of switch_stress_peak_v: xa.xload.xp3 gd at 5110.000 ns" in printed
    assert found["switch_steady_margin_v"] == pytest.approx(-0.1)
    assert "worst of switch_steady_margin_v: xa.xload.xp4 ds" in printed
    assert found["stack_bias_peak_v"] == pytest.approx(2.6)
    assert "worst of stack_bias_peak_v: xa.xdut.xstack.xmp gs at 8120.000 ns" in printed
    assert found["stack_bias_steady_margin_v"] == pytest.approx(-0.2)
    assert "worst of stack_bias_steady_margin_v: xa.xdut.xstack.xmp ds" in printed


def test_a_line_for_every_device(folder, write_raw, capsys):
    pulses(pulses_raw(write_raw), corner_in(folder))
    devices = lines_starting(capsys.readouterr().out, "device ")
    assert [line.split(":")[0] for line in devices] == [
        "device xa.xload.xp1", "device xa.xload.xp2", "device xa.xload.xp3", "device xa.xload.xp4",
        "device xa.xdut.xstack.xmn", "device xa.xdut.xstack.xmp"]
    assert devices[3].startswith("device xa.xload.xp4: peak 2.300 V gd at 3105.000 ns, steady 2.000 V ds at ")
    assert devices[1].startswith("device xa.xload.xp2: peak 1.950 V gs at ")
    assert "steady 1.950 V gs at " in devices[1]
    assert devices[5].startswith("device xa.xdut.xstack.xmp: peak 2.600 V gs at 8120.000 ns, steady 2.100 V ds")


def test_a_line_for_every_pulse(folder, write_raw, capsys):
    pulses(pulses_raw(write_raw), corner_in(folder))
    lines = lines_starting(capsys.readouterr().out, "pulse ")
    assert [line.split(" from ")[0] for line in lines] == [
        "pulse 4 ns", "pulse 3 ns", "pulse 2 ns", "pulse 1.5 ns", "pulse 1 ns", "pulse 0.7 ns",
        "pulse 0.5 ns"]
    assert lines[0].startswith("pulse 4 ns from 3100.050 ns: peak 2.300 V (xa.xload.xp4 gd at 3105.000 ns)")
    assert lines[0].endswith("steady margin +1.600 V (xa.xload.xp1 gs at 3154.050 ns)")
    assert "peak 2.000 V (xa.xload.xp4 ds" in lines[1] and "steady margin -0.100 V (xa.xload.xp4 ds" in lines[1]
    assert "peak 2.500 V (xa.xload.xp3 gd at 5110.000 ns)" in lines[2]
    assert "steady margin -0.200 V (xa.xdut.xstack.xmp ds" in lines[3]
    assert "steady margin -0.050 V (xa.xload.xp2 gs" in lines[4]
    assert "peak 2.600 V (xa.xdut.xstack.xmp gs at 8120.000 ns)" in lines[5]
    assert "steady margin +1.600 V" in lines[5]


def test_worst_of_the_pulses_in_the_other_order(folder, write_raw, capsys, parse_figures):
    raw = pulses_raw(write_raw, plants=pulse_plants(peaks=(2.5, 2.3), steadies=(1.95, 2.0)))
    pulses(raw, corner_in(folder))
    printed = capsys.readouterr().out
    found = parse_figures(printed)
    assert found["switch_stress_peak_v"] == pytest.approx(2.5)
    assert "worst of switch_stress_peak_v: xa.xload.xp4 gd at 3105.000 ns" in printed
    assert found["switch_steady_margin_v"] == pytest.approx(-0.1)
    assert "worst of switch_steady_margin_v: xa.xload.xp2 gs" in printed


def test_pulses_at_five_times_vdd(tmp_path, write_raw, capsys, parse_figures):
    write_netlist(tmp_path, ["xa"], five=True)
    plants = pulse_plants() + [("xa", "g5", spike(PULSE_RISES[3] + 10 * NS, 2.8))]
    post.MODE = post.MODES["5"]
    try:
        pulses(pulses_raw(write_raw, plants=plants, nodes=NODES5), corner_in(tmp_path, five=True))
    finally:
        post.MODE = post.MODES["4"]
    printed = capsys.readouterr().out
    assert parse_figures(printed)["switch_stress_peak_v"] == pytest.approx(2.8)
    assert "worst of switch_stress_peak_v: xa.xload.xp5 gs at 6110.000 ns" in printed
    assert len(lines_starting(printed, "device xa.xload.xp")) == 5


def test_a_missing_pulse_fails(folder, write_raw):
    widths = PULSE_WIDTHS[:2] + PULSE_WIDTHS[3:]
    raw = pulses_raw(write_raw, widths=widths, rises=PULSE_RISES[:2] + PULSE_RISES[3:])
    with pytest.raises(MeasureError, match="expected pulses of"):
        pulses(raw, corner_in(folder))


def test_a_pulse_of_the_wrong_width_fails(folder, write_raw):
    widths = (PULSE_WIDTHS[0], 2 * PULSE_WIDTHS[1]) + PULSE_WIDTHS[2:]
    with pytest.raises(MeasureError, match=r"\[4 6 2 1.5 1 0.7 0.5\] ns"):
        pulses(pulses_raw(write_raw, widths=widths), corner_in(folder))


def test_no_release_fails(folder, write_raw):
    with pytest.raises(MeasureError, match="never released"):
        pulses(pulses_raw(write_raw, release=None), corner_in(folder))


def test_a_pulse_before_release_fails(folder, write_raw):
    with pytest.raises(MeasureError, match="before its release"):
        pulses(pulses_raw(write_raw, release=3.5 * US), corner_in(folder))


def test_rails_short_of_their_level_fail(folder, write_raw):
    with pytest.raises(MeasureError, match="never reaches its rail"):
        pulses(pulses_raw(write_raw, rail=0.95 * VH), corner_in(folder))


def test_a_switch_without_p4_fails(tmp_path, write_raw):
    write_netlist(tmp_path, ["xa"], drop="xp4 ")
    with pytest.raises(MeasureError, match="lacks"):
        pulses(pulses_raw(write_raw), corner_in(tmp_path))


def test_a_missing_stack_bias_fails(tmp_path, write_raw):
    write_netlist(tmp_path, ["xa"], stack=False)
    with pytest.raises(MeasureError, match="xstack"):
        pulses(pulses_raw(write_raw), corner_in(tmp_path))


def test_a_missing_node_fails(folder, write_raw):
    with pytest.raises(MeasureError, match="xa.n3"):
        pulses(pulses_raw(write_raw, drop=("v(xa.n3)",)), corner_in(folder))


def test_a_garbled_raw_file_fails(folder, monkeypatch, capsys):
    (folder / "pulses.raw").write_bytes(b"Title: * pulses\nNo. Variables: two\n")
    for name, value in (("SIGNOFF_VDD", VDD), ("SIGNOFF_VDD3", VDD3), ("SIGNOFF_VH", VH),
                        ("SIGNOFF_DIR", folder)):
        monkeypatch.setenv(name, str(value))
    assert post.main(["pulses"]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("post pulses: ")
    assert " = " not in captured.out


# LIGHT LOAD

def light_load_plants(peaks=(2.4, 2.35)):
    """x1ma holds the gate's 0.3 V alone. x500ua takes a spike on P1's gate-source and x50ua one
    on P4's gate-drain, each within 50 ns of an input edge, and x50ua has P4's drain-source
    settled at 2.05 V and its stack bias's PMOS at 2.7 V after the long on-time."""
    medium, light = peaks
    on, off = LIGHT_LOAD_RISES[-1], LIGHT_LOAD_RISES[-1] + LIGHT_LOAD_WIDTHS[-1]
    return [
        ("x500ua", "vh_load", spike(3.61 * US, GATE - medium)),
        ("x50ua", "g4", spike(off + 30 * NS, light)), ("x50ua", "n3", spike(off + 30 * NS, 0.2)),
        ("x50ua", "out", plateau(on + 2 * US, on + 12 * US, 2.05)),
        ("x50ua", "g4", plateau(on + 2 * US, on + 12 * US, 0.5)),
        ("x50ua", "xdut.xstack.kick", spike(off + 20 * NS, 2.7)),
        ("x50ua", "xdut.xstack.hold", spike(off + 20 * NS, 0.4)),
    ]


@pytest.fixture
def light_folder(tmp_path):
    write_netlist(tmp_path, LIGHT_LOAD_COPIES)
    return tmp_path


def light_raw(write_raw, copies=LIGHT_LOAD_COPIES, widths=LIGHT_LOAD_WIDTHS, **options):
    options.setdefault("plants", light_load_plants())
    return bench_raw(write_raw, copies, LIGHT_LOAD_END, LIGHT_LOAD_RISES, widths, **options)


def test_light_load_figures(light_folder, write_raw, capsys, parse_figures):
    light_load(light_raw(write_raw), corner_in(light_folder))
    printed = capsys.readouterr().out
    found = parse_figures(printed)

    assert found["switch_stress_peak_v"] == pytest.approx(2.4)
    assert "worst of switch_stress_peak_v: x500ua.xload.xp1 gs at 3610.000 ns" in printed
    assert found["switch_steady_margin_v"] == pytest.approx(-0.15)
    assert "worst of switch_steady_margin_v: x50ua.xload.xp4 ds" in printed
    assert found["stack_bias_peak_v"] == pytest.approx(2.7)
    assert "worst of stack_bias_peak_v: x50ua.xdut.xstack.xmp gs at 27620.000 ns" in printed
    assert found["stack_bias_steady_margin_v"] == pytest.approx(VDD + 0.1 - GATE)
    assert len(lines_starting(printed, "device ")) == 18
    assert "device x50ua.xload.xp4: peak 2.350 V gd at 27630.000 ns, steady 2.050 V ds at " in printed


def test_a_line_for_every_copy(light_folder, write_raw, capsys):
    light_load(light_raw(write_raw), corner_in(light_folder))
    lines = lines_starting(capsys.readouterr().out, "copy ")
    assert [line.split(":")[0] for line in lines] == ["copy x1ma", "copy x500ua", "copy x50ua"]
    assert lines[0].startswith("copy x1ma: peak 0.300 V (x1ma.xload.xp1 gs")
    assert lines[0].endswith("steady margin +1.600 V (x1ma.xload.xp1 gs at 1490.000 ns)")
    assert lines[1].startswith("copy x500ua: peak 2.400 V (x500ua.xload.xp1 gs at 3610.000 ns)")
    assert lines[2].startswith("copy x50ua: peak 2.700 V (x50ua.xdut.xstack.xmp gs at 27620.000 ns)")
    assert "steady margin -0.150 V (x50ua.xload.xp4 ds" in lines[2]


def test_worst_of_the_copies_in_the_other_order(light_folder, write_raw, capsys, parse_figures):
    light_load(light_raw(write_raw, plants=light_load_plants(peaks=(2.35, 2.4))), corner_in(light_folder))
    printed = capsys.readouterr().out
    assert parse_figures(printed)["switch_stress_peak_v"] == pytest.approx(2.4)
    assert "worst of switch_stress_peak_v: x50ua.xload.xp4 gd at 27630.000 ns" in printed


def test_a_missing_copy_fails(tmp_path, write_raw):
    write_netlist(tmp_path, LIGHT_LOAD_COPIES[:2])
    plants = [plant for plant in light_load_plants() if plant[0] != "x50ua"]
    raw = light_raw(write_raw, copies=LIGHT_LOAD_COPIES[:2], plants=plants)
    with pytest.raises(MeasureError, match="x50ua"):
        light_load(raw, corner_in(tmp_path))


def test_a_copy_missing_from_the_netlist_fails(tmp_path, write_raw):
    write_netlist(tmp_path, LIGHT_LOAD_COPIES[:2])
    with pytest.raises(MeasureError, match="x50ua"):
        light_load(light_raw(write_raw), corner_in(tmp_path))


def test_a_short_on_time_fails(light_folder, write_raw):
    widths = LIGHT_LOAD_WIDTHS[:-1] + (10 * US,)
    with pytest.raises(MeasureError, match="expected pulses of"):
        light_load(light_raw(write_raw, widths=widths), corner_in(light_folder))
