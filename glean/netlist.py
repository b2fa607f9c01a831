import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from glean.files import write_text


class NetlistError(Exception):
    pass


SUFFIXES = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
    "t": 1e12,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

SEPARATOR = "."


def parse_value(text: str) -> float:
    match = NUMBER.match(text.strip())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    number, suffix = match.groups()
    scale = SUFFIXES[suffix.lower()] if suffix else 1.0
    return float(number) * scale


def load_device_table(path: Path | None = None) -> dict[str, str]:
    path = path or Path(__file__).with_name("devices.toml")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    models = table.get("models")
    if not isinstance(models, dict) or not models:
        raise NetlistError(f"{path}: no [models] table")
    polarity = {}
    for model, kind in models.items():
        if kind not in ("n", "p"):
            raise NetlistError(f"{path}: model {model} has polarity {kind!r}, expected n or p")
        polarity[model.lower()] = kind
    return polarity


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    polarity: str
    parameters: tuple[tuple[str, str], ...] = ()

    def value(self, key: str) -> float:
        for name, text in self.parameters:
            if name.lower() == key.lower():
                return parse_value(text)
        raise KeyError(f"device {self.name} has no parameter {key}")


@dataclass
class Element:
    line: int
    name: str
    nodes: list[str]
    model: str
    parameters: list[tuple[str, str]]


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    line: int
    elements: list[Element] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device]
    power: str
    ground: str

    @property
    def nets(self) -> list[str]:
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                seen.setdefault(net)
        return list(seen)


def logical_lines(text: str):
    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for marker in (" $", "\t$", ";"):
            if marker in line:
                line = line.split(marker, 1)[0].rstrip()
        pieces = [(number, token) for token in line.lstrip("+").split()]
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            pending[1].extend(pieces)
            continue
        if pending is not None:
            yield pending
        pending = (number, pieces)
    if pending is not None:
        yield pending


def join_assignments(pieces: list[tuple[int, str]]) -> list[tuple[int, str]]:
    # rejoin "w = 1u" and "w= 1u" into one token
    joined: list[tuple[int, str]] = []
    for number, token in pieces:
        if joined and (token.startswith("=") or joined[-1][1].endswith("=")):
            joined[-1] = (joined[-1][0], joined[-1][1] + token)
        else:
            joined.append((number, token))
    return joined


def split_parameters(pieces: list[tuple[int, str]]) -> tuple[list[str], list[tuple[str, str]]]:
    positional, parameters = [], []
    for number, token in join_assignments(pieces):
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text or "=" in text:
                raise NetlistError(f"line {number}: garbled parameter {token!r}")
            try:
                parse_value(text)
            except ValueError:
                raise NetlistError(f"line {number}: parameter {key} has no numeric value: {text!r}") from None
            parameters.append((key, text))
        else:
            if parameters:
                raise NetlistError(f"line {number}: node or model {token!r} after parameters")
            positional.append(token)
    return positional, parameters


def read_spice(path: Path) -> dict[str, Subcircuit]:
    text = Path(path).read_text()
    library: dict[str, Subcircuit] = {}
    current: Subcircuit | None = None
    for number, pieces in logical_lines(text):
        tokens = [token for _, token in pieces]
        line = " ".join(tokens)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1], ports, number)
            if tokens[1].lower() in library:
                raise NetlistError(f"line {number}: subcircuit {tokens[1]} defined twice")
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            library[current.name.lower()] = current
            current = None
            continue
        if keyword.startswith("."):
            if current is not None:
                raise NetlistError(f"line {number}: directive {tokens[0]} inside subcircuit {current.name}")
            continue
        if current is None:
            raise NetlistError(f"line {number}: element outside a subcircuit: {line!r}")
        kind = keyword[0]
        if kind not in ("x", "m"):
            raise NetlistError(f"line {number}: unsupported element {tokens[0]!r}")
        positional, parameters = split_parameters(pieces[1:])
        if not positional:
            raise NetlistError(f"line {number}: element {tokens[0]} has no model")
        nodes, model = positional[:-1], positional[-1]
        if kind == "m" and len(nodes) != 4:
            raise NetlistError(f"line {number}: MOS device {tokens[0]} needs 4 nodes, has {len(nodes)}")
        if not nodes:
            raise NetlistError(f"line {number}: element {tokens[0]} has no nodes")
        current.elements.append(Element(number, tokens[0], nodes, model, parameters))
    if current is not None:
        raise NetlistError(f"line {current.line}: subcircuit {current.name} has no .ends")
    return library


