import pytest

from glean import kit
from glean.context import thresholds_of
from glean.liberty.header import cell_indices, read_header
from glean.measure.static import capacitance_deck, leakage_deck, read_capacitance, read_leakage
from glean.measure.timing import Point, delay_deck, read_delays
from glean.recognition import discover
from glean.spice.runner import Deck, run_decks

CELL = "sg13g2_dlhq_1"
TT = kit.corner("tt")
AGREEMENT = 0.005


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    discovery = discover(kit.spice_netlist(), CELL, folder)
    netlist = str((folder / f"{CELL}.spice").resolve())
    library = kit.liberty("tt")
    header = read_header(library)
    indices = cell_indices(library, CELL)["delay"]
    slews = [value * header.units["time"] for value in indices["index_1"]]
    loads = [value * header.units["capacitance"] for value in indices["index_2"]]
    return discovery, netlist, thresholds_of(header), slews, loads


def run(build, decks):
    results, _ = run_decks([Deck(name, text) for name, text in decks.items()], jobs=1, build=build, progress=False)
    return results


def test_delay_row_against_one_point(setup, tmp_path):
    discovery, netlist, thresholds, slews, loads = setup
    arc = next(arc for arc in discovery["arcs"] if arc["related_pin"] == "GATE")
    vector = next(vector for vector in arc["vectors"] if vector["output_edge"] == "rise")
    slew = slews[len(slews) // 2]
    middle = len(loads) // 2
    points = [Point(slew, load) for load in loads]
    row = delay_deck(discovery, TT, netlist, arc, vector, points, thresholds, "row", loads[0])
    point = delay_deck(discovery, TT, netlist, arc, vector, [Point(slew, loads[middle])], thresholds, "point", loads[0])
    batched, alone = run(tmp_path, {"row": row.text, "point": point.text})

    delay, transition = read_delays(row, batched, TT.vdd, "row")[middle]
    [(single_delay, single_transition)] = read_delays(point, alone, TT.vdd, "point")
    assert single_delay == pytest.approx(delay, rel=AGREEMENT, abs=0)
    assert single_transition == pytest.approx(transition, rel=AGREEMENT, abs=0)


def test_pooled_column_against_one_point(setup, tmp_path):
    discovery, netlist, thresholds, slews, loads = setup
    arc = next(arc for arc in discovery["arcs"] if arc["related_pin"] == "D")
    vector = next(vector for vector in arc["vectors"] if vector["output_edge"] == "fall")
    load = (loads[0] + loads[1]) / 2
    points = [Point(slew, load) for slew in slews]
    column = delay_deck(discovery, TT, netlist, arc, vector, points, thresholds, "column", loads[0])
    point = delay_deck(discovery, TT, netlist, arc, vector, [points[-2]], thresholds, "point", loads[0])
    pooled, alone = run(tmp_path, {"column": column.text, "point": point.text})

    delay, transition = read_delays(column, pooled, TT.vdd, "column")[-2]
    [(single_delay, single_transition)] = read_delays(point, alone, TT.vdd, "point")
    assert single_delay == pytest.approx(delay, rel=AGREEMENT, abs=0)
    assert single_transition == pytest.approx(transition, rel=AGREEMENT, abs=0)


def test_capacitance_against_one_state_per_edge(setup, tmp_path):
    discovery, netlist, thresholds, slews, _ = setup
    text, edges = capacitance_deck(discovery, TT, netlist, "GATE", slews[0], thresholds, "all states")
    rise, fall = edges.index("rise"), edges.index("fall")
    pair = dict(discovery, states=[discovery["states"][rise], discovery["states"][fall]])
    pair_text, pair_edges = capacitance_deck(pair, TT, netlist, "GATE", slews[0], thresholds, "two states")
    batched, alone = run(tmp_path, {"all states": text, "two states": pair_text})

    # read every state first, so a missing charge fails here
    read_capacitance(batched, edges, TT.vdd, "all states")
    picked = {"q0": batched[f"q{rise}"], "q1": batched[f"q{fall}"]}
    expected = read_capacitance(picked, ["rise", "fall"], TT.vdd, "all states")
    figures = read_capacitance(alone, pair_edges, TT.vdd, "two states")
    for key in ("rise_capacitance", "fall_capacitance"):
        assert figures[key] == pytest.approx(expected[key], rel=AGREEMENT, abs=0)


def test_leakage_against_one_state(setup, tmp_path):
    discovery, netlist, *_ = setup
    index = next(k for k, state in enumerate(discovery["states"]) if state["when"] == "D&!GATE&!Q")
    single = dict(discovery, states=[discovery["states"][index]])
    batched, alone = run(tmp_path, {
        "all states": leakage_deck(discovery, TT, netlist, "all states"),
        "one state": leakage_deck(single, TT, netlist, "one state"),
    })

    rows, _ = read_leakage(discovery, batched, TT.vdd, "all states")
    [row], _ = read_leakage(single, alone, TT.vdd, "one state")
    assert row["value"] == pytest.approx(rows[index]["value"], rel=AGREEMENT, abs=0)
