import json
import os
import time
from pathlib import Path

from glean import kit
from glean.context import confirmed_cell, corner_setup
from glean.files import write_text
from glean.liberty.header import cell_indices
from glean.measure import energy as energy_module
from glean.measure.grid import (
    centres, checked_cells, crossing_cells, crossings, deviations, first_cells, misses, refine, slowest_vectors,
    split_axis, tables,
)
from glean.measure.sides import (
    arc_groups, inactive, joined, overriding, screening_points, separating_pin, slowest, split_pin,
)
from glean.measure.static import (
    capacitance_deck, capacitance_figures, capacitance_values, leakage_deck, read_leakage,
)
from glean.measure.hidden import hidden_deck, read_hidden
from glean.measure.power import groups as power_groups, held_when, hidden_classes, mean_table, pin_plan, state_whens
from glean.measure.timing import MeasurementError, Point, delay_deck, read_delays
from glean.spice.runner import Deck, run_decks

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
# reachable states in one pin-capacitance deck
STATES_PER_DECK = 5
# held states screened for hidden energy in one deck, all at the smallest or all at the largest transition
HIDDEN_PER_DECK = 7
# midpoints are added where a cell centre misses half the bound, which leaves the other half
# for side states and for the difference between two simulations; after the last round only
# a centre past the whole bound leaves its group out
REFINE_SHARE = 0.5
REFINE_ROUNDS = 6
# rounds of splits where the slowest state changes inside a grid cell, at least the side pins of any arc
SPLIT_ROUNDS = 6
STAGES = {
    "rows": "delay and transition rows",
    "power screening": "screening again for energy",
    "energy rows": "energy from the timing rows",
    "energy power": "energy rows of states that timing does not run",
    "hidden screening": "hidden energy of every held state at the smallest and the largest transition",
    "hidden": "hidden energy of the held states that represent the others",
    "centres": "cell centres",
    "split": "rows of the states of split groups",
    "split centres": "cell centres of split groups",
    "refine": "added rows and columns",
    "recheck": "centres of the split cells",
}




class CellJob:
    def __init__(self, discovery, corner, netlist, thresholds, slews, loads, hidden_slews):
        self.hidden_slews = hidden_slews
        self.discovery = discovery
        self.corner = corner
        self.netlist = netlist
        self.thresholds = thresholds
        self.slews = slews
        self.loads = loads
        self.name = discovery["cell"]
        self.vectors = {(index, edge): vectors for index, edge, vectors in arc_groups(discovery)}

    def label(self, index, edge, extra):
        arc = self.discovery["arcs"][index]
        return f"{self.name} {arc['related_pin']}->{arc['pin']} {edge} {extra}"

    def screening_decks(self):
        decks = []
        ends = [Point(slew, load) for slew, load in screening_points(self.slews, self.loads)]
        for (index, edge), vectors in self.vectors.items():
            if len(vectors) < 2:
                continue
            arc = self.discovery["arcs"][index]
            for number, vector in enumerate(vectors):
                title = self.label(index, edge, f"screen v{number}")
                row = delay_deck(
                    self.discovery, self.corner, self.netlist, arc, vector, ends, self.thresholds, title,
                    self.loads[0],
                )
                decks.append(((index, edge, number), row, title))
        return decks

    def point_decks(self, index, edge, number, points, stage):
        """Decks for the points of one vector: a deck for each slew, and the single points of a column pooled."""
        arc = self.discovery["arcs"][index]
        vector = self.vectors[(index, edge)][number]
        by_slew = {}
        for slew, load in sorted(points):
            by_slew.setdefault(slew, []).append(Point(slew, load))
        chunks = [row for row in by_slew.values() if len(row) > 1]
        single = [row[0] for row in by_slew.values() if len(row) == 1]
        size = len(self.loads)
        chunks += [single[k:k + size] for k in range(0, len(single), size)]
        decks = []
        for count, chunk in enumerate(chunks):
            title = self.label(index, edge, f"v{number} {stage} {count}")
            row = delay_deck(
                self.discovery, self.corner, self.netlist, arc, vector, chunk, self.thresholds, title, self.loads[0],
            )
            decks.append(((index, edge, number), row, title))
        return decks

    def hidden_decks(self, runs, title):
        """A hidden-energy deck of (hidden entry index, transition) runs, with the entries in its payload."""
        entries = [(self.discovery["hidden"][index], slew) for index, slew in runs]
        text, t_event, floors = hidden_deck(
            self.discovery, self.corner, self.netlist, entries, self.thresholds, title, self.loads[0],
        )
        return text, (entries, t_event, floors)

    def hidden_screening_decks(self):
        """Decks of every held state at the smallest and at the largest transition, as ([(hidden entry index,
        transition position)], deck, title)."""
        decks = []
        count = len(self.discovery["hidden"])
        for position, name in ((0, ""), (-1, " largest")):
            slew = self.hidden_slews[position]
            for start in range(0, count, HIDDEN_PER_DECK):
                runs = [(index, slew) for index in range(start, min(start + HIDDEN_PER_DECK, count))]
                title = f"{self.name} hidden screen{name} {start}"
                decks.append(([(index, position) for index, _ in runs], self.hidden_decks(runs, title), title))
        return decks

    def static_decks(self):
        decks = []
        states = self.discovery["states"]
        for pin in self.discovery["inputs"]:
            for start in range(0, len(states), STATES_PER_DECK):
                title = f"{self.name} {pin} states {start}"
                text, edges = capacitance_deck(
                    self.discovery, self.corner, self.netlist, pin, self.slews[0], self.thresholds, title,
                    states[start:start + STATES_PER_DECK],
                )
                decks.append((("capacitance", pin), (text, edges), title))
        title = f"{self.name} states"
        decks.append((("leakage",), leakage_deck(self.discovery, self.corner, self.netlist, title), title))
        return decks


