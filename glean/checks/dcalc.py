import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from itertools import combinations, product
from pathlib import Path

from glean.checks.when_groups import NUMBER, StaOutputError, section
from glean.files import write_text
from glean.liberty.header import CONSTRAINT_TABLES, DELAY_TABLES, cell_arcs, cell_tables, read_header
from glean.liberty.parse import LibertyError, parse_file
from glean.liberty.table import TableError, lookup

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "dcalc.tcl"
TOP = "dcalc_top"
BOUND = 0.005
# two groups printed with the same edges must differ by more than this, so no block lies within the bound of both
APART = 2 * BOUND
# variables as OpenSTA prints them at -digits 8, against the point written to the requests
POINT_TOLERANCE = 1e-7

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"
CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"
RISE, FALL = "^", "v"

QUANTITIES = {
    "cell_rise": "Delay", "cell_fall": "Delay", "rise_transition": "Slew", "fall_transition": "Slew",
    "rise_constraint": "Check", "fall_constraint": "Check",
}
ROLES = {
    "combinational": {"combinational", "Latch D to Q"},
    "combinational_rise": {"combinational", "Latch D to Q"},
    "combinational_fall": {"combinational", "Latch D to Q"},
    "rising_edge": {"Reg Clk to Q", "Latch En to Q"},
    "falling_edge": {"Reg Clk to Q", "Latch En to Q"},
    "preset": {"Reg Set/Clr"},
    "clear": {"Reg Set/Clr"},
    "setup": {"setup"},
    "hold": {"hold"},
    "recovery": {"recovery"},
    "removal": {"removal"},
    "min_pulse_width": {"width"},
    "non_seq_setup": {"non-sequential setup"},
    "non_seq_hold": {"non-sequential hold"},
}


class DcalcError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    variables: tuple
    index_1: list
    index_2: list | None
    values: list

    def index(self, name):
        return dict(zip(self.variables, (self.index_1, self.index_2)))[name]

    def at(self, point):
        missing = [name for name in self.variables if name not in point]
        if missing:
            raise DcalcError(f"a table indexed by {', '.join(missing)} where the check sets {', '.join(point)}")
        try:
            return lookup(self.index_1, self.index_2, self.values, *(point[name] for name in self.variables))
        except TableError as error:
            raise DcalcError(f"lookup at {point}: {error}") from None


@dataclass
class Group:
    cell: str
    related: str
    pin: str
    timing_type: str
    sense: str
    when: str
    line: int
    tables: dict = field(default_factory=dict)

    @property
    def label(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related}->{self.pin} {self.timing_type}{when} (line {self.line})"

    @property
    def base_type(self):
        return re.sub(r"_(rising|falling)$", "", self.timing_type)

    @property
    def roles(self):
        if self.base_type not in ROLES:
            raise DcalcError(f"{self.label}: timing type {self.timing_type} is not handled")
        return ROLES[self.base_type]

    @property
    def kind(self):
        if self.timing_type == "min_pulse_width":
            return "width"
        return "constraint" if set(self.tables) <= set(CONSTRAINT_TABLES) else "delay"

    def arcs(self):
        """Quantities by from and to edge, each with the table type that gives it."""
        found = {}
        for table_type in self.tables:
            edge = RISE if table_type in ("cell_rise", "rise_transition", "rise_constraint") else FALL
            for arc in self.edges(edge):
                found.setdefault(arc, {})[QUANTITIES[table_type]] = table_type
        return found

    def edges(self, edge):
        other = FALL if edge == RISE else RISE
        if self.timing_type == "min_pulse_width":
            return [(edge, other)]
        if self.timing_type.endswith("_rising") or self.timing_type == "rising_edge":
            return [(RISE, edge)]
        if self.timing_type.endswith("_falling") or self.timing_type == "falling_edge":
            return [(FALL, edge)]
        senses = {"positive_unate": [(edge, edge)], "negative_unate": [(other, edge)],
                  "non_unate": [(RISE, edge), (FALL, edge)]}
        if self.sense not in senses:
            raise DcalcError(f"{self.label}: timing_sense {self.sense or 'missing'} gives no edges")
        return senses[self.sense]

    def value(self, arc, quantity, point):
        return self.tables[self.arcs()[arc][quantity]].at(point)


