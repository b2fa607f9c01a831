import json
import re
from pathlib import Path

import pytest

from glean import constrain, kit
from glean.constrain import (
    LONE_SHARE, SEED_WIDTHS, Table, constraint_groups, group_task, predicted, read_constraints, tournament,
)
from glean.measure.constraints import (
    LEAD_SECONDS, PUSH_OUT, RESOLUTION, WIDENINGS, Probe, Search, SearchError, Trace, constraint_deck, judge, judge_probe,
    moves_of, pulse_points, read_traces,
)
from glean.measure.timing import MeasurementError, Thresholds
from glean.measure.stimulus import HOLD_SECONDS_PER_FARAD
from glean.spice.ngspice import deck_frame, measure_names, point_limit
from glean.spice.runner import Deck, run_decks

from constraint_fakes import Planned, finish, no_references

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
PS = 1e-12
CAUSE = 1e-9
REFERENCE = 100 * PS


def trace(end, low=(), middle=(), high=()):
    return Trace({10: list(low), 50: list(middle), 90: list(high)}, end)


def rising(delay, end=VDD):
    half = CAUSE + delay
    return trace(end, [half - 20 * PS], [half], [half + 20 * PS])


def falling(delay, end=0.0):
    half = CAUSE + delay
    return trace(end, [half + 20 * PS], [half], [half - 20 * PS])


# judging one output

@pytest.mark.parametrize("ratio, passed", [(1.09, True), (1.099, True), (1.101, False), (1.11, False)])
def test_a_moving_output_passes_up_to_ten_percent_push_out(ratio, passed):
    verdict = judge([0, 0, 1], rising(ratio * REFERENCE), CAUSE, REFERENCE, VDD)
    assert verdict.passed is passed
    assert verdict.push_out == pytest.approx(ratio)


def test_a_falling_output_is_judged_from_its_own_cause():
    assert judge([1, 0, 0], falling(1.05 * REFERENCE), CAUSE, REFERENCE, VDD).passed
    assert not judge([1, 0, 0], falling(1.15 * REFERENCE), CAUSE, REFERENCE, VDD).passed


@pytest.mark.parametrize("levels, rail, level", [([0, 0, 0], 0.0, 10), ([1, 1, 1], VDD, 90)])
def test_a_held_output_fails_once_it_leaves_its_rail_by_ten_percent(levels, rail, level):
    held = judge(levels, trace(rail), CAUSE, None, VDD)
    assert held.passed and held.push_out is None

    crossing = {10: "low", 90: "high"}[level]
    left = judge(levels, trace(rail, **{crossing: [CAUSE + 50 * PS]}), CAUSE, None, VDD)
    assert not left.passed
    assert f"crosses {level}% of VDD 1 times, not 0" in left.reason


def test_a_hold_that_reverts_fails():
    # q crosses 50% on its way up, falls back below it and rises again, so it ends on the right rail
    reverted = trace(VDD, [1.08e-9], [1.10e-9, 1.16e-9], [1.12e-9, 1.14e-9])
    verdict = judge([0, 1, 1], reverted, CAUSE, REFERENCE, VDD)
    assert not verdict.passed
    assert "crosses 50% of VDD 2 times, not 1" in verdict.reason


def test_a_hold_that_falls_back_to_the_old_level_fails():
    reverted = trace(0.0, [1.08e-9, 1.30e-9], [1.10e-9, 1.25e-9], [1.12e-9, 1.20e-9])
    assert not judge([0, 1, 1], reverted, CAUSE, REFERENCE, VDD).passed


def test_a_removal_that_swings_past_half_and_returns_fails():
    swung = trace(0.0, [1.08e-9], [1.10e-9], [])
    verdict = judge([0, 0, 0], swung, CAUSE, None, VDD)
    assert not verdict.passed
    assert "is held but crosses 10%" in verdict.reason


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_the_end_level_must_lie_within_ten_percent_of_the_rail(share, passed):
    moving = judge([0, 0, 1], rising(REFERENCE, end=VDD * (1 - share)), CAUSE, REFERENCE, VDD)
    held = judge([0, 0, 0], trace(VDD * share), CAUSE, None, VDD)
    assert moving.passed is passed
    assert held.passed is passed


@pytest.mark.parametrize("reference", [None, 0.0, -REFERENCE])
def test_a_moving_output_without_a_reference_raises(reference):
    with pytest.raises(MeasurementError, match="reference delay"):
        judge([0, 0, 1], rising(REFERENCE), CAUSE, reference, VDD)


