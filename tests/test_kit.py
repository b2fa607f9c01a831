import pytest

from glean import kit
from glean.liberty.parse import parse_file

CASES = "tests/cases"


def test_paths_exist():
    for path in (kit.spice_netlist(), kit.lef(), kit.versions(), kit.spiceinit()):
        assert path.is_file()
    assert kit.liberty("tt").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kit.liberty("ss").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert kit.liberty("ff").name == "sg13g2_stdcell_fast_1p32V_m40C.lib"


def test_corner_table():
    assert kit.corner("tt") == kit.Corner("tt", "mos_tt", 1.20, 25.0, "typ_1p20V_25C")
    assert (kit.corner("ss").section, kit.corner("ss").vdd, kit.corner("ss").temperature) == ("mos_ss", 1.08, 125.0)
    assert (kit.corner("ff").section, kit.corner("ff").vdd, kit.corner("ff").temperature) == ("mos_ff", 1.32, -40.0)


def test_unknown_kit_and_corner():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.spice_netlist("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.liberty("tt", kit="nokit")
    with pytest.raises(kit.KitError, match="corner"):
        kit.liberty("sf")


def test_unset_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.lef()


def test_missing_file(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="missing"):
        kit.versions()


def test_environment():
    assert kit.environment()["PDK"] == "ihp-sg13g2"


@pytest.mark.parametrize("cell, area", [("sg13g2_dfrbp_2", 54.432), ("sg13g2_dlhq_1", 30.8448)])
def test_area_from_lef(cell, area):
    assert kit.cell_area(cell) == pytest.approx(area, rel=1e-12, abs=0)
    library = parse_file(kit.liberty("tt"))
    assert kit.cell_area(cell) == pytest.approx(library.subgroup("cell", cell).number("area"), rel=1e-9, abs=0)


def test_area_errors():
    lef = f"{CASES}/lef_no_size.lef"
    assert kit.cell_area("sample_sized", lef) == pytest.approx(5.67, rel=1e-6, abs=0)
    with pytest.raises(kit.KitError, match="no SIZE"):
        kit.cell_area("sample_unsized", lef)
    with pytest.raises(kit.KitError, match="no macro"):
        kit.cell_area("sample_absent", lef)
    with pytest.raises(kit.KitError, match="missing"):
        kit.cell_area("sample_sized", f"{CASES}/lef_absent.lef")
