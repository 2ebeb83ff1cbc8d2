import itertools
import random
import time

import pytest

from lase.errors import LaseError
from lase.logic import ExpressionError, minimise, parse_expression, truth_rows, when_string


def table(expression, names):
    return [expression.evaluate(row) for row in truth_rows(names)]


def same_function(left: str, right: str, names):
    return table(parse_expression(left), names) == table(parse_expression(right), names)


def check_equivalent(names, ones, dont_cares=()):
    written = minimise(names, ones, dont_cares)
    expression = parse_expression(written)
    ones = {tuple(row) for row in ones}
    dont_cares = {tuple(row) for row in dont_cares}
    for row in itertools.product((0, 1), repeat=len(names)):
        if row in dont_cares:
            continue
        assert expression.evaluate(dict(zip(names, row))) == (row in ones), (written, row)
    return written


def products(written: str) -> list:
    if written == "0":
        return []
    if written == "1":
        return [[]]
    return [term.strip()[1:-1].split("&") for term in written.split("|")]


def brute_force_minimum(names, ones):
    # every cube inside the on-set, then the cheapest set of them that covers it
    width = len(names)
    ones = {tuple(row) for row in ones}
    implicants = []
    for cube in itertools.product((0, 1, None), repeat=width):
        rows = [row for row in itertools.product((0, 1), repeat=width)
                if all(c is None or c == v for c, v in zip(cube, row))]
        if all(row in ones for row in rows):
            implicants.append((frozenset(rows), sum(c is not None for c in cube)))
    best = None
    for count in range(len(ones) + 1):
        for chosen in itertools.combinations(implicants, count):
            covered = frozenset().union(*(c[0] for c in chosen)) if chosen else frozenset()
            if covered == ones:
                cost = (count, sum(c[1] for c in chosen))
                best = cost if best is None or cost < best else best
        if best is not None:
            return best
    return best


def cost(written):
    terms = products(written)
    return (len(terms), sum(len(t) for t in terms))


# parsing

def test_precedence_is_inversion_then_xor_then_and_then_or():
    # The Liberty reference manual orders the operators as inversion, XOR, AND, OR,
    # and OpenSTA's grammar agrees, so A&B^C is A&(B^C) and A|B&C is A|(B&C).
    names = ["A", "B", "C"]
    assert same_function("A&B^C", "A&(B^C)", names)
    assert not same_function("A&B^C", "(A&B)^C", names)
    assert same_function("A^B|C", "(A^B)|C", names)
    assert same_function("A|B&C", "A|(B&C)", names)
    assert not same_function("A|B&C", "(A|B)&C", names)
    assert same_function("!A&B", "(!A)&B", names)
    assert same_function("A'^B", "(!A)^B", names)
    assert same_function("!A^B", "(!A)^B", names)


def test_operator_spellings_agree():
    names = ["A", "B", "C"]
    assert same_function("A*B+C", "A&B|C", names)
    assert same_function("A B", "A&B", names)
    assert same_function("A (B+C)", "A&(B|C)", names)
    assert same_function("A !B", "A&!B", names)
    assert same_function("(A+B)'", "!A&!B", names)
    assert same_function("A''", "A", names)
    assert same_function("!!A", "A", names)


def test_constants_and_bus_bits():
    assert parse_expression("1").evaluate({}) is True
    assert parse_expression("0").evaluate({}) is False
    expression = parse_expression("D[0]&!D[1] | 0")
    assert expression.names() == {"D[0]", "D[1]"}
    assert expression.evaluate({"D[0]": 1, "D[1]": 0})
    assert not expression.evaluate({"D[0]": 1, "D[1]": 1})


def test_names():
    assert parse_expression("(A1&A2) | (!B1_N) | A1").names() == {"A1", "A2", "B1_N"}


def test_evaluate_takes_bool_and_integers():
    expression = parse_expression("A&!B")
    assert expression.evaluate({"A": True, "B": False})
    assert expression.evaluate({"A": 1, "B": 0})
    assert not expression.evaluate({"A": 1, "B": 1, "C": 0})


def test_evaluate_missing_name_fails():
    with pytest.raises(LaseError, match="'B'"):
        parse_expression("A|B").evaluate({"A": 1})


@pytest.mark.parametrize("value", [None, 2, 0.5, "1"])
def test_evaluate_value_other_than_0_or_1_fails(value):
    with pytest.raises(LaseError, match="not 0 or 1"):
        parse_expression("A").evaluate({"A": value})


@pytest.mark.parametrize(
    "text, position",
    [
        ("", 0),
        ("   ", 0),
        ("(A&B", 0),
        ("A&B)", 3),
        ("((A)", 0),
        ("A&&B", 2),
        ("&A", 0),
        ("A|", 2),
        ("A^", 2),
        ("!", 1),
        ("()", 1),
        ("A$B", 1),
        ("A&2", 2),
        ("1A", 0),
    ],
)
def test_garbled_expression_fails_with_text_and_position(text, position):
    with pytest.raises(ExpressionError) as caught:
        parse_expression(text)
    assert caught.value.position == position
    assert caught.value.text == text
    assert repr(text) in str(caught.value)
    assert f"position {position}" in str(caught.value)
    assert isinstance(caught.value, LaseError)


