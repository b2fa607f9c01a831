import re

import pytest

from glean.measure.static import read_capacitance, read_leakage
from glean.kit import Corner
from glean.measure.stimulus import (
    EDGE_SECONDS, HOLD_SECONDS_PER_FARAD, STEP_SECONDS, Event, event_time, final_hold, instance_lines,
    pwl_points, seconds, vector_times,
)
from glean.measure.timing import (
    MeasurementError, Point, RowDeck, Thresholds, delay_deck, input_ramp, read_delays, settle_seconds,
)

VDD = 1.2


def row(edge="rise", count=2):
    vector = {"output_edge": edge, "related_edge": "rise", "sequence": []}
    points = [Point(1e-11, 1e-15)] * count
    return RowDeck("cell", "Q", "CLK", vector, points, "", 1e-8, 5e-9)


def results(pre, end, delay=1e-10, slew=5e-11, count=2):
    values = {}
    for k in range(count):
        values.update({f"dly{k}": delay, f"slw{k}": slew, f"pre{k}": pre, f"end{k}": end})
    return values


def test_delays_read_when_both_rails_hold():
    assert read_delays(row(), results(0.0119, 1.081), VDD, "deck") == [(1e-10, 5e-11)] * 2


@pytest.mark.parametrize("pre, end", [(0.0121, 1.2), (0.0, 1.079), (1.2, 0.0)])
def test_delays_fail_just_past_the_rail_share(pre, end):
    with pytest.raises(MeasurementError):
        read_delays(row(), results(pre, end), VDD, "deck")


def test_falling_output_rails():
    assert read_delays(row("fall"), results(1.19, 0.1), VDD, "deck")
    with pytest.raises(MeasurementError):
        read_delays(row("fall"), results(0.0, 1.2), VDD, "deck")


def test_missing_measurement_fails():
    values = results(0.0, 1.2)
    del values["slw1"]
    with pytest.raises(MeasurementError, match="slw1"):
        read_delays(row(), values, VDD, "deck")


def test_negative_delay_fails():
    with pytest.raises(MeasurementError):
        read_delays(row(), results(0.0, 1.2, delay=-1e-12), VDD, "deck")


def test_capacitance_mean_and_range():
    # rising ramps draw charge from the source, falling ramps return it
    values = {"q0": -2.4e-15, "q1": -3.6e-15, "q2": 1.2e-15}
    figures = read_capacitance(values, ["rise", "rise", "fall"], VDD, "deck")
    assert figures["rise_capacitance"] == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert figures["rise_capacitance_range"] == pytest.approx([2e-15, 3e-15], rel=1e-6, abs=0)
    assert figures["fall_capacitance"] == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert figures["capacitance"] == pytest.approx(1.75e-15, rel=1e-6, abs=0)


def test_capacitance_with_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        read_capacitance({"q0": 2e-15, "q1": 1e-15}, ["rise", "fall"], VDD, "deck")


def test_capacitance_needs_both_edges():
    with pytest.raises(MeasurementError):
        read_capacitance({"q0": -2e-15}, ["rise"], VDD, "deck")


DISCOVERY = {"states": [
    {"when": "A&Q", "outputs": {"Q": 1}},
    {"when": "!A&!Q", "outputs": {"Q": 0}},
]}


def leakage_results(last0=-3e-10, prior0=-3e-10, q0=1.2):
    return {"last0": last0, "prior0": prior0, "out0_q": q0, "last1": -1e-10, "prior1": -1e-10, "out1_q": 0.0}


def test_leakage_mean():
    rows, total = read_leakage(DISCOVERY, leakage_results(), VDD, "deck")
    assert [row["value"] for row in rows] == pytest.approx([3.6e-10, 1.2e-10], rel=1e-6, abs=0)
    assert total == pytest.approx(2.4e-10, rel=1e-6, abs=0)


def test_leakage_drift_just_past_limit_fails():
    read_leakage(DISCOVERY, leakage_results(prior0=-3.059e-10), VDD, "deck")
    with pytest.raises(MeasurementError, match="settled"):
        read_leakage(DISCOVERY, leakage_results(prior0=-3.061e-10), VDD, "deck")


def test_leakage_state_not_reached_fails():
    with pytest.raises(MeasurementError):
        read_leakage(DISCOVERY, leakage_results(q0=1.07), VDD, "deck")


def test_leakage_missing_supply_current_fails():
    for key in ("last1", "prior1"):
        results = leakage_results()
        del results[key]
        with pytest.raises(MeasurementError, match="supply current"):
            read_leakage(DISCOVERY, results, VDD, "deck")


def test_pwl_changes_only_where_the_level_changes():
    points = pwl_points([0, 1, 1, 0], [1e-9, 2e-9, 3e-9], 6e-9, 1.0, 1e-10)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert points[1:3] == [(1e-9, 0), (1e-9 + 2e-11, 1)]
    assert points[3:5] == [(3e-9, 1), (3e-9 + 2e-11, 0)]
    assert points[-2:] == [(6e-9, 0), (6e-9 + 1e-10, 1.0)]


