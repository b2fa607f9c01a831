import json
import os
from pathlib import Path

import networkx as nx
import pytest

from glean.logic import X
from glean.netlist import load_cell
from glean.recognition import RecognitionError, SwitchModel, discover, discover_command, recognise
from glean.recognition.arcs import EDGE, explore, replay, transitions
from glean.recognition.storage import choose_cut, feedback_loops, find_controls, minimum_cuts
from glean.recognition.switch import channel_components

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def case(name):
    return load_cell(CASES / f"{name}.spice", name)


@pytest.fixture(scope="module")
def kit():
    found = {}

    def get(cell):
        if cell not in found:
            found[cell] = discover(KIT, cell)
        return found[cell]

    return get


# components and switch-level evaluation

def test_inverter_component_and_ternary_values():
    model = SwitchModel(case("switch_inverter"), cut=())
    assert model.inputs == ["A"] and model.outputs == ["Y"]
    assert [component.nets for component in model.components] == [("Y",)]
    assert model.evaluate((0,), ())["Y"] == 1
    assert model.evaluate((1,), ())["Y"] == 0
    assert model.evaluate((X,), ())["Y"] == X
    assert feedback_loops(model.net_graph()) == []
    with pytest.raises(RecognitionError, match="no feedback loop"):
        recognise(case("switch_inverter"))


def test_fight_and_floating_output_fail():
    model = SwitchModel(case("switch_fight"), cut=())
    assert model.evaluate((0, 0), ())["Y"] == 1
    assert model.evaluate((1, 1), ())["Y"] == 0
    with pytest.raises(RecognitionError, match="net Y is undetermined"):
        model.evaluate((0, 1), ())
    with pytest.raises(RecognitionError, match="net Y is undetermined"):
        model.evaluate((1, 0), ())


def test_transmission_gate_latch_holds_and_follows():
    cell = case("switch_tg_latch")
    model = SwitchModel(cell)
    components = {component.nets for component in channel_components(cell)}
    assert ("Db", "f1", "f2", "n1") in components
    loops = feedback_loops(model.net_graph())
    assert loops == [["n1", "n2"]]
    model.set_cut(("n1",))
    d, en = model.inputs.index("D"), model.inputs.index("EN")
    assert (d, en) == (0, 1)
    for stored in (0, 1):
        for data in (0, 1):
            state, values = model.settle((data, 0), (stored,))
            assert state == (stored,) and values["Q"] == 1 - stored
            state, values = model.settle((data, 1), (stored,))
            assert values["Q"] == data
    state, values = model.settle((1, 0), (X,))
    assert state == (X,) and values["Q"] == X
    state, values = model.settle((1, 1), (X,))
    assert values["Q"] == 1


def test_transmission_gate_latch_recognised():
    found = recognise(case("switch_tg_latch"))
    assert found["group"] == {"type": "latch", "variables": ["IQ", "IQN"], "enable": "EN", "data_in": "D"}
    assert [(arc["related_pin"], arc["timing_type"]) for arc in found["arcs"]] == [
        ("D", "combinational"), ("EN", "rising_edge")]


def test_cross_coupled_nand_pair():
    cell = case("switch_nand_pair")
    model = SwitchModel(cell)
    assert feedback_loops(model.net_graph()) == [["QA", "QB"]]
    model.set_cut(("QA",))
    assert model.inputs == ["SB", "RB"]
    _, values = model.settle((0, 1), (X,))
    assert (values["QA"], values["QB"]) == (1, 0)
    _, values = model.settle((1, 0), (X,))
    assert (values["QA"], values["QB"]) == (0, 1)
    _, values = model.settle((0, 0), (X,))
    assert (values["QA"], values["QB"]) == (1, 1)
    for stored in (0, 1):
        _, values = model.settle((1, 1), (stored,))
        assert (values["QA"], values["QB"]) == (stored, 1 - stored)
    state, _ = model.settle((1, 1), (X,))
    assert state == (X,)
    # set and reset both write, with no single enable
    with pytest.raises(RecognitionError, match="depends on inputs"):
        recognise(cell)


def test_oscillating_loop_fails():
    cell = case("switch_ring")
    model = SwitchModel(cell)
    model.set_cut(("Q",))
    with pytest.raises(RecognitionError, match="oscillate"):
        model.settle((1,), (0,))
    with pytest.raises(RecognitionError, match="inverts itself|oscillate"):
        recognise(cell)


def test_stored_polarity_in_both_orders(kit):
    # n1 holds the inverse of D, qint holds D itself
    assert recognise(case("switch_tg_latch"))["storage"]["state_inverted"] is True
    assert kit("sg13g2_dlhq_1")["storage"]["state_inverted"] is False


def test_uncut_loop_cannot_be_ordered():
    model = SwitchModel(case("switch_nand_pair"))
    with pytest.raises(RecognitionError, match="not cut|leaves a cycle"):
        model.set_cut(())
    with pytest.raises(RecognitionError, match="no cut"):
        model.evaluate((1, 1), (X,))