@dataclass
class Pair:
    cell: str
    related: str
    pin: str
    groups: list

    @property
    def label(self):
        return f"{self.cell} {self.related}->{self.pin}"

    @property
    def kind(self):
        kinds = {group.kind for group in self.groups}
        if len(kinds) != 1:
            raise DcalcError(f"{self.label} mixes {' and '.join(sorted(kinds))} groups")
        return kinds.pop()

    def sections(self):
        """Groups that report_dcalc -max and -min print, the latter only where the pair has a hold check."""
        found = {"max": [group for group in self.groups if group.roles != ROLES["hold"]]}
        if any(group.roles == ROLES["hold"] for group in self.groups):
            found["min"] = [group for group in self.groups if group.roles != ROLES["setup"]]
        return found

    def point(self, transitions, loads):
        if self.kind == "width":
            return {CONSTRAINED: transitions[self.pin]}
        if self.kind == "constraint":
            return {CONSTRAINED: transitions[self.pin], RELATED: transitions[self.related]}
        return {TRANSITION: transitions[self.related], LOAD: loads[self.pin]}

    def variables(self):
        """Index values of every table of the pair by variable."""
        found = {}
        for group in self.groups:
            for table in group.tables.values():
                for name, index in zip(table.variables, (table.index_1, table.index_2)):
                    found.setdefault(name, set()).update(index)
        return {name: sorted(values) for name, values in found.items()}


@dataclass(frozen=True)
class Comparison:
    label: str
    printed: float
    library: float

    @property
    def error(self):
        if self.library == 0:
            return 0.0 if self.printed == 0 else math.inf
        return abs(self.printed - self.library) / abs(self.library)


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    transitions: dict
    loads: dict

    def port(self, pin):
        return f"{self.name}_{pin}"


@dataclass
class Request:
    instance: str
    pair: Pair
    delay: str
    groups: list
    point: dict

    @property
    def key(self):
        return f"{self.instance} {self.pair.related} {self.pair.pin} {self.delay}"


@dataclass
class Plan:
    transition: float
    loads: dict
    instances: list
    requests: list
    moved: list


@dataclass
class Summary:
    library: str
    pairs: int
    groups: int
    blocks: int
    worst: Comparison
    plan: Plan
    rows: list
    version: str = ""

    @property
    def passed(self):
        return self.worst.error <= BOUND

    def line(self):
        return (f"{self.blocks} blocks of {self.groups} groups in {self.pairs} pin pairs,"
                f" worst {percent(self.worst.error)} (bound {percent(BOUND, 1)})")


@dataclass
class Printed:
    cell: str = ""
    sense: str = ""
    role: str = ""
    blocks: list = field(default_factory=list)


@dataclass
class Block:
    from_pin: str
    to_pin: str
    arc: tuple
    values: dict = field(default_factory=dict)
    variables: dict = field(default_factory=dict)


def percent(value, decimals=6):
    return f"{100 * value:.{decimals}f}%"


def library_pairs(path):
    """Timing groups of every cell by pin pair, in library order."""
    try:
        library = parse_file(path)
        header = read_header(path)
        cells = [cell.name for cell in library.subgroups("cell")]
        pairs = {}
        for cell in cells:
            tables = {}
            for entry in cell_tables(path, cell, DELAY_TABLES + CONSTRAINT_TABLES):
                if entry["index_1"] is None:
                    raise DcalcError(f"{path} line {entry['line']}: {entry['table']} of {cell} is a scalar table")
                variables = tuple(header.templates[entry["template"]].variables)
                values = entry["values"] if entry["index_2"] else [row[0] for row in entry["values"]]
                tables.setdefault(entry["group"], {})[entry["table"]] = Table(
                    variables, entry["index_1"], entry["index_2"], values)
            arcs = cell_arcs(path, cell)
            if len({arc["line"] for arc in arcs}) != len(arcs):
                raise DcalcError(f"{path}: two timing groups of {cell} open on one line")
            for arc in arcs:
                if len(arc["related_pin"].split()) != 1:
                    raise DcalcError(f"{path} line {arc['line']}: related_pin {arc['related_pin']!r} of {cell}"
                                     " names more than one pin")
                group = Group(cell, arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"],
                              arc["when"], arc["line"], tables.get(arc["line"], {}))
                if not group.tables:
                    raise DcalcError(f"{group.label} holds no delay or constraint table")
                key = (cell, group.related, group.pin)
                pairs.setdefault(key, Pair(*key, [])).groups.append(group)
    except (LibertyError, TableError) as error:
        raise DcalcError(f"{path}: {error}") from None
    if not pairs:
        raise DcalcError(f"{path} holds no timing group")
    return header, library, list(pairs.values())


