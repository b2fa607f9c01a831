import json

import pytest

from glean import cli, reports
from glean.reports import check_report, runtime_report, timing_report

CELLS = ["sg13g2_dlhq_1", "sg13g2_dfrbp_2", "sg13g2_dllrq_1"]


def run(deck, cpu, wall, analysis, rows=100):
    return {"deck": deck, "cpu_seconds": cpu, "wall_seconds": wall, "analysis_seconds": analysis, "rows": rows}


def batch(name, runs, cached=(), wall=1.0):
    largest = max(runs, key=lambda record: record["rows"], default={"rows": 0, "deck": ""})
    return {
        "name": name, "decks": len(runs) + len(cached), "cache_hits": len(cached), "runs": len(runs), "reruns": 0,
        "cpu_seconds": sum(record["cpu_seconds"] for record in runs), "wall_seconds": wall,
        "analysis_seconds": sum(record["analysis_seconds"] for record in runs),
        "largest_rows": largest["rows"], "largest_rows_limit": 10 * largest["rows"], "largest_rows_deck": largest["deck"],
        "runs_by_deck": list(runs), "cached_decks": list(cached),
    }


def two_batches():
    first = batch("screening, capacitance and leakage", [
        run("sg13g2_dlhq_1 D", 1.0, 1.25, 0.5),
        run("sg13g2_dfrbp_2 states", 3.0, 3.5, 2.5),
    ], cached=["sg13g2_dlhq_1 states", "sg13g2_dllrq_1 D", "sg13g2_dllrq_1 states"])
    second = batch("delay and transition rows", [
        run("sg13g2_dfrbp_2 CLK->Q fall v0 s3", 8.0, 9.0, 7.0),
        run("sg13g2_dfrbp_2 CLK->Q rise v0 s3", 4.0, 4.5, 3.0),
        run("sg13g2_dlhq_1 GATE->Q rise v0 s0", 2.0, 2.25, 1.0),
    ])
    return [first, second]


def write_runtime(build, batches, cells=("one",), runs=((9, 7), (5, 3))):
    path = build / "results" / "tt" / "runtime.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({
        "cells": list(cells), "corner": "tt", "run": "make release on commit 1234567", "jobs": 2, "cores": 2,
        "wall_seconds": 9.0, "batches": batches,
    }))
    for cell in cells:
        tables = [{"runs": [list(row) for row in runs], "added": 0, "centres": [{"runs": 7}, {"runs": 5}]},
                  {"runs": [[4], [6], [3]], "added": 1, "centres": [{"runs": 9}]}]
        (path.parent / f"{cell}.constraints.json").write_text(json.dumps({"cell": cell, "tables": tables}))


def test_constraint_runs_are_counted_an_entry(tmp_path):
    write_runtime(tmp_path, two_batches(), CELLS)
    rows = table_rows(runtime_report(tmp_path, "tt"), "## Constraint searches at tt")
    # two tables of four and three entries, one of them added, 37 runs and three centres of 21 runs, for each
    # of the three cells
    assert rows[0] == "| sg13g2_dlhq_1 | 2 | 7 | 1 | 37 | 5.3 | 3 | 21 |"
    assert rows[-1] == "| total | 6 | 21 | 3 | 111 | 5.3 | 9 | 63 |"


@pytest.mark.parametrize("text", [None, "{}", "not json"])
def test_missing_or_garbled_constraint_results_fail(tmp_path, text):
    write_runtime(tmp_path, two_batches(), CELLS)
    path = tmp_path / "results" / "tt" / "sg13g2_dllrq_1.constraints.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises((FileNotFoundError, ValueError), match="constraint results"):
        runtime_report(tmp_path, "tt")