class ArcGrid:
    """Index values of one arc's tables, and the centres still to check."""

    def __init__(self, slews, loads, every_centre=False):
        self.slews = list(slews)
        self.loads = list(loads)
        self.every_centre = every_centre
        self.restart()

    def restart(self):
        """Check the first cells of the grid as it is now, or every centre."""
        self.check = None if self.every_centre else first_cells(self.slews, self.loads)

    def watch(self, cells):
        """Add cells to those whose centres are checked."""
        if self.check is not None:
            self.check = sorted(set(self.check) | set(cells))

    def points(self):
        return {(slew, load) for slew in self.slews for load in self.loads}


def deck_text(kind, key, payload):
    if kind == "screen":
        return payload.text
    if key[0] == "capacitance":
        return payload[0]
    return payload






def power_plans(job, screened_energy, timing_keys):
    """For each output pin and related pin: the states of each edge, their representatives, and the split."""
    by_pin = {}
    for (index, edge), vectors in job.vectors.items():
        arc = job.discovery["arcs"][index]
        states = by_pin.setdefault((arc["pin"], arc["related_pin"]), {"states": {}, "screened": {}, "sides": []})
        states["states"].setdefault(edge, {})
        states["sides"] += [((index, edge, number), arc, vector) for number, vector in enumerate(vectors)]
        if (index, edge) in screened_energy:
            states["screened"].setdefault(edge, {}).update(
                {(index, edge, number): values for number, values in screened_energy[(index, edge)].items()}
            )
    for entry in by_pin.values():
        whens = state_whens(job.discovery, [(arc, vector) for _, arc, vector in entry["sides"]])
        for (key, _, _), when in zip(entry["sides"], whens):
            entry["states"][key[1]][key] = when
    plans = {}
    for key, entry in sorted(by_pin.items()):
        split, classes = pin_plan(entry["states"], entry["screened"], timing_keys)
        plans[key] = {
            "states": entry["states"], "classes": classes, "split": split,
            "groups": power_groups(entry["states"], classes, split),
        }
    return plans


def sdf_condition(when):
    """sdf_cond of a when that is a product of pin literals."""
    terms = []
    for literal in when.split("&"):
        name = literal.strip().lstrip("!")
        if not name.isidentifier() or literal.strip().count("!") > 1:
            raise MeasurementError(f"cannot write sdf_cond for when {when!r}")
        terms.append(f"{name} == 1'b{0 if literal.strip().startswith('!') else 1}")
    return " && ".join(terms)


def choose(screened, index, numbers):
    """The vectors of each edge that are characterised in full, from the screening of its candidates."""
    chosen = {}
    for edge, candidates in numbers.items():
        if len(candidates) == 1:
            chosen[edge] = list(candidates)
        else:
            chosen[edge] = slowest({number: screened[(index, edge)][number] for number in candidates})
    return chosen


def timing_group(when, candidates, chosen, normal=""):
    """A timing group of an arc: its when, the side states it holds by edge, and those characterised.

    normal is the condition of normal mode that the when of a group split from this one must carry,
    where the arc also has states with another clear or preset active.
    """
    return {"when": when, "sdf_cond": sdf_condition(when) if when else "", "candidates": candidates,
            "chosen": chosen, "split": None, "normal": normal}