def middle(lists, label):
    """Middle of the values common to every list, the lower one of an even count."""
    common = sorted(set.intersection(*(set(values) for values in lists))) if lists else []
    if not common:
        raise DcalcError(f"no index value is common to every {label}")
    return common[(len(common) - 1) // 2]


def told_apart(first, second, point):
    first_arcs, second_arcs = first.arcs(), second.arcs()
    shared = first_arcs.keys() & second_arcs.keys()
    if not shared:
        return True
    for arc in shared:
        if first_arcs[arc].keys() != second_arcs[arc].keys():
            return True
        for quantity in first_arcs[arc]:
            a, b = first.value(arc, quantity, point), second.value(arc, quantity, point)
            if abs(a - b) > APART * max(abs(a), abs(b)):
                return True
    return False


def clash(pair, point):
    """The first two groups printed in one report that the point does not tell apart, or None."""
    for groups in pair.sections().values():
        for first, second in combinations(groups, 2):
            if not told_apart(first, second, point):
                return first, second
    return None


def candidates(pair, point):
    """Points off the grid, midway between neighbouring index values, nearest to the middle point first."""
    variables = pair.variables()
    axes = []
    for name in point:
        values = variables[name]
        axes.append([float(f"{(lower + upper) / 2:.9g}") for lower, upper in zip(values, values[1:])])
    found = [dict(zip(point, values)) for values in product(*axes)]
    return sorted(found, key=lambda where: (sum(abs(math.log(where[name] / point[name])) for name in point),
                                            [where[name] for name in point]))


def choose_point(pair, point):
    """The middle point if the pair's groups differ there, else the nearest point off the grid where they do,
    with the two groups that were equal at the middle point."""
    equal = clash(pair, point)
    if equal is None:
        return point, None
    for where in candidates(pair, point):
        if clash(pair, where) is None:
            return where, equal
    raise DcalcError(f"{pair.label}: no point of the grid or between its index values tells its groups apart")


def override(pair, point):
    """Transitions and loads that set a moved pair's point on an instance of its own."""
    transitions, loads = {}, {}
    if CONSTRAINED in point:
        transitions[pair.pin] = point[CONSTRAINED]
    if RELATED in point:
        transitions[pair.related] = point[RELATED]
    if TRANSITION in point:
        transitions[pair.related] = point[TRANSITION]
    if LOAD in point:
        loads[pair.pin] = point[LOAD]
    return transitions, loads


def make_plan(path):
    header, library, pairs = library_pairs(path)
    for kind, unit in (("time", "1ns"), ("capacitance", "1pf")):
        if header.unit_text[kind].lower() != unit:
            raise DcalcError(f"{path}: the {kind} unit is {header.unit_text[kind]}, and the check reads only {unit}")

    delay_tables = {}
    for pair in pairs:
        if pair.kind == "delay":
            for group in pair.groups:
                for table in group.tables.values():
                    if set(table.variables) != {TRANSITION, LOAD}:
                        raise DcalcError(f"{group.label}: a delay table indexed by {', '.join(table.variables)}")
                    delay_tables.setdefault(pair.cell, []).append(table)
    if not delay_tables:
        raise DcalcError(f"{path} holds no delay table")
    every = [table.index(TRANSITION) for tables in delay_tables.values() for table in tables]
    transition = middle(every, "delay table's transition index")
    loads = {cell: middle([table.index(LOAD) for table in tables], f"delay table's load index of {cell}")
             for cell, tables in delay_tables.items()}

    instances, requests, moved = [], [], []
    for cell in library.subgroups("cell"):
        pins = {}
        for pin in cell.subgroups("pin"):
            pins[pin.name] = pin.value("direction")
        if cell.subgroups("bus") or any(direction not in ("input", "output") for direction in pins.values()):
            raise DcalcError(f"{path}: {cell.name} has a pin that is neither a plain input nor a plain output")
        transitions = {pin: transition for pin, direction in pins.items() if direction == "input"}
        cell_loads = {pin: loads.get(cell.name, 0.0) for pin, direction in pins.items() if direction == "output"}
        main = Instance(f"u_{cell.name}", cell.name, pins, transitions, cell_loads)
        instances.append(main)
        for pair in (pair for pair in pairs if pair.cell == cell.name):
            if pins.get(pair.related) != "input" or pins.get(pair.pin) not in ("input", "output"):
                raise DcalcError(f"{pair.label}: the pins are not an input and a pin of {cell.name}")
            point, equal = choose_point(pair, pair.point(transitions, cell_loads))
            instance = main
            if equal:
                extra_transitions, extra_loads = override(pair, point)
                instance = Instance(f"u_{cell.name}_{pair.related}_{pair.pin}", cell.name, pins,
                                    {**transitions, **extra_transitions}, {**cell_loads, **extra_loads})
                instances.append(instance)
                moved.append((pair, point, equal))
            for delay, groups in pair.sections().items():
                # OpenSTA 3.1.0 prints the groups of one pin pair in the reverse of their library order
                requests.append(Request(instance.name, pair, delay, groups[::-1], point))
    return Plan(transition, loads, instances, requests, moved), pairs


def netlist_text(plan):
    ports = [(instance.port(pin), direction) for instance in plan.instances for pin, direction in instance.pins.items()]
    lines = [f"module {TOP} ({', '.join(port for port, _ in ports)});"]
    lines += [f"  {direction} {port};" for port, direction in ports]
    for instance in plan.instances:
        connections = ", ".join(f".{pin}({instance.port(pin)})" for pin in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def requests_text(plan):
    lines = []
    for instance in plan.instances:
        lines += [f"transition {instance.port(pin)} {value!r}" for pin, value in instance.transitions.items()]
        lines += [f"load {instance.port(pin)} {value!r}" for pin, value in instance.loads.items()]
    lines += [f"dcalc {request.key}" for request in plan.requests]
    return "\n".join(lines) + "\n"


def sta_version():
    try:
        result = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DcalcError(f"sta did not run: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DcalcError(f"sta -version exited with {result.returncode}")
    return result.stdout.strip().splitlines()[0]


def run_sta(library, netlist, requests):
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    environment = {**os.environ, "LIBERTY": str(library), "NETLIST": str(netlist), "REQUESTS": str(requests)}
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DcalcError(f"sta did not run: {error}") from None
    if result.returncode != 0 or result.stderr.strip():
        last = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise DcalcError(f"sta exited with {result.returncode}: {last[0]}")
    problem = re.search(r"^.*\b(Error|Warning)\b.*$", result.stdout, re.M)
    if problem:
        raise DcalcError(f"sta printed: {problem.group(0).strip()}")
    return result.stdout


IGNORED = [re.compile(pattern.replace("NUMBER", NUMBER)) for pattern in (
    r"^P = NUMBER V = NUMBER T = NUMBER$",
    r"^\|(\s+NUMBER)+$",
    r"^v\s+-+$",
    r"^NUMBER \|(\s+NUMBER)+$",
    r"^Table is indexed by$",
    r"^\s+NUMBER(\s+NUMBER)*$",
    r"^\s+-+$",
    r"^\|(\s+NUMBER)+$",
    r"^(Table value|PVT scale factor|Driver waveform slew) = NUMBER$",
)]
VARIABLE = re.compile(rf"^(?:-------|\||  )\s*(\w+) = ({NUMBER})$")
VALUE = re.compile(rf"^(Delay|Slew|Check) = ({NUMBER})$")
EDGES = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
HEADER = re.compile(r"^(Library|Cell|Arc sense|Arc type): (.+)$")


def parse_report(text, label):
    """The groups that one report_dcalc printed, each with its blocks in order."""
    groups, block = [], None

    def fail(reason, line):
        raise DcalcError(f"report_dcalc {label}: {reason}: {line!r}")

    for line in text.splitlines():
        if not line.strip():
            continue
        if re.fullmatch(r"\.{10,}", line):
            if block is None:
                fail("a separator closes no block", line)
            block = None
            continue
        header = HEADER.match(line)
        if header:
            if block is not None:
                fail("a header inside a block", line)
            name, value = header.groups()
            if name == "Library":
                groups.append(Printed())
            elif not groups or groups[-1].blocks:
                fail("a header outside a group's head", line)
            else:
                setattr(groups[-1], {"Cell": "cell", "Arc sense": "sense", "Arc type": "role"}[name], value)
            continue
        edges = EDGES.match(line)
        if edges:
            if block is not None or not groups or not groups[-1].role:
                fail("edges outside a group", line)
            from_pin, from_edge, to_pin, to_edge = edges.groups()
            block = Block(from_pin, to_pin, (from_edge, to_edge))
            groups[-1].blocks.append(block)
            continue
        if block is None:
            fail("unparsed line outside any block", line)
        variable = VARIABLE.match(line)
        value = VALUE.match(line)
        if variable:
            name, number = variable.group(1), float(variable.group(2))
            if block.variables.setdefault(name, number) != number:
                fail(f"{name} printed with two values", line)
        elif value:
            if value.group(1) in block.values:
                fail(f"{value.group(1)} printed twice", line)
            block.values[value.group(1)] = float(value.group(2))
        elif not any(pattern.match(line) for pattern in IGNORED):
            fail("unparsed line", line)
    if block is not None:
        raise DcalcError(f"report_dcalc {label}: the last block is cut short")
    for group in groups:
        if not group.blocks or not group.cell:
            raise DcalcError(f"report_dcalc {label}: a group without cell or arcs")
    return groups


def compare(request, printed):
    """Each printed group against the library's group in order, block by block, at the request's point."""
    pair, label = request.pair, f"{request.pair.label} ({request.delay})"
    if len(printed) != len(request.groups):
        which = "missing" if len(printed) < len(request.groups) else "extra"
        raise DcalcError(f"{label}: {which} group, report_dcalc printed {len(printed)}"
                         f" and the library holds {len(request.groups)}")
    found = []
    for group, shown in zip(request.groups, printed):
        arcs = group.arcs()
        if shown.cell != pair.cell or shown.role not in group.roles:
            raise DcalcError(f"{group.label}: report_dcalc printed {shown.cell} {shown.role} in its place")
        if shown.sense and group.sense and shown.sense != group.sense:
            raise DcalcError(f"{group.label}: report_dcalc printed sense {shown.sense}")
        edges = [block.arc for block in shown.blocks]
        if sorted(edges) != sorted(arcs):
            missing = sorted(set(arcs) - set(edges))
            which = f"missing block {' -> '.join(missing[0])}" if missing else "extra block"
            raise DcalcError(f"{group.label}: {which}, report_dcalc printed {len(edges)} and the library"
                             f" holds {len(arcs)}")
        for block in shown.blocks:
            where = f"{group.label} {' -> '.join(block.arc)}"
            if (block.from_pin, block.to_pin) != (pair.related, pair.pin):
                raise DcalcError(f"{where}: report_dcalc printed {block.from_pin} -> {block.to_pin}")
            if block.values.keys() != arcs[block.arc].keys():
                raise DcalcError(f"{where}: report_dcalc printed {', '.join(sorted(block.values)) or 'no value'}")
            if block.variables.keys() != request.point.keys() or any(
                    abs(block.variables[name] - value) > POINT_TOLERANCE for name, value in request.point.items()):
                raise DcalcError(f"{where}: report_dcalc looked up {block.variables}, not {request.point}")
            for quantity, number in block.values.items():
                found.append(Comparison(f"{where} {quantity}", number, group.value(block.arc, quantity, request.point)))
    return found


def worst(comparisons):
    if not comparisons:
        raise DcalcError("no block was compared")
    return max(comparisons, key=lambda comparison: comparison.error)


def check_output(text, plan, pairs, library):
    """Counts and worst error of sta/dcalc.tcl's output against the plan."""
    rest = text
    rows, comparisons, blocks = [], [], 0
    for request in plan.requests:
        try:
            body = section(text, "dcalc", request.key)
        except StaOutputError as error:
            raise DcalcError(f"{request.pair.label} ({request.delay}): {error}") from None
        printed = parse_report(body, request.key)
        found = compare(request, printed)
        blocks += sum(len(group.blocks) for group in printed)
        rows.append((request, worst(found), sum(len(group.blocks) for group in printed)))
        comparisons += found
        rest = rest.replace(f"begin dcalc {request.key}\n{body}end dcalc {request.key}", "", 1)
    if rest.strip():
        raise DcalcError(f"unparsed line outside any report: {rest.strip().splitlines()[0]!r}")
    groups = sum(len(pair.groups) for pair in pairs)
    return Summary(str(library), len(pairs), groups, blocks, worst(comparisons), plan, rows)


def verdict(summary):
    if not summary.passed:
        raise DcalcError(f"{summary.worst.label}: OpenSTA {summary.worst.printed:.8g} ns against Glean's lookup"
                         f" {summary.worst.library:.8g} ns, {percent(summary.worst.error)} off"
                         f" (bound {percent(BOUND, 1)})")


def check_dcalc(library, folder):
    """OpenSTA's report_dcalc of every timing group of a library against Glean's own lookup."""
    library = Path(library)
    plan, pairs = make_plan(library)
    netlist = write_text(Path(folder) / f"{TOP}.v", netlist_text(plan))
    requests = write_text(Path(folder) / "requests.txt", requests_text(plan))
    version = sta_version()
    summary = check_output(run_sta(library, netlist, requests), plan, pairs, library)
    summary.version = version
    return summary


def point_text(point):
    names = {TRANSITION: "transition", LOAD: "load", CONSTRAINED: "constrained transition",
             RELATED: "related transition"}
    units = {LOAD: "pF"}
    return ", ".join(f"{names[name]} {value:g} {units.get(name, 'ns')}" for name, value in point.items())


def report_text(summary, command, corner, netlist):
    plan = summary.plan
    lines = [
        f"# OpenSTA delay calculation at {corner}",
        "",
        f"Generated by `{command}`, which runs `sta -no_init -no_splash -exit sta/dcalc.tcl` (OpenSTA"
        f" {summary.version}) on `{summary.library}` and the netlist `{netlist}` that it writes.",
        "",
        "One instance of each cell is placed, with every pin on a port of its own. Every input is driven with"
        f" {plan.transition:g} ns, the middle of the transition values common to the index_1 of every delay table"
        " of the library. Every output is loaded with the middle of the load values common to the index_2 of the"
        " cell's own delay tables, the lower one where their count is even. `report_dcalc -max` is run for every"
        " pin pair that a timing group names, and `report_dcalc -min` as well for a pair that holds a hold check,"
        " because `-max` leaves hold checks out and `-min` leaves setup checks out.",
        "",
        "OpenSTA heads each block with the cell, the arc type and the edges but never the `when`, so the groups"
        " of a pin pair are told apart by position and value alone. OpenSTA 3.1.0 prints them in the reverse of"
        " their order in the library, and each printed group is compared in that order with the library's group,"
        " block by block. Every printed delay, slew and check value must lie within"
        f" {percent(BOUND, 1)} of Glean's bilinear lookup of the same table at the point that the block prints."
        " Two groups printed in one report with the same edges must differ by more than"
        f" {percent(APART, 0)} in some value at that point, so no block can lie within the bound of both. Where"
        " the middle point does not tell them apart, the pair is moved to an instance of its own at the nearest"
        " point midway between neighbouring index values where it does.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| pin pairs | {summary.pairs} |",
        f"| timing groups in the library | {summary.groups} |",
        f"| blocks printed and compared | {summary.blocks} |",
        f"| pin pairs moved off the middle point | {len(plan.moved)} |",
        f"| worst error | {percent(summary.worst.error)}, {summary.worst.label} |",
        f"| bound | {percent(BOUND, 1)}, {'met' if summary.passed else 'missed'} |",
        "",
        "## Loads",
        "",
        "| cell | load (pF) |",
        "|---|---|",
    ]
    lines += [f"| {cell} | {load:g} |" for cell, load in sorted(plan.loads.items())]
    lines += ["", "## Pin pairs moved off the middle point", ""]
    if plan.moved:
        lines += ["| cell | related pin | pin | equal within 1% at the middle point | point used |",
                  "|---|---|---|---|---|"]
        for pair, point, (first, second) in plan.moved:
            equal = " and ".join(f"{group.timing_type} {'when ' + group.when if group.when else 'without when'}"
                                 for group in (first, second))
            lines.append(f"| {pair.cell} | {pair.related} | {pair.pin} | {equal} | {point_text(point)} |")
    else:
        lines.append("Every pin pair is told apart at the middle point.")
    lines += ["", "## Pin pairs", "",
              "| cell | related pin | pin | report | groups | blocks | point | worst error |",
              "|---|---|---|---|---|---|---|---|"]
    for request, worst_found, blocks in summary.rows:
        pair = request.pair
        lines.append(f"| {pair.cell} | {pair.related} | {pair.pin} | -{request.delay} | {len(request.groups)}"
                     f" | {blocks} | {point_text(request.point)} | {percent(worst_found.error)} |")
    return "\n".join(lines) + "\n"


def dcalc_command(corner, build, library, command):
    from glean.checks.kit_power import default_library

    build = Path(build)
    library = Path(library) if library else default_library(build, corner)
    out = build / "reports" / f"dcalc_{corner}.md"
    out.unlink(missing_ok=True)
    folder = build / "checks" / corner / "dcalc"
    summary = check_dcalc(library, folder)
    write_text(out, report_text(summary, command, corner, folder / f"{TOP}.v"))
    print(summary.line())
    print(f"wrote {out}")
    verdict(summary)
    return 0
