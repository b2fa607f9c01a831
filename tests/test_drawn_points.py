"""Points drawn off the grid of the committed library, run directly on the kit's netlist as shipped.

Each point is run for every side state of its arc edge, and the library's delay and transition
there must match the slowest state's, the transition being that state's own, within the
specification's bound between points (5% or 2 ps).
"""
from pathlib import Path

import pytest

from glean import kit
from glean.context import thresholds_of
from glean.liberty.header import cell_tables, read_header
from glean.liberty.table import lookup
from glean.measure.sides import tolerance
from glean.measure.timing import Point, delay_deck, read_delays
from glean.recognition import discover
from glean.spice.runner import Deck, run_decks

LIBRARY = Path(__file__).parents[1] / "lib" / "glean_sg13g2_tt.lib"
TT = kit.corner("tt")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
# a load on every other output, as in the draw
OTHER_LOAD = 1e-15

# (cell, related pin, pin, timing type, output edge, input transition in s, load in F): the point of the draw
# that missed the bound with the library of make release on commit 4466406, where the slowest side state
# inside the table differs from the slowest at both table ends
DRAWN = [
    ("sg13g2_dllrq_1", "RESET_B", "Q", "clear", "fall", 981.1e-12, 4.85e-15),
]


def library_values(cell, related, pin, timing_type, edge, point):
    header = read_header(LIBRARY)
    time, capacitance = header.scale("time"), header.scale("capacitance")
    found = {}
    for table in cell_tables(LIBRARY, cell, TABLES[edge]):
        if (table["pin"], table["related_pin"], table["timing_type"], table["when"]) == (pin, related, timing_type, ""):
            assert table["table"] not in found, f"{cell} holds two {table['table']} tables of {related} to {pin}"
            found[table["table"]] = lookup(table["index_1"], table["index_2"], table["values"],
                                           point.slew / time, point.load / capacitance) * time
    assert sorted(found) == sorted(TABLES[edge]), f"{cell} {related} to {pin}: tables {sorted(found)}"
    return found[TABLES[edge][0]], found[TABLES[edge][1]]


@pytest.mark.parametrize("cell, related, pin, timing_type, edge, slew, load", DRAWN)
def test_drawn_point_matches_the_slowest_side_state(tmp_path, cell, related, pin, timing_type, edge, slew, load):
    discovery = discover(kit.spice_netlist(), cell, tmp_path)
    [arc] = [arc for arc in discovery["arcs"]
             if (arc["related_pin"], arc["pin"], arc["timing_type"]) == (related, pin, timing_type)]
    vectors = [vector for vector in arc["vectors"] if vector["output_edge"] == edge]
    point = Point(slew, load)
    thresholds = thresholds_of(read_header(kit.liberty("tt")))
    titles = [f"{cell} {related}->{pin} drawn v{number}" for number in range(len(vectors))]
    rows = [delay_deck(discovery, TT, str(kit.spice_netlist()), arc, vector, [point], thresholds, title, OTHER_LOAD)
            for vector, title in zip(vectors, titles)]
    results, _ = run_decks([Deck(title, row.text) for title, row in zip(titles, rows)], jobs=len(rows),
                           build=tmp_path, progress=False)
    states = [read_delays(row, values, TT.vdd, title)[0] for row, values, title in zip(rows, results, titles)]
    delay, transition = max(states)
    table_delay, table_transition = library_values(cell, related, pin, timing_type, edge, point)
    assert abs(table_delay - delay) <= tolerance(delay), (table_delay, states)
    assert abs(table_transition - transition) <= tolerance(transition), (table_transition, states)