def arc_plan(job, screened):
    """Timing groups of each arc.

    In normal mode (no other clear or preset active) the arc is written without when from its slowest
    side state, and again for each level of a side pin that separates the side states. Side states that
    hold another clear or preset active get a group with that condition as when.
    """
    plans = {}
    for index, arc in enumerate(job.discovery["arcs"]):
        edges = {edge: vectors for (arc_index, edge), vectors in job.vectors.items() if arc_index == index}
        if not edges:
            continue
        modes = {}
        for edge, vectors in edges.items():
            for number, vector in enumerate(vectors):
                modes.setdefault(overriding(job.discovery, arc, vector), {}).setdefault(edge, []).append(number)
        normal = modes.pop("", {})
        condition = inactive(sorted(modes)) if modes else ""
        groups = []
        pin = None
        if normal:
            groups.append(timing_group("", normal, choose(screened, index, normal), condition))
            sides = {
                edge: {number: (edges[edge][number]["side"], [delay for delay, _ in screened[(index, edge)][number]])
                       for number in numbers}
                for edge, numbers in normal.items() if len(numbers) > 1
            }
            pin = split_pin(sides) if sides else None
        if pin is not None:
            groups[0]["split"] = pin
            groups += split_groups(job, index, groups[0], pin, screened)
        for when, numbers in sorted(modes.items()):
            groups.append(timing_group(when, numbers, choose(screened, index, numbers)))
        plans[index] = {"split_pin": pin, "groups": groups}
    return plans


def split_groups(job, index, parent, pin, screened):
    """The groups of a split group for each level of the pin, with the level's literal added to its when."""
    groups = []
    for level, literal in ((1, pin), (0, f"!{pin}")):
        numbers = {}
        for edge, candidates in parent["candidates"].items():
            kept = [number for number in candidates if job.vectors[(index, edge)][number]["side"][pin] == level]
            if kept:
                numbers[edge] = kept
        if numbers:
            when = joined(parent["when"], literal, parent["normal"])
            groups.append(timing_group(when, numbers, choose(screened, index, numbers)))
    return groups


def split_crossings(job, index, plan, vectors, grid, screened, among=None):
    """Groups split where the slowest state changes inside a grid cell with a step in transition past the bound.

    Only cells among those given are looked at, or every cell where the slowest state changes. A group
    already split is left as it is, because its parts carry the arc where it misses. Returns the groups added.
    """
    added = []
    for group in list(plan["groups"]):
        if group["split"] is not None:
            continue
        pairs = []
        for edge, numbers in sorted(group["chosen"].items()):
            if len(numbers) < 2:
                continue
            maps = {number: vectors[(index, edge, number)] for number in numbers}
            label = job.label(index, edge, group["when"] or "no when")
            pairs += [(edge, *crossing.pair) for crossing in crossings(maps, grid.slews, grid.loads, label, among)
                      if crossing.step > 1.0]
        if not pairs:
            continue
        sides = {(edge, number): job.vectors[(index, edge)][number]["side"]
                 for edge, numbers in group["candidates"].items() for number in numbers}
        states = {(edge, number): screened[(index, edge)][number]
                  for edge, number in sides if (index, edge) in screened}
        pin = separating_pin(sorted(set(pairs)), sides, states)
        if pin is None:
            raise MeasurementError(f"{job.label(index, pairs[0][0], group['when'] or 'no when')}:"
                                   " no side pin parts the states whose order changes")
        group["split"] = pin
        parts = split_groups(job, index, group, pin, screened)
        plan["groups"] += parts
        added += parts
    return added


