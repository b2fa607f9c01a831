import copy
import json
from pathlib import Path

import pytest

from glean import kit
from glean.context import thresholds_of
from glean.liberty.parse import numbers, parse_liberty
from glean.liberty.writer import WriterError, library_text
from glean.logic import condition_text
from glean.measure.hidden import HELD_SHARE, held_excursion, hidden_deck, read_hidden
from glean.measure.power import HIDDEN_SHARE, held_when, hidden_classes
from glean.measure.timing import MeasurementError, input_ramp
from glean.netlist import load_cell
from glean.recognition import SwitchModel
from glean.recognition.arcs import replay
from glean.spice.runner import Deck, run_decks

CASES = Path(__file__).parent / "cases"
TT = kit.corner("tt")
VDD = TT.vdd
CELLS = ["sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1"]
FEMTO = 1e-15


def expected_hidden(cell):
    return json.loads((CASES / f"hidden_{cell}.json").read_text())


def held_key(pin, edge, held):
    return pin, edge, json.dumps(held, sort_keys=True)


def holds(when, levels):
    """Whether a sum of products such as (A*!B)+C is true at the given levels; '' is always true."""
    if not when:
        return True
    return any(
        all(levels[word.lstrip("!")] == (0 if word.startswith("!") else 1) for word in term.strip("()").split("*"))
        for term in when.split("+")
    )


# held states of the kit cells against lists written by reading their netlists

@pytest.mark.parametrize("cell", CELLS)
def test_kit_hidden_edges_against_hand_lists(discovered, cell):
    expected = expected_hidden(cell)
    found = discovered(cell)
    assert (found["inputs"], found["outputs"]) == (expected["inputs"], expected["outputs"])

    want = {held_key(pin, edge, held) for pin, edge, held, _ in expected["hidden"]}
    assert len(want) == len(expected["hidden"])
    got = [held_key(entry["pin"], entry["edge"], {**entry["side"], **entry["outputs"]}) for entry in found["hidden"]]
    assert len(set(got)) == len(got)
    assert sorted(set(got) - want) == [], "held states that the hand list does not have"
    assert sorted(want - set(got)) == [], "held states that recognition misses"


@pytest.mark.parametrize("cell", CELLS)
def test_kit_hidden_entries_replay_and_hold_their_outputs(discovered, cell):
    found = discovered(cell)
    model = SwitchModel(load_cell(kit.spice_netlist(), cell), found["storage"]["cut_nets"])
    whens = {state["when"] for state in found["states"]}
    for entry in found["hidden"]:
        pin, start = entry["pin"], 0 if entry["edge"] == "rise" else 1
        last = entry["sequence"][-1]
        assert last == {**entry["side"], pin: start}
        assert entry["when"] == condition_text({**{name: last[name] for name in found["inputs"] if name != pin},
                                                **entry["outputs"]})
        assert condition_text({**last, **entry["outputs"]}) in whens

        stored, before = replay(model, entry["sequence"])
        assert {out: before[out] for out in model.outputs} == entry["outputs"]
        moved = dict(last, **{pin: 1 - start})
        _, after = model.settle(tuple(moved[name] for name in model.inputs), stored)
        assert {out: after[out] for out in model.outputs} == entry["outputs"], entry["when"]


@pytest.mark.parametrize("cell", CELLS)
def test_held_when_of_each_kit_edge_holds_exactly_its_states(discovered, cell):
    found = discovered(cell)
    groups = {}
    for entry in found["hidden"]:
        groups.setdefault((entry["pin"], entry["edge"]), []).append(entry)
    for (pin, edge), entries in groups.items():
        when = held_when(pin, [entry["when"] for entry in entries], found)
        held = [{**entry["side"], **entry["outputs"]} for entry in entries]
        for state in found["states"]:
            levels = {name: level for name, level in {**state["inputs"], **state["outputs"]}.items() if name != pin}
            assert holds(when, levels) == (levels in held), (pin, edge, when, state["when"])


def test_held_when_of_latch_data_with_clear(discovered):
    found = discovered("sg13g2_dllrq_1")
    whens = [entry["when"] for entry in found["hidden"] if entry["pin"] == "D" and entry["edge"] == "rise"]
    assert held_when("D", whens, found) == "GATE_N+!RESET_B"
    found = discovered("sg13g2_dlhq_1")
    whens = [entry["when"] for entry in found["hidden"] if entry["pin"] == "D"]
    assert held_when("D", whens, found) == "!GATE"


