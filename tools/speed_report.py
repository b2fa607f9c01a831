import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glean.checks.library_diff import compare  # noqa: E402

CORNER = "tt"
LIBRARY = f"lib/{CORNER}/glean_sg13g2_{CORNER}.lib"
# the batches that are not timing, by the stage they belong to
POWER = ("screening again for energy", "energy from the timing rows", "energy rows of states that timing does not run")
HIDDEN = ("hidden energy of every held state at the smallest transition", "hidden energy of the held states that represent the others")
STAGES = ("timing", "constraints", "internal power", "hidden power")
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReportError(Exception):
    pass


def stage_of(name):
    if name == "constraints":
        return "constraints"
    if name in POWER:
        return "internal power"
    if name in HIDDEN:
        return "hidden power"
    return "timing"


def read_run(label, folder):
    folder = Path(folder)
    path = folder / "results" / CORNER / "runtime.json"
    try:
        runtime = json.loads(path.read_text())
        batches = runtime["batches"]
        stages = {stage: {"cpu": 0.0, "runs": 0, "reruns": 0} for stage in STAGES}
        for batch in batches:
            stage = stages[stage_of(batch["name"])]
            stage["cpu"] += batch["cpu_seconds"]
            stage["runs"] += batch["runs"]
            stage["reruns"] += batch.get("reruns", 0)
        run = runtime["run"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{label}: unreadable run-time record {path}: {error}") from None
    library = folder / LIBRARY
    if not library.is_file():
        raise ReportError(f"{label}: no library {library}")
    return {"label": label, "run": run, "stages": stages, "library": library, "searches": searches(folder, runtime["cells"])}


def searches(folder, cells):
    """Seeded leader searches by seed kind: count, widened and runs; None where the records hold no seeds."""
    kinds = {}
    for cell in cells:
        record = json.loads((folder / "results" / CORNER / f"{cell}.constraints.json").read_text())
        for table in record["tables"]:
            if "seeds" not in table:
                return None
            for seeds, widened, runs in zip(table["seeds"], table["widened"], table["leader_runs"]):
                for seed, count, steps in zip(seeds, widened, runs):
                    entry = kinds.setdefault(seed, [0, 0, 0])
                    entry[0] += 1
                    entry[1] += int(count > 0)
                    entry[2] += steps
    return kinds


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def largest(changes, kinds=None):
    picked = [change for change in changes if kinds is None or change.kind in kinds]
    return max(picked, key=lambda change: (change.size, change.kind, change.group), default=None)


def change_text(change):
    if change is None:
        return "no table"
    if change.size == 0:
        return "none"
    return f"{change.size:.3f} ps ({change.kind}, {change.group}, entry {change.entry[0]},{change.entry[1]})"


def report(runs):
    lines = [
        "| run | " + " | ".join(f"{stage} CPU min" for stage in STAGES) + " | timing and constraints | constraint runs (reruns) |",
        "|---|" + "---|" * (len(STAGES) + 2),
    ]
    for run in runs:
        stages = run["stages"]
        both = stages["timing"]["cpu"] + stages["constraints"]["cpu"]
        lines.append(
            f"| {run['label']} | " + " | ".join(minutes(stages[stage]["cpu"]) for stage in STAGES)
            + f" | {minutes(both)} | {stages['constraints']['runs']:,} ({stages['constraints']['reruns']:,}) |"
        )
    lines += ["", "| lever | run | timing and constraints saved, CPU min | largest delay or transition change | largest constraint change |",
              "|---|---|---|---|---|"]
    for before, after in zip(runs, runs[1:]):
        changes, only_before, only_after, reindexed = compare(before["library"], after["library"])
        if only_before or only_after:
            raise ReportError(f"{after['label']}: the libraries hold different tables: {only_before + only_after}")
        saved = sum(before["stages"][stage]["cpu"] - after["stages"][stage]["cpu"] for stage in ("timing", "constraints"))
        delay = largest(changes, DELAY_KINDS)
        constraint = largest(changes, ("rise_constraint", "fall_constraint"))
        moved = f"; {len(reindexed)} tables on other indices" if reindexed else ""
        lines.append(f"| {after['label']} | `{after['run']}` | {minutes(saved)} | {change_text(delay)}{moved} | {change_text(constraint)} |")
    lines += ["", "Last run against the first, by table kind:", "",
              "| table | tables compared | largest change | where |", "|---|---|---|---|"]
    changes, _, _, reindexed = compare(runs[0]["library"], runs[-1]["library"])
    for change in changes:
        where = f"{change.group}, entry {change.entry[0]},{change.entry[1]}" if change.size else "every entry equal"
        lines.append(f"| {change.kind} | {change.tables} | {change.size:.3f} ps | {where} |")
    if reindexed:
        lines.append("")
        lines.append(f"Tables on other indices, not compared entry by entry: {', '.join(f'{name} {kind}' for name, kind in reindexed)}.")
    lines += ["", "| run | seed | leader searches | widened | leader runs |", "|---|---|---|---|---|"]
    for run in runs:
        if run["searches"] is None:
            lines.append(f"| {run['label']} | not recorded | | | |")
            continue
        for seed, (count, widened, steps) in sorted(run["searches"].items()):
            lines.append(f"| {run['label']} | {seed} | {count} | {widened} | {steps} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The CPU by stage of make release runs, each lever's saving and its largest change of any"
        " table value against the run before, and the last run against the first by table."
    )
    parser.add_argument(
        "runs", nargs="+", metavar="LABEL=FOLDER",
        help="a make release build folder (with results/tt and lib/tt), in lever order: the first run has no"
        " lever and each later one adds one lever to the run before it",
    )
    arguments = parser.parse_args(argv)
    runs = []
    try:
        for text in arguments.runs:
            label, separator, folder = text.partition("=")
            if not separator or not label or not folder:
                raise ReportError(f"'{text}' is not LABEL=FOLDER")
            runs.append(read_run(label, folder))
        if len(runs) < 2:
            raise ReportError("at least two runs are needed")
        print(report(runs), end="")
    except ReportError as error:
        print(f"speed_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
