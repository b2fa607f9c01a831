import json
import math
import queue
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from glean.context import confirmed_cell, corner_setup
from glean.files import write_text
from glean.liberty.header import cell_indices
from glean.measure.constraints import (
    Probe, Search, cause_of, constraint_deck, edge_ramp, judge_probe, long_offset, read_traces, reference_delays,
)
from glean.measure.timing import MeasurementError
from glean.recognition.constraints import kind_of
from glean.spice.runner import Deck, Workers

# the first search of a table spans this much beyond half of both ramps
FIRST_REACH = 300e-12
FIRST_SHORT = 100e-12
# half-widths of a seeded search by the kind of its seed, and for a seed from one neighbour, by root
# second of the step to it. They are narrower than the usual miss (2.6 ps from a rectangle, 8.5 ps along a
# line, in the make release run on commit f0c75bb) because a narrow bracket that widens once costs fewer
# runs than one wide enough to hold.
SEED_WIDTHS = {"rectangle": 2e-12, "between": 2e-12, "line": 4e-12}
LONE_SHARE = 1.5e-6
# a vector that fails at the leading vector's value is searched from there up, this far at first
TOURNAMENT_WIDTH = 20e-12
# the shortest pulse that a deck can hold
SHORTEST_PULSE = 2e-12
# spans of deck time bases, each twice as wide as the one before on each side; the last reaches past
# every bracket that the widenings of a search can make
FRAME_SPANS = 12


@dataclass
class Table:
    """One constraint table of one cell: a constraint, its constrained edge and the experiments for it."""

    cell: str
    number: int
    constraint: dict
    edge: str
    vectors: list
    index_1: list
    index_2: list

    @property
    def pulse(self):
        return self.constraint["timing_type"] == "min_pulse_width"

    @property
    def label(self):
        c = self.constraint
        return f"{self.cell} {c['pin']}/{c['related_pin']} {c['timing_type']} {self.edge}"

    def points(self):
        return [(i, j) for i in range(len(self.index_1)) for j in range(len(self.index_2))]

    def slews(self, vector, point):
        """Slews of the first and second edges of a vector's experiment at a table point."""
        i, j = point
        constrained, related = self.index_1[i], self.index_2[j]
        if self.pulse:
            return constrained, constrained
        experiment = self.vectors[vector]
        if experiment["first"][0] == self.constraint["pin"]:
            return constrained, related
        return related, constrained


class Context:
    def __init__(self, discovery, corner, netlist, thresholds, load):
        self.discovery = discovery
        self.corner = corner
        self.netlist = netlist
        self.thresholds = thresholds
        self.load = load
        self.references = {}

    def deck(self, probe, title):
        return constraint_deck(self.discovery, self.corner, self.netlist, [probe], self.thresholds, self.load, title)


def reference_key(table, vector, point):
    """References depend on the slew of the edge that moves the outputs only."""
    experiment = table.vectors[vector]
    causes = {cause_of(levels) for levels in experiment["outputs"].values()} - {None}
    if not causes:
        return None
    if len(causes) > 1:
        raise MeasurementError(f"{table.label}: outputs of vector {vector} move at different edges")
    cause = causes.pop()
    slews = table.slews(vector, point)
    return (table.number, table.edge, vector, cause, slews[cause])


def reference_probe(context, table, vector, key):
    cause, slew = key[3], key[4]
    if table.pulse:
        first, second = slew, slew
    else:
        other = min(table.index_1 + table.index_2)
        first, second = (slew, other) if cause == 0 else (other, slew)
    experiment = table.vectors[vector]
    return Probe(experiment, first, second, long_offset(experiment, first, second, context.thresholds))


