"""Select delay of the pass cells with their data inputs driven by a kit cell, against ideal sources."""

import argparse
import json
import math
import sys
from pathlib import Path

from onpitch import corners, kit, spec
from onpitch.bench import drive, schematic, select
from onpitch.bench.drive import Drive
from onpitch.bench.select import REPORT, WORK, Reading, Run, SelectError
from onpitch.report import shown, table
from onpitch.spice.measure import FALL, RISE

DOCUMENT = WORK / "select_delay.md"
DERATE = WORK / "derate.tcl"
GENERATOR = "onpitch/studies/select.py"
TARGET = "make select"
DRIVER = "sg13g2_inv_1"

# The hand calculation takes a run whose data driver ends with less standing current than this,
# since a fight at the end vector would add its current to the charge the driver moves
STANDING_CURRENT = 1e-6
AGREEMENT = 2.0


# Measurements

def ratio_of(ideal: float, driven: float) -> float:
    if not ideal > 0:
        raise SelectError(f"ideal delay of {ideal * 1e12:.4g} ps is not positive")
    return driven / ideal


def worst(measurements: list[dict]) -> dict:
    if not measurements:
        raise SelectError("no measurement")
    return max(measurements, key=lambda item: item["ratio"])


def agrees(measured: float, calculated: float, factor: float = AGREEMENT) -> bool:
    """Within a factor, exclusive, of each other."""
    if not (measured > 0 and calculated > 0):
        return False
    return 1 / factor < measured / calculated < factor


def hand_calculation(measurements: list[dict], drive_of: Drive, typical: str) -> dict:
    """The driver's added RC for the typical corner's largest difference with one data source and no standing
    current: the Liberty slope of the driver's edge times the charge it moves over the output's change."""
    candidates = [item for item in measurements
                  if item["corner"] == typical and len(item["sources"]) == 1
                  and abs(item["standing_ua"][item["sources"][0]]) * 1e-6 < STANDING_CURRENT]
    if not candidates:
        raise SelectError(f"no {typical} edge has one data source and no standing current")
    chosen = max(candidates, key=lambda item: item["driven_ps"] - item["ideal_ps"])
    source = chosen["sources"][0]
    charge = abs(chosen["charge_fc"][source]) * 1e-15
    swing = abs(chosen["threshold_v"] - chosen["start_v"])
    resistance = drive_of.slope(chosen["edge"]) * 1e3
    calculated = resistance * charge / swing
    measured = (chosen["driven_ps"] - chosen["ideal_ps"]) * 1e-12
    return {
        "cell": chosen["cell"], "arc": chosen["arc"], "edge": chosen["edge"], "corner": typical,
        "source": source, "driver": drive_of.cell, "pin": drive_of.pin,
        "resistance_kohm": resistance / 1e3, "charge_fc": charge * 1e15, "swing_v": swing,
        "capacitance_ff": charge / swing * 1e15, "calculated_ps": calculated * 1e12,
        "measured_ps": measured * 1e12, "agrees": agrees(measured, calculated), "run": chosen["run"],
    }


def measurement(run: Run, ideal: Reading, driven: Reading) -> dict:
    arc, edge = run.arc, run.edge
    return {
        "cell": run.cell.name, "arc": arc.describe(), "moving": arc.moving, "output": arc.output,
        "side": dict(arc.side), "input_edge": edge.input_edge, "edge": edge.output_edge,
        "sources": list(edge.sources), "corner": run.corner.name, "vdd": run.corner.vdd,
        "ideal_ps": ideal.delay * 1e12, "driven_ps": driven.delay * 1e12,
        "ratio": ratio_of(ideal.delay, driven.delay),
        "start_v": driven.start, "threshold_v": driven.threshold, "end_v": driven.end,
        "charge_fc": {pin: value * 1e15 for pin, value in driven.charges.items()},
        "standing_ua": {pin: value * 1e6 for pin, value in driven.standing.items()},
        "droop_mv": {pin: value * 1e3 for pin, value in driven.droops.items()},
        "run": shown(run.folder.parent),
    }


