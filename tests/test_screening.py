import pytest

from glean.measure.sides import excess, separating_pin, slowest, split_pin
from glean.measure.timing import MeasurementError

PS = 1e-12


def scan_vectors(slow_sce, fast_sce):
    """CLK->Q rise of a scan flop: the level of SCE sets the delay, D and SCD follow the data."""
    sides = [
        {"SCE": 0, "D": 1, "SCD": 0}, {"SCE": 0, "D": 1, "SCD": 1},
        {"SCE": 1, "D": 0, "SCD": 1}, {"SCE": 1, "D": 1, "SCD": 1},
    ]
    vectors = {}
    for number, side in enumerate(sides):
        base = slow_sce if side["SCE"] else fast_sce
        vectors[number] = (side, (base + number * 0.1 * PS, 2 * base + number * 0.1 * PS))
    return {"rise": vectors}


def test_split_on_the_pin_that_causes_the_difference():
    assert split_pin(scan_vectors(330 * PS, 300 * PS)) == "SCE"
    assert split_pin(scan_vectors(300 * PS, 330 * PS)) == "SCE"


def test_no_split_within_the_bound():
    assert split_pin(scan_vectors(301 * PS, 300 * PS)) is None


def edge(first, second):
    return {"rise": {0: ({"A": 0}, first), 1: ({"A": 1}, second)}}


def test_two_picoseconds_just_past_and_inside():
    assert split_pin(edge((30 * PS, 30 * PS), (32.1 * PS, 30 * PS))) == "A"
    assert split_pin(edge((30 * PS, 30 * PS), (31.9 * PS, 30 * PS))) is None


def test_five_percent_just_past_and_inside():
    assert split_pin(edge((400 * PS, 400 * PS), (400 * PS, 421.1 * PS))) == "A"
    assert split_pin(edge((400 * PS, 400 * PS), (400 * PS, 420.9 * PS))) is None
    assert split_pin(edge((421.1 * PS, 400 * PS), (400 * PS, 400 * PS))) == "A"


def test_difference_at_the_largest_point_only():
    assert split_pin(edge((100 * PS, 900 * PS), (100 * PS, 990 * PS))) == "A"


def test_least_spread_wins_in_both_orders():
    # B leaves 40 ps inside one level, A leaves 100 ps
    vectors = {
        0: ({"A": 0, "B": 0}, (300 * PS, 300 * PS)),
        1: ({"A": 0, "B": 1}, (400 * PS, 400 * PS)),
        2: ({"A": 1, "B": 1}, (400 * PS, 400 * PS)),
        3: ({"A": 1, "B": 0}, (302 * PS, 302 * PS)),
        4: ({"A": 1, "B": 1}, (440 * PS, 440 * PS)),
    }
    assert split_pin({"fall": vectors}) == "B"
    renamed = {number: ({"A": side["B"], "B": side["A"]}, delays) for number, (side, delays) in vectors.items()}
    assert split_pin({"fall": renamed}) == "A"


def test_a_pin_with_one_level_per_edge_never_splits():
    edges = {"rise": {0: ({"A": 1}, (300 * PS, 300 * PS))}, "fall": {0: ({"A": 0}, (500 * PS, 500 * PS))}}
    assert split_pin(edges) is None


def test_garbled_screening_fails():
    with pytest.raises(MeasurementError):
        split_pin({})
    with pytest.raises(MeasurementError):
        split_pin({"rise": {0: ({"A": 0}, (1 * PS,)), 1: ({"A": 1}, (2 * PS, 3 * PS))}})
    with pytest.raises(MeasurementError):
        split_pin({"rise": {0: ({"A": 0}, (1 * PS, 1 * PS)), 1: ({"B": 1}, (2 * PS, 3 * PS))}})


def test_excess_is_symmetric():
    assert excess(400 * PS, 430 * PS) == excess(430 * PS, 400 * PS) == pytest.approx(30 / 21.5, rel=1e-6, abs=0)


def pairs(*delays, transition=50 * PS):
    """(delay, transition) at each screening point, with one transition throughout."""
    return [(delay, transition) for delay in delays]


