from types import SimpleNamespace

import pytest

from glean.characterize import power_plans
from glean.checks.arcs import evaluate
from glean.measure.energy import (
    Window, bound, close_time, differ, end_state_leakage, internal_energy, read_window, shares, switching_outputs,
)
from glean.measure.power import energy_classes, groups, mean_table, pin_plan, state_when, state_whens
from glean.measure.sides import arc_groups
from glean.measure.timing import MeasurementError

VDD = 1.2
FJ = 1e-15
OPEN = 1e-9
FLOOR = 4e-9


# window

def results(end, crossing=3e-9):
    """One output Q rising from 0 V to end, with its last crossing into the band at crossing."""
    return {
        "qo0": 1e-15, "qf0": 30e-15, "vo0_q": 0.0, "vf0_q": 1.1995, "ve0_q": end,
        "may_ts0_q_r": crossing, "may_qs0_q_r": 29e-15,
    }


def test_output_just_inside_the_band_settles():
    window = read_window(results(VDD - 0.9e-3), 0, ["Q"], VDD, OPEN, FLOOR, "deck")
    assert window.switching == {"Q": "rise"}
    assert window.t_close == FLOOR


def test_output_just_past_the_band_fails():
    with pytest.raises(MeasurementError, match="1 mV"):
        read_window(results(VDD - 1.1e-3), 0, ["Q"], VDD, OPEN, FLOOR, "deck")


def test_falling_output_band():
    values = {"qo0": 0.0, "qf0": 0.0, "vo0_q": VDD, "vf0_q": 0.5e-3, "may_ts0_q_f": 2e-9, "may_qs0_q_f": 0.0}
    assert read_window(dict(values, ve0_q=0.9e-3), 0, ["Q"], VDD, OPEN, FLOOR, "deck").switching == {"Q": "fall"}
    with pytest.raises(MeasurementError):
        read_window(dict(values, ve0_q=1.1e-3), 0, ["Q"], VDD, OPEN, FLOOR, "deck")


def test_crossing_before_the_floor_gives_the_floor():
    window = read_window(results(VDD, crossing=FLOOR - 1e-12), 0, ["Q"], VDD, OPEN, FLOOR, "deck")
    assert window.t_close == FLOOR
    assert window.q_close == 30e-15
    assert window.v_close == {"Q": 1.1995}


def test_crossing_after_the_floor_gives_the_crossing():
    window = read_window(results(VDD, crossing=FLOOR + 1e-12), 0, ["Q"], VDD, OPEN, FLOOR, "deck")
    assert window.t_close == FLOOR + 1e-12
    assert window.q_close == 29e-15
    assert window.v_close == {"Q": pytest.approx(VDD - 1e-3, abs=1e-12)}


def test_settled_output_without_a_crossing_fails():
    with pytest.raises(MeasurementError):
        read_window(results(VDD, crossing=None), 0, ["Q"], VDD, OPEN, FLOOR, "deck")


def test_missing_result_fails():
    values = results(VDD)
    del values["qo0"]
    with pytest.raises(MeasurementError, match="qo0"):
        read_window(values, 0, ["Q"], VDD, OPEN, FLOOR, "deck")


def test_other_output_level_read_at_the_crossing():
    values = {
        "qo0": 0.0, "qf0": 0.0, "vo0_q": 0.0, "vf0_q": VDD, "ve0_q": VDD,
        "vo0_q_n": VDD, "vf0_q_n": 0.0, "ve0_q_n": 0.0,
        "may_ts0_q_r": 5e-9, "may_qs0_q_r": 20e-15, "may_vs0_q_r_q_n": 0.2e-3,
        "may_ts0_q_n_f": 4.5e-9, "may_qs0_q_n_f": 19e-15, "may_vs0_q_n_f_q": 1.1,
    }
    window = read_window(values, 0, ["Q", "Q_N"], VDD, OPEN, FLOOR, "deck")
    assert window.t_close == 5e-9
    assert window.q_close == 20e-15
    assert window.v_close == {"Q": pytest.approx(VDD - 1e-3, abs=1e-12), "Q_N": 0.2e-3}


def test_close_time_takes_the_later_output_in_both_orders():
    assert close_time(FLOOR, {"Q": 5e-9, "Q_N": 6e-9}) == ("Q_N", 6e-9)
    assert close_time(FLOOR, {"Q": 6e-9, "Q_N": 5e-9}) == ("Q", 6e-9)
    assert close_time(FLOOR, {"Q": 3e-9, "Q_N": 2e-9}) == (None, FLOOR)
    assert close_time(FLOOR, {}) == (None, FLOOR)


