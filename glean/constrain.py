import json
import math
import queue
import sys
import threading
import time
from dataclasses import dataclass, replace
from pathlib import Path

from glean.context import confirmed_cell, corner_setup
from glean.files import write_text
from glean.liberty.header import cell_indices
from glean.liberty.table import lookup
from glean.measure.constraints import (
    RESOLUTION, Probe, Search, cause_of, constraint_deck, edge_ramp, judge_probe, long_offset, read_traces,
    reference_delays,
)
from glean.measure.grid import midpoint
from glean.measure.sides import BOUND_SECONDS, BOUND_SHARE, tolerance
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
# a cell centre that misses the bound between points less the search resolution adds index points to its table,
# because a table value is the passing end of a bracket up to that much wide
# rounds of added points, after which a table with a centre past the whole bound is left out
ATTEMPTS = 5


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

    def key(self, point):
        """A point by its transitions, which stay when index points are added."""
        return self.index_1[point[0]], self.index_2[point[1]]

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


def fill(context, table, found, seeds):
    """Every point of a table that found lacks, the smallest and largest first where found is empty, then in
    waves seeded from done neighbours, each point the worst over every vector. found and seeds are keyed by
    transitions."""
    points = table.points()
    if not found:
        ends = [points[0], points[-1]]
        for point, result in zip(ends, (yield from gather(tournament(context, table, point, 0) for point in ends))):
            found[table.key(point)] = result
            seeds[table.key(point)] = "first"
    while any(table.key(point) not in found for point in points):
        done = {point: found[table.key(point)]["value"] for point in points if table.key(point) in found}
        wave = []
        for point in points:
            if point in done:
                continue
            seed = predicted(table, point, done)
            if seed is None:
                continue
            guess, width, kind = seed
            nearest = min(done, key=lambda other: (abs(other[0] - point[0]) + abs(other[1] - point[1]), other))
            wave.append((point, found[table.key(nearest)]["worst"], (guess - width, guess + width)))
            seeds[table.key(point)] = kind
        if not wave:
            point = next(point for point in points if point not in done)
            wave = [(point, 0, None)]
            seeds[table.key(point)] = "first"
        results = yield from gather(tournament(context, table, point, leader, bracket) for point, leader, bracket in wave)
        for (point, _, _), result in zip(wave, results):
            found[table.key(point)] = result


def accepted(value, share=1.0):
    """The needed values that a table value meets within a share of the bound between points, as (low, high).

    The bound is taken on the needed value, as 5% of it or 2 ps, the larger.
    """
    seconds, ratio = BOUND_SECONDS * share, BOUND_SHARE * share
    if value >= 0:
        return min(value - seconds, value / (1 + ratio)), max(value + seconds, value / (1 - ratio))
    return min(value - seconds, value / (1 - ratio)), max(value + seconds, value / (1 + ratio))


def centre_error(interpolated, needed):
    """How many times the bound the table's value lies below the needed value (negative: above it)."""
    return (needed - interpolated) / tolerance(needed)


def centre_cells(table):
    """The first and the last cell of the table: the first and the last interval of each axis."""
    last = (len(table.index_1) - 2, 0 if table.pulse else len(table.index_2) - 2)
    return sorted({(0, 0), last})


def centre_of(table, cell):
    i, j = cell
    return midpoint(table.index_1, i), None if table.pulse else midpoint(table.index_2, j)


def at_centre(table, cell):
    """The table with the centre of a cell among its points, and that point."""
    first, second = centre_of(table, cell)
    index_1 = sorted(table.index_1 + [first])
    index_2 = [None] if table.pulse else sorted(table.index_2 + [second])
    return replace(table, index_1=index_1, index_2=index_2), (index_1.index(first), index_2.index(second))


def table_values(table, found):
    return [[found[table.key((i, j))]["value"] for j in range(len(table.index_2))] for i in range(len(table.index_1))]


def interpolated(table, values, cell):
    """The table's bilinear value at a cell centre, as OpenSTA looks it up."""
    first, second = centre_of(table, cell)
    if table.pulse:
        return lookup(table.index_1, None, [row[0] for row in values], first)
    return lookup(table.index_1, table.index_2, values, first, second)


def bend(index, position, low, high):
    """The straight-line miss at an interval's midpoint of a value that is straight in the root of the
    transition, the axis along which the tables bend least."""
    a, b = math.sqrt(index[position]), math.sqrt(index[position + 1])
    middle = math.sqrt(midpoint(index, position))
    return abs(high - low) * (middle - (a + b) / 2) / (b - a)


