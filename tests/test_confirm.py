import copy
import hashlib
import json
from pathlib import Path

import pytest

from glean import kit
from glean.checks import confirm
from glean.characterize import characterize
from glean.checks.confirm import (
    ConfirmError, arc_decks, confirm_cell, confirm_command, judge, judge_arcs, read_discovery, subckt_ports,
)
from glean.context import require_confirmation
from glean.measure.timing import MeasurementError, Thresholds
from glean.recognition import discover_command
from glean.spice.runner import SimulationError

CASES = Path(__file__).parent / "cases"
TT = kit.corner("tt")
VDD = TT.vdd
LATCH = json.loads((CASES / "confirm_latch.json").read_text())


def levels(start, end):
    return {"start": start, "end": end, "low": min(start, end), "high": max(start, end)}


def fake_results(discovery, outcome):
    """Decks of a discovery with results that outcome(arc, vector number) gives."""
    decks = arc_decks(discovery, TT, "unused.spice", Thresholds(), 18.6e-12, 1e-15)
    results = []
    for deck in decks:
        values = {}
        for k, number in enumerate(deck.vectors):
            for name, value in outcome(discovery["arcs"][deck.arc], number).items():
                values[f"{name}{k}"] = value
        results.append(values)
    return decks, results


def as_recorded(arc, number):
    edge = arc["vectors"][number]["output_edge"]
    return levels(0.0, VDD) if edge == "rise" else levels(VDD, 0.0)


# the judge

def test_output_moving_the_other_way_fails():
    assert judge(levels(0.0, VDD), "rise", VDD)
    assert not judge(levels(0.0, VDD), "fall", VDD)
    assert judge(levels(VDD, 0.0), "fall", VDD)
    assert not judge(levels(VDD, 0.0), "rise", VDD)


def test_end_level_just_inside_and_just_past_the_rail_share():
    assert judge(levels(0.0, VDD - 0.119), "rise", VDD)
    assert not judge(levels(0.0, VDD - 0.121), "rise", VDD)
    assert judge(levels(VDD, 0.119), "fall", VDD)
    assert not judge(levels(VDD, 0.121), "fall", VDD)


def test_start_level_just_inside_and_just_past_the_rail_share():
    assert judge(levels(0.119, VDD), "rise", VDD)
    assert not judge(levels(0.121, VDD), "rise", VDD)
    assert judge(levels(VDD - 0.119, 0.0), "fall", VDD)
    assert not judge(levels(VDD - 0.121, 0.0), "fall", VDD)


