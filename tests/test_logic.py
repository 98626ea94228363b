import pytest

from vestat.errors import VestatError
from vestat.logic import Function, LogicError, assignments, sensitizing_states, timing_sense


def table(text, pins):
    function = Function(text)
    return [function(values) for values in assignments(pins)]


# rows run A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1
@pytest.mark.parametrize("text, expected", [
    ("A", [0, 0, 1, 1]),
    ("!A", [1, 1, 0, 0]),
    ("A'", [1, 1, 0, 0]),
    ("A''", [0, 0, 1, 1]),
    ("!!A", [0, 0, 1, 1]),
    ("A&B", [0, 0, 0, 1]),
    ("A*B", [0, 0, 0, 1]),
    ("A B", [0, 0, 0, 1]),
    ("(A)(B)", [0, 0, 0, 1]),
    ("A|B", [0, 1, 1, 1]),
    ("A+B", [0, 1, 1, 1]),
    ("A^B", [0, 1, 1, 0]),
    ("!(A&B)", [1, 1, 1, 0]),
    ("(A&B)'", [1, 1, 1, 0]),
    ("!A&B", [0, 1, 0, 0]),
    ("!(A|B)", [1, 0, 0, 0]),
    ("A'B", [0, 1, 0, 0]),
    ("A B'", [0, 0, 1, 0]),
    ("A !B", [0, 0, 1, 0]),
    ("A&1", [0, 0, 1, 1]),
    ("A|0", [0, 0, 1, 1]),
    ("1", [1, 1, 1, 1]),
    ("0", [0, 0, 0, 0]),
    ("!0", [1, 1, 1, 1]),
    ("  A  &  B  ", [0, 0, 0, 1]),
])
def test_function(text, expected):
    assert table(text, ["A", "B"]) == expected


# rows run A B C from 000 to 111
@pytest.mark.parametrize("text, expected", [
    ("A|B&C", [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A&B|C", [0, 1, 0, 1, 0, 1, 1, 1]),
    ("A|B^C", [0, 1, 1, 0, 1, 1, 1, 1]),
    ("A B+C", [0, 1, 0, 1, 0, 1, 1, 1]),
    ("(A|B)&C", [0, 0, 0, 1, 0, 1, 0, 1]),
    ("!(A&(B|C))", [1, 1, 1, 1, 1, 0, 0, 0]),
])
def test_precedence(text, expected):
    assert table(text, ["A", "B", "C"]) == expected


# Liberty binds ^ tighter than & and juxtaposition
@pytest.mark.parametrize("text, expected", [
    ("A^B&C", [0, 0, 0, 1, 0, 1, 0, 0]),
    ("A&B^C", [0, 0, 0, 0, 0, 1, 1, 0]),
    ("A^B C", [0, 0, 0, 1, 0, 1, 0, 0]),
])
def test_xor_precedence(text, expected):
    assert table(text, ["A", "B", "C"]) == expected


def test_variables():
    assert Function("!(SE&SI | D_1 CLK)").variables == ["CLK", "D_1", "SE", "SI"]
    assert Function("1").variables == []


@pytest.mark.parametrize("text", ["", "   ", "A&", "&A", "(A", "A)", "A|", "!", "A B )", "A$B", "A-B", "()", "'A"])
def test_garbled_function(text):
    with pytest.raises(LogicError):
        Function(text)


def test_garbled_function_message():
    with pytest.raises(LogicError, match=r"function 'A\$B': cannot read from '\$B'"):
        Function("A$B")
    with pytest.raises(LogicError, match="function '\\(A' ends early"):
        Function("(A")
    with pytest.raises(LogicError, match="function 'A\\)': unexpected '\\)'"):
        Function("A)")
    with pytest.raises(LogicError, match="empty function"):
        Function("")


def test_missing_value():
    with pytest.raises(LogicError, match="function 'A&B': no value for B"):
        Function("A&B")({"A": 1})


@pytest.mark.parametrize("text, pin, sense", [
    ("A&B", "A", "positive_unate"),
    ("A&B", "B", "positive_unate"),
    ("!(A&B)", "A", "negative_unate"),
    ("A^B", "A", "non_unate"),
    ("A^B", "B", "non_unate"),
    ("!A|B", "A", "negative_unate"),
    ("!A|B", "B", "positive_unate"),
])
def test_timing_sense(text, pin, sense):
    assert timing_sense(Function(text), pin, ["A", "B"]) == sense


def test_timing_sense_independent_pin():
    with pytest.raises(LogicError, match="function 'A' does not depend on B"):
        timing_sense(Function("A"), "B", ["A", "B"])


def test_sensitizing_states_nand2():
    nand = Function("!(A&B)")
    assert sensitizing_states(nand, "A", ["A", "B"]) == [({"B": 1}, "negative_unate")]
    assert sensitizing_states(nand, "B", ["A", "B"]) == [({"A": 1}, "negative_unate")]


def test_sensitizing_states_nor2():
    assert sensitizing_states(Function("!(A|B)"), "A", ["A", "B"]) == [({"B": 0}, "negative_unate")]


def test_sensitizing_states_xor():
    assert sensitizing_states(Function("A^B"), "A", ["A", "B"]) == [({"B": 0}, "positive_unate"),
                                                                     ({"B": 1}, "negative_unate")]


def test_assignments():
    assert list(assignments(["A", "B"])) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert list(assignments([])) == [{}]


def test_errors_are_vestat_errors():
    assert issubclass(LogicError, VestatError)