def write_confirmation(build, cell, stats):
    path = build / "confirm" / "tt" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "stats": stats}))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_total_names_the_deck_with_most_rows_in_either_order(tmp_path, order):
    batches = [
        batch("small", [run("one a", 4.0, 4.0, 2.0, 300), run("one b", 6.0, 6.0, 3.0, 150)]),
        batch("large", [run("one c", 10.0, 10.0, 5.0, 700), run("one d", 20.0, 20.0, 10.0, 100)]),
    ]
    write_runtime(tmp_path, [batches[index] for index in order])
    text = runtime_report(tmp_path, "tt")
    total = next(line for line in text.splitlines() if line.startswith("| total"))
    assert "| 4 | 0 | 4 | 0 | 40.0 | 20.0 | 9.0 | 700 / 7000 | one c |" in total
    assert "| small | 2 | 0 | 2 | 0 | 10.0 | 5.0 | 1.0 | 300 / 3000 | one a |" in text
    assert "No confirmation record" in text


def test_figures_are_added_up_per_cell(tmp_path):
    write_runtime(tmp_path, two_batches(), CELLS)
    lines = runtime_report(tmp_path, "tt").splitlines()
    start = lines.index("## By cell")
    assert lines[start + 4:start + 8] == [
        "| sg13g2_dlhq_1 | 3 | 1 | 2 | 3.0 | 3.5 | 1.5 | 42.9 % |",
        "| sg13g2_dfrbp_2 | 3 | 0 | 3 | 15.0 | 17.0 | 12.5 | 73.5 % |",
        "| sg13g2_dllrq_1 | 2 | 2 | 0 | 0.0 | 0.0 | 0.0 | none run |",
        "| total | 8 | 3 | 5 | 18.0 | 20.5 | 14.0 | 68.3 % |",
    ]
    assert lines[start + 9].startswith("Wall time here is the sum of the times")


@pytest.mark.parametrize("cached", [False, True])
def test_deck_of_an_unknown_cell_fails(tmp_path, cached):
    batches = two_batches()
    if cached:
        batches[0]["cached_decks"][0] = "sg13g2_sdfbbp_1 states"
    else:
        batches[1]["runs_by_deck"][0]["deck"] = "sg13g2_sdfbbp_1 CLK->Q fall v0 s3"
    write_runtime(tmp_path, batches, CELLS)
    with pytest.raises(ValueError, match="'sg13g2_sdfbbp_1 .*' belongs to none of the cells"):
        runtime_report(tmp_path, "tt")


def test_deck_named_by_a_longer_cell_name_fails(tmp_path):
    batches = two_batches()
    batches[1]["runs_by_deck"][0]["deck"] = "sg13g2_dfrbp_2x CLK->Q fall v0 s3"
    write_runtime(tmp_path, batches, CELLS)
    with pytest.raises(ValueError, match="belongs to none of the cells"):
        runtime_report(tmp_path, "tt")


def test_batch_taken_from_the_cache_has_as_many_columns_as_its_header(tmp_path):
    batches = two_batches()
    batches.append(batch("cell centres", [], cached=["sg13g2_dfrbp_2 CLK->Q fall v0 centres 3"]))
    write_runtime(tmp_path, batches, CELLS)
    lines = runtime_report(tmp_path, "tt").splitlines()
    row = next(line for line in lines if line.startswith("| cell centres"))
    assert row == "| cell centres | 1 | 1 | 0 | 0 | 0.0 | 0.0 | 1.0 | none run | |"
    assert row.count("|") == lines[4].count("|")
    assert "| sg13g2_dfrbp_2 | 4 | 1 | 3 | 15.0 | 17.0 | 12.5 | 73.5 % |" in lines


def test_confirmation_records_are_added_up(tmp_path):
    write_runtime(tmp_path, two_batches(), CELLS)
    write_confirmation(tmp_path, "first", batch("first", [run("first arc", 3.0, 3.0, 2.0, 120), run("b", 5.0, 5.0, 4.0)], wall=2.0))
    write_confirmation(tmp_path, "second", None)
    text = runtime_report(tmp_path, "tt")
    assert "| first | 2 | 0 | 2 | 8.0 | 2.0 | 120 / 1200 | first arc |" in text
    assert "| second | ngspice failed, no figures |" in text
    assert "| total | 2 | 0 | 2 | 8.0 | 2.0 | | |" in text


