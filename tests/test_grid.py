import pytest

from glean.measure.grid import (
    centres, crossing_cells, crossings, curvature, deviations, first_cells, midpoint, misses, refine, slowest_at,
    slowest_vectors, split_axis, tables,
)
from glean.measure.timing import MeasurementError

PS = 1e-12
SLEWS = [10 * PS, 50 * PS, 200 * PS, 800 * PS]
LOADS = [1e-15, 40e-15, 100e-15]


def plane(slew, load):
    return 100 * PS + 0.3 * slew + 2e3 * load


def points(function, slews=SLEWS, loads=LOADS, transition=lambda s, c: 20 * PS):
    grid = {(s, c): (function(s, c), transition(s, c)) for s in slews for c in loads}
    for _, point in centres(slews, loads):
        grid[point] = (function(*point), transition(*point))
    return grid


def test_a_plane_interpolates_exactly():
    assert misses("rise", {0: points(plane)}, SLEWS, LOADS, None, "plane") == []


def bumped(centre, factor):
    grid = points(plane)
    delay, transition = grid[centre]
    grid[centre] = (delay * factor, transition)
    return grid


def test_centre_just_past_the_bound():
    _, centre = centres(SLEWS, LOADS, [(2, 1)])[0]
    found = misses("rise", {0: bumped(centre, 1 / 1.051)}, SLEWS, LOADS, None, "plane")
    assert [(miss.cell, miss.table) for miss in found] == [((2, 1), "delay")]
    assert found[0].excess > 1
    assert misses("rise", {0: bumped(centre, 1 / 1.049)}, SLEWS, LOADS, None, "plane") == []


def test_centre_just_past_half_the_bound():
    _, centre = centres(SLEWS, LOADS, [(2, 1)])[0]
    assert len(misses("rise", {0: bumped(centre, 1 / 1.0251)}, SLEWS, LOADS, None, "plane", 0.5)) == 1
    assert misses("rise", {0: bumped(centre, 1 / 1.0249)}, SLEWS, LOADS, None, "plane", 0.5) == []


def test_only_the_cells_asked_for_are_checked():
    _, centre = centres(SLEWS, LOADS, [(2, 1)])[0]
    assert misses("rise", {0: bumped(centre, 0.5)}, SLEWS, LOADS, [(0, 0), (1, 1)], "plane") == []


def test_each_entry_holds_the_slowest_state_and_its_own_transition():
    # the delays cross between the two loads; the slower state has the smaller transition at both
    first = {(1.0, 1.0): (2.0, 10.0), (1.0, 2.0): (3.0, 40.0)}
    second = {(1.0, 1.0): (1.0, 20.0), (1.0, 2.0): (4.0, 30.0)}
    assert tables({0: first, 1: second}, [1.0], [1.0, 2.0], "t") == ([[2.0, 4.0]], [[10.0, 30.0]])
    assert tables({0: second, 1: first}, [1.0], [1.0, 2.0], "t") == ([[2.0, 4.0]], [[10.0, 30.0]])
    assert slowest_vectors({0: first, 1: second}, [1.0], [1.0, 2.0], "t") == [[0, 1]]
    assert slowest_vectors({0: second, 1: first}, [1.0], [1.0, 2.0], "t") == [[1, 0]]


def test_equal_delays_take_the_larger_transition_in_both_orders():
    first = {(1.0, 1.0): (2.0, 10.0)}
    second = {(1.0, 1.0): (2.0, 12.0)}
    assert tables({0: first, 1: second}, [1.0], [1.0], "t") == ([[2.0]], [[12.0]])
    assert tables({0: second, 1: first}, [1.0], [1.0], "t") == ([[2.0]], [[12.0]])


def test_a_centre_is_judged_against_the_slowest_state_there():
    # the slower state at the centre has the larger transition, which the table of the other misses
    slews, loads = [1.0, 3.0], [1.0, 3.0]
    fast = {(s, c): (100.0, 50.0) for s in slews for c in loads}
    fast[(2.0, 2.0)] = (100.0, 50.0)
    slow = {point: (90.0, 60.0) for point in fast}
    slow[(2.0, 2.0)] = (101.0, 60.0)
    found = misses("rise", {0: fast, 1: slow}, slews, loads, None, "t")
    assert [(miss.table, miss.interpolated, miss.simulated) for miss in found] == [("transition", 50.0, 60.0)]


def crossing_cell(centre_first, centre_second):
    """Two states on one cell whose delays cross between its first and second load."""
    slews, loads = [1.0, 3.0], [1.0, 3.0]
    first = {(s, c): (100.0 if c == 1.0 else 90.0, 50.0) for s in slews for c in loads}
    second = {(s, c): (90.0 if c == 1.0 else 100.0, 80.0) for s in slews for c in loads}
    first[(2.0, 2.0)], second[(2.0, 2.0)] = centre_first, centre_second
    return slews, loads, first, second


def test_a_crossing_centre_is_judged_against_the_slowest_state_alone():
    # the table's transition at the centre is 65, halfway between the corner states' own
    slews, loads, first, second = crossing_cell((95.0, 50.0), (95.5, 80.0))
    for maps in ({0: first, 1: second}, {0: second, 1: first}):
        [miss] = misses("rise", maps, slews, loads, None, "t")
        assert (miss.table, miss.interpolated, miss.simulated) == ("transition", 65.0, 80.0)
        assert miss.excess == pytest.approx(15.0 / 4.0)


