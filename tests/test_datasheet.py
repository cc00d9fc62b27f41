import pytest

from watlift.datasheet import holds, read_sweep, read_values, results_table
from watlift.measure import MeasureError

VALUES = """row,where,value,unit,netlist
delay_rise,tt,0.547,ns,schematic
delay_rise,ss_cold,0.986,ns,schematic
delay_rise_stretch,ss_cold,0.986,ns,schematic
coupling_q,ff_hot,0.90,,schematic
coupling_q,tt,0.75,,schematic
"""

ROWS = [
    {"name": "delay_rise", "figure": "edges.delay_rise_ns", "max": 1.5, "unit": "ns"},
    {"name": "delay_rise_stretch", "figure": "edges.delay_rise_ns", "max": 0.6, "unit": "ns", "stretch": True},
    {"name": "coupling_q", "figure": "coupling.coupling_q", "min": 0.65, "max": 0.85},
    {"name": "model_delay", "figure": "model.delay_error_pct", "max": 20, "unit": "%"},
]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def body(lines):
    return {line.split("  ")[0]: line for line in lines[5:-2]}


def test_values_by_row_and_corner(tmp_path):
    values = read_values(write(tmp_path, "values.csv", VALUES))
    assert values["delay_rise"] == {"tt": 0.547, "ss_cold": 0.986}
    assert values["coupling_q"]["ff_hot"] == 0.90


def test_table_status_and_source(tmp_path):
    values = read_values(write(tmp_path, "values.csv", VALUES))
    lines = body(results_table(ROWS, values, "build/run"))
    assert lines["delay_rise"].split()[-2:] == ["core", "met"]
    assert "0.547" in lines["delay_rise"] and "0.986" in lines["delay_rise"]
    assert lines["delay_rise_stretch"].endswith("missed (stretch)")
    assert lines["coupling_q"].endswith("missed")
    assert lines["model_delay"].split()[-3:] == ["model", "not", "run"]


def test_bounds_both_sides():
    row = {"min": 0.65, "max": 0.85}
    assert holds(row, 0.7) and not holds(row, 0.6) and not holds(row, 0.9)
    assert holds({"max": 1.5}, 1.5) and not holds({"min": 0}, -0.01)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "values.csv", VALUES.replace("0.547", "n/a"))
    with pytest.raises(MeasureError, match=":2:"):
        read_values(path)


def test_missing_column_and_file_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_values(write(tmp_path, "values.csv", "row,where,unit\ndelay_rise,tt,ns\n"))
    with pytest.raises(MeasureError, match="no values file"):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(MeasureError, match="no figures"):
        read_values(write(tmp_path, "empty.csv", "row,where,value,unit\n"))


def test_sweep_records(tmp_path):
    text = "corner,edge_ns,amplitude_mv,latch_mv\ntt,1,200,35.5\nss_cold,0.5,100,20\n"
    records = read_sweep(write(tmp_path, "sweep.csv", text))
    assert records == [("tt", 1.0, 200.0, 35.5), ("ss_cold", 0.5, 100.0, 20.0)]
    with pytest.raises(MeasureError, match=":3:"):
        read_sweep(write(tmp_path, "bad.csv", text.replace("20\n", "x\n")))
    with pytest.raises(MeasureError, match="missing"):
        read_sweep(write(tmp_path, "short.csv", "corner,edge_ns\ntt,1\n"))


def test_printed_figures_and_stamp(tmp_path):
    from watlift.datasheet import generated_line, read_printed
    log = write(tmp_path, "command.log", "input rise: NAND2 54.7 ps\nmodel_k_q = 0.742\ndelay_error_pct = 2.81\n")
    assert read_printed(log, ["model_k_q", "delay_error_pct"]) == {"model_k_q": 0.742, "delay_error_pct": 2.81}
    with pytest.raises(MeasureError, match="model_jitter_ps"):
        read_printed(log, ["model_k_q", "model_jitter_ps"])
    with pytest.raises(MeasureError, match="not a number"):
        read_printed(write(tmp_path, "bad.log", "model_k_q = nan0\n"), ["model_k_q"])
    assert generated_line("/work/clone/build/signoff/watlift").endswith("in build/signoff/watlift. Do not edit.")