def test_last_vector_is_held_longer_for_a_large_load():
    small = Event([{"A": 0}], "A", "rise", 1e-11, {"Y": 1e-15})
    large = Event([{"A": 0}], "A", "rise", 1e-11, {"Y": 6e-13})
    assert final_hold([small]) < final_hold([large])
    assert final_hold([small, large]) == final_hold([large, small])
    assert final_hold([large]) - final_hold([small]) == pytest.approx(HOLD_SECONDS_PER_FARAD * (6e-13 - 1e-15), rel=1e-6, abs=0)


def test_vector_times_end_one_hold_before_the_event():
    times = vector_times(4, 10e-9, 3e-9)
    assert times == pytest.approx([7e-9 - 2 * STEP_SECONDS, 7e-9 - STEP_SECONDS, 7e-9], rel=1e-6, abs=0)


CORNER = Corner("tt", "mos_tt", 1.2, 25, "typ_1p20V_25C")
PORTS = ["Y", "A", "VDD", "VSS"]


def test_instance_rejects_edge_to_its_own_level():
    event = Event([{"A": 1}], "A", "rise", 1e-11, {})
    with pytest.raises(ValueError):
        instance_lines(0, event, "cell", PORTS, ["A"], "VDD", "VSS", CORNER, event_time([event]),
                       final_hold([event]), 1e-11)


def test_shorter_sequences_end_at_the_event():
    long = Event([{"A": 0}, {"A": 1}, {"A": 0}], "A", "rise", 1e-11, {})
    short = Event([{"A": 0}], "A", "rise", 1e-11, {})
    t_event = event_time([long, short])
    hold = final_hold([long, short])
    assert t_event == pytest.approx(3 * STEP_SECONDS + hold, rel=1e-6, abs=0)
    event = seconds(t_event)
    lines = instance_lines(1, short, "cell", PORTS, ["A"], "VDD", "VSS", CORNER, t_event, hold, 1e-11)
    assert lines[1] == f"vi1_A i1_A 0 pwl(0.0000p 0 {event} 0 {seconds(t_event + 1e-11)} 1.2)"
    lines = instance_lines(0, long, "cell", PORTS, ["A"], "VDD", "VSS", CORNER, t_event, hold, 1e-11)
    first, second = t_event - hold - STEP_SECONDS, t_event - hold
    assert lines[1].startswith(
        f"vi0_A i0_A 0 pwl(0.0000p 0 {seconds(first)} 0 {seconds(first + EDGE_SECONDS)} 1.2"
        f" {seconds(second)} 1.2 {seconds(second + EDGE_SECONDS)} 0 "
    )


FLOP = {
    "cell": "flop", "ports": ["Q", "Q_N", "CLK", "VDD", "VSS"], "inputs": ["CLK"], "outputs": ["Q", "Q_N"],
    "power": "VDD", "ground": "VSS",
}


def test_other_output_carries_the_smallest_load():
    arc = {"pin": "Q", "related_pin": "CLK"}
    vector = {"related_edge": "rise", "output_edge": "rise", "sequence": [{"CLK": 0}]}
    points = [Point(1e-11, 7.8e-14), Point(1e-11, 6e-13)]
    deck = delay_deck(FLOP, CORNER, "/dev/null", arc, vector, points, Thresholds(), "flop", 1e-15)
    lines = deck.text.splitlines()
    assert "ci0_Q i0_Q 0 78f" in lines and "ci0_Q_N i0_Q_N 0 1f" in lines
    assert "ci1_Q i1_Q 0 600f" in lines and "ci1_Q_N i1_Q_N 0 1f" in lines


def test_row_deck_keeps_its_largest_step_and_hold():
    # one set-up vector, then a 1 ns hold and 20 ps per fF of the largest load
    arc = {"pin": "Q", "related_pin": "CLK"}
    vector = {"related_edge": "rise", "output_edge": "rise", "sequence": [{"CLK": 0}]}
    points = [Point(1e-11, 7.8e-14), Point(1e-11, 6e-13)]
    deck = delay_deck(FLOP, CORNER, "/dev/null", arc, vector, points, Thresholds(), "flop", 1e-15)
    assert deck.t_event == pytest.approx(1e-9 + 1e-9 + 12e-9, rel=1e-9, abs=0)
    assert re.search(r"^\.tran 10p [\d.]+p 0 100p$", deck.text, re.MULTILINE)


def test_deck_runs_longer_for_a_larger_load():
    small = [Point(1e-11, 1e-15), Point(1e-11, 3e-13)]
    large = [Point(1e-11, 6e-13), Point(1e-11, 1e-15)]
    assert settle_seconds(small) < settle_seconds(large)
    assert settle_seconds(large) == settle_seconds(list(reversed(large)))


def test_input_ramp_follows_each_edge_thresholds():
    thresholds = Thresholds(slew_lower_rise=20, slew_upper_rise=80, slew_lower_fall=10, slew_upper_fall=90)
    assert input_ramp(thresholds, "rise", 60e-12) == pytest.approx(100e-12, rel=1e-6, abs=0)
    assert input_ramp(thresholds, "fall", 80e-12) == pytest.approx(100e-12, rel=1e-6, abs=0)
