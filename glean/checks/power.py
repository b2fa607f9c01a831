import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from glean import kit
from glean.checks.arcs import ArcsError, evaluate
from glean.checks.confirm import ConfirmError, subckt_ports
from glean.checks.pending import PendingError, listed_items, settle
from glean.context import corner_setup, load_discovery
from glean.files import write_text
from glean.kit import KitError
from glean.liberty.header import cell_indices, cell_leakage, cell_power, read_header
from glean.liberty.parse import LibertyError, parse_file
from glean.liberty.table import TableError, lookup, lookup_1d
from glean.measure.energy import bound, differ, row_energies
from glean.measure.hidden import hidden_deck, read_hidden
from glean.measure.power import state_whens
from glean.measure.sides import arc_groups
from glean.measure.timing import MeasurementError, Point, delay_deck
from glean.recognition import RecognitionError
from glean.spice.runner import Deck, SimulationError, run_decks

PENDING_KEY = "project:power-check"
# (name, lower index, share of the interval) on both axes; the interior point is kept off the cell centre
POINTS = (("interior", 2, 0.4), ("last interval", -2, 0.6))
# hidden tables add the centre of the first interval
HIDDEN_POINTS = (("first interval", 0, 0.5),) + POINTS
# held states in one hidden-energy deck
HIDDEN_PER_DECK = 7


@dataclass
class PowerTable:
    """One rise_power or fall_power table of the library with the states behind it and its values at the points.

    alone lists the states that are also compared with the table one by one, and overlaps the other tables
    with when that hold a state of this one.
    """

    cell: str
    pin: str
    related_pin: str
    when: str
    edge: str
    states: list
    alone: list
    points: list
    values: list
    overlaps: list = field(default_factory=list)

    @property
    def name(self):
        return "/".join((self.cell, self.pin, self.related_pin, self.when or "-", self.edge))


@dataclass
class HiddenTable:
    """One rise_power or fall_power table of an input pin with the held states behind it, as (when, hidden entry
    index) in the order of their whens, and its values at the points.

    The first state is the one the characterisation measured, and every state runs at every point.
    """

    cell: str
    pin: str
    when: str
    edge: str
    states: list
    points: list
    values: list

    @property
    def name(self):
        return "/".join((self.cell, self.pin, "-", self.when or "-", self.edge))

    def runs(self):
        """(hidden entry index, point position) of every direct run of the table."""
        return [(index, position) for _, index in self.states for position in range(len(self.points))]


def check_points(index_1, index_2):
    """The two points of a table, as (name, Point) off the grid in both axes."""
    points = []
    for name, lower, share in POINTS:
        slew, load = (axis[lower] + share * (axis[lower + 1] - axis[lower]) for axis in (index_1, index_2))
        points.append((name, Point(slew, load)))
    return points


def hidden_points(index_1):
    """The three points of a hidden table, as (name, transition) off the grid."""
    return [(name, index_1[lower] + share * (index_1[lower + 1] - index_1[lower]))
            for name, lower, share in HIDDEN_POINTS]


def compare(table, shared, direct):
    """The table value times the count of outputs that share the event, against a direct event energy."""
    value = table * shared
    error = value - direct
    limit = bound(direct)
    return {"table": table, "shared": shared, "value": value, "direct": direct, "error": error, "bound": limit,
            "passed": abs(error) <= limit}


def excess(comparison):
    return abs(comparison["error"]) / comparison["bound"]


def worst(comparisons):
    """The comparison whose error takes the largest share of its bound."""
    return max(comparisons, key=excess, default=None)