def test_parse_refuses_other_than_text():
    with pytest.raises(LaseError):
        parse_expression(None)


# minimising

def test_every_two_input_function():
    names = ["A", "B"]
    rows = list(itertools.product((0, 1), repeat=2))
    for mask in range(16):
        ones = [row for index, row in enumerate(rows) if mask >> index & 1]
        written = check_equivalent(names, ones)
        assert cost(written) == brute_force_minimum(names, ones), (ones, written)


def test_random_five_input_table():
    generator = random.Random(20240605)
    names = ["A1", "A2", "B1", "C1", "D1"]
    ones = [row for row in itertools.product((0, 1), repeat=5) if generator.random() < 0.5]
    assert 5 < len(ones) < 27
    check_equivalent(names, ones)


def test_random_four_input_tables_are_minimum():
    generator = random.Random(7)
    names = ["A", "B", "C", "D"]
    for _ in range(25):
        ones = [row for row in itertools.product((0, 1), repeat=4) if generator.random() < 0.4]
        written = check_equivalent(names, ones)
        assert cost(written) == brute_force_minimum(names, ones), (ones, written)


def test_cyclic_table_needs_three_products():
    # minterms 0, 1, 2, 5, 6, 7 of A, B, C have no essential prime
    ones = [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]
    written = check_equivalent(["A", "B", "C"], ones)
    assert cost(written) == (3, 6)


def test_six_inputs_run_fast():
    generator = random.Random(11)
    names = ["A0", "A1", "A2", "A3", "S0", "S1"]
    tables = [[row for row in itertools.product((0, 1), repeat=6) if generator.random() < 0.5] for _ in range(20)]
    parity = [row for row in itertools.product((0, 1), repeat=6) if sum(row) % 2]
    start = time.perf_counter()
    for ones in tables + [parity]:
        check_equivalent(names, ones)
    assert time.perf_counter() - start < 5.0


def test_kit_style():
    assert minimise(["A", "B", "C", "D"], [(0, 0, 0, 0)]) == "(!A&!B&!C&!D)"
    assert minimise(["A", "B"], [(0, 1), (1, 0)]) == "(A&!B) | (!A&B)"
    assert minimise(["A0", "A1", "S"], [(1, 0, 0), (1, 1, 0), (0, 1, 1), (1, 1, 1)]) == "(A0&!S) | (A1&S)"
    or_of_and = [row for row in itertools.product((0, 1), repeat=3) if (row[0] and row[1]) or row[2]]
    assert minimise(["A1", "A2", "B1"], or_of_and) == "(A1&A2) | (B1)"
    assert minimise(["A"], [(1,)]) == "(A)"
    assert minimise(["A"], [(0,)]) == "(!A)"


def test_constant_functions():
    assert minimise(["A", "B"], []) == "0"
    assert minimise(["A", "B"], list(itertools.product((0, 1), repeat=2))) == "1"
    assert minimise(["A"], [(1,)], dont_cares=[(0,)]) == "1"
    assert minimise([], []) == "0"
    assert minimise([], [()]) == "1"


def test_dont_cares_are_used():
    written = check_equivalent(["A", "B"], [(1, 1)], dont_cares=[(1, 0)])
    assert written == "(A)"
    written = check_equivalent(["A", "B", "C"], [(0, 0, 0), (0, 1, 0)], dont_cares=[(1, 0, 0), (1, 1, 0)])
    assert written == "(!C)"


def test_minimise_accepts_lists_and_bools():
    assert minimise(["A", "B"], [[True, True]]) == "(A&B)"


@pytest.mark.parametrize(
    "names, ones, dont_cares, message",
    [
        (["A", "B"], [(1,)], (), "1 values for 2 inputs"),
        (["A", "B"], [(1, 2)], (), "not 0 or 1"),
        (["A", "B"], [(1, "1")], (), "not 0 or 1"),
        (["A", "B"], [(1, 1)], [(1, 1)], "both true and don't-care"),
        (["A", "A"], [(1, 1)], (), "repeat"),
        (["A", "B C"], [(1, 1)], (), "not a Liberty pin name"),
        (["A", "1"], [(1, 1)], (), "not a Liberty pin name"),
    ],
)
def test_minimise_refuses_bad_tables(names, ones, dont_cares, message):
    with pytest.raises(LaseError, match=message):
        minimise(names, ones, dont_cares)


# when strings

def test_when_string_keeps_the_given_order():
    assert when_string({"A": 0, "B": 0, "C": 1, "D": 1}) == "!A&!B&C&D"
    assert when_string({"D": 1, "GATE": False, "Q": True}) == "D&!GATE&Q"


def test_when_string_reads_back():
    values = {"A1": 1, "A2": 0, "B1": 1}
    assert parse_expression(when_string(values)).evaluate(values)
    assert not parse_expression(when_string(values)).evaluate({**values, "B1": 0})


@pytest.mark.parametrize("values", [{}, {"A": 2}, {"A": None}, {"A B": 1}])
def test_when_string_refuses_bad_values(values):
    with pytest.raises(LaseError):
        when_string(values)


def test_truth_rows_count_with_the_first_name_most_significant():
    rows = list(truth_rows(["A", "B"]))
    assert rows == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
