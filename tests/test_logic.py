import pytest

from watlift import logic
from watlift.logic import LogicError, parse_log

PASSING = """\
END sequencer_tb: failures 0, checks 310720, cycles 10000, releases 376
sequencer_tb.sv:242: $finish called at 10056376355 (1ps)
"""

FAILING = """\
FAIL 40205.000 ns after clock edge: ready 0 gated_n 1, expected 1 1 (pg 1, in 0)
FAIL 40212.500 ns sample: ready 0 gated_n 1, expected 1 0 (pg 1, in 1)
END sequencer_tb: failures 2, checks 1200, cycles 100
"""


def test_known_answer():
    assert parse_log(PASSING, "sequencer_tb") == (0, 310720, {"cycles": 10000, "releases": 376})
    assert parse_log(FAILING, "sequencer_tb") == (2, 1200, {"cycles": 100})


def test_end_line_without_counts():
    assert parse_log("END reset_tb: failures 0, checks 56\n", "reset_tb") == (0, 56, {})


@pytest.mark.parametrize("text", [
    "",
    "FAIL 5.000 ns time zero: ready x gated_n x (pg 0, clk z, in x)\n",
    "END sequencer_tb: failures two, checks 1200\n",
    "END sequencer_tb: failures 0\n",
    "END sequencer_tb: failures 0, checks 0\n",
    "END reset_tb: failures 0, checks 56\n",
    PASSING + PASSING,
    FAILING.replace("failures 2", "failures 1"),
    FAILING.splitlines()[0] + "\nEND sequencer_tb: failures 0, checks 1200\n",
], ids=["empty", "no end line", "garbled count", "truncated", "no checks", "other bench",
        "two end lines", "count below lines", "lines above count"])
def test_bad_log_fails(text):
    with pytest.raises(LogicError):
        parse_log(text, "sequencer_tb")


def test_design_that_does_not_compile_fails(tmp_path):
    design = tmp_path / "garbled.sv"
    design.write_text("module sequencer (input logic clk\n")
    with pytest.raises(LogicError, match="compile failed"):
        logic.run_bench("reset_tb", design, logic.kit_models(), tmp_path)


def test_missing_design_exits_non_zero(tmp_path, capsys):
    assert logic.main([str(tmp_path / "missing.sv")]) == 1
    assert "failures =" not in capsys.readouterr().out
