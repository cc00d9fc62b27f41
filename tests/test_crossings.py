import tomllib

import pytest

from watlift import crossings
from watlift.crossings import CROSSINGS, CrossingError, Row, Run

OWN = '''include = "signoff/watlift.limits.toml"

[library]
cells = ["watlift_core"]

[[bench]]
name = "edges"
deck = "benches/edges.spice"

[[spec]]
name = "stack_peak"
figure = "edges.stress_peak_stack_v"
max = 2.2

[[fault]]
patch = "tests/faults/crossed_drives.patch"
fails = "spec:function_typical"
'''

LIMITS = '''# Locked.

kind = "models"
kit = "sky130"

[models]
no_liberty = "analog"

# CORNERS

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27
params = {vdd3 = 5.40, vh = 7.20}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
params = {vdd3 = 5.94, vh = 7.92}

[[spec]]
name = "function_typical"
figure = "function.bit_errors"
max = 0
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "delay_rise"
figure = "edges.delay_rise_ns"
max = 1.5
unit = "ns"
'''

EDGES_OUTPUT = '''edges sf_cold: delay_rise_ns=0.63972, stress_peak_v=1.9309, load_stress_peak_v=none
row delay_rise, met on the schematic: 0.639718 ns (at most 1.5) at sf_cold
row stress_switching_steady, missed on the schematic: -0.14488 V (at least 0) at sf_cold
Not a sign-off. Schematic of load_switch, watlift_driver, watlift_core, watlift_bias; runs in build/crossings/edges/sf_cold/spec
'''


# CORNERS

def test_corner_rails_follow_vdd():
    low = next(crossing for crossing in CROSSINGS if crossing.name == "ss_cold_passives_high")
    high = next(crossing for crossing in CROSSINGS if crossing.name == "ss_high_cold")
    assert "params = {vdd3 = 4.86, vh = 6.48}" in low.toml()
    assert "params = {vdd3 = 5.94, vh = 7.92}" in high.toml()


def test_corner_passives():
    typical = tomllib.loads(CROSSINGS[0].toml())["corner"][0]
    assert "res" not in typical and "cap" not in typical
    for crossing in CROSSINGS[4:]:
        corner = tomllib.loads(crossing.toml())["corner"][0]
        assert corner["res"] == corner["cap"] == crossing.passives


def test_corner_table_shows_rails():
    table = "\n".join(crossings.corner_table())
    assert "ss_high_cold           ss       1.98     5.94      7.92    -40       low" in table
    assert "sf_hot                 sf       1.62     4.86      6.48    125       typical" in table


# CONFIGURATION

def test_configuration_holds_crossings_alone():
    text, dropped = crossings.configuration(OWN, LIMITS)
    settings = crossings.check_configuration(text)
    assert [corner["name"] for corner in settings["corner"]] == [crossing.name for crossing in CROSSINGS]
    assert "include" not in settings and "fault" not in settings
    assert settings["kind"] == "models" and settings["models"]["no_liberty"] == "analog"
    assert [row["name"] for row in settings["spec"]] == ["stack_peak", "delay_rise"]
    assert dropped == ["function_typical"]
    assert '"ff_cold"' not in text and '"tt"' not in text


def test_configuration_refuses_own_corners():
    with pytest.raises(CrossingError):
        crossings.configuration(OWN + '\n[[corner]]\nname = "tt"\n', LIMITS)


def test_row_naming_other_corner_is_refused():
    limits = LIMITS + '\n[[spec]]\nname = "cold"\nfigure = "edges.x"\nmax = 1\ncorners = ["ss_cold"]\n'
    text, _ = crossings.configuration(OWN, limits)
    with pytest.raises(CrossingError, match="cold"):
        crossings.check_configuration(text)


def test_configuration_needs_include():
    with pytest.raises(CrossingError):
        crossings.configuration(OWN.replace('include = "signoff/watlift.limits.toml"', ""), LIMITS)


# SIGNOFF OUTPUT

def test_output_is_read():
    run = crossings.parse_output("edges", "sf_cold", EDGES_OUTPUT, ["delay_rise", "stress_switching_steady"])
    assert run.figures == {"delay_rise_ns": 0.63972, "stress_peak_v": 1.9309}
    assert [(row.name, row.status, row.value, row.unit) for row in run.rows] == [
        ("delay_rise", "met", 0.639718, "ns"), ("stress_switching_steady", "missed", -0.14488, "V")]
    assert run.core_netlist == "schematic" and not run.fault


def test_extracted_core_is_read():
    text = EDGES_OUTPUT.replace("load_switch, watlift_driver, watlift_core, watlift_bias",
                                "load_switch, watlift_driver, watlift_bias")
    assert crossings.parse_output("edges", "sf_cold", text).core_netlist == "extracted"


