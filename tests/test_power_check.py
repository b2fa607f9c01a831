import copy
import json
import re
from pathlib import Path

import pytest

from glean import kit
from glean.checks import power as check
from glean.checks.power import (
    HiddenTable, PowerTable, check_points, check_power, compare, hidden_points, judge, judge_hidden, plan_cell, worst,
)
from glean.context import corner_setup
from glean.liberty.header import cell_leakage, cell_power
from glean.measure.energy import row_energies
from glean.measure.timing import Point
from glean.recognition import discover
from glean.spice.runner import Deck, run_decks

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "power_check_latch.lib"
FS = 1e-15
CELL = "sg13g2_dlhq_1"
SLEWS = [value * 1e-9 for value in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)]
LOADS = [value * 1e-12 for value in (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)]


# the compare rule

@pytest.mark.parametrize("direct, table, passed", [
    (100, 104.9, True), (100, 105.1, False), (100, 95.1, True), (100, 94.9, False),
    (10, 10.9, True), (10, 11.1, False), (10, 9.1, True), (10, 8.9, False),
])
def test_the_bound_is_5_percent_of_the_direct_value_or_1_fj(direct, table, passed):
    result = compare(table * FS, 1, direct * FS)
    assert result["passed"] is passed
    assert result["error"] == pytest.approx((table - direct) * FS)
    assert result["bound"] == pytest.approx(max(0.05 * direct, 1) * FS)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_error_is_the_largest_share_of_its_bound(order):
    # 3 fJ off 100 fJ is a smaller share of its bound than 0.9 fJ off 10 fJ
    comparisons = [compare(103 * FS, 1, 100 * FS), compare(9.1 * FS, 1, 10 * FS), compare(50 * FS, 1, 50.2 * FS)]
    assert worst(comparisons[::order])["direct"] == pytest.approx(10 * FS)


def table_of(values, states=("0 rise v0",), alone=None, overlaps=()):
    points = [("interior", Point(1e-10, 1e-14)), ("last interval", Point(2e-9, 2.5e-13))]
    return PowerTable(CELL, "Q", "D", "", "rise", [(state, "GATE") for state in states],
                      list(states if alone is None else alone), points, [value * FS for value in values],
                      list(overlaps))


@pytest.mark.parametrize("event, count, passed", [(20, 2, True), (10, 2, False), (20, 1, False), (10, 1, True)])
def test_the_table_times_the_outputs_that_switch_is_the_whole_event(event, count, passed):
    result = judge(table_of([10, 10]), {"0 rise v0": [(event / count * FS, event * FS, count)] * 2})
    assert result["passed"] is passed
    assert result["shared"] == count
    assert result["points"][0]["mean"]["value"] == pytest.approx(10 * count * FS)


@pytest.mark.parametrize("counts", [((1, 1), (2, 2)), ((1, 2), (1, 2))], ids=["between states", "between points"])
def test_states_of_a_table_that_switch_different_counts_fail(counts):
    # the energies meet the table times each run's own count, so the counts alone fail the table
    direct = {state: [(10 * FS, 10 * count * FS, count) for count in row]
              for state, row in zip(("0 rise v0", "0 rise v1"), counts)}
    result = judge(table_of([10, 10], states=sorted(direct), alone=()), direct)
    assert not result["passed"] and result["shared"] is None
    assert result["problems"] == [
        "its states do not switch one number of outputs at both points"
        f" (0 rise v0 {' and '.join(map(str, counts[0]))}, 0 rise v1 {' and '.join(map(str, counts[1]))})"
    ]


@pytest.mark.parametrize("alone", [["0 rise v0", "0 rise v1"], ["0 rise v1"], ["0 rise v0"], []])
def test_a_state_the_table_holds_alone_is_judged_alone(alone):
    # the mean of 19 and 21 fJ meets the table, the 21 fJ state alone does not
    direct = {"0 rise v0": [(19 * FS, 19 * FS, 1)] * 2, "0 rise v1": [(21 * FS, 21 * FS, 1)] * 2}
    result = judge(table_of([19.9, 19.9], states=sorted(direct), alone=alone), direct)
    assert result["points"][0]["mean"]["passed"]
    assert result["passed"] is ("0 rise v1" not in alone)
    assert [entry["state"] for entry in result["points"][0]["states"]] == alone


