import re
from bisect import bisect_right

from glean.liberty.header import template_key
from glean.liberty.parse import Group, LibertyError, parse_liberty
from glean.liberty.splice import _insertion, _line_start


class AddonError(Exception):
    pass


PLACES = {"power_lut_template": ("library",), "internal_power": ("library", "cell", "pin")}
PLACE_TEXT = {"power_lut_template": "at library level", "internal_power": "directly inside a pin of a cell"}

# liberty tokens
TOKEN = re.compile(r'"(?:\\.|\\\r?\n|[^"\\])*"|/\*[\s\S]*?\*/|[A-Za-z0-9_.+\-!$&|*\'~^<>=\[\]]+|\S')
HEAD = re.compile(r"[ \t]*([A-Za-z0-9_.+\-!$&|*'~^<>=\[\]]+)[ \t]*\(")
ATTRIBUTE = re.compile(r"[ \t]*([A-Za-z0-9_.+\-!$&|*'~^<>=\[\]]+)[ \t]*[:(]")
COMMENT = re.compile(r"/\*[\s\S]*?\*/")
WRAPPER = "library (addon) {"


def _first_line(error):
    text = str(error)
    return text.splitlines()[0] if text else "garbled Liberty"


def _lines(text):
    pieces = text.split("\n")
    lines = [piece + "\n" for piece in pieces[:-1]]
    if pieces[-1]:
        lines.append(pieces[-1])
    return lines


def _starts(lines):
    starts, position = [], 0
    for line in lines:
        starts.append(position)
        position += len(line)
    starts.append(position)
    return starts


def _indent(line):
    return line[:len(line) - len(line.lstrip(" \t"))]


def _blank(text):
    return not COMMENT.sub("", text).strip()


def _one_group(text, kind, label):
    """The one group of a text, which must begin on its first line and end it."""
    try:
        library = parse_liberty(f"{WRAPPER}{text}\n}}\n")
    except LibertyError as error:
        message = re.sub(r" column \d+", "", _first_line(error))
        raise AddonError(f"{label}: not one {kind} group: {message}") from None
    items = library.items
    if len(items) != 1 or not isinstance(items[0], Group):
        raise AddonError(f"{label}: not one {kind} group: holds {len(items)} statements")
    group = items[0]
    if group.type != kind:
        raise AddonError(f"{label}: not one {kind} group: holds a {group.type} group")
    before = text[:group.start - len(WRAPPER)]
    after = text[group.end - len(WRAPPER):]
    if "\n" in before or not _blank(before) or not _blank(after):
        raise AddonError(f"{label}: the {kind} group must begin on the first line and end the text")
    return group


def _shifted(text, indent, label):
    lines = _lines(text)
    old = _indent(lines[0])
    shifted = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            shifted.append(line)
        elif line.startswith(old):
            shifted.append(indent + line[len(old):])
        else:
            raise AddonError(f"{label}: line {number} is indented less than the first line")
    return "".join(shifted)


def _child_indent(text, parent):
    if parent.items:
        first = parent.items[0].start
        start = _line_start(text, first)
        if start > parent.body_start and not text[start:first].strip():
            return text[start:first]
    return _indent(text[_line_start(text, parent.start):]) + "  "


def _between(text, parent, position):
    """True if position starts a line between two statements of the parent's body."""
    if position > 0 and text[position - 1] != "\n":
        return False
    if not parent.body_start < position <= parent.body_end:
        return False
    before, after = parent.body_start, parent.body_end
    for item in parent.items:
        if item.start < position < item.end:
            return False
        if item.end <= position:
            before = max(before, item.end)
        else:
            after = min(after, item.start)
    return _blank(text[before:position]) and _blank(text[position:after])


def _key(group, label):
    try:
        return group.value("related_pin", ""), group.value("when", "")
    except LibertyError as error:
        raise AddonError(f"{label}: {error}") from None


def _content(group, label):
    try:
        return template_key(group)
    except LibertyError as error:
        raise AddonError(f"{label}: {error}") from None


def _found(groups, what, where, label):
    if not groups:
        raise AddonError(f"{label}: no {what}{where}")
    if len(groups) > 1:
        raise AddonError(f"{label}: {what}{where} appears {len(groups)} times")
    return groups[0]


