import numpy as np
import pytest

from watlift import post
from watlift.measure import MeasureError, read_raw

RUN_SP = """* five-device switch
.include cells.spice
xa vdd gate rig5
.end
"""

CELLS = """.subckt rig5 vdd gate
xdut vdd gate n1 watlift5
xload gate n1 vdd load_switch5
.ends rig5
.subckt watlift5 vdd gate tap
xseq gate vdd sequencer
xmn gate vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends watlift5
.subckt sequencer a b
xmf a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sequencer
.subckt load_switch5 gate tap vh
xp1 n1 gate vh vh sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 n2 tap n1 n1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp3 n3 tap n2 n2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp4 n4 tap n3 n3 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp5 0 tap n4 n4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends load_switch5
"""


@pytest.fixture
def mode5():
    post.MODE = post.MODES["5"]
    yield post.MODE
    post.MODE = post.MODES["4"]


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_SP)
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def test_covered_set_leaves_out_the_sequencer_and_the_switch(run_folder, mode5):
    covered, load = post.device_sets(run_folder, ["xa"])
    assert [device.name for device in covered] == ["xa.xdut.xmn"]
    assert load == []
    assert post.limited_pairs(["xa"]) == {}


def test_switch_has_five_devices(run_folder, mode5):
    switch = post.switch_devices(run_folder, "xa.xload")
    assert [device.name for device in switch] == [f"xa.xload.xp{index}" for index in range(1, 6)]


def test_a_four_device_switch_fails(run_folder, mode5):
    (run_folder / "cells.spice").write_text(CELLS.replace("xp5 0 tap n4 n4", "* no p5"))
    with pytest.raises(MeasureError):
        post.switch_devices(run_folder, "xa.xload")


def test_corner_reads_vdd4(mode5):
    corner = post.Corner({"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD4": "7.2", "SIGNOFF_VH": "9.0",
                          "SIGNOFF_DIR": "."})
    assert corner.gate_level == pytest.approx(8.1)
    with pytest.raises(MeasureError):
        post.Corner({"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD3": "5.4", "SIGNOFF_VH": "9.0",
                     "SIGNOFF_DIR": "."})


def test_inner_nodes_rest_on_the_taps_from_the_top(mode5):
    assert mode5.inner_taps == [("n1", "tap4"), ("n2", "tap3"), ("n3", "tap2"), ("n4", "tap1")]
    assert post.MODES["4"].inner_taps == [("n1", "tap3"), ("n2", "tap2"), ("n3", "tap1")]


def test_tap_errors_in_fifths_of_vh(write_raw, mode5):
    # tap3 sits 50 mV low from 1 us, the other taps on their shares.
    time = [0, 1e-6, 2e-6]
    vh = [9.0, 9.0, 9.0]
    names = ["time", "v(xa.vh)"] + [f"v(xa.tap{index})" for index in range(1, 5)]
    columns = [time, vh, [1.8] * 3, [3.6] * 3, [5.4, 5.35, 5.35], [7.2] * 3]
    raw = read_raw(write_raw(names, columns))
    errors = post.tap_errors(raw, "xa")
    assert sorted(errors) == ["tap1", "tap2", "tap3", "tap4"]
    (tap, _), worst = post.worst_tap_error(raw, "xa", [(1.5e-6, 1.5e-6)])
    assert (tap, worst) == ("tap3", pytest.approx(0.05))
    (tap, _), worst = post.worst_tap_error(raw, "xa", [(0, 0.5e-6)])
    assert worst == pytest.approx(0.025)


def test_mode_option_and_reset(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD4", "7.2")
    monkeypatch.setenv("SIGNOFF_VH", "9.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD3", raising=False)
    assert post.main(["function", "--mode", "5"]) == 1
    assert post.MODE is post.MODES["4"]
    assert post.main(["function", "--mode", "6"]) == 2
    assert np.isclose(post.Corner({"SIGNOFF_VDD": "1", "SIGNOFF_VDD3": "3", "SIGNOFF_VH": "4",
                                   "SIGNOFF_DIR": "."}).gate_level, 3.5)
