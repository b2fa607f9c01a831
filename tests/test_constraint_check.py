import json
from pathlib import Path

import pytest

from glean import kit
from glean.characterize import corner_setup
from glean.checks import constraints as check
from glean.checks.constraints import (
    CHECK_POINT, PULSE_POINT, check_cell_tasks, check_constraints, check_task, pending_items,
)
from glean.constrain import Table
from glean.measure.timing import MeasurementError, Thresholds

from constraint_fakes import Planned, finish, no_references

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12




class Bench:
    """A fake cell in which each vector passes from its own boundary up, and the runs judged on it."""

    def __init__(self):
        self.boundaries = []
        self.runs = []

    def verdict(self, context, table, vector, point, deck, values):
        self.runs.append((vector, point, deck))
        return deck.offset >= self.boundaries[vector], None


@pytest.fixture
def bench(monkeypatch):
    bench = Bench()
    monkeypatch.setattr(check, "references", no_references)
    monkeypatch.setattr(check, "verdict", bench.verdict)
    return bench


# one table at one point

INDEX_1 = [20 * PS, 50 * PS, 100 * PS, 200 * PS]
INDEX_2 = [30 * PS, 60 * PS, 120 * PS, 240 * PS]
SETUP = [
    {"constrained_edge": "rise", "first": ["D", "rise"], "second": ["CLK", "rise"], "side": {"RESET_B": 1},
     "outputs": {"Q": [0, 0, 1]}},
    {"constrained_edge": "rise", "first": ["D", "rise"], "second": ["CLK", "rise"], "side": {"RESET_B": 1},
     "outputs": {"Q": [1, 1, 1]}},
    {"constrained_edge": "rise", "first": ["D", "rise"], "second": ["CLK", "rise"], "side": {"RESET_B": 0},
     "outputs": {"Q": [0, 0, 0]}},
]
PULSE = [
    {"constrained_edge": "rise", "first": ["CLK", "rise"], "second": ["CLK", "fall"], "side": {"RESET_B": 1},
     "outputs": {"Q": [0, 0, 0]}},
]


