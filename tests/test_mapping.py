import re
from pathlib import Path

import pytest

from glean import cli
from glean.checks.mapping import NETLIST, MappingError, check_log, map_counter, parse_stat

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STAT = (CASES / "yosys_stat_counter.txt").read_text()
LIBRARY = ROOT / "lib" / "glean_sg13g2_tt.lib"
CELLS = ["sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1", "sg13g2_sdfbbp_1", "sg13g2_sdfrbpq_1"]
EXPECTED = {"sg13g2_dfrbp_2": 4, "sg13g2_lgcp_1": 1}
# synth prints a stat of its own, nested under its pass, with the generic cells still in it
SYNTH_STAT = """2.25. Printing statistics.

=== counter ===

        8 cells
        1   $_DFFE_PN0P_
        3   $_DFF_NN0_
        4   $_NOT_

"""


def log_around(stat):
    return f"2. Executing SYNTH pass.\n\n{SYNTH_STAT}{stat}7. Executing Verilog backend.\n\nEnd of script.\n"


def instances(path):
    """Cell type and pin connections of every instance in a netlist from write_verilog -noattr."""
    found = {}
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", path.read_text(), re.M | re.S):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\(([^()]*)\)", body)))
    return found


def test_the_stat_sample_gives_the_counts():
    assert parse_stat(STAT) == ("counter", EXPECTED)
    assert check_log(log_around(STAT), CELLS) == EXPECTED


@pytest.mark.parametrize("line, garbled", [
    ("        4  217.728   sg13g2_dfrbp_2", "        4  2x7.728   sg13g2_dfrbp_2"),
    ("        4  217.728   sg13g2_dfrbp_2", "        four sg13g2_dfrbp_2"),
    ("        4  217.728   sg13g2_dfrbp_2", "        4  217.728   sg13g2_dfrbp_2 and more"),
    ("        1   27.216   sg13g2_lgcp_1", "        1   27.2"),
    ("        9        - wires", "        9 wires"),
    ("   Chip area for module '\\counter': 244.944000", "   Chip area unknown"),
])
def test_a_garbled_line_in_the_stat_report_fails(line, garbled):
    assert line in STAT
    with pytest.raises(MappingError, match="unparsed line in the stat report"):
        check_log(log_around(STAT.replace(line, garbled)), CELLS)


def test_a_missing_stat_report_fails():
    with pytest.raises(MappingError, match="0 top-level stat reports"):
        check_log(log_around(""), CELLS)


def test_a_second_stat_report_fails():
    with pytest.raises(MappingError, match="2 top-level stat reports"):
        check_log(log_around(STAT + STAT.replace("6. Printing", "7. Printing")), CELLS)


def test_counts_that_miss_the_total_fail():
    with pytest.raises(MappingError, match="stat counts 5 cells by type against a total of 6"):
        check_log(log_around(STAT.replace("        5  244.944 cells", "        6  244.944 cells")), CELLS)


def test_a_generic_cell_fails():
    stat = STAT.replace("        5  244.944 cells\n", "        7  244.944 cells\n        2        -   $_NOT_\n")
    with pytest.raises(MappingError, match=re.escape("generic cells left: 2 $_NOT_")):
        check_log(log_around(stat), CELLS)


def test_a_cell_not_in_the_library_fails():
    cells = [cell for cell in CELLS if cell != "sg13g2_lgcp_1"]
    with pytest.raises(MappingError, match="cells not in the library: sg13g2_lgcp_1"):
        check_log(log_around(STAT), cells)


@pytest.mark.parametrize("line", [
    "Warning: Replacing memory \\q with list of registers.",
    "ERROR: Can't open input file `counter.v' for reading: No such file or directory",
])
def test_a_warning_or_error_in_the_log_fails(line):
    with pytest.raises(MappingError, match=re.escape(line)):
        check_log(log_around(STAT).replace("7. Executing", f"{line}\n7. Executing"), CELLS)


def test_the_counter_maps_onto_the_committed_library(tmp_path):
    mapping = map_counter(LIBRARY, tmp_path)
    assert mapping.counts == EXPECTED and mapping.total == 5
    assert mapping.netlist == tmp_path / NETLIST
    assert sorted(path.name for path in tmp_path.iterdir()) == ["counter_mapped.v", "map.log", "map.ys"]

    found = instances(mapping.netlist)
    gates = [pins for cell, pins in found.values() if cell == "sg13g2_lgcp_1"]
    assert len(gates) == 1 and (gates[0]["CLK"], gates[0]["GATE"]) == ("clk", "en")
    flops = {pins["Q"]: pins for cell, pins in found.values() if cell == "sg13g2_dfrbp_2"}
    assert sorted(flops) == [f"q[{bit}]" for bit in range(4)]
    clock = gates[0]["GCLK"]
    for bit in range(4):
        pins = flops[f"q[{bit}]"]
        assert set(pins) == {"CLK", "D", "Q", "Q_N", "RESET_B"}
        assert pins["D"] == pins["Q_N"] and pins["RESET_B"] == "rst_n"
        assert pins["CLK"] == clock
        clock = pins["Q_N"]


def test_a_library_without_a_clock_gate_leaves_a_generic_cell(tmp_path):
    with pytest.raises(MappingError, match=re.escape("generic cells left: 1 $_MUX_")):
        map_counter(CASES / "addon_seed_sg13g2_dfrbp_2.lib", tmp_path)
    assert not (tmp_path / NETLIST).exists()


def test_a_yosys_error_fails(tmp_path):
    script = tmp_path / "broken.ys"
    script.write_text('read_verilog "${SOURCE}"\nno_such_pass\n')
    with pytest.raises(MappingError, match="yosys exited with 1: ERROR: No such command: no_such_pass"):
        map_counter(LIBRARY, tmp_path / "out", script)
    assert not (tmp_path / "out" / NETLIST).exists()


def test_a_garbled_library_fails_before_yosys(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text("library (garbled) {\n  cell (x) {\n")
    with pytest.raises(MappingError, match=f"onto {re.escape(str(library))}: .*garbled Liberty"):
        map_counter(library, tmp_path / "out")
    assert not (tmp_path / "out" / "map.log").exists()


def test_the_command_names_a_missing_library(capsys, tmp_path):
    missing = tmp_path / "none.lib"
    status = cli.main(["--build", str(tmp_path / "build"), "map", "--library", str(missing)])
    errors = capsys.readouterr().err.splitlines()
    assert (status, errors) == (1, [f"glean map: mapping the counter onto {missing}: no such library"])


def test_the_command_prints_the_counts(capsys, tmp_path):
    status = cli.main(["--build", str(tmp_path / "build"), "map", "--library", str(LIBRARY)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert [line.split() for line in lines[:3]] == [["sg13g2_dfrbp_2", "4"], ["sg13g2_lgcp_1", "1"], ["total", "5"]]
    assert lines[3] == f"wrote {tmp_path / 'build' / 'synth' / 'tt' / NETLIST}"
