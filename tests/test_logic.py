import pytest

from onpitch import logic


@pytest.mark.parametrize("text, table", [
    ("!(A^B)", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A&B|!A&!B", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A|B&!B", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 1}),
    ("(!A*B)+(A*!B)", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A+B*!B", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 1}),
])
def test_functions_evaluate_with_liberty_precedence(text, table):
    function = logic.parse("Y", text, ("A", "B"))
    for (a, b), expected in table.items():
        assert function.value({"A": a, "B": b}) == expected


@pytest.mark.parametrize("text", ["A^", "(A&B", "A B", "A+*B", "&A", "A-B", ""])
def test_garbled_functions_fail(text):
    with pytest.raises(logic.LogicError):
        logic.parse("Y", text, ("A", "B"))


def test_unknown_pin_fails():
    with pytest.raises(logic.LogicError, match="C"):
        logic.parse("Y", "A&C", ("A", "B"))


def test_xnor_arcs_and_conditions():
    arcs = {(arc.pin, arc.sense): arc.when() for arc in logic.arcs(logic.parse("Y", "!(A^B)", ("A", "B")))}
    assert arcs == {("A", "positive_unate"): "B", ("A", "negative_unate"): "!B",
                    ("B", "positive_unate"): "A", ("B", "negative_unate"): "!A"}


def test_carry_arcs_skip_states_that_do_not_switch():
    carry = logic.parse("CO", "A&B|A&CI|B&CI", ("A", "B", "CI"))
    arcs = [arc for arc in logic.arcs(carry) if arc.pin == "A"]
    assert len(arcs) == 1 and arcs[0].sense == "positive_unate"
    assert arcs[0].when() == "(!B&CI)|(B&!CI)"


def test_verilog_form():
    assert logic.parse("Y", "!(A^B)", ("A", "B")).verilog() == "~(A^B)"


@pytest.mark.parametrize("first, second, same", [("!TE_B", "!(TE_B)", True), ("A & B", "!(!A | !B)", True),
                                                ("A", "!A", False), ("!A", "A", False), ("A & B", "A", False)])
def test_equivalent_functions_agree_on_every_vector(first, second, same):
    assert logic.equivalent(first, second, ("A", "B", "TE_B")) is same


def test_an_unreadable_function_is_refused():
    with pytest.raises(logic.LogicError):
        logic.equivalent("A &", "A", ("A",))