# held output limit

@pytest.mark.parametrize("share, inside", [(0.099, True), (0.101, False)])
def test_held_excursion_at_either_rail(share, inside):
    figures = [
        held_excursion((VDD * (1 - share), VDD), 1, VDD),
        held_excursion((VDD, VDD * (1 + share)), 1, VDD),
        held_excursion((0.0, VDD * share), 0, VDD),
        held_excursion((-VDD * share, 0.0), 0, VDD),
    ]
    for figure in figures:
        assert figure == pytest.approx(share, rel=1e-9, abs=0)
        assert (figure <= HELD_SHARE) == inside


MADE_UP = {
    "cell": "made_up_flop",
    "inputs": ["CLK", "D"],
    "outputs": ["Q", "Q_N"],
    "states": [
        {"inputs": {"CLK": 0, "D": 0}, "outputs": {"Q": 1, "Q_N": 0}, "when": "!CLK&!D&Q&!Q_N"},
        {"inputs": {"CLK": 1, "D": 1}, "outputs": {"Q": 1, "Q_N": 0}, "when": "CLK&D&Q&!Q_N"},
    ],
}
MADE_UP_RUNS = [
    ({"pin": "CLK", "edge": "fall", "side": {"D": 0}, "outputs": {"Q": 1, "Q_N": 0}, "when": "!D&Q&!Q_N",
      "sequence": [{"CLK": 1, "D": 1}, {"CLK": 1, "D": 0}]}, 50e-12),
    ({"pin": "D", "edge": "rise", "side": {"CLK": 1}, "outputs": {"Q": 1, "Q_N": 0}, "when": "CLK&Q&!Q_N",
      "sequence": [{"CLK": 1, "D": 1}, {"CLK": 1, "D": 0}]}, 50e-12),
]
LEAKAGE_ROWS = [{"when": "!CLK&!D&Q&!Q_N", "value": 1e-9}, {"when": "CLK&D&Q&!Q_N", "value": 3e-9}]
T_EVENT = 2e-9
FLOORS = [4.1e-9, 4.2e-9]


def made_up_results():
    """Results of both instances with every output 9.9% of VDD off its rail."""
    results = {}
    for k, charge in enumerate((5e-15, 2e-15)):
        results.update({
            f"qo{k}": 1e-12, f"qf{k}": 1e-12 + charge / VDD,
            f"lo{k}_q": VDD * (1 - 0.099), f"hi{k}_q": VDD,
            f"lo{k}_q_n": 0.0, f"hi{k}_q_n": VDD * 0.099,
        })
    return results


def test_read_hidden_passes_just_inside_the_limit():
    values = read_hidden(MADE_UP, MADE_UP_RUNS, made_up_results(), VDD, T_EVENT, FLOORS, LEAKAGE_ROWS, "made up")
    assert values == pytest.approx([5e-15 - 1e-9 * 2.1e-9, 2e-15 - 3e-9 * 2.2e-9], rel=1e-9, abs=0)


@pytest.mark.parametrize("k, name, level, output", [
    (0, "lo0_q", VDD * (1 - 0.101), "Q"),
    (0, "hi0_q", VDD * (1 + 0.101), "Q"),
    (1, "hi1_q_n", VDD * 0.101, "Q_N"),
    (1, "lo1_q_n", -VDD * 0.101, "Q_N"),
])
def test_read_hidden_fails_just_past_the_limit(k, name, level, output):
    results = dict(made_up_results(), **{name: level})
    with pytest.raises(MeasurementError, match=f"instance {k} output {output} moves by 10.1% of VDD"):
        read_hidden(MADE_UP, MADE_UP_RUNS, results, VDD, T_EVENT, FLOORS, LEAKAGE_ROWS, "made up")


def test_read_hidden_needs_every_result_and_the_end_state():
    results = made_up_results()
    del results["hi1_q_n"]
    with pytest.raises(MeasurementError, match="no result 'hi1_q_n' for instance 1"):
        read_hidden(MADE_UP, MADE_UP_RUNS, results, VDD, T_EVENT, FLOORS, LEAKAGE_ROWS, "made up")
    with pytest.raises(MeasurementError, match="no leakage state with CLK=0 D=0 Q=1 Q_N=0"):
        read_hidden(MADE_UP, MADE_UP_RUNS, made_up_results(), VDD, T_EVENT, FLOORS, LEAKAGE_ROWS[1:], "made up")