def test_close_time_fails_for_an_output_that_never_settles():
    with pytest.raises(MeasurementError):
        close_time(FLOOR, {"Q": 5e-9, "Q_N": None})


def test_switching_outputs_just_past_half_the_swing():
    v_open = {"Q": 0.0, "Q_N": VDD, "X": 0.0}
    v_end = {"Q": 0.61, "Q_N": 0.59, "X": 0.59}
    assert switching_outputs(v_open, v_end, VDD) == {"Q": "rise", "Q_N": "fall"}


def test_switching_outputs_without_an_end_level_fails():
    with pytest.raises(KeyError):
        switching_outputs({"Q": 0.0}, {}, VDD)


# energy of one event

def window(switching):
    return Window(
        t_open=1e-9, t_close=4e-9, q_open=1e-15, q_close=51e-15,
        v_open={"Q": VDD, "Q_N": 0.0}, v_close={"Q": 0.0, "Q_N": 1.0}, switching=switching,
    )


def test_only_the_rising_output_loses_its_load():
    loads = {"Q": 100 * FJ, "Q_N": 10 * FJ}
    energy = internal_energy(window({"Q": "fall", "Q_N": "rise"}), VDD, 1e-9, loads)
    expected = VDD * 50e-15 - 1e-9 * 3e-9 - 10 * FJ * VDD * 1.0
    assert energy == pytest.approx(expected, rel=1e-12, abs=0)


def test_rising_output_without_a_load_fails():
    with pytest.raises(MeasurementError):
        internal_energy(window({"Q": "fall", "Q_N": "rise"}), VDD, 0.0, {"Q": 100 * FJ})


def test_shares():
    assert shares(60 * FJ, {"Q": "fall"}) == {"Q": 60 * FJ}
    assert shares(60 * FJ, {"Q": "fall", "Q_N": "rise"}) == {"Q": 30 * FJ, "Q_N": 30 * FJ}
    with pytest.raises(MeasurementError):
        shares(60 * FJ, {})


LATCH = {"cell": "latch", "states": [
    {"inputs": {"D": 1, "GATE": 1}, "outputs": {"Q": 1}, "when": "D&GATE&Q"},
    {"inputs": {"D": 1, "GATE": 0}, "outputs": {"Q": 1}, "when": "D&!GATE&Q"},
    {"inputs": {"D": 1, "GATE": 0}, "outputs": {"Q": 0}, "when": "D&!GATE&!Q"},
]}
LEAKAGE = [
    {"when": "D&GATE&Q", "value": 3e-10},
    {"when": "D&!GATE&Q", "value": 5e-10},
    {"when": "D&!GATE&!Q", "value": 7e-10},
]


def test_end_state_leakage_found():
    sequence = [{"D": 0, "GATE": 1}, {"D": 1, "GATE": 1}]
    found = end_state_leakage(LATCH, sequence, "GATE", "fall", {"Q": 1.19}, VDD, LEAKAGE)
    assert found == 5e-10
    found = end_state_leakage(LATCH, sequence, "GATE", "fall", {"Q": 0.01}, VDD, LEAKAGE)
    assert found == 7e-10


def test_end_state_leakage_missing_fails():
    sequence = [{"D": 0, "GATE": 0}]
    with pytest.raises(MeasurementError, match="no leakage state"):
        end_state_leakage(LATCH, sequence, "GATE", "rise", {"Q": 1.19}, VDD, LEAKAGE)
    with pytest.raises(MeasurementError):
        end_state_leakage(LATCH, [{"D": 1, "GATE": 1}], "GATE", "fall", {"Q": 1.19}, VDD, LEAKAGE[:1])


# side states

@pytest.mark.parametrize("first, second, apart", [
    pytest.param(100 * FJ, 104.9 * FJ, False, id="inside_5_percent"),
    pytest.param(100 * FJ, 105.3 * FJ, True, id="past_5_percent"),
    pytest.param(10 * FJ, 10.9 * FJ, False, id="inside_1_fj"),
    pytest.param(10 * FJ, 11.1 * FJ, True, id="past_1_fj"),
    pytest.param(-100 * FJ, -104.9 * FJ, False, id="negative_inside"),
    pytest.param(-10 * FJ, -11.1 * FJ, True, id="negative_past"),
])
def test_differ_in_both_orders(first, second, apart):
    assert differ(first, second) is apart
    assert differ(second, first) is apart


