from pathlib import Path

import pytest

from glean import kit
from glean.context import thresholds_of
from glean.liberty.header import cell_indices, read_header
from glean.measure import energy
from glean.measure.static import leakage_deck, read_leakage
from glean.measure.timing import Point, delay_deck, read_delays
from glean.recognition import discover
from glean.spice.runner import Deck, run_decks

CASES = Path(__file__).parent / "cases"
TT = kit.corner("tt")
FLOP = "sg13g2_dfrbp_2"
# the switches leak VDD^2 / (ron + roff) in either state
SWITCH_LEAKAGE = TT.vdd ** 2 / (1e3 + 1e12)

INVERTER = {
    "cell": "ideal_switch_inverter", "ports": ["Y", "A", "VDD", "VSS"], "inputs": ["A"], "outputs": ["Y"],
    "power": "VDD", "ground": "VSS",
    "states": [
        {"inputs": {"A": 0}, "outputs": {"Y": 1}, "when": "!A&Y", "sequence": [{"A": 0}]},
        {"inputs": {"A": 1}, "outputs": {"Y": 0}, "when": "A&!Y", "sequence": [{"A": 1}]},
    ],
    "arcs": [{
        "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational",
        "vectors": [
            {"condition": "", "output_edge": "rise", "related_edge": "fall", "sequence": [{"A": 1}], "side": {}},
            {"condition": "", "output_edge": "fall", "related_edge": "rise", "sequence": [{"A": 0}], "side": {}},
        ],
    }],
}


@pytest.fixture(scope="module")
def thresholds():
    return thresholds_of(read_header(kit.liberty("tt")))


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    discovery = discover(kit.spice_netlist(), FLOP, folder)
    return discovery, str((folder / f"{FLOP}.spice").resolve())


def run(build, decks):
    results, _ = run_decks([Deck(name, text) for name, text in decks.items()], jobs=len(decks), build=build,
                           progress=False)
    return results


def test_ideal_inverter_spends_nothing_inside(thresholds, tmp_path):
    # 1 kohm into 0.5 pF comes within 1 mV of the rail after the window floor, into 20 fF before it
    netlist = str((CASES / "ideal_switch_inverter.spice").resolve())
    arc = INVERTER["arcs"][0]
    points = [Point(50e-12, 20e-15), Point(50e-12, 500e-15)]
    rows = {
        vector["output_edge"]: delay_deck(INVERTER, TT, netlist, arc, vector, points, thresholds,
                                          f"ideal inverter {vector['output_edge']}", points[0].load)
        for vector in arc["vectors"]
    }
    found = dict(zip(rows, run(tmp_path, {edge: row.text for edge, row in rows.items()})))
    leakage_rows = [{"when": state["when"], "value": SWITCH_LEAKAGE} for state in INVERTER["states"]]

    closed_by = []
    for edge, row in rows.items():
        values = found[edge]
        read_delays(row, values, TT.vdd, edge)
        for k, point in enumerate(points):
            window = energy.read_window(values, k, row.outputs, TT.vdd, row.t_event, row.floors[k], edge)
            assert window.switching == {"Y": edge}
            leakage = energy.end_state_leakage(
                INVERTER, row.vector["sequence"], "A", row.vector["related_edge"], window.v_end, TT.vdd, leakage_rows,
            )
            assert leakage == SWITCH_LEAKAGE
            full = point.load * TT.vdd ** 2
            supply = TT.vdd * (window.q_close - window.q_open)
            internal = energy.internal_energy(window, TT.vdd, leakage, row.loads[k])
            load_term = supply - leakage * (window.t_close - window.t_open) - internal
            swing = window.v_close["Y"] - window.v_open["Y"]
            print(f"{edge} {point.load * 1e15:g} fF: window {(window.t_close - window.t_open) * 1e9:.4g} ns, "
                  f"supply {supply:.6g} J against C VDD^2 {full:.6g} J, load term {load_term:.6g} J against "
                  f"C VDD dV {point.load * TT.vdd * max(swing, 0.0):.6g} J, internal {internal:.3g} J")
            if edge == "rise":
                assert supply == pytest.approx(full, rel=0.02, abs=0)
                assert load_term == pytest.approx(point.load * TT.vdd * swing, rel=0.01, abs=0)
            else:
                assert abs(supply) < 1e-6 * full
                assert load_term == pytest.approx(0.0, rel=0, abs=1e-6 * full)
            assert abs(internal) < 1e-5 * full
            closed_by.append(window.t_close > row.floors[k])

    assert closed_by == [False, True, False, True]


def test_window_floor_doubled_moves_flop_energy_little(flop, thresholds, monkeypatch, tmp_path):
    discovery, netlist = flop
    library = kit.liberty("tt")
    header = read_header(library)
    indices = cell_indices(library, FLOP)["delay"]
    slew = max(indices["index_1"]) * header.units["time"]
    load = max(indices["index_2"]) * header.units["capacitance"]
    smallest = min(indices["index_2"]) * header.units["capacitance"]
    arc = discovery["arcs"][0]
    vector = next(vector for vector in arc["vectors"] if vector["output_edge"] == "fall")
    assert (arc["related_pin"], arc["pin"]) == ("CLK", "Q")

    floor = delay_deck(discovery, TT, netlist, arc, vector, [Point(slew, load)], thresholds, "floor", smallest)
    monkeypatch.setattr(energy, "FLOOR_SECONDS", 2 * energy.FLOOR_SECONDS)
    doubled = delay_deck(discovery, TT, netlist, arc, vector, [Point(slew, load)], thresholds, "doubled", smallest)
    assert doubled.text != floor.text
    assert doubled.floors[0] == pytest.approx(floor.floors[0] + 2e-9, rel=1e-9, abs=0)

    # only the state that the event ends in, because a leakage deck of all twelve takes 6 CPU seconds
    end_state = next(state for state in discovery["states"] if state["when"] == "CLK&!D&RESET_B&!Q&Q_N")
    single = dict(discovery, states=[end_state])
    values = run(tmp_path, {
        "floor": floor.text, "doubled": doubled.text, "leakage": leakage_deck(single, TT, netlist, "leakage"),
    })
    leakage_rows, _ = read_leakage(single, values[2], TT.vdd, "leakage")

    events = {}
    for name, row, found in (("floor", floor, values[0]), ("doubled", doubled, values[1])):
        [(share, event, count)] = energy.row_energies(discovery, TT.vdd, row, found, leakage_rows, name)
        window = energy.read_window(found, 0, row.outputs, TT.vdd, row.t_event, row.floors[0], name)
        print(f"{FLOP} CLK->Q fall at {slew * 1e9:g} ns, {load * 1e12:g} pF, {name}: window "
              f"{(window.t_close - window.t_open) * 1e9:.4g} ns, event {event:.6g} J, Q share {share:.6g} J, "
              f"{count} outputs switch")
        assert count == 2
        events[name] = event

    change = events["doubled"] / events["floor"] - 1
    print(f"change with the floor doubled {change:.3%}")
    assert abs(change) < 0.01
