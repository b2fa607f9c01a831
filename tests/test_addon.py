import copy
import re
import time
from pathlib import Path

import pytest

from glean.liberty.addon import AddonError, add_power, check_addon
from glean.liberty.parse import numbers, parse_liberty
from glean.liberty.writer import library_text, number

LATCH = "sg13g2_dlhq_1"
COMMITTED = Path(__file__).parents[1] / "lib" / "glean_sg13g2_tt.lib"


def latch(cells, powers=("D", "Q D", "Q GATE"), factor=1.0):
    """The latch of the test cells with internal_power groups named as pin, related pin and when."""
    cell = copy.deepcopy(next(cell for cell in cells if cell["cell"] == LATCH))
    slews, loads = cell["timing"][0]["index_1"], cell["timing"][0]["index_2"]
    for entry in powers:
        pin, related, when = (entry.split() + ["", ""])[:3]
        if related:
            rise = [[factor * 1e-14 * (1 + row + column / 10) for column in range(7)] for row in range(7)]
            power = {"index_1": slews, "index_2": loads, "rise_power": rise,
                     "fall_power": [[factor * 1.5e-14] * 7] * 7, "related_pin": related}
        else:
            power = {"index_1": slews, "rise_power": [factor * 1e-15 * (1 + step) for step in range(7)],
                     "fall_power": [factor * 2e-15] * 7, "when": "!GATE"}
        if when:
            power["when"] = when
        cell["pins"][pin].setdefault("internal_power", []).append(power)
    return cell


def whole_lines(text, group):
    start = text.rfind("\n", 0, group.start) + 1
    end = text.find("\n", group.end) + 1
    return text[start:end]


def power_parts(text):
    """Power templates and internal_power groups of a library as the writer wrote them."""
    library = parse_liberty(text)
    templates = [whole_lines(text, group) for group in library.subgroups("power_lut_template")]
    groups = {}
    for cell in library.subgroups("cell"):
        for pin in cell.subgroups("pin"):
            found = [whole_lines(text, group) for group in pin.subgroups("internal_power")]
            if found:
                groups[(cell.name, pin.name)] = found
    return templates, groups


def shifted(text, spaces):
    return "".join(" " * spaces + line if line.strip() else line for line in text.splitlines(keepends=True))


@pytest.fixture
def seed(header, cells):
    return library_text(header, "tt", [latch(cells, powers=())])


@pytest.fixture
def full(header, cells):
    return library_text(header, "tt", [latch(cells)])


@pytest.fixture
def out(seed, full):
    templates, groups = power_parts(full)
    return add_power(seed, templates, groups)[0]


def line_of(text, fragment, after=0):
    lines = text.splitlines(keepends=True)
    return next(index for index, line in enumerate(lines) if index >= after and fragment in line)


def edited(text, index, replacement):
    lines = text.splitlines(keepends=True)
    lines[index:index + 1] = replacement
    return "".join(lines)


def pin_close(text, pin):
    group = parse_liberty(text).subgroup("cell", LATCH).subgroup("pin", pin)
    return text.count("\n", 0, group.body_end)


def test_writer_seed_gains_power_groups(seed, full):
    templates, groups = power_parts(full)
    assert len(templates) == 2 and sorted(groups) == [(LATCH, "D"), (LATCH, "Q")]
    out, summary = add_power(seed, templates, groups)
    assert out == full
    assert summary == {"templates_added": ["energy_7_t2p5074", "energy_7x7_c0p3"], "templates_kept": [],
                       "added": [(LATCH, "D", "", "!GATE"), (LATCH, "Q", "D", ""), (LATCH, "Q", "GATE", "")],
                       "kept": []}
    assert check_addon(seed, out) == {"seed_bytes": len(seed), "out_bytes": len(out), "unchanged_bytes": len(seed),
                                      "inserted_groups": 5, "templates": 2, "internal_power": 3}
    pin = parse_liberty(out).subgroup("cell", LATCH).subgroup("pin", "Q")
    assert [group.value("related_pin") for group in pin.subgroups("internal_power")] == ["D", "GATE"]


def test_four_space_seed_sets_the_indentation(seed, full):
    wide = re.sub(r"(?m)^ +", lambda match: match.group() * 2, seed)
    templates, groups = power_parts(full)
    out, summary = add_power(wide, templates, groups)
    assert len(summary["added"]) == 3
    assert check_addon(wide, out)["inserted_groups"] == 5
    library = parse_liberty(out)
    for template, text in zip(library.subgroups("power_lut_template"), templates):
        assert whole_lines(out, template) == shifted(text, 2)
        assert whole_lines(out, template).startswith("    power_lut_template (")
    for pin in ("D", "Q"):
        found = library.subgroup("cell", LATCH).subgroup("pin", pin).subgroups("internal_power")
        assert [whole_lines(out, group) for group in found] == [shifted(text, 6) for text in groups[(LATCH, pin)]]
        assert all(whole_lines(out, group).startswith(" " * 12 + "internal_power") for group in found)