@pytest.mark.parametrize("apart", [True, False])
def test_a_state_in_two_tables_that_differ_fails_both(apart):
    overlap = {"state": "0 rise v0", "when": "!A", "slew": 1e-10, "load": 1e-14, "values": [10 * FS, 12 * FS],
               "excess": 2.0, "differ": apart}
    result = judge(table_of([10, 10], overlaps=[overlap]), {"0 rise v0": [(10 * FS, 10 * FS, 1)] * 2})
    assert result["passed"] is not apart
    assert result["problems"] == ([
        "state 0 rise v0 is also held by the table with when !A, and at 100.0 ps and 10.00 fF the two give 10.000"
        " and 12.000 fJ"] if apart else [])


def test_the_points_lie_off_the_grid_in_both_axes():
    (_, interior), (_, last) = check_points(SLEWS, LOADS)
    assert interior.slew == pytest.approx(SLEWS[2] + 0.4 * (SLEWS[3] - SLEWS[2]))
    assert interior.load == pytest.approx(LOADS[2] + 0.4 * (LOADS[3] - LOADS[2]))
    assert last.slew == pytest.approx(SLEWS[5] + 0.6 * (SLEWS[6] - SLEWS[5]))
    assert last.load == pytest.approx(LOADS[5] + 0.6 * (LOADS[6] - LOADS[5]))


# the reader

def test_internal_power_tables_with_indices_from_the_template_and_the_group():
    found = {(entry["pin"], entry["related_pin"], entry["when"], entry["table"]): entry
             for entry in cell_power(CASES / "liberty_power.lib", "power_latch")}
    assert sorted(found) == [("GATE", "", "!D", "rise_power"), ("Q", "D", "", "fall_power"),
                             ("Q", "D", "", "rise_power"), ("Q", "GATE", "!D", "fall_power")]
    template = found[("Q", "D", "", "rise_power")]
    assert template["index_1"] == [0.02, 0.2] and template["index_2"] == [0.001, 0.01, 0.1]
    assert template["values"] == [[0.011, 0.012, 0.013], [0.021, 0.022, 0.023]]
    own = found[("Q", "GATE", "!D", "fall_power")]
    assert own["index_1"] == [0.05, 0.5] and own["index_2"] == [0.002, 0.02, 0.2]
    assert own["values"][1] == [0.041, 0.042, 0.043]
    hidden = found[("GATE", "", "!D", "rise_power")]
    assert hidden["index_2"] is None and hidden["values"] == [[0.003], [0.004]]


def test_leakage_states_in_the_library_unit_with_their_when():
    found = cell_leakage(LIBRARY, CELL)
    assert len(found) == 6
    assert found[0] == {"when": "!D&!GATE&!Q", "value": 332.489, "line": 32}
    assert cell_leakage(CASES / "liberty_power.lib", "power_latch") == []


# the inputs of one cell

@pytest.fixture(scope="module")
def latch():
    return discover(str(kit.spice_netlist()), CELL)


def write_inputs(build, discovery, text=None):
    (build / "discovery").mkdir(parents=True, exist_ok=True)
    (build / "discovery" / f"{CELL}.json").write_text(json.dumps(discovery))
    library = build / "lib" / "tt" / "glean_sg13g2_tt.lib"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(LIBRARY.read_text() if text is None else text)
    return library


def planned(build, library):
    corner, kit_lib, header, thresholds, _, _ = corner_setup("tt")
    return plan_cell(build, corner, CELL, thresholds, header.units["capacitance"], kit_lib, kit.spice_netlist(),
                     library)


def with_vector(discovery, *doubled):
    """The discovery with the first EDGE vector of arc INDEX listed twice, for each (INDEX, EDGE)."""
    copied = copy.deepcopy(discovery)
    for index, edge in doubled:
        vectors = copied["arcs"][index]["vectors"]
        vectors.append(copy.deepcopy(next(vector for vector in vectors if vector["output_edge"] == edge)))
    return copied


