import argparse
import hashlib
import json
import multiprocessing
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from glean.constrain import Context, probe_at, reference_key, reference_probe, tables_of
from glean.context import confirmed_cell, corner_setup
from glean.liberty.header import cell_indices
from glean.measure import constraints, timing
from glean.measure.constraints import judge_probe, read_traces, reference_delays
from glean.measure.timing import MeasurementError, Point, delay_deck, read_delays
from transient_settings import simulate, start_worker

CORNER = "tt"
LIMIT_SECONDS = 0.1e-12
# the two ends of an entry's final bracket
BRACKET = 1e-12

# kind, cell, pin, related pin, timing type, constrained edge
TABLES = [
    ("setup", "sg13g2_dfrbp_2", "D", "CLK", "setup_rising", "rise"),
    ("hold", "sg13g2_dfrbp_2", "D", "CLK", "hold_rising", "rise"),
    ("recovery", "sg13g2_dfrbp_2", "RESET_B", "CLK", "recovery_rising", "rise"),
    ("removal", "sg13g2_dfrbp_2", "RESET_B", "CLK", "removal_rising", "rise"),
    ("pulse width", "sg13g2_dfrbp_2", "CLK", "CLK", "min_pulse_width", "rise"),
    ("non_seq", "sg13g2_sdfbbp_1", "SET_B", "RESET_B", "non_seq_setup_rising", "rise"),
]
# cell, related pin, pin: every vector of the arc, one deck for each slew with every load
ROW_ARC = ("sg13g2_dfrbp_2", "CLK", "Q")

# the settings before the study, written out so that the study keeps its base once a candidate is applied
BEFORE = {
    "constraint": {"LARGEST_STEP": "100p", "HOLD_SECONDS": 1e-9, "HOLD_SECONDS_PER_FARAD": 20e-9 / 1e-12,
                   "LEAD_SECONDS": 1e-9},
    "row": {"ROW_LARGEST_STEP": "100p", "ROW_HOLD_SECONDS": 1e-9, "ROW_HOLD_SECONDS_PER_FARAD": 20e-9 / 1e-12},
}
CANDIDATES = {
    "constraint": {
        "step 1n": {"LARGEST_STEP": "1n"},
        "step 300p": {"LARGEST_STEP": "300p"},
        "step 200p": {"LARGEST_STEP": "200p"},
        "lead 1/2": {"LEAD_SECONDS": 0.5e-9},
        "hold 1/2": {"HOLD_SECONDS": 0.5e-9, "HOLD_SECONDS_PER_FARAD": 10e-9 / 1e-12},
        "lead and hold 1/2": {"LEAD_SECONDS": 0.5e-9, "HOLD_SECONDS": 0.5e-9, "HOLD_SECONDS_PER_FARAD": 10e-9 / 1e-12},
        "lead 3/4": {"LEAD_SECONDS": 0.75e-9},
        "hold 3/4": {"HOLD_SECONDS": 0.75e-9, "HOLD_SECONDS_PER_FARAD": 15e-9 / 1e-12},
        "lead and hold 3/4": {"LEAD_SECONDS": 0.75e-9, "HOLD_SECONDS": 0.75e-9,
                              "HOLD_SECONDS_PER_FARAD": 15e-9 / 1e-12},
    },
    "row": {
        "step 1n": {"ROW_LARGEST_STEP": "1n"},
        "step 300p": {"ROW_LARGEST_STEP": "300p"},
        "hold 1/2": {"ROW_HOLD_SECONDS": 0.5e-9, "ROW_HOLD_SECONDS_PER_FARAD": 10e-9 / 1e-12},
        "hold 3/4": {"ROW_HOLD_SECONDS": 0.75e-9, "ROW_HOLD_SECONDS_PER_FARAD": 15e-9 / 1e-12},
    },
}
MODULES = {"constraint": constraints, "row": timing}
WINDOW = re.compile(r" td=([-\d.]+)p")


@contextmanager
def settings(family, name):
    module = MODULES[family]
    values = dict(BEFORE[family], **(CANDIDATES[family][name] if name != "before" else {}))
    kept = {key: getattr(module, key) for key in values}
    for key, value in values.items():
        setattr(module, key, value)
    try:
        yield
    finally:
        for key, value in kept.items():
            setattr(module, key, value)


class Source:
    def __init__(self, build):
        self.build = Path(build).resolve()
        self.corner, self.kit_lib, _, self.thresholds, self.time_scale, self.cap_scale = corner_setup(CORNER)
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            discovery, netlist = confirmed_cell(self.build, CORNER, name)
            indices = cell_indices(self.kit_lib, name)
            self.cells[name] = (discovery, str(netlist), indices)
        return self.cells[name]


