import math
import os
import signal
import threading
import time
from pathlib import Path

import pytest

from glean.spice import ngspice
from glean.spice.ngspice import Result
from glean.spice.runner import Deck, RunStats, SimulationError, run_decks

CASES = Path(__file__).parent / "cases"


def case(name: str) -> str:
    return (CASES / name).read_text()


def rc_deck(resistance: str) -> Deck:
    return Deck(f"rc {resistance}", case("deck_rc.sp").replace("r1 in out 1k", f"r1 in out {resistance}"))


def rc_delay(tau: float, rise: float = 1e-12) -> float:
    return tau * math.log(2 * tau * math.expm1(rise / tau) / rise)


def test_rc_crossing_matches_the_analytic_value(tmp_path):
    results, stats = run_decks([rc_deck("1k")], build=tmp_path, progress=False)

    assert results[0]["cross"] - 1e-9 == pytest.approx(rc_delay(1e-9), rel=0.005, abs=0)
    assert results[0]["peak"] == pytest.approx(1 - math.exp(-5), rel=0.005, abs=0)
    assert (stats.decks, stats.cache_hits, stats.runs) == (1, 0, 1)
    # ngspice's analysis time is elapsed time, so under load it can pass the worker's CPU time
    assert 0 < stats.analysis_seconds <= stats.wall_seconds
    assert stats.cpu_seconds < stats.wall_seconds
    assert stats.largest_rows_deck == "rc 1k"
    assert 6000 < stats.largest_rows < stats.largest_rows_limit


def test_only_decks_that_ngspice_ran_get_a_record(tmp_path):
    _, first = run_decks([rc_deck("1k")], build=tmp_path, progress=False)
    _, second = run_decks([rc_deck("1k")], build=tmp_path, progress=False)
    _, repeated = run_decks([Deck("rc first", rc_deck("2k").text), Deck("rc again", rc_deck("2k").text)],
                            build=tmp_path, progress=False)

    (record,) = first.runs_by_deck
    assert record["deck"] == "rc 1k"
    assert (record["cpu_seconds"], record["analysis_seconds"]) == (first.cpu_seconds, first.analysis_seconds)
    assert record["rows"] == first.largest_rows
    assert 0 < record["wall_seconds"] < first.wall_seconds
    assert first.cached_decks == []
    assert (second.runs_by_deck, second.cached_decks) == ([], ["rc 1k"])
    assert [run["deck"] for run in repeated.runs_by_deck] == ["rc first"]
    assert repeated.cached_decks == ["rc again"]


def test_two_workers_return_results_in_deck_order(tmp_path):
    resistances = ["4k", "1k", "3k", "2k"]
    results, stats = run_decks([rc_deck(value) for value in resistances], jobs=2, build=tmp_path, progress=False)

    for value, result in zip(resistances, results):
        tau = float(value[:-1]) * 1e3 * 1e-12
        assert result["cross"] - 1e-9 == pytest.approx(rc_delay(tau), rel=0.005, abs=0)
    assert stats.runs == 4
    assert sorted(folder.name for folder in (tmp_path / "run").glob("worker-*")) == ["worker-0", "worker-1"]
    assert (tmp_path / "run" / "worker-1" / ".spiceinit").read_text() == ngspice.kit().spiceinit.read_text()


def test_kit_inverter_output_falls(tmp_path):
    results, _ = run_decks([Deck("inverter", case("deck_inverter.sp"))], build=tmp_path, progress=False)

    # input crosses 0.6 V at 125 ps
    assert 125e-12 < results[0]["fall"] < 300e-12


def test_failed_measurement_raises_naming_it(tmp_path):
    with pytest.raises(SimulationError, match="rc never: measurement never failed"):
        run_decks([Deck("rc never", case("deck_rc_never.sp"))], build=tmp_path, progress=False)
    assert list((tmp_path / "cache").glob("*")) == []


@pytest.mark.parametrize(
    "name, message",
    [
        ("deck_unknown_model.sp", "nokit_nmos"),
        ("deck_bad_syntax.sp", "unknown parameter"),
        ("deck_nonconvergent.sp", "Timestep too small"),
        ("deck_missing_library.sp", "nokit_models.lib"),
    ],
)
def test_broken_deck_raises(tmp_path, name, message):
    with pytest.raises(SimulationError, match=message) as error:
        run_decks([Deck(name, case(name))], build=tmp_path, progress=False)
    assert name in str(error.value)