# held output limit in ngspice

SAG_ENTRY = {"pin": "A", "edge": "rise", "side": {}, "outputs": {"Y": 1, "Z": 0}, "when": "Y&!Z",
             "sequence": [{"A": 0}]}
SAG_SLEW = 50e-12
# both dividers of hidden_standin.spice draw VDD / 1 kohm once A is high
SAG_POWER = 2 * VDD ** 2 / 1e3


def sag_discovery(cell):
    return {
        "cell": cell, "ports": ["Y", "Z", "A", "VDD", "VSS"], "inputs": ["A"], "outputs": ["Y", "Z"],
        "power": "VDD", "ground": "VSS",
        "states": [
            {"inputs": {"A": 0}, "outputs": {"Y": 1, "Z": 0}, "when": "!A&Y&!Z", "sequence": [{"A": 0}]},
            {"inputs": {"A": 1}, "outputs": {"Y": 1, "Z": 0}, "when": "A&Y&!Z", "sequence": [{"A": 0}, {"A": 1}]},
        ],
        "hidden": [SAG_ENTRY],
    }


def test_held_outputs_pulled_off_their_rails_in_ngspice(header, tmp_path):
    thresholds = thresholds_of(header)
    netlist = str((CASES / "hidden_standin.spice").resolve())
    runs = [(SAG_ENTRY, SAG_SLEW)]
    cells = ["hidden_sag_under", "hidden_sag_high_over", "hidden_sag_low_over"]
    decks = {cell: hidden_deck(sag_discovery(cell), TT, netlist, runs, thresholds, cell, 1 * FEMTO) for cell in cells}
    results, _ = run_decks([Deck(cell, deck[0]) for cell, deck in decks.items()], jobs=len(decks), build=tmp_path,
                           progress=False)
    found = dict(zip(cells, results))
    leakage_rows = [{"when": "A&Y&!Z", "value": SAG_POWER}]

    under = found["hidden_sag_under"]
    assert under["lo0_y"] == pytest.approx(VDD * (1 - 0.099), rel=0, abs=1e-3)
    assert under["hi0_z"] == pytest.approx(VDD * 0.099, rel=0, abs=1e-3)
    _, t_event, floors = decks["hidden_sag_under"]
    [value] = read_hidden(sag_discovery("hidden_sag_under"), runs, under, VDD, t_event, floors, leakage_rows, "under")
    # the switches close halfway up the input ramp, so the divider current misses half the ramp
    ramp = input_ramp(thresholds, "rise", SAG_SLEW)
    assert value == pytest.approx(-SAG_POWER * ramp / 2, rel=0.01, abs=0)

    for cell, output in (("hidden_sag_high_over", "Y"), ("hidden_sag_low_over", "Z")):
        _, t_event, floors = decks[cell]
        with pytest.raises(MeasurementError, match=f"output {output} moves by 10.1% of VDD on a hidden A rise"):
            read_hidden(sag_discovery(cell), runs, found[cell], VDD, t_event, floors, leakage_rows, cell)


# merging held states

def entries_of(rows):
    """Hidden entries and their screened energies from (when, edge, energies) rows, indexed in row order.

    A single energy stands for both screened transitions.
    """
    entries = {index: {"pin": "D", "edge": edge, "when": when} for index, (when, edge, _) in enumerate(rows)}
    screened = {index: energy if isinstance(energy, tuple) else (energy, energy)
                for index, (_, _, energy) in enumerate(rows)}
    return entries, screened


def merged_whens(rows):
    entries, screened = entries_of(rows)
    return [merged for _, _, merged in hidden_classes(entries, screened)]


def at_end(end, value, other=100 * FEMTO):
    """Screened energies with value at one end (0 the smallest transition, 1 the largest) and other at the other."""
    return (value, other) if end == 0 else (other, value)


