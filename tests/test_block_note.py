from datetime import date

import pytest

from watlift import block_note

STACK = """switch_fast_peak_v = 2.1
switch_steady_margin_v = 0.02
stack_bias_steady_margin_v = 0.03
node_tap_error_v = 0.04
tap_drift_burst_v = 0.001
tap_drift_1mhz_v = 0.002
switch_drop_v = 0.3
pair xload.xp1 ds: peak 3.900 V at 10100.000 ns, steady 1.800 V at 5000.000 ns
pair xload.xp1 gs: peak 1.700 V at 2000.000 ns, steady 1.850 V at 5000.000 ns
fast pair xload.xp1 ds: peak 2.100 V at 2000.500 ns
fast pair xload.xp1 gs: peak 1.700 V at 2000.000 ns
"""

CLOAD = """switch_stress_peak_v = 5.5
switch_steady_margin_v = -1.0
stack_bias_peak_v = 5.5
stack_bias_steady_margin_v = -1.0
out_rise_ns = 40
out_fall_ns = 60
pair xload.xp1 gd: peak 5.500 V at 2000.000 ns, steady 2.800 V at 2500.000 ns
"""


def write_run(folder, corner, stack=STACK, cload=CLOAD):
    for bench, text in (("stack", stack), ("stack_cload", cload)):
        path = folder / "spec" / bench / corner
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)


def test_fast_peaks_in_the_stack_table(tmp_path):
    write_run(tmp_path, "ss_cold")
    text = block_note.document(tmp_path, ["ss_cold"], "make it", 1, date(2026, 12, 21))
    assert "xload.xp1  2.100 ds, 1.850 gs" in text
    assert "xload.xp1  5.500 gd, 2.800 gd" in text
    assert "exit status 1" in text
    assert "3.900" not in text


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, "ss_cold")
    with pytest.raises(block_note.NoteError):
        block_note.document(tmp_path, ["ss_cold", "ff_hot"], "make it", 0, date(2026, 12, 21))


def test_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, "ss_cold", stack=STACK.replace("switch_drop_v = 0.3\n", ""))
    with pytest.raises(block_note.NoteError):
        block_note.document(tmp_path, ["ss_cold"], "make it", 0, date(2026, 12, 21))


def test_a_stack_run_without_fast_pairs_fails(tmp_path):
    write_run(tmp_path, "ss_cold", stack="\n".join(line for line in STACK.splitlines()
                                                   if not line.startswith("fast")))
    with pytest.raises(block_note.NoteError):
        block_note.document(tmp_path, ["ss_cold"], "make it", 0, date(2026, 12, 21))