def test_a_state_has_one_deck_for_every_table_that_holds_it(tmp_path, latch):
    tables, decks, _, _ = planned(tmp_path, write_inputs(tmp_path, latch))

    found = {table.name: table for table, _ in tables}
    assert sorted(found) == [f"{CELL}/Q/D/-/fall", f"{CELL}/Q/D/-/rise", f"{CELL}/Q/GATE/-/fall",
                             f"{CELL}/Q/GATE/-/rise", f"{CELL}/Q/GATE/D/rise"]
    assert sorted(state for _, state, _ in decks) == ["0 fall v0", "0 rise v0", "1 fall v0", "1 rise v0"]
    assert found[f"{CELL}/Q/GATE/D/rise"].states == [("1 rise v0", "D")]
    assert found[f"{CELL}/Q/D/-/fall"].states == [("0 fall v0", "GATE")]
    assert all(table.values == [pytest.approx(16 * FS)] * 2 for table in found.values())
    _, _, leakage, _ = next(iter(decks.values()))
    assert leakage[0] == {"when": "!D&!GATE&!Q", "value": pytest.approx(332.489e-12)}


def test_the_table_without_when_holds_every_state_of_its_edge(tmp_path, latch):
    # the when D of (Q, GATE) rise holds both rise states, and (Q, D) has no when
    discovery = with_vector(latch, (0, "fall"), (1, "rise"))
    tables, decks, _, _ = planned(tmp_path, write_inputs(tmp_path, discovery))

    found = {table.name: table for table, _ in tables}
    merged = found[f"{CELL}/Q/D/-/fall"]
    assert [state for state, _ in merged.states] == ["0 fall v0", "0 fall v1"]
    assert merged.alone == ["0 fall v0", "0 fall v1"]
    held = found[f"{CELL}/Q/GATE/D/rise"]
    assert [state for state, _ in held.states] == ["1 rise v0", "1 rise v1"]
    assert held.alone == ["1 rise v0", "1 rise v1"]
    default = found[f"{CELL}/Q/GATE/-/rise"]
    assert [state for state, _ in default.states] == ["1 rise v0", "1 rise v1"] and default.alone == []
    assert found[f"{CELL}/Q/GATE/-/fall"].alone == ["1 fall v0"]
    assert len(decks) == 6


def with_gate_group(text, when, values):
    """The library with one more rise_power group of Q related to GATE, every entry at one value in pJ."""
    rows = ", ".join(['"' + ", ".join([f"{values:g}"] * 7) + '"'] * 7)
    group = (f'      internal_power () {{\n        related_pin : "GATE";\n        when : "{when}";\n'
             f"        rise_power (energy_7x7) {{\n          values ({rows});\n        }}\n      }}\n")
    opening = '      internal_power () {\n        related_pin : "GATE";\n        when : "D";\n'
    assert opening in text
    return text.replace(opening, group + opening, 1)


@pytest.mark.parametrize("value, apart", [(0.0169, False), (0.01701, True), (0.0151, False), (0.01499, True)],
                         ids=["0.9 fJ above", "1.01 fJ above", "0.9 fJ below", "1.01 fJ below"])
def test_a_state_held_by_two_whens_is_an_overlap_past_the_bound(tmp_path, latch, value, apart):
    # every table of the case holds 16 fJ, where the bound is 1 fJ; D+!D holds the rise state that D holds
    library = write_inputs(tmp_path, latch, with_gate_group(LIBRARY.read_text(), "D+!D", value))
    tables, decks, _, _ = planned(tmp_path, library)

    found = {table.name: table for table, _ in tables}
    assert len(decks) == 4
    both = (found[f"{CELL}/Q/GATE/D/rise"], found[f"{CELL}/Q/GATE/D+!D/rise"])
    assert [table.alone for table in both] == [["1 rise v0"], ["1 rise v0"]]
    assert found[f"{CELL}/Q/GATE/-/rise"].alone == []
    assert [[overlap["when"] for overlap in table.overlaps] for table in both] == [["D+!D"], ["D"]]
    assert [overlap["differ"] for table in both for overlap in table.overlaps] == [apart, apart]
    first, second = (table.overlaps[0]["values"] for table in both)
    assert first == second[::-1] and first[0] == pytest.approx(16 * FS) and first[1] == pytest.approx(value * 1e-12)


def without_group(text):
    return re.sub(r'      internal_power \(\) \{\n        related_pin : "GATE";\n        rise_power.*?\n      \}\n', "",
                  text, count=1, flags=re.S)


