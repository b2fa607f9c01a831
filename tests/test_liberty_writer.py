import copy
import json

import pytest

from glean import kit
from glean.liberty.header import cell_arcs, cell_indices, read_header
from glean.liberty.parse import numbers, parse_file, parse_liberty
from glean.liberty.writer import WriterError, library_text, number, write_library

CELLS = "tests/cases/liberty_cells.json"


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty("tt"))


@pytest.fixture
def cells():
    with open(CELLS) as file:
        return json.load(file)


def test_same_input_same_bytes(header, cells, tmp_path):
    first = write_library(header, "tt", cells, tmp_path / "first.lib")
    second = write_library(header, "tt", list(reversed(copy.deepcopy(cells))), tmp_path / "second.lib")
    assert first.read_bytes() == second.read_bytes()


def test_round_trip(header, cells, tmp_path):
    path = write_library(header, "tt", cells, tmp_path / "glean.lib")
    library = parse_file(path)
    assert library.name == "glean_sg13g2_tt"
    assert "Glean (glean characterize)" in library.value("comment")
    assert library.value("default_operating_conditions") == "glean_sg13g2_tt"
    written = read_header(path)
    assert written.units == header.units
    assert written.unit_text == header.unit_text
    assert written.thresholds == header.thresholds
    assert written.nominal == {"process": 1.0, "voltage": 1.2, "temperature": 25.0}

    cell = library.subgroup("cell", "sg13g2_dfrbp_2")
    assert cell.number("area") == pytest.approx(54.432, rel=1e-6, abs=0)
    assert cell.number("cell_leakage_power") == pytest.approx(696.66, rel=1e-6, abs=0)
    assert [group.name for group in cell.subgroups("pin")] == ["CLK", "D", "Q", "Q_N", "RESET_B"]
    ff = cell.subgroup("ff")
    assert ff.args == ["IQ", "IQN"]
    assert (ff.value("clocked_on"), ff.value("next_state"), ff.value("clear")) == ("CLK", "D", "!RESET_B")
    clock = cell.subgroup("pin", "CLK")
    assert clock.value("clock") == "true"
    assert clock.number("capacitance") == pytest.approx(0.0028, rel=1e-6, abs=0)
    assert [float(value) for value in clock.attribute("rise_capacitance_range").values] == pytest.approx([0.00266, 0.00322], rel=1e-6, abs=0)
    leakage = [group for group in cell.subgroups("leakage_power") if group.value("when") == "!CLK&!D&RESET_B&Q&!Q_N"]
    assert leakage[0].number("value") == pytest.approx(760.0, rel=1e-6, abs=0)

    timing = [group for group in cell.subgroup("pin", "Q").subgroups("timing") if group.value("related_pin") == "CLK"]
    assert timing[0].value("timing_type") == "rising_edge"
    table = timing[0].subgroup("cell_rise")
    rows = [numbers(row) for row in table.attribute("values").values]
    source = next(arc for arc in cells[0]["timing"] if arc["pin"] == "Q" and arc["related_pin"] == "CLK")
    assert rows[2][3] == pytest.approx(source["cell_rise"][2][3] / 1e-9, rel=1e-5, abs=0)
    assert table.name == "delay_7x7_c0p6"
    clear = [group for group in cell.subgroup("pin", "Q").subgroups("timing") if group.value("timing_type") == "clear"]
    assert [group.type for group in clear[0].groups] == ["cell_fall", "fall_transition"]

    latch = library.subgroup("cell", "sg13g2_dlhq_1").subgroup("latch")
    assert (latch.value("enable"), latch.value("data_in")) == ("GATE", "D")
    assert cell_indices(path, "sg13g2_dfrbp_2")["delay"]["index_2"][-1] == 0.6
    assert cell_indices(path, "sg13g2_dlhq_1")["delay"]["index_2"][-1] == 0.3
    assert cell_indices(path, "sg13g2_dlhq_1")["pulse_width"]["index_1"] == [0.0186, 0.51636, 1.263, 2.5074]
    arcs = cell_arcs(path, "sg13g2_dlhq_1")
    assert len(arcs) == len(cells[1]["timing"])
    when = [arc for arc in arcs if arc["when"]]
    assert when[0]["when"] == "D" and when[0]["related_pin"] == "GATE"


