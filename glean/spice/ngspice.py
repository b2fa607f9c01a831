import ctypes
import ctypes.util
import hashlib
import math
import os
import re
import shutil
from collections import OrderedDict
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY_NAMES = ("ngspice", "libngspice.so.0")
MEASURE_PRECISION = 12
# a measurement whose name starts with this may find nothing (an expected missing crossing), and reads None
OPTIONAL_PREFIX = "may_"

# one point per pwl corner gave the narrowest spread of rows over estimate in a full build
POINTS_PER_CORNER = 1
# four times the largest rows over estimate of a full build (5.6), rounded up
FACTOR = 24
# ngspice reads the count into a 32-bit int
LARGEST_LIMIT = 2**31 - 1
# circuits that one ngspice instance keeps loaded for reruns; a constraint deck's takes about 2.6 MB
# and a delay row deck's of seven instances 12 MB
KEPT_CIRCUITS = 48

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
_DATA_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$")
_STOP_MET = re.compile(r"condition met:\s*stop", re.IGNORECASE)
_BREAKPOINT = re.compile(r"^\s*\d+\s+stop\s+after\s+(\d+)\s*$", re.MULTILINE)
_SCALE_LENGTH = re.compile(r"\b(\d+) long \[default scale\]")
_ANALYSIS_CARD = re.compile(r"^\.(tran|dc)(?:\s+(.*))?$", re.IGNORECASE)
_PWL = re.compile(r"\bpwl\s*\(([^)]*)\)", re.IGNORECASE)
_PWL_SOURCE = re.compile(r"^(v\S+)\s+(\S+)\s+(\S+)\s+pwl\s*\(([^)]*)\)\s*$", re.IGNORECASE)
_PARAMETER = re.compile(r"\bparam\s*=", re.IGNORECASE)
_CIRCUIT_LINE = re.compile(r"^(?:current\s+)?(\d+)\s+(.*)$", re.IGNORECASE)
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?s?$", re.IGNORECASE)
_SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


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


def spice_number(text: str) -> float:
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    scale = _SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def point_limit(deck_text: str, label: str) -> int:
    cards = _cards(deck_text)
    analyses = [card for card in cards if _ANALYSIS_CARD.match(card)]
    if not analyses:
        raise SimulationError(f"{label}: the deck has no .tran or .dc card")
    if len(analyses) > 1:
        raise SimulationError(f"{label}: the deck has {len(analyses)} analysis cards")

    card = analyses[0]
    kind, rest = _ANALYSIS_CARD.match(card).groups()
    try:
        fields = (rest or "").split()
        points = _transient_points(fields) if kind.lower() == "tran" else _sweep_points(fields)
    except ValueError as error:
        raise SimulationError(f"{label}: garbled .{kind.lower()} card '{card}': {error}") from error

    corners = 0
    for card in cards:
        for match in _PWL.finditer(card):
            values = [text for text in re.split(r"[\s,]+", match.group(1)) if text]
            try:
                numbers = [spice_number(text) for text in values]
                if not values or len(values) % 2:
                    raise ValueError(f"{len(values)} values")
                # ngspice only warns of such a source, and then runs a stimulus other than the one written
                times = numbers[::2]
                if any(later <= earlier for earlier, later in zip(times, times[1:])):
                    raise ValueError("its times do not increase")
            except ValueError as error:
                raise SimulationError(f"{label}: garbled pwl source in '{card}': {error}") from error
            corners += len(values) // 2

    # rounded to 12 digits first, so 6n / 1p counts 6000 points and not one more
    limit = math.ceil(float(f"{FACTOR * (points + POINTS_PER_CORNER * corners):.12g}"))
    if limit > LARGEST_LIMIT:
        raise SimulationError(f"{label}: its limit of {limit} points is more than ngspice can count")
    return limit


def _transient_points(fields: list[str]) -> float:
    if fields and fields[-1].lower() == "uic":
        fields = fields[:-1]
    if not 2 <= len(fields) <= 4:
        raise ValueError(f"{len(fields)} values where 2 to 4 are allowed")
    values = [spice_number(text) for text in fields]
    step, stop = values[:2]
    start = values[2] if len(values) > 2 else 0.0
    if step <= 0 or stop <= 0 or not 0 <= start < stop:
        raise ValueError("the step and stop must be positive and the start from 0 up to the stop")
    if len(values) > 3:
        if values[3] <= 0:
            raise ValueError("the largest step must be positive")
        largest = values[3]
    else:
        largest = min(step, (stop - start) / 50)
    return stop / largest