def judge(table, direct):
    """Each point of a table against the direct runs of its states.

    direct maps a state to its (share, event energy, outputs switching) at each of the table's points.
    """
    counts = {state: [found[2] for found in direct[state]] for state, _ in table.states}
    numbers = {count for row in counts.values() for count in row}
    shared = next(iter(numbers)) if len(numbers) == 1 else None
    problems = []
    if shared is None:
        shown = ", ".join(f"{state} {' and '.join(str(count) for count in row)}" for state, row in counts.items())
        problems.append(f"its states do not switch one number of outputs at both points ({shown})")

    points = []
    for position, ((name, point), value) in enumerate(zip(table.points, table.values)):
        events = [direct[state][position][1] for state, _ in table.states]
        switching = [counts[state][position] for state, _ in table.states]
        # with mixed counts the mean event is set against the table times the mean count
        mean = dict(compare(value, shared or sum(switching) / len(switching), sum(events) / len(events)), point=name)
        singles = []
        if len(table.states) > 1:
            singles = [dict(compare(value, count, event), point=name, state=state)
                       for (state, _), event, count in zip(table.states, events, switching) if state in table.alone]
        where = f"at the {name} point ({point.slew * 1e12:.1f} ps, {point.load * 1e15:.2f} fF)"
        for entry in [mean] + singles:
            if not entry["passed"]:
                compared = f"state {entry['state']}" if "state" in entry else "the mean of its states"
                problems.append(f"{where} the table gives {entry['value'] * 1e15:.3f} fJ and {compared}"
                                f" {entry['direct'] * 1e15:.3f} fJ, an error of {entry['error'] * 1e15:+.3f} fJ")
        points.append({"name": name, "slew": point.slew, "load": point.load, "mean": mean, "states": singles,
                       "counts": {state: counts[state][position] for state, _ in table.states}})
    for overlap in table.overlaps:
        if overlap["differ"]:
            problems.append(f"state {overlap['state']} is also held by the table with when {overlap['when']}, and at"
                            f" {overlap['slew'] * 1e12:.1f} ps and {overlap['load'] * 1e15:.2f} fF the two give"
                            f" {femto(overlap['values'][0])} and {femto(overlap['values'][1])} fJ")
    comparisons = [entry for point in points for entry in [point["mean"]] + point["states"]]
    return {
        "cell": table.cell, "pin": table.pin, "related_pin": table.related_pin, "when": table.when,
        "edge": table.edge, "shared": shared, "states": [state for state, _ in table.states],
        "alone": list(table.alone), "overlaps": table.overlaps, "points": points, "worst": worst(comparisons),
        "passed": not problems, "problems": problems,
    }


def judge_hidden(table, direct):
    """Each held state of a hidden table against the table at every point.

    direct maps (hidden entry index, point position) to the hidden energy of that run.
    """
    problems = []
    points = []
    for position, ((name, slew), value) in enumerate(zip(table.points, table.values)):
        compared = []
        for when, index in table.states:
            if (index, position) not in direct:
                problems.append(f"state {when} has no direct run at the {name} point ({slew * 1e12:.1f} ps)")
                continue
            entry = dict(compare(value, 1, direct[(index, position)]), point=name, state=when)
            if not entry["passed"]:
                problems.append(f"at the {name} point ({slew * 1e12:.1f} ps) the table gives {femto(value)} fJ and"
                                f" state {when} {femto(entry['direct'])} fJ, an error of"
                                f" {entry['error'] * 1e15:+.3f} fJ")
            compared.append(entry)
        points.append({"name": name, "slew": slew, "states": compared})
    return {
        "cell": table.cell, "pin": table.pin, "related_pin": "", "when": table.when, "edge": table.edge,
        "hidden": True, "shared": 1, "states": [when for when, _ in table.states],
        "representative": table.states[0][0], "points": points,
        "worst": worst([entry for point in points for entry in point["states"]]),
        "passed": not problems, "problems": problems,
    }


