import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from glean.files import write_text
from glean.liberty.parse import LibertyError, parse_file

NOT_KNOWN = "cause not known"
STORAGE_GROUPS = ("ff", "latch", "statetable")
RELEASE_TYPES = ("combinational_rise", "combinational_fall")
FORCING_TYPES = ("clear", "preset")


class ArcsError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str

    def text(self):
        kind = f"{self.timing_type} {self.timing_sense}".strip()
        when = f"  when {self.when}" if self.when else ""
        return f"{self.related_pin} -> {self.pin}  {kind}{when}"


@dataclass
class Difference:
    arc: Arc
    cause: str


@dataclass
class GroupDifference:
    attribute: str
    glean: str
    kit: str
    cause: str


@dataclass
class Comparison:
    cell: str
    both: list = field(default_factory=list)
    glean_only: list = field(default_factory=list)
    kit_only: list = field(default_factory=list)
    glean_group: dict = field(default_factory=dict)
    kit_group: dict = field(default_factory=dict)
    group_differences: list = field(default_factory=list)

    def counts(self):
        return len(self.both), len(self.glean_only), len(self.kit_only), len(self.group_differences)


def normal_when(text):
    text = re.sub(r"\s+", "", text)
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            break
    if depth != 0:
        raise ArcsError(f"unbalanced parentheses in when {text!r}")
    while text.startswith("(") and closing(text) == len(text) - 1:
        text = text[1:-1]
    return text


def closing(text):
    depth = 0
    for position, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0:
            return position
    return -1


# liberty conditions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|(.))")


