import json
from pathlib import Path

import pytest

from glean import kit
from glean.checks.arcs import NOT_KNOWN, Arc, ArcsError, compare, evaluate, normal_when
from glean.cli import main
from glean.liberty.parse import LibertyError, parse_file
from glean.recognition import discover

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "liberty_arcs.lib"
GARBLED = CASES / "liberty_arcs_garbled.lib"


def vector(**side):
    return {"condition": "", "output_edge": "rise", "related_edge": "rise", "sequence": [], "side": side}


def arc(pin, related, kind, sense, *sides):
    return {"pin": pin, "related_pin": related, "timing_type": kind, "timing_sense": sense,
            "vectors": [vector(**side) for side in sides]}


def flop(arcs=None):
    sides = [dict(D=0, SCD=0, SCE=0), dict(D=1, SCD=1, SCE=1)]
    return {
        "cell": "flop",
        "pins": {"CLK": {"role": "clock"}, "D": {"role": "data"}, "RESET_B": {"role": "clear"},
                 "SCD": {"role": "scan_in"}, "SCE": {"role": "scan_enable"}},
        "group": {"type": "ff", "variables": ["IQ", "IQN"], "clocked_on": "CLK",
                  "next_state": "(SCE*SCD)+(!SCE*D)", "clear": "!RESET_B"},
        "arcs": arcs if arcs is not None else [
            arc("Q", "CLK", "rising_edge", "non_unate", *sides),
            arc("Q", "RESET_B", "clear", "positive_unate", dict(CLK=0)),
            arc("Q", "D", "combinational", "positive_unate", dict(CLK=0)),
        ],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising"},
        ],
    }


def latch_clear(release="combinational_rise", role="clear"):
    return {
        "cell": "latch_clear",
        "pins": {"D": {"role": "data"}, "GATE_N": {"role": "enable"}, "RESET_B": {"role": role}},
        "group": {"type": "latch", "variables": ["IQ", "IQN"], "enable": "!GATE_N", "data_in": "D",
                  "clear": "!RESET_B"},
        "arcs": [
            arc("Q", "D", "combinational", "positive_unate", dict(GATE_N=0, RESET_B=1)),
            arc("Q", "GATE_N", "falling_edge", "non_unate", dict(D=1, RESET_B=1)),
            arc("Q", "RESET_B", "clear", "positive_unate", dict(D=1, GATE_N=1)),
            arc("Q", "RESET_B", release, "positive_unate", dict(D=1, GATE_N=0)),
        ],
        "constraints": [],
    }


def gate(gating=True):
    group = {"type": "latch", "variables": ["IQ", "IQN"], "enable": "!CLK", "data_in": "GATE"}
    if gating:
        group["clock_gating_integrated_cell"] = "latch_posedge"
        group["clock_gate"] = {"clock": "CLK", "enable": "GATE", "output": "GCLK", "type": "latch_posedge"}
    return {
        "cell": "gate",
        "pins": {"CLK": {"role": "clock"}, "GATE": {"role": "clock_gate_enable"}},
        "group": group,
        "arcs": [arc("GCLK", "CLK", "combinational", "positive_unate", dict(GATE=1))],
        "constraints": [],
    }


@pytest.fixture(scope="module")
def library():
    return parse_file(LIBRARY)


def causes(items):
    return {item.arc: item.cause for item in items}


# arcs in both and on one side

def test_arcs_in_both_and_on_each_side(library):
    result = compare(flop(), library)
    assert Arc("Q", "CLK", "rising_edge", "non_unate", "") in result.both
    assert Arc("D", "CLK", "setup_rising", "", "") in result.both
    assert len(result.both) == 4
    assert causes(result.glean_only) == {Arc("Q", "D", "combinational", "positive_unate", ""): NOT_KNOWN}
    assert causes(result.kit_only)[Arc("Q_N", "CLK", "rising_edge", "non_unate", "")] == NOT_KNOWN
    assert result.counts() == (4, 1, 3, 0)


def test_missing_timing_type_is_combinational(library):
    result = compare(gate(), library)
    assert result.both == [Arc("GCLK", "CLK", "combinational", "positive_unate", "")]


# rule (a), when arcs

def test_when_arc_of_the_kit_is_explained(library):
    found = causes(compare(flop(), library).kit_only)
    cause = found[Arc("Q", "CLK", "rising_edge", "non_unate", "SCE")]
    assert "1 of its 2 side vectors meet SCE" in cause and "5% or 2 ps" in cause
    cause = found[Arc("Q", "CLK", "rising_edge", "non_unate", "(!SCE&D)|(SCE&SCD)")]
    assert "1 of its 2 side vectors" in cause


def test_when_arc_without_a_meeting_side_vector_is_not_known(library):
    discovery = flop()
    discovery["arcs"][0]["vectors"] = [vector(D=1, SCD=1, SCE=0)]
    found = causes(compare(discovery, library).kit_only)
    assert found[Arc("Q", "CLK", "rising_edge", "non_unate", "SCE")] == NOT_KNOWN
    assert "1 of its 1 side vectors" in found[Arc("Q", "CLK", "rising_edge", "non_unate", "(!SCE&D)|(SCE&SCD)")]


