import fcntl
import functools
import multiprocessing
import os
import queue
import sys
import tempfile
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from glean.spice import cache as result_cache
from glean.spice.ngspice import Result, Session, SimulationError, kit, library_path, measure_names, point_limit

__all__ = ["Deck", "RunStats", "SimulationError", "cache_key", "ngspice_version", "run_decks"]

PROGRESS_INTERVAL = 2.0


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


def run_decks(
    decks: list[Deck], jobs: int = 1, build: Path = Path("build"), progress: bool = True
) -> tuple[list[dict[str, float]], RunStats]:
    start = time.perf_counter()
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, not {jobs}")
    setup = kit()
    library_path()
    build = Path(build).resolve()
    cache = result_cache.Cache(build / "cache")
    versions_text = setup.versions.read_text()
    spiceinit_text = setup.spiceinit.read_text()
    banner = _banner()

    # cache look-up
    results: list[dict[str, float] | None] = [None] * len(decks)
    pending: dict[str, list[int]] = {}
    hits = []
    for index, deck in enumerate(decks):
        try:
            names = measure_names(deck.text)
            if not names:
                raise SimulationError("the deck has no .meas line")
            key = result_cache.key(deck.text, banner, versions_text, spiceinit_text)
        except SimulationError as error:
            raise SimulationError(f"{deck.name}: {error}") from error
        point_limit(deck.text, deck.name)
        cached = cache.load(key, names, deck.name)
        if cached is not None:
            results[index] = cached
            hits.append(deck.name)
        elif key in pending:
            pending[key].append(index)
            hits.append(deck.name)
        else:
            pending[key] = [index]

    stats = RunStats(len(decks), len(hits), 0, 0.0, 0.0, 0.0, cached_decks=hits)
    reporter = _Progress(len(decks), progress, start)
    reporter.update(stats.cache_hits, stats.cache_hits)

    if pending:
        run = build / "run"
        run.mkdir(parents=True, exist_ok=True)
        with open(run / "lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            _simulate(decks, pending, results, stats, cache, run, min(jobs, len(pending)), reporter)

    stats.wall_seconds = time.perf_counter() - start
    reporter.finish(len(decks), stats.cache_hits)
    return [dict(result) for result in results], stats


def _simulate(decks, pending, results, stats, cache, run, workers, reporter) -> None:
    for marker in run.glob("worker-*/running"):
        marker.unlink()
    context = multiprocessing.get_context("spawn")
    slots = context.Queue()
    for index in range(workers):
        slots.put(index)

    done = stats.cache_hits
    with ProcessPoolExecutor(
        workers, mp_context=context, initializer=_start_worker, initargs=(slots, str(run))
    ) as pool:
        futures = {}
        for key, indices in pending.items():
            deck = decks[indices[0]]
            futures[pool.submit(_run_deck, deck.name, deck.text)] = key
        try:
            remaining = set(futures)
            while remaining:
                finished, remaining = wait(remaining, timeout=PROGRESS_INTERVAL, return_when=FIRST_EXCEPTION)
                for future in finished:
                    key = futures[future]
                    deck = decks[pending[key][0]]
                    try:
                        result, cpu_seconds, wall_seconds = future.result()
                    except BrokenProcessPool as error:
                        raise SimulationError(f"an ngspice worker crashed while running {_crashed(run)}") from error
                    cache.store(key, deck.name, result.measures)
                    for index in pending[key]:
                        results[index] = result.measures
                    stats.add(deck.name, result, cpu_seconds, wall_seconds)
                    done += len(pending[key])
                reporter.update(done, stats.cache_hits)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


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