def flatten(library: dict[str, Subcircuit], name: str, table: dict[str, str]) -> list[Device]:
    top = library.get(name.lower())
    if top is None:
        raise NetlistError(f"cell {name} not found")
    devices: list[Device] = []

    def expand(subcircuit: Subcircuit, mapping: dict[str, str], prefix: str, stack: tuple[str, ...]):
        def net(node: str) -> str:
            if node in mapping:
                return mapping[node]
            return prefix + node

        for element in subcircuit.elements:
            model = element.model.lower()
            inner = library.get(model)
            if element.name[0].lower() == "x" and inner is not None:
                if inner.name.lower() in stack:
                    raise NetlistError(f"line {element.line}: subcircuit {inner.name} instantiates itself")
                if len(element.nodes) != len(inner.ports):
                    raise NetlistError(
                        f"line {element.line}: instance {element.name} has {len(element.nodes)} nodes, "
                        f"subcircuit {inner.name} has {len(inner.ports)} ports"
                    )
                inner_mapping = {port: net(node) for port, node in zip(inner.ports, element.nodes)}
                expand(inner, inner_mapping, prefix + element.name + SEPARATOR, stack + (model,))
                continue
            polarity = table.get(model)
            if polarity is None and len(element.nodes) < 4:
                raise NetlistError(
                    f"cell {name}: device line {element.line} ({' '.join([element.name, *element.nodes, element.model])})"
                    f" is cut short: a transistor needs 4 nodes and a model, and {element.model} is neither a"
                    " subcircuit nor a model of the device table glean/devices.toml"
                )
            if polarity is None:
                raise NetlistError(
                    f"cell {name}: device {prefix + element.name} (line {element.line}) uses model {element.model},"
                    " which is neither a subcircuit nor a model of the device table glean/devices.toml"
                )
            if len(element.nodes) != 4:
                raise NetlistError(
                    f"line {element.line}: MOS device {element.name} needs 4 nodes, has {len(element.nodes)}"
                )
            drain, gate, source, bulk = (net(node) for node in element.nodes)
            devices.append(
                Device(prefix + element.name, drain, gate, source, bulk, element.model, polarity,
                       tuple(element.parameters))
            )

    expand(top, {port: port for port in top.ports}, "", (top.name.lower(),))
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"cell {name}: device names collide after flattening")
    if not devices:
        raise NetlistError(f"cell {name}: no transistors")
    return devices


def find_supplies(name: str, ports: list[str], devices: list[Device]) -> tuple[str, str]:
    found = {}
    for polarity, label in (("p", "power"), ("n", "ground")):
        candidates = sorted({device.bulk for device in devices if device.polarity == polarity})
        if len(candidates) != 1:
            described = ", ".join(candidates) if candidates else "none"
            raise NetlistError(f"cell {name}: {label} net must be one bulk net, found {described}")
        if candidates[0] not in ports:
            raise NetlistError(f"cell {name}: {label} net {candidates[0]} is not a port")
        found[label] = candidates[0]
    if found["power"] == found["ground"]:
        raise NetlistError(f"cell {name}: power and ground are the same net {found['power']}")
    return found["power"], found["ground"]


def load_cell(path: Path, name: str, table: dict[str, str] | None = None) -> Cell:
    if not Path(path).is_file():
        raise NetlistError(f"netlist {path} does not exist")
    try:
        library = read_spice(path)
    except NetlistError as error:
        raise NetlistError(f"{path}, {error}") from None
    table = table if table is not None else load_device_table()
    top = library.get(name.lower())
    if top is None:
        raise NetlistError(f"cell {name} not found in {path}")
    devices = flatten(library, name, table)
    power, ground = find_supplies(top.name, top.ports, devices)
    return Cell(top.name, list(top.ports), devices, power, ground)


def flat_text(cell: Cell) -> str:
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        label = device.name if device.name[0].lower() == "x" else "X" + device.name
        parameters = " ".join(f"{key}={text}" for key, text in device.parameters)
        fields = [label, device.drain, device.gate, device.source, device.bulk, device.model]
        lines.append(" ".join(fields) + (" " + parameters if parameters else ""))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_flat(cell: Cell, directory: Path) -> Path:
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{cell.name}.spice"
    write_text(path, flat_text(cell))
    return path
