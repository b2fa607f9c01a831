import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import LarkError, UnexpectedInput


class LibertyError(Exception):
    pass


@dataclass
class Attribute:
    name: str
    values: list
    complex: bool
    start: int
    end: int
    line: int

    @property
    def value(self):
        if len(self.values) != 1:
            raise LibertyError(f"line {self.line}: {self.name} has {len(self.values)} values, expected one")
        return self.values[0]


@dataclass
class Group:
    type: str
    args: list
    items: list = field(default_factory=list)
    start: int = 0
    end: int = 0
    body_start: int = 0
    body_end: int = 0
    line: int = 0

    @property
    def name(self):
        return self.args[0] if self.args else ""

    @property
    def attributes(self):
        return [item for item in self.items if isinstance(item, Attribute)]

    @property
    def groups(self):
        return [item for item in self.items if isinstance(item, Group)]

    def attribute(self, name):
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                return item
        return None

    def value(self, name, default=None):
        attribute = self.attribute(name)
        return default if attribute is None else attribute.value

    def require(self, name):
        attribute = self.attribute(name)
        if attribute is None:
            raise LibertyError(f"line {self.line}: {self.type} ({self.name}) has no {name}")
        return attribute.value

    def number(self, name):
        attribute = self.attribute(name)
        if attribute is None:
            raise LibertyError(f"line {self.line}: {self.type} ({self.name}) has no {name}")
        try:
            return float(attribute.value)
        except ValueError:
            raise LibertyError(f"line {attribute.line}: {name} is not a number: {attribute.value!r}") from None

    def subgroups(self, type, name=None):
        return [group for group in self.groups
                if group.type == type and (name is None or group.name == name)]

    def subgroup(self, type, name=None):
        found = self.subgroups(type, name)
        label = type if name is None else f"{type} ({name})"
        if len(found) != 1:
            raise LibertyError(f"line {self.line}: {self.type} ({self.name}) has {len(found)} {label} groups, expected one")
        return found[0]


def unquote(token):
    if token.type == "STRING":
        return re.sub(r"\\\r?\n", "", token.value[1:-1])
    return token.value


class _Builder(Transformer):
    def arguments(self, children):
        return [unquote(token) for token in children]

    def simple_attribute(self, children):
        name, value, semicolon = children
        end = (semicolon or value).end_pos
        return Attribute(name.value, [unquote(value)], False, name.start_pos, end, name.line)

    def complex_attribute(self, children):
        name, arguments, parenthesis, semicolon = children
        end = (semicolon or parenthesis).end_pos
        return Attribute(name.value, arguments or [], True, name.start_pos, end, name.line)

    def group(self, children):
        name, arguments, _, opening, *items, closing = children
        return Group(name.value, arguments or [], items, name.start_pos, closing.end_pos,
                     opening.end_pos, closing.start_pos, name.line)

    def start(self, children):
        return children


@functools.cache
def _parser():
    grammar = (Path(__file__).parent / "liberty.lark").read_text()
    return Lark(grammar, parser="lalr", transformer=_Builder(), maybe_placeholders=True)


def parse_liberty(text):
    """Library group of a Liberty text, with character offsets of every group and attribute."""
    try:
        statements = _parser().parse(text)
    except UnexpectedInput as error:
        raise LibertyError(f"line {error.line} column {error.column}: garbled Liberty: "
                           f"{str(error).splitlines()[0]}") from None
    except LarkError as error:
        raise LibertyError(f"garbled Liberty: {error}") from None
    groups = [item for item in statements if isinstance(item, Group)]
    if len(groups) != 1 or groups[0].type != "library" or len(statements) != 1:
        raise LibertyError("a Liberty file must hold exactly one library group")
    return groups[0]


@functools.lru_cache(maxsize=8)
def _parse_file(path, stamp):
    return parse_liberty(Path(path).read_text())


def parse_file(path):
    """Parsed library of a file, cached within the process while the file is unchanged."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    status = path.stat()
    return _parse_file(str(path.resolve()), (status.st_mtime_ns, status.st_size))


def numbers(text, line=0):
    """Floats of an index or values string such as "0.0186, 0.0966"."""
    fields = [part for part in re.split(r"[\s,]+", text) if part]
    try:
        return [float(part) for part in fields]
    except ValueError:
        raise LibertyError(f"line {line}: garbled number list {text!r}") from None
