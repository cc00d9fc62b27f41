import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points")
GROUND_NETS = ("0", "gnd")


@dataclass(frozen=True)
class Variable:
    index: int
    name: str
    kind: str


class RawFile:
    """One transient plot, every variable as a float64 array over time."""

    def __init__(self, path, header, variables, data):
        self.path = Path(path)
        self.title = header["title"]
        self.plotname = header["plotname"]
        self.variables = variables
        self._columns = {variable.name: data[:, variable.index] for variable in variables}
        self._voltages = {variable.name for variable in variables if variable.kind == "voltage"}
        self.time = self._columns["time"]

    @property
    def names(self):
        return [variable.name for variable in self.variables]

    def _resolve(self, name):
        key = "".join(name.split()).lower()
        if key in self._columns:
            return key
        if key.endswith("#branch"):
            alias = f"i({key[:-len('#branch')]})"
        elif key.startswith("i(") and key.endswith(")"):
            alias = f"{key[2:-1]}#branch"
        else:
            return None
        return alias if alias in self._columns else None

    def __contains__(self, name):
        return self._resolve(name) is not None

    def __getitem__(self, name):
        key = self._resolve(name)
        if key is None:
            raise MeasureError(f"{self.path}: no variable '{name}'")
        return self._columns[key]

    def node(self, net):
        """Voltage of a net named as in the netlist (xdut.xcore.q); ground reads as zeros."""
        key = net.strip().lower()
        if key in GROUND_NETS:
            return np.zeros_like(self.time)
        for candidate in (f"v({key})", key):
            if candidate in self._voltages:
                return self._columns[candidate]
        raise MeasureError(f"{self.path}: no voltage for net '{net}'")

    def require(self, names):
        missing = [name for name in names if name not in self]
        if missing:
            raise MeasureError(f"{self.path}: missing variables {', '.join(missing)}")


# HEADER

def _split_header(blob, path):
    position = 0
    lines = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header has no 'Binary:' or 'Values:' line")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        marker = line.strip().lower()
        if marker in ("binary:", "values:"):
            return lines, marker[:-1], position
        lines.append(line)


def _parse_header(lines, path):
    header = {}
    variables = []
    listing = False
    for number, line in enumerate(lines):
        if listing:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasureError(f"{path}: unreadable variable line {line!r}")
            variables.append(Variable(int(fields[0]), fields[1].lower(), fields[2].lower()))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: unreadable header line {number + 1}: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            listing = True
            continue
        header[key] = value.strip()

    missing = [key for key in HEADER_KEYS if key not in header]
    if not listing:
        missing.append("variables")
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")
    return header, variables


def _header_count(header, key, path):
    try:
        value = int(header[key])
    except ValueError:
        raise MeasureError(f"{path}: '{key}' is not a count: {header[key]!r}") from None
    if value < 1:
        raise MeasureError(f"{path}: '{key}' is {value}")
    return value


def _check_variables(header, variables, path):
    flags = header["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise MeasureError(f"{path}: flags '{header['flags']}', expected real data")
    if not header["plotname"].lower().startswith("transient"):
        raise MeasureError(f"{path}: plot '{header['plotname']}' is not a transient analysis")

    count = _header_count(header, "no. variables", path)
    points = _header_count(header, "no. points", path)
    if len(variables) != count:
        raise MeasureError(f"{path}: {len(variables)} variables listed, header says {count}")
    if [variable.index for variable in variables] != list(range(count)):
        raise MeasureError(f"{path}: variable indices are not 0 to {count - 1} in order")
    if variables[0].name != "time":
        raise MeasureError(f"{path}: first variable is '{variables[0].name}', not time")
    names = [variable.name for variable in variables]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated variable names")
    return count, points


# DATA

def _binary_data(blob, start, count, points, path):
    expected = count * points * 8
    if len(blob) - start != expected:
        raise MeasureError(
            f"{path}: {len(blob) - start} data bytes, header needs {expected} "
            f"({points} points of {count} variables)"
        )
    return np.frombuffer(blob, dtype="<f8", offset=start).reshape(points, count)


def _ascii_data(payload, count, points, path):
    tokens = payload.decode("latin-1").split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(
            f"{path}: {len(tokens)} values, header needs {points * (count + 1)} "
            f"({points} points of {count} variables with their index)"
        )
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices are out of order")
    return table[:, 1:].copy()


def read_raw(path, names=()):
    """Read an ngspice transient raw file, binary or ASCII, and check that names are in it."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines, form, start = _split_header(blob, path)
    header, variables = _parse_header(lines, path)
    count, points = _check_variables(header, variables, path)
    if form == "binary":
        data = _binary_data(blob, start, count, points, path)
    else:
        data = _ascii_data(blob[start:], count, points, path)

    bad = ~np.isfinite(data)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: non-finite {variables[column].name} at point {point}")
    steps = np.diff(data[:, 0])
    if (steps < 0).any():
        point = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}: time runs backwards at point {point}")

    raw = RawFile(path, header, variables, data)
    raw.require(names)
    return raw


# LISTING

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m watlift.measure FILE", file=sys.stderr)
        return 2
    try:
        raw = read_raw(arguments[0])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{raw.title}")
    print(f"{raw.plotname}, {len(raw.time)} points, {raw.time[0]:.6g} s to {raw.time[-1]:.6g} s")
    width = max(len(name) for name in raw.names)
    for variable in raw.variables:
        values = raw[variable.name]
        print(
            f"{variable.index:5d}  {variable.name:<{width}}  {variable.kind:<8}"
            f"  min {values.min():< 12.5g} max {values.max():< 12.5g}"
        )
    return 0
