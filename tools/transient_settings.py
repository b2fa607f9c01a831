import argparse
import json
import multiprocessing
import os
import re
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from glean import kit
from glean.context import load_discovery, thresholds_of
from glean.liberty.header import cell_indices, read_header
from glean.measure.static import capacitance_deck, read_capacitance
from glean.measure.timing import MAX_STEP, STEP, MeasurementError, Point, delay_deck, read_delays
from glean.spice.ngspice import Session, SimulationError
from glean.spice.ngspice import kit as spice_kit
from glean.spice.runner import ngspice_version

CORNER = "tt"
ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "reports" / "transient_settings.md"

# cell, related pin, pin, output edge, slew index; seven loads each
ROWS = [
    ("sg13g2_dfrbp_2", "CLK", "Q", "rise", 0),
    ("sg13g2_dfrbp_2", "CLK", "Q", "rise", 6),
    ("sg13g2_sdfbbp_1", "CLK", "Q", "fall", 0),
    ("sg13g2_lgcp_1", "CLK", "GCLK", "rise", 3),
    ("sg13g2_dllrq_1", "D", "Q", "fall", 6),
    ("sg13g2_sdfrbpq_1", "RESET_B", "Q", "fall", 0),
]
# smallest and largest grid point in one deck
SCREEN = ("sg13g2_sdfrbpq_1", "CLK", "Q", "fall")

PRODUCT = ("0.15", MAX_STEP)
TRTOLS = ("0.15", "0.5", "1", "2", "7")
LARGEST_STEPS = (MAX_STEP, "1n")
# a 2p largest step stops the dfrbp_2 slew 6 deck with "timestep too small"
# at the start of the ramp, so the reference takes 1p and 2p is compared
REFERENCE = ("0.15", "1p")
CHECKS = [("0.15", "2p")]

CHARGE_CELL = "sg13g2_sdfbbp_1"
CHARGE_PIN = "CLK"
CHUNKS = (1, 5, 10, 20, 80)

LIMIT_SECONDS = 0.5e-12
LIMIT_PERCENT = 0.2

OPTION = ".option method=gear trtol={} reltol=1e-4"
TRAN = re.compile(rf"^(\.tran {re.escape(STEP)} \S+ 0) {re.escape(MAX_STEP)}$", re.MULTILINE)
TROUBLE = re.compile(r"too small|halted at its limit|aborted|failed", re.IGNORECASE)


def with_setting(text, trtol, largest):
    """The deck with its trtol and largest step replaced; the rest is left as the product writes it."""
    current = OPTION.format(PRODUCT[0])
    if text.count(current) != 1:
        raise SystemExit(f"the deck does not contain exactly one '{current}' line")
    text = text.replace(current, OPTION.format(trtol))
    text, count = TRAN.subn(rf"\g<1> {largest}", text)
    if count != 1:
        raise SystemExit(f"the deck does not contain exactly one '.tran {STEP} STOP 0 {MAX_STEP}' card")
    return text


def first_vector(arc, edge):
    for vector in arc["vectors"]:
        if vector["output_edge"] == edge:
            return vector
    raise SystemExit(f"{arc['related_pin']}->{arc['pin']} has no vector with a {edge} output")


def find_arc(discovery, related, pin):
    found = [arc for arc in discovery["arcs"] if arc["related_pin"] == related and arc["pin"] == pin]
    if not found:
        raise SystemExit(f"{discovery['cell']}: no arc {related}->{pin}")
    return found[0]


class Source:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.corner = kit.corner(CORNER)
        self.liberty = kit.liberty(CORNER)
        header = read_header(self.liberty)
        self.thresholds = thresholds_of(header)
        self.time_scale = header.units["time"]
        self.cap_scale = header.units["capacitance"]
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            discovery, _ = load_discovery(self.folder, name)
            netlist = self.folder / "netlists" / f"{name}.spice"
            if not netlist.is_file():
                raise SystemExit(f"{name}: no flat netlist {netlist}")
            indices = cell_indices(self.liberty, name)["delay"]
            slews = [value * self.time_scale for value in indices["index_1"]]
            loads = [value * self.cap_scale for value in indices["index_2"]]
            self.cells[name] = (discovery, str(netlist), slews, loads)
        return self.cells[name]