def test_missing_or_old_runtime_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no runtime record"):
        runtime_report(tmp_path, "tt")
    batches = two_batches()
    del batches[0]["largest_rows"]
    write_runtime(tmp_path, batches, CELLS)
    with pytest.raises(ValueError, match="largest_rows"):
        runtime_report(tmp_path, "tt")


def test_runtime_report_names_the_run(tmp_path):
    write_runtime(tmp_path, two_batches(), CELLS)
    assert "(the run `make release on commit 1234567` for sg13g2_dlhq_1" in runtime_report(tmp_path, "tt")


@pytest.mark.parametrize("key", ["run", "cores"])
def test_runtime_record_without_its_run_fails(tmp_path, key):
    write_runtime(tmp_path, two_batches(), CELLS)
    path = tmp_path / "results" / "tt" / "runtime.json"
    record = json.loads(path.read_text())
    del record[key]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match=f"the record has no {key}"):
        runtime_report(tmp_path, "tt")


def write_check_times(build, lines, checks=None):
    path = build / "reports" / "check_times.tsv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))
    if checks is not None:
        report = build / "signoff" / "glean" / "report.json"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(checks if isinstance(checks, str) else json.dumps({"checks": checks}))


def test_check_report_adds_user_and_system_time_of_each_part(tmp_path):
    write_check_times(tmp_path, ["tests\t100.0\t150.0\t6.0", "sample characterisation\t600.0\t2400.0\t60.0"],
                      {"arcs": {"seconds": 64.4}, "faults": {"seconds": 5.2}})
    text = check_report(tmp_path, "tt")
    assert "| tests | 100.0 | 156.0 | 2.6 |" in text
    assert "| sample characterisation | 600.0 | 2460.0 | 41.0 |" in text
    assert "| total | 700.0 | 2616.0 | 43.6 |" in text
    assert text.index("| arcs | 64.4 |") < text.index("| faults | 5.2 |")


@pytest.mark.parametrize("line", ["tests\t100.0\t150.0", "tests\t100.0\tabc\t6.0", "\t1\t2\t3"])
def test_garbled_part_time_fails(tmp_path, line):
    write_check_times(tmp_path, ["install\t1\t1\t0", line], {"arcs": {"seconds": 1.0}})
    with pytest.raises(ValueError, match="line 2: expected a part"):
        check_report(tmp_path, "tt")


@pytest.mark.parametrize("checks, error, message", [
    (None, FileNotFoundError, "no signoff report"),
    ("not json", ValueError, "garbled signoff report"),
    ({"arcs": {"status": "pass"}}, ValueError, "garbled signoff report"),
])
def test_check_report_without_a_readable_signoff_report_fails(tmp_path, checks, error, message):
    write_check_times(tmp_path, ["install\t1\t1\t0"], checks)
    with pytest.raises(error, match=message):
        check_report(tmp_path, "tt")


def test_check_report_without_part_times_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no part times"):
        check_report(tmp_path, "tt")
    write_check_times(tmp_path, [], {"arcs": {"seconds": 1.0}})
    with pytest.raises(ValueError, match="no part was timed"):
        check_report(tmp_path, "tt")


@pytest.mark.parametrize("key", ["name", "runs_by_deck", "cached_decks"])
def test_batch_without_its_name_or_deck_lists_fails(tmp_path, key):
    batches = two_batches()
    del batches[1][key]
    write_runtime(tmp_path, batches, CELLS)
    with pytest.raises(ValueError, match=f"a batch has no {key}; run glean characterize again"):
        runtime_report(tmp_path, "tt")


