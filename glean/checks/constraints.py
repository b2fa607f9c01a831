import json
import math
import sys
from dataclasses import replace
from pathlib import Path

from glean import kit
from glean.checks.confirm import ConfirmError, subckt_ports
from glean.checks.pending import PendingError, listed_items, settle
from glean.constrain import (
    Context, accepted, at_centre, centre_cells, centre_error, centre_of, drive, interpolated, probe_at, read_constraints,
    references, tables_of, tournament, verdict,
)
from glean.context import corner_setup, load_discovery
from glean.files import write_text
from glean.liberty.header import CONSTRAINT_TABLES, cell_indices, cell_tables, read_header
from glean.liberty.parse import LibertyError, parse_file
from glean.liberty.writer import number
from glean.measure.timing import MeasurementError
from glean.recognition import RecognitionError
from glean.spice.runner import SimulationError, Workers

# an interior point that the screening runs at the table corners never touch
CHECK_POINT = (1, 2)
PULSE_POINT = (2, 0)
# the run inside the table value is this much shorter
INSIDE = 5e-12
PENDING_KEY = "project:constraint-check"
# a constraint table left out of the library, as CELL/PIN/RELATED_PIN/TIMING_TYPE/EDGE
LEFT_OUT_KEY = "project:constraint"
LEFT_OUT_FIELDS = ("CELL", "PIN", "RELATED_PIN", "TIMING_TYPE", "EDGE")
# which vectors run inside the value
WORST_RULE = "worst from results"
EVERY_RULE = "every vector inside"


def item_name(cell, key):
    return "/".join((cell,) + key)


def printed(value, scale):
    """A time as the writer prints it in the library's unit, to 6 significant digits."""
    return number(value / scale)


def position(index, value, scale):
    """Where a kit transition lies in an index that may hold added points, compared as the library prints them."""
    for number, own in enumerate(index):
        if own is not None and printed(own, scale) == printed(value, scale):
            return number
    return None


def entry_at(cell, table, entry, point, scale):
    """The value and the worst vector of a result entry at a kit point, after checking both."""
    try:
        i = position(entry["index_1"], table.index_1[point[0]], scale)
        j = 0 if table.pulse else position(entry["index_2"], table.index_2[point[1]], scale)
        if i is None or j is None:
            raise KeyError(point)
        value = float(entry["values"][i][j])
        worst = entry["worst"][i][j]
    except (KeyError, IndexError, TypeError, ValueError):
        raise MeasurementError(f"{cell}: the results of {table.label} hold no value and worst vector at {point}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{cell}: the results of {table.label} hold {value} at {point}")
    if not isinstance(worst, int) or isinstance(worst, bool) or not 0 <= worst < len(table.vectors):
        raise MeasurementError(f"{cell}: the worst vector {worst!r} of {table.label} at {point} is not one of its"
                               f" {len(table.vectors)} vectors")
    return value, worst


def check_task(context, table, value, point, worst=None):
    """Every side vector at the table value, and 5 ps inside it the vector that set the value, or every
    vector where no fresh result names that one."""
    i, j = point
    vectors = list(range(len(table.vectors)))
    inside = vectors if worst is None else [worst]
    yield from references(context, table, [(vector, point) for vector in vectors])
    runs = [(vector, value) for vector in vectors] + [(vector, value - INSIDE) for vector in inside]
    decks = [context.deck(probe_at(context, table, vector, point, offset),
                          f"{table.label} v{vector} {point} check {offset * 1e12:.3f} ps") for vector, offset in runs]
    measures = yield decks
    verdicts = [verdict(context, table, vector, point, deck, values)[0]
                for (vector, _), deck, values in zip(runs, decks, measures)]
    failing = [vector for vector, result in zip(vectors, verdicts) if not result]
    failing_inside = [vector for vector, result in zip(inside, verdicts[len(vectors):]) if not result]

    problems = []
    if failing:
        problems.append(f"fails at the table value for vectors {failing}")
    if worst is not None and not failing_inside:
        problems.append(f"vector {worst} still passes {INSIDE * 1e12:g} ps inside the table value")
    if worst is None and not failing_inside:
        problems.append(f"all {len(inside)} vectors still pass {INSIDE * 1e12:g} ps inside the table value")
    return {
        "point": list(point),
        "constrained_slew": table.index_1[i],
        "related_slew": None if table.pulse else table.index_2[j],
        "value": value,
        "vectors": len(vectors),
        "passing_at_value": len(vectors) - len(failing),
        "rule": EVERY_RULE if worst is None else WORST_RULE,
        "worst": worst,
        "vectors_inside": len(inside),
        "failing_inside": len(failing_inside),
        "inside_fails": bool(failing_inside),
        "passed": not problems,
        "problems": problems,
    }


