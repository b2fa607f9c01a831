import json
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from glean.checks.arcs import ArcsError, escape, evaluate, kit_label
from glean.files import temporary_name, write_text
from glean.liberty.header import cell_leakage, cell_power, read_header
from glean.liberty.parse import LibertyError
from glean.liberty.table import TableError, lookup

GATE = 0.40
# relative errors are taken against the kit value or this, whichever is larger
FLOOR_JOULES = 1e-15
# every kit entry must lie this close to the load line fitted through its table
FIT_SHARE = 0.05
FIT_JOULES = 2e-15
SLEW = "input_transition_time"
LOAD = "total_output_net_capacitance"

OUTPUT_CLASSES = ("clock to output", "clear and preset", "data through a latch", "other output")
HIDDEN_CLASSES = ("clock hidden", "data hidden", "scan-enable hidden", "clear and preset hidden", "other hidden")
CLASSES = OUTPUT_CLASSES + HIDDEN_CLASSES
WORST_COUNT = 10
# the reason run is read as input-stage energy where it lies this close to the kit's output and hidden
# tables added together
REASON_SHARE = 0.25


class KitPowerError(ValueError):
    pass


@dataclass
class Table:
    """One rise_power or fall_power table in SI units; a hidden table has no related pin and no load axis."""

    cell: str
    pin: str
    related_pin: str
    when: str
    edge: str
    index_1: list
    index_2: list | None
    values: list
    line: int

    @property
    def hidden(self):
        return self.index_2 is None

    @property
    def name(self):
        return "/".join((self.cell, self.pin, self.related_pin or "-", self.when or "-", self.edge))


@dataclass
class Scalar:
    cell: str
    pin: str
    related_pin: str
    when: str
    edge: str
    value: float
    line: int


@dataclass
class Fit:
    slope: float
    share: float
    residual: float


@dataclass
class Entry:
    slew: float
    load: float | None
    kit: float
    raw: float
    adjusted: float

    @property
    def raw_error(self):
        return relative(self.raw, self.kit)

    @property
    def adjusted_error(self):
        return relative(self.adjusted, self.kit)


@dataclass
class Pair:
    glean: Table
    kit: Table
    kind: str
    shared: int
    fit: Fit | None
    entries: list = field(default_factory=list)

    @property
    def median(self):
        return median(abs(entry.adjusted_error) for entry in self.entries)

    @property
    def raw_median(self):
        return median(abs(entry.raw_error) for entry in self.entries)

    @property
    def worst(self):
        return max(self.entries, key=lambda entry: abs(entry.adjusted_error))


@dataclass
class Comparison:
    pairs: list
    glean_only: list
    kit_only: list
    scalars: list
    fits: list
    vdd: float
    kit_tables: dict = field(default_factory=dict)


# numbers

def relative(value, kit):
    return (value - kit) / max(abs(kit), FLOOR_JOULES)


def median(values):
    values = list(values)
    if not values:
        raise KitPowerError("no entries to take a median of")
    return statistics.median(values)


def passes(value):
    return value <= GATE


def fit_share(loads, rows, vdd):
    """Slope of energy against load, common to every slew row, and the share of C VDD^2 it books.

    The rows share one load axis, so the pooled least-squares slope is the mean of the row slopes.
    """
    if len(loads) < 2 or not rows:
        raise KitPowerError("a load fit needs two loads and a slew row")
    figures = list(loads) + [value for row in rows for value in row]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures):
        raise KitPowerError("the table holds an entry that is not a finite number")
    if any(len(row) != len(loads) for row in rows):
        raise KitPowerError("a row does not fill the load axis")
    centre = sum(loads) / len(loads)
    spread = sum((load - centre) ** 2 for load in loads)
    if spread <= 0:
        raise KitPowerError("the load axis holds one load only")
    slopes = [sum((load - centre) * value for load, value in zip(loads, row)) / spread for row in rows]
    slope = sum(slopes) / len(slopes)

    # an entry off its row's line marks a garbled table
    limit = max(FIT_SHARE * median(abs(value) for row in rows for value in row), FIT_JOULES)
    worst = (0.0, 0, 0)
    for i, row in enumerate(rows):
        mean = sum(row) / len(row)
        for j, (load, value) in enumerate(zip(loads, row)):
            residual = abs(value - mean - slope * (load - centre))
            worst = max(worst, (residual, i, j))
    if worst[0] > limit:
        raise KitPowerError(f"the entry in row {worst[1] + 1}, column {worst[2] + 1} lies {worst[0] * 1e15:.2f} fJ off"
                            f" the load line fitted through its table, more than {limit * 1e15:.2f} fJ")
    return Fit(slope, slope / vdd ** 2, worst[0])