@pytest.mark.parametrize("key, count", [("runs", 3), ("cache_hits", 2), ("decks", 6)])
def test_deck_lists_that_disagree_with_the_counts_fail(tmp_path, key, count):
    batches = two_batches()
    batches[0][key] = count
    write_runtime(tmp_path, batches, CELLS)
    with pytest.raises(ValueError, match="lists 2 runs and 3 cache hits"):
        runtime_report(tmp_path, "tt")


def test_run_record_without_its_figures_fails(tmp_path):
    batches = two_batches()
    del batches[1]["runs_by_deck"][2]["wall_seconds"]
    write_runtime(tmp_path, batches, CELLS)
    with pytest.raises(ValueError, match="a run in batch 'delay and transition rows' has no wall_seconds"):
        runtime_report(tmp_path, "tt")


SLEWS = [10e-12, 30e-12, 50e-12]
LOADS = [1e-15, 3e-15, 5e-15]
CELL = "sg13g2_dllrq_1"


def kit_grid(cell):
    assert cell == CELL
    return SLEWS, LOADS


def flat_points(delay, transition, centres=()):
    rows = [[slew, load, delay, transition] for slew in SLEWS for load in LOADS]
    return rows + [list(centre) for centre in centres]


def timing_record():
    table = [[1e-10] * 3] * 3
    return {
        "cell": CELL, "corner": "tt",
        "timing": [
            {
                "pin": "Q", "related_pin": "GATE_N", "timing_type": "falling_edge", "timing_sense": "non_unate",
                "when": "", "sdf_cond": "", "index_1": [10e-12, 30e-12, 40e-12, 50e-12], "index_2": list(LOADS),
                "cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table,
                "screening": {"fall": {"0": [[100e-12, 40e-12], [300e-12, 90e-12]], "1": [[103e-12, 41e-12], [290e-12, 95e-12]]},
                              "fall_chosen": [0], "fall_slowest": {"0": 12}},
                "centres": {
                    "rise": {"checked": 4, "worst_excess": 0.4, "worst_at": ["delay", 20e-12, 2e-15],
                             "crossing": {"cells": 0, "largest_step": None, "worst": None, "at": None}},
                    "fall": {"checked": 6, "worst_excess": 0.7, "worst_at": ["transition", 40e-12, 4e-15],
                             "crossing": {"cells": 2, "largest_step": 0.9, "worst": 0.6, "at": [40e-12, 4e-15, 63e-12, 60e-12]}},
                },
            },
            {
                "pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "timing_sense": "positive_unate",
                "when": "D", "sdf_cond": "D == 1'b1", "index_1": list(SLEWS), "index_2": list(LOADS),
                "cell_fall": table, "fall_transition": table,
                "screening": {"fall": {"0": [[50e-12, 9e-12], [80e-12, 9e-12]], "1": [[60e-12, 9e-12], [95e-12, 9e-12]],
                                       "2": [[58e-12, 9e-12], [90e-12, 9e-12]]},
                              "fall_chosen": [1], "fall_slowest": {"1": 9}},
                "centres": {"fall": {"checked": 0, "worst_excess": None, "worst_at": None,
                                     "crossing": {"cells": 0, "largest_step": None, "worst": None, "at": None}}},
            },
        ],
        "left_out": [{
            "related_pin": "RESET_B", "pin": "Q", "when": "!D", "edge": "fall", "table": "delay",
            "slew": 40e-12, "load": 2e-15, "interpolated": 110e-12, "simulated": 100e-12, "excess": 2.0,
            "split": None,
            "centres": {"fall": {"checked": 3, "worst_excess": 2.0, "worst_at": ["delay", 40e-12, 2e-15],
                                 "crossing": {"cells": 1, "largest_step": 1.8, "worst": 1.2,
                                              "at": [30e-12, 2e-15, 44e-12, 40e-12]}}},
        }],
        "points": {
            "0 rise v0": flat_points(100e-12, 50e-12, [(20e-12, 2e-15, 103e-12, 50e-12)]),
            "2 fall v1": flat_points(200e-12, 80e-12, [(40e-12, 4e-15, 200e-12, 86e-12)]),
        },
    }


