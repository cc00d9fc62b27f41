import pytest

from watlift.measure import MeasureError, flatten

RUN = """\
* flatten check
.include cells.spice
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {kit}/libs.tech/combined/continuous/models_fet.spice
xdut in out vdd 0 top
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
tran 10p 10n
.endc
.end
"""

CELLS = """\
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pull-down
.ends inv

* two stages
.subckt top in out vdd vss
x1 in mid vdd vss inv ; first stage
x2 mid out vdd gnd inv
xc mid vss sky130_fd_pr__cap_mim_m3_1 w = {2 * 5} l=10
xr mid vdd vss sky130_fd_pr__res_high_po_0p35 l=3.5
.ends
"""


def run_folder(tmp_path, cells=CELLS):
    (tmp_path / "run.sp").write_text(RUN.format(kit=tmp_path / "nokit"))
    (tmp_path / "cells.spice").write_text(cells)
    return tmp_path


def test_two_levels(tmp_path):
    devices = {device.name: device for device in flatten(run_folder(tmp_path), "xdut")}

    assert list(devices) == ["xdut.x1.xp", "xdut.x1.xn", "xdut.x2.xp", "xdut.x2.xn", "xdut.xc", "xdut.xr"]
    assert devices["xdut.x1.xp"].kind == "pmos"
    assert devices["xdut.x1.xp"].terminals == {"d": "xdut.mid", "g": "in", "s": "vdd", "b": "vdd"}
    assert devices["xdut.x1.xn"].terminals == {"d": "xdut.mid", "g": "in", "s": "0", "b": "0"}
    assert devices["xdut.x2.xn"].terminals == {"d": "out", "g": "xdut.mid", "s": "0", "b": "0"}
    assert devices["xdut.xc"].kind == "mim"
    assert devices["xdut.xc"].terminals == {"c0": "xdut.mid", "c1": "0"}
    assert devices["xdut.xr"].kind == "resistor"


def test_inner_instance_and_kit_instance(tmp_path):
    folder = run_folder(tmp_path)
    inner = flatten(folder, "xdut.x2")
    assert [device.name for device in inner] == ["xdut.x2.xp", "xdut.x2.xn"]
    assert inner[0].terminals["g"] == "xdut.mid"

    load = flatten(folder / "run.sp", "XLOAD")
    assert len(load) == 1 and load[0].terminals == {"c0": "out", "c1": "0"}


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("x2 mid out vdd gnd inv", "x2 mid out vdd gnd nosuch", "unknown subcircuit 'nosuch'"),
        ("xc mid vss sky130", "xc mid sky130", "takes 2"),
        ("x2 mid out vdd gnd inv", "x2 mid out vdd inv", "has 4 ports"),
        ("x1 in mid vdd vss inv", "x1 in mid vdd vss top", "recursive"),
        (".ends inv", ".ends top", "closes"),
    ],
)
def test_bad_netlists(tmp_path, old, new, message):
    folder = run_folder(tmp_path, CELLS.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        flatten(folder, "xdut")


def test_missing_pieces(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(MeasureError, match="no instance 'xnone'"):
        flatten(folder, "xnone")

    (folder / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        flatten(folder, "xdut")