def test_screening_slowest_in_both_orders():
    assert slowest({0: pairs(100 * PS, 200 * PS), 1: pairs(150 * PS, 250 * PS)}) == [1]
    assert slowest({0: pairs(150 * PS, 250 * PS), 1: pairs(100 * PS, 200 * PS)}) == [0]


def test_screening_keeps_both_when_order_changes():
    assert slowest({0: pairs(100 * PS, 300 * PS), 1: pairs(150 * PS, 250 * PS)}) == [0, 1]
    assert slowest({0: pairs(150 * PS, 250 * PS), 1: pairs(100 * PS, 300 * PS)}) == [0, 1]


def test_screening_change_of_order_just_past_a_tenth_of_the_bound():
    # at 1 ns the bound is 50 ps, so the second vector counts from 5 ps up
    assert slowest({0: pairs(150 * PS, 1000 * PS), 1: pairs(100 * PS, 1004.9 * PS)}) == [0]
    assert slowest({0: pairs(150 * PS, 1000 * PS), 1: pairs(100 * PS, 1005.1 * PS)}) == [0, 1]
    assert slowest({0: pairs(100 * PS, 1005.1 * PS), 1: pairs(150 * PS, 1000 * PS)}) == [0, 1]


def test_order_that_changes_at_an_inner_point_only():
    # the closed latch of sg13g2_dllrq_1: slower only at the third point
    first = pairs(62.7 * PS, 1069 * PS, 300 * PS)
    second = pairs(62.3 * PS, 1065 * PS, 320 * PS)
    assert slowest({0: first, 1: second}) == [0, 1]
    assert slowest({0: second, 1: first}) == [0, 1]
    assert slowest({0: first[:2], 1: second[:2]}) == [0]


def test_a_slowest_state_with_another_transition_is_kept():
    # the first vector is kept at the first point; the second is slowest at the second point by 0.2 ps,
    # within a tenth of the bound in delay, and at 80 ps a tenth of the transition bound is 0.4 ps
    for transition, kept in ((80.41, [0, 1]), (80.39, [0])):
        first = [(200.5 * PS, 60 * PS), (400 * PS, transition * PS)]
        second = [(200 * PS, 61 * PS), (400.2 * PS, 80 * PS)]
        assert slowest({0: first, 1: second}) == kept
        assert slowest({0: second, 1: first}) == [1 - number for number in reversed(kept)]


def test_screening_without_vectors_fails():
    with pytest.raises(MeasurementError):
        slowest({})
    with pytest.raises(MeasurementError):
        slowest({0: pairs(1 * PS)})
    with pytest.raises(MeasurementError):
        slowest({0: pairs(1 * PS, 2 * PS), 1: pairs(1 * PS, 2 * PS, 3 * PS)})
    with pytest.raises(MeasurementError):
        slowest({0: [(1 * PS,), (2 * PS,)]})


from types import SimpleNamespace

from glean.characterize import arc_plan, inactive, overriding, sdf_condition, split_crossings

BOTH = {
    "cell": "both", "group": {"clear": "!R", "preset": "!S"},
    "pins": {"R": {"role": "clear"}, "S": {"role": "preset"}, "A": {"role": "data"}},
}


def preset_vector(reset, data, edge="fall"):
    return {"output_edge": edge, "side": {"R": reset, "A": data}}


def test_overriding_names_the_other_active_control():
    arc = {"related_pin": "S"}
    assert overriding(BOTH, arc, preset_vector(1, 0)) == ""
    assert overriding(BOTH, arc, preset_vector(0, 0)) == "!R"
    with pytest.raises(MeasurementError):
        overriding(BOTH, arc, {"side": {"A": 0}})


def test_sdf_condition_of_literals():
    assert sdf_condition("!RESET_B") == "RESET_B == 1'b0"
    assert sdf_condition("SCE&!D") == "SCE == 1'b1 && D == 1'b0"
    with pytest.raises(MeasurementError):
        sdf_condition("A|B")


def plan_of(screened, vectors):
    discovery = dict(BOTH, arcs=[{"related_pin": "S", "pin": "Q", "vectors": vectors}])
    job = SimpleNamespace(discovery=discovery, vectors={(0, "fall"): vectors})
    return arc_plan(job, {(0, "fall"): screened})[0]


def written(plan):
    return [(group["when"], group["sdf_cond"], group["chosen"]) for group in plan["groups"]]


