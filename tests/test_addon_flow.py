import hashlib
import json
from pathlib import Path

import pytest

from glean import kit
from glean.addon import addon
from glean.cli import main
from glean.liberty.addon import AddonError, check_addon
from glean.liberty.parse import parse_liberty
from glean.recognition import discover
from glean.recognition.discovery import write_discovery

CASES = Path(__file__).parent / "cases"
LATCH = "sg13g2_dlhq_1"
FLOP = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """A build folder with the discovery, a passed confirmation and the power results of both cells."""
    folder = tmp_path_factory.mktemp("build")
    for cell in (LATCH, FLOP):
        path = write_discovery(discover(kit.spice_netlist(), cell, folder / "netlists"), folder / "discovery" / f"{cell}.json")
        confirmation = folder / "confirm" / "tt" / f"{cell}.json"
        confirmation.parent.mkdir(parents=True, exist_ok=True)
        confirmation.write_text(json.dumps({
            "cell": cell, "corner": "tt", "passed": True,
            "discovery_sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
        }))
        results = folder / "results" / "tt" / f"{cell}.json"
        results.parent.mkdir(parents=True, exist_ok=True)
        results.write_text((CASES / f"addon_power_{cell}.json").read_text())
    return folder


def seed(cell, tmp_path, edit=None, suffix=""):
    text = (CASES / f"addon_seed_{cell}{suffix}.lib").read_text()
    if edit is not None:
        old, new = edit
        assert text.count(old) >= 1, old
        text = text.replace(old, new, 1)
    path = tmp_path / "seed.lib"
    path.write_text(text)
    return path


def pin_groups(text, cell, pin):
    [found] = parse_liberty(text).subgroups("cell", cell)
    [group] = found.subgroups("pin", pin)
    return group.subgroups("internal_power")


def test_power_added_and_every_other_byte_kept(build, tmp_path):
    path = seed(LATCH, tmp_path)
    summary, batches, _ = addon(path, tmp_path / "out.lib", "tt", [], 1, build, measure=False)
    out = (tmp_path / "out.lib").read_text()
    counts = check_addon(path.read_text(), out)
    power = json.loads((CASES / f"addon_power_{LATCH}.json").read_text())
    expected = len(power["internal_power"]) + len(power["hidden_power"])
    assert counts["internal_power"] == len(summary["added"]) == expected
    assert counts["templates"] == len(summary["templates_added"]) == 2
    assert summary["kept"] == [] and summary["left"] == [] and batches == []
    assert counts["unchanged_bytes"] == summary["seed_bytes"] == len(path.read_bytes())


def test_hidden_groups_of_the_flip_flop_are_added(build, tmp_path):
    path = seed(FLOP, tmp_path)
    addon(path, tmp_path / "out.lib", "tt", [], 1, build, measure=False)
    out = (tmp_path / "out.lib").read_text()
    clock = pin_groups(out, FLOP, "CLK")
    power = json.loads((CASES / f"addon_power_{FLOP}.json").read_text())
    hidden = [group for group in power["hidden_power"] if group["pin"] == "CLK"]
    assert len(clock) == len(hidden) > 1
    assert all(group.attribute("related_pin") is None for group in clock)
    assert sorted(group.value("when", "") for group in clock) == sorted(group["when"] for group in hidden)
    # the energy split by side state of RESET_B to Q
    whens = {group.value("when", "") for group in pin_groups(out, FLOP, "Q") if group.value("related_pin") == "RESET_B"}
    assert "" in whens and len(whens) > 1


def test_a_group_the_seed_holds_is_kept_byte_for_byte(build, tmp_path):
    path = seed(LATCH, tmp_path, suffix="_held")
    held = pin_groups(path.read_text(), LATCH, "Q")
    assert len(held) == 1
    text = path.read_text()
    held_text = text[held[0].start:held[0].end]
    summary, _, _ = addon(path, tmp_path / "out.lib", "tt", [], 1, build, measure=False)
    out = (tmp_path / "out.lib").read_text()
    assert held_text in out
    assert summary["kept"] == [(LATCH, "Q", "D", "")]
    power = json.loads((CASES / f"addon_power_{LATCH}.json").read_text())
    assert len(summary["added"]) == len(power["internal_power"]) + len(power["hidden_power"]) - 1
    assert summary["templates_kept"] == ["energy_7x7_c0p3"]
    check_addon(text, out)


@pytest.mark.parametrize("edit, message", [
    (('      timing () {\n        related_pin : "D";\n', '      timing () {\n        related_pin : "D";\n        when : "!GATE";\n'),
     "cell sg13g2_dlhq_1 arc D -> Q (combinational, when !GATE): no side state of the discovery has that when"),
    (('timing_type : combinational;', 'timing_type : rising_edge;'),
     "cell sg13g2_dlhq_1 arc D -> Q (rising_edge) is not in the discovery"),
    (("pin (D) {", "pin (DX) {"), "cell sg13g2_dlhq_1 pin DX is not in the netlist"),
    (("cell (sg13g2_dlhq_1)", "cell (nokit_latch)"), "cell nokit_latch is not in the kit's library"),
    (("  input_threshold_pct_rise : 50;\n", ""), "has no input_threshold_pct_rise"),
    (('time_unit : "1ns";', 'time_unit : "1ps";'), 'time_unit is 1ps, the kit\'s 1ns'),
    (("  delay_model : table_lookup;\n", "  delay_model : table_lookup\n  ;;\n"), "line 4"),
])
def test_a_bad_seed_stops_in_one_line_and_writes_nothing(build, tmp_path, capsys, edit, message):
    path = seed(LATCH, tmp_path, edit)
    out = tmp_path / "out.lib"
    with pytest.raises(AddonError) as raised:
        addon(path, out, "tt", [], 1, build, measure=False)
    assert message in str(raised.value)
    assert not out.exists()
    assert main(["--build", str(build), "addon", str(path), "-o", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error
    assert not out.exists() and list(tmp_path.iterdir()) == [path]


def test_a_cell_without_power_results_needs_a_run(build, tmp_path):
    bare = tmp_path / "build"
    bare.mkdir()
    for part in ("discovery", "confirm", "netlists"):
        (bare / part).symlink_to(build / part, target_is_directory=True)
    results = bare / "results" / "tt" / f"{LATCH}.json"
    results.parent.mkdir(parents=True)
    power = json.loads((CASES / f"addon_power_{LATCH}.json").read_text())
    results.write_text(json.dumps({key: power[key] for key in ("cell", "pins", "leakage")}))
    with pytest.raises(AddonError, match="no power results for sg13g2_dlhq_1"):
        addon(seed(LATCH, tmp_path), tmp_path / "out.lib", "tt", [], 1, bare, measure=False)
    assert not (tmp_path / "out.lib").exists()


def test_cells_may_follow_the_output(build, tmp_path, capsys):
    path = seed(LATCH, tmp_path)
    out = tmp_path / "out.lib"
    assert main(["--build", str(build), "addon", str(path), "-o", str(out), LATCH]) == 0
    assert f"{LATCH}: " in capsys.readouterr().out
    assert main(["--build", str(build), "addon", str(path), "-o", str(out), "nokit_latch"]) == 1
    assert "no cell nokit_latch" in capsys.readouterr().err
