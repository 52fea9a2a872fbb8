# ----------------------------------------------------------------------------
# test_logic.py  function parsing, arcs and truth tables
# ----------------------------------------------------------------------------
import itertools

import pytest

from seam.characterise import logic
from seam.characterise.logic import Arc


def table(expression, pins):
    """Output column of an expression over every state of pins."""
    tree = logic.parse(expression)
    return [logic.evaluate(tree, dict(zip(pins, bits)))
            for bits in itertools.product((0, 1), repeat=len(pins))]


# ----------------------------------------------------------------------------
# Precedence and negation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("expression, grouped", [
    ("A & B ^ C",   "A & (B ^ C)"),
    ("A ^ B & C",   "(A ^ B) & C"),
    ("A | B & C",   "A | (B & C)"),
    ("A & B | C",   "(A & B) | C"),
    ("A | B ^ C",   "A | (B ^ C)"),
    ("A ^ B | C",   "(A ^ B) | C"),
    ("!A ^ B",      "(!A) ^ B"),
    ("!A & B",      "(!A) & B"),
    ("A B + C",     "(A & B) | C"),
    ("A + B C",     "A | (B & C)"),
    ("A * B + C",   "(A & B) | C"),
    ("A B ^ C",     "A & (B ^ C)"),
    ("A' B",        "(!A) & B"),
])
def test_precedence(expression, grouped):
    assert table(expression, "ABC") == table(grouped, "ABC")


def test_xor_binds_tighter_than_and_in_the_tree():
    assert logic.parse("A & B ^ C") == ("and", ("name", "A"), ("xor", ("name", "B"), ("name", "C")))


def test_both_negation_forms():
    assert table("!A", "A") == [1, 0]
    assert table("A'", "A") == [1, 0]
    assert table("!(A | B)", "AB") == table("(A | B)'", "AB") == [1, 0, 0, 0]
    assert table("!A'", "A") == [0, 1]
    assert table("A''", "A") == [0, 1]


def test_constants():
    assert table("A & 1", "A") == [0, 1]
    assert table("A | 0", "A") == [0, 1]
    assert table("1", "A") == [1, 1]
    assert logic.names(logic.parse("0 | 1")) == set()


def test_names():
    assert logic.names(logic.parse("(A0 & !S) | (A1 & S)")) == {"A0", "A1", "S"}
    assert logic.names(logic.parse("_clk_n2")) == {"_clk_n2"}


# ----------------------------------------------------------------------------
# Garbled expressions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("expression, reason, column", [
    ("",          "empty expression",                1),
    ("   ",       "empty expression",                1),
    ("(A & B",    "'(' is never closed",             1),
    ("A & (B",    "'(' is never closed",             5),
    ("A & B)",    "unmatched ')'",                   6),
    ("A &",       "operand expected after '&'",      4),
    ("A |",       "operand expected after '|'",      4),
    ("A ^",       "operand expected after '^'",      4),
    ("!",         "operand expected after '!'",      2),
    ("& A",       "operand expected, found '&'",     1),
    ("A | | B",   "operand expected, found '|'",     5),
    ("'A",        "operand expected, found \"'\"",   1),
    ("()",        "operand expected, found ')'",     2),
    ("A # B",     "unknown character '#'",           3),
    ("A & B[0]",  "unknown character '['",           6),
    ("A & 2",     "constant 2 is neither 0 nor 1",   5),
])
def test_garbled_expression_fails(expression, reason, column):
    with pytest.raises(logic.ExpressionError) as caught:
        logic.parse(expression)
    assert caught.value.reason == reason
    assert caught.value.column == column
    assert repr(expression) in str(caught.value)
    assert f"column {column}" in str(caught.value)


def test_expression_that_is_no_string_fails():
    with pytest.raises(logic.ExpressionError, match="not a string"):
        logic.parse(1)


def test_unknown_name_in_evaluate_fails():
    with pytest.raises(logic.LogicError, match="no value for B"):
        logic.evaluate(logic.parse("A & B"), {"A": 1})


def test_value_neither_0_nor_1_fails():
    with pytest.raises(logic.LogicError, match="value 2 of A"):
        logic.evaluate(logic.parse("!A"), {"A": 2})


# ----------------------------------------------------------------------------
# Arcs of ordinary cells
# ----------------------------------------------------------------------------
def test_inverter():
    assert logic.arcs(["A"], {"Y": "!A"}) == [Arc("Y", "A", "negative_unate", [{}])]


def test_nand2():
    assert logic.arcs(["A", "B"], {"Y": "!(A & B)"}) == [
        Arc("Y", "A", "negative_unate", [{"B": 1}]),
        Arc("Y", "B", "negative_unate", [{"A": 1}]),
    ]


