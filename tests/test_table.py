import pytest

from glean.liberty.table import TableError, lookup, lookup_1d

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 3.0, 4.0],
          [2.0, 7.0, 11.0],
          [5.0, 6.0, 20.0]]


def test_grid_points():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(VALUES[i][j], rel=1e-6, abs=0)


def test_first_interval_off_grid():
    # u = 0.5, v = 0.3: 0.35*1 + 0.15*3 + 0.35*2 + 0.15*7
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.5, 13.0) == pytest.approx(2.55, rel=1e-6, abs=0)


def test_last_interval_off_grid():
    # u = 0.25, v = 0.5: 0.375*7 + 0.375*11 + 0.125*6 + 0.125*20
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.5, 35.0) == pytest.approx(10.0, rel=1e-6, abs=0)


def test_outside_grid_extrapolates_from_end_interval():
    # u = 1.5, v = 1.5 on the last cell: 0.25*7 - 0.75*11 - 0.75*6 + 2.25*20
    assert lookup(INDEX_1, INDEX_2, VALUES, 5.0, 65.0) == pytest.approx(34.0, rel=1e-6, abs=0)
    # u = -0.5, v = -0.2 on the first cell: 1.8*1 - 0.3*3 - 0.6*2 + 0.1*7
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.5, 8.0) == pytest.approx(0.4, rel=1e-6, abs=0)


def test_one_axis_outside():
    # x1 inside (u = 0.5 in the first interval), x2 above (v = 2 in the last interval)
    expected = 0.5 * (1 - 2) * 3.0 + 0.5 * 2 * 4.0 + 0.5 * (1 - 2) * 7.0 + 0.5 * 2 * 11.0
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.5, 80.0) == pytest.approx(expected, rel=1e-6, abs=0)
    assert expected == pytest.approx(10.0, rel=1e-6, abs=0)


def test_one_dimensional():
    assert lookup_1d([1.0, 2.0, 4.0], [3.0, 5.0, 4.0], 3.0) == pytest.approx(4.5, rel=1e-6, abs=0)
    assert lookup_1d([1.0, 2.0, 4.0], [3.0, 5.0, 4.0], 5.0) == pytest.approx(3.5, rel=1e-6, abs=0)
    assert lookup_1d([1.0, 2.0, 4.0], [3.0, 5.0, 4.0], 0.0) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert lookup([1.0, 2.0, 4.0], None, [3.0, 5.0, 4.0], 1.25) == pytest.approx(3.5, rel=1e-6, abs=0)
    assert lookup_1d([2.0], [7.0], 9.0) == 7.0


def test_garbled_tables_fail():
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, VALUES[:2], 1.5, 15.0)
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, [row[:2] for row in VALUES], 1.5, 15.0)
    with pytest.raises(TableError):
        lookup([1.0, 1.0, 4.0], INDEX_2, VALUES, 1.5, 15.0)
    with pytest.raises(TableError):
        lookup([2.0, 1.0, 4.0], INDEX_2, VALUES, 1.5, 15.0)
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, [[1.0, float("nan"), 4.0]] + VALUES[1:], 1.5, 15.0)
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, VALUES, float("nan"), 15.0)
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, VALUES, 1.5)
    with pytest.raises(TableError):
        lookup_1d([], [], 1.0)
    with pytest.raises(ValueError):
        lookup_1d([1.0, 2.0], ["1", "x"], 1.5)
