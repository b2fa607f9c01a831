import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import speed_report  # noqa: E402

CASES = Path(__file__).parent / "cases"


def build(folder, library, cpu, reruns=0, seeds=True):
    results = folder / "results" / "tt"
    results.mkdir(parents=True)
    batches = [
        {"name": "delay and transition rows", "cpu_seconds": cpu[0], "runs": 10},
        {"name": "constraints", "cpu_seconds": cpu[1], "runs": 100, "reruns": reruns},
        {"name": "energy rows of states that timing does not run", "cpu_seconds": 60.0, "runs": 5},
        {"name": "hidden energy of the held states that represent the others", "cpu_seconds": 120.0, "runs": 5},
    ]
    (results / "runtime.json").write_text(json.dumps({"run": f"make release on commit {folder.name}", "cells": ["flop"],
                                                      "batches": batches}))
    table = {"seeds": [["first", "rectangle"]], "widened": [[0, 1]], "leader_runs": [[9, 4]]} if seeds else {}
    (results / "flop.constraints.json").write_text(json.dumps({"tables": [table]}))
    (folder / "lib" / "tt").mkdir(parents=True)
    shutil.copy(CASES / library, folder / "lib" / "tt" / "glean_sg13g2_tt.lib")
    return folder


def test_each_lever_is_measured_against_the_run_before(tmp_path, capsys):
    first = build(tmp_path / "first", "library_diff_before.lib", (600.0, 1200.0), seeds=False)
    second = build(tmp_path / "second", "library_diff_before.lib", (600.0, 600.0), reruns=80)
    third = build(tmp_path / "third", "library_diff_before.lib", (540.0, 600.0))
    assert speed_report.main([f"none={first}", f"sessions={second}", f"decks={third}"]) == 0
    text = capsys.readouterr().out
    assert "| none | 10.0 | 20.0 | 1.0 | 2.0 | 30.0 | 100 (0) |" in text
    assert "| sessions | `make release on commit second` | 10.0 | none | none |" in text
    assert "| decks | `make release on commit third` | 1.0 | none | none |" in text
    assert "| none | not recorded | | | |" in text
    assert "| sessions | rectangle | 1 | 1 | 4 |" in text


def test_the_largest_change_names_its_table(tmp_path, capsys):
    first = build(tmp_path / "first", "library_diff_before.lib", (600.0, 1200.0))
    changed = tmp_path / "changed.lib"
    changed.write_text((CASES / "library_diff_before.lib").read_text().replace('"0.300000, 0.400000"', '"0.300000, 0.400700"'))
    second = build(tmp_path / "second", "library_diff_before.lib", (600.0, 600.0))
    shutil.copy(changed, second / "lib" / "tt" / "glean_sg13g2_tt.lib")
    assert speed_report.main([f"before={first}", f"after={second}"]) == 0
    text = capsys.readouterr().out
    assert "0.700 ps (cell_rise, flop CLK->Q rising_edge, entry 1,1)" in text
    assert "| cell_rise | 1 | 0.700 ps | flop CLK->Q rising_edge, entry 1,1 |" in text


def test_libraries_with_other_tables_fail(tmp_path, capsys):
    first = build(tmp_path / "first", "library_diff_before.lib", (600.0, 1200.0))
    second = build(tmp_path / "second", "library_diff_after.lib", (600.0, 600.0))
    assert speed_report.main([f"before={first}", f"after={second}"]) == 1
    assert "the libraries hold different tables" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["lonely"], "is not LABEL=FOLDER"),
    (["one=/nonexistent/folder", "two=/nonexistent/folder"], "unreadable run-time record"),
])
def test_garbled_or_missing_runs_fail(tmp_path, capsys, arguments, message):
    assert speed_report.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_a_garbled_record_fails(tmp_path, capsys):
    first = build(tmp_path / "first", "library_diff_before.lib", (600.0, 1200.0))
    (first / "results" / "tt" / "runtime.json").write_text('{"batches": [{"name": "constraints"}]}')
    assert speed_report.main([f"before={first}", f"after={first}"]) == 1
    assert "unreadable run-time record" in capsys.readouterr().err