def library_power(path, cell, outputs, inputs):
    """The internal_power tables of a cell's output pins by pin, related pin, when and edge, those of its input
    pins by pin, when and edge, and the cell's leakage states, all in SI units."""
    try:
        count = len(parse_file(path).subgroups("cell", cell))
        if count != 1:
            raise MeasurementError(f"{cell}: the library {path} " + ("has no such cell" if count == 0
                                   else f"holds the cell {count} times"))
        header = read_header(path)
        found = cell_power(path, cell)
        leakage = cell_leakage(path, cell)
    except (LibertyError, OSError) as error:
        raise MeasurementError(f"{cell}: {path}: {error}") from None
    scales = (header.units["time"], header.units["capacitance"], header.scale("energy"))
    tables = {}
    hidden = {}
    for entry in found:
        edge = entry["table"].removesuffix("_power")
        where = f"{cell}: {path} line {entry['line']}: {entry['table']}"
        if entry["pin"] in outputs:
            key = (entry["pin"], entry["related_pin"], entry["when"], edge)
            if key in tables:
                raise MeasurementError(f"{cell}: the library {path} holds two tables {key}")
            if not entry["related_pin"] or entry["index_2"] is None:
                raise MeasurementError(f"{where} of output {entry['pin']} needs a related_pin and two indices")
        elif entry["pin"] in inputs:
            key = (entry["pin"], entry["when"], edge)
            if key in hidden:
                raise MeasurementError(f"{cell}: the library {path} holds two hidden tables {key}")
            if entry["related_pin"]:
                raise MeasurementError(f"{where} of input {entry['pin']} has the related_pin"
                                       f" {entry['related_pin']}, which a hidden power group must not have")
            if entry["index_2"] is not None:
                raise MeasurementError(f"{where} of input {entry['pin']} has a second axis, which a hidden power"
                                       f" table must not have")
        else:
            continue
        if entry["index_1"] is None:
            raise MeasurementError(f"{where} is a scalar table")
        if min(len(entry["index_1"]), len(entry["index_2"] or entry["index_1"])) < 4:
            raise MeasurementError(f"{where} has fewer than 4 indices on an axis")
        figures = entry["index_1"] + (entry["index_2"] or []) + [value for row in entry["values"] for value in row]
        if not all(math.isfinite(value) for value in figures):
            raise MeasurementError(f"{where} holds a number that is not finite")
        if entry["pin"] in inputs:
            hidden[key] = {
                "index_1": [value * scales[0] for value in entry["index_1"]],
                "values": [row[0] * scales[2] for row in entry["values"]],
                "line": entry["line"],
            }
            continue
        tables[key] = {
            "index_1": [value * scales[0] for value in entry["index_1"]],
            "index_2": [value * scales[1] for value in entry["index_2"]],
            "values": [[value * scales[2] for value in row] for row in entry["values"]],
            "line": entry["line"],
        }

    # leakage states for the end of each event
    if not leakage:
        raise MeasurementError(f"{cell}: the library {path} has no leakage_power group for the cell")
    states = {}
    for entry in leakage:
        if entry["when"] in states:
            raise MeasurementError(f"{cell}: the library {path} holds two leakage_power groups when"
                                   f" {entry['when']!r}")
        if not math.isfinite(entry["value"]):
            raise MeasurementError(f"{cell}: {path} line {entry['line']}: leakage_power value is not finite")
        states[entry["when"]] = entry["value"] * header.scale("leakage_power")
    return tables, hidden, [{"when": when, "value": value} for when, value in states.items()]


def side_states(cell, discovery):
    """(label, when, arc, vector) of every side state by output pin, related pin and edge.

    The label is 'I EDGE vN', for arc I and the N-th of its vectors that move the output EDGE, as the
    characterisation numbers them, and the when is the one the characterisation writes for the state.
    """
    by_pin = {}
    try:
        outputs = set(discovery["outputs"])
        for index, edge, vectors in arc_groups(discovery):
            arc = discovery["arcs"][index]
            if arc["pin"] in outputs:
                by_pin.setdefault((arc["pin"], arc["related_pin"]), []).extend(
                    (f"{index} {edge} v{number}", edge, arc, vector) for number, vector in enumerate(vectors))
        states = {}
        for (pin, related), found in by_pin.items():
            try:
                whens = state_whens(discovery, [(arc, vector) for _, _, arc, vector in found])
            except MeasurementError as error:
                raise MeasurementError(f"{cell}: states of {related} to {pin}: {error}") from None
            for (label, edge, arc, vector), when in zip(found, whens):
                states.setdefault((pin, related, edge), []).append((label, when, arc, vector))
    except (KeyError, IndexError, TypeError, AttributeError):
        raise MeasurementError(f"{cell}: garbled discovery file") from None
    return states


def when_states(cell, library, built, states):
    """The side states that the when of each library table holds, by table key.

    Every when is evaluated on the side levels of every state of its pin, related pin and edge. A table
    without when is the default, so it holds the states that no table with when of its edge holds.
    """
    held = {}
    for key, found in built.items():
        pin, related, when, edge = key
        if not when:
            continue
        name = "/".join((cell, pin, related, when, edge))
        held[key] = []
        for state in states.get((pin, related, edge), []):
            try:
                meets = evaluate(when, state[3]["side"])
            except ArcsError as error:
                raise MeasurementError(f"{cell}: the library {library} line {found['line']}: {error}") from None
            except (KeyError, TypeError, AttributeError):
                raise MeasurementError(f"{cell}: garbled discovery file") from None
            if meets is None:
                raise MeasurementError(f"{cell}: the library {library} line {found['line']}: table {name} has a"
                                       f" when that names a pin that is no side pin of the state {state[0]}")
            if meets:
                held[key].append(state)
        if not held[key]:
            raise MeasurementError(f"{cell}: the library {library} line {found['line']}: table {name} holds no side"
                                   f" state of the discovery")
    for key in built:
        pin, related, when, edge = key
        if not when:
            taken = {state[0] for other, chosen in held.items() if other[:2] + other[3:] == (pin, related, edge)
                     for state in chosen}
            held[key] = [state for state in states.get((pin, related, edge), []) if state[0] not in taken]
    return held