def test_arcs_pass_when_every_output_moves_as_its_sense_says():
    decks, results = fake_results(LATCH, as_recorded)
    assert [(deck.arc, deck.edge) for deck in decks] == [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")]
    entries, failures = judge_arcs(LATCH, decks, results, VDD)
    assert failures == []
    assert [entry["directions"] for entry in entries] == [["fall", "rise"], ["fall", "rise"]]


def test_wrong_sense_is_caught_by_the_levels_with_a_full_message():
    inverted = copy.deepcopy(LATCH)
    inverted["arcs"][0]["timing_sense"] = "negative_unate"
    decks, results = fake_results(inverted, as_recorded)
    entries, failures = judge_arcs(inverted, decks, results, VDD)
    assert not entries[0]["passed"] and entries[1]["passed"]
    assert len(failures) == 2
    rising = next(failure for failure in failures if "D rise" in failure)
    assert rising.startswith("confirm_latch: arc D -> Q (combinational, negative_unate)")
    assert "side GATE=1" in rising
    assert "Q should fall from 1.2 V to 0 V, but it starts at 0.000 V and ends at 1.200 V" in rising


def test_non_unate_arc_with_one_direction_fails():
    single = copy.deepcopy(LATCH)
    for vector in single["arcs"][1]["vectors"]:
        vector["output_edge"] = "rise"
    decks, results = fake_results(single, as_recorded)
    entries, failures = judge_arcs(single, decks, results, VDD)
    assert entries[0]["passed"] and not entries[1]["passed"]
    assert failures == [
        "confirm_latch: arc GATE -> Q (rising_edge, non_unate), vectors with side D=0; D=1: every vector"
        " expects Q to rise, but a non_unate arc must move it both ways"
    ]


def test_missing_result_fails():
    decks, results = fake_results(LATCH, as_recorded)
    del results[2]["end0"]
    with pytest.raises(ConfirmError, match="no result 'end0' for instance 0"):
        judge_arcs(LATCH, decks, results, VDD)


# discovery files

def write(path, discovery):
    path.write_text(json.dumps(discovery))
    return path


def test_discovery_and_its_digest(tmp_path):
    path = write(tmp_path / "latch.json", LATCH)
    discovery, digest = read_discovery(path)
    assert discovery == LATCH
    assert digest == hashlib.sha256(path.read_bytes()).hexdigest()


def test_vector_without_sequence_fails(tmp_path):
    garbled = copy.deepcopy(LATCH)
    del garbled["arcs"][1]["vectors"][0]["sequence"]
    with pytest.raises(ConfirmError, match=r"arc 1 \(GATE -> Q\) vector 0 has no sequence"):
        read_discovery(write(tmp_path / "latch.json", garbled))


def test_missing_arcs_key_fails(tmp_path):
    garbled = {key: value for key, value in LATCH.items() if key != "arcs"}
    with pytest.raises(ConfirmError, match="no arcs key"):
        read_discovery(write(tmp_path / "latch.json", garbled))


def test_side_disagreeing_with_the_sequence_fails(tmp_path):
    garbled = copy.deepcopy(LATCH)
    garbled["arcs"][0]["vectors"][0]["side"] = {"GATE": 0}
    with pytest.raises(ConfirmError, match="side GATE=0, but the sequence leaves it at 1"):
        read_discovery(write(tmp_path / "latch.json", garbled))


def test_unknown_sense_and_edge_fail(tmp_path):
    garbled = copy.deepcopy(LATCH)
    garbled["arcs"][0]["timing_sense"] = "positive"
    with pytest.raises(ConfirmError, match="unknown timing_sense 'positive'"):
        read_discovery(write(tmp_path / "latch.json", garbled))
    garbled = copy.deepcopy(LATCH)
    garbled["arcs"][0]["vectors"][1]["related_edge"] = "up"
    with pytest.raises(ConfirmError, match="related_edge is 'up'"):
        read_discovery(write(tmp_path / "latch.json", garbled))


def test_truncated_and_missing_discovery_fail(tmp_path):
    path = tmp_path / "latch.json"
    path.write_text(json.dumps(LATCH)[:200])
    with pytest.raises(ConfirmError, match="is not JSON"):
        read_discovery(path)
    with pytest.raises(ConfirmError, match="no discovery file"):
        read_discovery(tmp_path / "none.json")


def test_cell_without_discovery_is_recorded_as_failed(tmp_path):
    record = confirm_cell(tmp_path, TT, "sg13g2_dlhq_1", 1, None, None, None, kit.spice_netlist())
    assert record["passed"] is False
    assert record["failures"][0].startswith("sg13g2_dlhq_1: cannot be confirmed: no discovery file")


def test_ngspice_error_fails_its_cell_and_the_next_cell_still_runs(tmp_path, monkeypatch, capsys):
    (tmp_path / "discovery").mkdir()
    write(tmp_path / "discovery" / "sg13g2_dlhq_1.json", dict(LATCH, cell="sg13g2_dlhq_1"))
    calls = []

    def broken(decks, jobs, build):
        calls.append(len(decks))
        raise SimulationError("sg13g2_dlhq_1 arc 0: timestep too small")

    monkeypatch.setattr(confirm, "run_decks", broken)
    cells = ["sg13g2_dllrq_1", "sg13g2_dlhq_1"]
    assert confirm_command(cells, "tt", 1, tmp_path, "glean confirm") == 1
    assert calls == [4]
    errors = capsys.readouterr().err
    assert "sg13g2_dllrq_1: cannot be confirmed: no discovery file" in errors
    assert "sg13g2_dlhq_1: ngspice failed, so the cell is not confirmed: sg13g2_dlhq_1 arc 0: timestep too small" in errors
    for cell in cells:
        record = json.loads((tmp_path / "confirm" / "tt" / f"{cell}.json").read_text())
        assert record["passed"] is False and record["failures"]
    report = (tmp_path / "reports" / "confirm_tt.md").read_text()
    assert "timestep too small" in report and "no discovery file" in report


def test_subcircuit_ports_with_continuation():
    text = ".SUBCKT other A Y\n.ends\n.subckt latch Q D\n+ GATE VDD VSS params: w=1\nM1 Q D VSS VSS n\n.ends\n"
    assert subckt_ports(text, "latch") == ["Q", "D", "GATE", "VDD", "VSS"]
    assert subckt_ports(text, "OTHER") == ["A", "Y"]
    with pytest.raises(ConfirmError, match="no subcircuit missing"):
        subckt_ports(text, "missing")


# refusal in characterize

@pytest.fixture
def confirmed(tmp_path):
    discovery = tmp_path / "discovery" / "sg13g2_dlhq_1.json"
    discovery.parent.mkdir()
    write(discovery, dict(LATCH, cell="sg13g2_dlhq_1"))
    record = {
        "cell": "sg13g2_dlhq_1", "corner": "tt", "passed": True,
        "discovery_sha256": hashlib.sha256(discovery.read_bytes()).hexdigest(),
    }
    path = tmp_path / "confirm" / "tt" / "sg13g2_dlhq_1.json"
    path.parent.mkdir(parents=True)
    write(path, record)
    return tmp_path, path, record


def test_confirmed_cell_is_accepted(confirmed):
    build, _, record = confirmed
    require_confirmation(build, "tt", "sg13g2_dlhq_1", record["discovery_sha256"])


def test_characterize_refuses_without_record(confirmed):
    build, path, _ = confirmed
    path.unlink()
    with pytest.raises(MeasurementError, match="sg13g2_dlhq_1: no confirmation record"):
        characterize(["sg13g2_dlhq_1"], "tt", 1, build)


def test_characterize_refuses_a_failed_record(confirmed):
    build, path, record = confirmed
    write(path, dict(record, passed=False))
    with pytest.raises(MeasurementError, match="sg13g2_dlhq_1: arc confirmation failed at tt"):
        characterize(["sg13g2_dlhq_1"], "tt", 1, build)


def test_characterize_refuses_a_changed_discovery(confirmed):
    build, _, _ = confirmed
    discovery = build / "discovery" / "sg13g2_dlhq_1.json"
    discovery.write_text(discovery.read_text() + "\n")
    with pytest.raises(MeasurementError, match="sg13g2_dlhq_1: .* has changed since its arcs were confirmed"):
        characterize(["sg13g2_dlhq_1"], "tt", 1, build)


def test_characterize_refuses_a_garbled_record(confirmed):
    build, path, _ = confirmed
    path.write_text("{")
    with pytest.raises(MeasurementError, match="garbled confirmation record"):
        characterize(["sg13g2_dlhq_1"], "tt", 1, build)


# ngspice

def test_latch_arcs_confirmed_and_inverted_sense_caught(tmp_path, capsys):
    assert discover_command(kit.spice_netlist(), ["sg13g2_dlhq_1"], tmp_path / "good") == 0
    assert confirm_command(["sg13g2_dlhq_1"], "tt", 2, tmp_path / "good", "glean confirm sg13g2_dlhq_1") == 0
    record = json.loads((tmp_path / "good" / "confirm" / "tt" / "sg13g2_dlhq_1.json").read_text())
    assert record["passed"] and record["netlist"] == "sg13g2_stdcell.spice"
    assert sum(len(arc["vectors"]) for arc in record["arcs"]) == 4
    report = (tmp_path / "good" / "reports" / "confirm_tt.md").read_text()
    assert "kit's SPICE file as shipped" in report

    discovery = json.loads((tmp_path / "good" / "discovery" / "sg13g2_dlhq_1.json").read_text())
    arc = next(arc for arc in discovery["arcs"] if arc["related_pin"] == "D")
    assert arc["timing_sense"] == "positive_unate"
    arc["timing_sense"] = "negative_unate"
    write_to = tmp_path / "inverted" / "discovery" / "sg13g2_dlhq_1.json"
    write_to.parent.mkdir(parents=True)
    write(write_to, discovery)
    capsys.readouterr()
    assert confirm_command(["sg13g2_dlhq_1"], "tt", 2, tmp_path / "inverted", "glean confirm sg13g2_dlhq_1") == 1
    errors = capsys.readouterr().err
    assert "sg13g2_dlhq_1: arc D -> Q (combinational, negative_unate)" in errors
    assert "GATE -> Q" not in errors