@pytest.mark.parametrize("ratios", [(1.02, 1.05), (1.05, 1.02)])
def test_a_probe_carries_the_largest_push_out(ratios):
    experiment = {"outputs": {"Q": [0, 0, 1], "Q_N": [1, 1, 0]}}
    traces = {"Q": rising(ratios[0] * REFERENCE), "Q_N": falling(ratios[1] * REFERENCE)}
    causes = {"Q": CAUSE, "Q_N": CAUSE}
    passed, push, reasons = judge_probe(experiment, traces, causes, {"Q": REFERENCE, "Q_N": REFERENCE}, VDD)
    assert passed and reasons == ""
    assert push == pytest.approx(1.05)


def test_a_probe_fails_when_one_output_fails():
    experiment = {"outputs": {"Q": [0, 0, 1], "Q_N": [1, 1, 0]}}
    traces = {"Q": rising(REFERENCE), "Q_N": falling(1.2 * REFERENCE)}
    causes = {"Q": CAUSE, "Q_N": CAUSE}
    passed, push, reasons = judge_probe(experiment, traces, causes, {"Q": REFERENCE, "Q_N": REFERENCE}, VDD)
    assert not passed
    assert push == pytest.approx(1.2)
    assert reasons.startswith("Q_N delay")


# deck and traces

GATE = {
    "cell": "constraint_runt_under",
    "ports": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
    "inputs": ["CLK", "GATE"],
    "outputs": ["GCLK"],
    "power": "VDD",
    "ground": "VSS",
}
GATE_FALL = {
    "constrained_edge": "fall",
    "first": ["GATE", "fall"],
    "second": ["CLK", "rise"],
    "side": {},
    "outputs": {"GCLK": [0, 0, 0]},
    "sequence": [{"CLK": 0, "GATE": 1}],
}
LOAD = 1e-15
# start and end of the runt pulse in constraint_standin.spice
RUNT = (3.4e-9, 3.6e-9)


def gate_deck(cell, experiment=GATE_FALL, offset=200 * PS):
    discovery = dict(GATE, cell=cell)
    probe = Probe(experiment, 50 * PS, 50 * PS, offset)
    netlist = str(CASES / "constraint_standin.spice")
    return constraint_deck(discovery, kit.corner("tt"), netlist, [probe], Thresholds(), LOAD, cell)


def test_read_traces_reads_the_names_that_the_deck_measures():
    deck = gate_deck("constraint_runt_under", dict(GATE_FALL, outputs={"GCLK": [0, 0, 1]}))
    names = measure_names(deck.text)
    assert len(names) == 3 * 2 + 1
    values = {name: None for name in names}
    values.update({"may_i0_gclk_50_1": 4e-9, "end_i0_gclk": VDD})
    traces = read_traces(deck, values, ["GCLK"])
    assert traces[0]["GCLK"].crossings == {10: [], 50: [4e-9], 90: []}
    assert traces[0]["GCLK"].end == VDD


@pytest.mark.parametrize("missing", ["may_i0_gclk_90_1", "end_i0_gclk"])
def test_read_traces_rejects_a_missing_result(missing):
    deck = gate_deck("constraint_runt_under")
    values = {name: 0.0 for name in measure_names(deck.text)}
    del values[missing]
    with pytest.raises(MeasurementError, match=missing):
        read_traces(deck, values, ["GCLK"])


def test_read_traces_rejects_a_failed_end_level():
    deck = gate_deck("constraint_runt_under")
    values = {name: None for name in measure_names(deck.text)}
    with pytest.raises(MeasurementError, match="end_i0_gclk"):
        read_traces(deck, values, ["GCLK"])


def test_constraint_deck_keeps_its_largest_step_and_quiet_time():
    # one set-up vector, a 1 ns hold with 20 ps for the 1 fF load, then 1 ns of lead
    deck = gate_deck("constraint_runt_under")
    assert re.search(r"^\.tran 10p [\d.]+p 0 100p$", deck.text, re.MULTILINE)
    assert set(re.findall(r"td=([\d.]+p)", deck.text)) == {"3020.0000p"}