def table_decks(source, spec):
    """(table, context, {key: deck}) with the reference decks and both bracket ends of every entry and vector."""
    kind, cell, pin, related, timing_type, edge = spec
    discovery, netlist, indices = source.cell(cell)
    load = indices["delay"]["index_2"][0] * source.cap_scale
    context = Context(discovery, source.corner, netlist, source.thresholds, load)
    table = next(
        table for table in tables_of(discovery, indices, source.time_scale)
        if (table.constraint["pin"], table.constraint["related_pin"], table.constraint["timing_type"], table.edge)
        == (pin, related, timing_type, edge)
    )
    record = json.loads((source.build / "results" / CORNER / f"{cell}.constraints.json").read_text())
    result = next(
        entry for entry in record["tables"]
        if (entry["pin"], entry["related_pin"], entry["timing_type"], entry["edge"]) == (pin, related, timing_type, edge)
    )
    decks = {}
    for point in table.points():
        value = result["values"][point[0]][point[1]]
        for vector in range(len(table.vectors)):
            key = reference_key(table, vector, point)
            if key is not None and ("reference", key) not in decks:
                probe = reference_probe(context, table, vector, key)
                decks[("reference", key)] = context.deck(probe, f"{table.label} v{vector} long offset")
            for end, offset in (("high", value), ("low", value - BRACKET)):
                probe = probe_at(context, table, vector, point, offset)
                title = f"{table.label} v{vector} {point} {offset * 1e12:.3f} ps"
                decks[("probe", vector, point, end)] = context.deck(probe, title)
    return table, context, decks


def row_decks(source):
    cell, related, pin = ROW_ARC
    discovery, netlist, indices = source.cell(cell)
    slews = [value * source.time_scale for value in indices["delay"]["index_1"]]
    loads = [value * source.cap_scale for value in indices["delay"]["index_2"]]
    arc = next(arc for arc in discovery["arcs"] if arc["related_pin"] == related and arc["pin"] == pin)
    decks = {}
    for number, vector in enumerate(arc["vectors"]):
        for index, slew in enumerate(slews):
            title = f"{cell} {related}->{pin} {vector['output_edge']} v{number} s{index}"
            points = [Point(slew, load) for load in loads]
            decks[("row", number, index)] = delay_deck(
                discovery, source.corner, netlist, arc, vector, points, source.thresholds, title, loads[0],
            )
    return decks


def run_all(work, jobs, scratch):
    """Results by deck text digest; a deck already run in this scratch folder is read back."""
    store = scratch / "results"
    store.mkdir(parents=True, exist_ok=True)
    outcomes, wanted = {}, {}
    for label, text in work:
        digest = hashlib.sha256(text.encode()).hexdigest()
        path = store / f"{digest}.json"
        if path.exists():
            outcomes[digest] = json.loads(path.read_text())
        else:
            wanted.setdefault(digest, (label, text))
    if wanted:
        context = multiprocessing.get_context("spawn")
        slots = context.Queue()
        for index in range(jobs):
            slots.put(index)
        started = time.perf_counter()
        initargs = (slots, str(scratch / "run"))
        with ProcessPoolExecutor(jobs, mp_context=context, initializer=start_worker, initargs=initargs) as pool:
            futures = {digest: pool.submit(simulate, label, text) for digest, (label, text) in wanted.items()}
            for number, (digest, future) in enumerate(futures.items(), 1):
                outcomes[digest] = future.result()
                (store / f"{digest}.json").write_text(json.dumps(outcomes[digest]))
                if number % 50 == 0 or number == len(futures):
                    print(f"{number}/{len(futures)} {time.perf_counter() - started:.0f} s", file=sys.stderr, flush=True)
    return {hashlib.sha256(text.encode()).hexdigest(): outcomes[hashlib.sha256(text.encode()).hexdigest()]
            for _, text in work}


def outcome_of(outcomes, deck_text):
    return outcomes[hashlib.sha256(deck_text.encode()).hexdigest()]


class Change:
    """The largest changes of one candidate against the settings before, over the decks of one table."""

    def __init__(self):
        self.seconds = (0.0, "")
        self.delays = (0.0, "")
        self.volts = (0.0, "")
        self.coulombs = (0.0, "")
        self.crossings = 0
        self.verdicts = 0
        self.failed = []

    def note(self, field, value, where):
        if abs(value) > abs(getattr(self, field)[0]):
            setattr(self, field, (value, where))