def characterize(cells, corner_name, jobs, build=Path("build"), every_centre=False, run="glean characterize"):
    corner = corner_setup(corner_name)[0]
    started = time.time()

    jobs_by_cell = {cell: cell_job(build, corner_name, cell) for cell in cells}
    batches = []

    # screening and the static figures share one batch
    first = []
    for job in jobs_by_cell.values():
        first += [(job, "screen", key, row, title) for key, row, title in job.screening_decks()]
        first += [(job, "static", key, payload, title) for key, payload, title in job.static_decks()]
    results, stats = run_decks([Deck(title, deck_text(kind, key, payload)) for _, kind, key, payload, title in first],
                               jobs=jobs, build=build)
    batches.append(dict(vars(stats), name="screening, capacitance and leakage"))

    screened = {cell: {} for cell in jobs_by_cell}
    statics = {cell: {"pins": {}, "charges": {}} for cell in jobs_by_cell}
    for (job, kind, key, payload, title), values in zip(first, results):
        if kind == "screen":
            index, edge, number = key
            delays = read_delays(payload, values, corner.vdd, title)
            screened[job.name].setdefault((index, edge), {})[number] = [tuple(value[:2]) for value in delays]
        elif key[0] == "capacitance":
            charges = statics[job.name]["charges"].setdefault(key[1], {"rise": [], "fall": []})
            for edge, figures in capacitance_values(values, payload[1], corner.vdd, title).items():
                charges[edge] += figures
        else:
            rows, total = read_leakage(job.discovery, values, corner.vdd, title)
            statics[job.name]["leakage"] = rows
            statics[job.name]["cell_leakage_power"] = total
    for cell, job in jobs_by_cell.items():
        for pin, charges in statics[cell].pop("charges").items():
            statics[cell]["pins"][pin] = capacitance_figures(charges, f"{cell} {pin}")

    plans = {cell: arc_plan(job, screened[cell]) for cell, job in jobs_by_cell.items()}
    vectors = {cell: {} for cell in jobs_by_cell}
    grids = {cell: {} for cell in jobs_by_cell}

    def register(cell, index, groups):
        for group in groups:
            for edge, numbers in group["chosen"].items():
                for number in numbers:
                    vectors[cell].setdefault((index, edge, number), {})

    for cell, job in jobs_by_cell.items():
        for index, plan in plans[cell].items():
            grids[cell][index] = ArcGrid(job.slews, job.loads, every_centre)
            register(cell, index, plan["groups"])

    def measure(stage, wanted, batch_name=None):
        """Run the points that each vector still lacks, and keep the results.

        The stage names the decks, and the batch in the run statistics unless a name is given.
        """
        batch = []
        for cell, job in jobs_by_cell.items():
            for (index, edge, number), points in sorted(vectors[cell].items()):
                lacking = wanted(cell, index) - set(points)
                if lacking:
                    batch += [(job, key, row, title) for key, row, title in job.point_decks(index, edge, number, lacking, stage)]
        if not batch:
            return
        results, stats = run_decks([Deck(title, row.text) for _, _, row, title in batch], jobs=jobs, build=build)
        batches.append(dict(vars(stats), name=batch_name or STAGES[stage.rstrip("0123456789")]))
        for (job, key, row, title), values in zip(batch, results):
            points = vectors[job.name][key]
            for point, value in zip(row.points, read_delays(row, values, corner.vdd, title)):
                points[(point.slew, point.load)] = value

    def centre_points(cell, index):
        grid = grids[cell][index]
        return {point for _, point in centres(grid.slews, grid.loads, grid.check)}

    def group_maps(cell, index, group, edge):
        return {number: vectors[cell][(index, edge, number)] for number in group["chosen"][edge]}

    measure("rows", lambda cell, index: grids[cell][index].points())

    def watch_crossings(cell, index):
        job, grid = jobs_by_cell[cell], grids[cell][index]
        for group in plans[cell][index]["groups"]:
            for edge, numbers in group["chosen"].items():
                if len(numbers) > 1:
                    label = job.label(index, edge, group["when"] or "no when")
                    found = crossing_cells(group_maps(cell, index, group, edge), grid.slews, grid.loads, label)
                    grid.watch(grid_cell for grid_cell, _ in found)

    def split(arcs):
        """Groups split where a checked cell steps past the bound; returns the arcs that gained groups."""
        added = set()
        for cell, index in sorted(arcs):
            grid = grids[cell][index]
            parts = split_crossings(jobs_by_cell[cell], index, plans[cell][index], vectors[cell], grid,
                                    screened[cell], checked_centres(cell, index))
            register(cell, index, parts)
            if parts:
                added.add((cell, index))
        return added

    def checked_centres(cell, index):
        grid = grids[cell][index]
        arc_vectors = {key: points for key, points in vectors[cell].items() if key[0] == index}
        return set(checked_cells(arc_vectors, grid.slews, grid.loads))

    # a split fixes one more side pin in the when of a group, so the splits end within the count of side pins
    active = {(cell, index) for cell in plans for index in plans[cell]}
    splits = 0
    for _ in range(SPLIT_ROUNDS + 1):
        # centres of the cells where a group's slowest state changes, and groups split where one steps past the bound
        while True:
            for cell, index in active:
                watch_crossings(cell, index)
            stage = "centres" if splits == 0 else f"split centres{splits}"
            measure(stage, lambda cell, index: centre_points(cell, index) if (cell, index) in active else set())
            added = split(active) if splits < SPLIT_ROUNDS else set()
            if not added:
                break
            splits += 1
            # named as the rows of the first states, so that the power step finds them in the cache
            measure("rows", lambda cell, index: grids[cell][index].points() if (cell, index) in added else set(),
                    STAGES["split"])

        # midpoints where a centre misses the bound
        for round_number in range(REFINE_ROUNDS):
            refined = False
            for cell, index in sorted(active):
                job, plan, grid = jobs_by_cell[cell], plans[cell][index], grids[cell][index]
                if grid.check == []:
                    continue
                found = []
                for group in plan["groups"]:
                    for edge, numbers in group["chosen"].items():
                        maps = group_maps(cell, index, group, edge)
                        label = job.label(index, edge, group["when"] or "no when")
                        missed = misses(edge, maps, grid.slews, grid.loads, grid.check, label, REFINE_SHARE)
                        if not missed:
                            continue
                        # no midpoint removes the step where the slowest state changes inside a cell, so
                        # such a transition is judged as it is
                        stepped = {grid_cell for grid_cell, _ in crossing_cells(maps, grid.slews, grid.loads, label)}
                        missed = [miss for miss in missed if not (miss.table == "transition" and miss.cell in stepped)]
                        delay, transition = tables(maps, grid.slews, grid.loads, label)
                        for miss in missed:
                            values = delay if miss.table == "delay" else transition
                            found.append((miss, split_axis(grid.slews, grid.loads, values, miss.cell)))
                if found:
                    grid.slews, grid.loads, grid.check = refine(
                        grid.slews, grid.loads, [(axis, miss.cell) for miss, axis in found],
                    )
                    refined = True
                else:
                    grid.check = []
            if not refined:
                break
            measure(f"refine{round_number}", lambda cell, index: grids[cell][index].points() if grids[cell][index].check else set())
            measure(f"recheck{round_number}", lambda cell, index: centre_points(cell, index) if grids[cell][index].check else set())

        # a refined grid can show a step in a cell that the coarser one did not have
        if splits == SPLIT_ROUNDS:
            break
        active = split(active)
        if not active:
            break
        splits += 1
        measure("rows", lambda cell, index: grids[cell][index].points() if (cell, index) in active else set(),
                STAGES["split"])
        for cell, index in active:
            grids[cell][index].restart()

    written = []
    for cell, job in jobs_by_cell.items():
        record = cell_record(job, plans[cell], screened[cell], vectors[cell], grids[cell], statics[cell], corner)
        write_record(build / "results" / corner_name / f"{cell}.json", record)
        written.append(record)

    stats = {
        "cells": list(jobs_by_cell),
        "corner": corner_name,
        "run": run,
        "jobs": jobs,
        "cores": len(os.sched_getaffinity(0)),
        "wall_seconds": time.time() - started,
        "batches": batches,
    }
    write_text(build / "results" / corner_name / "runtime.json", json.dumps(stats, indent=1) + "\n")
    return written, stats