def centre_task(context, table, values, cell):
    """A cell centre off the grid against the table's bilinear value: every vector must pass at the largest
    needed value that meets the bound, and some vector must fail at the smallest. The vectors most pushed
    out there are run first at the smallest, in batches of 1, 2, 4 and so on, until one fails. A centre
    that misses is searched, so that its error is known."""
    centre, point = at_centre(table, cell)
    value = interpolated(table, values, cell)
    low, high = accepted(value)
    vectors = list(range(len(table.vectors)))
    yield from references(context, centre, [(vector, point) for vector in vectors])

    decks = [context.deck(probe_at(context, centre, vector, point, high),
                          f"{table.label} v{vector} centre {cell} at {high * 1e12:.3f} ps") for vector in vectors]
    measures = yield decks
    outcomes = [verdict(context, centre, vector, point, deck, found) for vector, deck, found in zip(vectors, decks, measures)]
    failing_high = [vector for vector, (passed, _) in zip(vectors, outcomes) if not passed]
    order = sorted(vectors, key=lambda vector: (-(outcomes[vector][1] or 0.0), vector))

    failing_low, tried, batch = None, 0, 1
    while failing_low is None and tried < len(order):
        batch_vectors = order[tried:tried + batch]
        decks = [context.deck(probe_at(context, centre, vector, point, low),
                              f"{table.label} v{vector} centre {cell} at {low * 1e12:.3f} ps") for vector in batch_vectors]
        measures = yield decks
        for vector, deck, found in zip(batch_vectors, decks, measures):
            if failing_low is None and not verdict(context, centre, vector, point, deck, found)[0]:
                failing_low = vector
        tried += len(batch_vectors)
        batch *= 2

    needed = None
    if failing_high or failing_low is None:
        width = high - low
        leader, bracket = (failing_high[0], (high, high + width)) if failing_high else (order[0], (low - width, low))
        needed = (yield from tournament(context, centre, point, leader, bracket))["value"]
    first, second = centre_of(table, cell)
    return {
        "cell": list(cell),
        "constrained_slew": first,
        "related_slew": second,
        "value": value,
        "low": low,
        "high": high,
        "vectors": len(vectors),
        "failing_high": failing_high,
        "failing_low": failing_low,
        "tried_low": tried,
        "needed": needed,
        "error": None if needed is None else centre_error(value, needed),
        "passed": needed is None,
    }


def library_tables(path, cell):
    """The library's time unit and a cell's constraint tables in it in seconds, by pin, related pin, timing
    type and constrained edge."""
    try:
        count = len(parse_file(path).subgroups("cell", cell))
        if count != 1:
            raise MeasurementError(f"{cell}: the library {path} " + ("has no such cell" if count == 0
                                   else f"holds the cell {count} times"))
        scale = read_header(path).units["time"]
        found = cell_tables(path, cell, CONSTRAINT_TABLES)
    except LibertyError as error:
        raise MeasurementError(f"{cell}: {path}: {error}") from None
    tables = {}
    for entry in found:
        key = (entry["pin"], entry["related_pin"], entry["timing_type"], entry["table"].removesuffix("_constraint"))
        if key in tables:
            raise MeasurementError(f"{cell}: the library {path} holds two tables {key}")
        if entry["index_1"] is None:
            raise MeasurementError(f"{cell}: {path} line {entry['line']}: {entry['table']} is a scalar table")
        figures = entry["index_1"] + (entry["index_2"] or []) + [value for row in entry["values"] for value in row]
        if not all(math.isfinite(value) for value in figures):
            raise MeasurementError(f"{cell}: {path} line {entry['line']}: {entry['table']} holds a number that is"
                                   f" not finite")
        tables[key] = {
            "index_1": [value * scale for value in entry["index_1"]],
            "index_2": None if entry["index_2"] is None else [value * scale for value in entry["index_2"]],
            "values": [[value * scale for value in row] for row in entry["values"]],
        }
    return scale, tables