def evaluate(text, levels):
    """0 or 1 for a Liberty condition at the given pin levels, None where it names a pin not given."""
    tokens = [match.group(1) or match.group(2) for match in TOKEN.finditer(text) if match.group(0).strip()]
    names = {token for token in tokens if re.match(r"[A-Za-z_]", token)}
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise ArcsError(f"condition {text!r} ends early")
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*"):
            take()
            value &= exclusive()
        return value

    def exclusive():
        value = unary()
        while peek() == "^":
            take()
            value ^= unary()
        return value

    def unary():
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            if take() != ")":
                raise ArcsError(f"condition {text!r} has an unclosed parenthesis")
        elif token in ("0", "1"):
            value = int(token)
        elif token in names:
            value = levels.get(token, 0)
        else:
            raise ArcsError(f"condition {text!r} has a stray {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    if not tokens:
        raise ArcsError("empty condition")
    value = either()
    if position != len(tokens):
        raise ArcsError(f"condition {text!r} has a stray {tokens[position]!r}")
    return None if names - set(levels) else value


# both sides as arcs

def glean_arcs(discovery):
    if not isinstance(discovery, dict):
        raise ArcsError("a discovery must be a JSON object")
    name = discovery.get("cell", "discovery")
    for key in ("cell", "arcs", "constraints", "group", "pins"):
        if key not in discovery:
            raise ArcsError(f"{name}: discovery has no {key!r}")
    arcs, sides = [], {}
    try:
        for entry in discovery["arcs"]:
            arc = Arc(entry["pin"], entry["related_pin"], entry["timing_type"], entry["timing_sense"], "")
            arcs.append(arc)
            sides.setdefault(arc, []).extend(vector["side"] for vector in entry["vectors"])
        for entry in discovery["constraints"]:
            arcs.append(Arc(entry["pin"], entry["related_pin"], entry["timing_type"], "", ""))
    except (KeyError, TypeError) as error:
        raise ArcsError(f"{name}: garbled arc or constraint in the discovery ({error!r})") from None
    return arcs, sides


def kit_cell(library, cell):
    found = library.subgroups("cell", cell)
    if len(found) != 1:
        raise ArcsError(f"the Liberty file has {len(found)} cells named {cell}, expected one")
    return found[0]


def kit_arcs(cell):
    arcs = []
    for pin in cell.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            related = timing.value("related_pin")
            if not related or not related.split():
                raise ArcsError(f"line {timing.line}: a timing group of pin {pin.name} in {cell.name} has no related_pin")
            when = normal_when(timing.value("when", ""))
            for name in pin.args:
                for source in related.split():
                    arcs.append(Arc(name, source, timing.value("timing_type", "combinational"),
                                    timing.value("timing_sense", ""), when))
    return arcs


# groups

def glean_group(discovery):
    group = discovery["group"]
    if not isinstance(group, dict) or "type" not in group:
        raise ArcsError(f"{discovery['cell']}: discovery group has no type")
    entries = {"type": group["type"], "variables": ", ".join(group.get("variables", []))}
    entries.update((key, str(value)) for key, value in sorted(group.items())
                   if key not in ("type", "variables", "clock_gate"))
    return entries


def kit_group(cell, kind):
    groups = [group for group in cell.groups if group.type in STORAGE_GROUPS]
    chosen = next((group for group in groups if group.type == kind), groups[0] if groups else None)
    entries = {}
    if chosen is not None:
        entries["type"] = chosen.type
        entries["variables"] = ", ".join(chosen.args)
        for attribute in chosen.attributes:
            entries[attribute.name] = re.sub(r"\s+", " ", " ".join(attribute.values)).strip()
    gating = cell.value("clock_gating_integrated_cell")
    if gating is not None:
        entries["clock_gating_integrated_cell"] = gating
    return entries


def group_differences(glean, kit):
    def same(key):
        return re.sub(r"\s+", "", glean.get(key, "")) == re.sub(r"\s+", "", kit.get(key, ""))

    differences = []
    if not same("type"):
        gate = glean["type"] == "latch" and "clock_gating_integrated_cell" in glean
        cause = ("the kit models the clock gate as a statetable, where Glean writes the latch it found"
                 if gate and kit.get("type") == "statetable" else NOT_KNOWN)
        differences.append(GroupDifference("type", glean["type"], kit.get("type", ""), cause))
        keys = ["clock_gating_integrated_cell"]
    else:
        keys = list(glean) + [key for key in kit if key not in glean]
    for key in keys:
        if not same(key):
            differences.append(GroupDifference(key, glean.get(key, ""), kit.get(key, ""), NOT_KNOWN))
    return differences


# causes

def when_cause(arc, glean, sides):
    plain = Arc(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, "")
    if not arc.when or plain not in glean:
        return None
    vectors = sides.get(plain, [])
    meeting = [side for side in vectors if evaluate(arc.when, side) == 1]
    if not meeting:
        return None
    return (f"Glean has this arc without when, and {len(meeting)} of its {len(vectors)} side vectors meet {arc.when}."
            " A when arc is written only where side states differ in delay by more than 5% or 2 ps,"
            " which the timing step decides")


def released(arc, roles):
    return arc.timing_type in RELEASE_TYPES and roles.get(arc.related_pin) in FORCING_TYPES


def glean_cause(arc, kit_only, roles):
    if released(arc, roles):
        forcing = sorted({other.timing_type for other in kit_only if other.timing_type in FORCING_TYPES
                          and (other.pin, other.related_pin) == (arc.pin, arc.related_pin)})
        if forcing:
            return (f"releasing {arc.related_pin} into an open latch passes the data, so Glean writes a combinational"
                    f" arc from {arc.related_pin} where the kit writes a {' and '.join(forcing)} arc")
    return NOT_KNOWN


def kit_cause(arc, glean, sides, glean_only, roles):
    cause = when_cause(arc, glean, sides)
    if cause:
        return cause
    if arc.timing_type in FORCING_TYPES:
        release = sorted({other.timing_type for other in glean_only if released(other, roles)
                          and (other.pin, other.related_pin) == (arc.pin, arc.related_pin)})
        if release:
            return (f"releasing {arc.related_pin} into an open latch passes the data, so Glean writes this"
                    f" {arc.timing_type} arc as its {' and '.join(release)} arc")
    return NOT_KNOWN


def compare(discovery, library):
    """Arc sets and storage groups of one cell, Glean's discovery against the kit's parsed library."""
    glean, sides = glean_arcs(discovery)
    cell = kit_cell(library, discovery["cell"])
    kit = kit_arcs(cell)
    roles = {pin: entry.get("role") for pin, entry in discovery["pins"].items() if isinstance(entry, dict)}

    glean_count, kit_count = Counter(glean), Counter(kit)
    result = Comparison(discovery["cell"])
    result.both = sorted((glean_count & kit_count).elements())
    glean_only = sorted((glean_count - kit_count).elements())
    kit_only = sorted((kit_count - glean_count).elements())
    result.glean_only = [Difference(arc, glean_cause(arc, kit_only, roles)) for arc in glean_only]
    result.kit_only = [Difference(arc, kit_cause(arc, glean, sides, glean_only, roles)) for arc in kit_only]

    result.glean_group = glean_group(discovery)
    result.kit_group = kit_group(cell, result.glean_group["type"])
    result.group_differences = group_differences(result.glean_group, result.kit_group)
    return result


# printed and written forms

def comparison_lines(result, kit_label):
    both, glean_only, kit_only, groups = result.counts()
    lines = [f"  against {kit_label}: {both} arcs in both, {glean_only} only Glean, {kit_only} only kit,"
             f" {groups} group differences"]
    lines += [f"  in both    {arc.text()}" for arc in result.both]
    lines += [f"  only Glean {item.arc.text()}  ({item.cause})" for item in result.glean_only]
    lines += [f"  only kit   {item.arc.text()}  ({item.cause})" for item in result.kit_only]
    lines += [f"  group {item.attribute}: {item.glean or '-'} (Glean) against {item.kit or '-'} (kit)  ({item.cause})"
              for item in result.group_differences]
    return lines


def kit_label(path):
    from glean import kit
    from glean.kit import KitError

    path = Path(path).resolve()
    try:
        return path.relative_to(kit.pdk_root().resolve()).as_posix()
    except (KitError, ValueError):
        return path.name


def escape(text):
    return text.replace("|", "\\|")


def cell_text(value):
    return f"`{escape(value)}`" if value else "-"


def report_text(results, command, label):
    lines = [
        "# Arc sets against the kit",
        "",
        f"Generated by `{command}` from the discovery files `discovery/CELL.json` of the build folder"
        f" and the kit's Liberty `{label}`, which was read and not copied.",
        "",
        "Each arc is compared by pin, `related_pin`, `timing_type`, `timing_sense` and `when`."
        " Glean's output arcs are taken without `when`, its constraint arcs without `timing_sense`, and the kit's"
        " `when` strings with spaces and outer parentheses removed."
        " Differences are listed and are not a gate. Whether the timing step writes the `when` arcs"
        " named below is not checked here.",
        "",
        "| cell | in both | only Glean | only kit | group differences |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        both, glean_only, kit_only, groups = result.counts()
        lines.append(f"| {result.cell} | {both} | {glean_only} | {kit_only} | {groups} |")
    for result in results:
        lines += ["", f"## {result.cell}", "", "| group attribute | Glean | kit |", "|---|---|---|"]
        keys = list(result.glean_group) + [key for key in result.kit_group if key not in result.glean_group]
        for key in keys:
            lines.append(f"| {key} | {cell_text(result.glean_group.get(key, ''))}"
                         f" | {cell_text(result.kit_group.get(key, ''))} |")
        differences = ([("only Glean", item.arc.text(), item.cause) for item in result.glean_only]
                       + [("only kit", item.arc.text(), item.cause) for item in result.kit_only]
                       + [("group", f"{item.attribute}: {item.glean or '-'} against {item.kit or '-'}", item.cause)
                          for item in result.group_differences])
        lines.append("")
        if not differences:
            lines.append(f"All {len(result.both)} arcs are in both, and the groups agree.")
            continue
        lines += ["| side | arc | cause |", "|---|---|---|"]
        for side, text, cause in differences:
            lines.append(f"| {side} | {cell_text(text)} | {escape(cause)} |")
    lines.append("")
    return "\n".join(lines)


def read_discovery(path):
    from glean import recognition

    try:
        return recognition.read_discovery(path)[0]
    except recognition.RecognitionError as error:
        raise ArcsError(str(error)) from None


def default_liberty(kit_lib):
    from glean import kit

    return Path(kit_lib) if kit_lib else kit.liberty("tt")


def compare_command(build, kit_lib, cells):
    from glean.kit import KitError

    build = Path(build)
    try:
        path = default_liberty(kit_lib)
        label = kit_label(path)
        library = parse_file(path)
        folder = build / "discovery"
        names = list(cells) or sorted(item.stem for item in folder.glob("*.json"))
        if not names:
            raise ArcsError(f"{folder}: no discovery files")
        results = [compare(read_discovery(folder / f"{name}.json"), library) for name in names]
    except (ArcsError, LibertyError, KitError) as error:
        print(f"compare arcs: {error}", file=sys.stderr)
        return 1

    option = f" --kit-lib {label}" if kit_lib else ""
    command = f"glean compare arcs{option} {' '.join(cells)}".rstrip()
    out = build / "reports" / "arcs_vs_kit.md"
    write_text(out, report_text(results, command, label))
    for result in results:
        both, glean_only, kit_only, groups = result.counts()
        print(f"{result.cell}: {both} in both, {glean_only} only Glean, {kit_only} only kit, {groups} group differences")
    print(f"wrote {out}")
    return 0


def discover_and_compare(netlist, cells, build, kit_lib):
    from glean.kit import KitError
    from glean.recognition import discover_command

    try:
        path = default_liberty(kit_lib)
        label = kit_label(path)
        library = parse_file(path)
    except (LibertyError, KitError) as error:
        print(f"discover: {error}", file=sys.stderr)
        return 1
    failed = 0
    for cell in cells:
        if discover_command(netlist, [cell], build):
            failed += 1
            continue
        try:
            result = compare(read_discovery(Path(build) / "discovery" / f"{cell}.json"), library)
        except (ArcsError, LibertyError) as error:
            print(f"cell {cell}: {error}", file=sys.stderr)
            failed += 1
            continue
        print("\n".join(comparison_lines(result, label)))
    return 1 if failed else 0