def references(context, table, wanted):
    """Long-offset runs for the (vector, point) pairs given that lack one."""
    keys = {}
    for vector, point in wanted:
        key = reference_key(table, vector, point)
        if key is not None and key not in context.references:
            keys.setdefault(key, vector)
    if not keys:
        return
    order = sorted(keys)
    probes = [reference_probe(context, table, keys[key], key) for key in order]
    decks = [context.deck(probe, f"{table.label} v{keys[key]} long offset") for key, probe in zip(order, probes)]
    measures = yield decks
    for key, deck, values in zip(order, decks, measures):
        experiment = table.vectors[keys[key]]
        traces = read_traces(deck, values, context.discovery["outputs"])[0]
        delays = reference_delays(experiment, traces, deck.cause_times[0])
        passed, _, reason = judge_probe(experiment, traces, deck.cause_times[0], delays, context.corner.vdd)
        if not passed:
            raise MeasurementError(f"{table.label} v{keys[key]}: at a long offset the cell does not do what"
                                   f" recognition predicts ({reason})")
        context.references[key] = delays


def probe_at(context, table, vector, point, offset):
    first, second = table.slews(vector, point)
    return Probe(table.vectors[vector], first, second, offset, frame_span(context, table, vector, point, offset))


def frame_span(context, table, vector, point, offset):
    """The offsets that share a deck's time base: the first bracket of the point, or that bracket widened
    by its own width on each side, then by three widths and so on, the first that holds the offset.

    A search's probes then differ in the moving pin's pwl corners alone, so a worker reruns one circuit.
    """
    low, high, floor = first_bracket(context, table, vector, point)
    width = high - low
    for doubling in range(FRAME_SPANS):
        reach = (2**doubling - 1) * width
        span = (low - reach if floor is None else max(floor, low - reach), high + reach)
        if span[0] <= offset <= span[1]:
            return span
    raise MeasurementError(f"{table.label} v{vector} at {point}: offset {offset * 1e12:.1f} ps lies past every span")


def run_searches(context, table, searches):
    """Run searches, given as {(vector, point): Search}, step by step together until all end."""
    while True:
        requests = []
        for (vector, point), search in searches.items():
            for offset in search.wanted():
                requests.append((vector, point, search, offset))
        if not requests:
            return
        decks = []
        for vector, point, search, offset in requests:
            probe = probe_at(context, table, vector, point, offset)
            decks.append(context.deck(probe, f"{table.label} v{vector} {point} {offset * 1e12:.3f} ps"))
        measures = yield decks
        for (vector, point, search, offset), deck, values in zip(requests, decks, measures):
            passed, push = verdict(context, table, vector, point, deck, values)
            search.update(offset, passed, push)


def verdict(context, table, vector, point, deck, values):
    experiment = table.vectors[vector]
    traces = read_traces(deck, values, context.discovery["outputs"])[0]
    key = reference_key(table, vector, point)
    delays = context.references[key] if key is not None else {}
    passed, push, _ = judge_probe(experiment, traces, deck.cause_times[0], delays, context.corner.vdd)
    return passed, push


def first_bracket(context, table, vector, point):
    first, second = table.slews(vector, point)
    experiment = table.vectors[vector]
    half = (edge_ramp(context.thresholds, experiment["first"][1], first)
            + edge_ramp(context.thresholds, experiment["second"][1], second)) / 2
    if table.pulse:
        return SHORTEST_PULSE, half / 2 + FIRST_REACH, SHORTEST_PULSE
    return -half / 2 - FIRST_SHORT, half / 2 + FIRST_REACH, None


def new_search(context, table, vector, point, low=None, high=None):
    start_low, start_high, floor = first_bracket(context, table, vector, point)
    low = start_low if low is None else low
    high = start_high if high is None else high
    if floor is not None and low < floor:
        high = max(high, floor + (high - low) / 2)
        low = floor
    return Search(f"{table.label} v{vector} at {point}", low, high, floor)


def gather(tasks):
    """Run several generators of one table side by side, and return their results in order."""
    tasks = list(tasks)
    results = [None] * len(tasks)
    active = {}
    for number, task in enumerate(tasks):
        try:
            active[number] = task.send(None)
        except StopIteration as stop:
            results[number] = stop.value
    while active:
        order = sorted(active)
        measures = yield [deck for number in order for deck in active[number]]
        following = {}
        position = 0
        for number in order:
            count = len(active[number])
            try:
                following[number] = tasks[number].send(measures[position:position + count])
            except StopIteration as stop:
                results[number] = stop.value
            position += count
        active = following
    return results


