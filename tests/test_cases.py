import pytest

from onpitch import cases, cells
from onpitch.decks.layout import DeckError

PATHS = [path for deck in cases.LAYOUT_DECKS for path in cases.case_paths(deck)]
MISSES = cases.misses()


@pytest.fixture(scope="module", autouse=True)
def built():
    for name in cells.cell_names():
        if not cells.gds_path(name).is_file():
            pytest.fail(f"{cells.gds_path(name)} is missing: run `make gds` first")


@pytest.mark.parametrize("path", PATHS, ids=[f"{path.parent.name}/{path.stem}" for path in PATHS])
def test_case_is_decided_as_expected(path, tmp_path):
    case = cases.read_case(path)
    outcome = cases.run(case, tmp_path)
    if case.name in MISSES:
        assert not outcome.right, f"{case.name} now goes right; take it off tests/cases/misses.toml"
        pytest.xfail(f"listed miss: {MISSES[case.name]} ({outcome})")
    assert outcome.right, str(outcome)


def test_every_listed_miss_is_a_case():
    names = {f"{path.parent.name}/{path.stem}" for path in PATHS}
    assert set(MISSES) <= names


def test_each_deck_has_clean_and_faulty_cases():
    for deck in cases.LAYOUT_DECKS:
        verdicts = {cases.read_case(path).clean for path in cases.case_paths(deck)}
        assert verdicts == {True, False}, deck


def test_a_garbled_case_is_refused(tmp_path):
    folder = tmp_path / "abut"
    folder.mkdir()
    for name, text in (("no_expect", 'BASE = "onp_fa28"\ndef transform(layout, cell):\n    pass\n'),
                       ("wrong_deck", 'BASE = "onp_fa28"\nEXPECT = "taps.nwell"\ndef transform(layout, cell):\n'
                                      '    pass\n'),
                       ("no_transform", 'BASE = "onp_fa28"\nEXPECT = "clean"\n'),
                       ("syntax", 'BASE = "onp_fa28\n')):
        path = folder / f"{name}.py"
        path.write_text(text)
        with pytest.raises(DeckError, match=path.name):
            cases.read_case(path)


def test_a_case_whose_deck_cannot_run_is_never_right(tmp_path):
    folder = tmp_path / "taps"
    folder.mkdir()
    path = folder / "labels_gone.py"
    path.write_text('from onpitch.cases import shapes_of\nBASE = "onp_fa28"\nEXPECT = "clean"\n'
                    'def transform(layout, cell):\n    shapes_of(layout, cell, "Metal1", "text").clear()\n')
    outcome = cases.run(cases.read_case(path), tmp_path)
    assert outcome.error and "VDD" in outcome.error and not outcome.right