def test_bound():
    assert bound(100 * FJ) == pytest.approx(5 * FJ, rel=1e-12, abs=0)
    assert bound(-100 * FJ) == pytest.approx(5 * FJ, rel=1e-12, abs=0)
    assert bound(19 * FJ) == FJ
    assert bound(0.0) == FJ


def test_classes_of_unequal_states_in_both_orders():
    apart = {"a": (100 * FJ, 200 * FJ), "b": (120 * FJ, 200 * FJ)}
    assert energy_classes(apart) == {"a": "a", "b": "b"}
    assert energy_classes({"b": apart["a"], "a": apart["b"]}) == {"a": "a", "b": "b"}
    close = {"b": (104 * FJ, 203 * FJ), "a": (100 * FJ, 200 * FJ)}
    assert energy_classes(close) == {"a": "a", "b": "a"}
    assert energy_classes({"a": close["b"], "b": close["a"]}) == {"a": "a", "b": "a"}


def test_classes_need_agreement_at_both_points():
    assert energy_classes({"a": (100 * FJ, 200 * FJ), "b": (100 * FJ, 220 * FJ)}) == {"a": "a", "b": "b"}


def test_classes_take_the_first_representative_and_the_preferred_order():
    # c agrees with both a and b, which are apart
    screened = {"a": (100 * FJ, 200 * FJ), "b": (108 * FJ, 200 * FJ), "c": (104 * FJ, 200 * FJ)}
    assert energy_classes(screened) == {"a": "a", "b": "b", "c": "a"}
    assert energy_classes(screened, preferred={"b"}) == {"a": "a", "b": "b", "c": "b"}
    assert energy_classes({"a": (100 * FJ, 200 * FJ), "b": (104 * FJ, 200 * FJ)}, preferred={"b"}) == {
        "a": "b", "b": "b",
    }


def test_classes_with_a_garbled_screening_fail():
    with pytest.raises(MeasurementError):
        energy_classes({"a": (100 * FJ,), "b": (100 * FJ, 200 * FJ)})


STATES = {"rise": {"r0": "D", "r1": "!D"}, "fall": {"f0": "D", "f1": "!D"}}


def screening(second_rise):
    return {
        "rise": {"r0": (100 * FJ, 200 * FJ), "r1": (second_rise, 200 * FJ)},
        "fall": {"f0": (50 * FJ, 80 * FJ), "f1": (50.5 * FJ, 80 * FJ)},
    }


def test_plan_not_split():
    split, classes = pin_plan(STATES, screening(104 * FJ))
    assert not split
    assert classes == {"rise": {"r0": "r0", "r1": "r0"}, "fall": {"f0": "f0", "f1": "f0"}}
    assert groups(STATES, classes, split) == [("", {"rise": ["r0", "r1"], "fall": ["f0", "f1"]})]


def test_plan_split():
    split, classes = pin_plan(STATES, screening(120 * FJ))
    assert split
    assert classes["rise"] == {"r0": "r0", "r1": "r1"}
    assert groups(STATES, classes, split) == [
        ("", {"rise": ["r0", "r1"], "fall": ["f0", "f1"]}),
        ("!D", {"rise": ["r1"], "fall": ["f1"]}),
        ("D", {"rise": ["r0"], "fall": ["f0"]}),
    ]


def test_plan_single_state_needs_no_screening():
    split, classes = pin_plan({"rise": {"r0": ""}}, {})
    assert not split
    assert classes == {"rise": {"r0": "r0"}}


def test_plan_missing_screening_fails():
    screened = screening(104 * FJ)
    del screened["rise"]["r1"]
    with pytest.raises(MeasurementError, match="r1"):
        pin_plan(STATES, screened)
    with pytest.raises(MeasurementError):
        pin_plan({"rise": {}}, {})


def test_split_groups_with_garbled_whens_fail():
    classes = {"rise": {"r0": "r0", "r1": "r1"}}
    with pytest.raises(MeasurementError):
        groups({"rise": {"r0": "D", "r1": ""}}, classes, True)
    with pytest.raises(MeasurementError):
        groups({"rise": {"r0": "D", "r1": "D"}}, classes, True)


# the when of a side state

BOTH = {
    "cell": "both", "group": {"clear": "!R", "preset": "!S"},
    "pins": {"R": {"role": "clear"}, "S": {"role": "preset"}, "A": {"role": "data"}},
}
PRESET = {"related_pin": "S", "pin": "Q"}


