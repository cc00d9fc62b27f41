import numpy as np
import pytest


def _kind(name):
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") or name.endswith("#branch") else "voltage"


def raw_bytes(names, columns, binary=True):
    data = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    lines = [
        "Title: * measure check",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
    if binary:
        lines.append("Binary:")
        return ("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes()

    lines.append("Values:")
    for point, row in enumerate(data):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


@pytest.fixture
def write_raw(tmp_path):
    def write(names, columns, binary=True, name="run.raw"):
        path = tmp_path / name
        path.write_bytes(raw_bytes(names, columns, binary))
        return path

    return write


@pytest.fixture
def parse_figures():
    """The name = value lines that a post function printed, as a dictionary."""
    def parse(text):
        found = {}
        for line in text.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                found[name] = float(value)
        return found
    return parse


SWITCH_SUBCIRCUIT = """.subckt load_switch gate g2 g3 g4 vh_load out n1 n2 n3
xp1 n1 gate vh_load vh_load sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 n2 g2 n1 n1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp3 n3 g3 n2 n2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp4 out g4 n3 n3 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends load_switch
"""


@pytest.fixture
def stack_netlist():
    """A stack bench's run.sp with the four-device switch and a one-device stack bias whose
    instance line and body the test gives."""
    def netlist(title, stack_instance, stack_subcircuit):
        return (f"* {title}\nxload gate g2 g3 g4 vh_load out n1 n2 n3 load_switch\n{stack_instance}\n"
                f"{SWITCH_SUBCIRCUIT}{stack_subcircuit}.end\n")
    return netlist
