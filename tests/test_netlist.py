import os
from pathlib import Path

import pytest

from glean.netlist import NetlistError, flat_text, load_cell, parse_value, read_spice, write_flat

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@pytest.mark.parametrize(
    "text, value",
    [("1.12u", 1.12e-6), ("130.00n", 130e-9), ("740N", 740e-9), ("2meg", 2e6), ("2MEG", 2e6), ("3m", 3e-3),
     ("4k", 4e3), ("5g", 5e9), ("6f", 6e-15), ("7p", 7e-12), ("1.5e-13", 1.5e-13), (".5u", 0.5e-6), ("42", 42.0)],
)
def test_suffixes(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "u", "1.2x", "1uu", "1.2.3", "1e"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        parse_value(text)


def test_garbled_parameter_names_its_line():
    with pytest.raises(NetlistError, match=r"line 5: garbled parameter"):
        load_cell(CASES / "netlist_garbled.spice", "broken")


def test_bad_suffix_names_its_line():
    with pytest.raises(NetlistError, match=r"line 3: parameter w"):
        load_cell(CASES / "netlist_bad_suffix.spice", "badsuffix")


def test_unknown_model_names_cell_device_and_model():
    with pytest.raises(NetlistError) as error:
        load_cell(CASES / "netlist_unknown_model.spice", "wrongkit")
    message = str(error.value)
    assert "wrongkit" in message and "XN1" in message and "nokit_nmos" in message


def test_no_power_net_fails():
    with pytest.raises(NetlistError, match="power net must be one bulk net, found none"):
        load_cell(CASES / "netlist_no_power.spice", "nopower")


def test_two_power_nets_fail():
    with pytest.raises(NetlistError, match="found VDD, VDD2"):
        load_cell(CASES / "netlist_two_powers.spice", "twopowers")


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="nokit_cell"):
        load_cell(CASES / "netlist_nested.spice", "nokit_cell")


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt a A VDD VSS\nXP1 A A VDD VDD sg13_lv_pmos w=1u\n", "line 1: subcircuit a has no .ends"),
        (".ends\n", "line 1: .ends without .subckt"),
        ("+ w=1u\n", "line 1: continuation"),
        (".subckt a A VDD VSS\nR1 A VSS 1k\n.ends\n", "line 2: unsupported element"),
        (".subckt a A VDD VSS\nMP1 A A VDD sg13_lv_pmos w=1u\n.ends\n", "line 2: MOS device MP1 needs 4 nodes"),
        (".subckt a A VDD VSS\nXP1 A A VDD VDD w=1u sg13_lv_pmos\n.ends\n", "line 2: node or model"),
        ("XP1 A A VDD VDD sg13_lv_pmos\n", "line 1: element outside a subcircuit"),
    ],
)
def test_structural_errors_name_their_line(tmp_path, text, message):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        read_spice(path)


def test_continuation_lines_join():
    cell = load_cell(CASES / "netlist_nested.spice", "nest_inv")
    pmos = next(device for device in cell.devices if device.name == "XP1")
    assert pmos.value("w") == pytest.approx(1.12e-6, rel=1e-6, abs=0)
    assert pmos.value("l") == pytest.approx(130e-9, rel=1e-6, abs=0)
    assert pmos.value("m") == 1


def test_nested_subcircuits_flatten_with_hierarchical_names():
    cell = load_cell(CASES / "netlist_nested.spice", "nest_top")
    names = sorted(device.name for device in cell.devices)
    assert names == ["XA.X1.XN1", "XA.X1.XP1", "XA.X2.XN1", "XA.X2.XP1", "XB.XN1", "XB.XP1"]
    inner = {device.name: device for device in cell.devices}
    assert inner["XA.X1.XP1"].drain == "XA.mid"
    assert inner["XA.X2.XP1"].gate == "XA.mid"
    assert inner["XA.X2.XP1"].drain == "mid"
    assert inner["XB.XN1"].gate == "mid" and inner["XB.XN1"].drain == "Y"
    assert (cell.power, cell.ground) == ("VDD", "VSS")


def test_m_devices_are_written_as_instances():
    cell = load_cell(CASES / "netlist_mos_elements.spice", "minv")
    text = flat_text(cell)
    assert "XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n" in text
    assert "XMN1 Y A VSS VSS sg13_hv_nmos" in text
    assert [device.polarity for device in cell.devices] == ["p", "n"]


def test_kit_cell_round_trip(tmp_path):
    cell = load_cell(KIT, "sg13g2_dfrbp_2")
    assert cell.ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert (cell.power, cell.ground) == ("VDD", "VSS")
    assert len(cell.devices) == 34
    path = write_flat(cell, tmp_path)
    assert path.name == "sg13g2_dfrbp_2.spice"
    text = path.read_text()
    assert text.startswith(".subckt sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS\n")
    assert "XP8 net4 net6 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13" in text
    again = load_cell(path, "sg13g2_dfrbp_2")
    assert again.devices == cell.devices
