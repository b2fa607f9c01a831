import argparse
import json
import statistics
import subprocess
import sys
import types
from pathlib import Path

from glean.measure.timing import Thresholds

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12


def load_module(name, text):
    """A private copy of the constraint step, so that its tournament can be replaced without touching glean."""
    module = types.ModuleType(name)
    module.__file__ = name
    exec(compile(text, name, "exec"), module.__dict__)
    return module


def committed(revision):
    text = subprocess.run(["git", "show", f"{revision}:glean/constrain.py"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout
    return load_module(f"{revision}:glean/constrain.py", text)


class Replay:
    thresholds = Thresholds()


def replay_table(module, cell, number, record):
    """Seeded leader searches of one table in the module's wave order, each run against the recorded value."""
    pulse = record["timing_type"] == "min_pulse_width"
    constraint = {key: record[key] for key in ("pin", "related_pin", "timing_type")}
    experiment = {"first": [record["pin"], "rise"], "second": [record["related_pin"], "rise"]}
    index_2 = [None] if pulse else record["index_2"]
    table = module.Table(cell, number, constraint, record["edge"], [experiment] * record["vectors"],
                         record["index_1"], index_2)
    values = {(i, j): record["values"][i][j] for i, j in table.points()}
    worst = {(i, j): record["worst"][i][j] for i, j in table.points()}
    finished = {}
    searches = []

    def tournament(context, table, point, leader, bracket=None):
        if bracket is not None:
            done = {other: values[other] for other in finished}
            searches.append((point, leader, bracket, seed_kind(module, table, point, done)))
        return answer(point)

    def answer(point):
        finished[point] = True
        yield []
        return {"worst": worst[point], "value": values[point], "values": {worst[point]: values[point]}, "runs": 0,
                "leader_runs": 0, "widened": 0}

    module.tournament = tournament
    task = module.table_task(Replay(), table)
    waves = -1
    measures = None
    try:
        while True:
            task.send(measures)
            measures = []
            waves += 1
    except StopIteration:
        pass

    rows = []
    for point, leader, (low, high), kind in searches:
        search = module.new_search(Replay(), table, leader, point, low, high)
        while not search.done:
            for offset in search.wanted():
                search.update(offset, offset >= values[point], None)
        rows.append({
            "kind": f"pulse {kind}" if pulse else kind,
            "error": abs((low + high) / 2 - values[point]),
            "widened": search.widened > 0,
            "runs": search.steps,
        })
    return rows, waves


def seed_kind(module, table, point, done):
    seed = module.predicted(table, point, done)
    if isinstance(seed[2], str):
        return seed[2]
    if seed[2]:
        return "lone"
    # the committed predictor returns a lone flag only, and takes a rectangle of adjacent points first
    i, j = point
    for di in (-1, 1):
        for dj in (-1, 1):
            if all(corner in done for corner in ((i + di, j + dj), (i + di, j), (i, j + dj))):
                return "bilinear"
    return "linear"


def replay(module, folder):
    rows, waves = [], 0
    for path in sorted(Path(folder).glob("*.constraints.json")):
        record = json.loads(path.read_text())
        for number, table in enumerate(record["tables"]):
            found, count = replay_table(module, record["cell"], number, table)
            rows += found
            waves += count
    return rows, waves


def print_table(title, rows, waves):
    print(title)
    print(f"{'kind':<18} {'searches':>8} {'widened':>8} {'median error (ps)':>18} {'modelled runs':>14}")
    kinds = sorted({row["kind"] for row in rows}, key=lambda kind: (kind.startswith("pulse"), kind))
    for kind in kinds + ["all"]:
        chosen = [row for row in rows if kind in ("all", row["kind"])]
        median = statistics.median(row["error"] for row in chosen) / PS
        print(f"{kind:<18} {len(chosen):>8} {sum(row['widened'] for row in chosen):>8} {median:>18.1f}"
              f" {sum(row['runs'] for row in chosen):>14}")
    print(f"waves after the two ends, summed over tables: {waves}")
    print()


def main():
    parser = argparse.ArgumentParser(description="Replay the seeded leader searches of constraint tables"
                                                 " against recorded results, with no simulator run.")
    parser.add_argument("results", type=Path, help="folder of *.constraints.json, e.g. build/results/tt")
    parser.add_argument("--before", default="f0c75bb", help="git revision of the predictor to compare with")
    arguments = parser.parse_args()
    if not any(arguments.results.glob("*.constraints.json")):
        sys.exit(f"no constraint results in {arguments.results}")

    after = load_module("glean/constrain.py", (ROOT / "glean" / "constrain.py").read_text())
    before = committed(arguments.before)
    for title, module in ((f"before ({arguments.before})", before), ("after (working tree)", after)):
        rows, waves = replay(module, arguments.results)
        print_table(title, rows, waves)
    print("Runs are modelled: the leader passes exactly at the recorded value, and bisection closes every"
          " bracket to 1 ps.")


if __name__ == "__main__":
    main()
