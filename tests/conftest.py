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
