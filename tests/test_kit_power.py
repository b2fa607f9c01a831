import json
import re
from pathlib import Path

import pytest

from glean.checks.kit_power import (
    Fit, KitPowerError, Table, compare_pair, contained, equivalent, fit_share, median, passes, power_tables,
)
from glean.cli import main

CASES = Path(__file__).parent / "cases"
KIT = CASES / "kit_power_kit.lib"
GLEAN = CASES / "kit_power_glean.lib"
VDD = 1.2
LOADS = [1e-15, 50e-15, 300e-15]
COUNTS = {
    "kp_latch/Q/D/-/rise": 1, "kp_latch/Q/D/-/fall": 1, "kp_latch/Q/D/!GATE/fall": 1, "kp_latch/Q/GATE/-/rise": 1,
    "kp_flop/Q/CLK/-/rise": 2, "kp_flop/Q_N/CLK/-/fall": 2,
}
DISCOVERIES = {
    "kp_latch": {
        "cell": "kp_latch",
        "pins": {"D": {"direction": "input", "role": "data"},
                 "GATE": {"direction": "input", "role": "enable", "clock": True},
                 "Q": {"direction": "output", "function": "IQ"}},
        "group": {"type": "latch", "variables": ["IQ", "IQN"]},
        "states": [{"inputs": {"D": d, "GATE": gate}, "outputs": {"Q": q}}
                   for d in (0, 1) for gate in (0, 1) for q in (0, 1) if not gate or q == d],
    },
    "kp_flop": {
        "cell": "kp_flop",
        "pins": {"CLK": {"direction": "input", "role": "clock", "clock": True},
                 "D": {"direction": "input", "role": "data"},
                 "Q": {"direction": "output", "function": "IQ"},
                 "Q_N": {"direction": "output", "function": "IQN"}},
        "group": {"type": "ff", "variables": ["IQ", "IQN"]},
        "states": [{"inputs": {"CLK": clk, "D": d}, "outputs": {"Q": q, "Q_N": 1 - q}}
                   for clk in (0, 1) for d in (0, 1) for q in (0, 1)],
    },
}


def booked(share, bases=(10e-15, 12e-15, 15e-15)):
    return [[base + share * load * VDD ** 2 for load in LOADS] for base in bases]


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    (folder / "discovery").mkdir(parents=True)
    for cell, discovery in DISCOVERIES.items():
        (folder / "discovery" / f"{cell}.json").write_text(json.dumps(discovery))
    checks = folder / "checks" / "tt"
    checks.mkdir(parents=True)
    (checks / "power.json").write_text(json.dumps({"tables": {name: {"shared": count}
                                                              for name, count in COUNTS.items()}}))
    return folder


def run(build, library=GLEAN, *extra):
    return main(["--build", str(build), "compare", "power", "--corner", "tt", "--library", str(library),
                 "--kit-lib", str(KIT), *extra, "kp_latch", "kp_flop"])


# load share

@pytest.mark.parametrize("share", [0.0, 0.5, 1.0])
def test_fit_finds_the_booked_share(share):
    fit = fit_share(LOADS, booked(share), VDD)
    assert fit.share == pytest.approx(share, abs=1e-9)
    assert fit.slope == pytest.approx(share * VDD ** 2, abs=1e-9)


def test_fit_rejects_a_garbled_entry():
    rows = booked(0.5)
    rows[1][1] *= 10
    with pytest.raises(KitPowerError, match="row 2, column 2"):
        fit_share(LOADS, rows, VDD)


def test_kit_tables_of_each_kind():
    tables, scalars = power_tables(KIT, ["kp_latch"])
    shares = {table.name: round(fit_share(table.index_2, table.values, VDD).share, 3)
              for table in tables["kp_latch"] if not table.hidden}
    assert shares == {"kp_latch/Q/D/-/rise": 0.0, "kp_latch/Q/D/-/fall": 0.0, "kp_latch/Q/GATE/-/rise": 0.5}
    assert [(scalar.pin, scalar.related_pin, scalar.edge) for scalar in scalars] == [("Q", "GATE", "fall")]


# median and gate

def test_median_takes_the_middle_in_either_order():
    assert median([0.1, 0.5, 0.3]) == median([0.3, 0.5, 0.1]) == 0.3
    assert median([0.4, 0.1, 0.3, 0.2]) == median([0.2, 0.3, 0.1, 0.4]) == pytest.approx(0.25)


