import re

import pytest

from glean import cli, kit


def run(capsys, *arguments):
    try:
        status = cli.main(list(arguments))
    except SystemExit as leaving:
        status = leaving.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err.splitlines()


def written(build):
    return sorted(str(path.relative_to(build)) for path in build.rglob("*")) if build.exists() else []


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


def test_a_netlist_that_does_not_exist_is_named(capsys, build, tmp_path):
    missing = tmp_path / "none.spice"
    status, _, errors = run(capsys, "--build", str(build), "discover", "--netlist", str(missing), "sg13g2_dlhq_1")
    assert status == 1
    assert errors == [f"glean discover: cell sg13g2_dlhq_1: netlist {missing} does not exist"]
    assert written(build) == []


def test_an_unset_pdk_root_is_one_line(capsys, build, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    status, _, errors = run(capsys, "--build", str(build), "discover", "sg13g2_dlhq_1")
    assert (status, errors) == (1, ["glean discover: PDK_ROOT is not set"])
    assert written(build) == []


def test_a_pdk_root_without_the_kit_is_one_line(capsys, build, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, _, errors = run(capsys, "--build", str(build), "discover", "sg13g2_dlhq_1")
    assert status == 1
    assert errors == [f"glean discover: kit ihp-sg13g2 not found under PDK_ROOT ({tmp_path / 'nokit' / 'ihp-sg13g2'})"]
    assert written(build) == []


def test_characterize_ends_a_kit_fault_with_one_line(capsys, build, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    status, _, errors = run(capsys, "--build", str(build), "characterize", "-j", "1", "sg13g2_dlhq_1")
    assert status == 1
    assert len(errors) == 1 and errors[0].startswith("glean characterize: ")
    assert "Traceback" not in errors[0]
    assert written(build) == []


@pytest.mark.parametrize("jobs, reason", [("0", "must be at least 1, not 0"), ("two", "'two' is not a whole number")])
def test_fewer_than_one_worker_is_refused_before_any_run(capsys, build, jobs, reason):
    status, _, errors = run(capsys, "--build", str(build), "confirm", "-j", jobs, "sg13g2_dlhq_1")
    assert (status, errors) == (2, [f"glean confirm: argument -j/--jobs: {reason}"])
    assert written(build) == []


def test_a_combinational_cell_is_refused_and_leaves_no_netlist(capsys, build):
    status, _, errors = run(capsys, "--build", str(build), "discover", "sg13g2_nand2_1")
    assert status == 1
    assert errors == [
        "glean discover: cell sg13g2_nand2_1 has no feedback loop, so it stores nothing;"
        " Glean characterises sequential cells only"
    ]
    assert errors[0].count("sg13g2_nand2_1") == 1
    assert written(build) == []


def test_a_device_line_cut_short_is_named_as_such(capsys, build, tmp_path):
    text = kit.spice_netlist().read_text()
    start = text.index(".subckt sg13g2_dlhq_1 ")
    cell = text[start:text.index(".ends", start) + len(".ends")]
    line = next(line for line in cell.splitlines() if line.startswith("XP6 qint GATE_BB "))
    netlist = tmp_path / "cut.spice"
    netlist.write_text(cell.replace(line, "XP6 qint GATE_BB") + "\n")
    status, _, errors = run(capsys, "--build", str(build), "discover", "--netlist", str(netlist), "sg13g2_dlhq_1")
    assert status == 1
    assert len(errors) == 1
    assert re.fullmatch(
        r"glean discover: cell sg13g2_dlhq_1: device line \d+ \(XP6 qint GATE_BB\) is cut short: a transistor needs"
        r" 4 nodes and a model, and GATE_BB is neither a subcircuit nor a model of the device table"
        r" glean/devices.toml", errors[0],
    )
    assert written(build) == []


def test_a_corner_that_is_not_built_is_refused(capsys, build):
    status, _, errors = run(capsys, "--build", str(build), "confirm", "--corner", "ss", "sg13g2_dlhq_1")
    assert (status, errors) == (2, ["glean confirm: corner ss is not built yet (only tt)"])
    assert written(build) == []
    status, _, errors = run(capsys, "--build", str(build), "confirm", "--corner", "nokit", "sg13g2_dlhq_1")
    assert status == 2 and len(errors) == 1 and "invalid choice: 'nokit'" in errors[0]
    assert written(build) == []


@pytest.mark.parametrize("command", ["confirm", "characterize"])
def test_help_names_the_corners_and_the_default_cells(capsys, command):
    status, out, _ = run(capsys, command, "--help")
    assert status == 0
    text = " ".join(out.split())
    assert "--corner {tt,ss,ff}" in text and "built so far: tt" in text
    assert "default: all six, " + ", ".join(cli.DEFAULT_CELLS) in text