def crossing_record(maps, grid, found, label):
    """The checked cells of a table where the slowest state changes, with their largest step and worst centre.

    The step is the gap between the corner states' transitions at the centre, and the worst centre the
    largest miss of the transition there, both as shares of the bound.
    """
    if len(maps) < 2:
        return {"cells": 0, "largest_step": None, "worst": None, "at": None}
    changing = {crossing.cell: crossing for crossing in crossings(
        maps, grid.slews, grid.loads, label, checked_cells(maps, grid.slews, grid.loads))}
    judged = [miss for miss in found if miss.table == "transition" and miss.cell in changing]
    worst = max(judged, key=lambda miss: miss.excess, default=None)
    if worst is None:
        return {"cells": 0, "largest_step": None, "worst": None, "at": None}
    return {"cells": len(judged), "largest_step": max(changing[miss.cell].step for miss in judged),
            "worst": worst.excess, "at": [*worst.point, worst.interpolated, worst.simulated]}


def write_record(path, record):
    write_text(path, json.dumps(record, indent=1, sort_keys=True) + "\n")


def read_record(build, corner_name, cell):
    path = build / "results" / corner_name / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
        record["leakage"]
    except (OSError, ValueError, KeyError, TypeError):
        raise MeasurementError(f"{cell}: no readable results {path}; run glean characterize first") from None
    return record


def has_power(record):
    return "internal_power" in record and "hidden_power" in record