def bench(names: list[str], driver_name: str = DRIVER, netlists: dict[str, Path] | None = None,
          work: Path = WORK, corner_names: tuple[str, ...] | None = None) -> dict:
    """Measure every select arc of the cells and return the report."""
    netlists = netlists or {}
    try:
        found = corners.read()
        typical = corners.typical()
    except corners.CornerError as error:
        raise SelectError(str(error)) from None
    unknown = [name for name in corner_names or () if name not in found]
    if unknown:
        raise SelectError(f"corner {', '.join(unknown)} is not one of {', '.join(found)}")
    corner_list = [found[name] for name in corner_names or found]
    library = drive.read_liberty(corners.kit_liberty(typical))
    driver = drive.read_driver(driver_name, library)
    driver_drive = drive.drive(library, driver.name, driver.output, drive.middle_transition(library, driver.name))
    pass_list = [select.read_cell(name, netlists.get(name)) for name in names]

    runs = [run for cell in pass_list for run in select.plan(cell, corner_list, work)]
    readings = select.run_all(runs, driver)
    measurements = [measurement(run, readings[run.key], readings[run.key[:-1] + ("driven",)])
                    for run in runs if run.case == "ideal"]
    report = {
        "generator": GENERATOR,
        "driver": {"cell": driver.name, "pin": driver.output, "rise_kohm": driver_drive.rise,
                   "fall_kohm": driver_drive.fall, "liberty": shown(corners.kit_liberty(typical)),
                   "holds": {str(level): inputs for level, inputs in sorted(driver.holds.items())}},
        "load": {"capacitance_ff": spec.current()["liberty"]["pass_max_capacitance_ff"],
                 "cell": spec.current()["stimulus"]["load"]},
        "edge_ps": spec.current()["stimulus"]["edge_ps"],
        "ramp_ps": select.ramp_time() * 1e12,
        "hold_ns": spec.current()["stimulus"]["period_ns"],
        "corners": {corner.name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
                    for corner in corner_list},
        "cells": {cell.name: {"netlist": shown(cell.netlist), "inputs": list(cell.inputs),
                              "data_inputs": list(cell.data_inputs), "pass_outputs": list(cell.pass_outputs)}
                  for cell in pass_list},
        "measurements": measurements,
        "worst": worst(measurements),
    }
    if typical.name in {corner.name for corner in corner_list}:
        report["hand"] = hand_calculation(measurements, driver_drive, typical.name)
    return report


# Reports

def derate_of(ratio: float) -> float:
    """The ratio rounded up to four decimals."""
    if not ratio >= 1:
        raise SelectError(f"worst ratio {ratio:.4g} is below 1, so data drivers would speed the select edge")
    return math.ceil(round(ratio * 1e4, 6)) / 1e4


def derate_tcl(report: dict) -> str:
    """Every pass cell's late cell delays scaled by the worst ratio."""
    derate = derate_of(report["worst"]["ratio"])
    names = " ".join(sorted(report["cells"]))
    worst_case = report["worst"]
    return "\n".join([
        f"# Generated by `{TARGET}` from {GENERATOR}. Do not edit.",
        f"# The worst select-delay ratio with {report['driver']['cell']} data drivers, "
        f"{worst_case['cell']} {worst_case['arc']}, {worst_case['edge']} at {worst_case['corner']}",
        f"set onpitch_select_derate {derate:.4f}",
        f"foreach onpitch_pass_cell {{{names}}} {{",
        "    set_timing_derate -late -cell_delay $onpitch_select_derate \\",
        '        [get_cells -quiet -hierarchical -filter "ref_name == $onpitch_pass_cell"]',
        "}",
        "",
    ])


MOVING = {RISE: "rising", FALL: "falling"}


def holding(driver: dict) -> str:
    """How the driver's inputs hold each level, in a sentence."""
    levels = []
    for level in ("1", "0"):
        inputs = driver.get("holds", {}).get(level)
        if inputs is None:
            raise SelectError(f"the report does not say how {driver['cell']} holds {level}")
        levels.append(f"{level} with " + " and ".join(f"{pin} = {bit}" for pin, bit in sorted(inputs.items())))
    return f"Each {driver['cell']} holds its data input at {levels[0]}, and at {levels[1]}."


def picoseconds(value: float) -> str:
    return f"{value:.1f}"