def setup_table():
    return Table("sg13g2_dfrbp_1", 0, {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                 "rise", SETUP, INDEX_1, INDEX_2)


def pulse_table():
    return Table("sg13g2_dfrbp_1", 1, {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"},
                 "rise", PULSE, INDEX_1, [None])


def entry(value, worst, point=CHECK_POINT, columns=4):
    # every other entry is 1 ns, which every vector passes even 5 ps inside, so a check elsewhere shows
    values = [[1e-9] * columns for _ in INDEX_1]
    worsts = [[0] * columns for _ in INDEX_1]
    i, j = point
    values[i][j] = value
    worsts[i][j] = worst
    return {"values": values, "worst": worsts}


def test_a_value_that_every_vector_meets_passes(bench):
    bench.boundaries = [50 * PS, 40 * PS, 45 * PS]
    result = finish(check_task(Planned(), setup_table(), entry(52 * PS, 0), CHECK_POINT))

    assert result["passed"] and result["problems"] == []
    assert result["vectors"] == 3 and result["passing_at_value"] == 3 and result["inside_fails"]
    assert result["point"] == [1, 2] and result["worst"] == 0
    assert result["constrained_slew"] == INDEX_1[1] and result["related_slew"] == INDEX_2[2]

    assert [(vector, point) for vector, point, _ in bench.runs] == [(0, CHECK_POINT), (1, CHECK_POINT),
                                                                    (2, CHECK_POINT), (0, CHECK_POINT)]
    assert [probe.offset for _, _, probe in bench.runs] == pytest.approx([52 * PS] * 3 + [47 * PS])
    assert all((probe.first_slew, probe.second_slew) == (INDEX_1[1], INDEX_2[2]) for _, _, probe in bench.runs)


@pytest.mark.parametrize("worst, failing", [(0, 2), (2, 0)])
def test_a_side_vector_that_fails_at_the_value_is_a_miss_naming_it(bench, worst, failing):
    value = 60 * PS
    bench.boundaries = [value - 0.1 * PS] * 3
    bench.boundaries[worst] = value - 2 * PS
    bench.boundaries[failing] = value + 0.1 * PS
    result = finish(check_task(Planned(), setup_table(), entry(value, worst), CHECK_POINT))

    assert not result["passed"]
    assert result["problems"] == [f"fails at the table value for vectors [{failing}]"]
    assert result["passing_at_value"] == 2 and result["inside_fails"]


@pytest.mark.parametrize("above, miss", [(5.1, True), (4.9, False)])
def test_a_value_more_than_5_ps_above_the_boundary_is_a_miss(bench, above, miss):
    boundary = 50 * PS
    bench.boundaries = [30 * PS, boundary, 30 * PS]
    result = finish(check_task(Planned(), setup_table(), entry(boundary + above * PS, 1), CHECK_POINT))

    assert result["passing_at_value"] == 3
    assert result["inside_fails"] is not miss
    assert result["passed"] is not miss
    assert result["problems"] == (["vector 1 still passes 5 ps inside the table value"] if miss else [])


@pytest.mark.parametrize("worst", [0, 1])
def test_only_the_vector_that_set_the_value_runs_inside_it(bench, worst):
    # the other vector would pass 5 ps inside, but it did not set the value
    value = 60 * PS
    bench.boundaries = [value - 5.1 * PS, value - 5.1 * PS, 30 * PS]
    bench.boundaries[worst] = value - 4.9 * PS
    result = finish(check_task(Planned(), setup_table(), entry(value, worst), CHECK_POINT))

    assert result["passed"]
    assert [vector for vector, _, probe in bench.runs if probe.offset < value] == [worst]


def test_a_pulse_table_is_checked_at_its_third_transition(bench):
    bench.boundaries = [80 * PS]
    result = finish(check_task(Planned(), pulse_table(), entry(82 * PS, 0, PULSE_POINT, columns=1), PULSE_POINT))

    assert result["passed"]
    assert result["point"] == [2, 0]
    assert result["constrained_slew"] == INDEX_1[2] and result["related_slew"] is None
    assert len(bench.runs) == 2
    for _, point, probe in bench.runs:
        assert point == PULSE_POINT
        assert probe.first_slew == probe.second_slew == INDEX_1[2]


@pytest.mark.parametrize("worst", [-1, 3])
def test_a_worst_vector_that_the_table_lacks_raises(bench, worst):
    bench.boundaries = [50 * PS, 50 * PS, 50 * PS]
    with pytest.raises(MeasurementError, match="worst"):
        finish(check_task(Planned(), setup_table(), entry(52 * PS, worst), CHECK_POINT))


# tasks of one cell from its discovery and results

CELL = "check_flop"
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
LIBRARY = CASES / "constraint_check_flop.lib"
# the first load of the delay template in the case library, 0.002 pF
LOAD = 0.002 * 1e-12
KEYS = [
    ("D", "CLK", "setup_rising", "rise"),
    ("D", "CLK", "setup_rising", "fall"),
    ("CLK", "CLK", "min_pulse_width", "rise"),
]


def flop_vector(edge, first, second):
    return {"constrained_edge": edge, "first": first, "second": second, "side": {}, "outputs": {"Q": [0, 0, 0]}}


def flop_discovery():
    return {
        "cell": CELL,
        "ports": PORTS,
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "vectors": [flop_vector("rise", ["D", "rise"], ["CLK", "rise"]),
                         flop_vector("fall", ["D", "fall"], ["CLK", "rise"])]},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "vectors": [flop_vector("rise", ["CLK", "rise"], ["CLK", "fall"])]},
        ],
    }


def flop_entry(pin, related, timing_type, edge):
    columns = 1 if timing_type == "min_pulse_width" else 4
    return {
        "pin": pin, "related_pin": related, "timing_type": timing_type, "edge": edge,
        "values": [[70 * PS] * columns for _ in range(4)], "worst": [[0] * columns for _ in range(4)],
    }


def write_results(build, keys=KEYS, load=LOAD):
    path = build / "results" / "tt" / f"{CELL}.constraints.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"cell": CELL, "corner": "tt", "load": load, "tables": [flop_entry(*key) for key in keys]}
    path.write_text(json.dumps(record))


@pytest.fixture
def flop(tmp_path):
    build = tmp_path / "build"
    (build / "discovery").mkdir(parents=True)
    (build / "discovery" / f"{CELL}.json").write_text(json.dumps(flop_discovery()))
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(PORTS)}\n.ends\n")
    return build, netlist


def tasks_of(build, netlist):
    return check_cell_tasks(build, kit.corner("tt"), CELL, Thresholds(), 1e-9, 1e-12, LIBRARY, netlist)


def test_each_table_is_checked_at_its_own_point(flop, bench, monkeypatch):
    build, netlist = flop
    write_results(build)
    monkeypatch.setattr(check, "Context", Planned)
    bench.boundaries = [66 * PS]
    tasks = tasks_of(build, netlist)
    assert sorted(tasks) == sorted((CELL, "/".join((CELL,) + key)) for key in KEYS)

    for (_, name), task in tasks.items():
        bench.runs.clear()
        result = finish(task)
        assert result["passed"]
        if "min_pulse_width" in name:
            assert result["point"] == list(PULSE_POINT)
            assert result["constrained_slew"] == pytest.approx(100 * PS) and result["related_slew"] is None
        else:
            assert result["point"] == list(CHECK_POINT)
            assert result["constrained_slew"] == pytest.approx(50 * PS)
            assert result["related_slew"] == pytest.approx(120 * PS)
        assert {point for _, point, _ in bench.runs} == {tuple(result["point"])}