def table_states(cell, library, key, found, states, held):
    """The side states behind one library table, and those compared with it one by one.

    A table with when stands for every state it holds, and each is compared alone. A table without when
    stands for every state of its edge, by their mean, and the states it holds as the default are compared
    alone.
    """
    pin, related, when, edge = key
    chosen = held[key] if when else states.get((pin, related, edge), [])
    if not chosen:
        name = "/".join((cell, pin, related, when or "-", edge))
        raise MeasurementError(f"{cell}: the library {library} line {found['line']}: table {name} matches no side"
                               f" state of the discovery")
    return chosen, [state[0] for state in held[key]]


def grid_points(first, second):
    """Index points of both tables and their check points, where both tables have them inside their grids."""
    found = set()
    for table in (first, second):
        found |= {(slew, load) for slew in table["index_1"] for load in table["index_2"]}
        found |= {(point.slew, point.load) for _, point in check_points(table["index_1"], table["index_2"])}
    inside = lambda table, slew, load: (table["index_1"][0] <= slew <= table["index_1"][-1]
                                        and table["index_2"][0] <= load <= table["index_2"][-1])
    return sorted(point for point in found if inside(first, *point) and inside(second, *point))


def overlaps(cell, library, built, held):
    """Each pair of tables with when of one pin, related pin and edge that hold one state, with the largest gap
    between their values at the index and check points of both, as {table key: [overlap]}."""
    found = {}
    keys = sorted(key for key in held if key[2])
    for position, first in enumerate(keys):
        for second in keys[position + 1:]:
            if first[:2] + first[3:] != second[:2] + second[3:]:
                continue
            shared = [state[0] for state in held[first] if state[0] in {state[0] for state in held[second]}]
            if not shared:
                continue
            tables = (built[first], built[second])
            gaps = []
            for slew, load in grid_points(*tables):
                try:
                    values = [lookup(table["index_1"], table["index_2"], table["values"], slew, load)
                              for table in tables]
                except TableError as error:
                    raise MeasurementError(f"{cell}: {library} line {tables[0]['line']}: {error}") from None
                gap = abs(values[0] - values[1]) / bound(max(abs(value) for value in values))
                gaps.append((gap, slew, load, values))
            if not gaps:
                raise MeasurementError(f"{cell}: {library} lines {tables[0]['line']} and {tables[1]['line']}: the"
                                       f" tables with when {first[2]} and {second[2]} share no point of their grids")
            gap, slew, load, values = max(gaps, key=lambda entry: entry[0])
            for key, other, pair in ((first, second, values), (second, first, values[::-1])):
                found.setdefault(key, []).extend(
                    {"state": state, "when": other[2], "slew": slew, "load": load, "values": pair, "excess": gap,
                     "differ": differ(*pair)} for state in shared)
    return found


def hidden_name(cell, key):
    pin, when, edge = key
    return "/".join((cell, pin, "-", when or "-", edge))


