from itertools import product

import pytest

from glean.logic import X, LogicError, condition_text, function_text, invert, minimise, negative_literals


def table_of(variables, function):
    return {row: int(function(**dict(zip(variables, row)))) for row in product((0, 1), repeat=len(variables))}


def test_mux_prints_select_first():
    variables = ["D", "SCD", "SCE"]
    table = table_of(variables, lambda D, SCD, SCE: SCD if SCE else D)
    assert function_text(variables, table) == "(SCE*SCD)+(!SCE*D)"


def test_single_literals():
    assert function_text(["D"], {(0,): 0, (1,): 1}) == "D"
    assert function_text(["D"], {(0,): 1, (1,): 0}) == "!D"


def test_product_without_parentheses():
    variables = ["CLK", "IQ"]
    assert function_text(variables, table_of(variables, lambda CLK, IQ: CLK and IQ)) == "CLK*IQ"


def test_constants():
    assert function_text(["A"], {(0,): 0, (1,): 0}) == "0"
    assert function_text(["A"], {(0,): 1, (1,): 1}) == "1"


def test_missing_rows_are_dont_cares():
    # only A=1,B=1 on and A=0,B=0 off given: one literal covers it
    assert function_text(["A", "B"], {(1, 1): 1, (0, 0): 0}) in ("A", "B")


def test_minimum_cover_beats_greedy():
    variables = ["A", "B", "C"]
    table = table_of(variables, lambda A, B, C: (A and not B) or (B and not C) or (not A and C))
    terms = minimise(variables, table)
    assert len(terms) == 3
    for row, value in table.items():
        assignment = dict(zip(variables, row))
        covered = any(all(assignment[name] == level for name, level in term.items()) for term in terms)
        assert covered == bool(value)


def test_renamed_literal():
    variables = ["CLK", "IQ"]
    table = table_of(variables, lambda CLK, IQ: CLK and not IQ)
    assert function_text(variables, table, {("IQ", 0): "IQN"}) == "CLK*IQN"


def test_undetermined_value_fails():
    with pytest.raises(LogicError):
        function_text(["A"], {(0,): X, (1,): 1})


def test_condition_text_and_bad_level():
    assert condition_text({"CLK": 0, "D": 1}) == "!CLK&D"
    assert condition_text({}) == ""
    with pytest.raises(LogicError):
        condition_text({"CLK": X})


def test_negative_literals_counts_both_orders():
    assert negative_literals([{"A": 0}, {"B": 1}]) == 1
    assert negative_literals([{"A": 1}, {"B": 0, "C": 0}]) == 2


def test_invert():
    assert [invert(value) for value in (0, 1, X)] == [1, 0, X]
