import ctypes
import ctypes.util
import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY_NAMES = ("ngspice", "libngspice.so.0")
MEASURE_PRECISION = 12

_send_char = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_send_status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_controlled_exit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_send_data = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_send_init_data = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_background_running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports trouble only in free text. warnings that it recovers from
# (failed gmin stepping, a singular matrix before the transient operating
# point) must not match.
_ERROR_LINE = re.compile(
    r"error|failed!|abort|timestep too small|interrupted|can't find|cannot|could not"
    r"|not a valid|ignored|no such|unknown|not found|fatal|not parsed|aren't any",
    re.IGNORECASE,
)
_MEASURE_CARD = re.compile(r"^\.meas(?:ure)?\s+(\S+)\s+(\S+)", re.IGNORECASE)
_FAILED_CARD = re.compile(r"^\.meas(?:ure)?\s+\S+\s+(\S+).*failed!\s*$", re.IGNORECASE)
_MEASURE_RESULT = re.compile(r"^(\S+)\s*=\s*(\S+)")
_ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Kit:
    root: Path
    spiceinit: Path
    versions: Path


def kit() -> Kit:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set, so the SG13G2 kit cannot be found")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise SimulationError(f"kit folder {root} does not exist (PDK_ROOT={pdk_root})")
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"the kit's ngspice set-up file {spiceinit} is missing")
    versions = root / "versions.txt"
    if not versions.is_file():
        raise SimulationError(f"the kit's version file {versions} is missing")
    return Kit(root, spiceinit, versions)


def library_path() -> str:
    for name in LIBRARY_NAMES:
        found = ctypes.util.find_library(name) if "." not in name else name
        if not found:
            continue
        try:
            ctypes.CDLL(found)
        except OSError:
            continue
        return found
    raise SimulationError(
        f"libngspice cannot be loaded (tried {', '.join(LIBRARY_NAMES)}); install the ngspice shared library"
    )


def worker_environment() -> None:
    os.environ["PDK"] = KIT
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["NGSPICE_MEAS_PRECISION"] = str(MEASURE_PRECISION)


def measure_names(deck_text: str) -> list[str]:
    names = []
    for card in _cards(deck_text):
        match = _MEASURE_CARD.match(card)
        if match:
            names.append(match.group(2).lower())
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise SimulationError(f"measurement {', '.join(duplicates)} is defined more than once")
    return names


def _cards(deck_text: str) -> list[str]:
    cards: list[str] = []
    for line in deck_text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            cards.append(stripped)
    return cards