def held_states(cell, library, built, discovery):
    """The held states behind each hidden table as (when, hidden entry index), sorted by when.

    A table holds the hidden entries of its pin and edge whose side and output levels meet its when, or
    every one of them where it has no when. Each entry must fall in exactly one table.
    """
    held = {key: [] for key in built}
    try:
        entries = discovery["hidden"]
    except KeyError:
        raise MeasurementError(f"{cell}: the discovery has no hidden entries; run glean discover again") from None
    try:
        for index, entry in enumerate(entries):
            levels = {**entry["side"], **entry["outputs"]}
            label = f"hidden {entry['pin']} {entry['edge']} when {entry['when']}"
            found = []
            for key, table in built.items():
                pin, when, edge = key
                if (pin, edge) != (entry["pin"], entry["edge"]):
                    continue
                try:
                    meets = evaluate(when, levels) if when else 1
                except ArcsError as error:
                    raise MeasurementError(f"{cell}: the library {library} line {table['line']}: {error}") from None
                if meets is None:
                    raise MeasurementError(f"{cell}: the library {library} line {table['line']}: when {when!r} of"
                                           f" input {pin} names a pin that is neither another input nor an output")
                if meets:
                    found.append(key)
            if not found:
                raise MeasurementError(f"{cell}: {label} lies in no internal_power group of {entry['pin']} with a"
                                       f" {entry['edge']}_power table in the library {library}")
            if len(found) > 1:
                names = " and ".join(hidden_name(cell, key) for key in found)
                raise MeasurementError(f"{cell}: {label} lies in the tables {names} of the library {library}")
            held[found[0]].append((entry["when"], index))
    except (KeyError, TypeError, AttributeError):
        raise MeasurementError(f"{cell}: garbled discovery file") from None
    for key, states in held.items():
        if not states:
            raise MeasurementError(f"{cell}: the library {library} line {built[key]['line']}: table"
                                   f" {hidden_name(cell, key)} holds no hidden entry of the discovery")
    return {key: sorted(states) for key, states in held.items()}


def hidden_tables(cell, library, built, discovery):
    """The hidden tables of one cell with their held states, points and values."""
    tables = []
    for key, states in sorted(held_states(cell, library, built, discovery).items()):
        found = built[key]
        points = hidden_points(found["index_1"])
        try:
            values = [lookup_1d(found["index_1"], found["values"], slew) for _, slew in points]
        except TableError as error:
            raise MeasurementError(f"{cell}: {library} line {found['line']}: {error}") from None
        tables.append(HiddenTable(cell, *key, states, points, values))
    return tables


def hidden_decks(tables, discovery, corner, netlist, thresholds, load, leakage):
    """Decks of the direct runs of one cell's hidden tables, up to HIDDEN_PER_DECK instances each, as (title,
    deck text, payload for read_hidden).

    Runs are ordered by transition and then by the length of their sequence, because decks that agree in
    both differ only in their PWL corners and rerun one loaded circuit.
    """
    found = {(index, table.points[position][1]) for table in tables for index, position in table.runs()}
    try:
        runs = sorted(found, key=lambda run: (run[1], len(discovery["hidden"][run[0]]["sequence"]), run[0]))
    except (KeyError, IndexError, TypeError):
        raise MeasurementError(f"{discovery['cell']}: garbled discovery file") from None
    decks = []
    for start in range(0, len(runs), HIDDEN_PER_DECK):
        chunk = runs[start:start + HIDDEN_PER_DECK]
        title = f"{discovery['cell']} hidden power check {start // HIDDEN_PER_DECK}"
        entries = [(discovery["hidden"][index], slew) for index, slew in chunk]
        try:
            text, t_event, floors = hidden_deck(discovery, corner, str(netlist), entries, thresholds, title, load)
        except (KeyError, IndexError, TypeError):
            raise MeasurementError(f"{discovery['cell']}: garbled discovery file") from None
        decks.append((title, text, (discovery, chunk, entries, t_event, floors, leakage)))
    return decks


