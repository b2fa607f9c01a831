import json
import sys
from pathlib import Path

from glean import kit
from glean.characterize import corner_setup, load_discovery
from glean.checks.confirm import ConfirmError, subckt_ports
from glean.checks.pending import PendingError, read_pending
from glean.constrain import Context, drive, probe_at, read_constraints, references, tables_of, verdict
from glean.liberty.header import cell_indices
from glean.measure.timing import MeasurementError
from glean.recognition import RecognitionError
from glean.spice.runner import SimulationError, Workers

# an interior point that the screening runs at the table corners never touch
CHECK_POINT = (1, 2)
PULSE_POINT = (2, 0)
# the run inside the table value is this much shorter
INSIDE = 5e-12
PENDING_KEY = "project:constraint-check"


def item_name(cell, table):
    return f"{cell}/{table['pin']}/{table['related_pin']}/{table['timing_type']}/{table['edge']}"


def entry_at(cell, table, entry, point):
    """The value and the worst vector of a result entry at a point, after checking both."""
    i, j = point
    try:
        value = float(entry["values"][i][j])
        worst = entry["worst"][i][j]
    except (KeyError, IndexError, TypeError, ValueError):
        raise MeasurementError(f"{cell}: the results of {table.label} hold no value and worst vector at {point}") from None
    if not isinstance(worst, int) or isinstance(worst, bool) or not 0 <= worst < len(table.vectors):
        raise MeasurementError(f"{cell}: the worst vector {worst!r} of {table.label} at {point} is not one of its"
                               f" {len(table.vectors)} vectors")
    return value, worst


def check_task(context, table, entry, point):
    """Every side vector at the table value, and the vector that set the value 5 ps inside it."""
    i, j = point
    value, worst = entry_at(table.cell, table, entry, point)
    vectors = list(range(len(table.vectors)))
    yield from references(context, table, [(vector, point) for vector in vectors])
    runs = [(vector, value) for vector in vectors] + [(worst, value - INSIDE)]
    decks = [context.deck(probe_at(context, table, vector, point, offset),
                          f"{table.label} v{vector} {point} check {offset * 1e12:.3f} ps") for vector, offset in runs]
    measures = yield decks
    passed = {}
    inside = None
    for (vector, offset), deck, values in zip(runs, decks, measures):
        result, _ = verdict(context, table, vector, point, deck, values)
        if offset == value:
            passed[vector] = result
        else:
            inside = result
    failing = sorted(vector for vector, result in passed.items() if not result)
    problems = []
    if failing:
        problems.append(f"fails at the table value for vectors {failing}")
    if inside:
        problems.append(f"vector {worst} still passes {INSIDE * 1e12:g} ps inside the table value")
    return {
        "point": list(point),
        "constrained_slew": table.index_1[i],
        "related_slew": None if table.pulse else table.index_2[j],
        "value": value,
        "vectors": len(vectors),
        "passing_at_value": len(vectors) - len(failing),
        "worst": worst,
        "inside_fails": not inside,
        "passed": not problems,
        "problems": problems,
    }


def check_cell_tasks(build, corner, cell, thresholds, time_scale, capacitance_unit, kit_lib, netlist):
    discovery, _ = load_discovery(build, cell)
    record = read_constraints(build, corner.name, cell)
    ports = subckt_ports(netlist.read_text(), cell)
    if [port.lower() for port in ports] != [port.lower() for port in discovery["ports"]]:
        raise MeasurementError(f"{cell}: the kit netlist orders the ports {' '.join(ports)} differently")
    indices = cell_indices(kit_lib, cell)
    for needed in ("constraint", "pulse_width", "delay"):
        if needed not in indices:
            raise MeasurementError(f"{cell}: the kit's header has no {needed} template")
    load = indices["delay"]["index_2"][0] * capacitance_unit
    if abs(load - record["load"]) > 1e-18:
        raise MeasurementError(f"{cell}: the constraint results were measured with another load")
    context = Context(discovery, corner, str(netlist), thresholds, load)
    tables = {(table.constraint["pin"], table.constraint["related_pin"], table.constraint["timing_type"], table.edge): table
              for table in tables_of(discovery, indices, time_scale)}
    tasks = {}
    for entry in record["tables"]:
        key = (entry["pin"], entry["related_pin"], entry["timing_type"], entry["edge"])
        if key not in tables:
            raise MeasurementError(f"{cell}: the results hold a table {key} that the discovery does not list")
        table = tables.pop(key)
        point = PULSE_POINT if table.pulse else CHECK_POINT
        entry_at(cell, table, entry, point)
        tasks[(cell, item_name(cell, entry))] = check_task(context, table, entry, point)
    if tables:
        raise MeasurementError(f"{cell}: no results for the constraint tables {sorted(tables)}")
    return tasks


