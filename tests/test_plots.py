import json
import os

import pytest

from onpitch import cells, cli, plots
from onpitch.bench import sweep
from onpitch.decks.layout import DeckError

CELL = "onp_xor2_1"
VDD = 1.2
LOW, HIGH = 0.12, 1.08
STATED = {"Y": (cells.Level(0.47), cells.Level(0.45, True))}
STEP = 0.001


def level(node, volts, expected, previous="00", vector="01"):
    return {"node": node, "vector": vector, "from": previous, "volts": volts, "expected": expected,
            "verdict": "good"}


def report(levels, corner="tt", cell=CELL, flags=None):
    return {
        "cell": cell, "corner": corner, "vdd": VDD, "temp": 25.0, "inputs": ["A", "B"],
        "bounds_v": {"low_max": LOW, "high_min": HIGH},
        "flags": flags if flags is not None else {"net1": {"kinds": ["weak"], "vectors": ["01"]}},
        "transitions": [
            {"from": "00", "to": "01", "energy_fj": {"cell": 1.5, "drivers": 10.0, "loads": 4.0, "total": 15.5}},
            {"from": "01", "to": "00", "energy_fj": {"cell": -0.5, "drivers": 8.0, "loads": 3.0, "total": 10.5}},
        ],
        "levels": [dict(entry) for entry in levels],
    }


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return path


# Readings just past and at each bound, full swing and stated
BOUNDS = [
    level("net1", LOW + STEP, 0), level("net1", LOW, 0),
    level("net1", HIGH - STEP, 1), level("net1", HIGH, 1),
    level("net1", 0.6, None),
    level("Y", 0.47 + STEP, 0), level("Y", 0.47, 0), level("Y", 0.45, 0),
    level("Y", VDD - 0.45 - STEP, 1), level("Y", VDD - 0.45, 1), level("Y", 0.80, 1),
]


