import pytest

from watlift.ngspice import SimulationError, failure_lines, run_batch


def test_failure_lines_find_ngspice_errors():
    output = "Note: ok\nError: unknown subckt: x1\nop simulation(s) aborted\nWarning: Pdibl2 is negative\n"
    assert failure_lines(output) == ["Error: unknown subckt: x1", "op simulation(s) aborted"]
    assert failure_lines("Note: Simulation executed from .control section\n") == []


def test_error_with_exit_zero_fails(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("* unknown subcircuit\nx1 a 0 nothing_here\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run_batch(deck, 60)
    assert deck.with_suffix(".log").is_file()


def test_clean_run_returns_output(tmp_path):
    deck = tmp_path / "divider.spice"
    deck.write_text("* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 1.0" in run_batch(deck, 60)