def write_timing(build, record=None, text=None):
    folder = build / "results" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "runtime.json").write_text(json.dumps({"cells": [CELL], "corner": "tt", "jobs": 1, "batches": []}))
    if text is None:
        text = json.dumps(timing_record() if record is None else record)
    (folder / f"{CELL}.json").write_text(text)


def table_rows(text, heading):
    lines = text.splitlines()
    start = lines.index(heading)
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("| ") and not line.startswith("| arc") and not line.startswith("| cell"):
            rows.append(line)
    return rows


def test_timing_report_shows_groups_left_out_and_map(tmp_path):
    write_timing(tmp_path)
    text = timing_report(tmp_path, "tt", kit_grid)
    assert "and the records of the cells it lists (`sg13g2_dllrq_1.json`)." in text
    assert table_rows(text, f"## {CELL}") == [
        "| GATE_N -> Q | falling_edge | none | rise none, fall 2 | rise none, fall 3.00 / 10.00 | rise the only one,"
        " fall v0 (12) | 4 x 3 | 1 / 0 | rise 4, fall 6 | 70 % | fall transition at 40.0 ps, 4.0 fF |",
        "| RESET_B -> Q | clear | D | fall 3 | fall 10.00 / 15.00 | fall v1 (9) | 3 x 3 | 0 / 0 | fall 0 | none checked |  |",
    ]
    assert table_rows(text, "## Groups left out") == [
        "| sg13g2_dllrq_1 | RESET_B -> Q | !D | fall | delay | 40.0 | 2.0 | 110.00 | 100.00 | +10.00 | +10.0 %"
        " | 200 % |",
    ]
    assert table_rows(text, "## Cells where the slowest side state changes") == [
        "| sg13g2_dllrq_1 | GATE_N -> Q | none | fall | 2 | 90 % | 60 % | 40.0 | 4.00 | 63.00 | 60.00 | +5.0 %"
        " | no | written |",
        "| sg13g2_dllrq_1 | RESET_B -> Q | !D | fall | 1 | 180 % | 120 % | 30.0 | 2.00 | 44.00 | 40.00 | +10.0 %"
        " | no | left out |",
    ]
    assert table_rows(text, "## Interpolation on the kit grid") == [
        "| slew \\ load | 1.0 to 3.0 fF | 3.0 to 5.0 fF |",
        "| 10.0 to 30.0 ps | 58 % | not run |",
        "| 30.0 to 50.0 ps | not run | 140 % |",
    ]
    assert "Made from `sg13g2_dllrq_1.json` (2 results), counting one result for each vector and kit cell centre." in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_is_largest_less_smallest_in_either_order(tmp_path, order):
    record = timing_record()
    pairs = [[[120e-12, 30e-12], [400e-12, 90e-12]], [[100e-12, 35e-12], [450e-12, 80e-12]]]
    record["timing"][0]["screening"]["fall"] = {str(number): pairs[index] for number, index in enumerate(order)}
    write_timing(tmp_path, record)
    row = table_rows(timing_report(tmp_path, "tt", kit_grid), f"## {CELL}")[0]
    assert "| rise none, fall 20.00 / 50.00 |" in row


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_worst_centre_is_the_larger_edge(tmp_path, worse):
    record = timing_record()
    centres = record["timing"][0]["centres"]
    centres[worse]["worst_excess"] = 0.9
    centres["fall" if worse == "rise" else "rise"]["worst_excess"] = 0.3
    write_timing(tmp_path, record)
    row = table_rows(timing_report(tmp_path, "tt", kit_grid), f"## {CELL}")[0]
    table = {"rise": "delay at 20.0 ps, 2.0 fF", "fall": "transition at 40.0 ps, 4.0 fF"}[worse]
    assert row.endswith(f"| 90 % | {worse} {table} |")