def test_out_of_band_readings_are_marked(tmp_path):
    path = write(tmp_path / "sweep.json", report(BOUNDS))
    marks = plots.draw(CELL, [plots.read_report(path)], STATED, tmp_path / "plots" / f"{CELL}.png")
    assert (tmp_path / "plots" / f"{CELL}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    marked = sorted((reading.node, reading.expected, round(reading.volts, 6)) for _, reading in marks.out_of_band)
    wanted = [("Y", 0, 0.47 + STEP), ("Y", 1, VDD - 0.45 - STEP), ("net1", 0, LOW + STEP), ("net1", 1, HIGH - STEP)]
    assert marked == [(node, expected, round(volts, 6)) for node, expected, volts in wanted]
    assert marks.flagged == [("tt", "net1")]


def test_a_stated_output_is_held_to_full_swing_without_its_levels(tmp_path):
    path = write(tmp_path / "sweep.json", report(BOUNDS, flags={}))
    marks = plots.draw(CELL, [plots.read_report(path)], {}, tmp_path / f"{CELL}.png")
    assert sum(reading.node == "Y" for _, reading in marks.out_of_band) == 6
    assert marks.flagged == []


def test_every_corner_is_a_column(tmp_path):
    reports = [plots.read_report(write(tmp_path / corner / "sweep.json", report(BOUNDS, corner)))
               for corner in ("tt", "ss")]
    marks = plots.draw(CELL, reports, STATED, tmp_path / f"{CELL}.png")
    assert [corner for corner, _ in marks.out_of_band].count("ss") == 4
    assert marks.flagged == [("tt", "net1"), ("ss", "net1")]


def test_a_stated_output_without_readings_fails(tmp_path):
    path = write(tmp_path / "sweep.json", report(BOUNDS[:5]))
    with pytest.raises(DeckError, match="stated output Y"):
        plots.draw(CELL, [plots.read_report(path)], STATED, tmp_path / f"{CELL}.png")


# Garbled reports

def garbled(change):
    data = report(BOUNDS)
    change(data)
    return data


@pytest.mark.parametrize("data, words", [
    ("{\"cell\": ", "not readable"),
    (garbled(lambda data: data.pop("levels")), "lacks 'levels'"),
    (garbled(lambda data: data.pop("bounds_v")), "lacks 'bounds_v'"),
    (garbled(lambda data: data["levels"][0].update(volts="0.1")), "levels\\[0\\].volts"),
    (garbled(lambda data: data["levels"][0].update(volts=float("nan"))), "levels\\[0\\].volts"),
    (garbled(lambda data: data["levels"][1].update(expected=2)), "levels\\[1\\].expected"),
    (garbled(lambda data: data["levels"][1].update(expected=True)), "levels\\[1\\].expected"),
    (garbled(lambda data: data["levels"][2].update(vector="0x")), "levels\\[2\\].vector"),
    (garbled(lambda data: data.update(levels=[])), "levels is empty"),
    (garbled(lambda data: data.update(transitions=[])), "transitions is empty"),
    (garbled(lambda data: data["transitions"][0].update(energy_fj={"drivers": 1.0})), "neither total nor cell"),
    (garbled(lambda data: data["transitions"][1]["energy_fj"].pop("cell")), "unlike one another"),
    (garbled(lambda data: data["bounds_v"].update(low_max=HIGH, high_min=LOW)), "not in order"),
    (garbled(lambda data: data["flags"]["net1"].update(kinds="weak")), "flags.net1.kinds"),
])
def test_garbled_report_fails(tmp_path, data, words):
    path = write(tmp_path / "sweep.json", data if isinstance(data, str) else json.dumps(data))
    with pytest.raises(DeckError, match=words):
        plots.read_report(path)


def test_report_of_another_cell_or_corner_fails(tmp_path):
    path = write(tmp_path / "sweep.json", report(BOUNDS, "ss"))
    with pytest.raises(DeckError, match="corner ss, not tt"):
        plots.read_report(path, CELL, "tt")
    with pytest.raises(DeckError, match=f"cell {CELL}, not onp_xnor2_1"):
        plots.read_report(path, "onp_xnor2_1", "ss")


def test_missing_report_fails(tmp_path):
    with pytest.raises(DeckError, match="missing"):
        plots.read_report(tmp_path / "sweep.json")


# Which reports are simulated again

@pytest.fixture
def folders(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "WORK", tmp_path / "sweep")
    monkeypatch.setattr(sweep, "EXTRACTED", tmp_path / "extracted")
    runs = []

    def run(name, corner, environment=None):
        runs.append((name, corner, environment))
        write(plots.report_path(name, corner), report(BOUNDS[:5], corner, name))

    monkeypatch.setattr(sweep, "run", run)
    return tmp_path, runs


def netlist(tmp_path, age: float = 0.0):
    path = write(tmp_path / "extracted" / f"{CELL}.spice", f".subckt {CELL} A B Y VDD VSS\n.ends\n")
    moment = path.stat().st_mtime - age
    os.utime(path, (moment, moment))
    return path


def test_missing_netlist_fails_naming_it(folders):
    tmp_path, runs = folders
    with pytest.raises(DeckError, match=f"{CELL}.spice is missing"):
        plots.fresh_report(CELL, "tt")
    assert runs == []


def test_missing_report_is_simulated(folders):
    tmp_path, runs = folders
    netlist(tmp_path)
    assert plots.fresh_report(CELL, "tt") == plots.report_path(CELL, "tt")
    assert runs == [(CELL, "tt", {})]


def test_report_older_than_its_netlist_is_simulated_again(folders):
    tmp_path, runs = folders
    path = write(plots.report_path(CELL, "tt"), report(BOUNDS, "tt"))
    moment = path.stat().st_mtime - 10
    os.utime(path, (moment, moment))
    netlist(tmp_path, age=5)
    plots.fresh_report(CELL, "tt")
    assert runs == [(CELL, "tt", {})]


def test_report_newer_than_its_netlist_is_kept(folders):
    tmp_path, runs = folders
    write(plots.report_path(CELL, "tt"), report(BOUNDS, "tt"))
    netlist(tmp_path, age=5)
    plots.fresh_report(CELL, "tt")
    assert runs == []


def test_plots_command_draws_each_cell_at_every_corner(folders, capsys):
    tmp_path, runs = folders
    netlist(tmp_path)
    assert cli.main(["plots", CELL, "--out", str(tmp_path / "plots")]) == 0
    assert sorted(corner for _, corner, _ in runs) == ["ss", "tt"]
    assert (tmp_path / "plots" / f"{CELL}.png").is_file()
    assert "4 readings out of band" in capsys.readouterr().out


def test_plots_command_fails_on_a_garbled_report(folders, capsys):
    tmp_path, runs = folders
    netlist(tmp_path, age=5)
    write(plots.report_path(CELL, "tt"), "not json")
    assert cli.main(["plots", CELL, "--out", str(tmp_path / "plots")]) == 2
    assert "sweep.json is not readable" in capsys.readouterr().err
    assert not (tmp_path / "plots" / f"{CELL}.png").exists()
