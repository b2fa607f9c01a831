import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from glean.spice.ngspice import SimulationError, deck_frame, point_limit
from glean.spice.runner import Deck, run_decks

CASES = Path(__file__).parent / "cases"
INVERTER = (CASES / "deck_inverter_pwl.sp").read_text()
RAMP = "pwl(0 0 100p 0 150p 1.2 600p 1.2 650p 0)"


def inverter(ramp: str, title: str = "* sg13g2 inverter driven by a pwl ramp, both output edges") -> str:
    lines = INVERTER.replace(RAMP, ramp).splitlines()
    return "\n".join([title] + lines[1:]) + "\n"


def frame(text: str) -> str:
    return deck_frame(text, point_limit(text, "frame")).key


def in_worker(function, *arguments):
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(function, *arguments).result()


def run_in_order(folder: str, texts: list[str]) -> list[tuple[bool, dict]]:
    from glean.spice.ngspice import Session, kit

    session = Session(Path(folder), kit().spiceinit)
    results = [session.run(text, f"deck {number}") for number, text in enumerate(texts)]
    return [(result.rerun, result.measures) for result in results]


def limit_twice(folder: str) -> str:
    from glean.spice.ngspice import Session, kit

    session = Session(Path(folder), kit().spiceinit)
    session.run(INVERTER, "inverter")
    try:
        session.limit(5000, "inverter")
    except SimulationError as error:
        return str(error)
    return "taken"


def test_decks_that_differ_in_title_comments_and_pwl_corners_share_a_frame():
    moved = inverter("pwl(0 0 120p 0 170p 1.2 600p 1.2 650p 0)", "* another title")
    commented = INVERTER.replace("vdd vdd 0 1.2", "* a comment\nvdd vdd 0 1.2")
    assert frame(moved) == frame(commented) == frame(INVERTER)
    assert deck_frame(moved, 100).sources == {"vin": "0 0 120p 0 170p 1.2 600p 1.2 650p 0"}


@pytest.mark.parametrize("change", [
    ("cload out 0 10f", "cload out 0 11f"),
    (".tran 1p 1n", ".tran 1p 1.1n"),
    ("val=0.24 fall=1", "val=0.24 fall=2"),
    (RAMP, "pwl(0 0 100p 0 150p 1.2 600p 1.2 650p 0 700p 0)"),
])
def test_decks_that_differ_elsewhere_or_in_their_limit_do_not(change):
    assert frame(INVERTER.replace(*change)) != frame(INVERTER)


def test_a_source_defined_twice_is_refused():
    text = INVERTER.replace("vdd vdd 0 1.2", f"vdd vdd 0 1.2\nvin in2 0 {RAMP}")
    with pytest.raises(SimulationError, match="source vin is defined more than once"):
        frame(text)


def test_an_included_file_that_changes_makes_another_frame(tmp_path):
    model = tmp_path / "model.inc"
    model.write_text("* one\n")
    text = INVERTER.replace("vdd vdd 0 1.2", f".include {model}\nvdd vdd 0 1.2")
    before = frame(text)
    model.write_text("* one, and a longer line\n")
    assert frame(text) != before


def test_a_rerun_with_an_altered_source_gives_the_measures_of_a_fresh_deck(tmp_path):
    later = inverter("pwl(0 0 130p 0 200p 1.2 560p 1.2 590p 0)")
    reruns = in_worker(run_in_order, str(tmp_path / "one"), [INVERTER, later, INVERTER])
    fresh = in_worker(run_in_order, str(tmp_path / "two"), [later])

    assert [rerun for rerun, _ in reruns] == [False, True, True]
    assert reruns[1][1] == fresh[0][1]
    assert reruns[2][1] == reruns[0][1]
    assert reruns[1][1]["fall"] - reruns[0][1]["fall"] == pytest.approx(40e-12, abs=10e-12)


def test_a_second_point_limit_on_one_circuit_is_refused(tmp_path):
    message = in_worker(limit_twice, str(tmp_path))
    assert message.startswith("inverter: the circuit already stops after")
    assert "second breakpoint" in message


def test_a_deck_that_fails_drops_its_circuit(tmp_path):
    # the second deck's input never falls, so its rise measurement fails on the circuit of the first
    never = inverter("pwl(0 0 100p 0 150p 1.2 600p 1.2 650p 1.2)")
    results = in_worker(run_after_failure, str(tmp_path), [INVERTER, never, INVERTER])
    assert results == ["deck 0: loaded", "deck 1: measurement rise failed", "deck 2: loaded"]


def run_after_failure(folder: str, texts: list[str]) -> list[str]:
    from glean.spice.ngspice import Session, kit

    session = Session(Path(folder), kit().spiceinit)
    outcomes = []
    for number, text in enumerate(texts):
        try:
            result = session.run(text, f"deck {number}")
            outcomes.append(f"deck {number}: {'rerun' if result.rerun else 'loaded'}")
        except SimulationError as error:
            outcomes.append(str(error).splitlines()[0].split("; ")[0])
    return outcomes


