# ==============================================================================
# conditions.py          corners and table indices of the characterisation
# ==============================================================================

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in (
    Corner("typ_1p20V_25C",   "tt", 1.20,  25),
    Corner("slow_1p08V_125C", "ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "ff", 1.32, -40),
    Corner("sf_1p20V_25C",    "sf", 1.20,  25),
    Corner("fs_1p20V_25C",    "fs", 1.20,  25),
)}

CI_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# ------------------------------------------------------------------------------
# Table indices
# ------------------------------------------------------------------------------

# Input slews on the kit's own points
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)     # ns, 20% to 80%
SLEW_SPAN = (0.0186, 2.5074)

# Loads span the kit's range, and the three points between its ends follow the
# drive of the cell's output stage, because delay and slew bend most at the
# loads that the stage works into. Linear interpolation between the kit's points
# 1 fF and 23.4 fF read a _1 cell's delay up to 3.1% low at 6 fF.
LOAD_SPAN = (0.001, 0.3)                            # pF
LOADS_PER_DRIVE = (0.004, 0.012, 0.04)              # pF, for the devices of sg13g2_inv_1
TABLE_SIZE = 5

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_AT = 0.5


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner '{name}'; corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def loads(drive):
    """Load points in pF of a cell whose output stage has `drive` times the devices of sg13g2_inv_1."""
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise ValueError(f"drive {drive!r} is not a whole number of sg13g2_inv_1 stages")
    inner = tuple(round(point * drive, 6) for point in LOADS_PER_DRIVE)
    if inner[-1] >= LOAD_SPAN[1]:
        raise ValueError(f"drive {drive} puts a load point at {inner[-1]:g} pF, past the kit's {LOAD_SPAN[1]:g} pF")
    return (LOAD_SPAN[0],) + inner + (LOAD_SPAN[1],)


def check_point(slew, load):
    """Refuse an input slew (ns) or a load (pF) outside the kit's span."""
    if not SLEW_SPAN[0] <= slew <= SLEW_SPAN[1]:
        raise ValueError(f"input slew {slew} ns lies outside {SLEW_SPAN[0]} to {SLEW_SPAN[1]} ns")
    if not LOAD_SPAN[0] <= load <= LOAD_SPAN[1]:
        raise ValueError(f"load {load} pF lies outside {LOAD_SPAN[0]} to {LOAD_SPAN[1]} pF")