def with_hidden_group(text, pin, lines):
    """The library with one more internal_power group in the input pin."""
    opening = f"    pin ({pin}) {{\n      direction : input;\n"
    return text.replace(opening, opening + "".join(f"      {line}\n" for line in lines), 1)


def hidden_group(when, related="", table="passive_energy_7", values='"' + ", ".join(["0.001"] * 7) + '"'):
    return (["internal_power () {"] + ([f'  related_pin : "{related}";'] if related else []) + [f'  when : "{when}";']
            + [f"  rise_power ({table}) {{", f"    values ({values});", "  }", "}"])


@pytest.mark.parametrize("damage, says", [
    ("no group", r"lacks the internal_power tables \[\('Q', 'GATE', '', 'fall'\), \('Q', 'GATE', '', 'rise'\)\]"),
    ("group without a state", r"table sg13g2_dlhq_1/Q/GATE/-/fall matches no side state"),
    ("when without a state", r"table sg13g2_dlhq_1/Q/GATE/!D/rise holds no side state"),
    ("when of no side pin", r"table sg13g2_dlhq_1/Q/GATE/Q/rise has a when that names a pin that is no side pin"),
    ("garbled when", r"line \d+: condition 'D&' ends early"),
    ("no leakage", r"has no leakage_power group"),
    ("garbled", r"garbled Liberty"),
    ("hidden group with a related pin", r"line \d+: rise_power of input D has the related_pin GATE, which a hidden"),
    ("hidden table on two axes", r"line \d+: rise_power of input D has a second axis"),
    ("held state in no group", r"hidden GATE fall when !D&!Q lies in no internal_power group of GATE with a fall"),
    ("held state in two groups", r"hidden D rise when !GATE&!Q lies in the tables sg13g2_dlhq_1/D/-/!Q/rise and"
                                 r" sg13g2_dlhq_1/D/-/!GATE/rise"),
    ("group without a held state", r"table sg13g2_dlhq_1/D/-/GATE/rise holds no hidden entry of the discovery"),
])
def test_a_missing_or_garbled_input_fails_in_one_line_before_any_run(tmp_path, latch, monkeypatch, capsys,
                                                                     damage, says):
    discovery = latch
    text = LIBRARY.read_text()
    if damage == "no group":
        text = without_group(text)
    elif damage == "group without a state":
        discovery = copy.deepcopy(latch)
        discovery["arcs"][1]["vectors"] = [vector for vector in discovery["arcs"][1]["vectors"]
                                           if vector["output_edge"] == "rise"]
    elif damage == "when without a state":
        text = text.replace('when : "D";', 'when : "!D";')
    elif damage == "when of no side pin":
        text = text.replace('when : "D";', 'when : "Q";')
    elif damage == "garbled when":
        text = text.replace('when : "D";', 'when : "D&";')
    elif damage == "no leakage":
        text = re.sub(r"    leakage_power \(\) \{.*?\n    \}\n", "", text, flags=re.S)
    elif damage == "garbled":
        text = text.replace('when : "D";', 'when : "D"; {')
    elif damage == "hidden group with a related pin":
        text = with_hidden_group(text, "D", hidden_group("GATE", related="GATE"))
    elif damage == "hidden table on two axes":
        rows = ", ".join(['"' + ", ".join(["0.001"] * 7) + '"'] * 7)
        text = with_hidden_group(text, "D", hidden_group("GATE", table="energy_7x7", values=rows))
    elif damage == "held state in no group":
        text = text.replace('when : "(D*Q)+(!D*!Q)";', 'when : "D*Q";')
    elif damage == "held state in two groups":
        text = with_hidden_group(text, "D", hidden_group("!Q"))
    elif damage == "group without a held state":
        text = with_hidden_group(text, "D", hidden_group("GATE"))
    write_inputs(tmp_path, discovery, text)
    pending = tmp_path / "pending"
    pending.write_text("# none\n")
    monkeypatch.setattr(check, "run_decks", lambda *args, **kwargs: pytest.fail("a deck ran"))

    assert check_power([CELL], "tt", 1, tmp_path, pending, "glean check power") == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"check power: {CELL}: ")
    assert re.search(says, error)


