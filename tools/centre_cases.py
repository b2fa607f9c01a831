"""Writes tests/cases/centre_tables_240df01.json: constraint tables of a library, for the centre checks of
tests/test_constraint_runs.py. It was run on lib/glean_sg13g2_tt.lib as written by make release on commit
240df01, before index points were added between grid points."""

import argparse
import json
from pathlib import Path

from glean.liberty.header import CONSTRAINT_TABLES, cell_tables

CASES = [
    ("sg13g2_dlhq_1", "GATE", "GATE", "min_pulse_width", "rise", [0, 0]),
    ("sg13g2_sdfbbp_1", "SET_B", "CLK", "recovery_rising", "rise", [0, 0]),
    ("sg13g2_lgcp_1", "GATE", "CLK", "hold_rising", "fall", [0, 0]),
    ("sg13g2_dlhq_1", "D", "GATE", "hold_falling", "fall", [2, 2]),
    ("sg13g2_dlhq_1", "D", "GATE", "setup_falling", "fall", [2, 2]),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("library", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    tables = []
    for cell, pin, related, timing_type, edge, centre in CASES:
        for entry in cell_tables(arguments.library, cell, CONSTRAINT_TABLES):
            if (entry["pin"], entry["related_pin"], entry["timing_type"], entry["table"]) == (
                    pin, related, timing_type, f"{edge}_constraint"):
                tables.append({"cell": cell, "pin": pin, "related_pin": related, "timing_type": timing_type,
                               "edge": edge, "centre": centre, "index_1": entry["index_1"],
                               "index_2": entry["index_2"], "values": entry["values"]})
    comment = (f"constraint tables in ns, written by tools/centre_cases.py from {arguments.library}, the library"
               " of make release on commit 240df01, before index points were added between grid points")
    arguments.out.write_text(json.dumps({"comment": comment, "tables": tables}, indent=1) + "\n")


if __name__ == "__main__":
    main()