def _sweep_points(fields: list[str]) -> float:
    if len(fields) not in (4, 8):
        raise ValueError(f"{len(fields)} fields where 4 or 8 are allowed")
    points = 1.0
    for offset in range(0, len(fields), 4):
        start, stop, step = (spice_number(text) for text in fields[offset + 1 : offset + 4])
        if step == 0 or (stop - start) / step < 0:
            raise ValueError("the step must be nonzero and lead from the start to the stop")
        points *= math.floor((stop - start) / step + 1e-9) + 1
    return points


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
class Result:
    measures: dict[str, float]
    analysis_seconds: float
    rows: int
    limit: int
    rerun: bool = False


@dataclass(frozen=True)
class Frame:
    """A deck without its title, its comments and the corners of its pwl sources, which alter can set.

    A deck with a param= measurement has no key and is never rerun, because ngspice 45 reports every
    such measurement as failed from the second run of a circuit on.
    """

    key: str | None
    sources: dict[str, str]


def deck_frame(deck_text: str, limit: int) -> Frame:
    """The frame of a deck; decks of one frame differ only in their pwl corners and rerun one loaded circuit."""
    cards, sources = [], {}
    for card in _cards("\n".join(deck_text.splitlines()[1:])):
        match = _PWL_SOURCE.match(card)
        if not match:
            cards.append(card)
            included = re.match(r"^\.inc(?:lude)?\s+(\S+)", card, re.IGNORECASE)
            if included:
                # an included file that changes on disk makes another frame
                path = Path(included.group(1).strip("\"'"))
                state = path.stat() if path.is_file() else None
                cards.append(f"* {state.st_size} {state.st_mtime_ns}" if state else "* missing")
            continue
        name = match.group(1).lower()
        if name in sources:
            raise SimulationError(f"source {name} is defined more than once")
        sources[name] = " ".join(text for text in re.split(r"[\s,]+", match.group(4)) if text)
        cards.append(f"{match.group(1)} {match.group(2)} {match.group(3)} pwl()")
    cards.append(f"* limit {limit}")
    if any(_MEASURE_CARD.match(card) and _PARAMETER.search(card) for card in cards):
        return Frame(None, sources)
    return Frame(hashlib.sha256("\n".join(cards).encode()).hexdigest(), sources)


@dataclass
class _Circuit:
    title: str
    sources: dict[str, str | None]
    # ngspice adds up the analysis time of every run of one circuit
    analysis_seconds: float = 0.0