def test_templates(header, cells):
    text = library_text(header, "tt", cells)
    templates = {group.name: group for group in parse_liberty(text).subgroups("lu_table_template")}
    assert sorted(templates) == ["constraint_4x4_t2p5074", "delay_7x7_c0p3", "delay_7x7_c0p6", "pulse_4_t2p5074"]
    assert templates["delay_7x7_c0p3"].value("variable_2") == "total_output_net_capacitance"
    assert "power_lut_template" not in text


def test_same_shape_different_index_gets_own_template(header, cells):
    arc = next(arc for arc in cells[1]["timing"] if arc["timing_type"] == "combinational")
    arc["index_2"] = list(arc["index_2"])
    arc["index_2"][3] *= 1.1
    text = library_text(header, "tt", cells)
    assert "delay_7x7_c0p3_2" in text


def test_clock_gate_and_power(header, cells):
    slews = cells[0]["timing"][0]["index_1"]
    loads = cells[1]["timing"][0]["index_2"]
    arc = copy.deepcopy(cells[1]["timing"][0])
    arc.update(pin="GCLK", related_pin="CLK")
    gate = {
        "cell": "sg13g2_lgcp_1", "area": 27.216, "clock_gating_integrated_cell": "latch_posedge",
        "pins": {
            "CLK": {"direction": "input", "clock": True, "clock_gate_clock_pin": True, "capacitance": 4.9e-15},
            "GATE": {"direction": "input", "clock_gate_enable_pin": True, "capacitance": 2.3e-15,
                     "internal_power": [{"when": "!CLK", "index_1": slews,
                                         "rise_power": [1e-15 * (1 + n) for n in range(7)],
                                         "fall_power": [2e-15] * 7}]},
            "GCLK": {"direction": "output", "clock_gate_out_pin": True, "state_function": "CLK * int_GATE",
                     "max_capacitance": 3e-13,
                     "internal_power": [{"related_pin": "CLK", "index_1": slews, "index_2": loads,
                                         "rise_power": [[1e-14 + 1e-16 * (row + column) for column in range(7)]
                                                        for row in range(7)],
                                         "fall_power": [[1.5e-14] * 7] * 7}]},
            "int_GATE": {"direction": "internal", "internal_node": "int_GATE"}},
        "group": {"type": "statetable", "inputs": ["CLK", "GATE"], "internal": ["int_GATE"],
                  "table": ["L L : - : L", "L H : - : H", "H - : - : N"]},
        "timing": [arc]}
    library = parse_liberty(library_text(header, "tt", [gate]))
    templates = {group.name: group for group in library.subgroups("power_lut_template")}
    assert sorted(templates) == ["energy_7_t2p5074", "energy_7x7_c0p3"]
    cell = library.subgroup("cell", "sg13g2_lgcp_1")
    assert cell.value("clock_gating_integrated_cell") == "latch_posedge"
    assert cell.subgroup("statetable").args == ["CLK GATE", "int_GATE"]
    power = cell.subgroup("pin", "GCLK").subgroup("internal_power").subgroup("rise_power")
    assert numbers(power.attribute("values").values[2])[3] == pytest.approx(0.0105, rel=1e-6, abs=0)
    hidden = cell.subgroup("pin", "GATE").subgroup("internal_power")
    assert hidden.value("when") == "!CLK"
    assert numbers(hidden.subgroup("rise_power").value("values")) == pytest.approx([0.001 * (1 + n) for n in range(7)], rel=1e-6, abs=0)


def test_number_format():
    assert number(1.23456789e-3) == "0.00123457"
    assert number(-0.0) == "0"
    assert number(2.5e-20) == "2.5e-20"
    with pytest.raises(WriterError):
        number(float("inf"))


def test_wrong_corner_fails(header, cells):
    with pytest.raises(WriterError, match="ss"):
        library_text(header, "ss", cells)
    with pytest.raises(Exception, match="nokit"):
        library_text(header, "nokit", cells)


