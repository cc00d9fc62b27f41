import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/sequencer.spice"
ROUTED = ROOT / "build/sequencer/sequencer.cdl"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells():
    cells = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    return cells


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "sequencer"], cwd=ROOT, check=True)
    ports, instances = None, []
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert ports is None, "more than one subcircuit"
            ports = words
        elif words[0].lower() == ".ends":
            continue
        elif words[0][0] in "xX" and ports is not None:
            instances.append((words[0], words[-1], words[1:-1]))
        else:
            pytest.fail(f"unparsed line: {line}")
    assert ports is not None, "no subcircuit"
    return ports, instances


def test_ports_in_order(netlist):
    ports, _ = netlist
    assert ports[1:] == ["sequencer", "clk", "pg", "in", "ready", "gated_n", "vdd", "vss"]


def test_cells_from_kit(netlist):
    _, instances = netlist
    cells = kit_cells()
    assert instances
    for name, cell, nets in instances:
        assert cell in cells, f"{name}: {cell} is not a kit cell"
        assert len(nets) == len(cells[cell]), f"{name}: pin count of {cell}"


def test_cells_simulated_extracted(netlist):
    _, instances = netlist
    configuration = tomllib.loads((ROOT / "signoff/watlift.toml").read_text())
    extracted = {cell["name"] for cell in configuration["cell"] if cell.get("schematic") == "" and cell.get("parasitics") == "c"}
    missing = {cell for _, cell, _ in instances} - extracted
    assert not missing, f"no extracted [[cell]] entry for {sorted(missing)}"


def test_routed_cells_kept(netlist):
    _, instances = netlist
    routed = [line.split()[0] for line in ROUTED.read_text().splitlines() if line.startswith("X")]
    taps = [name for name in routed if name.startswith("XTAP_")]
    assert taps, "the routed netlist has no tap cells"
    assert sorted(name for name, _, _ in instances) == sorted(set(routed) - set(taps))


def test_one_nand_from_in_to_gated_n(netlist):
    _, instances = netlist
    cells = kit_cells()
    on_in = [(name, cell, dict(zip(cells[cell], nets))) for name, cell, nets in instances if "in" in nets]
    on_gated_n = [name for name, _, nets in instances if "gated_n" in nets]
    assert len(on_in) == 1, f"in reaches {len(on_in)} instances"
    name, cell, pins = on_in[0]
    assert on_gated_n == [name]
    size = re.fullmatch(r"sky130_fd_sc_hd__nand2_(\d+)", cell)
    assert size and int(size.group(1)) >= 2, f"{name} is {cell}"
    assert list(pins.values()).count("in") == 1 and pins["Y"] == "gated_n"