def preset_state(reset, data, edge="rise"):
    # recognition drops R from the condition where it only says that the clear is inactive
    condition = ("A" if data else "!A") + ("" if reset else "&!R")
    return {"output_edge": edge, "condition": condition, "side": {"A": data, "R": reset}}


def test_a_state_when_adds_the_literals_of_normal_mode_it_lacks():
    assert state_when(preset_state(1, 1)) == "A"
    assert state_when(preset_state(1, 1), "R") == "A&R"
    assert state_when({"condition": "A&R"}, "R") == "A&R"
    assert state_when({"condition": "", "side": {"R": 1, "A": 0}}, "R") == "!A&R"
    assert state_when({"condition": "A"}, "R&S") == "A&R&S"


@pytest.mark.parametrize("vector, normal", [
    ({"condition": "A&!R"}, "R"), ({"condition": ""}, ""), ({"side": {}}, "R"),
], ids=["opposite literal", "no condition or side", "empty side"])
def test_a_state_when_that_cannot_be_written_fails(vector, normal):
    with pytest.raises(MeasurementError):
        state_when(vector, normal)


def test_normal_mode_is_named_where_another_control_is_active_in_some_state():
    states = [preset_state(1, 0), preset_state(1, 1), preset_state(0, 0), preset_state(0, 1)]
    assert state_whens(BOTH, [(PRESET, vector) for vector in states]) == ["!A&R", "A&R", "!A&!R", "A&!R"]
    assert state_whens(BOTH, [(PRESET, vector) for vector in states[:2]]) == ["!A", "A"]


def test_every_written_when_holds_its_own_state_alone():
    # states of both modes whose energies all differ, so every state gets a group with when
    vectors = [preset_state(1, 0), preset_state(1, 1), preset_state(0, 0), preset_state(0, 1)]
    discovery = dict(BOTH, arcs=[dict(PRESET, vectors=vectors)])
    job = SimpleNamespace(discovery=discovery, vectors={(0, "rise"): vectors})
    screened = {(0, "rise"): {number: (100 * FJ * (1.1 ** number), 200 * FJ) for number in range(4)}}
    plan = power_plans(job, screened, set())[("Q", "S")]

    written = [when for when, _ in plan["groups"]]
    assert written == ["", "!A&!R", "!A&R", "A&!R", "A&R"]
    for when, edges in plan["groups"][1:]:
        holds = [number for number, vector in enumerate(vectors) if evaluate(when, vector["side"])]
        assert [(0, "rise", number) for number in holds] == edges["rise"]
    assert plan["groups"][0] == ("", {"rise": [(0, "rise", number) for number in range(4)]})


def test_no_when_of_sg13g2_sdfbbp_1_holds_a_state_of_another_group(discovered):
    # every state of every edge gets a group of its own, as where all energies differ
    discovery = discovered("sg13g2_sdfbbp_1")
    vectors = {(index, edge): found for index, edge, found in arc_groups(discovery)}
    screened = {key: {number: (100 * FJ * 1.1 ** number, 200 * FJ) for number in range(len(found))}
                for key, found in vectors.items()}
    plans = power_plans(SimpleNamespace(discovery=discovery, vectors=vectors), screened, set())

    whens = {when for plan in plans.values() for when, _ in plan["groups"]}
    assert {"!CLK&D&!SCD&!SCE&RESET_B", "!CLK&D&!RESET_B&!SCD&!SCE"} <= whens
    for (pin, related), plan in plans.items():
        for when, edges in plan["groups"][1:]:
            for edge, keys in edges.items():
                states = [(index, edge, number) for (index, found_edge), found in vectors.items()
                          if found_edge == edge and discovery["arcs"][index]["related_pin"] == related
                          and discovery["arcs"][index]["pin"] == pin for number in range(len(found))]
                holds = [key for key in states if evaluate(when, vectors[key[:2]][key[2]]["side"])]
                assert holds == keys, (pin, related, when, edge)


def test_mean_table():
    assert mean_table([[[1.0, 2.0], [3.0, 4.0]], [[3.0, 4.0], [5.0, 8.0]]]) == [[2.0, 3.0], [4.0, 6.0]]


@pytest.mark.parametrize("tables", [
    pytest.param([[[1.0, 2.0]], [[1.0, 2.0], [3.0, 4.0]]], id="rows"),
    pytest.param([[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0]]], id="columns"),
    pytest.param([], id="none"),
])
def test_mean_table_of_unequal_sizes_fails(tables):
    with pytest.raises(MeasurementError):
        mean_table(tables)