def test_seed_without_final_newline(seed, full):
    templates, groups = power_parts(full)
    out, _ = add_power(seed.rstrip("\n"), templates, groups)
    assert out == full.rstrip("\n")
    assert check_addon(seed.rstrip("\n"), out)["inserted_groups"] == 5


def test_group_in_seed_is_kept(header, cells, full):
    seed = library_text(header, "tt", [latch(cells, powers=("Q GATE",), factor=2)])
    templates, groups = power_parts(full)
    out, summary = add_power(seed, templates, groups)
    assert summary == {"templates_added": ["energy_7_t2p5074"], "templates_kept": ["energy_7x7_c0p3"],
                       "added": [(LATCH, "D", "", "!GATE"), (LATCH, "Q", "D", "")],
                       "kept": [(LATCH, "Q", "GATE", "")]}
    old = parse_liberty(seed).subgroup("cell", LATCH).subgroup("pin", "Q").subgroup("internal_power")
    new = groups[(LATCH, "Q")][1]
    assert whole_lines(seed, old) in out and new not in out
    pin = parse_liberty(out).subgroup("cell", LATCH).subgroup("pin", "Q")
    assert [group.value("related_pin") for group in pin.subgroups("internal_power")] == ["GATE", "D"]
    counts = check_addon(seed, out)
    assert (counts["templates"], counts["internal_power"]) == (1, 2)


def test_template_defined_alike_is_kept(full):
    templates, _ = power_parts(full)
    out, summary = add_power(full, templates, {})
    assert out == full
    assert summary["templates_kept"] == ["energy_7_t2p5074", "energy_7x7_c0p3"] and not summary["templates_added"]
    assert check_addon(full, out)["inserted_groups"] == 0


def test_template_defined_differently_fails(full):
    templates, _ = power_parts(full)
    line = line_of(full, "power_lut_template (energy_7x7_c0p3)") + 1
    other = templates[1].replace('index_2 ("0.001, ', 'index_2 ("0.002, ')
    assert other != templates[1]
    with pytest.raises(AddonError, match=rf"^seed: line {line}: template energy_7x7_c0p3 differs"):
        add_power(full, [templates[0], other], {})


def test_group_before_a_group_with_the_same_first_lines_passes(header, cells):
    full = library_text(header, "tt", [latch(cells, powers=("Q GATE", "Q GATE D"))])
    library = parse_liberty(full)
    first, second = library.subgroup("cell", LATCH).subgroup("pin", "Q").subgroups("internal_power")
    inserted = whole_lines(full, first)
    assert inserted.splitlines()[:2] == whole_lines(full, second).splitlines()[:2]
    seed = full.replace(inserted, "", 1)
    counts = check_addon(seed, full)
    assert (counts["inserted_groups"], counts["internal_power"]) == (1, 1)
    assert counts["out_bytes"] - counts["seed_bytes"] == len(inserted)


def test_changed_number_fails(seed, out):
    index = line_of(out, "values (", after=line_of(out, "cell_rise (")) + 1
    old = numbers(out.splitlines()[index].strip().strip('",\\ '))[2]
    new = number(old * 1.01)
    line = out.splitlines(keepends=True)[index]
    changed = edited(out, index, [line.replace(f", {number(old)},", f", {new},", 1)])
    assert changed != out
    with pytest.raises(AddonError, match=rf"^output: line {index + 1}: seed line \d+ changed: "
                                         rf"{re.escape(number(old))} became {re.escape(new)}"):
        check_addon(seed, changed)


def test_deleted_line_fails(seed, out):
    index = line_of(out, "direction : input;")
    with pytest.raises(AddonError, match=rf"^output: line {index + 1}: seed line \d+ is missing: 'direction"):
        check_addon(seed, edited(out, index, []))


def test_reindented_line_fails(seed, out):
    index = line_of(out, "direction : output;")
    with pytest.raises(AddonError, match=rf"^output: line {index + 1}: seed line \d+ is indented differently"):
        check_addon(seed, edited(out, index, ["  " + out.splitlines(keepends=True)[index]]))


def test_inserted_attribute_fails(seed, out):
    index = line_of(out, "direction : input;")
    lines = ["      max_transition : 2.5;\n", out.splitlines(keepends=True)[index]]
    with pytest.raises(AddonError, match=rf"^output: line {index + 1}: inserted attribute max_transition"):
        check_addon(seed, edited(out, index, lines))


def test_inserted_timing_group_fails(seed, out):
    library = parse_liberty(out)
    timing = library.subgroup("cell", LATCH).subgroup("pin", "Q").subgroups("timing")[0]
    index = pin_close(out, "D")
    lines = [whole_lines(out, timing), out.splitlines(keepends=True)[index]]
    with pytest.raises(AddonError, match=rf"^output: line {index + 1}: inserted timing group; only"):
        check_addon(seed, edited(out, index, lines))