def tournament(context, table, point, leader, bracket=None):
    """The worst vector at one point: the leader is searched, every other vector is run once at its
    value, and each that fails there is searched upwards from it, so the largest value is exact."""
    vectors = list(range(len(table.vectors)))
    yield from references(context, table, [(vector, point) for vector in vectors])
    low, high = bracket if bracket is not None else (None, None)
    searches = {(leader, point): new_search(context, table, leader, point, low, high)}
    yield from run_searches(context, table, searches)
    value = searches[(leader, point)].value
    found = {leader: value}
    runs = searches[(leader, point)].steps
    leading = {"leader_runs": runs, "widened": searches[(leader, point)].widened}

    others = [vector for vector in vectors if vector != leader]
    decks = [context.deck(probe_at(context, table, vector, point, value), f"{table.label} v{vector} {point} at leader")
             for vector in others]
    measures = yield decks
    runs += len(decks)
    searches = {}
    for vector, deck, values in zip(others, decks, measures):
        passed, push = verdict(context, table, vector, point, deck, values)
        if not passed:
            search = new_search(context, table, vector, point, value, value + TOURNAMENT_WIDTH)
            search.low_state = (False, push)
            searches[(vector, point)] = search
    yield from run_searches(context, table, searches)
    for (vector, _), search in searches.items():
        found[vector] = search.value
        runs += search.steps
    worst = max(found, key=lambda vector: (found[vector], -vector))
    return {"worst": worst, "value": found[worst], "values": found, "runs": runs, **leading}


def predicted(table, point, done):
    """A seed for a point from done points, as its guess, half-width and kind: the nearest rectangle of
    three, two on both sides of it along an axis, two on one side next to it, or one next to it.

    The axes are the square roots of the transitions, along which the tables of the six cells at tt bend
    least: seeds taken so from the other entries of those tables missed by 9 ps at the median, and by
    47 ps along the transitions themselves.
    """
    i, j = point
    x = [math.sqrt(value) for value in table.index_1]
    y = [math.sqrt(value) for value in table.index_2 if value is not None] or [0.0]
    if not (0 <= i < len(x) and 0 <= j < len(y)):
        raise MeasurementError(f"{table.label}: no point {point} in a table of {len(x)} by {len(y)}")

    # the tables are nearly sums of one function of each transition, so a rectangle of done points predicts
    # best, however far its corners lie
    rectangles = []
    for k in range(len(x)):
        for m in range(len(y)):
            if k != i and m != j and (k, m) in done and (i, m) in done and (k, j) in done:
                span = (abs(k - i) + abs(m - j), abs(x[k] - x[i]) * abs(y[m] - y[j]))
                rectangles.append((span, done[(i, m)] + done[(k, j)] - done[(k, m)]))
    if rectangles:
        return min(rectangles, key=lambda rectangle: rectangle[0])[1], SEED_WIDTHS["rectangle"], "rectangle"

    between, lines = [], []
    for axis, index in ((0, x), (1, y)):
        position = point[axis]

        def at(number):
            return (number, j) if axis == 0 else (i, number)

        below = [number for number in range(position - 1, -1, -1) if at(number) in done]
        above = [number for number in range(position + 1, len(index)) if at(number) in done]
        if below and above:
            low, high = below[0], above[0]
            share = (index[position] - index[low]) / (index[high] - index[low])
            guess = done[at(low)] + share * (done[at(high)] - done[at(low)])
            between.append((min(position - low, high - position), guess))
        for side, step in ((below, -1), (above, 1)):
            if not side or side[0] != position + step:
                continue
            near = side[0]
            distance = abs(index[position] - index[near])
            if len(side) > 1 and side[1] == near + step:
                far = side[1]
                slope = (done[at(near)] - done[at(far)]) / (index[near] - index[far])
                lines.append((0, distance, done[at(near)] + slope * (index[position] - index[near])))
            else:
                lines.append((1, distance, done[at(near)]))
    if between:
        return min(between, key=lambda seed: seed[0])[1], SEED_WIDTHS["between"], "between"
    if not lines:
        return None
    lone, distance, guess = min(lines, key=lambda seed: seed[:2])
    if lone:
        return guess, LONE_SHARE * distance, "lone"
    return guess, SEED_WIDTHS["line"], "line"