def test_not_measured_row_is_read():
    line = "row coupling_q, not measured: the bench printed no coupling_q"
    row = crossings.parse_row(line)
    assert row.status == "not measured" and row.value is None


@pytest.mark.parametrize("line", [
    "row delay_rise, met on the schematic: fast (at most 1.5) at sf_cold",
    "row delay_rise, passed: 0.6 ns (at most 1.5) at sf_cold",
    "row delay_rise met 0.6",
])
def test_garbled_row_raises(line):
    with pytest.raises(CrossingError):
        crossings.parse_output("edges", "sf_cold", EDGES_OUTPUT + line + "\n")


@pytest.mark.parametrize("dropped", ["edges sf_cold:", "Not a sign-off.", "row delay_rise,"])
def test_missing_line_raises(dropped):
    text = "".join(line for line in EDGES_OUTPUT.splitlines(keepends=True) if not line.startswith(dropped))
    with pytest.raises(CrossingError):
        crossings.parse_output("edges", "sf_cold", text, ["delay_rise", "stress_switching_steady"])


def test_crashed_run_is_a_fault():
    text = ("edges sf_cold: ngspice stopped: timestep too small; see build/crossings/edges/sf_cold/run.log\n"
            "row delay_rise, not measured: the run failed\n"
            "Not a sign-off. Schematic of watlift_core; runs in build/crossings/edges/sf_cold/spec\n")
    run = crossings.parse_output("edges", "sf_cold", text, ["delay_rise"])
    assert run.fault.startswith("ngspice stopped") and not run.figures


# NOTE

def test_missed_rows_keep_stretch_apart():
    run = Run("edges", "sf_cold", rows=[Row("delay_rise", "met", ""), Row("delay_rise_stretch", "missed", ""),
                                        Row("stress_switching_steady", "missed", ""),
                                        Row("stack_peak", "not measured", "")])
    gating, printed_only = crossings.missed_rows([run], {"delay_rise_stretch"})
    assert [row.name for _, row in gating] == ["stress_switching_steady", "stack_peak"]
    assert [row.name for _, row in printed_only] == ["delay_rise_stretch"]


def test_stress_miss_names_worst_device():
    run = Run("edges", "ff_cold_passives_low", figures={"steady_margin_stack_v": 0.1})
    crossings.read_stress(run, "worst peak: xa.xdut.xseq.xready_reg.x1 ds at 2500.933 ns\n"
                               "block xa.xdut.xcore: 1.716 V, xa.xdut.xcore.xdbn ds at 2600.314 ns\n"
                               "block xa.xdut.xseq: 2.312 V, xa.xdut.xseq.xready_reg.x1 ds at 2500.933 ns\n"
                               "block xa.xload.xp2: 2.050 V, xa.xload.xp2 gd at 2600.662 ns\n")
    row = Row("stress_switching_peak", "missed", "2.3115 V (at most 2.2) at ff_cold_passives_low", 2.3115, "V")
    item = crossings.row_item(run, row, "edges.stress_peak_v")
    assert "worst peak xa.xdut.xseq.xready_reg.x1 (ds)" in item
    assert "stack peak 2.050 V at xa.xload.xp2 (gd)" in item


def test_document_lists_failures():
    runs = [Run("coupling", "sf_cold", fault="no figure coupling_q"),
            Run("coupling", "sf_hot", figures={"coupling_q": 0.79, "coupling_qb": 0.77},
                rows=[Row("coupling_q", "missed", "0.9 (at least 0.65, at most 0.85) at sf_hot", 0.9)],
                core_netlist="schematic", schematics=["watlift_core"])]
    text = crossings.document(runs, ["function_typical"], {"coupling_q": "coupling.coupling_q"})
    assert text.startswith(".. Generated by make crossings (python3 -m watlift.crossings)")
    assert "* coupling at sf_cold: no figure coupling_q" in text
    assert "* ``coupling_q`` at sf_hot (coupling): 0.9 (at least 0.65, at most 0.85)" in text


def test_shortened_summary_is_flagged():
    text = EDGES_OUTPUT.replace("load_stress_peak_v=none", "mim_peak_v=3.4 and 2 more")
    run = crossings.parse_output("edges", "sf_cold", text)
    assert run.truncated and run.figures["mim_peak_v"] == 3.4


def test_printed_figures_skip_other_lines():
    text = "stress_peak_v = 1.93088\nworst peak: xa.xdut.xseq.x1 ds at 2500.933 ns\ndelay = failed\n"
    assert crossings.printed_figures(text) == {"stress_peak_v": 1.93088}