def test_a_direct_deck_gives_one_switching_output_and_its_event_energy(tmp_path, latch):
    # about 16 fJ at the interior point and 20 fJ in the last interval in the characterisation of the cell
    _, decks, _, _ = planned(tmp_path, write_inputs(tmp_path, latch))
    row, discovery, leakage, title = next(deck for (_, state, _), deck in decks.items() if state == "0 rise v0")
    values, stats = run_decks([Deck(title, row.text)], jobs=1, build=tmp_path, progress=False)
    found = row_energies(discovery, 1.2, row, values[0], leakage, title)

    assert stats.runs == 1
    assert [count for _, _, count in found] == [1, 1]
    assert [share for share, _, _ in found] == [event for _, event, _ in found]
    assert 10 * FS < found[0][1] < found[1][1] < 30 * FS


def test_the_shared_count_of_every_table_comes_from_its_direct_runs(tmp_path, latch, capsys):
    # every table of the case holds 16 fJ, which the D->Q rise event meets only at the interior point
    pending = tmp_path / "pending"
    pending.write_text("# none\n")
    assert check_power([CELL], "tt", 2, tmp_path, pending, "glean check power", write_inputs(tmp_path, latch)) == 1

    found = json.loads((tmp_path / "checks" / "tt" / "power.json").read_text())
    assert found["runs"]["decks"] == 8
    assert found["runs"]["hidden"]["decks"] == 4 and found["runs"]["hidden"]["instances"] == 24
    assert {name: table["shared"] for name, table in found["tables"].items()} == {
        f"{CELL}/{name}": 1 for name in ("Q/D/-/fall", "Q/D/-/rise", "Q/GATE/-/fall", "Q/GATE/-/rise", "Q/GATE/D/rise",
                                         "D/-/!GATE/fall", "D/-/!GATE/rise", "GATE/-/(D*Q)+(!D*!Q)/fall",
                                         "GATE/-/(D*Q)+(!D*!Q)/rise")
    }
    rise = found["tables"][f"{CELL}/Q/D/-/rise"]["points"]
    assert rise[0]["mean"]["passed"] and not rise[1]["mean"]["passed"]
    assert "0 of 5 internal_power tables of outputs and 4 of 4 hidden tables" in capsys.readouterr().out


# hidden tables

@pytest.mark.parametrize("when", ["!GATE", ""], ids=["when", "no when"])
def test_a_hidden_group_holds_the_held_states_its_when_meets(tmp_path, latch, when):
    text = LIBRARY.read_text()
    if not when:
        text = text.replace('        when : "!GATE";\n', "")
    _, _, hidden, _ = planned(tmp_path, write_inputs(tmp_path, latch, text))

    found = {table.name: table.states for table in hidden}
    assert found == {
        f"{CELL}/D/-/{when or '-'}/fall": [("!GATE&!Q", 0), ("!GATE&Q", 2)],
        f"{CELL}/D/-/{when or '-'}/rise": [("!GATE&!Q", 1), ("!GATE&Q", 3)],
        f"{CELL}/GATE/-/(D*Q)+(!D*!Q)/fall": [("!D&!Q", 4), ("D&Q", 6)],
        f"{CELL}/GATE/-/(D*Q)+(!D*!Q)/rise": [("!D&!Q", 5), ("D&Q", 7)],
    }


def test_the_hidden_points_are_the_first_interval_centre_and_the_two_output_shares():
    (first_name, first), (interior_name, interior), (last_name, last) = hidden_points(SLEWS)
    assert (first_name, interior_name, last_name) == ("first interval", "interior", "last interval")
    assert first == pytest.approx((SLEWS[0] + SLEWS[1]) / 2)
    assert interior == pytest.approx(SLEWS[2] + 0.4 * (SLEWS[3] - SLEWS[2]))
    assert last == pytest.approx(SLEWS[5] + 0.6 * (SLEWS[6] - SLEWS[5]))


