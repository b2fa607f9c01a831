import json
import time
from pathlib import Path

from glean import kit
from glean.liberty.header import cell_indices, read_header
from glean.measure.static import capacitance_deck, leakage_deck, read_capacitance, read_leakage
from glean.measure.timing import (
    MeasurementError, Point, Thresholds, delay_deck, merge_tables, read_delays, slowest,
)
from glean.spice.runner import Deck, run_decks

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def thresholds_of(header):
    if float(header.thresholds.get("slew_derate_from_library", 1.0)) != 1.0:
        raise MeasurementError("only slew_derate_from_library 1 is supported")
    names = {
        "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
        "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
        "slew_lower_rise": "slew_lower_threshold_pct_rise", "slew_upper_rise": "slew_upper_threshold_pct_rise",
        "slew_lower_fall": "slew_lower_threshold_pct_fall", "slew_upper_fall": "slew_upper_threshold_pct_fall",
    }
    return Thresholds(**{key: float(header.thresholds[attribute]) for key, attribute in names.items()})


def arc_groups(discovery):
    """(arc index, output edge, vectors) for every output direction of every arc."""
    for index, arc in enumerate(discovery["arcs"]):
        for edge in ("rise", "fall"):
            vectors = [v for v in arc["vectors"] if v["output_edge"] == edge]
            if vectors:
                yield index, edge, vectors


class CellJob:
    def __init__(self, discovery, corner, netlist, thresholds, slews, loads):
        self.discovery = discovery
        self.corner = corner
        self.netlist = netlist
        self.thresholds = thresholds
        self.slews = slews
        self.loads = loads
        self.name = discovery["cell"]

    def label(self, arc, edge, extra):
        return f"{self.name} {arc['related_pin']}->{arc['pin']} {edge} {extra}"

    def screening_decks(self):
        decks = []
        ends = [Point(self.slews[0], self.loads[0]), Point(self.slews[-1], self.loads[-1])]
        for index, edge, vectors in arc_groups(self.discovery):
            if len(vectors) < 2:
                continue
            arc = self.discovery["arcs"][index]
            for number, vector in enumerate(vectors):
                title = self.label(arc, edge, f"screen v{number}")
                row = delay_deck(
                    self.discovery, self.corner, self.netlist, arc, vector, ends, self.thresholds, title,
                    self.loads[0],
                )
                decks.append(((index, edge, number), row, title))
        return decks

    def row_decks(self, chosen):
        decks = []
        for index, edge, vectors in arc_groups(self.discovery):
            arc = self.discovery["arcs"][index]
            for number in chosen.get((index, edge), [0]):
                for slew_index, slew in enumerate(self.slews):
                    points = [Point(slew, load) for load in self.loads]
                    title = self.label(arc, edge, f"v{number} s{slew_index}")
                    row = delay_deck(
                        self.discovery, self.corner, self.netlist, arc, vectors[number], points,
                        self.thresholds, title, self.loads[0],
                    )
                    decks.append(((index, edge, number, slew_index), row, title))
        return decks

    def static_decks(self):
        decks = []
        for pin in self.discovery["inputs"]:
            title = f"{self.name} {pin}"
            text, edges = capacitance_deck(
                self.discovery, self.corner, self.netlist, pin, self.slews[0], self.thresholds, title,
            )
            decks.append((("capacitance", pin), (text, edges), title))
        title = f"{self.name} states"
        decks.append((("leakage",), leakage_deck(self.discovery, self.corner, self.netlist, title), title))
        return decks


def deck_text(kind, key, payload):
    if kind == "screen":
        return payload.text
    if key[0] == "capacitance":
        return payload[0]
    return payload


def load_discovery(build, cell):
    from glean.recognition import RecognitionError, read_discovery

    try:
        return read_discovery(build / "discovery" / f"{cell}.json")
    except RecognitionError as error:
        raise MeasurementError(f"{cell}: {error}") from None


def require_confirmation(build, corner_name, cell, digest):
    path = build / "confirm" / corner_name / f"{cell}.json"
    if not path.exists():
        raise MeasurementError(f"{cell}: no confirmation record {path}; run glean confirm --corner {corner_name} first")
    try:
        record = json.loads(path.read_text())
        passed, recorded = record["passed"], record["discovery_sha256"]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError(f"{cell}: garbled confirmation record {path}") from None
    if record.get("cell") != cell or record.get("corner") != corner_name:
        raise MeasurementError(f"{cell}: the confirmation record {path} is for another cell or corner")
    if passed is not True:
        raise MeasurementError(f"{cell}: arc confirmation failed at {corner_name} (see {path})")
    if recorded != digest:
        raise MeasurementError(f"{cell}: its discovery file has changed since its arcs were confirmed at {corner_name}")


