import hashlib
import json
import math
import os
import re
from pathlib import Path

from glean.spice.ngspice import SimulationError, optional

_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?P<path>\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)


def expand_includes(text: str, origin: Path | None = None, stack: tuple[Path, ...] = ()) -> str:
    lines = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group("path").strip("\"'"))
        if not path.is_absolute():
            if origin is None:
                raise SimulationError(f"included file {path} must be given by absolute path")
            path = origin.parent / path
        path = path.resolve()
        if path in stack:
            raise SimulationError(f"file {path} includes itself")
        try:
            content = path.read_text()
        except OSError as error:
            raise SimulationError(f"included file {path} cannot be read: {error}") from error
        # name the file by its content, so that a copy of the project in another folder shares the key
        digest = hashlib.sha256(content.encode()).hexdigest()
        lines.append(f"* begin {digest}")
        lines.append(expand_includes(content, path, stack + (path,)))
        lines.append(f"* end {digest}")
    return "\n".join(lines)


def key(deck_text: str, version: str, versions_text: str, spiceinit_text: str) -> str:
    digest = hashlib.sha256()
    for part in (version, versions_text, spiceinit_text, expand_includes(deck_text)):
        data = part.encode()
        digest.update(len(data).to_bytes(8, "little"))
        digest.update(data)
    return digest.hexdigest()


class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / f"{key}.json"

    def load(self, key: str, names: list[str], label: str) -> dict[str, float | None] | None:
        path = self.path(key)
        if not path.exists():
            return None
        try:
            measures = json.loads(path.read_text())["measures"]
            values = {
                name: None if measures[name] is None and optional(name) else float(measures[name]) for name in names
            }
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SimulationError(f"{label}: cache entry {path} is unreadable ({error}); delete it") from error
        if set(measures) != set(names) or not all(value is None or math.isfinite(value) for value in values.values()):
            raise SimulationError(f"{label}: cache entry {path} does not match the deck's measurements; delete it")
        return values

    def store(self, key: str, label: str, measures: dict[str, float]) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.path(key)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"deck": label, "measures": measures}, indent=1, sort_keys=True))
        os.replace(temporary, path)