def test_a_crossing_centre_just_inside_and_just_past_the_bound():
    # 65 against 68.3 is 0.97 of the bound, against 68.6 it is 1.05
    for centre, count in ((68.3, 0), (68.6, 1)):
        slews, loads, first, second = crossing_cell((95.0, 50.0), (95.5, centre))
        for maps in ({0: first, 1: second}, {0: second, 1: first}):
            assert len(misses("rise", maps, slews, loads, None, "t")) == count


def test_a_state_slowest_at_the_centre_alone_is_judged_against_its_own_transition():
    slews, loads, first, second = crossing_cell((95.0, 50.0), (95.5, 80.0))
    third = {point: (80.0, 20.0) for point in first}
    third[(2.0, 2.0)] = (96.0, 20.0)
    for maps in ({0: first, 1: second, 2: third}, {0: third, 1: second, 2: first}):
        [_, transition] = deviations("rise", maps, slews, loads, None, "t")
        assert (transition.interpolated, transition.simulated) == (65.0, 20.0)


def test_crossing_cells_and_their_step_in_both_orders():
    slews, loads, first, second = crossing_cell((95.0, 50.0), (95.5, 80.0))
    for numbers in ((0, 1), (1, 0)):
        maps = dict(zip(numbers, (first, second)))
        assert crossing_cells(maps, slews, loads, "t") == [((0, 0), (0, 1))]
        [crossing] = crossings(maps, slews, loads, "t")
        assert crossing.pair == numbers
        assert crossing.transitions == (50.0, 80.0)
        assert crossing.step == pytest.approx(30.0 / 4.0)


def test_a_cell_with_one_slowest_state_is_no_crossing():
    slews, loads = [1.0, 3.0], [1.0, 3.0]
    fast = {(s, c): (90.0, 10.0) for s in slews for c in loads}
    slow = {(s, c): (100.0, 80.0) for s in slews for c in loads}
    assert crossing_cells({0: fast, 1: slow}, slews, loads, "t") == []
    assert crossings({0: fast, 1: slow}, slews, loads, "t") == []


def test_a_step_just_inside_and_just_past_the_bound():
    # 80 against 76.1 is 0.98 of the bound (4 ps), against 75.9 it is 1.03
    for centre, past in ((76.1, False), (75.9, True)):
        slews, loads, first, second = crossing_cell((95.0, centre), (95.5, 80.0))
        for maps in ({0: first, 1: second}, {0: second, 1: first}):
            [crossing] = crossings(maps, slews, loads, "t")
            assert (crossing.step > 1.0) is past


def test_a_crossing_without_a_centre_result_fails():
    slews, loads, first, second = crossing_cell((95.0, 50.0), (95.5, 80.0))
    del second[(2.0, 2.0)]
    with pytest.raises(MeasurementError):
        crossings({0: first, 1: second}, slews, loads, "t")
    assert crossings({0: first, 1: second}, slews, loads, "t", among=set()) == []


def test_a_missing_point_fails():
    with pytest.raises(MeasurementError):
        slowest_at({0: {(1.0, 1.0): (2.0, 20.0)}}, (1.0, 2.0), "t")


def test_curvature_of_a_parabola():
    index = [0.0, 1.0, 3.0, 4.0]
    values = [x * x for x in index]
    # a straight line over [1, 3] is off by f''/8 h^2 = 2/8 * 4 at the midpoint
    assert curvature(index, values, 1) == pytest.approx(1.0, rel=1e-6, abs=0)
    # the last interval uses the last three points
    assert curvature(index, values, 2) == pytest.approx(0.25, rel=1e-6, abs=0)
    assert curvature([0.0, 1.0], [0.0, 1.0], 0) == 0.0


def test_split_axis_follows_the_bent_axis():
    bent_in_slew = [[(s * 1e12) ** 2 * PS + c * 1e3 for c in LOADS] for s in SLEWS]
    bent_in_load = [[s + (c * 1e15) ** 2 * PS for c in LOADS] for s in SLEWS]
    assert split_axis(SLEWS, LOADS, bent_in_slew, (1, 0)) == "slew"
    assert split_axis(SLEWS, LOADS, bent_in_load, (1, 0)) == "load"
    assert split_axis(SLEWS, LOADS, bent_in_load, (2, 1)) == "load"


def test_refine_adds_midpoints_and_lists_the_parts_of_the_split_cells():
    slews, loads, recheck = refine(SLEWS, LOADS, [("slew", (1, 0)), ("load", (2, 1))])
    assert slews == [SLEWS[0], SLEWS[1], midpoint(SLEWS, 1), SLEWS[2], SLEWS[3]]
    assert loads == [LOADS[0], LOADS[1], midpoint(LOADS, 1), LOADS[2]]
    # cell (1, 0) becomes (1, 0) and (2, 0), cell (2, 1) becomes (3, 1) and (3, 2)
    assert recheck == [(1, 0), (2, 0), (3, 1), (3, 2)]


def test_refine_of_one_cell_on_both_axes():
    _, _, recheck = refine(SLEWS, LOADS, [("slew", (0, 0)), ("load", (0, 0))])
    assert recheck == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_first_cells_follow_the_first_load_and_last_slew_interval():
    assert first_cells(SLEWS, LOADS) == [(0, 0), (1, 0), (2, 0), (2, 1)]