def library_value(cell, table, found, point, scale):
    """The library's value at a point, once its own transitions there are the kit template's."""
    i, j = point
    if (found["index_2"] is None) != table.pulse:
        raise MeasurementError(f"{cell}: the library's {table.label} table has "
                               f"{'an index_2' if table.pulse else 'no index_2'}")
    pairs = [(found["index_1"], table.index_1, i)]
    if not table.pulse:
        pairs.append((found["index_2"], table.index_2, j))
    places = [position(own, index[number], scale) for own, index, number in pairs]
    if None in places:
        template = [index[number] for _, index, number in pairs]
        raise MeasurementError(f"{cell}: the library's {table.label} table lacks the kit template's transitions"
                               f" {', '.join(f'{value * 1e12:g}' for value in template)} ps")
    return found["values"][places[0]][places[1] if len(places) > 1 else 0]


def fresh_results(build, corner_name, cell):
    """The cell's constraint results, or None where this build has not measured the cell."""
    path = Path(build) / "results" / corner_name / f"{cell}.constraints.json"
    if not path.exists():
        return None
    return read_constraints(build, corner_name, cell)


def check_cell_tasks(build, corner, cell, thresholds, time_scale, capacitance_unit, kit_lib, netlist, library,
                     left_out=frozenset()):
    """The grid-point check and the centre checks of every constraint table of a cell that the library holds,
    as two maps of tasks by item name."""
    discovery, _ = load_discovery(build, cell)
    ports = subckt_ports(netlist.read_text(), cell)
    if [port.lower() for port in ports] != [port.lower() for port in discovery["ports"]]:
        raise MeasurementError(f"{cell}: the kit netlist orders the ports {' '.join(ports)} differently")
    indices = cell_indices(kit_lib, cell)
    for needed in ("constraint", "pulse_width", "delay"):
        if needed not in indices:
            raise MeasurementError(f"{cell}: the kit's header has no {needed} template")
    load = indices["delay"]["index_2"][0] * capacitance_unit
    context = Context(discovery, corner, str(netlist), thresholds, load)
    tables = {}
    for table in tables_of(discovery, indices, time_scale):
        constraint = table.constraint
        tables[(constraint["pin"], constraint["related_pin"], constraint["timing_type"], table.edge)] = table

    # library tables
    library_time, built = library_tables(library, cell)
    unlisted = sorted(set(built) - set(tables))
    if unlisted:
        raise MeasurementError(f"{cell}: the library {library} holds constraint tables {unlisted} that the discovery"
                               f" does not list")
    missing = sorted(key for key in set(tables) - set(built) if item_name(cell, key) not in left_out)
    if missing:
        raise MeasurementError(f"{cell}: the library {library} lacks the constraint tables {missing}")
    present = sorted(item_name(cell, key) for key in built if item_name(cell, key) in left_out)
    if present:
        raise MeasurementError(f"{cell}: the library {library} holds {', '.join(present)}, which the pending list"
                               f" names as left out")

    # fresh results
    record = fresh_results(build, corner.name, cell)
    entries = {}
    if record is not None:
        for entry in record["tables"]:
            key = (entry["pin"], entry["related_pin"], entry["timing_type"], entry["edge"])
            if key not in tables:
                raise MeasurementError(f"{cell}: the results hold a table {key} that the discovery does not list")
            entries[key] = entry

    tasks, centres = {}, {}
    for key in sorted(built):
        table = tables[key]
        point = PULSE_POINT if table.pulse else CHECK_POINT
        value = library_value(cell, table, built[key], point, library_time)
        worst = None
        if key in entries:
            recorded, recorded_worst = entry_at(cell, table, entries[key], point, library_time)
            if printed(recorded, library_time) == printed(value, library_time):
                worst = recorded_worst
        tasks[(cell, item_name(cell, key))] = (table, value, point, worst)

        own = replace(table, index_1=built[key]["index_1"], index_2=built[key]["index_2"] or [None])
        for cell_number in centre_cells(own):
            name = f"{item_name(cell, key)} centre {cell_number[0]},{cell_number[1]}"
            centres[(cell, name)] = centre_task(context, own, built[key]["values"], cell_number)
    if any(worst is not None for *_, worst in tasks.values()) and abs(load - record["load"]) > 1e-18:
        raise MeasurementError(f"{cell}: the constraint results were measured with another load")
    return {name: check_task(context, *task) for name, task in tasks.items()}, centres


