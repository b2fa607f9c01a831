import copy
import re

import pytest

from glean.liberty.parse import numbers, parse_liberty
from glean.liberty.splice import SpliceError, splice_files, splice_text
from glean.liberty.writer import DELAY_TABLES, library_text, write_library


@pytest.fixture
def cells(cells):
    return {cell["cell"]: cell for cell in cells}


def scaled(cell, factor):
    cell = copy.deepcopy(cell)
    for arc in cell["timing"]:
        for name in DELAY_TABLES:
            if name in arc:
                arc[name] = [[value * factor for value in row] for row in arc[name]]
    return cell


def with_loads(cell, loads):
    cell = copy.deepcopy(cell)
    for arc in cell["timing"]:
        if any(name in arc for name in DELAY_TABLES):
            arc["index_2"] = list(loads)
    return cell


def stretched(loads, factor):
    loads = list(loads)
    loads[3] *= factor
    return loads


def loads(cells):
    return cells["sg13g2_dlhq_1"]["timing"][0]["index_2"]


def clock_gate(cells, power):
    slews = cells["sg13g2_dfrbp_2"]["timing"][0]["index_1"]
    arc = copy.deepcopy(cells["sg13g2_dlhq_1"]["timing"][0])
    arc.update(pin="GCLK", related_pin="CLK")
    pins = {
        "CLK": {"direction": "input", "clock": True, "clock_gate_clock_pin": True, "capacitance": 4.9e-15},
        "GATE": {"direction": "input", "clock_gate_enable_pin": True, "capacitance": 2.3e-15},
        "GCLK": {"direction": "output", "clock_gate_out_pin": True, "state_function": "CLK * int_GATE",
                 "max_capacitance": 3e-13},
        "int_GATE": {"direction": "internal", "internal_node": "int_GATE"},
    }
    if power:
        pins["GATE"]["internal_power"] = [{"when": "!CLK", "index_1": slews,
                                           "rise_power": [1e-15 * (1 + n) for n in range(7)],
                                           "fall_power": [2e-15] * 7}]
        pins["GCLK"]["internal_power"] = [{"related_pin": "CLK", "index_1": slews, "index_2": loads(cells),
                                           "rise_power": [[1e-14 + 1e-16 * (row + column) for column in range(7)]
                                                          for row in range(7)],
                                           "fall_power": [[1.5e-14] * 7] * 7}]
    return {"cell": "sg13g2_lgcp_1", "area": 27.216, "clock_gating_integrated_cell": "latch_posedge",
            "pins": pins, "timing": [arc],
            "group": {"type": "statetable", "inputs": ["CLK", "GATE"], "internal": ["int_GATE"],
                      "table": ["L L : - : L", "L H : - : H", "H - : - : N"]}}


def span(text, name):
    cell = parse_liberty(text).subgroup("cell", name)
    return cell.start, cell.end


def template_names(text):
    library = parse_liberty(text)
    return [group.name for group in library.groups if group.type.endswith("_template")]


def template(text, name):
    return next(group for group in parse_liberty(text).groups
                if group.type.endswith("_template") and group.name == name)


def references(text, cell):
    found = set()
    stack = [parse_liberty(text).subgroup("cell", cell)]
    while stack:
        group = stack.pop()
        stack.extend(group.groups)
        if group.attribute("values") is not None:
            found.add(group.name)
    return found


def test_changed_cell_replaced_and_other_bytes_kept(header, cells):
    committed = library_text(header, "tt", list(cells.values()))
    changed = scaled(cells["sg13g2_dlhq_1"], 1.1)
    fresh = library_text(header, "tt", [changed])
    result = splice_text(committed, fresh, ["sg13g2_dlhq_1"])

    old, new, written = span(committed, "sg13g2_dlhq_1"), span(result, "sg13g2_dlhq_1"), span(fresh, "sg13g2_dlhq_1")
    assert result[new[0]:new[1]] == fresh[written[0]:written[1]]
    assert result[:new[0]] == committed[:old[0]]
    assert result[new[1]:] == committed[old[1]:]
    assert result != committed
    assert result == library_text(header, "tt", [cells["sg13g2_dfrbp_2"], changed])


