import re
import sys
from pathlib import Path

# keys under which a row would waive an accuracy gate
GATE_KEYS = (
    re.compile(r"^glean[^:]*:(reference|arcs)(:|$)"),
    re.compile(r"^project:(power|kit_power|paths|centres|crossing)(:|$)"),
)
# a timing group left out of the library, as CELL/RELATED/PIN/WHEN/EDGE with - for no when
LEFT_OUT = "project:timing"
LEFT_OUT_FIELDS = ("cell", "related_pin", "pin", "when", "edge")
DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
# a constraint table left out of the library, as CELL/PIN/RELATED_PIN/TIMING_TYPE/EDGE
LEFT_OUT_CONSTRAINT = "project:constraint"
CONSTRAINT_FIELDS = ("cell", "pin", "related_pin", "timing_type", "edge")
CONSTRAINT_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
# an item may name a when, as in project:power-check:CELL/Q/GATE/!D&GATE/rise or
# project:power-check:CELL/GATE/-/(D*Q)+(!D*!Q)/fall
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./!&()+-]+){1,2}$")


class PendingError(ValueError):
    pass


def read_pending(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {text!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def listed_items(path, prefix, fields):
    """Items that the pending list holds under a project key prefix, each naming the given fields by '/'."""
    items = set()
    for key, _ in read_pending(path):
        if not key.startswith(prefix + ":"):
            continue
        item = key[len(prefix) + 1:]
        if len(item.split("/")) != len(fields) or not all(item.split("/")):
            raise PendingError(f"{path}: {key} does not name {'/'.join(fields)}")
        items.add(item)
    return items


def settle(check, outcomes, listed, pending, cells):
    """Exit status of an own check from (item, passed, text) outcomes and the items the pending list holds.

    A miss that is not listed fails and a listed one is printed; a listed item that passes, or that no
    outcome names although its cell was checked, fails too, because its row must leave the list.
    """
    status = 0
    named = set()
    for item, passed, text in sorted(outcomes):
        named.add(item)
        if passed:
            if item in listed:
                print(f"{check}: {item} passes, so its row must leave {pending}", file=sys.stderr)
                status = 1
        elif item in listed:
            print(f"listed miss: {item}{text}")
        else:
            print(f"{check}: {item}{text}", file=sys.stderr)
            status = 1
    for item in sorted(listed - named):
        if item.split("/")[0] in cells:
            print(f"{check}: {pending} lists {item}, which no table checks", file=sys.stderr)
            status = 1
    return status


def gate_rows(rows):
    return [row for row in rows if any(pattern.match(row[0]) for pattern in GATE_KEYS)]


def left_out_item(cell, miss):
    return "/".join((cell, miss["related_pin"], miss["pin"], miss["when"] or "-", miss["edge"]))


def library_groups(path):
    """(cell, related pin, pin, when, edge) of every delay table of a library, and (cell, pin, related pin,
    timing type, edge) of every constraint table."""
    from glean.liberty.parse import LibertyError, parse_file

    try:
        library = parse_file(path)
    except (OSError, UnicodeDecodeError, LibertyError) as error:
        raise PendingError(f"{path}: cannot be read as Liberty ({str(error).splitlines()[0] if str(error) else 'empty'})") from None
    found = set()
    constraints = set()
    cells = set()
    for cell in library.subgroups("cell"):
        cells.add(cell.name)
        for pin in cell.subgroups("pin"):
            for timing in pin.subgroups("timing"):
                for edge, table in DELAY_TABLES.items():
                    if timing.subgroups(table):
                        found.add((cell.name, timing.value("related_pin", ""), pin.name, timing.value("when", ""), edge))
                for edge, table in CONSTRAINT_TABLES.items():
                    if timing.subgroups(table):
                        constraints.add((cell.name, pin.name, timing.value("related_pin", ""),
                                         timing.value("timing_type", ""), edge))
    return cells, found, constraints


def listed_left_out(rows, path, prefix, fields):
    listed = set()
    for key, _ in rows:
        if key.startswith(prefix + ":"):
            item = key[len(prefix) + 1:]
            if len(item.split("/")) != len(fields) or not all(item.split("/")):
                raise PendingError(f"{path}: {key} does not name {'/'.join(fields)}")
            listed.add(item)
    return listed


def left_out_status(rows, path, library=None, results=None):
    """Exit status of the left-out rows against the library that must lack them and the results that name them."""
    import json

    listed = listed_left_out(rows, path, LEFT_OUT, LEFT_OUT_FIELDS)
    constraint_listed = listed_left_out(rows, path, LEFT_OUT_CONSTRAINT, CONSTRAINT_FIELDS)
    status = 0
    if library is not None:
        cells, groups, constraints = library_groups(library)

        def delay_key(item):
            cell, related, pin, when, edge = item.split("/")
            return cell, related, pin, "" if when == "-" else when, edge

        named = [(LEFT_OUT, item, delay_key(item), groups) for item in sorted(listed)]
        named += [(LEFT_OUT_CONSTRAINT, item, tuple(item.split("/")), constraints) for item in sorted(constraint_listed)]
        for prefix, item, key, present in named:
            if key[0] not in cells:
                print(f"pending: {prefix}:{item} names a cell that {library} lacks")
                status = 1
            elif key in present:
                print(f"pending: {prefix}:{item} is in {library}, so its row must leave the list")
                status = 1
    if results is not None:
        folder = Path(results)
        try:
            cells = json.loads((folder / "runtime.json").read_text())["cells"]
            records = {cell: json.loads((folder / f"{cell}.json").read_text()) for cell in cells}
            left = {left_out_item(cell, miss) for cell, record in records.items() for miss in record["left_out"]}
            tables = [(cell, table) for cell in cells
                      for table in json.loads((folder / f"{cell}.constraints.json").read_text())["tables"]]
            left_constraints = {"/".join((cell, table["pin"], table["related_pin"], table["timing_type"], table["edge"]))
                                for cell, table in tables if table["left_out"]}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise PendingError(f"{folder}: no readable characterisation results ({error})") from None
        for prefix, missing in ((LEFT_OUT, left - listed), (LEFT_OUT_CONSTRAINT, left_constraints - constraint_listed)):
            for item in sorted(missing):
                print(f"pending: {item} is left out of the library but {path} has no {prefix} row for it")
                status = 1
    return status


def pending_command(path, library=None, results=None):
    try:
        rows = read_pending(path)
        status = left_out_status(rows, path, library, results)
    except PendingError as error:
        print(f"pending: {error}")
        return 1
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    gates = gate_rows(rows)
    for key, _ in gates:
        print(f"pending: {key} names an accuracy gate, which must never stand on this list")
    return 1 if gates or status else 0
