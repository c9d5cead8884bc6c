# ----------------------------------------------------------------------------
# corners.py   corners, table grid and thresholds
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass

from .logic import CharError

# ---- table grid -------------------------------------------------------------
# the index of sg13g2_stdcell's TIMING_DELAY_7x7ds1, in ns and pF

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DATASHEET = (0.0966, 0.0234)

# ---- thresholds -------------------------------------------------------------

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED = 0.99


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def models(self):
        return f"mos_{self.process}"


def load_corners(path, names=None):
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: cannot be read: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CharError(f"{path}: corners must be [[corner]] tables")
    corners = {}
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}: corner entry {entry!r} is incomplete: {error}") from None
        if corner.name in corners:
            raise CharError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    if not corners:
        raise CharError(f"{path}: no [[corner]] entries")
    for name in names or []:
        if name not in corners:
            raise CharError(f"{path}: no corner {name}")
    return [corners[name] for name in names] if names else list(corners.values())
