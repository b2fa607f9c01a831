import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

from glean.files import temporary_name, write_text
from glean.liberty.parse import LibertyError, parse_file

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "synth" / "map.ys"
SOURCE = ROOT / "synth" / "counter.v"
TOP = "counter"
NETLIST = "counter_mapped.v"
TIMEOUT = 120

# a numbered pass at the top level of the log, as "7. Printing statistics."
_PASS = re.compile(r"^\d+\. ")
_STAT = re.compile(r"^\d+\. Printing statistics\.$")
_MODULE = re.compile(r"^=== (\S+) ===$")
_FRAME = re.compile(r"^\s+(\+-+Local Count, excluding submodules\.|\|\s+\+-Local Area, excluding submodules\."
                    r"|\|\s+\|)\s*$")
_ITEM = re.compile(r"^\s+(\d+)\s+(-|\d+(?:\.\d+)?)\s+(\S+(?: \S+)*)$")
_UNKNOWN_AREA = re.compile(r"^\s+Area for cell type \S+ is unknown!$")
_CHIP_AREA = re.compile(r"^\s+Chip area for module '\\?\S+': \d+(?:\.\d+)?$")
_SEQUENTIAL_AREA = re.compile(r"^\s+of which used for sequential elements: \d+(?:\.\d+)? \(\d+(?:\.\d+)?%\)$")
_SUMMARY = {"wires", "wire bits", "public wires", "public wire bits", "ports", "port bits", "memories", "memory bits",
            "processes"}


class MappingError(ValueError):
    pass


@dataclass(frozen=True)
class Mapping:
    module: str
    counts: dict
    netlist: Path
    log: Path

    @property
    def total(self):
        return sum(self.counts.values())


def stat_section(log):
    """Lines of the one top-level stat report in a Yosys log."""
    lines = log.splitlines()
    starts = [number for number, line in enumerate(lines) if _STAT.match(line)]
    if len(starts) != 1:
        raise MappingError(f"{len(starts)} top-level stat reports in the log, expected one")
    section = []
    for line in lines[starts[0] + 1:]:
        if _PASS.match(line) or line.startswith("End of script."):
            break
        section.append(line)
    return section


def parse_stat(log):
    """Module name and cell counts by type of the stat report in a Yosys log made with stat -liberty."""
    module = None
    total = None
    counts = {}
    for line in stat_section(log):
        if not line.strip() or _FRAME.match(line) or _UNKNOWN_AREA.match(line):
            continue
        if _CHIP_AREA.match(line) or _SEQUENTIAL_AREA.match(line):
            continue
        header = _MODULE.match(line)
        if header:
            if module is not None:
                raise MappingError(f"stat reports a second module: {line.strip()!r}")
            module = header.group(1)
            continue
        item = _ITEM.match(line)
        if module is None or item is None:
            raise MappingError(f"unparsed line in the stat report: {line.strip()!r}")
        count, _, name = item.groups()
        if name in _SUMMARY:
            continue
        if " " in name:
            raise MappingError(f"unparsed line in the stat report: {line.strip()!r}")
        if name == "cells":
            if total is not None:
                raise MappingError("stat reports a second cell total")
            total = int(count)
        elif total is None or name in counts:
            raise MappingError(f"unparsed line in the stat report: {line.strip()!r}")
        else:
            counts[name] = int(count)
    if module is None or total is None:
        raise MappingError("the stat report names no module or no cell total")
    if sum(counts.values()) != total:
        raise MappingError(f"stat counts {sum(counts.values())} cells by type against a total of {total}")
    return module, counts


def check_log(log, library_cells):
    """Cell counts of a Yosys log that holds no warning or error, mapped onto the library's cells alone."""
    for line in log.splitlines():
        if line.startswith(("ERROR", "Warning")):
            raise MappingError(line.strip())
    module, counts = parse_stat(log)
    if module != TOP:
        raise MappingError(f"stat reports module {module}, not {TOP}")
    generic = sorted(name for name in counts if name.startswith("$"))
    if generic:
        raise MappingError(f"generic cells left: {', '.join(f'{counts[name]} {name}' for name in generic)}")
    foreign = sorted(set(counts) - set(library_cells))
    if foreign:
        raise MappingError(f"cells not in the library: {', '.join(foreign)}")
    if not counts:
        raise MappingError("no cell mapped")
    return counts


def library_cells(library):
    if not Path(library).is_file():
        raise MappingError("no such library")
    try:
        names = [cell.name for cell in parse_file(library).subgroups("cell")]
    except (LibertyError, UnicodeDecodeError) as error:
        raise MappingError(str(error).splitlines()[0]) from None
    if not names:
        raise MappingError("the library holds no cell")
    return names


def render(script, **paths):
    try:
        return Template(Path(script).read_text()).substitute({key: str(value) for key, value in paths.items()})
    except (KeyError, ValueError) as error:
        raise MappingError(f"{script}: a placeholder the caller does not set: {error}") from None


def run_yosys(script, log):
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    command = ["yosys", "-q", "-l", str(log), "-s", str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys ran longer than {TIMEOUT} s") from None
    text = (log.read_text() if log.is_file() else "") + result.stderr + result.stdout
    if result.returncode != 0:
        errors = [line for line in text.splitlines() if line.startswith("ERROR")]
        reason = errors[0] if errors else (text.strip().splitlines() or ["no message"])[-1]
        raise MappingError(f"yosys exited with {result.returncode}: {reason}")
    return text


def map_counter(library, folder, script=SCRIPT):
    """The counter mapped by Yosys onto one library alone, with its cell counts."""
    library = Path(library)
    folder = Path(folder)
    netlist = folder / NETLIST
    log = folder / "map.log"
    part = temporary_name(netlist)
    for stale in (netlist, log):
        stale.unlink(missing_ok=True)
    try:
        cells = library_cells(library)
        copy = write_text(folder / "map.ys", render(script, SOURCE=SOURCE, LIBERTY=library.resolve(),
                                                    NETLIST=part.resolve()))
        try:
            counts = check_log(run_yosys(copy, log), cells)
            if not part.is_file() or not part.stat().st_size:
                raise MappingError("yosys wrote no netlist")
            os.replace(part, netlist)
        except MappingError as error:
            raise MappingError(f"{error}, see {log}") from None
        finally:
            part.unlink(missing_ok=True)
    except MappingError as error:
        raise MappingError(f"mapping the counter onto {library}: {error}") from None
    return Mapping(TOP, counts, netlist, log)