# when conditions

NAME = re.compile(r"[A-Za-z_][\w\[\]]*")


def complements(discovery):
    """Pairs of outputs that always hold opposite levels, from the storage group's two variables."""
    group = discovery.get("group", {})
    variables = group.get("variables", []) if isinstance(group, dict) else []
    if len(variables) != 2:
        return []
    functions = {name: entry.get("function") for name, entry in discovery.get("pins", {}).items()
                 if isinstance(entry, dict)}
    first = [name for name, function in functions.items() if function == variables[0]]
    second = [name for name, function in functions.items() if function == variables[1]]
    return [(one, other) for one in first for other in second]


def equivalent(first, second, tied=()):
    """True where two Liberty conditions agree at every level of the pins they name; an empty one always holds.

    Levels where a tied pair of pins (an output and its complement) would be equal are skipped.
    """
    texts = [text.strip() or "1" for text in (first, second)]
    names = sorted(set(NAME.findall(texts[0])) | set(NAME.findall(texts[1])))
    for levels in product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, levels))
        if any(pin in assignment and other in assignment and assignment[pin] == assignment[other]
               for pin, other in tied):
            continue
        if evaluate(texts[0], assignment) != evaluate(texts[1], assignment):
            return False
    return True


# libraries

def power_tables(path, cells):
    """The internal_power tables of the named cells by cell, in SI units, and the scalar tables apart."""
    header = read_header(path)
    energy = header.scale("energy")
    tables, scalars = {}, []
    for cell in cells:
        tables[cell] = []
        for entry in cell_power(path, cell):
            pin, related, when = entry["pin"], entry["related_pin"], entry["when"]
            edge = entry["table"].removesuffix("_power")
            where = f"line {entry['line']}: {entry['table']} of pin {pin} in {cell}"
            if not all(math.isfinite(value) for row in entry["values"] for value in row):
                raise LibertyError(f"{where} holds a number that is not finite")
            if entry["index_1"] is None:
                scalars.append(Scalar(cell, pin, related, when, edge, entry["values"][0][0] * energy, entry["line"]))
                continue
            variables = header.templates[entry["template"]].variables
            if variables not in ([SLEW], [SLEW, LOAD]):
                raise LibertyError(f"{where} uses template {entry['template']} on {', '.join(variables) or 'no'}"
                                   f" variables, expected {SLEW} and {LOAD}")
            if not all(math.isfinite(value) for index in (entry["index_1"], entry["index_2"] or []) for value in index):
                raise LibertyError(f"{where} has an index that is not finite")
            if entry["index_2"] is not None and not related:
                raise LibertyError(f"{where} has a load axis but no related_pin")
            tables[cell].append(Table(
                cell, pin, related, when, edge,
                [value * header.units["time"] for value in entry["index_1"]],
                None if entry["index_2"] is None else [value * header.units["capacitance"] for value in entry["index_2"]],
                [[value * energy for value in row] for row in entry["values"]],
                entry["line"],
            ))
    return tables, scalars


def read_discoveries(folder, cells):
    found = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.json"
        if not path.is_file():
            raise KitPowerError(f"no discovery file {path}; run glean discover first")
        try:
            discovery = json.loads(path.read_text())
            pins = discovery["pins"]
            kind = discovery["group"]["type"]
        except (ValueError, KeyError, TypeError):
            raise KitPowerError(f"garbled discovery file {path}") from None
        if not isinstance(pins, dict) or not all(isinstance(entry, dict) for entry in pins.values()) or not kind:
            raise KitPowerError(f"garbled discovery file {path}")
        found[cell] = discovery
    return found


def read_counts(path):
    """Count of outputs that share each table's event, by table name, from the power check's record."""
    path = Path(path)
    if not path.is_file():
        raise KitPowerError(f"no power check record {path}; run glean check power first")
    try:
        tables = json.loads(path.read_text())["tables"]
        return {name: entry.get("shared") for name, entry in tables.items()}
    except (ValueError, KeyError, TypeError, AttributeError):
        raise KitPowerError(f"garbled power check record {path}") from None