def table_task(context, table):
    """Every point of a table, the smallest and largest first, then in waves seeded from done neighbours,
    each point the worst over every vector."""
    points = table.points()
    ends = [points[0], points[-1]]
    found = dict(zip(ends, (yield from gather(tournament(context, table, point, 0) for point in ends))))
    seeds = dict.fromkeys(ends, "first")
    while len(found) < len(points):
        done = {point: result["value"] for point, result in found.items()}
        wave = []
        for point in points:
            if point in found:
                continue
            seed = predicted(table, point, done)
            if seed is None:
                continue
            guess, width, kind = seed
            nearest = min(found, key=lambda other: (abs(other[0] - point[0]) + abs(other[1] - point[1]), other))
            wave.append((point, found[nearest]["worst"], (guess - width, guess + width)))
            seeds[point] = kind
        if not wave:
            point = next(point for point in points if point not in found)
            wave = [(point, 0, None)]
            seeds[point] = "first"
        results = yield from gather(tournament(context, table, point, leader, bracket) for point, leader, bracket in wave)
        for (point, _, _), result in zip(wave, results):
            found[point] = result

    rows, columns = len(table.index_1), len(table.index_2)
    return {
        "pin": table.constraint["pin"],
        "related_pin": table.constraint["related_pin"],
        "timing_type": table.constraint["timing_type"],
        "edge": table.edge,
        "index_1": table.index_1,
        "index_2": None if table.pulse else table.index_2,
        "values": [[found[(i, j)]["value"] for j in range(columns)] for i in range(rows)],
        "worst": [[found[(i, j)]["worst"] for j in range(columns)] for i in range(rows)],
        "runs": [[found[(i, j)]["runs"] for j in range(columns)] for i in range(rows)],
        "leader_runs": [[found[(i, j)]["leader_runs"] for j in range(columns)] for i in range(rows)],
        "widened": [[found[(i, j)]["widened"] for j in range(columns)] for i in range(rows)],
        "seeds": [[seeds[(i, j)] for j in range(columns)] for i in range(rows)],
        "vectors": len(table.vectors),
        "corners": {
            f"{point[0]} {point[1]}": {str(vector): value for vector, value in sorted(found[point]["values"].items())}
            for point in ends
        },
    }


def drive(tasks, workers, progress=None):
    """Run generator tasks, each yielding decks and getting their measurements back, until all return."""
    results = {}
    waiting = {}
    ready = queue.Queue()
    guard = threading.Lock()

    def arrived(name):
        with guard:
            waiting[name][2] -= 1
            complete = waiting[name][2] == 0
        if complete:
            ready.put(name)

    def advance(name, task, measures):
        try:
            decks = task.send(measures)
        except StopIteration as stop:
            results[name] = stop.value
            if progress is not None:
                progress(name, len(results), len(tasks))
            return
        futures = [workers.submit(Deck(deck.title, deck.text)) for deck in decks]
        with guard:
            waiting[name] = [task, futures, len(futures)]
        if not futures:
            ready.put(name)
        for future in futures:
            future.add_done_callback(lambda _, name=name: arrived(name))

    for name, task in tasks.items():
        advance(name, task, None)
    while waiting:
        name = ready.get()
        with guard:
            task, futures, _ = waiting.pop(name)
        advance(name, task, [future.result() for future in futures])
    return results


def tables_of(discovery, indices, time_scale):
    found = []
    index_1 = [value * time_scale for value in indices["constraint"]["index_1"]]
    index_2 = [value * time_scale for value in indices["constraint"]["index_2"]]
    pulse = [value * time_scale for value in indices["pulse_width"]["index_1"]]
    for number, constraint in enumerate(discovery["constraints"]):
        edges = sorted({vector["constrained_edge"] for vector in constraint["vectors"]})
        for edge in edges:
            vectors = [vector for vector in constraint["vectors"] if vector["constrained_edge"] == edge]
            if constraint["timing_type"] == "min_pulse_width":
                found.append(Table(discovery["cell"], number, constraint, edge, vectors, pulse, [None]))
            else:
                kind_of(constraint["timing_type"])
                found.append(Table(discovery["cell"], number, constraint, edge, vectors, index_1, index_2))
    return found