def test_a_runt_pulse_on_a_held_clock_output_fails_past_ten_percent(tmp_path):
    decks = [gate_deck("constraint_runt_under"), gate_deck("constraint_runt_over")]
    for deck in decks:
        windows = [float(value) * PS for value in re.findall(r"td=([\d.]+)p", deck.text)]
        stop = float(re.search(r"^\.tran \S+ ([\d.]+)p", deck.text, re.MULTILINE).group(1)) * PS
        assert max(windows) < RUNT[0] and stop > RUNT[1]

    results, _ = run_decks([Deck(deck.title, deck.text) for deck in decks], jobs=2, build=tmp_path, progress=False)
    verdicts = []
    for deck, values in zip(decks, results):
        traces = read_traces(deck, values, ["GCLK"])[0]
        assert traces["GCLK"].end == pytest.approx(0.0, abs=1e-3)
        verdicts.append(judge(GATE_FALL["outputs"]["GCLK"], traces["GCLK"], None, None, VDD))
        if deck.title == "constraint_runt_over":
            assert len(traces["GCLK"].crossings[10]) == 1
            assert RUNT[0] < traces["GCLK"].crossings[10][0] < sum(RUNT) / 2

    assert verdicts[0].passed
    assert not verdicts[1].passed
    assert "crosses 10% of VDD 1 times" in verdicts[1].reason


def span_deck(offset, span):
    discovery = dict(GATE, cell="constraint_runt_under")
    probe = Probe(GATE_FALL, 50 * PS, 80 * PS, offset, span)
    netlist = str(CASES / "constraint_standin.spice")
    return constraint_deck(discovery, kit.corner("tt"), netlist, [probe], Thresholds(), LOAD, f"span {offset}")


def deck_times(deck):
    windows = [float(value) * PS for value in re.findall(r"td=([\d.]+)p", deck.text)]
    stop = float(re.search(r"^\.tran \S+ ([\d.]+)p", deck.text, re.MULTILINE).group(1)) * PS
    return windows, stop


@pytest.mark.parametrize("offset", [-150 * PS, 20 * PS, 400 * PS])
def test_the_decks_of_one_span_differ_in_the_moving_pin_alone(offset):
    span = (-150 * PS, 400 * PS)
    decks = [span_deck(offset, span), span_deck(60 * PS, span)]
    frames = [deck_frame(deck.text, point_limit(deck.text, deck.title)) for deck in decks]
    assert frames[0].key == frames[1].key
    assert [name for name in frames[0].sources if frames[0].sources[name] != frames[1].sources[name]] == (
        [] if offset == 60 * PS else ["vi0_clk"])


def test_a_span_opens_no_earlier_than_its_own_probe_could_and_stops_no_sooner():
    alone = deck_times(span_deck(20 * PS, None))
    spanned = deck_times(span_deck(20 * PS, (-150 * PS, 400 * PS)))
    # the window opens after the set-up sequence in both, and the spanned deck runs past its latest edge
    events = 1e-9 + 1e-9 + HOLD_SECONDS_PER_FARAD * LOAD + LEAD_SECONDS
    assert min(alone[0]) >= events - 1e-15 and min(spanned[0]) >= events - 1e-15
    assert spanned[1] >= alone[1] + 380 * PS - 1e-15


def test_an_offset_outside_its_span_is_refused():
    with pytest.raises(MeasurementError, match="outside its span"):
        span_deck(500 * PS, (-150 * PS, 400 * PS))


# search

def run(search, passes, push=lambda offset: None):
    while True:
        wanted = search.wanted()
        if not wanted:
            return search
        for offset in wanted:
            search.update(offset, passes(offset), push(offset))


def held_at(boundary):
    return lambda offset: offset >= boundary


def bent(offset):
    # the delay grows as 5 ps over the offset, so that the push-out reaches 10% at 50 ps
    return 1 + 5 * PS / offset if offset > 0 else None


def straight(offset):
    return PUSH_OUT + 0.002 * (50 * PS - offset) / PS if offset > 0 else None


def moving(push_out):
    def passes(offset):
        push = push_out(offset)
        return push is not None and push <= PUSH_OUT
    return passes


@pytest.mark.parametrize(
    "push_out",
    [
        straight,
        pytest.param(bent, marks=pytest.mark.xfail(
            strict=True, reason="listed miss: from a bracket whose low end moves no output, the search on a push-out"
                                " of 1 + 5 ps over the offset takes 12 steps where bisection takes 11")),
    ],
)
def test_secant_ends_within_a_picosecond_in_no_more_steps_than_bisection(push_out):
    passes = moving(push_out)
    secant = run(Search("moving", -100 * PS, 400 * PS), passes, push_out)
    bisection = run(Search("moving", -100 * PS, 400 * PS, secant=False), passes, push_out)
    for search in (secant, bisection):
        assert 50 * PS <= search.value <= 50 * PS + RESOLUTION
        assert passes(search.value)
    assert secant.steps <= bisection.steps


