import json

import pytest

from glean.checks.pending import PendingError, gate_rows, pending_command, read_pending, settle


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_and_comments(tmp_path):
    path = write(tmp_path, "# list\n\nglean:liberty:sg13g2_lgcp_1/tt/present  not built yet\nproject:unbuilt:addon  not built\n")
    assert read_pending(path) == [
        ("glean:liberty:sg13g2_lgcp_1/tt/present", "not built yet"),
        ("project:unbuilt:addon", "not built"),
    ]


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError):
        read_pending(tmp_path / "pending")
    assert pending_command(tmp_path / "pending") == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match=":2:"):
        read_pending(write(tmp_path, "glean:liberty:x/tt/present  reason\nproject:unbuilt:addon\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(PendingError):
        read_pending(write(tmp_path, "no key here\n"))


@pytest.mark.parametrize("key", [
    "glean:reference", "glean:arcs", "glean:arcs:sg13g2_dfrbp_2/CLK", "glean-corners:reference",
    "project:power", "project:kit_power:median", "project:paths",
])
def test_gate_rows_fail(tmp_path, key):
    path = write(tmp_path, f"glean:liberty:x/tt/present  left out\n{key}  missed\n")
    assert gate_rows(read_pending(path)) == [(key, "missed")]
    assert pending_command(path) == 1


@pytest.mark.parametrize("key", [
    "glean:liberty:sg13g2_dllrq_1/tt/present", "glean:liberty:ss/present",
    "project:unbuilt:power", "project:powerless", "glean:arcsx",
    "project:power-check:sg13g2_dlhq_1/Q/GATE/!D&GATE/rise",
    "project:power-check:sg13g2_dlhq_1/GATE/-/(D*Q)+(!D*!Q)/fall",
])
def test_other_rows_pass(tmp_path, key):
    path = write(tmp_path, f"{key}  not built yet\n")
    assert gate_rows(read_pending(path)) == []
    assert pending_command(path) == 0


@pytest.mark.parametrize("outcomes, listed, status", [
    ([("c1/a", True, "")], set(), 0),
    ([("c1/a", False, ": off")], set(), 1),
    ([("c1/a", False, ": off")], {"c1/a"}, 0),
    ([("c1/a", True, "")], {"c1/a"}, 1),
    ([("c1/a", True, "")], {"c1/b"}, 1),
    ([("c1/a", True, "")], {"c2/b"}, 0),
])
def test_settle_against_the_listed_items(outcomes, listed, status, capsys):
    assert settle("check x", outcomes, listed, "signoff/pending", ["c1"]) == status


@pytest.mark.parametrize("key", [
    "project:crossing:sg13g2_dfrbp_2/RESET_B/Q_N/rise", "project:centres", "project:centres:sg13g2_dlhq_1",
])
def test_rows_that_waive_the_centre_check_fail(tmp_path, key):
    path = write(tmp_path, f"{key}  a centre past the bound\n")
    assert gate_rows(read_pending(path)) == [(key, "a centre past the bound")]
    assert pending_command(path) == 1


LIBRARY = "tests/cases/pending_left_out.lib"


def write_results(tmp_path, left_out, constraints=()):
    folder = tmp_path / "results"
    folder.mkdir()
    (folder / "runtime.json").write_text(json.dumps({"cells": ["flop"]}))
    (folder / "flop.json").write_text(json.dumps({"cell": "flop", "left_out": left_out}))
    tables = [{"pin": pin, "related_pin": related, "timing_type": timing_type, "edge": edge,
               "left_out": {"error": 1.5} if left else None}
              for pin, related, timing_type, edge, left in constraints]
    (folder / "flop.constraints.json").write_text(json.dumps({"cell": "flop", "tables": tables}))
    return folder


MISS = {"related_pin": "RESET_B", "pin": "Q", "when": "", "edge": "fall"}


def test_a_left_out_group_absent_from_the_library_and_listed_passes(tmp_path):
    path = write(tmp_path, "project:timing:flop/RESET_B/Q/-/fall  past the bound\n")
    assert pending_command(path, LIBRARY, write_results(tmp_path, [MISS])) == 0


@pytest.mark.parametrize("row", [
    "project:timing:flop/RESET_B/Q/CLK/fall",
    "project:timing:flop/CLK/Q/-/rise",
    "project:timing:latch/RESET_B/Q/-/fall",
])
def test_a_listed_group_that_the_library_holds_or_whose_cell_it_lacks_fails(tmp_path, row):
    path = write(tmp_path, f"{row}  past the bound\n")
    assert pending_command(path, LIBRARY) == 1


def test_a_left_out_group_that_the_list_lacks_fails(tmp_path, capsys):
    path = write(tmp_path, "project:unbuilt:x  not built\n")
    assert pending_command(path, LIBRARY, write_results(tmp_path, [MISS])) == 1
    assert "flop/RESET_B/Q/-/fall is left out" in capsys.readouterr().out
    (tmp_path / "clean").mkdir()
    assert pending_command(path, LIBRARY, write_results(tmp_path / "clean", [])) == 0


@pytest.mark.parametrize("row", ["project:timing:flop/RESET_B/Q/fall", "project:timing:flop/RESET_B//-/fall"])
def test_a_garbled_left_out_row_fails(tmp_path, row):
    assert pending_command(write(tmp_path, f"{row}  past the bound\n"), LIBRARY) == 1


def test_a_garbled_library_or_missing_results_fail(tmp_path):
    path = write(tmp_path, "project:timing:flop/RESET_B/Q/-/fall  past the bound\n")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (flop) {\n")
    assert pending_command(path, garbled) == 1
    assert pending_command(path, tmp_path / "missing.lib") == 1
    assert pending_command(path, LIBRARY, tmp_path / "no_results") == 1


# constraint tables left out

SETUP_FALL = ("D", "CLK", "setup_rising", "fall")
SETUP_RISE = ("D", "CLK", "setup_rising", "rise")


def test_a_left_out_constraint_table_absent_from_the_library_and_listed_passes(tmp_path):
    path = write(tmp_path, "project:constraint:flop/D/CLK/setup_rising/fall  past the bound between points\n")
    results = write_results(tmp_path, [], [SETUP_FALL + (True,), SETUP_RISE + (False,)])
    assert pending_command(path, LIBRARY, results) == 0


def test_a_listed_constraint_table_that_the_library_holds_fails(tmp_path, capsys):
    path = write(tmp_path, "project:constraint:flop/D/CLK/setup_rising/rise  past the bound between points\n")
    assert pending_command(path, LIBRARY) == 1
    assert "flop/D/CLK/setup_rising/rise is in" in capsys.readouterr().out


def test_a_left_out_constraint_table_that_the_list_lacks_fails(tmp_path, capsys):
    path = write(tmp_path, "project:unbuilt:x  not built\n")
    assert pending_command(path, LIBRARY, write_results(tmp_path, [], [SETUP_FALL + (True,)])) == 1
    assert "flop/D/CLK/setup_rising/fall is left out" in capsys.readouterr().out


def test_a_constraint_row_that_names_too_few_fields_fails(tmp_path):
    path = write(tmp_path, "project:constraint:flop/D/CLK/fall  past the bound\n")
    assert pending_command(path, LIBRARY) == 1


def test_constraint_results_without_their_file_fail(tmp_path, capsys):
    folder = write_results(tmp_path, [])
    (folder / "flop.constraints.json").unlink()
    assert pending_command(write(tmp_path, "project:unbuilt:x  not built\n"), LIBRARY, folder) == 1
    assert "no readable characterisation results" in capsys.readouterr().out
