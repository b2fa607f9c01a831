import math

import pytest

from glean import constrain
from glean.checks import constraints as check
from glean.checks.constraints import centre_task
from glean.constrain import (
    ATTEMPTS, Table, accepted, added, at_centre, bend, box, cells_inside, centre_cells, centre_error, centre_of,
    centre_search, current, group_task, interpolated, root_midpoint, split, split_axes,
)
from glean.measure.constraints import RESOLUTION
from glean.measure.grid import midpoint

from constraint_fakes import Planned, finish, no_references

PS = 1e-12
INDEX = [20 * PS, 500 * PS, 1200 * PS, 2500 * PS]
FIRST = midpoint(INDEX, 0)
LAST = midpoint(INDEX, 2)
ROOT_FIRST = root_midpoint(INDEX, 0)
ROOT_LAST = root_midpoint(INDEX, 2)
SETUP = [
    {"constrained_edge": "rise", "first": ["D", "rise"], "second": ["CLK", "rise"], "side": {"RESET_B": 1},
     "outputs": {"Q": [0, 0, 1]}},
    {"constrained_edge": "rise", "first": ["D", "rise"], "second": ["CLK", "rise"], "side": {"RESET_B": 1},
     "outputs": {"Q": [1, 1, 1]}},
]
PULSE = [
    {"constrained_edge": "rise", "first": ["GATE", "rise"], "second": ["GATE", "fall"], "side": {"D": 1},
     "outputs": {"Q": [0, 1, 1]}},
]


