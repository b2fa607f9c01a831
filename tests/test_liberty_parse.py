import re
import time
from pathlib import Path

import pytest

from glean import kit
from glean.liberty.parse import LibertyError, numbers, parse_file, parse_liberty

SMALL = Path("tests/cases/liberty_small.lib")


def test_groups_and_attributes():
    library = parse_file(SMALL)
    assert library.type == "library" and library.name == "small"
    assert library.attribute("capacitive_load_unit").values == ["1", "ff"]
    assert library.attribute("define").values == ["sample_attribute", "cell", "string"]
    cell = library.subgroup("cell", "buffer")
    assert cell.value("sample_attribute") == "kept"
    table = cell.subgroup("pin", "Y").subgroup("timing").subgroup("cell_rise")
    assert table.args == ["delay_2x3"]
    assert table.attribute("values").values == ["0.11, 0.12, 0.14", "0.21, 0.22, 0.24"]


def test_positions_cover_source():
    text = SMALL.read_text()
    library = parse_liberty(text)
    cell = library.subgroup("cell", "buffer")
    assert text[cell.start:cell.end].startswith("cell (buffer) {")
    assert text[cell.end - 1] == "}"
    assert text[cell.body_start - 1] == "{" and text[cell.body_end] == "}"
    area = cell.attribute("area")
    assert text[area.start:area.end] == "area : 2.5;"
    unit = library.attribute("capacitive_load_unit")
    assert text[unit.start:unit.end] == "capacitive_load_unit (1,ff);"
    assert cell.line == text[:cell.start].count("\n") + 1


def test_removing_a_group_leaves_other_bytes():
    text = SMALL.read_text()
    pin = parse_liberty(text).subgroup("cell", "buffer").subgroup("pin", "A")
    shorter = text[:pin.start] + text[pin.end:]
    cell = parse_liberty(shorter).subgroup("cell", "buffer")
    assert [group.name for group in cell.subgroups("pin")] == ["Y"]


def test_garbled_file_names_line():
    with pytest.raises(LibertyError, match="line 7"):
        parse_file("tests/cases/liberty_garbled_header.lib")
    with pytest.raises(LibertyError, match="line 3"):
        parse_liberty("library (x) {\n  a : 1;\n  b : : 2;\n}\n")
    with pytest.raises(LibertyError):
        parse_liberty("library (x) {\n  a : 1;\n")
    with pytest.raises(LibertyError, match="one library"):
        parse_liberty("cell (x) {\n}\n")
    with pytest.raises(LibertyError, match="missing"):
        parse_file("tests/cases/liberty_absent.lib")


def test_continuation_and_comment():
    library = parse_liberty('library (x) { /* a\n comment */ a (1, \\\n 2); b : "p\\\nq"; }')
    assert library.attribute("a").values == ["1", "2"]
    assert library.value("b") == "pq"


def test_numbers():
    assert numbers("0.0186, 0.0966,1e-3") == [0.0186, 0.0966, 0.001]
    with pytest.raises(LibertyError, match="line 9"):
        numbers("0.1, x2", 9)


def test_kit_library_parses_fast():
    path = kit.liberty("tt")
    text = path.read_text()
    start = time.perf_counter()
    library = parse_liberty(text)
    assert time.perf_counter() - start < 10.0
    assert library.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert len(library.subgroups("cell")) == len(re.findall(r"^  cell \(", text, re.M))
    assert parse_file(path) is parse_file(path)
