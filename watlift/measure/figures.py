import math

import numpy as np

from .errors import MeasureError

UNIT_SCALES = {
    "s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
    "v": 1.0, "mv": 1e-3, "uv": 1e-6,
    "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9,
}


def figure_line(name, value, scale=None):
    """'name = number' with an SI value put in the unit that ends the name (delay_rise_ns).

    A name with no unit ending takes an integer count, or an explicit scale.
    """
    if value is None:
        raise MeasureError(f"figure {name} has no value")
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"figure {name} is a truth value, not a number")

    if scale is None:
        unit = name.rsplit("_", 1)[-1].lower() if "_" in name else ""
        if unit in UNIT_SCALES:
            scale = UNIT_SCALES[unit]
        elif isinstance(value, (int, np.integer)):
            if value < 0:
                raise MeasureError(f"count {name} is negative ({value})")
            return f"{name} = {int(value)}"
        else:
            raise MeasureError(f"figure {name} has no unit ending and no scale")

    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is {value}")
    return f"{name} = {value / scale:.6g}"


def print_figure(name, value, scale=None):
    print(figure_line(name, value, scale), flush=True)
