import shutil
from datetime import date
from pathlib import Path

import pytest

from watlift import crossing_note
from watlift.crossing_note import NoteError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
CONFIGURATION = "tests/cases/crossings/crossings.toml"
COMMAND = "signoff sim tests/cases/crossings/crossings.toml edges --corner ss_high_cold --out build/crossings"
DAY = date(2026, 12, 20)

# Two crossings, one run failed, the other outside the limits
COUPLING = '''coupling sf_cold: ngspice stopped: timestep too small; see build/crossings/spec/coupling/sf_cold/run.log
coupling ss_high_cold: coupling_q=0.9, coupling_qb=0.71
row coupling_q, not measured: the run at sf_cold failed
Not a sign-off. Configured netlists; runs in build/crossings/spec
'''


KNOWN_OUTPUT = (CASE / "signoff.log").read_text()
KNOWN_VALUES = CASE / "run" / "spec" / "values.csv"


def note(output=KNOWN_OUTPUT, values=KNOWN_VALUES, status=1):
    return crossing_note.document(CONFIGURATION, output, values, COMMAND, DAY, status, root=ROOT)


def values_file(folder, text):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def section(text, title):
    lines = text.splitlines()
    start = lines.index(title) + 2
    end = next((number for number in range(start, len(lines) - 1) if set(lines[number + 1]) in ({"-"}, {"~"})
                and len(lines[number + 1]) == len(lines[number])), len(lines))
    return "\n".join(lines[start:end]).strip()


# KNOWN RUN

def test_verdicts_are_transcribed():
    assert section(note(), "Verdicts").splitlines()[2:] == [
        "=======================  ===========  ===========  ============  =================================",
        "Row                      Limit        Worst        Crossing      Verdict",
        "=======================  ===========  ===========  ============  =================================",
        "delay_rise               at most 1.5  0.573678 ns  ss_high_cold  met on the schematic",
        "delay_fall               at most 1.5  0.618403 ns  ss_high_cold  met on the schematic",
        "distortion               at most 0.5  0.0466 ns    ss_high_cold  met on the schematic",
        "delay_rise_stretch       at most 0.6  0.573678 ns  ss_high_cold  met on the schematic (stretch)",
        "delay_fall_stretch       at most 0.6  0.618403 ns  ss_high_cold  missed on the schematic (stretch)",
        "stress_switching_peak    at most 2.2  2.293 V      ss_high_cold  missed on the schematic",
        "stress_switching_steady  at least 0   -0.186718 V  ss_high_cold  missed on the schematic",
        "stack_switching_peak     at most 2.2  2.04164 V    ss_high_cold  met on the schematic",
        "stack_switching_steady   at least 0   0.100001 V   ss_high_cold  met on the schematic",
        "=======================  ===========  ===========  ============  =================================",
    ]


def test_figures_come_from_values_table():
    table = section(note(), "edges").splitlines()
    assert table[1] == "Row                      Unit  ss_high_cold"
    assert "stress_switching_steady  V     -0.1867" in table
    assert "stack_switching_peak     V     2.042" in table
    assert "delay_fall               ns    0.6184" in table


def test_crossing_left_out_is_named():
    text = note()
    assert "The run left out the crossings sf_cold." in text
    assert "ss_high_cold  ss       1.98     5.94      7.92    -40       low" in text
    assert "\nsf_cold " not in section(text, "Corner crossings")


def test_run_line_names_command_date_and_status():
    text = note(status=1)
    assert f"``{COMMAND}`` finished on 2026-12-20 with exit status 1." in text
    assert '"Schematic of load_switch, watlift_driver, watlift_bias"' in text
    assert "Every run printed its figures." in text