def plan_cell(build, corner, cell, thresholds, capacitance_unit, kit_lib, netlist, library):
    """The power tables of one cell and the decks of their states, keyed by cell, state and points, then its
    hidden tables and their decks."""
    discovery, _ = load_discovery(build, cell)
    ports = subckt_ports(netlist.read_text(), cell)
    try:
        if [port.lower() for port in ports] != [port.lower() for port in discovery["ports"]]:
            raise MeasurementError(f"{cell}: the kit netlist orders the ports {' '.join(ports)} differently")
        outputs = set(discovery["outputs"])
        inputs = set(discovery["inputs"])
    except (KeyError, TypeError):
        raise MeasurementError(f"{cell}: garbled discovery file") from None
    indices = cell_indices(kit_lib, cell)
    if "delay" not in indices:
        raise MeasurementError(f"{cell}: the kit's header has no delay template")
    other_load = indices["delay"]["index_2"][0] * capacitance_unit

    built, held, leakage = library_power(library, cell, outputs, inputs)
    states = side_states(cell, discovery)
    missing = sorted((pin, related, "", edge) for pin, related, edge in states if (pin, related, "", edge) not in built)
    if missing:
        raise MeasurementError(f"{cell}: the library {library} lacks the internal_power tables {missing}")
    holding = when_states(cell, library, built, states)
    shared = overlaps(cell, library, built, holding)

    checked = []
    decks = {}
    for key in sorted(built):
        pin, related, when, edge = key
        found = built[key]
        chosen, alone = table_states(cell, library, key, found, states, holding)
        points = check_points(found["index_1"], found["index_2"])
        try:
            values = [lookup(found["index_1"], found["index_2"], found["values"], point.slew, point.load)
                      for _, point in points]
        except TableError as error:
            raise MeasurementError(f"{cell}: {library} line {found['line']}: {error}") from None
        where = tuple((point.slew, point.load) for _, point in points)
        for label, _, arc, vector in chosen:
            run = (cell, label, where)
            if run in decks:
                continue
            title = f"{cell} {related}->{pin} {label} power check"
            try:
                row = delay_deck(discovery, corner, str(netlist), arc, vector, [point for _, point in points],
                                 thresholds, title, other_load)
            except (KeyError, IndexError, TypeError):
                raise MeasurementError(f"{cell}: garbled discovery file") from None
            decks[run] = (row, discovery, leakage, title)
        table = PowerTable(cell, pin, related, when, edge, [(label, side) for label, side, _, _ in chosen], alone,
                           points, values, shared.get(key, []))
        checked.append((table, where))

    hidden = hidden_tables(cell, library, held, discovery)
    return checked, decks, hidden, hidden_decks(hidden, discovery, corner, netlist, thresholds, other_load, leakage)


def pending_items(path):
    """Items of the own power check that the pending list holds."""
    return listed_items(path, PENDING_KEY, ("CELL", "PIN", "RELATED_PIN", "WHEN", "EDGE"))


def femto(value):
    return f"{value * 1e15:.3f}"


def share_text(entry):
    if not entry["direct"]:
        return f"{excess(entry):.2f} of the bound"
    return f"{100 * abs(entry['error'] / entry['direct']):.2f}% of the direct value, {excess(entry):.2f} of the bound"


def worst_text(result):
    entry = result["worst"]
    against = f"state {entry['state']}" if "state" in entry else "the mean of its states"
    when = f" when {result['when']}" if result["when"] else ""
    if result.get("hidden"):
        table = f"the hidden {result['edge']}_power of {result['pin']}{when}"
    else:
        table = f"{result['edge']}_power of {result['related_pin']}->{result['pin']}{when}"
    return (f"{femto(entry['error'])} fJ ({share_text(entry)}) in {table} of {result['cell']} at the {entry['point']}"
            f" point, against {against}")


def output_rows(results):
    lines = [
        "| pin | related pin | when | edge | point | transition (ps) | load (fF) | table (fJ) | shared | direct run"
        " | direct (fJ) | error (fJ) | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in sorted(results, key=lambda result: (result["pin"], result["related_pin"], result["when"],
                                                      result["edge"])):
        for point in result["points"]:
            for entry in [point["mean"]] + point["states"]:
                if "state" in entry:
                    against = entry["state"]
                elif len(result["states"]) == 1:
                    against = result["states"][0]
                else:
                    against = f"mean of {len(result['states'])}"
                passed = entry["passed"] and all(count == result["shared"] for count in point["counts"].values())
                lines.append(
                    f"| {result['pin']} | {result['related_pin']} | {result['when'] or '-'} | {result['edge']}"
                    f" | {point['name']} | {point['slew'] * 1e12:.1f} | {point['load'] * 1e15:.2f}"
                    f" | {femto(entry['table'])} | {entry['shared']} | {against} | {femto(entry['direct'])}"
                    f" | {femto(entry['error'])} | {'pass' if passed else 'miss'} |"
                )
    return lines


def overlap_rows(results):
    lines = [
        "| pin | related pin | edge | state | when | other when | transition (ps) | load (fF) | table (fJ)"
        " | other (fJ) | gap (bounds) | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in sorted(results, key=lambda result: (result["pin"], result["related_pin"], result["edge"],
                                                      result["when"])):
        for overlap in result["overlaps"]:
            if overlap["when"] < result["when"]:
                continue
            lines.append(
                f"| {result['pin']} | {result['related_pin']} | {result['edge']} | {overlap['state']}"
                f" | {result['when']} | {overlap['when']} | {overlap['slew'] * 1e12:.1f} | {overlap['load'] * 1e15:.2f}"
                f" | {femto(overlap['values'][0])} | {femto(overlap['values'][1])} | {overlap['excess']:.2f}"
                f" | {'miss' if overlap['differ'] else 'pass'} |"
            )
    return lines