@pytest.mark.parametrize("pushes", [(1.0036, 0.9964), (1.3, 1.2)])
def test_push_outs_on_one_side_of_the_limit_give_a_bisection(pushes):
    # both ends of a clock-gate hold bracket can move GCLK on time (one then falls back), so their push-outs
    # both lie below 1.1, and a secant step through them would leave the bracket
    search = Search("one side", 60 * PS, 80 * PS)
    search.update(60 * PS, False, pushes[0])
    search.update(80 * PS, True, pushes[1])
    assert search.wanted() == [pytest.approx(70 * PS)]


def test_a_secant_step_stays_inside_its_bracket():
    search = Search("steep", 60 * PS, 80 * PS)
    search.update(60 * PS, False, 50.0)
    search.update(80 * PS, True, 1.0999999)
    (offset,) = search.wanted()
    assert 60 * PS < offset < 80 * PS


def test_a_bracket_below_the_boundary_is_widened_upwards():
    boundary = 900 * PS
    search = run(Search("held", -100 * PS, 400 * PS), held_at(boundary))
    assert search.widened == 1
    assert boundary <= search.value <= boundary + RESOLUTION


@pytest.mark.parametrize("passes", [True, False])
def test_a_bracket_without_a_boundary_raises_naming_the_search(passes):
    name = "sg13g2_dfrbp_2 D/CLK setup_rising rise v0 at (0, 0)"
    search = Search(name, -100 * PS, 400 * PS)
    with pytest.raises(SearchError, match=re.escape(f"{name}: the bracket")):
        run(search, lambda offset: passes)
    assert search.widened == WIDENINGS


def test_a_result_at_neither_end_raises():
    search = Search("held", 0.0, 100 * PS)
    with pytest.raises(SearchError, match="held: a result at .* neither end"):
        search.update(50 * PS, True, None)


def test_the_floor_clips_a_widened_pulse_search():
    boundary = 5 * PS
    search = run(Search("pulse", 20 * PS, 200 * PS, floor=2 * PS), held_at(boundary))
    assert min(offset for offset, _, _ in search.history) == 2 * PS
    assert boundary <= search.value <= boundary + RESOLUTION


def test_a_pulse_that_passes_at_the_floor_raises():
    search = Search("pulse", 20 * PS, 200 * PS, floor=2 * PS)
    with pytest.raises(SearchError, match="pulse: passes at the shortest offset 2.0 ps"):
        run(search, held_at(1 * PS))
    assert min(offset for offset, _, _ in search.history) == 2 * PS


# pulse corners

def crossings_of(points, level):
    found = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if (before - level) * (after - level) < 0:
            found.append(start + (level - before) * (end - start) / (after - before))
    return found


@pytest.mark.parametrize("low, high", [(0.0, VDD), (VDD, 0.0)])
def test_a_long_pulse_is_a_trapezoid(low, high):
    points = pulse_points(low, high, 1e-9, 1.5e-9, 100 * PS, 60 * PS)
    assert [value for _, value in points] == [low, high, high, low]
    assert [time for time, _ in points] == pytest.approx([0.95e-9, 1.05e-9, 1.47e-9, 1.53e-9])
    assert crossings_of(points, VDD / 2) == pytest.approx([1e-9, 1.5e-9])


@pytest.mark.parametrize("low, high", [(0.0, VDD), (VDD, 0.0)])
def test_a_short_pulse_is_a_triangle_with_its_half_points_in_place(low, high):
    points = pulse_points(low, high, 1e-9, 1.02e-9, 100 * PS, 60 * PS)
    assert len(points) == 3
    peak = points[1][1]
    assert min(low, high) < peak < max(low, high)
    assert abs(peak - low) > VDD / 2
    assert crossings_of(points, VDD / 2) == pytest.approx([1e-9, 1.02e-9])


# seeds from done points

