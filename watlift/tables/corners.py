import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str  # typical, low or high

    def header(self):
        combined = kit_root() / "libs.tech" / "combined"
        suffix = {"typical": "nom", "low": "low", "high": "high"}[self.rescap]
        rescap = f"res_{self.rescap}__cap_{self.rescap}"
        lines = [
            f"* {self.name}: {self.process}, {self.vdd:.2f} V, {self.temp:g} C, res and cap {self.rescap}",
            ".param MC_MM_SWITCH=0",
            ".param MC_PR_SWITCH=0",
            ".param corner_factor=1",
            ".param process_mc_factor=1",
            ".param mismatch_factor=1",
        ]
        includes = [
            f"continuous/parameters_fet_{self.process}.spice",
            f"continuous/parameters_res_{suffix}.spice",
            f"continuous/parameters_cap_{suffix}.spice",
            "continuous/models_global.spice",
            "continuous/models_fet.spice",
            "continuous/models_bjt.spice",
            "continuous/models_diodes.spice",
            "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice",
            f"corners/{self.process}.spice",
            f"corners/{self.process}/specialized_cells.spice",
            f"rescap/{rescap}.spice",
            f"rescap/{rescap}__lin.spice",
        ]
        for name in includes:
            path = combined / name
            if not path.is_file():
                raise FileNotFoundError(f"model file missing: {path}")
            lines.append(f".include {path}")
        lines.append(f".temp {self.temp:g}")
        return "\n".join(lines) + "\n"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise FileNotFoundError(f"sky130A not found under PDK_ROOT ({root})")
    return path


TT = Corner("tt", "tt", 1.80, 27, "typical")
SS_COLD = Corner("ss_cold", "ss", 1.62, -40, "low")
FF_COLD = Corner("ff_cold", "ff", 1.98, -40, "high")
SS_HOT = Corner("ss_hot", "ss", 1.62, 125, "high")

GMID_CORNERS = (TT, SS_COLD, FF_COLD)
INVERTER_CORNERS = (TT, SS_COLD, FF_COLD, SS_HOT)
