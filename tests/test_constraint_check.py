import json
from pathlib import Path

import pytest

from glean import cli, kit
from glean.context import corner_setup
from glean.checks import constraints as check
from glean.checks.constraints import (
    CHECK_POINT, EVERY_RULE, PULSE_POINT, WORST_RULE, check_cell_tasks, check_constraints, check_task, entry_at,
    pending_items,
)
from glean.constrain import Table, constraint_groups
from glean.liberty.writer import library_text
from glean.measure.timing import MeasurementError, Thresholds

from constraint_fakes import Planned, finish, no_references

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FS = 1e-15


class Bench:
    """A fake cell in which each vector passes from its own boundary up, and the runs judged on it."""

    def __init__(self):
        self.boundaries = []
        self.runs = []

    def verdict(self, context, table, vector, point, deck, values):
        self.runs.append((vector, point, deck))
        return deck.offset >= self.boundaries[vector], None

    def inside(self, value):
        return [vector for vector, _, probe in self.runs if probe.offset < value]


@pytest.fixture
def bench(monkeypatch):
    bench = Bench()
    monkeypatch.setattr(check, "references", no_references)
    monkeypatch.setattr(check, "verdict", bench.verdict)
    return bench


@pytest.fixture(scope="module")
def tt_setup():
    return corner_setup("tt")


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


def test_a_value_that_every_vector_meets_passes(bench):
    bench.boundaries = [50 * PS, 40 * PS, 45 * PS]
    result = finish(check_task(Planned(), setup_table(), 52 * PS, CHECK_POINT, 0))

    assert result["passed"] and result["problems"] == []
    assert result["vectors"] == 3 and result["passing_at_value"] == 3 and result["inside_fails"]
    assert result["rule"] == WORST_RULE and result["vectors_inside"] == 1 and result["failing_inside"] == 1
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
    result = finish(check_task(Planned(), setup_table(), value, CHECK_POINT, worst))

    assert not result["passed"]
    assert result["problems"] == [f"fails at the table value for vectors [{failing}]"]
    assert result["passing_at_value"] == 2 and result["inside_fails"]


@pytest.mark.parametrize("above, miss", [(5.1, True), (4.9, False)])
def test_a_value_more_than_5_ps_above_the_boundary_is_a_miss(bench, above, miss):
    boundary = 50 * PS
    bench.boundaries = [30 * PS, boundary, 30 * PS]
    result = finish(check_task(Planned(), setup_table(), boundary + above * PS, CHECK_POINT, 1))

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
    result = finish(check_task(Planned(), setup_table(), value, CHECK_POINT, worst))

    assert result["passed"]
    assert bench.inside(value) == [worst]


@pytest.mark.parametrize("failing, passed", [([0], True), ([2], True), ([], False)])
def test_without_a_worst_vector_every_vector_runs_inside_and_one_must_fail(bench, failing, passed):
    value = 60 * PS
    bench.boundaries = [value - 5.1 * PS] * 3
    for vector in failing:
        bench.boundaries[vector] = value - 4.9 * PS
    result = finish(check_task(Planned(), setup_table(), value, CHECK_POINT))

    assert bench.inside(value) == [0, 1, 2]
    assert result["rule"] == EVERY_RULE and result["worst"] is None
    assert result["passing_at_value"] == 3 and result["vectors_inside"] == 3
    assert result["failing_inside"] == len(failing)
    assert result["inside_fails"] is passed and result["passed"] is passed
    assert result["problems"] == ([] if passed else ["all 3 vectors still pass 5 ps inside the table value"])


def test_a_pulse_table_is_checked_at_its_third_transition(bench):
    bench.boundaries = [80 * PS]
    result = finish(check_task(Planned(), pulse_table(), 82 * PS, PULSE_POINT, 0))

    assert result["passed"]
    assert result["point"] == [2, 0]
    assert result["constrained_slew"] == INDEX_1[2] and result["related_slew"] is None
    assert len(bench.runs) == 2
    for _, point, probe in bench.runs:
        assert point == PULSE_POINT
        assert probe.first_slew == probe.second_slew == INDEX_1[2]


