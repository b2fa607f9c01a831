import re
from pathlib import Path

import pytest

from glean import cli
from glean.checks.dcalc import (BOUND, LOAD, TRANSITION, Comparison, DcalcError, Group, Pair, Table, check_dcalc,
                                check_output, choose_point, make_plan, netlist_text, requests_text, run_sta, verdict,
                                worst)

LIBRARY = Path("lib/glean_sg13g2_tt.lib")
DELAY = re.compile(r"^Delay = (\S+)$", re.M)
SEPARATOR = ".............................................\n\n"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dcalc")
    plan, pairs = make_plan(LIBRARY)
    netlist = folder / "dcalc_top.v"
    requests = folder / "requests.txt"
    netlist.write_text(netlist_text(plan))
    requests.write_text(requests_text(plan))
    return plan, pairs, run_sta(LIBRARY, netlist, requests)


def checked(run, text):
    plan, pairs, _ = run
    return check_output(text, plan, pairs, LIBRARY)


def report(text, key):
    """Start and end of the body of one report in the output."""
    start = text.index(f"begin dcalc {key}\n") + len(f"begin dcalc {key}\n")
    return start, text.index(f"end dcalc {key}\n")


def printed_groups(text, key):
    start, end = report(text, key)
    body = text[start:end]
    heads = [match.start() for match in re.finditer(r"^Library: ", body, re.M)]
    return start, [body[head:tail] for head, tail in zip(heads, heads[1:] + [len(body)])]


def test_real_run_passes(run):
    plan, pairs, text = run
    summary = checked(run, text)
    verdict(summary)
    assert (summary.pairs, summary.groups, summary.blocks) == (45, 74, 109)
    assert sum(len(request.groups) for request in plan.requests) == summary.groups
    assert summary.worst.error < 1e-5
    assert plan.transition == 0.3294
    assert plan.loads == {"sg13g2_dfrbp_2": 0.1296, "sg13g2_dlhq_1": 0.039, "sg13g2_dllrq_1": 0.0648,
                          "sg13g2_lgcp_1": 0.039, "sg13g2_sdfbbp_1": 0.0648, "sg13g2_sdfrbpq_1": 0.0648}
    moved = {pair.label for pair, _, _ in plan.moved}
    assert moved == {"sg13g2_dfrbp_2 RESET_B->Q", "sg13g2_dllrq_1 RESET_B->Q", "sg13g2_lgcp_1 CLK->GCLK",
                     "sg13g2_sdfbbp_1 SET_B->Q"}


def test_command_writes_its_report(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "check", "dcalc", "--corner", "tt", "--library", str(LIBRARY)]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert re.fullmatch(r"109 blocks of 74 groups in 45 pin pairs, worst \d\.\d{6}% \(bound 0\.5%\)", line)
    text = (tmp_path / "reports" / "dcalc_tt.md").read_text()
    assert f"`glean --build {tmp_path} check dcalc --corner tt --library {LIBRARY}`" in text
    assert (tmp_path / "checks" / "tt" / "dcalc" / "dcalc_top.v").is_file()


@pytest.mark.parametrize("old, new", [
    ("Table value = ", "Table valeu = "),
    ("PVT scale factor = 1.00000000\n", "PVT scale factor = 1.0000000x\n"),
    ("Arc type: Reg Set/Clr\n", "Arc type: Reg Set/Clr\nWarning: an arc in between\n"),
])
def test_garbled_line_fails(run, old, new):
    text = run[2]
    assert old in text
    with pytest.raises(DcalcError, match="unparsed line"):
        checked(run, text.replace(old, new, 1))


def test_line_outside_any_report_fails(run):
    with pytest.raises(DcalcError, match="outside any report"):
        checked(run, run[2] + "Error: a stray line\n")


def test_missing_block_fails(run):
    text = run[2]
    start, groups = printed_groups(text, "u_sg13g2_dfrbp_2 CLK Q max")
    [group] = groups
    second = group.index(SEPARATOR) + len(SEPARATOR)
    cut = text[:start] + group[:second] + text[start + len(group):]
    with pytest.raises(DcalcError, match="missing block"):
        checked(run, cut)


def test_missing_group_fails(run):
    text = run[2]
    start, groups = printed_groups(text, "u_sg13g2_dfrbp_2_RESET_B_Q RESET_B Q max")
    assert len(groups) == 3
    with pytest.raises(DcalcError, match="missing group"):
        checked(run, text[:start] + text[start + len(groups[0]):])