def split_axes(table, values, cell):
    """The axes to add a midpoint on for a cell that misses: the one whose bend predicts the larger miss,
    and the other where it predicts at least half as much."""
    i, j = cell
    if table.pulse:
        return ["slew"]
    along_1 = max(bend(table.index_1, i, values[i][k], values[i + 1][k]) for k in (j, j + 1))
    along_2 = max(bend(table.index_2, j, values[k][j], values[k][j + 1]) for k in (i, i + 1))
    larger = max(along_1, along_2)
    return [axis for axis, value in (("slew", along_1), ("load", along_2)) if value >= larger / 2]


def centre_search(context, table, found, cell):
    """A cell centre against the table's bilinear value there. The vector that was worst at the cell's first
    corner must fail at the smallest needed value that meets the bound less the search resolution, and every
    vector must pass at the largest. Otherwise the centre is searched as a table point, from a bracket of the
    bound around the table's value."""
    value = interpolated(table, table_values(table, found), cell)
    centre, point = at_centre(table, cell)
    leader = found[table.key(cell)]["worst"]
    low, high = accepted(value)
    low, high = low + RESOLUTION, high - RESOLUTION
    vectors = [leader] + [vector for vector in range(len(table.vectors)) if vector != leader]
    yield from references(context, centre, [(vector, point) for vector in vectors])
    runs = [(leader, low)] + [(vector, high) for vector in vectors]
    decks = [context.deck(probe_at(context, centre, vector, point, offset), f"{table.label} v{vector} centre {cell}"
                          f" at {offset * 1e12:.3f} ps") for vector, offset in runs]
    measures = yield decks
    passed = [verdict(context, centre, vector, point, deck, values)[0]
              for (vector, _), deck, values in zip(runs, decks, measures)]
    first, second = centre_of(table, cell)
    record = {"cell": list(cell), "constrained_slew": first, "related_slew": second, "interpolated": value,
              "needed": None, "error": None, "worst": None, "runs": len(runs), "result": None}
    if not passed[0] and all(passed[1:]):
        return record

    width = tolerance(value)
    result = yield from tournament(context, centre, point, leader, (value - width, value + width))
    record.update(needed=result["value"], error=centre_error(value, result["value"]), worst=result["worst"],
                  runs=len(runs) + result["runs"], result=result)
    return record


def split(centre):
    """Whether a searched centre misses the bound less the search resolution."""
    return centre["needed"] is not None and abs(centre["needed"] - centre["interpolated"]) > tolerance(centre["needed"]) - RESOLUTION


def current(table, centre):
    """Whether a checked centre is still the centre of a cell: no index point was added inside its cell."""

    def between(index, value):
        below = [point for point in index if point < value]
        above = [point for point in index if point > value]
        return bool(below and above) and value not in index and (below[-1] + above[0]) / 2 == value

    if not between(table.index_1, centre["constrained_slew"]):
        return False
    return table.pulse or between(table.index_2, centre["related_slew"])


def root_midpoint(index, position):
    """The middle of an interval along the root of the transition, where a value straight in the root misses a
    straight line the most, so a point there takes away most of the miss."""
    return ((math.sqrt(index[position]) + math.sqrt(index[position + 1])) / 2) ** 2


def added(table, splits):
    """The table with a point added inside each split cell on each split axis."""
    indices = [list(table.index_1), list(table.index_2)]
    for axis, cell in splits:
        number = 0 if axis == "slew" else 1
        indices[number].append(root_midpoint([table.index_1, table.index_2][number], cell[number]))
    index_2 = [None] if table.pulse else sorted(set(indices[1]))
    return replace(table, index_1=sorted(set(indices[0])), index_2=index_2)


def box(table, cell):
    """A cell as the transitions at its edges, which stay when points are added."""
    i, j = cell
    if table.pulse:
        return table.index_1[i], table.index_1[i + 1], None, None
    return table.index_1[i], table.index_1[i + 1], table.index_2[j], table.index_2[j + 1]


def cells_inside(table, regions):
    """The cells of a table that lie inside any of the regions, each given as a box."""
    found = []
    for cell in table.points():
        if cell[0] + 1 >= len(table.index_1) or (not table.pulse and cell[1] + 1 >= len(table.index_2)):
            continue
        low_1, high_1, low_2, high_2 = box(table, cell)
        for region in regions:
            if region[0] <= low_1 and high_1 <= region[1] and (table.pulse or region[2] <= low_2 and high_2 <= region[3]):
                found.append(cell)
                break
    return found


