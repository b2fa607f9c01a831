import re
from dataclasses import dataclass

from glean.liberty.parse import LibertyError, numbers, parse_file

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
_TIME_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*$")
_SECONDS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Change:
    """The largest change of one kind of table between two libraries, in picoseconds."""

    kind: str
    tables: int
    group: str
    entry: tuple
    before: float
    after: float

    @property
    def size(self):
        return abs(self.after - self.before)


def _picoseconds(library):
    text = library.require("time_unit")
    match = _TIME_UNIT.match(text)
    if not match:
        raise LibertyError(f"line {library.line}: time_unit {text!r} is not a time")
    return float(match.group(1)) * _SECONDS[match.group(2)] / 1e-12


def _table(group, scale):
    index_1 = numbers(group.require("index_1"), group.line)
    index_2 = numbers(group.value("index_2", ""), group.line)
    attribute = group.attribute("values")
    if attribute is None:
        raise LibertyError(f"line {group.line}: {group.type} has no values")
    rows = [numbers(row, attribute.line) for row in attribute.values]
    width = len(index_2) or 1
    if len(rows) != len(index_1) or any(len(row) != width for row in rows):
        if not (not index_2 and len(rows) == 1 and len(rows[0]) == len(index_1)):
            raise LibertyError(f"line {group.line}: {group.type} has values that do not fit its indices")
        rows = [[value] for value in rows[0]]
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(value * scale for value in row) for row in rows))


def timing_tables(path):
    """Every timing table of a library in picoseconds, by cell, pin, related pin, timing type, when and kind."""
    library = parse_file(path)
    scale = _picoseconds(library)
    tables = {}
    for cell in library.subgroups("cell"):
        for pin in cell.subgroups("pin"):
            for timing in pin.subgroups("timing"):
                name = " ".join(part for part in (
                    cell.name, f"{timing.value('related_pin', '-')}->{pin.name}",
                    timing.value("timing_type", "combinational"), timing.value("timing_sense", ""),
                    f"when {timing.value('when')}" if timing.value("when") else "",
                ) if part)
                for group in timing.groups:
                    if group.type not in TIMING_TABLES:
                        continue
                    key = (name, group.type)
                    if key in tables:
                        raise LibertyError(f"line {group.line}: a second {group.type} for {name}")
                    tables[key] = _table(group, scale)
    if not tables:
        raise LibertyError(f"{path}: no timing tables")
    return tables


def compare(before_path, after_path):
    """The largest change by kind of table, and the tables that only one library holds.

    Tables whose indices differ are reported apart, since their entries are not at the same points.
    """
    before, after = timing_tables(before_path), timing_tables(after_path)
    largest = {}
    counts = {}
    reindexed = []
    for key in sorted(set(before) & set(after)):
        old, new = before[key], after[key]
        if (old.index_1, old.index_2) != (new.index_1, new.index_2):
            reindexed.append(key)
            continue
        name, kind = key
        counts[kind] = counts.get(kind, 0) + 1
        for i, (old_row, new_row) in enumerate(zip(old.values, new.values)):
            for j, (old_value, new_value) in enumerate(zip(old_row, new_row)):
                change = Change(kind, 0, name, (i, j), old_value, new_value)
                best = largest.get(kind)
                if best is None or (change.size, name, (i, j)) > (best.size, best.group, best.entry):
                    largest[kind] = change
    changes = [
        Change(kind, counts[kind], change.group, change.entry, change.before, change.after)
        for kind, change in sorted(largest.items())
    ]
    return changes, sorted(set(before) - set(after)), sorted(set(after) - set(before)), reindexed
