from pathlib import Path

import pytest

from glean.checks.when_groups import (CELL, PINS, PLAIN, RELATED, StaOutputError, dcalc_blocks,
                                      group_lookups, path_pin, point, run_script)
from glean.liberty.header import cell_tables

CASES = Path(__file__).parent / "cases"
WITH_PLAIN = CASES / "when_split_with_plain.lib"
ONLY = CASES / "when_split_only.lib"
# sta/when_groups.tcl prints six decimals of a nanosecond
TOLERANCE = 5e-6


@pytest.fixture(scope="module")
def outputs():
    return {case: run_script(case) for case in (WITH_PLAIN, ONLY)}


def measured(outputs, case, pin):
    text = outputs[case]
    transition, loads = point(text)
    return text, group_lookups(case, pin, transition, loads[pin])


@pytest.mark.parametrize("case, groups", [(WITH_PLAIN, {PLAIN, "!CLK", "CLK"}), (ONLY, {"!CLK", "CLK"})])
@pytest.mark.parametrize("pin", PINS)
def test_dcalc_prints_every_group_unnamed(outputs, case, groups, pin):
    text, lookups = measured(outputs, case, pin)
    assert set(lookups) == groups

    blocks = dcalc_blocks(text, pin)
    assert len(blocks) == len(groups)
    assert len({block.header for block in blocks}) == 1
    assert "CLK" not in blocks[0].header and "when" not in blocks[0].header
    remaining = dict(lookups)
    for block in blocks:
        match = [when for when, timing in remaining.items()
                 if timing.delay == pytest.approx(block.delay, abs=TOLERANCE)
                 and timing.slew == pytest.approx(block.slew, abs=TOLERANCE)]
        assert len(match) == 1, f"dcalc block {block} matches groups {match}"
        del remaining[match[0]]


@pytest.mark.parametrize("case", [WITH_PLAIN, ONLY])
@pytest.mark.parametrize("pin", PINS)
def test_paths_take_extremes_of_delay_and_slew_apart(outputs, case, pin):
    text, lookups = measured(outputs, case, pin)
    transition, loads = point(text)
    delays = [timing.delay for timing in lookups.values()]
    slews = [timing.slew for timing in lookups.values()]

    late = path_pin(text, pin, "max")
    assert late.capacitance == pytest.approx(loads[pin], abs=1e-9)
    assert late.delay == pytest.approx(max(delays), abs=TOLERANCE)
    assert late.slew == pytest.approx(max(slews), abs=TOLERANCE)

    early = path_pin(text, pin, "min")
    assert early.delay == pytest.approx(min(delays), abs=TOLERANCE)
    assert early.slew == pytest.approx(min(slews), abs=TOLERANCE)

    # the point is chosen so that the slowest group does not have the largest slew
    slowest = max(lookups.values(), key=lambda timing: timing.delay)
    assert abs(slowest.slew - late.slew) > 100 * TOLERANCE


@pytest.mark.parametrize("pin", PINS)
def test_plain_group_sets_late_delay_only_where_it_is_slowest(outputs, pin):
    text, lookups = measured(outputs, WITH_PLAIN, pin)
    late = path_pin(text, pin, "max")
    early = path_pin(text, pin, "min")
    assert late.delay == pytest.approx(lookups[PLAIN].delay, abs=TOLERANCE)
    assert late.slew == pytest.approx(lookups["!CLK"].slew, abs=TOLERANCE)
    assert early.delay == pytest.approx(lookups["!CLK"].delay, abs=TOLERANCE)
    assert early.slew == pytest.approx(lookups["CLK"].slew, abs=TOLERANCE)

    only_text, only_lookups = measured(outputs, ONLY, pin)
    assert path_pin(only_text, pin, "max").delay == pytest.approx(only_lookups["CLK"].delay, abs=TOLERANCE)
    assert lookups[PLAIN].delay - only_lookups["CLK"].delay > 100 * TOLERANCE


def test_point_is_off_grid(outputs):
    transition, loads = point(outputs[WITH_PLAIN])
    for table in cell_tables(WITH_PLAIN, CELL, ("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        if table["related_pin"] == RELATED and table["pin"] in PINS:
            assert transition not in table["index_1"]
            assert loads[table["pin"]] not in table["index_2"]
            assert table["index_1"][0] < transition < table["index_1"][-1]
            assert table["index_2"][0] < loads[table["pin"]] < table["index_2"][-1]


GARBLES = [
    ("Slew = ", "Slew: "),
    ("Delay = ", "Delay "),
    ("begin dcalc Q_N\n", "begin dcalc\n"),
    ("end checks Q max\n", ""),
    ("Path Type: min", "Path Type: mean"),
    ("u0/Q (sg13g2_dfrbp_2)", "u0/Q"),
    ("RESET_B v -> Q v", "RESET_B v > Q v"),
    ("point transition", "point slew"),
]


@pytest.mark.parametrize("old, new", GARBLES)
def test_garbled_output_raises(outputs, old, new):
    text = outputs[WITH_PLAIN]
    assert old in text
    garbled = text.replace(old, new)
    with pytest.raises(StaOutputError):
        point(garbled)
        for pin in PINS:
            dcalc_blocks(garbled, pin)
            path_pin(garbled, pin, "max")
            path_pin(garbled, pin, "min")


def test_missing_path_raises(outputs):
    text = outputs[ONLY]
    start = text.index("begin checks Q_N max\n") + len("begin checks Q_N max\n")
    end = text.index("end checks Q_N max")
    with pytest.raises(StaOutputError):
        path_pin(text[:start] + "No paths found.\n" + text[end:], "Q_N", "max")
    with pytest.raises(StaOutputError):
        dcalc_blocks(text.replace("Slew = ", "Slew = x"), "Q")


def test_sta_failure_raises(tmp_path):
    missing = tmp_path / "missing.lib"
    with pytest.raises(StaOutputError):
        run_script(missing)