def pending_items(path):
    """Items of the own constraint check that the pending list holds."""
    return listed_items(path, PENDING_KEY, ("CELL", "PIN", "RELATED_PIN", "TIMING_TYPE", "EDGE"))


def report_text(results, command, corner, library):
    lines = [
        f"# Constraints against direct runs at {corner.name}",
        "",
        f"Generated by `{command}` at the {corner.name} corner ({corner.vdd:g} V, {corner.temperature:g} °C)"
        f" from the tables of `{library}`.",
        "",
        "Each constraint table is checked at one interior point (constrained pin transition index 1, related pin"
        " transition index 2, and index 2 of a pulse width table) that no screening run touched. Every deck includes"
        " the kit's SPICE file as shipped. Every side vector that the discovery lists must meet the definition at"
        " the library's value. Where this build's constraint results hold the same value, the vector that set it"
        f" must fail {INSIDE * 1e12:g} ps inside the value ({WORST_RULE}). Elsewhere every vector is run"
        f" {INSIDE * 1e12:g} ps inside, and at least one of them must fail ({EVERY_RULE}).",
        "",
        "| cell | pin | related pin | timing_type | edge | constrained, related transition (ps) | value (ps)"
        f" | vectors passing at value | rule | failing {INSIDE * 1e12:g} ps inside | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (cell, name), result in sorted(results.items()):
        _, pin, related, timing_type, edge = name.split("/")
        slews = f"{result['constrained_slew'] * 1e12:.1f}"
        if result["related_slew"] is not None:
            slews += f", {result['related_slew'] * 1e12:.1f}"
        lines.append(
            f"| {cell} | {pin} | {related} | {timing_type} | {edge} | {slews} | {result['value'] * 1e12:.1f}"
            f" | {result['passing_at_value']} of {result['vectors']} | {result['rule']}"
            f" | {result['failing_inside']} of {result['vectors_inside']} | {'pass' if result['passed'] else 'miss'} |"
        )
    lines.append("")
    return "\n".join(lines)


def centre_report(centres):
    lines = [
        "",
        "## Between grid points",
        "",
        "Each constraint table is run at the centre of its first and of its last cell (the first and the last"
        " interval of each axis, of its own index with any added points), against the table's bilinear value. The"
        " needed value there must lie within 5% or 2 ps, the larger, of it. So every side vector must pass at the"
        " largest needed value that meets the bound (high), and some vector must fail at the smallest (low). A"
        " centre that misses is searched to 1 ps, and its error is given in units of the bound, positive where"
        " the table asks for less than the cell needs.",
        "",
        "| cell | pin | related pin | timing_type | edge | constrained, related transition (ps) | table (ps)"
        " | low, high (ps) | failing at high | vectors run at low | needed (ps) | error in bounds | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (cell, name), result in sorted(centres.items()):
        _, pin, related, timing_type, rest = name.split("/")
        edge = rest.split()[0]
        slews = f"{result['constrained_slew'] * 1e12:.1f}"
        if result["related_slew"] is not None:
            slews += f", {result['related_slew'] * 1e12:.1f}"
        needed = "" if result["needed"] is None else f"{result['needed'] * 1e12:.1f}"
        error = "" if result["error"] is None else f"{result['error']:+.2f}"
        lines.append(
            f"| {cell} | {pin} | {related} | {timing_type} | {edge} | {slews} | {result['value'] * 1e12:.1f}"
            f" | {result['low'] * 1e12:.1f}, {result['high'] * 1e12:.1f} | {len(result['failing_high'])} of"
            f" {result['vectors']} | {result['tried_low']} | {needed} | {error} | {'pass' if result['passed'] else 'miss'} |"
        )
    lines.append("")
    return "\n".join(lines)


def centre_text(name, result):
    error = "" if result["error"] is None else f", {result['error']:+.2f} times the bound"
    needed = "" if result["needed"] is None else f" against {result['needed'] * 1e12:.1f} ps needed"
    return (f"{name} at {result['constrained_slew'] * 1e12:.1f}"
            + ("" if result["related_slew"] is None else f", {result['related_slew'] * 1e12:.1f}")
            + f" ps: the table gives {result['value'] * 1e12:.1f} ps{needed}{error}")


def check_constraints(cells, corner_name, jobs, build, pending, command, library=None):
    build = Path(build)
    library = Path(library) if library else build / "lib" / corner_name / f"glean_sg13g2_{corner_name}.lib"
    corner, kit_lib, header, thresholds, _, _ = corner_setup(corner_name)
    netlist = kit.spice_netlist()
    tasks = {}
    try:
        listed = pending_items(pending)
        left_out = listed_items(pending, LEFT_OUT_KEY, LEFT_OUT_FIELDS)
        for cell in cells:
            grid, centres = check_cell_tasks(
                build, corner, cell, thresholds, header.units["time"], header.units["capacitance"], kit_lib, netlist,
                library, left_out,
            )
            tasks.update({("grid",) + name: task for name, task in grid.items()})
            tasks.update({("centre",) + name: task for name, task in centres.items()})
        with Workers(jobs, build) as workers:
            found = drive(tasks, workers)
    except (MeasurementError, SimulationError, PendingError, ConfirmError, RecognitionError) as error:
        print(f"check constraints: {error}", file=sys.stderr)
        return 1
    results = {name[1:]: result for name, result in found.items() if name[0] == "grid"}
    centres = {name[1:]: result for name, result in found.items() if name[0] == "centre"}

    outcomes = [
        (name, result["passed"], "" if result["passed"]
         else f" at {result['value'] * 1e12:.1f} ps: {'; '.join(result['problems'])}")
        for (_, name), result in results.items()
    ]
    status = settle("check constraints", outcomes, listed, pending, cells)

    # the centres are an accuracy gate, so no pending row waives a miss
    for (_, name), result in sorted(centres.items()):
        if not result["passed"]:
            print(f"check constraints: between grid points, {centre_text(name, result)}", file=sys.stderr)
            status = 1

    out = build / "checks" / corner_name / "constraints.json"
    write_text(out, json.dumps({f"{cell} {name}": result for (cell, name), result in sorted({**results, **centres}.items())},
                               indent=1, sort_keys=True) + "\n")
    report = build / "reports" / f"constraints_{corner_name}.md"
    write_text(report, report_text(results, command, corner, library) + centre_report(centres))
    passed = sum(result["passed"] for result in results.values())
    every = sum(result["rule"] == EVERY_RULE for result in results.values())
    print(f"{passed} of {len(results)} constraint tables meet their definition at the table value"
          f" ({len(results) - every} {WORST_RULE}, {every} {EVERY_RULE}); wrote {report}")
    within = sum(result["passed"] for result in centres.values())
    print(f"{within} of {len(centres)} cell centres of the constraint tables are within the bound between points")
    return status