def test_when_arc_without_the_plain_arc_is_not_known(library):
    discovery = flop()
    discovery["arcs"][0]["timing_sense"] = "positive_unate"
    found = causes(compare(discovery, library).kit_only)
    assert found[Arc("Q", "CLK", "rising_edge", "non_unate", "SCE")] == NOT_KNOWN


@pytest.mark.parametrize("text, expected", [
    (" ( SCE ) ", "SCE"),
    ("((A & B))", "A&B"),
    ("(A) | (B)", "(A)|(B)"),
    ("(A | B) & (C)", "(A|B)&(C)"),
    ("", ""),
])
def test_when_normalisation(text, expected):
    assert normal_when(text) == expected


@pytest.mark.parametrize("text", ["(A & B", "A)", ")A("])
def test_unbalanced_when_fails(text):
    with pytest.raises(ArcsError, match="unbalanced"):
        normal_when(text)


@pytest.mark.parametrize("text, levels, expected", [
    ("!SCE", {"SCE": 0}, 1),
    ("SCE'", {"SCE": 1}, 0),
    ("A&B|C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A*(B+C)", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("A&Q", {"A": 1}, None),
])
def test_condition_values(text, levels, expected):
    assert evaluate(text, levels) == expected


@pytest.mark.parametrize("text", ["A&", "A B", "A&(B", "A#B", "", "Q&", "!"])
def test_garbled_condition_fails(text):
    with pytest.raises(ArcsError):
        evaluate(text, {"A": 1, "B": 0})


# rule (b), release of a clear into an open latch

def test_release_arc_is_explained_on_both_sides(library):
    result = compare(latch_clear(), library)
    assert len(result.both) == 3
    glean_only = causes(result.glean_only)
    kit_only = causes(result.kit_only)
    assert "Glean writes a combinational arc from RESET_B where the kit writes a preset arc" in \
        glean_only[Arc("Q", "RESET_B", "combinational_rise", "positive_unate", "")]
    assert "as its combinational_rise arc" in kit_only[Arc("Q", "RESET_B", "preset", "positive_unate", "")]


def test_release_from_a_pin_that_is_not_clear_is_not_known(library):
    result = compare(latch_clear(role="data"), library)
    assert set(causes(result.glean_only).values()) == {NOT_KNOWN}
    assert set(causes(result.kit_only).values()) == {NOT_KNOWN}


def test_release_of_another_type_is_not_known(library):
    result = compare(latch_clear(release="rising_edge"), library)
    assert set(causes(result.glean_only).values()) == {NOT_KNOWN}
    assert set(causes(result.kit_only).values()) == {NOT_KNOWN}


def test_matching_latch_preset_leaves_no_difference(library):
    result = compare(latch_clear(release="preset"), library)
    assert result.counts() == (4, 0, 0, 0)


# groups and rule (c)

def test_statetable_clock_gate_is_explained(library):
    result = compare(gate(), library)
    assert [(item.attribute, item.glean, item.kit) for item in result.group_differences] == [
        ("type", "latch", "statetable")]
    assert "statetable" in result.group_differences[0].cause
    assert result.glean_group["clock_gating_integrated_cell"] == "latch_posedge"
    assert result.kit_group["clock_gating_integrated_cell"] == "latch_posedge"
    assert "clock_gate" not in result.glean_group


def test_statetable_without_clock_gate_is_not_known(library):
    result = compare(gate(gating=False), library)
    assert [(item.attribute, item.cause) for item in result.group_differences] == [
        ("type", NOT_KNOWN), ("clock_gating_integrated_cell", NOT_KNOWN)]


def test_group_attribute_difference(library):
    discovery = flop()
    discovery["group"]["next_state"] = "D"
    discovery["group"]["preset"] = "!SET_B"
    result = compare(discovery, library)
    assert [(item.attribute, item.glean, item.kit, item.cause) for item in result.group_differences] == [
        ("next_state", "D", "(SCE*SCD)+(!SCE*D)", NOT_KNOWN), ("preset", "!SET_B", "", NOT_KNOWN)]


@pytest.mark.parametrize("cell", ["statetable_first", "latch_first"])
def test_group_of_the_same_type_is_picked_in_either_order(library, cell):
    discovery = {"cell": cell, "pins": {}, "arcs": [], "constraints": [],
                 "group": {"type": "latch", "variables": ["IQ", "IQN"], "enable": "G", "data_in": "D"}}
    result = compare(discovery, library)
    assert result.kit_group["type"] == "latch" and result.group_differences == []


# failures

def test_missing_cell_fails(library):
    discovery = flop()
    discovery["cell"] = "nokit_flop"
    with pytest.raises(ArcsError, match="0 cells named nokit_flop"):
        compare(discovery, library)


def test_garbled_liberty_fails():
    with pytest.raises(LibertyError):
        parse_file(GARBLED)


@pytest.mark.parametrize("key", ["arcs", "constraints", "group", "pins"])
def test_discovery_without_a_part_fails(library, key):
    discovery = flop()
    del discovery[key]
    with pytest.raises(ArcsError, match=f"no '{key}'"):
        compare(discovery, library)


def test_garbled_arc_fails(library):
    discovery = flop()
    del discovery["arcs"][1]["timing_sense"]
    with pytest.raises(ArcsError, match="garbled arc"):
        compare(discovery, library)


def test_timing_without_related_pin_fails(library):
    discovery = {**gate(), "cell": "no_related"}
    with pytest.raises(ArcsError, match="no related_pin"):
        compare(discovery, library)


def test_garbled_kit_when_fails(library):
    discovery = {**gate(), "cell": "bad_when"}
    with pytest.raises(ArcsError, match="unbalanced"):
        compare(discovery, library)


# command line

def write_discoveries(build, *discoveries):
    folder = build / "discovery"
    folder.mkdir(parents=True)
    for discovery in discoveries:
        (folder / f"{discovery['cell']}.json").write_text(json.dumps(discovery))


def test_compare_writes_the_report(tmp_path, capsys):
    write_discoveries(tmp_path, flop(), latch_clear(), gate())
    code = main(["--build", str(tmp_path), "compare", "arcs", "--kit-lib", str(LIBRARY), "flop", "gate"])
    assert code == 0
    text = (tmp_path / "reports" / "arcs_vs_kit.md").read_text()
    assert "Generated by `glean compare arcs --kit-lib liberty_arcs.lib flop gate`" in text
    assert str(tmp_path) not in text and str(CASES) not in text
    assert "| flop | 4 | 1 | 3 | 0 |" in text and "| gate | 1 | 0 | 0 | 1 |" in text
    assert "## latch_clear" not in text
    assert "| only kit | `CLK -> Q  rising_edge non_unate  when (!SCE&D)\\|(SCE&SCD)` |" in text
    assert "flop: 4 in both, 1 only Glean, 3 only kit, 0 group differences" in capsys.readouterr().out


def test_compare_reads_every_discovery_by_default(tmp_path):
    write_discoveries(tmp_path, flop(), latch_clear())
    assert main(["--build", str(tmp_path), "compare", "arcs", "--kit-lib", str(LIBRARY)]) == 0
    text = (tmp_path / "reports" / "arcs_vs_kit.md").read_text()
    assert "## flop" in text and "## latch_clear" in text


@pytest.mark.parametrize("arguments", [
    ["--kit-lib", str(GARBLED), "flop"],
    ["--kit-lib", str(CASES / "liberty_arcs_missing.lib"), "flop"],
    ["--kit-lib", str(LIBRARY), "latch_clear"],
    ["--kit-lib", str(LIBRARY), "nokit_flop"],
])
def test_compare_that_cannot_run_fails(tmp_path, arguments):
    write_discoveries(tmp_path, flop(), {**flop(), "cell": "nokit_flop"})
    assert main(["--build", str(tmp_path), "compare", "arcs", *arguments]) == 1
    assert not (tmp_path / "reports" / "arcs_vs_kit.md").exists()


def test_compare_with_a_garbled_discovery_fails(tmp_path, capsys):
    write_discoveries(tmp_path, flop())
    path = tmp_path / "discovery" / "flop.json"
    path.write_text(path.read_text()[:100])
    assert main(["--build", str(tmp_path), "compare", "arcs", "--kit-lib", str(LIBRARY), "flop"]) == 1
    assert "is not JSON" in capsys.readouterr().err
    assert not (tmp_path / "reports" / "arcs_vs_kit.md").exists()


def test_compare_without_discoveries_fails(tmp_path):
    (tmp_path / "discovery").mkdir()
    assert main(["--build", str(tmp_path), "compare", "arcs", "--kit-lib", str(LIBRARY)]) == 1


# the kit

def test_kit_flip_flop_has_every_arc_in_both():
    result = compare(discover(kit.spice_netlist(), "sg13g2_dfrbp_2"), parse_file(kit.liberty("tt")))
    assert result.counts() == (10, 0, 0, 0)
    assert Arc("Q_N", "RESET_B", "preset", "negative_unate", "") in result.both
    assert Arc("RESET_B", "RESET_B", "min_pulse_width", "", "") in result.both


def test_discover_prints_the_comparison(tmp_path, capsys):
    code = main(["--build", str(tmp_path), "discover", "--kit-lib", str(kit.liberty("tt")), "sg13g2_dfrbp_2"])
    assert code == 0
    out = capsys.readouterr().out
    assert out.index("cell sg13g2_dfrbp_2") < out.index(
        "against ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib: 10 arcs in both,"
        " 0 only Glean, 0 only kit, 0 group differences")
    assert "in both    CLK -> Q  rising_edge non_unate" in out


def test_discover_with_a_garbled_liberty_fails(tmp_path):
    assert main(["--build", str(tmp_path), "discover", "--kit-lib", str(GARBLED), "sg13g2_dfrbp_2"]) == 1


def test_discover_with_a_cell_missing_from_the_liberty_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "discover", "--kit-lib", str(LIBRARY), "sg13g2_dfrbp_2"]) == 1
    assert "0 cells named sg13g2_dfrbp_2" in capsys.readouterr().err