# pairs

def arc_class(discovery, table):
    pins = discovery["pins"]
    if table.hidden:
        entry = pins.get(table.pin, {})
        role = entry.get("role")
        if entry.get("clock") or role in ("clock", "enable"):
            return "clock hidden"
        if role == "scan_enable":
            return "scan-enable hidden"
        if role in ("data", "scan_in", "clock_gate_enable"):
            return "data hidden"
        if role in ("clear", "preset"):
            return "clear and preset hidden"
        return "other hidden"
    entry = pins.get(table.related_pin, {})
    role = entry.get("role")
    if entry.get("clock") or role in ("clock", "enable"):
        return "clock to output"
    if role in ("clear", "preset"):
        return "clear and preset"
    if role == "data" and discovery["group"]["type"] == "latch":
        return "data through a latch"
    return "other output"


def contained(inner, outer, states):
    """True where some reachable state meets the condition inner and every one that does also meets outer."""
    met = False
    for state in states:
        levels = {**state["inputs"], **state["outputs"]}
        if evaluate(inner.strip() or "1", levels):
            met = True
            if not evaluate(outer.strip() or "1", levels):
                return False
    return met


def match(glean, kit, tied=(), states=()):
    """(Glean table, kit table) pairs of one pin, related pin and edge; the rest apart.

    An output table pairs where the two conditions are equivalent, one to one. A hidden table pairs where
    every reachable state that the kit's condition holds lies inside the Glean group, because Glean writes
    one table for all the held states that it merged, so one Glean table may pair with several kit tables.
    """
    pairs, left = [], list(glean)
    kit_only = []
    used = set()
    for table in kit:
        partner = None
        for candidate in (glean if table.hidden else left):
            if (candidate.pin, candidate.related_pin, candidate.edge, candidate.hidden) != (
                    table.pin, table.related_pin, table.edge, table.hidden):
                continue
            try:
                if table.hidden:
                    same = contained(table.when, candidate.when, states)
                else:
                    same = equivalent(candidate.when, table.when, tied)
            except ArcsError as error:
                raise KitPowerError(f"{table.cell}: {error}") from None
            if same:
                partner = candidate
                break
        if partner is None:
            kit_only.append(table)
            continue
        used.add(id(partner))
        if not table.hidden:
            left.remove(partner)
        pairs.append((partner, table))
    left = [table for table in left if id(table) not in used]
    return pairs, left, kit_only


def compare_pair(glean, kit, kind, shared, fit, vdd):
    pair = Pair(glean, kit, kind, shared, fit)
    for i, slew in enumerate(kit.index_1):
        for j, load in enumerate(kit.index_2 or [None]):
            try:
                if glean.hidden:
                    raw = lookup(glean.index_1, None, [row[0] for row in glean.values], slew)
                else:
                    raw = lookup(glean.index_1, glean.index_2, glean.values, slew, load)
            except TableError as error:
                raise KitPowerError(f"{glean.name}: {error}") from None
            adjusted = raw * shared + (fit.share * load * vdd ** 2 if fit else 0.0)
            pair.entries.append(Entry(slew, load, kit.values[i][j], raw, adjusted))
    return pair


def compare(glean_tables, kit_tables, scalars, discoveries, counts, vdd):
    fits = []
    for table in [table for tables in kit_tables.values() for table in tables if not table.hidden]:
        try:
            fits.append((table, fit_share(table.index_2, table.values, vdd)))
        except KitPowerError as error:
            raise KitPowerError(f"kit table {table.name} at line {table.line}: {error}") from None
    fitted = {id(table): fit for table, fit in fits}

    pairs, glean_only, kit_only = [], [], []
    for cell, kit in kit_tables.items():
        discovery = discoveries[cell]
        matched, glean_left, kit_left = match(glean_tables[cell], kit, complements(discovery), discovery["states"])
        glean_only += glean_left
        kit_only += kit_left
        for glean, table in matched:
            shared = 1
            if not glean.hidden:
                shared = counts.get(glean.name)
                if type(shared) is not int or shared < 1:
                    raise KitPowerError(f"the power check record holds no count of switching outputs for {glean.name}")
            pairs.append(compare_pair(glean, table, arc_class(discovery, glean), shared, fitted.get(id(table)), vdd))
    return Comparison(pairs, glean_only, kit_only, scalars, fits, vdd, kit_tables)