def test_every_held_state_runs_at_every_point_and_no_run_twice(tmp_path, latch):
    _, _, hidden, decks = planned(tmp_path, write_inputs(tmp_path, latch))

    slews = [slew for _, slew in hidden_points(SLEWS)]
    table = next(table for table in hidden if table.name == f"{CELL}/GATE/-/(D*Q)+(!D*!Q)/rise")
    assert table.points == [(name, pytest.approx(slew)) for (name, _), slew in zip(hidden_points(SLEWS), slews)]
    assert table.runs() == [(5, 0), (5, 1), (5, 2), (7, 0), (7, 1), (7, 2)]
    assert table.values == [pytest.approx(5.3276 * FS, abs=1e-3 * FS), pytest.approx(5.3486 * FS, abs=1e-3 * FS),
                            pytest.approx(11.2811 * FS, abs=1e-3 * FS)]
    runs = [(index, min(range(3), key=lambda position: abs(slews[position] - slew)))
            for _, _, (_, chunk, *_) in decks for index, slew in chunk]
    assert len(runs) == len(set(runs)) == 24
    assert sorted(runs) == sorted((index, position) for index in range(8) for position in range(3))
    # ordered by transition and sequence length, so that decks share a frame where the counts allow
    lengths = [len(latch["hidden"][index]["sequence"]) for index, _ in runs]
    assert sorted(set(lengths)) == [1, 2, 3]
    assert [(position, length, index) for (index, position), length in zip(runs, lengths)] == sorted(
        (position, length, index) for (index, position), length in zip(runs, lengths))
    assert [len(chunk) for _, _, (_, chunk, *_) in decks] == [7, 7, 7, 3]


def hidden_of(values):
    return HiddenTable(CELL, "D", "!GATE", "rise", [("!GATE&!Q", 1), ("!GATE&Q", 3)], hidden_points(SLEWS),
                       [value * FS for value in values])


@pytest.mark.parametrize("direct, table, passed", [
    (20, 20.9, True), (20, 21.1, False), (-0.8, 0.1, True), (-0.8, 0.3, False), (100, 104.9, True), (100, 105.1, False),
])
@pytest.mark.parametrize("position", [0, 1, 2], ids=["first interval", "interior", "last interval"])
def test_every_held_state_meets_the_hidden_table_within_5_percent_or_1_fj_at_every_point(direct, table, passed,
                                                                                         position):
    values = [30, 40, 50]
    values[position] = table
    runs = {(index, point): values[point] * FS for index in (1, 3) for point in range(3)}
    runs[(3, position)] = direct * FS
    result = judge_hidden(hidden_of(values), runs)

    assert result["passed"] is passed and result["shared"] == 1 and result["representative"] == "!GATE&!Q"
    assert [[entry["state"] for entry in point["states"]] for point in result["points"]] == [
        ["!GATE&!Q", "!GATE&Q"]] * 3
    assert result["worst"]["state"] == "!GATE&Q" and result["worst"]["point"] == hidden_points(SLEWS)[position][0]
    assert result["worst"]["error"] == pytest.approx((table - direct) * FS)
    assert bool(result["problems"]) is not passed


@pytest.mark.parametrize("missing", [(1, 0), (3, 2)])
def test_a_held_state_without_a_direct_run_at_a_point_fails(missing):
    runs = {(index, point): 10 * FS for index in (1, 3) for point in range(3)}
    del runs[missing]
    result = judge_hidden(hidden_of([10, 10, 10]), runs)
    assert not result["passed"]
    state = "!GATE&!Q" if missing[0] == 1 else "!GATE&Q"
    name, slew = hidden_points(SLEWS)[missing[1]]
    assert result["problems"] == [f"state {state} has no direct run at the {name} point ({slew * 1e12:.1f} ps)"]



# the committed library

def test_no_two_tables_of_the_committed_sg13g2_sdfbbp_1_hold_one_state_apart(tmp_path, discovered):
    cell = "sg13g2_sdfbbp_1"
    (tmp_path / "discovery").mkdir()
    (tmp_path / "discovery" / f"{cell}.json").write_text(json.dumps(discovered(cell)))
    corner, kit_lib, header, thresholds, _, _ = corner_setup("tt")
    tables, _, _, _ = plan_cell(tmp_path, corner, cell, thresholds, header.units["capacitance"], kit_lib,
                                kit.spice_netlist(), Path(__file__).resolve().parents[1] / "lib" / "glean_sg13g2_tt.lib")

    apart = sorted({tuple(sorted((table.when, overlap["when"]))) + (table.pin,) for table, _ in tables
                    for overlap in table.overlaps if overlap["differ"]})
    assert apart == []