@pytest.mark.parametrize("keys", [("0 rise v0", "1 rise v0"), ("1 rise v0", "0 rise v0")])
def test_map_keeps_the_worst_vector_in_either_order(tmp_path, keys):
    record = timing_record()
    record["points"] = {
        keys[0]: flat_points(100e-12, 50e-12, [(20e-12, 2e-15, 103e-12, 50e-12)]),
        keys[1]: flat_points(100e-12, 50e-12, [(20e-12, 2e-15, 101e-12, 50e-12)]),
    }
    write_timing(tmp_path, record)
    rows = table_rows(timing_report(tmp_path, "tt", kit_grid), "## Interpolation on the kit grid")
    assert rows[1] == "| 10.0 to 30.0 ps | 58 % | not run |"


def test_map_without_centres_is_not_run(tmp_path):
    record = timing_record()
    record["points"] = {"0 rise v0": flat_points(100e-12, 50e-12)}
    write_timing(tmp_path, record)
    text = timing_report(tmp_path, "tt", kit_grid)
    rows = table_rows(text, "## Interpolation on the kit grid")
    assert rows[1:] == ["| 10.0 to 30.0 ps | not run | not run |", "| 30.0 to 50.0 ps | not run | not run |"]
    assert "No record has a result at a kit grid cell centre, so every entry is not run." in text


def test_map_numbers_intervals_when_kit_grids_differ(tmp_path):
    write_timing(tmp_path)
    other = timing_record()
    other["cell"] = "sg13g2_dlhq_1"
    other["left_out"] = []
    wide = [1e-15, 3e-15, 7e-15]
    for group in other["timing"]:
        group["index_2"] = wide
    other["points"] = {"0 rise v0": [[slew, load, 100e-12, 50e-12] for slew in SLEWS for load in wide]}
    folder = tmp_path / "results" / "tt"
    (folder / "sg13g2_dlhq_1.json").write_text(json.dumps(other))
    (folder / "runtime.json").write_text(json.dumps({"cells": [CELL, "sg13g2_dlhq_1"]}))
    grids = {CELL: (SLEWS, LOADS), "sg13g2_dlhq_1": (SLEWS, wide)}
    text = timing_report(tmp_path, "tt", grids.get)
    rows = table_rows(text, "## Interpolation on the kit grid")
    assert rows[:3] == [
        "| slew \\ load | load 0 | load 1 |",
        "| slew 0 | 58 % | not run |",
        "| slew 1 | not run | 140 % |",
    ]
    assert rows[3:] == [
        "| sg13g2_dllrq_1 | 10.0, 30.0, 50.0 | 1.0, 3.0, 5.0 |",
        "| sg13g2_dlhq_1 | 10.0, 30.0, 50.0 | 1.0, 3.0, 7.0 |",
    ]
    assert "The records `sg13g2_dlhq_1.json` have no result at a kit grid cell centre." in text


def test_missing_record_fails(tmp_path):
    write_timing(tmp_path)
    (tmp_path / "results" / "tt" / f"{CELL}.json").unlink()
    with pytest.raises(FileNotFoundError, match="no characterisation record for sg13g2_dllrq_1"):
        timing_report(tmp_path, "tt", kit_grid)
    with pytest.raises(FileNotFoundError, match="no runtime record"):
        timing_report(tmp_path / "none", "tt", kit_grid)


def test_garbled_record_fails(tmp_path):
    write_timing(tmp_path, text='{"cell": "sg13g2_dllrq_1", "timing": [')
    with pytest.raises(ValueError, match="garbled record, not JSON"):
        timing_report(tmp_path, "tt", kit_grid)


@pytest.mark.parametrize("key", ["timing", "points", "left_out"])
def test_record_without_its_lists_fails(tmp_path, key):
    record = timing_record()
    del record[key]
    write_timing(tmp_path, record)
    with pytest.raises(ValueError, match=f"the record has no {key}; run glean characterize again"):
        timing_report(tmp_path, "tt", kit_grid)