def measure_power(cells, corner_name, jobs, build=Path("build")):
    """Internal and hidden power of characterised cells, added to their results.

    The screening and row decks are those of glean characterize, so after a timing run they come
    from the cache. Only the rows of the states that timing does not run and the hidden power are new.
    """
    corner = corner_setup(corner_name)[0]
    records = {cell: read_record(build, corner_name, cell) for cell in cells}
    jobs_by_cell = {cell: cell_job(build, corner_name, cell) for cell in cells}
    leakage = {cell: record["leakage"] for cell, record in records.items()}
    batches = []

    # screening again, for energy
    first = [(job, key, row, title) for job in jobs_by_cell.values() for key, row, title in job.screening_decks()]
    results, stats = run_decks([Deck(title, row.text) for _, _, row, title in first], jobs=jobs, build=build)
    batches.append(dict(vars(stats), name=STAGES["power screening"]))
    screened_energy = {cell: {} for cell in jobs_by_cell}
    shared_count = {cell: {} for cell in jobs_by_cell}
    for (job, (index, edge, number), row, title), values in zip(first, results):
        read_delays(row, values, corner.vdd, title)
        found = energy_module.row_energies(job.discovery, corner.vdd, row, values, leakage[job.name], title)
        if len({count for _, _, count in found}) != 1:
            raise MeasurementError(f"{title}: {' and '.join(str(count) for _, _, count in found)} outputs switch"
                                   " at the screening points")
        # energy is screened at the two table ends, the first two screening points
        screened_energy[job.name].setdefault((index, edge), {})[number] = (found[0][0], found[1][0])
        shared_count[job.name].setdefault((index, edge), set()).add(found[0][2])

    # every state of an edge must share its event alike, because states are compared by their shares
    for cell, job in jobs_by_cell.items():
        for (index, edge), counts in shared_count[cell].items():
            if len(counts) > 1:
                raise MeasurementError(f"{job.label(index, edge, '')}: side states switch"
                                       f" {' or '.join(str(count) for count in sorted(counts))} outputs")

    plans = {}
    representatives = {cell: set() for cell in jobs_by_cell}
    for cell, job in jobs_by_cell.items():
        timing_keys = characterised(records[cell])
        plans[cell] = power_plans(job, screened_energy[cell], timing_keys)
        for entry in plans[cell].values():
            for classes in entry["classes"].values():
                for key in set(classes.values()):
                    representatives[cell].add((key, "rows" if key in timing_keys else "power"))

    # energy rows on the kit's grid: timing's own rows from the cache, then the states timing does not run
    energies = {cell: {} for cell in jobs_by_cell}
    for stage in ("rows", "power"):
        batch = []
        for cell, job in jobs_by_cell.items():
            grid = {(slew, load) for slew in job.slews for load in job.loads}
            for state, kind in sorted(representatives[cell]):
                if kind == stage:
                    batch += [(job, key, row, title) for key, row, title in job.point_decks(*state, grid, stage)]
        if not batch:
            continue
        results, stats = run_decks([Deck(title, row.text) for _, _, row, title in batch], jobs=jobs, build=build)
        batches.append(dict(vars(stats), name=STAGES[f"energy {stage}"]))
        for (job, key, row, title), values in zip(batch, results):
            read_delays(row, values, corner.vdd, title)
            found = energies[job.name].setdefault(key, {})
            for point, energy in zip(
                row.points, energy_module.row_energies(job.discovery, corner.vdd, row, values, leakage[job.name], title),
            ):
                found[(point.slew, point.load)] = energy

    hidden = measure_hidden(jobs_by_cell, leakage, jobs, build)
    batches += hidden.pop("batches")
    for cell, job in jobs_by_cell.items():
        records[cell].update(power_record(job, plans[cell], screened_energy[cell], energies[cell]))
        records[cell].update(hidden[cell])
        write_record(build / "results" / corner_name / f"{cell}.json", records[cell])
    return records, batches


def characterised(record):
    """(arc index, edge, vector number) of every side vector that the timing step ran on its grid."""
    keys = set()
    for name in record["points"]:
        try:
            index, edge, number = name.split()
            keys.add((int(index), edge, int(number.removeprefix("v"))))
        except ValueError:
            raise MeasurementError(f"{record['cell']}: garbled vector name {name!r} in the results") from None
    return keys


def cell_record(job, plans, screened, vectors, grids, statics, corner):
    discovery = job.discovery
    pins = {}
    for pin in discovery["inputs"]:
        entry = {"direction": "input"}
        for key in ("clock", "nextstate_type"):
            if key in discovery["pins"][pin]:
                entry[key] = discovery["pins"][pin][key]
        entry.update(statics["pins"][pin])
        pins[pin] = entry
    for pin in discovery["outputs"]:
        pins[pin] = {
            "direction": "output",
            "function": discovery["pins"][pin]["function"],
            "max_capacitance": job.loads[-1],
        }

    timing = []
    left_out = []
    for index, plan in sorted(plans.items()):
        arc = discovery["arcs"][index]
        grid = grids[index]
        for group in plan["groups"]:
            when = group["when"]
            entry = {
                "pin": arc["pin"], "related_pin": arc["related_pin"],
                "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                "when": when, "sdf_cond": group["sdf_cond"], "index_1": grid.slews, "index_2": grid.loads,
                "screening": {}, "centres": {}, "split": group["split"],
            }
            worst_miss = None
            for edge in ("rise", "fall"):
                if edge not in group["chosen"]:
                    continue
                chosen = group["chosen"][edge]
                label = job.label(index, edge, when or "no when")
                maps = {number: vectors[(index, edge, number)] for number in chosen}
                delay, transition = tables(maps, grid.slews, grid.loads, label)
                delay_name, transition_name = TABLES[edge]
                entry[delay_name] = delay
                entry[transition_name] = transition
                found = deviations(edge, maps, grid.slews, grid.loads, checked_cells(maps, grid.slews, grid.loads), label)
                worst = max(found, key=lambda miss: miss.excess, default=None)
                entry["centres"][edge] = {
                    "checked": len(found) // 2,
                    "worst_excess": worst.excess if worst else None,
                    "crossing": crossing_record(maps, grid, found, label),
                    "worst_at": [worst.table, *worst.point] if worst else None,
                }
                if worst is not None and worst.excess > 1.0 and (worst_miss is None or worst.excess > worst_miss.excess):
                    worst_miss = worst
                if (index, edge) in screened:
                    entry["screening"][edge] = {
                        str(number): list(values) for number, values in sorted(screened[(index, edge)].items())
                    }
                    entry["screening"][edge + "_chosen"] = chosen
                    slowest_rows = slowest_vectors(maps, grid.slews, grid.loads, label)
                    entry["screening"][edge + "_slowest"] = {
                        str(number): sum(row.count(number) for row in slowest_rows) for number in chosen
                    }
            if worst_miss is None:
                timing.append(entry)
                continue
            # a group past the bound at a checked centre stays out of the library, with its worst miss
            left_out.append({
                "related_pin": arc["related_pin"], "pin": arc["pin"], "when": when, "edge": worst_miss.edge,
                "table": worst_miss.table, "slew": worst_miss.point[0], "load": worst_miss.point[1],
                "interpolated": worst_miss.interpolated, "simulated": worst_miss.simulated,
                "excess": worst_miss.excess, "split": group["split"], "centres": entry["centres"],
            })

    record = {
        "cell": job.name,
        "corner": corner.name,
        "area": kit.cell_area(job.name),
        "pins": pins,
        "leakage": statics["leakage"],
        "cell_leakage_power": statics["cell_leakage_power"],
        "timing": timing,
        "left_out": left_out,
        "points": {
            f"{index} {edge} v{number}": [[*point, *value] for point, value in sorted(points.items())]
            for (index, edge, number), points in sorted(vectors.items())
        },
    }
    record.update(storage_attributes(discovery, pins))
    return record