@pytest.mark.parametrize("jobs", [1, 2])
def test_decks_of_one_frame_rerun_on_the_worker_that_holds_it(tmp_path, jobs):
    # with two workers the second deck finds the first worker busy and the other idle, so it loads there
    ramps = [f"pwl(0 0 {100 + 10 * k}p 0 {150 + 10 * k}p 1.2 600p 1.2 650p 0)" for k in range(5)]
    decks = [Deck(f"inverter {k}", inverter(ramp)) for k, ramp in enumerate(ramps)]
    results, stats = run_decks(decks, jobs=jobs, build=tmp_path, progress=False)

    falls = [result["fall"] for result in results]
    assert falls == sorted(falls)
    assert (stats.runs, stats.reruns) == (5, 5 - jobs)


def run_with_two_kept(folder: str, texts: list[str]) -> list[tuple[bool, int]]:
    from glean.spice import ngspice

    ngspice.KEPT_CIRCUITS = 2
    session = ngspice.Session(Path(folder), ngspice.kit().spiceinit)
    outcomes = []
    for number, text in enumerate(texts):
        outcomes.append((session.run(text, f"deck {number}").rerun, len(session.circuits)))
    return outcomes


def test_the_least_recently_run_circuit_is_removed_first(tmp_path):
    first, second, third = (INVERTER.replace("cload out 0 10f", f"cload out 0 {value}f") for value in (10, 12, 14))
    outcomes = in_worker(run_with_two_kept, str(tmp_path), [first, second, first, third, first, second])
    assert outcomes == [(False, 1), (False, 2), (True, 2), (False, 2), (True, 2), (False, 2)]


def test_a_worker_is_replaced_once_it_has_loaded_its_share(tmp_path, monkeypatch):
    from glean.spice import runner

    monkeypatch.setattr(runner, "LOADS_PER_WORKER", 2)
    starts = []
    start = runner.Workers._start

    def counted(self, slot):
        starts.append(slot.index)
        start(self, slot)

    monkeypatch.setattr(runner.Workers, "_start", counted)
    decks = [Deck(f"load {value}", INVERTER.replace("cload out 0 10f", f"cload out 0 {value}f")) for value in (10, 12, 14)]
    with runner.Workers(1, tmp_path) as workers:
        for deck in decks + decks[:1]:
            workers.submit(deck).result()
        workers.submit(Deck("load 10 again", inverter(RAMP.replace("150p", "160p")))).result()
    # the third load starts the second worker, which has lost the first deck's circuit
    assert starts == [0, 0]
    assert [run["rerun"] for run in workers.stats.runs_by_deck] == [False, False, False, False]


def run_through_failures(folder: str, texts: list[str]) -> list[tuple[str, dict | None]]:
    from glean.spice.ngspice import Session, kit

    session = Session(Path(folder), kit().spiceinit)
    outcomes = []
    for number, text in enumerate(texts):
        try:
            result = session.run(text, f"deck {number}")
            outcomes.append(("rerun" if result.rerun else "loaded", result.measures))
        except SimulationError as error:
            outcomes.append((str(error).splitlines()[0].split("; ")[0], None))
    return outcomes


def test_a_middle_circuit_dropped_leaves_the_others_to_rerun_as_fresh_loads(tmp_path):
    # circuits a, b and c are loaded, b then fails on a rerun and is removed from between the other two
    loads = [INVERTER.replace("cload out 0 10f", f"cload out 0 {value}f") for value in (10, 12, 14)]
    later = "pwl(0 0 130p 0 200p 1.2 560p 1.2 590p 0)"
    failing = loads[1].replace(RAMP, "pwl(0 0 100p 0 150p 1.2 600p 1.2 650p 1.2)")
    reruns = [text.replace(RAMP, later) for text in (loads[0], loads[2])]
    outcomes = in_worker(run_through_failures, str(tmp_path / "one"), loads + [failing] + reruns)
    assert [status for status, _ in outcomes] == ["loaded", "loaded", "loaded", "deck 3: measurement rise failed",
                                                  "rerun", "rerun"]

    fresh = [in_worker(run_in_order, str(tmp_path / f"fresh {number}"), [text])[0] for number, text in enumerate(reruns)]
    assert [measures for _, measures in outcomes[4:]] == [measures for _, measures in fresh]
    assert fresh[0][1] != fresh[1][1]


def test_a_deck_with_a_param_measurement_loads_afresh_every_time(tmp_path):
    text = INVERTER.replace(".end", ".meas tran doubled param='fall*2'\n.end")
    assert deck_frame(text, point_limit(text, "param")).key is None
    results = in_worker(run_in_order, str(tmp_path), [text, text.replace(RAMP, RAMP.replace("150p", "160p")), text])
    assert [rerun for rerun, _ in results] == [False, False, False]
    assert results[0][1] == results[2][1]
    assert results[0][1]["doubled"] == pytest.approx(2 * results[0][1]["fall"], rel=1e-6)


@pytest.mark.parametrize("ramp", ["pwl(0 0 100p 0 100p 1.2)", "pwl(0 0 150p 0 100p 1.2)"])
def test_a_pwl_source_whose_times_do_not_increase_is_refused(ramp):
    with pytest.raises(SimulationError, match="its times do not increase"):
        point_limit(INVERTER.replace(RAMP, ramp), "steps back")