@dataclass
class Output:
    lines: list[tuple[str, str]] = field(default_factory=list)

    def text(self) -> str:
        return "\n".join(line for _, line in self.lines)

    def errors(self) -> list[str]:
        return [
            line for stream, line in self.lines
            if stream == "stderr" and _ERROR_LINE.search(line) and not _optional_failure(line)
        ] + [
            line
            for stream, line in self.lines
            if stream == "stdout"
            and re.search(r"^error|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)
        ]


def optional(name: str) -> bool:
    return name.lower().startswith(OPTIONAL_PREFIX)


def _optional_failure(line: str) -> bool:
    match = _FAILED_CARD.match(line.strip())
    return bool(match) and optional(match.group(1))


def read_measures(output: Output, names: list[str], label: str) -> dict[str, float | None]:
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
        if name in failed and optional(name) and not found:
            measures[name] = None
        elif name in failed:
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
        self.circuits: OrderedDict[str, _Circuit] = OrderedDict()
        self.current: str | None = None
        self.serial = 0
        self.loads = 0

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

    def run(self, deck_text: str, label: str) -> Result:
        """One deck's measures; a deck whose frame is loaded reruns that circuit with its sources altered."""
        names = measure_names(deck_text)
        if not names:
            raise SimulationError(f"{label}: the deck has no .meas line")
        limit = point_limit(deck_text, label)
        frame = deck_frame(deck_text, limit)
        if frame.key is None:
            self.serial += 1
            frame = Frame(f"once {self.serial}", frame.sources)
            once = True
        else:
            once = False
        rerun = frame.key in self.circuits
        try:
            if rerun:
                self._select(frame.key, label)
                self._alter(frame, label)
            else:
                self._load(deck_text, frame, limit, label)
            finished = self.command("run", label)
            rows = _data_rows(finished, label)
            if _STOP_MET.search(finished.text()) or rows == limit:
                self._halted(rows, limit, label)
            measures = read_measures(finished, names, label)
            _raise_errors(finished, label, "simulation")
            if rows is None:
                raise SimulationError(f"{label}: ngspice reported no data row count\n{_excerpt(finished)}")
            usage = self.command("rusage time", label)
            match = _ANALYSIS_TIME.search(usage.text())
            if not match:
                raise SimulationError(f"{label}: ngspice reported no analysis time\n{_excerpt(usage)}")
            circuit = self.circuits[frame.key]
            total = float(match.group(1))
            seconds, circuit.analysis_seconds = total - circuit.analysis_seconds, total
            if once:
                self._drop(frame.key)
            return Result(measures, seconds, rows, limit, rerun)
        except BaseException:
            self._drop(frame.key)
            raise
        finally:
            if self.exit_status is None:
                self.library.ngSpice_Command(b"destroy all")

    def limit(self, points: int, label: str) -> None:
        """The point limit of the current circuit, which is set once: a second stop after adds a breakpoint."""
        standing = _BREAKPOINT.findall(self.command("status", label).text())
        if standing:
            raise SimulationError(
                f"{label}: the circuit already stops after {', '.join(standing)} points, and a second stop after"
                " would add a second breakpoint"
            )
        self.command(f"stop after {points}", label)
        status = self.command("status", label)
        if _BREAKPOINT.findall(status.text()) != [str(points)]:
            raise SimulationError(f"{label}: ngspice did not take the limit of {points} points\n{_excerpt(status)}")

    def _load(self, deck_text: str, frame: Frame, limit: int, label: str) -> None:
        while len(self.circuits) >= KEPT_CIRCUITS:
            self._drop(next(iter(self.circuits)))
        self.serial += 1
        title = f"glean circuit {self.serial}:"
        lines = deck_text.splitlines()
        (self.folder / "deck.sp").write_text("\n".join([f"* {title} {lines[0].lstrip('* ')}"] + lines[1:]) + "\n")
        self.current = None
        loaded = self.command("source deck.sp", label)
        self.circuits[frame.key] = _Circuit(title, dict(frame.sources))
        self.current = frame.key
        self.loads += 1
        _raise_errors(loaded, label, "loading")
        self.limit(limit, label)

    def _select(self, key: str, label: str) -> None:
        self.circuits.move_to_end(key)
        if self.current == key:
            return
        title = self.circuits[key].title
        listing = self.command("setcirc", label)
        numbers = []
        for _, line in listing.lines:
            match = _CIRCUIT_LINE.match(line.strip())
            if match and match.group(2).lstrip("* ").startswith(title):
                numbers.append(match.group(1))
        if len(numbers) != 1:
            raise SimulationError(f"{label}: ngspice lists {len(numbers)} circuits titled '{title}'\n{_excerpt(listing)}")
        self.current = None
        _raise_errors(self.command(f"setcirc {numbers[0]}", label), label, "circuit selection")
        self.current = key

    def _alter(self, frame: Frame, label: str) -> None:
        circuit = self.circuits[frame.key]
        for name, values in frame.sources.items():
            if circuit.sources.get(name) == values:
                continue
            # the circuit is dropped if alter fails, so a half-altered one is never rerun
            circuit.sources[name] = None
            _raise_errors(self.command(f"alter @{name}[pwl] = [ {values} ]", label), label, f"alter of {name}")
            circuit.sources[name] = values

    def _drop(self, key: str) -> None:
        if key not in self.circuits:
            return
        try:
            if self.exit_status is None:
                self._select(key, "drop")
                self.library.ngSpice_Command(b"remcirc")
        except SimulationError:
            pass
        finally:
            del self.circuits[key]
            self.current = None

    def _halted(self, rows: int | None, limit: int, label: str) -> None:
        if rows is None:
            match = _SCALE_LENGTH.search(self.command("display", label).text())
            count = match.group(1) if match else "an unread number of"
        else:
            # a stop met on the last row stays pending and would halt the next
            # run at its first point, so resume spends it while the breakpoint
            # still bounds the run
            count = str(rows)
            self.command("resume", label)
        raise SimulationError(f"{label}: halted at its limit of {limit} points after {count} rows")


def _data_rows(output: Output, label: str) -> int | None:
    counts = [int(match.group(1)) for _, line in output.lines if (match := _DATA_ROWS.match(line.strip()))]
    if len(counts) > 1:
        raise SimulationError(f"{label}: ngspice reported {len(counts)} data row counts")
    return counts[0] if counts else None


def _raise_errors(output: Output, label: str, step: str) -> None:
    errors = output.errors()
    if errors:
        raise SimulationError(f"{label}: ngspice {step} error\n" + "\n".join("  " + line for line in errors[:20]))