def test_main_writes_note(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    log = tmp_path / "signoff.log"
    shutil.copy(CASE / "signoff.log", log)
    target = tmp_path / "crossings.rst"
    assert crossing_note.main([str(CASE / "crossings.toml"), str(tmp_path / "run"), str(log), str(target),
                               "--command", COMMAND, "--status", "0"]) == 0
    assert "with exit status 0." in target.read_text()


# SEVERAL CROSSINGS

def test_outside_count_and_failed_run(tmp_path):
    output = COUPLING.replace(
        "row coupling_q, not measured: the run at sf_cold failed",
        "row coupling_q, missed: 0.9 (at least 0.65, at most 0.85) at ss_high_cold; "
        "2 values from 0.7 to 0.9, 1 outside")
    values = values_file(tmp_path, "coupling_q,sf_cold,0.7,,configured\ncoupling_q,ss_high_cold,0.9,,configured\n")
    text = note(output, values)
    assert "coupling_q  at least 0.65, at most 0.85  0.9    ss_high_cold  missed, 1 of 2 outside" in text
    assert "coupling_q        0.7      0.9" in section(text, "coupling")
    assert ("* coupling at sf_cold: ngspice stopped: timestep too small; "
            "see build/crossings/spec/coupling/sf_cold/run.log") in text


def test_row_not_measured_keeps_reason(tmp_path):
    text = note(COUPLING, values_file(tmp_path, ""))
    assert "not measured, the run at sf_cold failed" in section(text, "Verdicts")
    assert "coupling_q        none     none" in section(text, "coupling")


# GARBLED OR MISSING INPUT

@pytest.mark.parametrize("line, words", [
    ("row delay_rise, passed: 0.57 ns (at most 1.5) at ss_high_cold", "unread row line"),
    ("row delay_rise, met: fast (at most 1.5)", "no worst figure"),
    ("SIGNOFF ERROR: the configuration does not read", "unread line"),
])
def test_garbled_output_fails(line, words):
    with pytest.raises(NoteError, match=words):
        note(KNOWN_OUTPUT + line + "\n")


@pytest.mark.parametrize("dropped, words", [
    ("Not a sign-off.", "no closing line"),
    ("edges ", "no run"),
    ("row ", "no row"),
])
def test_missing_output_fails(dropped, words):
    kept = "".join(line for line in KNOWN_OUTPUT.splitlines(keepends=True) if not line.startswith(dropped))
    with pytest.raises(NoteError, match=words):
        note(kept)


def test_row_outside_configuration_fails():
    with pytest.raises(NoteError, match="vh_current"):
        note(KNOWN_OUTPUT.replace("row distortion,", "row vh_current,"))


def test_sign_off_corner_fails():
    with pytest.raises(NoteError, match="corners tt"):
        note(KNOWN_OUTPUT.replace("edges ss_high_cold:", "edges tt:"))


def test_stray_value_fails(tmp_path):
    values = values_file(tmp_path, KNOWN_VALUES.read_text().split("\n", 1)[1]
                         + "function_typical,ss_high_cold,0,,schematic\n")
    with pytest.raises(NoteError, match="function_typical"):
        note(values=values)


def test_error_of_signoff_comes_before_missing_values(tmp_path):
    with pytest.raises(NoteError, match="SIGNOFF ERROR"):
        note("SIGNOFF ERROR: the configuration does not read\n", tmp_path / "values.csv")


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\ndelay_rise,ss_high_cold,fast,ns\n", "not a number"),
    ("row,where,unit\ndelay_rise,ss_high_cold,ns\n", "columns value missing"),
    ("row,where,value,unit\ndelay_rise,ss_high_cold,0.5,ns\ndelay_rise,ss_high_cold,0.6,ns\n", "second value"),
])
def test_garbled_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(NoteError, match=words):
        crossing_note.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(NoteError, match="no values file"):
        crossing_note.read_values(tmp_path / "values.csv")


def test_missing_log_leaves_note(tmp_path):
    target = tmp_path / "crossings.rst"
    target.write_text("earlier note\n")
    assert crossing_note.main([str(CASE / "crossings.toml"), str(CASE / "run"), str(tmp_path / "signoff.log"),
                               str(target), "--command", COMMAND, "--status", "1"]) == 2
    assert target.read_text() == "earlier note\n"


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('include = "tests/cases/crossings/rows.toml"\n')
    with pytest.raises(NoteError, match="adds no corner"):
        crossing_note.read_configuration(path, ROOT)


def test_corner_table_of_the_5x_mode():
    corner = {"name": "ss_high_cold", "process": "ss", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low",
              "params": {"vdd4": 7.92, "vh": 9.9}}
    table = crossing_note.corner_table([corner], "vdd4")
    assert "VDD4 (V)" in table[1]
    assert table[3].split()[:5] == ["ss_high_cold", "ss", "1.98", "7.92", "9.90"]
    assert crossing_note.corner_table([corner])[3].split()[3] == "none"