def window(text):
    return float(WINDOW.search(text).group(1)) * 1e-12


def compare_constraint(source, table, context, before, after, outcomes):
    change = Change()
    vdd = source.corner.vdd
    outputs = context.discovery["outputs"]
    verdicts = {}
    for side, decks in (("before", before), ("after", after)):
        references, verdicts[side] = {}, {}
        for key, deck in decks.items():
            if key[0] != "reference":
                continue
            outcome = outcome_of(outcomes, deck.text)
            try:
                if "error" in outcome:
                    raise MeasurementError(outcome["error"])
                traces = read_traces(deck, outcome["measures"], outputs)[0]
                references[key[1]] = reference_delays(deck.probes[0].experiment, traces, deck.cause_times[0])
            except MeasurementError:
                change.failed.append(f"{deck.title} ({side})")
        for key, deck in decks.items():
            if key[0] != "probe":
                continue
            outcome = outcome_of(outcomes, deck.text)
            vector, point = key[1], key[2]
            reference = reference_key(table, vector, point)
            if "error" in outcome or (reference is not None and reference not in references):
                change.failed.append(f"{deck.title} ({side})")
                verdicts[side][key] = None
                continue
            traces = read_traces(deck, outcome["measures"], outputs)[0]
            delays = references[reference] if reference is not None else {}
            passed, _, _ = judge_probe(table.vectors[vector], traces, deck.cause_times[0], delays, vdd)
            verdicts[side][key] = passed
    change.verdicts = sum(verdicts["before"][key] != verdicts["after"][key] for key in verdicts["before"])

    for key, deck in before.items():
        first, second = outcome_of(outcomes, deck.text), outcome_of(outcomes, after[key].text)
        if "error" in first or "error" in second:
            continue
        shift = window(after[key].text) - window(deck.text)
        for name, value in first["measures"].items():
            other = second["measures"][name]
            if (value is None) != (other is None):
                change.crossings += 1
            elif value is None:
                continue
            elif name.startswith("may_"):
                change.note("seconds", other - shift - value, f"{deck.title} {name}")
            else:
                change.note("volts", other - value, f"{deck.title} {name}")
    return change


def compare_rows(source, before, after, outcomes):
    change = Change()
    vdd = source.corner.vdd
    for key, deck in before.items():
        first, second = outcome_of(outcomes, deck.text), outcome_of(outcomes, after[key].text)
        if "error" in first or "error" in second:
            change.failed.append(deck.cell + " " + " ".join(str(part) for part in key))
            continue
        readable = []
        for outcome, row in ((first, deck), (second, after[key])):
            try:
                read_delays(row, outcome["measures"], vdd, "row")
                readable.append(True)
            except MeasurementError:
                readable.append(False)
        change.verdicts += readable[0] != readable[1]
        shift = after[key].t_event - deck.t_event
        values, others = first["measures"], second["measures"]
        for name, value in values.items():
            other = others[name]
            where = f"{key[1:]} {name}"
            if (value is None) != (other is None):
                change.crossings += 1
                continue
            if value is None:
                continue
            instance = re.match(r"\D+(\d+)", name.removeprefix("may_")).group(1)
            if name.startswith(("dly", "slw")):
                change.note("seconds", other - value, where)
                change.note("delays", other - value, where)
            elif name.startswith("may_ts"):
                change.note("seconds", other - shift - value, where)
            elif name.startswith(("qf", "may_qs")):
                opened = values[f"qo{instance}"], others[f"qo{instance}"]
                change.note("coulombs", (other - opened[1]) - (value - opened[0]), where)
            elif not name.startswith("qo"):
                change.note("volts", other - value, where)
    return change


def totals(decks, outcomes):
    found = [outcome_of(outcomes, deck.text) for deck in decks.values()]
    return (sum(outcome.get("analysis_seconds", 0.0) for outcome in found),
            sum(outcome["cpu_seconds"] for outcome in found),
            sum(outcome.get("rows", 0) for outcome in found))


def table_line(kind, candidate, decks, change, base, cost):
    passed = (abs(change.seconds[0]) <= LIMIT_SECONDS and not change.crossings and not change.verdicts
              and not change.failed)
    saving = [f"{(1 - now / then) * 100:.1f}" if then else "n/a" for now, then in zip(cost, base)]
    return (f"| {kind} | {candidate} | {decks} | {change.seconds[0] * 1e12:+.3f} | {change.volts[0] * 1e3:+.3f} "
            f"| {change.coulombs[0] * 1e15:+.4f} | {change.crossings} | {change.verdicts} | {len(change.failed)} "
            f"| {cost[0]:.1f} ({saving[0]}) | {cost[1]:.1f} ({saving[1]}) | {cost[2]} ({saving[2]}) "
            f"| {'yes' if passed else 'no'} |"), passed, change