def setup_table(index_1=INDEX, index_2=INDEX):
    return Table("sg13g2_dfrbp_1", 0, {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                 "rise", SETUP, list(index_1), list(index_2))


def pulse_table(index=INDEX):
    return Table("sg13g2_dlhq_1", 1, {"pin": "GATE", "related_pin": "GATE", "timing_type": "min_pulse_width"},
                 "rise", PULSE, list(index), [None])


class Cell:
    """A fake cell in which each vector passes from its own boundary up, a function of the transitions."""

    def __init__(self, monkeypatch):
        self.boundaries = []
        self.pushes = []
        self.runs = []
        for module in (check, constrain):
            monkeypatch.setattr(module, "references", no_references)
            monkeypatch.setattr(module, "verdict", self.verdict)

    def verdict(self, context, table, vector, point, deck, values):
        slews = table.key(point)
        self.runs.append((vector, slews, deck.offset))
        push = self.pushes[vector] if self.pushes else None
        return deck.offset >= self.boundaries[vector](slews), push


@pytest.fixture
def cell(monkeypatch):
    return Cell(monkeypatch)


# the bound around a table value

@pytest.mark.parametrize("value, low, high", [
    (100 * PS, 100 * PS / 1.05, 100 * PS / 0.95),
    (10 * PS, 8 * PS, 12 * PS),
    (0.0, -2 * PS, 2 * PS),
    (-100 * PS, -100 * PS / 0.95, -100 * PS / 1.05),
    (-10 * PS, -12 * PS, -8 * PS),
])
def test_the_accepted_needed_values_meet_the_bound_at_both_ends(value, low, high):
    found = accepted(value)
    assert found == pytest.approx((low, high), abs=1e-18)
    assert centre_error(value, found[1]) == pytest.approx(1.0)
    assert centre_error(value, found[0]) == pytest.approx(-1.0)


@pytest.mark.parametrize("value", [100 * PS, 10 * PS, -100 * PS, -10 * PS])
def test_a_needed_value_just_past_either_end_misses(value):
    low, high = accepted(value)
    assert centre_error(value, high + 0.01 * PS) > 1 > centre_error(value, high - 0.01 * PS)
    assert centre_error(value, low - 0.01 * PS) < -1 < centre_error(value, low + 0.01 * PS)


def test_half_the_bound_halves_the_interval():
    low, high = accepted(10 * PS, 0.5)
    assert (low, high) == pytest.approx((9 * PS, 11 * PS))


def test_a_needed_value_above_the_table_is_a_positive_error():
    assert centre_error(50 * PS, 60 * PS) == pytest.approx(10 / 3)
    assert centre_error(60 * PS, 50 * PS) == pytest.approx(-4.0)


# centres

def test_the_first_and_last_cells_are_checked():
    assert centre_cells(setup_table()) == [(0, 0), (2, 2)]
    assert centre_cells(setup_table(INDEX + [4000 * PS])) == [(0, 0), (3, 2)]
    assert centre_cells(pulse_table()) == [(0, 0), (2, 0)]


def test_a_centre_is_a_point_of_the_table_it_is_inserted_into():
    table, point = at_centre(setup_table(), (2, 0))
    assert table.key(point) == (LAST, FIRST)
    assert len(table.index_1) == len(table.index_2) == 5
    pulse, point = at_centre(pulse_table(), (0, 0))
    assert pulse.key(point) == (FIRST, None)


def test_the_table_value_at_the_last_centre_is_bilinear_between_four_unequal_corners():
    values = [[1.0, 2.0, 4.0, 8.0], [3.0, 5.0, 9.0, 17.0], [6.0, 11.0, 19.0, 37.0], [13.0, 23.0, 41.0, 79.0]]
    assert interpolated(setup_table(), values, (2, 2)) == pytest.approx((19.0 + 37.0 + 41.0 + 79.0) / 4)
    assert interpolated(setup_table(), values, (0, 2)) == pytest.approx((4.0 + 8.0 + 9.0 + 17.0) / 4)
    assert interpolated(pulse_table(), [[1.0], [2.0], [4.0], [9.0]], (2, 0)) == pytest.approx(6.5)


def test_a_value_straight_in_the_root_bends_as_predicted():
    # the midpoint of a value straight in the root of the transition lies above the straight line by the bend
    low, high = INDEX[0], INDEX[1]
    value = lambda slew: 3e-6 * math.sqrt(slew)
    line = (value(low) + value(high)) / 2
    assert value((low + high) / 2) - line == pytest.approx(bend(INDEX, 0, value(low), value(high)))


def bent(first, second):
    """A table bending in the root of each transition by its own weight."""
    return [[first * math.sqrt(a) + second * math.sqrt(b) for b in INDEX] for a in INDEX]


@pytest.mark.parametrize("first, second, axes", [
    (3e-6, 0.0, ["slew"]), (0.0, 3e-6, ["load"]), (3e-6, 1e-6, ["slew"]), (1e-6, 3e-6, ["load"]),
    (3e-6, 2e-6, ["slew", "load"]), (2e-6, 3e-6, ["slew", "load"]),
])
def test_the_axis_that_bends_more_is_split_and_the_other_where_it_bends_half_as_much(first, second, axes):
    assert split_axes(setup_table(), bent(first, second), (0, 0)) == axes


def test_a_pulse_table_splits_its_one_axis():
    assert split_axes(pulse_table(), [[1.0], [2.0], [3.0], [4.0]], (1, 0)) == ["slew"]


def test_a_point_is_added_in_the_middle_of_the_root_of_the_transitions():
    assert ROOT_FIRST == pytest.approx(180 * PS) and ROOT_LAST == pytest.approx(1791.0 * PS, abs=0.1 * PS)
    # a value straight in the root misses a straight line most there, where its slope is the secant's
    assert 1 / (2 * math.sqrt(ROOT_FIRST)) == pytest.approx((math.sqrt(INDEX[1]) - math.sqrt(INDEX[0])) / (INDEX[1] - INDEX[0]))


def test_points_are_added_on_the_split_axes_of_the_split_cells():
    table = added(setup_table(), [("slew", (0, 0))])
    assert table.index_1 == sorted(INDEX + [ROOT_FIRST]) and table.index_2 == INDEX
    table = added(setup_table(), [("slew", (0, 0)), ("load", (0, 0))])
    assert table.index_1 == table.index_2 == sorted(INDEX + [ROOT_FIRST])
    table = added(setup_table(), [("slew", (2, 2)), ("load", (0, 0)), ("load", (0, 0))])
    assert table.index_1 == sorted(INDEX + [ROOT_LAST]) and table.index_2 == sorted(INDEX + [ROOT_FIRST])
    pulse = added(pulse_table(), [("slew", (2, 0))])
    assert pulse.index_1 == sorted(INDEX + [ROOT_LAST]) and pulse.index_2 == [None]


def test_a_centre_stays_current_until_a_point_is_added_inside_its_cell():
    centre = {"constrained_slew": FIRST, "related_slew": FIRST}
    assert current(setup_table(), centre)
    assert not current(added(setup_table(), [("slew", (0, 0))]), centre)
    assert not current(added(setup_table(), [("load", (0, 0))]), centre)
    assert not current(setup_table(INDEX[:1] + [FIRST] + INDEX[1:]), centre)
    assert current(added(setup_table(), [("slew", (2, 2))]), centre)
    assert current(pulse_table(), {"constrained_slew": FIRST, "related_slew": None})
    assert not current(pulse_table(), {"constrained_slew": FIRST + 1 * PS, "related_slew": None})


# the check at a centre

def test_a_centre_within_the_bound_runs_every_vector_high_and_one_low(cell):
    values = [[40 * PS] * 4 for _ in INDEX]
    cell.boundaries = [lambda slews: 41 * PS, lambda slews: 30 * PS]
    result = finish(centre_task(Planned(), setup_table(), values, (0, 0)))
    assert result["passed"] and result["needed"] is None and result["error"] is None
    assert (result["low"], result["high"]) == pytest.approx((38 * PS, 42 * PS))
    assert [vector for vector, _, _ in cell.runs] == [0, 1, 0]
    assert [offset for _, _, offset in cell.runs] == pytest.approx([42 * PS, 42 * PS, 38 * PS])
    assert all(slews == (FIRST, FIRST) for _, slews, _ in cell.runs)


@pytest.mark.parametrize("pushes, first", [([1.02, 1.05], 1), ([1.05, 1.02], 0)])
def test_the_vector_most_pushed_out_at_high_runs_low_first(cell, pushes, first):
    values = [[40 * PS] * 4 for _ in INDEX]
    cell.pushes = pushes
    cell.boundaries = [lambda slews: 39 * PS, lambda slews: 39 * PS]
    result = finish(centre_task(Planned(), setup_table(), values, (0, 0)))
    assert result["passed"] and result["tried_low"] == 1
    assert cell.runs[2][0] == first


@pytest.mark.parametrize("past, passed", [(0.01, False), (-0.01, True)])
def test_a_vector_just_past_the_high_end_misses_with_its_searched_error(cell, past, passed):
    values = [[100 * PS] * 4 for _ in INDEX]
    high = 100 * PS / 0.95
    cell.boundaries = [lambda slews: 99 * PS, lambda slews: high + past * PS]
    result = finish(centre_task(Planned(), setup_table(), values, (2, 2)))
    assert result["passed"] is passed
    assert result["failing_high"] == ([] if passed else [1])
    if not passed:
        assert high <= result["needed"] <= high + RESOLUTION + 0.01 * PS
        assert result["error"] > 1


@pytest.mark.parametrize("below, passed", [(0.01, False), (-0.01, True)])
def test_every_vector_passing_just_below_the_low_end_is_a_miss(cell, below, passed):
    values = [[100 * PS] * 4 for _ in INDEX]
    low = 100 * PS / 1.05
    cell.boundaries = [lambda slews: low - below * PS, lambda slews: 50 * PS]
    result = finish(centre_task(Planned(), setup_table(), values, (0, 0)))
    assert result["passed"] is passed
    assert result["tried_low"] == (2 if not passed else 1)
    if not passed:
        assert result["failing_low"] is None
        # searched to 1 ps from a bracket that ends at low
        assert result["error"] == pytest.approx(-1.0, abs=0.01) and result["needed"] == pytest.approx(low)


def test_a_pulse_centre_runs_at_its_one_transition(cell):
    cell.boundaries = [lambda slews: 50 * PS]
    result = finish(centre_task(Planned(), pulse_table(), [[40 * PS], [60 * PS], [80 * PS], [100 * PS]], (0, 0)))
    assert result["passed"] and result["related_slew"] is None
    assert {slews for _, slews, _ in cell.runs} == {(FIRST, None)}


# added points in the characterisation

def root_pulse(slews):
    return 75 * PS + 8e-6 * math.sqrt(slews[0])


def test_a_pulse_table_that_bends_gains_points_until_its_centres_meet_the_bound_less_the_resolution(cell):
    cell.boundaries = [root_pulse]
    record = finish(group_task(Planned(), [pulse_table()]))[0]
    assert len(record["index_1"]) > len(INDEX) and set(INDEX) <= set(record["index_1"])
    assert record["left_out"] is None
    kept = [centre for centre in record["centres"] if centre["current"]]
    assert kept and not any(split(centre) for centre in kept)
    assert any(split(centre) for centre in record["centres"] if not centre["current"])
    assert all(centre["attempt"] <= ATTEMPTS + 1 for centre in record["centres"])
    assert record["added"] == len(record["index_1"]) - len(INDEX)


def test_a_step_inside_the_first_cell_is_left_out_after_the_attempts(cell):
    cell.boundaries = [lambda slews: (200 if slews[0] > 21 * PS else 50) * PS]
    record = finish(group_task(Planned(), [pulse_table()]))[0]
    assert record["left_out"] is not None and abs(record["left_out"]["error"]) > 1
    assert max(centre["attempt"] for centre in record["centres"]) == ATTEMPTS + 1


def test_each_table_of_a_group_keeps_its_own_points(cell):
    bending, straight = pulse_table(), pulse_table()
    straight.edge, straight.vectors = "fall", [dict(PULSE[0], constrained_edge="fall", first=["GATE", "fall"])]
    cell.boundaries = [root_pulse]
    rise, fall = finish(group_task(Planned(), [bending, straight]))
    assert len(rise["index_1"]) > len(INDEX)
    assert len(fall["values"]) == len(fall["index_1"])


# the centre search of the characterisation

def test_a_centre_within_the_bound_less_the_resolution_is_not_searched(cell):
    cell.boundaries = [lambda slews: 40 * PS, lambda slews: 30 * PS]
    table = setup_table()
    found = {table.key(point): {"value": 40 * PS, "worst": 0} for point in table.points()}
    centre = finish(centre_search(Planned(), table, found, (0, 0)))
    assert centre["needed"] is None and centre["runs"] == 3 and not split(centre)
    assert [(vector, offset) for vector, _, offset in cell.runs] == [(0, pytest.approx(39 * PS)),
                                                                     (0, pytest.approx(41 * PS)),
                                                                     (1, pytest.approx(41 * PS))]


@pytest.mark.parametrize("boundaries, worst", [((30, 41.2), 1), ((37, 36), 0)])
def test_a_centre_past_the_bound_less_the_resolution_is_searched_and_split(cell, boundaries, worst):
    # a vector fails at the largest value, or the leader passes at the smallest
    cell.boundaries = [lambda slews, value=value: value * PS for value in boundaries]
    table = setup_table()
    found = {table.key(point): {"value": 40 * PS, "worst": 0} for point in table.points()}
    centre = finish(centre_search(Planned(), table, found, (0, 0)))
    assert centre["worst"] == worst
    assert max(boundaries) * PS <= centre["needed"] <= max(boundaries) * PS + RESOLUTION
    assert split(centre) and centre["runs"] > 3


def test_split_needs_a_searched_value():
    assert not split({"needed": None, "interpolated": 40 * PS})
    assert split({"needed": 38.8 * PS, "interpolated": 40 * PS}) and not split({"needed": 39.1 * PS, "interpolated": 40 * PS})
    # 5% of 200 ps is 10 ps, less 1 ps
    assert split({"needed": 209.6 * PS, "interpolated": 200 * PS})
    assert not split({"needed": 209.4 * PS, "interpolated": 200 * PS})


def test_the_cells_inside_a_region_are_found_after_points_are_added():
    table = setup_table()
    regions = [box(table, cell) for cell in centre_cells(table)]
    assert cells_inside(table, regions) == [(0, 0), (2, 2)]
    finer = added(table, [("slew", (0, 0)), ("load", (2, 2))])
    assert cells_inside(finer, regions) == [(0, 0), (1, 0), (3, 2), (3, 3)]
    pulse = added(pulse_table(), [("slew", (0, 0))])
    assert cells_inside(pulse, [box(pulse_table(), (0, 0))]) == [(0, 0), (1, 0)]


def test_every_cell_inside_the_first_and_last_cells_runs_its_centre_once(cell):
    # a table bending along both roots splits the first cell several times, and a point added for one
    # part also splits the part beside it
    cell.boundaries = [lambda slews: 40 * PS + 4e-6 * (math.sqrt(slews[0]) - 2 * math.sqrt(slews[1])),
                       lambda slews: 0.0]
    record = finish(group_task(Planned(), [setup_table()]))[0]
    table = setup_table(record["index_1"], record["index_2"])
    regions = [box(setup_table(), cell) for cell in centre_cells(setup_table())]
    ran = [(centre["constrained_slew"], centre["related_slew"]) for centre in record["centres"]]
    assert len(ran) == len(set(ran))
    for number in cells_inside(table, regions):
        assert centre_of(table, number) in ran
    assert len(record["index_1"]) > len(INDEX) and len(record["index_2"]) > len(INDEX)