@pytest.mark.parametrize("worst", [-1, 3, True, "0"])
def test_a_worst_vector_that_the_table_lacks_raises(worst):
    entry = {"values": [[1e-9] * 4 for _ in INDEX_1], "worst": [[0] * 4 for _ in INDEX_1], "index_1": INDEX_1,
             "index_2": INDEX_2}
    entry["worst"][1][2] = worst
    with pytest.raises(MeasurementError, match="worst"):
        entry_at("sg13g2_dfrbp_1", setup_table(), entry, CHECK_POINT, 1e-9)


def test_a_result_entry_is_found_by_its_transitions_among_added_points():
    index_1 = sorted(INDEX_1 + [35 * PS])
    entry = {"values": [[float(i * 10 + j) * PS for j in range(4)] for i in range(5)],
             "worst": [[i for j in range(4)] for i in range(5)], "index_1": index_1, "index_2": INDEX_2}
    assert entry_at("sg13g2_dfrbp_1", setup_table(), entry, CHECK_POINT, 1e-9) == (22 * PS, 2)
    del entry["index_1"][2]
    with pytest.raises(MeasurementError, match="no value"):
        entry_at("sg13g2_dfrbp_1", setup_table(), entry, CHECK_POINT, 1e-9)


# tasks of one cell from its discovery, the built library and results

CELL = "check_flop"
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
# the kit's header for this cell, with the transitions of INDEX_1 and INDEX_2
KIT_LIBRARY = CASES / "constraint_check_flop.lib"
# the first load of the delay template in the case library, 0.002 pF
LOAD = 0.002 * 1e-12
SETUP_RISE = ("D", "CLK", "setup_rising", "rise")
KEYS = [
    SETUP_RISE,
    ("D", "CLK", "setup_rising", "fall"),
    ("CLK", "CLK", "min_pulse_width", "rise"),
]


def flop_vector(edge, first, second, side=0):
    return {"constrained_edge": edge, "first": first, "second": second, "side": {"SIDE": side},
            "outputs": {"Q": [0, 0, 0]}}


def flop_discovery():
    return {
        "cell": CELL,
        "ports": PORTS,
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "vectors": [flop_vector("rise", ["D", "rise"], ["CLK", "rise"]),
                         flop_vector("rise", ["D", "rise"], ["CLK", "rise"], side=1),
                         flop_vector("fall", ["D", "fall"], ["CLK", "rise"])]},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "vectors": [flop_vector("rise", ["CLK", "rise"], ["CLK", "fall"])]},
        ],
    }


def flop_entry(pin, related, timing_type, edge):
    pulse = timing_type == "min_pulse_width"
    columns = 1 if pulse else 4
    return {
        "pin": pin, "related_pin": related, "timing_type": timing_type, "edge": edge,
        "index_1": list(INDEX_1), "index_2": None if pulse else list(INDEX_2),
        "values": [[70 * PS] * columns for _ in range(4)], "worst": [[0] * columns for _ in range(4)],
    }


def flop_record(keys=KEYS, load=LOAD):
    return {"cell": CELL, "corner": "tt", "load": load, "tables": [flop_entry(*key) for key in keys]}


def table_of(record, key):
    return next(table for table in record["tables"]
                if (table["pin"], table["related_pin"], table["timing_type"], table["edge"]) == key)


def write_results(build, record):
    path = build / "results" / "tt" / f"{CELL}.constraints.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def library_path(build):
    return build / "lib" / "tt" / "glean_sg13g2_tt.lib"


def write_library(build, header, record, cell=CELL):
    pins = {"CLK": {"direction": "input"}, "D": {"direction": "input"}, "Q": {"direction": "output"}}
    cells = [{"cell": cell, "area": 1.0, "pins": pins, "timing": constraint_groups(record)}]
    path = library_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(header, "tt", cells))