def test_error_in_one_deck_fails_the_whole_call(tmp_path):
    decks = [rc_deck("1k"), Deck("unknown model", case("deck_unknown_model.sp")), rc_deck("2k")]
    with pytest.raises(SimulationError, match="unknown model"):
        run_decks(decks, jobs=2, build=tmp_path, progress=False)


def test_deck_without_measurement_raises(tmp_path):
    text = "\n".join(line for line in case("deck_rc.sp").splitlines() if not line.startswith(".meas"))
    with pytest.raises(SimulationError, match="no .meas line"):
        run_decks([Deck("bare", text)], build=tmp_path, progress=False)


def test_deck_past_its_limit_raises_naming_it(tmp_path):
    with pytest.raises(SimulationError, match=r"^limit past: halted at its limit of 1984 points after 1984 rows$"):
        run_decks([Deck("limit past", case("deck_limit_past.sp"))], build=tmp_path, progress=False)
    assert list((tmp_path / "cache").glob("*")) == []


def test_deck_inside_its_limit_gives_its_row_count(tmp_path):
    results, stats = run_decks([Deck("limit inside", case("deck_limit_inside.sp"))], build=tmp_path, progress=False)
    print(f"limit inside: {stats.largest_rows} rows, limit {stats.largest_rows_limit}")
    assert results[0]["peak"] == pytest.approx(0.5, rel=1e-6, abs=0)
    assert (stats.largest_rows, stats.largest_rows_limit, stats.largest_rows_deck) == (1990, 2000, "limit inside")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_row_count_is_kept_in_either_order(order):
    stats = RunStats(2, 0, 0, 0.0, 0.0, 0.0)
    runs = [("short", Result({}, 0.5, 300, 4000)), ("long", Result({}, 0.25, 900, 2000))]
    for name, result in runs[::order]:
        stats.add(name, result, 1.0, 1.5)
    assert (stats.largest_rows, stats.largest_rows_limit, stats.largest_rows_deck) == (900, 2000, "long")
    assert (stats.runs, stats.cpu_seconds, stats.analysis_seconds) == (2, 2.0, 0.75)
    assert sorted((record["deck"], record["analysis_seconds"], record["rows"]) for record in stats.runs_by_deck) == [
        ("long", 0.25, 900), ("short", 0.5, 300)
    ]
    assert {(record["cpu_seconds"], record["wall_seconds"]) for record in stats.runs_by_deck} == {(1.0, 1.5)}


def test_deck_without_tran_raises_before_any_run(tmp_path):
    text = "\n".join(line for line in case("deck_rc.sp").splitlines() if not line.startswith(".tran"))
    with pytest.raises(SimulationError, match="bare: the deck has no .tran or .dc card"):
        run_decks([rc_deck("1k"), Deck("bare", text)], build=tmp_path / "build", progress=False)
    assert not (tmp_path / "build").exists()


def test_crashed_worker_raises_naming_the_deck(tmp_path):
    marker = tmp_path / "run" / "worker-0" / "running"

    def kill_worker():
        deadline = time.monotonic() + 60
        while time.monotonic() < deadline:
            if marker.exists():
                lines = marker.read_text().splitlines()
                if lines:
                    os.kill(int(lines[0]), signal.SIGKILL)
                    return
            time.sleep(0.05)

    killer = threading.Thread(target=kill_worker)
    killer.start()
    try:
        with pytest.raises(SimulationError, match="crashed while running rc long"):
            run_decks([Deck("rc long", case("deck_rc_long.sp"))], build=tmp_path, progress=False)
    finally:
        killer.join()


def test_progress_goes_to_stderr(tmp_path, capsys):
    run_decks([rc_deck("1k")], build=tmp_path, progress=True)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice 1/1 decks, 0 cached" in captured.err


def test_unset_pdk_root_raises_before_any_run(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        run_decks([rc_deck("1k")], build=tmp_path / "build", progress=False)
    assert not (tmp_path / "build").exists()


def test_missing_spiceinit_raises_before_any_run(tmp_path, monkeypatch):
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(SimulationError, match=r"\.spiceinit"):
        run_decks([rc_deck("1k")], build=tmp_path / "build", progress=False)
    assert not (tmp_path / "build").exists()


def test_missing_library_raises_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "LIBRARY_NAMES", ("nokit_ngspice", "libnokit_ngspice.so.0"))
    with pytest.raises(SimulationError, match="libngspice cannot be loaded"):
        run_decks([rc_deck("1k")], build=tmp_path / "build", progress=False)
    assert not (tmp_path / "build").exists()


def test_jobs_below_one_is_refused(tmp_path):
    with pytest.raises(ValueError):
        run_decks([rc_deck("1k")], jobs=0, build=tmp_path, progress=False)
