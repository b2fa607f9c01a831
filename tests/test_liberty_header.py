from pathlib import Path

import pytest

from glean import kit
from glean.liberty.header import cell_arcs, cell_indices, cell_tables, parse_unit, read_header
from glean.liberty.parse import LibertyError

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
CONSTRAINT = [0.0186, 0.51636, 1.263, 2.5074]


def test_kit_header():
    header = read_header(kit.liberty("tt"))
    assert header.name == "sg13g2_stdcell_typ_1p20V_25C"
    expected = {"time": ("1ns", 1e-9), "capacitance": ("1pf", 1e-12), "voltage": ("1V", 1.0),
                "current": ("1uA", 1e-6), "leakage_power": ("1pW", 1e-12), "resistance": ("1kohm", 1e3)}
    for kind, (text, scale) in expected.items():
        assert header.unit_text[kind] == text
        assert header.units[kind] == pytest.approx(scale, rel=1e-6, abs=0)
    assert header.scale("energy") == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.thresholds["input_threshold_pct_rise"] == 50
    assert header.thresholds["output_threshold_pct_fall"] == 50
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80
    assert header.thresholds["slew_derate_from_library"] == 1
    assert header.nominal == {"process": 1.0, "voltage": 1.2, "temperature": 25.0}
    assert header.operating_conditions[header.default_operating_conditions]["voltage"] == 1.2
    delay = header.templates["TIMING_DELAY_7x7ds1"]
    assert delay.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert delay.indices == [SLEWS, [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]]
    assert header.templates["CONSTRAINT_4x4"].indices == [CONSTRAINT, CONSTRAINT]
    assert header.templates["passive_POWER_7x1ds1"].kind == "power_lut_template"


def test_slow_header():
    header = read_header(kit.liberty("ss"))
    assert header.nominal["voltage"] == pytest.approx(1.08, rel=1e-6, abs=0)
    assert header.nominal["temperature"] == pytest.approx(125, rel=1e-6, abs=0)


def test_small_header():
    header = read_header("tests/cases/liberty_small.lib")
    assert header.units["capacitance"] == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert header.units["current"] == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert header.units["resistance"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 30
    assert header.thresholds["slew_derate_from_library"] == 0.5


def test_garbled_header_fails():
    with pytest.raises(LibertyError, match="line 7"):
        read_header("tests/cases/liberty_garbled_header.lib")


def test_missing_unit_fails():
    with pytest.raises(LibertyError, match="time_unit"):
        read_header("tests/cases/liberty_missing_unit.lib")


def test_missing_threshold_fails():
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        read_header("tests/cases/liberty_missing_threshold.lib")


def test_units():
    assert parse_unit("10ps", "s").scale == pytest.approx(1e-11, rel=1e-6, abs=0)
    assert parse_unit("1FF", "f").scale == pytest.approx(1e-15, rel=1e-6, abs=0)
    for text, base in (("1parsec", "s"), ("1xV", "V"), ("ns", "s"), ("0ns", "s"), ("1mf", "f"), ("1pA", "V")):
        with pytest.raises(LibertyError):
            parse_unit(text, base)


def test_indices_scale_with_drive():
    path = kit.liberty("tt")
    strong = cell_indices(path, "sg13g2_dfrbp_2")
    assert strong["delay"]["index_1"] == SLEWS
    assert strong["delay"]["index_2"] == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
    assert strong["constraint"] == {"index_1": CONSTRAINT, "index_2": CONSTRAINT}
    assert strong["pulse_width"] == {"index_1": CONSTRAINT}
    assert strong["hidden_power"] == {"index_1": SLEWS}
    weak = cell_indices(path, "sg13g2_dlhq_1")
    assert weak["delay"]["index_2"][-1] == 0.3
    assert weak["constraint"]["index_2"] == CONSTRAINT


def test_unknown_cell_fails():
    with pytest.raises(LibertyError, match="sg13g2_absent"):
        cell_indices(kit.liberty("tt"), "sg13g2_absent")


def test_arcs():
    arcs = cell_arcs(kit.liberty("tt"), "sg13g2_dfrbp_2")
    keys = {(arc["pin"], arc["related_pin"], arc["timing_type"]) for arc in arcs}
    assert ("Q", "CLK", "rising_edge") in keys
    assert ("Q", "RESET_B", "clear") in keys
    assert ("Q_N", "RESET_B", "preset") in keys
    assert ("D", "CLK", "setup_rising") in keys
    assert ("CLK", "CLK", "min_pulse_width") in keys
    clear = next(arc for arc in arcs if arc["timing_type"] == "clear")
    assert clear["timing_sense"] == "positive_unate"
    assert clear["tables"] == ["cell_fall", "fall_transition"]
    assert all("values" not in arc for arc in arcs)


def test_cell_tables_take_missing_indices_from_the_template():
    [table] = cell_tables("tests/cases/liberty_small.lib", "buffer", ("cell_rise",))
    assert (table["pin"], table["related_pin"], table["timing_type"]) == ("Y", "A", "combinational")
    assert table["index_1"] == [0.1, 0.2] and table["index_2"] == [1, 2, 4]
    assert table["values"] == [[0.11, 0.12, 0.14], [0.21, 0.22, 0.24]]


def test_a_pulse_width_table_is_a_column():
    tables = cell_tables(kit.liberty("tt"), "sg13g2_dfrbp_2", ("rise_constraint", "fall_constraint"))
    pulses = [table for table in tables if table["timing_type"] == "min_pulse_width" and table["pin"] == "CLK"]
    assert pulses and all(table["index_2"] is None for table in pulses)
    assert all(len(table["values"]) == len(table["index_1"]) == 4 for table in pulses)
    assert all(len(row) == 1 for table in pulses for row in table["values"])


def test_values_that_do_not_fill_the_indices_fail(tmp_path):
    text = Path("tests/cases/liberty_small.lib").read_text().replace('"0.21, 0.22, 0.24"', '"0.21, 0.22"')
    path = tmp_path / "short.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="do not fill"):
        cell_tables(path, "buffer", ("cell_rise",))
