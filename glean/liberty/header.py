import re
from dataclasses import dataclass, field

from glean.liberty.parse import LibertyError, numbers, parse_file

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

UNITS = {
    "time": ("time_unit", "s"),
    "capacitance": ("capacitive_load_unit", "f"),
    "voltage": ("voltage_unit", "V"),
    "current": ("current_unit", "A"),
    "leakage_power": ("leakage_power_unit", "W"),
    "resistance": ("pulling_resistance_unit", "ohm"),
}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass(frozen=True)
class Unit:
    number: float
    symbol: str
    scale: float

    @property
    def text(self):
        return f"{self.number:g}{self.symbol}"


@dataclass
class Template:
    kind: str
    name: str
    variables: list
    indices: list


@dataclass
class Header:
    """Library header; units maps a kind to its SI scale and unit_text to the text as written."""

    name: str
    units: dict
    unit_text: dict
    thresholds: dict
    nominal: dict
    operating_conditions: dict
    default_operating_conditions: str
    templates: dict = field(default_factory=dict)

    def scale(self, kind):
        """SI value of one library unit of a kind, with energy as voltage times capacitance."""
        if kind == "energy":
            return self.units["voltage"] * self.units["capacitance"]
        return self.units[kind]


def parse_unit(text, base, line=0):
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*", text)
    if match is None:
        raise LibertyError(f"line {line}: garbled unit {text!r}")
    number, symbol = float(match.group(1)), match.group(2)
    if base == "f":
        prefix, unit = symbol[:-1].lower(), symbol[-1].lower()
        if prefix == "m" or unit != "f":
            raise LibertyError(f"line {line}: unit {text!r} is no capacitance")
    else:
        prefix, unit = symbol[:-len(base)], symbol[-len(base):]
        if unit.lower() != base.lower():
            raise LibertyError(f"line {line}: unit {text!r} does not end in {base}")
    if prefix not in PREFIXES:
        raise LibertyError(f"line {line}: unknown prefix in unit {text!r}")
    if number <= 0:
        raise LibertyError(f"line {line}: unit {text!r} is not positive")
    return Unit(number, symbol, number * PREFIXES[prefix])


def _units(library):
    units = {}
    for kind, (name, base) in UNITS.items():
        attribute = library.attribute(name)
        if attribute is None:
            raise LibertyError(f"library {library.name} has no {name}")
        if attribute.complex:
            if len(attribute.values) != 2:
                raise LibertyError(f"line {attribute.line}: {name} needs a number and a unit")
            text = "".join(attribute.values)
        else:
            text = attribute.value
        units[kind] = parse_unit(text, base, attribute.line)
    return units


def template_of(group):
    """Kind, name, variables and indices of a template group."""
    variables = []
    for number in (1, 2, 3):
        value = group.value(f"variable_{number}")
        if value is not None:
            variables.append(value)
    indices = []
    for number in range(1, len(variables) + 1):
        attribute = group.attribute(f"index_{number}")
        if attribute is None:
            if group.name == "scalar":
                break
            raise LibertyError(f"line {group.line}: template {group.name} has no index_{number}")
        indices.append(numbers(attribute.value, attribute.line))
    return Template(group.type, group.name, variables, indices)


def template_key(group):
    """Kind, variables and indices of a template group, for comparing two templates."""
    template = template_of(group)
    return template.kind, tuple(template.variables), tuple(tuple(index) for index in template.indices)


def _templates(library):
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.subgroups(kind):
            templates[group.name] = template_of(group)
    return templates


def read_header(path):
    """Units, thresholds, conditions and templates of a Liberty file."""
    library = parse_file(path)
    thresholds = {name: library.number(name) for name in THRESHOLDS}
    nominal = {name: library.number(f"nom_{name}") for name in ("process", "voltage", "temperature")}
    conditions = {}
    for group in library.subgroups("operating_conditions"):
        conditions[group.name] = {name: group.number(name) for name in ("process", "voltage", "temperature")}
    units = _units(library)
    return Header(library.name, {kind: unit.scale for kind, unit in units.items()},
                  {kind: unit.text for kind, unit in units.items()}, thresholds, nominal, conditions,
                  library.value("default_operating_conditions"), _templates(library))


def _cell(library, cell):
    found = library.subgroups("cell", cell)
    if len(found) != 1:
        raise LibertyError(f"library {library.name} has {len(found)} cells named {cell}")
    return found[0]


def _table_indices(table, templates):
    indices = []
    template = templates.get(table.name)
    if template is None and table.name != "scalar":
        raise LibertyError(f"line {table.line}: {table.type} uses unknown template {table.name!r}")
    count = len(template.variables) if template is not None else 0
    for number in range(1, count + 1):
        attribute = table.attribute(f"index_{number}")
        if attribute is not None:
            indices.append(numbers(attribute.value, attribute.line))
        elif number <= len(template.indices):
            indices.append(template.indices[number - 1])
        else:
            raise LibertyError(f"line {table.line}: {table.type} has no index_{number}")
    return indices