def test_new_template_added_at_sorted_position(header, cells):
    committed = library_text(header, "tt", list(cells.values()))
    changed = with_loads(cells["sg13g2_dlhq_1"], stretched(loads(cells), 1.1))
    fresh = library_text(header, "tt", [changed])
    assert "delay_7x7_c0p3" in template_names(fresh)
    result = splice_text(committed, fresh, ["sg13g2_dlhq_1"])

    assert template_names(result) == ["constraint_4x4_t2p5074", "delay_7x7_c0p3", "delay_7x7_c0p3_2",
                                      "delay_7x7_c0p6", "pulse_4_t2p5074"]
    added = template(result, "delay_7x7_c0p3_2")
    assert numbers(added.value("index_2")) == numbers(template(fresh, "delay_7x7_c0p3").value("index_2"))
    assert numbers(template(result, "delay_7x7_c0p3").value("index_2")) == numbers(
        template(committed, "delay_7x7_c0p3").value("index_2"))
    assert "delay_7x7_c0p3_2" in references(result, "sg13g2_dlhq_1")
    assert "delay_7x7_c0p3" not in references(result, "sg13g2_dlhq_1")
    assert references(result, "sg13g2_dfrbp_2") == references(committed, "sg13g2_dfrbp_2")

    # template text as the writer lays it out
    start = result.rfind("\n", 0, added.start) + 1
    inserted = result[start:added.end + 1]
    first = template(fresh, "delay_7x7_c0p3")
    assert inserted == "  " + fresh[first.start:first.end].replace("(delay_7x7_c0p3)", "(delay_7x7_c0p3_2)") + "\n"

    # without the insert, only the cell differs
    shorter = result[:start] + result[start + len(inserted):]
    old, new = span(committed, "sg13g2_dlhq_1"), span(shorter, "sg13g2_dlhq_1")
    assert shorter[:new[0]] == committed[:old[0]] and shorter[new[1]:] == committed[old[1]:]


def test_power_templates_follow_the_last_template(header, cells):
    committed = library_text(header, "tt", [*cells.values(), clock_gate(cells, power=False)])
    assert "power_lut_template" not in committed
    gate = clock_gate(cells, power=True)
    fresh = library_text(header, "tt", [gate])
    result = splice_text(committed, fresh, ["sg13g2_lgcp_1"])
    assert template_names(result)[-3:] == ["pulse_4_t2p5074", "energy_7_t2p5074", "energy_7x7_c0p3"]
    assert result == library_text(header, "tt", [*cells.values(), gate])


def test_equal_template_reused_under_committed_name(header, cells):
    mixed = copy.deepcopy(cells["sg13g2_dlhq_1"])
    mixed["timing"][0]["index_2"] = stretched(loads(cells), 1.1)
    committed = library_text(header, "tt", [cells["sg13g2_dfrbp_2"], mixed])
    fresh = library_text(header, "tt", [cells["sg13g2_dlhq_1"]])
    original = numbers(template(fresh, "delay_7x7_c0p3").value("index_2"))
    assert numbers(template(committed, "delay_7x7_c0p3_2").value("index_2")) == original

    result = splice_text(committed, fresh, ["sg13g2_dlhq_1"])
    assert template_names(result) == template_names(committed)
    first = span(committed, "sg13g2_dlhq_1")[0]
    assert result[:first] == committed[:first]
    assert references(result, "sg13g2_dlhq_1") == {"constraint_4x4_t2p5074", "delay_7x7_c0p3_2", "pulse_4_t2p5074"}
    start, end = span(fresh, "sg13g2_dlhq_1")
    assert result[first:] == fresh[start:end].replace("(delay_7x7_c0p3)", "(delay_7x7_c0p3_2)") + "\n}\n"


def test_sample_order_does_not_matter(header, cells):
    committed = library_text(header, "tt", list(cells.values()))
    flop = with_loads(cells["sg13g2_dfrbp_2"], stretched(loads(cells), 1.2))
    latch = with_loads(cells["sg13g2_dlhq_1"], stretched(loads(cells), 1.1))
    fresh = library_text(header, "tt", [flop, latch])
    forward = splice_text(committed, fresh, ["sg13g2_dfrbp_2", "sg13g2_dlhq_1"])
    backward = splice_text(committed, fresh, ["sg13g2_dlhq_1", "sg13g2_dfrbp_2"])
    assert forward == backward
    assert "delay_7x7_c0p3_2" in references(forward, "sg13g2_dfrbp_2")
    assert "delay_7x7_c0p3_3" in references(forward, "sg13g2_dlhq_1")


def test_unchanged_figures_give_committed_bytes(header, cells, tmp_path):
    committed = write_library(header, "tt", [*cells.values(), clock_gate(cells, power=True)], tmp_path / "full.lib")
    sample = [clock_gate(cells, power=True), cells["sg13g2_dlhq_1"]]
    fresh = write_library(header, "tt", sample, tmp_path / "sample.lib")
    assert fresh.read_text() != committed.read_text()
    assert splice_files(committed, fresh, fresh, ["sg13g2_lgcp_1", "sg13g2_dlhq_1"]) == fresh
    assert fresh.read_bytes() == committed.read_bytes()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["full.lib", "sample.lib"]


