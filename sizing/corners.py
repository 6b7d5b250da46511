import os
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"


def kit_root():
    """The folder that holds the kit, from PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    return Path(root)


SNM_VDD = 1.62


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    write_only: bool = False
    snm_supplies: tuple = (SNM_VDD,)


CORNERS = (
    Corner("tt", "tt", 1.80, 27),
    Corner("ss_cold", "ss", 1.62, -40),
    Corner("ff_hot", "ff", 1.98, 125, snm_supplies=(SNM_VDD, 1.98)),
    Corner("sf_cold", "sf", 1.62, -40),
    Corner("fs_hot", "fs", 1.62, 125),
)

# The kit's fs section is slow NMOS with fast PMOS, which at -40 C and the
# low supply is the hardest point to write. It is judged on write trip only.
WRITE_CORNER = Corner("fs_cold", "fs", 1.62, -40, write_only=True)

# Its mirror for stability: fast NMOS with slow PMOS, hot, where the read SNM
# is least, and lower at 1.98 V than at 1.62 V.
SNM_CORNER = Corner("sf_hot", "sf", 1.98, 125, snm_supplies=(SNM_VDD, 1.98))

ALL_POINTS = CORNERS + (WRITE_CORNER, SNM_CORNER)


def corner_by_name(name):
    for corner in ALL_POINTS:
        if corner.name == name:
            return corner
    raise KeyError(f"unknown corner {name!r}")


def model_library(kit=KIT, root=None):
    """Path of the kit's combined model library, which must exist."""
    if not kit or "/" in kit or kit.startswith("."):
        raise ValueError(f"bad kit name {kit!r}")
    path = Path(root if root is not None else kit_root()) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit {kit!r} has no model library at {path}")
    return path


def lib_line(corner, kit=KIT, root=None, mismatch=True):
    section = corner.process + ("_mm" if mismatch else "")
    return f".lib {model_library(kit, root)} {section}"