def test_a_result_that_the_discovery_does_not_list_raises(flop):
    build, netlist = flop
    write_results(build, KEYS + [("D", "CLK", "hold_rising", "rise")])
    with pytest.raises(MeasurementError, match="hold_rising.*that the discovery does not list"):
        tasks_of(build, netlist)


def test_a_table_without_a_result_raises(flop):
    build, netlist = flop
    write_results(build, KEYS[:2])
    with pytest.raises(MeasurementError, match="no results for the constraint tables.*min_pulse_width"):
        tasks_of(build, netlist)


@pytest.mark.parametrize("shift", [1.1e-18, -1.1e-18])
def test_results_measured_with_another_load_raise(flop, shift):
    build, netlist = flop
    write_results(build, load=LOAD + shift)
    with pytest.raises(MeasurementError, match="another load"):
        tasks_of(build, netlist)


@pytest.mark.parametrize("shift", [0.9e-18, -0.9e-18])
def test_a_load_within_an_attofarad_is_the_same_load(flop, shift):
    build, netlist = flop
    write_results(build, load=LOAD + shift)
    assert len(tasks_of(build, netlist)) == len(KEYS)


def test_a_missing_results_file_raises(flop):
    build, netlist = flop
    with pytest.raises(MeasurementError, match="no constraint results"):
        tasks_of(build, netlist)


def test_a_missing_discovery_raises(flop):
    build, netlist = flop
    write_results(build)
    (build / "discovery" / f"{CELL}.json").unlink()
    with pytest.raises(MeasurementError, match="no discovery file"):
        tasks_of(build, netlist)


def test_a_netlist_with_the_ports_in_another_order_raises(flop):
    build, netlist = flop
    write_results(build)
    netlist.write_text(f".subckt {CELL} D CLK Q VDD VSS\n.ends\n")
    with pytest.raises(MeasurementError, match="orders the ports D CLK Q VDD VSS differently"):
        tasks_of(build, netlist)


# the pending list

def test_pending_items_reads_only_constraint_check_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text(
        "# project:constraint-check:sg13g2_dfrbp_1/D/CLK/hold_rising/rise in a comment\n"
        "\n"
        "project:unbuilt:addon   the add-on step is not built yet\n"
        "project:constraint-checks:sg13g2_dfrbp_1/D/CLK/setup_rising/fall   a key that only starts alike\n"
        "glean:constraint-check:sg13g2_dfrbp_1/D/CLK/setup_rising/fall   another owner\n"
        "project:unbuilt:addon   project:constraint-check:sg13g2_dfrbp_1/D/CLK/removal_rising/rise in a reason\n"
        "project:constraint-check:sg13g2_dfrbp_1/D/CLK/setup_rising/rise   a listed miss\n"
        "  project:constraint-check:sg13g2_dlhq_1/D/GATE/setup_falling/fall   an indented row\n"
    )
    assert pending_items(path) == {"sg13g2_dfrbp_1/D/CLK/setup_rising/rise", "sg13g2_dlhq_1/D/GATE/setup_falling/fall"}


def test_a_missing_pending_list_raises(tmp_path):
    with pytest.raises(ValueError, match="no pending list"):
        pending_items(tmp_path / "pending")


@pytest.mark.parametrize("item", ["", "sg13g2_dfrbp_1/D/CLK"])
def test_a_garbled_constraint_check_row_raises(tmp_path, item):
    path = tmp_path / "pending"
    path.write_text(f"project:constraint-check:{item}   a garbled row\n")
    with pytest.raises(ValueError):
        pending_items(path)


# exit status, messages and written files

FLOP = "sg13g2_dfrbp_1"
SETUP_NAME = f"{FLOP}/D/CLK/setup_rising/rise"
PULSE_NAME = f"{FLOP}/CLK/CLK/min_pulse_width/rise"


def outcome(passed, pulse=False):
    failing = [] if passed else [1]
    return {
        "point": list(PULSE_POINT if pulse else CHECK_POINT),
        "constrained_slew": (100 if pulse else 50) * PS,
        "related_slew": None if pulse else 120 * PS,
        "value": (80 if pulse else 60) * PS,
        "vectors": 1 if pulse else 2,
        "passing_at_value": (1 if pulse else 2) - len(failing),
        "worst": 0,
        "inside_fails": True,
        "passed": passed,
        "problems": [] if passed else [f"fails at the table value for vectors {failing}"],
    }


@pytest.fixture(scope="module")
def tt_setup():
    return corner_setup("tt")


