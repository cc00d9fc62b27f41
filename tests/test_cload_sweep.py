import csv
import tomllib
from datetime import date
from pathlib import Path

import pytest

from watlift import cload_sweep
from watlift.cload_sweep import SweepError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cload_sweep"
TEMPLATE = (ROOT / "benches" / "stack_cload.spice").read_text()
OUTPUT = (CASE / "signoff.log").read_text()
VALUES = CASE / "run" / "spec" / "values.csv"
LOADS, CORNERS = (0, 1000), ("tt", "ff_cold")
REASON = "the block bench has no VDD domain"
IDENTITY = {"commit": "0123456789ab", "digest": "fedcba987654", "changed": False, "error": None}


def records(output=OUTPUT, values=VALUES, corners=CORNERS):
    return cload_sweep.collect(output, values, LOADS, corners, 2.2)


def record(found, load, corner):
    return next(entry for entry in found if entry["cload_pf"] == load and entry["corner"] == corner)


# DECKS

def test_deck_sets_the_load():
    deck = cload_sweep.write_deck(TEMPLATE, 300)
    assert ".param cload=300p" in deck.splitlines()
    assert ".param cload=100p" not in deck
    assert deck.splitlines()[0] == TEMPLATE.splitlines()[0]
    assert len(deck.splitlines()) == len(TEMPLATE.splitlines())


def test_deck_without_capacitor_at_zero():
    deck = cload_sweep.write_deck(TEMPLATE, 0)
    assert ".param cload=0p" in deck.splitlines()
    assert not any(line.startswith("cload ") for line in deck.splitlines())
    assert len(deck.splitlines()) == len(TEMPLATE.splitlines()) - 1
    assert "xrout out 0 0" in deck


@pytest.mark.parametrize("template, load, words", [
    (TEMPLATE.replace(".param cload=100p", "* no load"), 10, "0 cload parameter lines"),
    (TEMPLATE + ".param cload=1p\n", 10, "2 cload parameter lines"),
    (TEMPLATE.replace("cload out 0 {cload}", "cwire out 0 {cload}"), 0, "0 cload capacitors"),
])
def test_deck_template_must_hold_one_load(template, load, words):
    with pytest.raises(SweepError, match=words):
        cload_sweep.write_deck(template, load)


# CONFIGURATION

def test_configuration_has_a_bench_and_rows_for_each_load():
    settings = tomllib.loads(cload_sweep.configuration(LOADS, 2.2, 0.0, REASON))
    assert settings["include"] == "signoff/watlift.toml"
    assert [bench["deck"] for bench in settings["bench"]] == ["build/cload_sweep/cload_0p.spice",
                                                              "build/cload_sweep/cload_1000p.spice"]
    assert {bench["post"] for bench in settings["bench"]} == {"python3 -m watlift.post stack_cload"}
    rows = {row["name"]: row for row in settings["spec"]}
    assert len(rows) == 2 * len(cload_sweep.FIGURES)
    assert rows["cload_1000p_p3_peak_v"] == {"name": "cload_1000p_p3_peak_v", "figure": "cload_1000p.p3_peak_v",
                                             "max": 2.2, "unit": "V", "reason": REASON}
    assert rows["cload_0p_switch_steady_margin_v"]["min"] == 0
    assert rows["cload_0p_out_fall_ns"]["stretch"] is True
    assert "max" not in rows["cload_0p_out_fall_ns"] and "min" not in rows["cload_0p_out_fall_ns"]


def test_limits_come_from_the_project_rows():
    peak, margin, reason = cload_sweep.limits()
    assert (peak, margin) == (2.2, 0.0)
    assert reason.startswith(REASON)


def test_missing_limit_row_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "watlift.toml").write_text('[[spec]]\nname = "switch_block_peak"\nmax = 2.2\n')
    with pytest.raises(SweepError, match="switch_block_steady"):
        cload_sweep.limits(root=tmp_path)


def test_sim_command_names_every_bench():
    command = cload_sweep.sim_command(LOADS)
    assert command[:5] == ["signoff", "sim", "build/cload_sweep/cload_sweep.toml", "cload_0p", "cload_1000p"]
    assert command[5:] == ["--corner", "tt,ss_cold,ff_cold", "--samples", "0", "-j", "3",
                           "--out", "build/cload_sweep/run"]


# RESULTS