@dataclass
class Output:
    lines: list[tuple[str, str]] = field(default_factory=list)

    def text(self) -> str:
        return "\n".join(line for _, line in self.lines)

    def errors(self) -> list[str]:
        return [line for stream, line in self.lines if stream == "stderr" and _ERROR_LINE.search(line)] + [
            line
            for stream, line in self.lines
            if stream == "stdout"
            and re.search(r"^error|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)
        ]


def read_measures(output: Output, names: list[str], label: str) -> dict[str, float]:
    failed = []
    for stream, line in output.lines:
        match = _FAILED_CARD.match(line.strip())
        if match:
            failed.append(match.group(1).lower())

    values: dict[str, list[str]] = {}
    for stream, line in output.lines:
        match = _MEASURE_RESULT.match(line.strip())
        if stream == "stdout" and match and match.group(1).lower() in names:
            values.setdefault(match.group(1).lower(), []).append(match.group(2))

    problems = []
    measures = {}
    for name in names:
        found = values.get(name, [])
        if name in failed:
            problems.append(f"measurement {name} failed")
        elif not found:
            problems.append(f"measurement {name} gave no result")
        elif len(found) > 1:
            problems.append(f"measurement {name} gave {len(found)} results")
        else:
            try:
                value = float(found[0])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                problems.append(f"measurement {name} gave {found[0]}")
            measures[name] = value
    if problems:
        raise SimulationError(f"{label}: {'; '.join(problems)}\n{_excerpt(output)}")
    return measures


def _excerpt(output: Output, limit: int = 20) -> str:
    errors = output.errors()
    shown = errors if errors else [line for _, line in output.lines[-limit:]]
    return "\n".join("  " + line for line in shown[:limit])


class Session:
    def __init__(self, folder: Path, spiceinit: Path | None = None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.output = Output()
        self.exit_status: int | None = None

        # ngSpice_nospiceinit crashes ngspice 45, so a session without the
        # kit set-up gets an empty .spiceinit instead
        worker_environment()
        if spiceinit is not None:
            shutil.copyfile(spiceinit, self.folder / ".spiceinit")
        else:
            (self.folder / ".spiceinit").write_text("")
        os.chdir(self.folder)

        self.library = ctypes.CDLL(library_path())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int

        # ctypes callbacks must outlive the library's use of them
        self.callbacks = (
            _send_char(self._receive),
            _send_status(lambda text, ident, user: 0),
            _controlled_exit(self._exit),
            _send_data(lambda values, count, ident, user: 0),
            _send_init_data(lambda values, ident, user: 0),
            _background_running(lambda running, ident, user: 0),
        )
        status = self.library.ngSpice_Init(*self.callbacks, None)
        errors = self.output.errors()
        if status != 0 or errors or self.exit_status is not None:
            raise SimulationError("ngspice start-up failed:\n" + "\n".join("  " + line for line in errors))
        self.command("set num_threads=1")

    def _receive(self, text: bytes, ident: int, user: int) -> int:
        line = text.decode(errors="replace")
        stream, _, message = line.partition(" ")
        if stream not in ("stdout", "stderr"):
            stream, message = "stdout", line
        self.output.lines.append((stream, message))
        return 0

    def _exit(self, status: int, immediate: bool, quit: bool, ident: int, user: int) -> int:
        self.exit_status = status
        return 0

    def command(self, text: str, label: str = "ngspice") -> Output:
        if self.exit_status is not None:
            raise SimulationError(
                f"{label}: ngspice stopped earlier with status {self.exit_status} and cannot run '{text}'"
            )
        self.output = Output()
        status = self.library.ngSpice_Command(text.encode())
        if self.exit_status is not None:
            raise SimulationError(
                f"{label}: ngspice stopped with status {self.exit_status} at '{text}'\n{_excerpt(self.output)}"
            )
        if status != 0:
            raise SimulationError(f"{label}: ngspice command '{text}' returned {status}\n{_excerpt(self.output)}")
        return self.output

    def version(self) -> str:
        lines = [line.strip("* ").strip() for _, line in self.command("version -f").lines]
        return "\n".join(line for line in lines if line)

    def run(self, deck_text: str, label: str) -> tuple[dict[str, float], float]:
        names = measure_names(deck_text)
        if not names:
            raise SimulationError(f"{label}: the deck has no .meas line")
        (self.folder / "deck.sp").write_text(deck_text)
        try:
            loaded = self.command("source deck.sp", label)
            _raise_errors(loaded, label, "loading")
            finished = self.command("run", label)
            measures = read_measures(finished, names, label)
            _raise_errors(finished, label, "simulation")
            usage = self.command("rusage time", label)
            match = _ANALYSIS_TIME.search(usage.text())
            if not match:
                raise SimulationError(f"{label}: ngspice reported no analysis time\n{_excerpt(usage)}")
            return measures, float(match.group(1))
        finally:
            if self.exit_status is None:
                self.library.ngSpice_Command(b"remcirc")
                self.library.ngSpice_Command(b"destroy all")


def _raise_errors(output: Output, label: str, step: str) -> None:
    errors = output.errors()
    if errors:
        raise SimulationError(f"{label}: ngspice {step} error\n" + "\n".join("  " + line for line in errors[:20]))
