import os
import re
import tempfile
from pathlib import Path

from glean.liberty.header import template_key
from glean.liberty.parse import Attribute, LibertyError, parse_liberty


class SpliceError(Exception):
    pass


def _parse(text, label):
    try:
        return parse_liberty(text)
    except LibertyError as error:
        message = str(error).splitlines()[0] if str(error) else "garbled Liberty"
        raise SpliceError(f"{label}: {message}") from None


def _is_template(group):
    return group.type.endswith("_template")


def _content(group, label):
    try:
        return template_key(group)
    except LibertyError as error:
        raise SpliceError(f"{label}: {error}") from None


def _header(library):
    entries = {"library name": [tuple(library.args)]}
    for item in library.items:
        if isinstance(item, Attribute):
            if item.name != "comment":
                entries.setdefault(item.name, []).append(tuple(item.values))
        elif item.type == "operating_conditions":
            label = f"operating_conditions ({item.name})"
            entries.setdefault(label, []).append(())
            for attribute in item.attributes:
                entries.setdefault(f"{label} {attribute.name}", []).append(tuple(attribute.values))
    return entries


def _compare_headers(committed, fresh, committed_name, fresh_name):
    old, new = _header(committed), _header(fresh)
    for name in sorted(set(old) | set(new)):
        if old.get(name) != new.get(name):
            raise SpliceError(f"{fresh_name}: header {name} is {_shown(new.get(name))}, "
                              f"{committed_name} has {_shown(old.get(name))}")


def _shown(entries):
    if entries is None:
        return "absent"
    return "; ".join(", ".join(values) or "present" for values in entries)


def _cell(library, name, label):
    found = library.subgroups("cell", name)
    if not found:
        raise SpliceError(f"{label}: no cell {name}")
    if len(found) > 1:
        raise SpliceError(f"{label}: cell {name} appears {len(found)} times")
    return found[0]


def _renamed_head(text, group, old, new, label):
    head = text[group.start:group.body_start]
    matches = list(re.finditer(r'(\(\s*"?)' + re.escape(old) + r'("?\s*\))', head))
    if len(matches) != 1:
        raise SpliceError(f"{label}: line {group.line}: cannot find {old} in the head of {group.type}")
    match = matches[0]
    return head[:match.end(1)] + new + head[match.start(2):]


def _tables(cell, templates, label):
    tables = []
    stack = list(reversed(cell.groups))
    while stack:
        group = stack.pop()
        stack.extend(reversed(group.groups))
        if len(group.args) != 1:
            continue
        if group.name in templates:
            tables.append(group)
        elif group.attribute("values") is not None and group.name != "scalar":
            raise SpliceError(f"{label}: line {group.line}: {group.type} names template {group.name}, "
                              f"which the header does not define")
    return tables


def _spliced(text, edits):
    pieces, position = [], 0
    for start, end, _, replacement in sorted(edits, key=lambda edit: edit[:3]):
        pieces.append(text[position:start])
        pieces.append(replacement)
        position = end
    pieces.append(text[position:])
    return "".join(pieces)


def _line_start(text, position):
    return text.rfind("\n", 0, position) + 1


def _line_end(text, position):
    end = text.find("\n", position)
    return len(text) if end < 0 else end + 1


def _insertion(text, library, kind, name):
    templates = [group for group in library.groups if _is_template(group)]
    same = [group for group in templates if group.type == kind]
    for group in same:
        if group.name > name:
            return _line_start(text, group.start)
    if same:
        return _line_end(text, same[-1].end)
    for group in templates:
        if group.type > kind:
            return _line_start(text, group.start)
    if templates:
        return _line_end(text, templates[-1].end)

    # no templates yet, so they follow the header
    cells = [item.start for item in library.groups if item.type == "cell"]
    first = min(cells, default=library.body_end)
    header = [item for item in library.items if item.end <= first]
    if header:
        return _line_end(text, header[-1].end)
    return _line_end(text, library.body_start)


def splice_text(committed_text, fresh_text, cells, committed_name="committed", fresh_name="fresh"):
    """Committed library with the sample cells' groups taken from the fresh library."""
    if isinstance(cells, str):
        raise SpliceError(f"sample cells must be a list of names, not {cells!r}")
    cells = list(cells)
    if not cells:
        raise SpliceError("no sample cells to splice")
    for name in cells:
        if cells.count(name) > 1:
            raise SpliceError(f"sample cell {name} is listed twice")

    committed = _parse(committed_text, committed_name)
    fresh = _parse(fresh_text, fresh_name)
    _compare_headers(committed, fresh, committed_name, fresh_name)

    # templates of both headers
    fresh_templates = {}
    for group in fresh.groups:
        if _is_template(group):
            if group.name in fresh_templates:
                raise SpliceError(f"{fresh_name}: line {group.line}: template {group.name} is defined twice")
            fresh_templates[group.name] = group
    known = {}
    taken = set()
    for group in committed.groups:
        if _is_template(group):
            known.setdefault(_content(group, committed_name), group.name)
            taken.add(group.name)

    edits = []
    names = {}
    added = []
    for cell_name in sorted(cells):
        old = _cell(committed, cell_name, committed_name)
        new = _cell(fresh, cell_name, fresh_name)
        label = f"{fresh_name}: cell {cell_name}"

        # rename references
        heads = []
        for table in _tables(new, fresh_templates, label):
            reference = table.name
            if reference not in names:
                template = fresh_templates[reference]
                content = _content(template, fresh_name)
                if content in known:
                    names[reference] = known[content]
                else:
                    base = re.sub(r"_\d+$", "", reference)
                    name, count = base, 1
                    while name in taken:
                        count += 1
                        name = f"{base}_{count}"
                    taken.add(name)
                    known[content] = name
                    names[reference] = name
                    added.append((template, name))
            if names[reference] != reference:
                head = _renamed_head(fresh_text, table, reference, names[reference], label)
                heads.append((table.start - new.start, table.body_start - new.start, (), head))
        edits.append((old.start, old.end, (), _spliced(fresh_text[new.start:new.end], heads)))

    # new templates in writer order
    for template, name in added:
        head = _renamed_head(fresh_text, template, template.name, name, fresh_name)
        body = head + fresh_text[template.body_start:template.end]
        position = _insertion(committed_text, committed, template.type, name)
        edits.append((position, position, (template.type, name), f"  {body}\n"))

    return _spliced(committed_text, edits)


def _read(path):
    if not path.is_file():
        raise SpliceError(f"{path}: file missing")
    try:
        return path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise SpliceError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise SpliceError(f"{path}: cannot read: {error.strerror}") from None


def splice_files(committed_path, fresh_path, out_path, cells):
    """Write the committed library with the sample cells spliced in from the fresh one; returns out_path."""
    committed_path, fresh_path, out_path = Path(committed_path), Path(fresh_path), Path(out_path)
    committed_text = _read(committed_path)
    fresh_text = _read(fresh_path)
    text = splice_text(committed_text, fresh_text, cells, str(committed_path), str(fresh_path))

    # replace in one step
    model = out_path if out_path.is_file() else committed_path
    mode = model.stat().st_mode & 0o7777
    try:
        handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.", suffix=".tmp")
    except OSError as error:
        raise SpliceError(f"{out_path}: cannot write: {error.strerror}") from None
    try:
        with os.fdopen(handle, "wb") as file:
            file.write(text.encode("utf-8"))
        os.chmod(temporary, mode)
        os.replace(temporary, out_path)
    except OSError as error:
        Path(temporary).unlink(missing_ok=True)
        raise SpliceError(f"{out_path}: cannot write: {error.strerror}") from None
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return out_path