def test_nor2():
    assert logic.arcs(["A", "B"], {"Y": "!(A | B)"}) == [
        Arc("Y", "A", "negative_unate", [{"B": 0}]),
        Arc("Y", "B", "negative_unate", [{"A": 0}]),
    ]


def test_mux2():
    assert logic.arcs(["A0", "A1", "S"], {"X": "(A0&!S) | (A1&S)"}) == [
        Arc("X", "A0", "positive_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
        Arc("X", "A1", "positive_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
        Arc("X", "S", "positive_unate", [{"A0": 0, "A1": 1}]),
        Arc("X", "S", "negative_unate", [{"A0": 1, "A1": 0}]),
    ]


def test_xor_gives_both_senses():
    assert logic.arcs(["A", "B"], {"X": "A ^ B"}) == [
        Arc("X", "A", "positive_unate", [{"B": 0}]),
        Arc("X", "A", "negative_unate", [{"B": 1}]),
        Arc("X", "B", "positive_unate", [{"A": 0}]),
        Arc("X", "B", "negative_unate", [{"A": 1}]),
    ]


def test_side_states_hold_only_the_inputs_an_output_depends_on():
    records = logic.arcs(["A", "B", "C"], {"X": "A & B", "Y": "!C"})
    assert records == [
        Arc("X", "A", "positive_unate", [{"B": 1}]),
        Arc("X", "B", "positive_unate", [{"A": 1}]),
        Arc("Y", "C", "negative_unate", [{}]),
    ]


def test_constant_output_gives_no_arc():
    records = logic.arcs(["A"], {"Y": "!A", "HI": "1"})
    assert [record.output for record in records] == ["Y"]
    assert logic.arcs([], {"LO": "0"}) == []


# ----------------------------------------------------------------------------
# Cell function errors
# ----------------------------------------------------------------------------
def test_unused_input_fails():
    with pytest.raises(logic.LogicError, match="absent from every function: C"):
        logic.arcs(["A", "B", "C"], {"Y": "!(A & B)"})


def test_input_no_output_depends_on_fails():
    with pytest.raises(logic.LogicError, match="no output depends on inputs: B"):
        logic.arcs(["A", "B"], {"Y": "A | A & B"})


def test_unknown_name_in_a_function_fails():
    with pytest.raises(logic.LogicError, match="output Y uses C, not inputs"):
        logic.arcs(["A", "B"], {"Y": "!(A & C) | B"})


def test_garbled_function_names_its_output():
    with pytest.raises(logic.ExpressionError, match=r"output Y function '!\(A & B': '\(' is never closed"):
        logic.arcs(["A", "B"], {"Y": "!(A & B"})


@pytest.mark.parametrize("inputs, outputs, message", [
    (["A", "A"],  {"Y": "!A"},       "inputs listed twice: A"),
    (["A"],       {"A": "!A"},       "pins both input and output: A"),
    (["A"],       {},                "cell has no outputs"),
    (["A B"],     {"Y": "!A"},       "pin name 'A B' is not a name"),
    (["A"],       ["Y", "!A"],       "outputs must map pin to function"),
    (["A"],       {"Y": 1},          "not a string"),
])
def test_garbled_cell_fails(inputs, outputs, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.arcs(inputs, outputs)


# ----------------------------------------------------------------------------
# When strings and truth tables
# ----------------------------------------------------------------------------
def test_when_in_input_order():
    assert logic.when({"B": 1, "C": 0}) == "B&!C"
    assert logic.when({"A0": 0, "A1": 1}) == "!A0&A1"
    assert logic.when({}) == ""


def test_when_strings_parse_back_to_their_side_state():
    for record in logic.arcs(["A0", "A1", "S"], {"X": "(A0&!S) | (A1&S)"}):
        for state in record.side_states:
            assert logic.evaluate(logic.parse(logic.when(state)), state) == 1


def test_truth_table_of_nand2():
    assert logic.truth_table(["A", "B"], {"Y": "!(A & B)"}) == [
        {"A": 0, "B": 0, "Y": 1},
        {"A": 0, "B": 1, "Y": 1},
        {"A": 1, "B": 0, "Y": 1},
        {"A": 1, "B": 1, "Y": 0},
    ]


def test_truth_table_checks_the_cell():
    with pytest.raises(logic.LogicError, match="absent from every function: B"):
        logic.truth_table(["A", "B"], {"Y": "!A"})


def test_input_named_but_not_depended_on_stays_out_of_side_states():
    assert logic.arcs(["A", "B"], {"X": "A | A & B", "Y": "!B"}) == [
        Arc("X", "A", "positive_unate", [{}]),
        Arc("Y", "B", "negative_unate", [{}]),
    ]