def _pins(cell):
    pins = []
    for group in cell.groups:
        if group.type == "pin":
            pins.extend((name, group) for name in group.args)
        elif group.type == "bus":
            pins.extend((group.name, pin) for pin in group.subgroups("pin"))
    return pins


def cell_indices(path, cell):
    """Index values of a cell's tables by kind, in the library's own units.

    Kinds are delay, constraint, pulse_width, power and hidden_power, each a dict
    with index_1 and, for two-dimensional tables, index_2. Scalar tables are skipped.
    """
    library = parse_file(path)
    templates = _templates(library)
    found = {}

    def note(kind, table):
        indices = _table_indices(table, templates)
        if not indices:
            return
        entry = {f"index_{number}": values for number, values in enumerate(indices, 1)}
        if kind in found and found[kind] != entry:
            raise LibertyError(f"line {table.line}: {kind} tables of {cell} use more than one index set")
        found[kind] = entry

    for _, pin in _pins(_cell(library, cell)):
        for timing in pin.subgroups("timing"):
            pulse = timing.value("timing_type") == "min_pulse_width"
            for table in timing.groups:
                if table.type in DELAY_TABLES:
                    note("delay", table)
                elif table.type in CONSTRAINT_TABLES:
                    note("pulse_width" if pulse else "constraint", table)
        for power in pin.subgroups("internal_power"):
            for table in power.groups:
                if table.type in POWER_TABLES:
                    template = templates.get(table.name)
                    if template is not None and len(template.variables) == 1:
                        note("hidden_power", table)
                    else:
                        note("power", table)
    return found


def _table_rows(table, indices):
    attribute = table.attribute("values")
    if attribute is None:
        raise LibertyError(f"line {table.line}: {table.type} has no values")
    rows = [numbers(text, attribute.line) for text in attribute.values]
    if len(indices) == 1:
        rows = [[value] for row in rows for value in row]
    shape = [len(index) for index in indices] + [1] * (2 - len(indices))
    if len(indices) not in (1, 2) or len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"line {attribute.line}: {table.type} values do not fill its indices")
    return rows


def _group_tables(path, cell, kind, types, attributes):
    """Tables of the given types in a cell's pin groups of one kind, with the group attributes asked for and
    the line of the group.

    A scalar table has no indices and its one value as a row of one.
    """
    library = parse_file(path)
    templates = _templates(library)
    found = []
    for name, pin in _pins(_cell(library, cell)):
        for group in pin.subgroups(kind):
            for table in group.groups:
                if table.type not in types:
                    continue
                indices = _table_indices(table, templates)
                if indices:
                    rows = _table_rows(table, indices)
                else:
                    rows = [numbers(table.require("values"), table.line)[:1]]
                found.append({
                    "pin": name,
                    **{key: read(group) for key, read in attributes.items()},
                    "table": table.type,
                    "template": table.name,
                    "index_1": indices[0] if indices else None,
                    "index_2": indices[1] if len(indices) == 2 else None,
                    "values": rows,
                    "line": table.line,
                    "group": group.line,
                })
    return found


def cell_tables(path, cell, types):
    """Tables of the given types in a cell's timing groups, with their related pin, timing type, when,
    indices and values as rows in the library's own units; a one-dimensional table is a column of rows of one."""
    return _group_tables(path, cell, "timing", types, {
        "related_pin": lambda group: group.require("related_pin"),
        "timing_type": lambda group: group.value("timing_type", "combinational"),
        "when": lambda group: group.value("when", ""),
    })


def cell_power(path, cell):
    """Tables of a cell's internal_power groups by pin, related pin and when, with their indices and values
    as rows in the library's own units; a one-dimensional table is a column of rows of one."""
    return _group_tables(path, cell, "internal_power", POWER_TABLES, {
        "related_pin": lambda group: group.value("related_pin", ""),
        "when": lambda group: group.value("when", ""),
    })


def cell_leakage(path, cell):
    """A cell's leakage_power groups as when and value, the value in the library's own unit."""
    library = parse_file(path)
    return [{"when": group.value("when", ""), "value": group.number("value"), "line": group.line}
            for group in _cell(library, cell).subgroups("leakage_power")]


def cell_arcs(path, cell):
    """Timing groups of a cell as pin, related_pin, timing_type, timing_sense, when, tables and line."""
    library = parse_file(path)
    arcs = []
    for name, pin in _pins(_cell(library, cell)):
        for timing in pin.subgroups("timing"):
            arcs.append({
                "pin": name,
                "related_pin": timing.require("related_pin"),
                "timing_type": timing.value("timing_type", "combinational"),
                "timing_sense": timing.value("timing_sense", ""),
                "when": timing.value("when", ""),
                "tables": sorted(table.type for table in timing.groups),
                "line": timing.line,
            })
    return arcs
