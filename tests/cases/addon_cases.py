"""Writes the add-on test cases from a build's results at tt: the timing-only library of each cell, as
glean write writes it, and the cell's power results. The first cell also gets a seed whose output pin
already holds the internal_power group without when of its first related pin, with that group's
energies times 0.9, so that a group written again from the results would show.

    PYTHONPATH=. .venv/bin/python tests/cases/addon_cases.py BUILD CELL...
"""
import json
import sys
import tempfile
from pathlib import Path

from glean.addon import power_entries
from glean.cli import write_timing_library
from glean.liberty.addon import add_power
from glean.liberty.header import read_header
from glean.liberty.writer import _Writer
from glean import kit

CASES = Path(__file__).parent
KEPT = ("cell", "pins", "leakage", "internal_power", "hidden_power")


def main(build, cells):
    folder = Path(build) / "results" / "tt"
    run = json.loads((folder / "runtime.json").read_text())["run"]
    for cell in cells:
        record = json.loads((folder / f"{cell}.json").read_text())
        constraints = json.loads((folder / f"{cell}.constraints.json").read_text())
        with tempfile.TemporaryDirectory() as scratch:
            path = write_timing_library(Path(scratch), "tt", [record], {cell: constraints}, run)
            (CASES / f"addon_seed_{cell}.lib").write_text(path.read_text())
        power = {key: record[key] for key in KEPT}
        (CASES / f"addon_power_{cell}.json").write_text(json.dumps(power, indent=1, sort_keys=True) + "\n")
        if cell == cells[0]:
            held_seed(cell, power)


def held_seed(cell, power):
    seed = (CASES / f"addon_seed_{cell}.lib").read_text()
    writer = _Writer(read_header(kit.liberty("tt")), kit.corner("tt"), "")
    group = power["internal_power"][0]
    entry = power_entries({"cell": cell, "internal_power": [group], "hidden_power": []})[group["pin"]][0]
    for table in ("rise_power", "fall_power"):
        entry[table] = [[0.9 * value for value in row] for row in entry[table]]
    text = "\n".join(writer.internal_power(entry, set(power["pins"]), cell)) + "\n"
    templates = ["\n".join(writer.templates.lines()) + "\n"]
    held, _ = add_power(seed, templates, {(cell, group["pin"]): [text]}, f"addon_seed_{cell}.lib")
    (CASES / f"addon_seed_{cell}_held.lib").write_text(held)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
