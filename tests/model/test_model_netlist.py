from pathlib import Path

import pytest

from watlift.measure import MeasureError
from watlift.model import netlist

CASES = Path(__file__).resolve().parents[1] / "cases" / "model"


def extracted():
    return netlist.subcircuit((CASES / "core_extracted.spice").read_text(), "watlift_core")


@pytest.mark.parametrize("text, value", [("80f", 80e-15), ("2.1meg", 2.1e6), ("7.6", 7.6),
                                         ("1.17935e-15", 1.17935e-15), ("3k", 3e3), ("-2m", -2e-3)])
def test_spice_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1x", "1.2.3", "f80"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(MeasureError):
        netlist.spice_number(text)


def test_coupling_mims_by_plate_nets():
    sizes = netlist.coupling_mims(extracted())
    assert sizes == {"a_on": [(7.6, 7.6)], "b_on": [(7.6, 7.6)], "a_off": [(7.6, 7.6)], "b_off": [(6.0, 5.0)]}


def test_coupling_mims_schematic_form_with_multiplier():
    core = netlist.subcircuit((CASES / "core_schematic.spice").read_text(), "watlift_core")
    sizes = netlist.coupling_mims(core)
    assert sizes["b_on"] == [(7.6, 7.6), (7.6, 7.6)]
    assert sizes["a_off"] == [(7.6, 7.6)]


def test_coupling_mims_missing_path_raises():
    text = (CASES / "core_extracted.spice").read_text().replace("X25 q mid_off", "X25 q mid_x")
    with pytest.raises(MeasureError, match="b_off"):
        netlist.coupling_mims(netlist.subcircuit(text, "watlift_core"))


def test_coupling_mims_garbled_size_raises():
    text = (CASES / "core_extracted.spice").read_text().replace("l=5 w=6", "l=5 w=6u")
    with pytest.raises(MeasureError, match="plain number"):
        netlist.coupling_mims(netlist.subcircuit(text, "watlift_core"))


def test_wiring_between_sums_both_orders():
    assert netlist.wiring_between(extracted(), "q", "mid_off") == pytest.approx(6.0e-15)
    assert netlist.wiring_between(extracted(), "drive_on", "mid_on") == 0.0


def test_subcircuit_joins_continuations_and_drops_comments():
    driver = netlist.subcircuit((CASES / "core_extracted.spice").read_text(), "watlift_driver")
    assert driver.lines[0].endswith("ps=13.16")
    assert driver.lines[1] == "cwon drive_on vss 4f"


def test_subcircuit_missing_or_twice_raises():
    text = (CASES / "core_extracted.spice").read_text()
    with pytest.raises(MeasureError, match="no subcircuit"):
        netlist.subcircuit(text, "watlift_bias")
    with pytest.raises(MeasureError, match="2 times"):
        netlist.subcircuit(text + text, "watlift_core")
    with pytest.raises(MeasureError, match="no .ends"):
        netlist.subcircuit(text.replace(".ends watlift_driver", ""), "watlift_core")


def test_probe_view_adds_ports():
    view = netlist.probe_view(extracted(), ["q", "qb"], "watlift_core_probe")
    first = view.splitlines()[0]
    assert first == ".subckt watlift_core_probe drive_on drive_off tap2 gate vdd3 vh vss q qb"
    assert view.rstrip().endswith(".ends watlift_core_probe")


def test_probe_view_unknown_net_raises():
    with pytest.raises(MeasureError, match="no net"):
        netlist.probe_view(extracted(), ["qx"], "probe")
    with pytest.raises(MeasureError, match="already a port"):
        netlist.probe_view(extracted(), ["gate"], "probe")


def test_instance_masters_and_definitions():
    text = (CASES / "core_extracted.spice").read_text()
    assert "sky130_fd_pr__cap_mim_m3_1" in netlist.instance_masters(text)
    assert netlist.defined_names(text) == {"watlift_core", "watlift_driver"}
