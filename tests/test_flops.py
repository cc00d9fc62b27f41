import csv
from pathlib import Path

import numpy as np
import pytest

from watlift import flops
from watlift.flops import CASES, FF_COLD, LOADS, TT, Run
from watlift.measure import Device, MeasureError

from conftest import raw_bytes

US = 1e-6
CELLS = Path("/build/kit_cells.spice")
MODELS = Path("/kit/sky130.lib.spice")
PFET = "sky130_fd_pr__pfet_01v8_hvt"
X12 = Device("xdut.x12", "pmos", PFET,
             {"d": "xdut.a_543_47#", "g": "xdut.a_27_47#", "s": "xdut.a_651_413#", "b": "vdd"})


def write_raw(path, waves):
    path.write_bytes(raw_bytes(list(waves), list(waves.values())))


def dfrtp_waves(q_rises_at=2.501 * US):
    """Case a at ff_cold: supply ramp, clock from 1.5 us, release at 2.2 us, a kick on a_651_413#."""
    time = np.linspace(0, 4.5 * US, 45001)
    vdd = np.clip(time / US, 0, 1) * 1.98
    clock = np.where((time >= 1.5 * US) & (((time - 1.5 * US) % US) < 0.5 * US), 1.98, 0.0)
    kicked = np.where((time > 2.2 * US) & (time < 2.5 * US), 2.3, vdd)
    return {
        "time": time,
        "v(vdd)": vdd,
        "v(clk)": clock,
        "v(d)": vdd,
        "v(rb)": np.where(time > 2.2 * US, 1.98, 0.0),
        "v(q)": np.where(time > q_rises_at, 1.98, 0.0),
        "v(xdut.a_543_47#)": np.zeros_like(time),
        "v(xdut.a_27_47#)": 1.98 - clock,
        "v(xdut.a_651_413#)": kicked,
    }


# DECKS

def test_reset_deck_holds_cell_ramp_and_release():
    text = flops.deck_text(Run(CASES[0], FF_COLD, LOADS[0]), CELLS, MODELS, ["q"], "a.raw")

    assert text.splitlines()[0].startswith("* dfrtp_1 case a at ff_cold")
    assert f".lib {MODELS} ff" in text
    assert f".include {CELLS}" in text
    assert ".temp -40" in text
    assert ".options method=gear" in text
    assert "vsupply supply 0 pwl(0 0 1e-06 1.98)" in text
    assert "rsupply supply vdd 1" in text
    assert "vrb rb_src 0 pwl(0 0 2.2e-06 0 2.2001e-06 1.98)" in text
    assert "rrb rb_src rb 50" in text
    assert "xdut clk d rb 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1" in text
    assert "xload q 0 0 vdd vdd qn sky130_fd_sc_hd__inv_1" in text
    assert "set num_threads=1" in text
    assert "tran 0.1n 4.5e-06 0 1e-09" in text
    assert " uic" not in text


def test_set_deck_releases_set_then_drops_data():
    text = flops.deck_text(Run(CASES[1], TT, LOADS[1]), CELLS, MODELS)

    assert f".lib {MODELS} tt" in text
    assert ".temp 27" in text
    assert "xdut clk d sb 0 0 vdd vdd q sky130_fd_sc_hd__dfstp_1" in text
    assert "vsb sb_src 0 pwl(0 0 1.2e-06 0 1.2001e-06 1.8)" in text
    assert "vd d_src 0 pwl(0 0 1e-06 1.8 2.2e-06 1.8 2.2001e-06 0)" in text
    assert "cload q 0 5f" in text


def test_subcircuit_copied_line_for_line():
    library = "* kit\n.subckt cell_a A Y\nX0 Y A VPWR VPB pfet w=1\n.ends\n.subckt cell_b A Y\n.ends\n"

    assert flops.subcircuit_text(library, "cell_a") == ".subckt cell_a A Y\nX0 Y A VPWR VPB pfet w=1\n.ends\n"
    with pytest.raises(MeasureError, match="not in the kit"):
        flops.subcircuit_text(library, "cell_c")
    with pytest.raises(MeasureError, match="no .ends"):
        flops.subcircuit_text(".subckt cell_a A Y\nX0 Y A VPWR VPB pfet\n", "cell_a")


def test_every_kit_transistor_has_one_stage():
    text = flops.cell_library().read_text(encoding="latin-1")
    for case in CASES:
        devices = [line.split()[0].lower() for line in flops.subcircuit_text(text, case.cell).splitlines()
                   if line.lower().startswith("x")]
        staged = [device for members in flops.STAGES[case.cell].values() for device in members]
        assert sorted(staged) == sorted(devices)


# MEASUREMENT

def test_measure_finds_the_kick(tmp_path):
    deck = tmp_path / "a.sp"
    write_raw(deck.with_suffix(".raw"), dfrtp_waves())
    result = flops.measure(Run(CASES[0], FF_COLD, LOADS[0]), deck, [X12])

    assert result.peak.value == pytest.approx(2.3)
    assert (result.peak.device, result.peak.pair) == ("xdut.x12", "ds")
    assert result.label(result.peak) == "X12 ds (master feedback PMOS)"
    assert result.steady.value == pytest.approx(2.3)
    assert result.held_until == pytest.approx(2.5 * US, abs=1e-9)
    with deck.with_suffix(".csv").open() as handle:
        assert len(list(csv.reader(handle))) == 5


def test_steady_windows_skip_the_settling_after_edges(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, dfrtp_waves())
    windows = flops.steady_windows(flops.read_raw(path), CASES[0], FF_COLD)

    assert windows[0][0] == pytest.approx(1.55 * US, abs=1e-9)
    assert windows[0][1] == pytest.approx(1.995 * US, abs=1e-9)
    assert (pytest.approx(2.25 * US, abs=1e-9), pytest.approx(2.495 * US, abs=1e-9)) in windows
    assert all(stop <= 4.495 * US + 1e-9 for _, stop in windows)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        flops.measure(Run(CASES[0], FF_COLD, LOADS[0]), tmp_path / "a.sp", [X12])


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: * flop\nno header here\n\x00\x17\x99")
    with pytest.raises(MeasureError):
        flops.measure(Run(CASES[0], FF_COLD, LOADS[0]), tmp_path / "a.sp", [X12])


def test_short_run_fails(tmp_path):
    waves = {name: values[:30001] for name, values in dfrtp_waves().items()}
    write_raw(tmp_path / "a.raw", waves)
    with pytest.raises(MeasureError, match="before"):
        flops.measure(Run(CASES[0], FF_COLD, LOADS[0]), tmp_path / "a.sp", [X12])


def test_q_at_the_wrong_edge_fails(tmp_path):
    write_raw(tmp_path / "a.raw", dfrtp_waves(q_rises_at=3.5 * US))
    with pytest.raises(MeasureError, match="Q did not go 0 to 1"):
        flops.measure(Run(CASES[0], FF_COLD, LOADS[0]), tmp_path / "a.sp", [X12])


# RUNS

def test_failed_simulator_fails(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("* nothing\n.end\n")
    with pytest.raises(MeasureError, match="exited with 1"):
        flops.run_decks([deck], command=("false",))


def test_study_failure_exits_nonzero(tmp_path, monkeypatch):
    def failing_study():
        raise MeasureError("a_ff_cold_inv1.raw: no data")

    monkeypatch.setattr(flops, "study", failing_study)
    monkeypatch.setattr(flops, "DOCUMENT", tmp_path / "flop_study.rst")
    assert flops.main() == 1
    assert not (tmp_path / "flop_study.rst").exists()