def grid(index_1, index_2):
    return Table("sg13g2_dfrbp_2", 0, {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                 "rise", [], index_1, index_2)


# square numbers of ps, so that the seeds, taken along the square roots of the transitions, come out round
INDEX_1 = [9 * PS, 36 * PS, 144 * PS]
INDEX_2 = [16 * PS, 49 * PS, 289 * PS]


def test_a_seed_is_bilinear_from_three_done_points():
    done = {(0, 0): 30 * PS, (0, 1): 37 * PS, (1, 0): 25 * PS}
    guess, width, kind = predicted(grid(INDEX_1, INDEX_2), (1, 1), done)
    assert guess == pytest.approx(32 * PS)
    assert width == SEED_WIDTHS["rectangle"]
    assert kind == "rectangle"

    done = {(1, 1): 32 * PS, (0, 1): 37 * PS, (1, 0): 25 * PS}
    guess, _, _ = predicted(grid(INDEX_1, INDEX_2), (0, 0), done)
    assert guess == pytest.approx(30 * PS)


def test_a_rectangle_takes_the_other_table_end():
    done = {(0, 0): 30 * PS, (2, 2): 90 * PS, (0, 2): 50 * PS}
    guess, _, kind = predicted(grid(INDEX_1, INDEX_2), (2, 0), done)
    assert guess == pytest.approx(70 * PS)
    assert kind == "rectangle"


def test_the_nearest_rectangle_wins():
    done = {(0, 0): 30 * PS, (0, 1): 37 * PS, (1, 0): 25 * PS, (2, 0): 10 * PS, (2, 1): 40 * PS}
    guess, _, _ = predicted(grid(INDEX_1, INDEX_2), (1, 1), done)
    assert guess == pytest.approx(32 * PS)


@pytest.mark.parametrize(
    "done, point, near, expected",
    [
        # root transitions 3, 6 and 12 along the first axis, 4, 7 and 17 along the second
        ({(0, 0): 30 * PS, (1, 0): 25 * PS}, (2, 0), (1, 0), 15 * PS),
        ({(2, 0): 5 * PS, (1, 0): 25 * PS}, (0, 0), (1, 0), 35 * PS),
        ({(0, 0): 30 * PS, (0, 1): 37 * PS}, (0, 2), (0, 1), 37 * PS + 7 / 3 * 10 * PS),
        ({(0, 0): 37 * PS, (0, 1): 30 * PS}, (0, 2), (0, 1), 30 * PS - 7 / 3 * 10 * PS),
    ],
)
def test_a_seed_is_linear_along_an_axis_from_two_done_points(done, point, near, expected):
    guess, width, kind = predicted(grid(INDEX_1, INDEX_2), point, done)
    assert guess == pytest.approx(expected)
    assert width == SEED_WIDTHS["line"]
    assert kind == "line"


@pytest.mark.parametrize("low, high", [(44 * PS, 71 * PS), (71 * PS, 44 * PS)])
def test_a_seed_between_two_done_points_follows_the_larger(low, high):
    # the point lies 3 of 13 root ps from the first neighbour along the second axis
    done = {(1, 0): low, (1, 2): high}
    guess, width, kind = predicted(grid(INDEX_1, INDEX_2), (1, 1), done)
    assert guess == pytest.approx(low + 3 / 13 * (high - low))
    assert abs(guess - low) < abs(guess - high)
    assert width == SEED_WIDTHS["between"]
    assert kind == "between"


def test_a_pulse_seed_takes_the_other_table_end():
    table = Table("sg13g2_dfrbp_2", 0, {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"},
                  "rise", [], INDEX_1, [None])
    guess, _, kind = predicted(table, (1, 0), {(0, 0): 100 * PS, (2, 0): 190 * PS})
    assert guess == pytest.approx(130 * PS)
    assert kind == "between"

    guess, width, kind = predicted(table, (1, 0), {(0, 0): 100 * PS})
    assert guess == 100 * PS
    assert width == pytest.approx(LONE_SHARE * 3e-6)
    assert kind == "lone"


@pytest.mark.parametrize(
    "index_2, nearest, step",
    [([25 * PS, 49 * PS, 289 * PS], (1, 0), 2e-6), ([1 * PS, 49 * PS, 289 * PS], (0, 1), 3e-6)],
)
def test_a_seed_from_lone_points_takes_the_nearest(index_2, nearest, step):
    done = {(1, 0): 44 * PS, (0, 1): 71 * PS}
    guess, width, kind = predicted(grid(INDEX_1, index_2), (1, 1), done)
    assert guess == done[nearest]
    # the step to the nearest point is 2 or 3 root ps
    assert width == pytest.approx(LONE_SHARE * step)
    assert kind == "lone"


@pytest.mark.parametrize("place, widened", [(-0.01, 1), (0.01, 0), (1.99, 0), (2.01, 1)])
def test_a_seeded_search_widens_only_past_its_bracket(place, widened):
    # the rectangle predicts 32 ps, so the bracket runs from 30 ps to 34 ps and holds a boundary above 30 ps
    # up to 34 ps
    done = {(0, 0): 30 * PS, (0, 1): 37 * PS, (1, 0): 25 * PS}
    guess, width, _ = predicted(grid(INDEX_1, INDEX_2), (1, 1), done)
    assert width == 2 * PS
    boundary = guess - width + place * width
    search = run(Search("seeded", guess - width, guess + width), held_at(boundary))
    assert search.widened == widened
    assert boundary <= search.value <= boundary + RESOLUTION


def test_no_seed_without_a_done_neighbour():
    assert predicted(grid(INDEX_1, INDEX_2), (2, 2), {(0, 0): 30 * PS}) is None
    assert predicted(grid(INDEX_1, INDEX_2), (1, 1), {}) is None


@pytest.mark.parametrize("point", [(3, 0), (0, 3), (-1, 1)])
def test_a_point_outside_the_table_raises(point):
    with pytest.raises(MeasurementError, match=re.escape(f"no point {point} in a table of 3 by 3")):
        predicted(grid(INDEX_1, INDEX_2), point, {(0, 0): 30 * PS})


# worst vector

D_RISE = [
    {"constrained_edge": "rise", "first": ["D", "rise"], "second": ["CLK", "rise"], "side": {"RESET_B": 1},
     "outputs": {"Q": [0, 0, 1], "Q_N": [1, 1, 0]}, "sequence": [{"CLK": 0, "D": 0, "RESET_B": 1}]},
    {"constrained_edge": "rise", "first": ["D", "rise"], "second": ["CLK", "rise"], "side": {"RESET_B": 1},
     "outputs": {"Q": [1, 1, 1], "Q_N": [0, 0, 0]}, "sequence": [{"CLK": 0, "D": 0, "RESET_B": 1}]},
]
SLEWS = [20 * PS, 100 * PS, 300 * PS]




@pytest.fixture
def boundaries(monkeypatch):
    found = {}

    def verdict(context, table, vector, point, deck, values):
        return deck.offset >= found[vector](table.key(point)), None

    monkeypatch.setattr(constrain, "references", no_references)
    monkeypatch.setattr(constrain, "verdict", verdict)
    return found


def d_table():
    return Table("sg13g2_dfrbp_2", 1, {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                 "rise", D_RISE, SLEWS, SLEWS)


@pytest.mark.parametrize("values, worst", [((50 * PS, 80 * PS), 1), ((80 * PS, 50 * PS), 0)])
def test_a_tournament_picks_the_vector_with_the_larger_boundary(boundaries, values, worst):
    boundaries.update({vector: (lambda point, value=value: value) for vector, value in enumerate(values)})
    result = finish(tournament(Planned(), d_table(), (0, 0), 0))
    assert result["worst"] == worst
    assert values[worst] <= result["value"] <= values[worst] + RESOLUTION
    if worst == 0:
        # the other vector passes at the leader's value, so it is run once and never searched
        assert list(result["values"]) == [0]
    else:
        assert values[0] <= result["values"][0] <= values[0] + RESOLUTION


@pytest.mark.parametrize("leader", [0, 1])
def test_the_worst_vector_wins_whichever_vector_leads(boundaries, leader):
    boundaries.update({0: lambda point: 50 * PS, 1: lambda point: 80 * PS})
    result = finish(tournament(Planned(), d_table(), (0, 0), leader))
    assert result["worst"] == 1
    assert 80 * PS <= result["value"] <= 80 * PS + RESOLUTION


def test_equal_boundaries_pick_the_leader(boundaries):
    boundaries.update({0: lambda point: 50 * PS, 1: lambda point: 50 * PS})
    result = finish(tournament(Planned(), d_table(), (0, 0), 0))
    assert result["worst"] == 0 and list(result["values"]) == [0]


def position(slew):
    """Where a transition lies along SLEWS, straight between its points, so that a table of it is exact."""
    for number in range(len(SLEWS) - 1):
        if slew <= SLEWS[number + 1]:
            return number + (slew - SLEWS[number]) / (SLEWS[number + 1] - SLEWS[number])
    return len(SLEWS) - 1


def entry(record, name, first, second):
    return record[name][record["index_1"].index(first)][record["index_2"].index(second)]


def test_a_table_takes_the_larger_of_two_vectors_at_every_point(boundaries):
    # vector 0 is the worse at the smallest transitions and vector 1 at the largest
    boundaries[0] = lambda slews: (60 - 10 * (position(slews[0]) + position(slews[1]))) * PS
    boundaries[1] = lambda slews: (40 + 15 * (position(slews[0]) + position(slews[1]))) * PS
    record = finish(group_task(Planned(), [d_table()]))[0]

    assert entry(record, "worst", SLEWS[0], SLEWS[0]) == 0
    assert entry(record, "worst", SLEWS[2], SLEWS[2]) == 1
    for i, first in enumerate(record["index_1"]):
        for j, second in enumerate(record["index_2"]):
            larger = max(boundaries[0]((first, second)), boundaries[1]((first, second)))
            assert larger <= record["values"][i][j] <= larger + RESOLUTION
            # a vector that passes at the leader's value is not searched, so the worst is exact to the resolution
            assert boundaries[record["worst"][i][j]]((first, second)) >= larger - RESOLUTION


def test_a_vector_worst_only_inside_the_table_sets_those_entries(boundaries):
    # vector 1 is the worse at the centre alone, which screening at the two ends cannot see
    boundaries[0] = lambda slews: 50 * PS
    boundaries[1] = lambda slews: (70 if slews == (SLEWS[1], SLEWS[1]) else 30) * PS
    record = finish(group_task(Planned(), [d_table()]))[0]
    assert entry(record, "worst", SLEWS[1], SLEWS[1]) == 1
    assert 70 * PS <= entry(record, "values", SLEWS[1], SLEWS[1]) <= 70 * PS + RESOLUTION
    assert all(entry(record, "worst", first, second) == 0 for first in SLEWS for second in SLEWS
               if (first, second) != (SLEWS[1], SLEWS[1]))


def test_a_table_records_each_leader_search_with_its_seed(boundaries):
    # a plane is predicted exactly from a rectangle, so no seeded search widens, and its centres meet the table
    boundaries[0] = lambda slews: (50 + 10 * position(slews[0]) + 5 * position(slews[1])) * PS
    boundaries[1] = lambda slews: 0.0
    record = finish(group_task(Planned(), [d_table()]))[0]
    assert record["index_1"] == record["index_2"] == SLEWS
    assert record["seeds"][0][0] == record["seeds"][2][2] == "first"
    assert {record["seeds"][i][j] for i in range(3) for j in range(3)} - {"first"} <= {"rectangle", "between", "line", "lone"}
    assert all(record["leader_runs"][i][j] <= record["runs"][i][j] for i in range(3) for j in range(3))
    assert all(record["widened"][i][j] == 0 for i in range(3) for j in range(3) if record["seeds"][i][j] == "rectangle")
    assert [centre["cell"] for centre in record["centres"]] == [[0, 0], [1, 1]]
    assert all(centre["needed"] is None and centre["current"] for centre in record["centres"])
    assert record["left_out"] is None


# liberty groups and stored results

def table_record(edge, values, index_1=(1.0, 2.0), index_2=(3.0, 4.0), timing_type="setup_rising"):
    return {
        "pin": "D", "related_pin": "CLK", "timing_type": timing_type, "edge": edge,
        "index_1": list(index_1), "index_2": None if index_2 is None else list(index_2), "values": values,
    }


def test_rise_and_fall_tables_share_one_group():
    rise, fall = [[1.0, 2.0], [3.0, 4.0]], [[5.0, 6.0], [7.0, 8.0]]
    groups = constraint_groups({"cell": "sg13g2_dfrbp_2", "tables": [table_record("rise", rise),
                                                                      table_record("fall", fall)]})
    assert len(groups) == 1
    assert groups[0]["rise_constraint"] == rise and groups[0]["fall_constraint"] == fall
    assert groups[0]["index_1"] == [1.0, 2.0] and groups[0]["index_2"] == [3.0, 4.0]


def test_a_pulse_table_is_one_dimensional():
    pulse = table_record("rise", [[1.0], [2.0], [3.0]], index_1=(1.0, 2.0, 3.0), index_2=None,
                         timing_type="min_pulse_width")
    groups = constraint_groups({"cell": "sg13g2_dfrbp_2", "tables": [pulse]})
    assert groups[0]["rise_constraint"] == [1.0, 2.0, 3.0]
    assert "index_2" not in groups[0]


def test_two_tables_of_one_edge_raise():
    tables = [table_record("rise", [[1.0, 2.0], [3.0, 4.0]]), table_record("rise", [[5.0, 6.0], [7.0, 8.0]])]
    with pytest.raises(MeasurementError, match="two rise_constraint tables"):
        constraint_groups({"cell": "sg13g2_dfrbp_2", "tables": tables})


@pytest.mark.parametrize("index_1, index_2", [((1.0, 1.5, 2.0), (3.0, 4.0)), ((1.0, 2.0), (3.0, 3.5, 4.0))])
def test_a_table_with_other_points_carries_its_own_indices(index_1, index_2):
    values = [[5.0 + i + j for j in range(len(index_2))] for i in range(len(index_1))]
    tables = [table_record("rise", [[1.0, 2.0], [3.0, 4.0]]), table_record("fall", values, index_1, index_2)]
    group, = constraint_groups({"cell": "sg13g2_dfrbp_2", "tables": tables})
    assert group["index_1"] == [1.0, 2.0] and group["index_2"] == [3.0, 4.0]
    assert group["fall_constraint_index_1"] == list(index_1) and group["fall_constraint_index_2"] == list(index_2)
    assert "rise_constraint_index_1" not in group and group["fall_constraint"] == values


def test_a_left_out_table_is_not_written():
    tables = [table_record("rise", [[1.0, 2.0], [3.0, 4.0]]), dict(table_record("fall", [[5.0, 6.0], [7.0, 8.0]]),
                                                                   left_out={"error": 1.4})]
    group, = constraint_groups({"cell": "sg13g2_dfrbp_2", "tables": tables})
    assert "fall_constraint" not in group and group["rise_constraint"] == [[1.0, 2.0], [3.0, 4.0]]


def results_file(build, text):
    path = build / "results" / "tt" / "sg13g2_dfrbp_2.constraints.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_read_constraints_reads_its_own_cell(tmp_path):
    record = {"cell": "sg13g2_dfrbp_2", "corner": "tt", "tables": []}
    results_file(tmp_path, json.dumps(record))
    assert read_constraints(tmp_path, "tt", "sg13g2_dfrbp_2") == record


def test_read_constraints_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no constraint results"):
        read_constraints(tmp_path, "tt", "sg13g2_dfrbp_2")


@pytest.mark.parametrize(
    "text, message",
    [
        ("{not json", "garbled"),
        ("[]", "garbled"),
        ('{"cell": "sg13g2_dfrbp_2", "corner": "tt"}', "garbled"),
        ('{"cell": "sg13g2_dfrbp_2", "corner": "tt", "tables": {}}', "holds no tables"),
        ('{"cell": "sg13g2_dfrbp_1", "corner": "tt", "tables": []}', "another cell"),
        ('{"cell": "sg13g2_dfrbp_2", "corner": "ss", "tables": []}', "another cell or corner"),
    ],
)
def test_read_constraints_rejects_a_garbled_file(tmp_path, text, message):
    results_file(tmp_path, text)
    with pytest.raises(MeasurementError, match=message):
        read_constraints(tmp_path, "tt", "sg13g2_dfrbp_2")


# experiments from recognition

def constraint(discovery, pin, related, timing_type):
    matches = [c for c in discovery["constraints"]
               if (c["pin"], c["related_pin"], c["timing_type"]) == (pin, related, timing_type)]
    assert len(matches) == 1
    return matches[0]


def test_flip_flop_setup_has_a_moving_and_a_held_start_for_each_edge(discovered):
    setup = constraint(discovered("sg13g2_dfrbp_2"), "D", "CLK", "setup_rising")
    for edge in ("rise", "fall"):
        vectors = [vector for vector in setup["vectors"] if vector["constrained_edge"] == edge]
        assert sorted(moves_of(vector["outputs"]["Q"]) for vector in vectors) == [0, 1]
        for vector in vectors:
            assert vector["first"] == ["D", edge] and vector["second"] == ["CLK", "rise"]


def test_flip_flop_recovery_has_one_start_with_q_rising(discovered):
    recovery = constraint(discovered("sg13g2_dfrbp_2"), "RESET_B", "CLK", "recovery_rising")
    assert len(recovery["vectors"]) == 1
    vector = recovery["vectors"][0]
    assert vector["first"] == ["RESET_B", "rise"] and vector["second"] == ["CLK", "rise"]
    assert vector["outputs"]["Q"] == [0, 0, 1]


@pytest.mark.parametrize("timing_type, first", [("non_seq_setup_rising", "SET_B"), ("non_seq_hold_rising", "RESET_B")])
def test_set_against_reset_starts_with_both_asserted(discovered, timing_type, first):
    found = constraint(discovered("sg13g2_sdfbbp_1"), "SET_B", "RESET_B", timing_type)
    assert found["vectors"]
    for vector in found["vectors"]:
        assert vector["first"][0] == first
        start = vector["sequence"][-1]
        assert (start["RESET_B"], start["SET_B"]) == (0, 0)


def test_clock_gate_setup_holds_gclk_low_for_a_falling_gate(discovered):
    setup = constraint(discovered("sg13g2_lgcp_1"), "GATE", "CLK", "setup_rising")
    assert len(setup["vectors"]) == 2
    outputs = {vector["constrained_edge"]: vector["outputs"]["GCLK"] for vector in setup["vectors"]}
    assert outputs == {"fall": [0, 0, 0], "rise": [0, 0, 1]}