@pytest.fixture
def flop(tmp_path, tt_setup):
    build = tmp_path / "build"
    (build / "discovery").mkdir(parents=True)
    (build / "discovery" / f"{CELL}.json").write_text(json.dumps(flop_discovery()))
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(PORTS)}\n.ends\n")
    return build, netlist, tt_setup[2]


def tasks_of(build, netlist, centres=False, left_out=frozenset()):
    grid, centre = check_cell_tasks(build, kit.corner("tt"), CELL, Thresholds(), 1e-9, 1e-12, KIT_LIBRARY, netlist,
                                    library_path(build), left_out)
    return centre if centres else grid


def results_of(tasks):
    return {name.split("/", 1)[1]: finish(task) for (_, name), task in tasks.items()}


@pytest.fixture
def planned(monkeypatch, bench):
    monkeypatch.setattr(check, "Context", Planned)
    return bench


def test_each_table_is_checked_at_its_own_point(flop, planned):
    build, netlist, header = flop
    write_results(build, flop_record())
    write_library(build, header, flop_record())
    planned.boundaries = [66 * PS, 66 * PS]
    tasks = tasks_of(build, netlist)
    assert sorted(tasks) == sorted((CELL, "/".join((CELL,) + key)) for key in KEYS)

    for (_, name), task in tasks.items():
        planned.runs.clear()
        result = finish(task)
        assert result["passed"]
        if "min_pulse_width" in name:
            assert result["point"] == list(PULSE_POINT)
            assert result["constrained_slew"] == pytest.approx(100 * PS) and result["related_slew"] is None
        else:
            assert result["point"] == list(CHECK_POINT)
            assert result["constrained_slew"] == pytest.approx(50 * PS)
            assert result["related_slew"] == pytest.approx(120 * PS)
        assert {point for _, point, _ in planned.runs} == {tuple(result["point"])}


