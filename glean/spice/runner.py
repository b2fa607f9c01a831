import fcntl
import functools
import multiprocessing
import os
import sys
import tempfile
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, Future, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from glean.spice import cache as result_cache
from glean.spice.ngspice import (
    KEPT_CIRCUITS, Result, Session, SimulationError, deck_frame, kit, library_path, measure_names, point_limit,
)

__all__ = ["Deck", "RunStats", "SimulationError", "Workers", "cache_key", "ngspice_version", "run_decks"]

PROGRESS_INTERVAL = 2.0
# ngspice 45 grows slower with every circuit that one instance removes (144 constraint decks loaded in
# one worker took 1.01 s each over the first 28 and 1.79 s over the last 28 with 8 circuits kept, but
# 1.04 and 0.75 s with all kept), so a worker is replaced once it has loaded as many circuits as it
# keeps, before it would remove one
LOADS_PER_WORKER = KEPT_CIRCUITS

@dataclass(frozen=True)
class Deck:
    name: str
    text: str


@dataclass
class RunStats:
    decks: int
    cache_hits: int
    runs: int
    cpu_seconds: float
    wall_seconds: float
    analysis_seconds: float
    largest_rows: int = 0
    largest_rows_limit: int = 0
    largest_rows_deck: str = ""
    reruns: int = 0
    runs_by_deck: list[dict] = field(default_factory=list)
    cached_decks: list[str] = field(default_factory=list)

    def add(self, name: str, result: Result, cpu_seconds: float, wall_seconds: float) -> None:
        self.runs_by_deck.append({
            "deck": name,
            "cpu_seconds": cpu_seconds,
            "wall_seconds": wall_seconds,
            "analysis_seconds": result.analysis_seconds,
            "rows": result.rows,
            "rerun": result.rerun,
        })
        self.runs += 1
        self.reruns += int(result.rerun)
        self.cpu_seconds += cpu_seconds
        self.analysis_seconds += result.analysis_seconds
        if result.rows > self.largest_rows:
            self.largest_rows = result.rows
            self.largest_rows_limit = result.limit
            self.largest_rows_deck = name


def ngspice_version() -> str:
    return _banner().splitlines()[0].split(" : ")[0].strip()


def cache_key(deck_text: str) -> str:
    setup = kit()
    return result_cache.key(deck_text, _banner(), setup.versions.read_text(), setup.spiceinit.read_text())


@functools.cache
def _banner() -> str:
    kit()
    library_path()
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(_library_banner).result()


def _library_banner() -> str:
    origin = os.getcwd()
    with tempfile.TemporaryDirectory() as folder:
        banner = Session(Path(folder)).version()
        os.chdir(origin)
    return banner


@dataclass
class _Slot:
    """One worker process and its run folder."""

    index: int
    pool: ProcessPoolExecutor | None = None
    inflight: int = 0
    loads: int = 0
    retiring: bool = False
    rotation: threading.Thread | None = None


