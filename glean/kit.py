import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    stem: str


KITS = ("ihp-sg13g2",)

CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0, "typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
}

STDCELL = Path("libs.ref") / "sg13g2_stdcell"


def corner(name):
    if isinstance(name, Corner):
        return name
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}") from None


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    return Path(value)


def kit_root(kit="ihp-sg13g2"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}, expected one of {', '.join(KITS)}")
    root = pdk_root() / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({root})")
    return root


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def spice_netlist(kit="ihp-sg13g2"):
    return _existing(kit_root(kit) / STDCELL / "spice" / "sg13g2_stdcell.spice")


def liberty(corner_name="tt", kit="ihp-sg13g2"):
    stem = corner(corner_name).stem
    return _existing(kit_root(kit) / STDCELL / "lib" / f"sg13g2_stdcell_{stem}.lib")


def lef(kit="ihp-sg13g2"):
    return _existing(kit_root(kit) / STDCELL / "lef" / "sg13g2_stdcell.lef")


def versions(kit="ihp-sg13g2"):
    return _existing(kit_root(kit) / "versions.txt")


def spiceinit(kit="ihp-sg13g2"):
    return _existing(kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit")


def environment(kit="ihp-sg13g2"):
    """Variables for an ngspice process; the kit's .spiceinit expands $PDK_ROOT/$PDK."""
    kit_root(kit)
    return {"PDK_ROOT": str(pdk_root()), "PDK": kit}


@functools.lru_cache(maxsize=4)
def _macro_sizes(path, stamp):
    text = Path(path).read_text()
    sizes = {}
    pattern = re.compile(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", re.M | re.S)
    for match in pattern.finditer(text):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2), re.M)
        if size is None:
            sizes[match.group(1)] = None
            continue
        try:
            sizes[match.group(1)] = (float(size.group(1)), float(size.group(2)))
        except ValueError:
            raise KitError(f"{path}: macro {match.group(1)} has a garbled SIZE") from None
    return sizes


def cell_area(cell, lef_file=None, kit="ihp-sg13g2"):
    """Area in um^2, the product of the macro's SIZE W BY H."""
    path = Path(lef_file) if lef_file is not None else lef(kit)
    if not path.is_file():
        raise KitError(f"LEF file missing: {path}")
    status = path.stat()
    sizes = _macro_sizes(str(path.resolve()), (status.st_mtime_ns, status.st_size))
    if cell not in sizes:
        raise KitError(f"{path}: no macro {cell}")
    if sizes[cell] is None:
        raise KitError(f"{path}: macro {cell} has no SIZE")
    width, height = sizes[cell]
    return round(width * height, 9)
