import dataclasses
import json
import math
from pathlib import Path

import pytest

from onpitch import cases, cells, corners
from onpitch.bench import schematic, sweep
from onpitch.decks import erc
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


def corpus_names():
    return cases.case_names(*cases.read_corpus(cases.FOLDERS))


def test_every_listed_miss_is_a_case():
    assert set(MISSES) <= corpus_names()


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
    path = folder / "conts_gone.py"
    path.write_text('from onpitch.cases import shapes_of\nBASE = "onp_fa28"\nEXPECT = "clean"\n'
                    'def transform(layout, cell):\n    shapes_of(layout, cell, "Cont").clear()\n')
    outcome = cases.run(cases.read_case(path), tmp_path)
    assert outcome.error and "layer Cont.drawing of onp_fa28 is missing" in outcome.error and not outcome.right


def test_a_case_without_labels_is_decided_by_its_findings(tmp_path):
    folder = tmp_path / "taps"
    folder.mkdir()
    path = folder / "labels_gone.py"
    path.write_text('from onpitch.cases import shapes_of\nBASE = "onp_fa28"\nEXPECT = "taps.label"\n'
                    'def transform(layout, cell):\n    shapes_of(layout, cell, "Metal1", "text").clear()\n')
    outcome = cases.run(cases.read_case(path), tmp_path)
    assert outcome.error is None and outcome.right
    assert outcome.rules == {"taps.label", "taps.ntap1_net", "taps.ptap1_net"}


# ERC cases that only a simulation decides

ERC = cases.FOLDERS["erc"]


SIMULATED = [path for path in sorted(ERC.glob("*.sp")) if erc.read_case(path).simulated]


@pytest.mark.parametrize("path", SIMULATED, ids=[path.stem for path in SIMULATED])
def test_simulated_erc_case_is_decided_as_expected(path, tmp_path):
    name = f"erc/{path.stem}"
    decision = cases.decide_erc(erc.read_case(path), tmp_path)
    if name in MISSES:
        assert not decision.right, f"{name} now goes right; take it off tests/cases/misses.toml"
        pytest.xfail(f"listed miss: {MISSES[name]} ({decision.reason})")
    assert decision.right, decision.reason


def test_a_stuck_output_stops_the_timed_sweep_and_reads_out_of_band_untimed(tmp_path):
    case = erc.read_case(ERC / "keeper_too_strong.sp")
    with pytest.raises(sweep.SweepError, match="never falls"):
        conditions = sweep.conditions_for(case.name, "tt", environment={}, folder=tmp_path / "timed")
        netlist = tmp_path / "keeper_too_strong.spice"
        netlist.write_text(schematic.convert(case.path.read_text(), case.name))
        sweep.simulate(case.name, dataclasses.replace(conditions, netlist=netlist),
                       cells.read_schematic(case.path, case.name), functions=[])
    result = cases.sweep_case(case, "tt", tmp_path / "untimed")
    assert "N" in result.counts.out_of_band and "delay_ps" not in result.figures


def lowest_one(result, node):
    return min(reading.volts for reading in result.readings if reading.node == node and reading.expected == 1)


def test_the_restorer_fires_at_tt_alone(tmp_path):
    case = erc.read_case(ERC / "restorer_tt_only.sp")
    typical = cases.sweep_case(case, "tt", tmp_path)
    slow = cases.sweep_case(case, "ss", tmp_path)
    assert typical.counts.out_of_band == [] and lowest_one(typical, "N") == pytest.approx(1.2, abs=0.01)
    assert "N" in slow.counts.out_of_band and lowest_one(slow, "N") == pytest.approx(0.596, abs=0.01)


def test_the_weak_keeper_leaves_its_node_out_of_band_at_both_corners(tmp_path):
    case = erc.read_case(ERC / "keeper_too_weak.sp")
    assert erc.found_flags(erc.run_case(case)) == {}
    levels = {corner: lowest_one(cases.sweep_case(case, corner, tmp_path), "N") for corner in corners.read()}
    assert levels == {"tt": pytest.approx(0.709, abs=0.01), "ss": pytest.approx(0.599, abs=0.01)}


# Score

def decision(name, clean=False, right=True, error=None, expected=("erc.weak N 11",), found=()):
    return cases.Decision(name, clean, () if clean else expected, found, error, right)


def faulty(caught, missed):
    return ([decision(f"erc/caught_{index}") for index in range(caught)]
            + [decision(f"erc/missed_{index}", right=False) for index in range(missed)])


@pytest.mark.parametrize("caught, missed, percent", [(17, 2, 89.47), (9, 1, 90.0), (19, 2, 90.48), (2, 17, 10.53)])
def test_caught_pct_just_under_at_and_over_the_limit(caught, missed, percent):
    score = cases.Score(faulty(caught, missed) + [decision("erc/clean", clean=True)])
    assert score.caught_pct == pytest.approx(percent, abs=0.005)
    assert score.figures["faulty"] == caught + missed and score.figures["clean"] == 1