def test_the_value_is_the_library_value_at_the_point_in_seconds(flop, planned):
    # 52.3456789 ps is written as 0.0523457 ns
    build, netlist, header = flop
    record = flop_record()
    table_of(record, SETUP_RISE)["values"][1][2] = 52.3456789 * PS
    table_of(record, KEYS[2])["values"][2][0] = 81.2345678 * PS
    write_library(build, header, record)
    planned.boundaries = [0.0, 0.0]
    results = results_of(tasks_of(build, netlist))

    assert results["/".join(SETUP_RISE)]["value"] == pytest.approx(52.3457 * PS, rel=1e-12, abs=0)
    assert results["/".join(KEYS[2])]["value"] == pytest.approx(81.2346 * PS, rel=1e-12, abs=0)
    assert results["/".join(KEYS[1])]["value"] == pytest.approx(70 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("key, index, position, transitions", [
    (KEYS[2], "index_1", 2, "100 ps"),
    (SETUP_RISE, "index_2", 2, "50, 120 ps"),
])
def test_a_library_that_lacks_the_templates_transition_at_the_point_raises(flop, key, index, position, transitions):
    build, netlist, header = flop
    record = flop_record()
    for table in record["tables"]:
        if table["timing_type"] == key[2]:
            table[index] = list(table[index])
            table[index][position] += 1 * PS
    write_library(build, header, record)
    with pytest.raises(MeasurementError, match=f"{CELL} {key[0]}/{key[1]} {key[2]} .* table lacks the kit template's"
                                               f" transitions {transitions}"):
        tasks_of(build, netlist)


def test_a_table_missing_from_the_library_raises(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record(KEYS[:2]))
    with pytest.raises(MeasurementError, match="lacks the constraint tables.*min_pulse_width"):
        tasks_of(build, netlist)


def test_a_table_missing_from_the_library_and_listed_as_left_out_is_not_checked(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record(KEYS[:2]))
    left_out = {"/".join((CELL,) + KEYS[2])}
    assert len(tasks_of(build, netlist, left_out=left_out)) == 2
    assert sorted(tasks_of(build, netlist, centres=True, left_out=left_out)) == sorted(
        (CELL, f"{'/'.join((CELL,) + key)} centre {cell}") for key in KEYS[:2] for cell in ("0,0", "2,2"))


def test_a_table_listed_as_left_out_that_the_library_holds_raises(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    with pytest.raises(MeasurementError, match="which the pending list names as left out"):
        tasks_of(build, netlist, left_out={"/".join((CELL,) + KEYS[2])})


def test_every_table_is_checked_at_the_centres_of_its_first_and_last_cells(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    names = sorted(tasks_of(build, netlist, centres=True))
    assert names == sorted((CELL, f"{'/'.join((CELL,) + key)} centre {cell}") for key in KEYS
                           for cell in (("0,0", "2,0") if key[2] == "min_pulse_width" else ("0,0", "2,2")))


def test_a_library_group_that_the_discovery_does_not_list_raises(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record(KEYS + [("D", "CLK", "hold_rising", "rise")]))
    with pytest.raises(MeasurementError, match="holds constraint tables.*hold_rising.*discovery does not list"):
        tasks_of(build, netlist)


def test_a_cell_missing_from_the_library_raises(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record(), cell="other_flop")
    with pytest.raises(MeasurementError, match=f"{CELL}: the library .* has no such cell"):
        tasks_of(build, netlist)


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_a_garbled_or_missing_library_raises(flop, damage):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    path = library_path(build)
    if damage == "garbled":
        path.write_text(path.read_text().replace("timing () {", "timing () {{", 1))
    else:
        path.unlink()
    with pytest.raises(MeasurementError, match=f"{CELL}: .*glean_sg13g2_tt.lib: .*"):
        tasks_of(build, netlist)


@pytest.mark.parametrize("fresh", [True, False])
def test_matching_results_run_the_worst_vector_inside_and_others_every_vector(flop, planned, fresh):
    build, netlist, header = flop
    record = flop_record()
    table_of(record, SETUP_RISE)["worst"][1][2] = 1
    write_library(build, header, record)
    if fresh:
        write_results(build, record)
    planned.boundaries = [66 * PS, 66 * PS]
    tasks = tasks_of(build, netlist)
    planned.runs.clear()
    result = finish(tasks[(CELL, "/".join((CELL,) + SETUP_RISE))])

    assert result["passed"]
    assert planned.inside(70 * PS) == ([1] if fresh else [0, 1])
    assert result["rule"] == (WORST_RULE if fresh else EVERY_RULE)
    assert result["worst"] == (1 if fresh else None)


@pytest.mark.parametrize("shift, rule", [(0.04 * FS, WORST_RULE), (0.06 * FS, EVERY_RULE), (-0.06 * FS, EVERY_RULE)])
def test_a_result_off_the_library_value_past_its_rounding_falls_back_to_every_vector(flop, planned, shift, rule):
    # 52 ps is written as 0.052 ns, and 0.05 fs is half of its last digit
    build, netlist, header = flop
    record = flop_record()
    table_of(record, SETUP_RISE)["values"][1][2] = 52 * PS
    write_library(build, header, record)
    table_of(record, SETUP_RISE)["values"][1][2] = 52 * PS + shift
    write_results(build, record)
    planned.boundaries = [50 * PS, 50 * PS]
    results = results_of(tasks_of(build, netlist))

    assert results["/".join(SETUP_RISE)]["rule"] == rule
    assert results["/".join(SETUP_RISE)]["value"] == pytest.approx(52 * PS, rel=1e-12, abs=0)
    assert results["/".join(KEYS[1])]["rule"] == WORST_RULE


def test_a_result_that_the_discovery_does_not_list_raises(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    write_results(build, flop_record(KEYS + [("D", "CLK", "hold_rising", "rise")]))
    with pytest.raises(MeasurementError, match="hold_rising.*that the discovery does not list"):
        tasks_of(build, netlist)


def test_a_table_without_a_result_runs_every_vector_inside(flop, planned):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    write_results(build, flop_record(KEYS[:2]))
    planned.boundaries = [66 * PS, 66 * PS]
    results = results_of(tasks_of(build, netlist))
    assert [results["/".join(key)]["rule"] for key in KEYS] == [WORST_RULE, WORST_RULE, EVERY_RULE]


@pytest.mark.parametrize("shift", [1.1e-18, -1.1e-18])
def test_results_measured_with_another_load_raise(flop, shift):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    write_results(build, flop_record(load=LOAD + shift))
    with pytest.raises(MeasurementError, match="another load"):
        tasks_of(build, netlist)


@pytest.mark.parametrize("shift", [0.9e-18, -0.9e-18])
def test_a_load_within_an_attofarad_is_the_same_load(flop, shift):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    write_results(build, flop_record(load=LOAD + shift))
    assert len(tasks_of(build, netlist)) == len(KEYS)


def test_the_load_of_results_that_no_table_uses_is_not_compared(flop, planned):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    record = flop_record(load=2 * LOAD)
    for table in record["tables"]:
        i, j = CHECK_POINT if table["index_2"] else PULSE_POINT
        table["values"][i][j] = 71 * PS
    write_results(build, record)
    planned.boundaries = [66 * PS, 66 * PS]
    assert {result["rule"] for result in results_of(tasks_of(build, netlist)).values()} == {EVERY_RULE}


def test_a_missing_discovery_raises(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record())
    (build / "discovery" / f"{CELL}.json").unlink()
    with pytest.raises(MeasurementError, match="no discovery file"):
        tasks_of(build, netlist)


def test_a_netlist_with_the_ports_in_another_order_raises(flop):
    build, netlist, header = flop
    write_library(build, header, flop_record())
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
        "rule": EVERY_RULE if pulse else WORST_RULE,
        "worst": None if pulse else 0,
        "vectors_inside": 1,
        "failing_inside": 1,
        "inside_fails": True,
        "passed": passed,
        "problems": [] if passed else [f"fails at the table value for vectors {failing}"],
    }


def centre_outcome(passed):
    return {
        "cell": [0, 0], "constrained_slew": 35 * PS, "related_slew": 45 * PS, "value": 50 * PS, "low": 48 * PS,
        "high": 52 * PS, "vectors": 2, "failing_high": [] if passed else [1], "failing_low": 0, "tried_low": 1,
        "needed": None if passed else 55 * PS, "error": None if passed else 1.2, "passed": passed,
    }


class Checking:
    """check_constraints with prepared results in place of the runs."""

    def __init__(self, monkeypatch, tmp_path, setup):
        self.build = tmp_path / "build"
        self.pending = tmp_path / "pending"
        self.results = {(FLOP, SETUP_NAME): outcome(True), (FLOP, PULSE_NAME): outcome(True, pulse=True)}
        self.centres = {(FLOP, f"{SETUP_NAME} centre 0,0"): centre_outcome(True)}
        self.driven = None
        self.libraries = set()
        monkeypatch.setattr(check, "corner_setup", lambda corner_name: setup)
        monkeypatch.setattr(check, "check_cell_tasks", self.tasks)
        monkeypatch.setattr(check, "drive", self.drive)

    def tasks(self, build, corner, cell, *rest):
        self.libraries.add(rest[-2])
        return ({key: f"task for {key[1]}" for key in self.results if key[0] == cell},
                {key: f"task for {key[1]}" for key in self.centres if key[0] == cell})

    def drive(self, tasks, workers):
        self.driven = sorted(tasks)
        return {key: (self.results if key[0] == "grid" else self.centres)[key[1:]] for key in tasks}

    def run(self, listed=(), write=True, library=None):
        if write:
            self.pending.write_text("# known misses\n"
                                    + "".join(f"project:constraint-check:{name}   a reason\n" for name in listed))
        return check_constraints([FLOP], "tt", 1, self.build, self.pending, "glean check constraints", library)


@pytest.fixture
def checking(monkeypatch, tmp_path, tt_setup):
    return Checking(monkeypatch, tmp_path, tt_setup)


def test_every_table_passing_exits_zero_and_writes_the_report(checking, capsys):
    status = checking.run()
    out, err = capsys.readouterr()
    assert status == 0 and err == ""
    assert ("2 of 2 constraint tables meet their definition at the table value"
            " (1 worst from results, 1 every vector inside)") in out
    assert checking.driven == sorted([("grid",) + key for key in checking.results]
                                     + [("centre",) + key for key in checking.centres])
    assert "1 of 1 cell centres of the constraint tables are within the bound between points" in out
    assert checking.libraries == {checking.build / "lib" / "tt" / "glean_sg13g2_tt.lib"}

    record = json.loads((checking.build / "checks" / "tt" / "constraints.json").read_text())
    assert record == {f"{FLOP} {name}": result for (_, name), result in {**checking.results, **checking.centres}.items()}
    report = (checking.build / "reports" / "constraints_tt.md").read_text()
    assert (f"| {FLOP} | D | CLK | setup_rising | rise | 35.0, 45.0 | 50.0 | 48.0, 52.0 | 0 of 2 | 1 |  |  | pass |"
            in report)
    assert "Generated by `glean check constraints` at the tt corner" in report
    assert f"from the tables of `{checking.build / 'lib' / 'tt' / 'glean_sg13g2_tt.lib'}`" in report
    assert (f"| {FLOP} | D | CLK | setup_rising | rise | 50.0, 120.0 | 60.0 | 2 of 2 | worst from results | 1 of 1"
            " | pass |") in report
    assert (f"| {FLOP} | CLK | CLK | min_pulse_width | rise | 100.0 | 80.0 | 1 of 1 | every vector inside | 1 of 1"
            " | pass |") in report


def test_a_library_given_is_the_one_checked(checking, tmp_path):
    library = tmp_path / "spliced.lib"
    assert checking.run(library=library) == 0
    assert checking.libraries == {library}
    assert f"from the tables of `{library}`" in (checking.build / "reports" / "constraints_tt.md").read_text()


def test_the_command_line_passes_the_library(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(check, "check_constraints", lambda *args: calls.append(args) or 0)
    library = tmp_path / "spliced.lib"
    assert cli.main(["check", "constraints", "--library", str(library), "-j", "2", FLOP]) == 0
    assert calls == [([FLOP], "tt", 2, Path("build"), Path("signoff/pending"),
                      f"glean check constraints --corner tt --library {library} {FLOP}", library)]


def test_a_miss_that_the_pending_list_lacks_exits_one(checking, capsys):
    checking.results[(FLOP, SETUP_NAME)] = outcome(False)
    status = checking.run()
    out, err = capsys.readouterr()
    assert status == 1
    assert f"check constraints: {SETUP_NAME} at 60.0 ps: fails at the table value for vectors [1]" in err
    assert "1 of 2 constraint tables" in out
    report = (checking.build / "reports" / "constraints_tt.md").read_text()
    assert (f"| {FLOP} | D | CLK | setup_rising | rise | 50.0, 120.0 | 60.0 | 1 of 2 | worst from results | 1 of 1"
            " | miss |") in report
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


def test_a_centre_past_the_bound_fails_whatever_the_pending_list_says(checking, capsys):
    checking.centres[(FLOP, f"{SETUP_NAME} centre 0,0")] = centre_outcome(False)
    status = checking.run([SETUP_NAME])
    _, err = capsys.readouterr()
    assert status == 1
    assert "between grid points" in err and "+1.20 times the bound" in err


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