def pending_items(path):
    """Items of the own constraint check that the pending list holds, each CELL/PIN/RELATED/TIMING_TYPE/EDGE."""
    items = set()
    for key, _ in read_pending(path):
        if not key.startswith(PENDING_KEY + ":"):
            continue
        item = key[len(PENDING_KEY) + 1:]
        if len(item.split("/")) != 5 or not all(item.split("/")):
            raise PendingError(f"{path}: {key} does not name CELL/PIN/RELATED_PIN/TIMING_TYPE/EDGE")
        items.add(item)
    return items


def report_text(results, command, corner):
    lines = [
        f"# Constraints against direct runs at {corner.name}",
        "",
        f"Generated by `{command}` at the {corner.name} corner ({corner.vdd:g} V, {corner.temperature:g} °C).",
        "",
        "Each constraint table is checked at one interior point (constrained pin transition index 1, related pin"
        " transition index 2, and index 2 of a pulse width table) that no screening run touched. Every deck includes"
        " the kit's SPICE file as shipped. Every side vector that the discovery lists must meet the definition at"
        f" the table value, and the vector that set the value must fail it {INSIDE * 1e12:g} ps inside the value.",
        "",
        "| cell | pin | related pin | timing_type | edge | constrained, related transition (ps) | value (ps)"
        " | vectors passing at value"
        f" | {INSIDE * 1e12:g} ps inside | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (cell, name), result in sorted(results.items()):
        _, pin, related, timing_type, edge = name.split("/")
        slews = f"{result['constrained_slew'] * 1e12:.1f}"
        if result["related_slew"] is not None:
            slews += f", {result['related_slew'] * 1e12:.1f}"
        lines.append(
            f"| {cell} | {pin} | {related} | {timing_type} | {edge} | {slews} | {result['value'] * 1e12:.1f}"
            f" | {result['passing_at_value']} of {result['vectors']}"
            f" | {'fails' if result['inside_fails'] else 'passes'} | {'pass' if result['passed'] else 'miss'} |"
        )
    lines.append("")
    return "\n".join(lines)


def check_constraints(cells, corner_name, jobs, build, pending, command):
    build = Path(build)
    corner, kit_lib, header, thresholds, _, _ = corner_setup(corner_name)
    netlist = kit.spice_netlist()
    tasks = {}
    try:
        listed = pending_items(pending)
        for cell in cells:
            tasks.update(check_cell_tasks(
                build, corner, cell, thresholds, header.units["time"], header.units["capacitance"], kit_lib, netlist,
            ))
        with Workers(jobs, build) as workers:
            results = drive(tasks, workers)
    except (MeasurementError, SimulationError, PendingError, ConfirmError, RecognitionError) as error:
        print(f"check constraints: {error}", file=sys.stderr)
        return 1

    status = 0
    names = {name for _, name in results}
    for (cell, name), result in sorted(results.items()):
        if result["passed"]:
            if name in listed:
                print(f"check constraints: {name} passes, so its row must leave {pending}", file=sys.stderr)
                status = 1
            continue
        text = "; ".join(result["problems"])
        if name in listed:
            print(f"listed miss: {name} at {result['value'] * 1e12:.1f} ps: {text}")
        else:
            print(f"check constraints: {name} at {result['value'] * 1e12:.1f} ps: {text}", file=sys.stderr)
            status = 1
    for name in sorted(listed - names):
        if name.split("/")[0] in cells:
            print(f"check constraints: {pending} lists {name}, which no table checks", file=sys.stderr)
            status = 1

    out = build / "checks" / corner_name / "constraints.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({f"{cell} {name}": result for (cell, name), result in sorted(results.items())},
                              indent=1, sort_keys=True) + "\n")
    report = build / "reports" / f"constraints_{corner_name}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(results, command, corner))
    passed = sum(result["passed"] for result in results.values())
    print(f"{passed} of {len(results)} constraint tables meet their definition at the table value; wrote {report}")
    return status