class Checking:
    """check_constraints with prepared results in place of the runs."""

    def __init__(self, monkeypatch, tmp_path, setup):
        self.build = tmp_path / "build"
        self.pending = tmp_path / "pending"
        self.results = {(FLOP, SETUP_NAME): outcome(True), (FLOP, PULSE_NAME): outcome(True, pulse=True)}
        self.driven = None
        monkeypatch.setattr(check, "corner_setup", lambda corner_name: setup)
        monkeypatch.setattr(check, "check_cell_tasks", self.tasks)
        monkeypatch.setattr(check, "drive", self.drive)

    def tasks(self, build, corner, cell, *rest):
        return {key: f"task for {key[1]}" for key in self.results if key[0] == cell}

    def drive(self, tasks, workers):
        self.driven = sorted(tasks)
        return {key: self.results[key] for key in tasks}

    def run(self, listed=(), write=True):
        if write:
            self.pending.write_text("# known misses\n"
                                    + "".join(f"project:constraint-check:{name}   a reason\n" for name in listed))
        return check_constraints([FLOP], "tt", 1, self.build, self.pending, "glean check constraints")


@pytest.fixture
def checking(monkeypatch, tmp_path, tt_setup):
    return Checking(monkeypatch, tmp_path, tt_setup)


def test_every_table_passing_exits_zero_and_writes_the_report(checking, capsys):
    status = checking.run()
    out, err = capsys.readouterr()
    assert status == 0 and err == ""
    assert "2 of 2 constraint tables meet their definition at the table value" in out
    assert checking.driven == sorted(checking.results)

    record = json.loads((checking.build / "checks" / "tt" / "constraints.json").read_text())
    assert record == {f"{FLOP} {name}": result for (_, name), result in checking.results.items()}
    report = (checking.build / "reports" / "constraints_tt.md").read_text()
    assert "Generated by `glean check constraints` at the tt corner" in report
    assert f"| {FLOP} | D | CLK | setup_rising | rise | 50.0, 120.0 | 60.0 | 2 of 2 | fails | pass |" in report
    assert f"| {FLOP} | CLK | CLK | min_pulse_width | rise | 100.0 | 80.0 | 1 of 1 | fails | pass |" in report


def test_a_miss_that_the_pending_list_lacks_exits_one(checking, capsys):
    checking.results[(FLOP, SETUP_NAME)] = outcome(False)
    status = checking.run()
    out, err = capsys.readouterr()
    assert status == 1
    assert f"check constraints: {SETUP_NAME} at 60.0 ps: fails at the table value for vectors [1]" in err
    assert "1 of 2 constraint tables" in out
    report = (checking.build / "reports" / "constraints_tt.md").read_text()
    assert f"| {FLOP} | D | CLK | setup_rising | rise | 50.0, 120.0 | 60.0 | 1 of 2 | fails | miss |" in report
    assert (checking.build / "checks" / "tt" / "constraints.json").is_file()


def test_a_listed_miss_exits_zero_and_is_printed_as_listed(checking, capsys):
    checking.results[(FLOP, SETUP_NAME)] = outcome(False)
    status = checking.run([SETUP_NAME])
    out, err = capsys.readouterr()
    assert status == 0 and err == ""
    assert f"listed miss: {SETUP_NAME} at 60.0 ps: fails at the table value for vectors [1]" in out


def test_a_listed_row_whose_table_passes_exits_one(checking, capsys):
    status = checking.run([SETUP_NAME])
    _, err = capsys.readouterr()
    assert status == 1
    assert f"check constraints: {SETUP_NAME} passes, so its row must leave {checking.pending}" in err


def test_a_listed_row_that_no_table_checks_exits_one(checking, capsys):
    stale = f"{FLOP}/D/CLK/hold_rising/rise"
    status = checking.run([stale])
    _, err = capsys.readouterr()
    assert status == 1
    assert f"check constraints: {checking.pending} lists {stale}, which no table checks" in err


def test_a_listed_row_of_a_cell_outside_the_run_is_left_alone(checking, capsys):
    status = checking.run(["sg13g2_dlhq_1/D/GATE/setup_falling/fall"])
    _, err = capsys.readouterr()
    assert status == 0 and err == ""


def test_a_cell_whose_tasks_cannot_be_built_exits_one_before_any_run(checking, monkeypatch, capsys):
    def broken(build, corner, cell, *rest):
        raise MeasurementError(f"{cell}: no constraint results")

    monkeypatch.setattr(check, "check_cell_tasks", broken)
    status = checking.run()
    _, err = capsys.readouterr()
    assert status == 1
    assert f"check constraints: {FLOP}: no constraint results" in err
    assert checking.driven is None
    assert not (checking.build / "reports" / "constraints_tt.md").exists()


def test_a_missing_pending_list_exits_one_before_any_run(checking, capsys):
    status = checking.run(write=False)
    _, err = capsys.readouterr()
    assert status == 1
    assert str(checking.pending) in err
    assert checking.driven is None