def test_figures_from_values_table():
    found = records()
    slow = record(found, 1000, "tt")
    assert slow["p1_peak_v"] == 2.1275
    assert slow["switch_stress_peak_v"] == pytest.approx(6.19124)
    assert record(found, 1000, "ff_cold")["p4_peak_v"] == pytest.approx(6.59773)
    assert slow["out_fall_ns"] == pytest.approx(3281.87)
    assert slow["status"] == "over 2.2 V"


def test_failed_run_keeps_its_reason_and_its_neighbour_its_figures():
    found = records()
    failed = record(found, 0, "ff_cold")
    assert failed["status"].startswith("failed: ngspice stopped: timestep too small")
    assert "switch_stress_peak_v" not in failed
    # The other corner's rows lost their values, so its summary line serves.
    kept = record(found, 0, "tt")
    assert kept["switch_stress_peak_v"] == 1.9922
    assert kept["stack_bias_peak_v"] == 2.0399
    assert kept["out_rise_ns"] == 1.0644
    assert kept["status"] == "within 2.2 V"
    assert cload_sweep.failed(found) == [failed]
    assert {(entry["cload_pf"], entry["corner"]) for entry in cload_sweep.over_limit(found, 2.2)} == {
        (1000, "tt"), (1000, "ff_cold")}


def test_corner_that_did_not_run_fails():
    found = records(corners=("tt", "ss_cold"))
    assert record(found, 1000, "ss_cold")["status"] == "failed: signoff printed no run"
    assert len(found) == 4


def test_figure_missing_everywhere_fails():
    output = OUTPUT.replace(", out_fall_ns=6.1708", "")
    kept = record(records(output), 0, "tt")
    assert kept["status"] == "failed: no out_fall_ns; the run at ff_cold failed"


def test_garbled_output_fails_every_run():
    found = records(OUTPUT + "SIGNOFF ERROR: the configuration does not read\n")
    assert len(found) == 4
    assert all(entry["status"].startswith("failed: line 26: unread line") for entry in found)


def test_missing_values_file_fails_every_run(tmp_path):
    found = records(values=tmp_path / "values.csv")
    assert {entry["status"] for entry in found} == {f"failed: {tmp_path / 'values.csv'}: no values file"}


def test_summary_figures_skip_words():
    assert cload_sweep.summary_figures("a_v=1.5, b_v=none, c_ns=2e3 and 4 more") == {"a_v": 1.5, "c_ns": 2000.0}


# OUTPUTS

def test_table_file_keeps_failed_runs(tmp_path):
    path = tmp_path / "cload_sweep.csv"
    cload_sweep.write_table(records(), path)
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["cload_pf"], row["corner"]) for row in rows] == [("0", "tt"), ("0", "ff_cold"),
                                                                 ("1000", "tt"), ("1000", "ff_cold")]
    assert rows[1]["switch_stress_peak_v"] == "" and rows[1]["status"].startswith("failed: ngspice")
    assert rows[2]["p1_peak_v"] == "2.1275" and rows[2]["status"] == "over 2.2 V"


def test_note_states_results_failures_and_run():
    command = cload_sweep.sim_command(LOADS)
    text = cload_sweep.document(records(), IDENTITY, command, date(2026, 12, 21), 1, 2.2, 0.0, False)
    assert "A device exceeds 2.2 V from 1000 pF on (at ff_cold and tt)" in text
    assert "largest switch-device voltage is 6.60 V, at 1000 pF and ff_cold" in text
    assert "The settled margin is negative at 1000 pF." in text
    assert "as committed in 0123456789ab" in text
    assert "* 0 pF at ff_cold: ngspice stopped: timestep too small" in text
    assert f"``{' '.join(command)}``, which finished on 2026-12-21 with exit status 1." in text
    table = [line for line in text.splitlines() if line.startswith(("0 ", "1000 "))]
    assert table[0].split() == ["0", "tt", "1.795", "1.957", "1.986", "1.992", "1.992", "2.040", "0.029",
                                "0.029", "1.1", "6.2", "within", "2.2", "V"]
    assert table[1].split() == ["0", "ff_cold", "failed"]


def test_note_names_a_stack_bias_off_its_commit():
    changed = dict(IDENTITY, changed=True)
    assert "with changes over commit 0123456789ab" in cload_sweep.identity_text(changed)
    unread = dict(IDENTITY, commit=None, error="git not found")
    assert "could not be read (git not found)" in cload_sweep.identity_text(unread)


def test_plot_is_written(tmp_path):
    path = tmp_path / "cload.png"
    cload_sweep.plot(records(), CORNERS, 2.2, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