def main():
    parser = argparse.ArgumentParser(
        description="Runs whole constraint tables (both ends of every entry's final bracket for every vector, and "
        "the long-offset references) and the delay rows of one arc under the deck settings before the study and "
        "under each candidate, then writes a table of the largest change of any measure, the verdicts that change "
        "and the CPU saving. Candidates pass where every time measure stays within 0.1 ps and no verdict changes.",
    )
    parser.add_argument("build", type=Path, help="a finished build folder (discovery, confirm, netlists, results), read only")
    parser.add_argument("--scratch", type=Path, required=True,
                        help="folder for the runs; results kept there are read back on the next call")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice worker processes, one thread each")
    parser.add_argument("--constraint", nargs="*", default=list(CANDIDATES["constraint"]),
                        choices=list(CANDIDATES["constraint"]), help="constraint deck candidates to run")
    parser.add_argument("--row", nargs="*", default=list(CANDIDATES["row"]),
                        choices=list(CANDIDATES["row"]), help="delay row candidates to run")
    kinds = [spec[0] for spec in TABLES] + ["delay row"]
    parser.add_argument("--kinds", nargs="*", default=kinds, choices=kinds, help="table kinds to run")
    parser.add_argument("--output", type=Path, help="file for the table (standard output without it)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    tables = [spec for spec in TABLES if spec[0] in arguments.kinds]
    if "delay row" not in arguments.kinds:
        arguments.row = []

    source = Source(arguments.build)
    built = {}
    for name in ["before", *arguments.constraint]:
        with settings("constraint", name):
            built[("constraint", name)] = [table_decks(source, spec) for spec in tables]
    for name in ["before", *arguments.row] if "delay row" in arguments.kinds else []:
        with settings("row", name):
            built[("row", name)] = row_decks(source)

    # the settings of one deck run one after the other, so that the machine's load falls on each alike
    work = []
    for number, spec in enumerate(tables):
        for key in built[("constraint", "before")][number][2]:
            for name in ["before", *arguments.constraint]:
                deck = built[("constraint", name)][number][2][key]
                work.append((f"{deck.title} {name}", deck.text))
    for key in built.get(("row", "before"), {}):
        for name in ["before", *arguments.row]:
            work.append((f"{ROW_ARC[0]} {key} {name}", built[("row", name)][key].text))
    outcomes = run_all(work, arguments.jobs, arguments.scratch.resolve())

    lines = [
        "| Kind | Candidate | Decks | Time (ps) | Level (mV) | Charge (fC) | Crossings changed | Verdicts changed "
        "| Failed runs | Analysis s (saving %) | Process s (saving %) | Time points (saving %) | Within 0.1 ps |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    places = []
    for number, spec in enumerate(tables):
        table, context, before = built[("constraint", "before")][number]
        base = totals(before, outcomes)
        lines.append(f"| {spec[0]} | before | {len(before)} | | | | | | | {base[0]:.1f} | {base[1]:.1f} | {base[2]} | |")
        for name in arguments.constraint:
            after = built[("constraint", name)][number][2]
            change = compare_constraint(source, table, context, before, after, outcomes)
            line, _, _ = table_line(spec[0], name, len(after), change, base, totals(after, outcomes))
            lines.append(line)
            places.append(f"{spec[0]}, {name}: {change.seconds[1] or 'none'}")
    before = built.get(("row", "before"), {})
    if before:
        base = totals(before, outcomes)
        lines.append(f"| delay row | before | {len(before)} | | | | | | | {base[0]:.1f} | {base[1]:.1f} | {base[2]} | |")
    for name in arguments.row:
        after = built[("row", name)]
        change = compare_rows(source, before, after, outcomes)
        line, _, _ = table_line("delay row", name, len(after), change, base, totals(after, outcomes))
        lines.append(line)
        places.append(f"delay row, {name}: {change.seconds[1] or 'none'}; of the delays and transitions alone"
                      f" {change.delays[0] * 1e12:+.3f} ps at {change.delays[1] or 'none'}")

    text = "\n".join(lines + ["", "Largest time change at:", ""] + [f"- {place}" for place in places]) + "\n"
    if arguments.output:
        arguments.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