def document(report: dict) -> str:
    driver = report["driver"]
    load = report["load"]
    worst_case = report["worst"]
    low, high = spec.current()["stimulus"]["slew_pct"]
    conditions = " and ".join(f"{name} at {corner['vdd']:g} V and {corner['temp']:g} C"
                              for name, corner in report["corners"].items())
    lines = [
        f"Generated by `{TARGET}` from {GENERATOR}. Do not edit.",
        "",
        "# Select delay of the pass cells with real data drivers",
        "",
        "## Design",
        "",
        "A pass cell moves its output through a channel from one of its own inputs. Its select is an input that "
        "only gates a pass device while another input's level reaches the output, so on a select edge the "
        "output's charge flows through the driver of that data input. Liberty and the sign-off re-simulation hold "
        "the data inputs at ideal rails, where no such driver exists. We measure how much longer a select edge is "
        "with a real data driver, and the block's constraints derate every pass cell's delay by the worst ratio.",
        "",
        "| cell | netlist | data inputs | pass outputs |",
        "|---|---|---|---|",
        *(f"| {name} | {entry['netlist']} | {' '.join(entry['data_inputs'])} | {' '.join(entry['pass_outputs'])} |"
          for name, entry in report["cells"].items()),
        "",
        "The data inputs and pass outputs come from the netlist that is simulated. An input is a data input where "
        "it lies on a device's channel. An arc is measured where its moving input reaches the output through no "
        "conducting channel, before or after the edge, and the output's new level reaches it through a channel "
        "from a data input at that level.",
        "",
        "## Bench",
        "",
        f"The moving input ramps from an ideal source in {report['edge_ps']:g} ps from {low:g}% to {high:g}%, after "
        f"{select.LEAD * 1e12:g} ps at the operating point, and then holds for {report['hold_ns']:g} ns. "
        "The output drives "
        f"one {load['cell']} and {load['capacitance_ff']:g} fF, the largest load that Liberty allows a pass output. "
        f"The data inputs are ideal sources in one run and the outputs of {driver['cell']} cells in the other. "
        f"{holding(driver)} The routed dp8 drives every data input of a pass cell with a cell no weaker than this "
        f"one, which `python -m onpitch.bench.select drivers` checks after routing. Delay runs from 50% of the moving "
        f"input to 50% of the output, and the edge in the table below is the output's. We run {conditions}. Each "
        f"run is one ngspice process in its own folder, under the row's folder below.",
        "",
        "## Results",
        "",
    ]
    rows = [[item["cell"], item["arc"], item["edge"], item["corner"], picoseconds(item["ideal_ps"]),
             picoseconds(item["driven_ps"]), f"{item['ratio']:.3f}", item["run"]]
            for item in report["measurements"]]
    lines += table(["cell", "arc", "edge", "corner", "ideal (ps)", "driven (ps)", "ratio", "run"], rows)
    ratios = [item["ratio"] for item in report["measurements"]]
    lines += [
        f"The ratios run from {min(ratios):.3f} to {max(ratios):.3f}. The worst is {worst_case['ratio']:.3f}, for "
        f"{worst_case['cell']} {worst_case['arc']} with the output {MOVING[worst_case['edge']]} at "
        f"{worst_case['corner']}. build/select/derate.tcl sets a late cell-delay derate of "
        f"{derate_of(worst_case['ratio']):.4f} on every instance of each pass cell, and the block's SDC sources it.",
        "",
    ]
    hand = report.get("hand")
    if hand:
        verdict = "agrees" if hand["agrees"] else "does not agree"
        direction = "sources" if hand["edge"] == RISE else "sinks"
        lines += [
            "## Hand calculation",
            "",
            f"A driver that holds a data input adds its own resistance to the pass device's path. We take the "
            f"resistance as the slope of {hand['driver']}'s cell_{hand['edge']} over load in the kit's typical "
            f"Liberty, at the middle input transition, since the driver {direction} the output's charge through "
            f"the device that makes that edge. The added delay is that resistance "
            f"times the load the driver sees, which is the charge it delivers from the start of the ramp until the "
            f"output crosses 50%, over the output's change in that time.",
            "",
            f"We compare it with the largest difference at {hand['corner']} among the edges charged through one "
            f"data input with no standing current at the end, {hand['cell']} {hand['arc']} with the output "
            f"{MOVING[hand['edge']]}, through {hand['source']}.",
            "",
        ]
        lines += table(["figure", "value", "unit", "source"], [
            [f"{hand['driver']} cell_{hand['edge']} slope", f"{hand['resistance_kohm']:.3f}", "kOhm",
             driver["liberty"]],
            [f"charge through {hand['source']} until the output crosses 50%", f"{hand['charge_fc']:.2f}", "fC",
             hand["run"] + "/driven"],
            ["output's change until it crosses 50%", f"{hand['swing_v']:.3f}", "V", hand["run"] + "/driven"],
            ["load seen by the driver", f"{hand['capacitance_ff']:.2f}", "fF", "charge over change"],
            ["added delay, hand calculation", picoseconds(hand["calculated_ps"]), "ps", "slope times load"],
            ["added delay, measured", picoseconds(hand["measured_ps"]), "ps", hand["run"]],
        ])
        lines += [
            f"The measured difference is {hand['measured_ps'] / hand['calculated_ps']:.2f} times the hand "
            f"calculation, so the bench {verdict} with it within a factor of {AGREEMENT:g}."
            + (" The Liberty slope averages the driver's resistance over a full swing of its own output, while here "
               "the driver stays near its rail, where its device conducts harder, so the calculation comes out high."
               if hand["measured_ps"] < hand["calculated_ps"] else ""),
            "",
        ]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_outputs(report: dict, json_path: Path = REPORT, markdown_path: Path = DOCUMENT,
                  derate_path: Path = DERATE) -> list[Path]:
    """The reports, and the derate only where the hand calculation agrees with the bench."""
    for path in (json_path, markdown_path, derate_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    json_path.write_text(json.dumps(report, indent=1) + "\n")
    markdown_path.write_text(document(report))
    derate_path.unlink(missing_ok=True)
    if not report.get("hand", {}).get("agrees", True):
        return [json_path, markdown_path]
    derate_path.write_text(derate_tcl(report))
    return [json_path, markdown_path, derate_path]


# Command line

def parse_netlists(items: list[str]) -> dict[str, Path]:
    found = {}
    for item in items:
        name, separator, path = item.partition("=")
        if not separator or not name or not path:
            raise SelectError(f"--netlist {item!r} is not CELL=PATH")
        found[name] = Path(path)
    return found


def prepared(name: str, path: Path, work: Path) -> Path:
    """A schematic's MOS lines as kit subcircuit instances, in the work folder."""
    if not path.is_file():
        raise SelectError(f"{name}: netlist {shown(path)} is missing")
    copy = work / "netlists" / f"{name}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    try:
        copy.write_text(schematic.convert(path.read_text(), name))
    except schematic.SchematicError as error:
        raise SelectError(str(error)) from None
    return copy


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.studies.select",
                                     description="measure the select arcs and write the reports and derate.tcl")
    parser.add_argument("cells", nargs="*", help="pass cells (default: every pass row cell of the library)")
    parser.add_argument("--driver", default=DRIVER, help=f"kit cell driving the data inputs ({DRIVER})")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="simulate CELL from PATH in place of its extracted netlist")
    parser.add_argument("--out", default=str(DOCUMENT), help="the Markdown report")
    arguments = parser.parse_args(argv)
    try:
        names = arguments.cells or select.pass_cells()
        given = parse_netlists(arguments.netlist)
        unknown = sorted(set(given) - set(names))
        if unknown:
            raise SelectError(f"--netlist names {', '.join(unknown)}, which is not benched")
        report = bench(names, arguments.driver, {name: prepared(name, path, WORK) for name, path in given.items()})
        for name, path in given.items():
            report["cells"][name]["netlist"] = shown(path)
        paths = write_outputs(report, markdown_path=Path(arguments.out))
    except (SelectError, drive.DriveError, corners.CornerError, kit.KitError, spec.SpecError, OSError) as error:
        print(f"onpitch select: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {shown(path)}")
    worst_case = report["worst"]
    print(f"worst ratio = {worst_case['ratio']:.4f} ({worst_case['cell']} {worst_case['arc']}, "
          f"{worst_case['edge']} at {worst_case['corner']})")
    hand = report.get("hand")
    if hand and not hand["agrees"]:
        print(f"the hand calculation ({hand['calculated_ps']:.1f} ps) and the measured difference "
              f"({hand['measured_ps']:.1f} ps) differ by more than a factor of {AGREEMENT:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