def row_decks(source):
    """(name, deck, label of each instance) for every row and the screening deck."""
    decks = []
    for cell, related, pin, edge, slew_index in ROWS:
        discovery, netlist, slews, loads = source.cell(cell)
        arc = find_arc(discovery, related, pin)
        points = [Point(slews[slew_index], load) for load in loads]
        name = f"{cell} {related}->{pin} {edge} s{slew_index}"
        deck = delay_deck(
            discovery, source.corner, netlist, arc, first_vector(arc, edge), points, source.thresholds, name, loads[0],
        )
        labels = [f"{cell} {related}->{pin} {edge} s{slew_index} l{number}" for number in range(len(loads))]
        decks.append((name, deck, labels))

    cell, related, pin, edge = SCREEN
    discovery, netlist, slews, loads = source.cell(cell)
    arc = find_arc(discovery, related, pin)
    points = [Point(slews[0], loads[0]), Point(slews[-1], loads[-1])]
    name = f"{cell} {related}->{pin} {edge} screen"
    deck = delay_deck(
        discovery, source.corner, netlist, arc, first_vector(arc, edge), points, source.thresholds, name, loads[0],
    )
    labels = [f"{name} s0 l0", f"{name} s{len(slews) - 1} l{len(loads) - 1}"]
    decks.append((name, deck, labels))
    return decks


def charge_decks(source):
    """(chunk size, first state, deck text, edges) for every split of the states."""
    discovery, netlist, slews, _ = source.cell(CHARGE_CELL)
    states = discovery["states"]
    if max(CHUNKS) != len(states):
        raise SystemExit(f"{CHARGE_CELL} has {len(states)} states, not {max(CHUNKS)}")
    decks = []
    for size in CHUNKS:
        for first in range(0, len(states), size):
            part = dict(discovery, states=states[first : first + size])
            title = f"{CHARGE_CELL} {CHARGE_PIN} states {first}-{first + len(part['states']) - 1}"
            text, edges = capacitance_deck(
                part, source.corner, netlist, CHARGE_PIN, slews[0], source.thresholds, title,
            )
            decks.append((size, first, text, edges))
    return decks


# worker side
_session = None


def start_worker(slots, run):
    global _session
    folder = Path(run) / f"worker-{slots.get(timeout=10)}"
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice writes its progress to file descriptor 1
    log = os.open(folder / "ngspice.log", os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o644)
    os.dup2(log, 1)
    os.close(log)
    _session = Session(folder, spice_kit().spiceinit)


def simulate(name, text):
    start = time.process_time()
    try:
        result = _session.run(text, name)
    except SimulationError as error:
        # a run that ends ngspice leaves the worker unusable, so that stops the study
        if _session.exit_status is not None:
            raise
        return {"error": str(error), "cpu_seconds": time.process_time() - start}
    return {
        "measures": result.measures, "rows": result.rows, "limit": result.limit,
        "analysis_seconds": result.analysis_seconds, "cpu_seconds": time.process_time() - start,
    }


def run_all(work, jobs, run):
    context = multiprocessing.get_context("spawn")
    slots = context.Queue()
    for index in range(jobs):
        slots.put(index)
    run.mkdir(parents=True, exist_ok=True)
    started = time.perf_counter()
    outcomes = {}
    with ProcessPoolExecutor(jobs, mp_context=context, initializer=start_worker, initargs=(slots, str(run))) as pool:
        futures = [pool.submit(simulate, label, text) for _, label, text in work]
        for number, ((key, label, _), future) in enumerate(zip(work, futures), 1):
            outcomes[key] = dict(future.result(), label=label)
            print(f"{number}/{len(work)} {label} {time.perf_counter() - started:.0f} s", file=sys.stderr, flush=True)
    return outcomes


