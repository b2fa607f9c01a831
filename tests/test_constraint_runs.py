import json
from dataclasses import replace
from pathlib import Path

import pytest

from glean import kit
from glean.checks.constraints import centre_task
from glean.context import thresholds_of
from glean.constrain import Context, drive, probe_at, references, run_searches, tables_of, verdict
from glean.liberty.header import cell_indices, read_header
from glean.measure.constraints import RESOLUTION, Search, long_offset, read_traces
from glean.recognition import discover
from glean.spice.runner import Workers

PS = 1e-12
POINT = (0, 0)


@pytest.fixture(scope="module")
def workers(tmp_path_factory):
    with Workers(jobs=3, build=tmp_path_factory.mktemp("constraint_runs") / "build") as running:
        yield running


@pytest.fixture(scope="module")
def table_of():
    kit_lib = kit.liberty("tt")
    header = read_header(kit_lib)
    thresholds = thresholds_of(header)
    corner = kit.corner("tt")
    netlist = str(kit.spice_netlist())
    cells = {}

    def get(cell, pin, related, timing_type, edge):
        if cell not in cells:
            discovery = discover(netlist, cell)
            indices = cell_indices(kit_lib, cell)
            load = indices["delay"]["index_2"][0] * header.units["capacitance"]
            context = Context(discovery, corner, netlist, thresholds, load)
            cells[cell] = context, tables_of(discovery, indices, header.units["time"])
        context, tables = cells[cell]
        found = [table for table in tables
                 if (table.constraint["pin"], table.constraint["related_pin"], table.constraint["timing_type"],
                     table.edge) == (pin, related, timing_type, edge)]
        assert len(found) == 1
        return context, found[0]

    return get


def vector_of(table, output, levels):
    found = [number for number, vector in enumerate(table.vectors) if vector["outputs"][output] == levels]
    assert found, f"{table.label}: no vector with {output} {levels}"
    return found[0]


def searched(context, table, vector, low, high, secant=True):
    yield from references(context, table, [(vector, POINT)])
    search = Search(f"{table.label} v{vector}", low, high, secant=secant)
    yield from run_searches(context, table, {(vector, POINT): search})
    return search


def judged(context, table, vector, offsets):
    yield from references(context, table, [(vector, POINT)])
    decks = [context.deck(probe_at(context, table, vector, POINT, offset), f"{table.label} {offset / PS:.1f} ps")
             for offset in offsets]
    measures = yield decks
    results = []
    for deck, values in zip(decks, measures):
        passed, _ = verdict(context, table, vector, POINT, deck, values)
        results.append((passed, read_traces(deck, values, context.discovery["outputs"])[0]))
    return results


def long_of(context, table, vector):
    return long_offset(table.vectors[vector], *table.slews(vector, POINT), context.thresholds)


def secant_steps(search, low, high):
    """Probes after the two ends that were not the bracket's midpoint."""
    count = 0
    for offset, passed, _ in search.history[2:]:
        if abs(offset - (low + high) / 2) > 1e-3 * PS:
            count += 1
        if passed:
            high = offset
        else:
            low = offset
    return count


# search against bisection

# steps from these brackets at tt, secant then bisection: flip-flop setup 5 and 7, recovery 6 and 7, latch
# setup 5 and 7, clock gate setup 7 and 7, set against reset 7 and 7, pulse width 7 and 7. set against reset
# takes no secant step, because Q either moves on time or not at all, so a failing probe has no push-out.

@pytest.mark.parametrize(
    "cell, constraint, edge, output, levels, bracket, secant",
    [
        pytest.param("sg13g2_dfrbp_2", ("D", "CLK", "setup_rising"), "rise", "Q", [0, 0, 1], (110, 140), True,
                     id="flip_flop_setup"),
        pytest.param("sg13g2_dfrbp_2", ("RESET_B", "CLK", "recovery_rising"), "rise", "Q", [0, 0, 1], (120, 150),
                     True, id="flip_flop_recovery"),
        pytest.param("sg13g2_dlhq_1", ("D", "GATE", "setup_falling"), "rise", "Q", [0, 1, 1], (80, 110), True,
                     id="latch_setup"),
        pytest.param("sg13g2_lgcp_1", ("GATE", "CLK", "setup_rising"), "rise", "GCLK", [0, 0, 1], (80, 110), True,
                     id="clock_gate_setup"),
        pytest.param("sg13g2_sdfbbp_1", ("SET_B", "RESET_B", "non_seq_setup_rising"), "rise", "Q", [1, 0, 0],
                     (90, 120), False, id="set_against_reset"),
        pytest.param("sg13g2_dfrbp_2", ("CLK", "CLK", "min_pulse_width"), "rise", "Q", [0, 1, 1], (130, 160), True,
                     id="pulse_width"),
    ],
)
def test_search_agrees_with_bisection(workers, table_of, cell, constraint, edge, output, levels, bracket, secant):
    context, table = table_of(cell, *constraint, edge)
    vector = vector_of(table, output, levels)
    low, high = bracket[0] * PS, bracket[1] * PS
    found = drive({
        "secant": searched(context, table, vector, low, high),
        "bisection": searched(context, table, vector, low, high, secant=False),
    }, workers)

    assert found["secant"].widened == 0 and found["bisection"].widened == 0
    assert abs(found["secant"].value - found["bisection"].value) <= RESOLUTION
    assert secant_steps(found["bisection"], low, high) == 0
    if secant:
        assert secant_steps(found["secant"], low, high) > 0


