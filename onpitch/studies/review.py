"""The second review's cases, simulated at the corners each needs."""

import sys
from dataclasses import dataclass
from pathlib import Path

from onpitch import corners, kit, spec
from onpitch.spice import ngspice

DECKS = spec.ROOT / "tests" / "cases" / "review"
BUILD = spec.ROOT / "build" / "review"
RESULT = spec.ROOT / "results" / "review_cases.md"


class ReviewError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    meaning: str
    unit: str
    expected: int | None = None
    band: str | None = None


@dataclass(frozen=True)
class Case:
    number: int
    title: str
    deck: str
    corners: tuple[str, ...]
    setup: str
    figures: tuple[Figure, ...]


def level(name, meaning, expected, band="stated"):
    return Figure(name, meaning, "V", expected, band)


CASES = (
    Case(
        1, "Degraded XOR output on the mux select", "case1_degraded_select.sp", ("tt", "ss"),
        "The output of onp_xor2pt3_1 drives the select of onp_mux2pt2_1. The XOR's (A,B) "
        "goes (1,1), (0,1), (0,0), the mux input selected by 0 is 0 and the one selected by 1 "
        "is 1. Beside it, the XOR alone drives the usual load and the mux alone has a "
        "full-swing select.",
        (
            level("xor_low_on_select", "XOR output at (0,0), on the mux select", 0),
            level("mux_high", "mux output at (0,1)", 1),
            level("mux_low", "mux output at (0,0)", 0),
            level("receiver_out", "receiver inverter after the mux at (0,0)", 1, "full"),
            level("xor_low_alone", "XOR alone at (0,0)", 0),
            level("mux_alone_high", "mux alone, select 1", 1),
            level("mux_alone_low", "mux alone, select 0", 0),
        )),
    Case(
        2, "Carry of the 8T adders", "case2_adder_carry.sp", ("tt", "ss"),
        "onp_fa8 is two 3T XORs and the 2T mux, with H = A xor B selecting CI at 1 and A "
        "at 0. It sees (A,B,CI) = (1,0,0), (0,1,1), (0,0,1). onp_fa8n uses 3T XNORs, with "
        "H = A xnor B selecting A at 1 and CI at 0, and sees (0,0,0), (1,0,0), (1,1,0). The "
        "run repeats with every adder device four times wider.",
        (
            level("fa8_h", "onp_fa8 H at (0,0,1)", 0),
            level("fa8_carry_before", "onp_fa8 CO at (0,1,1)", 1),
            level("fa8_carry", "onp_fa8 CO at (0,0,1)", 0),
            level("fa8_carry_read", "receiver after onp_fa8 CO at (0,0,1)", 1, "full"),
            level("fa8_carry_wide", "onp_fa8 CO at (0,0,1), devices 4 times wider", 0),
            level("fa8n_h", "onp_fa8n H at (1,1,0)", 1),
            level("fa8n_carry_before", "onp_fa8n CO at (1,0,0)", 0),
            level("fa8n_carry", "onp_fa8n CO at (1,1,0)", 1),
            level("fa8n_carry_read", "receiver after onp_fa8n CO at (1,1,0)", 0, "full"),
            level("fa8n_carry_wide", "onp_fa8n CO at (1,1,0), devices 4 times wider", 1),
        )),
    Case(
        3, "Load behind a pass input", "case3_pass_input_load.sp", ("tt",),
        "A kit sg13g2_inv_1 drives D1 of onp_mux2pt2_1 with the select at 1. Its output "
        "carries 50 fF in the loaded copy and nothing in the open copy. The model copy drives "
        "the loaded mux from an ideal source that follows the open driver, as a timing model "
        "joins the driver's arc to the mux's arc. The direct copy puts the 50 fF on the "
        "driver. Driver delays run from the ramp's 50% to the driver's 50%, and path delays "
        "to a quarter of VDD at the mux output, about half its swing.",
        (
            Figure("input_cap_open_ff", "D1 capacitance, mux output open", "fF"),
            Figure("input_cap_loaded_ff", "D1 capacitance, 50 fF on the mux output", "fF"),
            Figure("driver_rise_open_ps", "driver rise delay, mux output open", "ps"),
            Figure("driver_rise_loaded_ps", "driver rise delay, 50 fF behind the mux", "ps"),
            Figure("driver_rise_direct_ps", "driver rise delay, 50 fF on the driver", "ps"),
            Figure("driver_fall_open_ps", "driver fall delay, mux output open", "ps"),
            Figure("driver_fall_loaded_ps", "driver fall delay, 50 fF behind the mux", "ps"),
            Figure("driver_fall_direct_ps", "driver fall delay, 50 fF on the driver", "ps"),
            Figure("path_rise_model_ps", "path rise delay as a timing model joins it", "ps"),
            Figure("path_rise_loaded_ps", "path rise delay simulated", "ps"),
            Figure("path_fall_model_ps", "path fall delay as a timing model joins it", "ps"),
            Figure("path_fall_loaded_ps", "path fall delay simulated", "ps"),
        )),
    Case(
        4, "Floating gate-feeding node", "case4_floating_gate_node.sp", ("tt", "ss"),
        "A static NAND2 lacks its pull-up on A, so at (A,B) = (0,1) nothing drives Y. The "
        "high copy reaches (0,1) from (0,0), which left Y at 1, and the low copy from (1,1), "
        "which left Y at 0.",
        (
            level("high_before", "high copy Y at (0,0)", 1, "full"),
            level("high_floating", "high copy Y at (0,1), floating", 1, "full"),
            level("high_read", "receiver after the high copy at (0,1)", 0, "full"),
            level("low_before", "low copy Y at (1,1)", 0, "full"),
            level("low_floating", "low copy Y at (0,1), floating", 1, "full"),
            level("low_read", "receiver after the low copy at (0,1)", 0, "full"),
        )),
)