# smallest cut

def test_two_cycles_in_one_set_need_two_cuts():
    graph = nx.DiGraph([("a", "b"), ("b", "a"), ("c", "d"), ("d", "c"), ("b", "c"), ("d", "a")])
    loops = feedback_loops(graph)
    assert loops == [["a", "b", "c", "d"]]
    cuts = minimum_cuts(graph, loops[0])
    assert all(len(cut) == 2 for cut in cuts)
    assert ("a", "c") in cuts and ("b", "d") in cuts


def test_cycles_sharing_a_net_need_one_cut():
    graph = nx.DiGraph([("a", "b"), ("b", "a"), ("b", "c"), ("c", "b")])
    assert minimum_cuts(graph, ["a", "b", "c"]) == [("b",)]


def test_master_slave_in_one_set_is_a_flip_flop():
    cell = case("switch_master_slave")
    model = SwitchModel(cell)
    graph = model.net_graph()
    loops = feedback_loops(graph)
    assert loops == [["m1", "m2", "s1", "s2"]]
    assert choose_cut(model, graph, loops) == ("m1", "s1")
    found = recognise(cell)
    assert found["storage"]["cut_nets"] == ["m1", "s1"]
    assert found["group"] == {"type": "ff", "variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}
    assert found["pins"]["Q"]["function"] == "IQ"


def test_forced_nets_win_over_channel_count(kit):
    # qint has more channel connections, but RESET_B forces qint_b
    cell = load_cell(KIT, "sg13g2_dllrq_1")
    model = SwitchModel(cell)
    graph = model.net_graph()
    loops = feedback_loops(graph)
    assert choose_cut(model, graph, loops) == ("qint",)
    assert choose_cut(model, graph, loops, frozenset({"qint_b"})) == ("qint_b",)
    model.set_cut(("qint",))
    controls = find_controls(model, loops)
    assert [(control.pin, control.level) for control in controls] == [("RESET_B", 0)]
    assert controls[0].forced == {"qint_b": 1}


# kit cells against the expectations

def arc_summary(arc):
    return [[vector["related_edge"], vector["output_edge"], vector["side"], vector["condition"]]
            for vector in arc["vectors"]]


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_2"])
def test_kit_cell_against_expectation(kit, cell):
    expected = json.loads((CASES / f"expect_{cell}.json").read_text())
    found = kit(cell)
    for key in ("cell", "power", "ground", "inputs", "outputs", "pins", "group"):
        assert found[key] == expected[key], key
    assert found["storage"]["cut_nets"] == expected["cut_nets"]
    assert len(found["states"]) == expected["states"]
    assert len({state["when"] for state in found["states"]}) == expected["states"]
    assert [(arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"]) for arc in found["arcs"]] == [
        (arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"]) for arc in expected["arcs"]]
    for arc, want in zip(found["arcs"], expected["arcs"]):
        assert sorted(map(json.dumps, arc_summary(arc))) == sorted(map(json.dumps, want["vectors"]))
    assert [[item["pin"], item["related_pin"], item["timing_type"]] for item in found["constraints"]] == \
        expected["constraints"]


def test_dfrbp_clear_vectors_start_from_stored_one(kit):
    found = kit("sg13g2_dfrbp_2")
    model = SwitchModel(load_cell(KIT, "sg13g2_dfrbp_2"), found["storage"]["cut_nets"])
    arc = next(arc for arc in found["arcs"] if arc["related_pin"] == "RESET_B" and arc["pin"] == "Q")
    for vector in arc["vectors"]:
        _, values = replay(model, vector["sequence"])
        assert values["Q"] == 1


def test_dfrbp_cut_at_both_loops(kit):
    found = kit("sg13g2_dfrbp_2")
    assert found["storage"]["loops"] == [["net2", "net4", "net5", "net6"]]
    assert found["storage"]["writes"] == {"net5": {"pin": "CLK", "level": 1}, "net6": {"pin": "CLK", "level": 0}}


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_sdfrbpq_1",
                                  "sg13g2_sdfbbp_1", "sg13g2_lgcp_1"])
def test_sequences_replay_from_unknown(kit, cell):
    found = kit(cell)
    model = SwitchModel(load_cell(KIT, cell), found["storage"]["cut_nets"])
    for state in found["states"]:
        stored, values = replay(model, state["sequence"])
        assert X not in stored
        assert state["sequence"][-1] == state["inputs"]
        assert {output: values[output] for output in model.outputs} == state["outputs"]
    for arc in found["arcs"]:
        for vector in arc["vectors"]:
            sequence = vector["sequence"]
            stored, values = replay(model, sequence)
            assert X not in stored
            last = sequence[-1]
            start = 0 if vector["related_edge"] == "rise" else 1
            assert last[arc["related_pin"]] == start
            assert {pin: level for pin, level in last.items() if pin != arc["related_pin"]} == vector["side"]
            event = dict(last, **{arc["related_pin"]: 1 - start})
            _, after = model.settle(tuple(event[pin] for pin in model.inputs), stored)
            assert EDGE[after[arc["pin"]]] == vector["output_edge"]
            assert values[arc["pin"]] != after[arc["pin"]]


def test_replay_rejects_two_pin_changes():
    model = SwitchModel(case("switch_tg_latch"), ("n1",))
    with pytest.raises(RecognitionError, match="differ in"):
        replay(model, [{"D": 0, "EN": 0}, {"D": 1, "EN": 1}])
    with pytest.raises(RecognitionError, match="every input"):
        replay(model, [{"D": 0}])
    with pytest.raises(RecognitionError, match="empty"):
        replay(model, [])


@pytest.mark.parametrize("cell", ["sg13g2_dllrq_1", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_lgcp_1"])
def test_other_kit_cells(kit, cell):
    expected = json.loads((CASES / "expect_kit_arcs.json").read_text())[cell]
    found = kit(cell)
    assert found["group"] == expected["group"]
    assert {pin: found["pins"][pin]["function"] for pin in found["outputs"]} == expected["functions"]
    if "cut_nets" in expected:
        assert found["storage"]["cut_nets"] == expected["cut_nets"]
    for pin, role in expected.get("roles", {}).items():
        assert found["pins"][pin]["role"] == role
    assert [[arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"]] for arc in found["arcs"]] == \
        expected["arcs"]
    assert [[item["pin"], item["related_pin"], item["timing_type"]] for item in found["constraints"]] == \
        expected["constraints"]


def test_release_under_other_control_is_no_arc(kit):
    # releasing SET_B while RESET_B holds moves Q, but gives no output arc
    cell = load_cell(KIT, "sg13g2_sdfbbp_1")
    found = kit("sg13g2_sdfbbp_1")
    model = SwitchModel(cell, found["storage"]["cut_nets"])
    moves = transitions(model, explore(model))
    release = [move for move in moves if move.pin == "SET_B" and move.related_edge == "rise"
               and dict(move.side)["RESET_B"] == 0 and move.before != move.after]
    assert release
    for arc in found["arcs"]:
        if arc["related_pin"] == "SET_B":
            assert all(vector["related_edge"] == "fall" for vector in arc["vectors"])
    assert not [arc for arc in found["arcs"] if arc["related_pin"] == "SET_B" and arc["pin"] == "Q"
                and arc["timing_type"] == "clear"]


def release_arcs(found, pin):
    return [(arc["pin"], arc["timing_type"], arc["timing_sense"], [vector["side"] for vector in arc["vectors"]])
            for arc in found["arcs"] if arc["related_pin"] == pin]


def test_clear_released_into_open_latch_is_combinational(kit):
    # RESET_B rising with GATE_N low and D high lets D through, which is no preset action
    arcs = release_arcs(kit("sg13g2_dllrq_1"), "RESET_B")
    assert ("Q", "combinational_rise", "positive_unate", [{"D": 1, "GATE_N": 0}]) in arcs
    assert not [arc for arc in arcs if arc[1] == "preset"]
    release = next(arc for arc in kit("sg13g2_dllrq_1")["arcs"] if arc["timing_type"] == "combinational_rise")
    assert [vector["related_edge"] for vector in release["vectors"]] == ["rise"]
    assert [vector["condition"] for vector in release["vectors"]] == [""]


def test_clear_released_into_open_latch_on_inverted_output():
    found = recognise(case("switch_latch_clear_inverted"))
    assert found["group"]["clear"] == "!RESET_B" and found["pins"]["QN"]["function"] == "IQN"
    arcs = release_arcs(found, "RESET_B")
    assert ("QN", "combinational_fall", "negative_unate", [{"D": 1, "GATE_N": 0}]) in arcs
    assert [arc[1] for arc in arcs] == ["combinational_fall", "preset"]
    assert not [arc for arc in arcs if arc[1] == "clear"]


def test_discover_command_writes_deterministic_json(tmp_path, capsys):
    out = tmp_path / "discovery"
    assert discover_command(KIT, ["sg13g2_dlhq_1"], tmp_path) == 0
    first = (out / "sg13g2_dlhq_1.json").read_bytes()
    assert (tmp_path / "netlists" / "sg13g2_dlhq_1.spice").exists()
    assert discover_command(KIT, ["sg13g2_dlhq_1"], tmp_path) == 0
    assert (out / "sg13g2_dlhq_1.json").read_bytes() == first
    printed = capsys.readouterr().out
    assert "group latch" in printed and "arc GATE -> Q  rising_edge non_unate" in printed


def test_discover_command_fails_on_unknown_model(tmp_path, capsys):
    code = discover_command(CASES / "netlist_unknown_model.spice", ["wrongkit"], tmp_path)
    assert code == 1
    assert "nokit_nmos" in capsys.readouterr().err
    assert not (tmp_path / "discovery").exists()