@pytest.mark.parametrize("smaller, together", [
    (100 * FEMTO * (1 - 0.0249), True),
    (100 * FEMTO * (1 - 0.0251), False),
])
@pytest.mark.parametrize("end", [0, 1], ids=["smallest", "largest"])
@pytest.mark.parametrize("larger_first", [True, False])
def test_hidden_classes_half_of_the_share_bound_at_each_end(smaller, together, end, larger_first):
    assert HIDDEN_SHARE == 0.5
    first, second = (100 * FEMTO, smaller) if larger_first else (smaller, 100 * FEMTO)
    entries, screened = entries_of([("CLK&Q", "rise", at_end(end, second)), ("!CLK&Q", "rise", at_end(end, first))])
    classes = hidden_classes(entries, screened)
    assert classes[0][0] == "!CLK&Q"
    assert classes[0][1] == {"rise": 1}
    if together:
        assert [merged for _, _, merged in classes] == [["!CLK&Q", "CLK&Q"]]
    else:
        assert [(when, edges, merged) for when, edges, merged in classes] == [
            ("!CLK&Q", {"rise": 1}, ["!CLK&Q"]), ("CLK&Q", {"rise": 0}, ["CLK&Q"])]


@pytest.mark.parametrize("first, second, together", [
    (10 * FEMTO, 10.49 * FEMTO, True),
    (10 * FEMTO, 10.51 * FEMTO, False),
    (10.49 * FEMTO, 10 * FEMTO, True),
    (10.51 * FEMTO, 10 * FEMTO, False),
    (-0.2 * FEMTO, 0.29 * FEMTO, True),
    (0.29 * FEMTO, -0.22 * FEMTO, False),
])
@pytest.mark.parametrize("end", [0, 1], ids=["smallest", "largest"])
def test_hidden_classes_half_of_the_joule_bound_at_each_end(first, second, together, end):
    merged = merged_whens([("!CLK", "fall", at_end(end, first, 5 * FEMTO)),
                           ("CLK", "fall", at_end(end, second, 5 * FEMTO))])
    assert merged == ([["!CLK", "CLK"]] if together else [["!CLK"], ["CLK"]])


def test_hidden_classes_part_states_that_agree_at_the_smallest_transition_alone():
    # 0.9 fJ apart at the smallest transition, within the whole bound but not within half of it
    rows = [("!CLK", "rise", (10 * FEMTO, 30 * FEMTO)), ("CLK", "rise", (10.9 * FEMTO, 30 * FEMTO))]
    assert merged_whens(rows) == [["!CLK"], ["CLK"]]
    rows = [("!CLK", "rise", (10 * FEMTO, 30 * FEMTO)), ("CLK", "rise", (10 * FEMTO, 31.5 * FEMTO))]
    assert merged_whens(rows) == [["!CLK"], ["CLK"]]


def test_hidden_classes_need_every_shared_edge_to_agree():
    both = [("!CLK", "rise", 10 * FEMTO), ("!CLK", "fall", 20 * FEMTO),
            ("CLK", "rise", 10.4 * FEMTO), ("CLK", "fall", 20.4 * FEMTO)]
    assert merged_whens(both) == [["!CLK", "CLK"]]
    one_off = [row if row[:2] != ("CLK", "fall") else ("CLK", "fall", (20.4 * FEMTO, 21 * FEMTO)) for row in both]
    assert merged_whens(one_off) == [["!CLK"], ["CLK"]]


def test_hidden_classes_never_merge_different_edge_sets():
    rows = [("!CLK", "rise", 10 * FEMTO), ("!CLK", "fall", 10 * FEMTO), ("CLK", "rise", 10 * FEMTO)]
    entries, screened = entries_of(rows)
    assert hidden_classes(entries, screened) == [
        ("!CLK", {"rise": 0, "fall": 1}, ["!CLK"]), ("CLK", {"rise": 2}, ["CLK"])]


def test_hidden_classes_compare_with_representatives_only():
    # 102.4 joins 100, and 104.5 is too far from 100 although it is close to 102.4
    rows = [("A", "rise", 100 * FEMTO), ("B", "rise", 102.4 * FEMTO), ("C", "rise", 104.5 * FEMTO)]
    assert merged_whens(rows) == [["A", "B"], ["C"]]


