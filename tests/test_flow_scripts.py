import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
sys.path.insert(0, str(ROOT / "flow/sequencer"))

import check  # noqa: E402
import subckt  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    spice_pins, spice_empty = subckt.kit_cells(KIT / "spice/sky130_fd_sc_hd.spice")
    cdl_pins, cdl_empty = subckt.kit_cells(KIT / "cdl/sky130_fd_sc_hd.cdl")
    return spice_pins, cdl_pins, spice_empty & cdl_empty


# DECK NETLIST

def test_kit_cells_without_devices(kit):
    _, _, empty = kit
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in empty
    assert "sky130_fd_sc_hd__fill_1" in empty
    assert "sky130_fd_sc_hd__decap_3" not in empty
    assert "sky130_fd_sc_hd__conb_1" not in empty


def test_routed_netlist_to_deck(kit):
    lines = subckt.convert(CASES / "routed.cdl", *kit)
    assert lines == [
        ".subckt sequencer clk pg in ready gated_n vdd vss",
        "Xarmed_reg clknet_0_clk net pg vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1",
        "Xinput_gate in ready vss vss vdd vdd gated_n sky130_fd_sc_hd__nand2_2",
        "Xready_reg clknet_0_clk armed pg vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1",
        "Xarmed_reg_1 vss vss vdd vdd net _unconnected_0 sky130_fd_sc_hd__conb_1",
        "Xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_1",
        ".ends sequencer",
    ]


def test_rail_on_wrong_supply_fails(kit):
    with pytest.raises(subckt.NetlistError, match="VNB is on VDD"):
        subckt.convert(CASES / "wrong_rail.cdl", *kit)


def test_truncated_netlist_fails(kit):
    with pytest.raises(subckt.NetlistError, match="no complete subcircuit"):
        subckt.convert(CASES / "truncated.cdl", *kit)


def test_missing_netlist_fails(kit):
    with pytest.raises(OSError):
        subckt.convert(CASES / "absent.cdl", *kit)


# TIMING SESSIONS

def test_session_figures():
    figures = check.parse_session((CASES / "session_slow.txt").read_text(), "slow")
    assert figures == {
        "constraints_clean": 1,
        "setup_slack_ns": 0.1528,
        "hold_slack_ns": 0.6063,
        "antenna_violations": 0,
        "unrouted_nets": 0,
    }


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners(order):
    sessions = [check.parse_session((CASES / f"session_{corner}.txt").read_text(), corner) for corner in order]
    assert check.combine(sessions, 4) == {"setup_slack_ns": 0.1528, "hold_slack_ns": 0.1458, "violations": 7}


@pytest.mark.parametrize(
    "change, message",
    [
        (("flow_check unrouted_nets 0\n", ""), "no unrouted_nets"),
        (("flow_check setup_slack_ns 0.1528", "flow_check setup_slack_ns 0.15.28"), "unparsed value"),
        (("flow_check setup_slack_ns 0.1528", "flow_check setup_slack_ns 1e+30"), "nothing constrains it"),
        (("flow_check hold_slack_ns 0.6063", "flow_check hold_slack_ns inf"), "nothing constrains it"),
        (("flow_check antenna_violations 0", "flow_check antenna_violations 0 nets"), "unparsed line"),
        (("flow_check unrouted_nets 0", "flow_check unrouted_nets 0\nflow_check unrouted_nets 0"), "printed twice"),
        (("flow_check constraints_clean 1", "flow_check constraints_clean 0"), "check_setup"),
    ],
)
def test_garbled_session_fails(change, message):
    text = (CASES / "session_slow.txt").read_text().replace(*change)
    with pytest.raises(check.CheckError, match=message):
        check.parse_session(text, "slow")


# ROUTING REPORT

def test_drc_report_count():
    assert check.drc_count(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2


def test_clean_drc_report():
    assert check.drc_count(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


def test_drc_report_against_log_fails():
    with pytest.raises(check.CheckError, match="lists 0 violations"):
        check.drc_count(CASES / "route_drc_clean.rpt", CASES / "route_two.log")


def test_garbled_drc_report_fails():
    with pytest.raises(check.CheckError, match="unparsed line"):
        check.drc_count(CASES / "route_drc_garbled.rpt", CASES / "route_two.log")


def test_log_without_count_fails():
    with pytest.raises(check.CheckError, match="no final violation count"):
        check.drc_count(CASES / "route_drc_clean.rpt", CASES / "session_slow.txt")


def test_missing_drc_report_fails():
    with pytest.raises(OSError):
        check.drc_count(CASES / "absent.rpt", CASES / "route_clean.log")