def test_printed_figures_are_not_rounded_up_to_the_limit():
    assert cases.figure(cases.Score(faulty(8999, 1001)).caught_pct) == "89.99"
    assert cases.figure(cases.Score(faulty(9, 1)).caught_pct) == "90"


def test_clean_cases_are_no_catches():
    score = cases.Score([decision(f"erc/clean_{index}", clean=True) for index in range(20)]
                        + faulty(8, 2))
    assert score.caught_pct == 80.0 and score.false_alarm_pct == 0.0


def test_a_clean_only_corpus_has_no_caught_share():
    score = cases.Score([decision("erc/clean", clean=True), decision("erc/alarm", clean=True, right=False)])
    assert math.isnan(score.caught_pct) and score.false_alarm_pct == 50.0
    assert cases.figure(score.caught_pct) == "nan" and score.to_json()["caught_pct"] is None


def test_a_faulty_only_corpus_has_no_false_alarm_share():
    score = cases.Score(faulty(3, 1))
    assert score.caught_pct == 75.0 and math.isnan(score.false_alarm_pct)
    assert score.to_json()["false_alarm_pct"] is None


def test_a_listed_miss_counts_as_a_miss_and_is_printed_as_listed():
    score = cases.Score(faulty(1, 1), {"erc/missed_0": "a known gap"})
    assert score.caught_pct == 50.0
    assert score.lines() == ["miss erc/missed_0: expected erc.weak N 11, found nothing (listed: a known gap)"]


def test_a_listed_case_that_goes_right_is_named():
    score = cases.Score(faulty(1, 0), {"erc/caught_0": "a known gap"})
    assert score.caught_pct == 100.0 and "erc/caught_0 goes right now" in score.lines()[0]


# Tiny corpora through the whole score

NETLIST = """.SUBCKT {name} A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS N S A VSS {model} W=0.5u L=0.13u
MPULL N SN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
"""

INVERTER = """* expect clean
.SUBCKT {name} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS {model} W=0.5u L=0.13u
MP Y A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
"""


def corpus(tmp_path, files, listed=""):
    folder = tmp_path / "erc"
    folder.mkdir()
    for name, (head, body, model) in files.items():
        (folder / f"{name}.sp").write_text(head + body.format(name=name, model=model))
    misses = tmp_path / "misses.toml"
    misses.write_text(listed)
    return {"erc": folder}, misses


def run_score(tmp_path, capsys, files, listed=""):
    folders, misses = corpus(tmp_path, files, listed)
    code = cases.main(tmp_path / "out", folders, misses)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_a_catch_by_the_wrong_rule_is_no_catch(tmp_path, capsys):
    code, out, _ = run_score(tmp_path, capsys, {
        "weak_as_weak": ("* expect N weak 11\n", NETLIST, "sg13_lv_nmos"),
        "weak_as_fight": ("* expect N fight 11\n", NETLIST, "sg13_lv_nmos"),
        "weak_elsewhere": ("* expect Y weak 11\n", NETLIST, "sg13_lv_nmos"),
    })
    assert code == 0
    assert "miss erc/weak_as_fight: expected erc.fight N 11, found erc.weak N 11" in out
    assert "miss erc/weak_elsewhere: expected erc.weak Y 11, found erc.weak N 11" in out
    assert "erc/weak_as_weak" not in out
    assert out.splitlines()[-4:] == ["caught_pct = 33.33333333", "false_alarm_pct = nan", "faulty = 3", "clean = 0"]


def test_a_crash_is_a_miss_and_on_a_clean_case_a_false_alarm(tmp_path, capsys):
    code, out, _ = run_score(tmp_path, capsys, {
        "faulty_crash": ("* expect N weak 11\n", NETLIST, "nokit_nmos"),
        "clean_crash": ("", INVERTER, "nokit_nmos"),
        "clean": ("", INVERTER, "sg13_lv_nmos"),
    })
    assert code == 0
    assert "miss erc/faulty_crash: the deck could not run: faulty_crash: a device that is not a kit low-voltage MOS" in out
    assert ("false alarm erc/clean_crash: the deck could not run: clean_crash: a device that is not a kit "
            "low-voltage MOS") in out
    assert out.splitlines()[-4:] == ["caught_pct = 0", "false_alarm_pct = 50", "faulty = 1", "clean = 2"]
    report = json.loads((tmp_path / "out" / cases.REPORT).read_text())
    assert report["caught_pct"] == 0 and report["false_alarm_pct"] == 50
    assert {entry["case"]: entry["right"] for entry in report["cases"]} == {
        "erc/clean": True, "erc/clean_crash": False, "erc/faulty_crash": False}