def power_record(job, plans, screened_energy, energies):
    """internal_power groups of every output pin on the kit's grid, with the states behind each table."""
    label = lambda key: f"{key[0]} {key[1]} v{key[2]}"

    def table(key):
        found = energies.get(key, {})
        rows = []
        for slew in job.slews:
            row = []
            for load in job.loads:
                if (slew, load) not in found:
                    raise MeasurementError(f"{job.label(key[0], key[1], f'v{key[2]}')}: no energy at slew {slew:g} s, load {load:g} F")
                row.append(found[(slew, load)][0])
            rows.append(row)
        return rows

    def shared(key):
        counts = {value[2] for value in energies[key].values()}
        if len(counts) != 1:
            raise MeasurementError(f"{job.label(key[0], key[1], f'v{key[2]}')}: the outputs that switch differ between points")
        return counts.pop()

    written = []
    for (pin, related), plan in sorted(plans.items()):
        for when, edges in plan["groups"]:
            group = {"pin": pin, "related_pin": related, "when": when, "index_1": job.slews, "index_2": job.loads,
                     "states": {}, "shared": {}}
            for edge, keys in sorted(edges.items()):
                representatives = [plan["classes"][edge][key] for key in keys]
                group[f"{edge}_power"] = mean_table([table(key) for key in representatives])
                group["states"][edge] = [
                    {"state": label(key), "when": plan["states"][edge][key], "representative": label(plan["classes"][edge][key])}
                    for key in keys
                ]
                counts = {shared(key) for key in representatives}
                if len(counts) != 1:
                    raise MeasurementError(f"{job.name} {related}->{pin} {edge}: states of one group switch different outputs")
                group["shared"][edge] = counts.pop()
            written.append(group)
    return {
        "internal_power": written,
        "energy_screening": {
            f"{index} {edge}": {str(number): list(values) for number, values in sorted(found.items())}
            for (index, edge), found in sorted(screened_energy.items())
        },
        "energies": {
            label(key): [[*point, *value] for point, value in sorted(found.items())]
            for key, found in sorted(energies.items())
        },
    }


def cell_job(build, corner_name, cell):
    """The job of one confirmed cell on the kit's delay and passive power grids of the corner."""
    corner, kit_lib, _, thresholds, time_scale, cap_scale = corner_setup(corner_name)
    discovery, netlist = confirmed_cell(build, corner_name, cell)
    indices = cell_indices(kit_lib, cell)
    if "hidden_power" not in indices:
        raise MeasurementError(f"{cell}: the kit's Liberty has no hidden power template for the cell")
    return CellJob(
        discovery, corner, str(netlist), thresholds,
        [value * time_scale for value in indices["delay"]["index_1"]],
        [value * cap_scale for value in indices["delay"]["index_2"]],
        [value * time_scale for value in indices["hidden_power"]["index_1"]],
    )