def test_plan_keeps_the_other_control_out_of_the_arc_without_when():
    vectors = [preset_vector(1, 0), preset_vector(1, 1), preset_vector(0, 0), preset_vector(0, 1)]
    screened = {0: pairs(100 * PS, 500 * PS), 1: pairs(101 * PS, 501 * PS), 2: pairs(300 * PS, 900 * PS),
                3: pairs(301 * PS, 901 * PS)}
    plan = plan_of(screened, vectors)
    assert plan["split_pin"] is None
    assert written(plan) == [("", "", {"fall": [1]}), ("!R", "R == 1'b0", {"fall": [3]})]
    assert plan["groups"][0]["normal"] == "R"


def test_plan_splits_normal_mode_by_a_side_pin():
    # the other control has states of its own, so the levels' when names normal mode too
    vectors = [preset_vector(1, 0), preset_vector(1, 1), preset_vector(0, 0)]
    screened = {0: pairs(100 * PS, 500 * PS), 1: pairs(150 * PS, 600 * PS), 2: pairs(300 * PS, 900 * PS)}
    plan = plan_of(screened, vectors)
    assert plan["split_pin"] == "A"
    assert plan["groups"][0]["split"] == "A"
    assert written(plan) == [
        ("", "", {"fall": [1]}), ("A&R", "A == 1'b1 && R == 1'b1", {"fall": [1]}),
        ("!A&R", "A == 1'b0 && R == 1'b1", {"fall": [0]}), ("!R", "R == 1'b0", {"fall": [2]}),
    ]


def test_normal_mode_of_the_active_conditions():
    assert inactive(["!RESET_B"]) == "RESET_B"
    assert inactive(["!R", "S"]) == "R&!S"
    assert inactive(["!R&!S", "!R"]) == "R&S"
    with pytest.raises(MeasurementError):
        inactive(["R|S"])


def test_split_by_a_difference_at_an_inner_point_only():
    assert split_pin({"rise": {0: ({"A": 0}, (100 * PS, 900 * PS, 300 * PS)),
                               1: ({"A": 1}, (100 * PS, 900 * PS, 330 * PS))}}) == "A"
    assert split_pin({"rise": {0: ({"A": 0}, (100 * PS, 900 * PS, 300 * PS)),
                               1: ({"A": 1}, (100 * PS, 900 * PS, 310 * PS))}}) is None
    with pytest.raises(MeasurementError):
        split_pin({"rise": {0: ({"A": 0}, (100 * PS, 900 * PS, 300 * PS)), 1: ({"A": 1}, (100 * PS, 900 * PS))}})


def crossing_states(first, second, sides=({"A": 0, "B": 0}, {"A": 1, "B": 0})):
    """A one-arc job whose two states' delays cross between the loads of a 2 x 2 grid.

    first and second are the transitions of the two states at the centre, and sides their side levels.
    """
    slews, loads = [1 * PS, 3 * PS], [1e-15, 3e-15]
    centre = (2 * PS, 2e-15)
    early = {(s, c): (100 * PS if c == loads[0] else 90 * PS, 50 * PS) for s in slews for c in loads}
    late = {(s, c): (90 * PS if c == loads[0] else 100 * PS, 80 * PS) for s in slews for c in loads}
    early[centre], late[centre] = (95 * PS, first * PS), (95.5 * PS, second * PS)
    arc = {"related_pin": "S", "pin": "Q", "vectors": [{"output_edge": "fall", "side": dict(side)} for side in sides]}
    discovery = {"cell": "c", "group": {}, "pins": {"S": {"role": "preset"}, "A": {}, "B": {}}, "arcs": [arc]}
    job = SimpleNamespace(discovery=discovery, vectors={(0, "fall"): arc["vectors"]},
                          label=lambda index, edge, extra: f"c S->Q {edge} {extra}")
    # the screening points see the states within the bound, so screening alone splits nothing
    screened = {(0, "fall"): {0: [(100 * PS, 50 * PS), (96 * PS, 50 * PS)], 1: [(99 * PS, 80 * PS), (100 * PS, 80 * PS)]}}
    grid = SimpleNamespace(slews=slews, loads=loads)
    return job, screened, {(0, "fall", 0): early, (0, "fall", 1): late}, grid