def broken(cells, change):
    cells = copy.deepcopy(cells)
    change(cells[0])
    return cells


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.update(colour="red"), "unknown keys"),
    (lambda cell: cell["pins"]["CLK"].update(direction="sideways"), "direction"),
    (lambda cell: cell["timing"][0]["cell_rise"].pop(), "rows"),
    (lambda cell: cell["timing"][0]["cell_rise"][1].pop(), "rows"),
    (lambda cell: cell["timing"][0]["cell_rise"][1].__setitem__(2, float("nan")), "finite"),
    (lambda cell: cell["timing"][0]["cell_rise"][1].__setitem__(2, "0.2"), "not a number"),
    (lambda cell: cell["timing"][0].update(pin="Z"), "not a pin"),
    (lambda cell: cell["timing"][0].update(related_pin="CK"), "not a pin"),
    (lambda cell: cell["timing"][0].update(timing_type="rising"), "timing_type"),
    (lambda cell: cell["timing"][0].update(timing_sense="unate"), "timing_sense"),
    (lambda cell: cell["timing"][0].update(rise_constraint=[[0.0]]), "not both"),
    (lambda cell: cell["timing"][0].pop("index_2"), "index_2"),
    (lambda cell: cell["timing"][0].update(index_1=cell["timing"][0]["index_1"][::-1]), "increasing"),
    (lambda cell: cell["timing"].append(copy.deepcopy(cell["timing"][0])), "two timing groups"),
    (lambda cell: cell["group"].pop("clocked_on"), "missing"),
    (lambda cell: cell["group"].update(variables=["Q", "IQN"]), "state variables"),
    (lambda cell: cell["group"].update(clear_preset_var1="0"), "clear_preset_var1"),
    (lambda cell: cell["leakage"].append({"when": "!CLK&!D&RESET_B&Q&!Q_N", "value": 1e-9}), "two leakage"),
    (lambda cell: cell.update(area=0), "area"),
    (lambda cell: cell["pins"]["CLK"].update(fall_capacitance_range=[3e-15, 2e-15]), "range"),
    (lambda cell: cell["pins"]["Q"].update(function='I"Q'), "quote"),
])
def test_garbled_cell_fails(header, cells, change, message):
    with pytest.raises(WriterError, match=message):
        library_text(header, "tt", broken(cells, change))


def test_duplicate_cell_fails(header, cells):
    with pytest.raises(WriterError, match="twice"):
        library_text(header, "tt", cells + [copy.deepcopy(cells[0])])


def test_clock_gate_written_as_latch_with_its_pin_attributes(header, cells, tmp_path):
    from glean.characterize import storage_attributes
    from glean.measure.timing import MeasurementError
    from glean.recognition import discover

    discovery = discover(kit.spice_netlist(), "sg13g2_lgcp_1")
    pins = {"CLK": {"direction": "input", "clock": True, "capacitance": 2e-15},
            "GATE": {"direction": "input", "capacitance": 2e-15},
            "GCLK": {"direction": "output", "function": discovery["pins"]["GCLK"]["function"]}}
    gate = {"cell": "sg13g2_lgcp_1", "area": 30.0, "pins": pins, "timing": []}
    gate.update(storage_attributes(discovery, pins))
    path = write_library(header, "tt", [gate], tmp_path / "gate.lib")
    cell = parse_file(path).subgroup("cell", "sg13g2_lgcp_1")
    assert cell.value("clock_gating_integrated_cell") == "latch_posedge"
    latch = cell.subgroup("latch")
    assert (latch.value("enable"), latch.value("data_in")) == ("!CLK", "GATE")
    assert cell.subgroup("pin", "CLK").value("clock_gate_clock_pin") == "true"
    assert cell.subgroup("pin", "GATE").value("clock_gate_enable_pin") == "true"
    assert cell.subgroup("pin", "GCLK").value("clock_gate_out_pin") == "true"
    assert cell.subgroup("pin", "GCLK").value("function") == "CLK*IQ"

    # a plain flip-flop keeps its group and gets no clock-gate attribute
    plain = {"CLK": {}, "D": {}, "Q": {}}
    flop = {"cell": "flop", "group": {"type": "ff", "clocked_on": "CLK", "next_state": "D"}, "pins": {}}
    assert storage_attributes(flop, plain) == {"group": flop["group"]} and plain == {"CLK": {}, "D": {}, "Q": {}}

    garbled = copy.deepcopy(discovery)
    garbled["group"]["clock_gating_integrated_cell"] = "latch_negedge"
    with pytest.raises(MeasurementError, match="garbled clock gate"):
        storage_attributes(garbled, copy.deepcopy(pins))
    del garbled["group"]["clock_gate"]
    with pytest.raises(MeasurementError, match="without its pins"):
        storage_attributes(garbled, copy.deepcopy(pins))