def test_power_group_at_cell_level_fails(seed, out, full):
    _, groups = power_parts(full)
    index = line_of(out, "    pin (D) {")
    lines = [groups[(LATCH, "Q")][0].replace("  ", "", 1).replace("\n  ", "\n"), out.splitlines(keepends=True)[index]]
    assert lines[0].startswith("    internal_power () {")
    message = rf"^output: line {index + 1}: inserted internal_power group inside cell \({LATCH}\), not directly inside"
    with pytest.raises(AddonError, match=message):
        check_addon(seed, edited(out, index, lines))


def test_partial_group_fails(seed, out, full):
    _, groups = power_parts(full)
    index = pin_close(out, "D")
    head = "".join(groups[(LATCH, "Q")][0].splitlines(keepends=True)[:3])
    message = rf"^output: line {index + 1}: inserted internal_power group that is not whole"
    with pytest.raises(AddonError, match=message):
        check_addon(seed, edited(out, index, [head, out.splitlines(keepends=True)[index]]))


def test_garbled_seed_fails_with_line(seed, full):
    templates, groups = power_parts(full)
    line = line_of(seed, "nom_voltage") + 1
    garbled = seed.replace("nom_voltage : 1.2;", "nom_voltage : : 1.2;")
    with pytest.raises(AddonError, match=rf"^lib/seed\.lib: line {line} column \d+: garbled Liberty") as error:
        add_power(garbled, templates, groups, label="lib/seed.lib")
    assert "\n" not in str(error.value)


def test_missing_cell_or_pin_fails(seed, full):
    templates, groups = power_parts(full)
    with pytest.raises(AddonError, match=rf"^seed: no pin QN in cell {LATCH}$"):
        add_power(seed, templates, {(LATCH, "QN"): groups[(LATCH, "Q")]})
    with pytest.raises(AddonError, match=r"^seed: no cell sg13g2_inv_1$"):
        add_power(seed, templates, {("sg13g2_inv_1", "Q"): groups[(LATCH, "Q")]})


def test_cell_twice_in_seed_fails(seed, full):
    templates, groups = power_parts(full)
    cell = parse_liberty(seed).subgroup("cell", LATCH)
    doubled = seed[:cell.end + 1] + whole_lines(seed, cell) + seed[cell.end + 1:]
    with pytest.raises(AddonError, match=rf"^seed: cell {LATCH} appears 2 times$"):
        add_power(doubled, templates, groups)


@pytest.mark.parametrize("text, message", [
    ("      timing () {\n        related_pin : \"D\";\n      }\n", "holds a timing group"),
    ("      internal_power () {\n      }\n      internal_power () {\n      }\n", "holds 2 statements"),
    ("      internal_power () {\n        related_pin : \"D\";\n", "garbled Liberty"),
    ("", "holds 0 statements"),
])
def test_group_text_that_is_not_one_power_group_fails(seed, full, text, message):
    templates, _ = power_parts(full)
    with pytest.raises(AddonError, match=rf"^{LATCH} pin Q group 1: not one internal_power group: .*{message}"):
        add_power(seed, templates, {(LATCH, "Q"): [text]})


def leading_pair(text):
    """Cell, pin and the first of two neighbouring internal_power groups that begin with the same two lines."""
    library = parse_liberty(text)
    for cell in library.subgroups("cell"):
        for pin in cell.subgroups("pin"):
            found = pin.subgroups("internal_power")
            for first, second in zip(found, found[1:]):
                if whole_lines(text, first).splitlines()[:2] == whole_lines(text, second).splitlines()[:2]:
                    return cell.name, pin.name, first
    raise AssertionError("no two such groups")


def test_check_on_committed_library():
    committed = COMMITTED.read_text()
    cell, pin, group = leading_pair(committed)
    inserted = whole_lines(committed, group)
    start = committed.index(inserted)
    seed = committed[:start] + committed[start + len(inserted):]

    began = time.perf_counter()
    counts = check_addon(seed, committed)
    assert time.perf_counter() - began < 10
    assert counts == {"seed_bytes": len(seed), "out_bytes": len(committed), "unchanged_bytes": len(seed),
                      "inserted_groups": 1, "templates": 0, "internal_power": 1}

    out, summary = add_power(seed, [], {(cell, pin): [inserted]})
    assert summary["added"] == [(cell, pin, group.value("related_pin", ""), group.value("when", ""))]
    began = time.perf_counter()
    assert check_addon(seed, out)["internal_power"] == 1
    assert time.perf_counter() - began < 10


def test_committed_library_rebuilt_from_its_timing_part():
    committed = COMMITTED.read_text()
    templates, groups = power_parts(committed)
    seed = committed
    for text in templates + [text for texts in groups.values() for text in texts]:
        seed = seed.replace(text, "", 1)
    assert "internal_power" not in seed and "power_lut_template" not in seed

    out, summary = add_power(seed, templates, groups)
    assert out == committed
    assert len(summary["added"]) == sum(len(texts) for texts in groups.values())
    counts = check_addon(seed, out)
    assert (counts["templates"], counts["internal_power"]) == (len(templates), len(summary["added"]))