class Workers:
    """ngspice worker processes, each with its own run folder, behind the result cache.

    Decks can be submitted one at a time while others run, so a search can send its next step as soon
    as its last one is back. A deck goes to the worker that last ran a deck of its frame, which reruns
    the loaded circuit, unless that worker is busy while another stands idle. Workers start with the
    first deck that misses the cache.
    """

    def __init__(self, jobs: int = 1, build: Path = Path("build")):
        if jobs < 1:
            raise ValueError(f"jobs must be at least 1, not {jobs}")
        setup = kit()
        library_path()
        self.jobs = jobs
        self.build = Path(build).resolve()
        self.cache = result_cache.Cache(self.build / "cache")
        self.versions_text = setup.versions.read_text()
        self.spiceinit_text = setup.spiceinit.read_text()
        self.banner = _banner()
        self.run = self.build / "run"
        self.stats = RunStats(0, 0, 0, 0.0, 0.0, 0.0)
        self.slots = [_Slot(index) for index in range(jobs)]
        self.frames: dict[str, int] = {}
        self.deferred = []
        self.lock = None
        self.closed = False
        self.pending: dict[str, Future] = {}
        self.guard = threading.RLock()
        self.started = time.perf_counter()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(cancel=error is not None)
        return False

    def close(self, cancel: bool = False) -> None:
        with self.guard:
            self.closed = True
            rotations = [slot.rotation for slot in self.slots if slot.rotation is not None]
        for rotation in rotations:
            rotation.join()
        with self.guard:
            deferred, self.deferred = self.deferred, []
        for _, _, _, result in deferred:
            result.set_exception(SimulationError("the run was stopped before this deck started"))
        for slot in self.slots:
            if slot.pool is not None:
                slot.pool.shutdown(wait=True, cancel_futures=cancel)
                slot.pool = None
        if self.lock is not None:
            self.lock.close()
            self.lock = None
        self.stats.wall_seconds = time.perf_counter() - self.started

    def _open(self) -> None:
        if self.lock is None:
            self.run.mkdir(parents=True, exist_ok=True)
            self.lock = open(self.run / "lock", "w")
            fcntl.flock(self.lock, fcntl.LOCK_EX)
            for marker in self.run.glob("worker-*/running"):
                marker.unlink()

    def _start(self, slot: _Slot) -> None:
        self._open()
        slot.pool = ProcessPoolExecutor(
            1, mp_context=multiprocessing.get_context("spawn"), initializer=_start_worker,
            initargs=(slot.index, str(self.run)),
        )
        slot.inflight = 0
        slot.loads = 0
        slot.retiring = False

    def check(self, deck: Deck) -> tuple[list[str], str, str]:
        """The deck's measurement names, cache key and frame, or an error before anything runs."""
        try:
            names = measure_names(deck.text)
            if not names:
                raise SimulationError("the deck has no .meas line")
            key = result_cache.key(deck.text, self.banner, self.versions_text, self.spiceinit_text)
        except SimulationError as error:
            raise SimulationError(f"{deck.name}: {error}") from error
        limit = point_limit(deck.text, deck.name)
        try:
            frame = deck_frame(deck.text, limit).key
        except SimulationError as error:
            raise SimulationError(f"{deck.name}: {error}") from error
        return names, key, frame

    def submit(self, deck: Deck) -> Future:
        """A future of the deck's measurements."""
        names, key, frame = self.check(deck)
        with self.guard:
            self.stats.decks += 1
            cached = self.cache.load(key, names, deck.name)
            if cached is not None or key in self.pending:
                self.stats.cache_hits += 1
                self.stats.cached_decks.append(deck.name)
            if cached is not None:
                done = Future()
                done.set_result(cached)
                return done
            if key in self.pending:
                return _copy(self.pending[key])
            result = Future()
            self.pending[key] = result
            if not self._dispatch(deck, key, frame, result):
                self.deferred.append((deck, key, frame, result))
        return result

    def _choose(self, frame: str | None) -> _Slot | None:
        open_slots = [slot for slot in self.slots if not slot.retiring]
        if not open_slots:
            return None
        idle = min(open_slots, key=lambda slot: (slot.inflight, slot.index))
        if frame is None:
            return idle
        bound = self.frames.get(frame)
        if bound is not None:
            slot = self.slots[bound]
            if not slot.retiring and (slot.inflight == 0 or idle.inflight > 0):
                return slot
        self.frames[frame] = idle.index
        return idle

    def _dispatch(self, deck, key, frame, result) -> bool:
        slot = self._choose(frame)
        if slot is None:
            return False
        if slot.pool is None:
            self._start(slot)
        slot.inflight += 1
        running = slot.pool.submit(_run_deck, deck.name, deck.text)
        running.add_done_callback(lambda future: self._finish(future, slot, key, deck.name, result))
        return True

    def _retire(self, slot: _Slot) -> None:
        # the worker takes no more decks; once its last one is back, a fresh one starts in its folder
        if not slot.retiring:
            slot.retiring = True
            for frame in [frame for frame, index in self.frames.items() if index == slot.index]:
                del self.frames[frame]
        if slot.inflight == 0 and (slot.rotation is None or not slot.rotation.is_alive()):
            slot.rotation = threading.Thread(target=self._rotate, args=(slot,))
            slot.rotation.start()

    def _rotate(self, slot: _Slot) -> None:
        slot.pool.shutdown(wait=True)
        with self.guard:
            slot.pool = None
            slot.retiring = False
            slot.loads = 0
            if self.closed:
                return
            deferred, self.deferred = self.deferred, []
            for position, (deck, key, frame, result) in enumerate(deferred):
                try:
                    dispatched = self._dispatch(deck, key, frame, result)
                except BaseException as error:
                    result.set_exception(error)
                    continue
                if not dispatched:
                    self.deferred = deferred[position:] + self.deferred
                    break

    def _finish(self, future, slot, key, name, result) -> None:
        crashed = False
        try:
            outcome, cpu_seconds, wall_seconds = future.result()
        except BrokenProcessPool:
            crashed = True
            outcome = SimulationError(f"an ngspice worker crashed while running {_crashed(self.run)}")
        except BaseException as error:
            outcome = error
        with self.guard:
            slot.inflight -= 1
            self.pending.pop(key, None)
            if not isinstance(outcome, BaseException):
                self.cache.store(key, name, outcome.measures)
                self.stats.add(name, outcome, cpu_seconds, wall_seconds)
                slot.loads += int(not outcome.rerun)
            if not self.closed and (crashed or slot.loads >= LOADS_PER_WORKER or slot.retiring):
                self._retire(slot)
        if isinstance(outcome, BaseException):
            result.set_exception(outcome)
        else:
            result.set_result(outcome.measures)