def characterize(cells, corner_name, jobs, build=Path("build")):
    corner = kit.corner(corner_name)
    kit_lib = kit.liberty(corner_name)
    header = read_header(kit_lib)
    thresholds = thresholds_of(header)
    time_scale = header.units["time"]
    cap_scale = header.units["capacitance"]
    started = time.time()

    jobs_by_cell = {}
    for cell in cells:
        discovery, digest = load_discovery(build, cell)
        require_confirmation(build, corner_name, cell, digest)
        netlist = (build / "netlists" / f"{cell}.spice").resolve()
        if not netlist.exists():
            raise MeasurementError(f"{cell}: no flat netlist {netlist}")
        indices = cell_indices(kit_lib, cell)
        slews = [value * time_scale for value in indices["delay"]["index_1"]]
        loads = [value * cap_scale for value in indices["delay"]["index_2"]]
        jobs_by_cell[cell] = CellJob(discovery, corner, str(netlist), thresholds, slews, loads)

    # screening and the static figures share one batch
    first = []
    for job in jobs_by_cell.values():
        first += [(job, "screen", key, row, title) for key, row, title in job.screening_decks()]
        first += [(job, "static", key, payload, title) for key, payload, title in job.static_decks()]
    results, stats_first = run_decks([Deck(title, deck_text(kind, key, payload)) for _, kind, key, payload, title in first],
                                     jobs=jobs, build=build)

    screened = {cell: {} for cell in jobs_by_cell}
    statics = {cell: {"pins": {}} for cell in jobs_by_cell}
    for (job, kind, key, payload, title), values in zip(first, results):
        if kind == "screen":
            index, edge, number = key
            delays = read_delays(payload, values, corner.vdd, title)
            screened[job.name].setdefault((index, edge), {})[number] = (delays[0][0], delays[1][0])
        elif key[0] == "capacitance":
            statics[job.name]["pins"][key[1]] = read_capacitance(values, payload[1], corner.vdd, title)
        else:
            rows, total = read_leakage(job.discovery, values, corner.vdd, title)
            statics[job.name]["leakage"] = rows
            statics[job.name]["cell_leakage_power"] = total

    chosen = {cell: {key: slowest(values) for key, values in screened[cell].items()} for cell in jobs_by_cell}
    second = []
    for job in jobs_by_cell.values():
        second += [(job, key, row, title) for key, row, title in job.row_decks(chosen[job.name])]
    results, stats_second = run_decks([Deck(title, row.text) for _, _, row, title in second], jobs=jobs, build=build)

    tables = {}
    for (job, key, row, title), values in zip(second, results):
        index, edge, number, slew_index = key
        tables.setdefault((job.name, index, edge, number), {})[slew_index] = read_delays(row, values, corner.vdd, title)

    written = []
    for cell, job in jobs_by_cell.items():
        record = cell_record(job, chosen[cell], screened[cell], tables, statics[cell], corner)
        out = build / "results" / corner_name / f"{cell}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        written.append(record)

    stats = {
        "cells": list(jobs_by_cell),
        "corner": corner_name,
        "jobs": jobs,
        "wall_seconds": time.time() - started,
        "batches": [vars(stats_first), vars(stats_second)],
    }
    (build / "results" / corner_name / "runtime.json").write_text(json.dumps(stats, indent=1) + "\n")
    return written, stats


def cell_record(job, chosen, screened, tables, statics, corner):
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
    for index, arc in enumerate(discovery["arcs"]):
        group = {
            "pin": arc["pin"], "related_pin": arc["related_pin"],
            "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
            "when": "", "sdf_cond": "", "index_1": job.slews, "index_2": job.loads,
            "screening": {},
        }
        for edge in ("rise", "fall"):
            numbers = chosen.get((index, edge))
            if numbers is None:
                if (job.name, index, edge, 0) not in tables:
                    continue
                numbers = [0]
            candidates = []
            for number in numbers:
                rows = tables[(job.name, index, edge, number)]
                delay = [[value[0] for value in rows[s]] for s in range(len(job.slews))]
                transition = [[value[1] for value in rows[s]] for s in range(len(job.slews))]
                candidates.append((delay, transition))
            delay, transition = merge_tables(candidates)
            delay_name, transition_name = TABLES[edge]
            group[delay_name] = delay
            group[transition_name] = transition
            if (index, edge) in screened:
                group["screening"][edge] = {
                    str(number): list(values) for number, values in sorted(screened[(index, edge)].items())
                }
                group["screening"][edge + "_chosen"] = numbers
        timing.append(group)

    record = {
        "cell": job.name,
        "corner": corner.name,
        "area": kit.cell_area(job.name),
        "pins": pins,
        "leakage": statics["leakage"],
        "cell_leakage_power": statics["cell_leakage_power"],
        "timing": timing,
    }
    record.update(storage_attributes(discovery, pins))
    return record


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