def test_hidden_classes_reject_a_missing_screening_and_a_repeated_when():
    entries, screened = entries_of([("!CLK", "rise", 10 * FEMTO), ("CLK", "rise", 10 * FEMTO)])
    del screened[1]
    with pytest.raises(MeasurementError, match="hidden D rise when CLK has no screening"):
        hidden_classes(entries, screened)
    entries, screened = entries_of([("CLK", "rise", 10 * FEMTO), ("CLK", "rise", 10 * FEMTO)])
    with pytest.raises(MeasurementError, match="two hidden D rise entries share when CLK"):
        hidden_classes(entries, screened)


@pytest.mark.parametrize("energies", [(10 * FEMTO,), (10 * FEMTO, None), (10 * FEMTO, 10 * FEMTO, 10 * FEMTO)])
def test_hidden_classes_need_both_screened_transitions(energies):
    entries, screened = entries_of([("!CLK", "rise", 10 * FEMTO), ("CLK", "rise", 10 * FEMTO)])
    screened[1] = energies
    with pytest.raises(MeasurementError, match="hidden D rise when CLK needs screened energies at the smallest and the largest transition, not "):
        hidden_classes(entries, screened)


# when of the merged states

def latch_state(d, gate_n, reset_b, q):
    inputs = {"D": d, "GATE_N": gate_n, "RESET_B": reset_b}
    return {"inputs": inputs, "outputs": {"Q": q}, "when": condition_text({**inputs, "Q": q})}


# the ten reachable states of a negative latch with active-low clear
CLEAR_LATCH = {
    "cell": "made_up_latch",
    "inputs": ["D", "GATE_N", "RESET_B"],
    "outputs": ["Q"],
    "states": [latch_state(0, 0, 1, 0), latch_state(1, 0, 1, 1)]
    + [latch_state(d, 1, 1, q) for d in (0, 1) for q in (0, 1)]
    + [latch_state(d, gate_n, 0, 0) for d in (0, 1) for gate_n in (0, 1)],
}


@pytest.mark.parametrize("whens, expected", [
    (["GATE_N&RESET_B&Q"], "GATE_N*Q"),
    (["GATE_N&!RESET_B&!Q"], "GATE_N*!RESET_B"),
    (["GATE_N&RESET_B&!Q", "GATE_N&RESET_B&Q"], "GATE_N*RESET_B"),
    (["GATE_N&RESET_B&!Q", "GATE_N&RESET_B&Q", "GATE_N&!RESET_B&!Q", "!GATE_N&!RESET_B&!Q"], "GATE_N+!RESET_B"),
    (["!GATE_N&RESET_B&!Q", "!GATE_N&RESET_B&Q", "GATE_N&RESET_B&!Q", "GATE_N&RESET_B&Q",
      "!GATE_N&!RESET_B&!Q", "GATE_N&!RESET_B&!Q"], ""),
])
def test_held_when(whens, expected):
    assert held_when("D", whens, CLEAR_LATCH) == expected


def test_held_when_rejects_a_state_that_is_not_reachable():
    # clear forces Q low, so no state holds Q high with RESET_B low
    with pytest.raises(MeasurementError, match=r"held states \['GATE_N&!RESET_B&Q'\] of D are no reachable state"):
        held_when("D", ["GATE_N&RESET_B&Q", "GATE_N&!RESET_B&Q"], CLEAR_LATCH)


# hidden power in the library

def test_hidden_power_written_on_a_one_axis_template(header, cells):
    flop = copy.deepcopy(cells[0])
    slews = flop["timing"][0]["index_1"]
    flop["pins"]["D"]["internal_power"] = [
        {"when": "!CLK*RESET_B", "index_1": slews, "rise_power": [FEMTO * (2 + n) for n in range(7)],
         "fall_power": [3 * FEMTO] * 7},
        {"index_1": slews, "rise_power": [FEMTO] * 7, "fall_power": [-0.5 * FEMTO] * 7},
    ]
    library = parse_liberty(library_text(header, "tt", [flop]))
    [template] = library.subgroups("power_lut_template")
    assert template.name == "energy_7_t2p5074"
    assert template.value("variable_1") == "input_transition_time"
    assert template.value("variable_2") is None and template.value("index_2") is None
    index = [value / header.scale("time") for value in slews]
    assert numbers(template.value("index_1")) == pytest.approx(index, rel=1e-5, abs=0)

    groups = library.subgroup("cell", "sg13g2_dfrbp_2").subgroup("pin", "D").subgroups("internal_power")
    assert [group.value("when") for group in groups] == [None, "!CLK*RESET_B"]
    energy = header.scale("energy")
    for group, rise, fall in ((groups[0], [FEMTO] * 7, [-0.5 * FEMTO] * 7),
                              (groups[1], [FEMTO * (2 + n) for n in range(7)], [3 * FEMTO] * 7)):
        assert group.value("related_pin") is None
        for name, values in (("rise_power", rise), ("fall_power", fall)):
            table = group.subgroup(name)
            assert table.name == "energy_7_t2p5074"
            assert table.value("index_2") is None
            assert numbers(table.value("index_1")) == pytest.approx(index, rel=1e-5, abs=0)
            assert numbers(table.value("values")) == pytest.approx([value / energy for value in values], rel=1e-5, abs=0)