def test_gate_at_forty_percent():
    assert passes(median([0.39, 0.40, 0.41]))
    assert not passes(median([0.40, 0.4002]))


# when and outputs

def test_when_equivalence():
    assert equivalent("(!GATE * Q)", "!GATE&Q")
    assert equivalent("", "")
    assert not equivalent("(!GATE * Q)", "!GATE&!Q")
    assert not equivalent("SCE", "")
    assert equivalent("(D * Q * !Q_N)", "D&Q", [("Q", "Q_N")])
    assert not equivalent("(D * Q * !Q_N)", "D&Q")


def test_outputs_sharing_an_event_are_added_back():
    glean = Table("flop", "Q", "CLK", "", "rise", [2e-11, 2e-9], [1e-15, 3e-13], [[15e-15, 15e-15], [16e-15, 16e-15]], 1)
    kit = Table("flop", "Q", "CLK", "", "rise", [2e-11], [1e-15, 3e-13], [[0.0, 0.0]], 1)
    pair = compare_pair(glean, kit, "clock to output", 2, Fit(0.72, 0.5, 0.0), VDD)
    assert [entry.adjusted for entry in pair.entries] == pytest.approx([30e-15 + 0.5 * load * VDD ** 2
                                                                        for load in kit.index_2])
    assert [entry.raw for entry in pair.entries] == pytest.approx([15e-15, 15e-15])


# command

def test_report_and_a_histogram_for_every_class(build, capsys):
    assert run(build) == 0
    report = (build / "reports" / "power_vs_kit_tt.md").read_text()
    assert report.splitlines()[2].startswith("Generated by `glean")
    assert str(GLEAN) in report.splitlines()[2]
    assert "| adjusted median error | 0.0% |" in report
    assert "| kp_latch | Q | D | fall | 1 | `!GATE` |" in report
    assert "| kp_latch | D | - | rise | 1 | `(!GATE * !Q)` |" in report
    pictures = sorted(path.name for path in (build / "reports" / "power_vs_kit").iterdir())
    assert pictures == ["clock_to_output.png", "data_hidden.png", "data_through_a_latch.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in (build / "reports" / "power_vs_kit").iterdir())


def test_gate_missed_exits_one(build, tmp_path, capsys):
    doubled = tmp_path / "doubled.lib"
    text = GLEAN.read_text()
    doubled.write_text(re.sub(r'values \(([^;]*)\);', lambda match: re.sub(
        r"\d+\.\d+", lambda number: f"{2 * float(number.group()):g}", match.group(0)), text))
    assert run(build, doubled) == 1
    assert "exceeds 40.0%" in capsys.readouterr().err


def test_missing_power_record_fails(build, capsys):
    (build / "checks" / "tt" / "power.json").unlink()
    assert run(build) == 1
    error = capsys.readouterr().err
    assert "power.json" in error and len(error.strip().splitlines()) == 1


def test_missing_count_fails(build, capsys):
    counts = {name: {"shared": count} for name, count in COUNTS.items() if name != "kp_flop/Q_N/CLK/-/fall"}
    (build / "checks" / "tt" / "power.json").write_text(json.dumps({"tables": counts}))
    assert run(build) == 1
    assert "kp_flop/Q_N/CLK/-/fall" in capsys.readouterr().err


def test_missing_discovery_and_garbled_library_fail(build, tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(GLEAN.read_text()[:400])
    assert run(build, garbled) == 1
    assert capsys.readouterr().err.startswith("compare power: library")
    (build / "discovery" / "kp_flop.json").unlink()
    assert run(build) == 1
    assert "kp_flop.json" in capsys.readouterr().err


def test_hidden_kit_table_pairs_inside_a_merged_group():
    states = DISCOVERIES["kp_latch"]["states"]
    assert contained("(!GATE * Q)", "!GATE", states)
    assert contained("(!GATE * !Q)", "!GATE", states)
    # a kit condition that also holds an open latch spills outside the closed-latch group
    assert not contained("Q", "!GATE", states)
    # a condition that no reachable state meets pairs with nothing
    assert not contained("GATE * D * !Q", "GATE", states)