@pytest.mark.parametrize("before, after, attribute", [
    ("  nom_voltage : 1.2;", "  nom_voltage : 1.3;", "nom_voltage"),
    ("  input_threshold_pct_rise : 50;", "  input_threshold_pct_rise : 40;", "input_threshold_pct_rise"),
    ('  time_unit : "1ns";', '  time_unit : "1ps";', "time_unit"),
    ("    voltage : 1.2;", "    voltage : 1.3;", "operating_conditions (glean_sg13g2_tt) voltage"),
    ("  delay_model : table_lookup;\n", "", "delay_model"),
])
def test_header_difference_fails(header, cells, before, after, attribute):
    committed = library_text(header, "tt", list(cells.values()))
    fresh = library_text(header, "tt", [cells["sg13g2_dlhq_1"]])
    assert fresh.count(before) == 1
    with pytest.raises(SpliceError, match=f"^fresh: header {re.escape(attribute)} is ") as error:
        splice_text(committed, fresh.replace(before, after), ["sg13g2_dlhq_1"])
    assert "\n" not in str(error.value)


def test_comment_may_differ(header, cells):
    committed = library_text(header, "tt", list(cells.values()))
    fresh = library_text(header, "tt", [cells["sg13g2_dlhq_1"]]).replace("glean characterize", "make check", 1)
    assert splice_text(committed, fresh, ["sg13g2_dlhq_1"]) == committed


@pytest.mark.parametrize("committed_cells, fresh_cells, message", [
    (["sg13g2_dfrbp_2"], ["sg13g2_dfrbp_2", "sg13g2_dlhq_1"], "^committed: no cell sg13g2_dlhq_1$"),
    (["sg13g2_dfrbp_2", "sg13g2_dlhq_1"], ["sg13g2_dfrbp_2"], "^fresh: no cell sg13g2_dlhq_1$"),
])
def test_missing_sample_cell_fails(header, cells, committed_cells, fresh_cells, message):
    committed = library_text(header, "tt", [cells[name] for name in committed_cells])
    fresh = library_text(header, "tt", [cells[name] for name in fresh_cells])
    with pytest.raises(SpliceError, match=message):
        splice_text(committed, fresh, ["sg13g2_dfrbp_2", "sg13g2_dlhq_1"])


def test_cell_listed_twice_fails(header, cells):
    text = library_text(header, "tt", list(cells.values()))
    with pytest.raises(SpliceError, match="sg13g2_dlhq_1 is listed twice"):
        splice_text(text, text, ["sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1"])


def test_undefined_template_fails(header, cells):
    committed = library_text(header, "tt", list(cells.values()))
    fresh = library_text(header, "tt", [cells["sg13g2_dlhq_1"]])
    fresh = fresh.replace("lu_table_template (delay_7x7_c0p3)", "lu_table_template (delay_other)")
    message = "^fresh: cell sg13g2_dlhq_1: line [0-9]+: cell_rise names template delay_7x7_c0p3,"
    with pytest.raises(SpliceError, match=message):
        splice_text(committed, fresh, ["sg13g2_dlhq_1"])


def test_garbled_library_fails_with_line(header, cells):
    committed = library_text(header, "tt", list(cells.values()))
    fresh = library_text(header, "tt", [cells["sg13g2_dlhq_1"]])
    line = committed.splitlines().index("  nom_voltage : 1.2;") + 1
    garbled = committed.replace("  nom_voltage : 1.2;", "  nom_voltage : : 1.2;")
    with pytest.raises(SpliceError, match=rf"^lib/old\.lib: line {line} column [0-9]+: garbled Liberty") as error:
        splice_text(garbled, fresh, ["sg13g2_dlhq_1"], committed_name="lib/old.lib")
    assert "\n" not in str(error.value)
    with pytest.raises(SpliceError, match=r"^fresh: line [0-9]+"):
        splice_text(committed, fresh[:-3], ["sg13g2_dlhq_1"])


def test_missing_file_fails(header, cells, tmp_path):
    present = write_library(header, "tt", list(cells.values()), tmp_path / "full.lib")
    out = tmp_path / "out.lib"
    with pytest.raises(SpliceError, match=r"absent\.lib: file missing$"):
        splice_files(tmp_path / "absent.lib", present, out, ["sg13g2_dlhq_1"])
    with pytest.raises(SpliceError, match=r"absent\.lib: file missing$"):
        splice_files(present, tmp_path / "absent.lib", out, ["sg13g2_dlhq_1"])
    assert not out.exists()
