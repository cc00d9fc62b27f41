import math
import re
from pathlib import Path

from ..measure import MeasureError
from ..ngspice import run_batch

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches" / "model"
RUN_LIMIT_S = 300

PLACEHOLDER = re.compile(r"@[A-Z_]+@")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s+=\s+(\S+)\s*$")


def render(template, replacements):
    """A deck template with every @NAME@ replaced; a name left over is an error."""
    text = (TEMPLATES / template).read_text() if isinstance(template, str) else template.read_text()
    for name, value in replacements.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(left)}")
    return text


def run(folder, name, text, limit_s=RUN_LIMIT_S):
    """Write a deck into folder and run it; any error line in its output fails the run."""
    deck = Path(folder) / name
    deck.write_text(text)
    return run_batch(deck, limit_s)


def printed_values(output, names):
    """Values of 'name = number' lines that print wrote, for each asked name; a complex
    value (re,im) is read as a complex number."""
    found = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1).lower() not in {name.lower() for name in names}:
            continue
        key = next(name for name in names if name.lower() == match.group(1).lower())
        found[key] = _number(match.group(2), key)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    return found


def _number(text, name):
    try:
        if "," in text:
            real, imaginary = text.split(",")
            value = complex(float(real), float(imaginary))
            good = math.isfinite(value.real) and math.isfinite(value.imag)
        else:
            value = float(text)
            good = math.isfinite(value)
    except ValueError:
        raise MeasureError(f"{name} = {text} is not a number") from None
    if not good:
        raise MeasureError(f"{name} is {text}")
    return value