def test_hidden_power_with_a_load_axis_of_values_fails(header, cells):
    flop = copy.deepcopy(cells[0])
    slews = flop["timing"][0]["index_1"]
    flop["pins"]["D"]["internal_power"] = [{"index_1": slews, "rise_power": [[FEMTO] * 7] * 7}]
    with pytest.raises(WriterError, match="pin D rise_power is not a number"):
        library_text(header, "tt", [flop])


# screening at both ends of the passive grid

HIDDEN_SLEWS = [value * 1e-9 for value in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)]


def screening_job(discovered, header, cell="sg13g2_dlhq_1"):
    from glean.characterize import CellJob

    return CellJob(discovered(cell), TT, "cell.spice", thresholds_of(header), HIDDEN_SLEWS[:4], [1e-15, 1e-13],
                   HIDDEN_SLEWS)


def test_every_held_state_is_screened_at_the_smallest_and_the_largest_transition(discovered, header):
    job = screening_job(discovered, header)
    decks = job.hidden_screening_decks()

    count = len(job.discovery["hidden"])
    runs = [run for found, _, _ in decks for run in found]
    assert len(runs) == len(set(runs))
    assert sorted(runs) == sorted((index, position) for index in range(count) for position in (0, -1))
    for found, (_, (entries, _, _)), title in decks:
        assert 0 < len(found) <= 7 and len({position for _, position in found}) == 1
        assert [slew for _, slew in entries] == [HIDDEN_SLEWS[found[0][1]]] * len(found)
        assert [entry for entry, _ in entries] == [job.discovery["hidden"][index] for index, _ in found]
    assert len({title for _, _, title in decks}) == len(decks)


def test_screened_pairs_reach_the_merge_and_the_record(discovered, header, monkeypatch):
    from types import SimpleNamespace

    from glean import characterize

    job = screening_job(discovered, header)
    hidden = job.discovery["hidden"]
    # one GATE state drifts from the other at the largest transition alone
    drift = next(index for index, entry in enumerate(hidden) if entry["pin"] == "GATE")

    def energy(index, slew):
        value = 10 * FEMTO + 2 * FEMTO * (slew / HIDDEN_SLEWS[-1])
        return value + (3 * FEMTO if index == drift and slew == HIDDEN_SLEWS[-1] else 0)

    def fake_run(decks, jobs, build):
        return [None for _ in decks], SimpleNamespace(runs=len(decks), cpu_seconds=0.0)

    def fake_read(discovery, entries, values, vdd, t_event, floors, leakage, title):
        return [energy(hidden.index(entry), slew) for entry, slew in entries]

    monkeypatch.setattr(characterize, "run_decks", fake_run)
    monkeypatch.setattr(characterize, "read_hidden", fake_read)
    found = characterize.measure_hidden({job.name: job}, {job.name: []}, 1, None)[job.name]

    assert found["hidden_screening"] == {
        str(index): [energy(index, HIDDEN_SLEWS[0]), energy(index, HIDDEN_SLEWS[-1])] for index in range(len(hidden))}
    gate = [group for group in found["hidden_power"] if group["pin"] == "GATE"]
    assert len(gate) == 2
    assert hidden[drift]["when"] in [when for group in gate if len(group["states"]) == 1 for when in group["states"]]
    assert all(group["rise_power"] == [energy(0, slew) for slew in HIDDEN_SLEWS] for group in gate
               if group["representative"] != hidden[drift]["when"])