def hidden_again(cells, corner_name, jobs, build=Path("build")):
    """Hidden power of characterised cells measured again from their flat netlists, into their results."""
    jobs_by_cell = {}
    records = {}
    leakage = {}
    for cell in cells:
        path = build / "results" / corner_name / f"{cell}.json"
        try:
            records[cell] = json.loads(path.read_text())
            leakage[cell] = records[cell]["leakage"]
        except (OSError, ValueError, KeyError, TypeError):
            raise MeasurementError(f"{cell}: no readable results {path}; run glean characterize first") from None
        jobs_by_cell[cell] = cell_job(build, corner_name, cell)
    hidden = measure_hidden(jobs_by_cell, leakage, jobs, build)
    for cell in cells:
        records[cell].update(hidden[cell])
        path = build / "results" / corner_name / f"{cell}.json"
        write_text(path, json.dumps(records[cell], indent=1, sort_keys=True) + "\n")
    return hidden["batches"]


def measure_hidden(jobs_by_cell, leakage, jobs, build):
    """Hidden power of every cell: each held state screened, then the representatives on the passive grid.

    Returns the record entries of each cell by name, and the run statistics under "batches".
    """
    vdd = next(iter(jobs_by_cell.values())).corner.vdd
    batches = []

    def run(batch, stage):
        results, stats = run_decks([Deck(title, text) for _, _, text, _, title in batch], jobs=jobs, build=build)
        batches.append(dict(vars(stats), name=STAGES[stage]))
        found = {}
        for (job, key, _, (entries, t_event, floors), title), values in zip(batch, results):
            energies = read_hidden(job.discovery, entries, values, vdd, t_event, floors, leakage[job.name], title)
            found.setdefault(job.name, []).append((key, energies))
        return found

    batch = []
    for job in jobs_by_cell.values():
        batch += [(job, indices, text, payload, title) for indices, (text, payload), title in job.hidden_screening_decks()]
    screened = {cell: {} for cell in jobs_by_cell}
    for cell, found in (run(batch, "hidden screening") if batch else {}).items():
        for runs, energies in found:
            for (index, position), energy in zip(runs, energies):
                screened[cell].setdefault(index, [None, None])[position] = energy

    plans = {cell: hidden_plan(job, screened[cell]) for cell, job in jobs_by_cell.items()}
    batch = []
    for cell, job in jobs_by_cell.items():
        for index in sorted({index for plan in plans[cell] for index in plan["edges"].values()}):
            title = f"{cell} hidden {index}"
            text, payload = job.hidden_decks([(index, slew) for slew in job.hidden_slews], title)
            batch.append((job, index, text, payload, title))
    tables = {cell: {} for cell in jobs_by_cell}
    for cell, found in (run(batch, "hidden") if batch else {}).items():
        for index, energies in found:
            tables[cell][index] = energies
    out = {cell: hidden_record(job, plans[cell], screened[cell], tables[cell]) for cell, job in jobs_by_cell.items()}
    out["batches"] = batches
    return out


def hidden_plan(job, screened):
    """Hidden power groups of every input pin: representative held states and the states merged into them."""
    plans = []
    hidden = job.discovery["hidden"]
    for pin in job.discovery["inputs"]:
        entries = {index: entry for index, entry in enumerate(hidden) if entry["pin"] == pin}
        if not entries:
            continue
        for representative, edges, merged in hidden_classes(entries, screened):
            plans.append({
                "pin": pin, "when": held_when(pin, merged, job.discovery), "representative": representative,
                "edges": edges, "states": merged,
            })
    return plans


def hidden_record(job, plans, screened, tables):
    """internal_power groups of the input pins on the kit's passive grid, with the held states behind each."""
    written = []
    for plan in plans:
        group = {"pin": plan["pin"], "when": plan["when"], "index_1": job.hidden_slews, "states": plan["states"],
                 "representative": plan["representative"]}
        for edge, index in sorted(plan["edges"].items()):
            group[f"{edge}_power"] = tables[index]
        written.append(group)
    keys = [(group["pin"], group["when"]) for group in written]
    if len(set(keys)) != len(keys):
        raise MeasurementError(f"{job.name}: two hidden power groups of one pin share a when")
    return {
        "hidden_power": written,
        "hidden_screening": {str(index): value for index, value in sorted(screened.items())},
    }


def storage_attributes(discovery, pins):
    """The storage group, and a clock gate's cell and pin attributes, added to pins in place."""
    group = dict(discovery["group"])
    gate = group.pop("clock_gate", None)
    kind = group.pop("clock_gating_integrated_cell", None)
    if gate is None:
        if kind is not None:
            raise MeasurementError(f"{discovery['cell']}: clock_gating_integrated_cell without its pins")
        return {"group": group}
    enables = [pin for pin, entry in discovery["pins"].items() if entry.get("role") == "clock_gate_enable"]
    if kind != gate["type"] or not enables:
        raise MeasurementError(f"{discovery['cell']}: garbled clock gate {gate}")
    pins[gate["clock"]]["clock_gate_clock_pin"] = True
    pins[gate["output"]]["clock_gate_out_pin"] = True
    for pin in enables:
        pins[pin]["clock_gate_enable_pin"] = True
    return {"group": group, "clock_gating_integrated_cell": kind}