def table_task(context, table):
    """A table on the kit's grid, then the centre of every cell inside its first and last cells of the kit's
    grid, with points added where a centre misses, for ATTEMPTS rounds. A point added for one cell also splits
    its neighbours, so each round runs the centre of every cell in those regions that has not run yet."""
    found, seeds = {}, {}
    yield from fill(context, table, found, seeds)
    regions = [box(table, cell) for cell in centre_cells(table)]
    ran = set()
    centres = []
    for attempt in range(1, ATTEMPTS + 2):
        cells = [cell for cell in cells_inside(table, regions) if box(table, cell) not in ran]
        checked = yield from gather(centre_search(context, table, found, cell) for cell in cells)
        ran.update(box(table, cell) for cell in cells)
        for centre in checked:
            centre["attempt"] = attempt
        centres.extend(checked)
        missed = [centre for centre in checked if split(centre)]
        if not missed or attempt > ATTEMPTS:
            break
        values = table_values(table, found)
        splits = [(axis, tuple(centre["cell"])) for centre in missed for axis in split_axes(table, values, tuple(centre["cell"]))]
        table = added(table, splits)
        yield from fill(context, table, found, seeds)
    return table, found, seeds, centres


def table_record(table, found, seeds, centres, kit_points):
    rows, columns = len(table.index_1), len(table.index_2)

    def grid(name):
        return [[found[table.key((i, j))][name] for j in range(columns)] for i in range(rows)]

    kept = [{key: value for key, value in centre.items() if key != "result"} for centre in centres]
    for centre in kept:
        centre["current"] = current(table, centre)
    misses = [centre for centre in kept if centre["current"] and centre["error"] is not None and abs(centre["error"]) > 1]
    ends = [table.key(point) for point in (table.points()[0], table.points()[-1])]
    return {
        "pin": table.constraint["pin"],
        "related_pin": table.constraint["related_pin"],
        "timing_type": table.constraint["timing_type"],
        "edge": table.edge,
        "index_1": table.index_1,
        "index_2": None if table.pulse else table.index_2,
        "values": grid("value"),
        "worst": grid("worst"),
        "runs": grid("runs"),
        "leader_runs": grid("leader_runs"),
        "widened": grid("widened"),
        "seeds": [[seeds[table.key((i, j))] for j in range(columns)] for i in range(rows)],
        "vectors": len(table.vectors),
        "added": rows * columns - kit_points,
        "corners": {
            f"{point[0]} {point[1]}": {str(vector): value for vector, value in sorted(found[key]["values"].items())}
            for point, key in zip((table.points()[0], table.points()[-1]), ends)
        },
        "centres": kept,
        "left_out": max(misses, key=lambda centre: (abs(centre["error"]), centre["cell"])) if misses else None,
    }


def group_task(context, tables):
    """The tables of one constraint group (its constrained edges), each with points of its own."""
    finished = yield from gather(table_task(context, table) for table in tables)
    kit_points = len(tables[0].points())
    return [table_record(*result, kit_points) for result in finished]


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
            tables.setdefault((cell, table.number), []).append(table)
        for name in [name for name in tables if name[0] == cell]:
            tasks[name] = group_task(context, tables[name])

    def progress(name, done, total):
        label = " and ".join(table.label for table in tables[name])
        print(f"constraints {done}/{total}: {label}, {workers.stats.runs} runs,"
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
            "tables": [table for name in sorted(results) if name[0] == cell for table in results[name]],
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
    constrained edge. The group's indices are its first table's, and a table whose points differ carries its own."""
    groups = {}
    for table in record["tables"]:
        if table.get("left_out"):
            continue
        key = (table["pin"], table["related_pin"], table["timing_type"])
        group = groups.setdefault(key, {
            "pin": table["pin"], "related_pin": table["related_pin"], "timing_type": table["timing_type"],
            "index_1": table["index_1"],
        })
        name = f"{table['edge']}_constraint"
        if name in group:
            raise MeasurementError(f"{record['cell']}: two {name} tables for {key}")
        if table["index_2"] is not None:
            group.setdefault("index_2", table["index_2"])
        if group["index_1"] != table["index_1"] or group.get("index_2") != table["index_2"]:
            group[f"{name}_index_1"] = table["index_1"]
            if table["index_2"] is not None:
                group[f"{name}_index_2"] = table["index_2"]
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
