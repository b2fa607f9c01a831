import json

import pytest

from glean.reports import runtime_report


def batch(rows, deck, cpu):
    return {"decks": 2, "cache_hits": 0, "runs": 2, "cpu_seconds": cpu, "analysis_seconds": cpu / 2,
            "wall_seconds": cpu / 4, "largest_rows": rows, "largest_rows_limit": 10 * rows, "largest_rows_deck": deck}


def write_runtime(build, batches):
    path = build / "results" / "tt" / "runtime.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cells": ["one"], "corner": "tt", "jobs": 2, "wall_seconds": 9.0, "batches": batches}))


def write_confirmation(build, cell, stats):
    path = build / "confirm" / "tt" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "stats": stats}))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_total_names_the_deck_with_most_rows_in_either_order(tmp_path, order):
    batches = [batch(300, "small deck", 10.0), batch(700, "large deck", 30.0)]
    write_runtime(tmp_path, [batches[index] for index in order])
    text = runtime_report(tmp_path, "tt")
    total = next(line for line in text.splitlines() if line.startswith("| total"))
    assert "| 4 | 0 | 4 | 40.0 | 20.0 | 9.0 | 700 / 7000 | large deck |" in total
    assert "No confirmation record" in text


def test_confirmation_records_are_added_up(tmp_path):
    write_runtime(tmp_path, [batch(300, "deck", 10.0), batch(400, "deck", 10.0)])
    write_confirmation(tmp_path, "first", batch(120, "first arc", 8.0))
    write_confirmation(tmp_path, "second", None)
    text = runtime_report(tmp_path, "tt")
    assert "| first | 2 | 0 | 2 | 8.0 | 2.0 | 120 / 1200 | first arc |" in text
    assert "| second | ngspice failed, no figures |" in text
    assert "| total | 2 | 0 | 2 | 8.0 | 2.0 | | |" in text


def test_missing_or_old_runtime_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no runtime record"):
        runtime_report(tmp_path, "tt")
    old = batch(300, "deck", 10.0)
    del old["largest_rows"]
    write_runtime(tmp_path, [old])
    with pytest.raises(ValueError, match="largest_rows"):
        runtime_report(tmp_path, "tt")