@pytest.mark.parametrize("key", ["centres", "screening"])
def test_group_without_centres_or_screening_fails(tmp_path, key):
    record = timing_record()
    del record["timing"][1][key]
    write_timing(tmp_path, record)
    with pytest.raises(ValueError, match=f"timing group 1 has no {key}"):
        timing_report(tmp_path, "tt", kit_grid)


def test_garbled_entry_inside_a_record_fails(tmp_path):
    record = timing_record()
    record["timing"][0]["centres"]["fall"]["worst_at"] = None
    write_timing(tmp_path, record)
    with pytest.raises(ValueError, match=r"sg13g2_dllrq_1.json: garbled record \(TypeError"):
        timing_report(tmp_path, "tt", kit_grid)


@pytest.mark.parametrize("key, row, message", [
    ("2 fall", [], "garbled point map key '2 fall'"),
    ("2 fall v1", [[10e-12, 1e-15, 1e-10]], "a point of '2 fall v1' is not slew, load, delay and transition"),
])
def test_garbled_point_map_fails(tmp_path, key, row, message):
    record = timing_record()
    record["points"][key] = row
    write_timing(tmp_path, record)
    with pytest.raises(ValueError, match=message):
        timing_report(tmp_path, "tt", kit_grid)


def test_point_map_without_a_kit_grid_point_fails(tmp_path):
    record = timing_record()
    rows = record["points"]["2 fall v1"]
    rows.remove([50e-12, 5e-15, 200e-12, 80e-12])
    write_timing(tmp_path, record)
    with pytest.raises(ValueError, match="json: 2 fall v1 has no result at the kit grid point slew 5e-11 s, load 5e-15 F"):
        timing_report(tmp_path, "tt", kit_grid)


def test_index_without_a_kit_value_fails(tmp_path):
    record = timing_record()
    record["timing"][1]["index_2"] = [1e-15, 5e-15]
    write_timing(tmp_path, record)
    with pytest.raises(ValueError, match="json: RESET_B -> Q: index_2 lacks the kit grid value 3e-15"):
        timing_report(tmp_path, "tt", kit_grid)


def test_report_command_writes_the_timing_report(tmp_path, monkeypatch, capsys):
    write_timing(tmp_path)
    monkeypatch.setattr(reports, "kit_grid", lambda corner: kit_grid)
    assert cli.main(["--build", str(tmp_path), "report", "timing"]) == 0
    text = (tmp_path / "reports" / "timing_tt.md").read_text()
    assert text.startswith("# Timing characterisation at tt")
    assert capsys.readouterr().out == text


def test_timing_report_lists_internal_power_groups(tmp_path):
    record = timing_record()
    table = [[2e-15, 3e-15], [4e-15, 9e-15]]
    record["internal_power"] = [
        {"pin": "Q", "related_pin": "RESET_B", "when": "", "fall_power": table, "shared": {"fall": 1},
         "states": {"fall": [{"state": "2 fall v0", "when": "!D", "representative": "2 fall v0"},
                             {"state": "2 fall v1", "when": "D", "representative": "2 fall v0"}]}},
        {"pin": "Q", "related_pin": "GATE_N", "when": "", "rise_power": table, "fall_power": table,
         "shared": {"rise": 1, "fall": 2},
         "states": {"rise": [{"state": "0 rise v0", "when": "D", "representative": "0 rise v0"}],
                    "fall": [{"state": "0 fall v0", "when": "!D", "representative": "0 fall v0"}]}},
    ]
    write_timing(tmp_path, record)
    rows = [line for line in timing_report(tmp_path, "tt", kit_grid).splitlines() if line.startswith("| Q |")]
    assert rows == [
        "| Q | RESET_B | (none) | fall | 2 | 1 | 1 | 2.00 / 9.00 |",
        "| Q | GATE_N | (none) | rise | 1 | 1 | 1 | 2.00 / 9.00 |",
        "| Q | GATE_N | (none) | fall | 1 | 1 | 2 | 2.00 / 9.00 |",
    ]
