import json
from pathlib import Path

import pytest

from glean import kit
from glean.measure.timing import Thresholds
from glean.measure.static import capacitance_deck, leakage_deck, read_capacitance, read_leakage
from glean.recognition import discover
from glean.spice.runner import Deck, run_decks

CASES = Path(__file__).parent / "cases"
TT = kit.corner("tt")


def test_capacitance_of_a_known_capacitor(tmp_path):
    discovery = {
        "cell": "capacitor_cell", "ports": ["Y", "A", "VDD", "VSS"], "inputs": ["A"], "outputs": ["Y"],
        "power": "VDD", "ground": "VSS",
        "states": [
            {"inputs": {"A": 0}, "outputs": {"Y": 0}, "when": "!A&!Y", "sequence": [{"A": 0}]},
            {"inputs": {"A": 1}, "outputs": {"Y": 0}, "when": "A&!Y", "sequence": [{"A": 1}]},
        ],
    }
    netlist = str((CASES / "capacitor_cell.spice").resolve())
    text, edges = capacitance_deck(discovery, TT, netlist, "A", 18.6e-12, Thresholds(), "capacitor")
    (results,), _ = run_decks([Deck("capacitor", text)], jobs=1, build=tmp_path, progress=False)
    figures = read_capacitance(results, edges, TT.vdd, "capacitor")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert figures[key] == pytest.approx(10e-15, rel=0.01, abs=0)


def test_leakage_transient_against_operating_point(tmp_path):
    # the open latch has one settled state, so .op needs no initial guess
    discovery = discover(kit.spice_netlist(), "sg13g2_dlhq_1", tmp_path / "netlists")
    state = next(s for s in discovery["states"] if s["when"] == "D&GATE&Q")
    single = dict(discovery, states=[state])
    netlist = str((tmp_path / "netlists" / "sg13g2_dlhq_1.spice").resolve())
    transient = leakage_deck(single, TT, netlist, "open latch")
    operating = "\n".join([
        "* glean leakage of one state at the operating point",
        f".lib cornerMOSlv.lib {TT.section}",
        f".include {netlist}",
        f".temp {TT.temperature:g}",
        f"vd d 0 {TT.vdd}",
        f"vgate gate 0 {TT.vdd}",
        f"vvdd vdd 0 {TT.vdd}",
        "vsweep sweep 0 0",
        "x1 q d gate vdd 0 sg13g2_dlhq_1",
        ".dc vsweep 0 1 1",
        ".meas dc supply find i(vvdd) at=0.5",
        ".end",
    ])
    (first, second), _ = run_decks(
        [Deck("transient", transient), Deck("operating point", operating)], jobs=1, build=tmp_path, progress=False,
    )
    rows, _ = read_leakage(single, first, TT.vdd, "transient")
    assert rows[0]["value"] == pytest.approx(-second["supply"] * TT.vdd, rel=0.01, abs=0)