def trouble(text):
    """The line of an error that says what went wrong."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = [line for line in lines[1:] if TROUBLE.search(line)]
    return (found or lines)[0]


def deviations(values, reference, labels):
    """(kind, seconds, percent, label) of every delay and transition against the reference."""
    found = []
    for label, (delay, slew), (delay_base, slew_base) in zip(labels, values, reference, strict=True):
        for kind, value, base in (("delay", delay, delay_base), ("transition", slew, slew_base)):
            found.append((kind, value - base, (value - base) / base * 100, label))
    return found


def worst(entries, kind, position):
    return max((entry for entry in entries if entry[0] == kind), key=lambda entry: (abs(entry[position]), entry[3]))


def timing_section(source, rows, settings, outcomes):
    vdd = source.corner.vdd
    reference = {}
    for name, deck, _ in rows:
        outcome = outcomes[("row", name, REFERENCE)]
        if "error" in outcome:
            raise SystemExit(f"{name}: the reference run failed: {outcome['error']}")
        reference[name] = read_delays(deck, outcome["measures"], vdd, name)

    table = [
        "| trtol | Largest step | CPU (s) | Rows | Delay (ps) | Delay (%) | Transition (ps) | Transition (%) "
        "| Within 0.5 ps | Within 0.2 % | Within either |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    within = {"seconds": [], "percent": [], "either": []}
    for setting in [REFERENCE, *settings]:
        runs = [outcomes[("row", name, setting)] for name, _, _ in rows]
        cpu = sum(outcome["cpu_seconds"] for outcome in runs)
        # rows of a failed run are not reported by ngspice
        counted = sum(outcome.get("rows", 0) for outcome in runs)
        cells = [setting[0], setting[1], f"{cpu:.1f}", str(counted)]
        if setting == REFERENCE:
            table.append("| " + " | ".join(cells + ["reference"] * 4 + [""] * 3) + " |")
            continue

        found = []
        failed = []
        for (name, deck, labels), outcome in zip(rows, runs):
            try:
                if "error" in outcome:
                    raise MeasurementError(trouble(outcome["error"]))
                values = read_delays(deck, outcome["measures"], vdd, name)
            except MeasurementError as error:
                failed.append(f"{name} ({error})")
                continue
            found += deviations(values, reference[name], labels)
        if failed:
            failures.append(f"With trtol {setting[0]} and a {setting[1]} largest step, " + "; ".join(failed) + ".")
            cells[3] += f" ({len(failed)} failed)"
        for kind in ("delay", "transition"):
            if not found:
                cells += ["n/a", "n/a"]
                continue
            _, seconds, _, where = worst(found, kind, 1)
            cells.append(f"{seconds * 1e12:+.3f} ({where})")
            _, _, percent, where = worst(found, kind, 2)
            cells.append(f"{percent:+.3f} ({where})")
        tests = {
            "seconds": lambda entry: abs(entry[1]) <= LIMIT_SECONDS,
            "percent": lambda entry: abs(entry[2]) <= LIMIT_PERCENT,
            "either": lambda entry: abs(entry[1]) <= LIMIT_SECONDS or abs(entry[2]) <= LIMIT_PERCENT,
        }
        for limit, test in tests.items():
            if failed:
                cells.append("no (failed run)")
            elif all(test(entry) for entry in found):
                cells.append("yes")
                within[limit].append(f"trtol {setting[0]} with {setting[1]}")
            else:
                cells.append("no")
        table.append("| " + " | ".join(cells) + " |")

    text = [
        *table,
        "",
        "Settings that keep every delay and transition within 0.5 ps of the reference: "
        + (", ".join(within["seconds"]) or "none") + ". Within 0.2 %: "
        + (", ".join(within["percent"]) or "none") + ". Each value within 0.5 ps or within 0.2 %, "
        + "whichever is looser for that value: " + (", ".join(within["either"]) or "none") + ".",
    ]
    if failures:
        text += ["", "Failed runs are counted in the CPU column but in no deviation. " + " ".join(failures)]
    return text


def charge_section(source, charges, outcomes):
    vdd = source.corner.vdd
    by_size = {}
    for size, first, _, edges in charges:
        by_size.setdefault(size, []).append((first, edges, outcomes[("charge", size, first)]))

    per_state = {}
    summaries = {}
    for size, parts in by_size.items():
        results = {}
        edges = []
        for first, part_edges, outcome in parts:
            if "error" in outcome:
                raise SystemExit(f"{outcome['label']}: {outcome['error']}")
            for k, _ in enumerate(part_edges):
                results[f"q{first + k}"] = outcome["measures"][f"q{k}"]
            edges += part_edges
        summaries[size] = read_capacitance(results, edges, vdd, f"{CHARGE_CELL} {CHARGE_PIN} in decks of {size}")
        per_state[size] = [abs(results[f"q{k}"]) / vdd for k in range(len(edges))]

    whole = max(CHUNKS)
    table = [
        "| Instances per deck | Decks | CPU (s) | Rows | State (fF) | State (%) | Pin figure (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for size in CHUNKS:
        parts = by_size[size]
        cpu = sum(outcome["cpu_seconds"] for _, _, outcome in parts)
        counted = sum(outcome["rows"] for _, _, outcome in parts)
        if size == whole:
            table.append(f"| {size} | {len(parts)} | {cpu:.1f} | {counted} | base | base | base |")
            continue
        states = [
            (abs(value - base), abs(value - base) / base * 100, k)
            for k, (value, base) in enumerate(zip(per_state[size], per_state[whole], strict=True))
        ]
        by_farads = max(states)
        by_percent = max(states, key=lambda entry: (entry[1], entry[2]))
        pin = []
        for figure in ("capacitance", "rise_capacitance", "fall_capacitance"):
            pin.append(abs(summaries[size][figure] - summaries[whole][figure]))
        for figure in ("rise_capacitance_range", "fall_capacitance_range"):
            pin += [abs(end - base) for end, base in zip(summaries[size][figure], summaries[whole][figure])]
        table.append(
            f"| {size} | {len(parts)} | {cpu:.1f} | {counted} | {by_farads[0] * 1e15:.5f} (state {by_farads[2]}) "
            f"| {by_percent[1]:.4f} (state {by_percent[2]}) | {max(pin) * 1e15:.5f} |"
        )
    pairwise = max(
        abs(first - second)
        for one in CHUNKS
        for other in CHUNKS
        for first, second in zip(per_state[one], per_state[other])
    )
    return [
        f"The {len(per_state[whole])} states of {CHARGE_CELL} were ramped on {CHARGE_PIN} at the smallest slew "
        f"with the product settings (trtol {PRODUCT[0]}, largest step {PRODUCT[1]}), split into decks of "
        f"{', '.join(str(size) for size in CHUNKS)} instances. The state columns give the largest change of one "
        f"state's charge over the swing from the {whole}-instance deck. The pin figure column gives the largest "
        f"change of the figures `read_capacitance` returns (mean and range of each edge, and their average).",
        "",
        *table,
        "",
        f"Between any two splits, no state's charge over the swing differs by more than {pairwise * 1e15:.5f} fF.",
    ]


def render(source, rows, charges, settings, outcomes, command):
    halted = [outcome["label"] for outcome in outcomes.values() if "halted at its limit" in outcome.get("error", "")]
    fullest = max(
        (outcome for outcome in outcomes.values() if "rows" in outcome),
        key=lambda outcome: outcome["rows"] / outcome["limit"],
    )
    if halted:
        limits = f"{len(halted)} runs halted at their point limit: {', '.join(halted)}."
    else:
        limits = "No run halted at its point limit."
    limits += f" The fullest run used {fullest['rows']} of its {fullest['limit']} points ({fullest['label']})."

    checks = [
        outcome for key, outcome in outcomes.items() if key[0] == "row" and key[2] in CHECKS and "error" in outcome
    ]
    stopped = "The 2p row shows how far the reference itself has settled."
    if checks:
        stopped = f"A 2p step was tried first and failed on {len(checks)} of {len(rows)} decks. " + stopped

    return "\n".join([
        "# Transient settings",
        "",
        f"This report is generated by `tools/transient_settings.py` with `{command}`, SCRATCH being an empty"
        f" folder for the runs.",
        "",
        f"Every deck was built by `glean.measure` from the discovery files and flat netlists in "
        f"`{os.path.relpath(source.folder, ROOT)}`, at the {CORNER} corner, on the delay grid of the kit's {CORNER} Liberty. Each deck "
        f"was run once per setting in libngspice ({ngspice_version()}), with one worker process per run at a "
        f"time. CPU is the process time of the worker over each run, on a machine shared with other jobs.",
        "",
        "## Delay decks",
        "",
        f"The decks are {', '.join(name for name, _, _ in rows)}. Each row deck has seven instances, one per "
        f"load at the slew index named. The screening deck has two instances, at the smallest slew and load and "
        f"at the largest slew and load. Only trtol and the largest step of `.tran` were changed, and "
        f"`method=gear` and `reltol=1e-4` were kept. The reference is trtol {REFERENCE[0]} with a "
        f"{REFERENCE[1]} largest step. {stopped} A deviation is the value of "
        f"a setting less the reference, and the largest in magnitude is given with the deck and grid point "
        f"(slew and load index) where it occurred. CPU and rows are totals over the seven decks.",
        "",
        *timing_section(source, rows, settings, outcomes),
        "",
        "## Capacitance decks",
        "",
        *charge_section(source, charges, outcomes),
        "",
        "## Point limits",
        "",
        limits,
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="ngspice cost and accuracy of transient settings")
    parser.add_argument("--source", type=Path, default=ROOT / "build",
                        help="build folder holding discovery/ and netlists/, read only")
    parser.add_argument("--build", type=Path, required=True, help="folder for ngspice runs and raw figures")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    source = Source(arguments.source)
    rows = row_decks(source)
    charges = charge_decks(source)
    settings = CHECKS + [(trtol, largest) for largest in LARGEST_STEPS for trtol in TRTOLS]

    # slowest runs first
    work = []
    for setting in [REFERENCE, *settings]:
        for name, deck, _ in rows:
            label = f"{name} trtol={setting[0]} {setting[1]}"
            work.append((("row", name, setting), label, with_setting(deck.text, *setting)))
    for size, first, text, _ in charges:
        work.append((("charge", size, first), f"{CHARGE_CELL} {CHARGE_PIN} {size} per deck from {first}", text))

    build = arguments.build.resolve()
    outcomes = run_all(work, arguments.jobs, build / "run")
    raw = build / "transient_settings.json"
    raw.write_text(json.dumps([dict(outcomes[key], key=list(key)) for key, _, _ in work], indent=1) + "\n")

    # the scratch folder is named by its role, so that the report holds no path of one machine
    shown = ["SCRATCH" if value == str(arguments.build) else value for value in sys.argv]
    command = shlex.join([os.path.relpath(sys.executable, ROOT), *shown])
    report = render(source, rows, charges, settings, outcomes, command)
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report)
    print(f"wrote {arguments.report} and {raw}", file=sys.stderr)


if __name__ == "__main__":
    main()