def class_entries(comparison):
    found = {}
    for pair in comparison.pairs:
        found.setdefault(pair.kind, []).append(pair)
    return {kind: found[kind] for kind in CLASSES if kind in found}


def medians(pairs):
    entries = [entry for pair in pairs for entry in pair.entries]
    raw = median(abs(entry.raw_error) for entry in entries)
    adjusted = median(abs(entry.adjusted_error) for entry in entries)
    return raw, adjusted, len(entries)


# histograms

def slug(kind):
    return re.sub(r"[^a-z0-9]+", "_", kind.lower()).strip("_")


def write_histograms(comparison, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.png"):
        stale.unlink()
    written = {}
    for kind, pairs in class_entries(comparison).items():
        errors = [100 * entry.adjusted_error for pair in pairs for entry in pair.entries]
        figure, axes = pyplot.subplots(figsize=(4, 3), dpi=100)
        # the range always holds both gate lines, which also keeps a class of equal errors drawable
        span = (min(errors + [-100 * GATE]) - 5, max(errors + [100 * GATE]) + 5)
        axes.hist(errors, bins=20, range=span, color="0.45")
        for limit in (-100 * GATE, 100 * GATE):
            axes.axvline(limit, color="0.1", linestyle="--", linewidth=0.8)
        axes.set_title(f"{kind} ({len(errors)} entries)", fontsize=9)
        axes.set_xlabel("adjusted error against the kit (%)", fontsize=8)
        axes.set_ylabel("entries", fontsize=8)
        axes.tick_params(labelsize=7)
        figure.tight_layout()
        path = folder / f"{slug(kind)}.png"
        part = temporary_name(path)
        figure.savefig(part, dpi=100, format="png")
        part.replace(path)
        pyplot.close(figure)
        written[kind] = path
    return written


# report

def percent(value):
    return f"{100 * value:.1f}%"


def femto(value):
    return f"{value * 1e15:.2f}"


def change(value):
    return f"{value * 1e15:+.2f}"


def when_text(when):
    return f"`{escape(when)}`" if when else "-"


def table_rows(tables):
    groups = {}
    for table in tables:
        groups.setdefault((table.cell, table.pin, table.related_pin, table.edge), []).append(table.when)
    lines = ["| cell | pin | related pin | edge | tables | when |", "|---|---|---|---|---|---|"]
    for (cell, pin, related, edge), whens in groups.items():
        shown = ", ".join(when_text(when) for when in whens)
        lines.append(f"| {cell} | {pin} | {related or '-'} | {edge} | {len(whens)} | {shown} |")
    return lines


def report_text(comparison, command, library, label, corner, folder_name, reason=None):
    raw, adjusted, count = medians(comparison.pairs)
    near = sum(abs(entry.kit) < FLOOR_JOULES for pair in comparison.pairs for entry in pair.entries)
    halves = [fit for _, fit in comparison.fits if abs(fit.share - 0.5) <= 0.1]
    nothing = [fit for _, fit in comparison.fits if abs(fit.share) <= 0.1]
    lines = [
        f"# Internal power against the kit at {corner.name}",
        "",
        f"Generated by `{command}` from the internal_power tables of `{library}` and the kit's Liberty `{label}`,"
        " which was read and not copied.",
        "",
        "Every rise_power and fall_power table of Glean is compared with the kit's table of the same pin, related pin,"
        " edge and `when`, at each of the kit's index points. Conditions are taken as equal where they agree at every"
        " level of the pins they name, an output and its complement being kept opposite. Where the kit has only a"
        " table without `when`, Glean's table without `when` is compared with it. Glean's table is interpolated"
        " bilinearly at the kit's points (linearly for hidden tables, which have no load axis).",
        "",
        "Glean books no load energy, while the kit books a share of C VDD^2 that differs from table to table. The"
        " share is fitted from each kit table's own load axis as the least-squares slope of energy against load,"
        f" common to every slew row, divided by VDD^2 ({comparison.vdd:g} V). The adjusted value is Glean's value"
        " times the number of outputs that switch in the event (Glean shares an event equally between Q and Q_N,"
        " and the power check records the count), plus the kit table's share of C_load VDD^2. The raw value is"
        " Glean's value alone.",
        "",
        "The error of an entry is (Glean - kit) / max(|kit|, 1 fJ), so kit values within 1 fJ of zero are kept"
        f" and compared against 1 fJ. The gate is a median absolute adjusted error of at most {percent(GATE)}"
        " over every compared entry.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| tables compared | {len(comparison.pairs)} |",
        f"| entries compared | {count} |",
        f"| entries with a kit value within 1 fJ of zero | {near} |",
        f"| raw median error | {percent(raw)} |",
        f"| adjusted median error | {percent(adjusted)} |",
        f"| gate | {percent(GATE)}, {'met' if passes(adjusted) else 'missed'} |",
        f"| Glean tables without a kit counterpart | {len(comparison.glean_only)} |",
        f"| kit tables without a Glean counterpart | {len(comparison.kit_only)} |",
        "",
        "## Arc classes",
        "",
        "Classes come from the discovery's pin roles. Output tables are clock to output (a clock or enable pin as"
        " related pin), clear and preset, and data through a latch. Hidden tables of input pins are classed by"
        " their own pin. Each histogram shows the signed adjusted errors of its class, with the gate dashed.",
        "",
        "| class | tables | entries | raw median | adjusted median | histogram |",
        "|---|---|---|---|---|---|",
    ]
    for kind, pairs in class_entries(comparison).items():
        raw_class, adjusted_class, entries = medians(pairs)
        lines.append(f"| {kind} | {len(pairs)} | {entries} | {percent(raw_class)} | {percent(adjusted_class)}"
                     f" | ![{kind}]({folder_name}/{slug(kind)}.png) |")
    lines += [
        "",
        "## Worst tables",
        "",
        "Tables are ranked by the median absolute adjusted error of their entries. The worst entry is given at its"
        " input transition and load.",
        "",
        "| cell | pin | related pin | edge | when (Glean) | when (kit) | class | outputs | share | raw median"
        " | adjusted median | worst entry | at (ps, fF) | Glean raw (fJ) | adjusted (fJ) | kit (fJ) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for pair in sorted(comparison.pairs, key=lambda pair: -pair.median)[:WORST_COUNT]:
        worst = pair.worst
        at = f"{worst.slew * 1e12:.0f}" + (f", {worst.load * 1e15:.1f}" if worst.load is not None else "")
        share = f"{pair.fit.share:.3f}" if pair.fit else "-"
        lines.append(
            f"| {pair.glean.cell} | {pair.glean.pin} | {pair.glean.related_pin or '-'} | {pair.glean.edge}"
            f" | {when_text(pair.glean.when)} | {when_text(pair.kit.when)} | {pair.kind} | {pair.shared} | {share}"
            f" | {percent(pair.raw_median)} | {percent(pair.median)} | {percent(worst.adjusted_error)} | {at}"
            f" | {femto(worst.raw)} | {femto(worst.adjusted)} | {femto(worst.kit)} |"
        )
    lines += [
        "",
        "## Load booking of the kit",
        "",
        f"Of the kit's {len(comparison.fits)} output tables, {len(halves)} book about half of C VDD^2 (a share within"
        f" 0.1 of 0.5) and {len(nothing)} book none (a share within 0.1 of 0). The residual is the largest distance"
        " of an entry from the fitted load line.",
        "",
        "| cell | pin | related pin | when | edge | slope (pJ/pF) | share | residual (fJ) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for table, fit in comparison.fits:
        lines.append(f"| {table.cell} | {table.pin} | {table.related_pin} | {when_text(table.when)} | {table.edge}"
                     f" | {fit.slope:.4f} | {fit.share:.3f} | {femto(fit.residual)} |")
    lines += ["", "## Unmatched tables", ""]
    if comparison.glean_only:
        lines += ["Glean tables without a kit counterpart, not compared:", ""] + table_rows(comparison.glean_only)
    else:
        lines.append("Every Glean table has a kit counterpart.")
    lines.append("")
    if comparison.kit_only:
        lines += ["Kit tables without a Glean counterpart, not compared:", ""] + table_rows(comparison.kit_only)
    else:
        lines.append("Every kit table has a Glean counterpart.")
    if comparison.scalars:
        lines += ["", "Scalar kit tables have no index points and are not compared:", ""]
        lines += ["| cell | pin | related pin | when | edge | value (fJ) |", "|---|---|---|---|---|---|"]
        for scalar in comparison.scalars:
            lines.append(f"| {scalar.cell} | {scalar.pin} | {scalar.related_pin or '-'} | {when_text(scalar.when)}"
                         f" | {scalar.edge} | {femto(scalar.value)} |")
    lines += ["", "## Reason for the width", ""]
    lines += reason if reason else ["Not measured in this run; `--reason` adds one ngspice deck that measures it."]
    lines.append("")
    return "\n".join(lines)


# reason for the width

def slew_rise(pair):
    """Rise of Glean's adjusted values over the slew axis at the smallest load, less the kit's rise there."""
    column = [entry for entry in pair.entries if entry.load == pair.kit.index_2[0]]
    return (column[-1].adjusted - column[0].adjusted) - (column[-1].kit - column[0].kit)


def reason_pair(comparison):
    """The compared output table without when whose values rise most with input transition against the kit's."""
    candidates = [pair for pair in comparison.pairs if not pair.glean.hidden and not pair.glean.when]
    return max(candidates, key=slew_rise, default=None)


def leakage_rows(path, cell):
    scale = read_header(path).units["leakage_power"]
    return [{"when": entry["when"], "value": entry["value"] * scale} for entry in cell_leakage(path, cell)]


def reason_lines(comparison, discoveries, corner, library, kit_path, build):
    """One ngspice deck of the table chosen by reason_pair at every kit input transition and the kit's
    smallest load, set beside the kit's output table and the kit's hidden table of the related pin."""
    from glean import kit
    from glean.context import thresholds_of
    from glean.kit import KitError
    from glean.liberty.header import cell_indices, read_header
    from glean.measure.energy import row_energies
    from glean.measure.timing import MeasurementError, Point, delay_deck
    from glean.spice.runner import Deck, SimulationError, run_decks

    pair = reason_pair(comparison)
    if pair is None:
        raise KitPowerError("no compared output table without when to measure the reason on")
    table = pair.glean
    discovery = discoveries[table.cell]
    try:
        arc, vector = next((arc, vector) for arc in discovery["arcs"]
                           if (arc["pin"], arc["related_pin"]) == (table.pin, table.related_pin)
                           for vector in arc["vectors"] if vector["output_edge"] == table.edge)
    except StopIteration:
        raise KitPowerError(f"the discovery of {table.cell} has no vector for {table.name}") from None
    except (KeyError, TypeError):
        raise KitPowerError(f"garbled discovery of {table.cell}") from None

    load = pair.kit.index_2[0]
    points = [Point(slew, load) for slew in pair.kit.index_1]
    title = f"{table.cell} {table.related_pin}->{table.pin} {table.edge} power against the kit"
    try:
        header = read_header(kit_path)
        other_load = cell_indices(kit_path, table.cell)["delay"]["index_2"][0] * header.units["capacitance"]
        row = delay_deck(discovery, corner, str(kit.spice_netlist()), arc, vector, points, thresholds_of(header),
                         title, other_load)
        values, stats = run_decks([Deck(title, row.text)], jobs=1, build=build, progress=False)
        found = row_energies(discovery, corner.vdd, row, values[0], leakage_rows(library, table.cell), title)
    except (MeasurementError, SimulationError, LibertyError, KitError) as error:
        raise KitPowerError(f"reason run of {table.name}: {error}") from None
    except (KeyError, IndexError, TypeError):
        raise KitPowerError(f"reason run of {table.name}: garbled discovery of {table.cell}") from None

    related_edge = vector["related_edge"]
    hidden = next((other for other in comparison.kit_tables.get(table.cell, [])
                   if other.hidden and other.pin == table.related_pin and not other.when
                   and other.edge == related_edge), None)
    column = [entry for entry in pair.entries if entry.load == load]
    extras = [None] * len(column)
    if hidden:
        extras = [lookup(hidden.index_1, None, [row[0] for row in hidden.values], entry.slew) for entry in column]
    share = f"{pair.fit.share:.3f}" if pair.fit else "0"
    ran = "was taken from the result cache"
    if not stats.cache_hits:
        ran = f"ran once in ngspice in {stats.cpu_seconds:.1f} CPU s"
    side = ", ".join(f"{pin}={level}" for pin, level in sorted(vector.get("side", {}).items())) or "none"
    lines = [
        f"The deck `{title}` {ran}."
        f" It holds one instance of {table.cell} from the kit's SPICE file for each of the kit's input transitions,"
        f" with {table.related_pin} {related_edge} and {table.pin} {table.edge} at the kit's smallest load of"
        f" {load * 1e15:.1f} fF and the side pins of the discovery's first such vector ({side})."
        " The table is the one whose adjusted values rise most with input transition against the kit's"
        f" (outputs {pair.shared}, share {share}).",
        "",
        "| input transition (ps) | event in the run (fJ) | Glean adjusted (fJ) | kit output table (fJ)"
        f" | kit hidden table of {table.related_pin} (fJ) | kit sum (fJ) |",
        "|---|---|---|---|---|---|",
    ]
    for (_, event, _), entry, extra in zip(found, column, extras):
        lines.append(f"| {entry.slew * 1e12:.1f} | {femto(event)} | {femto(entry.adjusted)} | {femto(entry.kit)}"
                     f" | {femto(extra) if hidden else '-'} | {femto(entry.kit + extra) if hidden else '-'} |")

    events = [event for _, event, _ in found]
    text = (f"From the fastest to the slowest input transition the event in the run changes by"
            f" {change(events[-1] - events[0])} fJ and the kit's output table by"
            f" {change(column[-1].kit - column[0].kit)} fJ")
    if hidden:
        alone = max(abs(relative(event, entry.kit)) for event, entry in zip(events, column))
        summed = max(abs(relative(event, entry.kit + extra)) for event, entry, extra in zip(events, column, extras))
        text += (f", and its hidden table of {table.related_pin} by {change(extras[-1] - extras[0])} fJ. The run"
                 f" differs from the kit's output table by up to {percent(alone)}, and from the sum of the kit's"
                 f" output and hidden tables by up to {percent(summed)}.")
        # the reading below holds only where the figures show it
        if summed <= REASON_SHARE:
            text += (" The kit books the energy of the input stage, which holds the short-circuit current that grows"
                     f" with a slow input ramp, in the hidden table of {table.related_pin}. Glean books the whole"
                     " event in the output table, so the output tables alone differ most where the kit's is flat.")
    else:
        text += ". The kit has no hidden table of the related pin without when to set beside it."
    lines += ["", text]
    return lines


# command

def read_library(path, cells, label):
    if not path.is_file():
        raise KitPowerError(f"no {label} {path}")
    try:
        return power_tables(path, cells)
    except LibertyError as error:
        raise KitPowerError(f"{label} {path}: {error}") from None


def default_library(build, corner_name):
    return Path(build) / "lib" / corner_name / f"glean_sg13g2_{corner_name}.lib"


def compare_power(cells, corner_name, build, library=None, kit_lib=None, command="glean compare power", reason=False):
    from glean import kit
    from glean.kit import KitError

    build = Path(build)
    try:
        corner = kit.corner(corner_name)
        library = Path(library) if library else default_library(build, corner_name)
        kit_path = Path(kit_lib) if kit_lib else kit.liberty(corner_name)
        label = kit_label(kit_path)
        glean_tables, _ = read_library(library, cells, "library")
        kit_tables, scalars = read_library(kit_path, cells, "kit library")
        discoveries = read_discoveries(build / "discovery", cells)
        counts = read_counts(build / "checks" / corner_name / "power.json")
        comparison = compare(glean_tables, kit_tables, scalars, discoveries, counts, corner.vdd)
        if not comparison.pairs:
            raise KitPowerError("no Glean table has a kit counterpart")
        lines = reason_lines(comparison, discoveries, corner, library, kit_path, build) if reason else None
    except (KitPowerError, KitError) as error:
        print(f"compare power: {error}", file=sys.stderr)
        return 1

    out = build / "reports" / f"power_vs_kit_{corner_name}.md"
    folder = out.parent / "power_vs_kit"
    write_histograms(comparison, folder)
    write_text(out, report_text(comparison, command, library, label, corner, folder.name, lines))
    raw, adjusted, count = medians(comparison.pairs)
    for kind, pairs in class_entries(comparison).items():
        _, class_median, entries = medians(pairs)
        print(f"{kind}: {len(pairs)} tables, {entries} entries, median {percent(class_median)}")
    print(f"{len(comparison.pairs)} tables, {count} entries: raw median {percent(raw)}, adjusted median"
          f" {percent(adjusted)}; wrote {out}")
    if not passes(adjusted):
        print(f"compare power: the adjusted median error {percent(adjusted)} exceeds {percent(GATE)}", file=sys.stderr)
        return 1
    return 0