def test_a_listed_miss_is_scored_all_the_same(tmp_path, capsys):
    code, out, _ = run_score(tmp_path, capsys, {
        "weak_as_fight": ("* expect N fight 11\n", NETLIST, "sg13_lv_nmos"),
        "weak_as_weak": ("* expect N weak 11\n", NETLIST, "sg13_lv_nmos"),
    }, listed='"erc/weak_as_fight" = "the fight rule is not asked for here"\n')
    assert code == 0
    assert "(listed: the fight rule is not asked for here)" in out and "caught_pct = 50" in out


@pytest.mark.parametrize("head", ["* expect N weak\n", "* expect N strong 11\n", "* expect N weak 1\n",
                                  "* expect N weak 1x\n", "* expect out_of_band\n",
                                  "* expect clean\n* expect N weak 11\n", "* nothing expected\n"])
def test_a_garbled_erc_case_exits_2_naming_it(tmp_path, capsys, head):
    code, out, err = run_score(tmp_path, capsys, {
        "fine": ("* expect N weak 11\n", NETLIST, "sg13_lv_nmos"),
        "garbled": (head, NETLIST, "sg13_lv_nmos"),
    })
    assert code == 2 and "garbled.sp" in err and out == ""
    assert not (tmp_path / "out" / cases.REPORT).exists()


def test_a_garbled_block_or_layout_case_exits_2_naming_it(tmp_path, capsys):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "two_verdicts.v").write_text("// expect clean\n// expect p x.Y m.S\n"
                                           "module m (a);\n input a;\nendmodule\n")
    taps = tmp_path / "taps"
    taps.mkdir()
    (taps / "no_base.py").write_text('EXPECT = "clean"\ndef transform(layout, cell):\n    pass\n')
    misses = tmp_path / "misses.toml"
    misses.write_text("")
    for folders, name in (({"blocks": blocks}, "two_verdicts.v"), ({"taps": taps}, "no_base.py")):
        assert cases.main(tmp_path / "out", folders, misses) == 2
        assert name in capsys.readouterr().err


@pytest.mark.parametrize("listed, words", [("erc/weak = \n", "misses.toml"), ('"erc/gone" = "a reason"\n', "erc/gone"),
                                           ('"erc/weak" = ""\n', "its reason")])
def test_a_garbled_list_of_misses_exits_2(tmp_path, capsys, listed, words):
    code, _, err = run_score(tmp_path, capsys, {"weak": ("* expect N weak 11\n", NETLIST, "sg13_lv_nmos")}, listed)
    assert code == 2 and words in err


def test_a_missing_case_folder_exits_2(tmp_path, capsys):
    misses = tmp_path / "misses.toml"
    misses.write_text("")
    assert cases.main(tmp_path / "out", {"erc": tmp_path / "absent"}, misses) == 2
    assert "absent" in capsys.readouterr().err


def test_block_cases_are_scored_and_refusals_are_not(tmp_path, capsys):
    blocks = cases.FOLDERS["blocks"]
    misses = tmp_path / "misses.toml"
    misses.write_text("")
    assert cases.main(tmp_path / "out", {"blocks": blocks}, misses) == 0
    out = capsys.readouterr().out
    report = json.loads((tmp_path / "out" / cases.REPORT).read_text())
    assert "blocks/garbled.v" in report["not_scored"] and "blocks/garbled.v" in out
    assert {entry["case"] for entry in report["cases"]} >= {"blocks/xor3t_on_mux_select.v", "blocks/xor3t_into_xor.cdl"}
    assert report["caught_pct"] == 100 and report["false_alarm_pct"] == 0


def test_a_relative_folder_for_the_report_still_simulates(tmp_path, capsys, monkeypatch):
    folders, misses = corpus(tmp_path, {"restorer": ("", (ERC / "restorer_tt_only.sp").read_text(), "")})
    monkeypatch.chdir(tmp_path)
    assert cases.main(Path("out"), folders, misses) == 0
    out = capsys.readouterr().out
    assert "caught_pct = 100" in out and "could not run" not in out


def test_an_extracted_library_cell_is_one_clean_case_more(tmp_path):
    extracted = cells.BUILD / "extracted"
    if not (extracted / "onp_fa28.spice").is_file():
        pytest.fail("build/extracted/onp_fa28.spice is missing: run `make extract` first")
    clean = cases.decide_extracted(extracted / "onp_fa28.spice")
    assert clean.clean and clean.right and clean.name == "erc/extracted onp_fa28"
    flagged = cases.decide_extracted(extracted / "onp_xor2pt3_1.spice")
    assert not flagged.right and any(found.startswith("erc.weak Y") for found in flagged.found)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\n")
    crashed = cases.decide_extracted(garbled)
    assert crashed.error and not crashed.right