def constrain(cells, corner_name, jobs, build=Path("build")):
    corner, kit_lib, header, thresholds, time_scale, cap_scale = corner_setup(corner_name)
    started = time.time()

    tasks, contexts, tables = {}, {}, {}
    for cell in cells:
        discovery, netlist = confirmed_cell(build, corner_name, cell)
        indices = cell_indices(kit_lib, cell)
        for needed in ("constraint", "pulse_width", "delay"):
            if needed not in indices:
                raise MeasurementError(f"{cell}: the kit's header has no {needed} template")
        load = indices["delay"]["index_2"][0] * cap_scale
        context = Context(discovery, corner, str(netlist), thresholds, load)
        contexts[cell] = context
        for table in tables_of(discovery, indices, time_scale):
            name = (cell, table.number, table.edge)
            tables[name] = table
            tasks[name] = table_task(context, table)

    def progress(name, done, total):
        print(f"constraints {done}/{total}: {tables[name].label}, {workers.stats.runs} runs,"
              f" {time.time() - started:.0f} s", file=sys.stderr, flush=True)

    with Workers(jobs, build) as workers:
        results = drive(tasks, workers, progress)
    stats = workers.stats

    written = []
    for cell, context in contexts.items():
        record = {
            "cell": cell,
            "corner": corner_name,
            "load": context.load,
            "tables": [results[name] for name in sorted(results) if name[0] == cell],
        }
        out = build / "results" / corner_name / f"{cell}.constraints.json"
        write_text(out, json.dumps(record, indent=1, sort_keys=True) + "\n")
        written.append(record)
    summary = dict(vars(stats), name="constraints", cells=list(contexts), wall=time.time() - started)
    summary.pop("runs_by_deck", None)
    summary.pop("cached_decks", None)
    write_text(build / "results" / corner_name / "constraints_runtime.json", json.dumps(summary, indent=1) + "\n")
    return written, stats


def constraint_groups(record):
    """Liberty timing groups of one cell's constraint tables: rise_constraint and fall_constraint by the
    constrained edge."""
    groups = {}
    for table in record["tables"]:
        key = (table["pin"], table["related_pin"], table["timing_type"])
        group = groups.setdefault(key, {
            "pin": table["pin"], "related_pin": table["related_pin"], "timing_type": table["timing_type"],
            "index_1": table["index_1"],
        })
        name = f"{table['edge']}_constraint"
        if name in group:
            raise MeasurementError(f"{record['cell']}: two {name} tables for {key}")
        if group["index_1"] != table["index_1"] or group.get("index_2", table["index_2"]) != table["index_2"]:
            raise MeasurementError(f"{record['cell']}: the tables of {key} differ in their indices")
        if table["index_2"] is not None:
            group["index_2"] = table["index_2"]
        if table["index_2"] is None:
            group[name] = [row[0] for row in table["values"]]
        else:
            group[name] = table["values"]
    return [groups[key] for key in sorted(groups)]


def read_constraints(build, corner_name, cell):
    path = Path(build) / "results" / corner_name / f"{cell}.constraints.json"
    if not path.is_file():
        raise MeasurementError(f"{cell}: no constraint results {path}; run glean constrain first")
    try:
        record = json.loads(path.read_text())
        tables = record["tables"]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError(f"{cell}: garbled constraint results {path}") from None
    if record.get("cell") != cell or record.get("corner") != corner_name or not isinstance(tables, list):
        raise MeasurementError(f"{cell}: {path} is for another cell or corner, or holds no tables")
    return record


def add_to_runtime(build, corner_name, stats, wall_seconds):
    """The constraint runs as a batch of the characterisation's run-time record."""
    path = Path(build) / "results" / corner_name / "runtime.json"
    try:
        runtime = json.loads(path.read_text())
        runtime["batches"].append(dict(vars(stats), name="constraints"))
        runtime["wall_seconds"] += wall_seconds
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasurementError(f"cannot add the constraint runs to {path}: {error}") from None
    write_text(path, json.dumps(runtime, indent=1) + "\n")