def test_held_output_search_ends_at_one_value_from_two_brackets(workers, table_of):
    context, table = table_of("sg13g2_dfrbp_2", "D", "CLK", "hold_rising", "rise")
    vector = vector_of(table, "Q", [0, 0, 0])

    # bracket widths of 30 ps and 35 ps, so that the two searches share no midpoint
    found = drive({
        "narrow": searched(context, table, vector, -110 * PS, -80 * PS),
        "wide": searched(context, table, vector, -107 * PS, -72 * PS),
    }, workers)

    assert found["narrow"].widened == 0 and found["wide"].widened == 0
    assert found["narrow"].value != found["wide"].value
    assert abs(found["narrow"].value - found["wide"].value) <= RESOLUTION


# probes that must fail

def test_clock_gate_hold_fails_on_a_truncated_clock(workers, table_of):
    context, table = table_of("sg13g2_lgcp_1", "GATE", "CLK", "hold_rising", "fall")
    vector = vector_of(table, "GCLK", [0, 1, 1])
    vdd = context.corner.vdd

    # at the smallest slews the latch closes while GATE falls from about 50 ps to 38 ps before CLK, so GCLK
    # rises and falls back at -42 ps, and a GATE edge 5 ps after CLK leaves GCLK high
    offsets = [-42 * PS, 5 * PS, long_of(context, table, vector)]
    results = drive({"gate": judged(context, table, vector, offsets)}, workers)["gate"]
    (truncated, inside), (after, _), (long, _) = results

    assert not truncated
    assert len(inside["GCLK"].crossings[50]) == 2
    assert inside["GCLK"].end < 0.1 * vdd
    assert after
    assert long


def test_clock_gate_hold_fails_when_gate_falls_inside_the_closing_delay_after_clk(workers, table_of):
    # with a slow CLK (516.36 ps) the latch closes well after CLK's 50% point: GATE falling 64 ps after it
    # lets GCLK rise on time, reach 90% and fall back below 50% while CLK stays high, which must fail
    context, table = table_of("sg13g2_lgcp_1", "GATE", "CLK", "hold_rising", "fall")
    vector = vector_of(table, "GCLK", [0, 1, 1])
    point = (0, 1)

    def probes():
        yield from references(context, table, [(vector, point)])
        offsets = [64 * PS, long_offset(table.vectors[vector], *table.slews(vector, point), context.thresholds)]
        decks = [context.deck(probe_at(context, table, vector, point, offset), f"{table.label} {offset / PS:.1f} ps")
                 for offset in offsets]
        measures = yield decks
        return [(verdict(context, table, vector, point, deck, values)[0],
                 read_traces(deck, values, context.discovery["outputs"])[0]) for deck, values in zip(decks, measures)]

    (truncated, inside), (long, _) = drive({"gate": probes()}, workers)["gate"]
    assert len(inside["GCLK"].crossings[90]) == 2
    assert not truncated
    assert long


def test_flip_flop_removal_fails_when_reset_is_released_before_the_clock(workers, table_of):
    context, table = table_of("sg13g2_dfrbp_2", "RESET_B", "CLK", "removal_rising", "rise")
    vector = vector_of(table, "Q", [0, 0, 0])
    vdd = context.corner.vdd

    offsets = [-300 * PS, long_of(context, table, vector)]
    results = drive({"removal": judged(context, table, vector, offsets)}, workers)["removal"]
    (early, captured), (long, held) = results

    assert not early
    assert captured["Q"].end > 0.9 * vdd
    assert long
    assert held["Q"].end < 0.1 * vdd


# centres between grid points, on tables of the library before points were added

CENTRE_TABLES = {
    tuple(table[key] for key in ("cell", "pin", "related_pin", "timing_type", "edge")): table
    for table in json.loads((Path(__file__).resolve().parent / "cases" / "centre_tables_240df01.json").read_text())["tables"]
}
NS = 1e-9


def centre_result(workers, table_of, key):
    context, table = table_of(*key)
    stored = CENTRE_TABLES[key]
    values = [[value * NS for value in row] for row in stored["values"]]
    own = replace(table, index_1=[value * NS for value in stored["index_1"]],
                  index_2=[None] if stored["index_2"] is None else [value * NS for value in stored["index_2"]])
    return drive({"centre": centre_task(context, own, values, tuple(stored["centre"]))}, workers)["centre"]


@pytest.mark.parametrize("key, sign", [
    (("sg13g2_dlhq_1", "GATE", "GATE", "min_pulse_width", "rise"), 1),
    (("sg13g2_sdfbbp_1", "SET_B", "CLK", "recovery_rising", "rise"), -1),
])
def test_a_centre_where_the_table_bends_misses_the_bound(workers, table_of, key, sign):
    result = centre_result(workers, table_of, key)
    assert not result["passed"]
    assert sign * result["error"] > 1


@pytest.mark.xfail(reason="project:test:centre-cases: from Glean's start, the operating point of each experiment's"
                          " one start vector, Glean's own runs find these centres within the bound; the run that"
                          " reported them reached each start state from all inputs low, one pin at a time",
                   strict=True)
@pytest.mark.parametrize("key", [
    ("sg13g2_lgcp_1", "GATE", "CLK", "hold_rising", "fall"),
    ("sg13g2_dlhq_1", "D", "GATE", "hold_falling", "fall"),
    ("sg13g2_dlhq_1", "D", "GATE", "setup_falling", "fall"),
])
def test_a_centre_found_past_the_bound_by_another_run_misses(workers, table_of, key):
    assert not centre_result(workers, table_of, key)["passed"]