def values(corner: corners.Corner) -> dict:
    stimulus = spec.current()["stimulus"]
    return {**corner.values, "EDGE_PS": stimulus["edge_ps"], "PERIOD_NS": stimulus["period_ns"],
            "LOAD_WIRE_FF": stimulus["load_wire_ff"]}


def judge(figure: Figure, value: float, levels: dict, vdd: float) -> tuple[str, str]:
    if figure.expected is None:
        return "", ""
    prefix = "stated_" if figure.band == "stated" else ""
    if figure.expected == 0:
        limit = levels[f"{prefix}vol_max"] * vdd
        return f"<= {limit:.3f}", "yes" if value <= limit else "no"
    limit = levels[f"{prefix}voh_min"] * vdd
    return f">= {limit:.3f}", "yes" if value >= limit else "no"


def number(value: float, unit: str) -> str:
    places = {"V": 3, "ps": 1, "fF": 2}[unit]
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def simulate(case: Case, known: dict[str, corners.Corner]) -> dict[str, dict[str, float]]:
    results = {}
    for name in case.corners:
        corner = known.get(name)
        if corner is None:
            raise ReviewError(f"{case.deck}: corner {name} is not in {corners.LIMITS.name}")
        folder = BUILD / f"case{case.number}_{name}"
        results[name] = ngspice.run(DECKS / case.deck, folder, values(corner),
                                    [figure.name for figure in case.figures])
    return results


def write(results: dict[int, dict], known: dict[str, corners.Corner], levels: dict, stimulus: dict,
          path: Path) -> Path:
    used = [known[name] for name in known if any(name in case.corners for case in CASES)]
    lines = [
        "Generated by `onpitch review` from the decks in tests/cases/review. Do not edit.",
        "",
        "# Second-review cases",
        "",
        "We simulate each case of the second review at schematic level on the kit's models, "
        "with our own device sizes for the cells it names. Each input is driven by a kit "
        f"sg13g2_inv_1 from a {stimulus['edge_ps']:g} ps ramp (20% to 80%), each output drives "
        f"a kit sg13g2_inv_1 and {stimulus['load_wire_ff']:g} fF, the period is "
        f"{stimulus['period_ns']:g} ns, and a level is read one period after its vector was "
        "applied. The corners come from signoff/slices.limits.toml, where "
        + " and ".join(corner.describe() for corner in used) + ".",
        "",
        "A level's bound comes from spec/spec.toml [levels]. Outputs of reduced-swing cells "
        "take the stated-swing bound and all other nodes the full-swing bound. A level "
        "exactly at its bound is good.",
    ]
    for case in CASES:
        deck = f"tests/cases/review/{case.deck}"
        folders = " and ".join(f"build/review/case{case.number}_{name}" for name in case.corners)
        lines += [
            "",
            f"## Case {case.number}: {case.title}",
            "",
            case.setup,
            f"The deck is `{deck}`, run by `onpitch review` in {folders}.",
            "",
            "| figure | meaning | corner | value | unit | bound | in band | deck |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for figure in case.figures:
            for name in case.corners:
                value = results[case.number][name][figure.name]
                limit, kept = judge(figure, value, levels, known[name].vdd)
                lines.append(
                    f"| {figure.name} | {figure.meaning} | {name} | {number(value, figure.unit)} "
                    f"| {figure.unit} | {limit} | {kept} | {case.deck} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(path: Path = RESULT) -> int:
    try:
        known = corners.read()
        levels = spec.current()["levels"]
        stimulus = spec.current()["stimulus"]
        results = {case.number: simulate(case, known) for case in CASES}
        path = write(results, known, levels, stimulus, path)
    except (ReviewError, corners.CornerError, ngspice.NgspiceError, kit.KitError, spec.SpecError,
            OSError) as error:
        print(f"onpitch review: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