def _copy(future: Future) -> Future:
    copy = Future()

    def forward(source):
        error = source.exception()
        if error is not None:
            copy.set_exception(error)
        else:
            copy.set_result(dict(source.result()))

    future.add_done_callback(forward)
    return copy


def run_decks(
    decks: list[Deck], jobs: int = 1, build: Path = Path("build"), progress: bool = True
) -> tuple[list[dict[str, float]], RunStats]:
    start = time.perf_counter()
    reporter = _Progress(len(decks), progress, start)
    with Workers(jobs, build) as workers:
        for deck in decks:
            workers.check(deck)
        futures = [workers.submit(deck) for deck in decks]
        reporter.update(sum(future.done() for future in futures), workers.stats.cache_hits)
        remaining = set(futures)
        while remaining:
            finished, remaining = wait(remaining, timeout=PROGRESS_INTERVAL, return_when=FIRST_EXCEPTION)
            for future in finished:
                error = future.exception()
                if error is not None:
                    raise error
            reporter.update(len(futures) - len(remaining), workers.stats.cache_hits)
        results = [dict(future.result()) for future in futures]
    stats = workers.stats
    stats.wall_seconds = time.perf_counter() - start
    reporter.finish(len(decks), stats.cache_hits)
    return results, stats


def _crashed(run: Path) -> str:
    names = []
    for marker in sorted(run.glob("worker-*/running")):
        lines = marker.read_text().splitlines()
        if len(lines) > 1:
            names.append(lines[1])
    return ", ".join(names) if names else "an unknown deck"


class _Progress:
    def __init__(self, total: int, enabled: bool, start: float):
        self.total = total
        self.enabled = enabled
        self.start = start
        self.last = start

    def update(self, done: int, hits: int) -> None:
        now = time.perf_counter()
        if self.enabled and done < self.total and now - self.last >= PROGRESS_INTERVAL:
            self.last = now
            self._write(done, hits)

    def finish(self, done: int, hits: int) -> None:
        if self.enabled:
            self._write(done, hits)

    def _write(self, done: int, hits: int) -> None:
        elapsed = time.perf_counter() - self.start
        print(f"ngspice {done}/{self.total} decks, {hits} cached, {elapsed:.1f} s", file=sys.stderr, flush=True)


# worker side
_session: Session | None = None
_startup_error: SimulationError | None = None


def _start_worker(index: int, run: str) -> None:
    global _session, _startup_error
    folder = Path(run) / f"worker-{index}"
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice prints its progress straight to file descriptor 1, so that is
    # sent to a log in the run folder to keep the terminal readable
    log = os.open(folder / "ngspice.log", os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o644)
    os.dup2(log, 1)
    os.close(log)

    try:
        _session = Session(folder, kit().spiceinit)
    except SimulationError as error:
        _startup_error = error


def _run_deck(name: str, text: str) -> tuple[Result, float, float]:
    if _startup_error is not None:
        raise SimulationError(f"{name}: {_startup_error}")
    marker = _session.folder / "running"
    marker.write_text(f"{os.getpid()}\n{name}\n")
    try:
        cpu_start = time.process_time()
        wall_start = time.perf_counter()
        result = _session.run(text, name)
        return result, time.process_time() - cpu_start, time.perf_counter() - wall_start
    finally:
        marker.unlink()
