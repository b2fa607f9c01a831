import fcntl
import functools
import multiprocessing
import os
import queue
import sys
import tempfile
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, Future, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from glean.spice import cache as result_cache
from glean.spice.ngspice import Result, Session, SimulationError, kit, library_path, measure_names, point_limit

__all__ = ["Deck", "RunStats", "SimulationError", "Workers", "cache_key", "ngspice_version", "run_decks"]

PROGRESS_INTERVAL = 2.0
# ngspice 45 grows slower with every deck that one instance runs (0.45 s a deck at first, 1.9 s after 180
# decks of sg13g2_dllrq_1), so the pool is replaced after this many decks a worker
DECKS_PER_WORKER = 15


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
    runs_by_deck: list[dict] = field(default_factory=list)
    cached_decks: list[str] = field(default_factory=list)

    def add(self, name: str, result: Result, cpu_seconds: float, wall_seconds: float) -> None:
        self.runs_by_deck.append({
            "deck": name,
            "cpu_seconds": cpu_seconds,
            "wall_seconds": wall_seconds,
            "analysis_seconds": result.analysis_seconds,
            "rows": result.rows,
        })
        self.runs += 1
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


class Workers:
    """ngspice worker processes, each with its own run folder, behind the result cache.

    Decks can be submitted one at a time while others run, so a search can send its next step as soon
    as its last one is back. The pool starts with the first deck that misses the cache.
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
        self.pool = None
        self.slots = None
        self.in_pool = 0
        self.inflight = 0
        self.rotating = False
        self.rotation = None
        self.deferred = []
        self.lock = None
        self.pending: dict[str, Future] = {}
        self.guard = threading.RLock()
        self.started = time.perf_counter()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(cancel=error is not None)
        return False

    def close(self, cancel: bool = False) -> None:
        if self.rotation is not None:
            self.rotation.join()
        with self.guard:
            deferred, self.deferred = self.deferred, []
        for _, _, result in deferred:
            result.set_exception(SimulationError("the run was stopped before this deck started"))
        if self.pool is not None:
            self.pool.shutdown(wait=True, cancel_futures=cancel)
            self.pool = None
        if self.lock is not None:
            self.lock.close()
            self.lock = None
        self.stats.wall_seconds = time.perf_counter() - self.started

    def _start(self) -> None:
        if self.lock is None:
            self.run.mkdir(parents=True, exist_ok=True)
            self.lock = open(self.run / "lock", "w")
            fcntl.flock(self.lock, fcntl.LOCK_EX)
            for marker in self.run.glob("worker-*/running"):
                marker.unlink()
        context = multiprocessing.get_context("spawn")
        # workers start as decks come, so the queue is kept as long as its pool
        self.slots = context.Queue()
        for index in range(self.jobs):
            self.slots.put(index)
        self.in_pool = 0
        self.pool = ProcessPoolExecutor(
            self.jobs, mp_context=context, initializer=_start_worker, initargs=(self.slots, str(self.run))
        )

    def check(self, deck: Deck) -> tuple[list[str], str]:
        """The deck's measurement names and cache key, or an error before anything runs."""
        try:
            names = measure_names(deck.text)
            if not names:
                raise SimulationError("the deck has no .meas line")
            key = result_cache.key(deck.text, self.banner, self.versions_text, self.spiceinit_text)
        except SimulationError as error:
            raise SimulationError(f"{deck.name}: {error}") from error
        point_limit(deck.text, deck.name)
        return names, key

    def submit(self, deck: Deck) -> Future:
        """A future of the deck's measurements."""
        names, key = self.check(deck)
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
            if self.pool is None:
                self._start()
            if self.rotating or self.in_pool >= self.jobs * DECKS_PER_WORKER:
                self.deferred.append((deck, key, result))
                self._retire()
            else:
                self._dispatch(deck, key, result)
        return result

    def _dispatch(self, deck, key, result) -> None:
        self.in_pool += 1
        self.inflight += 1
        running = self.pool.submit(_run_deck, deck.name, deck.text)
        running.add_done_callback(lambda future: self._finish(future, key, deck.name, result))

    def _retire(self) -> None:
        # the pool takes no more decks; once its last one is back, a fresh pool takes the deferred ones
        self.rotating = True
        if self.inflight == 0 and (self.rotation is None or not self.rotation.is_alive()):
            self.rotation = threading.Thread(target=self._rotate)
            self.rotation.start()

    def _rotate(self) -> None:
        self.pool.shutdown(wait=True)
        with self.guard:
            deferred, self.deferred = self.deferred, []
            self.rotating = False
            try:
                self._start()
            except BaseException as error:
                for _, _, result in deferred:
                    result.set_exception(error)
                return
            for position, (deck, key, result) in enumerate(deferred):
                if self.in_pool >= self.jobs * DECKS_PER_WORKER:
                    self.deferred = deferred[position:] + self.deferred
                    self.rotating = True
                    break
                self._dispatch(deck, key, result)

    def _finish(self, future, key, name, result) -> None:
        try:
            outcome, cpu_seconds, wall_seconds = future.result()
        except BrokenProcessPool:
            outcome = SimulationError(f"an ngspice worker crashed while running {_crashed(self.run)}")
        except BaseException as error:
            outcome = error
        with self.guard:
            self.inflight -= 1
            self.pending.pop(key, None)
            if not isinstance(outcome, BaseException):
                self.cache.store(key, name, outcome.measures)
                self.stats.add(name, outcome, cpu_seconds, wall_seconds)
            if self.rotating and self.inflight == 0:
                self.rotation = threading.Thread(target=self._rotate)
                self.rotation.start()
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


def _start_worker(slots, run: str) -> None:
    global _session, _startup_error
    try:
        index = slots.get(timeout=10)
    except queue.Empty:
        _startup_error = SimulationError("no free run folder for a new ngspice worker")
        return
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