def hidden_rows(results):
    lines = [
        "| pin | when | edge | states | point | transition (ps) | table (fJ) | direct run | direct (fJ) | error (fJ)"
        " | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in sorted(results, key=lambda result: (result["pin"], result["when"], result["edge"])):
        for point in result["points"]:
            for entry in point["states"]:
                state = entry["state"]
                if state == result["representative"]:
                    state += " (representative)"
                lines.append(
                    f"| {result['pin']} | {result['when'] or '-'} | {result['edge']} | {len(result['states'])}"
                    f" | {point['name']} | {point['slew'] * 1e12:.1f} | {femto(entry['table'])} | {state}"
                    f" | {femto(entry['direct'])} | {femto(entry['error'])} | {'pass' if entry['passed'] else 'miss'} |"
                )
    return lines


def report_text(results, command, corner, library, stats, hidden_runs):
    lines = [
        f"# Internal power against direct runs at {corner.name}",
        "",
        f"Generated by `{command}` at the {corner.name} corner ({corner.vdd:g} V, {corner.temperature:g} °C)"
        f" from the internal_power tables of `{library}`.",
        "",
        "Each rise_power and fall_power table of an output pin is checked at two points off the grid in both axes,"
        " 40% of the way between the third and fourth index (interior) and 60% of the way between the last two"
        " (last interval). The library value is interpolated bilinearly, as OpenSTA does, and multiplied by the"
        " number of outputs that switch in the direct runs. It is compared with the mean event energy of the"
        " table's side states, each run directly with both points in one deck that includes the kit's SPICE file as"
        " shipped. The states come from the discovery. The when of every table is evaluated on the side levels of"
        " every state of its pin, related pin and edge, and the table holds the states where it is true, each also"
        " compared on its own. A table without when is the default. It is compared with the mean of every state of"
        " its edge, and on its own with each state that no table with when holds. Where two tables with when hold"
        " one state, they are compared with each other at every index point of both and at both check points, and"
        " both miss where they differ anywhere by more than the bound. The leakage subtracted over each event window"
        " is that of the library's leakage_power group for the state the event ends in. The bound is 5% of the"
        " direct value or 1 fJ, whichever is larger. Every state of a table must switch the same number of outputs at"
        " both points.",
        "",
        "A table of an input pin holds hidden energy, that of an edge of the pin that moves no output. Its held"
        " states are the hidden entries of the discovery for the pin and edge whose side and output levels meet the"
        " group's when, or all of them where the group has no when, and every hidden entry must fall in exactly one"
        " table. The table is interpolated linearly at three transitions, the centre of its first interval and the"
        " same shares of the same intervals as above. Every held state runs at all three, and each run is compared"
        " with the table on its own, with the same bound. The first held state in the order of the whens is the one"
        " the characterisation measured for the group (the representative). Hidden energy is VDD times the charge"
        " drawn by the instance from the start of the ramp to 2 ns after its end, less the leakage of the end state"
        " over that window, with the smallest load of the delay grid on every output. An output that moves by more"
        " than 10% of VDD fails the run.",
        "",
    ]
    if results:
        result = max(results.values(), key=lambda result: excess(result["worst"]))
        lines += [f"The largest error is {worst_text(result)}."]
        hidden = [result for result in results.values() if result.get("hidden")]
        if hidden and not result.get("hidden"):
            result = max(hidden, key=lambda result: excess(result["worst"]))
            lines[-1] += f" Of the hidden tables, the largest is {worst_text(result)}."
        lines.append("")
    lines += [
        f"Of the {stats.decks} decks, {stats.runs} ran in ngspice in {stats.cpu_seconds:.1f} CPU s and"
        f" {stats.cache_hits} came from the cache. The {hidden_runs['instances']} direct runs of hidden energy fill"
        f" {hidden_runs['decks']} of the decks, up to {HIDDEN_PER_DECK} instances each, of which {hidden_runs['runs']}"
        f" ran in {hidden_runs['cpu_seconds']:.1f} CPU s, {hidden_runs['reruns']} of them on a circuit that their"
        f" worker held loaded.",
        "",
    ]
    for cell in sorted({result["cell"] for result in results.values()}):
        outputs = [result for result in results.values() if result["cell"] == cell and not result.get("hidden")]
        hidden = [result for result in results.values() if result["cell"] == cell and result.get("hidden")]
        lines += [f"## {cell}", ""]
        if outputs:
            lines += output_rows(outputs) + [""]
        if any(result["overlaps"] for result in outputs):
            lines += [f"### Tables of {cell} with when that hold one state", ""] + overlap_rows(outputs) + [""]
        if hidden:
            lines += [f"### Hidden power of {cell}", ""] + hidden_rows(hidden) + [""]
    return "\n".join(lines)


def check_power(cells, corner_name, jobs, build, pending, command, library=None):
    build = Path(build)
    library = Path(library) if library else build / "lib" / corner_name / f"glean_sg13g2_{corner_name}.lib"
    try:
        corner, kit_lib, header, thresholds, _, _ = corner_setup(corner_name)
        netlist = kit.spice_netlist()
        listed = pending_items(pending)
        tables = []
        decks = {}
        hidden = []
        held_decks = []
        for cell in cells:
            checked, found, hidden_checked, hidden_found = plan_cell(
                build, corner, cell, thresholds, header.units["capacitance"], kit_lib, netlist, library)
            tables += checked
            decks.update(found)
            hidden += hidden_checked
            held_decks += hidden_found

        runs = list(decks)
        values, stats = run_decks([Deck(decks[run][3], decks[run][0].text) for run in runs]
                                  + [Deck(title, text) for title, text, _ in held_decks], jobs=jobs, build=build)
        energies = {}
        for run, measured in zip(runs, values):
            row, discovery, leakage, title = decks[run]
            energies[run] = row_energies(discovery, corner.vdd, row, measured, leakage, title)
        hidden_energies = {}
        for (title, _, payload), measured in zip(held_decks, values[len(runs):]):
            discovery, chunk, entries, t_event, floors, leakage = payload
            found = read_hidden(discovery, entries, measured, corner.vdd, t_event, floors, leakage, title)
            for (index, slew), energy in zip(chunk, found):
                hidden_energies[(discovery["cell"], index, slew)] = energy
        results = {}
        for table, where in tables:
            direct = {state: energies[(table.cell, state, where)] for state, _ in table.states}
            results[table.name] = judge(table, direct)
        for table in hidden:
            direct = {(index, position): hidden_energies[(table.cell, index, table.points[position][1])]
                      for index, position in table.runs()}
            results[table.name] = judge_hidden(table, direct)
    except (MeasurementError, SimulationError, PendingError, ConfirmError, RecognitionError, LibertyError,
            KitError) as error:
        print(f"check power: {error}", file=sys.stderr)
        return 1

    outcomes = [
        (name, result["passed"], "" if result["passed"] else f": {'; '.join(result['problems'])}")
        for name, result in results.items()
    ]
    status = settle("check power", outcomes, listed, pending, cells)

    out = build / "checks" / corner_name / "power.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    titles = {title for title, _, _ in held_decks}
    ran = [entry for entry in stats.runs_by_deck if entry["deck"] in titles]
    hidden_runs = {"decks": len(held_decks), "instances": sum(len(chunk) for _, _, (_, chunk, *_) in held_decks),
                   "runs": len(ran), "reruns": sum(bool(entry["rerun"]) for entry in ran),
                   "cpu_seconds": sum(entry["cpu_seconds"] for entry in ran)}
    runs = {"decks": stats.decks, "runs": stats.runs, "cache_hits": stats.cache_hits, "cpu_seconds": stats.cpu_seconds,
            "wall_seconds": stats.wall_seconds, "hidden": hidden_runs}
    write_text(out, json.dumps({"tables": results, "runs": runs}, indent=1, sort_keys=True) + "\n")
    report = build / "reports" / f"power_{corner_name}.md"
    write_text(report, report_text(results, command, corner, library, stats, hidden_runs))
    counts = []
    for hidden_only in (False, True):
        chosen = [result for result in results.values() if result.get("hidden", False) is hidden_only]
        counts.append(f"{sum(result['passed'] for result in chosen)} of {len(chosen)}")
    print(f"{counts[0]} internal_power tables of outputs and {counts[1]} hidden tables meet their direct runs"
          f" ({stats.runs} runs, {stats.cpu_seconds:.1f} CPU s); wrote {report}")
    return status
