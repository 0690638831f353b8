# Liberty function tests
import pytest

from ketline.liberty.function import FunctionError, evaluate, parse, pins


@pytest.mark.parametrize(
    "text, values, expected",
    [
        ("A", {"A": 1}, True),
        ("!A", {"A": 1}, False),
        ("A'", {"A": 0}, True),
        ("(!A1_N&!A2_N) | (B1&B2)", {"A1_N": 1, "A2_N": 1, "B1": 1, "B2": 0}, False),
        ("(!A1_N&!A2_N) | (B1&B2)", {"A1_N": 0, "A2_N": 0, "B1": 0, "B2": 0}, True),
        ("A ^ B", {"A": 1, "B": 1}, False),
        ("A B + C", {"A": 1, "B": 0, "C": 0}, False),
        ("A * B + C", {"A": 0, "B": 0, "C": 1}, True),
        ("1", {}, True),
    ],
)
def test_evaluate(text, values, expected):
    assert evaluate(parse(text), values) is expected


def test_pins():
    assert pins(parse("(!A1_N&!A2_N) | (B1&B2)")) == {"A1_N", "A2_N", "B1", "B2"}


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | | B", "A ) B"])
def test_garbled_functions_fail(text):
    with pytest.raises(FunctionError):
        parse(text)


def test_missing_pin_value_fails():
    with pytest.raises(FunctionError):
        evaluate(parse("A & B"), {"A": 1})
