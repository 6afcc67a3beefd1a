import pytest

from onpitch import cases
from onpitch.decks import erc

MISSES = cases.misses()


@pytest.fixture(scope="module")
def decisions():
    return {decision.name: decision for decision in cases.kit_decisions()}


@pytest.mark.parametrize("name", list(cases.read_kit_table()))
def test_kit_cell_gets_its_verdict(decisions, name):
    decision = decisions[f"erc/kit {name}"]
    if decision.name in MISSES:
        assert not decision.right, f"{decision.name} now goes right; take it off tests/cases/misses.toml"
        pytest.xfail(f"listed miss: {MISSES[decision.name]} ({decision.reason})")
    assert decision.right, decision.reason


def test_a_cell_of_the_kit_that_the_table_leaves_out_ends_the_score(tmp_path):
    table = cases.KIT_TABLE.read_text()
    start = table.index("[cell.sg13g2_tiehi]")
    path = tmp_path / "kit_library.toml"
    path.write_text(table[:start] + table[table.index("[cell.", start + 1):])
    with pytest.raises(cases.CaseError, match="no verdict for sg13g2_tiehi"):
        cases.kit_decisions(path)


@pytest.mark.parametrize("entry, words", [
    ('[cell.x]\nkind = "tie"\nflags = ["net1"]\n', "not NODE KIND"),
    ('[cell.x]\nkind = "tie"\nflags = ["net1 dim"]\n', "not NODE KIND"),
    ('[cell.x]\nflags = []\n', "needs a kind"),
    ('[cell.x]\nkind = "sequential"\nheld = "Q"\n', "held of x"),
    ('[cell.x]\nkind = "three_state"\nthree_state = { Z = 1 }\n', "three_state of x"),
    ('kind = "tie"\n', r"no \[cell\.NAME\] entries"),
    ('[cell.x\n', "not readable as TOML"),
])
def test_a_garbled_table_is_refused(tmp_path, entry, words):
    path = tmp_path / "kit_library.toml"
    path.write_text(entry)
    with pytest.raises(cases.CaseError, match=words):
        cases.read_kit_table(path)
    with pytest.raises(cases.CaseError, match="missing"):
        cases.read_kit_table(tmp_path / "none.toml")


def verdict(flags=(), held=(), three_state=None):
    return cases.KitVerdict("cell", "tie", frozenset(flags), tuple(held), three_state or {})


def report(flags=(), held=(), three_state=None):
    found = {node: erc.Flag(node, {kind: [()]}) for node, kind in flags}
    return erc.Report("cell", ("A",), ("Y",), ("Y",), {(): {}}, found, held={node: [()] for node in held},
                      three_state=three_state or {})


@pytest.mark.parametrize("expected, found, right", [
    (verdict([("net1", "weak")]), report([("net1", "weak")]), True),
    (verdict([("net1", "weak")]), report(), False),
    (verdict(), report([("net1", "weak")]), False),
    (verdict([("net1", "weak")]), report([("net1", "floating")]), False),
    (verdict(held=["Q", "qint"]), report(held=["qint", "Q"]), True),
    (verdict(held=["Q"]), report(held=["Q", "qint"]), False),
    (verdict(held=["Q", "qint"]), report(held=["Q"]), False),
    (verdict(three_state={"Y": "!A"}), report(three_state={"Y": "!(A)"}), True),
    (verdict(three_state={"Y": "!A"}), report(three_state={"Y": "A"}), False),
    (verdict(three_state={"Y": "A"}), report(three_state={"Y": "!A"}), False),
    (verdict(three_state={"Y": "A"}), report(), False),
])
def test_a_verdict_is_right_only_when_flags_held_nodes_and_enables_all_agree(expected, found, right):
    assert cases.decide_kit(expected, found).right is right


def test_a_cell_the_erc_refuses_or_lacks_is_never_right():
    refused = cases.decide_kit(verdict(), erc.ErcError("cell: unreadable line: Q1"))
    assert not refused.right and refused.error == "cell: unreadable line: Q1"
    assert not cases.decide_kit(verdict(), None).right