def test_extra_block_fails(run):
    text = run[2]
    start, [group] = printed_groups(text, "u_sg13g2_dfrbp_2 CLK Q max")
    second = group.index(SEPARATOR) + len(SEPARATOR)
    doubled = text[:start] + group + group[second:] + text[start + len(group):]
    with pytest.raises(DcalcError, match="extra block"):
        checked(run, doubled)


def test_extra_group_fails(run):
    text = run[2]
    start, groups = printed_groups(text, "u_sg13g2_dfrbp_2 RESET_B Q_N max")
    with pytest.raises(DcalcError, match="extra group"):
        checked(run, text[:start] + groups[0] + text[start:])


def test_groups_out_of_order_fail(run):
    text = run[2]
    start, groups = printed_groups(text, "u_sg13g2_dfrbp_2_RESET_B_Q RESET_B Q max")
    swapped = groups[1] + groups[0] + groups[2]
    summary = checked(run, text[:start] + swapped + text[start + len(swapped):])
    assert summary.worst.error > 2 * BOUND
    with pytest.raises(DcalcError, match="bound 0.5%"):
        verdict(summary)


@pytest.mark.parametrize("first, second", [((1.0, 1.002), (1.0, 1.004)), ((1.0, 1.004), (1.0, 1.002))])
def test_worst_error_is_picked_in_either_order(first, second):
    found = worst([Comparison("a", first[1], first[0]), Comparison("b", second[1], second[0])])
    assert found.error == pytest.approx(0.004)


def test_no_comparison_fails():
    with pytest.raises(DcalcError, match="no block"):
        worst([])


@pytest.mark.parametrize("factor, passes", [(1.0049, True), (1.0051, False)])
def test_bound(run, factor, passes):
    text = run[2]
    match = DELAY.search(text)
    moved = f"Delay = {float(match.group(1)) * factor:.8f}"
    summary = checked(run, text[:match.start()] + moved + text[match.end():])
    assert summary.passed is passes
    assert summary.worst.error == pytest.approx(factor - 1, rel=1e-3)
    if passes:
        verdict(summary)
    else:
        with pytest.raises(DcalcError, match="bound 0.5%"):
            verdict(summary)


def clear_pair(second_values):
    index_1, index_2 = [0.1, 0.2, 0.4], [0.01, 0.02, 0.04]
    first_values = [[0.10, 0.12, 0.16], [0.11, 0.13, 0.17], [0.13, 0.15, 0.19]]

    def group(when, values):
        table = Table((TRANSITION, LOAD), index_1, index_2, values)
        return Group("cell", "RESET_B", "Q", "clear", "positive_unate", when, 1,
                     {"cell_fall": table, "fall_transition": table})

    return Pair("cell", "RESET_B", "Q", [group("", first_values), group("CLK", second_values)])


def test_pair_whose_groups_are_equal_everywhere_fails():
    pair = clear_pair([[0.10, 0.12, 0.16], [0.11, 0.13, 0.17], [0.13, 0.15, 0.19]])
    with pytest.raises(DcalcError, match="no point"):
        choose_point(pair, {TRANSITION: 0.2, LOAD: 0.02})


def test_pair_equal_at_the_middle_moves_off_the_grid():
    pair = clear_pair([[0.10, 0.12, 0.16], [0.11, 0.13, 0.17], [0.13, 0.15, 0.25]])
    point, equal = choose_point(pair, {TRANSITION: 0.2, LOAD: 0.02})
    assert point == {TRANSITION: 0.3, LOAD: 0.03}
    assert [group.when for group in equal] == ["", "CLK"]


def test_sta_warning_fails(tmp_path):
    text = LIBRARY.read_text().replace("default_operating_conditions : glean_sg13g2_tt;",
                                       "default_operating_conditions : glean_absent;")
    library = tmp_path / "warning.lib"
    library.write_text(text)
    with pytest.raises(DcalcError, match="Warning"):
        check_dcalc(library, tmp_path)


def test_missing_library_is_one_line(tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "check", "dcalc", "--corner", "tt",
                     "--library", str(tmp_path / "absent.lib")])
    assert code == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not (tmp_path / "reports" / "dcalc_tt.md").exists()


def test_sta_error_fails(tmp_path):
    requests = tmp_path / "requests.txt"
    requests.write_text("dcalc u_absent CLK Q max\n")
    with pytest.raises(DcalcError, match="sta exited"):
        run_sta(LIBRARY, tmp_path / "absent.v", requests)
