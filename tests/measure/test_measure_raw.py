import numpy as np
import pytest

from watlift.measure import MeasureError, read_raw
from watlift.measure.raw import main

NAMES = ["time", "v(gate)", "v(xdut.xcore.q)", "i(vvh)"]


def columns():
    time = np.linspace(0, 4e-9, 9)
    return [time, 7.2 - 0.45 * np.arange(9), np.full(9, 5.4), -1e-6 * np.arange(9)]


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(write_raw, binary):
    raw = read_raw(write_raw(NAMES, columns(), binary), ["v(gate)", "i(vvh)"])

    assert raw.names == NAMES
    assert raw.time[-1] == pytest.approx(4e-9, abs=1e-24)
    assert raw["V(GATE)"][2] == pytest.approx(6.3)
    assert raw.node("xdut.xcore.q")[5] == 5.4
    assert raw["vvh#branch"][3] == pytest.approx(-3e-6)
    assert not raw.node("0").any() and not raw.node("gnd").any()


def test_truncated_binary(write_raw):
    path = write_raw(NAMES, columns())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="data bytes"):
        read_raw(path)


def test_truncated_ascii(write_raw):
    path = write_raw(NAMES, columns(), binary=False)
    text = path.read_text()
    path.write_text(text[: text.rindex(" 8\t")])
    with pytest.raises(MeasureError, match="values"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new",
    [
        ("No. Variables: 4", "No. Variables: four"),
        ("No. Variables: 4", "No. Variables: 5"),
        ("No. Points: 9", "No. Points: 10"),
        ("Plotname: Transient Analysis\n", ""),
        ("Variables:\n", "Variables\n"),
        ("Binary:", "Binry:"),
        ("Flags: real", "Flags: complex"),
    ],
)
def test_garbled_header(write_raw, old, new):
    path = write_raw(NAMES, columns())
    blob = path.read_bytes()
    assert old.encode() in blob
    path.write_bytes(blob.replace(old.encode(), new.encode(), 1))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_bad_values(write_raw):
    data = columns()
    data[2][4] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        read_raw(write_raw(NAMES, data))

    data = columns()
    data[0][[3, 4]] = data[0][[4, 3]]
    with pytest.raises(MeasureError, match="backwards"):
        read_raw(write_raw(NAMES, data))


def test_missing_names(write_raw, tmp_path):
    path = write_raw(NAMES, columns())
    with pytest.raises(MeasureError, match="v\\(tap3\\)"):
        read_raw(path, ["v(gate)", "v(tap3)"])
    with pytest.raises(MeasureError):
        read_raw(path).node("xdut.qb")
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_listing(write_raw, capsys):
    assert main([str(write_raw(NAMES, columns()))]) == 0
    listing = capsys.readouterr().out
    assert "v(xdut.xcore.q)" in listing and "9 points" in listing
    assert main(["/nonexistent.raw"]) == 1