def add_power(seed_text, templates, groups, label="seed"):
    """Seed text with power templates and internal_power groups inserted as whole lines; returns (text, summary)."""
    if isinstance(templates, str):
        raise AddonError("templates must be a list of texts")
    templates = list(templates)
    if not all(isinstance(text, str) for text in templates):
        raise AddonError("templates must be a list of texts")
    try:
        library = parse_liberty(seed_text)
    except LibertyError as error:
        raise AddonError(f"{label}: {_first_line(error)}") from None

    summary = {"templates_added": [], "templates_kept": [], "added": [], "kept": []}
    edits = []

    # templates
    defined = {}
    for group in library.groups:
        if group.type.endswith("_template"):
            defined.setdefault(group.name, group)
    power_templates = {name for name, group in defined.items() if group.type == "power_lut_template"}
    given = set()
    indent = _child_indent(seed_text, library)
    for number, text in enumerate(templates, 1):
        text = text if text.endswith("\n") else text + "\n"
        template = _one_group(text, "power_lut_template", f"template {number}")
        name = template.name
        if name in given:
            raise AddonError(f"template {name} is given twice")
        given.add(name)
        if name in defined:
            old = defined[name]
            if _content(old, label) != _content(template, f"template {name}"):
                raise AddonError(f"{label}: line {old.line}: template {name} differs from the one to add")
            summary["templates_kept"].append(name)
            continue
        position = _insertion(seed_text, library, template.type, name)
        if not _between(seed_text, library, position):
            raise AddonError(f"{label}: no line between statements for template {name}")
        edits.append((position, (0, name), _shifted(text, indent, f"template {name}")))
        summary["templates_added"].append(name)
        power_templates.add(name)

    # internal_power groups
    order = 0
    for key, texts in groups.items():
        if not (isinstance(key, tuple) and len(key) == 2 and all(isinstance(part, str) for part in key)):
            raise AddonError(f"group key {key!r} is not a (cell, pin) pair")
        cell_name, pin_name = key
        if isinstance(texts, str) or not all(isinstance(text, str) for text in texts):
            raise AddonError(f"groups of {cell_name} pin {pin_name} must be a list of texts")
        cell = _found(library.subgroups("cell", cell_name), f"cell {cell_name}", "", label)
        pins = [pin for pin in cell.subgroups("pin") if pin_name in pin.args]
        pin = _found(pins, f"pin {pin_name}", f" in cell {cell_name}", label)
        position = _line_start(seed_text, pin.body_end)
        if not _between(seed_text, pin, position):
            raise AddonError(f"{label}: line {pin.line}: pin {pin_name} of cell {cell_name} "
                             f"does not close on a line of its own")
        indent = _child_indent(seed_text, pin)
        present = {_key(group, f"{label}: line {group.line}") for group in pin.subgroups("internal_power")}
        new = set()
        for number, text in enumerate(texts, 1):
            name = f"{cell_name} pin {pin_name} group {number}"
            text = text if text.endswith("\n") else text + "\n"
            group = _one_group(text, "internal_power", name)
            related, when = _key(group, name)
            for table in group.groups:
                if len(table.args) == 1 and table.name != "scalar" and table.name not in power_templates:
                    raise AddonError(f"{name}: {table.type} uses template {table.name}, "
                                     f"which neither {label} nor the new templates define")
            if (related, when) in new:
                raise AddonError(f"{name}: another group for related_pin {related!r}, when {when!r}")
            new.add((related, when))
            if (related, when) in present:
                summary["kept"].append((cell_name, pin_name, related, when))
                continue
            edits.append((position, (1, order), _shifted(text, indent, name)))
            order += 1
            summary["added"].append((cell_name, pin_name, related, when))

    pieces, position = [], 0
    for start, _, text in sorted(edits, key=lambda edit: edit[:2]):
        pieces.append(seed_text[position:start])
        pieces.append(text)
        position = start
    pieces.append(seed_text[position:])
    return "".join(pieces), summary


