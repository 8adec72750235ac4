"""Process corners of cornerMOShv.lib that the library is characterised at."""

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"

    def describe(self):
        return f"{self.section}, {self.vdd:g} V, {self.temp:g} C"


# the two CI corners, named as in the sign-off limits
CORNERS = {
    "typ_3p30V_25C": Corner("typ_3p30V_25C", "tt", 3.3, 25),
    "slow_3p00V_125C": Corner("slow_3p00V_125C", "ss", 3.0, 125),
}
TYPICAL = "typ_3p30V_25C"

# Static current is worst at fast devices, high supply and low temperature, so the
# datasheets add this point for static current alone.
STATIC_WORST = Corner("fast_3p60V_m40C", "ff", 3.6, -40)

POINTS = {**CORNERS, STATIC_WORST.name: STATIC_WORST}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"{kit}: no ihp-sg13g2 kit under PDK_ROOT")
    return kit


def model_lines(corner):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerMOShv.lib'} {corner.section}", f".temp {corner.temp:g}"]


def header_lines(corner):
    """Models, temperature and supply as signoff's header gives them to a bench."""
    return model_lines(corner) + [f".param vdd={corner.vdd:g}"]


def spiceinit():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RuntimeError(f"{path}: the kit's ngspice start-up file is missing")
    return path
