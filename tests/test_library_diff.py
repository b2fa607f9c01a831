from pathlib import Path

import pytest

from glean.checks.library_diff import compare, timing_tables
from glean.liberty.parse import LibertyError

CASES = Path(__file__).parent / "cases"
BEFORE = CASES / "library_diff_before.lib"
AFTER = CASES / "library_diff_after.lib"


def test_the_largest_change_of_each_kind_is_found_in_both_orders():
    for first, second, sign in ((BEFORE, AFTER, 1), (AFTER, BEFORE, -1)):
        changes, only_first, only_second, reindexed = compare(first, second)
        by_kind = {change.kind: change for change in changes}
        # 0.2 ps at (0, 0) and 0.5 ps at (1, 1): the larger one is kept
        assert by_kind["cell_rise"].entry == (1, 1)
        assert by_kind["cell_rise"].size == pytest.approx(0.5)
        assert (by_kind["cell_rise"].after - by_kind["cell_rise"].before) * sign == pytest.approx(0.5)
        assert by_kind["rise_constraint"].entry == (1, 0)
        assert by_kind["rise_constraint"].size == pytest.approx(1.0)
        assert by_kind["rise_transition"].size == 0
        assert reindexed == []
        missing = [("flop RESET_B->Q clear positive_unate", "cell_fall")]
        assert (only_first, only_second) == ((missing, []) if sign == 1 else ([], missing))


def test_tables_are_read_in_picoseconds():
    tables = timing_tables(BEFORE)
    assert tables[("flop CLK->Q rising_edge", "cell_rise")].values[1] == pytest.approx((300.0, 400.0))
    pulse = tables[("flop CLK->CLK min_pulse_width", "rise_constraint")].values
    assert [row[0] for row in pulse] == pytest.approx([50.0, 60.0, 70.0])


def test_a_table_on_other_indices_is_reported_apart(tmp_path):
    moved = tmp_path / "moved.lib"
    moved.write_text(AFTER.read_text().replace('index_1 ("0.01, 0.1, 1")', 'index_1 ("0.01, 0.2, 1")'))
    changes, _, _, reindexed = compare(BEFORE, moved)
    assert reindexed == [("flop CLK->CLK min_pulse_width", "rise_constraint")]
    assert "rise_constraint" not in {change.kind for change in changes}


@pytest.mark.parametrize("change, message", [
    (('"0.100000, 0.200000", "0.300000, 0.400000"', '"0.100000, 0.200000"'), "do not fit its indices"),
    (('"0.100000, 0.200000"', '"0.100000, 0.2x"'), "garbled number list"),
    (('time_unit : "1ns"', 'time_unit : "1 fortnight"'), "not a time"),
    (("cell_rise (delay_2x2) {\n          index_1", "cell_rise (delay_2x2) {\n          index_3"), "no index_1"),
])
def test_a_garbled_library_fails(tmp_path, change, message):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(BEFORE.read_text().replace(*change, 1))
    with pytest.raises(LibertyError, match=message):
        compare(BEFORE, garbled)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        compare(BEFORE, tmp_path / "none.lib")