class _Seed:
    """Open groups at the start of each seed line, whether the line starts between statements,
    and the line after each group by the line of its head."""

    def __init__(self, text, starts):
        self.stacks = [()] * len(starts)
        self.between = [False] * len(starts)
        self.ends = {}
        stack, statement = [], []
        current, between = (), True
        line, count = 0, len(starts)
        for match in TOKEN.finditer(text):
            start = match.start()
            while line < count and starts[line] <= start:
                self.stacks[line], self.between[line] = current, between
                line += 1
            end = match.end()
            while line < count and starts[line] < end:
                self.stacks[line] = current
                line += 1
            token = match.group()
            if token.startswith("/*"):
                continue
            if token == "{":
                kind = statement[0][0] if statement else ""
                name = statement[2][0] if len(statement) > 2 and statement[1][0] == "(" else ""
                name = "" if name == ")" else name.strip('"')
                stack.append((kind, name, statement[0][1] if statement else line - 1))
                current, between, statement = tuple(stack), True, []
            elif token == "}":
                if stack:
                    self.ends[stack.pop()[2]] = line
                current, between, statement = tuple(stack), True, []
            elif token == ";":
                between, statement = True, []
            else:
                if len(statement) < 3:
                    statement.append((token, line - 1))
                between = False
        while line < count:
            self.stacks[line], self.between[line] = current, between
            line += 1

    def legal(self, line, kind):
        return self.between[line] and tuple(entry[0] for entry in self.stacks[line]) == PLACES.get(kind)

    def place(self, line):
        if not self.between[line]:
            return "in the middle of a statement"
        stack = self.stacks[line]
        if not stack:
            return "outside the library"
        if len(stack) == 1:
            return "at library level"
        names = [f"{kind} ({name})" if name else kind for kind, name, _ in reversed(stack[1:])]
        return "inside " + " in ".join(names)


def _group_end(text, starts, line):
    """Index of the line after the one that closes the group opening on a line; None if it never closes,
    -1 if the statement there is no group."""
    depth = 0
    for match in TOKEN.finditer(text, starts[line]):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return bisect_right(starts, match.start())
            if depth < 0:
                return -1
        elif token == ";" and depth == 0:
            return -1
    return None


def _shown(line):
    line = line.strip()
    return repr(line if len(line) <= 60 else line[:57] + "...")


def _change(old, new):
    pattern = r'[^\s,;:()"\\]+'
    before, after = re.findall(pattern, old), re.findall(pattern, new)
    for first, second in zip(before, after):
        if first != second:
            return f"{first} became {second}"
    return f"{_shown(old)} became {_shown(new)}"