def test_a_step_past_the_bound_splits_the_group_by_the_pin_that_parts_the_states():
    job, screened, vectors, grid = crossing_states(50, 80)
    plan = arc_plan(job, screened)[0]
    assert written(plan) == [("", "", {"fall": [0, 1]})]
    parts = split_crossings(job, 0, plan, vectors, grid, screened)
    assert plan["groups"][0]["split"] == "A"
    assert [(group["when"], group["sdf_cond"], group["chosen"]) for group in parts] == [
        ("A", "A == 1'b1", {"fall": [1]}), ("!A", "A == 1'b0", {"fall": [0]}),
    ]
    # each part holds states whose order does not change, so none is split again
    assert split_crossings(job, 0, plan, vectors, grid, screened) == []


def test_a_step_just_inside_the_bound_splits_nothing():
    # 80 against 76.1 is 0.98 of the bound, against 75.9 it is 1.03
    for first, count in ((76.1, 0), (75.9, 2)):
        job, screened, vectors, grid = crossing_states(first, 80)
        plan = arc_plan(job, screened)[0]
        assert len(split_crossings(job, 0, plan, vectors, grid, screened)) == count


def test_a_group_split_already_is_carried_by_its_parts():
    job, screened, vectors, grid = crossing_states(50, 80)
    plan = arc_plan(job, screened)[0]
    plan["groups"][0]["split"] = "B"
    assert split_crossings(job, 0, plan, vectors, grid, screened) == []


def test_the_pin_that_parts_most_crossings_wins_in_both_orders():
    sides = {("fall", 0): {"A": 0, "B": 0}, ("fall", 1): {"A": 1, "B": 1}, ("fall", 2): {"A": 1, "B": 0}}
    pairs_a = [("fall", 0, 1), ("fall", 0, 2)]
    assert separating_pin(pairs_a, sides, {}) == "A"
    assert separating_pin(list(reversed(pairs_a)), sides, {}) == "A"
    pairs_b = [("fall", 2, 1), ("fall", 0, 1)]
    assert separating_pin(pairs_b, sides, {}) == "B"
    assert separating_pin(list(reversed(pairs_b)), sides, {}) == "B"


def test_of_pins_that_part_alike_the_least_spread_inside_the_levels_wins():
    sides = {("fall", 0): {"A": 0, "B": 0}, ("fall", 1): {"A": 1, "B": 1},
             ("fall", 2): {"A": 0, "B": 1}, ("fall", 3): {"A": 1, "B": 0}}
    # by A the levels hold (0, 2) and (1, 3); by B they hold (0, 3) and (2, 1)
    near = {0: 100 * PS, 2: 101 * PS, 1: 200 * PS, 3: 201 * PS}
    far = {0: 100 * PS, 3: 101 * PS, 2: 200 * PS, 1: 201 * PS}
    for delays, pin in ((near, "A"), (far, "B")):
        screened = {("fall", number): [(delay, 50 * PS), (delay, 50 * PS)] for number, delay in delays.items()}
        assert separating_pin([("fall", 0, 1)], sides, screened) == pin


def test_garbled_crossings_fail():
    sides = {("fall", 0): {"A": 0}, ("fall", 1): {"A": 1}}
    with pytest.raises(MeasurementError):
        separating_pin([], sides, {})
    with pytest.raises(MeasurementError):
        separating_pin([("fall", 0, 5)], sides, {})
    with pytest.raises(MeasurementError):
        separating_pin([("fall", 0, 1)], {("fall", 0): {"A": 0}, ("fall", 1): {"B": 1}}, {})
    assert separating_pin([("fall", 0, 1)], {("fall", 0): {"A": 0}, ("fall", 1): {"A": 0}}, {}) is None


def test_characterised_vectors_come_from_the_record():
    from glean.characterize import characterised

    record = {"cell": "c", "points": {"0 rise v0": [], "3 fall v12": []}}
    assert characterised(record) == {(0, "rise", 0), (3, "fall", 12)}
    with pytest.raises(MeasurementError):
        characterised({"cell": "c", "points": {"0 rise": []}})
    with pytest.raises(MeasurementError):
        characterised({"cell": "c", "points": {"x rise v0": []}})
