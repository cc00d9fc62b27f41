import re
from dataclasses import dataclass

from ..measure import MeasureError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CORE = "watlift_core"

# Coupling paths of the core, each as its two plate nets
PATHS = {
    "a_on": ("drive_on", "mid_on"),
    "b_on": ("mid_on", "qb"),
    "a_off": ("drive_off", "mid_off"),
    "b_off": ("mid_off", "q"),
}


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: list
    lines: list             # statements of the body, continuations joined


def spice_number(text):
    """A SPICE number with an optional scale suffix (80f, 2.1meg, 7.6)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    raise MeasureError(f"'{text}' has an unknown scale")


def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s\$", stripped, maxsplit=1)[0].rstrip()
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError("continuation line with nothing to continue")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """The one definition of a subcircuit in a netlist text."""
    found = []
    current = None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise MeasureError("subcircuit without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            if current.name.lower() == name.lower():
                found.append(current)
            current = None
        elif current is not None:
            current.lines.append(statement)
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    if not found:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    if len(found) > 1:
        raise MeasureError(f"subcircuit {name} is defined {len(found)} times")
    return found[0]


def defined_names(text):
    return {statement.split()[1].lower() for statement in statements(text)
            if statement.lower().startswith(".subckt ") and len(statement.split()) > 1}


def instance_masters(text):
    """Subcircuit names that the X lines of a netlist text call."""
    masters = set()
    for statement in statements(text):
        words = statement.split()
        if words[0][0].lower() == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if positional:
                masters.add(positional[-1].lower())
    return masters


def _parameters(words):
    result = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            result[key.lower()] = value
    return result


# COUPLING CAPACITORS

def coupling_mims(core):
    """Width and length (um) of every cap_mim_m3_1 on each coupling path of the core."""
    found = {path: [] for path in PATHS}
    for statement in core.lines:
        words = re.sub(r"\s*=\s*", "=", statement).split()
        if words[0][0].lower() != "x" or MIM_MODEL not in (word.lower() for word in words):
            continue
        nets = [word.lower() for word in words[1:3]]
        parameters = _parameters(words)
        if "w" not in parameters or "l" not in parameters:
            raise MeasureError(f"MIM {words[0]} has no w or l")
        size = (_microns(parameters["w"], words[0]), _microns(parameters["l"], words[0]))
        multiplier = parameters.get("m", parameters.get("mult", "1"))
        for path, plates in PATHS.items():
            if set(nets) == set(plates):
                found[path] += [size] * int(spice_number(multiplier))
    missing = [path for path, sizes in found.items() if not sizes]
    if missing:
        raise MeasureError(f"no MIM on coupling path {', '.join(missing)} of {core.name}")
    return found


def _microns(text, device):
    if not re.fullmatch(r"\d+\.?\d*(?:[eE][-+]?\d+)?", text):
        raise MeasureError(f"MIM {device} size '{text}' is not a plain number of microns")
    value = float(text)
    if not 0.5 <= value <= 200:
        raise MeasureError(f"MIM {device} size {value} um is out of the kit's range")
    return value


def wiring_between(core, first, second):
    """Extracted wiring capacitance (F) between two nets of a subcircuit."""
    total = 0.0
    pair = {first.lower(), second.lower()}
    for statement in core.lines:
        words = statement.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        if {words[1].lower(), words[2].lower()} == pair:
            total += spice_number(words[3])
    return total


# PROBE VIEW

def probe_view(core, nets, name):
    """The same subcircuit with internal nets brought out as extra ports, so that a deck can
    force or inject into them."""
    ports = [port.lower() for port in core.ports]
    inside = set()
    for statement in core.lines:
        inside.update(word.lower() for word in statement.split()[1:] if "=" not in word)
    extra = []
    for net in nets:
        if net.lower() in ports:
            raise MeasureError(f"{net} is already a port of {core.name}")
        if net.lower() not in inside:
            raise MeasureError(f"{core.name} has no net {net}")
        extra.append(net)
    lines = [f".subckt {name} {' '.join(core.ports + extra)}"] + core.lines + [f".ends {name}"]
    return "\n".join(lines) + "\n"