class _Walk:
    def __init__(self, seed_text, out_text):
        self.seed_text = seed_text
        self.seed = _lines(seed_text)
        self.out = _lines(out_text)
        self.out_text = out_text
        self.out_starts = _starts(self.out)
        self._context = None

    @property
    def context(self):
        if self._context is None:
            self._context = _Seed(self.seed_text, _starts(self.seed))
        return self._context

    def candidates(self, seed_index, out_index, run):
        """Output lines where a group holding the output line could begin, latest first, each with its seed line.

        Where the first lines of an inserted group equal the seed lines after it, the walk has matched
        them to the seed; the group then begins at the head of a seed group that is still open."""
        found = [(out_index, seed_index)]
        for _, _, head in reversed(self.context.stacks[seed_index]):
            start = out_index - (seed_index - head)
            if start < run:
                break
            found.append((start, head))
        return found

    def rejoins(self, end, seed_line, sliding):
        """True if the output after a span goes on with the seed line, or with another group.

        A span that slid back over seed lines must be followed by the seed group it slid over, whole,
        perhaps after more whole groups: else a changed seed group would pass for an inserted one
        wherever the next group begins with the same line."""
        out, seed, context = self.out, self.seed, self.context
        while end < len(out):
            if seed_line < len(seed) and out[end] == seed[seed_line]:
                last = context.ends.get(seed_line) if sliding and context.between[seed_line] else None
                if last is None or out[end:end + last - seed_line] == seed[seed_line:last]:
                    return True
            if not HEAD.match(out[end]):
                return False
            if not sliding:
                return True
            following = _group_end(self.out_text, self.out_starts, end)
            if following is None or following <= end:
                return False
            end = following
        return seed_line == len(seed)

    def span(self, start, seed_line, sliding, strict=False):
        """Kind and end line of a group opening on an output line, inserted before a seed line,
        and why it cannot be such an insertion (None if it can); strict looks only at power groups
        in their places."""
        match = HEAD.match(self.out[start]) if start < len(self.out) else None
        if match is None:
            return None, -1, "no group"
        kind = match.group(1)
        if strict and not self.context.legal(seed_line, kind):
            return kind, -1, "not here"
        end = _group_end(self.out_text, self.out_starts, start)
        if end is None:
            return kind, None, f"inserted {kind} group that is never closed"
        if end < 0:
            return kind, -1, "no group"
        if not self.rejoins(end, seed_line, sliding):
            return kind, end, (f"inserted {kind} group that is not whole: "
                               f"the output does not go on with seed line {seed_line + 1} after it")
        if kind not in PLACES:
            return kind, end, f"inserted {kind} group; only power_lut_template and internal_power groups may be added"
        if not self.context.legal(seed_line, kind):
            return kind, end, f"inserted {kind} group {self.context.place(seed_line)}, not {PLACE_TEXT[kind]}"
        try:
            _one_group("".join(self.out[start:end]), kind, f"lines {start + 1} to {end}")
        except AddonError as error:
            return kind, end, str(error)
        return kind, end, None

    def difference(self, seed_index, out_index, run):
        """Output line of the first difference and what it is."""
        seed, out = self.seed, self.out
        if out_index >= len(out):
            return max(len(out), 1), f"ends where the seed goes on with line {seed_index + 1}"
        line, number = out[out_index], out_index + 1
        old = seed[seed_index] if seed_index < len(seed) else None
        if old is not None and line.split() == old.split():
            if line.lstrip() == old.lstrip():
                return number, f"seed line {seed_index + 1} is indented differently"
            return number, f"seed line {seed_index + 1} changes in white space"

        # a whole group in the wrong place
        for start, seed_line in self.candidates(seed_index, out_index, run):
            sliding = start < out_index
            kind, end, reason = self.span(start, seed_line, sliding)
            if reason and end is not None and end > out_index and self.rejoins(end, seed_line, sliding):
                return start + 1, reason

        following = out[out_index + 1] if out_index + 1 < len(out) else None
        after = seed[seed_index + 1] if seed_index + 1 < len(seed) else None
        if old is not None and following == old:
            match = ATTRIBUTE.match(line)
            if match and not line.rstrip().endswith("{"):
                return number, f"inserted attribute {match.group(1)}"
            return number, f"inserted line {_shown(line)}"
        if after is not None and line == after:
            return number, f"seed line {seed_index + 1} is missing: {_shown(old)}"
        if old is not None and following == after:
            return number, f"seed line {seed_index + 1} changed: {_change(old, line)}"
        kind, end, reason = self.span(out_index, seed_index, False)
        if kind is not None and end != -1:
            return number, reason
        if old is None:
            return number, f"text after the end of the seed: {_shown(line)}"
        return number, f"differs from seed line {seed_index + 1}: {_shown(line)}"


def check_addon(seed_text, out_text, seed_label="seed", out_label="output"):
    """Counts of an output that is the seed with whole power groups inserted, else AddonError; bytes of UTF-8 text."""
    walk = _Walk(seed_text, out_text)
    seed, out = walk.seed, walk.out
    counts = {kind: 0 for kind in PLACES}
    spans = []
    seed_index = out_index = run = 0
    while True:
        while seed_index < len(seed) and out_index < len(out) and seed[seed_index] == out[out_index]:
            seed_index += 1
            out_index += 1
        if seed_index == len(seed) and out_index == len(out):
            break
        accepted = None
        if out_index < len(out):
            for start, seed_line in walk.candidates(seed_index, out_index, run):
                kind, end, reason = walk.span(start, seed_line, start < out_index, strict=True)
                if reason is None and end > out_index:
                    accepted = kind, start, end, seed_line
                    break
        if accepted is None:
            line, what = walk.difference(seed_index, out_index, run)
            raise AddonError(f"{out_label}: line {line}: {what} (against {seed_label})")
        kind, start, end, seed_line = accepted
        counts[kind] += 1
        spans.append((start, end))
        seed_index, out_index, run = seed_line, end, end

    # the seed once more, from the kept lines
    kept, position = [], 0
    for start, end in spans:
        kept.extend(out[position:start])
        position = end
    kept.extend(out[position:])
    if "".join(kept) != seed_text:
        raise AddonError(f"{out_label}: the lines outside the inserted groups do not give {seed_label} back")

    seed_bytes, out_bytes = len(seed_text.encode("utf-8")), len(out_text.encode("utf-8"))
    return {"seed_bytes": seed_bytes, "out_bytes": out_bytes, "unchanged_bytes": seed_bytes,
            "inserted_groups": len(spans), "templates": counts["power_lut_template"],
            "internal_power": counts["internal_power"]}
